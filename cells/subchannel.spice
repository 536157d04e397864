* Each block carries the wire load of the nets it drives, so this level adds
* no devices of its own.
.subckt subchannel vdd vss in vcm vdump vsh sel dump_a dump_b smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rdrst trim0 trim1 trim2 trim3 trim4 out

* integrators
XP in x_a x_b sum_a sum_b out_a out_b vcm ibias_a ibias_b trim0 trim1 trim2 trim3 trim4 vdd vss integrator_pair

* steering, resets and read multiplexer
XS x_a x_b sum_a sum_b out_a out_b vdump top0 top1 top2 top3 top4 top5 top6 top7 rbus sel dump_a dump_b rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 opened0 opened1 opened2 opened3 opened4 opened5 opened6 opened7 ready_a ready_b vdd vss switches

* sample and hold, even cells on A and odd cells on B
XH0 out_a top0 vsh smp0 ready_a opened0 vdd vss sample_hold
XH1 out_b top1 vsh smp1 ready_b opened1 vdd vss sample_hold
XH2 out_a top2 vsh smp2 ready_a opened2 vdd vss sample_hold
XH3 out_b top3 vsh smp3 ready_b opened3 vdd vss sample_hold
XH4 out_a top4 vsh smp4 ready_a opened4 vdd vss sample_hold
XH5 out_b top5 vsh smp5 ready_b opened5 vdd vss sample_hold
XH6 out_a top6 vsh smp6 ready_a opened6 vdd vss sample_hold
XH7 out_b top7 vsh smp7 ready_b opened7 vdd vss sample_hold

* read-out
XB rbus rdrst out ibias_buf vdd vss buffer

* bias
XI ibias_a ibias_b ibias_buf vdd vss bias
.ends subchannel
