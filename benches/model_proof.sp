* proof pulse through the integrator pair, two cells and the follower, for the model

* INCLUDE
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/benches/references.sp

* OPTIONS
.options klu

* CONTROLS
* The integrators run the sequencer's pattern throughout: A integrates from
* 10 + 80 m ns, B from 50 + 80 m ns. The cells' strobes, the bus reset and
* the read strobes come from the schedule that the model bench appends.
Vsel sel_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 39.7n 80n)
Vdump_a dump_a_source 0 pulse({vdd} 0 10n 0.3n 0.3n 59.7n 80n)
Vdump_b dump_b_source 0 pulse({vdd} 0 50n 0.3n 0.3n 59.7n 80n)
XBsel sel_source 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XBdump_a dump_a_source 0 0 vdd vdd dump_a sky130_fd_sc_hd__buf_4
XBdump_b dump_b_source 0 0 vdd vdd dump_b sky130_fd_sc_hd__buf_4
XBsmp0 smp0_source 0 0 vdd vdd smp0 sky130_fd_sc_hd__buf_4
XBsmp1 smp1_source 0 0 vdd vdd smp1 sky130_fd_sc_hd__buf_4
XBrdrst rdrst_source 0 0 vdd vdd rdrst sky130_fd_sc_hd__buf_4
XBrd0 rd0_source 0 0 vdd vdd rd0 sky130_fd_sc_hd__buf_4
XBrd1 rd1_source 0 0 vdd vdd rd1 sky130_fd_sc_hd__buf_4
Vlow low 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* PULSES
* The proof pulse's shape, peak normalised to 1, is repeated at the
* schedule's instants (pulse_drive), each at 0.8 of this corner's full-scale
* pulse.
.param pulse_peak=0.8
.func shape(x) {(0.82/2.6*(exp(-x/3.6)-exp(-x)) + 0.12/31*(exp(-x/32)-exp(-x)) + 0.06/269*(exp(-x/270)-exp(-x))) / 0.142364}
.func arrival(t, t0) {shape(max(t - t0, 0) * 1e9)}
Bpmt pmt 0 V = 0.55 - V(full_pulse) * {pulse_peak} * V(pulse_sum)
Vsense pmt sense 0
Rpmt sense in 50
Cpad in 0 0.5p

* DUT
Xpair in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd 0 integrator_pair
Xswitches x_a x_b sum_a sum_b out_a out_b vdump top0 top1 low low low low low low rbus sel dump_a dump_b rd0 rd1 low low low low low low opened0 opened1 vdd vdd vdd vdd vdd vdd ready_a ready_b vdd 0 switches
Xbias ibias_a ibias_b ibias_buffer vdd 0 bias
XH0 out_a top0 vsh smp0 ready_a opened0 vdd 0 sample_hold
XH1 out_b top1 vsh smp1 ready_b opened1 vdd 0 sample_hold
Xbuffer rbus rdrst out ibias_buffer vdd 0 buffer
Cdigitizer out 0 2p

* MEASURE
* The bench appends the run, with the drive's peak and the reads, in a
* control block.
.save v(out) v(full_pulse)
