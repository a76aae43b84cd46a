import math
import os
import re
import subprocess
import sys
from pathlib import Path

# LO2 at f/2, 1 MHz offset, as a bench VCO and divider deliver it. The input's own phase noise
# is a stated figure: ngspice can't simulate an oscillator's, and the 50 ohm floor lies far below.
INPUT_PN_DBC_HZ = -120.0

ROOT = Path(__file__).resolve().parent.parent
SLOPES_DECK = ROOT / "benches/blocks/noise_slopes.sp"
DENSITIES_DECK = ROOT / "benches/blocks/noise.sp"
HARMONICS = (1, 3, 5, 7)
GM_BANDS = (1, 3, 5, 7, 9, 13)
LO_ORDERS = (1, 3, 5)
TANK_PHASES = 7
POLY_RATIO = (0.9, 1.1)
FIGURE = re.compile(r"^(\w+) =(?: (\S+))?$")
FAILURE = re.compile(r"(?i)\berror\b|aborted|failed|not available")


class NoiseError(RuntimeError):
    pass


# CONVERSIONS
def db(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def carrier_pn(density, amplitude):
    """PM half of additive noise on a sine: one-sided S_v over the squared peak amplitude."""
    return density / amplitude ** 2


def crossing_pn(densities, slopes, carrier_hz):
    """Phase noise of a signal whose crossings carry the noise, two crossings a period.

    Each crossing moves by v/s, a jitter of S_v/s^2. Sampling at the crossings folds the noise at
    every odd harmonic of the carrier onto it, so the densities are those at f, 3f, 5f and so on.
    """
    inverse_square = sum(1 / slope ** 2 for slope in slopes) / len(slopes)
    omega = 2 * math.pi * carrier_hz
    return omega ** 2 * sum(densities) * inverse_square


# BLOCKS, EACH REFERRED TO THE OUTPUT AT 3F/4
def input_term(input_pn):
    """The output phase is the LO2 phase plus half of it through the divider."""
    return 1.5 ** 2 * input_pn


def divider_term(latch_densities, latch_slopes, f4):
    """Latch jitter at f/4. The I and Q paths are independent and each carries half the output."""
    return crossing_pn(latch_densities, latch_slopes, f4) / 2


def gm_term(gm_densities, amplitude):
    """Noise at the Gm gates, folded onto 3f/4 by the quads' switching series.

    The nth LO harmonic brings the bands at |2n - 3| and 2n + 3 times f/4, weighted by
    (b_n/b_1)^2 = 1/n^2 against the carrier, which the first harmonic brings from f/4.
    """
    folded = 0.0
    for order in LO_ORDERS:
        for band in (abs(2 * order - 3), 2 * order + 3):
            folded += gm_densities[band] / order ** 2
    return carrier_pn(folded, amplitude) / 2


def tank_term(tank_densities, swing):
    """Tank noise near 3f/4, averaged over LO phases from 0 to 45 degrees by the trapezoid rule."""
    if len(tank_densities) < 2:
        raise NoiseError("the tank needs at least two LO phases")
    inner = sum(tank_densities[1:-1])
    mean = (inner + (tank_densities[0] + tank_densities[-1]) / 2) / (len(tank_densities) - 1)
    return carrier_pn(mean, swing)


def buffer_term(densities, slopes, f3):
    """One buffer's output noise at its crossings; the two of a differential output add in power."""
    return crossing_pn([2 * density for density in densities], [2 * slope for slope in slopes], f3)


def output_pn(input_pn, block_terms):
    return input_term(input_pn) + sum(block_terms.values())


# DECKS
def compose(deck, header, netlist, vdd):
    lines = Path(deck).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r'(?i)^\s*\.include\s+"?([^"\s]+)"?\s*$', line)
        if match and not Path(match.group(1)).is_absolute():
            line = f'.include "{(Path(deck).parent / match.group(1)).resolve()}"'
        body.append(line)
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise NoiseError(f"{deck} does not end with .end")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body[:-1]
                     + [f".param vdd={vdd}", ".end"]) + "\n"


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if value is None:
            raise NoiseError(f"{name} printed no number")
        try:
            number = float(value)
        except ValueError:
            raise NoiseError(f"{name} printed no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise NoiseError(f"{name} is not finite")
        if name in figures:
            raise NoiseError(f"{name} was printed twice")
        figures[name] = number
    return figures


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def run(deck, folder, header, netlist, vdd):
    name = Path(deck).stem
    (folder / f"{name}_run.sp").write_text(compose(deck, header, netlist, vdd))
    result = subprocess.run(["ngspice", "-b", f"{name}_run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}_run.log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {name}; see {folder / (name + '_run.log')}")
    bad = failures(log)
    if bad:
        raise NoiseError(f"{name}: {bad[0]}")
    return parse(log)


def pick(figures, name):
    if name not in figures:
        raise NoiseError(f"no figure {name}")
    return figures[name]


# ESTIMATE
def assemble(slopes, densities, fvco, input_pn_dbc_hz=INPUT_PN_DBC_HZ):
    for name in ("poly_high_ratio", "poly_high_x_ratio", "poly_generic_ratio"):
        ratio = pick(densities, name)
        if not POLY_RATIO[0] <= ratio <= POLY_RATIO[1]:
            raise NoiseError(f"{name} = {ratio}: the kit's poly resistor does not make its thermal noise")

    f2, f4, f3 = fvco / 2, fvco / 4, 0.75 * fvco
    for name, carrier, orders in (("pin", f2, HARMONICS), ("latch", f4, HARMONICS), ("buf", f3, HARMONICS),
                                  ("gm", f4, GM_BANDS)):
        for k in orders:
            if not math.isclose(pick(densities, f"f_{name}_{k}"), k * carrier, rel_tol=1e-4):
                raise NoiseError(f"s_{name}_{k} was not taken at {k} times {carrier:.6g} Hz")
    latch = [pick(densities, f"s_latch_{k}") for k in HARMONICS]
    pins = [pick(densities, f"s_pin_{k}") for k in HARMONICS]
    buffer = [pick(densities, f"s_buf_{k}") for k in HARMONICS]
    gm = {k: pick(densities, f"s_gm_{k}") for k in GM_BANDS}
    tank = [pick(densities, f"s_tank_{k}") for k in range(TANK_PHASES)]
    latch_slopes = [pick(slopes, "latch_slope_rise"), pick(slopes, "latch_slope_fall")]
    pin_slopes = [pick(slopes, "pin_slope_rise"), pick(slopes, "pin_slope_fall")]
    buffer_slopes = [pick(slopes, "buf_slope_rise"), pick(slopes, "buf_slope_fall")]
    if min(abs(slope) for slope in latch_slopes + pin_slopes + buffer_slopes) <= 0:
        raise NoiseError("a crossing has no slope")
    if min(latch + pins + buffer + list(gm.values()) + tank) < 0:
        raise NoiseError("a noise density is negative")

    input_pn = 10 ** (input_pn_dbc_hz / 10)
    blocks = {
        "div": divider_term(latch, latch_slopes, f4),
        "gm": gm_term(gm, pick(slopes, "gm_amp")),
        "tank": tank_term(tank, pick(slopes, "tank_swing")),
        "buf": buffer_term(buffer, buffer_slopes, f3),
    }
    total = output_pn(input_pn, blocks)
    result = {
        "pn_added_db": db(total / input_pn),
        "pn_in_dbc_hz": db(input_pn),
        "pn_out_dbc_hz": db(total),
        "pn_src_floor_dbc_hz": db(crossing_pn(pins, pin_slopes, f2)),
    }
    for name, term in blocks.items():
        result[f"pn_{name}_dbc_hz"] = db(term)
    return result


def estimate(folder, header, netlist, vdd):
    """Added phase noise at 1 MHz, an estimate from .noise at rest. Figures in dB and dBc/Hz."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    slopes = run(SLOPES_DECK, folder, header, netlist, vdd)
    densities = run(DENSITIES_DECK, folder, header, netlist, vdd)
    fvco = pick(slopes, "fvco")
    if pick(densities, "fvco") != fvco:
        raise NoiseError("the two decks ran at different frequencies")
    return assemble(slopes, densities, fvco)


def main():
    result = estimate(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, KeyError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
