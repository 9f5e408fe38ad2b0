"""CPU time of .ci/run by bench, corner and fault, and the table of two runs in doc/margins.rst."""

import argparse
import csv
import os
import re
import shlex
import struct
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .margins import MarginError, git, splice

ROOT = Path(__file__).resolve().parent.parent
HOOK = ROOT / "weavelock/cpu_hook.sh"
RUNS = ROOT / "build/ci-cpu"
TABLES = ROOT / "doc/margins"
DOC = ROOT / "doc/margins.rst"
BEGIN = ".. begin generated cpu"
END = ".. end generated cpu"
RUN_BEGIN = ".. begin generated run cpu"
RUN_END = ".. end generated run cpu"
COLUMNS = ["stage", "name", "bench", "corner", "cpu_min", "wall_min"]
CORNERS = ("typical", "slow", "fast", "")

# acct(5), version 3: 64 bytes a process, times in ticks of AHZ
ACCT = struct.Struct("<BBHIIIIIIf8H16s")
AHZ = 100
# a record ends within this of its run's log, and begins no earlier than this before its command file
SLACK_S = 2.5

# parts of .ci/run, each with its budget in CPU minutes on the slower of the project's machines
PARTS = [
    ("build, unit tests, behavioural loop", ("rest",), 5),
    ("dco, chain, bbpd", ("dco", "chain", "bbpd"), 25),
    ("qfd", ("qfd",), 30),
    ("loop", ("loop",), 90),
    ("model", ("model",), 25),
    ("logic, flow", ("logic", "flow"), 20),
    ("faults", ("fault",), 30),
    ("weavelock_lo dco", ("weavelock_lo",), 15),
]
# parts with no bench yet, and the whole, in the same minutes
UNBUILT = [("weavelock ldo bench", 10), ("weavelock_lo chain, qfd, loop, model", 85)]
WHOLE_BUDGET = 335
WALL_BUDGET = 60

# configurations of signoff/, weavelock first; a variant's benches are named with its configuration
MAIN_CONFIG = "weavelock"


class CpuError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    stage: str
    name: str
    bench: str
    corner: str
    cpu_min: float
    wall_min: float

    @property
    def part(self):
        if self.stage == "fault":
            return "fault"
        return self.bench.split()[0] if " " in self.bench else self.bench


# reading a run

def clock(text):
    """Seconds of bash's `times` format, 1m2.500s."""
    match = re.fullmatch(r"(\d+)m([\d.]+)s", text)
    if not match:
        raise CpuError(f"not a time of bash's times: {text!r}")
    return int(match[1]) * 60 + float(match[2])


def read_command(path):
    """One hook record: its fields, and the user and system seconds of the shell and its children."""
    lines = Path(path).read_text().splitlines()
    fields = {}
    for line in lines[:-2]:
        key, separator, value = line.partition("\t")
        if not separator:
            raise CpuError(f"{path}: unparsed line {line!r}")
        fields[key] = value
    if len(lines) < 8 or any(key not in fields for key in ("dir", "corner", "start", "end", "command")):
        raise CpuError(f"{path}: not a whole record")
    seconds = sum(clock(word) for line in lines[-2:] for word in line.split())
    if len(" ".join(lines[-2:]).split()) != 4:
        raise CpuError(f"{path}: the last two lines must be the output of times")
    return fields, seconds


def place(command, signoff):
    """(stage, name, bench, corner) of one of signoff's command files, from its folder under the sign-off
    folder: spec/BENCH/CORNER, or faults/NAME/.../spec/BENCH/CORNER for a fault's reruns and faults/NAME
    for its build."""
    parts = Path(command).resolve().relative_to(Path(signoff).resolve()).parts[:-1]
    if parts[:1] == ("spec",) and len(parts) == 3:
        return "spec", parts[1], parts[1], parts[2]
    if parts[:1] == ("faults",) and len(parts) > 1:
        if "spec" in parts[2:]:
            spec = parts.index("spec", 2)
            if len(parts) == spec + 3:
                return "fault", parts[1], parts[spec + 1], parts[spec + 2]
        elif len(parts) == 2:
            return "fault", parts[1], "build", ""
    return None


def launched(command):
    """The tool and what it runs, from a command file: ("bash", TEXT) or ("ngspice", DECK)."""
    words = shlex.split(Path(command).read_text())
    if "&&" in words:
        words = words[words.index("&&") + 1:]
    if words[:1] == ["bash"] and "-c" in words[1:-1]:
        return "bash", words[words.index("-c") + 1]
    if "ngspice" in words and words[words.index("ngspice") + 1:][:1] == ["-b"]:
        return "ngspice", words[-1]
    return words[0] if words else "", ""


