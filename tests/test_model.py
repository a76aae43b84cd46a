import json
import math
from pathlib import Path

import numpy as np
import pytest

from catsy import model
from catsy.model import ModelError

CASES = Path(__file__).parent / "cases" / "model"


def ideal_parameters(**changes):
    """A square LO, a clean quadrature f/4 and a linear Gm: the textbook SSB generator."""
    parameters = {
        "fvco": 3.25333e9, "tank_f0": 0.75 * 3.25333e9, "tank_q": 10.0, "gm_g1": 7e-3, "gm_g3": 0.0,
        "buffer_knee": 0.05, "buffer_f4_gain_db": -6.0,
        "divider_i": {1: 0.28 + 0j, 3: 0j, 5: 0j, 7: 0j},
        "divider_q": {1: -0.28j, 3: 0j, 5: 0j, 7: 0j},
        "lo_i": {1: 1 + 0j, 3: 0j, 5: 0j},
        "lo_q": {1: -1j, 3: 0j, 5: 0j},
        "load_law": [[1e-4, 0.02], [1e-3, 0.3], [5e-3, 1.4]],
        "load_quality": [[0.02, 10.0], [0.3, 10.0], [1.4, 10.0]],
    }
    parameters.update(changes)
    return parameters


# SWITCHING SERIES
def test_switching_series_closed_form():
    assert model.switching_coefficient(1) == pytest.approx(4 / math.pi, rel=1e-12)
    assert model.switching_coefficient(3) == pytest.approx(model.switching_coefficient(1) / 3, rel=1e-12)
    assert model.switching_coefficient(5) == pytest.approx(model.switching_coefficient(1) / 5, rel=1e-12)
    for n in (2, 4, 6):
        assert model.switching_coefficient(n) == pytest.approx(0, abs=1e-15)


