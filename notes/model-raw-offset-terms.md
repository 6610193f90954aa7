# Model raw offset: every device of stage 1 and the latch stage

The model's raw offset took the input pair and the latch stage's input devices only: 5.03 mV
at typ against 6.27 mV of the offset row (30 samples, extracted core). A schematic stand-in
with today's latch stage had given 8.41 mV over ten samples, so the rest of the latch stage
was suspected.

## 1. Equation

V_trip(64) = V_trip,nom(64) + sum over devices i of (s_vt,i dVth_i + s_beta,i dbeta_i/beta_i)
+ trim imbalance. The devices are the input pair, stage-1 tail and precharge of shutcal_input
(xm0 to xm4) and every device of shutcal_latch (xm0 to xm6). model/shutcal_model.py names each
(DEVICES) with its model, gate and channel ends, and benches/model.py finds its instances in the
simulated netlist by these. A device with no instance fails the bench.

The kit's mismatch comes from sg13g2_moslv_mismatch.lib and the sg13_lv_nmos and sg13_lv_pmos
wrappers of sg13g2_moslv_mod_mismatch.lib (ihp-sg13g2, libs.tech/ngspice/models). Each instance
draws its own delvto and factuo, with sigma A / sqrt(m W L), and its own absolute W and L
errors. The table lists the coefficients.

| parameter | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|
| delvto, A_VT | 3.9 mV um | 2.2 mV um |
| factuo, A_beta | 0.5 % um | 0.33 % um |
| W error an instance | 4 nm | 4 nm |
| L error an instance | 2 nm | 2 nm |

A device's sigma of dVth is A_VT over the root of its total area. Its current-factor sigma is
the factuo term and the W and L errors of its instances (dW/W and dL/L, averaged with weights
W/L) in quadrature. The L error's effect on the threshold is not modelled.

## 2. Sensitivities

The second pass of the model bench ends with 28 decisions at code 64 on the first estimate of
V_trip(64): a settling decision, the estimate -0.5 and +0.5 mV and the estimate itself with
nominal devices, then for each device one decision with its gate 2 mV higher and one with its
current 2 % higher. The bench copies the netlist with each device's gate behind a PWL source
of its own and a B source across its channel that carries its drain current times a PWL
control. op - on is read where their mean rises to 0.3 vdd. Its gain comes from the two
reference decisions, and a device's trip shift is minus its change of op - on over that gain.

Read at 0.2, 0.3 and 0.4 vdd at typ, the raw sigma came out 6.15, 6.01 and 6.06 mV, and the
NMOS cross pair's sensitivity stayed under 0.006 at each; the centre decision lies within
0.023 mV of the line through the two references at every corner (sens_curvature_mv).

## 3. Terms at typ

