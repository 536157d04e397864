Design failures
===============

Each failure met while designing the sub-channel, with its cause and the fix
that is in the design now. The layout ones were seen in extraction and LVS,
the others in schematic simulation.

OTA
---

- The input pair sat nearly in triode, with 0.18 V across it, because a plain
  NMOS mirror put its drains and the second-stage gate at 0.84 V. The mirror
  load is now nfet_01v8_lvt.
- DC gain was 37 dB with 0.35 and 0.5 um LVT devices, whose output resistance
  is poor. The pair and mirror are 1 um long and the short second-stage NMOS
  carries a cascode.
- A plain Miller OTA near 1 mA reached only 54 to 62 dB. The cascoded second
  stage gives 71 to 73 dB at tt and ss_cold. At ff_hot it gives 65 to 69 dB,
  below the plan's 70 dB, which binds no row of the specification by itself.
- With a 0.5 um bias mirror the second-stage current rose about 25 % at
  out = 0.55 V through channel-length modulation. The mirrors are 1 um long.
- Wide single-finger PMOS devices mirrored 12 % off across the model's width
  bins. Every PMOS mirror now uses 4 um fingers.
- Split-length mirror compensation failed, because the mirror's middle node is
  about 1.7 kOhm at 60 uA, comparable with the Miller capacitor at crossover.
  The OTA uses Miller compensation with a nulling resistor.
- A nulling resistor above about 1.4 kOhm pushed the crossover past the second
  pole (18 degrees at the tt peak). It is 1.05 kOhm, with 0.46 pF, which keeps
  at least 7 dB of gain margin at the ff_hot peak.

Bias
----

- The start-up pull-up had its gate on vdd, so it never conducted. At ss_cold
  with a 1 us ramp the core never started. The gate is on vss now, and the
  startup bench reports a huge settling time when the start-up path is
  removed.
- The beta multiplier's current falls to 0.75 times typical at ss_cold, so a
  second stage sized for 0.85 mA could not source 0.65 mA there. The mirror
  ratio was raised to 47.5, which costs about 0.2 mA per OTA at tt.
- A 0.42 by 20 um pfet_01v8 pull-up hit a model bin with a negative Pclm at
  ss, a fatal model error. It is 15 um long.

Switches
--------

- The reset switch was 4 um wide and left 1.2 % of the last window on the
  integrator after the 16 ns of reset that ss_cold allows. Each window then
  carried a share of the one before. The proof pulse at ss_cold summed 3.1 %
  high, and in the trim bench it read as a +1.2 % A/B gain error, because B's
  slot followed a higher window than A's. The reset NMOS is 16 um wide now;
  the proof at ss_cold errs by 0.15 % and the trim bench's A/B error at the
  centre code is 0.04 % without mismatch.
- The first steering control took A's make signal from the latch output and
  B's from its inverse through different chains, so B's summing-node switch
  stayed on about 230 ps longer than A's at ss and B's gain read 1.0 % high.
  Both latch outputs now drive identical chains.
- With the steering NMOS gates driven by 3 um drivers, the make and break
  edges were so slow at ss_cold that both switches of a branch were below
  threshold at once, and the input node dipped by 0.25 V at each handover.
  Each make signal now has a predriver and an 8 um driver, and the overlap is
  about three inverter delays.

- The read NMOS was 0.6 um wide, about 4 kOhm into the follower's gate and
  the bus. At ss, 1.62 V and 70 C out was still 0.82 mV short of its settled
  value at the digitizer's instant. It is 2.4 um wide now, and the same case
  reads 0.08 mV.
- The first over-range clamp was a regular-Vt PMOS with its gate on vss,
  straight from each integrator output to vss. Its square-law knee drew
  16 uA at 1.05 V at ff_hot and took the OTA's DC gain there from 65 to
  58 dB. The clamp now senses with a small PMOS in weak inversion, whose
  current in 20 kOhm turns on an NMOS sink, and the gain at 1.05 V is 67 dB.
- pfet_01v8_lvt below 0.35 um long has no model, and ngspice stops with
  "could not find a valid modelname". Every LVT PMOS is at least 0.35 um.
- The ready outputs first followed the make signal itself, so a cell would
  have tracked while its integrator was still integrating. They follow the
  PMOS gate of the summing-node switch, which is high only after the break.

Sample and hold, and buffer
---------------------------

- The first switching order launched the return of the bottom plate to vss
  from a logic signal, and it came 0.03 ns before the top switch had opened at
  ff_hot. It is launched from a clipped copy of the boosted gate now, with
  long devices on the waiting edges, which leaves at least 0.37 ns.
- Long series PMOS pull-ups were 4.7 times slower at ss_cold than at ff_hot,
  which left 0.27 mV of tracking error. The slow edges are on NMOS stacks and
  single devices now.
