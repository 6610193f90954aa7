# The series-switch Ron bound was a goal that no run measured

**Seen.** The first whole CI run (`.ci/run` on a clean clone, 2026-12-25, 1487 s) ended
SIGNOFF FAIL: every spec row was met or on signoff/pending (spec OPEN, function_typ met,
the planted fault caught), but the goals check erred: "this run measured no figure
tgsw_ron.ron_ohm", with the note "not run, as no row uses them: tgsw_ron".

**Cause.** signoff/shutcal.toml bounded the series input switch's on-resistance (the
architecture's 2 kOhm budget at slow_cold) by a [[goal]] on the figure of the bench
`tgsw_ron`. A goal bounds figures of the run, and signoff runs only the benches that a row
uses, so the bench never ran and the goal had nothing to judge. `signoff sim ... tgsw_ron`
runs the bench on request, which is why the bound had looked sound while designing.

**Fix.** The bound is now a [[spec]] row of the project's own configuration (`tgsw_ron`,
at most 2000 Ohm, every corner), so the whole run runs the bench and judges it; no bound
changed. `signoff sim signoff/shutcal.toml tgsw_ron --corner slow_cold`: 1061.6 Ohm, met.
