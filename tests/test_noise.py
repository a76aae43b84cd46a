import math
from pathlib import Path

import pytest

from catsy import noise
from catsy.noise import NoiseError

CASES = Path(__file__).parent / "cases" / "noise"
FVCO = 3.2e9


def case(name):
    figures = noise.parse((CASES / name).read_text())
    return noise.assemble(figures, figures, figures["fvco"])


def dbc(value):
    return 10 * math.log10(value)


# CONVERSIONS

def test_carrier_takes_the_pm_half():
    assert noise.carrier_pn(1e-16, 0.1) == pytest.approx(1e-14, rel=1e-9)


def test_crossing_of_a_sine_agrees_with_the_carrier_form():
    amplitude, carrier = 0.3, 2.4e9
    slope = 2 * math.pi * carrier * amplitude
    crossing = noise.crossing_pn([1e-16], [slope, -slope], carrier)
    assert crossing == pytest.approx(noise.carrier_pn(1e-16, amplitude), rel=1e-9)


def test_crossing_averages_unequal_edges_in_either_order():
    both = 1 / 2 * (1 / 1e10 ** 2 + 1 / 3e10 ** 2)
    expected = (2 * math.pi * 1e9) ** 2 * 2e-16 * both
    assert noise.crossing_pn([1e-16, 1e-16], [1e10, -3e10], 1e9) == pytest.approx(expected, rel=1e-9)
    assert noise.crossing_pn([1e-16, 1e-16], [-3e10, 1e10], 1e9) == pytest.approx(expected, rel=1e-9)


# WHOLE ESTIMATE

def test_quiet_blocks_give_exactly_one_and_a_half_squared():
    result = case("quiet.txt")
    assert result["pn_added_db"] == pytest.approx(20 * math.log10(1.5), abs=1e-9)
    assert result["pn_out_dbc_hz"] - result["pn_in_dbc_hz"] == pytest.approx(3.5218, abs=1e-4)
    assert result["pn_tank_dbc_hz"] == -math.inf


def test_known_case_term_by_term():
    result = case("known.txt")
    tank = 1e-13 / 0.5 ** 2
    gm = (2e-15 + 9e-15 / 9) / 0.2 ** 2 / 2
    div = (2 * math.pi * 0.8e9) ** 2 * 1e-12 / 1e10 ** 2 / 2
    buf = (2 * math.pi * 2.4e9) ** 2 * 2e-12 / 4e10 ** 2
    floor = (2 * math.pi * 1.6e9) ** 2 * 1e-15 / 1e10 ** 2
    assert result["pn_tank_dbc_hz"] == pytest.approx(dbc(tank), abs=0.01)
    assert result["pn_gm_dbc_hz"] == pytest.approx(dbc(gm), abs=0.01)
    assert result["pn_div_dbc_hz"] == pytest.approx(dbc(div), abs=0.01)
    assert result["pn_buf_dbc_hz"] == pytest.approx(dbc(buf), abs=0.01)
    assert result["pn_src_floor_dbc_hz"] == pytest.approx(dbc(floor), abs=0.01)
    total = 2.25e-12 + tank + gm + div + buf
    assert result["pn_out_dbc_hz"] == pytest.approx(dbc(total), abs=0.01)
    assert result["pn_added_db"] == pytest.approx(dbc(total / 1e-12), abs=0.01)
    assert result["pn_added_db"] == pytest.approx(4.911, abs=0.01)


# INPUTS THAT MUST FAIL

def test_garbled_density_fails():
    with pytest.raises(NoiseError):
        case("garbled.txt")


def test_missing_density_fails():
    with pytest.raises(NoiseError, match="s_latch_5"):
        case("missing.txt")


def test_noiseless_poly_resistor_fails():
    with pytest.raises(NoiseError, match="poly_generic_ratio"):
        case("silent_poly.txt")


def test_ngspice_error_is_seen_and_its_empty_figure_fails():
    text = (CASES / "error.txt").read_text()
    assert noise.failures(text)
    with pytest.raises(NoiseError, match="s_buf_3"):
        noise.parse(text)


def test_figure_printed_twice_fails():
    with pytest.raises(NoiseError, match="twice"):
        noise.parse("s_tank_0 = 1e-16\ns_tank_0 = 2e-16\n")


def test_density_on_the_wrong_frequency_fails():
    with pytest.raises(NoiseError, match="s_latch_3"):
        case("wrong_frequency.txt")


# DECK

def test_deck_is_composed_with_the_corner_supply_last(tmp_path):
    text = noise.compose(noise.DENSITIES_DECK, "/h/header.spice", "/h/cells.spice", 1.62)
    lines = text.strip().split("\n")
    assert lines[0].startswith("Catsy")
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert lines[-2:] == [".param vdd=1.62", ".end"]
    includes = [line for line in lines[3:] if line.lower().startswith(".include")]
    assert includes and all(line.split('"')[1].startswith("/") for line in includes)
    assert all(Path(line.split('"')[1]).exists() for line in includes)


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("Open deck\nR1 a 0 1k\n")
    with pytest.raises(NoiseError, match=".end"):
        noise.compose(deck, "/h/header.spice", "/h/cells.spice", 1.8)
