* Wire loads are estimated at 0.15 fF per um of expected route length.
* Logic uses regular-Vt devices, at minimum length except in the slow
* inverters that space the switching steps.

* LOGIC
.subckt sample_hold_inverter in out vdd vss width_n=0.42 length_n=0.15 width_p=1 length_p=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={width_n} l={length_n} ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={width_p} l={length_p} ad={0.29*width_p} as={0.29*width_p} pd={2*(width_p+0.29)} ps={2*(width_p+0.29)}
.ends sample_hold_inverter

.subckt sample_hold_nand2 a b out vdd vss
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_mid mid vss 0.15f  $ 1 um
.ends sample_hold_nand2

.subckt sample_hold_nor2 a b out vdd vss width_n=0.42
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 w={width_n} l=0.15 ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMN2 out b vss vss sky130_fd_pr__nfet_01v8 w={width_n} l=0.15 ad={0.29*width_n} as={0.29*width_n} pd={2*(width_n+0.29)} ps={2*(width_n+0.29)}
XMP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_mid mid vss 0.15f  $ 1 um
.ends sample_hold_nor2

* out = not ((a and b) or c)
.subckt sample_hold_aoi21 a b c out vdd vss
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 up a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 up b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 out c up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_mid mid vss 0.15f  $ 1 um
Cw_up up vss 0.15f  $ 1 um
.ends sample_hold_aoi21

* SAMPLE AND HOLD
.subckt sample_hold integrator_out top vsh smp ready opened vdd vss

* request
XRQ1 ready smp request_b vdd vss sample_hold_nand2  $ smp next to vss, so the edges of ready while smp is low reach only the held output
XRQ2 request_b request vdd vss sample_hold_inverter

* switching order
* Opened falls first and rises last. Each step waits for the previous one at
* the output of its driver, and a slow inverter on the waiting edge gives it
* at least 0.3 ns at ff_hot. The bottom plate returns to vss only once a
* clipped copy of the boosted gate shows the top switch open.
* A fast input kicks a slow gate's output past the rails, so each slow
* inverter has a capacitor on its output, which sets most of its delay and
* absorbs the kick, and it drives one minimum-length gate. Only
* minimum-length gates drive the switches. Long devices sit in plain
* inverters only, because in a stack they pump its floating node.
* Track leads release at both edges, so the gate starts to rise as its
* pull-down lets go, and XMTOP's gate is up before the pull-down starts.
XOP1 bottom_low opened_b_slow vdd vss sample_hold_inverter length_n=0.55  $ slow fall, opened rises 0.31 ns after bottom_low at ff_hot
XOP2 request opened_b_slow opened vdd vss sample_hold_nor2
XOP3 opened opened_b vdd vss sample_hold_inverter
XBL1 opened_b request gate_up bottom_low_early vdd vss sample_hold_aoi21
XBL2 bottom_low_early bottom_low_b_slow vdd vss sample_hold_inverter length_n=0.5 width_p=0.42  $ bottom_low falls 0.39 ns after opened and rises 0.63 ns after the gate at ff_hot
XBL3 bottom_low_b_slow bottom_low vdd vss sample_hold_inverter
XBL4 bottom_low bottom_low_b vdd vss sample_hold_inverter
XBS1 bottom_low_b bottom_share_b_slow vdd vss sample_hold_inverter length_n=0.5  $ slow fall, bottom_share rises 0.34 ns after bottom_low falls at ff_hot
XBS2 request_b bottom_share_b_slow bottom_share vdd vss sample_hold_nor2 width_n=0.84  $ opens the bottom plate fast at the sampling instant
XPH1 bottom_share track_b_slow vdd vss sample_hold_inverter length_n=0.3 width_p=0.42  $ the gate rises 0.48 ns after bottom_share and falls 0.56 ns after it at ff_hot
XPH2 track_b_slow track vdd vss sample_hold_inverter
XPH3 track release vdd vss sample_hold_inverter
XCOP opened_b_slow vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF, sets the slow edge and holds its kick past the rails to about 30 mV
XCBL bottom_low_b_slow vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ as XCOP
XCBS bottom_share_b_slow vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ as XCOP
XCPH track_b_slow vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ as XCOP

