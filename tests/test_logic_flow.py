import pytest

from benches.flow import FlowError, read_figures, read_route_violations
from benches.rtl import BenchError, read_failures

FIGURES = """setup_slack_ns = 87.0816
hold_slack_ns = -0.1545
power_slow_uw = 5.1816
power_fast_uw = 7.7913
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 19.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
"""

TESTBENCH_LOG = """# main: 0 failures
# power-up enabled: 12 failures
failures = 12
rtl/dsm_ctrl_tb.sv:212: $finish called at 3975968384 (1ps)
"""


def test_figures_known_answer():
    figures = read_figures(FIGURES)
    assert figures["setup_slack_ns"] == pytest.approx(87.0816)
    assert figures["hold_slack_ns"] == pytest.approx(-0.1545)
    assert figures["power_fast_uw"] == pytest.approx(7.7913)


def test_figures_missing_hold_slack_fails():
    with pytest.raises(FlowError, match="hold_slack_ns"):
        read_figures(FIGURES.replace("hold_slack_ns = -0.1545\n", ""))


@pytest.mark.parametrize("value", ["", "INF", "nan", "0.1 ns"])
def test_figures_garbled_value_fails(value):
    with pytest.raises(FlowError):
        read_figures(FIGURES.replace("87.0816", value))


def test_figures_empty_report_fails():
    with pytest.raises(FlowError):
        read_figures("")


def test_route_violations_are_the_last_count():
    assert read_route_violations(ROUTE_LOG) == 0
    assert read_route_violations(ROUTE_LOG.replace("= 0.", "= 2.")) == 2


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        read_route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_failures_known_answer():
    assert read_failures(TESTBENCH_LOG) == 12


def test_failures_unfinished_testbench_fails():
    with pytest.raises(BenchError, match="finish"):
        read_failures(TESTBENCH_LOG.replace("$finish called", "stopped"))


@pytest.mark.parametrize("log", ["", "failures = many\n$finish called\n",
                                 "failures = 0\nfailures = 0\n$finish called\n"])
def test_failures_missing_or_garbled_fails(log):
    with pytest.raises(BenchError):
        read_failures(log)