- The first follower (40/0.35) with a 60/1 source had a gain of 0.90 and
  0.2 % FS of nonlinearity at ff_hot, and its source left saturation at
  ss_cold with the bus at 0.56 V. They are 120/0.7 and 480/1.
- At each tracking start the boost capacitor's bottom plate was let go by
  the same signal that started the boost, so the charge that the boosted
  gate took pulled both plates down until n+ junctions clamped them at
  -0.42 V. The pull-down of the bottom plate now follows gate_down, so it
  lets go only once the gate is up, and it is 3 um wide.
- A subcircuit parameter named `ln` clashes with ngspice's logarithm, so every
  run failed. The parameters have whole names.

Over-range stress
-----------------

An over-range window drove the integrator output to vdd, so the boosted gate
of a tracking cell reached 3.64 V at ff_hot. The over-range bench prints the
largest gate-source, gate-drain or drain-source voltage of any S&H device,
against 1.98 V. Four attempts were recorded at ff_hot.

1. A clamp on each integrator output, near 1.4 V. The worst device voltage
   fell from 2.61 to 2.39 V, now at each tracking start within range too.
2. The boost capacitor's bottom plate held on vss until the gate is up. The
   worst voltage fell to 2.24 V and the worst junction forward bias from
   0.47 to 0.24 V.
3. A 3 um bottom-plate pull-down and a slower rise of the bottom-plate share
   signal. The worst voltage fell to 2.18 V.

What was left after these was of two kinds. The S&H's deliberately slow
timing gates (the bottom-plate and release inverters with long devices) were
pushed up to 0.2 V above vdd by their fast inputs before they switched, and
drove the switch gates directly. At ss_cold a cell that tracked a clamped
output saw 2.14 V across its gate cascode while the gate was pulled down,
because link at vdd cannot turn XMTOP off above about 0.6 V of integrator
output, so the pull-down discharges the boost capacitor through XMCAS.

4. Each slow gate is now a plain inverter with a 20 fF capacitor on its
   output and drives one minimum-length gate, and only minimum-length gates
   drive the switches. Long devices placed in a stack instead pumped the
   stack's floating node 1.5 V past vdd at ff_hot, so none is left in a
   stack. A second cascode (XMCAH, its gate on boost_high) takes a threshold
   of the gate's fall, and a minimum XMOFF limits the pull-down current.

The over-range bench now prints the worst device voltage of the cells that
hold the over-range windows and of the cells that hold in-range windows
after them, both against 1.98 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst device voltage, before (V)
     - 2.09
     - 2.13
     - 2.18
   * - in-range cells, after (V)
     - 1.83
     - 1.67
     - 2.01
   * - over-range cells, after (V)
     - 1.84
     - 1.89
     - 2.02
   * - junction forward bias, after (V)
     - 0.17
     - 0.14
     - 0.21
   * - recovery, after (% FS)
     - 0.11
     - 0.30
     - 0.12

Over-range on its own now adds only the static drain-source voltage of the
gate sense device XMSEN at ss_cold (1.89 V), so the clamp stays where it is.
At ff_hot, where vdd is 1.978 V at the cell, every remaining excess is a
kick of up to 38 mV past a rail for under 100 ps on a node that a
minimum-length gate or switch drives (gate_down, link, release, bottom_low),
in range and over range alike. The row stays pending at ff_hot with a best of 2.02 V.

Layout
------

- The first extraction of the integrator core gave 0.18 % of A/B mismatch.
  Nearly all of it was coupling from B's 16-unit node to the nodes of the
  banks that are off, through metal 5 buses side by side and crossing each
  other's links, and unequal crossings of the out strips. The bus order,
  the buses' place in the gaps, the switch order and a jog in the sum buses
  bring it to 0.024 % at tt.
- In the OTA the metal link between the two grounded guard rings stopped
  short of both rings' contacts, so the second stage's ground reached its
  port only through the substrate, which LVS refused.
- LVS refuses the estimated wire capacitors of a drawn block as ideal
  elements. The OTA and the integrator core carry none now, and the pair
  keeps only the wire loads of the nets between them.

Benches
-------

- The first handover measure took half of the source charge as vdump's
  share. The integrating branch draws less than the dumping one by the OTA's
  finite-bandwidth loss, so the measure read 6.8 % of lost charge at both
  levels. It now compares vdump's charge over ten periods with its steady
  current between handovers, which gives 0.035 % at tt.
- The droop deck first capped its time step at 50 ps for 10 us and ran for
  over 18 minutes. Its maximum step is 5 ns now.
