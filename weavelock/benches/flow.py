"""Flow bench: weavelock_logic through the stock ORFS flow on asap7, then routed slack, area and power."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from ..spice import ROOT, SimulationFailed, bench_entry

CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
STAGE = Path("asap7") / "weavelock_logic" / "base"
OUTPUTS = ("logs", "objects", "reports", "results")
KEY_FILE = "inputs.sha256"

# the platform's Liberty lists by corner
LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}

REPORT_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
ROUTE_DONE = "Complete detail routing."
ROUTE_COUNT = re.compile(r"Number of violations = (\S+?)\.?\s*$")
CELLS_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"
UNTIMED_NS = 1e6


# report parsers

def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {text!r}")
    return value


def read_report(text, corner, power=False):
    """Figures that report.tcl wrote at one corner; every line must parse."""
    expected = {"corner", "setup_slack_ns", "hold_slack_ns"} | ({"power_mw"} if power else set())
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = REPORT_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"report line {number} does not parse: {line!r}")
        name, value = match.groups()
        if name not in expected:
            raise ValueError(f"report line {number} has an unknown figure {name!r}")
        if name in fields:
            raise ValueError(f"report gives {name} twice")
        fields[name] = value
    missing = expected - fields.keys()
    if missing:
        raise ValueError(f"report lacks {', '.join(sorted(missing))}")
    if fields.pop("corner") != corner:
        raise ValueError(f"report is for another corner than {corner}")
    figures = {name: _number(name, value) for name, value in fields.items()}

    # OpenSTA gives 1e30 s where no path is timed, as with a clock that matches no port
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= UNTIMED_NS:
            raise ValueError(f"{name} of {figures[name]:g} ns means that no path was timed")
    return figures


def worst_slack(figures):
    """The worse of setup and hold slack, in ns."""
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


def route_violations(log):
    """Detailed route's violation count after its last iteration."""
    done = log.rfind(ROUTE_DONE)
    if done < 0:
        raise ValueError("detailed route log has no completion line")
    counts = [match[1] for match in map(ROUTE_COUNT.search, log[:done].splitlines()) if match]
    if not counts:
        raise ValueError("detailed route log gives no violation count")
    if not counts[-1].isdigit():
        raise ValueError(f"violation count does not parse: {counts[-1]!r}")
    return int(counts[-1])


def cell_metrics(text):
    """Standard cells and their area (um2) from the flow's final metrics."""
    metrics = json.loads(text)
    if not isinstance(metrics, dict):
        raise ValueError("final metrics are not a table")
    figures = []
    for key in (CELLS_KEY, AREA_KEY):
        if key not in metrics:
            raise ValueError(f"final metrics lack {key}")
        figures.append(_number(key, str(metrics[key])))
    cells, area = figures
    if cells != int(cells) or cells <= 0 or area <= 0:
        raise ValueError(f"final metrics give {cells} cells in {area} um2")
    return int(cells), area


# flow runs

def threads():
    """Threads for the flow: the cores signoff hands the bench (OMP_NUM_THREADS), one by hand."""
    text = os.environ.get("OMP_NUM_THREADS", "").strip() or "1"
    if not text.isdigit() or int(text) < 1:
        raise SimulationFailed(f"OMP_NUM_THREADS is not a thread count: {text!r}")
    return int(text)


def _environment():
    # Yosys's abc hangs with a long TMPDIR or no TERM. A parent make's flags must not reach the flow.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return environment | {"TMPDIR": "/tmp", "TERM": os.environ.get("TERM") or "dumb"}


def _flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise SimulationFailed("FLOW_HOME does not point at the ORFS flow")
    return Path(home)


def _make(home, folder, *targets, log=None):
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={home}", f"WORK_HOME={folder}",
               f"NUM_CORES={threads()}", *targets]
    done = subprocess.run(command, env=_environment(), capture_output=True, text=True)
    text = done.stdout + done.stderr
    if log is not None:
        log.write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise SimulationFailed(f"{' '.join(targets)} failed (exit code {done.returncode}):\n{tail}")
    return done.stdout


