"""The datasheet's code table, read from the copy that every deck includes."""

import re
from pathlib import Path

CODE_TABLE = Path(__file__).resolve().parent.parent / "benches" / "parts" / "code.sp"


class CodeTableError(ValueError):
    pass


def code_table(path=CODE_TABLE):
    """The code for a MIM corner index (-1 high, 0 typical, 1 low), as benches/parts/code.sp sets it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeTableError(f"can't read the code table: {error}") from None
    match = re.search(r"code=\{mim < -0\.5 \? (\d+) : \(mim > 0\.5 \? (\d+) : (\d+)\)\}", text)
    if not match:
        raise CodeTableError(f"{path}: the code table has an unexpected form")
    high, low, typical = (int(value) for value in match.groups())
    return lambda mim: high if mim < -0.5 else low if mim > 0.5 else typical


def mim_index(corner):
    """The MIM corner that selects the code; it defaults to the process index, as in code.sp."""
    params = corner.get("params", {})
    return params.get("mim", params.get("proc", 0))
