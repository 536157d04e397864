integrator A loop gain by a Tian probe, quiescent and at the full-scale peak

* INCLUDE
.include $ROOT/cells/ota.spice
.include $ROOT/cells/integrator_core.spice

* PARAMETERS
.param vcm=0.55
.param vin_level=0.55
* Gives the DC path that the bare integrator lacks. At the peak the input
* current flows through it and holds out near 1.05 V. It is 1.1 kOhm against
* about 190 Ohm of the feedback capacitor at the crossover, so it moves the
* crossover by about 2 % and the phase margin by under a degree.
.param rdc=1.1k

* FORCE
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.1
Vota vdd vdd_ota 0
Vref vcm_source 0 {vcm}
Rref vcm_source vcm 50
Vdump vdump_source 0 {vcm}
Rdump vdump_source vdump 2
Vsh vsh_source 0 {vcm}
Rsh vsh_source vsh 500
Vin in_source 0 {vin_level}
Rin in_source in 50

* logic levels
Vhigh high_source 0 {vdd}
Rsel high_source sel 100
Rtrack high_source track 100
Ropened high_source opened_odd 100
Rlow low 0 100
Rtrim4 high_source trim4 100

* DUT
Xbias ibias_a ibias_b ibias_buf vdd 0 bias
XOA vcm sum_a out_a ibias_a vdd_ota 0 ota

* B's OTA and the buffer load the other two bias outputs
XOB vcm vcm out_b ibias_b vdd 0 ota
XBUF rbus_buffer low buffer_out ibias_buf vdd 0 buffer
Vbus rbus_source 0 0.3
Rbus rbus_source rbus_buffer 1k
Cdigitizer buffer_out 0 2p

* feedback network
* The core, extracted once the models configuration names its layout. B is at
* code 16 and its half steers its current to vdump.
XCORE in x_a x_b sum_a sum_b network out_b low low low low trim4 vdd 0 integrator_core
Rdc network sum_a {rdc}

* A steered to its summing node, both resets open. The tracking cell tracks
* while A integrates, which never happens in the sequence but gives the
* heaviest load on the loop.
XSW x_a x_b sum_a sum_b network out_b vdump top0 top1 top2 top3 top4 top5 top6 top7 0 sel low low low low low low low low low low opened0 opened_odd opened2 opened_odd opened4 opened_odd opened6 opened_odd ready_a ready_b vdd 0 switches
XS0 network top0 vsh track track opened0 vdd 0 sample_hold
XS2 network top2 vsh low track opened2 vdd 0 sample_hold
XS4 network top4 vsh low track opened4 vdd 0 sample_hold
XS6 network top6 vsh low track opened6 vdd 0 sample_hold

* B's summing node and the tops of B's cells, which are not placed
Rsum_b sum_b vcm 1k
Rtop1 top1 0 1meg
Rtop3 top3 0 1meg
Rtop5 top5 0 1meg
Rtop7 top7 0 1meg

* wire loads of the pair
Cw_sum_a sum_a 0 4.5f $ 30 um
Cw_out_a network 0 30f $ 200 um along the four cells

* probe
Vprobe out_a network dc 0 ac 1
Iprobe 0 out_a dc 0 ac 0

* MEASURE
* Each point runs the probe's voltage and current injections and writes both;
* the post script forms the loop gain and its margins.
.control
save v(out_a) v(sum_a) i(vprobe) i(vota)
set wr_singlescale
set wr_vecnames

* quiescent
op
set out_quiescent = "$&v(out_a)"
set sum_quiescent = "$&v(sum_a)"
let idd = 1000 * i(vota)
set idd_ota = "$&idd"
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e5 5e9
wrdata loop_quiescent_voltage.dat v(out_a) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e5 5e9
wrdata loop_quiescent_current.dat v(out_a) i(vprobe)

* full-scale peak
* Half a volt below vcm at R_A draws the peak current of a full-scale output
* swing. R_B draws as much through the same 50 Ohm, so the source steps
* 23 mV further down.
alterparam vin_level=0.027
reset
op
set out_peak = "$&v(out_a)"
set sum_peak = "$&v(sum_a)"
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1e5 5e9
wrdata loop_peak_voltage.dat v(out_a) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1e5 5e9
wrdata loop_peak_current.dat v(out_a) i(vprobe)

echo "out_quiescent_v = $out_quiescent"
echo "sum_quiescent_v = $sum_quiescent"
echo "idd_ota_ma = $idd_ota"
echo "out_peak_v = $out_peak"
echo "sum_peak_v = $sum_peak"
.endc
.end
