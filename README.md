# blend-tail

blend-tail is a SKY130 hard macro for one sub-channel of a pulse-shape-discrimination readout chip for organic-scintillator neutron/gamma detector walls. A PMT anode pulse is integrated in consecutive 40 ns windows by two ping-pong gated integrators, each window's charge is held in one of eight sample-and-hold cells, and the held samples are read out one at a time through a PMOS source follower to a slow digitizer. A SystemVerilog sequencer runs the windows, the stop k samples after the trigger and the read-out. The supply is 1.62 to 1.98 V and the temperature range is -10 to 70 C.

The technique that sets the design apart is virtual-ground steering with a bootstrapped, level-shifting sample and hold. Each input resistor carries its current at all times, and make-before-break switches at the virtual-ground level send it either to its integrator or to vdump, so steering injection is a pedestal. Each cell samples its own integrator through one bootstrapped NMOS against vsh and holds against vss, so no multiplexer sits in the tracking path.

## Block diagram

```
                 steering (make-before-break)
 in --+--[R_A]-- x_a --+--/ --- sum_a --[OTA A]-- out_a ---> S&H cells 0, 2, 4, 6 --+
      |                +--/ --- vdump   C_A, reset                                 |
 PMT  |                                                                            +--/ read mux -- rbus --[PMOS SF]--> out
 50 R |                                                                            |    (rd[p])   (precharged)   digitizer 2 pF
 to   +--[R_B]-- x_b --+--/ --- sum_b --[OTA B]-- out_b ---> S&H cells 1, 3, 5, 7 --+
 vcm                   +--/ --- vdump   C_M + code x C_u, reset

 ready_a, ready_b: steering broken, cells may track     opened[7:0]: cell holding, reset may close
 bias: beta multiplier with start-up, feeds OTA A, OTA B and the buffer
 sequencer (SystemVerilog): sel, dump_a, dump_b, smp[7:0], rd[7:0], rdrst, valid, busy
```

## Results

