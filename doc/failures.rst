Design failures
===============

Each failure met while designing the sub-channel, with its cause and the fix
that is in the design now. All were seen in schematic simulation.

OTA
---

- The input pair sat nearly in triode, with 0.18 V across it, because a plain
  NMOS mirror put its drains and the second-stage gate at 0.84 V. The mirror
  load is now nfet_01v8_lvt.
- DC gain was 37 dB with 0.35 and 0.5 um LVT devices, whose output resistance
  is poor. The pair and mirror are 1 um long and the short second-stage NMOS
  carries a cascode.
- A plain Miller OTA near 1 mA reached only 54 to 62 dB. The cascoded second
  stage gives 71 to 73 dB at tt and ss_cold. At ff_hot it gives 65 to 69 dB,
  below the plan's 70 dB, which binds no row of the specification by itself.
- With a 0.5 um bias mirror the second-stage current rose about 25 % at
  out = 0.55 V through channel-length modulation. The mirrors are 1 um long.
- Wide single-finger PMOS devices mirrored 12 % off across the model's width
  bins. Every PMOS mirror now uses 4 um fingers.
- Split-length mirror compensation failed, because the mirror's middle node is
  about 1.7 kOhm at 60 uA, comparable with the Miller capacitor at crossover.
  The OTA uses Miller compensation with a nulling resistor.
- A nulling resistor above about 1.4 kOhm pushed the crossover past the second
  pole (18 degrees at the tt peak). It is 1.05 kOhm, with 0.46 pF, which keeps
  at least 7 dB of gain margin at the ff_hot peak.

Bias
----

- The start-up pull-up had its gate on vdd, so it never conducted. At ss_cold
  with a 1 us ramp the core never started. The gate is on vss now, and the
  startup bench reports a huge settling time when the start-up path is
  removed.
- The beta multiplier's current falls to 0.75 times typical at ss_cold, so a
  second stage sized for 0.85 mA could not source 0.65 mA there. The mirror
  ratio was raised to 47.5, which costs about 0.2 mA per OTA at tt.
- A 0.42 by 20 um pfet_01v8 pull-up hit a model bin with a negative Pclm at
  ss, a fatal model error. It is 15 um long.

Switches
--------

- pfet_01v8_lvt below 0.35 um long has no model, and ngspice stops with
  "could not find a valid modelname". Every LVT PMOS is at least 0.35 um.
- The first steering control took the OR of a copy and a copy three inverters
  later, which overlapped the make and the break by 120 to 150 ps at mid-rail.
  B's make signal now spans one inverter delay on either side of A's.
- The ready outputs first followed the make signal itself, so a cell would
  have tracked while its integrator was still integrating. They follow the
  PMOS gate of the summing-node switch, which is high only after the break.

Sequencer and harness
---------------------

- d_cosim port vectors are MSB first, so smp and rd came out mirrored (smp6
  tracked when sel rose). The harness lists smp7 to smp0 and rd7 to rd0.
- The clock reached the dac_bridge output 1 ns late because d_cosim's own
  delay parameter defaults to 1 ns. It is set to 1 ps.
- "cell" is a SystemVerilog keyword and broke parsing in Icarus and
  Verilator. The signal is read_cell.
- In ngspice 45, `.meas ... param=` fails on every run after the first in one
  session. The trim reads its two levels from the deck's parameters instead.
