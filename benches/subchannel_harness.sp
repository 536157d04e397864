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
.include $ROOT/benches/sequencer_io.sp
.include $ROOT/benches/references.sp

* PARAMETERS
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* PMT
* A pulse is drawn as a drop below the virtual-ground level, through 50 Ohm.
Bpmt pmt_source 0 V = 0.55 - V(drive)
Vpmt pmt_source pmt 0
Rpmt pmt in 50
Cpad in 0 0.5p

* CLOCK AND RESET
Vclock clock_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 19.7n 40n)
Rclock clock_source clk 50
Cclock clk 0 20f
Vreset reset_source 0 pwl(0 0 75n 0 75.3n {vdd})
Rreset reset_source rst_n 50
Creset rst_n 0 20f
Rtrigger trigger_source trig 50
Ctrigger trig 0 20f

* STATIC PINS
Vk2 k2 0 {k2 * vdd}
Vk1 k1 0 {k1 * vdd}
Vk0 k0 0 {k0 * vdd}
Vtrim0 trim0 0 {trim0 * vdd}
Vtrim1 trim1 0 {trim1 * vdd}
Vtrim2 trim2 0 {trim2 * vdd}
Vtrim3 trim3 0 {trim3 * vdd}
Vtrim4 trim4 0 {trim4 * vdd}

* SEQUENCER
Xsequencer clk rst_n trig k2 k1 k0 sel dump_a dump_b smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rdrst valid busy vdd 0 sequencer_io
Cvalid valid 0 20f
Cbusy busy 0 20f

* DUT
Xdut vdd 0 in vcm vdump vsh sel dump_a dump_b smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rdrst trim0 trim1 trim2 trim3 trim4 out subchannel

* DIGITIZER
Cdigitizer out 0 2p
