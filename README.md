# shutcal — self-calibrating column comparator for IHP SG13G2

shutcal is a comparator IP for the per-column 10-bit SAR converters of a CMOS image
sensor on IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -20 to 85 C). It is a double-tail
dynamic comparator whose input-referred offset is cancelled at power-up by a 7-bit
offset-binary array of switched MOS capacitors on its two integration nodes. During
calibration the inputs are disconnected and the pair sees the column's common-mode
references; a SystemVerilog successive-approximation search from code 64, with a majority
vote of five decisions a bit, sets the code and raises `ready`, 50 clock cycles after
reset. The main figure is the residual offset after calibration: at most 1.5 mV at every
corner and on every mismatch sample.

```
        shutcal (cells/shutcal.spice)
                          +-- shutcal_core (drawn: layout/shutcal_core.tcl) --------+
 inp  --[series TG]--+ xp |                                                         |
 inn  --[series TG]--+ xn |-> shutcal_input --dip/din--> shutcal_latch --op/on-->   |--> shutcal_srlatch --> q, qb
 vcmp --[shunt TG]---+    |    ^ck             |            ^ckb                    |
 vcmn --[shunt TG]---+    |                    +-- shutcal_trim <-- t6..t0, cal     |
 cal  ---------------+    +---------------------------------------------------------+
 clk  --> shutcal_clkdrv --> ck, ckb

 in the column (and the benches): q --> sg13g2_dfrbp_1 --> shutcal_cal (rtl/shutcal_cal.sv)
                                   --> t6..t0, cal, ready (through sg13g2_buf_1)
```

## Results

Figures of the whole sign-off run on a clean clone of main (`.ci/run` with an empty HOME,
commit 70ca01c, 2026-12-26, started 01:36 UTC; `signoff run signoff/shutcal.toml` and
`signoff run signoff/core.toml`). The transistor rows simulate the drawn core
(layout/shutcal_core.tcl, `make layout`) from its Magic extraction with wiring capacitance,
and the blocks outside it (input switches, clock driver, output latch) from the hand-written
SPICE of cells/ with the top's estimated wire loads: "extracted core" below. Mismatch is the
kit's, on the devices of both. The model is not built. The worst figure over the row's
corners and samples is given.

| row | limit | figure (worst) | where | met | from |
|---|---|---|---|---|---|
| delay_1mv, decision delay at 1 mV | at most 1.5 ns | 1.481 ns | slow | yes | extracted core |
| energy per decision at 250 MHz | at most 300 fJ | 361.2 fJ | typ | no (signoff/pending) | extracted core |
| raw_offset_sigma | at most 8 mV | 5.41 mV | typ, 1.08 V, 30 samples | yes | extracted core |
| trim_range_pos | at least 24 mV | 25.82 mV | slow_cold | yes | extracted core |
| trim_range_neg | at least 24 mV | 26.37 mV | slow_cold | yes | extracted core |
| trim_step | at most 1.5 mV | 0.905 mV | fast_hot | yes | extracted core |
| residual | at most 1.5 mV | 0.488 mV | typ sample 3, 10 samples at each of 5 corners | yes | extracted core, logic acting |
| ready | at most 80 cycles | 50 cycles | every sample and corner | yes | extracted core, logic acting |
| function_typ, function | 0 wrong decisions | 0 | every corner | yes | extracted core, logic acting |
| yield, yield_samples, model_agreement | | not measured | slow | no: the model is not built | model |
| logic_bench, logic_reset | | not measured | | no: not built | logic |
| flow_setup_slack, flow_hold_slack, flow_violations | | not measured | | no: the flow is not built | routed logic |
| noise (stretch) | at most 0.5 mV rms | 0.260 mV rms | fast_hot | yes (an estimate from .noise) | extracted core |
| low_supply (stretch) | 0 wrong decisions at 0.95 V | 0 | typ, 0.95 V | yes | extracted core, logic acting |
| tgsw_ron (project row) | at most 2000 Ohm | 1062 Ohm | slow_cold | yes | schematic |
| trim_carry_step (project row) | at most 1.5 mV | 0.641 mV | fast_hot sample 8, 10 samples | yes | extracted core |
| history (project row) | at most 0.1 mV | 0.019 mV | 0.004 fast_hot, 0.019 slow_cold, 0.004 typ | yes | extracted core |
| recalibration_drift (project row) | at most 1.5 mV | 0.516 mV | slow_cold sample 1, 10 samples | yes | extracted core, logic acting |
| range_end_pos, range_end_neg (project rows) | at most 1.5 mV | 0.254, 0.019 mV (codes 121, 8) | slow_cold | yes | extracted core, logic acting |
| core_width (signoff/core.toml) | at most 10 um | 9.8 um | drawn core | yes | layout |
| latchup_tie_distance, wide_metal_spacing | at most 20 um, none | 12.79 um, 0 | drawn core | yes | layout (layout/rule_check.py) |

