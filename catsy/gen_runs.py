import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class CaseError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str

    def holds(self, value):
        if not math.isfinite(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def read_rows(path, seen=()):
    path = ROOT / path
    if path in seen:
        raise CaseError(f"{path} includes itself")
    data = tomllib.loads(path.read_text())
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_rows(include, seen + (path,))
    return rows + data.get("spec", [])


def binding_rows(config, fvco):
    """gen's rows that hold at every corner at this band point, in the order of the configuration.

    Rows limited to some corners, stretch rows, mismatch rows and rows pinned to a supply or a
    temperature (idd) are left out.
    """
    rows = []
    for spec in read_rows(config):
        if not spec["figure"].startswith("gen."):
            continue
        at = spec.get("at", {})
        if spec.get("stretch") or "corners" in spec or "samples" in spec or "vdd" in at or "temp" in at:
            continue
        points = at.get("fvco")
        if points is not None and not any(math.isclose(fvco, point, rel_tol=1e-6)
                                          for point in (points if isinstance(points, list) else [points])):
            continue
        rows.append(Row(spec["name"], spec["figure"].split(".", 1)[1], spec.get("min"), spec.get("max"),
                        spec.get("unit", "")))
    if not rows:
        raise CaseError(f"no row of {config} binds gen at fvco {fvco:g}")
    return rows


def read_figures(path, words=None):
    """Every `name = number` line of one post.log, by name; a name printed twice is an error.

    words maps a printed word that stands for a number (the load benches' none and never) to it.
    """
    if not path.exists():
        raise CaseError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            word = match.group(2)
            value = words[word] if words and word in words else float(word)
        except ValueError:
            raise CaseError(f"{path}: {match.group(1)} is not a number") from None
        if match.group(1) in figures:
            raise CaseError(f"{path}: {match.group(1)} is printed twice")
        figures[match.group(1)] = value
    if not figures:
        raise CaseError(f"{path} holds no figure")
    return figures


def case_runs(folder, bench):
    """The figures of every run of one case, by run folder name.

    A deck's figures are in its post.log, a command bench's (gen_coupled) in its command.log.
    """
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise CaseError(f"{folder} holds no run of {bench}")
    return {run.name: read_figures(run / "command.log" if (run / "command.log").exists() else run / "post.log")
            for run in runs}


def single_run(folder, bench):
    runs = case_runs(folder, bench)
    if len(runs) != 1:
        raise CaseError(f"{folder} holds {len(runs)} runs of {bench} where one was expected")
    return next(iter(runs.values()))


def figure(figures, name, where):
    if name not in figures:
        raise CaseError(f"{where} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise CaseError(f"{where}: {name} is {value}")
    return value


def cell(value, row):
    return f"{value:.4g} {'met' if row.holds(value) else 'missed'}"


def source_commit(runs):
    """The commit that a target recorded beside its runs."""
    commit = Path(runs, "commit")
    return commit.read_text().strip() if commit.exists() else "an unrecorded commit"


def write_table(output, title, intro, lines, failures, name):
    """The Markdown table with its cases that gave no figure; exit status 1 when any did."""
    text = [f"# {title}", "", intro, ""] + lines
    if failures:
        text += ["## Cases without a figure", ""] + [f"- {failure}" for failure in failures] + [""]
    Path(output).write_text("\n".join(text) + "\n")
    for failure in failures:
        print(f"{name}: {failure}", file=sys.stderr)
    return 1 if failures else 0


def row_cells(figures, rows, case, failures, shown=()):
    """One table line's cells: each row's figure judged, then the figures shown as they are.

    A missing figure gives the cell "no figure" and adds its error to failures.
    """
    cells = []
    for row in rows:
        try:
            cells.append(cell(figure(figures, row.figure, case), row))
        except CaseError as error:
            failures.append(str(error))
            cells.append("no figure")
    for name in shown:
        try:
            cells.append(f"{figure(figures, name, case):.4g}")
        except CaseError as error:
            failures.append(str(error))
            cells.append("no figure")
    return cells

