"""The control block through OpenROAD-flow-scripts, in $SIGNOFF_DIR or the folder given."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
TOOLS = ["make", "yosys", "openroad", "klayout"]
ENVIRONMENT = ["FLOW_HOME", "PDK_ROOT"]
# OpenSTA gives a slack of about 1e39 when nothing is constrained
UNCONSTRAINED_NS = 1e20


class FlowError(RuntimeError):
    pass


# PARSING

def one_value(text, label):
    found = re.findall(rf"(?m)^{label} = (\S+)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"expected one line '{label} = ...', found {len(found)}")
    return found[0]


def slack_ns(text, label):
    word = one_value(text, label)
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{label} is not a number: {word!r}")
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{label} = {word}: no constrained path")
    return value


def count(text, label):
    word = one_value(text, label)
    if not re.fullmatch(r"\d+", word):
        raise FlowError(f"{label} is not a count: {word!r}")
    return int(word)


def figures(text):
    """Figures from the flow script's output, with the worst of setup and hold at each corner."""
    result = {}
    unrouted = []
    for corner in CORNERS:
        setup = slack_ns(text, f"{corner} setup_slack_ns")
        hold = slack_ns(text, f"{corner} hold_slack_ns")
        result[f"setup_{corner}_ns"] = setup
        result[f"hold_{corner}_ns"] = hold
        result[f"slack_{corner}_ns"] = min(setup, hold)
        unrouted.append(count(text, f"{corner} unrouted_nets"))
    result["drc_violations"] = count(text, "drc_violations")
    result["unrouted_nets"] = max(unrouted)
    result["violations"] = result["drc_violations"] + result["unrouted_nets"]
    return result


# MAIN

def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [name for name in ENVIRONMENT if not os.environ.get(name)]
    if not FLOW_SCRIPT.is_file():
        missing.append(str(FLOW_SCRIPT))
    if missing:
        raise FlowError(f"missing: {' '.join(missing)}")

    folder.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["bash", str(FLOW_SCRIPT), str(folder)], capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"the flow script exited with {run.returncode}; see {folder / 'run.log'}")

    for name, value in figures(run.stdout).items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