def closest(candidates, start, end):
    """Index of the (begin, stop) pair that ends nearest to end, among those that end within the slack of
    it and begin no earlier than start. signoff writes a command file when it queues the tool, which
    starts once a core is free, so a run may begin well after its file's time but ends as its log closes."""
    best = None
    for index, (begin, stop) in candidates:
        distance = abs(stop - end)
        if distance <= SLACK_S and begin >= start - SLACK_S and (best is None or distance < best[0]):
            best = (distance, index)
    return None if best is None else best[1]


def comp(value):
    """acct's comp_t: 13-bit mantissa, 3-bit base-8 exponent."""
    return (value & 0x1FFF) << (3 * (value >> 13))


def read_acct(path):
    """(command, begin s, elapsed s, cpu s, parent pid) of every process in an acct(5) version 3 file."""
    data = Path(path).read_bytes()
    if len(data) % ACCT.size:
        raise CpuError(f"{path}: {len(data)} bytes is no whole number of records")
    records = []
    for offset in range(0, len(data), ACCT.size):
        fields = ACCT.unpack_from(data, offset)
        if fields[1] != 3:
            raise CpuError(f"{path}: record at {offset} is version {fields[1]}, not 3")
        user, system = comp(fields[10]), comp(fields[11])
        records.append((fields[18].rstrip(b"\0").decode(errors="replace"), fields[8], fields[9] / AHZ,
                        (user + system) / AHZ, fields[7]))
    return records


def signoff_pids(processes, commands):
    """Parent pids of the bash processes that ran the matched bench commands, which is signoff itself.
    Its deck runs are its own children too, unlike the ngspice runs of the bench scripts."""
    pids = set()
    for fields, _ in commands:
        start, end = float(fields["start"]), float(fields["end"])
        found = [ppid for command, begin, elapsed, _, ppid in processes
                 if command == "bash" and start - SLACK_S <= begin <= start + 1 and abs(begin + elapsed - end) <= SLACK_S]
        pids.update(found[:1])
    return pids


def config_folders(signoff_root):
    """(folder, prefix) of each configuration's sign-off folder: weavelock's with no prefix, a variant's
    benches named after its configuration."""
    root = Path(signoff_root)
    if not (root / MAIN_CONFIG).is_dir():
        raise CpuError(f"{root}: no {MAIN_CONFIG} sign-off folder")
    others = sorted(folder.name for folder in root.iterdir()
                    if folder.is_dir() and folder.name != MAIN_CONFIG and "." not in folder.name)
    return [(root / MAIN_CONFIG, "")] + [(root / name, name) for name in others]


def entries_of(signoff, times, acct):
    """One entry for every bench command, post script, fault build and deck run that signoff started.

    Each is one of signoff's command files, written as the tool is queued, beside its log, closed as it
    ends. A bash command is matched to the hook record with the same text and times; records of the bash
    commands that it runs in turn (the flow's) match no command file and are left out, because their time
    is already in the outer one. An ngspice deck run is matched to the process accounting record of an
    ngspice that signoff started itself, by the same times."""
    commands = [read_command(path) for path in sorted(Path(times).iterdir())]
    processes = read_acct(acct) if acct and Path(acct).exists() else []
    used_commands, used_processes, matched = set(), set(), []
    runs = []
    folders = [(signoff, "")] if isinstance(signoff, (str, Path)) else signoff
    for folder, prefix in folders:
        for command in sorted(Path(folder).rglob("*.cmd")):
            where = place(command, folder)
            if where is None:
                continue
            if prefix:
                stage, name, bench, corner = where
                where = (stage, f"{prefix} {name}", f"{prefix} {bench}", corner)
            tool, text = launched(command)
            if tool in ("bash", "ngspice"):
                runs.append((command, where, tool, text))

    entries = []
    for command, where, tool, text in runs:
        if tool != "bash":
            continue
        start, end = command.stat().st_mtime, command.with_suffix("").stat().st_mtime
        candidates = [(index, (float(fields["start"]), float(fields["end"])))
                      for index, (fields, _) in enumerate(commands)
                      if index not in used_commands and fields["command"] == text]
        index = closest(candidates, start, end)
        if index is None:
            raise CpuError(f"no hook record for {command}")
        used_commands.add(index)
        matched.append(commands[index])
        fields, cpu = commands[index]
        entries.append(Entry(*where, cpu / 60, (float(fields["end"]) - float(fields["start"])) / 60))

    decks = [run for run in runs if run[2] == "ngspice"]
    if decks:
        pids = signoff_pids(processes, matched)
        if not pids:
            raise CpuError("no process record of signoff's bench commands, so its deck runs cannot be told apart")
        for command, where, _, _ in decks:
            start, end = command.stat().st_mtime, command.with_suffix("").stat().st_mtime
            candidates = [(index, (begin, begin + elapsed)) for index, (name, begin, elapsed, _, ppid) in enumerate(processes)
                          if name == "ngspice" and ppid in pids and index not in used_processes]
            index = closest(candidates, start, end)
            if index is None:
                raise CpuError(f"no process record of ngspice for {command}")
            used_processes.add(index)
            _, _, wall, cpu, _ = processes[index]
            entries.append(Entry(*where, cpu / 60, wall / 60))
    return entries


