* Matched passives of both integrators and B's trim switches, drawn as one leaf.
* Dummy resistor strips, the dummy capacitor rings and a spare trim unit are
* shorted in the layout, so LVS drops them and they are left out here.

.subckt integrator_core in x_a x_b sum_a sum_b out_a out_b trim0 trim1 trim2 trim3 trim4 vdd vss

* INPUT RESISTORS
* Each is two strips in series, drawn A B B A between dummies. A strip adds a
* head, so the strip length was set in ngspice against one 16.4 um strip,
* which the benches' drive scaling uses: two of 7.56 um come within 0.03,
* 0.06 and 0.04 % of it at tt, ss_cold and ff_hot.
XRA1 in link_a vss sky130_fd_pr__res_high_po_5p73 l=7.56  $ widest res_high_po, 1.0 kOhm at tt for the pair, body sigma near 0.2 %
XRA2 link_a x_a vss sky130_fd_pr__res_high_po_5p73 l=7.56
XRB1 in link_b vss sky130_fd_pr__res_high_po_5p73 l=7.56  $ same strips, common centroid with R_A
XRB2 link_b x_b vss sky130_fd_pr__res_high_po_5p73 l=7.56

* MAIN CAPACITOR OF A
* Top plates on the summing node, where parasitics cost loop gain.
XCA1 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 249 fF unit, 0.04 % matching
XCA2 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA3 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA4 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA5 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA6 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA7 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA8 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA9 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA10 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA11 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA12 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA13 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA14 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA15 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCA16 sum_a out_a sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* MAIN CAPACITOR OF B
XCB1 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same units, common centroid with A
XCB2 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB3 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB4 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB5 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB6 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB7 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB8 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB9 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB10 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB11 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB12 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB13 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB14 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB15 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCB16 sum_b out_b sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* FIXED TRIM OF A
* Same bank and switch as B's bit 4, held on, so code 16 matches A by design.
* Each switch sits on the summing-node side, at virtual ground, where an NMOS
* has a full volt of drive at every corner and its injection is a pedestal.
XMA sum_a vdd trim_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ held on, the twin of B's bit 4
XCTA1 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9.2 fF, one LSB of 0.22 %
XCTA2 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA3 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA4 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA5 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA6 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA7 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA8 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA9 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA10 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA11 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA12 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA13 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA14 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA15 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTA16 trim_a out_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* SWITCHED TRIM OF B
XMB1 sum_b trim0 trim_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 9 fF behind 2 kOhm, 20 ps
XCTB1_1 trim_b1 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

XMB2 sum_b trim1 trim_b2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ weight scaled from bit 0
XCTB2_1 trim_b2 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB2_2 trim_b2 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

XMB4 sum_b trim2 trim_b4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weight scaled from bit 0
XCTB4_1 trim_b4 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB4_2 trim_b4 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB4_3 trim_b4 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB4_4 trim_b4 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

XMB8 sum_b trim3 trim_b8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weight scaled from bit 0
XCTB8_1 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB8_2 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB8_3 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB8_4 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB8_5 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB8_6 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB8_7 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB8_8 trim_b8 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

XMB16 sum_b trim4 trim_b16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 150 fF behind 250 Ohm, 40 ps
XCTB16_1 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_2 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_3 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_4 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_5 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_6 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_7 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_8 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_9 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_10 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_11 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_12 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_13 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_14 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_15 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCTB16_16 trim_b16 out_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends integrator_core
