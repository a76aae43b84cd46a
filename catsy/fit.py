"""The model's parameters from the block benches' records and logs at one corner."""

import math
import re
from pathlib import Path

import numpy as np

from catsy import load, model, spectrum
from catsy.model import ModelError

PERIODS = 8
BUFFER_TONE = 0.275  # the buffer bench's typical 3f/4 at each input pin, peak


def last_periods(record, quarter, periods=PERIODS):
    stop = record.time[-1]
    return stop - periods / quarter, stop


def printed(text, name):
    """A figure that a deck printed as `name = value`; missing or garbled is an error."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ModelError(f"printed no {name}")
    if len(found) > 1:
        raise ModelError(f"printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


# DIVIDER
def divider(record, quarter):
    """Lines 1, 3, 5 and 7 of the I and Q f/4 at the Gm gates, in absolute time."""
    start, stop = last_periods(record, quarter)
    return [{k: spectrum.phasor(record, record.signal(name), k * quarter, start, stop)
             for k in model.DIVIDER_HARMONICS} for name in ("vi", "vq")]


# TRANSCONDUCTOR
def transconductor(record, quarter):
    """g1 and g3 of the Gm pair with the LO held, so that the cell passes its Gm current."""
    start, stop = last_periods(record, quarter)
    gate = spectrum.phasor(record, record.signal("vgate"), quarter, start, stop)
    first = spectrum.phasor(record, record.signal("iout"), quarter, start, stop)
    third = spectrum.phasor(record, record.signal("iout"), 3 * quarter, start, stop)
    rotation = first / gate / abs(first / gate)
    g1 = abs(first / gate)
    g3 = (4 * third / (gate ** 3) / rotation).real
    return g1, g3


# SWITCHING
def switching(record, quarter, g1):
    """Each LO harmonic's weight against an ideal square, from the held tanks' currents.

    With f/4 on the I inputs alone, line 2n+1 of a tank's current is c_n g1 V/2, where c_n is the
    n-th switching coefficient of that tank's LO.
    """
    start, stop = last_periods(record, quarter)
    gate = spectrum.phasor(record, record.signal("vgate"), quarter, start, stop)
    weights = []
    for name in ("itank_i", "itank_q"):
        current = record.signal(name)
        weights.append({n: 2 * spectrum.phasor(record, current, (2 * n + 1) * quarter, start, stop)
                        / (g1 * gate) / model.switching_coefficient(n) for n in model.LO_HARMONICS})
    return weights


# TANK
def tank_f0(text, code):
    return printed(text, f"f0_code{int(code)}")


def codes(text):
    return {code: {"f0": printed(text, f"f0_code{code}"), "z0": printed(text, f"z0_code{code}")} for code in range(8)}


def load_law(folder, temperature):
    """Drive against swing of the I load, and its loaded Q at each swing."""
    points = load.law(folder)
    drive, swing, conductance, frequency = points.T
    quality = 1 / (conductance * 2 * math.pi * frequency * load.L_HALF)
    if not np.all(np.diff(drive) > 0):
        raise ModelError("the load bench's drive does not rise with swing")
    return [[float(d), float(s)] for d, s in zip(drive, swing)], [[float(s), float(q)] for s, q in zip(swing, quality)]


def quality_at(table, swing):
    swings, qualities = np.asarray(table).T
    return float(np.interp(swing, swings, qualities))


# BUFFER
def buffer_knee(text):
    fold = printed(text, "fold_dbc")
    spur = printed(text, "in_5f4_dbc")
    return model.fit_knee(fold, BUFFER_TONE, spur), fold - spur


def buffer_f4_gain(text):
    """The buffer's gain at f/4 relative to 3f/4, in dB, at the typical tank."""
    return printed(text, "f4_gain_db")


def settle_swing(parameters, table):
    """Loaded Q depends on the swing it sets: iterate Q and swing together."""
    for _ in range(20):
        swing = model.predict(parameters)["tank_mv"] / 1e3
        quality = quality_at(table, swing)
        if abs(quality - parameters["tank_q"]) < 1e-3:
            break
        parameters["tank_q"] = quality
    return parameters


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error}") from None
