"""Logic bench: the Icarus reset test, then the cocotb cases closed around the model on Verilator."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import spice
from ..model.scenario import BAND, FAIL, FREQ, PHASE, RESET, TRACK
from ..spice import ROOT, SimulationFailed

TEST_MODULE = "logic_bench"
RESULTS_NAME = "logic_bench.json"
PARAMETER_FILES = {corner: ROOT / "tests" / "cases" / f"model_params_{corner}.json"
                   for corner in ("typical", "slow", "fast")}

# FREQ strides in fine LSB
STRIDES = (64, 32, 16)
QUIET_CYCLES = 96
BLANK_CYCLES = 2
FINE_MAX = 1023

# HOP and HOP_STATUS fields
HOP_ENABLE = 1 << 10
GEAR_ENABLE = 1 << 11
STEP_MASK = 0x3FF


# trace measurements

def _integers(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.issubdtype(array.dtype, np.integer) and not np.issubdtype(array.dtype, np.bool_):
        if not np.all(np.isfinite(array.astype(float))) or np.any(array != np.round(array)):
            raise ValueError(f"{name} must hold whole numbers")
    return array.astype(int)


def _aligned(**arrays):
    checked = {name: _integers(name, values) for name, values in arrays.items()}
    lengths = {array.size for array in checked.values()}
    if len(lengths) != 1:
        raise ValueError(f"{', '.join(checked)} differ in length")
    return checked.values()


def first_cycle(flags, start=0):
    """First cycle at or after start where flags is set, or -1."""
    flags = _integers("flags", flags)
    if start < 0:
        raise ValueError(f"start cycle {start} is negative")
    hits = np.flatnonzero(flags[start:])
    return int(hits[0]) + start if hits.size else -1


def visits(state, code):
    """(first, last) cycles of every stretch spent in one state."""
    (state,) = _aligned(state=state)
    inside = np.concatenate(([0], (state == code).astype(int), [0]))
    edges = np.flatnonzero(np.diff(inside))
    return [(int(first), int(last) - 1) for first, last in zip(edges[::2], edges[1::2])]


def returns_to_band(state):
    """Entries into BAND from any state other than RESET."""
    (state,) = _aligned(state=state)
    return int(np.count_nonzero((state[1:] == BAND) & (state[:-1] != BAND) & (state[:-1] != RESET)))


def longest_run(decisions, mask=None):
    """Longest run of equal decisions, counted only where mask is set."""
    (decisions,) = _aligned(decisions=decisions)
    mask = np.ones(decisions.size, dtype=bool) if mask is None else _integers("mask", mask).astype(bool)
    if mask.size != decisions.size:
        raise ValueError("decisions and mask differ in length")
    longest = run = 0
    for index in range(decisions.size):
        if not mask[index]:
            run = 0
            continue
        run = run + 1 if run and decisions[index] == decisions[index - 1] else 1
        longest = max(longest, run)
    return longest


def track_entry_jumps(state, fine):
    """Fine code change over each PHASE to TRACK change, in LSB."""
    state, fine = _aligned(state=state, fine=fine)
    entries = np.flatnonzero((state[1:] == TRACK) & (state[:-1] == PHASE)) + 1
    return [int(abs(fine[index] - fine[index - 1])) for index in entries]


def freq_schedule(state, fine, qfd_up, qfd_dn):
    """Each FREQ visit as its fine steps and the way it left.

    The state and codes of cycle k are those after reference edge k, and the QFD outputs of cycle k
    act at edge k + 1, so an accepted event at cycle k shows as a fine step at cycle k + 1. A step is
    (cycle, signed size in LSB, code after). The exit is "quiet" when the visit ends exactly 96 cycles after its
    last step (or its entry), "reversal" when the last step was at stride 16 and the last cycle holds
    an event against it outside the two blanking cycles, "early" for any other change to PHASE, "fail"
    for FAIL, "other" for another state and "open" at the end of the trace."""
    state, fine, qfd_up, qfd_dn = _aligned(state=state, fine=fine, qfd_up=qfd_up, qfd_dn=qfd_dn)
    schedule = []
    for first, last in visits(state, FREQ):
        steps = [(index, int(fine[index] - fine[index - 1]), int(fine[index])) for index in range(first + 1, last + 1)
                 if fine[index] != fine[index - 1]]
        since = steps[-1][0] if steps else first
        after = int(state[last + 1]) if last + 1 < state.size else None
        if after == PHASE:
            if steps and steps[-1][1] > 0:
                against = bool(qfd_dn[last] and not qfd_up[last])
            else:
                against = bool(qfd_up[last])
            if last - since == QUIET_CYCLES - 1:
                exit_cause = "quiet"
            elif steps and abs(steps[-1][1]) == STRIDES[-1] and against and last - since >= BLANK_CYCLES:
                exit_cause = "reversal"
            else:
                exit_cause = "early"
        elif after == FAIL:
            exit_cause = "fail"
        elif after is None:
            exit_cause = "open"
        else:
            exit_cause = "other"
        schedule.append({"first": first, "last": last, "steps": steps, "exit": exit_cause})
    return schedule


def schedule_faults(visit):
    """What breaks the stride rules in one FREQ visit: the first step at 64, the stride kept while
    the direction holds and halved at each reversal down to 16, and an exit by a reversal at 16 or
    by 96 quiet cycles. A step that a rail cut short is taken at its stride."""
    faults = []
    stride = STRIDES[0]
    previous = 0
    for count, (cycle, size, code) in enumerate(visit["steps"]):
        direction = int(np.sign(size))
        if count and direction != previous:
            if stride == STRIDES[-1]:
                faults.append(f"step after a reversal at stride 16 (cycle {cycle})")
                break
            stride //= 2
        previous = direction
        clipped = abs(size) < stride and code in (0, FINE_MAX)
        if abs(size) != stride and not clipped:
            faults.append(f"step of {size} LSB at stride {stride} (cycle {cycle})")
    if visit["exit"] not in ("reversal", "quiet"):
        faults.append(f"exit by {visit['exit']} at cycle {visit['last'] + 1}")
    return faults


def hops(state, band):
    """Band hops in TRACK as (cycle, +1 or -1), the cycle being the first one on the new band."""
    state, band = _aligned(state=state, band=band)
    moved = np.flatnonzero((state[1:] == TRACK) & (state[:-1] == TRACK) & (band[1:] != band[:-1])) + 1
    return [(int(index), int(np.sign(band[index] - band[index - 1]))) for index in moved]


def step_t63(error_s, at, step_s):
    """Cycles from a phase step at cycle at until the error, once it has shown the step, is back
    within 37% of it; -1 if it never shows the step or never comes back."""
    error_s = np.abs(np.asarray(error_s, dtype=float))
    level = 0.37 * abs(step_s)
    if error_s.ndim != 1 or not 0 <= at < error_s.size or not level > 0:
        raise ValueError(f"no error record from cycle {at} for a step of {step_s}")
    outside = np.flatnonzero(error_s[at:] > level)
    if not outside.size:
        return -1
    jumped = at + int(outside[0])
    inside = np.flatnonzero(error_s[jumped:] <= level)
    return jumped - at + int(inside[0]) if inside.size else -1


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("peak-to-peak needs a non-empty finite record")
    return float(values.max() - values.min())


def hop_word(step, hop_enable=True, gear_enable=True):
    """HOP register: band step in fine LSB and the two enables."""
    if not 0 <= step <= STEP_MASK:
        raise ValueError(f"band step {step} does not fit the HOP register")
    return step | (HOP_ENABLE if hop_enable else 0) | (GEAR_ENABLE if gear_enable else 0)


def hop_status(word):
    """(learnt band step in fine LSB, hop count) of a HOP_STATUS read."""
    if not 0 <= word <= 0xFFFF:
        raise ValueError(f"{word} is not a 16-bit register word")
    return word & STEP_MASK, word >> 10


def frequency_error(f_dco_hz, cycle, target_hz):
    """Relative DCO frequency error at one cycle."""
    f_dco_hz = np.asarray(f_dco_hz, dtype=float)
    if f_dco_hz.ndim != 1 or not 0 <= cycle < f_dco_hz.size:
        raise ValueError(f"no DCO frequency at cycle {cycle}")
    if not np.isfinite(f_dco_hz[cycle]) or target_hz <= 0:
        raise ValueError("DCO frequency or target is not usable")
    return float(f_dco_hz[cycle] / target_hz - 1)


# results of the cocotb run

def read_results(path):
    """Case records of the cocotb run; raise if the run did not finish every planned case."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"the logic bench wrote no results ({path})")
    try:
        results = json.loads(path.read_text())
        planned = list(results["planned"])
        cases = {record["name"]: record for record in results["cases"]}
    except (ValueError, KeyError, TypeError) as error:
        raise SimulationFailed(f"{path} is not a logic bench result: {error}") from None
    if not planned:
        raise SimulationFailed(f"{path} plans no case")
    missing = [name for name in planned if name not in cases]
    if missing:
        raise SimulationFailed(f"cases did not finish: {', '.join(missing)}")
    crashed = [name for name in planned if cases[name].get("error")]
    if crashed:
        raise SimulationFailed("cases crashed: " + "; ".join(f"{name}: {cases[name]['error']}" for name in crashed))
    for name in planned:
        checks = cases[name].get("checks")
        if not checks or not all(isinstance(check.get("passed"), bool) and check.get("name") for check in checks):
            raise SimulationFailed(f"case {name} holds no valid checks")
    return [cases[name] for name in planned]


