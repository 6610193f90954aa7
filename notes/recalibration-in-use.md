# Recalibration in use: its cost in column noise

A calibration takes 50 cycles (200 ns at 250 MHz), so a sensor can recalibrate its columns
in the blanking of every frame. Each bit is decided by a majority of five decisions, and a
decision whose trip lies within about the decision noise of zero can go either way. Two
calibrations of the same column can therefore end on adjacent codes, and the residual then
moves by one trim step. When this happens between frames, the offset of the whole column
jumps, which is temporal column noise. The same residual held constant is fixed-pattern
noise, which a column-offset correction in the readout can remove.

## 1. Model

The yield model (model/shutcal_model.py) calibrates each of its 2000 draws a second time,
with vote noise of its own (seed + 2, where the first calibration keeps seed + 1), and compares
the two codes and residuals. For the same draws it also computes the expectation over the
vote noise. A vote is 1 with p = P(n > V_trip,cal) for noise n of sigma_n, and a bit is kept
with q = P(at least three of five votes are 1). Following every branch of the search gives
the probability P(c) of each final code. Then:

- P(two calibrations differ) = 1 - sum P(c)^2,
- the column's mean offset over many calibrations is m = sum P(c) r(c),
- its frame-to-frame variance is sum P(c) (r(c) - m)^2, equal to E[(r2 - r1)^2] / 2.

The column noise of a recalibration in every frame is the rms over the draws of the
frame-to-frame sigma. The residual's rms over the draws splits into that column noise and
the rms of the mean offset m, in quadrature.

## 2. Figures by corner

The table gives the model bench at the five corners (`signoff sim signoff/shutcal.toml
model --corner typ,slow,slow_cold,fast,fast_hot -j 2 --out build/recal/model3`, commit
b63e4d6, after `make cosim layout`). These are model figures, on the extracted core's
parameters (notes/model-parameters.md), over 2000 draws a corner. The same command at
commits 0a1d8e9 (build/recal/model) and bf97cee (build/recal/model2) printed the same
figures to the last digit, and the first calibration's figures are those of the
datasheet's CI run (worst residual -0.73 mV at slow, largest step 0.998 mV at fast_hot).

| figure | typ | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|
| bit 0 weight w_0 (mV) | 0.7198 | 0.6107 | 0.4578 | 0.8419 | 0.9852 |
| step 63/64 (mV) | 0.5836 | 0.5711 | 0.4515 | 0.4517 | 0.4696 |
| sigma_n, decision noise (mV) | 0.2359 | 0.2723 | 0.2028 | 0.2044 | 0.2714 |
| residual rms, one calibration (mV) | 0.2474 | 0.2295 | 0.1711 | 0.2607 | 0.3163 |
| worst residual, one calibration (mV) | 0.7202 | -0.7266 | 0.5184 | 0.7040 | 0.9142 |
| draws whose two codes differ | 407 | 562 | 575 | 297 | 344 |
| the same, share (%) | 20.35 | 28.10 | 28.75 | 14.85 | 17.20 |
| expected share over the vote noise (%) | 20.27 | 27.88 | 27.67 | 14.89 | 17.23 |
| rms change r2 - r1, every draw (mV) | 0.3207 | 0.3144 | 0.2431 | 0.3141 | 0.3937 |
| rms change, draws that differ (mV) | 0.7109 | 0.5931 | 0.4534 | 0.8152 | 0.9493 |
| largest change (mV) | 0.9137 | 0.7479 | 0.5824 | 0.9111 | 1.0889 |
| largest code change | 1 | 1 | 1 | 1 | 1 |
| column noise, every frame (mV rms) | 0.2268 | 0.2223 | 0.1719 | 0.2221 | 0.2784 |
| the same, expected (mV rms) | 0.2257 | 0.2235 | 0.1693 | 0.2221 | 0.2773 |
| the same, in LSB of 1.56 mV (1.6 V / 1024) | 0.145 | 0.142 | 0.110 | 0.142 | 0.178 |
| noisiest column, expected (mV rms) | 0.4371 | 0.4199 | 0.2877 | 0.4468 | 0.5253 |
| mean offset over many calibrations, rms (mV) | 0.0908 | 0.0584 | 0.0394 | 0.1407 | 0.1487 |
| second calibration's draws above 1.5 mV | 0 | 0 | 0 | 0 | 0 |

The sampled share and column noise agree with their expectations within the sampling
error of 2000 draws (about one point of share). No code moved by more than one in the
sampled pairs. The change of a differing draw is one step of the transfer at its code, and
grows with the step from slow_cold to fast_hot. The expected share is 0.61 to 0.63 times
sigma_n / w_0 at every corner, and is largest at slow and slow_cold.

## 3. Cost of each use

Recalibrating in every frame turns most of the residual into temporal column noise. The
column noise of 0.17 to 0.28 mV rms carries 71 to 95% of the residual's variance over the
draws. It is 0.11 to 0.18 LSB, and 0.8 to 1.1 times the comparator's decision noise. The
decision noise enters each conversion on its own, while the column noise is shared by every
pixel of a column in a frame and is seen as flickering stripes. The noisiest columns toggle
across one of the widest steps of their transfer and move by 0.29 to 0.53 mV rms. In
exchange, the trim never drifts by more than one frame's change of temperature and supply,
and an average of many frames keeps only the mean offset of 0.04 to 0.15 mV rms.

Recalibrating only when the rule of README section 4.3 requires it (a move of 4 K or 6 mV)
adds no temporal noise between recalibrations. The column pattern then drifts slowly, to a
residual of at most 0.348 mV over ten samples at slow_cold and 1.012 mV at the ends of the
trim range (rows recalibration_drift and recalibration_drift_end_pos and _neg, extracted core,
logic acting, CI run of commit 89dbe26 in README section 5). At each recalibration 15 to 29%
of the columns change their code, by 0.45 to 0.95 mV rms, which is a one-time change of the
column pattern (about 150 to 290 of a thousand columns).

Recalibrating at a fixed interval costs the same at each recalibration as the rule above,
with as many changes of the pattern as there are intervals. The interval must be short
enough that the die cannot move by 4 K or 6 mV within it, and is useful where temperature
and supply are not monitored.

## 4. Recommended use

The macro should be recalibrated at power-up and whenever the rule of README section 4.3
requires it. The calibration is placed in a frame's blanking, because the comparator does
not convert while cal is 1 and every row of a frame should be converted with one code. Where the
readout subtracts a column-offset table, the table must be measured again after each
recalibration. A recalibration in every frame is recommended only where frames are averaged
or where the readout measures the column offsets in every frame after the recalibration.

## 5. Not done

- No transistor run calibrates one sample twice. The calibrate bench calibrates each sample
  once, and the model's replay of it agrees to within 0.05 mV on nine slow samples of ten.
  The tenth ends one code apart because a last-bit vote lay 0.001 mV from the trip, which is
  the mechanism that this note counts (notes/model-replay.md).
- The decision noise is the white estimate from .noise (sigma_n), independent from one
  decision to the next. The history term (up to 0.02 mV) is not modelled.
- The drift between recalibrations and the change at a recalibration were not combined in
  one figure.
- No change of the logic that would hold the code between calibrations (a hysteresis of one
  code, or more votes on the last bits) was evaluated.