Every figure below comes from one clean-clone `.ci/run` of these sources (its `signoff run signoff/subchannel.toml`, `signoff/ota.toml` and `signoff/integrator_core.toml`), and each figure names whether it comes from the model, the schematic or an extracted layout. The OTA and the integrator core were simulated from their Magic layouts, extracted with capacitance only, the OTA with the fingers of each device merged (see Layout); the bias, switches, sample and hold cells and buffer from their schematic netlists with junction areas and estimated wire loads. "Extracted" below means that mix, in a bench that holds at least one drawn block; the droop bench holds none. The OTA's and the core's runs end SIGNOFF PASS. The sub-channel's run ends SIGNOFF OPEN, because one project row, overrange_stress, is missed at ff_hot and stands in `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives the same figures for a user of the IP.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| function_tt, held samples of the proof pulse summed against the source charge | at most 0.5 % | 0.035 | | | extracted | met |
| function_all, the same at every corner | at most 1 % | 0.035 | 0.227 | 0.348 | extracted | met |
| worst single window of the proof, against its charge (reported) | | 0.018 | 0.108 | 0.055 % FS | extracted | reported |
| supply_current, whole acquisition and read-out | at most 3.4 mA at tt | 2.72 | | | extracted | met |
| inl, held-sample nonlinearity, 2 to 100 % FS, eight levels a side | at most 0.5 % FS | 0.039 | 0.099 | 0.091 | extracted | met |
| handover, charge diverted at a handover, constant input | at most 0.5 % | 0.037 | 0.013 | 0.055 | extracted | met |
| droop, held sample over 10 us | at most 1 mV at ff_hot | | | 0.126 | schematic | met |
| phase_margin, integrator loop, A integrating with a cell tracking | at least 55 deg | 75.0 | 81.4 | 69.2 | extracted | met |
| startup, bias settled after the supply ramp | at most 5 us | 0.0065 | 0.0099 | 0.0032 | extracted | met |
| trim_match, 20 mismatch samples within 0.2 % after trim | at least 0.95 | | 1.00 | | extracted | met |
| trim_error, after trim (reported) | | | -0.097 to 0.105 % | | extracted | reported |
| untrimmed_error, at code 16 (reported) | | | -1.07 to 1.46 % | | extracted | reported |
| pedestal_difference, A against B (reported) | | | -22.4 to 57.0 mV | | extracted | reported |
| trim_gain_a_spread, A's gain over the codes of one search (reported) | | | 0.0003 to 0.0054 % | | extracted | reported |
| model_agreement, model against transistors, proof pulse, worst held sample | at most 0.5 % FS | 0.136 | 0.070 | 0.160 | model against extracted | met |
| logic_bench, logic_checks, self-checking Verilator bench | 0 failures, at least 200 checks | 0 of 640012 | | | RTL | met |
| logic_reset, unknown output bits after reset in Icarus | 0 | 0 | | | RTL | met |
| flow_violations, routing and DRC after the stock flow | 0 | 0 | | | routed layout | met |
| flow_setup_slack, flow_hold_slack, ss -40 C, ff -40 C and ss 100 C Liberty, 5 % derate | at least 0 ns | 0.887, 0.252 | | | routed layout | met |
| reset_after_open, a strobe 2 ns late against the reset request (project row) | at most 0.1 % FS | 0.015 | 0.0011 | 0.0021 | extracted | met |
| read_settle, out against its settled value at the digitizer's instant (project row) | at most 0.25 mV | 0.060 | 0.069 | 0.072 | extracted | met |
| overrange_stress, worst S&H device voltage, cells after and cells through an over-range window (project row) | at most 1.98 V | 1.83, 1.84 | 1.67, 1.89 | 2.015, 2.016 | extracted | open, pending |
| overrange_forward, worst S&H junction forward bias (project row) | at most 0.3 V | 0.17 | 0.14 | 0.21 | extracted | met |
| overrange_recovery, windows after an over-range window (project row) | at most 0.5 % FS | 0.033 | 0.21 | 0.019 | extracted | met |
| discrimination_bias, bias of D on a reference neutron, of the neutron-gamma separation (project row) | at most 2 % | 0.072 | 0.025 | 0.34 | model from extracted blocks | met |
| noise, output noise per held sample, an estimate from .noise (stretch) | at most 300 uV | 600 | 499 | 645 | extracted | missed |
| fom, figure of merit at 450 to 550 keVee (stretch) | at least 1.27 | 0.73 | 0.69 | 0.76 | model from extracted blocks | missed |
| dc_gain, OTA alone into the integrator's load (block row) | at least 60 dB | 71.1 | 70.5 | 64.9 | OTA extracted | met |
| core_mismatch, systematic A/B error of the core at code 16 (block row) | at most 0.05 % | 0.019 | 0.018 | 0.020 | core extracted | met |

The proof bench also prints the supply current at the other corners, 2.01 mA at ss_cold and 3.74 mA at ff_hot; the specification bounds it at typical only. The summing node stays within 53, 73 and 43 mV of vcm while integrating the INL bench's pulses (tt, ss_cold, ff_hot). The over-range clamp holds each integrator output near 1.38 to 1.41 V.

overrange_stress is the project's own row from the design review. The sample and hold's slow timing gates no longer drive its switches, so the 0.2 V overshoot above vdd at every tracking start is gone, and the row is met at tt and ss_cold. At ff_hot, where vdd is 1.978 V at the cell, kicks of up to 38 mV past a rail for under 100 ps on nodes that minimum-length gates drive leave 2.02 V, in range and over range alike; after four recorded attempts (`doc/failures.rst`, over-range stress) the row stays open with that figure. The bench's measure reads the cell's own transistors and not those inside its logic gates.

