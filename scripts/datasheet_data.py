#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from catsy.fit import printed

GEN_FIGURES = ["isrr_db", "isrr_tank_db", "tone_mv", "quad_db", "tank_mv", "wake_ns", "wake_isrr_db",
               "spur5_out_dbc", "idd_ma"]
CODES = range(8)
SUMMARY_COLUMNS = ["corner", "fvco_hz", "fout_hz"] + GEN_FIGURES + ["failure"]
CODES_COLUMNS = ["corner", "code", "f0_hz", "z0_ohm", "failure"]


class RunFailed(RuntimeError):
    pass


# FIGURES OF ONE RUN
def figures(log, names):
    """The values printed as `name = number` in a run's log, one for each name asked."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise RunFailed(f"no log {log.name}") from None
    try:
        return {name: printed(text, name) for name in names}
    except ValueError as error:
        raise RunFailed(str(error)) from None


def status(folder, name):
    """signoff's exit code for one bench and corner, or a failure when the run did not finish."""
    path = folder / f"{name}.status"
    if not path.exists():
        raise RunFailed("the run did not finish")
    match = re.fullmatch(r"exit (\d+) seconds (\d+)\s*", path.read_text())
    if not match:
        raise RunFailed("its status file is unreadable")
    return int(match.group(1))


def point_folders(runs, corner, own=None):
    """Each run folder of one corner's band sweep, by its fvco.

    own is the corner's (temp, vdd). A run given that supply and temperature carries them in its
    name; the idd row's runs at 1.8 V and 27 C elsewhere carry other values and are left out.
    """
    points = {}
    pattern = re.compile(rf"{re.escape(corner)}_fvco_([0-9.eE+]+)(?:_temp_(-?[0-9.]+)_vdd_([0-9.]+))?")
    for path in runs.glob(f"{corner}_fvco_*"):
        match = pattern.fullmatch(path.name)
        if not match:
            continue
        fvco = float(match[1])
        if match[2] is not None and (own is None or (float(match[2]), float(match[3])) != own):
            continue
        points[fvco] = path
    return points


def find_point(points, fvco):
    for value, path in points.items():
        if math.isclose(value, fvco, rel_tol=1e-6):
            return path
    return None




# TABLES
def gen_rows(folder, corner, band, own=None):
    try:
        code = status(folder, f"gen-{corner}")
    except RunFailed as error:
        return [failed_point(corner, fvco, str(error)) for fvco in band]
    points = point_folders(folder / f"gen-{corner}" / "spec" / "gen", corner, own)
    rows = []
    for fvco in band:
        path = find_point(points, fvco)
        try:
            if path is None:
                raise RunFailed(f"no run folder (signoff exited with {code})")
            values = figures(path / "post.log", GEN_FIGURES)
        except RunFailed as error:
            rows.append(failed_point(corner, fvco, str(error)))
            continue
        rows.append({"corner": corner, "fvco_hz": fvco, "fout_hz": 0.75 * fvco, **values, "failure": ""})
    return rows


def failed_point(corner, fvco, reason):
    return {"corner": corner, "fvco_hz": fvco, "fout_hz": 0.75 * fvco, "failure": reason}


def code_rows(folder, corner):
    try:
        status(folder, f"tune-{corner}")
        path = folder / f"tune-{corner}" / "spec" / "tune" / corner
        names = [f"{kind}_code{code}" for code in CODES for kind in ("f0", "z0")]
        values = figures(path / "run.log", names)
        centres = [values[f"f0_code{code}"] for code in CODES]
        # A failed meas keeps its old value, so a peak that does not fall with code is a repeat.
        if any(later >= earlier for earlier, later in zip(centres, centres[1:])):
            raise RunFailed("f0 does not fall with every step of code")
    except RunFailed as error:
        return [{"corner": corner, "code": code, "failure": str(error)} for code in CODES]
    return [{"corner": corner, "code": code, "f0_hz": values[f"f0_code{code}"],
             "z0_ohm": values[f"z0_code{code}"], "failure": ""} for code in CODES]


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main(argv):
    parser = argparse.ArgumentParser(description="Summary and code tables of the datasheet runs.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_hot")
    parser.add_argument("--limits", default="signoff/catsy.limits.toml", help="the corners' supply and temperature")
    parser.add_argument("--fvco", default="3.2e9,3.22667e9,3.25333e9,3.28e9,3.30667e9")
    args = parser.parse_args(argv[1:])
    corners = args.corners.replace(",", " ").split()
    band = [float(value) for value in args.fvco.split(",")]

    with open(args.limits, "rb") as handle:
        supplies = {entry["name"]: (float(entry["temp"]), float(entry["vdd"])) for entry in tomllib.load(handle)["corner"]}
    summary = [row for corner in corners for row in gen_rows(args.folder, corner, band, supplies.get(corner))]
    codes = [row for corner in corners for row in code_rows(args.folder, corner)]
    write_csv(args.folder / "summary.csv", SUMMARY_COLUMNS, summary)
    write_csv(args.folder / "codes.csv", CODES_COLUMNS, codes)

    failures = [f"gen at {row['corner']}, fvco {row['fvco_hz']:.6g} Hz: {row['failure']}"
                for row in summary if row["failure"]]
    failures += sorted({f"tune at {row['corner']}: {row['failure']}" for row in codes if row["failure"]})
    for line in failures:
        print(f"datasheet: FAILED {line}", file=sys.stderr)
    print(f"datasheet: wrote {len(summary)} band points and {len(codes)} codes into {args.folder}, "
          f"{len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
