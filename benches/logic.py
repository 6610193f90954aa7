#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py: Icarus benches of the calibration logic
# ----------------------------------------------------------------------------
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

RTL      = os.path.join(ROOT, "rtl", "shutcal_cal.sv")
TB       = os.path.join(HERE, "shutcal_cal_tb.sv")
RESET_TB = os.path.join(HERE, "shutcal_cal_reset_tb.sv")

VOTES, BITS = 5, 7
CYCLE   = VOTES + 2
DECS    = BITS * CYCLE                 # decisions from w to the last vote
READY_N = DECS + 1                     # edge that raises ready, w counted 1
HOLD    = 40                           # edges held after ready
FORCE   = 1.0e3                        # mV, a forced decision

# calibrations
SEED        = 20261226
N_ZERO      = 200                      # model draws, no noise
N_NOISE     = 200                      # model draws, the model's decision noise
N_ENDS      = 40                       # offsets across the trim range and past its ends
RESET_EVERY = 10                       # every tenth of each set resets mid-search
END_MARGIN  = 3.0                      # mV past each end of the range

# Decision noise of the noisy draws: the worst noise-to-step ratio of the five
# corners, slow (0.260 mV rms over an average step of 0.537 mV; extracted core,
# CI run of commit 70ca01c), on the design step. The noise budget over the
# slow_cold step is twice that, a pair no corner has (notes/logic-bench.md).
NOISE_TO_STEP = 0.260 / 0.537

KIND_ZERO, KIND_NOISE, KIND_VOTES = 0, 1, 2

# reset test
RESET_EDGES = 3 + READY_N + 10         # edges counted by each instance
RESET_INSTANCES = ("a", "b")

CHECKS = ("code_zero_noise", "code_noise", "near_ideal", "vote_count", "search_codes",
          "ready_cycle", "cal_until_ready", "frozen_after_ready", "reset_state",
          "restart_from_64", "known_outputs")


class BenchError(Exception):
    """The testbench could not run, or its output cannot be read."""


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------

def trip_function(offset_mv, weights_mv, half_mv, mode_mv):
    """Trip point in calibration against the code, in the testbench's order of operations."""
    weights = [float(w) for w in weights_mv]

    def trip(code):
        t = float(offset_mv)
        for i in range(BITS):
            t = t + weights[i] * (float((code >> i) & 1) - (1.0 if i == BITS - 1 else 0.0))
        t = t + mode_mv
        t = t - half_mv
        return t
    return trip


def vote_slot(bit_index, vote):
    """Decision index (edge w = 0) of a vote; bit_index 0 is the MSB."""
    return bit_index * CYCLE + 1 + vote


VOTE_SLOTS = [vote_slot(b, j) for b in range(BITS) for j in range(VOTES)]


def record(kind, offset_mv, weights_mv, half_mv, mode_mv, noise_mv, reset_edge, sar):
    trip = trip_function(offset_mv, weights_mv, half_mv, mode_mv)
    votes = [noise_mv[k] for k in VOTE_SLOTS]
    ideal = int(sar(trip, [0.0] * len(votes), votes=VOTES))
    target = ideal if kind == KIND_ZERO else int(sar(trip, votes, votes=VOTES))
    return {"kind": kind, "ideal": ideal, "target": target, "reset_edge": int(reset_edge),
            "offset": float(offset_mv), "half": float(half_mv), "mode": float(mode_mv),
            "weights": [float(w) for w in weights_mv], "noise": [float(n) for n in noise_mv]}


def vote_patterns():
    """Every order of 3 votes of 1 in 5 (kept) and of 2 (dropped)."""
    keep = [p for p in itertools.product((0, 1), repeat=VOTES) if sum(p) == 3]
    drop = [p for p in itertools.product((0, 1), repeat=VOTES) if sum(p) == 2]
    return keep + drop


def directed_noise(patterns):
    """Decisions of one calibration forced to the patterns, one a bit.

    The decisions just before and after each bit's votes are set against
    the first and last vote, so that a vote window one edge early or late
    changes the count."""
    noise = [0.0] * DECS
    for b, p in enumerate(patterns):
        for j, v in enumerate(p):
            noise[vote_slot(b, j)] = FORCE if v else -FORCE
        noise[b * CYCLE] = -FORCE if p[-1] else FORCE
        noise[b * CYCLE + CYCLE - 1] = -FORCE if p[0] else FORCE
    return noise


