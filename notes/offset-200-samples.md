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
