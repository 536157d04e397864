* integrator pair and switches for the production trim

* INCLUDE
.include $ROOT/cells/integrator_core.spice
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/benches/references.sp
.include $ROOT/benches/pair_controls.sp

* OPTIONS
* KLU cuts the run time by a fifth on this many devices. trtol=1 tightens
* the step bound seven times, which matters on the logic that times each
* window: its charges sit below chgtol, so its bound is reltol times chgtol
* times trtol. Against a run at reltol 1e-5 the trimmed error stayed within
* 0.0068 % on samples 1, 3, 7 and 12; with chgtol at 2e-14 it moved by up to
* 0.0104 %.
.options klu reltol=1e-4 trtol=1

* PARAMETERS
* levels in parts of full scale
.param level_low=0 level_high=0.8
.func ramp(t, t0) {min(max((t - t0) * 1e9, 0), 1)}

* TEST CHARGES
* An integrator's first window after the level rises reads 0.2 to 0.26 mV
* low while its OTA's bias recovers from the previous reset, so A and B take
* the low level in windows 0 and 1 and the high one in windows 4 and 5. At a
* low level of zero A's first window after the start reads 13 uV under its
* later ones, against 27 uV at 0.2.
* rise after B's window 1 closes
Bpmt pmt 0 V = 0.55 - V(full_constant) * ({level_low} * (1 - ramp(time, 93n)) + {level_high} * ramp(time, 93n))
* source and pad
Rpmt pmt in 50
Cpad in 0 0.5p

* DUT
Xpair in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd 0 integrator_pair
Xswitches x_a x_b sum_a sum_b out_a out_b vdump top0 top1 top2 top3 top4 top5 top6 top7 rbus sel dump_a dump_b idle idle idle idle idle idle idle idle opened0 opened1 opened_rest opened_rest opened_rest opened_rest opened_rest opened_rest ready_a ready_b vdd 0 switches
Xbias ibias_a ibias_b ibias_buffer vdd 0 bias

* LOADS
* One holding cell on each output. The other six add only the junctions of
* their open switches, which moved neither gain by more than 0.01 % at tt,
* and would take three quarters of the run time.
XH0 out_a top0 vsh idle ready_a opened0 vdd 0 sample_hold
XH1 out_b top1 vsh idle ready_b opened1 vdd 0 sample_hold
Vopened opened_rest 0 {vdd}
Xbuffer rbus idle out ibias_buffer vdd 0 buffer
Cdigitizer out 0 2p

* MEASURE
* The trapezoidal rule keeps the OTAs ringing through each hold at 1 ns
* steps, by up to 0.2 mV at reltol 3e-5, so each output is read as its mean
* over 10 to 20 ns into its hold, within 1.5 uV of its value at 15 ns. An
* average runs on to the next time point, so each one ends on the source edge
* that closes the reset.
.tran 1n 270n

* low level
.meas tran held_a_low avg v(out_a) from=60n to=70n
.meas tran held_b_low avg v(out_b) from=100n to=110n

* high level
.meas tran held_a_high avg v(out_a) from=220n to=230n
.meas tran held_b_high avg v(out_b) from=260n to=270n
