import numpy as np
import pytest

from catsy import post
from catsy.spectrum import Record, RecordError

FVCO = 3.25333e9
PERIOD2 = 2 / FVCO
TIME = np.linspace(0, 40e-9, 40001)


def lo(offset, phase=0.0):
    return 1.8 + offset + 0.2 * np.sin(2 * np.pi * TIME / PERIOD2 + phase)


def gates(i_offset, q_offset):
    return {"v(xtop.xcore.lip)": lo(i_offset / 2), "v(xtop.xcore.lin)": lo(-i_offset / 2, np.pi),
            "v(xtop.xcore.lqp)": lo(q_offset / 2, -np.pi / 2), "v(xtop.xcore.lqn)": lo(-q_offset / 2, np.pi / 2)}


def sources(levels):
    return {source: np.full_like(TIME, level) + 0.05 * np.sin(2 * np.pi * FVCO / 4 * TIME)
            for source, level in zip(post.GM_SOURCES, levels)}


# QUAD GATE OFFSET

def test_gate_offset_is_the_mean_differential_level():
    assert post.quad_gate_offset_mv(Record(TIME, gates(0.05, 0.0)), FVCO, 10e-9) == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("i_offset, q_offset", [(0.02, 0.05), (0.05, 0.02), (-0.05, 0.02), (0.02, -0.05)])
def test_gate_offset_takes_the_larger_pair_in_either_order_and_sign(i_offset, q_offset):
    assert post.quad_gate_offset_mv(Record(TIME, gates(i_offset, q_offset)), FVCO, 10e-9) == pytest.approx(
        50.0, abs=0.5)


def test_gate_offset_needs_every_gate():
    signals = gates(0.05, 0.0)
    del signals["v(xtop.xcore.lqn)"]
    with pytest.raises(RecordError):
        post.quad_gate_offset_mv(Record(TIME, signals), FVCO, 10e-9)


def test_gate_offset_window_must_lie_in_the_record():
    with pytest.raises(RecordError):
        post.quad_gate_offset_mv(Record(TIME, gates(0.05, 0.0)), FVCO, 39.9e-9)


# GM TAIL LEVEL

@pytest.mark.parametrize("low", [0, 7])
def test_tail_level_is_the_lowest_source_mean_wherever_it_is(low):
    levels = [0.3] * 8
    levels[low] = 0.15
    assert post.gm_tail_mv(Record(TIME, sources(levels)), FVCO, 10e-9) == pytest.approx(150.0, abs=0.5)


def test_tail_level_needs_every_source():
    signals = sources([0.3] * 8)
    del signals[post.GM_SOURCES[3]]
    with pytest.raises(RecordError):
        post.gm_tail_mv(Record(TIME, signals), FVCO, 10e-9)
