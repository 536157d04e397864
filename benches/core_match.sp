integrator core, R_A C_A against R_B C_B at code 16

* INCLUDE
.include $ROOT/cells/integrator_core.spice

* OPTIONS
.options savecurrents=0

* PARAMETERS
.param vcm=0.55
.param vin=0.65
.param vout=0.8

* FORCE
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.1

* code 16
Vhigh high_source 0 {vdd}
Rtrim4 high_source trim4 100
Rtrim3 trim3 0 100
Rtrim2 trim2 0 100
Rtrim1 trim1 0 100
Rtrim0 trim0 0 100

* input resistors, from in to each x
Vin in_source 0 {vin}
Rin in_source in 1
Vx_a x_a_source 0 {vcm}
Rx_a x_a_source x_a 1
Vx_b x_b_source 0 {vcm}
Rx_b x_b_source x_b 1

* Each summing node is held at its DC level, and the current of its source is
* the feedback capacitor's current alone.
Vsum_a sum_a_source 0 {vcm}
Rsum_a sum_a_source sum_a 1
Vsum_b sum_b_source 0 {vcm}
Rsum_b sum_b_source sum_b 1

* outputs, driven one at a time
Vout_a out_a_source 0 dc {vout} ac 0
Rout_a out_a_source out_a 1
Vout_b out_b_source 0 dc {vout} ac 0
Rout_b out_b_source out_b 1

* DUT
Xcore in x_a x_b sum_a sum_b out_a out_b trim0 trim1 trim2 trim3 trim4 vdd 0 integrator_core

* MEASURE
* Every figure is the ratio of a current to the voltage across the element,
* so the sources' resistances do not enter. The post script forms the match.
.control
set num_threads=1

* resistors
op
let r_a = (v(in) - v(x_a)) / i(vx_a)
let r_b = (v(in) - v(x_b)) / i(vx_b)
print r_a r_b

* capacitors at 1 MHz, where the trim switches' time constants are 25 ps
alter vout_a acmag=1
alter vout_b acmag=0
ac lin 1 1e6 1e6
let c_a = imag(i(vsum_a) / (v(out_a) - v(sum_a))) / (2 * pi * 1e6)
print c_a
alter vout_a acmag=0
alter vout_b acmag=1
ac lin 1 1e6 1e6
let c_b = imag(i(vsum_b) / (v(out_b) - v(sum_b))) / (2 * pi * 1e6)
print c_b
.endc
.end
