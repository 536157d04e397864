* PMT
* The drive node is the bench's own; the pulse is drawn as a drop below the
* virtual-ground level, through 50 Ohm.
Bpmt pmt_source 0 V = 0.55 - V(drive)
Vpmt pmt_source pmt 0
Rpmt pmt in 50
Cpad in 0 0.5p

* STATIC PINS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* DUT
Xdut vdd 0 in vcm vdump vsh sel dump_a dump_b smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rdrst trim0 trim1 trim2 trim3 trim4 out subchannel

* DIGITIZER
Cdigitizer out 0 2p
