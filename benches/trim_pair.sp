* integrator pair and switches for the production trim

* INCLUDE
.include $ROOT/cells/integrator_core.spice
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/benches/references.sp
.include $ROOT/benches/pair_controls.sp

* OPTIONS
* KLU cuts the run time by a fifth on this many devices. The time step's
* error bound scales with the charge on the integrating capacitors, so at the
* sign-off's reltol of 1e-4 A's gain moved by up to 0.05 % between runs that
* change only B's code. At 3e-5 it moves by up to 0.018 %, for a third more
* run time; 1e-5 holds it within 0.003 % but costs half as much again.
.options klu reltol=3e-5

* PARAMETERS
* Two constant levels in parts of this corner's full scale. Windows 2 and 3
* take the low level, windows 6 and 7 the high one; the others settle.
.param level_low=0.2 level_high=0.8
.func ramp(t, t0) {min(max((t - t0) * 1e9, 0), 1)}

* TEST CHARGES
Bpmt pmt 0 V = 0.55 - V(full_constant) * ({level_low} * (1 - ramp(time, 220n)) + {level_high} * ramp(time, 220n))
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
* Each integrator is read 15 ns into its hold, before its reset closes.
.tran 1n 350n
.meas tran held_a_low find v(out_a) at=145n
.meas tran held_b_low find v(out_b) at=185n
.meas tran held_a_high find v(out_a) at=305n
.meas tran held_b_high find v(out_b) at=345n
