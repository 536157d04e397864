read settling of one held cell through the read multiplexer and the follower

* INCLUDE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/ota.spice
.include $ROOT/cells/sample_hold.spice
.include $ROOT/cells/switches.spice
.include $ROOT/cells/buffer.spice
.include $ROOT/cells/bias.spice

* PARAMETERS
* The cell first holds a full-scale sample and is read, then an empty one,
* whose read follows the full-scale read on the same bus. Each read holds rd
* for 400 ns so that out settles; the digitizer takes out 39 ns after rd
* rises, 1 ns before valid falls. Leakage on the bus still moves out by a
* few uV per 100 ns at ff_hot, so two late readings give its slope and the
* post script takes it back to the digitizer's instant.
.param vcm_level=0.55 vsh_level=0.49 full_scale=0.5
.param t_first=0 t_second=500n
.param lead=39n settled=200n late=390n

* FORCE
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Cdecouple vdd 0 10n
Vss vss 0 0

Vvsh vsh_source 0 {vsh_level}
Rvsh vsh_source vsh 2k
Cvsh vsh 0 10n
Vvcm vcm_source 0 {vcm_level}
Rvcm vcm_source vcm 1k
Cvcm vcm 0 1n
Vvdump vdump_source 0 {vcm_level}
Rvdump vdump_source vdump 3.9

* integrator output, full scale then empty
Vintegrator_out integrator_out_source 0 pwl(0 {vcm_level+full_scale} 40n {vcm_level+full_scale} 40.5n {vcm_level})
Rintegrator_out integrator_out_source integrator_out 100
Cw_integrator_out integrator_out 0 30f

* controls through kit buffers
Vsmp smp_source 0 pwl(0 0 5n 0 5.3n {vdd} 23n {vdd} 23.3n 0 505n 0 505.3n {vdd} 523n {vdd} 523.3n 0)
Vready ready_source 0 pwl(0 0 3n 0 3.3n {vdd} 25n {vdd} 25.3n 0 503n 0 503.3n {vdd} 525n {vdd} 525.3n 0)
Vrdrst rdrst_source 0 pwl(0 {vdd} 50n {vdd} 70n {vdd} 70.3n 0 550n 0 550.3n {vdd} 570n {vdd} 570.3n 0)
Vrd rd_source 0 pwl(0 0 90n 0 90.3n {vdd} 490n {vdd} 490.3n 0 590n 0 590.3n {vdd} 990n {vdd} 990.3n 0)
Vlow low_source 0 0
XBsmp smp_source vss vss vdd vdd smp sky130_fd_sc_hd__buf_2
XBready ready_source vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
XBrdrst rdrst_source vss vss vdd vdd rdrst sky130_fd_sc_hd__buf_2
XBrd rd_source vss vss vdd vdd rd0 sky130_fd_sc_hd__buf_2
XBlow low_source vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* DUT
XSH integrator_out top0 vsh smp ready opened0 vdd vss sample_hold

* The other seven channels have no cell here, so their tops sit on vss and
* they show opened.
XSW vdump vdump vdump vdump integrator_out integrator_out vdump top0 vss vss vss vss vss vss vss rbus
+ low low low
+ rd0 low low low low low low low
+ opened0 vdd vdd vdd vdd vdd vdd vdd ready_a ready_b vdd vss switches

XBUF rbus rdrst out ibias_buf vdd vss buffer
Cdigitizer out vss 2p

* bias with both OTAs as its other loads
XBIAS ibias_a ibias_b ibias_buf vdd vss bias
XOA vcm vcm out_a ibias_a vdd vss ota
XOB vcm vcm out_b ibias_b vdd vss ota

* SIMULATION
.save v(out) v(rbus) v(top0) v(rd0)
.tran 0.1n 1000n 0 0.5n

* MEASURE
* rd's rise at the cell is the read's start; the instants follow the source's
* edge, which the clock launches.
.meas tran sampled_full find v(out) at={t_first+90n+lead}
.meas tran settled_full find v(out) at={t_first+90n+settled}
.meas tran late_full find v(out) at={t_first+90n+late}
.meas tran sampled_empty find v(out) at={t_second+90n+lead}
.meas tran settled_empty find v(out) at={t_second+90n+settled}
.meas tran late_empty find v(out) at={t_second+90n+late}
.meas tran instant_lead param='lead'
.meas tran instant_settled param='settled'
.meas tran instant_late param='late'
.meas tran held_full find v(top0) at=85n
.meas tran held_empty find v(top0) at=585n

.end
