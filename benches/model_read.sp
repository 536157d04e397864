* held cells through the read multiplexer and the follower, read transfer and droop for the model

* OPTIONS
* trtol 3 in place of the default 7: at 7 a read moved by up to 0.09 mV
* between reltol 1e-4 and 1e-5, at 3 by 0.04 mV.
.options klu trtol=3

* PARAMETERS
* Cell 0 tracks six levels of the integrator output, one every 200 ns, and
* each is read as the sequencer reads it. The output steps back to its
* pedestal 3 ns after the cell opens, as the integrator's reset does. Cell 1
* holds one sample for 1.15 us and gives the droop.
.param base=0.556 swing_droop=0.25
.param swing0=0 swing1=0.05 swing2=0.125 swing3=0.25 swing4=0.375 swing5=0.5

* FORCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Cdecouple vdd 0 10n
Vss vss 0 0

Vvsh vsh_source 0 0.49
Rvsh vsh_source vsh 2k
Cvsh vsh 0 10n
Vvcm vcm_source 0 0.55
Rvcm vcm_source vcm 1k
Cvcm vcm 0 1n
Vvdump vdump_source 0 0.55
Rvdump vdump_source vdump 3.9

* integrator outputs
Vintegrator_out integrator_out_source 0 pwl(0 {base} 9n {base} 10n {base+swing0} 36n {base+swing0} 37n {base}
+ 209n {base} 210n {base+swing1} 236n {base+swing1} 237n {base}
+ 409n {base} 410n {base+swing2} 436n {base+swing2} 437n {base}
+ 609n {base} 610n {base+swing3} 636n {base+swing3} 637n {base}
+ 809n {base} 810n {base+swing4} 836n {base+swing4} 837n {base}
+ 1009n {base} 1010n {base+swing5} 1036n {base+swing5} 1037n {base})
Rintegrator_out integrator_out_source integrator_out 100
Cw_integrator_out integrator_out 0 30f
Vintegrator_out_droop droop_source 0 pwl(0 {base} 9n {base} 10n {base+swing_droop} 36n {base+swing_droop} 37n {base})
Rintegrator_out_droop droop_source integrator_out_droop 100
Cw_integrator_out_droop integrator_out_droop 0 30f

* controls through kit buffers
Vready ready_source 0 pulse(0 {vdd} 13n 0.3n 0.3n 21.7n 200n)
Vsmp smp_source 0 pulse(0 {vdd} 15n 0.3n 0.3n 17.7n 200n)
Vsmp_droop smp_droop_source 0 pwl(0 0 15n 0 15.3n {vdd} 33n {vdd} 33.3n 0)
Vrdrst rdrst_source 0 pwl(0 0 50n 0 50.3n {vdd} 70n {vdd} 70.3n 0
+ 250n 0 250.3n {vdd} 270n {vdd} 270.3n 0 450n 0 450.3n {vdd} 470n {vdd} 470.3n 0
+ 650n 0 650.3n {vdd} 670n {vdd} 670.3n 0 850n 0 850.3n {vdd} 870n {vdd} 870.3n 0
+ 1050n 0 1050.3n {vdd} 1070n {vdd} 1070.3n 0 1130n 0 1130.3n {vdd} 1150n {vdd} 1150.3n 0)
Vrd rd_source 0 pulse(0 {vdd} 90n 0.3n 0.3n 39.7n 200n)
Vrd_droop rd_droop_source 0 pwl(0 0 1170n 0 1170.3n {vdd} 1210n {vdd} 1210.3n 0)
Vlow low_source 0 0
XBready ready_source vss vss vdd vdd ready sky130_fd_sc_hd__buf_4
XBsmp smp_source vss vss vdd vdd smp sky130_fd_sc_hd__buf_4
XBsmp_droop smp_droop_source vss vss vdd vdd smp_droop sky130_fd_sc_hd__buf_4
XBrdrst rdrst_source vss vss vdd vdd rdrst sky130_fd_sc_hd__buf_4
XBrd rd_source vss vss vdd vdd rd0 sky130_fd_sc_hd__buf_4
XBrd_droop rd_droop_source vss vss vdd vdd rd1 sky130_fd_sc_hd__buf_4
XBlow low_source vss vss vdd vdd low sky130_fd_sc_hd__buf_4

* DUT
XSH0 integrator_out top0 vsh smp ready opened0 vdd vss sample_hold
XSH1 integrator_out_droop top1 vsh smp_droop ready opened1 vdd vss sample_hold

* The other six channels have no cell here, so their tops sit on vss and
* they show opened.
XSW vdump vdump vdump vdump integrator_out integrator_out_droop vdump top0 top1 vss vss vss vss vss vss rbus
+ low low low
+ rd0 rd1 low low low low low low
+ opened0 opened1 vdd vdd vdd vdd vdd vdd ready_a ready_b vdd vss switches

XBUF rbus rdrst out ibias_buf vdd vss buffer
Cdigitizer out vss 2p

* bias with both OTAs as its other loads
XBIAS ibias_a ibias_b ibias_buf vdd vss bias
XOA vcm vcm out_a ibias_a vdd vss ota
XOB vcm vcm out_b ibias_b vdd vss ota

* SIMULATION
.save v(out) v(top0) v(top1)
.tran 0.1n 1212n 0 10n

* MEASURE
* The digitizer takes out 39 ns after each rd source edge.
.meas tran read0 find v(out) at=129n
.meas tran read1 find v(out) at=329n
.meas tran read2 find v(out) at=529n
.meas tran read3 find v(out) at=729n
.meas tran read4 find v(out) at=929n
.meas tran read5 find v(out) at=1129n
.meas tran read_droop find v(out) at=1209n
.meas tran droop_early find v(top1) at=60n
.meas tran droop_late find v(top1) at=1160n
.meas tran level_base param='base'
.meas tran level0 param='swing0'
.meas tran level1 param='swing1'
.meas tran level2 param='swing2'
.meas tran level3 param='swing3'
.meas tran level4 param='swing4'
.meas tran level5 param='swing5'
.meas tran level_droop param='swing_droop'
