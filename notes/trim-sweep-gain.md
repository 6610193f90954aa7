# The fast trim sweep reads the trim transfer 8 to 10% high at the slow corners

**Run.** `signoff sim signoff/shutcal.toml trim --corner X`, schematic, nominal devices
(2026-12-25); the post script's cross-check of the sweep against the bisection:

| corner | code 0: bisection / sweep | code 127: bisection / sweep | code 63: bisection / sweep |
|---|---|---|---|
| typ | -47.57 / -47.81 mV | +46.95 / +47.19 mV | -0.51 / -0.60 mV |
| slow | -34.24 / -36.79 mV | +33.73 / +36.01 mV | -0.59 / -0.52 mV |
| slow_cold | -27.36 / -29.99 mV | +27.03 / +29.31 mV | -0.44 / -0.49 mV |

**What it is.** The sweep finds, for each code, the input at which dip - din is zero when
the stage-1 common mode has fallen to 0.6 vdd; the bisection finds the input at which the
latch decides. At the slow corners the sweep reads T 7.5% (slow) and 9.6% (slow_cold)
larger at the end codes; near code 64 the two agree within 0.07 mV. Why the gap appears at
the slow corners is not analysed.

**Effect and handling.** The trim ranges (`range_pos_mv`, `range_neg_mv`) come from the
bisection, to the bisection's 0.04 mV. The largest step (`step_max_mv`) comes from the
sweep; if the gap scales every step as it scales the end codes, it is read up to 10% high
at the slow corners and errs on the safe side of the
1.5 mV limit (0.87 mV at slow, 0.64 mV at slow_cold). The bench prints `crosscheck_mv`
at every corner so the gap stays in view. Reading the sweep at a later level, or scaling
the sweep to the bisected end points, might narrow the gap; neither is tried yet.

**One read a code (2026-12-26).** The sweep now reads each code once, 1 mV below its linear
estimate, with G1 interpolated between gain codes, and reads codes 0 and 1 at both levels as
before (notes/ci-time.md, the trim bench cut). On the extracted core the cross-check printed
0.0965 mV at typ, 0.3193 mV at fast_hot and 0.5174 mV at slow_cold (`signoff sim
signoff/shutcal.toml trim --corner X --out build/t/new_X`, commit 97325ec), against 0.1094,
0.2809 and 0.5076 mV with the two sweeps (commit b81b7df). The changes follow the bisected ends,
which moved by one bisection step, and the sweep's end codes, which moved by up to 0.027 mV.
