# Raw offset over 200 samples

`make offset200` runs the raw offset row's bench (offset.sp, V_trip(64) by bisection) at typ
and 1.08 V on 200 mismatch samples, then the model bench at the same corner and supply, and
prints both sigmas. The row's own 30 samples are samples 1 to 30 of the 200.

## 1. Run

The offset part was run on 2026-12-27 from 01:44 to 02:00 UTC, on the extracted core drawn by
`make layout` at commit 4e18322, with the target's command line:

    signoff sim signoff/shutcal.toml offset --corner typ --samples 200 --at vdd=1.08 -j 2 --out build/offset200

The model part (`signoff sim signoff/shutcal.toml model --corner typ --at vdd=1.08 -j 1 --out
build/offset200_model`) was run at 02:11 UTC on the same core with the model of commit 90fc731,
and `python3 benches/offset_sigma.py build/offset200 build/offset200_model` read both.

## 2. Figures

The table gives the transistors' figures (extracted core) and the model's.

| figure | value |
|---|---|
| raw offset sigma, 200 samples (transistors, extracted core) | 6.06 mV |
| raw offset mean, 200 samples (transistors, extracted core) | -0.30 mV |
| raw offset sigma, samples 1 to 30, the row's figure (transistors, extracted core) | 6.27 mV |
| raw offset sigma at typ and 1.08 V (model) | 6.18 mV |
| model over 200 samples | 1.019 |
| model over 30 samples | 0.985 |

The 95 % interval of a sigma over 200 samples is about 0.90 to 1.10 times the true sigma, so
the model agrees with the transistors within the resolution of the run. The model before the
latch stage's other devices and the current-factor terms were added gave 5.03 mV at typ and
1.2 V (notes/model-raw-offset-terms.md).

## 3. With the energy round's sizes

The same target, `make offset200 OFFSET_JOBS=3`, on 2026-12-27 from 04:42 to 05:03 UTC, on the
extracted core of commit 6fe8375 (stage-1 tail 3.52 um, the latch stage and trim unit
re-sized), beside a CI run on the other cores: 44.3 CPU-minutes.

| figure | value |
|---|---|
| raw offset sigma, 200 samples (transistors, extracted core) | 6.50 mV |
| raw offset mean, 200 samples (transistors, extracted core) | +0.28 mV |
| raw offset sigma, samples 1 to 30, the row's figure (transistors, extracted core) | 6.92 mV |
| raw offset sigma at typ and 1.08 V (model) | 6.11 mV |
| model over 200 samples | 0.940 |
| model over 30 samples | 0.884 |

The wider stage-1 tail raised the sigma from 6.06 to 6.50 mV over 200 samples. The model's
ratio to the 200-sample sigma, 0.94, lies just below the 0.90 to 1.10 interval's centre; the
row's 30 samples happen to lie high.
