bias start-up from a supply ramp of 1 us and of 1 ms

* PARAMETERS
.param vcm=0.55
.param ramp=1u

* FORCE
Vsupply supply_source 0 pwl(0 0 {ramp} {vdd})
Rsupply supply_source vdd 0.1
Vref vcm_source 0 {vcm}
Rref vcm_source vcm 50

* DUT
Xbias bias_a bias_b bias_buf vdd 0 bias

* loads
Vsense_a load_a bias_a 0
Vsense_b load_b bias_b 0
Vsense_buf load_buf bias_buf 0
XOA vcm vcm out_a load_a vdd 0 ota
XOB vcm vcm out_b load_b vdd 0 ota
XBUF rbus rdrst out load_buf vdd 0 buffer
Vbus rbus_source 0 0.3
Rbus rbus_source rbus 1k
Rrdrst rdrst 0 100
Cdigitizer out 0 2p

* MEASURE
* Each ramp writes the ideal supply and the three bias currents; the post
* script measures the settling from the end of the ramp.
.control
save v(supply_source) i(vsense_a) i(vsense_b) i(vsense_buf)
set wr_singlescale
set wr_vecnames

* 1 us ramp
tran 1n 9u 0 5n uic
wrdata startup_1us.dat v(supply_source) i(vsense_a) i(vsense_b) i(vsense_buf)

* 1 ms ramp
alterparam ramp=1m
reset
tran 100n 1.009m 0 200n uic
wrdata startup_1ms.dat v(supply_source) i(vsense_a) i(vsense_b) i(vsense_buf)
.endc
.end
