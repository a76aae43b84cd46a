#!/usr/bin/env python3
import datetime
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from catsy.codes import CodeTableError, code_table, corner_code, mim_index

ROOT = Path(__file__).resolve().parents[1]
BAND_HZ = (2.40e9, 2.48e9)
TIMEOUT_EXIT = 124

# FIGURES SHOWN, BY BENCH
COLUMNS = {
    "bias": ["settle_nb_div_ns", "settle_nb_gc_ns", "settle_vgm_ns", "settle_vbp_ns", "settle_gm_gate_ns",
             "settle_pnr_gate_ns", "idd_ua", "idd_sleep_ua"],
    "div": ["div_amp_mv", "div_hd3_dbc", "div_iq_deg", "div_fund_share", "idd_ma", "wake_ns"],
    "gilbert": ["gm_ma", "gm_hd3_dbc", "tail_min_mv"],
    "load": ["g_net_rest_ms", "g_net_min_ms", "onset_mv", "q_op", "eps_op", "drive_op_ma", "single_branch"],
    "buf": ["tone_mv", "tone_small_mv", "duty_pct", "duty_small_pct", "f4_gain_db", "fold_dbc", "idd_ma", "pd_ua",
            "wake_ns", "wake_tone_ns"],
    "ctrl": ["fails", "worst_delay_ps", "leak_low_ua", "leak_high_ua"],
    "loop": ["pm_deg", "ugf_hz", "dc_gain_db"],
    "tune": [f"f0_code{code}" for code in range(8)],
    "kick": ["small_mv", "large_mv"],
}
SHOWN_AS = {"ugf_hz": ("ugf_mhz", 1e-6)}
SHOWN_AS |= {f"f0_code{code}": (f"f0_code{code}_ghz", 1e-9) for code in range(8)}


@dataclass
class Check:
    pattern: str
    low: float | None
    high: float | None
    basis: str
    row: str | None = None

    def text(self):
        parts = []
        if self.low is not None:
            parts.append(f"{self.pattern} at least {self.low:g}")
        if self.high is not None:
            parts.append(f"{self.pattern} at most {self.high:g}")
        return " and ".join(parts)


class Unreadable(RuntimeError):
    pass


# CONFIGURATION
def read_config(path, seen=()):
    path = ROOT / path
    if path in seen:
        raise Unreadable(f"{path} includes itself")
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include, seen + (path,))
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += data.get(key, [])
    merged["own_corners"] = data.get("corner", [])
    return merged


def criteria(rows):
    def row(name):
        spec = rows[name]
        figure = spec["figure"].split(".", 1)[1]
        return Check(figure, spec.get("min"), spec.get("max"), f"row {name}", row=name)

    wake = rows["wake"]["max"]
    sleep = rows["pd"]["max"]
    tone = rows["tone"]["min"]
    return {
        "bias": [Check("settle_*_ns", None, wake,
                       "a line slower than the wake row's limit holds up the wake"),
                 Check("idd_sleep_ua", None, sleep, "the pd row's limit for the whole generator")],
        "div": [Check("div_fund_share", 0.9, None, "the f/4 line holds most of the output power only "
                      "when the block divides by two")],
        "gilbert": [Check("tail_min_mv", 150, None, "a DC sweep of one split tail loses 10 % of its "
                          "current at 117 to 149 mV over these corners")],
        "load": [row("load_passive"), row("load_single_branch")],
        "buf": [Check("tone_mv", tone, None, "the tone row's limit"),
                Check("tone_small_mv", tone, None, "the tone row's limit, from a 150 mV tank"),
                Check("duty_pct", 47, 53, "the buffer's own duty-cycle target at the operating swing"),
                Check("pd_ua", None, 0.75, "the buffer's own sleep target"),
                Check("wake_ns", None, 5, "the buffer's own wake target")],
        "ctrl": [Check("fails", None, 0, "every output at its level"),
                 Check("worst_delay_ps", None, 1000,
                       "far inside the wake, and the bench reads a missed edge as 1 s"),
                 Check("leak_*_ua", None, sleep, "the pd row's limit for the whole generator")],
        "loop": [row("loop_pm")],
        "tune": [],
        "kick": [row("kick_small"), row("kick_large")],
    }


# RUN RECORDS
@dataclass
class Case:
    figures: dict
    where: str = ""
    rows: dict = None
    netlist: str = ""
    failure: str = ""


def clean(message):
    return re.sub(r";? see /\S+", "", message).strip()


