.. ---------------------------------------------------------------------------
.. design_review.rst: failing cases of the shutcal reviews and their answers
.. ---------------------------------------------------------------------------

shutcal design review record
============================

The table holds every failing case found in the review of the plan (R), in this
project's own runs (T), in the second review of the plan (S), in the review of
the first circuit (C), in the review of the plan to stop stage 1 after the
decision (P, notes/plan-stage1-stop.md), in the review of the plan to buffer
the output latch (Q, notes/plan-srlatch-buffered.md) and in the review of the
third landing (D, held on the drawn core with the model, the logic and its flow).
Severity is high where a binding row fails or can fail
unseen, medium where a margin or a measurement is wrong, and low where only the
record is affected. Figures are from schematic runs of `signoff sim` on the
committed cells at the row's corner, unless the line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Gate-on-node capacitors driven the wrong way round: V_trip falls with code and
       the search runs to code 0 or 127.
     - high
     - Gate on the node; dip's fingers driven by the complement of t_i, din's by t_i.
     - trim bench: signed range_pos_mv and range_neg_mv at every corner.
   * - R2
     - Delay and energy benches about zero at codes 0 and 127 see no toggle.
     - high
     - V_trip(code) is found first in the same run; the input is V_trip +- 1 mV.
     - delay and energy decks; tests test_delay_no_toggle_fails_the_row and
       test_energy_without_alternation_fails.
   * - R3
     - Calibration noise never reaches the pair with one common-mode pin.
     - medium
     - Two references vcmp and vcmn; calibrate drives their difference with a seeded
       noise sequence.
     - calibrate prints votes_disagreed and sigma_n_mv.
   * - R4
     - One-sided residual of up to a full step.
     - high
     - A cal-switched unit on din shifts V_trip by -1/2 step during calibration.
     - calibrate prints residual_signed_mv at every corner.
   * - R5
     - Vote latency race between the flip-flop and the logic.
     - high
     - Votes registered at w+3 to w+7; bridges of 1 ps.
     - function bench, read edge by edge; the logic bench (benches/logic.py) models the
       flip-flop's latency and catches votes one edge early or late (notes/logic-bench.md).
   * - R6
     - No state gives the raw offset at code 64 in the calibration run.
     - medium
     - Override in the bench-only cosim wrapper.
     - calibrate prints raw_offset_mv and mode_term_mv.
   * - R7
     - Kickback through Ron mismatch differs between calibration and normal mode.
     - medium
     - Series and shunt gates of one size, L = 0.4 um, sized for Ron matching.
     - calibrate prints mode_term_mv on every sample; tgsw_ron row.
   * - R8
     - Trim gain spreads with the pair's I/gm across corners.
     - high
     - A current-limiting tail. The pair is in moderate inversion, not weak: I/gm is
       62.6 mV at slow_cold, 84.1 at slow, 92.5 at typ, 101.6 at fast and 120.3 at
       fast_hot, so the trim step spreads about 1.9 times over the corners.
     - trim rows at every corner; the noise bench prints pair_i_over_gm_mv at every
       corner (`signoff sim signoff/shutcal.toml noise`, schematic, 2026-12-25).
   * - R9
     - The 10 % overlap rule inflated the trim unit and the energy.
     - medium
     - Identical unit fingers at one L.
     - energy row at typ; trim_step at every corner.
   * - R10
     - Model agreement can pass without per-sample information.
     - medium
     - The model replays each sample's measured raw offset, weights, mode term and
       noise. The weights are measured one trim half at a time, because the transfer
       is not additive across the 63/64 carry, and only in the half that the model's
       first bit chooses (notes/model-replay.md).
     - calibrate prints model_gap_mv, model_diff_mv and codes_differ at slow on each
       sample (rows model_agreement and model_agreement_each).
   * - R11
     - CI time of the first plan was several hours.
     - medium
     - Trim by sweeps with bisection cross-checks; one decision a bisection step.
     - notes/ci-time.md.
   * - T1
     - Trim carry DNL from a width draw shared over m copies.
     - high
     - Superseded by C3: one instance for each drawn unit finger.
     - carry bench (see C3).
   * - T2
     - Latch-stage input devices gave 3.7 mV of raw offset against 2 mV planned.
     - medium
     - Pair and latch resized for area.
     - raw_offset_sigma row, 30 samples at typ and 1.08 V.
   * - T3
     - The fast trim sweep reads T(code) 8 to 10 % high at the slow corners.
     - low
     - None: the ranges come from the bisection, and the step is read on the safe
       side (notes/trim-sweep-gain.md).
     - trim bench prints crosscheck_mv at every corner.
   * - S1
     - A code frozen at power-up drifts as temperature and supply move.
     - high
     - The datasheet's recalibration rule, 4 K and 6 mV since D4 (7 K and 12 mV
       before).
     - calibrate bench at slow_cold, row recalibration_drift, 10 samples; the
       range ends, see D4 (notes/recalibration-drift.md).
   * - C1
     - 3 fF more on dip and din takes the range at slow_cold below 24 mV.
     - high
     - Sized with 10 fF of allowance on each node (sizer round 1, evaluation 19:
       28.2 mV at slow_cold with the allowance). The drawn core puts 23.2 fF on
       each node; its extraction gives 25.7 and 26.2 mV at slow_cold with these
       sizes (10 mV with the first-cut sizes).
     - trim rows on the extracted core (notes/layout-dip-wiring-load.md).
   * - C2
     - 6.8 fF more on dip and din takes the energy over 300 fJ.
     - high
     - Open after four recorded attempts (sizer, latch and clock levers,
       dynamic-bias tail, a stop of stage 1 reviewed in P1 to P7): 359 to 361 fJ at
       typ on the extracted core, 314 fJ on the schematic (notes/energy-attempts.md).
     - energy row; signoff/pending.
   * - C3
     - Trim mismatch modelled with shared draws; the carry steps are never held over
       samples.
     - high
     - One instance for each drawn unit finger, as the layout draws them
       (cells/shutcal_trim.py). Cost: 5 fF more fixed capacitance a node and
       simulations 2.3 to 2.5 times slower (notes/trim-per-finger.md).
     - row trim_carry_step: steps at 31/32, 63/64 and 95/96, fast_hot, 10 samples
       (worst 0.86 mV on the first-cut sizes).
   * - C4
     - The noise estimate grows with the sweep's stop frequency.
     - medium
     - Output noise integrated through the window and referred to the input by the
       low-frequency gain of the same run.
     - noise bench with a pytest case of known answer (the old method reads 3 to 9
       times high on it); 0.22 to 0.29 mV over the corners, the same with the sweep
       stopped at 20 or 200 GHz (notes/noise-output-window.md); calibrate's
       sigma_n_mv.
   * - C5
     - The trip point depends on the previous decision.
     - medium
     - Precharge 1.2 um (was 0.4, then 0.88 from the sizer), strong enough to finish
       in the reset phase at slow_cold with the drawn core's wiring
       (notes/trip-history.md); the rest of the term came from the output latch's
       load on op and on (Q1 to Q7, notes/srlatch-history.md).
     - row history at slow_cold, typ and fast_hot, extracted core: 0.020 mV at
       slow_cold (0.113 with 0.88 um, 0.57 with 0.4 um).
   * - C6
     - The review table was not where the specification keeps it.
     - low
     - Moved to this file.
     - this file.
   * - C7
     - The residual row never reaches the ends of the trim range.
     - medium
     - A calibration against a reference of +-23 mV, 1 mV inside each end of the
       range (notes/range-end-calibration.md).
     - rows range_end_pos and range_end_neg at slow_cold: codes 106 and 22,
       residuals 0.10 and 0.53 mV.
   * - P1
     - The stop costs more energy than it saves at +-1 mV: nd crosses vdd/2 117 ps
       (typ) and 259 ps (slow_cold) after the decision, and the series switch's gate
       (16.6 fC a cycle for 10 um), the detector gates, the nd precharge and the nd
       wire together cost about 40 fJ against at most 46 fJ saved. Reviewer's decks,
       ideal trim capacitors: 232.3 fJ now, 270.4 fJ with a footed detector.
     - high
     - Not built. A revised plan gates the tail's own gate (ck and not done) with no
       series device, and shows an extracted energy estimate under 300 fJ before a
       cell changes. The project's own try of the plan (notes/energy-attempts.md,
       attempt 4) gave 298.8 fJ against 317.3 fJ at typ, schematic: the trim units'
       gate capacitance lies mostly above the stop level.
     - energy at typ at +-1, 10 and 100 mV, extracted, with the detector's and the
       clock driver's charge apart.
   * - P2
     - Detector crowbar in the reset phase: the nd precharge PMOS fights the detector
       NMOS of the winning output for about 350 ps after ck falls (57 fJ a decision
       at typ in the reviewer's decks).
     - high
     - Not built (P1). A detector pull-down needs a footer on ck, as a domino stage.
     - energy at typ with the detector branch current across the falling edge of ck.
   * - P3
     - The detector trips on the common-mode rise of op and on: at fast_hot near the
       trip point nd falls 150 ps before the decision and dip/din freeze mid-way; the
       latch stage's offset is then 11% less attenuated.
     - medium
     - Not built (P1). A detector of the difference of op and on (op and not on, on
       and not op).
     - overdrive 0 to 10 mV at the three corners, nd crossing against the decision.
   * - P4
     - The detector's gates on op and on slow the decision: +11% at slow_cold, 1 mV,
       in the reviewer's decks; the plan counted only the tail current.
     - medium
     - Not built (P1). Small, equal detector gates.
     - delay_1mv at slow_cold and slow, extracted.
   * - P5
     - A full-swing nd line in the 10 um column couples into dip and din: 1 fF of
       unequal coupling refers to about 4 mV at the input where nd falls before the
       decision.
     - medium
     - Not built (P1). nd on the axis with shields, or the detector beside the tail.
     - extracted run at fast_hot, 0.1 mV, with nd's coupling to dip and din.
   * - P6
     - Static path through the winning reset device after the stop: 4.9 uA at fast_hot,
       100 mV, about 10 fJ; none at typ.
     - low
     - None needed: energy is held at typ.
     - energy bench at fast_hot, recorded.
   * - P7
     - History through the stopped levels of dip and din: 1.1 to 4.6 uV in the
       reviewer's decks (ideal trim capacitors).
     - low
     - None needed for this path.
     - history at slow_cold, typ and fast_hot with the drawn trim array.
   * - Q1
     - After power-up or reset the NAND latch has no defined state (q and qb near
       vdd/2 at the operating point in the reviewer's decks), so the first capture of
       the flip-flop is arbitrary.
     - medium
     - None needed: the comparator decides at every clk edge from the first, and the
       logic counts votes from edge w+3 of each bit, at least three decisions after
       the release of reset (R5). The NOR latch had no defined start either.
     - function and calibrate benches from the operating point, no .ic, every corner.
   * - Q2
     - q falls three gates after on rises (on, onb, qb, q) where the NOR latch took
       one: +172 ps on that edge at slow_cold in the reviewer's decks.
     - medium
     - The delay bench measures both edges of q and reports the worse: 1.231 ns at slow
       with the built sizes, 1.233 ns with the NOR latch (notes/srlatch-history.md).
     - delay_1mv at every corner.
   * - Q3
     - An undecided or exactly balanced decision leaves the NAND latch holding the
       last one, a history path that the trip-point bench does not see.
     - medium
     - No fix: the nominal circuit is not balanced at any code (trip at code 64 is
       +0.24 to +0.38 mV over the corners, delay bench), calibrate runs on mismatch
       samples with injected noise, and a real input leaves no tie above about 1 uV.
       q and qb carry equal estimated wire loads inside the IP; no dummy is added.
     - calibrate and function at every corner.
   * - Q4
     - If op and on rise together past the inverters' switching point, one output
       glitches, and which one depends on the last decision.
     - medium
     - Shown not to occur: at fast_hot with +-1 mV about the trip point the lower of op
       and on peaks at 0.416 V, against a switching point of about 0.69 V, and the
       losing inverter's output stays above 1.24 V.
     - energy deck at fast_hot with op, on, opb and onb saved (notes/srlatch-history.md).
   * - Q5
     - The inverters and the NAND latch cost energy (+4.7 fJ in the reviewer's decks).
     - low
     - Smaller devices than the reviewer assumed: 314.3 fJ at typ against 317.3 fJ with
       the NOR latch (the energy row stays missed and on signoff/pending).
     - energy at typ.
   * - Q6
     - The two inverters' threshold mismatch loads op and on unequally.
     - low
     - None needed: 0.1 to 0.2 mV at the input by the reviewer's estimate, static and
       inside the trim range.
     - raw_offset_sigma at typ, 30 samples.
   * - Q7
     - History on mismatch samples, after two unequal decisions and at the fast_hot
       1.08 V crossing is not in the run list.
     - low
     - Four mismatch samples at slow_cold gave 0.020 to 0.027 mV and fast_hot at 1.08 V
       gave 0.004 mV, extracted core. The decision two back moves the trip point by at
       most 0.004 mV at slow_cold, typ and fast_hot (one bisection step).
     - `signoff sim signoff/shutcal.toml history --corner slow_cold --samples 4` and
       `--corner fast_hot --at vdd=1.08` (commit 94fc928); the history2 bench at three
       corners (notes/trip-history.md).
   * - D1
     - Energy is missed, and its largest lever is the fixed capacitance on dip and
       din: 331.0 fJ at typ on the extracted core against 300. With the trim unit
       re-sized to hold the range, each fF a node costs 4.5 to 4.9 fJ; the drawn
       core carries 15 fF a node, and the latch stage draws a 140 uA crowbar for
       0.3 ns at typ.
     - high
     - The part of dip's and din's wiring below the trim array redrawn (14.95 to
       11.7 fF a node against a 10 fF budget), then a sizer round with 10 fF a node
       as its allowance: stage-1 tail 3.52 um, latch stage narrower, trim unit
       0.15/0.18 um. The PMOS-input latch stage was not taken: about 1.59 ns at slow
       extracted (notes/energy-circuit-choice.md). 283.0 fJ at typ.
     - energy at typ on the extracted core; the wiring budget stays on
       signoff/pending (notes/sizing-energy-round.md).
   * - D2
     - The model's raw offset takes the pair and the latch stage's input devices
       only: 5.03 mV at typ against the transistors' 6.27 mV over 30 samples.
     - medium
     - The model bench refers the threshold and current factor of each device of
       the pair, the tail, the precharge and the latch stage to the input by a
       sensitivity simulated at the corner, times the kit's sigma for its area
       (notes/model-raw-offset-terms.md).
     - row model_raw_sigma and the goal model_raw_sigma_ratio (0.80 to 1.34 of the
       30-sample sigma); a 200-sample record (notes/offset-200-samples.md).
   * - D3
     - The whole CI took 345 CPU-minutes, about 170 minutes on a 2-core machine
       against CI's 120.
     - high
     - Each bisection runs in one transient (benches/trip_run.ctl); xtrtol=7 in the
       decks with XSPICE devices; the trim bench reads each code once; the model
       bench and the noise deck at a 40 ps cap; narrower bisection brackets on the
       same grid; calibrate and the function decks integrate with trap at reltol
       1e-3 (the slow replay's votes as close as gear at 1e-4). No row lost a sample
       or corner; the figures of each change were compared on the same netlists
       (notes/ci-time.md).
     - `time bash .ci/run` on a clean clone: 107.5 CPU-minutes at commit 5ed7f43;
       194.2, 197.6 and 247.0 for the same decks at 3edf54d, f614f2f and 751d3fa,
       when the machine ran a reference deck 2 to 2.5 times slower (notes/ci-time.md).
   * - D4
     - The recalibration rule fails at the trim range's ends: calibrated against
       +23 mV at slow_cold (code 115), code frozen, +7 K and +12 mV leave
       +1.582 mV. The ten samples of recalibration_drift need corrections of
       12 mV or less, and +-23 mV is not the largest correction either.
     - high
     - The end benches calibrate 1 mV inside the trip point of code 127 or 0 found
       at the corner; the drift of the frozen end codes was measured at slow_cold,
       typ and fast_hot (0.08 to 0.09 mV a kelvin, 0.48 to 0.53 mV for 10 mV of
       supply), and the rule is now 4 K and 6 mV.
     - rows recalibration_drift (slow_cold, 10 samples) and
       recalibration_drift_end_pos (typ, the corner where both signs of each move
       stay in range, the measured worst); notes/recalibration-drift.md.
   * - D5
     - Four of the datasheet's five curves were made before the trim array was
       redrawn.
     - low
     - Made again by doc/plots.py from the run that the datasheet's table names
       (commit f106a67), the delay curve from the same netlists.
     - README section 6.
   * - D6
     - The yield row cannot see a sensor's loss: 2000 draws resolve 500 ppm, while
       99 % of thousand-column sensors needs 10 ppm of columns beyond the range.
     - medium
     - A row of the project's own at every corner: the normal tail of the model's
       raw offset (nominal trip at code 64, sigma of every device term) beyond each
       end of the range that the model bench simulates, at most 10 ppm.
     - row range_tail at every corner.
   * - D7
     - The datasheet claimed the residual without its calibration condition.
     - low
     - Sections 1 and 5 name it; section 4.3 quotes section 5's figures.
     - README sections 1, 4.3 and 5, read against the run of f106a67.
