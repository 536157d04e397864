RC stand-in for the integrator pair, with a known A/B gain ratio

* PARAMETERS
* B's gain follows the trim array, C_B = C_M + code C_u against
* C_A = C_M + 16 C_u with C_u = 0.224 % of C_A, scaled by a 1 % mismatch.
.param level_low=0.1 level_high=400m

* TRIM PINS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* INPUT
Vin in 0 pwl(0 {level_low} 10n {level_low} 10.2n {level_high})

* INTEGRATORS
Ra in out_a 1k
Ca out_a 0 1p
Bcode code 0 V = (V(trim0) + 2 * V(trim1) + 4 * V(trim2) + 8 * V(trim3) + 16 * V(trim4)) / {vdd}
Bb out_b 0 V = 0.02 + V(out_a) * 1.01 / (0.96416 + 0.00224 * V(code))

.tran 0.05n 20n
.meas tran held_a_low find v(out_a) at=9n
.meas tran held_a_high find v(out_a) at=19.9n
.meas tran held_b_low find v(out_b) at=9n
.meas tran held_b_high find v(out_b) at=19.9n
.end
