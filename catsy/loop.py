"""Stability of the buffer's self-bias loop, on the netlist under test.

The loop closes inside catsy_buf through its bias resistor. We copy the cell from the netlist
that signoff simulates, cut the resistor at the first stage output, and run the loop deck on
the copy, so the copy always matches the cell under test.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

RESISTOR = "XRB"
CUT_NODE = "first"


class LoopError(RuntimeError):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise LoopError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def open_copy(cell):
    """catsy_buf with its bias resistor's first-stage end brought out as REND."""
    lines = cell.split("\n")
    header = lines[0].split()
    if header[0].lower() != ".subckt" or header[1].lower() != "catsy_buf":
        raise LoopError("the copy must start from .subckt catsy_buf")
    cut = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == RESISTOR]
    if len(cut) != 1:
        raise LoopError(f"catsy_buf must hold exactly one {RESISTOR}")
    words = lines[cut[0]].split()
    ends = [k for k in (1, 2) if words[k].lower() == CUT_NODE]
    if len(ends) != 1:
        raise LoopError(f"{RESISTOR} does not end on {CUT_NODE}")
    load = ["* bias resistor and coupling capacitor as the cut first stage sees them",
            ".subckt catsy_buf_cut_load IN GATE FIRST VSS",
            " ".join([RESISTOR, "GATE", "FIRST"] + words[3:])]
    coupling = [line for line in lines if line.split()[:1] and line.split()[0].upper() == "XCC"]
    if len(coupling) != 1:
        raise LoopError("catsy_buf must hold exactly one coupling capacitor XCC")
    cap = coupling[0].split()
    load += [" ".join(["XCC"] + [{"in": "IN"}.get(node.lower(), "GATE") for node in cap[1:3]] + cap[3:]), ".ends"]
    words[ends[0]] = "REND"
    lines[cut[0]] = " ".join(words)
    lines[0] = " ".join([".subckt", "catsy_buf_open"] + header[2:] + [CUT_NODE, "REND"])
    return "\n".join(lines) + "\n" + "\n".join(load) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    header = os.environ["SIGNOFF_HEADER"]
    deck = Path("benches/loop.sp").read_text().split("\n")
    cell = open_copy(subcircuit(netlist, "catsy_buf"))
    (folder / "open.spice").write_text(cell)
    text = "\n".join([deck[0], f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                      '.include "open.spice"'] + deck[1:])
    # the deck's own defaults would override the header's corner, so they are replaced
    defaults = ".param vdd=1.8 proc=0"
    if defaults not in text:
        raise LoopError(f"benches/loop.sp must set its defaults as '{defaults}'")
    text = text.replace(defaults, f".param vdd={os.environ['SIGNOFF_VDD']} proc={os.environ.get('SIGNOFF_PROC', '0')}")
    (folder / "loop_run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop_run.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"(?m)^(pm_deg|ugf_hz|dc_gain_db) = (\S+)$", run.stdout))
    if run.returncode != 0 or len(figures) != 3:
        raise LoopError(f"the loop run failed or printed no figures; see {folder / 'loop_run.log'}")
    for name, value in figures.items():
        float(value)
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
