"""Datasheet tables from a sign-off run, written into doc/datasheet.rst."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import margins
from .margins import MarginError, distance, number

ROOT = margins.ROOT
DOC = ROOT / "doc/datasheet.rst"
LIMITS = margins.LIMITS
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
TAGS = {"model": "model", "logic": "RTL", "flow": "flow"}
# The loop bench's settling run has the ring and the dividers to div_m behavioural, and its run on
# transistors alone gives the output figures.
FIGURE_TAGS = {
    "loop.lock_held_cycles": "schematic, settling run",
    "loop.step_agreement_pct": "schematic settling run and model",
    "loop.tie_pp_ps": "schematic, transistors alone",
    "loop.spur_dbc": "schematic, transistors alone",
    "loop.power_mw": "schematic, transistors alone",
}

# the model runs outside CI, as make model-noise-supply records them
NOISE_SUPPLY = ROOT / "doc/model/noise_supply.csv"
SUPPLY_SENSITIVITY = "supply_sensitivity"
SUPPLY_STEP = "supply_step_max_pct"
RIPPLE = "dco.ripple_for_35dbc_mv"
LOOP_POWER = "loop.power_mw"
LOGIC_FIGURES = (("area", "flow.area_um2", "um²"), ("power", "flow.power_mw", "mW"),
                 ("cells", "flow.cells", ""))


STATUSES = ("pass", "fail", "error")


class DatasheetError(ValueError):
    pass


def tag(figure):
    if figure in FIGURE_TAGS:
        return FIGURE_TAGS[figure]
    return TAGS.get(figure.split(".", 1)[0], "schematic")


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return float(value)


def section(mapping, key, kind, where):
    value = mapping.get(key) if isinstance(mapping, dict) else None
    if not isinstance(value, kind):
        raise DatasheetError(f"{where}: no {key!r} section")
    return value


# Reading a run

@dataclass(frozen=True)
class Run:
    folder: Path
    verdict: str
    spec_status: str
    items: dict
    rows: margins.Figures
    benches: dict

    def bench(self, name):
        """Figures the bench printed, by corner, read from each run's command.log; {} when it did not run."""
        if name not in self.benches:
            self.benches[name] = printed_figures(self.folder / "spec" / name)
        return self.benches[name]


