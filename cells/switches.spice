* Wire loads are estimated at 0.15 fF per um of expected route length.
* Logic uses regular-Vt devices at minimum length; signal switches are
* transmission gates with an LVT PMOS, whose minimum length is 0.35 um.

* LOGIC
.subckt switches_inverter in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ balanced edges at ss
.ends switches_inverter

.subckt switches_driver in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 40 fF of gates in 50 ps
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ balanced edges at ss
.ends switches_driver

* Sharp steering edges matter, because the LVT NMOS at 0.55 V conducts only
* above 1.1 V of gate at ss_cold, so slow edges eat the overlap.
.subckt switches_predriver in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a third of the driver
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ balanced edges at ss
.ends switches_predriver

.subckt switches_steering_driver in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 200 fF of steering gates in 60 ps at ss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ balanced edges at ss
.ends switches_steering_driver

.subckt switches_nand2 a b out vdd vss
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stacked, twice the inverter
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_mid mid vss 0.2f  $ 1 um
.ends switches_nand2

.subckt switches_nor2 a b out vdd vss
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked, twice the inverter
XMP2 out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_mid mid vss 0.2f  $ 1 um
.ends switches_nor2

.subckt switches_and2 a b out vdd vss
XN a b nand vdd vss switches_nand2
XI nand out vdd vss switches_inverter
Cw_nand nand vss 0.3f  $ 2 um
.ends switches_and2

* STEERING GATE
* Both ends sit at virtual ground. The LVT NMOS gives 30 to 40 Ohm at ss_cold,
* and its change over the summing-node excursion is mostly a square-law term
* that the best line takes out.
.subckt steering_gate a b on off vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ 40 Ohm against 1 kOhm
XMP a off b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ little drive at 0.55 V, cancels some injection
.ends steering_gate

* RESET GATE
* Closes with out up to 1.1 V against the summing node at 0.55 V, so the NMOS
* conducts from the low side at every corner. It must leave well under
* 0.01 % of the last window after about 16 ns at ss_cold, or each window
* carries a share of the one before.
.subckt reset_gate sum out on off vdd vss
XMN sum on out vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 120 Ohm at ss_cold, 0.5 ns against 4.15 pF
XMP sum off out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps near 1.1 V
.ends reset_gate

* READ GATE
* Long regular-Vt NMOS keeps off-leakage of a held sample under 40 pA at ff_hot.
.subckt read_gate top rbus on off vdd vss
XMN top on rbus vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38  $ 1 kOhm against 110 fF of bus and follower gate, settles in 20 ns at ss and 70 C
XMP top off rbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, completes the gate
.ends read_gate

* READ CHANNEL
.subckt read_channel top rbus rd vdd vss
XI1 rd off vdd vss switches_inverter
XI2 off on vdd vss switches_inverter
XG top rbus on off vdd vss read_gate
Cw_off off vss 0.5f  $ 3 um
Cw_on on vss 0.5f  $ 3 um
.ends read_channel

* RESET CONTROL
* The reset closes only once every cell on this integrator shows opened, so a
* late sampling strobe can never lose its sample through the reset.
.subckt reset_control dump opened0 opened1 opened2 opened3 on off open vdd vss
XN1 opened0 opened1 pair01 vdd vss switches_nand2
XN2 opened2 opened3 pair23 vdd vss switches_nand2
XR pair01 pair23 all vdd vss switches_nor2
XN3 dump all request vdd vss switches_nand2
XI1 request requestb vdd vss switches_inverter
XD1 requestb off_pre vdd vss switches_inverter
XD2 off_pre on vdd vss switches_driver
XD3 on off vdd vss switches_driver
XI2 on open vdd vss switches_inverter
Cw_pair01 pair01 vss 0.5f  $ 3 um
Cw_pair23 pair23 vss 0.5f  $ 3 um
Cw_all all vss 0.5f  $ 3 um
Cw_request request vss 0.3f  $ 2 um
Cw_requestb requestb vss 0.3f  $ 2 um
Cw_off_pre off_pre vss 0.3f  $ 2 um
Cw_on on vss 3f  $ 20 um to the reset gate
Cw_off off vss 3f  $ 20 um to the reset gate
.ends reset_control

