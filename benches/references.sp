* PARAMETERS
* gain_loss is the OTA's finite-bandwidth loss with the steering resistance,
* near 0.82 at tt; divider takes the 50 Ohm source into the two input branches.
.param fullscale_held=0.5 peak_window_ns=6.41 period_ns=40 gain_loss=0.82 divider=1.096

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
