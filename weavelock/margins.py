"""Margins of every specification row at one and at two wire loads, written into doc/margins.rst."""

import argparse
import csv
import json
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/weavelock.limits.toml"
ONE = ROOT / "doc/margins/wires1.csv"
TWO = ROOT / "doc/margins/wires2.csv"
DOC = ROOT / "doc/margins.rst"
BEGIN = ".. begin generated margins"
END = ".. end generated margins"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    unit: str
    corners: tuple
    low: float | None = None
    high: float | None = None
    stretch: bool = False

    @property
    def source(self):
        prefix = self.figure.split(".", 1)[0]
        return {"model": "model", "logic": "logic", "flow": "flow"}.get(prefix, "schematic")

    def text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {number(self.low)}")
        if self.high is not None:
            parts.append(f"at most {number(self.high)}")
        return ", ".join(parts) + f" {self.unit}"


@dataclass(frozen=True)
class Figures:
    values: dict
    header: list


def _limit(spec, everywhere, path):
    if "min" not in spec and "max" not in spec:
        raise MarginError(f"{path}: row {spec['name']} has neither min nor max")
    return Limit(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                 corners=tuple(spec.get("corners", everywhere)), low=spec.get("min"), high=spec.get("max"),
                 stretch=bool(spec.get("stretch", False)))


def _corners(limits):
    return tuple(corner["name"] for corner in limits["corner"])


def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return [_limit(spec, _corners(limits), path) for spec in limits["spec"]]


def read_rows(limits=LIMITS, config=None):
    """The locked rows, then any row that the configuration or another file it includes adds before a review
    locks it."""
    with open(limits, "rb") as handle:
        locked = tomllib.load(handle)
    everywhere = _corners(locked)
    rows = [_limit(spec, everywhere, limits) for spec in locked["spec"]]
    if config is None:
        return rows
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    sources = [(config, settings.get("spec", []))]
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        path = ROOT / name
        if path.resolve() != Path(limits).resolve():
            with open(path, "rb") as handle:
                sources.append((path, tomllib.load(handle).get("spec", [])))
    return rows + [_limit(spec, everywhere, path) for path, specs in sources for spec in specs]


def read_figures(path):
    """Values by (row, corner) from a values.csv, with its leading '#' lines kept as the header.

    An empty or nan value is kept as None (not measured); a line that does not parse fails.
    """
    path = Path(path)
    header, values, columns = [], {}, None
    for number_, text in enumerate(path.read_text().splitlines(), start=1):
        if text.startswith("#") and columns is None:
            header.append(text[1:].strip())
            continue
        if not text.strip():
            continue
        fields = [field.strip() for field in next(csv.reader([text]))]
        if columns is None:
            if fields != COLUMNS:
                raise MarginError(f"{path}:{number_}: the column line must be {','.join(COLUMNS)}")
            columns = fields
            continue
        if len(fields) != len(COLUMNS) or not fields[0] or not fields[1]:
            raise MarginError(f"{path}:{number_}: expected {len(COLUMNS)} fields, got {text!r}")
        row, where, value, unit = fields[:4]
        try:
            value = float(value) if value else None
        except ValueError:
            raise MarginError(f"{path}:{number_}: value {value!r} is not a number") from None
        if value is not None and math.isnan(value):
            value = None
        values.setdefault((row, where), []).append((value, unit))
    if columns is None:
        raise MarginError(f"{path}: no column line")
    return Figures(values, header)


def check_rows(limits, figures, path):
    """Every figure must belong to a row of the limits at one of its corners, else the files do not match."""
    known = {(limit.name, corner) for limit in limits for corner in limit.corners}
    stray = sorted(set(figures.values) - known)
    if stray:
        raise MarginError(f"{path}: figures for rows or corners the limits do not hold: {stray}")


def distance(value, low, high):
    """Margin to the nearer bound, negative when the bound is broken, and that bound."""
    candidates = []
    if low is not None:
        candidates.append((value - low, low))
    if high is not None:
        candidates.append((high - value, high))
    if not candidates:
        raise MarginError("a limit needs a min or a max")
    return min(candidates)


def percent(margin, bound):
    if bound == 0:
        return None
    return 100.0 * margin / abs(bound)


def figure_at(figures, limit, corner):
    """The worst value of a row at one corner, or None when it was not measured there."""
    entries = figures.values.get((limit.name, corner), [])
    for _, unit in entries:
        if unit and unit != limit.unit:
            raise MarginError(f"row {limit.name} at {corner}: unit {unit!r}, limits say {limit.unit!r}")
    measured = [value for value, _ in entries if value is not None]
    if not measured:
        return None
    return min(measured, key=lambda value: distance(value, limit.low, limit.high)[0])


@dataclass(frozen=True)
class Line:
    limit: Limit
    corner: str
    one: float | None
    two: float | None

    def margin(self, value):
        if value is None:
            return None, None
        margin, bound = distance(value, self.limit.low, self.limit.high)
        return margin, percent(margin, bound)

    @property
    def change(self):
        if self.one is None or self.two is None:
            return None
        return self.margin(self.two)[0] - self.margin(self.one)[0]

    @property
    def halved(self):
        """More than half the margin at one wire load is lost at two (any loss from a zero margin)."""
        change = self.change
        return change is not None and -change > 0.5 * abs(self.margin(self.one)[0])

    def notes(self):
        notes = []
        if self.one is None and self.two is None:
            notes.append("not measured")
        elif self.one is None:
            notes.append("not measured at one wire load")
        elif self.two is None:
            notes.append("not measured at two wire loads")
        for label, value in (("one", self.one), ("two", self.two)):
            if value is not None and self.margin(value)[0] < 0:
                notes.append(f"fails at {label}")
        if self.halved:
            notes.append("lost over half")
        return "; ".join(notes)