- A 0.5 ns step in the model's integrator and reduced proof decks moved the
  agreement at ff_hot from 0.17 to 0.34 % FS and saved little time. The cause
  was the proof pulse's 1 ns rise: on steps of up to 0.5 ns the circuit took
  the first window's charge 0.6 % high. Only that window runs at a 0.1 ns
  maximum step now, and elsewhere the truncation error sets the step, which
  cut the proof deck's transient iterations by 43 % at ff_hot.
- The 0.1 ns step had not made the model converged either: at ff_hot the
  agreement moved by 0.030 % FS between reltol 1e-4 and 1e-5. At the default
  trtol of 7 a held level of the integrator deck moved by up to 0.1 mV
  between the two at ff_hot, at trtol 1 by 0.02 mV, so the windows that the
  deck reads run at trtol 1. The read deck runs at trtol 3 (a read moved by
  0.09 mV at 7, 0.04 mV at 3). The proof deck stays at 7, and its later
  windows, the small ones, move by up to 0.02 % FS between the two reltols.
  Over the three corners the agreement now moves by at most 0.009 % FS and
  the discrimination bias by at most 0.037 % of the separation, on the OTA's
  finger-by-finger netlist, before its merge; these decks were not rerun at
  1e-5 on the merged netlist. Run side by
  side with the old decks, the model bench took 37 % and the discrimination
  bench 23 % less processor time.
- The integrator deck's levels were functions of time, whose corners fell
  inside time steps and biased the measured charge by 0.02 % against the held
  levels. They come from a PWL source now, whose corners are breakpoints.
- The read deck ran on Sparse 1.3 for want of ``.options klu``, 57 % longer
  than on KLU (51 against 33 s, the two run side by side). Saving every node
  of the integrator and proof decks also cost time; they save only what they
  measure now.
- The decks that switch their time step run in a control block, paused and
  resumed. The first pause prints "Too many iterations without convergence",
  which is left over from the operating point's gmin stepping.
- Running the model bench's four decks side by side slowed the whole run,
  because signoff counts each bench as one job. The discrimination bench's
  two decks side by side took twice the processor time each (226 against
  118 s at tt), so they too run one at a time now.

- Within one trim search A's gain moved by up to 0.05 % between runs that
  changed only B's code, and by 0.089 % with the earlier drawing of the
  core. The time step's error bound is reltol times the charge on the
  integrating capacitor, near 1.6 pC at full scale, so at the sign-off's
  reltol of 1e-4 every step may leave about 0.01 % of it. The deck then ran
  at reltol 3e-5, with a spread of up to 0.018 % over the 20 samples.
- That deck read each output at one instant 15 ns into its hold, where the
  trapezoidal rule keeps the OTAs ringing by up to 0.2 mV, and read A's high
  level in A's first window after the level rose, which reads 0.2 to 0.26 mV
  low while the OTA's bias recovers from the previous reset. On sample 1 its
  trimmed error was 0.042 % at reltol 3e-5 against 0.014 % at 3e-6 (codes 16
  and 24 only). The deck now reads each output as its mean over 10 to 20 ns
  of the hold, takes zero and 80 % of full scale in windows 0 and 1 and 4
  and 5, so each high window follows a settling one, ends at 270 ns, and runs
  at reltol 1e-4 with trtol 1. On samples 1, 3, 7 and 12 of the OTA's
  finger-by-finger netlist the trimmed error stayed within 0.007 % of whole
  searches at reltol 1e-5 and A's spread within 0.006 %, for about the run
  time of the old deck. On the merged netlist that the sign-off simulates,
  whole searches of samples 1 and 7 at reltol 1e-5 kept the same codes and
  moved the trimmed error by 0.0021 and 0.0020 % and the untrimmed error by
  0.0018 and 0.0033 %. chgtol at 2e-14,
  which would have saved a fifth of the iterations, moved the error by up to
  0.010 %.
