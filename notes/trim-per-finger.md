# Trim array: one instance for each drawn finger

**Failure.** The kit draws one width and one length error for each instance and shares them
over its m copies and ng fingers. The array of notes/trim-carry-dnl.md built bits 2 to 6
from instances of ng × m fingers, so a bit's length error was shared by up to 16 fingers.
The 63/64 carry at fast_hot over seeds 1 to 6 came out at 0.34, 0.74, 0.93, 1.25, 1.37
and 0.36 mV (nominal 0.48 mV), a sigma of about 40% of the step, and the trim_step row
runs on nominal devices only.

**Fix.** cells/shutcal_trim.spice is typed out by cells/shutcal_trim.py: every unit finger
is one sg13_lv_nmos w=0.15u l=0.18u ng=1 with no m (127 on dip, 127 on din, the cal unit on
din and the dummy on dip), as layout/shutcal_core.tcl places them, so each bit has the
mismatch of its drawn fingers. The drivers are unchanged. The unit's W and L are set in one
place in the script (`python3 cells/shutcal_trim.py --length 0.30u -o FILE` writes a
variant). A row of the project's own, trim_carry_step, holds the steps at the 31/32, 63/64
and 95/96 carries at fast_hot over the residual row's ten samples to at most 1.5 mV
(benches/carry.sp, bisection to 0.03 mV a step).

**Figures.** The table gives the three steps of each of the ten samples in mV (schematic,
`signoff sim signoff/shutcal.toml carry --corner fast_hot -j 1`).

| sample | 31/32 | 63/64 | 95/96 | carry_step_max_mv |
|---|---|---|---|---|
| 1 | 0.36 | 0.86 | 0.36 | 0.86 |
| 2 | 0.64 | 0.61 | 0.61 | 0.64 |
| 3 | 0.42 | 0.42 | 0.42 | 0.42 |
| 4 | 0.45 | 0.30 | 0.42 | 0.45 |
| 5 | 0.73 | 0.86 | 0.77 | 0.86 |
| 6 | 0.20 | 0.39 | 0.17 | 0.39 |
| 7 | 0.48 | 0.64 | 0.48 | 0.64 |
| 8 | 0.27 | 0.67 | 0.30 | 0.67 |
| 9 | 0.55 | 0.61 | 0.42 | 0.61 |
| 10 | 0.39 | 0.55 | 0.39 | 0.55 |

The worst is 0.86 mV (sample 5), against 1.5 mV. The 63/64 step spreads from 0.30 to 0.86 mV
(sigma 0.19 mV over the ten samples, nominal 0.52 mV), where the ng × m array gave 0.34 to
1.37 mV over six seeds. The ten samples took 39.7 min on one core, about 4 min a sample.

**Side effect: 5 fF more on each integration node.** In the kit's model a separate
single-finger device carries about 0.042 fF more fixed gate capacitance than a finger inside
a multi-finger device: 16 fingers of 0.15 × 0.18 µm at typ give 6.59 fF inverted and 3.28
fF off as 16 instances, 5.92 and 2.61 fF as four ng=4 devices (the same with m=4). Over 128
instances a node, dip carries 26.3 fF at code 0 and 52.5 fF at code 127 (typ, 1.2 V, 1
MHz), against 21.2 and 47.5 fF with the ng × m array: the switched part is unchanged, the
fixed part 5.0 fF larger (an AC deck on the cell alone, build/meas/capchk). This is the
array as drawn, so the load is real as far as the model goes. The table gives its effect on
the schematic with nominal devices, with the 0.4 µm precharge and with 1.0 µm in a copy:

| figure | ng × m array | per-finger array | per-finger, precharge 1.0 µm (copy) |
|---|---|---|---|
| range_pos / range_neg at slow_cold | 27.03 / 27.36 mV | 21.46 / 21.75 mV | 27.80 / 28.27 mV |
| range_pos / range_neg at typ | 46.95 / 47.57 mV | 41.82 / 42.52 mV | not run |
| trim sweep cross-check at slow_cold | 2.63 mV | 4.63 mV | 0.49 mV |
| energy at typ | 272.9 fJ | 292.6 fJ | 300.6 fJ |
| history at slow_cold (notes/trip-history.md) | -0.26 mV | -0.57 mV | +0.05 mV |

The trim rows at slow_cold fail with the per-finger array and the 0.4 µm precharge. A
complete precharge (design review C1) brings the range back but takes the energy 0.6 fJ
over its 300 fJ limit, so the two rows now bind each other. Runs in build/meas/: trim_sc,
trim_sc_pre1u, trim_typ, trim_typ_origtrim, energy_typ, energy_typ_pre1u (`signoff sim
signoff/shutcal.toml trim --corner X`, `energy --corner typ`, the copies through
`-D cell_dir=`). The ng × m figures at slow_cold and the energy are those of the CI run of
2026-12-25; the cells other than the trim array are unchanged since.

**Simulation time.** 256 capacitor instances in place of 28 make every transient 2.3 to
2.5 times slower (one ngspice, the same hour, the same machine): the trim bench at typ took
763 s against 310 s, one calibrate sample at fast_hot 336 s against 147 s, one history
run 95 s against 40 s. One carry sample takes about 240 s.