Some figures moved in this revision, and the README gives each at its new value. Three changes move them: the benches take the OTA with its fingers merged, the proof runs at trtol 3 where the co-simulation had set 1, and the handover deck runs at reltol 3e-5. The handover figure moved from 0.123 / 0.021 / 0.268 to 0.037 / 0.013 / 0.055 % (tt, ss_cold, ff_hot). With the merged OTA but at reltol 1e-4 it had read 0.385 % at ff_hot, so the earlier figures there were the solver's more than the circuit's (`doc/failures.rst`, benches). The function rows moved from 0.025 / 0.220 / 0.396 to 0.035 / 0.227 / 0.348 %, INL by at most 0.005 % FS, reset_after_open from 0.0038 / 0.0068 / 0.0063 to 0.015 / 0.0011 / 0.0021 % FS, and the phase margin by 0.1 degree. The model's decks now let the truncation error set their step, which moved model_agreement from 0.169 / 0.070 / 0.219 to 0.136 / 0.070 / 0.160 % FS and discrimination_bias from 0.021 / 0.021 / 0.37 to 0.072 / 0.025 / 0.34 %. The trim deck now reads each output as its mean over 10 ns of the hold and reads each high level after a window that settles the OTA's bias, which had left sample 1's trimmed error 0.028 % off a rerun at reltol 3e-6, and brought the spread of A's gain within a search from at most 0.021 to at most 0.0054 % (`doc/failures.rst`, benches). Its samples also draw other mismatch values now that the OTA holds fewer devices, so its reported ranges changed; all 20 samples still trim within 0.2 %. The ff_hot offset of every window against the zero-input pedestal (about 0.05 % FS) that earlier runs showed was not looked at again.

The two stretch rows are missed. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient: the integrator's output spectrum is weighted by the 40 ns window between its reset and its sample, and the follower's spectrum, referred to its input, and the kT/C of both capacitors are added. The OTA's broadband noise and the bias block's current noise in the follower lead it (`doc/failures.rst`, model and noise). The figure of merit is the model's, with those noise terms, on synthetic pulses whose phase in the 40 ns window is free.

![Proof pulse at typical](doc/proof_tt.png)

![Held-sample nonlinearity](doc/inl.png)

Both plots are made by `doc/plots.py` from the same run's waveforms.

### The model

The model (`model/`) gives each held sample as the pedestal plus the gain times the window charge, less the charge lost at the handovers and the charge the loop has not yet let through, plus the read path's measured nonlinearity and the droop until the read. Its bench (`python3 -m model.bench`) takes those parameters at each corner from three short block runs (the integrator pair with its switches, one cell read through the follower, and the noise deck), then simulates the proof pulse on transistors in a reduced deck (the pair with its switches, two cells, the follower and the bias, four acquisitions of two windows each) and compares each held sample with the model's. The same parameters give the noise terms, the discrimination parameter D (early and late sums over the eight samples) and its figure of merit on synthetic gamma and neutron populations. A second bench, `python3 -m model.bench --discrimination`, makes the integrator and read block runs alone and prints the bias of D, so that the planted fault aimed at it replays in under a minute a corner. The pulse constants of the synthetic populations are partly assumed values, labelled so in `model/signal.py`.

### The sequencer

The sequencer is checked by a Verilator bench (`tests/rtl/sequencer_check.cpp`) against its own reference model, with seeded random triggers, k values and resets, 640012 checks, and by an Icarus test that resets it at six points of operation and counts unknown output bits. The stock OpenROAD flow on sky130hd (`flow/run.sh`) routes it with `CORNERS = slow fast slow_hot` (ss -40 C 1.60 V, ff -40 C 1.95 V and ss 100 C 1.60 V) on an 83 by 83 um die, 224 logic cells; `measure/flow.py` times each corner again in OpenSTA from the final netlist and parasitics. The worst setup slack is 0.887 ns at ss -40 C (0.987 ns at ss 100 C), the worst hold slack 0.252 ns at ff -40 C.

### Planted faults

