import importlib.util
import shutil
from pathlib import Path

import pytest

from catsy import gen_runs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/gen_tables"
CROSSINGS = "crossings/catsy_crossings.toml"
CONFIG = "signoff/catsy.toml"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings_table = load("gen_crossings_table")
tolerances_table = load("tolerances_table")


def place(folder, bench, run, case):
    target = folder / "spec" / bench / run
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, target / "post.log")


# BINDING ROWS

def test_band_edges_bind_the_rows_of_every_corner():
    names = [row.name for row in gen_runs.binding_rows(CONFIG, 3.2e9)]
    assert names == ["main", "isrr", "tone", "wake", "wake_isrr", "tank_drift"]


def test_band_centre_adds_its_own_rows():
    names = [row.name for row in gen_runs.binding_rows(CONFIG, 3.25333e9)]
    assert "tank_swing" in names and "quad_headroom" in names and "idd" not in names


# CROSSINGS

def crossing_runs(folder, weak=None, case="settled.txt"):
    for corner in crossings_table.crossing_corners(ROOT / CROSSINGS):
        for edge in crossings_table.EDGES:
            name = f"{corner}-{edge}"
            place(folder / name, "gen", f"{corner}_run", weak if name == case_name(weak) else case)


def case_name(weak):
    return "ss_hot_1v62_low_rc-high" if weak else None


def test_crossings_known_answer(tmp_path):
    runs = tmp_path / "runs"
    crossing_runs(runs, weak="weak.txt")
    output = tmp_path / "table.md"
    assert crossings_table.main(["x", CROSSINGS, str(runs), str(output)]) == 0
    text = output.read_text()
    lines = [line for line in text.splitlines() if line.startswith("| ss_hot_1v62_low_rc |")]
    assert len(lines) == 2
    assert "31.69 met" in lines[0] and "0.146 met" in lines[0]
    assert "22.35 missed" in lines[1] and "81.35 missed" in lines[1] and "0.1044 met" in lines[1]


def test_crossings_missing_figure_fails(tmp_path):
    runs = tmp_path / "runs"
    crossing_runs(runs)
    shutil.copy(CASES / "no_quad.txt", runs / "ff_cold_1v98_high_rc-low" / "spec/gen/ff_cold_1v98_high_rc_run/post.log")
    output = tmp_path / "table.md"
    assert crossings_table.main(["x", CROSSINGS, str(runs), str(output)]) == 1
    assert "printed no quad_db" in output.read_text()


def test_crossings_missing_case_fails(tmp_path):
    runs = tmp_path / "runs"
    crossing_runs(runs)
    shutil.rmtree(runs / "ss_cold_1v62_low_rc-high")
    output = tmp_path / "table.md"
    assert crossings_table.main(["x", CROSSINGS, str(runs), str(output)]) == 1
    assert "| ss_cold_1v62_low_rc | no figure" in output.read_text()


def test_garbled_figure_fails(tmp_path):
    place(tmp_path, "gen", "one", "garbled.txt")
    with pytest.raises(gen_runs.CaseError, match="not a number"):
        gen_runs.single_run(tmp_path, "gen")


# TOLERANCES

def tolerance_runs(folder, samples):
    cases = ["nominal_0_low", "nominal_0_high", "coupling_0.003_high"]
    for case in cases:
        place(folder / case, "gen_coupled" if case.startswith("coupling") else "gen", "run", "settled.txt")
    place(folder / "mismatch", "gen", "ss_cold_fvco_3306670000.0", "settled.txt")
    for number, case in enumerate(samples, start=1):
        place(folder / "mismatch", "gen", f"ss_cold_fvco_3306670000.0_sample_{number}", case)
    return cases


