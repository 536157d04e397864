* Wire loads are estimated at 0.15 fF per um of expected route length, on the
* routes between the core and the two OTAs only. The core's own wiring comes
* from its extraction. The core's summing pins sit at mirror places about its
* middle row, so both summing routes take the same load.

.subckt integrator_pair in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd vss

* passives and trim
XCORE in x_a x_b sum_a sum_b out_a out_b trim0 trim1 trim2 trim3 trim4 vdd vss integrator_core

* amplifiers
XOA vcm sum_a out_a ibias_a vdd vss ota
XOB vcm sum_b out_b ibias_b vdd vss ota

* wire loads
Cw_sum_a sum_a vss 4.5f  $ 30 um
Cw_sum_b sum_b vss 4.5f  $ 30 um
Cw_out_a out_a vss 30f  $ 200 um along the four cells
Cw_out_b out_b vss 30f  $ 200 um along the four cells
Cw_vcm vcm vss 15f  $ 100 um to both OTAs
.ends integrator_pair