def margin_lines(limits, one, two):
    return [Line(limit, corner, figure_at(one, limit, corner), figure_at(two, limit, corner))
            for limit in limits for corner in limit.corners]


def number(value):
    if value is None:
        return "not measured"
    if value == 0:
        return "0"
    return f"{value:.4g}"


def margin_text(line, value):
    margin, share = line.margin(value)
    if margin is None:
        return "not measured"
    if share is None:
        return number(margin)
    return f"{number(margin)} ({share:.0f}%)"


def change_text(line):
    change = line.change
    if change is None:
        return ""
    return f"{change:+.4g}" if change else "0"


def table(lines, title):
    out = [f".. list-table:: {title}", "   :header-rows: 1", "",
           "   * - Row", "     - Corner", "     - From", "     - Limit",
           "     - One wire load", "     - Two wire loads",
           "     - Margin, one", "     - Margin, two", "     - Change", "     - Note"]
    for line in lines:
        cells = [line.limit.name, line.corner, line.limit.source, line.limit.text(),
                 number(line.one), number(line.two), margin_text(line, line.one),
                 margin_text(line, line.two), change_text(line), line.notes()]
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return out


def verb(items, one, more):
    return one if len(items) == 1 else more


def generated(limits, one, two, names):
    lines = margin_lines(limits, one, two)
    binding = [line for line in lines if not line.limit.stretch]
    stretch = [line for line in lines if line.limit.stretch]
    both = [line for line in binding if line.change is not None]
    halved = [line for line in binding if line.halved]
    failing = [line for line in binding if line.two is not None and line.margin(line.two)[0] < 0]

    out = [BEGIN, "", "The tables are generated by ``weavelock/margins.py`` (``make margins-report``) from these "
           "files, so edit nothing between the markers by hand.", ""]
    for label, figures, name in (("One wire load", one, names[0]), ("Two wire loads", two, names[1])):
        made = " ".join(figures.header) or "no header line"
        out.append(f"* {label}: ``{name}``, {made}")
    out += ["",
            f"Of the {len(binding)} binding row and corner pairs, {len(both)} {verb(both, 'is', 'are')} measured "
            f"at both wire loads, {len(halved)} {verb(halved, 'loses', 'lose')} more than half the margin and "
            f"{len(failing)} {verb(failing, 'fails', 'fail')} at two wire loads.",
            ""]
    out += table(binding, "Binding rows")
    out += [""]
    out += table(stretch, "Stretch rows (printed, gate nothing)")
    out += ["", END]
    return out


def splice(document, block, begin=BEGIN, end=END):
    text = document.splitlines()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MarginError(f"the document must hold one '{begin}' line before one '{end}' line")
    start, stop = text.index(begin), text.index(end)
    return "\n".join(text[:start] + block + text[stop + 1:]) + "\n"


def report(one_path=ONE, two_path=TWO, limits_path=LIMITS, doc=DOC, config=None):
    limits = read_rows(limits_path, config)
    one = read_figures(one_path)
    two = read_figures(two_path)
    check_rows(limits, one, one_path)
    check_rows(limits, two, two_path)
    names = [str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT)
             else str(path) for path in (one_path, two_path)]
    block = generated(limits, one, two, names)
    doc = Path(doc)
    doc.write_text(splice(doc.read_text(), block))


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def save(folder, destination, wires, command):
    """Copy a run's spec/values.csv with a header line naming the command, commit, verdict and wire loads."""
    folder = Path(folder)
    values = folder / "spec/values.csv"
    text = values.read_text()
    read_figures(values)
    run = json.loads((folder / "report.json").read_text())

    included = sorted(name for name in run.get("inputs", {}) if Path(name).name.startswith("wires"))
    expected = f"spice/wires{wires}.spice"
    if included and included != [expected]:
        raise MarginError(f"{folder}: the run included {', '.join(included)}, not {expected}")

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    loads = f"wire loads from {expected}" if included else "no wire-load file among its inputs"
    line = f"# {command}; commit {commit}; verdict {run.get('verdict', 'none')}; {loads}"
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(line + "\n" + text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weavelock.margins")
    actions = parser.add_subparsers(dest="action")
    copy = actions.add_parser("save", help="copy a sign-off run's values.csv with its header line")
    copy.add_argument("folder")
    copy.add_argument("destination")
    copy.add_argument("--wires", choices=("1", "2"), required=True)
    copy.add_argument("--command", required=True)
    parser.add_argument("--one", default=ONE)
    parser.add_argument("--two", default=TWO)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=ROOT / "signoff/weavelock.toml",
                        help="the configuration whose own rows join the locked ones")
    parser.add_argument("--doc", default=DOC)
    options = parser.parse_args(argv)

    try:
        if options.action == "save":
            save(options.folder, options.destination, options.wires, options.command)
        else:
            report(options.one, options.two, options.limits, options.doc, options.config)
    except (OSError, KeyError, MarginError, json.JSONDecodeError, tomllib.TOMLDecodeError,
            subprocess.CalledProcessError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