def build_vectors(model, seed=SEED):
    params = model.design_params()
    samples = model.draw(params, N_ZERO + N_NOISE + N_ENDS, seed)
    if len(samples) != N_ZERO + N_NOISE + N_ENDS:
        raise BenchError(f"the model drew {len(samples)} samples")
    sigma_n = NOISE_TO_STEP * float(np.mean(np.asarray(params.weights_mv) / 2.0 ** np.arange(BITS)))
    rng = np.random.default_rng(seed + 1)
    records = []

    def add(kind, sample, offset, noise, reset_edge):
        weights = [float(w) for w in sample.weights_mv]
        if len(weights) != BITS:
            raise BenchError(f"a model draw has {len(weights)} bit weights")
        r = record(kind, offset, weights, float(sample.shift_mv), float(sample.mode_mv),
                   noise, reset_edge, model.sar)
        # the testbench's trip point is the model's at every code
        trip = trip_function(r["offset"], r["weights"], r["half"], r["mode"])
        shifted = dataclasses.replace(sample, raw_mv=offset)
        if any(abs(trip(c) - model.trip_cal(shifted, c)) > 1e-9 for c in range(2 ** BITS)):
            raise BenchError("the testbench's trip point differs from the model's")
        records.append(r)

    # Mid-search resets step through every edge of the search in turn (11 is
    # prime to the 49 edges before ready).
    resets = (1 + (11 * j) % DECS for j in itertools.count())

    # model draws, no noise, then the model's decision noise
    for i in range(N_ZERO + N_NOISE):
        kind = KIND_ZERO if i < N_ZERO else KIND_NOISE
        noise = [0.0] * DECS if kind == KIND_ZERO else list(rng.normal(0.0, sigma_n, DECS))
        reset_edge = next(resets) if i % RESET_EVERY == 0 else 0
        add(kind, samples[i], float(samples[i].raw_mv), noise, reset_edge)

    # offsets spread past both ends of the range, no noise
    for i in range(N_ENDS):
        sample = samples[N_ZERO + N_NOISE + i]
        span = float(np.sum(sample.weights_mv)) / 2 + END_MARGIN
        reset_edge = next(resets) if i % RESET_EVERY == 0 else 0
        add(KIND_ZERO, sample, float(rng.uniform(-span, span)), [0.0] * DECS, reset_edge)

    # directed votes, on the first draw's weights
    patterns = vote_patterns()
    for start in range(0, len(patterns), BITS):
        chunk = patterns[start:start + BITS]
        chunk = chunk + patterns[:BITS - len(chunk)]
        add(KIND_VOTES, samples[0], 0.0, directed_noise(chunk), 0)
        code = sum(1 << (BITS - 1 - b) for b, p in enumerate(chunk) if 2 * sum(p) > VOTES)
        if records[-1]["target"] != code:
            raise BenchError(f"the model's sar gives {records[-1]['target']} for the votes of {code}")

    for r in records:
        trip = trip_function(r["offset"], r["weights"], r["half"], r["mode"])
        values = r["weights"] + r["noise"] + [r["offset"], r["half"], r["mode"]]
        if not all(math.isfinite(v) for v in values):
            raise BenchError("a vector value is not finite")
        if r["kind"] == KIND_VOTES and max(abs(trip(c)) for c in range(2 ** BITS)) > FORCE / 10:
            raise BenchError("a trip point reaches the forced decisions")
    return records


