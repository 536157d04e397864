* integrator pair and switches, gain, pedestal, pole, handover loss and steering instant for the model

* INCLUDE
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/benches/references.sp

* OPTIONS
.options klu

* CONTROLS
* The sequencer's pattern through kit buffers, repeated: A integrates from
* 10 + 80 m ns, B from 50 + 80 m ns, and each reset closes 20 ns into its
* integrator's hold.
Vsel sel_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 39.7n 80n)
Vdump_a dump_a_source 0 pulse({vdd} 0 10n 0.3n 0.3n 59.7n 80n)
Vdump_b dump_b_source 0 pulse({vdd} 0 50n 0.3n 0.3n 59.7n 80n)
XBsel sel_source 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XBdump_a dump_a_source 0 0 vdd vdd dump_a sky130_fd_sc_hd__buf_4
XBdump_b dump_b_source 0 0 vdd vdd dump_b sky130_fd_sc_hd__buf_4
Vidle idle 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* TEST CHARGES
* Windows A1 and B1 are empty and give the pedestals. A2 and B2 hold a 20 ns
* level in their middle, which gives each gain with no current at an edge.
* The level that follows is constant over B4, A5 and B5, whose shortfall
* against the middle levels is the charge lost at the handovers. The last
* level straddles the edge from A7 to B7 and places the steering instant.
* The levels come from a PWL source, so that each corner is a breakpoint and
* the charge measures integrate the same current as the circuit. Corners
* inside time steps biased the measured charge by 0.02 % against the held
* levels.
.param level_middle=1.5 level_constant=0.7 level_edge=1.0
Vlevel level 0 pwl(0 0 179.5n 0 180.5n {level_middle} 199.5n {level_middle} 200.5n 0
+ 219.5n 0 220.5n {level_middle} 239.5n {level_middle} 240.5n 0
+ 344.5n 0 345.5n {level_constant} 504.5n {level_constant} 505.5n 0
+ 599.5n 0 600.5n {level_edge} 619.5n {level_edge} 620.5n 0)
Bpmt pmt 0 V = 0.55 - V(full_constant) * V(level)
Vsense pmt sense 0
Rpmt sense in 50
Cpad in 0 0.5p

* DUT
Xpair in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd 0 integrator_pair
Xswitches x_a x_b sum_a sum_b out_a out_b vdump top0 top1 top2 top3 top4 top5 top6 top7 rbus sel dump_a dump_b idle idle idle idle idle idle idle idle opened0 opened1 opened_rest opened_rest opened_rest opened_rest opened_rest opened_rest ready_a ready_b vdd 0 switches
Xbias ibias_a ibias_b ibias_buffer vdd 0 bias

* LOADS
XH0 out_a top0 vsh idle ready_a opened0 vdd 0 sample_hold
XH1 out_b top1 vsh idle ready_b opened1 vdd 0 sample_hold
Vopened opened_rest 0 {vdd}
Xbuffer rbus idle out ibias_buffer vdd 0 buffer
Cdigitizer out 0 2p

* SIMULATION
* The windows that are read run at trtol 1, from their first edge to their
* last held value, and the rest at the default 7. At 7 throughout, a held
* level moved by up to 0.1 mV between reltol 1e-4 and 1e-5, and the agreement
* at ff_hot by 0.05 % FS. The truncation error sets the step, up to 10 ns.
* The first pause prints "Too many iterations without convergence", which is
* left over from the operating point's gmin stepping.
.save v(out_a) v(out_b) i(Vsense) v(full_constant)
.tran 0.1n 675n 0 10n
.control
stop when time > 169n
run
delete all

* middle levels and late pedestals
option trtol=1
stop when time > 350n
resume
delete all
option trtol=7
stop when time > 409n
resume
delete all

* constant level
option trtol=1
stop when time > 510n
resume
delete all
option trtol=7
stop when time > 569n
resume
delete all

* straddling level
option trtol=1
resume

* MEASURE
* Each output is read 19 ns into its hold, where a cell opens. Charges count
* from the quiescent source current of the two empty windows.
meas tran quiescent_a integ i(Vsense) from=90n to=130n
meas tran quiescent_b integ i(Vsense) from=130n to=170n
meas tran pedestal_a find v(out_a) at=149n
meas tran pedestal_b find v(out_b) at=189n
meas tran pedestal_a_late find v(out_a) at=309n
meas tran pedestal_b_late find v(out_b) at=349n
meas tran charge_middle_a integ i(Vsense) from=172n to=208n
meas tran charge_middle_b integ i(Vsense) from=212n to=248n
meas tran held_middle_a find v(out_a) at=229n
meas tran held_middle_b find v(out_b) at=269n
meas tran ramp_base_a find v(out_a) at=178n
meas tran ramp_early_a find v(out_a) at=186n
meas tran ramp_late_a find v(out_a) at=194n
meas tran current_constant avg i(Vsense) from=380n to=480n
meas tran held_constant_a find v(out_a) at=469n
meas tran held_constant_b find v(out_b) at=509n
meas tran charge_edge integ i(Vsense) from=592n to=628n
meas tran held_edge_a find v(out_a) at=629n
meas tran held_edge_b find v(out_b) at=669n
meas tran drive_level find v(full_constant) at=100n
quit
.endc
