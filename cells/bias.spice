* Wire loads are 0.15 fF per um of the expected route, the length given beside each one.

.subckt bias ibias_a ibias_b ibias_buf vdd vss

* CORE
XM1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, 10 uA
XM2 mirror gate_n source vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four units, so K = 4
XRS source vss vss sky130_fd_pr__res_high_po_1p41 l=26 $ 6.3 kOhm sets 10 uA with K = 4
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for low supply sensitivity
XM4 gate_n mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP
XMS1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMS2 start gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overrides the pull-up once the core runs
XMS3 mirror start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the PMOS gates down while the core is off

* OUTPUTS
XMA ibias_a gate_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two units, 20 uA
XMB ibias_b gate_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC ibias_buf gate_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* WIRES
Cw_gate_n gate_n vss 15f $ 100 um to the three outputs
Cw_mirror mirror vss 3f $ 20 um
Cw_source source vss 1.5f $ 10 um
Cw_start start vss 1.5f $ 10 um

.ends bias