def test_switching_wave_of_a_square():
    # a square of cosine timing has alternating signs on its odd terms
    wave = model.switching_wave({n: (-1) ** ((n - 1) // 2) for n in range(1, 400, 2)})
    assert np.median(np.abs(wave)) == pytest.approx(1, abs=0.01)
    assert model.line(wave, 2) == pytest.approx(4 / math.pi, rel=1e-6)
    assert abs(model.line(wave, 6)) == pytest.approx(4 / (3 * math.pi), rel=1e-6)


# IMAGE REJECTION
def test_one_degree_gives_41_2_db():
    assert model.image_rejection_db(1.0, 1.0) == pytest.approx(41.18, abs=0.01)


def test_model_image_from_a_known_phase_error():
    """A 2 degree divider error gives the closed form's rejection ahead of the tank."""
    error = math.radians(2)
    parameters = ideal_parameters(divider_q={1: -0.28j * np.exp(1j * error), 3: 0j, 5: 0j, 7: 0j})
    current_i, _ = model.mixer_currents(parameters["divider_i"], parameters["divider_q"],
                                        parameters["lo_i"], parameters["lo_q"], parameters["gm_g1"], 0.0)
    measured = model.ratio_db(model.line(current_i, 3), model.line(current_i, 1))
    assert measured == pytest.approx(model.image_rejection_db(1.0, 2.0), abs=0.05)


def test_swapped_quadrature_turns_backward():
    """With the f/4's I and Q swapped, the mixers take the difference: the whole tone lands at f/4."""
    swapped = ideal_parameters(divider_q={1: 0.28j, 3: 0j, 5: 0j, 7: 0j})
    current_i, current_q = model.mixer_currents(swapped["divider_i"], swapped["divider_q"],
                                                swapped["lo_i"], swapped["lo_q"], swapped["gm_g1"], 0.0)
    full = model.switching_coefficient(1) * swapped["gm_g1"] * 0.28
    for current in (current_i, current_q):
        assert abs(model.line(current, 3)) < 1e-9 * full
        assert abs(model.line(current, 1)) == pytest.approx(full, rel=1e-9)


def test_swapped_outputs_reverse_the_quadrature():
    parameters = ideal_parameters(tank_q=8.0)
    current_i, current_q = model.mixer_currents(parameters["divider_i"], parameters["divider_q"],
                                                parameters["lo_i"], parameters["lo_q"], parameters["gm_g1"], 0.0)
    assert model.quadrature_db(current_i, current_q) > 60
    assert model.quadrature_db(current_q, current_i) < -60


def test_quadrature_sense():
    theta = model.phase_axis()
    assert model.quadrature_db(np.cos(3 * theta), np.sin(3 * theta)) > 100
    assert model.quadrature_db(np.sin(3 * theta), np.cos(3 * theta)) < -100


# TANK
def test_tank_selectivity_at_f4_and_5f4():
    quality = 8.0
    assert abs(model.tank_response(3, 1.0, quality)) == pytest.approx(1.0)
    assert abs(model.tank_response(1, 1.0, quality)) == pytest.approx(1 / math.sqrt(1 + (quality * 8 / 3) ** 2), rel=1e-9)
    assert abs(model.tank_response(5, 1.0, quality)) == pytest.approx(1 / math.sqrt(1 + (quality * 16 / 15) ** 2), rel=1e-9)
    assert model.tank_response(1, 1.0, quality).imag > 0 > model.tank_response(5, 1.0, quality).imag


def test_small_lines_see_the_incremental_q():
    # Q falling as A^-0.4 (epsilon -0.4) gives the small lines Q / 1.2, and a flat table Q itself
    swings = [0.1, 0.3, 0.6, 1.0]
    table = [[swing, 10.0 * (swing / 0.6) ** -0.4] for swing in swings]
    assert model.line_quality(table, 0.6, 10.0) == pytest.approx(10.0 / 1.2, rel=1e-6)
    assert model.line_quality([[swing, 10.0] for swing in swings], 0.6, 10.0) == pytest.approx(10.0)


def test_falling_q_raises_the_tank_image():
    flat = model.predict(ideal_parameters(divider_i={1: 0.28 + 0j, 3: 0.01 + 0j, 5: 0j, 7: 0j}))
    table = [[swing, 10.0 * swing ** -0.4] for swing in (0.02, 0.3, 1.4)]
    falling = model.predict(ideal_parameters(divider_i={1: 0.28 + 0j, 3: 0.01 + 0j, 5: 0j, 7: 0j},
                                             load_quality=table))
    assert flat["isrr_tank_db"] - falling["isrr_tank_db"] == pytest.approx(20 * math.log10(1.2), abs=0.2)


def test_short_q_table_fails():
    with pytest.raises(ModelError):
        model.line_quality([[0.3, 10.0], [0.6, 9.0]], 0.5, 9.5)


def test_ideal_generator_rejects_by_the_tank_alone():
    figures = model.predict(ideal_parameters(buffer_knee=10.0))
    assert figures["isrr_tank_db"] > 100
    assert figures["quad_db"] > 60


def test_divider_third_harmonic_lands_on_the_image():
    """HD3 of a quadrature f/4 turns backward, so the SSB puts it at f/4 ahead of the tank."""
    hd3 = 0.1
    parameters = ideal_parameters(divider_i={1: 0.28 + 0j, 3: 0.028 + 0j, 5: 0j, 7: 0j},
                                  divider_q={1: -0.28j, 3: 0.028j, 5: 0j, 7: 0j})
    current_i, _ = model.mixer_currents(parameters["divider_i"], parameters["divider_q"],
                                        parameters["lo_i"], parameters["lo_q"], parameters["gm_g1"], 0.0)
    assert abs(model.line(current_i, 1)) / abs(model.line(current_i, 3)) == pytest.approx(hd3, rel=1e-6)
    tank = model.predict(parameters)["isrr_tank_db"]
    expected = -20 * math.log10(hd3 * abs(model.tank_response(1, 1.0, 10.0)))
    assert tank == pytest.approx(expected, abs=0.05)


# BUFFER
def test_hard_limiter_folds_at_half():
    """A hard limiter puts a weak 5f/4 onto f/4 at about half its relative level."""
    assert model.two_tone_fold_db(1e-4, 0.25, -32) == pytest.approx(-38.2, abs=0.1)


def test_knee_fit_reproduces_the_fold():
    knee = model.fit_knee(-42.0, 0.25, -32)
    assert model.two_tone_fold_db(knee, 0.25, -32) == pytest.approx(-42.0, abs=0.01)


def test_buffer_passes_the_image_at_its_own_gain():
    """With no 5f/4 to fold, the image leaves the buffer at the tank's ratio plus the buffer's f/4 gain."""
    tank = model.waveform({3: 0.3 + 0j, 1: 0.3e-3 * np.exp(0.7j)})
    out = model.buffer_output(tank, 0.05, -4.0)
    assert model.ratio_db(model.line(out, 1), model.line(out, 3)) == pytest.approx(-60.0 - 4.0, abs=1e-6)
    assert np.angle(model.line(out, 1)) == pytest.approx(0.7, abs=1e-9)


def test_buffer_image_gain_moves_the_output_rejection():
    tank = model.waveform({3: 0.3 + 0j, 1: 0.3e-3 + 0j})
    gained = [model.ratio_db(model.line(model.buffer_output(tank, 0.05, gain), 3),
                             model.line(model.buffer_output(tank, 0.05, gain), 1)) for gain in (-6.0, 0.0, 3.0)]
    assert gained == pytest.approx([66.0, 60.0, 57.0], abs=1e-6)


def test_missing_buffer_image_gain_fails(tmp_path):
    path = tmp_path / "parameters.json"
    parameters = ideal_parameters()
    del parameters["buffer_f4_gain_db"]
    model.write_parameters(path, parameters)
    with pytest.raises(ModelError):
        model.read_parameters(path)


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, ideal_parameters())
    assert model.predict(model.read_parameters(path))["isrr_tank_db"] > 100


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.read_parameters(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["garbled.json", "no_divider.json", "bad_line.json"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(ModelError):
        model.read_parameters(CASES / name)
