# Flow figure tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from caytapdll import flowfig

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Figures of the two stored reports, read off by hand
SLOW_SETUP = 1.2378
FAST_SETUP = 1.4799
SLOW_HOLD = 0.4881
FAST_HOLD = 0.2341
SLOW_SKEW = 0.5095
FAST_SKEW = 0.1837


def report(corner):
    return (CASES / f"flow_timing_{corner}.log").read_text()


def swap_line(text, old, new):
    assert old in text, f"fixture lacks '{old}'"
    return text.replace(old, new, 1)


def test_stored_reports_give_known_figures():
    figures = flowfig.figures([report("slow"), report("fast")], "")
    assert figures == {
        "setup_slack_ns": SLOW_SETUP,
        "hold_slack_ns": FAST_HOLD,
        "route_violations": 0,
        "sampler_clock_skew_ns": SLOW_SKEW,
    }


def test_corner_order_does_not_matter():
    forward = flowfig.figures([report("slow"), report("fast")], "")
    backward = flowfig.figures([report("fast"), report("slow")], "")
    assert forward == backward


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_figure_is_taken_from_either_corner(order):
    # Make the fast corner the worse one for setup and skew, the slow one for hold.
    texts = {
        "slow": swap_line(report("slow"), f"worst slack min {SLOW_HOLD}", "worst slack min 0.0500"),
        "fast": swap_line(swap_line(report("fast"), f"worst slack max {FAST_SETUP}",
                                    "worst slack max 0.7000"),
                          "(clk ^) r 0.1662:0.1837", "(clk ^) r 0.6000:0.6500"),
    }
    figures = flowfig.figures([texts[corner] for corner in order], "")
    assert figures["setup_slack_ns"] == 0.7
    assert figures["hold_slack_ns"] == 0.05
    assert figures["sampler_clock_skew_ns"] == 0.65


def test_negative_slack_is_kept_with_its_sign():
    slow = swap_line(report("slow"), f"worst slack max {SLOW_SETUP}", "worst slack max -0.3100")
    figures = flowfig.figures([slow, report("fast")], "")
    assert figures["setup_slack_ns"] == -0.31


def test_skew_counts_from_the_clock_port_arrival():
    # Port at 0.1 early and 0.2 late: 0.4610 - 0.1 early is worse than 0.5095 - 0.2 late.
    slow = swap_line(report("slow"), "clock_port clk\n(clk ^) r 0.0000:0.0000",
                     "clock_port clk\n(clk ^) r 0.1000:0.2000")
    corner = flowfig.parse_timing(slow)
    assert flowfig.sampler_skew(corner) == pytest.approx(0.361, abs=1e-9)


def test_sampler_clock_ahead_of_the_port_counts_as_skew():
    slow = swap_line(report("slow"), "(clk ^) r 0.4610:0.5095", "(clk ^) r -0.7000:-0.6500")
    corner = flowfig.parse_timing(slow)
    assert flowfig.sampler_skew(corner) == pytest.approx(0.7)


def test_planted_router_report_counts_each_violation():
    text = (CASES / "flow_drc_planted.rpt").read_text()
    assert flowfig.count_violations(text) == 3


def test_clean_router_report_counts_zero(tmp_path):
    path = tmp_path / "final_drc.rpt"
    path.write_text("")
    assert flowfig.count_violations(flowfig.read_report(path)) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(flowfig.FlowFigureError, match="missing"):
        flowfig.read_report(tmp_path / "final_drc.rpt")


def test_garbled_router_report_fails():
    text = (CASES / "flow_drc_planted.rpt").read_text() + "Number of violations: many\n"
    with pytest.raises(flowfig.FlowFigureError, match="garbled router report"):
        flowfig.count_violations(text)


@pytest.mark.parametrize("old, new, message", [
    (f"worst slack max {SLOW_SETUP}", "worst slack max INF", "no constrained path"),
    (f"worst slack min {SLOW_HOLD}", "worst slack min 0.4x81", "not a number"),
    (f"worst slack min {SLOW_HOLD}\n", "", "no hold slack"),
    ("(clk ^) r 0.4610:0.5095 f ---:---", "(clk ^) r ---:--- f ---:---", "not a number"),
    ("clock_port clk\n(clk ^) r 0.0000:0.0000 f ---:---\n", "", "no clock port arrival"),
    ("sampler tap[0] tap0_q$_DFF_PN0_/CLK", "sampler tap0 tap0_q$_DFF_PN0_/CLK", "garbled sampler"),
    ("sampler tap[3] tap_q[3]$_DFF_PN0_/CLK", "sampler tap[4] tap_q[3]$_DFF_PN0_/CLK",
     "more than one register"),
    ("end\n", "", "cut short"),
    ("corner slow\n", "", "names no corner"),
])
def test_garbled_timing_report_fails(old, new, message):
    slow = swap_line(report("slow"), old, new)
    with pytest.raises(flowfig.FlowFigureError, match=message):
        flowfig.figures([slow, report("fast")], "")


def test_register_missing_behind_tap0_fails():
    lines = report("slow").splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if line.startswith("sampler tap[0] "))
    slow = "".join(lines[:start] + lines[start + 3:])
    with pytest.raises(flowfig.FlowFigureError, match=r"no register behind tap\[0\]"):
        flowfig.figures([slow, report("fast")], "")


def test_missing_corner_fails():
    with pytest.raises(flowfig.FlowFigureError, match="fast expected"):
        flowfig.figures([report("slow")], "")


def test_corner_reported_twice_fails():
    with pytest.raises(flowfig.FlowFigureError, match="reported twice"):
        flowfig.figures([report("slow"), report("slow")], "")


def test_flow_script_fails_without_a_finished_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--measure-only",
                             "--work", str(tmp_path / "flow")],
                            capture_output=True, text=True, env=os.environ.copy())
    assert result.returncode != 0
    assert "flow failed:" in result.stderr
    assert "= " not in result.stdout
