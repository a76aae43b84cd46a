"""gen with one bench element added to a copy of its deck, so the deck that the rows run carries none.

drive (make gen-epsilon): a bench current of $SIGNOFF_DRIVE_UA microamperes into the divider's
50 uA tail line moves its tails, and with them the f/4 at the Gm gates.
coupling (make tolerances): each half of the I inductor couples to the same half of the Q inductor
by $SIGNOFF_COUPLING. With coupling above zero the differential fluxes aid when both tanks carry
current from P to N, and the K between the two differential inductances equals coupling.
"""

import os
import sys

from catsy import model_bench, post, spectrum
from catsy.spectrum import RecordError


def drive(environment):
    step = float(environment.get("SIGNOFF_DRIVE_UA", "0"))
    return [f"IDRIVE vdd xtop.nb_div {step * 1e-6:.6g}"]


def coupling(environment):
    k = float(environment.get("SIGNOFF_COUPLING", "0"))
    return [f"KIQP L.xtop.xli.l1 L.xtop.xlq.l1 {k:.6g}", f"KIQN L.xtop.xli.l2 L.xtop.xlq.l2 {k:.6g}"]


VARIANTS = {"drive": drive, "coupling": coupling}


def main(argv):
    if len(argv) != 2 or argv[1] not in VARIANTS:
        print(f"usage: python3 -m catsy.gen_step {{{','.join(VARIANTS)}}}", file=sys.stderr)
        return 2
    environment = dict(os.environ)
    gen = model_bench.start_gen(environment, float(environment.get("SIGNOFF_FVCO", model_bench.BAND_CENTRE)),
                                VARIANTS[argv[1]](environment))
    folder, _ = gen.wait()
    for name, value in post.gen(spectrum.read_record(folder / "gen.txt")):
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (model_bench.BenchError, RecordError, KeyError, ValueError, OSError) as error:
        print(f"gen_step: {error}", file=sys.stderr)
        sys.exit(1)
