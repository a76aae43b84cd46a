#!/usr/bin/env python3
import math
import re
import shutil
import sys
from pathlib import Path

from catsy.gen_runs import CaseError, read_figures, single_run, source_commit, write_table
from catsy.loads import format_value

LOADS = ("present", "four")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# as the Makefile names its cases
FVCO = ("3.2e9", "3.25333e9", "3.30667e9")
GEN_FIGURES = ("tank_mv", "isrr_db", "quad_db", "tone_mv", "wake_ns", "wake_isrr_db", "idd_ma", "quad_vds_min_mv")
LOAD_FIGURES = ("g_rest_ms", "g_pair_rest_ms", "onset_mv", "g_600_ms", "g_1200_ms", "q_op", "q_inductor", "eps_op")
# gen's deck and post script name the core's inner nets as the flat extraction does (xga_dp); the
# schematic core keeps its hierarchy (xga.dp).
PROBE = re.compile(r"xcore\.xg(\{cell\}|[a-d])_")


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise CaseError(f"{where}: expected one '{old.strip()}', found {text.count(old)}")
    return text.replace(old, new)


def rename_probes(text, where):
    renamed, count = PROBE.subn(r"xcore.xg\1.", text)
    if count == 0:
        raise CaseError(f"{where}: no probe into the extracted core")
    return renamed


def prepare(source, target, load):
    """A copy of the tree whose gen runs on the schematic core with the chosen load."""
    source, target = Path(source), Path(target)
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, ignore=shutil.ignore_patterns(".git", "build"))
    shutil.copytree(source / "build" / "ctrl", target / "build" / "ctrl")
    for name in ("benches/gen.sp", "catsy/post.py"):
        path = target / name
        path.write_text(rename_probes(path.read_text(), name))
    if load == "four":
        core = target / "cells" / "catsy_core.spice"
        text = core.read_text()
        for instance in ("XPI TIP TIN CTI VBP VDD", "XPQ TQP TQN CTQ VBP VDD"):
            text = replace_once(text, f"{instance} catsy_pnr\n", f"{instance} catsy_pnr4\n", "catsy_core.spice")
        core.write_text(text)
        config = target / "signoff" / "catsy.toml"
        config.write_text(replace_once(config.read_text(), '"cells/catsy_pnr.spice",',
                                       '"cells/catsy_pnr.spice", "cells/catsy_pnr4.spice",', "catsy.toml"))
    elif load != "present":
        raise CaseError(f"unknown load {load}")


def gen_table(runs):
    lines, failures = [], []
    for fvco in FVCO:
        lines += [f"### fvco {float(fvco) / 1e9:.6g} GHz (output {0.75 * float(fvco) / 1e9:.4g} GHz)", "",
                  "| corner | load | " + " | ".join(GEN_FIGURES) + " |",
                  "|---|---|" + "---|" * len(GEN_FIGURES)]
        for corner in CORNERS:
            for load in LOADS:
                case = f"gen-{load}-{corner}-{fvco}"
                try:
                    figures = single_run(Path(runs) / case, "gen")
                except CaseError as error:
                    failures.append(f"{case}: {error}")
                    lines.append(f"| {corner} | {load} | " + " | ".join("no figure" for _ in GEN_FIGURES) + " |")
                    continue
                cells = []
                for name in GEN_FIGURES:
                    if name in figures and math.isfinite(figures[name]):
                        cells.append(f"{figures[name]:.4g}")
                    else:
                        failures.append(f"{case}: no finite {name}")
                        cells.append("no figure")
                lines.append(f"| {corner} | {load} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines, failures


def load_figures(path):
    """The loads bench's figures from one post.log; none and never stand for NaN and infinity."""
    return read_figures(Path(path), words={"none": math.nan, "never": math.inf})


def loads_table(runs):
    lines = ["| corner | load | " + " | ".join(LOAD_FIGURES) + " |", "|---|---|" + "---|" * len(LOAD_FIGURES)]
    failures = []
    for corner in CORNERS:
        case = Path(runs) / f"loads-{corner}"
        found = sorted((case / "spec" / "loads").glob("*/post.log"))
        for load in LOADS:
            if len(found) != 1:
                failures.append(f"loads-{corner}: {len(found)} runs where one was expected")
                lines.append(f"| {corner} | {load} | " + " | ".join("no figure" for _ in LOAD_FIGURES) + " |")
                continue
            figures = load_figures(found[0])
            cells = []
            for name in LOAD_FIGURES:
                key = f"{load}_{name}"
                if key in figures:
                    cells.append(format_value(figures[key]))
                else:
                    failures.append(f"loads-{corner}: no {key}")
                    cells.append("no figure")
            lines.append(f"| {corner} | {load} | " + " | ".join(cells) + " |")
    return lines + [""], failures


def main(argv):
    if len(argv) == 5 and argv[1] == "tree":
        try:
            prepare(argv[2], argv[3], argv[4])
        except (CaseError, OSError) as error:
            print(f"load_compare: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 4 or argv[1] != "table":
        print("usage: load_compare.py tree SOURCE TARGET {present,four} | table RUNS OUTPUT", file=sys.stderr)
        return 2
    runs, output = argv[2:]
    try:
        load_lines, load_failures = loads_table(runs)
        gen_lines, gen_failures = gen_table(runs)
    except (CaseError, OSError) as error:
        print(f"load_compare: {error}", file=sys.stderr)
        return 1
    commit, _, date = source_commit(runs).partition("\n")
    tree = " (working tree)" if commit.endswith("-dirty") else ""
    intro = (f"The present PNR load (catsy_pnr) beside the four-device reading of the reference's load "
             f"(catsy_pnr4), from `make load-compare` on {commit}{tree} at {date or 'an unrecorded time'}, written by "
             "scripts/load_compare.py. Every figure is from the schematic: the loads bench runs schematic "
             "copies of the core's tanks, and gen runs with `--schematic` in a copy of the tree whose core "
             "holds the chosen load, at each corner's own supply and temperature. gen's rows are not judged "
             "here: on the schematic core its runs miss tank_swing with either load.")
    lines = (["## Loads bench", "",
              "Per side, under a forced swing across the I load at band centre, the operating swing taken as "
              "0.6 V peak differential. An onset of none means that the pair is negative from rest, never "
              "that it stays positive up to 1.4 V.", ""]
             + load_lines
             + ["## gen", ""] + gen_lines)
    return write_table(output, "PNR loads compared", intro, lines, load_failures + gen_failures, "load_compare")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
