* charge diverted at the handovers under constant input

* INCLUDE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/integrator_core.spice
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/cells/switches.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/subchannel.spice
.include $ROOT/benches/references.sp
.include $ROOT/benches/acquisition_controls.sp

* OPTIONS
* The figure is the difference of two charges of about 2 pC. At the
* sign-off's reltol of 1e-4 it read -0.385 % at ff_hot, against +0.075 % at
* 3e-5 and +0.066 % at 1e-5.
.options klu reltol=3e-5

* PARAMETERS
* Zero, 10 % and 100 % of full scale, each held for thirteen periods. At any
* instant one input branch is steered to vdump, so between handovers vdump
* carries one branch's steady current. Each level measures the charge into
* vdump over ten whole periods and the steady currents of vdump and the
* source in the middle of one window of each integrator. The whole
* sub-channel runs its acquisitions and reads meanwhile, from the
* sequencer's pattern without the sequencer, whose co-simulation adds
* two thirds to the run time and bears on no handover.
.param level_low=0.1 level_high=1.0
.func ramp(t, t0) {min(max((t - t0) * 1e9, 0), 1)}

* FORCE
Bdrive drive 0 V = V(full_constant) * ({level_low} * (ramp(time, 650n) - ramp(time, 1170n)) + {level_high} * ramp(time, 1170n))

* SUB-CHANNEL
.include $ROOT/benches/sourced_subchannel.sp

* ANALYSIS
.save i(Vvdump) i(Vpmt)
.tran 1n 1700n

* zero input
.meas tran q_dump_zero integ i(Vvdump) from=230n to=630n
.meas tran i_dump_zero_first avg i(Vvdump) from=260n to=280n
.meas tran i_dump_zero_second avg i(Vvdump) from=300n to=320n
.meas tran i_source_zero_first avg i(Vpmt) from=260n to=280n
.meas tran i_source_zero_second avg i(Vpmt) from=300n to=320n

* low level
.meas tran q_dump_low integ i(Vvdump) from=750n to=1150n
.meas tran i_dump_low_first avg i(Vvdump) from=780n to=800n
.meas tran i_dump_low_second avg i(Vvdump) from=820n to=840n
.meas tran i_source_low_first avg i(Vpmt) from=780n to=800n
.meas tran i_source_low_second avg i(Vpmt) from=820n to=840n

* high level
.meas tran q_dump_high integ i(Vvdump) from=1270n to=1670n
.meas tran i_dump_high_first avg i(Vvdump) from=1300n to=1320n
.meas tran i_dump_high_second avg i(Vvdump) from=1340n to=1360n
.meas tran i_source_high_first avg i(Vpmt) from=1300n to=1320n
.meas tran i_source_high_second avg i(Vpmt) from=1340n to=1360n

.end