def printed(folder):
    """Every value printed as `name = number` in the logs of one run, by name."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        text = path.read_text(errors="replace")
        for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text):
            try:
                figures.setdefault(name, []).append(float(value))
            except ValueError:
                pass
    return figures


def read_case(folder, bench, corner):
    name = f"{bench}-{corner}"
    status = folder / f"{name}.status"
    log = folder / f"{name}.log"
    if not status.exists() or not log.exists():
        return Case({}, failure="the run did not finish")
    match = re.fullmatch(r"exit (\d+) seconds (\d+)\s*", status.read_text())
    if not match:
        return Case({}, failure="its status file is unreadable")
    code, seconds = int(match.group(1)), int(match.group(2))
    text = log.read_text(errors="replace")
    if code == TIMEOUT_EXIT:
        return Case({}, failure=f"timed out after {seconds / 60:.0f} min")

    # signoff sums up each run in one line, either its figures or the reason it has none
    lines = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}(| [^:]*): (.*)$", text)
    if len(lines) != 1:
        last = [line for line in text.splitlines() if line.strip()]
        reason = clean(last[-1]) if last else "no output"
        what = "no line of figures" if not lines else f"{len(lines)} lines of figures"
        return Case({}, failure=f"{what} (exit {code}): {reason}")
    where, body = lines[0]
    if not re.match(r"[A-Za-z_]\w*=", body):
        return Case({}, where.strip(), failure=clean(body))

    # the line is cut short for benches that print many figures, so they are read from the logs
    runs = [path for path in (folder / name / "spec" / bench).glob("*") if path.is_dir()]
    if len(runs) != 1:
        return Case({}, where.strip(), failure=f"{len(runs)} run folders where one was expected")
    figures = printed(runs[0])
    if not figures:
        return Case({}, where.strip(), failure="its logs hold no figure")

    rows = {}
    for row, verdict in re.findall(r"(?m)^row (\w+), ([^:]*):", text):
        rows[row] = verdict
    netlist = re.search(r"(?m)^Not a sign-off\. (\w+) of", text)
    case = Case(figures, where.strip(), rows, netlist.group(1).lower() if netlist else "")
    unmeasured = [f"{row} {verdict}" for row, verdict in rows.items()
                  if not verdict.startswith(("met", "missed"))]
    if unmeasured:
        case.failure = "; ".join(unmeasured)
    elif code != 0 and not any(verdict.startswith("missed") for verdict in rows.values()):
        case.failure = f"signoff exited with {code} and missed no row"
    return case


# JUDGEMENT
def judge(case, checks, bench, code):
    """Figures that could not be judged, and those that miss, for one run."""
    unjudged = [f"printed no {name}" for name in COLUMNS.get(bench, []) if name not in case.figures]
    if not checks and bench != "tune":
        unjudged.append("no pass criterion is set for this bench")
    misses = []
    for check in checks:
        names = [name for name in case.figures if fnmatch.fnmatchcase(name, check.pattern)]
        if not names:
            unjudged.append(f"printed no {check.pattern}")
            continue
        found = []
        for name in names:
            for value in case.figures[name]:
                if not math.isfinite(value):
                    unjudged.append(f"{name} is {value}")
                elif check.low is not None and value < check.low:
                    found.append(f"{name} {value:.4g} under {check.low:g}")
                elif check.high is not None and value > check.high:
                    found.append(f"{name} {value:.4g} over {check.high:g}")
        # signoff judges the same rows, and a disagreement means that one of us misread them
        if check.row and check.row in case.rows and (not found) != case.rows[check.row].startswith("met"):
            unjudged.append(f"signoff judged row {check.row} {case.rows[check.row]}, this table did not")
        misses += found
    if bench == "tune":
        values = case.figures.get(f"f0_code{code}", [])
        if len(values) != 1 or not math.isfinite(values[0]):
            unjudged.append(f"f0_code{code} is not one number")
        elif not BAND_HZ[0] <= values[0] <= BAND_HZ[1]:
            misses.append(f"code {code} centres the tank at {values[0] / 1e9:.3f} GHz, outside the band")
    return unjudged, misses


def number(values, scale):
    finite = [value * scale for value in values if math.isfinite(value)]
    if not finite:
        return "none"
    texts = []
    for value in sorted({min(finite), max(finite)}):
        texts.append(f"{value:.4g}" if value == 0 or 1e-3 <= abs(value) < 1e5 else f"{value:.3e}")
    return " to ".join(texts)


# DOCUMENT
def write(config_path, folder, output, benches):
    config = read_config(config_path)
    rows = {spec["name"]: spec for spec in config["spec"]}
    checks = criteria(rows)
    table = code_table()
    corners = config["own_corners"]
    start = int((folder / "start").read_text())
    stop = int((folder / "stop").read_text())
    commit = (folder / "commit").read_text().strip()
    date = datetime.datetime.fromtimestamp(start, datetime.timezone.utc).date().isoformat()

    cases = {(bench, corner["name"]): read_case(folder, bench, corner["name"])
             for bench in benches for corner in corners}
    verdicts = {}
    for (bench, name), case in cases.items():
        code = corner_code(next(corner for corner in corners if corner["name"] == name), table)
        if case.failure:
            verdicts[bench, name] = ("FAILED", case.failure)
            continue
        unjudged, misses = judge(case, checks.get(bench, []), bench, code)
        if unjudged:
            verdicts[bench, name] = ("FAILED", "; ".join(unjudged + misses))
        elif misses:
            verdicts[bench, name] = ("misses", "; ".join(misses))
        else:
            verdicts[bench, name] = ("meets", "")
    netlists = sorted({case.netlist for case in cases.values() if case.netlist})

    lines = [
        "# Block benches at the crossings",
        "",
        "This file is written by `make crossings` (scripts/crossings_table.py) and is not edited by hand.",
        "",
        f"The runs started on {date} at commit {commit}, "
        f"on the {' and '.join(netlists) or 'unknown'} netlists. "
        f"The {len(cases)} runs took {(stop - start) / 60:.0f} minutes, three at a time on one core each.",
        "",
        "Each block's shortest bench runs once at every crossing of the specification's ranges: slow and "
        "fast process, 1.62 and 1.98 V, -40 and 85 C. The passives are set against the transistors, low "
        "with ss and high with ff, and the MIM corner (mim: -1 high, 1 low) with the transistor corner "
        "selects the cap code from the code table, as they do at the locked corners.",
        "",
        "| corner | process | VDD (V) | temperature (C) | res and cap | mim | table code |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        mim = mim_index(corner)
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                     f"{corner.get('res', 'typical')} | {mim} | {corner_code(corner, table)} |")

    lines += ["", "## Results", ""]
    bad = [(bench, name, verdict) for (bench, name), verdict in verdicts.items() if verdict[0] != "meets"]
    if not bad:
        lines.append("Every bench meets its criterion at every crossing.")
    else:
        lines += ["These cases miss their criterion or failed to run:", ""]
        lines += [f"- {bench} at {name}: {state}, {reason}" for bench, name, (state, reason) in bad]

    lines += ["", "## Criteria", "",
              "A run that errors, times out or prints no figure is shown as FAILED with its reason.", "",
              "| bench | criterion | basis |", "|---|---|---|"]
    for bench in benches:
        for check in checks.get(bench, []):
            lines.append(f"| {bench} | {check.text()} | {check.basis} |")
        if bench == "tune":
            lines.append(f"| tune | centre at the table's code within {BAND_HZ[0] / 1e9:.2f} to "
                         f"{BAND_HZ[1] / 1e9:.2f} GHz | the band |")

    for bench in benches:
        columns = COLUMNS.get(bench, [])
        headings = [SHOWN_AS.get(name, (name, 1))[0] for name in columns]
        lines += ["", f"## {bench}", ""]
        places = sorted({cases[bench, corner["name"]].where for corner in corners} - {""})
        if places:
            lines += [f"Run at {', '.join(places)}.", ""]
        lines.append("| corner | " + " | ".join(headings + ["verdict"]) + " |")
        lines.append("|---" * (len(headings) + 2) + "|")
        for corner in corners:
            case = cases[bench, corner["name"]]
            state, reason = verdicts[bench, corner["name"]]
            cells = [number(case.figures[name], SHOWN_AS.get(name, (name, 1))[1]) if name in case.figures
                     else "FAILED" for name in columns]
            verdict = f"{state}: {reason}" if reason else state
            lines.append(f"| {corner['name']} | " + " | ".join(cells + [verdict.replace("|", "/")]) + " |")

    output.write_text("\n".join(lines) + "\n")
    return not bad


def main(argv):
    if len(argv) < 5:
        print("usage: crossings_table.py CONFIG RUN_FOLDER OUTPUT BENCH...", file=sys.stderr)
        return 2
    try:
        passed = write(Path(argv[1]), Path(argv[2]), Path(argv[3]), argv[4:])
    except (Unreadable, CodeTableError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {argv[3]}; {'every case meets its criterion' if passed else 'some cases fail'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
