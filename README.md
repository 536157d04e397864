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

Every figure below comes from one `signoff run signoff/subchannel.toml` of these sources, on the schematic netlists with junction areas and estimated wire loads; no block is drawn yet. The run took 20 to 24 minutes on 8 cores. Rows whose part is not built yet stand in `signoff/pending`, so the run ends SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt, held samples of the proof pulse summed against the source charge | at most 0.5 % | 0.140 | | | met |
| function_all, the same at every corner | at most 1 % | 0.140 | 0.146 | 0.459 | met |
| supply_current, whole acquisition and read-out | at most 3.4 mA at tt | 2.72 | | | met |
| inl, held-sample nonlinearity, 5 to 100 % FS | at most 0.5 % FS | 0.033 | 0.137 | 0.094 | met |
| handover, charge diverted at a handover, constant input | at most 0.5 % | 0.039 | 0.029 | 0.065 | met |
| droop, held sample over 10 us | at most 1 mV at ff_hot | | | 0.127 | met |
| phase_margin, integrator loop | at least 55 deg | 78.9 | 85.5 | 71.5 | met |
| startup, bias settled after the supply ramp | at most 5 us | 0.006 | 0.010 | 0.003 | met |
| trim_match, 20 mismatch samples within 0.2 % after trim | at least 0.95 | | 1.00 | | met |
| trim_error, after trim (reported) | | | -0.096 to 0.116 % | | reported |
| untrimmed_error, at code 16 (reported) | | | -0.87 to 1.33 % | | reported |
| pedestal_difference, A against B (reported) | | | -27.3 to 33.8 mV | | reported |
| reset_after_open, a strobe 2 ns late against the reset request (project row) | at most 0.1 % FS | 0.007 | 0.024 | 0.002 | met |
| model_agreement, logic_bench, logic_checks, logic_reset, flow rows | | | | | not built yet, pending |
| noise, fom (stretch) | | | | | not built yet |

The proof bench also prints the supply current at the other corners, 2.00 mA at ss_cold and 3.73 mA at ff_hot; the specification bounds it at typical only. The summing node stays within 49, 65 and 43 mV of vcm while integrating the inl bench's pulses (tt, ss_cold, ff_hot).

![Proof pulse at typical](doc/proof_tt.png)

![Held-sample nonlinearity](doc/inl.png)

Both plots are made by `doc/plots.py` from the same run's waveforms.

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
| out | output | about 0.65 to 1.35 V | drives the 2 pF digitizer |

Full scale is 0.5 V of held sample on C_h at every corner. vsh sits 60 mV below vcm so that an idle sample stays near +60 mV even with OTA offset, where the sampling switch leaks least.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `ota`, `integrator_pair`, `switches`, `sample_hold`, `buffer`, `bias`, and the top level `subchannel` |
| `rtl/` | `sequencer.sv` and its co-simulation wrapper |
| `benches/` | ngspice decks, one a row, and the sequencer's co-simulation harness |
| `measure/` | the Python measurements that turn each bench's waveforms or measures into its figures |
| `trim/` | the production trim procedure |
| `tests/` | pytest tests of the measurements and the trim, and the Icarus test of the sequencer |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the design review and the design failures |

## Tools

The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library it installs), Icarus Verilog, Python 3 with NumPy and pytest, the SKY130 kit `sky130A` under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff` runs the benches at the corners and mismatch samples the limits name and holds each figure to its row. Only its last line, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | the proof pulse at typical through the whole sub-channel and the sequencer; prints the held samples and the sum error |
| `make test` | the Icarus test of the sequencer and the pytest tests |
| `make check` | the test command: builds the sequencer, runs `make test`, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what it uses and calls `make check`.
