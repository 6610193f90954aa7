# shutcal — self-calibrating column comparator for IHP SG13G2

## 1. Description

shutcal is a comparator IP for the per-column 10-bit SAR converters of a CMOS image sensor on
IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, -20 to 85 C). It is a double-tail dynamic comparator
whose input-referred offset is cancelled at power-up, and again at each recalibration, by a
7-bit offset-binary array of switched MOS capacitors on its two integration nodes. During
calibration the inputs are disconnected and the input pair sees the column's common-mode
references. A successive-approximation search in SystemVerilog (rtl/shutcal_cal.sv) starts
from code 64, takes a majority of five decisions for each bit, sets the code and raises
`ready` 50 clock cycles after reset. The residual offset after calibration is at most 1.5 mV
at every corner and on every mismatch sample that was simulated, at the temperature and supply
of the last calibration (section 5). Section 4.3 gives when to recalibrate: a code held from
power-up across the temperature or supply range does not keep 1.5 mV.

## 2. Block diagram

The analog top is cells/shutcal.spice. The core (input stage, trim array and latch stage) is
drawn in Magic by layout/shutcal_core.tcl and simulated from its extraction.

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

## 3. Pins

The analog macro `shutcal` has the following pins.

| pin | direction | function |
|---|---|---|
| inp, inn | in | differential input; q = 1 when inp > inn at the rising clk edge |
| vcmp, vcmn | in | common-mode references seen by the pair during calibration (tied together in a column) |
| clk | in | 250 MHz, 50% duty; high evaluates, low precharges |
| cal | in | 1 during calibration: inputs disconnected, trip shifted by -1/2 step |
| t6 .. t0 | in | trim code, offset binary, 64 = midscale |
| q, qb | out | decision, valid about 1.5 ns after the rising edge at the slow corners and held until the next decision |
| vdd, vss | supply | 1.08 to 1.32 V |

The calibration logic `shutcal_cal` has the following ports.

| port | direction | function |
|---|---|---|
| clk | in | the comparator's clock |
| rst_n | in | asynchronous reset, active low; its release must be synchronous to clk |
| dec | in | the comparator's decision, through the column's sg13g2_dfrbp_1 |
| trim[6:0] | out | trim code to t6 .. t0 |
| cal | out | to the macro's cal |
| ready | out | 1 once the code is frozen |

## 4. Operation

### 4.1 Normal operation

The comparator decides on every rising clk edge. The first stage integrates the input on dip
and din while clk is high, the latch stage regenerates from their difference, and an SR latch
behind two inverters holds q until the next decision. The output is captured by a flip-flop on
the next rising edge.

### 4.2 Calibration

rst_n is held low at power-up and released. The logic then drives cal = 1 and code 64, so the
pair sees vcmp and vcmn and the trip point is shifted by -1/2 step. For each bit from the MSB
it writes the tentative code, takes the five decisions that follow the output flip-flop's
latency, and keeps the bit when at least three are 1. A bit takes seven cycles. After 49
cycles of search ready rises, cal falls, and the code is frozen. The residual then lies
within about half a step of zero, plus the calibration-to-normal mode term and any vote lost
to noise.

### 4.3 Recalibration

The trim step follows the input pair's I/gm, which rises with temperature and with the input
common mode, half the supply. A frozen code therefore corrects more after a rise of either, in
proportion to its correction, while the offset that it cancels stays (notes/trim-drift.md). The
macro must be recalibrated, by a low pulse on rst_n, whenever the die temperature has moved by
more than 4 K or the supply by more than 6 mV since the last calibration.

The rule is set at the ends of the trim range, where the correction is largest. The following
table gives the drift of the frozen end codes per kelvin and per 10 mV of supply, in mV and
relative to the correction. The figures are from the extracted core with nominal devices
(`signoff sim signoff/shutcal.toml end_pos end_neg --corner slow_cold,typ,fast_hot`, commit
05eb667, notes/recalibration-drift.md).

| corner | correction at the range end | drift per K | drift per 10 mV of supply |
|---|---|---|---|
| slow_cold | 28.3 to 28.7 mV | 0.083 mV (0.29 %) | 0.534 mV (1.9 %) |
| typ | 44.2 to 44.7 mV | 0.080 mV (0.18 %) | 0.50 to 0.52 mV (1.1 to 1.2 %) |
| fast_hot | 59.1 to 59.6 mV | 0.087 mV (0.15 %) | 0.48 to 0.51 mV (0.8 to 0.9 %) |

