from pathlib import Path

import pytest

from catsy import logic
from catsy.logic import LogicError

CASES = Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


# BENCH

def test_steps_cover_every_order():
    # 16 vectors, each to 15 others: 2 steps all at once, then k! orders of k + 1 steps
    assert logic.expected_steps() == 16 * (4 * 4 + 6 * 8 + 4 * 26 + 1 * 122)


def test_clean_bench_gives_no_failures():
    assert logic.bench_failures(read("bench_clean.txt")) == 0


def test_failures_are_counted():
    assert logic.bench_failures(read("bench_failing.txt")) == 3


@pytest.mark.parametrize("name", ["bench_short.txt", "bench_cut.txt", "bench_garbled.txt"])
def test_bench_that_did_not_finish_fails(name):
    with pytest.raises(LogicError):
        logic.bench_failures(read(name))


def test_empty_bench_log_fails():
    with pytest.raises(LogicError):
        logic.bench_failures("")


# RESET

def test_clean_reset_gives_no_unknowns():
    assert logic.reset_unknowns(read("reset_clean.txt")) == 0


def test_unknowns_are_counted():
    assert logic.reset_unknowns(read("reset_unknown.txt")) == 2


def test_reset_printed_twice_fails():
    with pytest.raises(LogicError):
        logic.reset_unknowns(read("reset_twice.txt"))


def test_reset_log_of_the_bench_fails():
    with pytest.raises(LogicError):
        logic.reset_unknowns(read("bench_clean.txt"))
