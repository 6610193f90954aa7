#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py: the datasheet's curves from named runs
# ----------------------------------------------------------------------------
import argparse
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import shutcal_meas as meas  # noqa: E402

SIZE, DPI = (4.8, 3.0), 100
TRIM_CORNERS = ("slow_cold", "typ", "fast_hot")
DELAY_CORNERS = ("typ", "slow")


def figure_lines(path):
    """{name: value} of the 'name = number' lines of a bench's output."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.fullmatch(r"\s*(\w+) = (-?[0-9.eE+-]+)\s*", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def save(fig, out, name, source):
    fig.text(0.01, 0.01, source, fontsize=5, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(out, name), dpi=DPI)
    plt.close(fig)


# ---- Trim transfer ------------------------------------------------------------

def plot_trim(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in TRIM_CORNERS:
        _, t = meas.trim_transfer(os.path.join(run, "spec", "trim", corner))
        ax.plot(np.arange(len(t)), t * 1e3, label=corner)
    ax.set_xlabel("trim code")
    ax.set_ylabel("T(code) (mV)")
    ax.set_title("Vtrip(code) - Vtrip(64)", fontsize=8)
    ax.set_xticks([0, 32, 64, 96, 127])
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, out, "trim_transfer.png", f"extracted core, nominal devices; {run}")


# ---- Model residual distribution ----------------------------------------------

def plot_residuals(model_run, cal_run, out):
    res = np.loadtxt(os.path.join(model_run, "spec", "model", "slow", "residuals_mv.txt"))
    trans = []
    for d in sorted(glob.glob(os.path.join(cal_run, "spec", "calibrate", "slow_sample_*"))):
        fig_lines = figure_lines(os.path.join(d, "command.log"))
        if "residual_signed_mv" not in fig_lines:
            raise SystemExit(f"plots: no residual in {d}")
        trans.append(fig_lines["residual_signed_mv"])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.hist(res, bins=np.arange(-1.6, 1.61, 0.05), color="0.6",
            label=f"model, {len(res)} draws")
    for k, r in enumerate(trans):
        ax.axvline(r, color="C3", lw=1, label="transistor samples" if k == 0 else None)
    for x in (-1.5, 1.5):
        ax.axvline(x, color="k", ls="--", lw=0.8)
    ax.set_xlabel("residual offset after calibration (mV)")
    ax.set_ylabel("draws")
    ax.legend(fontsize=7)
    save(fig, out, "residual_model.png", f"slow corner; model {model_run}, transistors {cal_run}")


# ---- Delay against overdrive ----------------------------------------------------

def plot_delay(run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in DELAY_CORNERS:
        d = os.path.join(run, "spec", "delay_curve", corner)
        lines = meas.delay_curve_figures(d)
        f = {k: float(v) for k, v in (l.split(" = ") for l in lines)}
        n = len([k for k in f if k.startswith("overdrive")])
        od = [f[f"overdrive{i}_mv"] for i in range(n)]
        dly = [f[f"delay_od{i}_ns"] for i in range(n)]
        ax.semilogx(od, dly, "o-", ms=3, label=corner)
    ax.set_xlabel("overdrive (mV)")
    ax.set_ylabel("clk to q delay (ns)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    save(fig, out, "delay_overdrive.png", f"extracted core, code 64; {run}")


# ---- Code during calibration ----------------------------------------------------

def plot_code(sample_dir, out):
    plan = meas.read_plan(os.path.join(sample_dir, "plan.txt"))
    need = ["time", "v(clk)", "v(ready)"] + [f"v(ta{b})" for b in range(7)]
    wave = meas.read_wave(os.path.join(sample_dir, "powerup"), need)
    vdd, tper = meas.plan_value(plan, "vdd"), meas.plan_value(plan, "tper")
    tclk0, trel = meas.plan_value(plan, "tclk0"), meas.plan_value(plan, "trel")
    first = int(np.ceil((trel - tclk0) / tper))
    cycles, codes, ready = [], [], []
    k = first
    while tclk0 + k * tper + tper / 2 < wave["time"][-1]:
        t = tclk0 + k * tper + tper / 2
        code = sum((meas.value_at(wave, f"v(ta{b})", t) > vdd / 2) << b for b in range(7))
        cycles.append(k - first + 1)
        codes.append(code)
        ready.append(meas.value_at(wave, "v(ready)", t) > vdd / 2)
        k += 1
    fig, ax = plt.subplots(figsize=SIZE)
    ax.step(cycles, codes, where="post", label="trim code")
    r = next((c for c, y in zip(cycles, ready) if y), None)
    if r is not None:
        ax.axvline(r, color="C3", ls="--", lw=0.8, label=f"ready (cycle {r})")
    ax.set_xlabel("clock cycle after reset release")
    ax.set_ylabel("trim code")
    ax.set_yticks([0, 32, 64, 96, 127])
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, out, "calibration_code.png", f"extracted core, logic acting; {sample_dir}")


def main():
    ap = argparse.ArgumentParser(description="datasheet curves from named runs")
    ap.add_argument("--trim", required=True, help="signoff --out folder of the trim runs")
    ap.add_argument("--delay", required=True, help="signoff --out folder of the delay_curve runs")
    ap.add_argument("--model", required=True, help="signoff --out folder of the model run at slow")
    ap.add_argument("--calibrate", required=True, help="signoff --out folder of calibrate at slow")
    ap.add_argument("--out", default=HERE)
    a = ap.parse_args()
    plot_trim(a.trim, a.out)
    plot_delay(a.delay, a.out)
    plot_residuals(a.model, a.calibrate, a.out)
    plot_code(os.path.join(a.calibrate, "spec", "calibrate", "slow_sample_1"), a.out)


if __name__ == "__main__":
    main()
