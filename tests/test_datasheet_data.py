import importlib.util
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
spec = importlib.util.spec_from_file_location("datasheet_data", ROOT / "scripts/datasheet_data.py")
data = importlib.util.module_from_spec(spec)
spec.loader.exec_module(data)


def sweep(folder, log):
    (folder / "gen-tt.status").write_text("exit 0 seconds 300\n")
    run = folder / "gen-tt" / "spec" / "gen" / "tt_fvco_3200000000.0"
    run.mkdir(parents=True)
    shutil.copy(CASES / log, run / "post.log")
    return data.gen_rows(folder, "tt", [3.2e9])


def test_good_log_gives_every_figure(tmp_path):
    [row] = sweep(tmp_path, "good.txt")
    assert row["failure"] == ""
    assert row["fout_hz"] == 2.4e9 and row["isrr_db"] == 45.31 and row["wake_isrr_db"] == 35.29
    assert set(data.GEN_FIGURES) <= set(row)


def test_missing_figure_fails(tmp_path):
    [row] = sweep(tmp_path, "missing.txt")
    assert row["failure"] == "printed no wake_isrr_db"
    assert "wake_isrr_db" not in row and "isrr_db" not in row


def test_run_at_the_corners_own_supply_is_read(tmp_path):
    runs = tmp_path / "gen"
    for name in ("ss_cold_fvco_3200000000.0_temp_-40_vdd_1.62", "ss_cold_fvco_3300000000.0_temp_27_vdd_1.8"):
        (runs / name).mkdir(parents=True)
    points = data.point_folders(runs, "ss_cold", (-40.0, 1.62))
    assert sorted(points) == [3.2e9]


def test_idd_point_is_left_out_beside_the_corners_own_run(tmp_path):
    runs = tmp_path / "gen"
    for name in ("ss_cold_fvco_3200000000.0", "ss_cold_fvco_3200000000.0_temp_27_vdd_1.8"):
        (runs / name).mkdir(parents=True)
    assert data.point_folders(runs, "ss_cold", (-40.0, 1.62))[3.2e9].name == "ss_cold_fvco_3200000000.0"
    assert data.point_folders(runs, "ss_cold")[3.2e9].name == "ss_cold_fvco_3200000000.0"
