from pathlib import Path

import numpy as np
import pytest

from catsy import codes, fit, mismatch, model_bench
from catsy.model import ModelError


# PRINTED FIGURES
def test_printed_figure():
    assert fit.printed("a = 1\nfold_dbc = -37.9\n", "fold_dbc") == pytest.approx(-37.9)


@pytest.mark.parametrize("text", ["other = 1\n", "fold_dbc = 1\nfold_dbc = 2\n", "fold_dbc = nan\n",
                                  "fold_dbc = -3x\n"])
def test_printed_figure_missing_twice_or_garbled(text):
    with pytest.raises(ModelError):
        fit.printed(text, "fold_dbc")


def test_buffer_image_gain_from_the_bench():
    assert fit.buffer_f4_gain("fold_dbc = -40\nf4_gain_db = -4.5\n") == pytest.approx(-4.5)
    with pytest.raises(ModelError):
        fit.buffer_f4_gain("fold_dbc = -40\nf4_gain_small_db = -4.5\n")


def test_code_table_from_the_decks(tmp_path):
    assert [codes.code_table()(mim, 0) for mim in (-1, 0, 1)] == [2, 4, 6]
    assert [codes.code_table()(mim, 1) for mim in (-1, 0, 1)] == [3, 5, 7]
    assert codes.code_table()(1, -1) == 6
    assert codes.corner_code({"params": {"proc": 1}}, codes.code_table()) == 7
    assert codes.corner_code({"params": {"proc": 1, "mim": -1}}, codes.code_table()) == 3
    garbled = tmp_path / "code.sp"
    garbled.write_text(".param code={mim < 0 ? 2 : 4}\n")
    with pytest.raises(codes.CodeTableError):
        codes.code_table(garbled)


# DECK COMPOSITION
def test_compose_puts_netlist_first_and_corner_last(tmp_path):
    deck = tmp_path / "benches" / "one.sp"
    deck.parent.mkdir()
    deck.write_text("Title line\n.include parts/a.sp\n.param vdd=1.8\n.control\nrun\n.endc\n.end\n")
    text = model_bench.compose(deck, "/h/header.spice", "/h/cells.spice", {"vdd": 1.62, "proc": -1})
    lines = text.strip().split("\n")
    assert lines[0] == "Title line"
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert f'.include "{tmp_path / "benches" / "parts" / "a.sp"}"' in lines
    assert lines[-3:] == [".param vdd=1.62", ".param proc=-1", ".end"]


# MISMATCH STATISTICS
def write_samples(folder, bench, texts):
    for number, text in enumerate(texts, start=1):
        run = folder / "spec" / bench / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_sigmas_from_samples(tmp_path):
    phases = [-90.0, -91.0, -89.0, -90.5, -89.5, -90.0]
    write_samples(tmp_path / "div", "div", [f"div_q_minus_i_deg = {phase}\ndiv_amp_i_mv = 100\ndiv_amp_q_mv = 100\n"
                                            for phase in phases])
    write_samples(tmp_path / "gilbert", "gilbert", [f"gm_ma = {value}\n" for value in (1.0, 1.1, 0.9, 1.0, 1.0)])
    write_samples(tmp_path / "tune", "tune", [f"f0_code4 = {value}e9\n" for value in (2.4, 2.41, 2.39, 2.4, 2.4)])
    spread = mismatch.sigmas(tmp_path / "div", tmp_path / "gilbert", tmp_path / "tune", 4)
    assert spread["divider_phase_deg"] == pytest.approx(np.std(phases, ddof=1))
    assert spread["divider_gain"] == pytest.approx(0)
    assert spread["cell_gain"] == pytest.approx(np.std([1.0, 1.1, 0.9, 1.0, 1.0], ddof=1))
    assert spread["samples"] == 5


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path / "div", "div", ["div_q_minus_i_deg = -90\n"] * 3)
    with pytest.raises(ModelError):
        mismatch.sample_logs(tmp_path / "div", "div")


def test_summary_counts_the_floor_both_ways():
    results = np.array([[40.0, 50.0, 45.0], [25.0, 35.0, 44.0], [30.0, 20.0, 46.0]])
    figures = mismatch.summary(results)
    assert figures["isrr_min_db"] == 25.0
    assert figures["isrr_below_floor"] == 1
    assert figures["quad_min_db"] == 20.0
    assert mismatch.summary(results[::-1])["isrr_min_db"] == 25.0