def read_report(path):
    """The verdict and the spec check's items from signoff's report.json, and the run's spec/values.csv."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None

    verdict = section(report, "verdict", str, path)
    spec = section(section(report, "checks", dict, path), "spec", dict, f"{path}: checks")
    status = section(spec, "status", str, f"{path}: checks.spec")
    items = {}
    for item in section(spec, "items", list, f"{path}: checks.spec"):
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status")):
            raise DatasheetError(f"{path}: checks.spec item {item!r} has no name or status")
        if item["status"] not in STATUSES:
            raise DatasheetError(f"{path}: checks.spec item {item['name']} has the status {item['status']!r}")
        if "pending" in item and not isinstance(item["pending"], str):
            raise DatasheetError(f"{path}: checks.spec item {item['name']} has a pending reason that is no text")
        items.setdefault(item["name"], []).append(item)

    try:
        rows = margins.read_figures(path.parent / "spec/values.csv")
    except MarginError as error:
        raise DatasheetError(str(error)) from None
    return Run(path.parent, verdict, status, items, rows, {})


def printed_figures(folder):
    found = {}
    if not folder.is_dir():
        return found
    for corner in sorted(entry for entry in folder.iterdir() if entry.is_dir()):
        log = corner / "command.log"
        values = {}
        for text in log.read_text().splitlines():
            match = PRINTED.match(text.rstrip())
            if not match:
                continue
            name, value = match.groups()
            try:
                value = float(value)
            except ValueError:
                continue
            if name in values and values[name] != value:
                raise DatasheetError(f"{log}: {name} printed as {values[name]} and as {value}")
            values[name] = value
        found[corner.name] = values
    return found


def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]}


def bench_value(run, figure, corner):
    """A bench figure at one corner, or None when the bench did not run there."""
    bench, name = figure.split(".", 1)
    runs = run.bench(bench)
    if corner not in runs:
        return None
    if name not in runs[corner]:
        raise DatasheetError(f"{figure}: the {bench} bench ran at {corner} but printed no {name}")
    return finite(runs[corner][name], f"{figure} at {corner}")


# Tables

@dataclass(frozen=True)
class Entry:
    limit: margins.Limit
    corner: str
    value: float | None
    status: str

    @property
    def margin(self):
        if self.value is None:
            return None
        return distance(self.value, self.limit.low, self.limit.high)[0]


def quoted(limit, run):
    """The row's status as signoff's spec check gives it, with the pending reason where there is one."""
    if limit.stretch:
        return "stretch, gates nothing"
    items = run.items.get(limit.name)
    if not items:
        raise DatasheetError(f"row {limit.name}: the report's spec check has no item of that name")
    words = []
    for item in items:
        word = item["status"] + (f", pending: {item['pending']}" if "pending" in item else "")
        if word not in words:
            words.append(word)
    return "; ".join(words)


def entries(limits, run):
    found = []
    for limit in limits:
        status = quoted(limit, run)
        for corner in limit.corners:
            found.append(Entry(limit, corner, margins.figure_at(run.rows, limit, corner), status))
    return found


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def list_table(title, header, rows):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}" if cells[0] else "   * -")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return out


def paragraph(text):
    return textwrap.wrap(text, 110, break_long_words=False, break_on_hyphens=False) + [""]


def opening(name, verdict=None):
    if verdict is None:
        return paragraph(f"Generated by ``weavelock/datasheet.py`` from {name}.")
    return paragraph(f"Generated by ``weavelock/datasheet.py`` (``make datasheet``) from {name}, which ended "
                     f"SIGNOFF {verdict}. Edit nothing between the markers by hand.")


def performance(limits, run, name):
    out = opening(name, run.verdict)
    out += paragraph(f"The status column quotes the item of each row in the run's spec check, which ended "
                     f"{run.spec_status}.")
    rows = []
    for entry in entries(limits, run):
        unit = entry.limit.unit
        figure = "not measured" if entry.value is None else with_unit(entry.value, unit)
        margin = "" if entry.value is None else with_unit(entry.margin, unit)
        rows.append([entry.limit.name, entry.corner, entry.limit.text(), figure, margin,
                     tag(entry.limit.figure), entry.status])
    return out + list_table("Specification rows",
                            ["Row", "Corner", "Limit", "Figure", "Margin", "From", "Status in signoff's report"],
                            rows)


def absent_text(limits, run, bench):
    """A missing bench figure, with the pending reason of that bench's rows where there is one."""
    reasons = [item["pending"] for limit in limits if limit.figure.startswith(f"{bench}.")
               for item in run.items.get(limit.name, []) if "pending" in item]
    return f"not built: {reasons[0]}" if reasons else "not built"


