"""Self-checking bench and power-up test of the control logic, on its RTL and its gate netlist.

The RTL is synthesised in $SIGNOFF_DIR (or the folder given) by a copy of scripts/ctrl_synth.ys
whose paths point there, so that a run never touches build/ctrl.
"""

import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "catsy_ctrl.sv"
SYNTH_SCRIPT = ROOT / "scripts" / "ctrl_synth.ys"
BENCH = [ROOT / "verif" / "catsy_ctrl_tb.sv", ROOT / "verif" / "catsy_ctrl_ref.sv"]
RESET_BENCH = [ROOT / "verif" / "catsy_ctrl_reset_tb.sv"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
TT_LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
TOOLS = ["yosys", "iverilog", "vvp"]
INPUTS = 4
RESET_CASES = 16


class LogicError(RuntimeError):
    pass


# PARSING

def read_counts(text, names):
    """Each name exactly once as 'name = N' on a line of its own, N a count."""
    counts = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise LogicError(f"expected one line '{name} = N', found {len(found)}")
        if not re.fullmatch(r"\d+", found[0]):
            raise LogicError(f"{name} is not a count: {found[0]!r}")
        counts[name] = int(found[0])
    return counts


def expected_steps():
    """Steps of the bench: every vector to every other, all at once and bit by bit in every order."""
    steps = 0
    for start, end in itertools.permutations(range(2 ** INPUTS), 2):
        changed = [bit for bit in range(INPUTS) if (start ^ end) >> bit & 1]
        steps += 2
        for order in itertools.permutations(changed):
            steps += 1 + len(order)
    return steps


def bench_failures(text):
    counts = read_counts(text, ["steps", "failures"])
    if counts["steps"] != expected_steps():
        raise LogicError(f"the bench ran {counts['steps']} steps, not {expected_steps()}")
    return counts["failures"]


def reset_unknowns(text):
    counts = read_counts(text, ["cases", "unknowns"])
    if counts["cases"] != RESET_CASES:
        raise LogicError(f"the reset test ran {counts['cases']} cases, not {RESET_CASES}")
    return counts["unknowns"]


# TOOLS

def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}; see {folder / log}")
    return result.stdout


def synthesise(folder):
    """The gate netlist, from a copy of the project's synthesis script."""
    liberty = folder / "sky130_fd_sc_hd_tt.lib"
    if liberty.is_symlink() or liberty.exists():
        liberty.unlink()
    liberty.symlink_to(TT_LIBERTY)
    script = SYNTH_SCRIPT.read_text()
    for old, new in [("build/ctrl/", f"{folder}/"), ("rtl/catsy_ctrl.sv", str(RTL))]:
        if old not in script:
            raise LogicError(f"{SYNTH_SCRIPT.name} no longer names {old}")
        script = script.replace(old, new)
    (folder / "synth.ys").write_text(script)
    run(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], folder, "yosys.log")
    netlist = folder / "catsy_ctrl.v"
    if not netlist.is_file() or "sky130_fd_sc_hd__" not in netlist.read_text():
        raise LogicError(f"synthesis wrote no gate netlist at {netlist}")
    return netlist


def simulate(folder, name, sources, defines=()):
    run(["iverilog", "-g2012", *defines, "-o", f"{name}.vvp", *map(str, sources)], folder, f"{name}_build.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


# MAIN

def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [str(path) for path in [RTL, SYNTH_SCRIPT, TT_LIBERTY, *BENCH, *RESET_BENCH, *CELL_MODELS]
                if not path.is_file()]
    if missing:
        raise LogicError(f"missing: {' '.join(missing)}")

    netlist = synthesise(folder)
    views = {"rtl": ([RTL], []), "gate": ([*CELL_MODELS, netlist], CELL_DEFINES)}
    failures = {}
    unknowns = {}
    for view, (design, defines) in views.items():
        failures[view] = bench_failures(simulate(folder, f"bench_{view}", [*design, *BENCH], defines))
        unknowns[view] = reset_unknowns(simulate(folder, f"reset_{view}", [*design, *RESET_BENCH], defines))

    for view in views:
        print(f"failures_{view} = {failures[view]}")
        print(f"unknowns_{view} = {unknowns[view]}")
    print(f"failures = {sum(failures.values())}")
    print(f"unknowns = {sum(unknowns.values())}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
