"""Merge the fingers of each drawn MOS in a Magic extraction into one multi-finger instance.

Magic extracts every finger of a generated device as a transistor of its own, so the core's
extraction holds about 540 MOS instances where the schematic holds 60. We merge fingers that
share gate, bulk, model and length and join the same two nets into one instance with the summed
width, nf set to the finger count and the summed junction areas and perimeters, which is the
schematic's own form. ngspice then runs about as fast as on the schematic, and each device
takes one mismatch draw, as in the schematic. Everything else is copied as it is.

Usage: python3 scripts/merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict

SIZES = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_params(tokens, line):
    params = OrderedDict()
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals:
            raise NetlistError(f"not a parameter: {token!r} in {line!r}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"not a number: {token!r} in {line!r}") from None
    return params


def merge(lines):
    """Return the netlist with the fingers of each MOS merged, and the counts before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in lines:
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("X") or not re.search(r"_[pn]fet_", line):
            out.append(line)
            continue
        if len(tokens) < 7:
            raise NetlistError(f"a MOS line with too few fields: {line!r}")
        before += 1
        name, drain, gate, source, bulk, model = tokens[:6]
        params = parse_params(tokens[6:], line)
        if "w" not in params or "l" not in params:
            raise NetlistError(f"a MOS line without w or l: {line!r}")
        if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
            raise NetlistError(f"a MOS line that is already merged: {line!r}")
        key = (frozenset((drain, source)), gate, bulk, model, params["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "sums": dict.fromkeys(SIZES, 0.0),
                           "count": 0, "l": params["l"]}
            order.append(key)
            out.append(key)
        group = groups[key]
        # a finger drawn the other way round brings its drain areas to the group's source
        flipped = drain != group["drain"]
        for size in SIZES:
            source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(size, size)
            group["sums"][size] += params.get(source_side if flipped else size, 0.0)
        group["count"] += 1

    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            _, gate, bulk, model, _ = item
            sums = group["sums"]
            text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                        f"w={sums['w']:.6g} l={group['l']:.6g} nf={group['count']} "
                        f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}\n")
        else:
            text.append(item)
    return text, before, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not expected in Magic's extraction")
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt in the extraction")
        text, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print("merge_fingers: no MOS in the extraction", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* merged by scripts/merge_fingers.py from {argv[1]}\n")
        handle.writelines(text)
    print(f"merge_fingers: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
