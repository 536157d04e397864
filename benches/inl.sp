* held-sample nonlinearity over scaled proof pulses

* INCLUDE
.include $ROOT/benches/subchannel_harness.sp

* OPTIONS
* KLU cuts the run time by a fifth on this many devices.
.options klu

* PARAMETERS
* Two acquisitions with k = 5. Each of the sixteen held windows gets its own
* proof pulse, 2 ns after the window opens, so each integrator is read at
* eight levels from 2 to 100 % of full scale. The small pulses come first,
* where the tails of the pulses before them are small too.
.param k2=1 k1=0 k0=1
.param peak0=0.02 peak1=0.02 peak2=0.04 peak3=0.05 peak4=0.07 peak5=0.1 peak6=0.15 peak7=0.2
.param peak8=0.3 peak9=0.45 peak10=0.6 peak11=0.7 peak12=0.85 peak13=0.9 peak14=1.0 peak15=1.0

* liquid-scintillator pulse, assumed constants in ns, peak normalised to 1
.func shape(x) {(0.82/2.6*(exp(-x/3.6)-exp(-x)) + 0.12/31*(exp(-x/32)-exp(-x)) + 0.06/269*(exp(-x/270)-exp(-x))) / 0.142364}
.func arrival(t, t0) {shape(max(t - t0, 0) * 1e9)}

* FORCE
Bdrive drive 0 V = V(full_pulse) * ({peak0} * arrival(time, 413n) + {peak1} * arrival(time, 453n) + {peak2} * arrival(time, 493n) + {peak3} * arrival(time, 533n)
+ + {peak4} * arrival(time, 573n) + {peak5} * arrival(time, 613n) + {peak6} * arrival(time, 653n) + {peak7} * arrival(time, 693n)
+ + {peak8} * arrival(time, 1733n) + {peak9} * arrival(time, 1773n) + {peak10} * arrival(time, 1813n) + {peak11} * arrival(time, 1853n)
+ + {peak12} * arrival(time, 1893n) + {peak13} * arrival(time, 1933n) + {peak14} * arrival(time, 1973n) + {peak15} * arrival(time, 2013n))
Vtrigger trigger_source 0 pwl(0 0 500n 0 500.3n {vdd} 502n {vdd} 502.3n 0 1820n 0 1820.3n {vdd} 1822n {vdd} 1822.3n 0)

* ANALYSIS
.save v(clk) v(sel) v(valid) v(out) v(pmt) v(in) v(xdut.xs.make_a) v(xdut.xs.make_b) v(vcm) v(xdut.sum_a) v(xdut.sum_b)
.save v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7)
.save v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.tran 1n 2800n

.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(clk) v(sel) v(valid) v(out) v(pmt) v(in) v(xdut.xs.make_a) v(xdut.xs.make_b) v(vcm) v(xdut.sum_a) v(xdut.sum_b) v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.endc

.end
