import importlib.util
from pathlib import Path

import pytest

from catsy.gen_runs import CaseError

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


load_compare = load_script("load_compare")

GEN_LOG = """gen tt fvco=3253330000.0
isrr_db = 41.5
tone_mv = 402
quad_db = 44.1
idd_ma = 21.3
tank_mv = 512.4
wake_ns = 12.5
wake_isrr_db = 35.2
quad_vds_min_mv = 85.1
"""
LOADS_LOG = """present: drive  0.112 mA  swing    20.0 mV  G  1.325 mS
present_g_rest_ms = 1.325
present_g_pair_rest_ms = -1.351
present_onset_mv = none
present_g_600_ms = 2.056
present_g_1200_ms = 7.371
present_q_op = 10.58
present_q_inductor = 8.124
present_eps_op = -0.6633
four_g_rest_ms = 3.658
four_g_pair_rest_ms = 0.9816
four_onset_mv = never
four_g_600_ms = 3.884
four_g_1200_ms = 5.744
four_q_op = 5.599
four_q_inductor = 8.124
four_eps_op = -0.2074
four_c_extra_ff = 76.16
"""


# TREE COPY

def source_tree(root):
    files = {
        "cells/catsy_core.spice": "XPI TIP TIN CTI VBP VDD catsy_pnr\nXPQ TQP TQN CTQ VBP VDD catsy_pnr\n",
        "benches/gen.sp": ".save v(xtop.xcore.xga_dp) v(xtop.xcore.xgd_sn) v(xtop.xcore.lip)\n",
        "catsy/post.py": 'NAME = f"v(xtop.xcore.xg{cell}_d{side})"\n',
        "signoff/catsy.toml": 'schematic = ["cells/catsy_core.spice", "cells/catsy_pnr.spice",\n',
        "build/ctrl/catsy_ctrl.spice": ".subckt catsy_ctrl\n",
        "build/other/big.gds": "",
    }
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_four_device_tree(tmp_path):
    source = source_tree(tmp_path / "source")
    target = tmp_path / "four"
    load_compare.prepare(source, target, "four")
    assert (target / "cells/catsy_core.spice").read_text().count("catsy_pnr4\n") == 2
    assert "cells/catsy_pnr4.spice" in (target / "signoff/catsy.toml").read_text()
    assert (target / "benches/gen.sp").read_text().split()[1:] == ["v(xtop.xcore.xga.dp)", "v(xtop.xcore.xgd.sn)",
                                                                   "v(xtop.xcore.lip)"]
    assert "xg{cell}.d{side}" in (target / "catsy/post.py").read_text()
    assert (target / "build/ctrl/catsy_ctrl.spice").exists()
    assert not (target / "build/other").exists()


def test_present_tree_keeps_its_load(tmp_path):
    source = source_tree(tmp_path / "source")
    load_compare.prepare(source, tmp_path / "present", "present")
    assert "catsy_pnr4" not in (tmp_path / "present/cells/catsy_core.spice").read_text()


def test_core_without_the_load_instances_fails(tmp_path):
    source = source_tree(tmp_path / "source")
    (source / "cells/catsy_core.spice").write_text("XPI TIP TIN CTI VBP VDD other\n")
    with pytest.raises(CaseError):
        load_compare.prepare(source, tmp_path / "four", "four")


def test_unknown_load_fails(tmp_path):
    with pytest.raises(CaseError):
        load_compare.prepare(source_tree(tmp_path / "source"), tmp_path / "other", "other")


# TABLE

def place(runs, case, bench, text):
    folder = runs / case / "spec" / bench / "run"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_table_known_answer(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "commit").write_text("abc1234-dirty\n2025-01-01 00:00 UTC\n")
    for corner in load_compare.CORNERS:
        place(runs, f"loads-{corner}", "loads", LOADS_LOG)
        for load in load_compare.LOADS:
            for fvco in load_compare.FVCO:
                place(runs, f"gen-{load}-{corner}-{fvco}", "gen", GEN_LOG)
    output = tmp_path / "table.md"
    assert load_compare.main(["load_compare.py", "table", str(runs), str(output)]) == 0
    text = output.read_text()
    assert "abc1234-dirty" in text and "schematic" in text
    assert "| tt | present | 1.325 | -1.351 | none | 2.056 |" in text
    assert "| ff_hot | four | 3.658 | 0.9816 | never |" in text
    assert "| ss_hot | four | 512.4 | 41.5 | 44.1 | 402 | 12.5 | 35.2 | 21.3 | 85.1 |" in text


def test_missing_run_is_a_failure(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    for corner in load_compare.CORNERS:
        place(runs, f"loads-{corner}", "loads", LOADS_LOG)
    output = tmp_path / "table.md"
    assert load_compare.main(["load_compare.py", "table", str(runs), str(output)]) == 1
    assert "no figure" in output.read_text()
    assert "Cases without a figure" in output.read_text()
