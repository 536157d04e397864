* CONTROLS
* The sequencer's pattern for the integrators, through kit buffers, with both
* resets closed first: A integrates from 10, 90, 170 and 250 ns, B from 50,
* 130, 210 and 290 ns, and each reset closes 20 ns into its integrator's hold.
Vsel sel_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 39.7n 80n)
Vdump_a dump_a_source 0 pwl(0 {vdd} 10n {vdd} 10.3n 0 70n 0 70.3n {vdd} 90n {vdd} 90.3n 0 150n 0 150.3n {vdd} 170n {vdd} 170.3n 0 230n 0 230.3n {vdd} 250n {vdd} 250.3n 0 310n 0 310.3n {vdd} 330n {vdd} 330.3n 0)
Vdump_b dump_b_source 0 pwl(0 {vdd} 10n {vdd} 10.3n 0 30n 0 30.3n {vdd} 50n {vdd} 50.3n 0 110n 0 110.3n {vdd} 130n {vdd} 130.3n 0 190n 0 190.3n {vdd} 210n {vdd} 210.3n 0 270n 0 270.3n {vdd} 290n {vdd} 290.3n 0 350n 0 350.3n {vdd})
XBsel sel_source 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4
XBdump_a dump_a_source 0 0 vdd vdd dump_a sky130_fd_sc_hd__buf_4
XBdump_b dump_b_source 0 0 vdd vdd dump_b sky130_fd_sc_hd__buf_4
Vidle idle 0 0

* TRIM PINS
* Code 16; the trim search alters these sources.
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
