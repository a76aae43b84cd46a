"""Figures of the two PNR loads from the loads bench, present and four-device, side by side.

Each record holds one forced swing across one I load at 3f/4. The reduction is the load bench's
(catsy.load): the fundamental of the source current gives the admittance per side, and the
inductor's own loss is taken off to give the pair's.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from catsy import load, spectrum
from catsy.spectrum import RecordError

LOADS = (
    ("present", "v(tip)", "v(tin)", "iswing"),
    ("four", "v(fip)", "v(fin)", "iswing4"),
)
SWINGS = (0.6, 1.2)


def point(path, positive, negative, current_name):
    record = spectrum.read_record(path)
    quarter = float(record.signal("fvco")[0]) / 4
    frequency = 3 * quarter
    stop = record.time[-1]
    start = stop - spectrum.periods_in(load.SETTLED_NS * 1e-9, quarter) / quarter
    voltage = spectrum.phasor(record, spectrum.differential(record, positive, negative), frequency, start, stop)
    # the source's current flows into its positive node, so the load draws the negative
    current = -spectrum.phasor(record, record.signal(current_name), frequency, start, stop)
    admittance = current / voltage
    return 2 * abs(current), abs(voltage), 2 * admittance.real, frequency, 2 * admittance.imag


def law(folder, name, positive, negative, current_name):
    """Drive, swing, conductance, frequency and susceptance per side, by rising swing."""
    paths = sorted(Path(folder).glob(f"{name}_*"))
    points = sorted((point(path, positive, negative, current_name) for path in paths), key=lambda item: item[1])
    if len(points) < 3:
        raise RecordError(f"{folder}: fewer than three {name} records")
    return np.array(points)


def onset_mv(amplitude, pair):
    """Swing at which the pair's own conductance first turns negative.

    NaN when it is negative from rest (printed as none), infinity when it stays positive over the
    whole sweep (printed as never).
    """
    if pair[0] <= 0:
        return math.nan
    crossing = load.interpolate_zero(amplitude, pair)
    return math.inf if math.isnan(crossing) else crossing * 1e3


def figures(points, swing, temperature=27.0):
    drive, amplitude, conductance, frequencies, susceptance = points.T
    frequency = frequencies[0]
    inductor = load.inductor_conductance(frequency, temperature)
    pair = conductance - inductor
    base = load.figures(points[:, :4], swing, temperature)
    result = {
        "g_rest_ms": conductance[0] * 1e3,
        "g_pair_rest_ms": pair[0] * 1e3,
        "onset_mv": onset_mv(amplitude, pair),
    }
    for level in SWINGS:
        if not amplitude[0] <= level <= amplitude[-1]:
            raise RecordError(f"the sweep from {amplitude[0]:.3f} to {amplitude[-1]:.3f} V misses {level} V")
        result[f"g_{round(level * 1e3)}_ms"] = float(np.interp(level, amplitude, conductance)) * 1e3
    result["q_op"] = base["q_op"]
    result["q_inductor"] = base["q_inductor"]
    result["eps_op"] = base["eps_op"]
    result["b_rest_ms"] = susceptance[0] * 1e3
    return result


def compare(folder, swing, temperature=27.0):
    """Figures of every load, then the four-device load's extra tank capacitance per side."""
    results = {}
    for name, positive, negative, current_name in LOADS:
        points = law(folder, name, positive, negative, current_name)
        results[name] = (points, figures(points, swing, temperature))
    frequency = results["present"][0][0, 3]
    extra = (results["four"][1]["b_rest_ms"] - results["present"][1]["b_rest_ms"]) * 1e-3
    return results, extra / (2 * math.pi * frequency) * 1e15


def format_value(value):
    if math.isnan(value):
        return "none"
    if math.isinf(value):
        return "never"
    return f"{value:.4g}"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m catsy.loads FOLDER SWING_V", file=sys.stderr)
        return 2
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        results, extra_ff = compare(argv[1], float(argv[2]), temperature)
    except RecordError as error:
        print(f"loads: {error}", file=sys.stderr)
        return 1
    for name, (points, _) in results.items():
        for drive, amplitude, conductance, _, _ in points:
            print(f"{name}: drive {drive * 1e3:6.3f} mA  swing {amplitude * 1e3:7.1f} mV  G {conductance * 1e3:6.3f} mS")
    for name, (_, values) in results.items():
        for key, value in values.items():
            print(f"{name}_{key} = {format_value(value)}")
    print(f"four_c_extra_ff = {extra_ff:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
