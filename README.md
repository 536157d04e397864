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

Every figure below comes from one `signoff run signoff/subchannel.toml` of these sources, the run that `.ci/run` makes, and each figure names whether it comes from the model, the schematic or an extracted layout. The OTA and the integrator core were simulated from their Magic layouts, extracted with capacitance only; the bias, switches, sample and hold cells and buffer from their schematic netlists with junction areas and estimated wire loads. "Extracted" below means that mix, in a bench that holds at least one drawn block; the droop bench holds none. The one project row still open stands in `signoff/pending`, so the sub-channel's run ends SIGNOFF OPEN. The OTA's and the core's own runs end SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) gives the same figures for a user of the IP.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| function_tt, held samples of the proof pulse summed against the source charge | at most 0.5 % | 0.022 | | | extracted | met |
| function_all, the same at every corner | at most 1 % | 0.022 | 0.229 | 0.409 | extracted | met |
| worst single window of the proof, against its charge (reported) | | 0.034 | 0.130 | 0.076 % FS | extracted | reported |
| supply_current, whole acquisition and read-out | at most 3.4 mA at tt | 2.72 | | | extracted | met |
| inl, held-sample nonlinearity, 2 to 100 % FS, eight levels a side | at most 0.5 % FS | 0.050 | 0.082 | 0.117 | extracted | met |
| handover, charge diverted at a handover, constant input | at most 0.5 % | 0.028 | 0.014 | 0.056 | extracted | met |
| droop, held sample over 10 us | at most 1 mV at ff_hot | | | 0.140 | schematic | met |
| phase_margin, integrator loop | at least 55 deg | 74.7 | 81.1 | 68.8 | extracted | met |
| startup, bias settled after the supply ramp | at most 5 us | 0.0065 | 0.0099 | 0.0032 | extracted | met |
| trim_match, 20 mismatch samples within 0.2 % after trim | at least 0.95 | | 1.00 | | extracted | met |
| trim_error, after trim (reported) | | | -0.064 to 0.158 % | | extracted | reported |
| untrimmed_error, at code 16 (reported) | | | -0.63 to 1.69 % | | extracted | reported |
| pedestal_difference, A against B (reported) | | | -45.3 to 41.9 mV | | extracted | reported |
| model_agreement, model against transistors, proof pulse, worst held sample | at most 0.5 % FS | 0.160 | 0.034 | 0.168 | model against extracted | met |
| logic_bench, logic_checks, self-checking Verilator bench | 0 failures, at least 200 checks | 0 of 640012 | | | RTL | met |
| logic_reset, unknown output bits after reset in Icarus | 0 | 0 | | | RTL | met |
| flow_violations, routing and DRC after the stock flow | 0 | 0 | | | routed layout | met |
| flow_setup_slack, flow_hold_slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.887, 0.252 | | | routed layout | met |
| reset_after_open, a strobe 2 ns late against the reset request (project row) | at most 0.1 % FS | 0.0027 | 0.018 | 0.026 | extracted | met |
| read_settle, out against its settled value at the digitizer's instant (project row) | at most 0.25 mV | 0.062 | 0.070 | 0.072 | extracted | met |
| overrange_stress, worst S&H device voltage through an over-range window (project row) | at most 1.98 V | 2.09 | 2.13 | 2.18 | extracted | open, pending |
| overrange_forward, worst S&H junction forward bias (project row) | at most 0.3 V | 0.17 | 0.14 | 0.22 | extracted | met |
| overrange_recovery, windows after an over-range window (project row) | at most 0.5 % FS | 0.11 | 0.23 | 0.11 | extracted | met |
| discrimination_bias, bias of D on a reference neutron, of the neutron-gamma separation (project row) | at most 2 % | 0.027 | 0.075 | 0.32 | model from extracted blocks | met |
| noise, output noise per held sample, an estimate from .noise (stretch) | at most 300 uV | 599 | 498 | 644 | extracted | missed |
| fom, figure of merit at 450 to 550 keVee (stretch) | at least 1.27 | 0.73 | 0.69 | 0.76 | model from extracted blocks | missed |
| dc_gain, OTA alone into the integrator's load (block row) | at least 60 dB | 71.8 | 70.8 | 64.9 | OTA extracted | met |
| core_mismatch, systematic A/B error of the core at code 16 (block row) | at most 0.05 % | 0.022 to 0.025 | | | core extracted | met |

