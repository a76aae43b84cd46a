#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

from catsy.gen_runs import ROOT, CaseError, binding_rows, cell, figure, read_rows, single_run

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
            cells = []
            for row in rows:
                try:
                    cells.append(cell(figure(figures, row.figure, case), row))
                except CaseError as error:
                    failures.append(str(error))
                    cells.append("no figure")
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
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
    commit = Path(runs, "commit")
    source = commit.read_text().strip() if commit.exists() else "an unrecorded commit"
    text = ["# gen at the crossings", "",
            f"The whole generator with the core extracted, at each crossing corner of `{config}` and at "
            f"both band edges, from `make gen-crossings` on {source}, written by scripts/gen_crossings_table.py. Each case is one run of 120 ns at the "
            "corner's own supply and temperature. A cell gives the figure and whether the locked row holds "
            "it there.", ""] + lines
    if failures:
        text += ["## Cases without a figure", ""] + [f"- {failure}" for failure in failures] + [""]
    Path(output).write_text("\n".join(text) + "\n")
    for failure in failures:
        print(f"gen_crossings_table: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
