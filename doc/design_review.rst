Design review
=============

The plan of the sub-channel was reviewed before any design work, by reviews
that had only the specification and the plan. They worked concrete cases by
hand and simulated nothing. A second review of the plan added five cases
(11 to 15 below). A review of the first whole circuit, with simulations of
its own at one corner at a time, added six more (16 to 21). A review of the
drawn pair, the model and the views, with runs of its own and the project
tried from a clean clone, added the cases from 22 on. Every case here held
for the design as it stood, and each is fixed or listed as open. No limit of
the specification was eased.

The last column names the test or run that covers the case now. "Not yet"
names the part of the work that will add it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold and 1.62 V no plain transmission gate conducts between about
       0.72 and 1.0 V once body effect counts, so a mux and top-plate gate on
       the integrator output track only 50 to 90 % of a step in 19 ns; LVT
       switches large enough to track leak 8 mV over 10 us at ff_hot.
     - breaks inl, function_all or droop
     - Bootstrapped regular-Vt NMOS sampling switch; no mux in the tracking
       path, even cells on A and odd cells on B; the read mux on the 0 to
       0.6 V side.
     - inl and proof at ss_cold; droop at ff_hot. A committed S&H tracking
       bench at ss_cold with 60 % FS: not yet (corners work).
   * - 2
     - The top switch's injection lands partly on C_h and a plain gate's
       channel charge changes with level, about 0.3 to 0.4 % FS of INL.
     - loses INL margin
     - Constant gate drive of the bootstrapped switch, so the injection does
       not depend on level.
     - inl at every corner.
   * - 3
     - An NMOS second stage sources a rising output only through its PMOS
       load; 0.6 mA per OTA leaves too little at the full-scale peak at
       ss_cold and the summing node falls 0.1 to 0.18 V.
     - breaks inl at ss_cold
     - About 1 mA per OTA, second stage sourcing at least 0.65 mA at ss_cold
       (0.71 mA as built, 1.18 mA per OTA at tt).
     - inl at 100 % FS at every corner, printing the summing-node excursion;
       loop at the full-scale peak.
   * - 4
     - vcm held the S&H bottom plates; each track start pushes up to 0.5 pC
       into it and the summed pulse errs by +0.9 %.
     - breaks function_tt
     - Own pin vsh for the bottom plates; vcm drives gates only; source
       impedances stated at the pins.
     - proof with the stated source impedances.
   * - 5
     - Tracking start had no fixed order, so a cell closing before its
       integrator broke its steering moves 3 to 8 % FS.
     - breaks function and inl
     - A cell starts tracking only on its integrator's ready signal, which
       the steering gives after its break; bottom plate before top plate,
       each step launched from the previous driver's output.
     - proof and inl at every corner. Printed edge times at ff_hot and
       ss_cold: not yet (corners work).
   * - 6
     - k counted from the synchronised trigger overwrites the trigger window
       for k = 6 and 7, and a sum against the total injected charge misses
       the tail past the held span.
     - breaks the function rows
     - k counts from the trigger window; the proof reference is the source
       charge between the opening of the first held window and the closing
       of the last.
     - Icarus trigger-window test (k = 0 to 7, several phases); proof
       reference.
   * - 7
     - adc_bridge passes an unknown state between its thresholds, so Icarus
       sees two edges for each real one and sel toggles back.
     - breaks every whole-circuit row
     - in_low = in_high = vdd/2 on every adc_bridge; out_low 0 and
       out_high vdd on every dac_bridge.
     - proof gives no value unless sel toggles exactly once per period, at
       every corner.
   * - 8
     - A five-step binary search leaves up to one LSB (0.229 %), so two or
       more of 20 samples miss 0.2 % with high probability.
     - breaks trim_match
     - Simulate the neighbouring code across the zero crossing and keep the
       smaller error.
     - trim_match; trim unit tests with known unequal ratios in both orders.
   * - 9
     - Full scale at ss_cold needed `in` below 0 V.
     - breaks inl coverage at ss_cold
     - R = 1.0 kOhm; benches scale their drive to each corner's full scale
       from the kit's own resistor and capacitor at that corner.
     - inl reaches 100 % FS at every corner.
   * - 10
     - During the make-before-break overlap part of the charge goes to
       vdump; with skew and offset the loss reaches 0.57 % at 20 % FS.
     - breaks handover at low input
     - Short overlap (about three inverter delays, from identical chains on
       both latch outputs); A's dump-on and B's sum-on come from one driver,
       A's sum-off and B's dump-off from another; static offset taken as a
       pedestal.
     - handover at 10 % and 100 % FS with the zero-input pedestal subtracted,
       every corner.
   * - 11
     - The outgoing reset closes 1 ns after the falling edge whatever the
       sampling cell does, so a strobe routed 2 ns late loses about 40 % of
       its sample through the reset.
     - breaks function rows in the routed chip, seen by no bench
     - Each cell has an opened output, and the reset closes only when every
       cell on that integrator shows opened; each cell waits for its
       integrator's ready, given after the steering break.
     - skew bench (project row reset_after_open): a strobe 2 ns late against
       the reset request.
   * - 12
     - rdrst and rd[p] switched on the same edge, so C_h can leak to vss
       through both, with cell-to-cell gain errors in the routed logic.
     - distorts the pulse sum in the chip, seen by no bench
     - rdrst is released at the falling edge in the middle of the first read
       period and rd[p] rises at the next rising edge.
     - Icarus test checks that rdrst and any rd are never high together and
       that rdrst is released on an edge where no rd changes. rd[p] still
       falls on the edge where the next read's rdrst rises; the cell has
       been read by then, and its leftover charge is overwritten when it
       next tracks.
   * - 13
     - vsh was specified by resistance alone; 1.5 kOhm with 100 pF lets a
       full-scale sample after idle lower the next samples by several mV,
       near 3 % of a pulse.
     - breaks function rows in the user's system
     - vsh at the pin is specified as at most 2 kOhm with at least 10 nF to
       vss.
     - proof runs at those limits.
   * - 14
     - With the second synchroniser flop on the rising edge, k = 0 and 1 act
       as the latency and overwrite pre-trigger samples the user asked for.
     - violates the specification's k
     - The second synchroniser flop takes the falling edge, so the stop is
       known before period N+2 and every k from 0 to 7 is honoured.
     - Icarus trigger-window test, k = 0 to 7.
   * - 15
     - OTA offset times T/RC puts idle samples below 0 V, where the sampling
       switch leaks several times more; droop was checked at 0 V only.
     - breaks droop at ff_hot
     - vsh is 60 mV below vcm, so idle samples sit near +60 mV; the
       follower's headroom is checked with the bus at 0.56 V.
     - droop at held 0, 0.5 and 0.61 V with the integrator output at both
       extremes.
   * - 16
     - The 0.6 um read NMOS (about 4 kOhm) drives the follower's gate, and
       out rings. At ss, 1.62 V and 70 C out is still 0.8 mV from its
       settled value at the digitizer's instant.
     - no read-out margin at the slow corners
     - The read NMOS is 2.4 um wide. The digitizer takes out 1 ns before
       valid falls, 39 ns after rd rises, and every bench reads it there.
     - read_settle (project row, out within 0.25 mV of settled after a
       full-scale and an empty cell) at every corner and at the six
       crossings.
   * - 17
     - An over-range window drives the integrator output to vdd; the
       boosted gate reaches 3.64 V at ff_hot and three S&H devices see 2.06
       to 2.48 V. Within range the boost capacitor's bottom plate dips to
       -0.42 V at each tracking start.
     - device over-stress on every over-range pulse
     - A clamp on each integrator output, a weak-inversion PMOS sense with a
       resistor and an NMOS sink, holds it near 1.35 V. The bottom plate's
       pull-down lets go only once the gate is up. The worst device
       voltage is 2.18 V, from the overshoot of the S&H's slow timing gates,
       and stays open after three attempts.
     - overrange bench at every corner: overrange_stress (open, pending),
       overrange_forward and overrange_recovery (project rows); ota_gain
       with the clamp as load.
   * - 18
     - The proof extrapolates each pedestal from 10 and 70 % FS, so at
       ff_hot every window reads +0.05 % FS.
     - most of the ff_hot function error
     - The proof's calibration holds zero input in four windows, which give
       each pedestal, and a known level in four, which give each gain.
       Charges count from the quiescent source current that the zero-input
       windows show. The bench prints each window's error in % FS beside
       the sum.
     - proof at every corner; pytest cases for the quiescent current and a
       window off by a known share of full scale.
   * - 19
     - The INL bench has few points between 6 and 30 % FS.
     - nonlinearity near the tail windows' level barely measured
     - Each of sixteen held windows gets its own pulse, so each integrator
       is read at eight levels from 2 to 100 % FS.
     - inl at every corner; its post script fails with fewer than eight
       held samples a side.
   * - 20
     - The loop measure's unit test built its data from the formula it
       tests.
     - a test that cannot fail on a wrong formula
     - The tests take probe responses from a two-stage network solved by
       nodal analysis and from one ngspice run, against margins in closed
       form.
     - pytest (tests/test_loop.py).
   * - 21
     - CI took 19 to 24 minutes alone before any extraction.
     - CI past its 30-minute aim once drawn blocks are simulated
     - The proof and INL hold two acquisitions each in place of three, 2.8
       in place of 4.1 us.
     - .ci/run time, with the split given in the README.
   * - 22
     - With no window over range at ff_hot the over-range bench still printed
       2.18 V. The long devices of the S&H's slow timing gates were kicked by
       their fast inputs, so bottom_low sat 0.20 V above vdd for 0.36 ns at
       every tracking start and release reached 2.14 V. Over range,
       XMCAS's drain-source took the boost capacitor's discharge.
     - device stress in every sample; the open row blamed on the wrong cause
     - Each slow gate is a plain inverter loaded by 20 fF of MIM, and only
       minimum-length gates drive the switches; a second gate cascode
       (XMCAH) and a minimum-width XMOFF share the pull-down's fall. The
       worst device voltage is 1.83 V at tt and 1.90 V at ss_cold; at
       ff_hot kicks of 17 to 38 mV on minimum-length gate outputs leave
       2.02 V, and the row stays open after four recorded attempts.
     - overrange bench at every corner, printing the in-range and the
       over-range cells' worst apart (overrange_stress, open at ff_hot).
   * - 23
     - R_A and R_B were drawn side by side (dummy, A, B, dummy), so a sheet
       resistance gradient gave an A/B error that the trim removes at one
       temperature only.
     - matching weaker than the documents stated
     - Each resistor is two 7.56 um strips in series, drawn dummy, A, B, B,
       A, dummy in one guard ring; the split length keeps each total within
       0.06 % of one 16.4 um strip.
     - core_mismatch; centroid_resistor, printed from the built GDS.
   * - 24
     - The trim units were a separate array with dummies at its end columns
       only; the 8-unit bit was one column and the 4-, 2- and 1-unit bits
       shared one.
     - trim bits follow gradients
     - Dummy rows and columns on vss around the trim array; the 8-, 4- and
       2-unit bits split between two columns that are each other's image
       under a half turn; B16 A A B16 kept in the middle.
     - core_mismatch; A/B at codes 15 and 17 and each bit's extracted step;
       centroid of each bit, printed from the built GDS.
   * - 25
     - sum_a left the core on its top edge and sum_b near its bottom, so A's
       virtual-ground route was about 110 um longer while both carried the
       same estimated wire loads.
     - an A/B asymmetry no bench saw
     - Both summing pins leave the core's left edge at mirror places about
       its middle row, so the equal loads in the pair's netlist hold.
     - extracted core in every whole-circuit bench; trim_match.
   * - 26
     - A's output coupled 1.59 fF into the node of B's 16-unit bit, which
       sits on sum_b at code 16, against 1.20 fF the other way.
     - window-to-window memory, unequal between A and B
     - B16's bus runs over the bottom dummy row and A's over the top one,
       with vss shields between the A and B16 columns and the other side's
       output strip; the coupling is 0.09 fF each way.
     - extracted core; the proof's per-window errors.
   * - 27
     - Within one trim search A's gain moved by up to 0.089 % between runs
       that changed only B's code. The time step's error bound scales with
       reltol times the charge on the integrating capacitor.
     - the main figure known only to half its 0.2 % bar
     - Each code is simulated once. The trim deck reads each output as its
       mean over 10 ns of the hold, where the OTAs ring under the
       trapezoidal rule, and reads each high level after a window that
       settles the OTA's bias, at reltol 1e-4 with trtol 1. The spread is at
       most 0.0054 % over the 20 samples, and the trimmed error stayed within
       0.007 % of searches at reltol 1e-5 on four samples.
     - trim_gain_a_spread, reported for each of the 20 samples.
   * - 28
     - On a clean clone make sim stopped at once (no layout), make test
       failed on the machine's python3 (no pytest), and make sim printed raw
       voltages after 16.5 minutes.
     - a new user's first two commands fail
     - make builds its own Python venv and the layout for every target
       that needs them; make sim prints each held window against its charge
       in % FS and the sum error.
     - make sim and make check in a clean clone; pytest for the table.
   * - 29
     - The sub-channel's sign-off cost about 205 core-minutes and .ci/run
       took 31.6 minutes on 8 cores.
     - CI past its aim before four leaves are drawn
     - The handover and INL benches run the whole sub-channel on the
       sequencer's pattern from sources; the INL's acquisitions run back to
       back; the trim simulates each code once. The co-simulation's time
       points doubled because ngspice cuts trtol from 7 to 1 in any deck with
       an XSPICE instance, so the proof sets it to 3. The benches take the OTA
       from its extraction with each device's fingers merged (29 devices in
       place of 206), which halved the whole-circuit decks. The model's decks
       let the truncation error set the step, with trtol 1 over the windows
       that the integrator deck reads. The handover deck runs at reltol 3e-5.
     - the per-bench cost table in the README, from the clean-clone run;
       each cut rerun at a tolerance ten times tighter, in the design
       failures.
   * - 30
     - The flow timed the sequencer at ss and ff at -40 C only, and some
       cells are slower at ss 100 C.
     - slack unproven at the hot slow corner
     - ss 100 C 1.60 V is a third corner of the flow's repair and timing.
     - flow_setup_slack and flow_hold_slack, each corner printed.
   * - 31
     - Four tests checked a formula against itself (noise budget, OTA
       density, signal energy and drive, Poisson variance), and the INL's
       square-law case accepted 0.3 to 1.0 for 0.5.
     - tests that cannot fail on a wrong formula
     - Each has an answer worked out by hand; the square-law case holds its
       exact best-line value to 1e-4.
     - pytest.
   * - 32
     - The S&H's port hold was its input, the integrator's output.
     - a name that misleads a user of the cell
     - The port is integrator_out.
     - every bench that instantiates the cell.
   * - 33
     - The datasheet lacked the full-scale input charge at each corner, the
       conversion gain and pedestal at out, the input resistance, the
       calibration level, the trim bits' order and sense, that k must be
       static while the sequencer is armed, and the OTA's and the core's
       rows, and named some ports otherwise than the netlist.
     - a user of the IP cannot set up the chip from the datasheet
     - The datasheet gives each, from the clean-clone run, and names the
       ports as the netlist does.
     - the clean-clone run that the datasheet names.
   * - 34
     - The phase margin was given without its state, the input resistance as
       the resistors' rather than the pin's.
     - misleading figures
     - The tables name the state; the datasheet names the unmeasured states
       and points to the charge per window.
     - the datasheet.
