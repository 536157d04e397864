* Wire loads are estimated at 0.15 fF per um of expected route length.
* Logic uses regular-Vt devices, at minimum length except where a long device
* slows the edge that spaces two switching steps.

* LOGIC
.subckt sample_hold_inverter in out vdd vss width_n=0.42 length_n=0.15 width_p=1 length_p=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
.ends sample_hold_inverter

.subckt sample_hold_nand2 a b out vdd vss width_n=0.84 length_n=0.15 width_p=1 length_p=0.15
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
XMP2 out b vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
Cw_mid mid vss 0.15f  $ 1 um
.ends sample_hold_nand2

.subckt sample_hold_nor2 a b out vdd vss width_n=0.42 length_n=0.15 width_p=2 length_p=0.15
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMN2 out b vss vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
XMP2 out b mid vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
Cw_mid mid vss 0.15f  $ 1 um
.ends sample_hold_nor2

* out = not ((a and b) or c)
.subckt sample_hold_aoi21 a b c out vdd vss width_n=0.84 length_n=0.15 width_p=2 length_p=0.15
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMN3 out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 up a vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
XMP2 up b vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
XMP3 out c up vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
Cw_mid mid vss 0.15f  $ 1 um
Cw_up up vss 0.15f  $ 1 um
.ends sample_hold_aoi21

* SAMPLE AND HOLD
.subckt sample_hold hold top vsh smp ready opened vdd vss

* request
XRQ1 smp ready request_b vdd vss sample_hold_nand2
XRQ2 request_b request vdd vss sample_hold_inverter

* switching order
* Opened falls first and rises last. Each step waits for the previous one at
* the output of its driver, and long devices on the waiting edge give it at
* least 0.3 ns at ff_hot. The bottom plate returns to vss only once a clipped
* copy of the boosted gate shows the top switch open.
XOP1 request bottom_low_b opened vdd vss sample_hold_nor2 width_n=0.84 length_p=0.6  $ fast fall, slow rise after the bottom plate is on vss
XOP2 opened opened_b vdd vss sample_hold_inverter
XBL1 opened_b request gate_up bottom_low vdd vss sample_hold_aoi21 length_n=0.8 length_p=0.5  $ both edges slow
XBL2 bottom_low bottom_low_b vdd vss sample_hold_inverter
XBS1 request bottom_low_b bottom_share_b vdd vss sample_hold_nand2 length_n=1.2  $ slow fall, fast rise at the sampling instant
XBS2 bottom_share_b bottom_share vdd vss sample_hold_inverter width_n=0.84 length_p=0.5  $ opens the bottom plate fast, closes it slowly
XPH1 bottom_share release vdd vss sample_hold_inverter length_n=0.8 length_p=0.7  $ both edges slow
XPH2 release track vdd vss sample_hold_inverter

* gate sense
XMSEN gate vdd gate_copy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ LVT for a higher copy at ss_cold
XGS1 gate_copy gate_down vdd vss sample_hold_inverter width_n=1 width_p=0.42 length_p=0.5  $ low threshold, the copy stops a threshold below vdd
XGS2 gate_down gate_up vdd vss sample_hold_inverter

* bottom-plate switches
XMBS bottom bottom_share vsh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 500 Ohm at ss_cold, constant injection
XMBL bottom bottom_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only clamps while holding

* hold capacitor
XCH top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, droop and kT/C

* SAMPLING SWITCH
* Its gate swings up to hold plus vdd. Long channel for off-leakage of the held top plate.
XMS hold gate top vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 420 to 470 Ohm at ss_cold, 13 pA net droop current at ff_hot

* BOOTSTRAP
* XCB charges to vdd while the cell holds and sits between hold and the gate
* while it tracks. The gate of XMTOP (link) follows boost_low, and XMCAS shields
* the pull-down, so no device sees more than vdd while the gate is boosted.
XCB boost_high boost_low sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, ten times the gate node
XMCH boost_high gate vdd boost_high sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ recharges in a few ns, well on the boosted node
XMTOP gate link boost_high boost_high sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ charges the gate in about 0.2 ns
XMIN hold gate boost_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ boost_low follows hold
XMDN boost_low gate_down vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ holds boost_low on vss until the gate is up
XMPK link gate boost_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ link follows boost_low
XMST link track boost_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ starts the boost
XMPU link track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds XMTOP off
XMCAS gate vdd cascode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ with XMOFF, gate below threshold in about 0.2 ns
XMOFF cascode release vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
Cw_hold hold vss 1.5f  $ 10 um inside the cell
Cw_top top vss 1.5f  $ 10 um inside the cell
Cw_request_b request_b vss 0.75f  $ 5 um
Cw_request request vss 1.5f  $ 10 um
Cw_opened_b opened_b vss 0.45f  $ 3 um
Cw_bottom_low bottom_low vss 1.5f  $ 10 um
Cw_bottom_low_b bottom_low_b vss 0.75f  $ 5 um
Cw_bottom_share_b bottom_share_b vss 0.45f  $ 3 um
Cw_bottom_share bottom_share vss 1.5f  $ 10 um
Cw_release release vss 1.5f  $ 10 um
Cw_track track vss 1.5f  $ 10 um
Cw_gate_copy gate_copy vss 0.45f  $ 3 um
Cw_gate_down gate_down vss 0.45f  $ 3 um
Cw_gate_up gate_up vss 1.5f  $ 10 um
Cw_bottom bottom vss 3f  $ 20 um along the plate edge
Cw_gate gate vss 1.5f  $ 10 um
Cw_boost_high boost_high vss 1.5f  $ 10 um
Cw_boost_low boost_low vss 1.5f  $ 10 um
Cw_link link vss 0.45f  $ 3 um
Cw_cascode cascode vss 0.15f  $ 1 um
.ends sample_hold
