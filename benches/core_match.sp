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

* trim code
* Each bit's gate follows its own 0 or 1 source, which the control block sets
* before each run.
Vbit4 bit4 0 1
Vbit3 bit3 0 0
Vbit2 bit2 0 0
Vbit1 bit1 0 0
Vbit0 bit0 0 0
Btrim4 trim4_source 0 V = {vdd} * V(bit4)
Btrim3 trim3_source 0 V = {vdd} * V(bit3)
Btrim2 trim2_source 0 V = {vdd} * V(bit2)
Btrim1 trim1_source 0 V = {vdd} * V(bit1)
Btrim0 trim0_source 0 V = {vdd} * V(bit0)
Rtrim4 trim4_source trim4 100
Rtrim3 trim3_source trim3 100
Rtrim2 trim2_source trim2 100
Rtrim1 trim1_source trim1 100
Rtrim0 trim0_source trim0 100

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

* one trim unit of the kit, the design value of a bit's step
Vunit unit 0 dc 0 ac 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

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
let c_unit = -imag(i(vunit)) / (2 * pi * 1e6)
print c_a c_unit

* B at code 16, then at the codes of each bit alone and at 15 and 17
alter vout_a acmag=0
alter vout_b acmag=1
ac lin 1 1e6 1e6
let c_b = imag(i(vsum_b) / (v(out_b) - v(sum_b))) / (2 * pi * 1e6)
print c_b
foreach code 0 1 2 4 8 15 17
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = floor(bits / 2^$bit) - 2 * floor(bits / 2^($bit + 1))
    alter vbit$bit dc = level
  end
  ac lin 1 1e6 1e6
  let c_b_code$code = imag(i(vsum_b) / (v(out_b) - v(sum_b))) / (2 * pi * 1e6)
  print c_b_code$code
end
.endc
.end
