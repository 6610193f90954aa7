# Raw offset: larger input pair and latch-stage cross pairs

Row: raw offset sigma before trim, typ 27 C, 1.08 V, code 64 (limit 8 mV, target 6 mV).

## Bench used here
Schematic simulation, ngspice 45, mos_tt_mismatch, `.option seed=N`, seeds 1 to 30. The IP
top (cells/shutcal.spice: input switches, estimated wire loads) behind 1 kOhm sources, clock
through sg13g2_buf_4, a sg13g2_dfrbp_1 on q, trim lines tied to code 64, cal = 0; trip of
the second decision (q) by 14-step bisection over +-50 mV. This is a helper deck, not
benches/offset.sp, which was not run. With the switches in front the kit draws the core
devices in a different order than the earlier core-only runs (core-raw-offset), so the two
30-seed sets are different samples: the same cells gave 7.2 mV here against 8.5 mV there.

## Split (cells before this change, seeds 1 to 30)
Mismatch turned off (mm_ok=0) on all but one group. The kit's draws shift when devices are
left out, so the parts are separate samples and add only statistically.
- full: 7.18 mV
- input pair xm1/xm2: 4.86 mV
- latch stage: 5.10 mV; of it xm5/xm6 3.77 mV, PMOS cross pair xm1/xm2 3.07 mV,
  NMOS cross pair xm3/xm4 about 1.4 mV (by difference, not run alone)
- trim array 1.24 mV; switches, SR latch, clock driver, stage-1 tail and precharge 0.21 mV

Here the parts add up (root sum 7.16 mV against 7.18 mV full, same 30 seeds). The PMOS cross
pair (1.0/0.13 um, 6.1 mV a device from the kit's 2.2 mV*um) carries almost as much as the
input devices xm5/xm6; the earlier round had split the latch stage only as a whole.

## Change
- input pair 6/0.2 um to 8.4/0.28 um (ng=6): W*L 1.2 to 2.35 um2, W/L 30 kept.
- latch PMOS cross pair 1.0/0.13 to 1.4/0.18 um, NMOS cross pair 0.5/0.13 to 0.7/0.18 um
  (W*L doubled each). xm5/xm6, the tails and the clock driver unchanged.
The longer pair gate has a lower Vth (the kit's reverse short-channel effect), so at
slow_cold the tail sees more drain voltage: pair current at 0.2 V below vdd 37 uA against
23 uA, and dip reaches the latch release sooner. That pays for the larger drain capacitance.

## Figures (schematic, ngspice 45, core-only corner decks: clock driver, stage 1, trim,
## latch stage, SR latch; 1 mV over the code-64 trip for delay; 14-step trim bisection)
Raw offset sigma, seeds 1 to 30: 6.03 mV (mean -0.32 mV), was 7.18 mV on the same bench.
Not split after the change.

| corner    | delay q rise / fall (ns) | range neg / pos (mV) | step 0-1 / 126-127 (mV) | I/gm (mV) |
|-----------|--------------------------|----------------------|-------------------------|-----------|
| typ       | 0.666 / 0.602            | 47.4 / 46.7          | 0.80 / 0.79             | 86.3      |
| slow      | 1.024 / 0.928            | 41.4 / 40.6          | 0.68 / 0.68             | 78.9      |
| slow_cold | 0.974 / 0.876            | 31.6 / 31.0          | 0.53 / 0.52             | 59.0      |
| fast      | 0.461 / 0.418            | 52.8 / 52.4          | 0.90 / 0.90             | 93.9      |
| fast_hot  | 0.536 / 0.491            | 61.8 / 61.3          | 1.06 / 1.06             | 111.3     |

I/gm ratio fast_hot/slow_cold 1.89 (was 2.03). Worst delay now at slow (1.024 ns; it was
slow_cold 1.082 ns). Energy per decision at typ, code 64, xp = xn: 250.9 fJ (clock driver
41.8, stage 1 139.8, latch stage 69.1, SR latch 0.2, trim drivers 0.0), was 243.9 fJ (41.8,
126.8, 75.2, 0.0) on the same deck: stage 1 pays for the pair's drain capacitance, the latch
stage saves crowbar time. Only codes 0, 1, 63, 64, 65, 126, 127 were simulated for the steps.

## Attempts not kept
- xm5/xm6 1.0/0.13 to 1.4/0.13 um on top of the change: raw offset 5.20 mV (seeds 1 to 30),
  but 262.6 fJ at typ (latch stage 78.5, stage 1 142.0), over the 255 fJ energy budget, and
  1.13 ns delay at slow (quick run at 0 mV over trip). The stronger device holds op/on low
  longer, as in core-raw-offset. A larger xm5/xm6 needs energy found elsewhere first.
- Longer xm5/xm6 at the same current (DC, typ, Vds 0.15 V): at the release voltage the
  kit's lv NMOS at L = 0.26 to 0.5 um conducts far more than at 0.13 um at equal W/L, so a
  device matched at Vgs 0.55 V (0.4/0.4 um, 6.8 uA against 6.5 uA) gains almost no area.
  Not simulated further.