PENDING = ROOT / "signoff" / "pending"
LISTED_PREFIX = "logic_case_"


def listed_cases(path=PENDING):
    """Cases whose misses stand on the pending list as logic_case_NAME rows."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(LISTED_PREFIX):
            names.add(key[len(LISTED_PREFIX):])
    return names


def summary(cases, listed=frozenset()):
    """One line a case, then the figures. A listed case's misses are printed and counted apart."""
    lines = []
    failed = 0
    listed_misses = 0
    for case in cases:
        misses = [check["name"] for check in case["checks"] if not check["passed"]]
        note = case.get("note", "")
        if not misses:
            result = "pass"
        elif case["name"] in listed:
            result = "listed miss"
            listed_misses += len(misses)
        else:
            result = "miss"
            failed += len(misses)
        text = f"{result} {case['name']}"
        if note:
            text += f" ({note})"
        if misses:
            text += ": " + "; ".join(misses)
        if not misses and case["name"] in listed:
            text += " (listed on signoff/pending, now passes: remove its row)"
        lines.append(text)
    lines.append(f"failed_checks = {failed}")
    lines.append(f"listed_misses = {listed_misses}")
    lines.append(f"cases_run = {len(cases)}")
    return lines


# bench

def reset_test():
    done = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0 or not re.search(r"(?m)^reset_unknown_outputs = \d+$", done.stdout):
        raise SimulationFailed(f"the reset test did not run: {done.stderr.strip() or done.stdout.strip()}")


