* a sampling strobe that ends late against the reset request

* INCLUDE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/integrator_core.spice
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/cells/switches.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/benches/references.sp
.include $ROOT/benches/pair_controls.sp

* OPTIONS
* KLU cuts the run time by a fifth on this many devices.
.options klu

* PARAMETERS
* One constant level at half of full scale. Cell 0 samples A's window 2 with
* its strobe ending on the edge that requests A's reset; cell 2 samples A's
* window 4 with its strobe starting 2 ns before the handover and ending 2 ns
* after the reset request, as a strobe routed 2 ns late would. Both hold the
* same charge, so any difference is the skew's.
.param level=0.5

* CONSTANT INPUT
Bpmt pmt 0 V = 0.55 - V(full_constant) * {level}
Rpmt pmt in 50
Cpad in 0 0.5p

* LATE STROBE
Vsmp0 smp0_source 0 pwl(0 0 130n 0 130.3n {vdd} 150n {vdd} 150.3n 0)
Vsmp2 smp2_source 0 pwl(0 0 208n 0 208.3n {vdd} 232n {vdd} 232.3n 0)
XBsmp0 smp0_source 0 0 vdd vdd smp0 sky130_fd_sc_hd__buf_2
XBsmp2 smp2_source 0 0 vdd vdd smp2 sky130_fd_sc_hd__buf_2

* DUT
Xpair in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd 0 integrator_pair
Xswitches x_a x_b sum_a sum_b out_a out_b vdump top0 top1 top2 top3 top4 top5 top6 top7 rbus sel dump_a dump_b idle idle idle idle idle idle idle idle opened0 opened1 opened2 opened3 opened_rest opened_rest opened_rest opened_rest ready_a ready_b vdd 0 switches
Xbias ibias_a ibias_b ibias_buffer vdd 0 bias

* LOADS
* The other four cells hold throughout and add only their open switches.
XH0 out_a top0 vsh smp0 ready_a opened0 vdd 0 sample_hold
XH1 out_b top1 vsh idle ready_b opened1 vdd 0 sample_hold
XH2 out_a top2 vsh smp2 ready_a opened2 vdd 0 sample_hold
XH3 out_b top3 vsh idle ready_b opened3 vdd 0 sample_hold
Vopened opened_rest 0 {vdd}
Xbuffer rbus idle out ibias_buffer vdd 0 buffer
Cdigitizer out 0 2p

* MEASURE
.tran 1n 280n
.meas tran held_nominal find v(top0) at=275n
.meas tran held_skewed find v(top2) at=275n

.end