* STEERING CONTROL
* A set-reset latch flips only after the incoming integrator's reset is open.
* Its two outputs drive identical chains, so both integrators see the same
* window. Each make signal is the OR of its latch output after two inverters
* and after six, so it rises early and falls late. The latch output that
* falls leads the one that rises by one gate, so the overlap is about three
* inverter delays at either handover, enough for both NMOS gates to be above
* threshold together at ss_cold.
.subckt steering_control sel open_a open_b make_a make_a_b make_b make_b_b vdd vss
XI1 sel sel_b vdd vss switches_inverter
XA1 sel open_a set vdd vss switches_and2
XA2 sel_b open_b clear vdd vss switches_and2
XL1 clear phase_b phase vdd vss switches_nor2
XL2 set phase phase_b vdd vss switches_nor2

* A on the summing node and B on vdump
XE1 phase a_first vdd vss switches_inverter
XE2 a_first a_early vdd vss switches_inverter
XE3 a_early a_third vdd vss switches_inverter
XE4 a_third a_fourth vdd vss switches_inverter
XE5 a_fourth a_fifth vdd vss switches_inverter
XE6 a_fifth a_late vdd vss switches_inverter
XO1 a_early a_late a_off vdd vss switches_nor2
XO2 a_off a_on vdd vss switches_predriver
XO3 a_on a_off_strong vdd vss switches_driver
XO4 a_off_strong make_a vdd vss switches_steering_driver
XO5 make_a make_a_b vdd vss switches_steering_driver

* B on the summing node and A on vdump
XE7 phase_b b_first vdd vss switches_inverter
XE8 b_first b_early vdd vss switches_inverter
XE9 b_early b_third vdd vss switches_inverter
XE10 b_third b_fourth vdd vss switches_inverter
XE11 b_fourth b_fifth vdd vss switches_inverter
XE12 b_fifth b_late vdd vss switches_inverter
XO6 b_early b_late b_off vdd vss switches_nor2
XO7 b_off b_on vdd vss switches_predriver
XO8 b_on b_off_strong vdd vss switches_driver
XO9 b_off_strong make_b vdd vss switches_steering_driver
XO10 make_b make_b_b vdd vss switches_steering_driver

Cw_sel_b sel_b vss 0.3f  $ 2 um
Cw_set set vss 0.5f  $ 3 um
Cw_clear clear vss 0.5f  $ 3 um
Cw_phase phase vss 0.5f  $ 3 um
Cw_phase_b phase_b vss 0.5f  $ 3 um
Cw_a_first a_first vss 0.3f  $ 2 um
Cw_a_early a_early vss 0.5f  $ 3 um
Cw_a_third a_third vss 0.3f  $ 2 um
Cw_a_fourth a_fourth vss 0.3f  $ 2 um
Cw_a_fifth a_fifth vss 0.3f  $ 2 um
Cw_a_late a_late vss 0.3f  $ 2 um
Cw_b_first b_first vss 0.3f  $ 2 um
Cw_b_early b_early vss 0.5f  $ 3 um
Cw_b_third b_third vss 0.3f  $ 2 um
Cw_b_fourth b_fourth vss 0.3f  $ 2 um
Cw_b_fifth b_fifth vss 0.3f  $ 2 um
Cw_b_late b_late vss 0.3f  $ 2 um
Cw_a_off a_off vss 0.5f  $ 3 um
Cw_b_off b_off vss 0.5f  $ 3 um
Cw_a_on a_on vss 0.5f  $ 3 um
Cw_b_on b_on vss 0.5f  $ 3 um
Cw_a_off_strong a_off_strong vss 0.5f  $ 3 um
Cw_b_off_strong b_off_strong vss 0.5f  $ 3 um
Cw_make_a make_a vss 6f  $ 40 um to two steering gates
Cw_make_a_b make_a_b vss 6f  $ 40 um to two steering gates
Cw_make_b make_b vss 6f  $ 40 um to two steering gates
Cw_make_b_b make_b_b vss 6f  $ 40 um to two steering gates
.ends steering_control

