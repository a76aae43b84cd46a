import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts/crossings_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

CONFIG = "crossings/catsy_crossings.toml"
CORNER = "ss_cold_1v62_low_rc"
CORNERS = [corner["name"] for corner in table.read_config(CONFIG)["own_corners"]]
TAIL = "Not a sign-off. Schematic of catsy_bias; runs in /tmp/out/spec\n"


def run(folder, bench, corner, log, status="exit 0 seconds 60", printed=None):
    (folder / f"{bench}-{corner}.log").write_text(log)
    if status is not None:
        (folder / f"{bench}-{corner}.status").write_text(status + "\n")
    if printed is None:
        match = re.search(r": (\w+=.*)$", log.split("\n")[0])
        items = match.group(1).split(", ") if match else []
        printed = "".join(item.replace("=", " = ") + "\n" for item in items)
    records = folder / f"{bench}-{corner}" / "spec" / bench / corner
    records.mkdir(parents=True, exist_ok=True)
    (records / "run.log").write_text("No. of Data Rows : 100\n" + printed)


def kick_log(corner, small=0.004, large=0.0001, verdict="met on the schematic"):
    return (f"kick {corner} code=0.0: small_mv={small}, large_mv={large}\n"
            f"row kick_small, {verdict}: {small} mV (at most 10) at {corner} code=0.0\n"
            f"row kick_large, met on the schematic: {large} mV (at most 10) at {corner} code=0.0\n" + TAIL)


def verdict(folder, bench, corner=CORNER):
    config = table.read_config(CONFIG)
    checks = table.criteria({spec["name"]: spec for spec in config["spec"]})
    case = table.read_case(folder, bench, corner)
    if case.failure:
        return "FAILED", case.failure
    unjudged, misses = table.judge(case, checks[bench], bench, table.code_table()(-1, -1))
    if unjudged:
        return "FAILED", "; ".join(unjudged)
    return ("misses", misses) if misses else ("meets", [])


# ONE RUN

def test_kick_within_limit_meets(tmp_path):
    run(tmp_path, "kick", CORNER, kick_log(CORNER))
    assert verdict(tmp_path, "kick") == ("meets", [])


def test_kick_over_limit_misses(tmp_path):
    run(tmp_path, "kick", CORNER, kick_log(CORNER, small=12.5, verdict="missed"), "exit 1 seconds 60")
    state, problems = verdict(tmp_path, "kick")
    assert state == "misses" and problems == ["small_mv 12.5 over 10"]


def test_disagreement_with_signoff_fails(tmp_path):
    run(tmp_path, "kick", CORNER, kick_log(CORNER, small=12.5), "exit 0 seconds 60")
    state, reason = verdict(tmp_path, "kick")
    assert state == "FAILED" and "signoff judged" in reason


@pytest.mark.parametrize("log, status, reason", [
    (f"bias {CORNER}: ngspice: ERROR: fatal error in ngspice, exit(1); see /tmp/run.log\n" + TAIL,
     "exit 1 seconds 3", "ngspice: ERROR"),
    (f"bias {CORNER}: no line 'name = number' was printed\n" + TAIL, "exit 0 seconds 3", "no line"),
    (f"bias {CORNER}: ngspice had not finished after 10 minutes\n" + TAIL, "exit 1 seconds 600",
     "not finished"),
    ("", "exit 124 seconds 3600", "timed out"),
    ("Traceback (most recent call last):\n", "exit 1 seconds 1", "no line of figures"),
    (f"bias {CORNER}: idd_ua=600\n" + TAIL, None, "did not finish"),
    (f"bias {CORNER}: idd_ua=600\n" + TAIL, "exit 1 seconds 5", "missed no row"),
])
def test_broken_run_fails_with_reason(tmp_path, log, status, reason):
    run(tmp_path, "bias", CORNER, log, status)
    state, text = verdict(tmp_path, "bias")
    assert state == "FAILED" and reason in text and "/tmp" not in text


def test_missing_figure_fails(tmp_path):
    run(tmp_path, "kick", CORNER, f"kick {CORNER} code=0.0: small_mv=0.004\n" + TAIL)
    state, reason = verdict(tmp_path, "kick")
    assert state == "FAILED" and "printed no large_mv" in reason