def read_total(path):
    """User plus system seconds and wall seconds from /usr/bin/time -v."""
    text = Path(path).read_text()
    found = {key: re.search(rf"^\s*{re.escape(key)}: (\S+)$", text, re.M)
             for key in ("User time (seconds)", "System time (seconds)", "Elapsed (wall clock) time (h:mm:ss or m:ss)")}
    if any(match is None for match in found.values()):
        raise CpuError(f"{path}: not the output of /usr/bin/time -v")
    wall = 0.0
    for part in found["Elapsed (wall clock) time (h:mm:ss or m:ss)"][1].split(":"):
        wall = wall * 60 + float(part)
    return float(found["User time (seconds)"][1]) + float(found["System time (seconds)"][1]), wall


def record(run, destination, description):
    """The CSV file of one run folder (times/, pacct, total.txt, ci.log, clone/)."""
    run = Path(run)
    entries = entries_of(config_folders(run / "clone/build/signoff"), run / "times", run / "pacct")
    if not entries:
        raise CpuError(f"{run}: no bench run was recorded")
    total, wall = read_total(run / "total.txt")
    rest = total / 60 - sum(entry.cpu_min for entry in entries)
    if rest < 0:
        raise CpuError(f"{run}: the parts add to more than the whole")
    verdicts = re.findall(r"^SIGNOFF \w+", (run / "ci.log").read_text(), re.M)
    verdict = ", ".join(verdicts) if verdicts else "no verdict"
    entries.sort(key=lambda entry: (entry.stage != "spec", entry.name, CORNERS.index(entry.corner)))
    entries += [Entry("rest", "build, tests, behavioural loop, signoff", "rest", "", rest, 0.0),
                Entry("total", ".ci/run", "total", "", total / 60, wall / 60)]
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    with open(destination, "w", newline="") as handle:
        handle.write(f"# generated by python3 -m weavelock.cputime record: {description}; {verdict}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for entry in entries:
            writer.writerow([entry.stage, entry.name, entry.bench, entry.corner, f"{entry.cpu_min:.3f}",
                             f"{entry.wall_min:.3f}"])


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise CpuError(f"{path}: the first line must name the run")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or list(rows[0]) != COLUMNS:
        raise CpuError(f"{path}: columns must be {', '.join(COLUMNS)}")
    try:
        entries = [Entry(row["stage"], row["name"], row["bench"], row["corner"], float(row["cpu_min"]),
                         float(row["wall_min"])) for row in rows]
    except (TypeError, ValueError) as error:
        raise CpuError(f"{path}: {error}") from None
    if [entry.stage for entry in entries].count("total") != 1:
        raise CpuError(f"{path}: one total row is needed")
    return lines[0][2:], entries


# the table

def by_key(entries):
    sums = {}
    for entry in entries:
        if entry.stage in ("spec", "fault"):
            key = (entry.stage, entry.name, entry.corner)
            sums[key] = sums.get(key, 0.0) + entry.cpu_min
    return sums


def total_of(entries):
    return next(entry.cpu_min for entry in entries if entry.stage == "total")


def part_sums(entries):
    sums = {}
    for entry in entries:
        for name, members, _ in PARTS:
            if entry.part in members:
                sums[name] = sums.get(name, 0.0) + entry.cpu_min
    return sums


def number(value):
    return "" if value is None else f"{value:.1f}"


def grid(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def wall_of(entries):
    return next(entry.wall_min for entry in entries if entry.stage == "total")


def generated(before, after, slower, names):
    """Each bench and fault at each corner before and after, then each part after against its budget.
    before and after ran on one machine, and slower is the before benches' run on the slower machine, so a
    part's minutes there are its minutes after times its own ratio of slower to before."""
    (before_name, old), (after_name, new), (slower_name, reference) = before, after, slower
    old_runs, new_runs = by_key(old), by_key(new)
    rows = []
    for stage in ("spec", "fault"):
        names_here = sorted({key[1] for key in (*old_runs, *new_runs) if key[0] == stage})
        for name in names_here:
            cells = [name if stage == "spec" else f"fault {name}"]
            totals = [0.0, 0.0]
            for corner in ("typical", "slow", "fast", ""):
                pair = [runs.get((stage, name, corner)) for runs in (old_runs, new_runs)]
                if corner:
                    cells.append(" / ".join(number(value) if value is not None else "-" for value in pair))
                totals = [total + (value or 0.0) for total, value in zip(totals, pair)]
            cells += [number(totals[0]), number(totals[1]),
                      f"{totals[1] / totals[0]:.2f}" if totals[0] else ""]
            rows.append(cells)

    old_total, new_total, slow_total = total_of(old), total_of(new), total_of(reference)
    old_parts, new_parts, slow_parts = part_sums(old), part_sums(new), part_sums(reference)
    whole_ratio = slow_total / old_total
    part_rows = []
    scaled_total = 0.0
    for name, _, budget in PARTS:
        before_minutes, after_minutes = old_parts.get(name, 0.0), new_parts.get(name, 0.0)
        ratio = slow_parts[name] / before_minutes if before_minutes and name in slow_parts else whole_ratio
        scaled = after_minutes * ratio
        scaled_total += scaled
        part_rows.append([name, number(before_minutes), number(after_minutes),
                          f"{after_minutes / before_minutes:.2f}" if before_minutes else "",
                          number(slow_parts.get(name)), number(scaled), str(budget)])
    part_rows += [[name, "", "", "", "", "not built", str(budget)] for name, budget in UNBUILT]
    part_rows.append(["whole of .ci/run", number(old_total), number(new_total), f"{new_total / old_total:.2f}",
                      number(slow_total), number(scaled_total), str(WHOLE_BUDGET)])
    old_wall, new_wall, slow_wall = wall_of(old), wall_of(new), wall_of(reference)
    part_rows.append(["wall minutes of .ci/run", number(old_wall), number(new_wall), f"{new_wall / old_wall:.2f}",
                      number(slow_wall), number(new_wall * slow_wall / old_wall), str(WALL_BUDGET)])

    out = [BEGIN, "",
           "The tables are generated by ``weavelock/cputime.py`` (``make cpu-table``) from these files, so edit "
           "nothing between the markers by hand.", ""]
    out += [f"- before, ``{names[0]}``: {before_name}", f"- after, ``{names[1]}``: {after_name}",
            f"- the slower machine, ``{names[2]}``: {slower_name}", ""]
    out += ["CPU minutes (user and system) of each bench at each corner, before / after, and of each fault's "
            "reruns. A dash is a run that was not made.", ""]
    out += grid(["Bench or fault", "typical", "slow", "fast", "before", "after", "ratio"], rows)
    out += ["", "The parts in CPU minutes, before and after on one machine, the slower machine's record "
            "of the same benches as before, and the part after scaled by its own ratio of the slower machine to "
            "before, against the budget on the slower machine. The last row is the wall time, scaled by "
            "the ratio of the whole runs' wall times.", ""]
    out += grid(["Part", "before", "after", "ratio", "slower, before", "slower, after", "budget"], part_rows)
    out += ["", END]
    return out


def generated_run(run, name):
    """One run alone: each bench's CPU minutes at each corner, and the parts as shares of its whole."""
    description, entries = run
    runs = by_key(entries)
    rows = []
    for stage in ("spec", "fault"):
        for bench in sorted({key[1] for key in runs if key[0] == stage}):
            cells = [bench if stage == "spec" else f"fault {bench}"]
            values = [runs.get((stage, bench, corner)) for corner in CORNERS]
            cells += [number(value) if value is not None else "-" for value in values[:3]]
            cells.append(number(sum(value or 0.0 for value in values)))
            rows.append(cells)
    whole = total_of(entries)
    parts = part_sums(entries)
    part_rows = [[part, number(parts.get(part, 0.0)), f"{parts.get(part, 0.0) / whole:.3f}"] for part, _, _ in PARTS]
    part_rows.append(["whole of .ci/run", number(whole), "1.000"])
    out = [RUN_BEGIN, "",
           "Generated by ``weavelock/cputime.py`` (``python3 -m weavelock.cputime run FILE``) from "
           f"``{name}``: {description}. Edit nothing between the markers by hand.", ""]
    out += ["CPU minutes (user and system) of each bench at each corner and of each fault's reruns. A dash is a "
            "run that was not made.", ""]
    out += grid(["Bench or fault", "typical", "slow", "fast", "total"], rows)
    out += ["", "The parts, as shares of this run's whole.", ""]
    out += grid(["Part", "CPU minutes", "share"], part_rows)
    out += ["", RUN_END]
    return out


def run_table(path, doc=DOC):
    name = str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT) else str(path)
    doc = Path(doc)
    try:
        text = splice(doc.read_text(), generated_run(read_table(path), name), RUN_BEGIN, RUN_END)
    except MarginError as error:
        raise CpuError(str(error)) from None
    doc.write_text(text)


def table(before_path, after_path, slower_path, doc=DOC):
    before, after, slower = read_table(before_path), read_table(after_path), read_table(slower_path)
    names = [str(Path(path).resolve().relative_to(ROOT)) if Path(path).resolve().is_relative_to(ROOT) else str(path)
             for path in (before_path, after_path, slower_path)]
    doc = Path(doc)
    try:
        text = splice(doc.read_text(), generated(before, after, slower, names), BEGIN, END)
    except MarginError as error:
        raise CpuError(str(error)) from None
    doc.write_text(text)


# a measured run of .ci/run

def accounting(path, on):
    """Process accounting into path for the length of a run. Runs side by side share the file, and the
    last one to finish turns it off."""
    active = Path(path).parent / "active"
    active.mkdir(parents=True, exist_ok=True)
    mark = active / str(os.getpid())
    if on:
        mark.touch()
        Path(path).touch()
        subprocess.run(["accton", str(path)], check=True, capture_output=True)
    else:
        mark.unlink(missing_ok=True)
        if not any(active.iterdir()):
            subprocess.run(["accton", "off"], check=True, capture_output=True)


def measure(revision, name, cores=None):
    """.ci/run on a clean clone of revision, with an empty HOME, into build/ci-cpu/name."""
    commit = git("rev-parse", "--short", revision)
    run = RUNS / name
    if run.exists():
        raise CpuError(f"{run} exists: remove it first")
    (run / "times").mkdir(parents=True)
    (run / "home").mkdir()
    git("clone", "--quiet", str(ROOT), str(run / "clone"))
    git("-C", str(run / "clone"), "checkout", "--quiet", commit)
    environment = os.environ | {"HOME": str(run / "home"), "CI": "true", "BASH_ENV": str(HOOK),
                                "CPU_TIMES_DIR": str(run / "times")}
    argv = ["/usr/bin/time", "-v", "-o", str(run / "total.txt"), "bash", ".ci/run"]
    if cores:
        argv = ["taskset", "-c", cores, *argv]
    acct = RUNS / "pacct"
    accounting(acct, True)
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    try:
        with open(run / "ci.log", "w") as log:
            code = subprocess.run(argv, cwd=run / "clone", env=environment, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT).returncode
    finally:
        accounting(acct, False)
    (run / "pacct").write_bytes(acct.read_bytes())
    where = f"taskset -c {cores}" if cores else f"{len(os.sched_getaffinity(0))} cores"
    description = f".ci/run on a clean clone of {commit}, empty HOME, started {started}, {where}, exit {code}"
    record(run, TABLES / f"cpu-{name}.csv", description)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weavelock.cputime")
    actions = parser.add_subparsers(dest="action", required=True)
    measured = actions.add_parser("measure", help=".ci/run on a clean clone, then record it")
    measured.add_argument("revision")
    measured.add_argument("name")
    measured.add_argument("--cores", help="taskset's list of cores, such as 0,1")
    recorded = actions.add_parser("record", help="the CSV file of a run folder")
    recorded.add_argument("run")
    recorded.add_argument("destination")
    recorded.add_argument("--description", required=True)
    tabled = actions.add_parser("table", help="the table of two runs on one machine against the budget")
    tabled.add_argument("before")
    tabled.add_argument("after")
    tabled.add_argument("slower", help="the before benches' run on the slower machine")
    tabled.add_argument("--doc", default=DOC)
    alone = actions.add_parser("run", help="the table of one CSV file in doc/margins.rst")
    alone.add_argument("path")
    alone.add_argument("--doc", default=DOC)
    options = parser.parse_args(argv)

    try:
        if options.action == "measure":
            return 1 if measure(options.revision, options.name, options.cores) else 0
        if options.action == "record":
            record(options.run, options.destination, options.description)
        elif options.action == "run":
            run_table(options.path, options.doc)
        else:
            table(options.before, options.after, options.slower, options.doc)
    except (OSError, CpuError, subprocess.CalledProcessError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
