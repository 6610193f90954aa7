# shutcal review table

For each finding of the plan's design review ("shutcal design review of the plan"), the
test or run that answers it here and its status. "Answered" means the named run was made
and shows the fix working, at the corners it names; "open" names the part that will answer it.
Figures are schematic figures (no block is drawn yet) unless a line says otherwise.

| # | finding | answered by | status |
|---|---|---|---|
| R1 | trim sign and capacitor orientation | `cells/shutcal_trim.spice` (gate on the node, dip's fingers driven by the complement of t_i, din's by t_i); trim bench prints signed `range_pos_mv`, `range_neg_mv` at every corner; function bench calibrates to a code near 64 + offset/step | answered at typ by the trim and function benches (ranges positive, code 76 against +8 mV); the other corners by the trim rows of `signoff run` |
| R2 | delay and energy benches at codes 0 and 127 | `benches/delay.sp` and `benches/energy.sp` find V_trip(code) by bisection in the same run and drive V_trip +- 1 mV; `benches/shutcal_meas.py` prints a failing figure when q does not follow (tests `test_delay_no_toggle_fails_the_row`, `test_energy_without_alternation_fails`) | answered |
| R3 | calibration noise never reaches the pair | two references vcmp/vcmn (`cells/shutcal_tgsw.spice`); `benches/calibrate.py` drives vcmp - vcmn with a seeded PWL of the .noise estimate at that corner, one value a period, changing in the reset phase, and prints `votes_disagreed` | answered for the transistors; the model's replay of the same sequence is open (model not built: signoff/pending `model`) |
| R4 | one-sided residual of up to a full step | the cal-switched half-step unit on din (`cells/shutcal_trim.spice`); calibrate prints `residual_signed_mv` | answered by the calibrate bench, schematic, 10 samples at each corner (`signoff sim ... calibrate --corner X`, 2026-12-25): signed residuals from -0.84 to +0.18 mV at slow, -0.45 to +0.41 at slow_cold, -0.53 to +0.37 at fast, -0.72 to +1.04 at fast_hot (mean +0.14 mV against a half step of 0.50 to 0.53 mV and decision noise of 0.94 to 0.98 mV rms): centred within the noise |
| R5 | vote latency race | `rtl/shutcal_cal.sv` registers votes at w+3 .. w+7 and writes at w+7; the bench bridges have 1 ps delays (`benches/shutcal_logic.inc`); the function bench's calibration sequence was read edge by edge (code written at w, votes of the decisions of w+1 .. w+5) | answered in the transistor bench; the logic bench's latency test is open (logic bench not built: signoff/pending `logic_bench`) |
| R6 | raw offset at code 64 has no state in the calibration run | the override in `benches/shutcal_cal_cosim.sv` (never in rtl/); calibrate prints `raw_offset_mv` and `mode_term_mv` from the same session | answered |
| R7 | calibration network differs from normal mode | series TGs sized for Ron matching (L = 0.4 um; notes/tgsw-ron-matching.md: series minus shunt Ron mismatch sigma 43 Ohm at slow_cold); calibrate prints `mode_term_mv` for every sample and corner | answered by measurement; kickback neutralisation not built (the measured mode term decides whether it is needed) |
| R8 | trim gain spread across corners | pair in weak-to-moderate inversion with a current-limiting tail (`cells/shutcal_input.spice`); trim bench at every corner prints the end steps and the 63/64 step | answered by the trim bench; the pair's I/gm at the corners was printed by the core sizing runs (notes/core-energy-delay.md: 55 mV at slow_cold, 111 mV at fast_hot, ratio 2.0), not yet by a bench line (signoff/pending `trim_igm_line`) |
| R9 | the 10% overlap rule inflated the trim unit | identical unit fingers at one L (0.18 um, W 0.15 um) | answered for energy at typ by the energy bench; the carry DNL of finding T1 below came from how the bits were instanced, not from the unit width |
| R10 | model agreement without per-sample information | calibrate prints the code and the sample's raw offset, mode term and noise sequence for the model to replay | open: the model is not built (signoff/pending `model`, `shutcal:spec:model_agreement`) |
| R11 | CI time | trim by two one-transient sweeps with interpolation and four bisection cross-checks; calibrate reads one decision a bisection step; faults on the function bench | answered: one bisection step 2.1 s, a calibrate corner of 10 samples 7 to 9 min, the whole CI run 29 min (notes/ci-time.md) |

## Findings of this project's own runs

| # | finding | run | status |
|---|---|---|---|
| T1 | Trim DNL at the carries: the 63/64 step spread from -0.1 to 2.3 mV (nominal 0.7 mV) over six seeds at typ. Cause: the first cut built each bit as one instance with m = n, so the kit's per-instance width error (agauss, not scaled by m) was shared by all n fingers of a bit, four to eight times the width mismatch of n drawn fingers | notes/trim-carry-dnl.md (seeds 1 and 3 at typ: 0.46 and 0.88 mV after the fix) | fixed: each bit is k instances of ng = a, m = a (n = k a^2); the step rows are held by the trim bench at every corner and the residual by the calibrate bench (README's table) |
| T2 | The latch stage's input devices give 3.7 mV of the raw offset, against the plan's 2 mV | notes/core-raw-offset.md; offset bench, 30 samples at typ and 1.08 V (`signoff sim ... offset --corner typ`, 2026-12-25) | answered for the row: raw offset sigma 6.16 mV on the schematic against the limit of 8 mV, after the offset-area resize of pair and latch (notes/core-offset-area.md) |
| T3 | The fast trim sweep reads T(code) 7.5 to 9.6% high at the end codes at the slow corners, against the bisection (R11's cross-check) | notes/trim-sweep-gain.md; trim bench at typ, slow, slow_cold (2026-12-25) | open: ranges come from the bisection; the step figure comes from the sweep and, if the gap scales each step as it scales the ends, is read high, on the safe side of its limit |

## Second review of the plan (cases)

| case | what held for the plan, in this project's words | shortest run | status |
|---|---|---|---|
| 1 | The trim correction follows the pair's I/gm, which rises with temperature and supply, while the threshold mismatch it cancels barely moves; a code frozen at power-up leaves a growing residual as the die warms or the supply moves. | notes/trim-drift.md: T(96) at tt, code 96 against 64, schematic, bisection: 21.9 mV at 27 C and 1.2 V, 24.2 mV at 85 C, 20.1 mV at -20 C, 19.6 mV at 1.08 V, 24.9 mV at 1.32 V | still open, listed (signoff/pending `recalibration_drift`): the datasheet states the recalibration rule from this run; the bench that freezes a calibrated code and measures the residual at other temperatures and supplies is not built |
