"""The README's results table, from the record of a sign-off run and the records of the hand runs."""

import argparse
import csv
import json
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import datasheet, margins

ROOT = margins.ROOT
README = ROOT / "README.md"
RECORD = ROOT / "doc/results/signoff.csv"
HAND_RUNS = ROOT / "doc/results/hand_runs.csv"
NOISE_SUPPLY = datasheet.NOISE_SUPPLY
CONFIG = ROOT / "signoff/weavelock.toml"
BEGIN = "<!-- begin generated results -->"
END = "<!-- end generated results -->"
RECORD_COLUMNS = ["figure", "corner", "value", "unit"]
HAND_COLUMNS = ["name", "limit", "corner", "value", "unit", "from", "commit", "command"]
HEADER_KEYS = ("run", "command", "commit", "verdict")

# bench figures that no row holds at every corner, kept from the sign-off run's logs
EXTRAS = (
    ("loop.power_mw", "analog power in lock", "mW", "schematic, transistors alone, loop bench"),
    ("flow.cells", "logic cells", "", "flow, flow bench"),
    ("flow.area_um2", "logic area", "um²", "flow, flow bench"),
    ("flow.power_mw", "logic power, locked activity", "mW", "flow, flow bench"),
    ("model.t63_cycles", "t63 of the 20 ps step, gear on", "cycles", "model, model bench"),
    ("model.t63_nogear_cycles", "t63 of the 20 ps step, gear off", "cycles", "model, model bench"),
    ("model.limit_pp_ps", "limit cycle peak-to-peak, gear on", "ps", "model, model bench"),
    ("model.limit_nogear_pp_ps", "limit cycle peak-to-peak, gear off", "ps", "model, model bench"),
    ("model.phase_step_overshoot_ps", "overshoot of the 30, 50 and 100 ps reference steps, gear on", "ps",
     "model, model bench"),
    ("model.phase_step_overshoot_nogear_ps", "overshoot of the reference steps held in lock, gear off", "ps",
     "model, model bench"),
    ("model.drift_hops", "band hops over the six drift ramps", "", "model, model bench"),
    ("model.dco_fom_dbc_hz", "DCO white-noise figure of merit (pending as dco_fom)", "dBc/Hz",
     "model, model bench's DCO block run"),
    ("dco.tempco_5g0_pct_per_c", "DCO temperature coefficient at the 5.0 GHz codes", "%/C", "schematic, dco bench"),
    ("dco.ripple_spur_dbc", "spur at +-250 MHz for 1 mV of 250 MHz ripple on the DCO's supply", "dBc",
     "schematic, dco bench"),
    ("dco.ripple_for_35dbc_mv", "ripple for a -35 dBc reference spur", "mV", "schematic, dco bench"),
)
SUPPLY = (
    ("supply_sensitivity", "DCO supply sensitivity, df/f over dV/V", "", "schematic, the model bench's DCO block run"),
)
COUNTS = ("cases", "pulses", "cycles", "checks", "outputs", "violations")


class ResultsError(ValueError):
    pass


# Records

@dataclass(frozen=True)
class Record:
    header: dict
    values: dict

    def run(self):
        return f"`{self.header['command']}` at {self.header['commit']}"


def read_record(path):
    """A sign-off record: '# key: value' lines naming the run, then figure,corner,value,unit."""
    path = Path(path)
    header, lines = {}, []
    for text in path.read_text().splitlines():
        if text.startswith("#") and not lines:
            key, _, value = text[1:].partition(":")
            header[key.strip()] = value.strip()
        elif text.strip():
            lines.append(text)
    missing = [key for key in HEADER_KEYS if not header.get(key)]
    if missing:
        raise ResultsError(f"{path}: the header must name the {', '.join(missing)}")
    rows = list(csv.reader(lines))
    if not rows or rows[0] != RECORD_COLUMNS:
        raise ResultsError(f"{path}: the column line must be {','.join(RECORD_COLUMNS)}")
    values = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(RECORD_COLUMNS):
            raise ResultsError(f"{path}: line {number} has {len(fields)} fields")
        figure, corner, value, unit = fields
        if (figure, corner) in values:
            raise ResultsError(f"{path}: {figure} at {corner} is given twice")
        values[(figure, corner)] = (parse_number(value, f"{path}: {figure} at {corner}"), unit)
    return Record(header, values)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {text!r} is not a finite number")
    return value