Per-corner figures: build/signoff/shutcal/spec/table.md and values.csv of a run. That run
ended SIGNOFF FAIL on one row, range_end_neg, whose figure of 0.0195 mV (one bisection step)
signoff took for a figure printed without its unit's prefix; the end benches now list it as
printed (signoff/shutcal.toml), and `signoff sim signoff/shutcal.toml end_neg --corner
slow_cold` on the same commit here gave 0.0586 mV, met. The two runs differ by two bisection
steps on the same netlists (signoff/pending run_to_run). Every other row not met is on
signoff/pending, which also lists every part not yet built; only SIGNOFF PASS is signed off.

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does not include
(it is installed on the project's machines; `signoff help`). `signoff run
signoff/shutcal.toml` runs every bench at every corner and mismatch sample of its rows and
holds each figure to the specification's locked rows (signoff/shutcal.limits.toml, a
byte-for-byte copy of the locked file). Its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which lists every figure not yet met and every part not yet built.

## Commands

    make demo    # the function bench at the typical corner: calibration code, ready cycle, decisions
    make test    # build from source, pytest, signoff run on each configuration, print signoff/pending

`make` alone builds the calibration logic for ngspice's d_cosim into build/
(`ngspice vlnggen`, Verilator). `make sim BENCH=trim CORNER=slow_cold` runs one bench at one
corner. `make layout` draws the core (build/layout/shutcal_core.gds), `make size` runs the
sizer (hours, 4 ngspice at once) and `make crossings` the corner crossings; none of these
three is part of CI's run except the layout, which `make test` builds. CI (`.ci/run`)
installs what it uses and runs `make test`.

## Using the IP

- Pins: `shutcal inp inn vcmp vcmn clk cal t6 t5 t4 t3 t2 t1 t0 q qb vdd vss`. q = 1 means
  inp > inn at the rising clk edge; q is valid about 1.5 ns after the edge at the slow
  corners and held until the next decision; capture it on the next rising edge.
- Clock 250 MHz, 50% duty: clk high evaluates, clk low precharges.
- Calibration: hold rst_n of shutcal_cal low at power-up and release it; the logic drives
  cal = 1 and code 64, searches 7 bits x 7 cycles and raises ready with cal = 0 and the code
  frozen. vcmp and vcmn are the column's common-mode reference (tie them together).
- Recalibrate, by a low pulse on rst_n, whenever the die temperature has moved by more
  than 7 K or the supply by more than 12 mV since the last calibration: the trim step
  follows the input pair's I/gm, which rises with both (notes/trim-drift.md). The calibrate
  bench holds the residual after such a move, with the code frozen, to 1.5 mV at slow_cold
  over the residual row's samples (row recalibration_drift, notes/recalibration-drift.md).

## Layout of the repository

cells/ hand-written SPICE blocks (one a file) and the top, with the trim array typed out by
cells/shutcal_trim.py; rtl/ the calibration logic; benches/ ngspice decks, the d_cosim
wrapper, the calibrate command and the measurement code (shutcal_meas.py); sizing/ the
region-search sizer, its decks and its log; layout/ the core's Magic script and the rule
check; signoff/ the configurations, the locked limits and the pending list; tests/ pytest,
tests/cases/ inputs the project writes, tests/faults/ planted faults; doc/ the review table
(doc/design_review.rst) and the layout plot; notes/ each design failure with its cause and
fix.