* gate sense
XMSEN gate vdd gate_copy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ LVT for a higher copy at ss_cold
XGS1 gate_copy gate_down_sensed vdd vss sample_hold_inverter width_n=1 width_p=0.42 length_p=0.5  $ low threshold, the copy stops a threshold below vdd
XGS2 gate_down_sensed gate_up vdd vss sample_hold_inverter
XGS3 gate_up gate_down vdd vss sample_hold_inverter

* bottom-plate switches
XMBS bottom bottom_share vsh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 500 Ohm at ss_cold, constant injection
XMBL bottom bottom_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only clamps while holding

* hold capacitor
XCH top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, droop and kT/C

* SAMPLING SWITCH
* Its gate swings up to integrator_out plus vdd. Long channel for off-leakage
* of the held top plate.
XMS integrator_out gate top vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 420 to 470 Ohm at ss_cold, 13 pA net droop current at ff_hot

* BOOTSTRAP
* XCB charges to vdd while the cell holds and sits between integrator_out and
* the gate while it tracks. The gate of XMTOP (link) follows boost_low, so no
* device sees more than vdd while the gate is boosted. With integrator_out
* above about 0.6 V, link at vdd cannot turn XMTOP off, and the pull-down
* discharges XCB along with the gate. XMCAH, its gate on boost_high, and
* XMCAS share that fall, and the narrow XMOFF limits its current, so neither
* takes the whole boosted gate voltage.
XCB boost_high boost_low sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, ten times the gate node
XMCH boost_high gate vdd boost_high sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ recharges XCB as XMDN pulls boost_low down, keeping boost_high within 0.22 V of vdd; well on the boosted node
XMTOP gate link boost_high boost_high sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate to 90 % of vdd in 0.35 to 0.6 ns; its current dips boost_low through XMDN
XMIN integrator_out gate boost_low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ boost_low follows integrator_out
XMDN boost_low gate_down vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ holds boost_low on vss until the gate is up, within 20 mV while XMTOP charges the gate
XMPK link gate boost_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ link follows boost_low
XMST link track boost_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ starts the boost
XMPU link track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds XMTOP off
XMCAH gate boost_high cascode_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ its gate follows the gate through XMTOP, so it drops about a threshold
XMCAS cascode_high vdd cascode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top switch open 0.27 to 0.4 ns after release
XMOFF cascode release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, the current limit of the pull-down

* wire loads
Cw_integrator_out integrator_out vss 1.5f  $ 10 um inside the cell
Cw_top top vss 1.5f  $ 10 um inside the cell
Cw_request_b request_b vss 0.75f  $ 5 um
Cw_request request vss 1.5f  $ 10 um
Cw_opened_b_slow opened_b_slow vss 0.3f  $ 2 um
Cw_opened_b opened_b vss 0.45f  $ 3 um
Cw_bottom_low_early bottom_low_early vss 0.3f  $ 2 um
Cw_bottom_low_b_slow bottom_low_b_slow vss 0.3f  $ 2 um
Cw_bottom_low bottom_low vss 1.5f  $ 10 um
Cw_bottom_low_b bottom_low_b vss 0.75f  $ 5 um
Cw_bottom_share_b_slow bottom_share_b_slow vss 0.3f  $ 2 um
Cw_bottom_share bottom_share vss 1.5f  $ 10 um
Cw_track_b_slow track_b_slow vss 0.3f  $ 2 um
Cw_release release vss 1.5f  $ 10 um
Cw_track track vss 1.5f  $ 10 um
Cw_gate_copy gate_copy vss 0.45f  $ 3 um
Cw_gate_down_sensed gate_down_sensed vss 0.3f  $ 2 um
Cw_gate_up gate_up vss 0.3f  $ 2 um
Cw_gate_down gate_down vss 1.5f  $ 10 um
Cw_bottom bottom vss 3f  $ 20 um along the plate edge
Cw_gate gate vss 1.5f  $ 10 um
Cw_boost_high boost_high vss 1.5f  $ 10 um
Cw_boost_low boost_low vss 1.5f  $ 10 um
Cw_link link vss 0.45f  $ 3 um
Cw_cascode_high cascode_high vss 0.15f  $ 1 um
Cw_cascode cascode vss 0.15f  $ 1 um
.ends sample_hold
