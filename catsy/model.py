"""Behavioural model of the Catsy generator over one f/4 period.

Every signal is periodic in f/4, so each one is sampled at POINTS instants of one f/4 period
(theta from 0 to 2 pi) and its lines are the DFT bins k = 1, 2, 3 ... at k f/4. The model's
parameters come from block runs at one corner (catsy.fit) and are kept in a JSON file.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

POINTS = 32768
LO_HARMONICS = (1, 3, 5)
DIVIDER_HARMONICS = (1, 3, 5, 7)


class ModelError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# SWITCHING SERIES
def switching_coefficient(n):
    """b_n of a square wave of unit height: 4/(n pi) for odd n, zero for even n."""
    return 2 * (1 - math.cos(n * math.pi)) / (n * math.pi)


def phase_axis():
    return 2 * math.pi * np.arange(POINTS) / POINTS


def waveform(lines):
    """One period of a real signal from its complex lines {k: amplitude}, line k turning as exp(j k theta)."""
    spectrum = np.zeros(POINTS // 2 + 1, dtype=complex)
    for k, amplitude in lines.items():
        spectrum[k] += amplitude * POINTS / 2
    return np.fft.irfft(spectrum, POINTS)


def line(signal, k):
    """Complex amplitude of the k-th line of one period of a sampled signal."""
    return lines_of(signal)[k]


def lines_of(signal):
    """Every line of one period of a sampled signal, by one DFT."""
    return 2 * np.fft.rfft(signal) / len(signal)


def switching_wave(weights):
    """The quads' switching at f/2: the square's series, each term scaled by the LO's own weight.

    weights[n] is the complex ratio of the n-th switching harmonic at the quad gates to that of
    an ideal square of the same timing, so weights {1: 1} alone is the square's fundamental.
    """
    return waveform({2 * n: switching_coefficient(n) * weight for n, weight in weights.items()})


# TRANSCONDUCTOR
def gm_current(voltage, g1, g3):
    """Differential Gm current of a degenerated pair with its third-order term."""
    return g1 * voltage + g3 * voltage ** 3


# SINGLE-SIDEBAND MIXERS
def mixer_currents(divider_i, divider_q, lo_i, lo_q, g1, g3, gains=(1, 1, 1, 1)):
    """Tank currents of the I and Q mixers.

    The I tank adds the I-LO cell on the I divider output and takes away the Q-LO cell on the
    Q output, which gives cos(3 theta). The Q tank adds both, which gives sin(3 theta). gains
    scales the four cells (I-LO on I, Q-LO on Q, Q-LO on I, I-LO on Q) for mismatch.
    """
    current_i = gm_current(waveform(divider_i), g1, g3)
    current_q = gm_current(waveform(divider_q), g1, g3)
    switch_i = switching_wave(lo_i)
    switch_q = switching_wave(lo_q)
    first, second, third, fourth = gains
    return (first * switch_i * current_i - second * switch_q * current_q,
            third * switch_q * current_i + fourth * switch_i * current_q)


def shifted(lines, gain, phase_deg):
    """A waveform scaled and moved in time by phase_deg of its fundamental."""
    phase = math.radians(phase_deg)
    return {k: gain * amplitude * np.exp(1j * k * phase) for k, amplitude in lines.items()}


# TANK
def tank_response(k, detuning, quality):
    """Parallel-resonant tank at k f/4, normalised to its peak.

    detuning is f0 over 3f/4; quality is the loaded Q at the operating swing.
    """
    x = k / 3
    return 1 / (1 + 1j * quality * (x / detuning - detuning / x))


def tank_swing(drive, law):
    """Swing that the load holds for a drive current, from its law of drive against swing."""
    drives, swings = np.asarray(law, dtype=float).T
    if not np.all(np.diff(drives) > 0):
        raise ModelError("the load's drive does not rise with swing, so its swing is not single-valued")
    if not drives[0] <= drive <= drives[-1]:
        raise ModelError(f"drive {drive * 1e3:.3f} mA lies outside the load's law "
                         f"({drives[0] * 1e3:.3f} to {drives[-1] * 1e3:.3f} mA)")
    return float(np.interp(drive, drives, swings))


def line_quality(table, swing, quality):
    """Loaded Q that a small line sees beside the large 3f/4 swing.

    A small tone at another frequency sees the load's incremental conductance averaged over the
    swing's cycle, G + (A/2) dG/dA for a memoryless load, where G is the net conductance that the
    swing A sees. With epsilon = d ln Q / d ln A from the load's table of Q against swing, that
    is a Q of quality / (1 - epsilon / 2).
    """
    swings, qualities = np.asarray(table, dtype=float).T
    if len(swings) < 3 or not np.all(np.diff(swings) > 0) or not np.all(qualities > 0):
        raise ModelError("the load's Q table must hold at least three rising swings with positive Q")
    epsilon = float(np.interp(swing, swings, np.gradient(np.log(qualities), np.log(swings))))
    return quality / (1 - epsilon / 2)


def tank_voltage(current, detuning, quality, law, law_detuning=None, qualities=None):
    """Differential tank voltage from its current: swing from the load's law, lines from the tank's shape.

    The law was taken at law_detuning. Away from it, the drive that the law sees is scaled by the
    tank's response, so a detuned tank swings less. Every line but 3f/4 sees the Q of a small
    tone beside the swing, from the load's table of Q against swing (qualities).
    """
    spectrum = lines_of(current)
    lines = {k: spectrum[k] for k in range(1, 2 * max(DIVIDER_HARMONICS) + 1)}
    reference = detuning if law_detuning is None else law_detuning
    drive = abs(lines[3]) * abs(tank_response(3, detuning, quality)) / abs(tank_response(3, reference, quality))
    swing = tank_swing(drive, law)
    small = quality if qualities is None else line_quality(qualities, swing, quality)
    scale = swing / abs(lines[3] * tank_response(3, detuning, quality))
    return waveform({k: value * scale * tank_response(k, detuning, quality if k == 3 else small)
                     for k, value in lines.items()})


# OUTPUT BUFFER
def limiter(voltage, knee):
    """Each buffer as a limiter of its own tank pin; the pins swing half of the differential voltage."""
    return np.tanh(voltage / 2 / knee) - np.tanh(-voltage / 2 / knee)


def buffer_output(voltage, knee, image_gain_db):
    """Each buffer: a limiter of its tank pin for every line but the image, which it passes at its own gain.

    image_gain_db is the buffer's gain at f/4 relative to its gain at 3f/4, as the buffer's bench
    measures it. The image rides on the limited 3f/4 at that ratio, and the limiter's fold of
    5f/4 onto f/4 adds to it.
    """
    tank = lines_of(voltage)
    limited = limiter(voltage - waveform({1: tank[1]}), knee)
    gain = abs(line(limited, 3) / tank[3]) * 10 ** (image_gain_db / 20)
    return limited + waveform({1: gain * tank[1]})


def two_tone_fold_db(knee, tone, spur_dbc):
    """f/4 out of the limiter over 3f/4 out, for 3f/4 and 5f/4 at one pin as in the buffer's bench."""
    pin = waveform({3: tone, 5: tone * 10 ** (spur_dbc / 20)})
    lines = lines_of(np.tanh(pin / knee))
    return ratio_db(lines[1], lines[3])


