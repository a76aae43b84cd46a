"""Tone and image extraction from ngspice transient records.

Every figure is a DFT taken over a whole number of f/4 periods of a uniformly resampled
record, so f/4, f/2, 3f/4 and 5f/4 all fall on exact bins and no window is needed. The
record is resampled at its own median step, so a uniform record is used as it is.
"""

import math
from dataclasses import dataclass

import numpy as np

MIN_PER_CYCLE = 32


class RecordError(ValueError):
    """A record that can't give the asked figure: garbled, short or missing a signal."""


@dataclass
class Record:
    time: np.ndarray
    signals: dict

    def signal(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise RecordError(f"the record has no signal {name}") from None


def read_record(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise RecordError(f"can't read {path}: {error}") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text record") from None
    if not lines:
        raise RecordError(f"{path}: empty")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    if len(header) < 2 or header[0].lower() != "time":
        raise RecordError(f"{path}: the first line must name time and the signals")
    if not rows:
        raise RecordError(f"{path}: no samples")
    if any(len(row) != len(header) for row in rows):
        raise RecordError(f"{path}: the lines don't all have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path}: a line is not all numbers") from None
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time goes backwards")
    names = [name.lower() for name in header[1:]]
    return Record(time, dict(zip(names, data[:, 1:].T)))


def phasor(record, values, frequency, start, stop):
    """Complex amplitude of one tone over [start, stop], which must hold whole cycles of it."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise RecordError(f"the window holds {cycles:.4f} cycles of {frequency:.6g} Hz, not a whole number")
    span = record.time[-1] - record.time[0]
    slack = 1e-6 * span
    if start < record.time[0] - slack or stop > record.time[-1] + slack:
        raise RecordError(
            f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
            f"({record.time[0] * 1e9:.3f} to {record.time[-1] * 1e9:.3f} ns)")
    inside = record.time[(record.time >= start) & (record.time <= stop)]
    step = np.median(np.diff(inside)) if len(inside) > 2 else (stop - start)
    count = max(int(round((stop - start) / step)), MIN_PER_CYCLE * int(round(cycles)))
    times = start + (stop - start) * np.arange(count) / count
    samples = np.interp(times, record.time, values)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * times))


def periods_in(length, quarter):
    """The most whole f/4 periods that fit in a length of time."""
    return int(math.floor(length * quarter + 1e-9))


def ratio_db(wanted, other):
    if other == 0:
        return math.inf
    return 20.0 * math.log10(abs(wanted) / abs(other))


def differential(record, positive, negative):
    return record.signal(positive) - record.signal(negative)


def isrr_db(record, pairs, fvco, start, stop):
    """Worst image rejection, 3f/4 over f/4, of the differential outputs named in pairs."""
    quarter = fvco / 4
    worst = math.inf
    for positive, negative in pairs:
        values = differential(record, positive, negative)
        wanted = phasor(record, values, 3 * quarter, start, stop)
        image = phasor(record, values, quarter, start, stop)
        worst = min(worst, ratio_db(wanted, image))
    return worst


def tone_mv(record, names, fvco, start, stop):
    """Smallest 3f/4 peak, in mV, over the single-ended signals named."""
    quarter = fvco / 4
    return min(abs(phasor(record, record.signal(name), 3 * quarter, start, stop)) * 1e3 for name in names)


def quadrature_db(record, in_phase, quadrature, fvco, start, stop):
    """I + jQ at 3f/4: the tone turning the desired way over the one turning the other way.

    I leads Q by 90 degrees when the generator is right, so I + jQ turns forward.
    """
    frequency = 3 * fvco / 4
    i = phasor(record, differential(record, *in_phase), frequency, start, stop)
    q = phasor(record, differential(record, *quadrature), frequency, start, stop)
    forward = i + 1j * q
    backward = np.conj(i) + 1j * np.conj(q)
    return ratio_db(forward, backward)


def spur_dbc(record, pair, fvco, multiple, start, stop):
    """A line at multiple * f/4 relative to the 3f/4 tone of one differential pair."""
    quarter = fvco / 4
    values = differential(record, *pair)
    wanted = phasor(record, values, 3 * quarter, start, stop)
    spur = phasor(record, values, multiple * quarter, start, stop)
    return -ratio_db(wanted, spur)


def envelope(record, pair, fvco, start, stop, step_fraction=0.25):
    """3f/4 amplitude over sliding windows of one f/4 period, stamped at each window's end."""
    quarter = fvco / 4
    period = 1 / quarter
    values = differential(record, *pair)
    ends = np.arange(start + period, stop + 1e-15, period * step_fraction)
    return ends, np.array([abs(phasor(record, values, 3 * quarter, end - period, end)) for end in ends])


def wake_ns(record, pairs, fvco, enable, final_start, final_stop, tolerance_db=1.0):
    """EN to the last instant at which any pair's 3f/4 envelope lies outside 1 dB of its final value."""
    last = enable
    for pair in pairs:
        final = abs(phasor(record, differential(record, *pair), 3 * fvco / 4, final_start, final_stop))
        if final == 0:
            raise RecordError(f"no 3f/4 tone on {pair[0]} - {pair[1]} in the final window")
        ends, amplitude = envelope(record, pair, fvco, enable, final_stop)
        off = np.abs(20 * np.log10(np.maximum(amplitude, 1e-30) / final)) > tolerance_db
        if np.any(off):
            last = max(last, ends[np.nonzero(off)[0][-1]])
    return (last - enable) * 1e9