@dataclass(frozen=True)
class HandFigure:
    name: str
    limit: str
    unit: str
    source: str
    run: str
    values: dict


def read_hand_runs(path, corners):
    """Figures of runs outside CI, one line a figure and corner, grouped by name in file order."""
    path = Path(path)
    lines = [text for text in path.read_text().splitlines() if text.strip() and not text.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != HAND_COLUMNS:
        raise ResultsError(f"{path}: the column line must be {','.join(HAND_COLUMNS)}")
    found = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(HAND_COLUMNS):
            raise ResultsError(f"{path}: line {number} has {len(fields)} fields")
        name, limit, corner, value, unit, source, commit, command = fields
        if corner not in corners:
            raise ResultsError(f"{path}: line {number}: no corner {corner!r}")
        if not commit or not command:
            raise ResultsError(f"{path}: {name} must name its commit and command")
        run = f"`{command}` at {commit}"
        known = found.setdefault(name, HandFigure(name, limit, unit, source, run, {}))
        if (known.limit, known.unit, known.source, known.run) != (limit, unit, source, run):
            raise ResultsError(f"{path}: the lines of {name} differ in limit, unit, source or run")
        if corner in known.values:
            raise ResultsError(f"{path}: {name} at {corner} is given twice")
        known.values[corner] = parse_number(value, f"{path}: {name} at {corner}")
    return list(found.values())


# Saving a run

def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


def save(folder, destination, run, command, limits=margins.LIMITS, config=CONFIG):
    """Copy a sign-off run's row figures and the EXTRAS of its logs into a record naming the run."""
    folder = Path(folder)
    report = json.loads((folder / "report.json").read_text())
    figures = margins.read_figures(folder / "spec/values.csv")
    rows = margins.read_rows(limits, config)
    margins.check_rows(rows, figures, folder / "spec/values.csv")
    commit = git(folder, "rev-parse", "--short", "HEAD")
    if git(folder, "status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"

    lines = [f"# run: {run}", f"# command: {command}", f"# commit: {commit}",
             f"# verdict: {report.get('verdict', 'none')}",
             "# generated by python3 -m weavelock.results save from that run's spec folder",
             ",".join(RECORD_COLUMNS)]
    for limit in rows:
        for corner in limit.corners:
            value = margins.figure_at(figures, limit, corner)
            if value is not None:
                lines.append(f"{limit.name},{corner},{value:.6g},{limit.unit}")
    for figure, _, unit, _ in EXTRAS:
        bench, name = figure.split(".", 1)
        for corner, printed in datasheet.printed_figures(folder / "spec" / bench).items():
            if name in printed:
                lines.append(f"{figure},{corner},{printed[name]:.6g},{unit}")
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("\n".join(lines) + "\n")


# Table

def shown(value, unit, counted=False):
    """A figure to three digits with its unit; a count keeps its unit only where counted asks for it."""
    if value is None:
        return ""
    text = str(int(value)) if value == int(value) and abs(value) < 1e6 else f"{value:.3g}"
    if unit in COUNTS:
        unit = "" if not counted else unit[:-1] if value == 1 else unit
    if not unit:
        return text
    return f"{text}{unit}" if unit.startswith("%") else f"{text} {unit}"


def limit_text(limit):
    parts = []
    if limit.low is not None and limit.high is not None:
        parts.append(f"{shown(limit.low, '')} to {shown(limit.high, limit.unit)}")
    elif limit.low is not None:
        parts.append(f"at least {shown(limit.low, limit.unit, counted=True)}")
    else:
        parts.append(f"at most {shown(limit.high, limit.unit, counted=True)}")
    if limit.stretch:
        parts.append("(stretch)")
    return " ".join(parts)


def row_source(limit):
    bench = limit.figure.split(".", 1)[0]
    return f"{datasheet.tag(limit.figure)}, {bench} bench"


def signoff_lines(rows, record, corners):
    known = {limit.name for limit in rows} | {figure for figure, *_ in EXTRAS}
    stray = sorted({figure for figure, _ in record.values} - known)
    if stray:
        raise ResultsError(f"the record holds figures that are neither rows nor kept bench figures: {stray}")
    lines = []
    for limit in rows:
        cells = {}
        for corner in limit.corners:
            entry = record.values.get((limit.name, corner))
            if entry is not None and entry[1] and entry[1] != limit.unit:
                raise ResultsError(f"row {limit.name} at {corner}: unit {entry[1]!r}, limits say {limit.unit!r}")
            cells[corner] = "not in this run" if entry is None else shown(entry[0], limit.unit)
        name = limit.name if set(limit.corners) == set(corners) else f"{limit.name} ({', '.join(limit.corners)} only)"
        lines.append([name, limit_text(limit), *(cells.get(corner, "") for corner in corners),
                      row_source(limit), record.run()])
    for figure, name, unit, source in EXTRAS:
        cells = {corner: shown(entry[0], unit) for (found, corner), entry in record.values.items()
                 if found == figure}
        if cells:
            lines.append([name, "", *(cells.get(corner, "") for corner in corners), source, record.run()])
    return lines


def hand_lines(figures, corners):
    return [[figure.name, figure.limit, *(shown(figure.values.get(corner), figure.unit) for corner in corners),
             figure.source, figure.run] for figure in figures]


def supply_lines(path, vdd):
    """The supply figures of make model-noise-supply; the supply step is the model bench's row supply_step."""
    table = datasheet.read_noise_supply(path)
    commits = sorted({table.get(("commit", corner), "unknown") for corner in vdd})
    run = f"`make model-noise-supply` at {', '.join(commits)}"
    lines = []
    for figure, name, unit, source in SUPPLY:
        values = {corner: parse_number(table[(figure, corner)], f"{path}: {figure} at {corner}")
                  for corner in vdd if (figure, corner) in table}
        lines.append([name, "", *(shown(values.get(corner), unit) for corner in vdd), source, run])
    return lines


def markdown(lines, corners):
    header = ["Row or figure", "Limit", *corners, "From", "Run"]
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return out


def project_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def generated(rows, record, hand, supply, names, corners):
    run = record.header
    out = [BEGIN, ""]
    out += datasheet.paragraph(
        f"Generated by `weavelock/results.py` (`make readme-results`) from {', '.join(names[:-1])} and "
        f"{names[-1]}, so edit nothing between the markers by hand. The sign-off figures come from "
        f"`signoff run signoff/weavelock.toml` in {run['run']}, at commit {run['commit']}, which ended "
        f"SIGNOFF {run['verdict']}. The other runs are named in the last column.")
    out += markdown(signoff_lines(rows, record, corners) + hand_lines(hand, corners) + supply, corners)
    return out + ["", END]


def splice(document, block):
    try:
        return margins.splice(document, block, BEGIN, END)
    except margins.MarginError as error:
        raise ResultsError(str(error)) from None


def write(record=RECORD, hand_runs=HAND_RUNS, noise_supply=NOISE_SUPPLY, limits=margins.LIMITS,
          config=CONFIG, readme=README):
    rows = margins.read_rows(limits, config)
    vdd = datasheet.read_corners(limits)
    corners = tuple(vdd)
    names = [project_name(path) for path in (record, hand_runs, noise_supply)]
    block = generated(rows, read_record(record), read_hand_runs(hand_runs, corners), supply_lines(noise_supply, vdd),
                      names, corners)
    readme = Path(readme)
    readme.write_text(splice(readme.read_text(), block))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weavelock.results")
    actions = parser.add_subparsers(dest="action")
    copy = actions.add_parser("save", help="copy a sign-off run's figures into a record naming the run")
    copy.add_argument("folder", help="the run's folder, with report.json and spec/ inside")
    copy.add_argument("--run", required=True, help="where and how it ran, in words")
    copy.add_argument("--command", required=True, help="the command, as the table's run column names it")
    copy.add_argument("--out", default=RECORD)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--hand-runs", default=HAND_RUNS)
    parser.add_argument("--noise-supply", default=NOISE_SUPPLY)
    parser.add_argument("--limits", default=margins.LIMITS)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--readme", default=README)
    options = parser.parse_args(argv)

    try:
        if options.action == "save":
            save(options.folder, options.out, options.run, options.command, options.limits, options.config)
        else:
            write(options.record, options.hand_runs, options.noise_supply, options.limits, options.config,
                  options.readme)
    except (OSError, KeyError, ResultsError, margins.MarginError, datasheet.DatasheetError,
            json.JSONDecodeError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
