"""The model bench: block runs, the fit, the model's figures and one transistor run of gen.

signoff runs it as a command at one corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Each deck runs in a folder of its own as the header, the netlist, the deck
with its includes made absolute, and the corner's parameters last, since the last .param wins.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from catsy import codes, fit, model, noise, post, spectrum
from catsy.model import ModelError
from catsy.noise import NoiseError
from catsy.spectrum import RecordError

ROOT = Path(__file__).resolve().parent.parent
BAND_CENTRE = 3.25333e9
COVER_ISRR_DB = 30.0
COVER_SWING_MV = 150.0
BAND_POINTS = [2.40e9 + 0.01e9 * k for k in range(9)]


class BenchError(RuntimeError):
    pass


def compose(deck, header, netlist, parameters, extra=()):
    lines = deck.read_text().split("\n")
    body = []
    for text in lines[1:]:
        match = re.match(r"(?i)^\.include\s+\"?([^\"\s]+)\"?\s*$", text)
        if match and not Path(match[1]).is_absolute():
            text = f'.include "{(deck.parent / match[1]).resolve()}"'
        body.append(text)
    end = max(k for k, text in enumerate(body) if text.strip().lower() == ".end")
    settings = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body[:end] + list(extra)
                     + settings + body[end:])


class Run:
    """One ngspice run of a deck in a folder of its own, started now and waited for later."""

    def __init__(self, name, deck, parameters, environment, extra=()):
        self.name = name
        self.folder = Path(environment["SIGNOFF_DIR"]) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        text = compose(ROOT / deck, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], parameters, extra)
        (self.folder / "run.sp").write_text(text)
        self.log_file = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                        stdout=self.log_file, stderr=subprocess.STDOUT)

    def wait(self):
        code = self.process.wait()
        self.log_file.close()
        log = (self.folder / "run.log").read_text()
        if code != 0 or re.search(r"(?mi)^\s*error", log):
            raise BenchError(f"the {self.name} run failed; see {self.folder / 'run.log'}")
        print(f"# {self.name}: ngspice done", file=sys.stderr, flush=True)
        return self.folder, log


def run(name, deck, parameters, environment):
    return Run(name, deck, parameters, environment).wait()


def fit_parameters(environment, fvco, code):
    common = {"vdd": float(environment["SIGNOFF_VDD"]), "proc": environment.get("SIGNOFF_PROC", "0")}

    # the load's ten swings take longest, so they run beside the short decks
    load_run = Run("load", "benches/blocks/load.sp", {**common, "fvco": fvco}, environment)
    try:
        return fit_blocks(environment, fvco, code, common, load_run)
    finally:
        if load_run.process.poll() is None:
            load_run.process.kill()


def fit_blocks(environment, fvco, code, common, load_run):
    quarter = fvco / 4
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))

    folder, _ = run("div", "benches/blocks/div.sp", {**common, "f2": fvco / 2}, environment)
    divider_i, divider_q = fit.divider(spectrum.read_record(folder / "div.txt"), quarter)

    folder, _ = run("gilbert", "benches/blocks/gilbert.sp", {**common, "fvco": fvco}, environment)
    g1, g3 = fit.transconductor(spectrum.read_record(folder / "gilbert.txt"), quarter)

    folder, _ = run("switching", "benches/blocks/switching.sp", {**common, "fvco": fvco}, environment)
    lo_i, lo_q = fit.switching(spectrum.read_record(folder / "switching.txt"), quarter, g1)

    _, log = run("tune", "benches/blocks/tune.sp", {**common, "fvco": fvco}, environment)
    codes = fit.codes(log)

    folder, _ = load_run.wait()
    law, qualities = fit.load_law(folder, temperature)

    folder, _ = run("buf", "benches/blocks/buf.sp", {"vdd": common["vdd"], "fvco": fvco}, environment)
    figures = "".join(f"{name} = {value:.6g}\n" for name, value in post.buf(spectrum.read_record(folder / "buf.txt")))
    (folder / "post.log").write_text(figures)
    knee, fold_gain = fit.buffer_knee(figures)
    image_gain = fit.buffer_f4_gain(figures)

    parameters = {
        "fvco": fvco, "code": code, "tank_f0": codes[code]["f0"], "tank_q": fit.quality_at(qualities, 0.6),
        "gm_g1": g1, "gm_g3": g3, "buffer_knee": knee, "buffer_fold_db": fold_gain,
        "buffer_f4_gain_db": image_gain,
        "divider_i": divider_i, "divider_q": divider_q, "lo_i": lo_i, "lo_q": lo_q,
        "load_law": law, "load_quality": qualities, "codes": codes,
    }
    return fit.settle_swing(parameters, qualities)


def start_gen(environment, fvco, extra=()):
    return Run("gen", "benches/gen.sp", {"vdd": environment["SIGNOFF_VDD"],
                                         "proc": environment.get("SIGNOFF_PROC", "0"), "fvco": fvco}, environment, extra)


def compare(environment, folder, gen, parameters):
    predicted = model.predict(model.read_parameters(folder / "parameters.json"))
    # an estimate from .noise at rest, with a stated input phase noise
    estimate = noise.estimate(folder / "noise", environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                              float(environment["SIGNOFF_VDD"]))
    gen_folder, _ = gen.wait()
    measured = dict(post.gen(spectrum.read_record(gen_folder / "gen.txt")))

    for name, value in predicted.items():
        print(f"model_{name} = {value:.4g}")
    for name in ("isrr_db", "isrr_tank_db", "tank_mv", "spur5_tank_dbc", "spur5_out_dbc", "quad_db"):
        print(f"gen_{name} = {measured[name]:.4g}")
    print(f"tank_q = {parameters['tank_q']:.4g}")
    # a memoryless limiter folds at most about 6 dB below its input; the bench may fold more
    print(f"buffer_fold_db = {parameters['buffer_fold_db']:.4g}")
    print(f"limiter_fold_db = {model.two_tone_fold_db(parameters['buffer_knee'], fit.BUFFER_TONE, -32.0) + 32.0:.4g}")
    print(f"buffer_f4_gain_db = {parameters['buffer_f4_gain_db']:.4g}")
    print(f"isrr_err_db = {abs(predicted['isrr_db'] - measured['isrr_db']):.4g}")
    for name, value in estimate.items():
        print(f"{name} = {value:.4g}")


def sweep(folder, parameters):
    """Every code across the band: rejection, swing and whether the code covers each frequency.

    A code covers an output frequency where the model's output rejection is at least 30 dB and
    the tank swings at least 150 mV peak differential, the smallest tank from which the buffer
    bench shows the pins reaching both rails. Q at swing is the table code's for every code.
    """
    rows = []
    for code in range(8):
        f0 = parameters["codes"][code]["f0"]
        covered = []
        for fout in BAND_POINTS:
            figures = model.predict(parameters, fvco=fout / 0.75, tank_f0=f0)
            good = figures["isrr_db"] >= COVER_ISRR_DB and figures["tank_mv"] >= COVER_SWING_MV
            covered.append(good)
            rows.append((code, f0, fout, figures["isrr_db"], figures["isrr_tank_db"], figures["tank_mv"], int(good)))
        print(f"code{code}_f0_ghz = {f0 / 1e9:.4g}")
        print(f"code{code}_isrr_min_db = {min(row[3] for row in rows if row[0] == code):.4g}")
        print(f"code{code}_covered_points = {sum(covered)}")
    with open(folder / "sweep.csv", "w") as handle:
        handle.write("code,f0_hz,fout_hz,isrr_db,isrr_tank_db,tank_mv,covers\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) + "\n")


def main(argv):
    if argv[1:] not in ([], ["codes"]):
        print("usage: python3 -m catsy.model_bench [codes]", file=sys.stderr)
        return 2
    environment = dict(os.environ)
    folder = Path(environment["SIGNOFF_DIR"])
    fvco = float(environment.get("SIGNOFF_FVCO", BAND_CENTRE))
    process = float(environment.get("SIGNOFF_PROC", "0"))
    code = codes.code_table()(float(environment.get("SIGNOFF_MIM", process)), process)
    # gen is the longest run, so it starts first and runs beside the block runs
    gen = None if argv[1:] == ["codes"] else start_gen(environment, fvco)
    try:
        parameters = fit_parameters(environment, fvco, code)
        model.write_parameters(folder / "parameters.json", parameters)
        if gen is None:
            sweep(folder, model.read_parameters(folder / "parameters.json"))
        else:
            compare(environment, folder, gen, parameters)
    finally:
        if gen is not None and gen.process.poll() is None:
            gen.process.kill()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, codes.CodeTableError, ModelError, NoiseError, RecordError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