def read_noise_supply(path=NOISE_SUPPLY):
    """{(figure, corner): text} of the table that make model-noise-supply writes."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise DatasheetError(f"{path}: the first line must name the run")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != ["figure", "corner", "value"] or any(len(row) != 3 for row in rows):
        raise DatasheetError(f"{path}: the columns must be figure, corner and value")
    return {(figure, corner): value for figure, corner, value in rows[1:]}


def supply(signoff_run, corners, name, path=NOISE_SUPPLY):
    table = read_noise_supply(path)
    ripple = [bench_value(signoff_run, RIPPLE, corner) for corner in corners]
    sensitivity, step, millivolts, commits = [], [], [], set()
    for corner, vdd in corners.items():
        commits.add(table.get(("commit", corner), "unknown"))
        values = []
        for figure in (SUPPLY_SENSITIVITY, SUPPLY_STEP):
            text = table.get((figure, corner))
            try:
                values.append(None if text is None else finite(float(text), f"{path}: {figure} at {corner}"))
            except ValueError:
                raise DatasheetError(f"{path}: {figure} at {corner} is not a number: {text!r}") from None
        sensitivity.append("not built" if values[0] is None else number(values[0]))
        step.append("not built" if values[1] is None else number(values[1]))
        millivolts.append("not built" if values[1] is None else number(values[1] / 100 * vdd * 1e3))
    run = f"``make model-noise-supply`` at {', '.join(sorted(commits))}"
    rows = [["DCO supply sensitivity, df/f over dV/V"] + sensitivity
            + [f"schematic (``{SUPPLY_SENSITIVITY}``, the model bench's DCO block run, {run})"],
            ["Largest supply step without a slip, % of vdd"] + step
            + [f"model (``{SUPPLY_STEP}``, the model bench, {run})"],
            ["The same step, mV"] + millivolts + ["model, at the corner's vdd"]]
    rows.append(["Ripple at 250 MHz on the DCO's supply for a -35 dBc reference spur, mV"]
                + ["not built" if value is None else number(value) for value in ripple]
                + [f"schematic (``{RIPPLE}``, 1 mV in the dco bench, scaled 20 dB a decade)"])
    shown = Path(path).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    return (paragraph(f"Generated by ``weavelock/datasheet.py`` from {shown}, the record of {run}, "
                      f"and from the sign-off run {name} for the ripple row.")
            + list_table("Supply", ["Figure", *corners, "From"], rows))


def single_corner(run, figure, corner=None):
    """A figure at corner, or at the one corner a bench without corners ran at, or None if it did not run."""
    bench = figure.split(".", 1)[0]
    runs = run.bench(bench)
    if corner in runs:
        return bench_value(run, figure, corner), corner
    if len(runs) == 1:
        only = next(iter(runs))
        return bench_value(run, figure, only), only
    if runs:
        raise DatasheetError(f"{figure}: the {bench} bench ran at {', '.join(runs)}, not at {corner}")
    return None, None


def logic(limits, run, name):
    rows = []
    for label, figure, unit in LOGIC_FIGURES:
        value, _ = single_corner(run, figure)
        shown = absent_text(limits, run, "flow") if value is None else with_unit(value, unit)
        rows.append([f"Logic {label}", shown, f"flow (``{figure}``)"])
    return opening(name) + list_table("Laid-out logic", ["Figure", "Value", "From"], rows)


def power(limits, run, name):
    rows = [limit for limit in limits if limit.figure == LOOP_POWER]
    if len(rows) != 1 or len(rows[0].corners) != 1:
        raise DatasheetError(f"the limits must hold one row of {LOOP_POWER} at one corner")
    corner = rows[0].corners[0]
    analog = bench_value(run, LOOP_POWER, corner)
    digital, _ = single_corner(run, LOGIC_FIGURES[1][1], corner)
    total = None if analog is None or digital is None else analog + digital
    shown = [absent_text(limits, run, "loop") if analog is None else with_unit(analog, "mW"),
             absent_text(limits, run, "flow") if digital is None else with_unit(digital, "mW"),
             "not built, it needs both parts" if total is None else with_unit(total, "mW")]
    table = [["Analog core in lock, output buffer and spine stage included", shown[0],
              f"schematic (``{LOOP_POWER}``)"],
             ["Logic, laid out", shown[1], f"flow (``{LOGIC_FIGURES[1][1]}``)"],
             ["Total", shown[2], "schematic and flow"]]
    return opening(name) + list_table(f"Power at the {corner} corner", ["Part", "Power", "From"], table)


# Document

def markers(region):
    return f".. begin generated {region}", f".. end generated {region}"


def splice(document, region, block):
    begin, end = markers(region)
    text = document.splitlines()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"the document must hold one '{begin}' line before one '{end}' line")
    start, stop = text.index(begin), text.index(end)
    return "\n".join(text[:start] + [begin, ""] + block + ["", end] + text[stop + 1:]) + "\n"


def git_name(folder):
    def git(*arguments):
        return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                              check=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    shown = folder.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    return f"the sign-off run in ``{shown}``, read with the tree at commit {commit}"


def blocks(run, name, limits_path=LIMITS, noise_supply=NOISE_SUPPLY, config=None):
    limits = margins.read_rows(limits_path, config)
    try:
        margins.check_rows(limits, run.rows, run.folder / "spec/values.csv")
    except MarginError as error:
        raise DatasheetError(str(error)) from None
    return {"performance": performance(limits, run, name),
            "supply": supply(run, read_corners(limits_path), name, noise_supply),
            "logic": logic(limits, run, name),
            "power": power(limits, run, name)}


def write(report, run_name=None, limits_path=LIMITS, doc=DOC, config=None):
    run = read_report(report)
    name = run_name or git_name(run.folder)
    text = Path(doc).read_text()
    for region, block in blocks(run, name, limits_path, config=config).items():
        text = splice(text, region, block)
    Path(doc).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weavelock.datasheet")
    parser.add_argument("report", help="a sign-off run's report.json, with its spec folder beside it")
    parser.add_argument("--run", help="how the datasheet names the run (default: its folder and the commit)")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=ROOT / "signoff/weavelock.toml",
                        help="the configuration whose own rows join the locked ones")
    parser.add_argument("--doc", default=DOC)
    options = parser.parse_args(argv)
    try:
        write(options.report, options.run, options.limits, options.doc, options.config)
    except (OSError, KeyError, MarginError, DatasheetError, tomllib.TOMLDecodeError,
            subprocess.CalledProcessError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
