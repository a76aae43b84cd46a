"""Figures of the Catsy benches from the records their decks write.

Run from the project root as `python3 -m catsy.post BENCH [FOLDER]`. The folder defaults to
$SIGNOFF_DIR. Each figure is printed as `name = value`.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from catsy import spectrum
from catsy.spectrum import RecordError

OUTPUTS = ("v(out_ip)", "v(out_in)", "v(out_qp)", "v(out_qn)")
OUT_PAIRS = (("v(out_ip)", "v(out_in)"), ("v(out_qp)", "v(out_qn)"))
TANK_PAIRS = (("v(xtop.tip)", "v(xtop.tin)"), ("v(xtop.tqp)", "v(xtop.tqn)"))
# drain and source of each Gm device in the extracted core
GM_DEVICES = tuple((f"v(xtop.xcore.xg{cell}_d{side})", f"v(xtop.xcore.xg{cell}_s{side})")
                   for cell in "abcd" for side in "pn")
CORE_TANKS = (("v(tip)", "v(tin)"), ("v(tqp)", "v(tqn)"))
QUAD_GATES = (("v(xtop.xcore.lip)", "v(xtop.xcore.lin)"), ("v(xtop.xcore.lqp)", "v(xtop.xcore.lqn)"))
GM_SOURCES = tuple(source for _, source in GM_DEVICES)
TAIL_DELAY_NS = 10.0
FINAL_NS = 20.0
WAKE_WINDOW_NS = 20.0


def constant(record, name):
    values = record.signal(name)
    if np.ptp(values) > 1e-9 * max(1.0, abs(values[0])):
        raise RecordError(f"{name} should be constant in the record")
    return float(values[0])


def time_mean(record, values, start, stop):
    """Time-weighted mean over [start, stop] of a record with uneven steps."""
    if start < record.time[0] or stop > record.time[-1]:
        raise RecordError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record")
    inside = (record.time > start) & (record.time < stop)
    times = np.concatenate(([start], record.time[inside], [stop]))
    samples = np.interp(times, record.time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (stop - start))


def drift_db(record, pair, fvco, start, stop):
    """3f/4 amplitude of the window's second half over its first, in dB."""
    quarter = fvco / 4
    periods = round((stop - start) * quarter)
    if periods < 2:
        raise RecordError("the final window is too short to halve")
    middle = start + (periods // 2) / quarter
    begin = middle - (periods // 2) / quarter
    values = spectrum.differential(record, *pair)
    first = abs(spectrum.phasor(record, values, 3 * quarter, begin, middle))
    second = abs(spectrum.phasor(record, values, 3 * quarter, middle, middle + (periods // 2) / quarter))
    return spectrum.ratio_db(second, first)


def quad_gate_offset_mv(record, fvco, start):
    """Largest mean differential level of the quad gate pairs over the f/4 period from start."""
    stop = start + 4 / fvco
    return max(abs(time_mean(record, record.signal(positive), start, stop)
                   - time_mean(record, record.signal(negative), start, stop))
               for positive, negative in QUAD_GATES) * 1e3


def gm_tail_mv(record, fvco, start):
    """Lowest mean Gm source level over the f/4 period from start: the tails' drain voltage."""
    stop = start + 4 / fvco
    return min(time_mean(record, record.signal(name), start, stop) for name in GM_SOURCES) * 1e3


def gen(record):
    fvco = constant(record, "fvco")
    enable = constant(record, "ten")
    quarter = fvco / 4
    stop = record.time[-1]
    start = stop - spectrum.periods_in(FINAL_NS * 1e-9, quarter) / quarter
    yield "isrr_db", spectrum.isrr_db(record, OUT_PAIRS, fvco, start, stop)
    yield "tone_mv", spectrum.tone_mv(record, OUTPUTS, fvco, start, stop)
    yield "quad_db", spectrum.quadrature_db(record, *OUT_PAIRS, fvco, start, stop)
    yield "quad_tank_db", spectrum.quadrature_db(record, *TANK_PAIRS, fvco, start, stop)
    yield "idd_ma", time_mean(record, record.signal("idd"), start, stop) * 1e3
    yield "isrr_tank_db", spectrum.isrr_db(record, TANK_PAIRS, fvco, start, stop)
    yield "tank_mv", min(abs(spectrum.phasor(record, spectrum.differential(record, *pair), 3 * quarter, start, stop))
                         for pair in TANK_PAIRS) * 1e3
    yield "tank_drift_db", max(abs(drift_db(record, pair, fvco, start, stop)) for pair in TANK_PAIRS)
    for label, pairs in (("tank", TANK_PAIRS), ("out", OUT_PAIRS)):
        for multiple, name in ((5, "spur5"), (2, "spur2")):
            yield f"{name}_{label}_dbc", max(spectrum.spur_dbc(record, pair, fvco, multiple, start, stop)
                                             for pair in pairs)
    # smallest drain-source voltage across any quad device of the first I cell; below zero
    # a device conducts backwards whenever its gate is up
    inside = (record.time >= start) & (record.time <= stop)
    drains = [record.signal(name)[inside] for name in ("v(xtop.tip)", "v(xtop.tin)")]
    sources = [record.signal(name)[inside] for name in ("v(xtop.xcore.xga_dp)", "v(xtop.xcore.xga_dn)")]
    yield "quad_vds_min_mv", min(float(np.min(drain - source)) for drain in drains for source in sources) * 1e3
    yield "gm_vds_min_mv", min(float(np.min(record.signal(drain)[inside] - record.signal(source)[inside]))
                               for drain, source in GM_DEVICES) * 1e3
    yield "tank_dc_mv", time_mean(record, (record.signal("v(xtop.tip)") + record.signal("v(xtop.tin)")) / 2,
                                  start, stop) * 1e3
    # f/4 at the Gm gates of the first I cell, the mixers' drive
    gate = spectrum.differential(record, "v(xtop.xcore.xga_gp)", "v(xtop.xcore.xga_gn)")
    yield "gate_mv", abs(spectrum.phasor(record, gate, quarter, start, stop)) * 1e3
    wake = spectrum.wake_ns(record, OUT_PAIRS, fvco, enable, start, stop)
    yield "wake_ns", wake
    yield "quad_gate_offset_mv", quad_gate_offset_mv(record, fvco, enable + wake * 1e-9)
    yield "gm_tail_mv", gm_tail_mv(record, fvco, enable + TAIL_DELAY_NS * 1e-9)

    # The wake window can run past the record when the wake is late; that is a missing figure.
    wake_start = enable + wake * 1e-9
    periods = math.ceil(WAKE_WINDOW_NS * 1e-9 * quarter - 1e-9)
    yield "wake_isrr_db", spectrum.isrr_db(record, OUT_PAIRS, fvco, wake_start, wake_start + periods / quarter)


def core(record):
    """The drawn core alone: its two tanks in quadrature over the last whole f/4 periods."""
    fvco = constant(record, "fvco")
    quarter = fvco / 4
    stop = record.time[-1]
    start = stop - spectrum.periods_in(FINAL_NS * 1e-9, quarter) / quarter
    yield "quad_db", spectrum.quadrature_db(record, *CORE_TANKS, fvco, start, stop)
    yield "tank_mv", min(abs(spectrum.phasor(record, spectrum.differential(record, *pair), 3 * quarter, start, stop))
                         for pair in CORE_TANKS) * 1e3
    yield "tank_drift_db", max(abs(drift_db(record, pair, fvco, start, stop)) for pair in CORE_TANKS)


def kick(record):
    for name, (start, stop) in (("small_mv", (40e-9, 50e-9)), ("large_mv", (80e-9, 90e-9))):
        if start < record.time[0] or stop > record.time[-1]:
            raise RecordError(f"the record ends before {stop * 1e9:.0f} ns")
        inside = (record.time >= start) & (record.time <= stop)
        worst = 0.0
        for pair in TANK_PAIRS:
            values = spectrum.differential(record, *pair)
            mean = time_mean(record, values, start, stop)
            worst = max(worst, float(np.max(np.abs(values[inside] - mean))))
        yield name, worst * 1e3


def pd(record):
    yield "idd_ua", time_mean(record, record.signal("idd"), 70e-9, 100e-9) * 1e6


def start(record):
    fvco = constant(record, "fvco")
    quarter = fvco / 4
    stop = constant(record, "tramp") + 100e-9
    begin = stop - spectrum.periods_in(20e-9, quarter) / quarter
    yield "tone_mv", spectrum.tone_mv(record, OUTPUTS, fvco, begin, stop)


def gilbert(record):
    fvco = constant(record, "fvco")
    quarter = fvco / 4
    stop = record.time[-1]
    begin = stop - 8 / quarter
    current = record.signal("iout")
    fundamental = spectrum.phasor(record, current, quarter, begin, stop)
    yield "gm_ma", abs(fundamental) * 1e3
    yield "gm_hd3_dbc", -spectrum.ratio_db(fundamental, spectrum.phasor(record, current, 3 * quarter, begin, stop))
    inside = record.time >= begin
    yield "tail_min_mv", min(record.signal(name)[inside].min() for name in ("v(xg.sp)", "v(xg.sn)")) * 1e3

    # switching cells, over the same whole f/4 periods
    yield "gate_mv", abs(spectrum.phasor(record, record.signal("sgate"), quarter, begin, stop)) * 1e3
    devices = [(f"v(xs{cell}.d{side})", f"v(xs{cell}.s{side})", f"vdsat_{label}{number}")
               for cell, label in (("1", "a"), ("2", "b")) for number, side in (("1", "p"), ("2", "n"))]
    drain_source = [(record.signal(drain) - record.signal(source))[inside] for drain, source, _ in devices]
    saturation = [record.signal(name)[inside] for _, _, name in devices]
    yield "gm_vdsat_mv", max(float(values.max()) for values in saturation) * 1e3
    yield "gm_vds_min_mv", min(float(values.min()) for values in drain_source) * 1e3
    yield "gm_margin_mv", min(float((values - limit).min()) for values, limit in zip(drain_source, saturation)) * 1e3


def duty_pct(record, name, threshold, start, stop, step=0.5e-12):
    times = np.arange(start, stop, step)
    return float(np.mean(np.interp(times, record.time, record.signal(name)) > threshold)) * 100


def levels(record, name, period, start, stop):
    """Lowest high and highest low of a pin over whole periods of its tone."""
    highs, lows = [], []
    for begin in np.arange(start, stop - period / 2, period):
        inside = (record.time >= begin) & (record.time <= begin + period)
        highs.append(record.signal(name)[inside].max())
        lows.append(record.signal(name)[inside].min())
    return float(min(highs)), float(max(lows))


def buf(record):
    """The buffer bench: each tank case runs with the image of both signs (A and B).

    Half the difference of the two outputs' f/4 is the image that the buffer passes, and half
    their sum is the f/4 it folds down from 5f/4.
    """
    fvco = constant(record, "fvco")
    vdd = constant(record, "vdd")
    quarter = fvco / 4
    stop = record.time[-1]
    start = stop - spectrum.periods_in(FINAL_NS * 1e-9, quarter) / quarter

    def line(name, multiple, begin=start, end=stop):
        return spectrum.phasor(record, record.signal(name), multiple * quarter, begin, end)

    tank = record.signal("v(ta_p)") - record.signal("v(ta_n)")
    tank_lines = {k: spectrum.phasor(record, tank, k * quarter, start, stop) for k in (1, 3, 5)}
    image_in_db = spectrum.ratio_db(tank_lines[1], tank_lines[3])
    yield "in_5f4_dbc", spectrum.ratio_db(tank_lines[5], tank_lines[3])
    yield "in_f4_dbc", image_in_db

    pins = []
    for case, label in (("t", ""), ("s", "_small")):
        outputs = {}
        for sign in ("a", "b"):
            values = differential(record, f"v(out{case}{sign}_p)", f"v(out{case}{sign}_n)")
            outputs[sign] = {k: spectrum.phasor(record, values, k * quarter, start, stop) for k in (1, 3)}
        wanted = (outputs["a"][3] + outputs["b"][3]) / 2
        image = (outputs["a"][1] - outputs["b"][1]) / 2
        fold = (outputs["a"][1] + outputs["b"][1]) / 2
        yield f"f4_gain{label}_db", spectrum.ratio_db(image, wanted) - image_in_db
        yield f"fold{label}_dbc", spectrum.ratio_db(fold, wanted)
        names = [f"v(out{case}{sign}_{side})" for sign in ("a", "b") for side in ("p", "n")]
        duties = [duty_pct(record, name, vdd / 2, start, stop) for name in names]
        yield f"duty{label}_pct", max(duties, key=lambda duty: abs(duty - 50))
        highs, lows = zip(*(levels(record, name, 1 / (3 * quarter), start, stop) for name in names))
        yield f"high{label}_v", min(highs)
        yield f"low{label}_v", max(lows)
        yield f"tone{label}_mv", min(abs(line(name, 3)) for name in names) * 1e3
    yield "idd_ma", time_mean(record, record.signal("iddt"), start, stop) / 2 * 1e3

    # enable pair: EN falls at 12 ns and rises at 36 ns
    period = 1 / (3 * quarter)
    running = (12e-9 - 12 * period, 12e-9)
    parked = (36e-9 - 24 * period, 36e-9)
    rise = 36.05e-9
    yield "idd_run_ma", time_mean(record, record.signal("idde"), *running) / 2 * 1e3
    yield "pd_ua", time_mean(record, record.signal("idde"), *parked) / 2 * 1e6
    inside = (record.time >= parked[0]) & (record.time <= parked[1])
    yield "out_pd_mv", max(float(record.signal(name)[inside].max()) for name in ("v(oute_p)", "v(oute_n)")) * 1e3
    wake = 0.0
    for name in ("gate_p", "gate_n"):
        run_mean = time_mean(record, record.signal(name), *running)
        yield f"{name}_park_shift_v", time_mean(record, record.signal(name), *parked) - run_mean
        for begin in rise + period / 2 * np.arange(48):
            if abs(time_mean(record, record.signal(name), begin, begin + period) - run_mean) > 0.05:
                wake = max(wake, (begin + period - rise) * 1e9)
    yield "wake_ns", wake
    final = stop - spectrum.periods_in(8e-9, quarter) / quarter
    yield "wake_tone_ns", spectrum.wake_ns(record, [("v(oute_p)", "v(oute_n)")], fvco, rise, final, stop)


def differential(record, positive, negative):
    return spectrum.differential(record, positive, negative)


BENCHES = {"gen": gen, "rewake": gen, "core": core, "kick": kick, "pd": pd, "start": start, "gilbert": gilbert, "buf": buf}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m catsy.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        record = spectrum.read_record(Path(folder) / f"{argv[1]}.txt")
        for name, value in BENCHES[argv[1]](record):
            print(f"{name} = {value:.4g}", flush=True)
    except RecordError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