Each is a patch that signoff applies to a copy, and each is caught.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/reset_ignores_opened.patch` | the reset request ignores the cells' opened signals | reset_after_open |
| `tests/faults/swapped_trim_bits.patch` | two trim bits swapped on their bus in the core's layout script | LVS of `signoff/integrator_core.toml` |
| `tests/faults/k_off_by_one.patch` | the sequencer's tail count starts at zero | logic_bench |
| `tests/faults/read_strobe_copied.patch` | cell 1's read channel takes cell 0's strobe | discrimination_bias (226 % of the separation at ff_hot) |

### Where the CI time goes

The clean-clone `.ci/run` of these sources, with an empty HOME, took 10.2 minutes on 8 cores and 67 processor-minutes. The sub-channel's benches took 8.3 minutes of it and its three planted faults 1.3; the OTA's and the core's runs, the layout, the Icarus test and pytest took under a minute together. The table gives each bench's cost in that run, as the time each of its runs held one core, with eight runs side by side; the flow holds two cores and counts twice.

| Bench | Runs | tt | ss_cold | ff_hot | Core-seconds | Core-minutes |
|---|---|---|---|---|---|---|
| trim | 20 samples at ss_cold | | 1115 | | 1115 | 18.6 |
| proof | 3 | 262 | 267 | 267 | 796 | 13.3 |
| handover | 3 | 195 | 199 | 189 | 583 | 9.7 |
| inl | 3 | 165 | 167 | 169 | 502 | 8.4 |
| model | 3 | 91 | 91 | 86 | 269 | 4.5 |
| flow | 1, on 2 cores | 114 | | | 227 | 3.8 |
| overrange | 3 | 72 | 61 | 64 | 198 | 3.3 |
| discrimination | 3 | 41 | 41 | 39 | 122 | 2.0 |
| skew, read_settle, loop, droop, rtl, startup, noise | 19 | | | | 122 | 2.0 |
| planted faults (discrimination, skew, rtl replayed) | 7 | | | | 158 | 2.6 |
| total | | | | | 4091 | 68.2 |

The sign-off therefore costs 68 of its 120 core-minutes, and `.ci/run` 10.2 of its 20 minutes on 8 cores; on 2 cores the same runs come to about 35 minutes. Against 171 core-minutes and 25.9 minutes before this revision, five changes made the cut, each with a rerun at a tolerance ten times tighter (`doc/failures.rst`, benches). An earlier clean-clone run of this revision, before the trim deck's change, took 12.6 minutes and 88 core-minutes with the same figures but the trim's.

- The OTA's extraction gave each finger a device of its own, 206 in each OTA, and those devices took half of every whole-circuit deck's run time. The benches take it with each device's fingers merged (see Layout), which halved the INL deck's run time at tt (272 against 141 s).
- ngspice cuts trtol from 7 to 1 in any deck that holds an XSPICE instance, which had doubled the proof's time points. The proof sets it to 3, where its sum error lies within 0.002, 0.019 and 0.042 % of a rerun at reltol 1e-5 (tt, ss_cold, ff_hot) and its worst window within 0.015 % FS.
- The model's decks let the truncation error set their step, with trtol 1 only over the windows that the integrator deck reads, and the read deck runs on KLU. At reltol 1e-5 model_agreement moved by at most 0.009 % FS and discrimination_bias by at most 0.037 % of the separation (the decks' own runs before the OTA's merge).
- The trim deck reads each output as its mean over 10 ns of the hold and takes its levels in windows that leave the OTA's bias settled, at reltol 1e-4 with trtol 1, in 270 ns where it took 350. Its trimmed error stayed within 0.007 % of whole searches at reltol 1e-5 on samples 1, 3, 7 and 12 before the OTA's merge, and within 0.0021 % on samples 1 and 7 after it.
- The handover deck runs at reltol 3e-5, which costs about what it cost at 1e-4 before the merge and holds its figure: reruns at 3e-6 moved it by 0.002 % at tt and 0.008 % at ff_hot, its low-level part by up to 0.036 %; ss_cold was rerun at 3e-6 only on the netlist of the first merge, which also joined the OTA's dummies (0.013 %, against 0.0125 % here at 3e-5).

signoff schedules its runs in the order of the rows, so the proof's three runs start first and the twenty trim samples before the handover and model benches.

### Crossings

Before the corners counted as closed we ran each block's shortest bench once at six crossings of process, supply, temperature and passives (`make crossings`, outside CI). `doc/corners.rst` gives the table of that run, made before this revision's sample and hold and core. Every specification row held there. Since then only the over-range bench was rerun at the six crossings: overrange_stress holds at the three 1.62 V crossings (at most 1.88 V) and misses at the three 1.98 V ones (2.02 to 2.04 V), as it does at ff_hot.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| in | input | 0.55 V idle, down to about 0.05 V at full scale at ss_cold | PMT anode through 50 Ohm referred to 0.55 V |
| vcm | reference | 0.55 V | drives OTA gates only |
| vdump | reference | 0.55 V, within 2 mV of vcm | takes up to 0.5 mA; source below 4 Ohm |
| vsh | reference | 0.49 V, 60 mV below vcm | takes the tracking charge; source at most 2 kOhm with at least 10 nF to vss at the pin |
| sel, dump_a, dump_b | input | logic | from the sequencer |
| smp0 to smp7, rd0 to rd7, rdrst | input | logic | from the sequencer's smp[7:0] and rd[7:0] |
| trim0 to trim4 | input | static logic | integrator B's capacitor code, trim4 the most significant bit, centre 16 |
| out | output | about 0.65 to 1.35 V | drives the 2 pF digitizer; the digitizer samples out 39 ns after rd rises, 1 ns before valid falls |

Full scale is 0.5 V of held sample on C_h at every corner. vsh sits 60 mV below vcm so that an idle sample stays near +60 mV even with OTA offset, where the sampling switch leaks least.

## Layout

The two matching-critical blocks are drawn as leaf cells in Magic, each by a short Tcl script from the kit's device generators (`layout/`). `make layout` writes `build/mag`, `build/gds` and the OTA's merged extraction in `build/extracted`; no GDS is committed.

| Cell | Script | Size | What is matched |
|---|---|---|---|
| `ota` | `layout/ota.tcl` | 66 by 60 um, 3988 um2 | input pair and mirror interdigitated with dummies, compensation capacitor beside the second stage; drawn once and placed twice |
| `integrator_core` | `layout/integrator_core.tcl` | 308.5 by 128.0 um, 39492 um2 | both input resistors, both main capacitors, A's fixed trim units and B's trim bank with its switches |

The core is drawn for common centroids. Each input resistor is two 7.56 um strips of res_high_po_5p73 in series, drawn dummy, A, B, B, A, dummy in one guard ring; two strips of that length match one 16.4 um strip within 0.06 % at every corner. The main capacitors are a ten by six array of 11 by 11 um MIM units in a ring of dummies, columns A B B A B A A B, and B's units are A's image under a half turn about the centre of the units' dielectric. Beside it the trim array is eight columns of ten 2 by 2 um units with dummy rows and columns on vss. B's 16-unit bit and A's fixed 16 units stand B16 A A B16 in the middle, with vss shields where a column faces the other side's output strip. The 8-, 4- and 2-unit bits are split between two mixed columns that are each other's image under a half turn, and the 1-unit bit sits in the left one next to the middle row. B16's node bus runs over the bottom dummy row and A's over the top one, and vss lines part the node lines and buses, so A's output couples 0.09 fF into B16's node (1.59 fF before). Both summing pins leave the left edge at mirror places about the middle row, so the equal wire loads that the pair's netlist gives them hold.

`measure/centroids.py` prints the centroid offsets from the built GDS in the core's sign-off run, once the GDS holds as many units of each kind as the extracted netlist.

| Devices | Against | Centroid offset |
|---|---|---|
| R_A's strips | R_B's strips | 0 |
| C_A's units | C_B's units | 0 |
| B's 16-unit bit | A's fixed 16 units | 0 |
| 8-, 4- and 2-unit bits | the trim array's centre | 0 |
| 1-unit bit | the trim array's centre | 22.6 um (22.5 left, 2.0 below) |

Each cell has its own configuration, `signoff/ota.toml` and `signoff/integrator_core.toml`, which run DRC in KLayout and Magic, LVS and a capacitance-only extraction, and hold one row on the block alone at the three corners (dc_gain and core_mismatch in the table above). The core's run also reports A/B at codes 15 and 17 and each trim bit's extracted step against the kit's own units. In `signoff/subchannel.toml` both cells carry their layout, so every whole-circuit bench, the loop and the trim search simulate them extracted. Magic's extraction gives each of the OTA's fingers a device of its own (206 in each OTA, against 13 in its schematic), which took half of every whole-circuit deck's run time. The sub-channel's configuration therefore names `build/extracted/ota_merged.spice`, which make writes with `layout/merge_fingers.py` from signoff's extraction of the OTA: the fingers of each device become one device of nf fingers with their widths, junction areas and perimeters added, the shorted dummies stay finger by finger, and every extracted capacitance is kept. The OTA's own configuration signs off Magic's netlist finger by finger. A planted fault in the core's layout script, two trim bits swapped on their bus, fails its LVS.

![OTA layout](doc/ota_layout.png)

![Integrator core layout](doc/integrator_core_layout.png)

Both pictures are drawn by `doc/layout_plot.py` from the built GDS.

## Blocks

Each integrator output carries an over-range clamp (`output_clamp` in `cells/switches.spice`), a weak-inversion PMOS sense with a resistor and an NMOS sink, which holds the output near 1.38 to 1.40 V when a pulse exceeds full scale, so that the bootstrapped sampling switches are not driven to vdd. The read switch of each cell is 2.4 um wide, so out settles within 0.1 mV before the digitizer samples it at the slow corners. In each sample and hold the slow timing gates are plain inverters loaded by 20 fF of MIM, and only minimum-length gates drive its switches, so no switch gate is kicked far past a rail; its input port is named integrator_out.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `ota`, `integrator_pair`, `switches`, `sample_hold`, `buffer`, `bias`, and the top level `subchannel` |
| `rtl/` | `sequencer.sv` and its co-simulation wrapper |
| `benches/` | ngspice decks, one a row, and the sequencer's co-simulation harness |
| `measure/` | the Python measurements that turn each bench's waveforms or measures into its figures |
| `trim/` | the production trim procedure |
| `model/` | the Python model of signal, held-sample errors, noise and discrimination, and its bench |
| `flow/` | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| `layout/` | the Magic scripts of the two drawn cells |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tests/` | pytest tests of the measurements, the trim and the model, the sequencer's Icarus tests and Verilator bench, and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failures, the crossings table and the plot scripts |