- Device bypass (ngspice's bypass option) halved the trim deck's run time
  and cut the proof's and the INL's by a quarter, with their figures within
  0.03 % of runs without it. In the whole sign-off run it moved the skew
  bench's figure at ss_cold from 0.007 to 0.39 % FS, past its 0.1 % limit,
  and the first code of eleven trim searches by up to 0.08 % in A's gain,
  with a pedestal 1.4 mV off. Bypass is off everywhere.
- A trim deck that took B's low level from B's first window after the start
  saved a fifth of its run time but moved the trimmed error by up to 0.04 %
  against the deck that waits for steady windows. The trim keeps its 350 ns.
- Any XSPICE instance in a whole-circuit deck, even one adc_bridge that
  drives nothing, doubled the accepted time points (4104 to 8335 in 400 ns
  of the handover deck at tt). The sequencer's co-simulation with its
  bridges and output cells took the handover bench from 214 to 478 s, with
  Icarus or with Verilator behind d_cosim alike. The handover and INL
  benches run the sequencer's pattern from sources now; the proof keeps the
  sequencer. The cause is in ngspice, which cuts trtol from 7 to 1 whenever
  a deck holds an XSPICE instance (variable xtrtol overrides it). The proof
  deck sets xtrtol to 3. At 7 its sum error at reltol 1e-4 lay 0.033, 0.025
  and 0.047 % from reruns at reltol 1e-5 (tt, ss_cold, ff_hot), against
  0.008, 0.000 and 0.024 % at 3. At tt trtol 3 took 442 s against 405 s at
  7, and wrote 28065 time points against 40217 at trtol 1. On the netlist
  that the sign-off now simulates, with the OTA's shorted dummies kept, the
  reruns at 1e-5 moved the sum error by 0.002, 0.019 and 0.042 % and the
  worst window by at most 0.015 % FS.
- Magic's extraction of the OTA gives each finger a device of its own, 206
  in each OTA against 13 in its schematic. They took half of the INL deck's
  device load time (272 against 141 s at tt, the INL figure 0.038 against
  0.039 % FS). The sub-channel's configuration now names an extraction of
  the OTA with the fingers of each device merged into one device of nf
  fingers, written by layout/merge_fingers.py from signoff's own extraction,
  with every extracted capacitance kept. The OTA's own configuration still
  signs off Magic's netlist finger by finger. The first merge also joined the
  shorted dummies, and the trim deck's operating point then failed gmin and
  source stepping in 12 of its 20 mismatch samples; with the dummies left
  finger by finger all 20 solve in dynamic gmin stepping.
- With the merged OTA the handover figure at ff_hot read -0.385 % at the
  sign-off's reltol of 1e-4 (it had read -0.268 % before). The same deck gave
  +0.075 % at 3e-5 and +0.066 % at 1e-5, so the figure at 1e-4 was the
  solver's, not the circuit's. The handover deck runs at reltol 3e-5. On the
  netlist that the sign-off now simulates, reruns at 3e-6 moved the figure by
  0.002 % at tt and 0.008 % at ff_hot, and its low-level part by up to
  0.036 %. The steady currents that the measure takes still hold switching
  edges, so that part is read to about 0.04 %.
- The handover bench's figure at 10 % of full scale is the difference of two
  charges of 2.4 pC, and it moved between -0.09 and +0.05 % with only the
  control sources changed (the sequencer, or the same pattern from sources).
  The limit is 0.5 %, so the figure is read as at most about 0.1 % there.

Sequencer and harness
---------------------

- d_cosim port vectors are MSB first, so smp and rd came out mirrored (smp6
  tracked when sel rose). The harness lists smp7 to smp0 and rd7 to rd0.
- The clock reached the dac_bridge output 1 ns late because d_cosim's own
  delay parameter defaults to 1 ns. It is set to 1 ps.
- "cell" is a SystemVerilog keyword and broke parsing in Icarus and
  Verilator. The signal is read_cell.
- In ngspice 45, `.meas ... param=` fails on every run after the first in one
  session. The trim reads its two levels from the deck's parameters instead.

Model and noise
---------------

- The noise estimate (stretch row noise) is 599 uV at tt against 300 uV. The
  integrator's share is 494 uV, most of it between 100 MHz and 1 GHz, where
  the OTA's own noise at about 10 nV/sqrt(Hz) is seen twice by a reset and a
  sample 40 ns apart. The follower's share is 331 uV, mostly the bias
  block's current noise mirrored into the follower's current source (the
  beta multiplier's devices lead the per-device totals). Neither is mended
  yet; a filtered mirror gate in the buffer and a quieter OTA second stage
  are the two obvious steps. The row is a stretch row and gates nothing.
- With those noise terms the model's figure of merit at 450 to 550 keVee is
  0.73 at tt, against the stretch aim of 1.27. The pulse's phase in its
  40 ns window is free, as the chip's clock runs free of the pulses. With
  photoelectron statistics alone it is 1.35, and with the phase fixed it is
  above 2, so noise and the window phase set it.
- Two circuit faults tried first against the model bench were not caught,
  and are not kept as planted faults. The follower's n-well tied to vdd
  dropped the read gain from 0.89 to 0.71, but the model's read block sees
  the same follower, so the model still agreed within 0.13 % FS and the
  discrimination bias moved only from 0.03 to 0.05 % of the separation. An
  opened output that rises with the strobe, ahead of the top switch, left
  the reset's race with the cell unopened at tt, so nothing moved. A
  current source at a tenth of its width bent the read path by up to 10 mV,
  which the model's read block also records; the bias reached 0.79 % of
  the separation, under its 2 % limit. The planted fault is now a read
  strobe copied onto the wrong channel: the model's read block then reads
  two cells at once, and the bias of D reaches 225 % of the separation at
  ff_hot.
