import math
from pathlib import Path

import numpy as np
import pytest

from catsy import spectrum
from catsy.spectrum import RecordError

CASES = Path(__file__).parent / "cases"
FVCO = 3.25333e9
QUARTER = FVCO / 4
I_PAIR = ("v(out_ip)", "v(out_in)")
Q_PAIR = ("v(out_qp)", "v(out_qn)")
PAIRS = (I_PAIR, Q_PAIR)
WINDOW = (0.0, 8 / QUARTER)


def record(name):
    return spectrum.read_record(CASES / name)


# IMAGE REJECTION

def test_two_tone_gives_40_db():
    assert spectrum.isrr_db(record("two_tone.txt"), PAIRS, FVCO, *WINDOW) == pytest.approx(40.0, abs=0.01)


def test_swapped_tones_give_minus_40_db():
    assert spectrum.isrr_db(record("swapped.txt"), PAIRS, FVCO, *WINDOW) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("name", ["i_worse.txt", "q_worse.txt"])
def test_worst_pair_is_taken_in_either_order(name):
    assert spectrum.isrr_db(record(name), PAIRS, FVCO, *WINDOW) == pytest.approx(30.0, abs=0.01)


def test_each_pair_alone():
    both = record("i_worse.txt")
    assert spectrum.isrr_db(both, [I_PAIR], FVCO, *WINDOW) == pytest.approx(30.0, abs=0.01)
    assert spectrum.isrr_db(both, [Q_PAIR], FVCO, *WINDOW) == pytest.approx(40.0, abs=0.01)


# TONE AND QUADRATURE

def test_tone_is_the_single_ended_peak_in_mv():
    names = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
    assert spectrum.tone_mv(record("two_tone.txt"), names, FVCO, *WINDOW) == pytest.approx(250.0, abs=0.05)


def test_tone_takes_the_smallest_pin():
    rec = record("two_tone.txt")
    rec.signals["v(out_qn)"] = 0.9 + (rec.signals["v(out_qn)"] - 0.9) * 0.8
    names = ["v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)"]
    assert spectrum.tone_mv(rec, names, FVCO, *WINDOW) == pytest.approx(200.0, abs=0.05)
    assert spectrum.tone_mv(rec, names[::-1], FVCO, *WINDOW) == pytest.approx(200.0, abs=0.05)


def test_quadrature_of_the_right_sense_is_large():
    assert spectrum.quadrature_db(record("two_tone.txt"), I_PAIR, Q_PAIR, FVCO, *WINDOW) > 80


def test_quadrature_of_the_wrong_sense_is_negative():
    assert spectrum.quadrature_db(record("q_leads.txt"), I_PAIR, Q_PAIR, FVCO, *WINDOW) < -80


def test_quadrature_with_10_degrees_of_error():
    expected = 20 * math.log10(1 / math.tan(math.radians(5)))
    got = spectrum.quadrature_db(record("phase_10deg.txt"), I_PAIR, Q_PAIR, FVCO, *WINDOW)
    assert got == pytest.approx(expected, abs=0.01)


def test_spur_relative_to_the_tone():
    assert spectrum.spur_dbc(record("two_tone.txt"), I_PAIR, FVCO, 1, *WINDOW) == pytest.approx(-40.0, abs=0.01)


# WAKE

def test_wake_is_found_within_one_window_step():
    period = 1 / QUARTER
    times = np.arange(0, 40e-9, period / 64)
    enable, start = 2e-9, 12e-9
    tone = np.where(times >= start, 0.5 * np.cos(2 * math.pi * 3 * QUARTER * times), 0.0)
    rec = spectrum.Record(times, {"v(out_ip)": 0.9 + tone / 2, "v(out_in)": 0.9 - tone / 2})
    stop = times[-1]
    final_start = stop - 16 * period
    wake = spectrum.wake_ns(rec, [I_PAIR], FVCO, enable, final_start, stop)
    assert (start - enable) * 1e9 < wake <= (start - enable + period) * 1e9


# RECORDS THAT MUST FAIL

def test_record_one_period_short_fails():
    with pytest.raises(RecordError):
        spectrum.isrr_db(record("short.txt"), PAIRS, FVCO, *WINDOW)


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        record("garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        spectrum.read_record(tmp_path / "none.txt")


def test_missing_signal_fails():
    with pytest.raises(RecordError):
        spectrum.isrr_db(record("two_tone.txt"), [("v(xtop.tip)", "v(xtop.tin)")], FVCO, *WINDOW)


def test_window_of_broken_cycles_fails():
    with pytest.raises(RecordError):
        spectrum.isrr_db(record("two_tone.txt"), PAIRS, FVCO, 0.0, 7.5 / QUARTER)
