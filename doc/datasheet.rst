blend-tail datasheet
====================

blend-tail is one sub-channel of a pulse-shape-discrimination readout chip
for organic-scintillator neutron and gamma detector walls, as a SKY130 hard
macro. A PMT anode pulse is integrated in consecutive 40 ns windows by two
ping-pong gated integrators. Each window's charge is held in one of eight
sample-and-hold cells, and after a trigger the held samples are read out
oldest first through a PMOS source follower to a slow digitizer. The early
and late sums of the eight samples give the discrimination parameter D of a
pulse. A SystemVerilog sequencer, run from the 25 MHz sample clock, steers
the windows, stops k windows after the trigger and runs the read-out.

Each input resistor carries its current at all times. Make-before-break
switches at the virtual-ground level send it either to its integrator or to
vdump, so steering injection is a pedestal. Integrator B carries a 5-bit
capacitor trim that matches its gain to A's at production test.

Block diagram
-------------

::

                    steering (make-before-break)
    in --+--[R_A]-- x_a --+--/ --- sum_a --[OTA A]-- out_a --> S&H cells 0, 2, 4, 6 --+
         |                +--/ --- vdump   C_A, reset, clamp                         |
    PMT  |                                                                            +--/ read mux -- rbus --[PMOS SF]--> out
    50 R |                                                                            |    (rd[p])   (precharged)   digitizer 2 pF
    to   +--[R_B]-- x_b --+--/ --- sum_b --[OTA B]-- out_b --> S&H cells 1, 3, 5, 7 --+
    vcm                   +--/ --- vdump   C_M + code x C_u, reset, clamp

    bias: beta multiplier with start-up, feeds OTA A, OTA B and the follower
    sequencer: sel, dump_a, dump_b, smp[7:0], rd[7:0], rdrst, valid, busy
    to the sub-channel's pins sel, dump_a, dump_b, smp0 to smp7, rd0 to rd7, rdrst

Pins
----

The analog sub-channel (``cells/subchannel.spice``) and the sequencer
(``rtl/sequencer.sv``) are placed side by side; the sequencer's outputs
drive the sub-channel's control pins.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Source or load
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - decoupled at the macro; the benches feed vdd through 0.5 Ohm with
       10 nF
   * - in
     - input
     - 0.55 V idle, falls with the pulse to about 0.05 V at full scale
     - PMT anode through 50 Ohm referred to 0.55 V; 0.5 pF pad
   * - vcm
     - reference
     - 0.55 V
     - drives OTA gates only; 1 kOhm source with 1 nF
   * - vdump
     - reference
     - 0.55 V, within 2 mV of vcm
     - takes up to 0.5 mA; source below 4 Ohm
   * - vsh
     - reference
     - 0.49 V, 60 mV below vcm
     - takes the tracking charge; source at most 2 kOhm with at least
       10 nF to vss at the pin
   * - clk, rst_n, trig, k[2:0]
     - input
     - CMOS logic at vdd
     - to the sequencer; trig is asynchronous, and a pulse of 2 ns is never
       missed; k must be static while the sequencer is armed
   * - sel, dump_a, dump_b, smp0 to smp7, rd0 to rd7, rdrst
     - input
     - CMOS logic at vdd
     - from the sequencer (its smp[7:0] and rd[7:0]) through buffer cells,
       edges of 0.2 to 0.5 ns
   * - trim0 to trim4
     - input
     - static CMOS logic
     - integrator B's capacitor code, trim4 the most significant bit; centre
       code 16 is trim4 alone
   * - out
     - output
     - about 0.65 to 1.35 V
     - drives the digitizer, at most 2 pF
   * - valid, busy
     - output
     - CMOS logic
     - valid marks each read for the digitizer; busy is high from the stop
       until the sequencer re-arms

Full scale is 0.5 V of held sample on the 1 pF hold capacitor at every
corner. The input charge that reaches full scale moves with the corner,
because the input resistors and the integrating capacitors each move by
about 12 %. The table gives the transfer as the proof bench measures it at
out, per charge drawn from in over one 40 ns window. That charge divides
between the integrating branch and the branch steered to vdump, since both
input resistors carry their current at all times.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Transfer
     - tt
     - ss_cold
     - ff_hot
   * - input resistors R_A and R_B in parallel
     - 501 Ohm
     - 560 Ohm
     - 438 Ohm
   * - charge from in for a full-scale window, A and B
     - 4.59, 4.59 pC
     - 5.21, 5.20 pC
     - 3.96, 3.95 pC
   * - conversion gain at out, A and B
     - 95.7, 95.3 mV/pC
     - 85.2, 84.9 mV/pC
     - 107.0, 106.6 mV/pC
   * - pedestal at out with zero input, A and B
     - 763.3, 763.3 mV
     - 856.7, 856.8 mV
     - 675.6, 675.6 mV