def test_nan_figure_fails(tmp_path):
    run(tmp_path, "loop", CORNER, f"loop {CORNER}: pm_deg=nan, ugf_hz=3e8, dc_gain_db=20\n" + TAIL)
    state, reason = verdict(tmp_path, "loop")
    assert state == "FAILED" and "pm_deg is nan" in reason


def buf_log(duty):
    figures = (f"tone_mv=960, tone_small_mv=950, duty_pct={duty}, duty_small_pct=50, f4_gain_db=-4, "
               f"fold_dbc=-40, idd_ma=1.6, pd_ua=0.03, wake_ns=1.6, wake_tone_ns=2.5")
    return f"buf {CORNER}: {figures}\n" + TAIL


@pytest.mark.parametrize("duty, problems", [
    (50.4, []),
    (53.6, ["duty_pct 53.6 over 53"]),
    (46.4, ["duty_pct 46.4 under 47"]),
])
def test_buffer_duty_judged_on_both_sides(tmp_path, duty, problems):
    run(tmp_path, "buf", CORNER, buf_log(duty))
    assert verdict(tmp_path, "buf") == (("misses", problems) if problems else ("meets", []))


def tune_log(centres):
    figures = ", ".join(f"f0_code{code}={centre}" for code, centre in enumerate(centres))
    return f"tune {CORNER}: {figures}\n" + TAIL


def test_figures_come_from_the_logs(tmp_path):
    lines = ("nb_div", "nb_gc", "vgm", "vbp", "gm_gate")
    printed = "".join(f"settle_{line}_ns = 2.0e+01\n" for line in lines) + "settle_pnr_gate_ns = 4.5e+01\n"
    printed += "idd_ua = 600\nidd_sleep_ua = 1e-4\nidd_sleep = 1e-10 from= 1e-9\n"
    run(tmp_path, "bias", CORNER, f"bias {CORNER}: idd_sleep=1e-10, settle_nb_div_ns=20 and 7 more\n" + TAIL,
        printed=printed)
    assert verdict(tmp_path, "bias") == ("misses", ["settle_pnr_gate_ns 45 over 40"])


def test_no_onset_is_not_a_failure(tmp_path):
    printed = "g_net_min_ms = 5.2\nonset_mv = nan\nsingle_branch = 1\n"
    printed += "g_net_rest_ms = 8\nq_op = 3\neps_op = 0.3\ndrive_op_ma = 4\n"
    log = (f"load {CORNER}: g_net_min_ms=5.2, onset_mv=none\n"
           "row load_passive, met on the schematic: 5.2 mS\n"
           "row load_single_branch, met on the schematic: 1\n")
    run(tmp_path, "load", CORNER, log + TAIL, printed=printed)
    assert verdict(tmp_path, "load") == ("meets", [])


def test_tune_judges_the_table_code(tmp_path):
    code = table.code_table()(-1, -1)
    run(tmp_path, "tune", CORNER, tune_log([2.44e9 + 0.04e9 * (code - k) for k in range(8)]))
    assert verdict(tmp_path, "tune") == ("meets", [])
    run(tmp_path, "tune", CORNER, tune_log([2.51e9 + 0.04e9 * (code - k) for k in range(8)]))
    state, problems = verdict(tmp_path, "tune")
    assert state == "misses" and problems == [f"code {code} centres the tank at 2.510 GHz, outside the band"]


# WHOLE DOCUMENT

def test_document_marks_every_failure(tmp_path):
    for corner in CORNERS[1:]:
        run(tmp_path, "kick", corner, kick_log(corner))
    (tmp_path / "commit").write_text("abc1234\n")
    (tmp_path / "start").write_text("1800000000\n")
    (tmp_path / "stop").write_text("1800000600\n")
    output = tmp_path / "crossings.md"
    assert not table.write(Path(CONFIG), tmp_path, output, ["kick"])
    text = output.read_text()
    assert text.startswith("# ") and "`make crossings`" in text.split("\n")[2]
    rows = [line for line in text.splitlines() if line.startswith(f"| {CORNER} |")]
    assert len(rows) == 2 and rows[1].endswith("FAILED: the run did not finish |")
    assert text.count("| meets |") == len(CORNERS) - 1
