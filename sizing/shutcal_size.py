#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# shutcal_size.py: region search of the comparator core sizes
# ----------------------------------------------------------------------------
"""Region search of the shutcal core sizes; the cells/ folder is only read."""
import argparse
import concurrent.futures
import csv
import glob
import hashlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SizingError(Exception):
    """A configuration, template or box the sizer cannot use."""


class EvaluationError(Exception):
    """A simulation result that cannot be turned into figures."""


# ============================================================================
# Legal sizes
# ============================================================================

# sg13_lv MOS as the kit's Magic generator draws them (notes/sizer-grid.md).
# Sizes go on 10 nm, not the 5 nm of the kit's DRC: the generator rounds a
# finger up to 10 nm and lvs then fails.
GRID_UM   = 0.01
L_MIN_UM  = 0.13
WF_MIN_UM = 0.15
WF_MAX_UM = 28.0
L_MAX_UM  = 28.0

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def on_grid(value, step, how="near"):
    """value (um) on multiples of step; how is near, up or down."""
    k = value / step
    k = {"near": round(k), "up": math.ceil(k - 1e-9), "down": math.floor(k + 1e-9)}[how]
    return round(k * step, 6)


def legal_limits(var):
    """(least, greatest, step) of a variable's legal values, in um."""
    if var.param == "l":
        return L_MIN_UM, L_MAX_UM, GRID_UM
    if var.param == "wf":
        return WF_MIN_UM, WF_MAX_UM, GRID_UM
    if var.param == "w":
        return WF_MIN_UM * var.ng, WF_MAX_UM * var.ng, GRID_UM * var.ng
    raise SizingError(f"{var.name}: param must be w, wf or l, not {var.param!r}")


def audit_box(variables, box):
    """Clamp a proposed box to legal sizes: {name: (lo, hi)} and notes of each change."""
    legal, notes = {}, []
    for name, (lo, hi) in box.items():
        var = variables[name]
        least, greatest, step = legal_limits(var)
        if lo > hi:
            notes.append(f"{name}: bounds {lo:g}..{hi:g} swapped")
            lo, hi = hi, lo
        a = on_grid(max(lo, least), step, "up")
        b = on_grid(min(hi, greatest), step, "down")
        if abs(a - lo) > 1e-9 or abs(b - hi) > 1e-9:
            notes.append(f"{name}: {lo:g}..{hi:g} um clamped to {a:g}..{b:g} um "
                         f"({var.param} from {least:g} to {greatest:g} um on {step:g} um)")
        if a > b:
            a = b = on_grid(min(max((lo + hi) / 2, least), greatest), step)
            notes.append(f"{name}: no legal value inside the box; held at {a:g} um")
        legal[name] = (a, b)
    return legal, notes


def legal_value(var, value, box=None):
    """The legal size nearest to value, inside box (lo, hi) if given."""
    least, greatest, step = legal_limits(var)
    if box is not None:
        least, greatest = max(least, box[0]), min(greatest, box[1])
    return on_grid(min(max(value, least), greatest), step)


# ============================================================================
# Cells
# ============================================================================

SIZE_RE = re.compile(r"^([-+0-9.eE]+)([unpm]?)$")
SCALE_UM = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3, "": 1e6}


def parse_size(text):
    """'8.4u' -> 8.4 (um); a bare number is in metres."""
    m = SIZE_RE.match(text.strip().lower())
    if not m:
        raise SizingError(f"not a size: {text!r}")
    return float(m.group(1)) * SCALE_UM[m.group(2)]


def format_size(um):
    return f"{um:.3f}".rstrip("0").rstrip(".") + "u"


