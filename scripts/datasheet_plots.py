#!/usr/bin/env python3
"""Datasheet plots and summary table from the runs of `make datasheet-runs`.

Needs matplotlib, which the setup target does not install because CI does not plot.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from catsy import spectrum  # noqa: E402
from catsy.codes import code_table, corner_code  # noqa: E402
from catsy.post import FINAL_NS, OUT_PAIRS, TANK_PAIRS, constant  # noqa: E402
from datasheet_data import find_point, point_folders  # noqa: E402

LIMITS = ROOT / "signoff/catsy.limits.toml"
BAND_HZ = (2.40e9, 2.48e9)
CENTRE_HZ = 3.25333e9
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SIZE_IN = (6.4, 4.0)
DPI = 100
HARMONICS = range(1, 9)


class DataError(RuntimeError):
    pass


# INPUTS
def read_csv(path, numbers):
    if not path.exists():
        raise DataError(f"{path} is missing; run make datasheet-runs first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DataError(f"{path} holds no rows")
    for row in rows:
        if row.get("failure"):
            raise DataError(f"{path}: a run failed at {row['corner']}: {row['failure']}")
        for name in numbers:
            try:
                row[name] = float(row[name])
            except (KeyError, TypeError, ValueError):
                raise DataError(f"{path}: {name} is missing or not a number in a row of {row.get('corner')}")
    return rows


def limit(row, bound):
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[row][bound]


def table_codes():
    """The cap code that the code table sets at each locked corner."""
    table = code_table()
    return {corner["name"]: corner_code(corner, table) for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def by_corner(rows, path, every=True):
    grouped = {}
    for row in rows:
        grouped.setdefault(row["corner"], []).append(row)
    unknown = set(grouped) - set(CORNERS)
    if unknown:
        raise DataError(f"{path}: unknown corners {', '.join(sorted(unknown))}")
    missing = [corner for corner in CORNERS if corner not in grouped]
    if every and missing:
        raise DataError(f"{path} has no rows at {', '.join(missing)}")
    return {corner: grouped[corner] for corner in CORNERS if corner in grouped}


def centre_record(folder):
    runs = folder / "gen-tt" / "spec" / "gen"
    path = find_point(point_folders(runs, "tt", (27.0, 1.8)), CENTRE_HZ)
    if path is None:
        raise DataError(f"{runs} holds no run at band centre")
    return spectrum.read_record(path / "gen.txt")


def final_window(record, fvco):
    quarter = fvco / 4
    stop = record.time[-1]
    return stop - spectrum.periods_in(FINAL_NS * 1e-9, quarter) / quarter, stop


# PLOTS
def new_plot(title):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path}")


def plot_isrr_band(summary, model, commit, path):
    source = "transistors (extracted core) and model" if model else "transistors only (extracted core)"
    figure, axes = new_plot(f"Output image rejection, {source}, {commit}")
    for corner, rows in summary.items():
        rows = sorted(rows, key=lambda row: row["fout_hz"])
        axes.plot([row["fout_hz"] / 1e9 for row in rows], [row["isrr_db"] for row in rows], "o-",
                  color=COLOURS[corner], label=f"{corner}, transistors")
    for corner, rows in (model or {}).items():
        rows = sorted(rows, key=lambda row: row["fout_hz"])
        axes.plot([row["fout_hz"] / 1e9 for row in rows], [row["isrr_db"] for row in rows], "--",
                  color=COLOURS[corner], label=f"{corner}, model")
    floor = limit("isrr", "min")
    axes.axhline(floor, color="black", linewidth=0.8, linestyle=":", label=f"limit {floor:g} dB")
    axes.set_xlabel("output frequency 3f/4 (GHz)")
    axes.set_ylabel("image rejection, worst of I and Q (dB)")
    axes.legend(fontsize=8)
    save(figure, path)


def plot_f0_code(codes, commit, path):
    figure, axes = new_plot(f"Tank centre against code, AC on transistors (extracted core), {commit}")
    axes.axhspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", label="output band")
    for corner, rows in codes.items():
        rows = sorted(rows, key=lambda row: row["code"])
        axes.plot([row["code"] for row in rows], [row["f0_hz"] / 1e9 for row in rows], "o-",
                  color=COLOURS[corner], label=corner)
    chosen = table_codes()
    picked = [row for corner, rows in codes.items() for row in rows if row["code"] == chosen[corner]]
    axes.plot([row["code"] for row in picked], [row["f0_hz"] / 1e9 for row in picked], "o", markersize=12,
              markerfacecolor="none", color="black", label="code from the table")
    axes.set_xlabel("cap code")
    axes.set_ylabel("tank peak frequency f0 (GHz)")
    axes.set_xticks(range(8))
    axes.legend(fontsize=8)
    save(figure, path)


def plot_wake(record, wake_ns, commit, path):
    fvco = constant(record, "fvco")
    enable = constant(record, "ten")
    start, stop = final_window(record, fvco)
    figure, axes = new_plot(f"Wake at tt, {0.75 * fvco / 1e9:.2f} GHz, transistors (extracted core), {commit}")
    for pair, label in ((TANK_PAIRS[0], "I tank"), (OUT_PAIRS[0], "I output")):
        ends, amplitude = spectrum.envelope(record, pair, fvco, enable, stop)
        axes.plot((ends - enable) * 1e9, amplitude * 1e3, label=label)
    ceiling = limit("wake", "max")
    axes.axvline(ceiling, color="black", linewidth=0.8, linestyle=":", label=f"wake limit {ceiling:g} ns")
    axes.axvline(wake_ns, color="0.4", linewidth=0.8, linestyle="--",
                 label=f"wake of I and Q outputs, {wake_ns:.1f} ns")
    axes.axvspan((start - enable) * 1e9, (stop - enable) * 1e9, color="0.85", label="final window")
    axes.set_xlabel("time from EN rising (ns)")
    axes.set_ylabel("3f/4 envelope, differential (mV peak)")
    axes.set_xlim(0, (stop - enable) * 1e9)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=8, loc="center right")
    save(figure, path)


def plot_spectrum(record, commit, path):
    fvco = constant(record, "fvco")
    quarter = fvco / 4
    start, stop = final_window(record, fvco)
    lines = {}
    for pair, label in ((OUT_PAIRS[0], "I output"), (TANK_PAIRS[0], "I tank")):
        values = spectrum.differential(record, *pair)
        wanted = spectrum.phasor(record, values, 3 * quarter, start, stop)
        lines[label] = [-spectrum.ratio_db(wanted, spectrum.phasor(record, values, k * quarter, start, stop))
                        for k in HARMONICS]
    finite = [value for values in lines.values() for value in values if math.isfinite(value)]
    floor = 10 * math.floor(min(finite) / 10) - 10
    figure, axes = new_plot(f"Lines at k f/4, tt, {0.75 * fvco / 1e9:.2f} GHz, final {(stop - start) * 1e9:.1f} ns, "
                            f"transistors (extracted core), {commit}")
    offset = 0.04 * quarter / 1e9
    for (label, values), shift, colour in zip(lines.items(), (-offset, offset), ("tab:blue", "tab:orange")):
        frequencies = np.array([k * quarter / 1e9 for k in HARMONICS]) + shift
        levels = np.array([max(value, floor) for value in values])
        axes.vlines(frequencies, floor, levels, color=colour, linewidth=2)
        axes.plot(frequencies, levels, "o", color=colour, markersize=4, label=label)
    axes.set_ylim(floor, 5)
    axes.set_xticks([k * quarter / 1e9 for k in HARMONICS],
                    [f"{k * quarter / 1e9:.2f}\n{k}f/4" for k in HARMONICS], fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level relative to 3f/4 (dBc)")
    axes.legend(fontsize=8)
    save(figure, path)


# TABLE
def table(summary, codes):
    headings = ["corner", "worst isrr (dB)", "at (GHz)", "worst tone (mV)", "worst wake (ns)",
                "worst wake isrr (dB)", "codes in band"]
    body = []
    for corner, rows in summary.items():
        worst = min(rows, key=lambda row: row["isrr_db"])
        inside = [str(int(row["code"])) for row in sorted(codes.get(corner, []), key=lambda row: row["code"])
                  if BAND_HZ[0] <= row["f0_hz"] <= BAND_HZ[1]]
        body.append([corner, f"{worst['isrr_db']:.1f}", f"{worst['fout_hz'] / 1e9:.2f}",
                     f"{min(row['tone_mv'] for row in rows):.0f}", f"{max(row['wake_ns'] for row in rows):.1f}",
                     f"{min(row['wake_isrr_db'] for row in rows):.1f}", ", ".join(inside) or "none"])
    widths = [max(len(line[column]) for line in [headings] + body) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(lines + [rule])


def band_table(summary, model):
    """The model beside the transistors at every corner and band point that both carry."""
    headings = ["corner", "output (GHz)", "transistors (dB)", "model (dB)", "model less transistors (dB)"]
    body = []
    for corner, rows in summary.items():
        for row in rows:
            match = [line for line in (model or {}).get(corner, [])
                     if math.isclose(line["fout_hz"], row["fout_hz"], rel_tol=1e-4)]
            if len(match) != 1:
                raise DataError(f"the model's band file has {len(match)} rows at {corner}, "
                                f"{row['fout_hz'] / 1e9:.3f} GHz")
            body.append([corner, f"{row['fout_hz'] / 1e9:.2f}", f"{row['isrr_db']:.1f}",
                         f"{match[0]['isrr_db']:.1f}", f"{match[0]['isrr_db'] - row['isrr_db']:+.1f}"])
    widths = [max(len(line[column]) for line in [headings] + body) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(lines + [rule])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the runs, build/datasheet")
    parser.add_argument("output", type=Path, help="folder for the PNGs")
    parser.add_argument("--model", type=Path, help="model band file (default FOLDER/model_band.csv)")
    parser.add_argument("--no-model", action="store_true", help="plot the transistor runs alone")
    args = parser.parse_args(argv[1:])
    model_path = args.model or args.folder / "model_band.csv"

    try:
        commit = (args.folder / "commit").read_text().split("\n")[0].strip()
        if not commit:
            raise DataError(f"{args.folder / 'commit'} is empty")
        summary_path = args.folder / "summary.csv"
        summary = by_corner(read_csv(summary_path, ["fvco_hz", "fout_hz", "isrr_db", "tone_mv", "wake_ns",
                                                    "wake_isrr_db"]), summary_path)
        codes_path = args.folder / "codes.csv"
        codes = by_corner(read_csv(codes_path, ["code", "f0_hz"]), codes_path)
        model = None
        if not args.no_model:
            if not model_path.exists():
                raise DataError(f"the model's band file {model_path} is missing; the model writes it, "
                                "or pass --no-model to plot the transistor runs alone")
            model = by_corner(read_csv(model_path, ["fout_hz", "isrr_db"]), model_path, every=False)
            for corner in set(summary) - set(model):
                print(f"note: {model_path} has no rows at {corner}", file=sys.stderr)
        record = centre_record(args.folder)
        centre = [row for row in summary["tt"] if math.isclose(row["fvco_hz"], CENTRE_HZ, rel_tol=1e-6)]
        if len(centre) != 1:
            raise DataError("the summary has no single tt row at band centre")

        args.output.mkdir(parents=True, exist_ok=True)
        plot_isrr_band(summary, model, commit, args.output / "plot_isrr_band.png")
        plot_f0_code(codes, commit, args.output / "plot_f0_code.png")
        plot_wake(record, centre[0]["wake_ns"], commit, args.output / "plot_wake.png")
        plot_spectrum(record, commit, args.output / "plot_spectrum_tt.png")
    except (DataError, spectrum.RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    print()
    print(table(summary, codes))
    if model is not None:
        try:
            text = band_table(summary, model)
        except DataError as error:
            print(f"datasheet plots: {error}", file=sys.stderr)
            return 1
        print()
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