The proof bench also prints the supply current at the other corners, 2.00 mA at ss_cold and 3.75 mA at ff_hot; the specification bounds it at typical only. The summing node stays within 54, 72 and 43 mV of vcm while integrating the inl bench's pulses (tt, ss_cold, ff_hot). The over-range clamp holds each integrator output near 1.38 to 1.40 V. overrange_stress is the project's own row from the design review; after three recorded attempts (`doc/failures.rst`, over-range stress) its worst case is the overshoot of the sample and hold's slow timing gates above vdd at ff_hot, and it stays open with its best figure.

At ff_hot every window of a pulse reads about 0.05 % FS below the pedestal that the zero-input calibration gives. We have not isolated the cause; the drift of vsh through its 20 us source filter is suspected. The figure is inside every row and is left as it is.

The two stretch rows are missed. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient: the integrator's output spectrum is weighted by the 40 ns window between its reset and its sample, and the follower's spectrum, referred to its input, and the kT/C of both capacitors are added. The OTA's broadband noise and the bias block's current noise in the follower lead it (`doc/failures.rst`, model and noise). The figure of merit is the model's, with those noise terms, on synthetic pulses whose phase in the 40 ns window is free.

![Proof pulse at typical](doc/proof_tt.png)

![Held-sample nonlinearity](doc/inl.png)

Both plots are made by `doc/plots.py` from the same run's waveforms.

### The model

The model (`model/`) gives each held sample as the pedestal plus the gain times the window charge, less the charge lost at the handovers and the charge the loop has not yet let through, plus the read path's measured nonlinearity and the droop until the read. Its bench (`python3 -m model.bench`) takes those parameters at each corner from three short block runs (the integrator pair with its switches, one cell read through the follower, and the noise deck), then simulates the proof pulse on transistors in a reduced deck (the pair with its switches, two cells, the follower and the bias, four acquisitions of two windows each) and compares each held sample with the model's. The same parameters give the noise terms, the discrimination parameter D (early and late sums over the eight samples) and its figure of merit on synthetic gamma and neutron populations. A second bench, `python3 -m model.bench --discrimination`, makes the integrator and read block runs alone, side by side, and prints the bias of D, so that the planted fault aimed at it replays in about a minute a corner. The pulse constants of the synthetic populations are partly assumed values, labelled so in `model/signal.py`.

### The sequencer

The sequencer is checked by a Verilator bench (`tests/rtl/sequencer_check.cpp`) against its own reference model, with seeded random triggers, k values and resets, 640012 checks, and by an Icarus test that resets it at six points of operation and counts unknown output bits. The stock OpenROAD flow on sky130hd (`flow/run.sh`) routes it with `CORNERS = slow fast` on an 83 by 83 um die, 224 logic cells; `measure/flow.py` times each corner again in OpenSTA from the final netlist and parasitics.

### Planted faults

