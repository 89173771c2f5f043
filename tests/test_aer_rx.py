import re
import subprocess
import sys
from pathlib import Path

import pytest

import aer_rx_bench
import aer_rx_flow
from aer_rx_flow import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


# ROUTING DRC
def test_drc_report_counts_each_violation():
    assert aer_rx_flow.drc_violations(CASES / "aer_rx_drc_three.rpt") == 3


def test_empty_drc_report_is_clean():
    assert aer_rx_flow.drc_violations(CASES / "aer_rx_drc_clean.rpt") == 0


@pytest.mark.parametrize("name", ["aer_rx_drc_garbled.rpt", "aer_rx_missing.rpt"])
def test_garbled_or_missing_drc_report_fails(name):
    with pytest.raises(ReportError):
        aer_rx_flow.drc_violations(CASES / name)


# FINAL REPORT AND ANTENNAS
def test_finish_report_counts():
    counts = aer_rx_flow.finish_violations(CASES / "aer_rx_finish.rpt")
    assert counts["max cap violation count"] == 2
    assert counts["hold violation count"] == 1
    assert counts["setup violation count"] == 0
    assert sum(counts.values()) == 3


@pytest.mark.parametrize("name", ["aer_rx_finish_truncated.rpt", "aer_rx_missing.rpt"])
def test_truncated_or_missing_finish_report_fails(name):
    with pytest.raises(ReportError):
        aer_rx_flow.finish_violations(CASES / name)


def test_antenna_count_is_taken_after_repair():
    assert aer_rx_flow.antenna_violations(CASES / "aer_rx_route.log") == 3


def test_route_log_without_antenna_check_fails():
    with pytest.raises(ReportError):
        aer_rx_flow.antenna_violations(CASES / "aer_rx_route_no_antenna.log")


# STATIC TIMING
def test_met_slacks_are_the_worst_of_each_section():
    setup, hold, issues = aer_rx_flow.timing_figures((CASES / "aer_rx_sta_met.log").read_text())
    assert setup == pytest.approx(9.6787, abs=1e-6)
    assert hold == pytest.approx(0.3638, abs=1e-6)
    assert issues == 0


def test_violated_slacks_keep_their_sign():
    setup, hold, issues = aer_rx_flow.timing_figures((CASES / "aer_rx_sta_violated.log").read_text())
    assert setup == pytest.approx(-0.0420, abs=1e-6)
    assert hold == pytest.approx(-0.0150, abs=1e-6)
    assert issues == 2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_picked_in_either_order(order):
    met = ["   1.5000   slack (MET)", "   0.2500   slack (MET)"]
    mixed = ["   0.2500   slack (MET)", "  -0.5000   slack (VIOLATED)"]
    assert aer_rx_flow.worst_slack(met[::order], "setup") == pytest.approx(0.25)
    assert aer_rx_flow.worst_slack(mixed[::order], "hold") == pytest.approx(-0.5)


def test_slack_sign_must_agree_with_its_verdict():
    with pytest.raises(ReportError):
        aer_rx_flow.worst_slack(["   0.1200   slack (VIOLATED)"], "hold")


@pytest.mark.parametrize("name", ["aer_rx_sta_garbled.log", "aer_rx_sta_truncated.log"])
def test_garbled_or_truncated_timing_log_fails(name):
    with pytest.raises(ReportError):
        aer_rx_flow.timing_figures((CASES / name).read_text())


def test_empty_section_fails():
    with pytest.raises(ReportError):
        aer_rx_flow.timing_figures("== check_setup\n== setup\n== hold\n   0.1 slack (MET)\n== end\n")


# ICARUS BENCH
@pytest.mark.parametrize("text", ["", "failures = 0\nfailures = 0\n", "failures = x\n", "failures = -1\n"])
def test_bench_figure_must_appear_once_as_a_count(text):
    with pytest.raises(aer_rx_bench.BenchError):
        aer_rx_bench.read_figure(text, "failures")


def test_icarus_bench_passes(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/aer_rx_bench.py"), "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.MULTILINE))
    assert figures == {"failures": "0", "unknown_outputs": "0"}
