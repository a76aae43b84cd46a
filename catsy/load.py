"""Amplitude law of the PNR load from the load bench's transient records.

Each record holds one forced differential swing across the I load at 3f/4, inside the core
with the LO running and the f/4 held, so the mixer's DC and its quads load the tank as in
the generator. The fundamental of the source's current over the last whole
periods gives the load's admittance Y(A) = i/v at that swing. Its real part, per side, is the
conductance that the mixer's current must feed, and |Y(A)| A is the drive that holds swing A.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from catsy import spectrum
from catsy.spectrum import RecordError

L_HALF = 3e-9
R_HALF = 5.75  # at 27 C, as in catsy_ind
TC1 = 3.9e-3
SETTLED_NS = 15.0


def inductor_conductance(frequency, temperature=27.0):
    """Parallel loss conductance of one inductor half with its series resistance."""
    resistance = R_HALF * (1 + TC1 * (temperature - 27.0))
    reactance = 2 * math.pi * frequency * L_HALF
    return resistance / (reactance ** 2 + resistance ** 2)


def point(path):
    record = spectrum.read_record(path)
    quarter = float(record.signal("fvco")[0]) / 4
    frequency = 3 * quarter
    stop = record.time[-1]
    start = stop - spectrum.periods_in(SETTLED_NS * 1e-9, quarter) / quarter
    voltage = spectrum.phasor(record, spectrum.differential(record, "v(tip)", "v(tin)"), frequency, start, stop)
    # ngspice's source current flows into its positive node, so the load draws the negative
    current = -spectrum.phasor(record, record.signal("iswing"), frequency, start, stop)
    admittance = current / voltage
    # Per side the load is two halves in series, so its conductance to ground is 2 Re(Y). The
    # mixer's differential current i_d puts i_d/2 through the load, so the drive is 2 |i|.
    return 2 * abs(current), abs(voltage), 2 * admittance.real, frequency


def law(folder):
    points = sorted((point(path) for path in Path(folder).glob("load_*")), key=lambda item: item[1])
    if len(points) < 3:
        raise RecordError(f"{folder}: fewer than three load records")
    return np.array(points)


def interpolate_zero(x, y):
    for k in range(len(y) - 1):
        if y[k] > 0 >= y[k + 1]:
            return x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1])
    return math.nan


def figures(points, swing, temperature=27.0):
    drive, amplitude, conductance, frequencies = points.T
    frequency = frequencies[0]
    inductor = inductor_conductance(frequency, temperature)
    pair = conductance - inductor
    quality = 1 / (conductance * 2 * math.pi * frequency * L_HALF)
    log_q, log_a = np.log(quality), np.log(amplitude)
    slope = np.gradient(log_q, log_a)

    # the part of the conductance that the swing takes away, and its log-slope n, so that
    # epsilon = n (G_0/G - 1)
    negative = np.maximum(conductance[0] - conductance, 1e-12)
    log_slope = np.gradient(np.log(negative), log_a)
    return {
        "q_inductor": 1 / (inductor * 2 * math.pi * frequency * L_HALF),
        "g_rest_over_g_l": conductance[0] / inductor,
        "n_op": float(np.interp(swing, amplitude, log_slope)),
        "g_net_rest_ms": conductance[0] * 1e3,
        "g_pair_rest_ms": pair[0] * 1e3,
        "g_net_min_ms": conductance.min() * 1e3,
        "onset_mv": interpolate_zero(amplitude, pair) * 1e3,
        "q_rest": quality[0],
        "q_op": float(np.interp(swing, amplitude, quality)),
        "eps_op": float(np.interp(swing, amplitude, slope)),
        "swing_op_mv": swing * 1e3,
        "drive_op_ma": float(np.interp(swing, amplitude, drive)) * 1e3,
        "single_branch": int(np.all(np.diff(drive) > 0)),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m catsy.load FOLDER SWING_V", file=sys.stderr)
        return 2
    try:
        points = law(argv[1])
    except RecordError as error:
        print(f"load: {error}", file=sys.stderr)
        return 1
    for drive, amplitude, conductance, _ in points:
        print(f"drive {drive * 1e3:6.3f} mA  swing {amplitude * 1e3:7.1f} mV  G {conductance * 1e3:6.3f} mS")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    for name, value in figures(points, float(argv[2]), temperature=temperature).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