def parse_device(line):
    """A kit MOS instance line -> (name, nodes, model, {param: text}), else None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    for i, w in enumerate(words[1:], 1):
        if w.lower() in MOS_MODELS:
            params = {}
            for p in words[i + 1:]:
                if "=" not in p:
                    raise SizingError(f"unparsed parameter {p!r} in: {line.strip()}")
                k, v = p.split("=", 1)
                params[k.lower()] = v
            return words[0], words[1:i], w.lower(), params
    return None


class Cell:
    """One cell file: its lines and its kit MOS instances."""

    def __init__(self, path):
        self.path = path
        self.name = os.path.splitext(os.path.basename(path))[0]
        with open(path) as f:
            self.lines = f.read().split("\n")
        self.devices = {}
        for i, line in enumerate(self.lines):
            dev = parse_device(line)
            if dev is None:
                continue
            if i + 1 < len(self.lines) and self.lines[i + 1].lstrip().startswith("+"):
                raise SizingError(f"{path}: {dev[0]} continues on the next line; the sizer needs one line")
            self.devices[dev[0].lower()] = (i, dev)
        for name, (_, (_, _, _, params)) in self.devices.items():
            for key in ("ng", "m"):
                try:
                    n = float(params.get(key, "1"))
                except ValueError:
                    n = 0.5
                if n < 1 or n != int(n):
                    raise SizingError(f"{path}: {name} has {key}={params.get(key)}, not a whole number of at least 1")

    def capacitors(self):
        """Trim fingers: NMOS with the gate on dip or din and drain tied to source."""
        out = [n for n, (_, (_, nodes, model, _)) in self.devices.items()
               if model == "sg13_lv_nmos" and len(nodes) == 4
               and nodes[1].lower() in ("dip", "din") and nodes[0] == nodes[2]]
        if not out:
            raise SizingError(f"{self.path}: no trim fingers (gate on dip or din, drain on source)")
        return out

    def set_param(self, device, key, text):
        i, (name, nodes, model, params) = self.devices[device]
        params = dict(params)
        params[key] = text
        self.lines[i] = " ".join([name] + nodes + [model] + [f"{k}={v}" for k, v in params.items()])
        self.devices[device] = (i, (name, nodes, model, params))

    def text(self):
        return "\n".join(self.lines)


class Variable:
    def __init__(self, spec):
        self.name = spec["name"]
        self.cell = spec["cell"]
        self.devices = spec["devices"]
        self.param = spec["param"]
        self.ng = None
        if self.param not in ("w", "wf", "l"):
            raise SizingError(f"{self.name}: param must be w, wf or l")

    def device_names(self, cell):
        if self.devices == "capacitors":
            return cell.capacitors()
        names = [d.lower() for d in self.devices]
        for d in names:
            if d not in cell.devices:
                raise SizingError(f"{self.name}: no device {d} in {cell.path}")
        return names

    def read(self, cells):
        """The template's value; every device of the variable must agree."""
        cell = cells[self.cell]
        values, ngs = set(), set()
        for d in self.device_names(cell):
            params = cell.devices[d][1][3]
            ng = int(float(params.get("ng", "1")))
            w, l = parse_size(params["w"]), parse_size(params["l"])
            ngs.add(ng)
            values.add(round({"w": w, "wf": w / ng, "l": l}[self.param], 6))
        if len(values) != 1:
            raise SizingError(f"{self.name}: devices disagree in {cell.path}: {sorted(values)}")
        if self.param == "w" and len(ngs) != 1:
            raise SizingError(f"{self.name}: devices have different finger counts {sorted(ngs)}")
        self.ng = ngs.pop() if self.param == "w" else None
        return values.pop()

    def write(self, cells, value):
        cell = cells[self.cell]
        for d in self.device_names(cell):
            params = cell.devices[d][1][3]
            ng = int(float(params.get("ng", "1")))
            if self.param == "l":
                cell.set_param(d, "l", format_size(value))
            elif self.param == "w":
                cell.set_param(d, "w", format_size(value))
            else:
                cell.set_param(d, "w", format_size(value * ng))


def load_cells(folder):
    cells = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.spice"))):
        cells[os.path.splitext(os.path.basename(path))[0]] = Cell(path)
    return cells


def add_allowance(cell, allowance_ff):
    """Capacitors on dip and din before the input cell's .ends."""
    head = next((l for l in cell.lines if l.lower().startswith(".subckt")), None)
    if head is None or not {"dip", "din", "vss"} <= set(head.lower().split()[2:]):
        raise SizingError(f"{cell.path}: no .subckt with dip, din and vss for the allowance")
    ends = [i for i, l in enumerate(cell.lines) if l.lower().startswith(".ends")]
    if len(ends) != 1:
        raise SizingError(f"{cell.path}: expected one .ends")
    cell.lines[ends[0]:ends[0]] = [
        f"* extraction allowance of the sizer, not a device: {allowance_ff:g} fF a node",
        f"c_alloc_dip dip vss {allowance_ff:g}f",
        f"c_alloc_din din vss {allowance_ff:g}f"]


