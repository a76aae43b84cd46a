"""Stability of the buffer's self-bias loops, on the netlist under test.

Each loop closes inside catsy_buf through a bias resistor: one on each input gate and one on the
slicer. We copy the cell from the netlist that signoff simulates, cut one resistor at its driven
end, and run the loop deck on the copy, once for each resistor, so the copy always matches the
cell under test. The other loops stay closed, and the worst margin is the figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

# bias resistor, the node where it is cut, and the coupling capacitor on its gate
CUTS = (("XRBP", "firstn", "XCP"), ("XRBN", "firstp", "XCN"), ("XR3", "third", "XC3"))
FIGURES = ("pm_deg", "ugf_hz", "dc_gain_db")


class LoopError(RuntimeError):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise LoopError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def device(lines, name):
    found = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == name]
    if len(found) != 1:
        raise LoopError(f"catsy_buf must hold exactly one {name}")
    return found[0]


def open_copy(cell, resistor, cut_node, coupling):
    """catsy_buf with one bias resistor's output end brought out as REND, and the load it leaves."""
    lines = cell.split("\n")
    header = lines[0].split()
    if header[0].lower() != ".subckt" or header[1].lower() != "catsy_buf":
        raise LoopError("the copy must start from .subckt catsy_buf")
    cut = device(lines, resistor)
    words = lines[cut].split()
    ends = [k for k in (1, 2) if words[k].lower() == cut_node]
    if len(ends) != 1:
        raise LoopError(f"{resistor} does not end on {cut_node}")
    gate = words[3 - ends[0]]
    cap = lines[device(lines, coupling)].split()
    if gate.lower() not in (node.lower() for node in cap[1:3]):
        raise LoopError(f"{coupling} does not sit on the gate {gate} of {resistor}")
    # the cut node still drives a resistor and capacitor of the cell's sizes
    load = ["* bias resistor and coupling capacitor as the cut node sees them",
            ".subckt catsy_buf_cut_load IN GATE FIRST VSS",
            " ".join([resistor, "GATE", "FIRST"] + words[3:]),
            " ".join([coupling] + ["GATE" if node.lower() == gate.lower() else "IN" for node in cap[1:3]] + cap[3:]),
            ".ends"]
    words[ends[0]] = "REND"
    lines[cut] = " ".join(words)
    lines[0] = " ".join([".subckt", "catsy_buf_open"] + header[2:] + ["CUT", "REND"])
    lines.insert(1, f"Rcut CUT {cut_node} 1m")
    return "\n".join(lines) + "\n" + "\n".join(load) + "\n"


def run_cut(folder, netlist_path, header, deck, cell, cut):
    name = cut[0].lower()
    (folder / f"open_{name}.spice").write_text(open_copy(cell, *cut))
    text = "\n".join([deck[0], f'.include "{header}"', f'.include "{netlist_path}"',
                      f'.include "open_{name}.spice"'] + deck[1:])
    # the deck's own defaults would override the header's corner, so they are replaced
    defaults = ".param vdd=1.8 proc=0"
    if defaults not in text:
        raise LoopError(f"benches/loop.sp must set its defaults as '{defaults}'")
    text = text.replace(defaults, f".param vdd={os.environ['SIGNOFF_VDD']} proc={os.environ.get('SIGNOFF_PROC', '0')}")
    (folder / f"loop_{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"loop_{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"loop_{name}.log").write_text(run.stdout + run.stderr)
    figures = dict(re.findall(r"(?m)^(pm_deg|ugf_hz|dc_gain_db) = (\S+)$", run.stdout))
    if run.returncode != 0 or len(figures) != len(FIGURES):
        raise LoopError(f"the loop run at {cut[0]} failed or printed no figures; see {folder / f'loop_{name}.log'}")
    return {key: float(value) for key, value in figures.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck = Path("benches/loop.sp").read_text().split("\n")
    cell = subcircuit(netlist, "catsy_buf")
    results = {cut[0]: run_cut(folder, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], deck, cell, cut)
               for cut in CUTS}
    for resistor, figures in results.items():
        for key in FIGURES:
            print(f"{resistor.lower()}_{key} = {figures[key]:.4g}")
    worst = min(results.values(), key=lambda figures: figures["pm_deg"])
    for key in FIGURES:
        print(f"{key} = {worst[key]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
