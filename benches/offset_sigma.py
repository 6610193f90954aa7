#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_sigma.py: offset samples of a run against the model's sigma
# ----------------------------------------------------------------------------
import glob
import math
import os
import re
import sys

import numpy as np

USAGE = "usage: offset_sigma.py OFFSET_RUN MODEL_RUN   (folders of signoff sim --out)"


class CheckError(Exception):
    """A figure is missing or garbled."""


def printed(path, name):
    """The number of the one 'name = number' line of a log."""
    if not os.path.isfile(path):
        raise CheckError(f"no {path}")
    with open(path) as f:
        found = [l.split("=", 1)[1].strip() for l in f if "=" in l and l.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} lines give {name}")
    try:
        v = float(found[0])
    except ValueError:
        raise CheckError(f"{path}: {name} = {found[0]!r} is not a number")
    if not math.isfinite(v):
        raise CheckError(f"{path}: {name} = {v}")
    return v


def offset_samples(run):
    """offset_mv of samples 1 .. n of the offset bench; a gap or a sample without it fails."""
    logs = glob.glob(os.path.join(run, "spec", "offset", "*_sample_*", "run.log"))
    if not logs:
        raise CheckError(f"{run}: no offset samples")
    values = {}
    for path in logs:
        k = int(re.search(r"_sample_(\d+)$", os.path.dirname(path)).group(1))
        values[k] = printed(path, "offset_mv")
    missing = sorted(set(range(1, max(values) + 1)) - set(values))
    if missing:
        raise CheckError(f"{run}: samples {missing} missing")
    return np.array([values[k] for k in sorted(values)])


def model_sigma(run):
    """raw_sigma_mv of the one model run in the folder."""
    logs = glob.glob(os.path.join(run, "spec", "model", "*", "command.log"))
    if len(logs) != 1:
        raise CheckError(f"{run}: {len(logs)} model runs")
    v = printed(logs[0], "raw_sigma_mv")
    if not v > 0:
        raise CheckError(f"{logs[0]}: raw_sigma_mv = {v}")
    return v


def figures(offset_run, model_run):
    values = offset_samples(offset_run)
    if len(values) < 2:
        raise CheckError(f"{offset_run}: one sample has no sigma")
    sigma = float(np.std(values, ddof=1))
    model = model_sigma(model_run)
    return [f"offset_samples = {len(values)}", f"offset_sigma_mv = {sigma:.4f}",
            f"offset_mean_mv = {np.mean(values):.4f}", f"model_raw_sigma_mv = {model:.4f}",
            f"model_over_samples = {model / sigma:.4f}"]


def main(argv):
    if len(argv) != 3:
        print(USAGE)
        return 2
    try:
        print("\n".join(figures(argv[1], argv[2])))
    except CheckError as e:
        print(f"offset_sigma: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
