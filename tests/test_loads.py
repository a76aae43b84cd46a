import math

import numpy as np
import pytest

from catsy import load, loads
from catsy.spectrum import RecordError

FVCO = 3.25333e9
FREQUENCY = 0.75 * FVCO
SWINGS = (0.02, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.4)
G_INDUCTOR = load.inductor_conductance(FREQUENCY)


def write_record(path, names, swing, conductance, susceptance):
    """A forced swing with the load's admittance per side, as the loads bench writes it."""
    positive, negative, current = names
    time = np.arange(0, 26e-9, 2e-12)
    phase = 2 * math.pi * FREQUENCY * time
    voltage = swing * np.sin(phase)
    # the differential admittance is half the per-side one, and the source's current is the negative
    drawn = (conductance * swing * np.sin(phase) + susceptance * swing * np.cos(phase)) / 2
    columns = {positive: 1.4 + voltage / 2, negative: 1.4 - voltage / 2, current: -drawn,
               "fvco": np.full_like(time, FVCO)}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in (moment, *(column[k] for column in columns.values())))
              for k, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, name, names, pair_law, susceptance):
    for k, swing in enumerate(SWINGS):
        write_record(folder / f"{name}_{k}", names, swing, G_INDUCTOR + pair_law(swing), susceptance)


@pytest.fixture
def folder(tmp_path):
    # present: the pair negative from rest, less so with swing; four: positive at rest, negative above 0.8 V
    write_sweep(tmp_path, "present", ("v(tip)", "v(tin)", "iswing"), lambda a: -1.0e-3 + 0.5e-3 * a, -5e-3)
    write_sweep(tmp_path, "four", ("v(fip)", "v(fin)", "iswing4"), lambda a: 0.8e-3 - 1.0e-3 * a, -4e-3)
    return tmp_path


def test_conductances_per_side(folder):
    results, _ = loads.compare(folder, 0.6)
    present = results["present"][1]
    four = results["four"][1]
    assert present["g_pair_rest_ms"] == pytest.approx(-1.0 + 0.01, abs=0.005)
    assert present["g_600_ms"] == pytest.approx((G_INDUCTOR - 0.7e-3) * 1e3, abs=0.005)
    assert four["g_1200_ms"] == pytest.approx((G_INDUCTOR - 0.4e-3) * 1e3, abs=0.005)


def test_onset_is_none_from_rest_and_found_when_positive(folder):
    results, _ = loads.compare(folder, 0.6)
    assert math.isnan(results["present"][1]["onset_mv"])
    assert results["four"][1]["onset_mv"] == pytest.approx(800, abs=2)


def test_onset_never_when_the_pair_stays_positive():
    amplitude = np.array(SWINGS)
    assert math.isinf(loads.onset_mv(amplitude, 1e-3 + 0 * amplitude))


def test_loaded_q_against_the_inductor(folder):
    results, _ = loads.compare(folder, 0.6)
    four = results["four"][1]
    conductance = G_INDUCTOR + 0.8e-3 - 0.6e-3
    assert four["q_op"] == pytest.approx(1 / (conductance * 2 * math.pi * FREQUENCY * load.L_HALF), rel=0.01)
    assert four["q_inductor"] == pytest.approx(1 / (G_INDUCTOR * 2 * math.pi * FREQUENCY * load.L_HALF), rel=1e-6)
    assert four["eps_op"] > 0


def test_extra_capacitance_from_the_susceptances(folder):
    _, extra_ff = loads.compare(folder, 0.6)
    assert extra_ff == pytest.approx(1e-3 / (2 * math.pi * FREQUENCY) * 1e15, rel=0.01)


def test_printed_values():
    assert loads.format_value(math.nan) == "none"
    assert loads.format_value(math.inf) == "never"
    assert loads.format_value(1.23456) == "1.235"


def test_missing_load_fails(tmp_path):
    write_sweep(tmp_path, "present", ("v(tip)", "v(tin)", "iswing"), lambda a: 0 * a, -5e-3)
    with pytest.raises(RecordError):
        loads.compare(tmp_path, 0.6)


def test_sweep_short_of_1_2_v_fails(folder):
    for k in (8, 9):
        (folder / f"four_{k}").unlink()
    with pytest.raises(RecordError):
        loads.compare(folder, 0.6)
