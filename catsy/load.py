"""Amplitude law of the PNR load from the load bench's transient records.

Each record holds one drive level: the mixer's differential current at f0 into the tank.
The fundamental of the differential tank voltage over the last whole periods gives the
load's own conductance per side, G(A) = Re(i/v), at that swing A.
"""

import math
import sys
from pathlib import Path

import numpy as np

from catsy import spectrum
from catsy.spectrum import RecordError

F0 = 2.44e9
L_HALF = 3e-9
R_HALF = 5.75
SETTLED_NS = 15.0


def inductor_conductance(frequency=F0, resistance=R_HALF):
    """Parallel loss conductance of one inductor half with its series resistance."""
    reactance = 2 * math.pi * frequency * L_HALF
    return resistance / (reactance ** 2 + resistance ** 2)


def point(path, frequency=F0):
    record = spectrum.read_record(path)
    drive = float(record.signal("f")[0])
    stop = record.time[-1]
    start = stop - math.floor(SETTLED_NS * 1e-9 * frequency) / frequency
    voltage = spectrum.phasor(record, spectrum.differential(record, "v(tp)", "v(tn)"), frequency, start, stop)
    # the sinks pull idc + idrive/2 sin(wt) from tp, so the current into the tank is -idrive sin(wt)
    current = -drive * (-1j)
    admittance = current / voltage
    return drive, abs(voltage), admittance.real


def law(folder):
    points = sorted(point(path) for path in Path(folder).glob("load_*"))
    if len(points) < 3:
        raise RecordError(f"{folder}: fewer than three load records")
    return np.array(points)


def interpolate_zero(x, y):
    for k in range(len(y) - 1):
        if y[k] > 0 >= y[k + 1]:
            return x[k] + (x[k + 1] - x[k]) * y[k] / (y[k] - y[k + 1])
    return math.nan


def figures(points, swing, frequency=F0):
    drive, amplitude, conductance = points.T
    inductor = inductor_conductance(frequency)
    pair = conductance - inductor
    quality = 1 / (conductance * 2 * math.pi * frequency * L_HALF)
    log_q, log_a = np.log(quality), np.log(amplitude)
    slope = np.gradient(log_q, log_a)
    current = amplitude * conductance
    return {
        "g_net_rest_ms": conductance[0] * 1e3,
        "g_pair_rest_ms": pair[0] * 1e3,
        "g_net_min_ms": conductance.min() * 1e3,
        "onset_mv": interpolate_zero(amplitude, pair) * 1e3,
        "q_rest": quality[0],
        "q_op": float(np.interp(swing, amplitude, quality)),
        "eps_op": float(np.interp(swing, amplitude, slope)),
        "swing_op_mv": swing * 1e3,
        "drive_op_ma": float(np.interp(swing, amplitude, drive)) * 1e3,
        "single_branch": int(np.all(np.diff(current) > 0) and np.all(np.diff(amplitude) > 0)),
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
    for drive, amplitude, conductance in points:
        print(f"drive {drive * 1e3:6.3f} mA  swing {amplitude * 1e3:7.1f} mV  G {conductance * 1e3:6.3f} mS")
    for name, value in figures(points, float(argv[2])).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
