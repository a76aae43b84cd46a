"""Epsilon of the loaded tank from gen runs with the drive stepped by plus and minus 1 dB.

Run from the project root as `python3 scripts/gen_epsilon.py FOLDER CORNER...` after
`make gen-epsilon`. The tank's swing A follows the drive I as A = I R(A), and with R growing as
A^epsilon, epsilon = 1 - d ln I / d ln A. The drive is read as the f/4 at the first I cell's Gm
gates, because the step moves the divider's tails.
"""

import math
import re
import sys
from pathlib import Path

from catsy.fit import printed


def figures(folder):
    try:
        text = Path(folder, "command.log").read_text()
        return printed(text, "tank_mv"), printed(text, "gate_mv")
    except (OSError, ValueError) as error:
        raise SystemExit(f"gen_epsilon: {folder}: {error}")


def main(argv):
    if len(argv) < 3:
        print("usage: gen_epsilon.py FOLDER CORNER...", file=sys.stderr)
        return 2
    print("corner   step  tank (mV)  gate (mV)  epsilon")
    for corner in argv[2:]:
        runs = sorted(Path(argv[1], corner, "spec", "gen_step").glob(f"{corner}_*drive_ua_*"))
        points = {float(re.search(r"drive_ua_(-?[\d.]+)", run.name)[1]): figures(run) for run in runs}
        if len(points) != 3 or 0.0 not in points:
            raise SystemExit(f"gen_epsilon: {corner} needs the nominal run and two steps, found {sorted(points)}")
        tank, gate = points.pop(0.0)
        print(f"{corner:8s} {'0':>5s} {tank:10.1f} {gate:10.1f}")
        for step, (stepped_tank, stepped_gate) in sorted(points.items()):
            epsilon = 1 - math.log(stepped_gate / gate) / math.log(stepped_tank / tank)
            print(f"{corner:8s} {step:5.1f} {stepped_tank:10.1f} {stepped_gate:10.1f} {epsilon:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
