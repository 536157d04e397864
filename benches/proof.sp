* proof pulse through the whole sub-channel

* INCLUDE
.include $ROOT/benches/subchannel_harness.sp

* OPTIONS
* KLU cuts the run time by a fifth on this many devices.
.options klu

* PARAMETERS
* Two acquisitions with k = 5, so two baseline windows come before each
* trigger window. The calibration holds zero input in its first four windows,
* which give each integrator's pedestal, and a known level in its last four,
* which give each gain. The proof pulse follows.
.param k2=1 k1=0 k0=1
.param level=0.6 pulse_peak=0.8
.param t_level_on=573n t_level_off=740n t_pulse=1813n

* liquid-scintillator pulse, assumed constants in ns, peak normalised to 1
.func shape(x) {(0.82/2.6*(exp(-x/3.6)-exp(-x)) + 0.12/31*(exp(-x/32)-exp(-x)) + 0.06/269*(exp(-x/270)-exp(-x))) / 0.142364}
.func ramp(t, t0) {min(max((t - t0) * 1e9, 0), 1)}

* FORCE
Bdrive drive 0 V = V(full_constant) * {level} * (ramp(time, {t_level_on}) - ramp(time, {t_level_off})) + V(full_pulse) * {pulse_peak} * shape(max(time - {t_pulse}, 0) * 1e9)
Vtrigger trigger_source 0 pwl(0 0 500n 0 500.3n {vdd} 502n {vdd} 502.3n 0 1820n 0 1820.3n {vdd} 1822n {vdd} 1822.3n 0)

* ANALYSIS
.save v(clk) v(sel) v(valid) v(out) v(pmt) v(in) i(Vsupply) v(xdut.xs.make_a) v(xdut.xs.make_b)
.save v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7)
.save v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.tran 1n 2800n

* The post script needs the level's share of full scale.
.meas tran calibration_share param='level'

.control
* Any XSPICE instance makes ngspice cut trtol from 7 to 1, which doubled
* this deck's time points. At 3 the sum error stays within 0.03 % of a rerun
* at reltol 1e-5 at every corner, where 7 moved it by up to 0.05 %.
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
wrdata proof.dat v(clk) v(sel) v(valid) v(out) v(pmt) v(in) i(Vsupply) v(xdut.xs.make_a) v(xdut.xs.make_b) v(smp0) v(smp1) v(smp2) v(smp3) v(smp4) v(smp5) v(smp6) v(smp7) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
.endc

.end
