over-range window through the integrator pair, the switches and the cells

* INCLUDE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/cells/switches.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/benches/references.sp
.include $ROOT/benches/pair_controls.sp

* OPTIONS
.options klu

* PARAMETERS
* Four times full scale for A's first window and half of B's, so both
* integrators run into their limit, then half of full scale from 70 ns.
* Cell k holds window k; windows 2 to 5 follow the over-range and are
* compared with windows 6 and 7, which see only the steady level.
.param level_over=4 level_after=0.5
.func ramp(t, t0) {min(max((t - t0) * 1e9, 0), 1)}

* INPUT
Bpmt pmt 0 V = 0.55 - V(full_constant) * ({level_over} * (1 - ramp(time, 70n)) + {level_after} * ramp(time, 70n))
Rpmt pmt in 50
Cpad in 0 0.5p

* STROBES
Vsmp0 smp0_source 0 pwl(0 0 50n 0 50.3n {vdd} 70n {vdd} 70.3n 0)
Vsmp1 smp1_source 0 pwl(0 0 90n 0 90.3n {vdd} 110n {vdd} 110.3n 0)
Vsmp2 smp2_source 0 pwl(0 0 130n 0 130.3n {vdd} 150n {vdd} 150.3n 0)
Vsmp3 smp3_source 0 pwl(0 0 170n 0 170.3n {vdd} 190n {vdd} 190.3n 0)
Vsmp4 smp4_source 0 pwl(0 0 210n 0 210.3n {vdd} 230n {vdd} 230.3n 0)
Vsmp5 smp5_source 0 pwl(0 0 250n 0 250.3n {vdd} 270n {vdd} 270.3n 0)
Vsmp6 smp6_source 0 pwl(0 0 290n 0 290.3n {vdd} 310n {vdd} 310.3n 0)
Vsmp7 smp7_source 0 pwl(0 0 330n 0 330.3n {vdd} 350n {vdd} 350.3n 0)
XBsmp0 smp0_source 0 0 vdd vdd smp0 sky130_fd_sc_hd__buf_2
XBsmp1 smp1_source 0 0 vdd vdd smp1 sky130_fd_sc_hd__buf_2
XBsmp2 smp2_source 0 0 vdd vdd smp2 sky130_fd_sc_hd__buf_2
XBsmp3 smp3_source 0 0 vdd vdd smp3 sky130_fd_sc_hd__buf_2
XBsmp4 smp4_source 0 0 vdd vdd smp4 sky130_fd_sc_hd__buf_2
XBsmp5 smp5_source 0 0 vdd vdd smp5 sky130_fd_sc_hd__buf_2
XBsmp6 smp6_source 0 0 vdd vdd smp6 sky130_fd_sc_hd__buf_2
XBsmp7 smp7_source 0 0 vdd vdd smp7 sky130_fd_sc_hd__buf_2

* DUT
Xpair in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd 0 integrator_pair
Xswitches x_a x_b sum_a sum_b out_a out_b vdump top0 top1 top2 top3 top4 top5 top6 top7 rbus sel dump_a dump_b idle idle idle idle idle idle idle idle opened0 opened1 opened2 opened3 opened4 opened5 opened6 opened7 ready_a ready_b vdd 0 switches
Xbias ibias_a ibias_b ibias_buffer vdd 0 bias
XH0 out_a top0 vsh smp0 ready_a opened0 vdd 0 sample_hold
XH1 out_b top1 vsh smp1 ready_b opened1 vdd 0 sample_hold
XH2 out_a top2 vsh smp2 ready_a opened2 vdd 0 sample_hold
XH3 out_b top3 vsh smp3 ready_b opened3 vdd 0 sample_hold
XH4 out_a top4 vsh smp4 ready_a opened4 vdd 0 sample_hold
XH5 out_b top5 vsh smp5 ready_b opened5 vdd 0 sample_hold
XH6 out_a top6 vsh smp6 ready_a opened6 vdd 0 sample_hold
XH7 out_b top7 vsh smp7 ready_b opened7 vdd 0 sample_hold
Xbuffer rbus idle out ibias_buffer vdd 0 buffer
Cdigitizer out 0 2p

* ANALYSIS
* Cells 0 and 1 hold the windows run into the clamp, and cells 2 and 3 the
* in-range windows after them. The later cells see nothing that these do
* not, so only the inner nodes of cells 0 to 3 are saved, and the worst
* device voltage is printed for each pair.
.save v(vdd) v(vsh) v(out_a) v(out_b) v(sum_a) v(sum_b)
.save v(top0) v(top1) v(top2) v(top3) v(top4) v(top5) v(top6) v(top7)
.save v(xh0.gate) v(xh0.gate_copy) v(xh0.bottom) v(xh0.bottom_share) v(xh0.bottom_low) v(xh0.boost_high) v(xh0.boost_low) v(xh0.release) v(xh0.link) v(xh0.track) v(xh0.cascode_high) v(xh0.cascode) v(xh0.gate_down)
.save v(xh1.gate) v(xh1.gate_copy) v(xh1.bottom) v(xh1.bottom_share) v(xh1.bottom_low) v(xh1.boost_high) v(xh1.boost_low) v(xh1.release) v(xh1.link) v(xh1.track) v(xh1.cascode_high) v(xh1.cascode) v(xh1.gate_down)
.save v(xh2.gate) v(xh2.gate_copy) v(xh2.bottom) v(xh2.bottom_share) v(xh2.bottom_low) v(xh2.boost_high) v(xh2.boost_low) v(xh2.release) v(xh2.link) v(xh2.track) v(xh2.cascode_high) v(xh2.cascode) v(xh2.gate_down)
.save v(xh3.gate) v(xh3.gate_copy) v(xh3.bottom) v(xh3.bottom_share) v(xh3.bottom_low) v(xh3.boost_high) v(xh3.boost_low) v(xh3.release) v(xh3.link) v(xh3.track) v(xh3.cascode_high) v(xh3.cascode) v(xh3.gate_down)

.control
tran 0.05n 360n
set wr_singlescale
set wr_vecnames
wrdata overrange.dat all
.endc

.end