def fit_knee(fold_db, tone, spur_dbc):
    """Limiter knee that folds as much 5f/4 onto f/4 as the buffer's bench measured."""
    low, high = math.log(1e-4), math.log(10.0)
    if fold_db > two_tone_fold_db(math.exp(low), tone, spur_dbc):
        return math.exp(low)
    for _ in range(60):
        middle = (low + high) / 2
        if two_tone_fold_db(math.exp(middle), tone, spur_dbc) > fold_db:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# FIGURES
def ratio_db(wanted, other):
    if abs(other) == 0:
        return math.inf
    if abs(wanted) == 0:
        return -math.inf
    return 20 * math.log10(abs(wanted) / abs(other))


def image_rejection_db(gain, phase_deg):
    """Closed-form rejection of an SSB mixer with I/Q gain ratio and phase error."""
    phase = math.radians(phase_deg)
    return 10 * math.log10((1 + 2 * gain * math.cos(phase) + gain ** 2) / (1 - 2 * gain * math.cos(phase) + gain ** 2))


def quadrature_db(signal_i, signal_q):
    """I + jQ at 3f/4: the tone turning forward over the one turning backward."""
    i, q = line(signal_i, 3), line(signal_q, 3)
    return ratio_db(i + 1j * q, np.conj(i) + 1j * np.conj(q))


