# A residual outside its bracket in one CI run

**Failure.** The whole CI run of commit d6fd79e (2026-12-25) printed residual 5 mV at
fast_hot sample 6: the final bisection found no trip point within +-5 mV, and the row
failed. The CI run of commit b1d26a9 the same day, with the same cells and benches, gave
0.76 mV as the worst at fast_hot. The commits between them changed no cell or deck.

**Not reproduced.** The calibrate bench at fast_hot, run twice here (`signoff sim
signoff/shutcal.toml calibrate --corner fast_hot`, ten samples in this checkout, and six
samples in a clean clone with an empty HOME), gave sample 6 code 59 and a residual of
0.371 mV both times. Every ngspice runs with one thread, so the cause is not a thread
race of the simulator.

**What fits the figure.** Sample 6 has a raw offset of +5.17 mV at fast_hot, just outside
the +-5 mV bracket of the final bisection. A residual of more than 5 mV is what the sample
gives if its trip point is measured at code 64 instead of the found code, that is if the
wrapper's override did not put the found code on the trim lines in that run (d_cosim
hears only the inputs that change within a transient: notes/cosim-inputs-at-tran-start.md).
This is a reading of the figure, not a shown cause.

**Change.** After the final bisection the session runs once more under the override and
reads the code from the trim lines. The bench fails the sample, with the two codes in its
message, when that code is not the one found (benches/calibrate.py, final_code, with a
pytest case). A repeat of the failure then names its cause instead of a residual.

**A second case (2026-12-26).** The CI run of commit 70ca01c (a clean clone with an empty
HOME) gave range_end_neg 0.0195 mV at slow_cold, code 8; `signoff sim signoff/shutcal.toml
end_neg --corner slow_cold` on the same commit here gave 0.0586 mV, code 8. The netlists were
not the same: this checkout's build/layout/shutcal_core.gds was older than that commit's
precharge change, and signoff extracted it as it was (notes/stale-layout-runs.md). This case
is explained. The first one is not, and stays on signoff/pending (run_to_run).
