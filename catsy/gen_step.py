"""gen with the mixers' drive stepped, for make gen-epsilon.

A bench current of $SIGNOFF_DRIVE_UA microamperes into the divider's 50 uA tail line moves its
tails, and with them the f/4 at the Gm gates. It is added to a copy of gen's deck, so the deck
that the rows run carries no such source.
"""

import os
import sys

from catsy import model_bench, post, spectrum
from catsy.spectrum import RecordError


def main():
    environment = dict(os.environ)
    step = float(environment.get("SIGNOFF_DRIVE_UA", "0"))
    gen = model_bench.start_gen(environment, float(environment.get("SIGNOFF_FVCO", model_bench.BAND_CENTRE)),
                                [f"IDRIVE vdd xtop.nb_div {step * 1e-6:.6g}"])
    folder, _ = gen.wait()
    for name, value in post.gen(spectrum.read_record(folder / "gen.txt")):
        print(f"{name} = {value:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (model_bench.BenchError, RecordError, KeyError, ValueError, OSError) as error:
        print(f"gen_step: {error}", file=sys.stderr)
        sys.exit(1)