The input resistors come from the core's run (each resistor 1002, 1120 and
876 Ohm), the rest from the proof bench's calibration of the same run. The
calibration level is a constant input of 60 % of this corner's full scale
held over four windows, after four windows at zero input.

The resistance seen at in is higher while an integrator takes its current,
because its summing node and the steering switches move with the current.
The table's charge per window, not the resistors, is therefore the figure to
use when splitting the source current between its termination and in, or
when setting the charge that reaches full scale.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Notes
   * - supply vdd
     - 1.62 to 1.98 V
     -
   * - temperature
     - -10 to 70 C
     -
   * - sample clock
     - 25 MHz
     - both edges are used; 40 ns windows
   * - trigger k
     - 0 to 7
     - windows held after the trigger window
   * - process corners signed off
     - tt 1.8 V 27 C, ss 1.62 V -10 C, ff 1.98 V 70 C
     - with the kit's resistors and capacitors high at ss and low at ff

Timing
------

One period is 40 ns from a rising clock edge. In normal operation each
period runs as below; p steps by one cell each period, even while A holds.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Time
     - Event
   * - 0
     - sel flips, and the incoming integrator's reset opens
   * - about 1 ns
     - the steering hands over, make-before-break
   * - after the outgoing break
     - cell p's bottom plate moves to vsh and its top switch closes on the
       outgoing integrator's output
   * - 20 ns
     - cell p opens, bottom plate first
   * - 21 ns or later
     - the outgoing integrator's reset closes, once every cell on it shows
       opened

The trigger is captured by a flop clocked by the trigger itself and
synchronised with two flops. Sampling stops after the k-th window following
the trigger window, and the eight cells are read oldest first, two periods
each. In the first period rdrst pulls the bus to vss and is released at the
falling edge; in the second rd[p] connects the cell. valid marks the end of
the second period. **The digitizer must sample out 39 ns after rd rises,
1 ns before valid falls**; every figure below is read at that instant. The
read is destructive. A trigger during the read-out or during the refill of
the eight cells that follows is ignored and counted as dead time.

Trim code
---------

