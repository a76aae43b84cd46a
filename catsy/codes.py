"""The datasheet's code table, read from the copy that every deck includes."""

import re
from pathlib import Path

CODE_TABLE = Path(__file__).resolve().parent.parent / "benches" / "parts" / "code.sp"


class CodeTableError(ValueError):
    pass


def code_table(path=CODE_TABLE):
    """The code for a MIM corner index (-1 high, 0 typical, 1 low) and a process index (1 fast), as
    benches/parts/code.sp sets it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeTableError(f"can't read the code table: {error}") from None
    match = re.search(r"code=\{\(mim < -0\.5 \? (\d+) : \(mim > 0\.5 \? (\d+) : (\d+)\)\) "
                      r"\+ \(proc > 0\.5 \? (\d+) : 0\)\}", text)
    if not match:
        raise CodeTableError(f"{path}: the code table has an unexpected form")
    high, low, typical, fast = (int(value) for value in match.groups())
    return lambda mim, proc: (high if mim < -0.5 else low if mim > 0.5 else typical) + (fast if proc > 0.5 else 0)


def mim_index(corner):
    """The MIM corner of a configuration file's corner; it defaults to the process index, as in code.sp."""
    params = corner.get("params", {})
    return params.get("mim", params.get("proc", 0))


def corner_code(corner, table):
    """The code at a corner of a configuration file."""
    return table(mim_index(corner), corner.get("params", {}).get("proc", 0))
