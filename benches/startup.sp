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
* Settling is counted from the end of the ramp to the last time that any
* output leaves 1 % of its value at the end of the run. An output that ends
* below 5 uA never started, and its settling is set to 1e6 us.
.control
save i(vsense_a) i(vsense_b) i(vsense_buf)

* 1 us ramp
tran 1n 9u 0 5n uic
let final_a = i(vsense_a)[length(i(vsense_a))-1]
let final_b = i(vsense_b)[length(i(vsense_b))-1]
let final_buf = i(vsense_buf)[length(i(vsense_buf))-1]
let smallest = final_a
if final_b < smallest
  let smallest = final_b
end
if final_buf < smallest
  let smallest = final_buf
end
let error_a = abs(i(vsense_a)/final_a - 1)
let error_b = abs(i(vsense_b)/final_b - 1)
let error_buf = abs(i(vsense_buf)/final_buf - 1)
meas tran last_a when error_a=0.01 cross=last
meas tran last_b when error_b=0.01 cross=last
meas tran last_buf when error_buf=0.01 cross=last
let last = last_a
if last_b > last
  let last = last_b
end
if last_buf > last
  let last = last_buf
end
let settle = (last - 1e-6)*1e6
if settle < 0
  let settle = 0
end
if smallest < 5e-6
  let settle = 1e6
end
let final_ua = final_a*1e6
set settle_fast = "$&settle"
set current_fast = "$&final_ua"

* 1 ms ramp
alterparam ramp=1m
reset
tran 100n 1.009m 0 200n uic
let final_a = i(vsense_a)[length(i(vsense_a))-1]
let final_b = i(vsense_b)[length(i(vsense_b))-1]
let final_buf = i(vsense_buf)[length(i(vsense_buf))-1]
let smallest = final_a
if final_b < smallest
  let smallest = final_b
end
if final_buf < smallest
  let smallest = final_buf
end
let error_a = abs(i(vsense_a)/final_a - 1)
let error_b = abs(i(vsense_b)/final_b - 1)
let error_buf = abs(i(vsense_buf)/final_buf - 1)
meas tran last_a when error_a=0.01 cross=last
meas tran last_b when error_b=0.01 cross=last
meas tran last_buf when error_buf=0.01 cross=last
let last = last_a
if last_b > last
  let last = last_b
end
if last_buf > last
  let last = last_buf
end
let settle = (last - 1e-3)*1e6
if settle < 0
  let settle = 0
end
if smallest < 5e-6
  let settle = 1e6
end
let final_ua = final_a*1e6
set settle_slow = "$&settle"
set current_slow = "$&final_ua"

* worst of the two
let settle_fast = $settle_fast
let settle_slow = $settle_slow
let settle_worst = settle_slow
if settle_fast > settle_slow
  let settle_worst = settle_fast
end

echo "bias_a_1us_ramp_ua = $current_fast"
echo "bias_a_1ms_ramp_ua = $current_slow"
echo "settle_1us_ramp_us = $settle_fast"
echo "settle_1ms_ramp_us = $settle_slow"
echo "settle_us = $&settle_worst"
.endc
.end