def libraries(home, folder):
    """Each corner's Liberty files, from one make call."""
    text = _make(home, folder, "--no-print-directory", *(f"print-{name}" for name in LIBRARIES.values()))
    files = {}
    for corner, name in LIBRARIES.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{name}:")]
        if len(lines) != 1:
            raise SimulationFailed(f"the platform does not give {name}")
        files[corner] = lines[0].split(":", 1)[1].split()
        if not files[corner] or not all(Path(path).is_file() for path in files[corner]):
            raise SimulationFailed(f"{name} names missing files: {files[corner]}")
    return files


def flow_inputs(config=CONFIG):
    """The files that config.mk hands the flow (RTL, SDC, pin sides), and config.mk itself."""
    text = Path(config).read_text()
    names = re.findall(r"\$\(FLOW_DIR\)/(\S+)", text)
    if not names:
        raise SimulationFailed(f"{config} names no file of the design")
    return [Path(config), *((Path(config).parent / name).resolve() for name in names)]


def inputs_key(home, config=CONFIG):
    """Digest of all that the routed block depends on: the design's files, and the installed flow's
    Makefile and asap7 platform configuration."""
    digest = hashlib.sha256(str(home).encode())
    for path in (*flow_inputs(config), Path(home) / "Makefile", Path(home) / "platforms" / "asap7" / "config.mk"):
        if not path.is_file():
            raise SimulationFailed(f"the flow's input {path} is missing")
        digest.update(b"\0" + str(path.name).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def routed_block(home, work):
    """The flow through its final report in work, unless work already holds the routed block of these
    very inputs. A layout slip in the report script (or a planted one) then reruns only the reports,
    while a change to the RTL, config.mk, the SDC or the pin sides routes the block again from scratch."""
    key = inputs_key(home)
    stamp = work / KEY_FILE
    results = work / "results" / STAGE
    logs = work / "logs" / STAGE
    wanted = (logs / "5_2_route.log", logs / "6_report.json", results / "6_final.odb", results / "6_final.spef")
    # routed block of the same inputs
    if stamp.is_file() and stamp.read_text().strip() == key and all(path.is_file() for path in wanted):
        return False

    # make would keep stages older than a changed config or SDC
    stamp.unlink(missing_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)

    # through the final report, without the merged GDS
    _make(home, work, str(logs / "6_report.log"), log=work / "flow.log")
    for path in wanted:
        if not path.is_file():
            raise SimulationFailed(f"the flow wrote no {path.name}")
    stamp.write_text(key + "\n")
    return True


def report(folder, results, corner, libraries, power=False):
    out = folder / f"report_{corner}.txt"
    out.unlink(missing_ok=True)
    environment = _environment() | {
        "REPORT_CORNER": corner,
        "REPORT_LIBS": " ".join(libraries),
        "REPORT_RESULTS": str(results),
        "REPORT_SDC": str(SDC),
        "REPORT_OUT": str(out),
        "REPORT_POWER": "1" if power else "0",
    }
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(REPORT_SCRIPT)]
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / f"report_{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise SimulationFailed(f"report.tcl failed at {corner} (exit code {done.returncode}); see {log}")
    return read_report(out.read_text(), corner, power)


def main():
    start = time.monotonic()
    home = _flow_home()
    work = ROOT / "build" / "flow"
    folder = Path(os.environ.get("SIGNOFF_DIR") or work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    # layout
    routed = routed_block(home, work)
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE
    violations = route_violations((logs / "5_2_route.log").read_text())
    cells, area = cell_metrics((logs / "6_report.json").read_text())

    # timing and power
    corners = libraries(home, work)
    slow = report(folder, results, "slow", corners["slow"])
    fast = report(folder, results, "fast", corners["fast"])
    typical = report(folder, results, "typical", corners["typical"], power=True)

    print(f"routed_here = {int(routed)}")
    print(f"threads = {threads()}")
    print(f"slack_slow_ns = {worst_slack(slow):.4f}")
    print(f"slack_fast_ns = {worst_slack(fast):.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"power_mw = {typical['power_mw']:.4f}")
    print(f"minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    bench_entry(main, "flow")