* OUTPUT CLAMP
* An over-range window would drive an integrator output to vdd and the
* boosted gates of its cells to twice vdd. The sense PMOS, its gate on vss
* and its well on vdd, stays in weak inversion below about 1.2 V at every
* corner. Its current in the resistor turns on the sink, which takes the
* OTA's whole output current near 1.35 V and adds under 30 uS to the OTA's
* output at 1.05 V, the top of full scale.
.subckt output_clamp out vdd vss
XMS sense vss out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0.1 to 1.4 uA at 1.05 V
XR sense vss vss sky130_fd_pr__res_high_po_0p69 l=42  $ 20 kOhm, the sink's gate reaches threshold at 30 uA
XMN out sense vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1.5 to 2.5 mA at 1.4 V
Cw_sense sense vss 0.3f  $ 2 um
.ends output_clamp

* SWITCHES
.subckt switches x_a x_b sum_a sum_b out_a out_b vdump top0 top1 top2 top3 top4 top5 top6 top7 rbus sel dump_a dump_b rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 opened0 opened1 opened2 opened3 opened4 opened5 opened6 opened7 ready_a ready_b vdd vss

* resets
XRA dump_a opened0 opened2 opened4 opened6 reset_a reset_a_b open_a vdd vss reset_control
XRB dump_b opened1 opened3 opened5 opened7 reset_b reset_b_b open_b vdd vss reset_control
XGRA sum_a out_a reset_a reset_a_b vdd vss reset_gate
XGRB sum_b out_b reset_b reset_b_b vdd vss reset_gate

* steering
XS sel open_a open_b make_a make_a_b make_b make_b_b vdd vss steering_control
XGSA x_a sum_a make_a make_a_b vdd vss steering_gate
XGDB x_b vdump make_a make_a_b vdd vss steering_gate
XGDA x_a vdump make_b make_b_b vdd vss steering_gate
XGSB x_b sum_b make_b make_b_b vdd vss steering_gate

* ready after the break
XY1 make_a_b ready_a_b vdd vss switches_inverter
XY2 ready_a_b ready_a vdd vss switches_driver
XY3 make_b_b ready_b_b vdd vss switches_inverter
XY4 ready_b_b ready_b vdd vss switches_driver

* read multiplexer
XC0 top0 rbus rd0 vdd vss read_channel
XC1 top1 rbus rd1 vdd vss read_channel
XC2 top2 rbus rd2 vdd vss read_channel
XC3 top3 rbus rd3 vdd vss read_channel
XC4 top4 rbus rd4 vdd vss read_channel
XC5 top5 rbus rd5 vdd vss read_channel
XC6 top6 rbus rd6 vdd vss read_channel
XC7 top7 rbus rd7 vdd vss read_channel

* output clamps
XCLA out_a vdd vss output_clamp
XCLB out_b vdd vss output_clamp

* wire loads
Cw_x_a x_a vss 3f  $ 20 um
Cw_x_b x_b vss 3f  $ 20 um
Cw_vdump vdump vss 7.5f  $ 50 um to both dump gates
Cw_ready_a ready_a vss 15f  $ 100 um to four cells
Cw_ready_b ready_b vss 15f  $ 100 um to four cells
Cw_ready_a_b ready_a_b vss 0.3f  $ 2 um
Cw_ready_b_b ready_b_b vss 0.3f  $ 2 um
Cw_open_a open_a vss 1.5f  $ 10 um
Cw_open_b open_b vss 1.5f  $ 10 um
Cw_rbus rbus vss 22f  $ 150 um along eight cells to the buffer
.ends switches
