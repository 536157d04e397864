* a sampling strobe that ends late against the reset request

* INCLUDE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/cells/switches.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice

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
.param gain_loss=0.82 divider=1.096

* SUPPLY AND REFERENCES
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Cdecouple vdd 0 10n
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 1k
Cvcm vcm 0 1n
Vvdump vdump_source 0 0.55
Rvdump vdump_source vdump 3.9
Vvsh vsh_source 0 0.49
Rvsh vsh_source vsh 2k
Cvsh vsh 0 10n

* CORNER SENSE
Vsense_r sense_r 0 1
XSR sense_r 0 0 sky130_fd_pr__res_high_po_5p73 l=16.4
Vsense_c sense_c 0 pwl(0 0 100u 1)
XSC sense_c 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Btau tau 0 V = 16.6 * max(-i(Vsense_c) * 100e-6, 1e-16) / max(-i(Vsense_r), 1e-6) * 1e9
Bfull full 0 V = 0.5 * V(tau) / (40 * {gain_loss}) * {divider}

* CONSTANT INPUT
Bpmt pmt 0 V = 0.55 - V(full) * {level}
Rpmt pmt in 50
Cpad in 0 0.5p

* CONTROLS
* The sequencer's pattern, through kit buffers, with both resets closed first.
Vsel sel_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 39.7n 80n)
Vdump_a dump_a_source 0 pwl(0 {vdd} 10n {vdd} 10.3n 0 70n 0 70.3n {vdd} 90n {vdd} 90.3n 0 150n 0 150.3n {vdd} 170n {vdd} 170.3n 0 230n 0 230.3n {vdd} 250n {vdd} 250.3n 0 310n 0 310.3n {vdd} 330n {vdd} 330.3n 0)
Vdump_b dump_b_source 0 pwl(0 {vdd} 10n {vdd} 10.3n 0 30n 0 30.3n {vdd} 50n {vdd} 50.3n 0 110n 0 110.3n {vdd} 130n {vdd} 130.3n 0 190n 0 190.3n {vdd} 210n {vdd} 210.3n 0 270n 0 270.3n {vdd} 290n {vdd} 290.3n 0 350n 0 350.3n {vdd})
Vidle idle 0 0
Vsmp0 smp0_source 0 pwl(0 0 130n 0 130.3n {vdd} 150n {vdd} 150.3n 0)
Vsmp2 smp2_source 0 pwl(0 0 208n 0 208.3n {vdd} 232n {vdd} 232.3n 0)
XBsmp0 smp0_source 0 0 vdd vdd smp0 sky130_fd_sc_hd__buf_2
XBsmp2 smp2_source 0 0 vdd vdd smp2 sky130_fd_sc_hd__buf_2
XBsel sel_source 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XBdump_a dump_a_source 0 0 vdd vdd dump_a sky130_fd_sc_hd__buf_4
XBdump_b dump_b_source 0 0 vdd vdd dump_b sky130_fd_sc_hd__buf_4

* TRIM PINS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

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