@pytest.mark.parametrize("samples, worst", [(["settled.txt", "weak.txt"], "2"), (["weak.txt", "settled.txt"], "1")])
def test_mismatch_worst_in_either_order(tmp_path, samples, worst):
    cases = tolerance_runs(tmp_path / "runs", samples)
    output = tmp_path / "table.md"
    assert tolerances_table.main(["x", CONFIG, str(tmp_path / "runs"), str(output)] + cases) == 0
    text = output.read_text()
    assert f"| quad_db (main, at least 30 dB) | 22.35 missed | {worst} | 22.35 | 31.69 |" in text
    assert f"| isrr_db (isrr, at least 30 dB) | 26.41 missed | {worst} | 26.41 | 36.74 |" in text
    assert ("| K between the tank inductors 0.3 % | 31.69 met | 36.74 met | 738 met | 20.26 met | 30.61 met "
            "| 0.146 met | 31.72 |") in text


def test_mismatch_sample_without_figure_fails(tmp_path):
    cases = tolerance_runs(tmp_path / "runs", ["settled.txt", "no_quad.txt"])
    output = tmp_path / "table.md"
    assert tolerances_table.main(["x", CONFIG, str(tmp_path / "runs"), str(output)] + cases) == 1
    assert "printed no quad_db" in output.read_text()


def test_tolerance_case_name_must_parse():
    with pytest.raises(gen_runs.CaseError):
        tolerances_table.parse_case("lo_duty_low")


def test_command_bench_figures_come_from_its_command_log(tmp_path):
    target = tmp_path / "spec" / "gen_coupled" / "ss_cold_coupling_0.003"
    target.mkdir(parents=True)
    shutil.copy(CASES / "settled.txt", target / "command.log")
    figures = gen_runs.single_run(tmp_path, "gen_coupled")
    assert figures == gen_runs.read_figures(CASES / "settled.txt")


def test_run_without_a_log_fails(tmp_path):
    (tmp_path / "spec" / "gen_coupled" / "ss_cold_coupling_0.003").mkdir(parents=True)
    with pytest.raises(gen_runs.CaseError):
        gen_runs.single_run(tmp_path, "gen_coupled")


# WAKE TABLE

wake_table = load("wake_table")
WAKE_ARGS = ["tt ss_hot", "1 20", "tt", "gen at_en"]


def wake_runs(folder, case="woken.txt", skip=None):
    for sleep in WAKE_ARGS[1].split():
        for corner in WAKE_ARGS[0].split():
            name = f"rewake-{corner}-{sleep}"
            if name != skip:
                place(folder / name, "rewake", f"{corner}_run", case)
    for start in WAKE_ARGS[3].split():
        name = f"lo-tt-{start}"
        if name != skip:
            place(folder / name, "gen", "tt_run", case)


def test_wake_table_judges_the_rows_and_the_aims(tmp_path):
    runs = tmp_path / "runs"
    wake_runs(runs)
    output = tmp_path / "wake.md"
    assert wake_table.main(["x", str(runs), str(output)] + WAKE_ARGS) == 0
    lines = [line for line in output.read_text().splitlines() if line.startswith("| 20 | ss_hot |")]
    assert lines == ["| 20 | ss_hot | 12.6 met | 31.5 met | 12.6 met | 31.5 missed | 0.4483 | 342.4 | 41.04 | 933.6 "
                     "| 0.09246 |"]
    assert "| starting at EN | tt | 12.6 met |" in output.read_text()


@pytest.mark.parametrize("change, message", [({"skip": "rewake-tt-1"}, "| 1 | tt | no figure |"),
                                             ({"case": "settled.txt"}, "printed no quad_gate_offset_mv")])
def test_wake_table_missing_run_or_figure_fails(tmp_path, change, message):
    runs = tmp_path / "runs"
    wake_runs(runs, **change)
    output = tmp_path / "wake.md"
    assert wake_table.main(["x", str(runs), str(output)] + WAKE_ARGS) == 1
    assert message in output.read_text()


def test_wake_table_refuses_an_unknown_lo_start(tmp_path):
    runs = tmp_path / "runs"
    wake_runs(runs)
    assert wake_table.main(["x", str(runs), str(tmp_path / "wake.md")] + WAKE_ARGS[:3] + ["early"]) == 1
