* held-sample nonlinearity over scaled proof pulses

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
.options klu

* PARAMETERS
* Two acquisitions of eight windows, each window with its own proof pulse
* 3 ns after its source edge, so each integrator is read at eight levels from
* 2 to 100 % of full scale. The small pulses come first, where the tails of
* the pulses before them are small too. The controls follow the sequencer's
* pattern without the sequencer, whose co-simulation and ring refill would
* more than double the run time and bear on no held level.
.param peak0=0.02 peak1=0.02 peak2=0.04 peak3=0.05 peak4=0.07 peak5=0.1 peak6=0.15 peak7=0.2
.param peak8=0.3 peak9=0.45 peak10=0.6 peak11=0.7 peak12=0.85 peak13=0.9 peak14=1.0 peak15=1.0

* liquid-scintillator pulse, assumed constants in ns, peak normalised to 1
.func shape(x) {(0.82/2.6*(exp(-x/3.6)-exp(-x)) + 0.12/31*(exp(-x/32)-exp(-x)) + 0.06/269*(exp(-x/270)-exp(-x))) / 0.142364}
.func arrival(t, t0) {shape(max(t - t0, 0) * 1e9)}

* PMT
Bdrive drive 0 V = V(full_pulse) * ({peak0} * arrival(time, 93n) + {peak1} * arrival(time, 133n) + {peak2} * arrival(time, 173n) + {peak3} * arrival(time, 213n)
+ + {peak4} * arrival(time, 253n) + {peak5} * arrival(time, 293n) + {peak6} * arrival(time, 333n) + {peak7} * arrival(time, 373n)
+ + {peak8} * arrival(time, 1133n) + {peak9} * arrival(time, 1173n) + {peak10} * arrival(time, 1213n) + {peak11} * arrival(time, 1253n)
+ + {peak12} * arrival(time, 1293n) + {peak13} * arrival(time, 1333n) + {peak14} * arrival(time, 1373n) + {peak15} * arrival(time, 1413n))

* SUB-CHANNEL
.include $ROOT/benches/sourced_subchannel.sp

* ANALYSIS
.save v(clk) v(sel) v(valid) v(out) v(pmt) v(in) v(xdut.xs.make_a) v(xdut.xs.make_b) v(vcm) v(xdut.sum_a) v(xdut.sum_b)
.save v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7)
.save v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.tran 1n 2135n

.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(clk) v(sel) v(valid) v(out) v(pmt) v(in) v(xdut.xs.make_a) v(xdut.xs.make_b) v(vcm) v(xdut.sum_a) v(xdut.sum_b) v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.endc

.end