The table gives each device's terms at typ and 1.2 V (model, on the extracted core; `signoff
sim signoff/shutcal.toml model --corner typ -j 1`, the working tree of commit 90fc731 after
`make layout`). A sensitivity is the trip shift per volt of gate shift, or in mV per unit
change of the current factor.

| device | W L (um2) | s_vt | sigma dVth (mV) | vt term (mV) | s_beta (mV) | sigma dbeta (%) | beta term (mV) | device (mV) |
|---|---|---|---|---|---|---|---|---|
| input.xm1 (pair) | 2.352 | -1.012 | 2.54 | 2.57 | -94.4 | 0.43 | 0.41 | 2.61 |
| input.xm2 (pair) | 2.352 | +1.005 | 2.54 | 2.56 | +91.1 | 0.43 | 0.40 | 2.59 |
| input.xm0 (tail) | 0.567 | -0.003 | 5.18 | 0.01 | -0.4 | 0.96 | 0.00 | 0.01 |
| input.xm3 (precharge) | 0.156 | -0.000 | 5.57 | 0.00 | +2.9 | 1.78 | 0.05 | 0.05 |
| input.xm4 (precharge) | 0.156 | -0.003 | 5.57 | 0.01 | +1.9 | 1.78 | 0.03 | 0.04 |
| latch.xm0 (tail) | 0.185 | -0.002 | 5.12 | 0.01 | -0.3 | 1.39 | 0.00 | 0.01 |
| latch.xm1 (PMOS cross) | 0.252 | +0.288 | 4.38 | 1.26 | -64.4 | 1.32 | 0.85 | 1.52 |
| latch.xm2 (PMOS cross) | 0.252 | -0.289 | 4.38 | 1.26 | +63.7 | 1.32 | 0.84 | 1.52 |
| latch.xm3 (NMOS cross) | 0.126 | -0.002 | 10.99 | 0.02 | +0.1 | 1.88 | 0.00 | 0.02 |
| latch.xm4 (NMOS cross) | 0.126 | -0.003 | 10.99 | 0.03 | -0.4 | 1.88 | 0.01 | 0.04 |
| latch.xm5 (input) | 0.135 | +0.261 | 10.61 | 2.77 | +53.6 | 2.09 | 1.12 | 2.98 |
| latch.xm6 (input) | 0.135 | -0.265 | 10.61 | 2.81 | -52.0 | 2.09 | 1.09 | 3.02 |

With the trim imbalance (0.10 mV) the raw sigma is 6.01 mV. The latch inputs carry 4.24 mV
(3.46 mV in the earlier model, which referred them by 1/G1 and left out their current factor),
the PMOS cross pair 2.15 mV and the pair 3.68 mV. The current-factor terms matter in the latch
stage: 1.1 mV of each latch input's 3.0 mV and 0.85 of each PMOS cross device's 1.5 mV. The
tails, the precharge and the NMOS cross pair carry under 0.06 mV each.

## 4. Corners

The table gives the raw sigma of the model at each corner before (commit 4e18322) and after
(commit 90fc731), both on the same extracted core, and the share of columns beyond the trim
range from the new model (mean V_trip,nom(64), the raw sigma, range_neg above and range_pos
below).

| corner | raw sigma before (mV) | raw sigma after (mV) | range -/+ (mV) | above (ppm) | below (ppm) | range_tail (ppm) |
|---|---|---|---|---|---|---|
| typ | 5.03 | 6.01 | 45.4 / 44.2 | 2.2e-8 | 8.8e-8 | 1.1e-7 |
| slow | 5.05 | 6.38 | 38.6 / 37.5 | 8.7e-4 | 1.9e-3 | 2.8e-3 |
| slow_cold | 4.46 | 5.45 | 29.2 / 28.4 | 0.045 | 0.085 | 0.13 |
| fast | 5.05 | 5.84 | 52.3 / 51.2 | 1.1e-13 | 1.1e-12 | 1.2e-12 |
| fast_hot | 5.51 | 6.68 | 60.9 / 59.6 | 3.4e-14 | 2.7e-13 | 3.0e-13 |

At typ and 1.08 V the model gives 6.18 mV, against 6.27 mV of the row's 30 samples (0.985)
and 6.06 mV over 200 samples (notes/offset-200-samples.md). The row model_raw_sigma runs the
model bench at that point, and a goal holds its ratio to the raw offset row between 0.80 and
1.34, the 95 % interval of a sigma over 30 samples. signoff's goals take a formula of row
figures, so the ratio needs no check of the project's own.

## 5. CPU time

The model bench at typ took 40.3 s of one core before and 65.8 s after, each run alone. The
other four corners, two at a time, took 201.5 s before and 259.9 s after. The sensitivity
decisions thus add 15 to 26 s a corner. CI runs the bench at five corners and again at five
under the trim_msb_half fault, and once more at typ and 1.08 V for model_raw_sigma (68 s),
about 4 to 5.5 CPU-minutes in all. The fault is still caught: model_trim_step gave 34.25 mV at
fast_hot on a patched copy.
