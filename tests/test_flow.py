from pathlib import Path

import pytest

from catsy import flow
from catsy.flow import FlowError

CASES = Path(__file__).parent / "cases" / "logic"


def figures(name):
    return flow.figures((CASES / name).read_text())


def test_clean_run():
    result = figures("flow_clean.txt")
    assert result["slack_slow_ns"] == pytest.approx(0.1942)
    assert result["slack_fast_ns"] == pytest.approx(0.2490)
    assert result["violations"] == 0


@pytest.mark.parametrize("name", ["flow_hold_worse.txt", "flow_setup_worse.txt"])
def test_worst_of_setup_and_hold_in_either_order(name):
    result = figures(name)
    assert result["slack_slow_ns"] == pytest.approx(-0.02)
    assert result["slack_fast_ns"] == pytest.approx(0.1)


@pytest.mark.parametrize("name", ["flow_hold_worse.txt", "flow_setup_worse.txt"])
def test_unrouted_nets_from_either_corner(name):
    result = figures(name)
    assert result["unrouted_nets"] == 1
    assert result["violations"] == 5


@pytest.mark.parametrize("name", ["flow_unconstrained.txt", "flow_no_fast.txt", "flow_garbled.txt"])
def test_unreadable_run_fails(name):
    with pytest.raises(FlowError):
        figures(name)


def test_empty_output_fails():
    with pytest.raises(FlowError):
        flow.figures("")