def write_vectors(path, records, hold=HOLD):
    with open(path, "w") as f:
        f.write(f"{len(records)} {hold}\n")
        for i, r in enumerate(records):
            ints = [i, r["kind"], r["ideal"], r["target"], r["reset_edge"]]
            reals = [r["offset"], r["half"], r["mode"]] + r["weights"] + r["noise"]
            f.write(" ".join(str(v) for v in ints) + " "
                    + " ".join(repr(v) for v in reals) + "\n")
        f.write("end\n")


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def run_icarus(sources, d, name, args=()):
    image = os.path.join(d, name + ".vvp")
    try:
        comp = subprocess.run(["iverilog", "-g2012", "-o", image] + list(sources),
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    with open(os.path.join(d, name + ".compile.log"), "w") as f:
        f.write(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed on {name}: {comp.stderr.strip()[:400]}")
    try:
        run = subprocess.run(["vvp", "-n", image] + list(args), capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed")
    with open(os.path.join(d, name + ".log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp {name} exited with {run.returncode}")
    return run.stdout


# ---------------------------------------------------------------------------
# Testbench output
# ---------------------------------------------------------------------------

FAIL_RE    = re.compile(r"FAIL calibration (\d+) check (\w+): .*")
RESULT_RE  = re.compile(r"result (\d+) code (\d+|[xXzZ])")
CHECKED_RE = re.compile(r"checked (\w+) (\d+)")
SUMMARY_RE = re.compile(r"summary calibrations (\d+) checks (\d+) failures (\d+)")


def parse_tb(text, records):
    """Failures of the self-checking testbench; a short or garbled run raises."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    if not lines or not SUMMARY_RE.fullmatch(lines[-1]):
        raise BenchError("the testbench printed no summary line at its end")
    fails, results, checked, summaries = [], [], {}, []
    for ln in lines:
        if m := FAIL_RE.fullmatch(ln):
            if m.group(2) not in CHECKS:
                raise BenchError(f"a failure of an unknown check: {ln}")
            fails.append((int(m.group(1)), m.group(2)))
        elif m := RESULT_RE.fullmatch(ln):
            code = int(m.group(2)) if m.group(2).isdigit() else None
            results.append((int(m.group(1)), code))
        elif m := CHECKED_RE.fullmatch(ln):
            if m.group(1) not in CHECKS or m.group(1) in checked:
                raise BenchError(f"a check named twice or unknown: {ln}")
            checked[m.group(1)] = int(m.group(2))
        elif m := SUMMARY_RE.fullmatch(ln):
            summaries.append(tuple(int(g) for g in m.groups()))
        else:
            raise BenchError(f"an unparsed testbench line: {ln[:200]}")

    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines")
    calibrations, checks, failures = summaries[0]
    if calibrations != len(records):
        raise BenchError(f"{calibrations} calibrations run of {len(records)} planned")
    if failures != len(fails):
        raise BenchError(f"the summary counts {failures} failures, {len(fails)} printed")
    if set(checked) != set(CHECKS) or sum(checked.values()) != checks:
        raise BenchError("the checks counted do not add up to the summary")

    # each check ran on every calibration it applies to
    kinds = [r["kind"] for r in records]
    n = len(records)
    need = {"code_zero_noise": kinds.count(KIND_ZERO), "code_noise": kinds.count(KIND_NOISE),
            "near_ideal": kinds.count(KIND_NOISE), "vote_count": kinds.count(KIND_VOTES),
            "restart_from_64": sum(1 for r in records if r["reset_edge"] > 0)}
    for name in CHECKS:
        want = need.get(name, n)
        if checked[name] != want or want == 0:
            raise BenchError(f"check {name} ran on {checked[name]} calibrations, not {want}")

    # the codes again, outside the testbench
    if [i for i, _ in results] != list(range(n)):
        raise BenchError("the result lines do not list every calibration in order")
    code_checks = {"code_zero_noise", "code_noise", "vote_count"}
    flagged = {i for i, c in fails if c in code_checks}
    missed = [i for i, code in results if code != records[i]["target"] and i not in flagged]
    return failures + len(missed)


INSTANCE_RE = re.compile(r"instance (\w) edges (\d+) unknown (\d+) ready (\d+)")
RESET_SUMMARY_RE = re.compile(r"summary edges (\d+) unknown (\d+)")


def parse_reset(text):
    """Unknown output bits counted by the reset test; a short or garbled run raises."""
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    instances, summaries = {}, []
    for ln in lines:
        if m := INSTANCE_RE.fullmatch(ln):
            if m.group(1) in instances:
                raise BenchError(f"instance {m.group(1)} twice")
            instances[m.group(1)] = tuple(int(g) for g in m.groups()[1:])
        elif m := RESET_SUMMARY_RE.fullmatch(ln):
            summaries.append(tuple(int(g) for g in m.groups()))
        else:
            raise BenchError(f"an unparsed reset test line: {ln[:200]}")
    if not lines or not RESET_SUMMARY_RE.fullmatch(lines[-1]) or len(summaries) != 1:
        raise BenchError("the reset test printed no summary line at its end")
    if set(instances) != set(RESET_INSTANCES):
        raise BenchError(f"reset test instances {sorted(instances)}")
    edges, unknown = summaries[0]
    if any(e != RESET_EDGES for e, _, _ in instances.values()) \
            or edges != RESET_EDGES * len(instances) \
            or unknown != sum(u for _, u, _ in instances.values()):
        raise BenchError("the reset test's counts do not add up")
    # with no unknown output, a whole calibration must have been seen
    if unknown == 0 and any(r != READY_N for _, _, r in instances.values()):
        raise BenchError(f"the reset test saw ready at {instances}, not at edge {READY_N}")
    return unknown


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def run_bench(d):
    import shutcal_model as model
    records = build_vectors(model)
    vectors = os.path.join(d, "logic_vectors.txt")
    write_vectors(vectors, records)
    text = run_icarus([TB, RTL], d, "logic_tb", ["+vectors=" + vectors])
    failures = parse_tb(text, records)
    for ln in [ln for ln in text.splitlines() if ln.startswith("FAIL")][:20]:
        print(ln, file=sys.stderr)
    return failures, len(records)


def run_reset(d):
    return parse_reset(run_icarus([RESET_TB, RTL], d, "logic_reset"))


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d or not os.path.isdir(d):
        raise SystemExit("logic: SIGNOFF_DIR is not set (run it through signoff)")
    ok = True
    try:
        failures, calibrations = run_bench(d)
        print(f"calibrations = {calibrations}")
        print(f"failures = {failures}")
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        ok = False
    try:
        print(f"unknown_outputs = {run_reset(d)}")
    except BenchError as e:
        print(f"logic: reset test: {e}", file=sys.stderr)
        ok = False
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
