# ----------------------------------------------------------------------------
# test_flow.py: report parsers of the logic flow
# ----------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))
import flow  # noqa: E402

TAIL = os.path.join("ihp-sg13g2", "shutcal_cal", "base")


def corner_report(slow_setup, slow_hold, fast_setup, fast_hold, first="slow"):
    blocks = {
        "slow": f"corner slow\nworst slack max {slow_setup}\nworst slack min {slow_hold}\n",
        "fast": f"corner fast\nworst slack max {fast_setup}\nworst slack min {fast_hold}\n",
    }
    second = "fast" if first == "slow" else "slow"
    return blocks[first] + blocks[second]


DRC_THREE = """\
violation type: Metal Spacing
\tsrcs: net:_038_
\tbbox = (41.1750, 32.4400) - (41.3800, 32.6150) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:age\\[0\\] net:clk
\tbbox = (56.2600, 39.7550) - (56.5400, 40.0450) on Layer Metal2
violation type: Short
\tsrcs: net:_023_ net:_050_
\tbbox = (75.2600, 50.1350) - (75.4600, 50.3000) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
repair_antennas
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""


# ---- Corner slack ----------------------------------------------------------

@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_setup_and_hold_in_both_orders(first):
    # setup worst at slow, hold worst at fast
    text = corner_report("1.4062", "0.3418", "1.6996", "0.1112", first)
    assert flow.parse_corner_slack(text) == (1.4062, 0.1112)
    # setup worst at fast, hold worst at slow
    text = corner_report("2.5000", "0.0400", "0.7500", "0.2000", first)
    assert flow.parse_corner_slack(text) == (0.75, 0.04)


def test_negative_slack_keeps_its_sign():
    text = corner_report("-0.2500", "0.1000", "0.3000", "-0.0300")
    assert flow.parse_corner_slack(text) == (-0.25, -0.03)


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nworst slack max 1.0\nworst slack min 0.1\n",
    corner_report("1.0", "0.1", "1.2", "0.2").replace("worst slack min 0.2\n", ""),
    corner_report("1.0", "0.1", "1.2", "0.2").replace("0.1", "INF"),
    corner_report("1.0", "0.1", "1.2", "0.2") + "worst hold slack 0.05\n",
    corner_report("1.0", "0.1", "1.2", "0.2") + "corner typ\nworst slack max 0.9\n",
    corner_report("1.0", "0.1", "1.2", "1000000000000000019884624838656.0000"),
    "worst slack max 1.0\n" + corner_report("1.0", "0.1", "1.2", "0.2"),
    corner_report("1.0", "0.1", "1.2", "0.2") + "corner fast\nworst slack max 0.5\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.parse_corner_slack(text)


# ---- Route DRC and antennas ------------------------------------------------

def test_route_drc_counts_markers():
    assert flow.parse_route_drc(DRC_THREE) == 3
    assert flow.parse_route_drc("") == 0


def test_garbled_route_drc_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_route_drc(DRC_THREE + "Total violations 3\n")


def test_antenna_log_takes_the_last_check():
    assert flow.parse_antenna_log(ROUTE_LOG) == 2


def test_antenna_log_without_check_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_antenna_log("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.ReportError):
        flow.parse_antenna_log("[INFO ANT-0002] Found 0 net violations.\n")


def test_antenna_report_must_agree_with_the_log():
    flow.check_antenna_report("", 0)
    flow.check_antenna_report("Net: _038_\n", 1)
    with pytest.raises(flow.ReportError):
        flow.check_antenna_report("", 2)
    with pytest.raises(flow.ReportError):
        flow.check_antenna_report("Net: _038_\n", 0)


def test_check_setup_must_be_empty():
    flow.parse_check_setup("\n")
    with pytest.raises(flow.ReportError):
        flow.parse_check_setup("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")


# ---- Whole set of reports --------------------------------------------------

def write_reports(work, skip=()):
    files = {
        ("reports", "6_corner_slack.rpt"): corner_report("1.40", "0.34", "1.70", "0.11"),
        ("reports", "6_check_setup.rpt"): "",
        ("reports", "5_route_drc.rpt"): DRC_THREE,
        ("reports", "drt_antennas.log"): "Net: _038_\n",
        ("logs", "5_2_route.log"): ROUTE_LOG,
    }
    for (kind, name), text in files.items():
        folder = os.path.join(work, kind, TAIL)
        os.makedirs(folder, exist_ok=True)
        if name not in skip:
            with open(os.path.join(folder, name), "w") as f:
                f.write(text)


def test_figures_from_a_full_set(tmp_path):
    write_reports(str(tmp_path))
    assert flow.figures(str(tmp_path)) == (1.40, 0.11, 3 + 2)


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_check_setup.rpt", "5_route_drc.rpt",
                                  "drt_antennas.log", "5_2_route.log"])
def test_missing_report_fails(tmp_path, name):
    write_reports(str(tmp_path), skip=(name,))
    with pytest.raises(flow.ReportError):
        flow.figures(str(tmp_path))


def test_bench_without_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        flow.main()
    assert exit_info.value.code != 0


def test_failed_make_fails_the_bench(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\t@echo stopped in detailed route; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setattr(flow, "clock_arrival_tcl", lambda: "/dev/null")
    with pytest.raises(SystemExit) as exit_info:
        flow.run_flow(str(tmp_path / "work"))
    assert "make failed" in str(exit_info.value.code)