def predict(parameters, fvco=None, tank_f0=None, mismatch=None):
    """Tank swing, rejection at tank and output, spurs and quadrature at one VCO frequency.

    mismatch may hold the four cell gains, the I and Q tanks' f0 as factors, and the divider's Q
    gain and phase error in degrees.
    """
    mismatch = mismatch or {}
    fvco = parameters["fvco"] if fvco is None else fvco
    centre = parameters["tank_f0"] if tank_f0 is None else tank_f0
    divider_q = shifted(parameters["divider_q"], *mismatch.get("divider", (1.0, 0.0)))
    current_i, current_q = mixer_currents(parameters["divider_i"], divider_q,
                                          parameters["lo_i"], parameters["lo_q"],
                                          parameters["gm_g1"], parameters["gm_g3"], mismatch.get("gains", (1, 1, 1, 1)))
    outputs = []
    tanks = []
    for current, factor in zip((current_i, current_q), mismatch.get("tank_f0", (1.0, 1.0))):
        tank = tank_voltage(current, centre * factor / (0.75 * fvco), parameters["tank_q"], parameters["load_law"],
                            parameters["tank_f0"] / (0.75 * parameters["fvco"]), parameters["load_quality"])
        tanks.append(tank)
        outputs.append(buffer_output(tank, parameters["buffer_knee"], parameters["buffer_f4_gain_db"]))
    tank_lines = [lines_of(tank) for tank in tanks]
    out_lines = [lines_of(out) for out in outputs]
    return {
        "tank_mv": min(abs(lines[3]) for lines in tank_lines) * 1e3,
        "isrr_tank_db": min(ratio_db(lines[3], lines[1]) for lines in tank_lines),
        "isrr_db": min(ratio_db(lines[3], lines[1]) for lines in out_lines),
        "spur5_tank_dbc": max(-ratio_db(lines[3], lines[5]) for lines in tank_lines),
        "spur5_out_dbc": max(-ratio_db(lines[3], lines[5]) for lines in out_lines),
        "quad_tank_db": quadrature_db(*tanks),
        "quad_db": quadrature_db(*outputs),
    }


# PARAMETER FILE
def _complex(value, name):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, (int, float)) and math.isfinite(part) for part in value)):
        raise ModelError(f"{name} must be a pair of finite numbers [real, imaginary]")
    return complex(value[0], value[1])


def _number(value, name, positive=False):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or (positive and value <= 0):
        raise ModelError(f"{name} must be a finite{' positive' if positive else ''} number")
    return float(value)


def _lines(table, name, harmonics):
    if not isinstance(table, dict) or sorted(int(key) for key in table) != sorted(harmonics):
        raise ModelError(f"{name} must hold the lines {', '.join(map(str, harmonics))}")
    return {int(key): _complex(value, f"{name}[{key}]") for key, value in table.items()}


def read_parameters(path):
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"can't read the parameter file {path}: {error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not a JSON parameter file: {error}") from None
    if not isinstance(raw, dict):
        raise ModelError(f"{path} must hold one JSON object")
    needed = ("fvco", "tank_f0", "tank_q", "gm_g1", "gm_g3", "buffer_knee", "buffer_f4_gain_db", "divider_i",
              "divider_q", "lo_i", "lo_q", "load_law", "load_quality")
    if missing := [name for name in needed if name not in raw]:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    parameters = {name: _number(raw[name], name, positive=name not in ("gm_g3", "buffer_f4_gain_db"))
                  for name in ("fvco", "tank_f0", "tank_q", "gm_g1", "gm_g3", "buffer_knee", "buffer_f4_gain_db")}
    for name in ("divider_i", "divider_q"):
        parameters[name] = _lines(raw[name], name, DIVIDER_HARMONICS)
    for name in ("lo_i", "lo_q"):
        parameters[name] = _lines(raw[name], name, LO_HARMONICS)
    law = raw["load_law"]
    if (not isinstance(law, list) or len(law) < 3
            or not all(isinstance(point, list) and len(point) == 2 for point in law)):
        raise ModelError("load_law must list at least three [drive_a, swing_v] points")
    parameters["load_law"] = [[_number(drive, "load_law drive", True), _number(swing, "load_law swing", True)]
                              for drive, swing in law]
    table = raw["load_quality"]
    if (not isinstance(table, list) or len(table) < 3
            or not all(isinstance(point, list) and len(point) == 2 for point in table)):
        raise ModelError("load_quality must list at least three [swing_v, q] points")
    parameters["load_quality"] = [[_number(swing, "load_quality swing", True), _number(q, "load_quality q", True)]
                                  for swing, q in table]
    parameters["code"] = int(raw["code"]) if isinstance(raw.get("code"), int) else None
    codes = raw.get("codes", {})
    if not isinstance(codes, dict) or not all(isinstance(entry, dict) and "f0" in entry for entry in codes.values()):
        raise ModelError("codes must map each code to its tank's f0")
    parameters["codes"] = {int(code): {"f0": _number(entry["f0"], f"codes[{code}].f0", True)} for code, entry in codes.items()}
    parameters["sigmas"] = raw.get("sigmas", {})
    return parameters


def write_parameters(path, parameters):
    def encode(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        if isinstance(value, dict):
            return {str(key): encode(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [encode(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return float(value)
        return value
    Path(path).write_text(json.dumps(encode(parameters), indent=1) + "\n")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m catsy.model PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        for name, value in predict(read_parameters(argv[1])).items():
            print(f"{name} = {value:.4g}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
