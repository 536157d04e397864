Corner crossings
================

The locked corners move process, supply, temperature and the passives
together (ss at 1.62 V and -10 C with resistors and capacitors high, ff at
1.98 V and 70 C with them low). The specification's ranges also allow the
crossings, so before the corners count as closed we ran each block's
shortest bench once at six of them:

- ss at 1.62 V and 70 C, and at 1.98 V and -10 C, with nominal passives;
- ff at 1.62 V and 70 C, and at 1.98 V and -10 C, with nominal passives;
- ss at 1.62 V and -10 C with resistors and capacitors low;
- ff at 1.98 V and 70 C with resistors and capacitors high.

Run
---

The figures come from one ``make crossings``, which runs
``signoff run crossings/crossings.toml --out build/crossings -j 4``. The
OTA and the integrator core were simulated from their Magic layouts,
extracted with capacitance only, as in the main configuration. The bias,
switches, sample and hold cells and buffer were simulated from their
schematic netlists with junction areas and estimated wire loads. The run
took 19 minutes on a shared machine and ended SIGNOFF FAIL on
overrange_stress alone.

The limits are the specification's, except reset_after_open, read_settle
and the three over-range rows, which are the project's own. The
specification bounds droop at ff, 1.98 V and 70 C only, and we held it to
the same 1 mV here. The trim search ran on the pair without mismatch and on
two fixed-seed mismatch samples, because signoff takes no fewer than two.
Each trimmed error is held to the 0.2 % that every sample of the trim yield
must meet.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 10 26 10 9 9 9 9 9 9

   * - Bench
     - Figure
     - Limit
     - ss 1.62 V 70 C
     - ss 1.98 V -10 C
     - ff 1.62 V 70 C
     - ff 1.98 V -10 C
     - ss 1.62 V -10 C, R and C low
     - ff 1.98 V 70 C, R and C high
   * - loop
     - phase margin, A integrating with a cell tracking, worse of quiescent
       and peak (deg)
     - at least 55
     - 73.7
     - 75.2
     - 75.2
     - 75.9
     - 69.4
     - 81.5
   * - loop
     - gain margin at the peak (dB)
     - reported
     - 8.97
     - 8.50
     - 8.29
     - 7.76
     - 10.04
     - 7.68
   * - startup
     - bias settled after the supply ramp (us)
     - at most 5
     - 0.0057
     - 0.0079
     - 0.0043
     - 0.0069
     - 0.0051
     - 0.0074
   * - droop
     - held-sample droop over 10 us (mV)
     - at most 1
     - 0.053
     - 0.020
     - 0.106
     - 0.020
     - 0.020
     - 0.105
   * - skew
     - held sample after a 2 ns late strobe (% FS)
     - at most 0.1
     - 0.048
     - 0.002
     - 0.006
     - 0.006
     - 0.017
     - 0.002
   * - read_settle
     - out at the digitizer's instant against settled (mV)
     - at most 0.25
     - 0.061
     - 0.064
     - 0.090
     - 0.051
     - 0.042
     - 0.121
   * - overrange
     - largest voltage across an S&H device (V)
     - at most 1.98
     - 2.06 (fails)
     - 2.27 (fails)
     - 1.91
     - 2.17 (fails)
     - 2.13 (fails)
     - 2.18 (fails)
   * - overrange
     - largest junction forward bias (V)
     - at most 0.3
     - 0.150
     - 0.191
     - 0.151
     - 0.192
     - 0.166
     - 0.182
   * - overrange
     - recovery after the over-range window (% FS)
     - at most 0.5
     - 0.137
     - 0.134
     - 0.109
     - 0.115
     - 0.146
     - 0.112
   * - trim
     - trimmed A/B error, no mismatch (%)
     - within 0.2
     - 0.015
     - 0.056
     - 0.032
     - -0.015
     - -0.012
     - -0.061
   * - trim
     - trimmed A/B error, sample 1 (%)
     - within 0.2
     - -0.099
     - 0.053
     - 0.034
     - -0.057
     - 0.108
     - 0.048
   * - trim
     - trimmed A/B error, sample 2 (%)
     - within 0.2
     - -0.061
     - 0.055
     - 0.106
     - -0.065
     - -0.056
     - -0.126
   * - trim
     - untrimmed error at code 16, samples 1 and 2 (%)
     - reported
     - -0.10, 0.79
     - -0.30, 0.90
     - -0.24, 0.74
     - -0.28, 0.80
     - -0.11, 1.01
     - -0.21, 0.49
   * - trim
     - kept code, no mismatch and samples 1 and 2
     - reported
     - 16, 16, 20
     - 16, 14, 20
     - 16, 15, 19
     - 16, 15, 20
     - 16, 15, 21
     - 16, 15, 19

Findings
--------

Every block works at every crossing, and every row of the specification
that these benches measure is met. The lowest phase margin is 69.4 degrees,
at the peak with slow transistors and fast passives, against 55, in the one
state that the loop bench measures. The largest droop is 0.11 mV, at ff and
70 C, against 1 mV. The trim brings both mismatch samples within 0.2 % at
every crossing, with codes 14 to 21.

The project row overrange_stress fails at five of the six crossings. An
S&H device sees up to 2.27 V at ss, 1.98 V and -10 C, against 1.98 V. Only
ff at 1.62 V and 70 C meets it, at 1.91 V. The same row is already pending
at the locked corners, with a best of 2.18 V at ff_hot, and the crossings
do not change that picture. The other two over-range rows are met
everywhere.

Within one trim search, integrator A's gain should not move, because only
B's code changes. It moved by up to 0.089 % between the six simulations of a
search (ff, 1.98 V, 70 C, passives high). This is about half of the 0.2 %
bar, so a trimmed error near the bar is known only to that accuracy.

Not run
-------

- The proof, inl and handover benches, which are not the shortest benches
  of their blocks, were not run at the crossings.
- The trim yield over twenty mismatch samples was not run at the crossings.
  Only the two samples above were.
- The switches, sample and hold cells, bias and buffer have no layout yet,
  so their extracted netlists were not simulated.
