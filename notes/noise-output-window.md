# The noise estimate grew with the sweep's stop frequency

**Failure.** The noise bench integrated the input-referred density of stage 1 times the
window's sinc² up to the sweep's stop frequency. Above the input pole (about 1 GHz, the
1 kOhm source, the switch and the pair's gates) the input-referred density rises with f
while sinc² falls as 1/f², so the integral never settles. At fast_hot the figure was 0.236
mV to 1 GHz, 0.381 mV to 5 GHz, 0.583 mV to 20 GHz and 0.976 mV to 200 GHz, the printed
figure. The calibrate bench injected that figure into the votes.

**Cause.** The rise above the pole is the gain falling, not noise reaching the comparator.
Stage 1 integrates its differential drain current for the time T, so its output charge sees
the current noise through the window H(f) = T sinc(πfT), whatever the input network does.

**Fix.** The deck writes the output density of the differential drain current (frozen stage
1, drains held at 0.8 vdd) and the input-referred density of the same .noise run, now driven
by a differential source. The post script (benches/shutcal_meas.py noise) takes |G(0)| as
their ratio at the sweep's low end (checked flat within 1% a decade up), integrates
σ_Q² = ∫ S_out |H(f)|² df and refers it to the input by the signal charge of 1 V,
|G(0)| T. It fails if the sweep stops below 4/T. pytest holds it to a white output density
behind a one-pole gain, where the answer is sqrt(S0/(2T))/G0 at any stop frequency while
the old integral is 3 to 9 times that.

**Figures.** Schematic, nominal devices, code 64, with the per-finger trim array
(notes/trim-per-finger.md); an estimate from .noise (ngspice has no periodic noise
analysis). `signoff sim signoff/shutcal.toml noise --corner typ,slow,slow_cold,fast,fast_hot
-j 1`, then the same with `--at fstop=20e9`. The old method's figure on the same runs is
given for comparison:

| corner | T (ns) | G(0) (µS) | noise to 200 GHz (mV rms) | to 20 GHz (mV rms) | old method, 20 / 200 GHz (mV rms) |
|---|---|---|---|---|---|
| typ | 0.375 | 932 | 0.251 | 0.249 | 0.43 / 0.66 |
| slow | 0.617 | 530 | 0.290 | 0.289 | 0.41 / 0.53 |
| slow_cold | 0.707 | 625 | 0.216 | 0.216 | 0.29 / 0.36 |
| fast | 0.249 | 1474 | 0.215 | 0.214 | 0.43 / 0.71 |
| fast_hot | 0.285 | 1060 | 0.285 | 0.284 | 0.54 / 0.80 |

The stretch row (at most 0.5 mV rms) is met at every corner. The band below 10 MHz,
mostly flicker noise, holds about 3% of the variance and grows only with the logarithm of
the sweep's start frequency (1 kHz); it is counted, although calibration and the SAR
conversion see it as a slow drift. The calibrate bench runs the same deck and takes the
new figure: `signoff sim signoff/shutcal.toml calibrate --corner fast_hot --samples 0`
printed sigma_n_mv = 0.2853, votes_disagreed = 2, code 64, residual_mv = 0.332.
