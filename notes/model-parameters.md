# Yield model: its parameters from the drawn core

The model (model/shutcal_model.py) takes every parameter from the model bench
(benches/model.py) at the same corner, with nominal devices, on the extracted core and
the hand-written SPICE of the other blocks. The bench makes three ngspice runs.

1. benches/noise.sp as it stands gives sigma_n (noise_mv, the estimate of design review
   C4) and the pair's I/gm (pair_i_over_gm_mv).
2. A first transient of 13 decisions holds code 64 at -3 and +3 mV, then codes 63 and 64
   with one bit turned over at 0 V, then calibration mode. dip - din is read where their
   mean falls to 0.6 vdd, the level of the trim bench's sweep. G1 is the fall of dip - din
   per volt of input at code 64, and each trip point is estimated from it. The same run
   holds eight unit trim fingers alone (on and off; nominal, W + 4 nm, L + 2 nm, and the
   gate 10 mV lower for a threshold shift), each on its own gate ramp from vdd to 0.6 vdd.
   Their switched charge gives the relative sigma of one finger from the kit's
   per-instance W and L errors and its threshold coefficient.
3. A second transient of 23 decisions holds each code at its estimate -2 and +2 mV and
   finds its trip point by interpolation. One decision more goes before calibration mode
   and before code 0, which follows an input step of about 50 mV (section 3). Since commit
   90fc731 it ends with 28 decisions more at code 64, which give each device's sensitivity
   of the raw offset to its threshold and to its current factor (notes/model-raw-offset-terms.md).

The bit weights are w_b = T(64 xor 2^b) - T(64) for b < 6 and w_6 = T(64) - T(0). Below
code 64 bits 0 to 5 take their weights times T(63) - T(0) over w_0 + ... + w_5, so the
63/64 carry is the one measured (section 2). The calibration shift is w_0 / 2 (one unit
against the two of bit 0). The mode term is V_trip,cal(64) - (V_trip(64) - shift), as the
calibrate bench defines it. The sizes of the unit finger and the fingers of each bit are
read from the simulated netlist, and so are the instances of each device of the raw offset:
the extracted core draws each side of the pair as 8 instances of 1.05/0.28 um (2.352 um2),
and each instance carries its own W and L error in the current-factor term. The raw offset
is the sum of every device's threshold and current-factor terms, each its simulated
sensitivity times the kit's sigma for its instances, and the trim imbalance at code 64.

## 1. Parameters and yield

The table gives the model bench at the five corners (`signoff sim` of the model bench with
`-j 3` on the working tree of commit 42de835, the bench given the calibrate bench's cell
list, section 4). The figures are model figures from parameters simulated on the extracted
core. Each corner took about 90 s of one core, three running at once. The raw offset then
took the pair and the latch input devices only; section 4 of notes/model-raw-offset-terms.md
gives the raw sigma with every device.

| figure | typ | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| I/gm of the pair (mV) | 92.48 | 84.10 | 62.56 | 101.63 | 120.28 |
| G1 | 4.302 | 4.249 | 5.703 | 4.295 | 3.640 |
| raw offset sigma, equation (mV) | 5.04 | 5.07 | 4.47 | 5.05 | 5.52 |
| V_trip(64), nominal devices (mV) | -0.050 | 0.052 | 0.020 | -0.280 | -0.255 |
| w_0 (mV) | 0.641 | 0.545 | 0.414 | 0.752 | 0.878 |
| w_6, range below code 64 (mV) | 40.65 | 33.66 | 25.76 | 46.89 | 54.40 |
| w_0 + ... + w_5, range above (mV) | 39.61 | 33.11 | 25.13 | 45.90 | 53.32 |
| scale of bits 0 to 5 below code 64 | 1.0104 | 1.0008 | 1.0082 | 1.0108 | 1.0106 |
| step 63/64 (mV) | 0.622 | 0.518 | 0.424 | 0.498 | 0.512 |
| largest step (mV) | 0.648 | 0.657 | 0.463 | 0.760 | 0.887 |
| unit finger sigma (%) | 2.59 | 2.68 | 2.68 | 2.56 | 2.56 |
| sigma_n (mV) | 0.227 | 0.261 | 0.194 | 0.197 | 0.261 |
| mode term (mV) | -0.000 | 0.008 | 0.006 | 0.001 | 0.001 |
| yield over 2000 draws (%) | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| worst residual (mV) | -0.72 | -0.85 | -0.55 | 0.67 | -0.78 |

