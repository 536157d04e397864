.subckt sequencer_io clk rst_n trig k2 k1 k0 sel dump_a dump_b smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rdrst valid busy vdd vss

* INPUT BRIDGES
* Every bridge and d_cosim delay is set to 1 ps, since each defaults to 1 ns.
* Both thresholds sit at vdd/2, because a bridge passes an unknown state
* between them and Icarus would count a second edge.
Ainputs [clk rst_n trig k2 k1 k0] [clk_d rst_n_d trig_d k2_d k1_d k0_d] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* SEQUENCER
* The first node of a port vector is the most significant bit of the
* wrapper's vector.
Asequencer [clk_d rst_n_d trig_d k2_d k1_d k0_d] [sel_d dump_a_d dump_b_d smp7_d smp6_d smp5_d smp4_d smp3_d smp2_d smp1_d smp0_d rd7_d rd6_d rd5_d rd4_d rd3_d rd2_d rd1_d rd0_d rdrst_d valid_d busy_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p

* OUTPUT BRIDGES
Aoutputs [sel_d dump_a_d dump_b_d smp0_d smp1_d smp2_d smp3_d smp4_d smp5_d smp6_d smp7_d rd0_d rd1_d rd2_d rd3_d rd4_d rd5_d rd6_d rd7_d rdrst_d valid_d busy_d] [sel_b dump_a_b dump_b_b smp0_b smp1_b smp2_b smp3_b smp4_b smp5_b smp6_b smp7_b rd0_b rd1_b rd2_b rd3_b rd4_b rd5_b rd6_b rd7_b rdrst_b valid_b busy_b] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* OUTPUT BUFFERS
* The integrator controls drive the steering gates of both integrators, so
* they get the stronger cell.
Xsel sel_b vss vss vdd vdd sel sky130_fd_sc_hd__buf_4
Xdump_a dump_a_b vss vss vdd vdd dump_a sky130_fd_sc_hd__buf_4
Xdump_b dump_b_b vss vss vdd vdd dump_b sky130_fd_sc_hd__buf_4
Xsmp0 smp0_b vss vss vdd vdd smp0 sky130_fd_sc_hd__buf_2
Xsmp1 smp1_b vss vss vdd vdd smp1 sky130_fd_sc_hd__buf_2
Xsmp2 smp2_b vss vss vdd vdd smp2 sky130_fd_sc_hd__buf_2
Xsmp3 smp3_b vss vss vdd vdd smp3 sky130_fd_sc_hd__buf_2
Xsmp4 smp4_b vss vss vdd vdd smp4 sky130_fd_sc_hd__buf_2
Xsmp5 smp5_b vss vss vdd vdd smp5 sky130_fd_sc_hd__buf_2
Xsmp6 smp6_b vss vss vdd vdd smp6 sky130_fd_sc_hd__buf_2
Xsmp7 smp7_b vss vss vdd vdd smp7 sky130_fd_sc_hd__buf_2
Xrd0 rd0_b vss vss vdd vdd rd0 sky130_fd_sc_hd__buf_2
Xrd1 rd1_b vss vss vdd vdd rd1 sky130_fd_sc_hd__buf_2
Xrd2 rd2_b vss vss vdd vdd rd2 sky130_fd_sc_hd__buf_2
Xrd3 rd3_b vss vss vdd vdd rd3 sky130_fd_sc_hd__buf_2
Xrd4 rd4_b vss vss vdd vdd rd4 sky130_fd_sc_hd__buf_2
Xrd5 rd5_b vss vss vdd vdd rd5 sky130_fd_sc_hd__buf_2
Xrd6 rd6_b vss vss vdd vdd rd6 sky130_fd_sc_hd__buf_2
Xrd7 rd7_b vss vss vdd vdd rd7 sky130_fd_sc_hd__buf_2
Xrdrst rdrst_b vss vss vdd vdd rdrst sky130_fd_sc_hd__buf_2
Xvalid valid_b vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
Xbusy busy_b vss vss vdd vdd busy sky130_fd_sc_hd__buf_2

.ends sequencer_io
