#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

from catsy.gen_runs import (ROOT, CaseError, binding_rows, read_rows, row_cells, single_run, source_commit,
                             write_table)

EDGES = {"low": 3.2e9, "high": 3.30667e9}


def crossing_corners(config):
    return [corner["name"] for corner in tomllib.loads((ROOT / config).read_text()).get("corner", [])]


def table(config, runs, corners):
    """Lines of the markdown table, and the cases that gave no figure for a row."""
    lines, failures = [], []
    for edge, fvco in EDGES.items():
        rows = binding_rows(config, fvco)
        lines += [f"### fvco {fvco / 1e9:.5g} GHz (output {0.75 * fvco / 1e9:.4g} GHz)", "",
                  "| corner | " + " | ".join(f"{row.name} ({row.limit()})" for row in rows) + " |",
                  "|---|" + "---|" * len(rows)]
        for corner in corners:
            case = f"{corner}-{edge}"
            try:
                figures = single_run(Path(runs) / case, "gen")
            except CaseError as error:
                failures.append(f"{case}: {error}")
                lines.append(f"| {corner} | " + " | ".join("no figure" for _ in rows) + " |")
                continue
            lines.append(f"| {corner} | " + " | ".join(row_cells(figures, rows, case, failures)) + " |")
        lines.append("")
    return lines, failures


def main(argv):
    if len(argv) != 4:
        print("usage: gen_crossings_table.py CONFIG RUNS OUTPUT", file=sys.stderr)
        return 2
    config, runs, output = argv[1:]
    try:
        read_rows(config)
        corners = crossing_corners(config)
        lines, failures = table(config, runs, corners)
    except (CaseError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"gen_crossings_table: {error}", file=sys.stderr)
        return 1
    intro = (f"The whole generator with the core extracted, at each crossing corner of `{config}` and at "
             f"both band edges, from `make gen-crossings` on {source_commit(runs)}, written by "
             "scripts/gen_crossings_table.py. Each case is one run of 120 ns at the corner's own supply and "
             "temperature. A cell gives the figure and whether the locked row holds it there.")
    return write_table(output, "gen at the crossings", intro, lines, failures, "gen_crossings_table")

if __name__ == "__main__":
    sys.exit(main(sys.argv))