The unit finger's sigma is 2.1% from its width error, 1.5% from its length error and 0.1 to
0.7% from its threshold (least at fast, where the finger stays furthest above threshold over
the swing).

## 2. Agreement with the trim bench

The trim bench was run at typ on the same tree (`signoff sim signoff/shutcal.toml trim
--corner typ -j 1`, extracted core, bisection). The other trim figures are those of the CI
run of commit 70ca01c in the README.

| figure | trim bench | model | difference |
|---|---|---|---|
| range above code 64, typ | 40.063 mV | 39.614 mV | -1.1% |
| range below code 64, typ | 40.686 mV | 40.646 mV | -0.1% |
| step 63/64, typ | 0.586 mV | 0.622 mV | +0.04 mV |
| range above code 64, slow_cold | 25.82 mV | 25.13 mV | -2.7% |
| range below code 64, slow_cold | 26.37 mV | 25.76 mV | -2.3% |
| largest step, fast_hot | 0.905 mV (sweep) | 0.887 mV | -0.02 mV |

The ranges agree within 3% and read low at slow_cold. Without the scale below code 64 the
transfer was the plain sum of the weights measured about code 64, and the 63/64 carry, the
difference of two sums of about 40 mV, came out at 1.03 mV at typ against the bisection's
0.59 mV; the worst residuals of the draws then all lay at code 63, and on the schematic core
at typ 10 of the 2000 draws failed. Measuring bits 0 to 5 a second time about code 0 (12
decisions more) gave 0.14 mV, as far off on the other side. Code 63 read next to code 64
carries no such error, since both trip points lie near zero.

The raw offset sigma from the equation was 4.98 mV at typ and 1.08 V (the model bench with
`--at vdd=1.08`), against 5.41 mV of the offset row over 30 samples (CI run of commit
70ca01c), when the model took the pair and the latch input devices only. With every device
of stage 1 and the latch stage it is 6.18 mV at typ and 1.08 V (model, commit 90fc731),
against 6.27 mV of the row's 30 samples and 6.06 mV over 200 samples on the extracted core
(notes/offset-200-samples.md).

## 3. Failure: the first decision after a large input step

In the first version every code was read at its two levels straight after the previous
code. At slow, code 0 follows code 96 with an input step of about 53 mV, and its first
decision read dip - din 3.9 mV higher than the first decision of code 1, which followed a
step of 3.5 mV. Code 0's trip point came out 0.6 mV high and w_6 0.6 mV short. A settling
decision before any read that follows a step above 10 mV (and a change of mode) moved w_6
at slow from 33.02 to 33.66 mV and at slow_cold from 25.50 to 25.76 mV, closer to the
bisection's 26.37 mV there. The cause of the disturbed first decision was not analysed.

## 4. What the model leaves out

- The history term is not modelled: the history row holds it to 0.019 mV at most.
- The random part of the mode term (the series and shunt switches' mismatch) is not
  simulated; the nominal mode term is under 0.01 mV at every corner.
- The threshold part of each device's L error, and the mismatch of the switches, the SR
  latch and the clock driver.
- The transfer's curvature between the measured codes, beyond the scale below code 64.

The bench needs the calibrate bench's cell list (sg13g2_buf_1, sg13g2_buf_4 and
sg13g2_dfrbp_1 with the four blocks), because it includes benches/shutcal_fixture.inc.

**Note on the core simulated.** The runs above extracted a stale build/layout/shutcal_core.gds
with the 0.88 um precharge of the core before commit 70ca01c (notes/stale-layout-runs.md).
The model figures of the datasheet come from runs made after `make layout`.