The temperature term comes from the thermal voltage and the threshold, and the supply term from
the pair's gate-source voltage, which moves by half the supply step. Both raise I/gm. The range
grows with I/gm from slow_cold to fast_hot while the relative drift falls, so the ends drift by
about the same amount at every corner. With the worst coefficients, a move of 4 K and 6 mV
together shifts an end by at most 0.67 mV, which leaves at most 1.39 mV with the worst
residual after calibration (0.723 mV, section 5). In the sign-off run, with the code frozen,
the residual after the allowed moves is at most 1.207 mV at the top end and 0.816 mV at the
bottom end (rows recalibration_drift_end_pos and recalibration_drift_end_neg, both at typ) and
0.816 mV over ten mismatch samples (row recalibration_drift, slow_cold sample 7). The table's
coefficients are of the earlier sizes; with the present ones the top end at typ calibrated to
+0.566 mV, so its 1.207 mV is a drift of 0.641 mV, inside the 0.67 mV above (`signoff sim
signoff/shutcal.toml end_pos --corner typ`, commit 84446eb, extracted core).

A calibration takes 50 cycles (200 ns at 250 MHz) and fits in the blanking of a frame. Because
each bit is kept on a majority of five noisy decisions, two calibrations of one column can end
on adjacent codes, and its residual then moves by one trim step. The following table gives, from
the model, the share of columns whose code changes between two calibrations, the rms change of
the residual, and the temporal column noise that a calibration in every frame adds. Each corner
has 2000 draws, each calibrated twice with independent vote noise (model, on the extracted
core's parameters, the run of section 5).

| corner | columns whose code changes | rms change, all columns | rms change, columns that change | largest change | column noise, a calibration every frame | residual, rms |
|---|---|---|---|---|---|---|
| typ | 20.95 % | 0.325 mV | 0.709 mV | 0.915 mV | 0.230 mV | 0.247 mV |
| slow | 28.05 % | 0.315 mV | 0.595 mV | 1.205 mV | 0.223 mV | 0.230 mV |
| slow_cold | 29.00 % | 0.244 mV | 0.453 mV | 0.583 mV | 0.173 mV | 0.172 mV |
| fast | 15.15 % | 0.318 mV | 0.817 mV | 0.912 mV | 0.225 mV | 0.263 mV |
| fast_hot | 16.65 % | 0.387 mV | 0.948 mV | 1.091 mV | 0.274 mV | 0.314 mV |

No code moves by more than one, except at slow, where the largest move is two codes. The
column noise is the rms change divided by the square root of 2, the frame-to-frame sigma of a
column that is recalibrated in every frame.

A calibration in every frame adds temporal column noise of 0.17 to 0.27 mV rms (0.11 to 0.18
LSB of 1.56 mV), most of the residual's own variance, and is seen as flickering column stripes. The
macro should be recalibrated at power-up and when the rule above requires it. Each such
recalibration changes the code of 15 to 29 % of the columns, once, and a
column-offset correction in the readout must be measured again after it
(notes/recalibration-in-use.md).

## 5. Electrical characteristics

The table gives every row of the specification and of this project, with its limit, the worst
figure over the row's corners and samples, and where that figure comes from. "Extracted core"
means the drawn core simulated from its Magic extraction with wiring capacitance, and the
blocks outside it (input switches, clock driver, output latch) from the hand-written SPICE of
cells/ with the top's estimated wire loads. Mismatch is the kit's, on the devices of both.
Every figure comes from one run: `.ci/run` on a clean clone of commit f106a67 with an empty
HOME (2026-12-27, from 04:02 UTC), that is `signoff run signoff/core.toml` and `signoff run
signoff/shutcal.toml`. Every row and goal of that run passed. Its fault check failed, because
the trim-MSB fault's patch no longer applied to the re-sized trim array. With the patch remade,
the run of commit 6fe8375 (from 04:36 UTC) gave the same values.csv and ended SIGNOFF PASS for
both configurations.

| row | limit | worst figure | where | met | source |
|---|---|---|---|---|---|
| delay_1mv, decision delay at 1 mV | at most 1.5 ns | 1.352 ns | slow_cold | yes | extracted core |
| energy per decision at 250 MHz | at most 300 fJ | 283.0 fJ | typ | yes | extracted core |
| raw_offset_sigma | at most 8 mV | 6.92 mV | typ, 1.08 V, 30 samples | yes | extracted core |
| trim_range_pos | at least 24 mV | 27.28 mV | slow_cold | yes | extracted core |
| trim_range_neg | at least 24 mV | 27.76 mV | slow_cold | yes | extracted core |
| trim_step | at most 1.5 mV | 1.044 mV | fast_hot | yes | extracted core |
| residual | at most 1.5 mV | 0.723 mV | fast_hot samples 1 and 3 (10 samples at each of 5 corners, each calibrated at that corner) | yes | extracted core, logic acting |
| ready | at most 80 cycles | 50 cycles | every sample and corner | yes | extracted core, logic acting |
| function_typ, function | 0 wrong decisions | 0 | every corner | yes | extracted core, logic acting |
| yield | at least 99% | 100.00% | slow, 1.08 V, 2000 draws | yes | model, on the extracted core's parameters |
| yield_samples | at least 2000 | 2000 | slow | yes | model |
| model_agreement | within ±0.2 mV (mean) | 0.008 mV | slow, 10 samples, every model code equal to the transistors' | yes | model against extracted core |
| logic_bench | 0 failures | 0 | 443 calibrations | yes | logic in Icarus, model comparator |
| logic_reset | 0 unknown outputs | 0 | 2 x 63 edges | yes | logic in Icarus |
| flow_setup_slack | at least 0 ns | 1.406 ns | slow | yes | routed logic, OpenRCX |
| flow_hold_slack | at least 0 ns | 0.111 ns | fast | yes | routed logic, OpenRCX |
| flow_violations | 0 | 0 | routed logic | yes | routed logic |
| noise (stretch) | at most 0.5 mV rms | 0.312 mV rms | slow | yes (an estimate from .noise) | extracted core |
| low_supply (stretch) | 0 wrong decisions at 0.95 V | 0 | typ, 0.95 V | yes | extracted core, logic acting |
| tgsw_ron (project) | at most 2000 Ohm | 1062 Ohm | slow_cold | yes | schematic |
| trim_carry_step (project) | at most 1.5 mV | 0.672 mV | fast_hot sample 10, 10 samples | yes | extracted core |
| history (project) | at most 0.1 mV | 0.020 mV | slow_cold | yes | extracted core |
| recalibration_drift (project) | at most 1.5 mV | 0.816 mV | slow_cold sample 7, 10 samples, 4 K and 6 mV | yes | extracted core, logic acting |
| recalibration_drift_end_pos, recalibration_drift_end_neg (project) | at most 1.5 mV | 1.207, 0.816 mV | typ (slow_cold: 0.895, 0.426 mV) | yes | extracted core, logic acting |
| range_end_pos, range_end_neg (project) | at most 1.5 mV | 0.254, 0.215 mV | slow_cold, 1 mV inside the trip of code 127 and 0 | yes | extracted core, logic acting |
| model_yield_all (project) | at least 99% | 100.00% | every corner | yes | model |
| model_trim_step (project) | at most 1.5 mV | 0.994 mV | fast_hot | yes | model |
| model_raw_sigma (project) | at most 8 mV | 6.12 mV | typ, 1.08 V | yes | model |
| model_raw_sigma_ratio (goal), model over raw_offset_sigma | 0.80 to 1.34 | 0.884 | typ, 1.08 V | yes | model against extracted core |
| range_tail (project), columns beyond the trim range | at most 10 ppm | 1.05 ppm | slow_cold | yes | model |
| model_agreement_each (project) | at most 0.2 mV | 0.056 mV | slow sample 5 | yes | model against extracted core |
| core_width (signoff/core.toml) | at most 10 um | 9.8 um | drawn core | yes | layout |
| LU.b tie distance, wide-metal spacing | at most 20 um, none | 7.77 um, 0 | drawn core | yes | layout (layout/rule_check.py) |

The figures at each corner are in build/signoff/shutcal/spec/table.md and values.csv of a
run. The trim range grows from ±27 mV at slow_cold to ±59 mV at fast_hot. The end benches'
drift at typ (1.207 mV) is the row with the least margin: the frozen end code's correction
moves more per kelvin and per millivolt of supply with the wider stage-1 tail
(notes/recalibration-drift.md gives the coefficients of the earlier sizes).

The energy per decision is split by block in the table below, from the energy_split bench
(one 0 V ammeter a block, the energy bench's stimulus, typ): `signoff sim
signoff/shutcal.toml energy_split --corner typ` on the extracted core, and with `--schematic`
for the split inside the core, which the extraction does not allow (working tree of commit
254982b, the netlists of the run above).

| block | extracted core (fJ) | schematic, no wiring (fJ) |
|---|---|---|
| clock driver | 62.6 | 58.0 |
| input switches | 0.0 | 0.0 |
| core: input stage | | 145.7 |
| core: trim array | | 0.0 |
| core: latch stage | | 39.0 |
| core in all | 207.3 | 184.7 |
| SR latch and output inverters | 13.1 | 12.9 |
| total | 283.0 | 255.5 |

The 27.5 fJ between the two totals is mostly the wiring of the drawn core, 11.7 fF on each of dip and
din. The clock driver takes a fifth of the total, because the wide stage-1 tail loads ck.

## 6. Typical curves

The curves are generated files, written by doc/plots.py from the runs named under each (the
command is in section 9). build/plots/run_f106a67 is the signoff folder of section 5's run.

![trim transfer](doc/trim_transfer.png)

Trim transfer T(code) at slow_cold, typ and fast_hot, extracted core, nominal devices (the trim
bench of section 5's run).

![residual distribution](doc/residual_model.png)

Residual after calibration at slow, 2000 model draws, with the ten transistor samples of the
calibrate bench marked (both from section 5's run).

![delay against overdrive](doc/delay_overdrive.png)

Decision delay against overdrive at typ and slow, code 64, extracted core (`signoff sim
signoff/shutcal.toml delay_curve --corner typ,slow` on the working tree of commit 254982b,
the netlists of section 5's run, build/plots/delay_curve).

![code during calibration](doc/calibration_code.png)

Trim code against clock cycle during one calibration, slow sample 1 of section 5's run.

![drawn core](doc/shutcal_core.png)

The drawn core, 9.8 um wide, turned with its top to the right: the trim array of 2 x 128 unit
devices in the middle, each row of units one poly line with its gate contact at the outer end
(layout/render.py, regenerated with the redraw of the part below the array).

## 7. Verification

### 7.1 Sign-off

The project's sign-off is `signoff`, a tool that this project needs and does not include (it
is installed on the project's machines; `signoff help`). `signoff run signoff/shutcal.toml`
runs every bench at every corner and mismatch sample of its rows and holds each figure to the
specification's locked rows (signoff/shutcal.limits.toml, a byte-for-byte copy of the locked
file). `signoff run signoff/core.toml` checks the drawn core's DRC, LVS and width. The last
line of each is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending.

### 7.2 Planted faults

Four faults are planted, each a patch that signoff applies to a copy of the project. Each
patch says in its first lines that it is a deliberate test bug.

| fault | patch | caught by |
|---|---|---|
| input pair's drains swapped, in the netlist and the layout | tests/faults/pair_drains_swapped.patch | function_typ |
| trim MSB built from half its unit fingers, in the netlist and the layout | tests/faults/trim_msb_half.patch | model_trim_step |
| a trim bit's fingers wired to the next bit's line, in the layout only | tests/faults/layout_trim_wiring.patch | LVS of signoff/core.toml |
| vote threshold of the logic one low | tests/faults/vote_threshold.patch | logic_bench |

The trim-MSB fault leaves the yield at 100%. A sub-binary MSB makes the search redundant, and
the raw offsets stay far inside the range that remains, so the model's trim step holds it
(notes/model-trim-msb-fault.md).

### 7.3 Model

The yield model (model/shutcal_model.py) computes the raw offset as the sum, over every device
of stage 1 and the latch stage, of its threshold and current-factor mismatch, each times the
device's sensitivity of the trip point, plus the trim imbalance at code 64. The kit's
mismatch coefficients give each device's sigma from its drawn instances. The trim transfer is
the sum of bit weights, each with the mismatch of its drawn fingers, and the calibration is
the same search with five noisy votes a bit. Its bench (benches/model.py) simulates I/gm, G1,
the bit weights, the 63/64 step, the decision noise, the mode term and each device's two
sensitivities (a gate shift of 2 mV and a current change of 2 %, one device at a time) on the
extracted core at each corner, then draws 2000 samples with a fixed seed. At slow the
calibrate bench also replays each transistor sample through the model, from that sample's
measured trip points and its noise sequence.

The table gives the model's raw offset sigma and the share of columns beyond the trim range
at each corner (model, on the extracted core, from section 5's run). The share is the normal
tail of the raw offset, about the nominal trip point at code 64, past each end of the range
that the model bench simulates.

| corner | raw sigma (mV) | range below / above code 64 (mV) | beyond the range (ppm) |
|---|---|---|---|
| typ | 6.00 | 43.8 / 42.7 | 6.0e-7 |
| slow | 6.32 | 36.5 / 35.5 | 0.013 |
| slow_cold | 5.52 | 27.3 / 26.6 | 1.05 |
| fast | 6.00 | 51.0 / 50.1 | 4.3e-11 |
| fast_hot | 6.74 | 59.2 / 58.3 | 3.1e-12 |

At typ the latch input devices carry the largest threshold terms (2.71 and 2.72 mV), then the
input pair (2.59 and 2.58 mV) and the PMOS cross pair (1.43 and 1.39 mV); the latch inputs'
current-factor terms come next (about 1 mV each), and the tails, the precharge devices and the
NMOS cross pair carry little (notes/model-raw-offset-terms.md gives the terms of the earlier
sizes). At typ and 1.08 V the model gives 6.12 mV, against the transistors' 6.92 mV over the
raw offset row's 30 samples (ratio 0.884). A goal holds that ratio between 0.80 and 1.34, the
95 % interval of a sigma over 30 samples. Over 200 samples the transistors give 6.50 mV (ratio
0.940; extracted core, `make offset200` at commit 6fe8375; notes/offset-200-samples.md).

### 7.4 Open items

signoff/pending lists every figure not yet met and every part not yet built, and CI prints it.
Every row of the specification and of this project is met in section 5's run. The energy per
decision came to 283.0 fJ on the extracted core, within the project's aim of 285 fJ, after the
part of the integration nodes' wiring below the trim array was redrawn and the sizer re-sized
the stage-1 tail, the trim unit, the precharge and the latch stage
(notes/energy-attempts.md, attempt 6). Still open: the layout's wiring budget on dip and din
(11.7 fF against 10 fF a node), the sizer's raw sigma target (7.26 mV on its confirming run
against 6.5 mV), two cores abutted at the column pitch (DRC at the shared edge and 5.1 fF between
neighbours), and one difference between two runs of the same deck that is not explained. The
whole CI took 143.9, 146.8 and 136.1 CPU-minutes in the runs of f106a67, 6fe8375 and a1f0395
(21 to 27 minutes on 8 cores), within the 200 that a 2-core CI machine gives in its 120 minutes;
it follows the machine's speed, and seven runs took 107.5 to 247.0 CPU-minutes
(notes/ci-time.md).

## 8. Sizing

The core's sizes come from a region search (sizing/shutcal_size.py, `make size`). Each round
proposes a box of widths and lengths, an audit clamps it to legal sg13_lv sizes, and a bounded
search with a fixed seed runs inside it. Every evaluation simulates the candidate's schematic
with an allowance to vss on dip and din standing for the wiring, and is logged. The committed
sizes come from the energy round, with 10 fF a node (the layout's wiring budget): a wide search
(sizing/size_wide.log) whose linear fit set the box of a second one (sizing/size.log), whose
evaluation 6 met every target and was run again with 30 offset samples (sizing/confirm.log).
The trim unit's length was then taken from 0.19 to 0.18 um on the drawn core, to spend range
that the core held above the target (notes/sizing-energy-round.md). The confirming run's raw
sigma, 7.26 mV over 30 samples, is above the sizer's 6.5 mV target (signoff/pending,
sizing_targets). The first search, before the core was drawn, is sizing/size_first.log.

## 9. Commands

    make demo    # the function bench at the typical corner: calibration code, ready cycle, decisions
    make test    # build from source, pytest, signoff run on each configuration, print signoff/pending

`make` alone builds the calibration logic for ngspice's d_cosim into build/ (`ngspice vlnggen`,
Verilator). `make sim BENCH=trim CORNER=slow_cold` runs one bench at one corner, and `make
layout` draws the core (build/layout/shutcal_core.gds). `make size` runs the sizer (hours, eight
ngspice at once), `make crossings` the corner crossings, and `make offset200` the raw offset
bench on 200 samples at typ and 1.08 V against the model (about 35 minutes of one core); none is
part of CI. CI
(`.ci/run`) installs what it uses and runs `make test`. The curves of section 6 are made by

    python3 doc/plots.py --trim build/plots/run_f106a67 --delay build/plots/delay_curve \
        --model build/plots/run_f106a67 --calibrate build/plots/run_f106a67

from the runs named in section 6; it needs matplotlib (not used by CI).
