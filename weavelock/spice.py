"""Run ngspice decks for the command benches, under signoff or by hand."""

import os
import re
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
_snapshot = None

# hand-run corners
CORNERS = {
    "typical": dict(process="TT", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "slow": dict(process="SS", vdd=0.665, temp=125, rscale=1.2, cscale=1.2),
    "fast": dict(process="FF", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8),
}

# aborts that still exit 0
ABORTS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"interrupted due to error|unable to open input file|no such command|doAnalyses: ")


class SimulationFailed(RuntimeError):
    pass


# Code inputs as the laid-out logic drives them: BUFx2_ASAP7_75t_R, the flow's output cell on every
# code bit that reaches the DCO (doc/blocks/flow.rst), from
# $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_{TT,SS,FF}_nldm_220122.lib.gz at an input
# transition of 20 ps. The resistance is the slope of cell_rise between 11.52 and 46.08 fF over ln 2
# (cell_rise is the slower edge): TT 43.0399 and 111.526 ps, SS 63.53 and 174.337 ps, FF 31.2509 and
# 76.8973 ps. The source's own ramp is rise_transition extrapolated to no load from 1.44 and 2.88 fF
# (TT 10.8758 and 16.8132 ps, SS 16.8018 and 26.4968 ps, FF 7.99061 and 11.9594 ps), taken from 10-90%
# to the whole ramp. The resistor into the DCO's input (about 2.6 fF with its wire) then gives the
# table's transition there, 15.7 ps at TT. The SS and FF libraries are at 0.63 V and 0.77 V, beyond our
# slow and fast supplies, so the slow drive is pessimistic and the fast one optimistic.
CODE_DRIVE = {
    "typical": dict(ohms=2859, ramp=4.94e-12 / 0.8),
    "slow": dict(ohms=4626, ramp=7.11e-12 / 0.8),
    "fast": dict(ohms=1906, ramp=4.02e-12 / 0.8),
}


def code_source(net, level=None, driven_from=None, before=None, at=None):
    """SPICE for one code input driven as the laid-out logic drives it, at the corner's Liberty.

    level is the input's level in volts (a number or a SPICE expression). With before and at, the
    level steps from before to level at time at, on the cell's ramp. With driven_from, an existing
    node (a dac_bridge output on the cell's ramp) drives the net through the cell's resistance."""
    drive = CODE_DRIVE.get(corner_name())
    if drive is None:
        raise SimulationFailed(f"no code drive from the Liberty for corner {corner_name()!r}")
    if driven_from is not None:
        if level is not None or at is not None:
            raise ValueError("a code input driven from a node takes no level or step")
        return f"r{net} {driven_from} {net} {drive['ohms']}"
    if level is None:
        raise ValueError(f"code input {net} needs a level")
    node = f"{net}_source"
    if at is None:
        source = f"v{net} {node} 0 {level}"
    else:
        if before is None:
            raise ValueError("a step needs the level before it")
        source = f"v{net} {node} 0 pwl(0 {before} {at:.6g} {before} {at + drive['ramp']:.6g} {level})"
    return f"{source}\nr{net} {node} {net} {drive['ohms']}"


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typical")


def vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner_name()]["vdd"]


