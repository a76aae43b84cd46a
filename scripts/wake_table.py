#!/usr/bin/env python3
import sys
from pathlib import Path

from catsy.gen_runs import CaseError, Row, read_rows, row_cells, single_run, source_commit, write_table

CONFIG = "signoff/catsy.toml"
# the wake work's own aims, beside the specification's rows
AIMS = [Row("wake aim", "wake_ns", None, 20.0, "ns"),
        Row("wake_isrr aim", "wake_isrr_db", 33.0, None, "dB")]
SHOWN = ("quad_gate_offset_mv", "gm_tail_mv", "isrr_db", "tone_mv", "tank_drift_db")
LO_STARTS = {
    "ahead": "running from 38 ns before EN",
    "gen": "starting 2 ns before EN, as gen starts it",
    "at_en": "starting at EN",
    "late5": "starting 5 ns after EN",
}


def judged_rows():
    """The wake rows of the configuration, then the aims."""
    specs = {spec["name"]: spec for spec in read_rows(CONFIG)}
    rows = []
    for name in ("wake", "wake_isrr"):
        if name not in specs:
            raise CaseError(f"{CONFIG} has no row {name}")
        spec = specs[name]
        rows.append(Row(name, spec["figure"].split(".", 1)[1], spec.get("min"), spec.get("max"),
                        spec.get("unit", "")))
    return rows + AIMS


def header(first, rows):
    names = [f"{row.name} ({row.limit()})" for row in rows] + list(SHOWN)
    return [f"| {first} | corner | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]


def line(runs, case, label, corner, rows, failures):
    try:
        figures = single_run(Path(runs) / case, "rewake" if case.startswith("rewake") else "gen")
    except CaseError as error:
        failures.append(f"{case}: {error}")
        return f"| {label} | {corner} | " + " | ".join("no figure" for _ in rows + list(SHOWN)) + " |"
    return f"| {label} | {corner} | " + " | ".join(row_cells(figures, rows, case, failures, SHOWN)) + " |"


def table(runs, corners, sleeps, lo_corners, starts):
    rows = judged_rows()
    lines, failures = ["## Second wake after a sleep", ""] + header("sleep (ns)", rows), []
    for sleep in sleeps:
        for corner in corners:
            lines.append(line(runs, f"rewake-{corner}-{sleep}", sleep, corner, rows, failures))
    lines += ["", "## LO start against EN, 2.40 GHz", ""] + header("LO", rows)
    for start in starts:
        if start not in LO_STARTS:
            raise CaseError(f"unknown LO start {start}")
        for corner in lo_corners:
            lines.append(line(runs, f"lo-{corner}-{start}", LO_STARTS[start], corner, rows, failures))
    return lines + [""], failures


def main(argv):
    if len(argv) != 7:
        print("usage: wake_table.py RUNS OUTPUT 'CORNERS' 'SLEEPS' 'LO_CORNERS' 'LO_STARTS'", file=sys.stderr)
        return 2
    runs, output = argv[1:3]
    corners, sleeps, lo_corners, starts = (argument.split() for argument in argv[3:])
    try:
        lines, failures = table(runs, corners, sleeps, lo_corners, starts)
    except CaseError as error:
        print(f"wake_table: {error}", file=sys.stderr)
        return 1
    intro = (f"The whole generator with the core extracted, from `make wake-table` on {source_commit(runs)}, "
             "written by scripts/wake_table.py. The first table is the rewake bench at band centre and "
             "the corner's own supply and temperature: 50 ns of running, a sleep of the given length with "
             "the LO still running, and every figure taken from the second EN edge. The second is gen at "
             "2.40 GHz with the LO held at its static levels until the given time. A cell gives the figure "
             "and whether the specification's limit or the wake aim holds it.")
    return write_table(output, "Wake after a sleep and with a late LO", intro, lines, failures, "wake_table")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