B's integrating capacitor is the main capacitor C_M plus the code times one
2 by 2 um MIM unit C_u (9.2 fF), and A's is C_M plus a fixed 16 units, so
code 16 (trim4 alone at vdd) matches A by design. trim4 switches 16 units,
trim3 8, trim2 4, trim1 2 and trim0 one. A higher code adds capacitance to B
and lowers B's gain, by about 0.22 % of its gain per unit as drawn in the
schematic; the extracted steps are larger, because each bit's switch node
adds its own capacitance (the core's run reports them). The trim search
therefore moves the code up while B's gain is above A's.

Calibration a user makes
------------------------

- **Trim.** At production test, apply two constant input levels so that each
  integrator takes two known charges (the procedure in ``trim/`` uses zero
  and 80 % of full scale, each read after a window that settles the OTA's
  bias), take each gain as the slope so that pedestals cancel, and search B's code from 16 in five binary steps. Then
  try the neighbouring code across the zero crossing and keep the code with
  the smaller A/B error, because the binary search alone leaves up to one
  step. From the core's extracted capacitances at tt, B's gain against
  code 16 moves by +3.8 % at code 0 and by -3.5 % at code 31, and a step is
  0.12 % from code 15 to 16 and 0.26 % from 16 to 17. `trim/` holds the
  procedure as it runs on the transistor netlist.
- **Pedestal and gain.** Read every cell with zero input over four windows
  to get its pedestal, and with a known constant level to get its gain.
  Each held sample is then its reading less the cell's pedestal, over the
  gain. The pedestal differs between A and B by tens of mV after trim, so it
  must be taken per cell and never extrapolated from two levels.

Electrical characteristics
--------------------------

Every figure here comes from one clean-clone run of ``.ci/run``, whose
``signoff run`` of ``signoff/subchannel.toml``, ``signoff/ota.toml`` and
``signoff/integrator_core.toml`` simulated the OTA and the integrator core
from their Magic layouts extracted with capacitance only, the OTA with the
fingers of each device merged into one device, and the other blocks
from their schematic netlists with junction areas and estimated wire loads
("extracted" below, for a bench that holds a drawn block; the droop bench
holds none). Figures from the Python model say so. Limits are the
specification's, except the rows marked as the project's own.

.. list-table::
   :header-rows: 1
   :widths: 36 14 10 10 10 20

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - held samples of the proof pulse, summed, against the source charge
     - at most 0.5 % at tt, 1 % at every corner
     - 0.035 %
     - 0.227 %
     - 0.348 %
     - extracted
   * - worst single window of the proof pulse (reported)
     -
     - 0.018 % FS
     - 0.108 % FS
     - 0.055 % FS
     - extracted
   * - held-sample integral nonlinearity, 2 to 100 % FS
     - at most 0.5 % FS
     - 0.039 % FS
     - 0.099 % FS
     - 0.091 % FS
     - extracted
   * - charge diverted at a handover, constant input
     - at most 0.5 %
     - 0.037 %
     - 0.013 %
     - 0.055 %
     - extracted
   * - held-sample droop over 10 us
     - at most 1 mV at ff_hot
     -
     -
     - 0.126 mV
     - schematic
   * - A/B gain error after trim, 20 mismatch samples at ss_cold
     - within 0.2 % for 19 of 20
     -
     - -0.097 to 0.105 %, 20 of 20
     -
     - extracted
   * - A/B gain error at code 16, untrimmed (reported)
     -
     -
     - -1.07 to 1.46 %
     -
     - extracted
   * - A/B pedestal difference (reported)
     -
     -
     - -22.4 to 57.0 mV
     -
     - extracted
   * - spread of A's gain over the codes of one trim search (reported)
     -
     -
     - 0.0003 to 0.0054 %
     -
     - extracted
   * - integrator-loop phase margin, A integrating with a cell tracking
     - at least 55 deg
     - 75.0 deg
     - 81.4 deg
     - 69.2 deg
     - extracted
   * - bias start-up after the supply ramp
     - at most 5 us
     - 0.0065 us
     - 0.0099 us
     - 0.0032 us
     - extracted
   * - supply current, whole acquisition and read-out
     - at most 3.4 mA at tt
     - 2.72 mA
     - 2.01 mA
     - 3.74 mA
     - extracted
   * - out against its settled value at the digitizer's instant (project row)
     - at most 0.25 mV
     - 0.060 mV
     - 0.069 mV
     - 0.072 mV
     - extracted
   * - held sample after a strobe 2 ns late against the reset request (project
       row)
     - at most 0.1 % FS
     - 0.015 % FS
     - 0.001 % FS
     - 0.002 % FS
     - extracted
   * - worst S&H device voltage, cells after and cells through an
       over-range window (project row)
     - at most 1.98 V
     - 1.83, 1.84 V
     - 1.67, 1.89 V
     - 2.015, 2.016 V
     - extracted, **not met** at ff_hot
   * - worst S&H junction forward bias through an over-range window (project
       row)
     - at most 0.3 V
     - 0.17 V
     - 0.14 V
     - 0.21 V
     - extracted
   * - windows after an over-range window (project row)
     - at most 0.5 % FS
     - 0.033 % FS
     - 0.21 % FS
     - 0.019 % FS
     - extracted
   * - model against transistors, proof pulse, worst held sample
     - at most 0.5 % FS
     - 0.136 % FS
     - 0.070 % FS
     - 0.160 % FS
     - model against extracted
   * - OTA DC gain into the integrator's load, the lower of the quiescent
       output and 1.05 V (the OTA's own run)
     - at least 60 dB
     - 71.1 dB
     - 70.5 dB
     - 64.9 dB
     - OTA extracted
   * - systematic A/B error of the core at code 16, without mismatch (the
       core's own run)
     - at most 0.05 %
     - 0.019 %
     - 0.018 %
     - 0.020 %
     - core extracted
   * - A/B of the core at codes 15 and 17 (reported)
     -
     - -0.163, 0.278 %
     - -0.184, 0.289 %
     - -0.141, 0.269 %
     - core extracted

The loop bench measures the phase margin with A steered to its summing
node, both resets open and one of A's cells tracking, at the quiescent point
and at the full-scale peak, and the table gives the lower. With A's reset
switch closed, or with A steered to vdump, R_A leaves the feedback network
and the loop has a higher feedback factor; those states were not measured.

The over-range rows are the project's own, from the design review of the
first whole circuit. A pulse above full scale drives the integrator output
into its clamp near 1.4 V. The worst device voltage is met at tt and ss_cold.
At ff_hot, where vdd is 1.978 V at the cell, minimum-length gates in the
sample and hold kick their outputs up to 38 mV past a rail for under 100 ps
at every tracking start, so one device sees 2.02 V, in range and over range
alike; four attempts at it are recorded in ``doc/failures.rst`` and the row
stays open. The figure counts the cell's own transistors, not those inside
its logic gates. The samples that follow an over-range window stay within
0.21 % FS of steady ones.

An earlier run showed every window of a pulse at ff_hot about 0.05 % FS
below the pedestal that the zero-input calibration gives; the cause was not
isolated, and this run was not examined for it.

Noise
-----

The noise per held sample is an estimate from ``.noise``, because ngspice
has no periodic noise analysis and its devices are silent in transient. The
integrator's output spectrum at its operating point is weighted by the 40 ns
between its reset and its sample, the follower's spectrum is referred to its
input, and the kT/C of the integrating and hold capacitors are added.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term, uV rms
     - tt
     - ss_cold
     - ff_hot
   * - integrator, window-weighted
     - 495
     - 397
     - 521
   * - integrating capacitor kT/C at the reset
     - 31.6
     - 29.6
     - 33.8
   * - hold capacitor kT/C
     - 64.4
     - 60.3
     - 68.8
   * - follower, referred to its input
     - 331
     - 295
     - 373
   * - total, root sum square (stretch aim at most 300)
     - 600
     - 499
     - 645

The estimate misses the specification's stretch aim of 300 uV at every
corner. The OTA's broadband noise between 100 MHz and 1 GHz and the bias
block's current noise mirrored into the follower lead it.

Discrimination
--------------

The model turns the eight held samples into the discrimination parameter D,
the late sum over the total sum with three early samples from the trigger
window (Design & Analysis of Mixed-mode Integrated Circuit for Pulse-shape
Discrimination, section 4.1), and its figure of merit, the separation of the
neutron and gamma peaks over the sum of their full widths at half maximum
(section 4.2). It takes every held-sample error and noise term from block
simulations at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - bias of D on a 500 keVee reference neutron after the user's
       calibration, of the neutron-gamma separation (project row)
     - at most 2 %
     - 0.072 %
     - 0.025 %
     - 0.34 %
   * - figure of merit at 450 to 550 keVee, free-running clock (stretch)
     - at least 1.27
     - 0.73
     - 0.69
     - 0.76

The figure of merit misses the stretch aim. The pulse's phase in its 40 ns
window is free, as the clock runs free of the pulses, and the noise above is
large against the tail windows. The neutron's share of light in the slow
components, the single-photoelectron spread and the full-scale energy of
2 MeVee are assumed values, since no document here gives them.

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Check
     - Limit
     - Result
   * - self-checking Verilator bench against a reference model, failed checks
     - 0
     - 0 of 640012
   * - unknown output bits after reset at six points of operation, Icarus
     - 0
     - 0
   * - routing and DRC violations after the stock OpenROAD flow on sky130hd
     - 0
     - 0
   * - worst setup slack, ss -40 C, ff -40 C and ss 100 C Liberty, 5 % derate
     - at least 0 ns
     - 0.887 ns (0.987 ns at ss 100 C)
   * - worst hold slack, the same corners
     - at least 0 ns
     - 0.252 ns

The routed sequencer is 83 by 83 um with 224 logic cells. Its worst setup
path is the trigger's crossing into the clock domain, held to 2 ns.

Matching as drawn
-----------------

The OTA and the integrator core are drawn in Magic. In the core each input
resistor is two 7.56 um strips of res_high_po_5p73 in series, drawn dummy,
A, B, B, A, dummy in one guard ring. The main capacitors are a ten by six
array of 11 by 11 um MIM units in a ring of dummies, columns A B B A B A A
B, with B's units A's image under a half turn. The trim array beside it is
eight columns of ten 2 by 2 um units with dummy rows and columns on vss;
B's 16-unit bit and A's fixed 16 units stand B16 A A B16 in the middle, and
the 8-, 4- and 2-unit bits are split between two columns that are each
other's image under a half turn. vss shields part the node lines and buses,
and both summing pins leave the core at mirror places. The core's run prints
the centroid offsets from the built GDS.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Devices
     - Against
     - Centroid offset
   * - R_A's strips
     - R_B's strips
     - 0
   * - C_A's units
     - C_B's units
     - 0
   * - B's 16-unit bit
     - A's fixed 16 units
     - 0
   * - 8-, 4- and 2-unit bits
     - the trim array's centre
     - 0
   * - 1-unit bit
     - the trim array's centre
     - 22.6 um

Curves
------

.. image:: proof_tt.png

.. image:: inl.png

.. image:: trim.png

.. image:: discrimination.png

.. image:: ota_layout.png

.. image:: integrator_core_layout.png

The plots are made by ``doc/plots.py`` and ``doc/layout_plot.py`` from the
sign-off run's waveforms, values and built GDS.