## Tools

The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library it installs), Icarus Verilog, Verilator, OpenROAD-flow-scripts under `$FLOW_HOME` with its OpenROAD, Yosys and OpenSTA, Magic, Netgen and KLayout for the layout, the SKY130 kit `sky130A` under `$PDK_ROOT`, Python 3 with its venv module, and `signoff`, the sign-off command. `signoff` runs the benches at the corners and mismatch samples the limits name and holds each figure to its row. Only its last line, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list. make builds its own Python environment in `build/venv` from PyPI (NumPy, pytest and the KLayout module, which reads the built GDS), and every target that runs a bench finds it first on its path.

On a fresh machine with those tools, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make sim` | the main job: the proof pulse at typical through the whole sub-channel and the sequencer, then a table of each held window against its window's charge in % of full scale, and the sum error; 4.6 minutes in a clean clone on this machine, the layout and the venv included |
| `make check` | the test command that `.ci/run` calls: builds the sequencer and the layout, runs the Icarus tests and pytest, then `signoff run` on each configuration in `signoff/` |

| Other targets | What they do |
|---|---|
| `make test` | the Icarus test of the sequencer and the pytest tests |
| `make layout` | draws the OTA and the integrator core in Magic, writes their GDS, and writes the OTA's extraction with merged fingers that the sub-channel's benches simulate |
| `make crossings` | each block's shortest bench at six crossings of the ranges, outside CI |

`.ci/run` installs what a fresh machine lacks from Debian's packages and calls `make check`.
