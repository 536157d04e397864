droop of held samples over 10 us, read mux idle and rbus precharged

* INCLUDE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/switches.spice
.include $ROOT/cells/buffer.spice

* PARAMETERS
* Tracking levels sit 4 mV above vsh plus the held level, which covers the
* injection pedestal, so no held sample starts below vss.
.param vsh_level=0.49 pedestal=4m
.param held_zero=0 held_half=0.5 held_top=0.61
.param hold_low=0.5 hold_high=1.1
.param t_ready=3n t_sample=5n t_track=18n
.param t_move={t_sample+t_track+5n} t_start={t_sample+t_track+12n} t_span=10u

* FORCE
Vdd vdd 0 {vdd}
Vss vss 0 0

Vvsh vsh_source 0 {vsh_level}
Rvsh vsh_source vsh 2k
Cvsh vsh vss 10n

Vcm cm_source 0 0.55
Rcm cm_source vdump 4
Vout out_source 0 0.8
Rout_a out_source out_a 100
Rout_b out_source out_b 100
Ibias ibias vss 20u

* static controls
Vlow low_source 0 0
Vhigh high_source 0 {vdd}
XBL low_source vss vss vdd vdd static_low sky130_fd_sc_hd__buf_2
XBH high_source vss vss vdd vdd rdrst sky130_fd_sc_hd__buf_2

* sampling strobes
Vsmp0 smp_source0 0 pulse(0 {vdd} {t_sample} 0.3n 0.3n {t_track} 1)
Vsmp1 smp_source1 0 pulse(0 {vdd} {t_sample} 0.3n 0.3n {t_track} 1)
Vsmp2 smp_source2 0 pulse(0 {vdd} {t_sample} 0.3n 0.3n {t_track} 1)
Vsmp3 smp_source3 0 pulse(0 {vdd} {t_sample} 0.3n 0.3n {t_track} 1)
Vsmp4 smp_source4 0 pulse(0 {vdd} {t_sample} 0.3n 0.3n {t_track} 1)
Vsmp5 smp_source5 0 pulse(0 {vdd} {t_sample} 0.3n 0.3n {t_track} 1)
Vrdy0 ready_source0 0 pulse(0 {vdd} {t_ready} 0.3n 0.3n {t_track+4n} 1)
Vrdy1 ready_source1 0 pulse(0 {vdd} {t_ready} 0.3n 0.3n {t_track+4n} 1)
Vrdy2 ready_source2 0 pulse(0 {vdd} {t_ready} 0.3n 0.3n {t_track+4n} 1)
Vrdy3 ready_source3 0 pulse(0 {vdd} {t_ready} 0.3n 0.3n {t_track+4n} 1)
Vrdy4 ready_source4 0 pulse(0 {vdd} {t_ready} 0.3n 0.3n {t_track+4n} 1)
Vrdy5 ready_source5 0 pulse(0 {vdd} {t_ready} 0.3n 0.3n {t_track+4n} 1)
XBS0 smp_source0 vss vss vdd vdd smp0 sky130_fd_sc_hd__buf_2
XBS1 smp_source1 vss vss vdd vdd smp1 sky130_fd_sc_hd__buf_2
XBS2 smp_source2 vss vss vdd vdd smp2 sky130_fd_sc_hd__buf_2
XBS3 smp_source3 vss vss vdd vdd smp3 sky130_fd_sc_hd__buf_2
XBS4 smp_source4 vss vss vdd vdd smp4 sky130_fd_sc_hd__buf_2
XBS5 smp_source5 vss vss vdd vdd smp5 sky130_fd_sc_hd__buf_2
XBR0 ready_source0 vss vss vdd vdd ready0 sky130_fd_sc_hd__buf_2
XBR1 ready_source1 vss vss vdd vdd ready1 sky130_fd_sc_hd__buf_2
XBR2 ready_source2 vss vss vdd vdd ready2 sky130_fd_sc_hd__buf_2
XBR3 ready_source3 vss vss vdd vdd ready3 sky130_fd_sc_hd__buf_2
XBR4 ready_source4 vss vss vdd vdd ready4 sky130_fd_sc_hd__buf_2
XBR5 ready_source5 vss vss vdd vdd ready5 sky130_fd_sc_hd__buf_2

