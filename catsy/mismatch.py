"""Long mismatch statistics of the model, with sigmas from block runs with mismatch samples.

Run from the project root as
`python3 -m catsy.mismatch PARAMETERS.json DIV_FOLDER GILBERT_FOLDER TUNE_FOLDER [DRAWS]`,
where each folder is the --out folder of `signoff sim ... --samples N` of that bench.
"""

import sys
from pathlib import Path

import numpy as np

from catsy import fit, model
from catsy.model import ModelError

SEED = 20261221
DRAWS = 10000
FLOOR_DB = 26.0


def sample_logs(folder, bench):
    """The logs of every mismatch sample of one bench, in sample order."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 5:
        raise ModelError(f"{folder}: {len(logs)} mismatch samples of {bench}, at least 5 are needed")
    # a bench's post script prints its own figures into post.log beside the deck's run.log
    return [path.read_text() + (path.with_name("post.log").read_text() if path.with_name("post.log").exists() else "")
            for path in logs]


def sigmas(div_folder, gilbert_folder, tune_folder, code):
    """Standard deviations of the divider's I/Q phase and gain, a Gilbert cell's gain and a tank's f0."""
    divider = [(fit.printed(text, "div_q_minus_i_deg"), fit.printed(text, "div_amp_q_mv") / fit.printed(text, "div_amp_i_mv"))
               for text in sample_logs(div_folder, "div")]
    gm = [fit.printed(text, "gm_ma") for text in sample_logs(gilbert_folder, "gilbert")]
    f0 = [fit.printed(text, f"f0_code{code}") for text in sample_logs(tune_folder, "tune")]
    phase, gain = np.array(divider).T
    return {
        "divider_phase_deg": float(np.std(phase, ddof=1)),
        "divider_gain": float(np.std(gain, ddof=1) / np.mean(gain)),
        "cell_gain": float(np.std(gm, ddof=1) / np.mean(gm)),
        "tank_f0": float(np.std(f0, ddof=1) / np.mean(f0)),
        "samples": min(len(divider), len(gm), len(f0)),
    }


def draw(parameters, spread, draws=DRAWS, seed=SEED):
    """The model's figures over draws of every mismatch at once, with a fixed seed."""
    generator = np.random.default_rng(seed)
    results = []
    for _ in range(draws):
        mismatch = {
            "divider": (1 + spread["divider_gain"] * generator.standard_normal(),
                        spread["divider_phase_deg"] * generator.standard_normal()),
            "gains": tuple(1 + spread["cell_gain"] * generator.standard_normal(4)),
            "tank_f0": tuple(1 + spread["tank_f0"] * generator.standard_normal(2)),
        }
        figures = model.predict(parameters, mismatch=mismatch)
        results.append((figures["isrr_db"], figures["quad_db"], figures["isrr_tank_db"]))
    return np.array(results)


def summary(results, floor_db=FLOOR_DB):
    isrr, quad, tank = results.T
    return {
        "draws": len(isrr),
        "isrr_min_db": float(isrr.min()),
        "isrr_p001_db": float(np.quantile(isrr, 0.001)),
        "isrr_median_db": float(np.median(isrr)),
        "isrr_below_floor": int(np.sum(isrr < floor_db)),
        "quad_min_db": float(quad.min()),
        "quad_p001_db": float(np.quantile(quad, 0.001)),
        "isrr_tank_min_db": float(tank.min()),
    }


def main(argv):
    if len(argv) not in (5, 6):
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        parameters = model.read_parameters(argv[1])
        spread = sigmas(argv[2], argv[3], argv[4], parameters["code"] if parameters["code"] is not None else 4)
        results = draw(parameters, spread, int(argv[5]) if len(argv) == 6 else DRAWS)
    except ModelError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for name, value in {**spread, **summary(results)}.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