def write_candidate(template_dir, folder, variables, point, allowance_ff, title):
    """Copy the template cells to folder with point's sizes and the allowance."""
    if allowance_ff < 10:
        raise SizingError(f"allowance {allowance_ff:g} fF: at least 10 fF a node until the core is drawn")
    os.makedirs(folder, exist_ok=True)
    cells = load_cells(template_dir)
    for name, value in point.items():
        variables[name].write(cells, value)
    if "shutcal_input" not in cells:
        raise SizingError(f"{template_dir}: no shutcal_input.spice for the allowance")
    add_allowance(cells["shutcal_input"], allowance_ff)
    for name, cell in cells.items():
        with open(os.path.join(folder, name + ".spice"), "w") as f:
            if name in {v.cell for v in variables.values()} or name == "shutcal_input":
                f.write(f"* sizer candidate, {title} (generated by sizing/shutcal_size.py)\n")
            f.write(cell.text())


# ============================================================================
# Figures and penalties
# ============================================================================

# residual = step_max / 2 + mode term + sigma_n / 1.875, at fast_hot; a vote of
# five acts as one decision with 1/1.875 of the noise (notes/sizer-grid.md)
MODE_TERM_MV = 0.3
VOTE_GAIN    = 1.875


def residual_estimate(step_max_mv, noise_mv):
    return step_max_mv / 2 + MODE_TERM_MV + noise_mv / VOTE_GAIN


def penalties(figures, targets):
    """(total, {figure: weighted penalty}); each zero when its target is met."""
    parts = {}
    for t in targets:
        name = t["figure"]
        if name not in figures or not math.isfinite(figures[name]):
            raise EvaluationError(f"no figure {name} for its target")
        x, w = figures[name], t.get("weight", 1.0)
        if "max" in t:
            p = max(0.0, (x - t["max"]) / t["max"])
        else:
            p = max(0.0, (t["min"] - x) / t["min"])
        parts[name] = w * p
    return sum(parts.values()), parts


def finite(text, what):
    try:
        v = float(text)
    except ValueError:
        raise EvaluationError(f"{what}: {text!r} is not a number")
    if not math.isfinite(v):
        raise EvaluationError(f"{what}: {text}")
    return v


