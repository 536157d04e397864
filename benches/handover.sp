* charge diverted at the handovers under constant input

* INCLUDE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/integrator_pair.spice
.include $ROOT/cells/switches.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/subchannel.spice
.include $ROOT/benches/sequencer_io.sp
.include $ROOT/benches/subchannel_harness.sp

* PARAMETERS
* Zero, 10 % and 100 % of full scale, each held for thirteen periods. Each
* measure spans ten whole periods from mid-window, so that one branch or the
* other is steered to vdump at every instant.
.param k2=1 k1=0 k0=1
.param level_low=0.1 level_high=1.0
.func ramp(t, t0) {min(max((t - t0) * 1e9, 0), 1)}

* FORCE
Bdrive drive 0 V = V(full_constant) * ({level_low} * (ramp(time, 650n) - ramp(time, 1170n)) + {level_high} * ramp(time, 1170n))
Vtrigger trigger_source 0 0

* ANALYSIS
.save i(Vvdump) i(Vpmt)
.tran 1n 1700n
.meas tran q_dump_zero integ i(Vvdump) from=230n to=630n
.meas tran q_source_zero integ i(Vpmt) from=230n to=630n
.meas tran q_dump_low integ i(Vvdump) from=750n to=1150n
.meas tran q_source_low integ i(Vpmt) from=750n to=1150n
.meas tran q_dump_high integ i(Vvdump) from=1270n to=1670n
.meas tran q_source_high integ i(Vpmt) from=1270n to=1670n

.end