def header_text():
    """Models, temperature and corner parameters."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = CORNERS[corner_name()]
    pdk = pdk_root()
    return "\n".join([
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process']}.pm",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param rscale={corner['rscale']} cscale={corner['cscale']} cwire=0.15e-15 sigma_vt=0.020",
        f'.include "{ROOT}/spice/wires{wires()}.spice"',
    ]) + "\n"


def pdk_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationFailed("PDK_ROOT is not set: it must name the folder that holds asap7")
    return pdk


def wires():
    """Wire loads on every local net for hand runs: 1, or 2 in place of a layout."""
    count = os.environ.get("WEAVELOCK_WIRES", "1")
    if count not in ("1", "2"):
        raise SimulationFailed(f"WEAVELOCK_WIRES must be 1 or 2, not {count!r}")
    return count


def netlist_path():
    """The cells: signoff's netlist, or for hand runs one snapshot of build/cells per process,
    so that a rebuild during a long bench cannot change the circuit between its decks."""
    global _snapshot
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    if _snapshot is None:
        files = sorted((ROOT / "build" / "cells").glob("*.spice"))
        if not files:
            raise SimulationFailed("no cell netlists in build/cells: run make netlists")
        _snapshot = Path(tempfile.mkdtemp(prefix="weavelock-cells-")) / "cells.spice"
        _snapshot.write_text("".join(path.read_text() for path in files))
    return _snapshot


def netlist_include():
    return f'.include "{netlist_path()}"\n'


def run_folder(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "runs" / bench / corner_name())
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _init_dir(folder):
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    pdk = pdk_root()

    # Runs in one folder may start together, so the file is replaced whole.
    staged = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    staged.write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset norefvalue\n"
                      f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    staged.replace(folder / ".spiceinit")
    return str(folder)


def run(deck, folder, name):
    """Write and run one deck in batch mode; return its log, or raise on any abort."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": _init_dir(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or (match := ABORTS.search(text)):
        reason = match[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationFailed(f"ngspice failed on {path} ({reason.strip()}); see {log}")
    return text


def measures(text):
    """name = value lines of a log, as floats (the last print of each name wins)."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            pass
    return values


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file, with or without wr_singlescale."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationFailed(f"{path} holds no data")
    paired = data.shape[1] % 2 == 0 and all(np.array_equal(data[:, 0], data[:, column]) for column in range(2, data.shape[1], 2))
    return data[:, 0], data[:, 1::2] if paired else data[:, 1:]


def device_count(deck, library=()):
    """Transistors that a deck instantiates, through its subcircuits and those of the library texts.

    A transistor is an instance line whose name starts with N or M. Each line counts once whatever its
    m, because the count measures the simulator's work, and a device with m is evaluated once."""
    definitions = {}
    top = []
    # the deck's first line is its title
    texts = [*library, deck.split("\n", 1)[1] if "\n" in deck else ""]
    for number, text in enumerate(texts):
        deck_text = number == len(texts) - 1
        current = top if deck_text else None
        control = False
        for line in _logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword in (".control", ".endc"):
                control = keyword == ".control"
            elif control:
                continue
            elif keyword == ".subckt":
                if len(words) < 2:
                    raise SimulationFailed(f"a .subckt line without a name: {line!r}")
                current = definitions.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = top if deck_text else None
            elif current is not None:
                current.append(words)

    counted = {}

    def count(lines, path):
        total = 0
        for words in lines:
            kind = words[0][0].upper()
            if kind in ("N", "M"):
                total += 1
            elif kind == "X":
                name = next((word.lower() for word in reversed(words[1:]) if "=" not in word), None)
                if name not in definitions:
                    raise SimulationFailed(f"{words[0]} instantiates {name}, which no subcircuit defines")
                if name in path:
                    raise SimulationFailed(f"subcircuit {name} instantiates itself")
                if name not in counted:
                    counted[name] = count(definitions[name], path | {name})
                total += counted[name]
        return total

    return count(top, frozenset())


def _logical_lines(text):
    """Lines with their continuations joined, without comments or blank lines."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationFailed("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subckt_text(netlist_text, cell):
    """One subcircuit of a netlist, from its .subckt line to its .ends."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", netlist_text)
    if not match:
        raise SimulationFailed(f"no {cell} subcircuit in the netlist")
    return match[0]


def subckt_devices(netlist_text, cell):
    """Transistors in one subcircuit of a netlist."""
    return sum(1 for line in subckt_text(netlist_text, cell).splitlines()[1:] if line[:1].upper() in ("N", "M"))


def bench_entry(main, name):
    """Run a bench's main; any failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (SimulationFailed, ValueError, OSError) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        sys.exit(1)