def simulate(folder, select=None):
    from ..model import runner

    location = os.environ.get("LOGIC_BENCH_PARAMETERS")
    files = [Path(location) / path.name for path in PARAMETER_FILES.values()] if location else PARAMETER_FILES.values()
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationFailed(f"missing model parameters: {', '.join(missing)} (make logic-cases)")

    results = folder / RESULTS_NAME
    results.unlink(missing_ok=True)
    environment = {"LOGIC_BENCH_RESULTS": str(results)}
    if location:
        # the simulator runs in the run folder, so a relative path would not survive
        os.environ["LOGIC_BENCH_PARAMETERS"] = environment["LOGIC_BENCH_PARAMETERS"] = str(Path(location).resolve())
    if select:
        environment["LOGIC_BENCH_SELECT"] = select
    if str(ROOT / "tb") not in sys.path:
        sys.path.insert(0, str(ROOT / "tb"))
    runner.run_module(folder, TEST_MODULE, environment, name="logic_bench")
    return read_results(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default runs/logic/typical)")
    parser.add_argument("--select", help="run only the cases whose names match this pattern")
    arguments = parser.parse_args()
    folder = arguments.folder or spice.run_folder("logic")
    folder.mkdir(parents=True, exist_ok=True)

    reset_test()
    for line in summary(simulate(folder.resolve(), arguments.select), listed_cases()):
        print(line)


if __name__ == "__main__":
    spice.bench_entry(main, "logic bench")
