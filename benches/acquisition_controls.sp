* CLOCK
* Only a time base for the post script; no block takes the clock.
Vclock clock_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 19.7n 40n)
Rclock clock_source clk 50
Cclock clk 0 20f

* INTEGRATOR CONTROLS
* A integrates from 10 + 80 m ns and B from 50 + 80 m ns, and each reset
* closes 20 ns into its integrator's hold, as the sequencer runs them.
Vsel sel_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 39.7n 80n)
Vdump_a dump_a_source 0 pulse({vdd} 0 10n 0.3n 0.3n 59.7n 80n)
Vdump_b dump_b_source 0 pulse({vdd} 0 50n 0.3n 0.3n 59.7n 80n)

* STROBES
* Two acquisitions 1040 ns apart. In each, cell c tracks for 20 ns after
* window c closes, windows 2 to 9 and 28 to 35 counted from 10 ns, so even
* cells hold A.
Vsmp0 smp0_source 0 pulse(0 {vdd} 130n 0.3n 0.3n 19.7n 1040n)
Vsmp1 smp1_source 0 pulse(0 {vdd} 170n 0.3n 0.3n 19.7n 1040n)
Vsmp2 smp2_source 0 pulse(0 {vdd} 210n 0.3n 0.3n 19.7n 1040n)
Vsmp3 smp3_source 0 pulse(0 {vdd} 250n 0.3n 0.3n 19.7n 1040n)
Vsmp4 smp4_source 0 pulse(0 {vdd} 290n 0.3n 0.3n 19.7n 1040n)
Vsmp5 smp5_source 0 pulse(0 {vdd} 330n 0.3n 0.3n 19.7n 1040n)
Vsmp6 smp6_source 0 pulse(0 {vdd} 370n 0.3n 0.3n 19.7n 1040n)
Vsmp7 smp7_source 0 pulse(0 {vdd} 410n 0.3n 0.3n 19.7n 1040n)

* READS
* Oldest first, two periods each: the bus reset for the first half of the
* first period, the cell's read strobe for the second, and valid for the
* second half of the read strobe. The pattern repeats from 450 ns.
Vrdrst rdrst_source 0 pwl(0 0 450n 0 450.3n {vdd} 470n {vdd} 470.3n 0 530n 0 530.3n {vdd} 550n {vdd} 550.3n 0 610n 0 610.3n {vdd} 630n {vdd} 630.3n 0 690n 0 690.3n {vdd} 710n {vdd} 710.3n 0 770n 0 770.3n {vdd} 790n {vdd} 790.3n 0 850n 0 850.3n {vdd} 870n {vdd} 870.3n 0 930n 0 930.3n {vdd} 950n {vdd} 950.3n 0 1010n 0 1010.3n {vdd} 1030n {vdd} 1030.3n 0 1490n 0) r=450n
Vrd0 rd0_source 0 pulse(0 {vdd} 490n 0.3n 0.3n 39.7n 1040n)
Vrd1 rd1_source 0 pulse(0 {vdd} 570n 0.3n 0.3n 39.7n 1040n)
Vrd2 rd2_source 0 pulse(0 {vdd} 650n 0.3n 0.3n 39.7n 1040n)
Vrd3 rd3_source 0 pulse(0 {vdd} 730n 0.3n 0.3n 39.7n 1040n)
Vrd4 rd4_source 0 pulse(0 {vdd} 810n 0.3n 0.3n 39.7n 1040n)
Vrd5 rd5_source 0 pulse(0 {vdd} 890n 0.3n 0.3n 39.7n 1040n)
Vrd6 rd6_source 0 pulse(0 {vdd} 970n 0.3n 0.3n 39.7n 1040n)
Vrd7 rd7_source 0 pulse(0 {vdd} 1050n 0.3n 0.3n 39.7n 1040n)
Vvalid valid_source 0 pwl(0 0 450n 0 510n 0 510.3n {vdd} 530n {vdd} 530.3n 0 590n 0 590.3n {vdd} 610n {vdd} 610.3n 0 670n 0 670.3n {vdd} 690n {vdd} 690.3n 0 750n 0 750.3n {vdd} 770n {vdd} 770.3n 0 830n 0 830.3n {vdd} 850n {vdd} 850.3n 0 910n 0 910.3n {vdd} 930n {vdd} 930.3n 0 990n 0 990.3n {vdd} 1010n {vdd} 1010.3n 0 1070n 0 1070.3n {vdd} 1090n {vdd} 1090.3n 0 1490n 0) r=450n

* OUTPUT BUFFERS
* The sequencer's own output cells and loads.
XBsel sel_source 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XBdump_a dump_a_source 0 0 vdd vdd dump_a sky130_fd_sc_hd__buf_4
XBdump_b dump_b_source 0 0 vdd vdd dump_b sky130_fd_sc_hd__buf_4
XBsmp0 smp0_source 0 0 vdd vdd smp0 sky130_fd_sc_hd__buf_2
XBsmp1 smp1_source 0 0 vdd vdd smp1 sky130_fd_sc_hd__buf_2
XBsmp2 smp2_source 0 0 vdd vdd smp2 sky130_fd_sc_hd__buf_2
XBsmp3 smp3_source 0 0 vdd vdd smp3 sky130_fd_sc_hd__buf_2
XBsmp4 smp4_source 0 0 vdd vdd smp4 sky130_fd_sc_hd__buf_2
XBsmp5 smp5_source 0 0 vdd vdd smp5 sky130_fd_sc_hd__buf_2
XBsmp6 smp6_source 0 0 vdd vdd smp6 sky130_fd_sc_hd__buf_2
XBsmp7 smp7_source 0 0 vdd vdd smp7 sky130_fd_sc_hd__buf_2
XBrd0 rd0_source 0 0 vdd vdd rd0 sky130_fd_sc_hd__buf_2
XBrd1 rd1_source 0 0 vdd vdd rd1 sky130_fd_sc_hd__buf_2
XBrd2 rd2_source 0 0 vdd vdd rd2 sky130_fd_sc_hd__buf_2
XBrd3 rd3_source 0 0 vdd vdd rd3 sky130_fd_sc_hd__buf_2
XBrd4 rd4_source 0 0 vdd vdd rd4 sky130_fd_sc_hd__buf_2
XBrd5 rd5_source 0 0 vdd vdd rd5 sky130_fd_sc_hd__buf_2
XBrd6 rd6_source 0 0 vdd vdd rd6 sky130_fd_sc_hd__buf_2
XBrd7 rd7_source 0 0 vdd vdd rd7 sky130_fd_sc_hd__buf_2
XBrdrst rdrst_source 0 0 vdd vdd rdrst sky130_fd_sc_hd__buf_2
XBvalid valid_source 0 0 vdd vdd valid sky130_fd_sc_hd__buf_2
Cvalid valid 0 20f
