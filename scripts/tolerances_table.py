#!/usr/bin/env python3
import re
import sys
from pathlib import Path

from catsy.gen_runs import (CaseError, binding_rows, case_runs, cell, figure, read_rows, row_cells, single_run, source_commit,
                             write_table)

EDGES = {"low": 3.2e9, "high": 3.30667e9}
# what each swept parameter is, and the unit in which its value is shown
PARAMETERS = {
    "nominal": ("today's LO, no coupling", None, ""),
    "lo_duty": ("LO duty", 100, "%"),
    "lo_offset": ("LO offset, P over N", 1e3, "mV"),
    "lo_shift": ("LO common mode", 1e3, "mV"),
    "coupling": ("K between the tank inductors", 100, "%"),
}
BENCHES = {"coupling": "gen_coupled"}
MISMATCH_FIGURES = ("quad_db", "isrr_db")
# shown beside the rows: the coupling acts on the tanks first, where core_main holds the core alone
SHOWN = ("quad_tank_db",)


def parse_case(name):
    match = re.fullmatch(r"(\w+?)_(-?[0-9.]+)_(low|high)", name)
    if not match or match.group(1) not in PARAMETERS:
        raise CaseError(f"{name} is not PARAMETER_VALUE_EDGE")
    return match.group(1), float(match.group(2)), match.group(3)


def case_table(config, runs, cases):
    lines, failures = [], []
    parsed = [(case, *parse_case(case)) for case in cases]
    for edge, fvco in EDGES.items():
        rows = binding_rows(config, fvco)
        lines += [f"### fvco {fvco / 1e9:.5g} GHz (output {0.75 * fvco / 1e9:.4g} GHz)", "",
                  "| change | " + " | ".join(f"{row.name} ({row.limit()})" for row in rows)
                  + "".join(f" | {name}" for name in SHOWN) + " |",
                  "|---|" + "---|" * (len(rows) + len(SHOWN))]
        for case, parameter, value, case_edge in parsed:
            if case_edge != edge:
                continue
            what, scale, unit = PARAMETERS[parameter]
            label = what if scale is None else f"{what} {value * scale:g} {unit}"
            try:
                figures = single_run(Path(runs) / case, BENCHES.get(parameter, "gen"))
            except CaseError as error:
                failures.append(f"{case}: {error}")
                lines.append(f"| {label} | " + " | ".join("no figure" for _ in rows + list(SHOWN)) + " |")
                continue
            lines.append(f"| {label} | " + " | ".join(row_cells(figures, rows, case, failures, SHOWN)) + " |")
        lines.append("")
    return lines, failures


def mismatch_table(config, folder):
    """The worst of each figure over the mismatch samples, judged by the row that holds it."""
    rows = {row.figure: row for row in binding_rows(config, EDGES["high"])}
    runs = {name: figures for name, figures in case_runs(folder, "gen").items() if re.search(r"_sample_\d+$", name)}
    if not runs:
        raise CaseError(f"{folder} holds no mismatch sample")
    lines = [f"### Mismatch, {len(runs)} samples, fvco {EDGES['high'] / 1e9:.5g} GHz", "",
             "| figure | worst | sample | least | greatest |", "|---|---|---|---|---|"]
    for name in MISMATCH_FIGURES:
        values = {run: figure(figures, name, run) for run, figures in runs.items()}
        row = rows[name]
        worst = min(values, key=values.get) if row.low is not None else max(values, key=values.get)
        sample = re.search(r"sample_(\d+)$", worst).group(1)
        lines.append(f"| {name} ({row.name}, {row.limit()}) | {cell(values[worst], row)} | {sample} | "
                     f"{min(values.values()):.4g} | {max(values.values()):.4g} |")
    return lines + [""]


def main(argv):
    if len(argv) < 5:
        print("usage: tolerances_table.py CONFIG RUNS OUTPUT CASE...", file=sys.stderr)
        return 2
    config, runs, output, cases = argv[1], argv[2], argv[3], argv[4:]
    failures = []
    try:
        read_rows(config)
        lines, failures = case_table(config, runs, cases)
        try:
            lines += mismatch_table(config, Path(runs) / "mismatch")
        except CaseError as error:
            failures.append(f"mismatch: {error}")
    except (CaseError, OSError) as error:
        print(f"tolerances_table: {error}", file=sys.stderr)
        return 1
    intro = (f"The whole generator with the core extracted at ss_cold, from `make tolerances` on "
             f"{source_commit(runs)}, written by scripts/tolerances_table.py. Each change is one run at one "
             "band edge with everything else as in gen. The coupling runs use the bench gen_coupled, which adds "
             "to a copy of gen's deck a coupling of each half of the I inductor to the same half of the Q "
             "inductor. A cell gives the figure and whether the locked row holds it.")
    return write_table(output, "LO and coupling tolerances at ss_cold", intro, lines, failures, "tolerances_table")

if __name__ == "__main__":
    sys.exit(main(sys.argv))