def summary_figures(text, bench, corner):
    """name=value pairs of signoff's result line 'BENCH CORNER: a=1, b=2'."""
    lines = [l for l in text.split("\n") if l.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise EvaluationError(f"{bench} {corner}: {len(lines)} result lines from signoff")
    body = lines[0].split(":", 1)[1].strip()
    pairs = {}
    for item in body.split(", "):
        if "=" not in item:
            raise EvaluationError(f"{bench} {corner}: {body}")
        k, v = item.split("=", 1)
        pairs[k.strip()] = v.strip()
    return pairs


FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def sample_figures(out, job, samples):
    """Per-sample figures from the run logs, checked against signoff's statistic."""
    name = job["figures"][0]
    values = []
    for k in range(1, samples + 1):
        runs = glob.glob(os.path.join(out, "spec", job["bench"], f"*sample_{k}"))
        if len(runs) != 1:
            raise EvaluationError(f"{job['bench']}: {len(runs)} run folders for sample {k}")
        log = os.path.join(runs[0], "run.log")
        if not os.path.isfile(log):
            raise EvaluationError(f"{job['bench']} sample {k}: no run.log")
        found = [m.group(2) for m in map(FIGURE_RE.match, open(log).read().split("\n"))
                 if m and m.group(1) == name]
        if not found:
            raise EvaluationError(f"{job['bench']} sample {k}: no {name} in run.log")
        values.append(finite(found[-1], f"{job['bench']} sample {k} {name}"))
    sigma = float(np.std(values, ddof=1))

    table = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(table):
        raise EvaluationError(f"{job['bench']}: no values.csv")
    with open(table) as f:
        rows = [r for r in csv.DictReader(f) if r.get("row") == job["row"]]
    if len(rows) != 1 or f"of {samples} samples" not in rows[0].get("where", ""):
        raise EvaluationError(f"{job['bench']}: signoff has no {job['row']} over {samples} samples")
    reported = finite(rows[0].get("value", ""), f"{job['row']} in values.csv")
    if abs(reported - sigma) > 1e-4 * max(1.0, abs(sigma)):
        raise EvaluationError(f"{job['row']}: signoff's {reported:g} against {sigma:g} from the logs")
    return {job["sigma_as"]: sigma, name.replace("_mv", "_min_mv"): min(values),
            name.replace("_mv", "_max_mv"): max(values)}


def read_job(job, out, rc, text, samples):
    # signoff sim exits with 1 both when a run fails and when a row's figure
    # misses its limit; only the second is a figure
    rows = [l for l in text.split("\n") if l.startswith("row ")]
    if any("not measured" in l for l in rows):
        raise EvaluationError(f"{job['bench']}: " + next(l for l in rows if "not measured" in l))
    if rc != 0 and not (rc == 1 and any(", missed" in l for l in rows)):
        raise EvaluationError(f"{job['bench']}: signoff sim exited with {rc}")
    if job.get("samples"):
        return sample_figures(out, job, samples)
    pairs = summary_figures(text, job["bench"], job["corner"])
    figures = {}
    for name in job["figures"]:
        if name not in pairs:
            raise EvaluationError(f"{job['bench']} {job['corner']}: no figure {name}")
        figures[name] = finite(pairs[name], f"{job['bench']} {job['corner']} {name}")
    return figures


def derived_figures(figures):
    out = dict(figures)
    if "step_max_mv" in out and "noise_mv" in out:
        out["residual_mv"] = residual_estimate(out["step_max_mv"], out["noise_mv"])
    return out


# ============================================================================
# Simulations
# ============================================================================

def run_signoff(cmd, log_path):
    """Run one signoff sim; (exit code, output, CPU seconds of it and its children)."""
    with open(log_path, "w") as log:
        log.write("$ " + " ".join(shlex.quote(c) for c in cmd) + "\n")
        log.flush()
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        text = proc.stdout.read()
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        log.write(text)
        log.write(f"\n# exit {proc.returncode}, {cpu:.1f} CPU seconds\n")
    return proc.returncode, text, cpu


class Evaluator:
    """Writes candidates, runs their jobs on a few workers, reads and scores them."""

    def __init__(self, setup, variables, log, runner=run_signoff):
        self.setup = setup
        self.variables = variables
        self.log = log
        self.runner = runner
        self.workers = setup["workers"]

    def command(self, job, cell_dir, out, samples, cores):
        # --schematic: the candidate's cells, not the drawn core's extraction; the
        # allowance on dip and din stands in for the wiring
        cmd = ["signoff", "sim", self.setup["config"], job["bench"], "--schematic",
               "-D", f"cell_dir={cell_dir}", "--out", out, "-j", str(cores)]
        if job.get("samples"):
            cmd += ["--samples", str(samples)]
        else:
            cmd += ["--corner", job["corner"]]
        return cmd

    def run(self, entries, samples=None, serial=False):
        """entries: dicts with label, point, folder, template. Returns them scored."""
        jobs = self.setup["job"]
        tasks = []
        for e in entries:
            e.update(status="ok", figures={}, parts={}, penalty=math.inf, cpu_s=0.0, reason="")
            try:
                write_candidate(e["template"], os.path.join(e["folder"], "cells"), self.variables,
                                e["point"], self.setup["allowance_ff"], e["label"])
            except (SizingError, OSError) as err:
                e.update(status="failed", reason=f"candidate: {err}")
                continue
            for job in jobs:
                n = samples if samples else job.get("samples", 0)
                out = os.path.join(e["folder"], job["bench"])
                cores = self.workers if serial else 1
                cmd = self.command(job, os.path.relpath(os.path.join(e["folder"], "cells"), ROOT),
                                   os.path.relpath(out, ROOT), n, cores)
                tasks.append((e, job, out, n, cmd))

        def one(task):
            e, job, out, n, cmd = task
            rc, text, cpu = self.runner(cmd, out + ".log")
            return rc, text, cpu

        if serial:
            results = [one(t) for t in tasks]
        else:
            with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
                results = list(pool.map(one, tasks))

        for (e, job, out, n, cmd), (rc, text, cpu) in zip(tasks, results):
            e["cpu_s"] += cpu
            if e["status"] != "ok":
                continue
            try:
                e["figures"].update(read_job(job, out, rc, text, n))
            except (EvaluationError, OSError) as err:
                e.update(status="failed", reason=str(err))
        for e in entries:
            if e["status"] == "ok":
                try:
                    e["figures"] = derived_figures(e["figures"])
                    e["penalty"], e["parts"] = penalties(e["figures"], self.setup["target"])
                except EvaluationError as err:
                    e.update(status="failed", reason=str(err))
            if e["status"] != "ok":
                e["penalty"], e["parts"] = math.inf, {}
            self.log.evaluation(e)
        return entries


# ============================================================================
# Search
# ============================================================================

def region_search(objective, lo, hi, start, legalise, budget, initial=8, batch=4, seed=1):
    """Bounded search in the box [lo, hi] with a fixed seed.

    objective(list of points) -> list of penalties (inf for a failed point).
    legalise(point) -> the legal point nearest to it, inside the box.
    A Latin hypercube of `initial` points (the first is start), then batches
    drawn about the best point so far with a radius that grows on success and
    shrinks otherwise; it stops at `budget` distinct points or when the radius
    falls below the grid. Returns (best point, best value, history).
    """
    lo, hi = np.asarray(lo, float), np.asarray(hi, float)
    free = hi > lo
    d = int(free.sum())
    span = np.where(free, hi - lo, 1.0)
    rng = np.random.default_rng(seed)
    seen, history = set(), []

    def key(x):
        return tuple(np.round(x, 6))

    def from_unit(u):
        x = lo.copy()
        x[free] = lo[free] + np.clip(u, 0.0, 1.0) * span[free]
        return legalise(x)

    def evaluate(points):
        values = objective(points)
        for x, v in zip(points, values):
            seen.add(key(x))
            history.append((x, v))
        return values

    first = [legalise(np.asarray(start, float))]
    n0 = min(initial, budget) - 1
    if d and n0 > 0:
        cube = np.empty((n0, d))
        for j in range(d):
            cube[:, j] = (rng.permutation(n0) + rng.random(n0)) / n0
        for u in cube:
            x = from_unit(u)
            if key(x) not in {key(p) for p in first}:
                first.append(x)
    evaluate(first)

    best_x, best_v = min(history, key=lambda h: h[1])
    # radius in box units; below half the finest grid step nothing new is reached
    sigma = 0.2
    steps = np.asarray(getattr(legalise, "steps", np.full(len(lo), 1e-6)), float)
    sigma_min = 0.5 * float(np.min(steps[free] / span[free])) if d else 1.0
    while d and len(seen) < budget and sigma >= sigma_min:
        want = min(batch, budget - len(seen))
        proposals, keys = [], set()
        u_best = (best_x[free] - lo[free]) / span[free]
        for _ in range(200):
            if len(proposals) == want:
                break
            x = from_unit(u_best + sigma * rng.standard_normal(d))
            if key(x) not in seen and key(x) not in keys:
                proposals.append(x)
                keys.add(key(x))
        if not proposals:
            sigma *= 0.5
            continue
        values = evaluate(proposals)
        i = int(np.argmin(values))
        if values[i] < best_v:
            best_x, best_v = proposals[i], values[i]
            sigma = min(1.5 * sigma, 0.5)
        else:
            sigma *= 0.6
    return best_x, best_v, history


# ============================================================================
# Log
# ============================================================================

class Log:
    """size.log: '#' lines of setup and rounds, then one line an evaluation."""

    def __init__(self, path, names):
        self.path = path
        self.names = names
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.file = open(path, "w")

    def note(self, text):
        for line in text.split("\n"):
            self.file.write(f"# {line}\n")
        self.file.flush()

    def evaluation(self, e):
        fields = [f"round={e['round']}", f"eval={e['index']}", f"status={e['status']}",
                  f"penalty={e['penalty']:.4f}" if math.isfinite(e["penalty"]) else "penalty=inf"]
        fields += [f"{k}={v:.5g}" for k, v in e["figures"].items()]
        fields += [f"p_{k}={v:.4f}" for k, v in e["parts"].items()]
        fields += [f"{n}={e['point'][n]:g}" for n in self.names]
        fields += [f"cpu_s={e['cpu_s']:.0f}", f"dir={os.path.relpath(e['folder'], ROOT)}"]
        if e["status"] != "ok":
            fields.append("reason=" + e["reason"].replace("\n", " "))
        self.file.write(" ".join(fields) + "\n")
        self.file.flush()


# ============================================================================
# Rounds
# ============================================================================

# what the jobs read besides the candidate cells
FINGERPRINT_FILES = ["sizing/*.sp", "sizing/*.toml", "benches/delay.sp", "benches/energy.sp",
                     "benches/offset.sp", "benches/noise.sp", "benches/shutcal_fixture.inc",
                     "benches/trip_bisect.ctl", "benches/step_input.ctl", "benches/shutcal_meas.py",
                     "cells/shutcal.spice", "signoff/shutcal.toml", "signoff/shutcal.limits.toml"]


def fingerprint(patterns=FINGERPRINT_FILES, root=ROOT):
    h = hashlib.sha256()
    for pattern in patterns:
        for path in sorted(glob.glob(os.path.join(root, pattern))):
            h.update(os.path.relpath(path, root).encode())
            h.update(open(path, "rb").read())
    return h.hexdigest()[:12]


def load_setup(path):
    with open(path, "rb") as f:
        setup = tomllib.load(f)
    for key in ("config", "allowance_ff", "workers", "variable", "target", "job", "round"):
        if key not in setup:
            raise SizingError(f"{path}: no {key}")
    if setup["allowance_ff"] < 10:
        raise SizingError(f"{path}: allowance_ff must be at least 10")
    for job in setup["job"]:
        if job.get("samples") and not (job.get("row") and job.get("sigma_as")):
            raise SizingError(f"{path}: job {job['bench']} has samples but no row or sigma_as")
        if not job.get("samples") and not job.get("corner"):
            raise SizingError(f"{path}: job {job['bench']} has no corner")
    return setup


class Sizer:
    def __init__(self, setup, out, runner=run_signoff, command="", cells=os.path.join(ROOT, "cells"),
                 log_name="size.log"):
        self.setup = setup
        self.out = out
        self.cells = cells
        self.variables = {v["name"]: Variable(v) for v in setup["variable"]}
        self.names = list(self.variables)
        self.log = Log(os.path.join(out, log_name), self.names)
        self.evaluator = Evaluator(setup, self.variables, self.log, runner)
        self.best = None
        self.count = 0
        self.log.note("sizing log of shutcal, generated by sizing/shutcal_size.py; do not edit")
        if command:
            self.log.note(f"command: {command}")
        self.fingerprint = fingerprint()
        self.log.note(f"benches and configuration fingerprint {self.fingerprint}; "
                      f"allowance {setup['allowance_ff']:g} fF on each of dip and din; "
                      f"{setup['workers']} workers")
        self.log.note("targets: " + ", ".join(
            f"{t['figure']} {'<=' if 'max' in t else '>='} {t.get('max', t.get('min'))}"
            + (f" (weight {t['weight']:g})" if t.get("weight", 1) != 1 else "") for t in setup["target"]))

    def template(self, folder):
        """Copy the cells into folder and read every variable's template value."""
        os.makedirs(folder, exist_ok=True)
        for path in glob.glob(os.path.join(self.cells, "*.spice")):
            shutil.copy(path, folder)
        cells = load_cells(folder)
        return {n: v.read(cells) for n, v in self.variables.items()}

    def round_box(self, spec, previous):
        if "box" in spec:
            return {n: tuple(b) for n, b in spec["box"].items()}
        if previous is None or self.best is None:
            raise SizingError("a round with shrink needs an earlier round")
        box = {}
        for n, (lo, hi) in previous.items():
            half = spec["shrink"] * (hi - lo) / 2
            box[n] = (self.best["point"][n] - half, self.best["point"][n] + half)
        return box

    def run(self):
        previous = None
        for r, spec in enumerate(self.setup["round"], 1):
            folder = os.path.join(self.out, f"r{r}")
            template = os.path.join(folder, "template")
            base = self.template(template)
            proposed = self.round_box(spec, previous)
            unknown = set(proposed) - set(self.variables)
            if unknown:
                raise SizingError(f"round {r}: unknown variables {sorted(unknown)}")

            # the template's own sizes go through the audit too
            full = {n: proposed.get(n, (base[n], base[n])) for n in self.names}
            box, notes = audit_box(self.variables, full)
            self.log.note(f"round {r}: template {os.path.relpath(self.cells, ROOT)}/ as of the round's start "
                          f"(copied to {os.path.relpath(template, ROOT)}), "
                          f"fingerprint {fingerprint(['*.spice'], template)}")
            self.log.note(f"round {r} box: " + ", ".join(f"{n} {box[n][0]:g}..{box[n][1]:g}" for n in proposed))
            for note in notes:
                self.log.note(f"round {r} audit: {note}")
            self.log.note(f"round {r} fixed: " + ", ".join(f"{n} {box[n][0]:g}" for n in self.names
                                                             if n not in proposed))
            self.search_round(r, spec, box, base, folder)
            previous = {n: box[n] for n in proposed}
        return self.best

    def search_round(self, r, spec, box, base, folder):
        """Round r inside box, from the best point so far or the template's sizes."""
        names = self.names
        lo = np.array([box[n][0] for n in names])
        hi = np.array([box[n][1] for n in names])
        start_point = self.best["point"] if self.best else base
        start = np.array([start_point[n] for n in names])
        template = os.path.join(folder, "template")

        def legalise(x):
            return np.array([legal_value(self.variables[n], v, (lo[i], hi[i])) for i, (n, v) in enumerate(zip(names, x))])
        legalise.steps = np.array([legal_limits(self.variables[n])[2] for n in names])

        def objective(points):
            entries = []
            for x in points:
                self.count += 1
                entries.append(dict(round=r, index=self.count, label=f"round {r}, evaluation {self.count}",
                                    point=dict(zip(names, map(float, x))), template=template,
                                    folder=os.path.join(folder, f"e{self.count:03d}")))
            now = fingerprint()
            if now != self.fingerprint:
                self.log.note(f"benches or configuration changed before evaluation {entries[0]['index']}: "
                              f"fingerprint {now}")
                self.fingerprint = now
            self.evaluator.run(entries)
            for e in entries:
                if e["status"] == "ok" and (self.best is None or e["penalty"] < self.best["penalty"]):
                    self.best = e
            return [e["penalty"] for e in entries]

        region_search(objective, lo, hi, start, legalise, spec["evaluations"],
                      spec.get("initial", 8), spec.get("batch", self.setup["workers"]), spec.get("seed", 1))

    def confirm(self):
        """The best point again, with the full mismatch samples, one job at a time."""
        if self.best is None:
            self.log.note("confirm: no evaluation succeeded; nothing to confirm")
            return None
        self.count += 1
        e = dict(round="confirm", index=self.count, label="confirming run",
                 point=dict(self.best["point"]), template=self.best["template"],
                 folder=os.path.join(self.out, "confirm"))
        self.log.note(f"confirm: evaluation {self.best['index']} again with "
                      f"{self.setup['confirm_samples']} offset samples")
        self.evaluator.run([e], samples=self.setup["confirm_samples"], serial=True)
        return e

    def take_best(self, path):
        """The best evaluation of an earlier log, with its round's template."""
        ok = [e for e in read_evaluations(path) if e.get("status") == "ok"]
        if not ok:
            raise SizingError(f"{path}: no evaluation succeeded")
        best = min(ok, key=lambda e: e["penalty"])
        missing = [n for n in self.names if not isinstance(best.get(n), float)]
        if missing:
            raise SizingError(f"{path}: evaluation {best['eval']:g} has no {', '.join(missing)}")
        template = os.path.join(ROOT, os.path.dirname(best["dir"]), "template")
        if not os.path.isdir(template):
            raise SizingError(f"no template folder {template}")
        self.best = dict(index=int(best["eval"]), round=best["round"], penalty=best["penalty"],
                         point={n: best[n] for n in self.names}, template=template)
        self.count = int(max(e["eval"] for e in read_evaluations(path)))
        self.log.note(f"from {os.path.relpath(path, ROOT)}: evaluation {self.best['index']}, "
                      f"penalty {best['penalty']:.4f}, {best['dir']}")
        return self.best


# ============================================================================
# Summary
# ============================================================================

def read_evaluations(path):
    """Evaluation lines of a log -> list of {field: float or text}."""
    out = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.startswith("round="):
                continue
            head, _, reason = line.rstrip("\n").partition(" reason=")
            fields = {}
            for word in head.split():
                if "=" not in word:
                    raise SizingError(f"{path}:{n}: not key=value: {word!r}")
                k, v = word.split("=", 1)
                try:
                    fields[k] = float(v)
                except ValueError:
                    fields[k] = v
            fields["reason"] = reason
            out.append(fields)
    return out


def met(e, t):
    x = e.get(t["figure"])
    if not isinstance(x, float) or not math.isfinite(x):
        return False
    return x <= t["max"] if "max" in t else x >= t["min"]


def summary(path, targets):
    """Best point, best figure of each target, and targets never met together."""
    evals = read_evaluations(path)
    ok = [e for e in evals if e.get("status") == "ok"]
    lines = [f"{len(evals)} evaluations: {len(ok)} ok, {len(evals) - len(ok)} failed"]
    if not ok:
        return lines
    best = min(ok, key=lambda e: e["penalty"])
    label = best["round"] if isinstance(best["round"], str) else f"round {best['round']:g}"
    lines.append(f"best: {label} evaluation {best['eval']:g}, penalty {best['penalty']:.4f}, "
                 f"{best['dir']}")
    for t in targets:
        name, sense = t["figure"], ("max" if "max" in t else "min")
        values = [e[name] for e in ok if isinstance(e.get(name), float)]
        if not values:
            lines.append(f"  {name:16s} no figure in any evaluation")
            continue
        reach = min(values) if sense == "max" else max(values)
        lines.append(f"  {name:16s} {'<=' if sense == 'max' else '>='} {t[sense]:<6g} best {reach:<10.5g} "
                     f"at the best point {best.get(name, float('nan')):<10.5g} met by {sum(met(e, t) for e in ok)}")
    never = [t for t in targets if not any(met(e, t) for e in ok)]
    some = [t for t in targets if t not in never]
    apart = [(a["figure"], b["figure"]) for i, a in enumerate(some) for b in some[i + 1:]
             if not any(met(e, a) and met(e, b) for e in ok)]
    lines.append("never met: " + (", ".join(t["figure"] for t in never) or "none"))
    lines.append("met, but never together: " + (", ".join(f"{a} and {b}" for a, b in apart) or "none"))
    lines.append(f"all targets met by {sum(all(met(e, t) for t in targets) for e in ok)}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="Region search of the shutcal core sizes.")
    ap.add_argument("--search", default="sizing/search.toml")
    ap.add_argument("--out", default="build/size")
    ap.add_argument("--workers", type=int)
    ap.add_argument("--no-confirm", action="store_true")
    ap.add_argument("--summary", metavar="LOG", help="summarise a log and run nothing")
    ap.add_argument("--confirm", metavar="LOG", help="only the confirming run of a log's best point")
    args = ap.parse_args(argv)

    setup = load_setup(os.path.join(ROOT, args.search))
    if args.summary:
        print("\n".join(summary(args.summary, setup["target"])))
        return 0
    if args.workers:
        setup["workers"] = args.workers
    out = os.path.join(ROOT, args.out)
    command = "python3 sizing/shutcal_size.py " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))
    if args.confirm:
        sizer = Sizer(setup, out, command=command, log_name="confirm.log")
        sizer.take_best(os.path.join(ROOT, args.confirm))
        e = sizer.confirm()
        print(f"size: confirming run {e['status']}, penalty {e['penalty']:.4f}; "
              f"log {os.path.relpath(sizer.log.path, ROOT)}")
        return 0 if e["status"] == "ok" else 1

    sizer = Sizer(setup, out, command=command)
    start = time.time()
    best = sizer.run()
    if not args.no_confirm:
        sizer.confirm()
    sizer.log.note(f"{sizer.count} evaluations, {time.time() - start:.0f} s wall")
    if best is None:
        print("size: no evaluation succeeded (see the log)")
        return 1
    print(f"size: best evaluation {best['index']} (round {best['round']}), penalty {best['penalty']:.4f}; "
          f"log {os.path.relpath(sizer.log.path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
