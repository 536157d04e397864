* held-sample nonlinearity over scaled proof pulses

* INCLUDE
.include $ROOT/benches/subchannel_harness.sp

* OPTIONS
* KLU cuts the run time by a fifth on this many devices.
.options klu

* PARAMETERS
* Three acquisitions with k = 5, each holding two pulses three windows apart,
* so that each pulse peaks on the other integrator. A peaks at 5, 60 and
* 100 % of full scale, B at 30, 100 and 5 %.
.param k2=1 k1=0 k0=1
.param peak1=0.05 peak2=0.3 peak3=1.0 peak4=0.6 peak5=1.0 peak6=0.05

* liquid-scintillator pulse, assumed constants in ns, peak normalised to 1
.func shape(x) {(0.82/2.6*(exp(-x/3.6)-exp(-x)) + 0.12/31*(exp(-x/32)-exp(-x)) + 0.06/269*(exp(-x/270)-exp(-x))) / 0.142364}
.func arrival(t, t0) {shape(max(t - t0, 0) * 1e9)}

* FORCE
Bdrive drive 0 V = V(full_pulse) * ({peak1} * arrival(time, 413n) + {peak2} * arrival(time, 533n) + {peak3} * arrival(time, 1733n) + {peak4} * arrival(time, 1853n) + {peak5} * arrival(time, 3053n) + {peak6} * arrival(time, 3173n))
Vtrigger trigger_source 0 pwl(0 0 500n 0 500.3n {vdd} 502n {vdd} 502.3n 0 1820n 0 1820.3n {vdd} 1822n {vdd} 1822.3n 0 3135n 0 3135.3n {vdd} 3137n {vdd} 3137.3n 0)

* ANALYSIS
.save v(clk) v(sel) v(valid) v(out) v(pmt) v(in) v(xdut.xs.make_a) v(xdut.xs.make_b) v(vcm) v(xdut.sum_a) v(xdut.sum_b)
.save v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7)
.save v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.tran 1n 4100n

.control
run
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(clk) v(sel) v(valid) v(out) v(pmt) v(in) v(xdut.xs.make_a) v(xdut.xs.make_b) v(vcm) v(xdut.sum_a) v(xdut.sum_b) v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.endc

.end