* integrator outputs, tracked level then an extreme while held
Vhold0 hold_source0 0 pwl(0 {vsh_level+pedestal+held_zero} {t_move} {vsh_level+pedestal+held_zero} {t_move+0.5n} {hold_low})
Vhold1 hold_source1 0 pwl(0 {vsh_level+pedestal+held_zero} {t_move} {vsh_level+pedestal+held_zero} {t_move+0.5n} {hold_high})
Vhold2 hold_source2 0 pwl(0 {vsh_level+pedestal+held_half} {t_move} {vsh_level+pedestal+held_half} {t_move+0.5n} {hold_low})
Vhold3 hold_source3 0 pwl(0 {vsh_level+pedestal+held_half} {t_move} {vsh_level+pedestal+held_half} {t_move+0.5n} {hold_high})
Vhold4 hold_source4 0 pwl(0 {vsh_level+pedestal+held_top} {t_move} {vsh_level+pedestal+held_top} {t_move+0.5n} {hold_low})
Vhold5 hold_source5 0 pwl(0 {vsh_level+pedestal+held_top} {t_move} {vsh_level+pedestal+held_top} {t_move+0.5n} {hold_high})
Rhold0 hold_source0 hold0 100
Rhold1 hold_source1 hold1 100
Rhold2 hold_source2 hold2 100
Rhold3 hold_source3 hold3 100
Rhold4 hold_source4 hold4 100
Rhold5 hold_source5 hold5 100

* DUT
XSH0 hold0 top0 vsh smp0 ready0 opened0 vdd vss sample_hold
XSH1 hold1 top1 vsh smp1 ready1 opened1 vdd vss sample_hold
XSH2 hold2 top2 vsh smp2 ready2 opened2 vdd vss sample_hold
XSH3 hold3 top3 vsh smp3 ready3 opened3 vdd vss sample_hold
XSH4 hold4 top4 vsh smp4 ready4 opened4 vdd vss sample_hold
XSH5 hold5 top5 vsh smp5 ready5 opened5 vdd vss sample_hold

* Channels 6 and 7 have no cell here, so their inputs sit on vss and they show opened.
XSW vdump vdump vdump vdump out_a out_b vdump top0 top1 top2 top3 top4 top5 vss vss rbus
+ static_low static_low static_low
+ static_low static_low static_low static_low static_low static_low static_low static_low
+ opened0 opened1 opened2 opened3 opened4 opened5 vdd vdd ready_a ready_b vdd vss switches

XBUF rbus rdrst out ibias vdd vss buffer
Cload out vss 2p

* SIMULATION
.save v(top0) v(top1) v(top2) v(top3) v(top4) v(top5)
.save v(opened0) v(opened1) v(opened2) v(opened3) v(opened4) v(opened5) v(rbus)

* The step is held to 5 ns, so the 10 us hold takes about 2000 points.
.tran 0.1n {t_start+t_span+10n} 0 5n

* MEASURE
* Each opening time is taken before the first reading. The post script needs
* them all, so a cell that has not opened by then leaves the run without a
* figure.
.meas tran opened_at0 when v(opened0)={vdd/2} rise=1 to={t_start}
.meas tran opened_at1 when v(opened1)={vdd/2} rise=1 to={t_start}
.meas tran opened_at2 when v(opened2)={vdd/2} rise=1 to={t_start}
.meas tran opened_at3 when v(opened3)={vdd/2} rise=1 to={t_start}
.meas tran opened_at4 when v(opened4)={vdd/2} rise=1 to={t_start}
.meas tran opened_at5 when v(opened5)={vdd/2} rise=1 to={t_start}

* held levels at the first reading
.meas tran held_v0 find v(top0) at={t_start}
.meas tran held_v1 find v(top1) at={t_start}
.meas tran held_v2 find v(top2) at={t_start}
.meas tran held_v3 find v(top3) at={t_start}
.meas tran held_v4 find v(top4) at={t_start}
.meas tran held_v5 find v(top5) at={t_start}

* level at the end of the span
.meas tran end_v0 find v(top0) at={t_start+t_span}
.meas tran end_v1 find v(top1) at={t_start+t_span}
.meas tran end_v2 find v(top2) at={t_start+t_span}
.meas tran end_v3 find v(top3) at={t_start+t_span}
.meas tran end_v4 find v(top4) at={t_start+t_span}
.meas tran end_v5 find v(top5) at={t_start+t_span}

.end
