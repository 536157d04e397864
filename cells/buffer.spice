.subckt buffer rbus rdrst out ibias vdd vss

* FOLLOWER
* The n-well sits on out, so the source-gate voltage has no body term. The
* length keeps the drain conductance flat with out down to 0.56 V at ff_hot.
XMF vss rbus out out sky130_fd_pr__pfet_01v8_lvt w=120 l=0.7 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 0.81 V source-gate at ss_cold, 21 to 28 fF on rbus

* CURRENT SOURCE
* Wide, so it stays saturated with 0.27 V across it at ss_cold and rbus at 0.56 V.
XMD ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ 20 uA reference
XMS out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 ad=139.2 as=139.2 pd=960.58 ps=960.58  $ 0.3 mA at tt

* PRECHARGE
XMR rbus rdrst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.2 ns against the bus, small junction

.ends buffer
