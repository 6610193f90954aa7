#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py: calibration logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

CORNERS = ("slow", "fast")
NUM_CORES = 2
PLATFORM, DESIGN = "ihp-sg13g2", "shutcal_cal"
SLACK_LIMIT_NS = 1e3      # larger slacks are the timer's infinity (no timed path)


class ReportError(Exception):
    pass


# ---- Report parsers ----------------------------------------------------------

def parse_corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from corner_report.tcl."""
    slack, corner = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        m = re.fullmatch(r"corner (\S+)", line)
        if m:
            corner = m.group(1)
            continue
        m = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line)
        if not m or corner is None:
            raise ReportError(f"corner slack report, line {number}: '{line}' not understood")
        value = float(m.group(2))
        if abs(value) >= SLACK_LIMIT_NS:
            raise ReportError(f"corner {corner}: {m.group(1)} slack {value} ns means no timed path")
        key = (corner, m.group(1))
        if key in slack:
            raise ReportError(f"corner {corner}: {m.group(1)} slack given twice")
        slack[key] = value
    missing = [f"{c} {s}" for c in corners for s in ("max", "min") if (c, s) not in slack]
    if missing:
        raise ReportError("corner slack report lacks " + ", ".join(missing))
    extra = sorted({c for c, _ in slack} - set(corners))
    if extra:
        raise ReportError("corner slack report has unknown corners " + ", ".join(extra))
    setup = min(slack[(c, "max")] for c in corners)
    hold = min(slack[(c, "min")] for c in corners)
    return setup, hold


def parse_route_drc(text):
    """Violations in the detailed router's DRC report (5_route_drc.rpt)."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if re.match(r"violation type: \S", line):
            count += 1
        elif not re.match(r"\s+(srcs:|congestion information:|bbox = |comment:)", line):
            raise ReportError(f"route DRC report, line {number}: '{line.strip()}' not understood")
    return count


def parse_antenna_log(text):
    """Nets that break the antenna rule at the last check_antennas of a log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations?\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations?\.", text)
    if not nets or not pins:
        raise ReportError("route log has no check_antennas result (ANT-0001 and ANT-0002)")
    return int(nets[-1])


def check_antenna_report(text, nets):
    """The antenna report must agree with the log's count of nets."""
    listed = any(line.strip() for line in text.splitlines())
    if listed != (nets > 0):
        raise ReportError(f"antenna report {'lists' if listed else 'lacks'} violations "
                          f"where the log counts {nets} nets")


def parse_check_setup(text):
    """check_setup -verbose of the routed design must report nothing."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise ReportError("check_setup reports: " + "; ".join(lines[:5]))


# ---- Flow --------------------------------------------------------------------

def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path) as f:
        return f.read()


def clock_arrival_tcl():
    signoff = shutil.which("signoff")
    if not signoff:
        raise SystemExit("flow: signoff is not on PATH (its sdc.tcl sets the port delays)")
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(signoff))), "sdc.tcl")
    if not os.path.isfile(path):
        raise SystemExit(f"flow: {path} is missing")
    return path


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise SystemExit("flow: FLOW_HOME does not hold the OpenROAD flow scripts")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    env = dict(os.environ, TMPDIR="/tmp", CLOCK_ARRIVAL_TCL=clock_arrival_tcl())
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(HERE, 'config.mk')}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    log = os.path.join(work, "make.log")
    start = time.time()
    with open(log, "w") as f:
        result = subprocess.run(command, env=env, stdout=f, stderr=subprocess.STDOUT)
    elapsed = time.time() - start
    if result.returncode != 0:
        sys.stderr.write(read(log)[-4000:])
        raise SystemExit(f"flow: make failed with status {result.returncode} (see {log})")
    sys.stderr.write(f"flow: ORFS took {elapsed:.0f} s\n")


def figures(work):
    tail = os.path.join(PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", tail)
    logs = os.path.join(work, "logs", tail)

    setup, hold = parse_corner_slack(read(os.path.join(reports, "6_corner_slack.rpt")))
    parse_check_setup(read(os.path.join(reports, "6_check_setup.rpt")))
    markers = parse_route_drc(read(os.path.join(reports, "5_route_drc.rpt")))
    nets = parse_antenna_log(read(os.path.join(logs, "5_2_route.log")))
    check_antenna_report(read(os.path.join(reports, "drt_antennas.log")), nets)
    return setup, hold, markers + nets


def main():
    out = os.environ.get("SIGNOFF_DIR")
    if not out:
        raise SystemExit("flow: SIGNOFF_DIR is not set (run it through signoff)")
    work = os.path.join(os.path.abspath(out), "orfs")
    run_flow(work)
    try:
        setup, hold, violations = figures(work)
    except ReportError as error:
        raise SystemExit(f"flow: {error}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
