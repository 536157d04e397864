* PARAMETERS
* gain_loss is the OTA's finite-bandwidth loss with the steering resistance,
* near 0.82 at tt; divider takes the 50 Ohm source into the two input branches.
.param fullscale_held=0.5 peak_window_ns=6.41 period_ns=40 gain_loss=0.82 divider=1.096
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Cdecouple vdd 0 10n

* REFERENCES
* vcm drives gates only, vdump takes a steered current, vsh takes the
* tracking charge; each has the source impedance the pins are specified for.
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 1k
Cvcm vcm 0 1n
Vvdump vdump_source 0 0.55
Rvdump vdump_source vdump 3.9
Vvsh vsh_source 0 0.49
Rvsh vsh_source vsh 2k
Cvsh vsh 0 10n

* CORNER SENSE
* The kit's own resistor and capacitor at this corner give the integrator's
* time constant, so every bench scales its drive to this corner's full scale.
Vsense_r sense_r 0 1
XSR sense_r 0 0 sky130_fd_pr__res_high_po_5p73 l=16.4
Vsense_c sense_c 0 pwl(0 0 100u 1)
XSC sense_c 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
Btau tau 0 V = 16.6 * max(-i(Vsense_c) * 100e-6, 1e-16) / max(-i(Vsense_r), 1e-6) * 1e9

* full-scale source amplitudes, for the proof pulse and for a constant level
Bfull_pulse full_pulse 0 V = {fullscale_held} * V(tau) / ({peak_window_ns} * {gain_loss}) * {divider}
Bfull_constant full_constant 0 V = {fullscale_held} * V(tau) / ({period_ns} * {gain_loss}) * {divider}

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