Each is a patch that signoff applies to a copy, and each is caught.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/reset_ignores_opened.patch` | the reset request ignores the cells' opened signals | reset_after_open |
| `tests/faults/swapped_trim_bits.patch` | two trim bits swapped on their bus in the core's layout script | LVS of `signoff/integrator_core.toml` |
| `tests/faults/k_off_by_one.patch` | the sequencer's tail count starts at zero | logic_bench |
| `tests/faults/read_strobe_copied.patch` | cell 1's read channel takes cell 0's strobe | discrimination_bias (225 % of the separation at ff_hot) |

### Where the CI time goes

The clean-clone `.ci/run` of these sources, with an empty HOME, took 23.8 minutes on 8 cores. A run of nearly the same sources an hour before took 30.0 minutes on the same machine, with the same figures, so the machine's speed moves the time by about a quarter, and the 30-minute aim has little margin. The proof and the INL bench take 12 to 13 minutes a corner (six runs), the trim search about 40 core-minutes over its 20 samples, the handover bench about 8 minutes a corner, the model bench about 4 to 5 minutes a corner and the discrimination bench about one, its two block decks side by side, the over-range bench about 2.3 minutes a corner, and the flow 1.5 minutes on two cores. signoff starts the handover bench only after the trim samples, so it sets the end of the run; the three planted faults of the sub-channel replay after it, the longest being the discrimination bench at each corner. Layout, DRC, LVS and extraction of the two drawn cells, the Icarus test and pytest take under two minutes together.

### Crossings

Before the corners counted as closed we ran each block's shortest bench once at six crossings of process, supply, temperature and passives (`make crossings`, outside CI). `doc/corners.rst` gives the table. Every specification row held there; overrange_stress failed at five of the six, as it does at the locked corners.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| in | input | 0.55 V idle, down to about 0.05 V at full scale at ss_cold | PMT anode through 50 Ohm referred to 0.55 V |
| vcm | reference | 0.55 V | drives OTA gates only |
| vdump | reference | 0.55 V, within 2 mV of vcm | takes up to 0.5 mA; source below 4 Ohm |
| vsh | reference | 0.49 V, 60 mV below vcm | takes the tracking charge; source at most 2 kOhm with at least 10 nF to vss at the pin |
| sel, dump_a, dump_b | input | logic | from the sequencer |
| smp[7:0], rd[7:0], rdrst | input | logic | from the sequencer |
| trim[4:0] | input | static logic | integrator B's capacitor code, centre 16 |
| out | output | about 0.65 to 1.35 V | drives the 2 pF digitizer; the digitizer samples out 39 ns after rd rises, 1 ns before valid falls |

Full scale is 0.5 V of held sample on C_h at every corner. vsh sits 60 mV below vcm so that an idle sample stays near +60 mV even with OTA offset, where the sampling switch leaks least.

## Layout

The two matching-critical blocks are drawn as leaf cells in Magic, each by a short Tcl script from the kit's device generators (`layout/`). `make layout` writes `build/mag` and `build/gds`; no GDS is committed.

| Cell | Script | Size | What is matched |
|---|---|---|---|
| `ota` | `layout/ota.tcl` | 66 by 60 um, 3988 um2 | input pair and mirror interdigitated with dummies, compensation capacitor beside the second stage; drawn once and placed twice |
| `integrator_core` | `layout/integrator_core.tcl` | 37402 um2 | R_A and R_B interdigitated with dummy strips; both main capacitors, A's fixed trim units and B's binary trim units in one common-centroid array with a ring of dummies; B's trim switches beside it |

Each cell has its own configuration, `signoff/ota.toml` and `signoff/integrator_core.toml`, which run DRC in KLayout and Magic, LVS and a capacitance-only extraction, and hold one row on the block alone at the three corners (dc_gain and core_mismatch in the table above). In `signoff/subchannel.toml` both cells carry their layout, so every whole-circuit bench, the loop and the trim search simulate them extracted. A planted fault in the core's layout script, two trim bits swapped on their bus, fails its LVS.

![OTA layout](doc/ota_layout.png)

![Integrator core layout](doc/integrator_core_layout.png)

Both pictures are drawn by `doc/layout_plot.py` from the built GDS.

## Blocks

Each integrator output carries an over-range clamp (`output_clamp` in `cells/switches.spice`), a weak-inversion PMOS sense with a resistor and an NMOS sink, which holds the output near 1.38 to 1.40 V when a pulse exceeds full scale, so that the bootstrapped sampling switches are not driven to vdd. The read switch of each cell is 2.4 um wide, so out settles within 0.1 mV before the digitizer samples it at the slow corners.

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
| `make sim` | the main job: the proof pulse at typical through the whole sub-channel and the sequencer, then a table of each held window against its window's charge in % of full scale, and the sum error; MAKE_SIM_TIME |
| `make check` | the test command that `.ci/run` calls: builds the sequencer and the layout, runs the Icarus tests and pytest, then `signoff run` on each configuration in `signoff/` |

| Other targets | What they do |
|---|---|
| `make test` | the Icarus test of the sequencer and the pytest tests |
| `make layout` | draws the OTA and the integrator core in Magic and writes their GDS |
| `make crossings` | each block's shortest bench at six crossings of the ranges, outside CI |

`.ci/run` installs what a fresh machine lacks from Debian's packages and calls `make check`.
