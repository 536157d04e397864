* Wire loads are estimated at 0.15 fF per um of expected route length.

* INPUT RESISTOR
* Widest res_high_po, so the head resistance and its mismatch stay small.
.subckt input_resistor in x vss
XR1 in x vss sky130_fd_pr__res_high_po_5p73 l=16.4  $ 1.0 kOhm at tt, body sigma near 0.2 %
.ends input_resistor

* MAIN CAPACITOR
* Top plates on the summing node, where parasitics cost loop gain.
.subckt main_capacitor sum out
XC1 sum out sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 249 fF unit, 0.04 % matching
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
.ends main_capacitor

* TRIM UNIT
* The switch sits on the summing-node side, at virtual ground, where an NMOS
* has a full volt of drive at every corner and its injection is a pedestal.
.subckt trim_unit node out
XC1 node out sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9.2 fF, one LSB of 0.22 %
.ends trim_unit

* TRIM BANKS
.subckt trim_bank_1 sum out on vss
XM1 sum on node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 9 fF behind 2 kOhm, 20 ps
XU1 node out trim_unit
Cw_node node vss 0.6f  $ 4 um
.ends trim_bank_1

.subckt trim_bank_2 sum out on vss
XM1 sum on node vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ weight scaled from bit 0
XU1 node out trim_unit
XU2 node out trim_unit
Cw_node node vss 0.9f  $ 6 um
.ends trim_bank_2

.subckt trim_bank_4 sum out on vss
XM1 sum on node vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weight scaled from bit 0
XU1 node out trim_unit
XU2 node out trim_unit
XU3 node out trim_unit
XU4 node out trim_unit
Cw_node node vss 1.5f  $ 10 um
.ends trim_bank_4

.subckt trim_bank_8 sum out on vss
XM1 sum on node vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weight scaled from bit 0
XU1 node out trim_unit
XU2 node out trim_unit
XU3 node out trim_unit
XU4 node out trim_unit
XU5 node out trim_unit
XU6 node out trim_unit
XU7 node out trim_unit
XU8 node out trim_unit
Cw_node node vss 3f  $ 20 um
.ends trim_bank_8

.subckt trim_bank_16 sum out on vss
XM1 sum on node vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 150 fF behind 250 Ohm, 40 ps
XU1 node out trim_unit
XU2 node out trim_unit
XU3 node out trim_unit
XU4 node out trim_unit
XU5 node out trim_unit
XU6 node out trim_unit
XU7 node out trim_unit
XU8 node out trim_unit
XU9 node out trim_unit
XU10 node out trim_unit
XU11 node out trim_unit
XU12 node out trim_unit
XU13 node out trim_unit
XU14 node out trim_unit
XU15 node out trim_unit
XU16 node out trim_unit
Cw_node node vss 4.5f  $ 30 um
.ends trim_bank_16

* FIXED TRIM OF A
* Same bank and switch as B's bit 4, held on, so code 16 matches A by design.
.subckt trim_fixed sum out vdd vss
XB16 sum out vdd vss trim_bank_16
.ends trim_fixed

* SWITCHED TRIM OF B
.subckt trim_array sum out trim0 trim1 trim2 trim3 trim4 vdd vss
XB1 sum out trim0 vss trim_bank_1
XB2 sum out trim1 vss trim_bank_2
XB4 sum out trim2 vss trim_bank_4
XB8 sum out trim3 vss trim_bank_8
XB16 sum out trim4 vss trim_bank_16
.ends trim_array

* PAIR
.subckt integrator_pair in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd vss

* input resistors
XRA in x_a vss input_resistor
XRB in x_b vss input_resistor

* integrator A
XCA sum_a out_a main_capacitor
XTA sum_a out_a vdd vss trim_fixed
XOA vcm sum_a out_a ibias_a vdd vss ota

* integrator B
XCB sum_b out_b main_capacitor
XTB sum_b out_b trim0 trim1 trim2 trim3 trim4 vdd vss trim_array
XOB vcm sum_b out_b ibias_b vdd vss ota

* wire loads
Cw_in in vss 15f  $ 100 um from the pad to both resistors
Cw_sum_a sum_a vss 4.5f  $ 30 um
Cw_sum_b sum_b vss 4.5f  $ 30 um
Cw_out_a out_a vss 30f  $ 200 um along the four cells
Cw_out_b out_b vss 30f  $ 200 um along the four cells
Cw_vcm vcm vss 15f  $ 100 um to both OTAs
.ends integrator_pair
