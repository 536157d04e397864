OTA DC gain into the integrator's load, at the quiescent output and near the top of full scale

* INCLUDE
.include $ROOT/cells/ota.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/switches.spice

* OPTIONS
* The level current through the servo resistors is 0.5 nA, so currents
* converge far below the default 1 pA, which would leave 1 mV at the output.
.options abstol=1e-14

* PARAMETERS
.param vcm=0.55
.param out_target=0.55
.param rservo=1g

* FORCE
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.1
Vref vcm_source 0 dc {vcm} ac 1
Rref vcm_source vcm 1k
Cref vcm 0 1n
Vsh vsh_source 0 0.49
Rsh vsh_source vsh 2k
Csh vsh 0 10n
Vhigh high_source 0 {vdd}
Rtrack high_source track 100
Rlow low 0 100

* servo
* The summing node settles halfway between out and the level source, which
* puts out at 2 vcm minus the level. The 1 F capacitor holds the summing node
* still at the 1 Hz test frequency, where the OTA then runs open loop.
Vlevel level_source 0 {2 * vcm - out_target}
Rlevel level_source sum {rservo}
Rservo out sum {rservo}
Cservo sum 0 1

* DUT
Xbias ibias ibias_b ibias_buf vdd 0 bias
XOTA vcm sum out ibias vdd 0 ota

* integrator feedback network, 16 main units and A's 16 fixed trim units
XC1 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC2 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC3 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC4 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC6 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC7 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC8 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC9 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC10 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC11 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC12 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC13 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC14 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC15 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC16 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCT sum out sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4  $ the 16 trim units of 2 x 2 um, 147 fF

* tracking sample-and-hold cell and the wire along the cells
XS0 out top0 vsh track track opened0 vdd 0 sample_hold
Cw_out out 0 30f  $ 200 um

* over-range clamp of the switches block
XCL out vdd 0 output_clamp

* the other two bias outputs carry B's OTA and the buffer
XOB vcm vcm out_b ibias_b vdd 0 ota
XBUF rbus low buffer_out ibias_buf vdd 0 buffer
Vbus rbus_source 0 0.3
Rbus rbus_source rbus 1k
Cdigitizer buffer_out 0 2p

* MEASURE
* At each output level an operating point, then one AC point at 1 Hz; the
* post script turns the output and input amplitudes into the gain.
.control
set num_threads=1
save v(out) v(sum) v(vcm)

* quiescent output
op
set out_quiescent = "$&v(out)"
ac lin 1 1 1
let output_amplitude = mag(v(out))
let input_amplitude = mag(v(vcm) - v(sum))
set output_quiescent = "$&output_amplitude"
set input_quiescent = "$&input_amplitude"

* near the top of full scale
alterparam out_target=1.05
reset
op
set out_peak = "$&v(out)"
ac lin 1 1 1
let output_amplitude = mag(v(out))
let input_amplitude = mag(v(vcm) - v(sum))
set output_peak = "$&output_amplitude"
set input_peak = "$&input_amplitude"

echo "out_quiescent_v = $out_quiescent"
echo "output_quiescent_v = $output_quiescent"
echo "input_quiescent_v = $input_quiescent"
echo "out_peak_v = $out_peak"
echo "output_peak_v = $output_peak"
echo "input_peak_v = $input_peak"
.endc
.end
