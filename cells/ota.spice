.subckt ota inp inn out ibias vdd vss

* BIAS MIRROR
XM9 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA reference, 2.5 uA/um
XM5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 120 uA tail, 6 x reference
XM7 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=380 l=1 nf=95 ad=110.2 as=110.2 pd=760.58 ps=760.58 $ 1 mA at tt, 0.7 mA at ss_cold where the reference is 15 uA
XM8 bias_cascode ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA for the cascode bias

* INPUT PAIR
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=20 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ weak inversion for gm, long for gain, well on the tail
XM2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=20 ad=46.4 as=46.4 pd=320.58 ps=320.58

* MIRROR LOAD
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long for first-stage gain
XM4 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* SECOND STAGE
XM6 cascode d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=112 l=0.25 nf=14 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ short, so gm near 10 mS on a small gate
XM6C out bias_cascode cascode vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=14 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ restores the gain that the short XM6 loses
XM10 bias_cascode bias_cascode vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ dense, leaves XM6 about 0.25 V

* COMPENSATION
XRZ d2 zero vss sky130_fd_pr__res_high_po_2p85 l=8 $ 1.05 kOhm, left-half-plane zero below the loop crossover
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF

.ends ota
