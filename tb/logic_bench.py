"""Logic bench: weavelock_logic on Verilator, closed around the phase-domain model by cocotb."""

import json
import os
import re
import traceback
from pathlib import Path

import cocotb
import numpy as np

from weavelock.benches import logic as bench
from weavelock.model.scenario import BAND, FAIL, FREQ, PHASE, RESET, TRACK, state_name
from weavelock.model.analog import Dco
from weavelock.model.cosim import run
from weavelock.model.params import Params
from weavelock.model.scenario import BAND_STEP_TYPICAL, Event, Scenario

F_REF = 250e6
CORNERS = ("typical", "fast")
HOP_CORNERS = ("typical", "slow", "fast")

# Limits
LOCK_LIMIT = 1250
TARGET_TOLERANCE = 0.005
SETTLED_ERROR = 10e-12
SETTLE_WINDOW = 100
PRESET_LOCK_EDGE = 16
LOL_RUN = 48

# Out of range the QFD events never stop, so FREQ neither falls quiet nor reverses at stride 16, and
# it fails on its rail rule or its cap. search_fail must therefore rise within the BAND and FREQ caps
# plus the two synchronizer edges and the RESET exit.
FAIL_BOUND = 1250 + 400 + 3

# Band hops and gear
HOP_HIGH, HOP_LOW = 895, 128
HOP_SPACING = 256
LEARNT_TOLERANCE = 3
HOP_ERROR = 20e-12
RAMP_LSB = 0.02
T63_TOLERANCE = 1
LIMIT_CYCLE_TOLERANCE = 0.5e-12

# Register map
CTRL, BAND_PRESET, FINE_PRESET, GAINS, STATUS, CODES, HOP, HOP_STATUS = range(8)
ENABLE, RELOCK = 0x1, 0x8
RETURN_LIMIT = 4
RETURN_CLEAR = 1024


def ctrl(m, enable=True, relock=True):
    return (ENABLE if enable else 0) | (m - 4) << 1 | (RELOCK if relock else 0)


def gains(k_track, boost):
    return k_track | boost << 3


def status(lock, lol, search_fail, state):
    return lock | lol << 1 | search_fail << 2 | state << 3


# Parameters and the band table

_params = {}


def parameters(corner):
    if corner not in _params:
        folder = Path(os.environ.get("LOGIC_BENCH_PARAMETERS") or bench.PARAMETER_FILES[corner].parent)
        _params[corner] = Params.load(folder / f"model_params_{corner}.json")
    return _params[corner]


def dco(corner):
    return Dco(parameters(corner))


def centre_frequency(corner, band, fine):
    """DCO frequency with the proportional unit half on, which the loop settles around."""
    return dco(corner).frequency(band, fine) * (1 + parameters(corner).beta / 2)


def periods(corner, band):
    table = dco(corner)
    return 1 / table.frequency(band, 0), 1 / table.frequency(band, 1023)


def fine_on(corner, band, frequency):
    """Fine code, not rounded, at which a band gives frequency (the period is linear in the code)."""
    low, high = periods(corner, band)
    return (1 / frequency - low) / (high - low) * 1023


def true_step(corner, band, fine, direction):
    """Band step in fine LSB from band at fine (not rounded) to its neighbour in direction, at the
    same frequency."""
    low, high = periods(corner, band)
    frequency = 1 / (low + (high - low) * fine / 1023)
    return direction * (fine - fine_on(corner, band + direction, frequency))


def lsb_relative(corner, band):
    """Mean fine LSB of a band as a relative frequency change."""
    return (dco(corner).frequency(band, 1023) / dco(corner).frequency(band, 0) - 1) / 1023


def straps_for(corner, frequency):
    """Band and fine codes nearest a start frequency, or the top of the range above it."""
    table = dco(corner)
    try:
        return table.nearest_code(frequency)
    except ValueError:
        return 63, 1023


# Trace readings

def release_cycles(index):
    """Reference edges from reset release to the trace cycle index (cycle 0 is the first edge)."""
    return index + 1


def lock_index(trace, start=0):
    return bench.first_cycle(trace.lock, start)


def target_error(trace, index):
    return bench.frequency_error(trace.f_dco_hz, index, 4 * int(trace.m[index]) * trace.f_ref_hz)


def relock_index(trace, after):
    """First lock that follows a loss of lock at or after cycle after."""
    lost = bench.first_cycle(1 - trace.lock, after)
    return lock_index(trace, lost) if lost >= 0 else -1


def read_back(trace, cycle):
    """Read data of a "read" event at cycle: the port turns to the address at that cycle and the
    registered data of the edge after shows one cycle later."""
    index = cycle + 2
    return int(trace.reg_rdata[index]) if index < len(trace) else None


def settled(trace, start, stop):
    window = np.abs(trace.error_s[start:stop])
    return window.size > 0 and float(window.max()) <= SETTLED_ERROR


class Result:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.notes = []

    def check(self, condition, passed):
        self.checks.append({"name": condition, "passed": bool(passed)})

    def note(self, text):
        self.notes.append(text)

    def record(self, error=None):
        return {"name": self.name, "checks": self.checks, "figures": self.figures,
                "note": ", ".join(self.notes), "error": error}


def note_lock(result, trace):
    index = lock_index(trace)
    if index >= 0:
        result.figures["lock_cycle"] = release_cycles(index)
        result.figures["lock_error_ppm"] = round(target_error(trace, index) * 1e6, 1)
        result.note(f"lock after {release_cycles(index)} cycles, {target_error(trace, index) * 100:+.3f}%")
    else:
        result.note("no lock")
    if trace.search_fail.any():
        result.note(f"search_fail after {release_cycles(bench.first_cycle(trace.search_fail))} cycles")


def check_lock_in_time(result, trace, start=0, limit=LOCK_LIMIT, what="lock within 5 us of reset release"):
    index = lock_index(trace, start)
    result.check(what, index >= 0 and index - start + 1 <= limit)
    return index


def check_at_target(result, trace, index, what="DCO within 0.5% of 4 M f_ref at lock"):
    result.check(what, index >= 0 and abs(target_error(trace, index)) <= TARGET_TOLERANCE)


def check_no_jump(result, trace, boost=32):
    jumps = bench.track_entry_jumps(trace.state, trace.fine)
    if jumps:
        result.figures["track_entry_jump"] = max(jumps)
    result.check(f"fine code moves at most {boost + 1} LSB (boost + 1) from PHASE into TRACK",
                 all(jump <= boost + 1 for jump in jumps))


# Cases. Each check's text is its pass condition.

async def cold_start(dut, result, corner, m, band, phase=0.125):
    scenario = Scenario(result.name, m=m, f_ref_hz=F_REF, cal_band=band, cycles=LOCK_LIMIT + 50, stop_on_lock=True,
                        start_phase=phase, events=[Event(0, "read", 0, HOP_STATUS)])
    trace = await run(dut, parameters(corner), scenario)
    note_lock(result, trace)

    index = check_lock_in_time(result, trace)
    result.check("search_fail never set", not trace.search_fail.any())
    check_at_target(result, trace, index)
    check_no_jump(result, trace)
    check_measured(result, corner, trace, index)


def band_at_mid_fine(corner, frequency):
    """Band whose frequency at fine 512 is nearest a start frequency (in log f)."""
    table = dco(corner)
    return min(range(64), key=lambda band: abs(np.log(table.frequency(band, 512) / frequency)))


async def harmonic_start(dut, result, corner, m, ratio, phase=0.125, top_code=False):
    """Start at ratio times the target (None: the top of the range, band 63 fine 1023). The straps
    are the band nearest the start at fine 512, or with top_code the code 63, 1023 itself, and the
    model trims the DCO at the straps to the exact start frequency."""
    target = 4 * m * F_REF
    if ratio is None:
        ratio = dco(corner).frequency(63, 1023) / target
    band, fine = (63, 1023) if top_code else (band_at_mid_fine(corner, ratio * target), 512)
    result.note(f"start band {band} fine {fine}, {(ratio - 1) * 100:+.0f}%")
    scenario = Scenario(result.name, m=m, f_ref_hz=F_REF, cal_band=band, cal_fine=fine, start_ratio=ratio,
                        start_phase=phase, cycles=2 * LOCK_LIMIT)
    trace = await run(dut, parameters(corner), scenario)
    note_lock(result, trace)

    locked = np.flatnonzero(trace.lock)
    errors = [abs(target_error(trace, index)) for index in locked]
    result.check("every locked cycle within 0.5% of 4 M f_ref, never at a harmonic",
                 all(error <= TARGET_TOLERANCE for error in errors))
    check_lock_in_time(result, trace)
    result.check("search_fail never set", not trace.search_fail.any())


async def out_of_range(dut, result, corner, side, band):
    table = dco(corner)
    if side == "below":
        target = 0.85 * table.frequency(0, 0)
    else:
        target = 1.15 * table.frequency(63, 1023)
    m = 5
    f_ref = target / (4 * m)
    result.note(f"target {target / 1e9:.3f} GHz, f_ref {f_ref / 1e6:.1f} MHz")
    scenario = Scenario(result.name, m=m, f_ref_hz=f_ref, cal_band=band, cycles=FAIL_BOUND + 100)
    trace = await run(dut, parameters(corner), scenario)
    note_lock(result, trace)

    index = bench.first_cycle(trace.search_fail)
    result.check(f"search_fail within {FAIL_BOUND} cycles of release (BAND and FREQ caps)",
                 index >= 0 and release_cycles(index) <= FAIL_BOUND)
    result.check("lock never asserted", not trace.lock.any())


async def fine_span(dut, result, corner, band, fine, start_band):
    m = 5
    target = centre_frequency(corner, band, fine)
    f_ref = target / (4 * m)
    result.note(f"target {target / 1e9:.3f} GHz, f_ref {f_ref / 1e6:.2f} MHz")
    scenario = Scenario(result.name, m=m, f_ref_hz=f_ref, cal_band=start_band, cycles=2 * LOCK_LIMIT,
                        stop_on_lock=True)
    trace = await run(dut, parameters(corner), scenario)
    note_lock(result, trace)

    index = lock_index(trace)
    result.check("locks within 10 us of reset release", index >= 0)
    result.check("search_fail never set", not trace.search_fail.any())
    check_at_target(result, trace, index)


SWEEP = {}


async def freq_sweep(dut, result, corner, ratio, phase):
    m = 5
    target = 4 * m * F_REF
    band, fine = straps_for(corner, ratio * target)
    scenario = Scenario(result.name, m=m, f_ref_hz=F_REF, cal_band=band, cal_fine=fine, start_ratio=ratio,
                        start_phase=phase, cycles=LOCK_LIMIT + 50, stop_on_lock=True)
    trace = await run(dut, parameters(corner), scenario)
    note_lock(result, trace)

    schedule = bench.freq_schedule(trace.state, trace.fine, trace.qfd_up, trace.qfd_dn)
    faults = [fault for visit in schedule for fault in bench.schedule_faults(visit)]
    for fault in faults:
        result.note(fault)
    SWEEP.setdefault(corner, []).extend(schedule)

    index = check_lock_in_time(result, trace)
    check_at_target(result, trace, index)
    result.check("FREQ visited, strides 64, 32, 16 halved at each reversal, exit by a reversal at 16 "
                 "or 96 quiet cycles", bool(schedule) and not faults)
    check_no_jump(result, trace)


async def freq_sweep_seen(dut, result):
    schedule = [visit for corner in HOP_CORNERS for visit in SWEEP.get(corner, [])]
    halved = any(abs(size) in bench.STRIDES[1:] and code not in (0, bench.FINE_MAX)
                 for visit in schedule for _, size, code in visit["steps"])
    exits = {visit["exit"] for visit in schedule}
    for corner in HOP_CORNERS:
        kinds = sorted({visit["exit"] for visit in SWEEP.get(corner, [])})
        result.note(f"{corner}: {len(SWEEP.get(corner, []))} FREQ visits, exits {', '.join(kinds) or 'none'}")
    result.check("a reversal halved the stride in some start of the sweep", halved)
    result.check("some FREQ visit left by a reversal at stride 16", "reversal" in exits)
    result.check("some FREQ visit left after 96 quiet cycles", "quiet" in exits)


def preset_scenario(name, corner, m=5, cycles=600, events=(), start_error_s=0.0):
    band, fine = dco(corner).nearest_code(4 * m * F_REF)
    return Scenario(name, m=m, f_ref_hz=F_REF, cal_band=band, cal_fine=fine, cal_preset=True,
                    start_error_s=start_error_s, cycles=cycles, events=list(events))


async def preset_step(dut, result, corner):
    scenario = preset_scenario(result.name, corner, cycles=300, start_error_s=20e-12)
    trace = await run(dut, parameters(corner), scenario)
    index = lock_index(trace)
    track = trace.state == TRACK
    longest = bench.longest_run(trace.bb_up, track)
    result.figures.update(first_error_ps=round(trace.error_s[0] * 1e12, 2), longest_run=longest)
    result.note(f"first error {trace.error_s[0] * 1e12:.2f} ps, longest run {longest}, lock at edge "
                f"{release_cycles(index) if index >= 0 else 'never'}")

    result.check(f"lock on the {PRESET_LOCK_EDGE}th edge after release",
                 index >= 0 and release_cycles(index) == PRESET_LOCK_EDGE)
    result.check("lol never set", not trace.lol.any())
    result.check(f"longest run of equal decisions in TRACK under {LOL_RUN}", longest < LOL_RUN)
    result.check("error within 10 ps over the last 100 cycles", settled(trace, -SETTLE_WINDOW, None))


async def track_step(dut, result, corner, step):
    at = 300
    scenario = preset_scenario(result.name, corner, cycles=at + 400, events=[Event(at, "ref_phase_step", step)])
    trace = await run(dut, parameters(corner), scenario)
    index = lock_index(trace)
    peak = float(np.abs(trace.error_s[at:]).max())
    longest = bench.longest_run(trace.bb_up[at:])
    result.figures.update(peak_error_ps=round(peak * 1e12, 2), longest_run=longest)
    result.note(f"peak error {peak * 1e12:.1f} ps, longest run {longest}")

    result.check("locked before the step", 0 <= index < at)
    result.check("lock held from its rise to the end", index >= 0 and trace.lock[index:].all())
    result.check("lol never set", not trace.lol.any())
    result.check("error within 10 ps over the last 100 cycles", settled(trace, -SETTLE_WINDOW, None))


async def frequency_jump(dut, result, corner, factor):
    at = 300
    clear_at = at + LOCK_LIMIT + 300
    events = [Event(at, "freq_scale", factor), Event(clear_at, "write", 0x2, STATUS)]
    scenario = preset_scenario(result.name, corner, cycles=clear_at + 200, events=events)
    trace = await run(dut, parameters(corner), scenario)
    lol_at = bench.first_cycle(trace.lol)
    relock = relock_index(trace, at)
    cleared = clear_at + 1
    result.note(f"lol {lol_at - at if lol_at >= 0 else 'never'} and relock "
                f"{relock - at if relock >= 0 else 'never'} cycles after the jump")

    result.check("locked before the jump", 0 <= lock_index(trace) < at)
    result.check("lol set by the jump", lol_at >= at)
    result.check("relocks within 5 us of the jump", relock >= 0 and relock - at + 1 <= LOCK_LIMIT)
    check_at_target(result, trace, relock, "DCO within 0.5% of 4 M f_ref at relock")
    result.check("lol held from its rise until STATUS bit 1 is written",
                 lol_at >= 0 and trace.lol[lol_at:clear_at + 1].all())
    result.check("lol clear after the write", lol_at >= 0 and not trace.lol[cleared:].any())
    result.check("lock held through the lol clear", relock >= 0 and trace.lock[relock:].all())


async def jumps_until(dut, result, corner, spacing, count):
    """Frequency jumps of +-3%, each placed spacing cycles after the lock that follows the last one.

    The model is deterministic, so a run with one more jump repeats the earlier cycles exactly and
    each jump can be placed from the run before it."""
    events = []
    trace = None
    at = 300
    for number in range(count):
        events.append(Event(at, "freq_scale", 1.03 if number % 2 == 0 else 1 / 1.03))
        scenario = preset_scenario(result.name, corner, cycles=at + 2 * LOCK_LIMIT + spacing, events=events)
        scenario.stop_on_fail = False
        trace = await run(dut, parameters(corner), scenario)
        relock = relock_index(trace, at)
        if relock < 0:
            break
        at = relock + spacing
    return trace, events


async def repeated_loss(dut, result, corner):
    trace, events = await jumps_until(dut, result, corner, spacing=200, count=RETURN_LIMIT)
    losses = np.flatnonzero((trace.lock[1:] == 0) & (trace.lock[:-1] == 1)) + 1
    returns = bench.returns_to_band(trace.state)
    fail_at = bench.first_cycle(trace.search_fail)
    result.note(f"{len(events)} jumps, {len(losses)} losses, {returns} returns to BAND, search_fail "
                f"{'at ' + str(fail_at) if fail_at >= 0 else 'never'}")

    result.check("relocks after each of the first three losses", len(events) == RETURN_LIMIT)
    result.check("three returns to BAND, then search_fail at the fourth loss",
                 returns == RETURN_LIMIT - 1 and len(losses) == RETURN_LIMIT and fail_at >= 0
                 and abs(fail_at - losses[-1]) <= 1)
    result.check("search_fail not set before the fourth loss",
                 fail_at < 0 or (len(losses) >= RETURN_LIMIT and fail_at >= losses[RETURN_LIMIT - 1] - 1))


async def spaced_losses(dut, result, corner):
    count = RETURN_LIMIT + 1
    trace, events = await jumps_until(dut, result, corner, spacing=RETURN_CLEAR + 100, count=count)
    losses = np.flatnonzero((trace.lock[1:] == 0) & (trace.lock[:-1] == 1)) + 1
    result.note(f"{len(events)} jumps, {len(losses)} losses")

    result.check(f"relocks after each of {count} losses spaced by over {RETURN_CLEAR} locked cycles",
                 len(events) == count and lock_index(trace, losses[-1] if len(losses) else 0) >= 0)
    result.check("search_fail never set", not trace.search_fail.any())


class Accesses:
    """Register writes and reads of one run, each read held on its address for the read-back."""

    def __init__(self):
        self.events = []
        self.reads = []

    def access(self, cycle, address, expect, data=None):
        if data is not None:
            self.events.append(Event(cycle, "write", data, address))
        self.events.append(Event(cycle, "read", 0, address))
        self.reads.append((cycle, address, expect))

    def check(self, result, trace):
        states = set()
        for cycle, address, expect in self.reads:
            if cycle + 2 >= len(trace):
                result.check(f"register {address} read at cycle {cycle} inside the run", False)
                continue
            state = int(trace.state[cycle])
            states.add(state)
            if expect is None:
                expect = int(trace.band[cycle + 1]) << 10 | int(trace.fine[cycle + 1])
            result.check(f"register {address} reads 0x{expect:04X} at cycle {cycle} (in {state_name(state)})",
                         read_back(trace, cycle) == expect)
        return states


async def registers(dut, result, corner):
    """Register accesses in every state of a cold start, M changed in TRACK, lol cleared, and a
    restart through CTRL.enable. Each access is placed from a run holding the accesses before it,
    and nothing it writes acts before the next one, so the run up to it stays the same."""
    m = 5
    port = Accesses()

    async def attempt(cycles):
        scenario = Scenario(result.name, m=m, f_ref_hz=F_REF, cycles=cycles, events=list(port.events))
        return await run(dut, parameters(corner), scenario)

    # Search
    trace = await attempt(LOCK_LIMIT + 100)
    entered = {state: bench.first_cycle(trace.state == state) for state in (BAND, FREQ, PHASE, TRACK)}
    if min(entered.values()) < 0:
        result.check("a plain cold start passes BAND, FREQ and PHASE into TRACK (to place the accesses)", False)
        return
    port.access(entered[BAND] + 3, BAND_PRESET, 45, 45)
    port.access(entered[FREQ] + 1, FINE_PRESET, 300, 300)
    port.access(entered[PHASE] + 1, GAINS, gains(4, 32), gains(4, 32))

    # Lock, then M = 4
    trace = await attempt(LOCK_LIMIT + 100)
    locked = lock_index(trace)
    if locked < 0:
        result.check("locks with k_track = 4 written in PHASE (to place the accesses)", False)
        return
    port.access(locked + 10, STATUS, status(1, 0, 0, TRACK))
    port.access(locked + 14, CTRL, ctrl(m))
    port.access(locked + 18, GAINS, gains(5, 32), gains(5, 32))
    port.access(locked + 22, CODES, None)
    m_change = locked + 40
    port.access(m_change, CTRL, ctrl(4), ctrl(4))

    # Relock, lol clear, enable off and on
    trace = await attempt(m_change + LOCK_LIMIT + 100)
    relock = relock_index(trace, m_change)
    result.check("lol set by the M change in lock", trace.lol[m_change:].any() and not trace.lol[:m_change].any())
    result.check("relocks within 5 us of the M change", relock >= 0 and relock - m_change <= LOCK_LIMIT)
    check_at_target(result, trace, relock, "DCO within 0.5% of 4 M f_ref at relock, M = 4")
    if relock < 0:
        port.check(result, trace)
        return
    clear_at = relock + 20
    off_at = clear_at + 10
    on_at = off_at + 20
    port.access(relock + 10, STATUS, status(1, 1, 0, TRACK))
    port.access(clear_at, STATUS, status(1, 0, 0, TRACK), 0x2)
    port.access(off_at, CTRL, ctrl(4, enable=False), ctrl(4, enable=False))
    port.access(off_at + 4, FINE_PRESET, 512, 512)
    port.access(off_at + 8, BAND_PRESET, 0, 0)
    port.access(off_at + 12, STATUS, status(0, 0, 0, RESET))
    port.access(off_at + 16, CODES, 0 << 10 | 512)
    port.access(on_at, CTRL, ctrl(5), ctrl(5))
    trace = await attempt(on_at + LOCK_LIMIT + 100)
    restart = lock_index(trace, on_at)

    states = port.check(result, trace)
    result.check("register accesses in RESET, BAND, FREQ, PHASE and TRACK", {RESET, BAND, FREQ, PHASE, TRACK} <= states)
    result.check("lol clear after STATUS bit 1 is written", not trace.lol[clear_at + 1:].any())
    result.check("RESET while enable is clear", (trace.state[off_at + 3:on_at + 1] == RESET).all())
    result.check("relocks within 5 us after enable is set again, M = 5",
                 restart >= 0 and restart - on_at <= LOCK_LIMIT and int(trace.m[restart]) == 5)
    check_at_target(result, trace, restart, "DCO within 0.5% of 4 M f_ref after the restart, M = 5")


async def registers_in_fail(dut, result, corner):
    f_ref = 0.85 * dco(corner).frequency(0, 0) / 20
    port = Accesses()

    async def attempt(cycles):
        scenario = Scenario(result.name, f_ref_hz=f_ref, cycles=cycles, events=list(port.events), stop_on_fail=False)
        return await run(dut, parameters(corner), scenario)

    trace = await attempt(FAIL_BOUND + 100)
    failed = bench.first_cycle(trace.search_fail)
    if failed < 0:
        result.check("a reference below the range fails (to place the accesses)", False)
        return
    at = failed + 5
    port.access(at, STATUS, status(0, 0, 1, FAIL))
    port.access(at + 4, GAINS, gains(3, 16), gains(3, 16))
    port.access(at + 8, CTRL, ctrl(5, enable=False), ctrl(5, enable=False))
    port.access(at + 12, STATUS, status(0, 0, 0, RESET))
    port.access(at + 16, CTRL, ctrl(5), ctrl(5))
    trace = await attempt(at + FAIL_BOUND + 100)
    held = slice(failed, at + 9)

    port.check(result, trace)
    result.check("FAIL holds its state and codes until enable is cleared",
                 (trace.state[held] == FAIL).all() and (trace.band[held] == trace.band[failed]).all()
                 and (trace.fine[held] == trace.fine[failed]).all())
    result.check("search_fail drops with enable cleared", not trace.search_fail[at + 11:at + 17].any())
    result.check("the search fails again after enable is set, and never locks",
                 bench.first_cycle(trace.search_fail, at + 17) >= 0 and not trace.lock.any())


async def reset_values(dut, result, corner):
    """Registers after a preset release, read while the loop holds lock."""
    port = Accesses()
    scenario = preset_scenario(result.name, corner, cycles=60)
    band, fine = scenario.cal_band, scenario.cal_fine
    port.access(20, CTRL, ctrl(5) | 0x10)
    port.access(24, BAND_PRESET, band)
    port.access(28, FINE_PRESET, fine)
    port.access(32, GAINS, gains(5, 32))
    port.access(36, STATUS, status(1, 0, 0, TRACK))
    port.access(40, CODES, None)
    port.access(44, HOP, bench.hop_word(scenario.cal_band_step))
    port.access(48, HOP_STATUS, scenario.cal_band_step)
    scenario.events = list(port.events)
    trace = await run(dut, parameters(corner), scenario)
    port.check(result, trace)


async def boost_written(dut, result, corner, boost):
    events = [Event(5, "write", gains(5, boost), GAINS)]
    scenario = Scenario(result.name, f_ref_hz=F_REF, cycles=LOCK_LIMIT + 50, events=events, stop_on_lock=True)
    trace = await run(dut, parameters(corner), scenario)
    note_lock(result, trace)
    phase_cycles = int(np.count_nonzero(trace.state == PHASE))

    result.check("PHASE visited", phase_cycles > 0)
    check_lock_in_time(result, trace)
    check_no_jump(result, trace, boost)


async def startup_hold(dut, result, corner):
    """A reference glitch of half an I period for one cycle right after a preset release makes the
    QFD see a double step, as the power-up state of its flops can, and hold an up for six cycles."""
    half = 0.5 / F_REF
    events = [Event(1, "ref_phase_step", half), Event(2, "ref_phase_step", -half)]
    scenario = preset_scenario(result.name, corner, cycles=300, events=events)
    trace = await run(dut, parameters(corner), scenario)
    index = lock_index(trace)
    held = int(np.count_nonzero(trace.qfd_up[:10]))
    result.note(f"qfd_up in {held} of the first 10 cycles")

    result.check("the QFD holds an up in the first cycles of TRACK", held >= 4)
    result.check("keeps the preset band", (trace.band == scenario.cal_band).all())
    result.check(f"lock on the {PRESET_LOCK_EDGE}th edge after release",
                 index >= 0 and release_cycles(index) == PRESET_LOCK_EDGE)
    result.check("lol never set", not trace.lol.any())


# Band hops and the gear

def learnt_at(trace, cycle):
    return bench.hop_status(int(trace.reg_rdata[cycle]))[0]


def check_held(result, trace, what="lock held from its rise to the end in TRACK, no lol"):
    index = lock_index(trace)
    result.check(what, index >= 0 and trace.lock[index:].all() and (trace.state[index:] == TRACK).all()
                 and not trace.lol.any())


def hop_scenario(name, corner, fine, cycles, events=(), band_step=None, band=None, m=5):
    """Preset start with the target at a chosen fine code of the 5.0 GHz band, so that a small drift
    takes the code over a hop threshold. The BAND_STEP strap is the true step toward that threshold
    unless given. HOP_STATUS is read in every cycle."""
    if band is None:
        band = dco(corner).nearest_code(4 * m * F_REF)[0]
    if band_step is None:
        band_step = round(true_step(corner, band, fine, 1 if fine > 512 else -1))
    target = centre_frequency(corner, band, fine)
    return Scenario(name, m=m, f_ref_hz=target / (4 * m), cal_band=band, cal_fine=fine, cal_preset=True,
                    cal_band_step=band_step, start_error_s=0.0, cycles=cycles,
                    events=[Event(0, "read", 0, HOP_STATUS), *events])


def ramp(corner, band, direction, lsb_per_cycle=RAMP_LSB, at=50):
    """Frequency ramp that moves the fine code toward the hop threshold in direction."""
    return Event(at, "freq_ramp", -direction * lsb_per_cycle * lsb_relative(corner, band))


def ramp_cycles(start_fine, direction):
    threshold = HOP_HIGH + 1 if direction > 0 else HOP_LOW - 1
    return 50 + int(abs(threshold - start_fine) / RAMP_LSB)


def hop_step(corner, trace, cycle, direction):
    """True step of the hop that lands at cycle, at the mean fine code of the 16 cycles before it."""
    return true_step(corner, int(trace.band[cycle - 1]), float(trace.fine[cycle - 16:cycle].mean()), direction)


def check_learnt(result, corner, trace, cycle, direction, number=""):
    """The step learnt in the window after the hop at cycle, against the hop's true step."""
    read = cycle + HOP_SPACING + 4
    truth = hop_step(corner, trace, cycle, direction)
    learnt = learnt_at(trace, read) if read < len(trace) else None
    result.figures[f"true_step{number}"] = round(truth, 1)
    result.figures[f"learnt_step{number}"] = learnt
    result.note(f"hop{number} at {cycle}, true step {truth:.1f}, learnt {learnt}")
    result.check(f"learnt step after the window of hop{number} within {LEARNT_TOLERANCE} LSB of the true step",
                 learnt is not None and abs(learnt - truth) <= LEARNT_TOLERANCE)


def start_fine(direction):
    return 880 if direction > 0 else 143


async def hop_ramp(dut, result, corner, direction):
    fine = start_fine(direction)
    scenario = hop_scenario(result.name, corner, fine, ramp_cycles(fine, direction) + HOP_SPACING + 150)
    scenario.events.append(ramp(corner, scenario.cal_band, direction))
    trace = await run(dut, parameters(corner), scenario)
    seen = bench.hops(trace.state, trace.band)

    result.check(f"exactly one hop, band {direction:+d}", len(seen) == 1 and seen[0][1] == direction)
    check_held(result, trace)
    if not seen:
        return
    cycle = seen[0][0]
    shift = int(trace.fine[cycle]) - int(trace.fine[cycle - 1])
    peak = float(np.abs(trace.error_s[cycle - 1:cycle + HOP_SPACING]).max())
    result.figures.update(fine_shift=shift, peak_error_ps=round(peak * 1e12, 2))
    result.check("fine code moved by the BAND_STEP strap at the hop, within 1 LSB",
                 abs(shift + direction * scenario.cal_band_step) <= 1)
    result.check("error within 10 ps over the 256 cycles after the hop", peak <= SETTLED_ERROR)
    check_learnt(result, corner, trace, cycle, direction)


async def hop_band_step_written(dut, result, corner):
    """A preset start takes its first step from BAND_STEP, here written over the strap."""
    fine = start_fine(1)
    band = dco(corner).nearest_code(5e9)[0]
    written = round(true_step(corner, band, fine, 1)) + 4
    port = Accesses()
    port.access(20, HOP, bench.hop_word(written), bench.hop_word(written))
    port.access(24, HOP_STATUS, written)
    scenario = hop_scenario(result.name, corner, fine, ramp_cycles(fine, 1) + 150, band_step=BAND_STEP_TYPICAL)
    scenario.events = [*port.events, ramp(corner, band, 1)]
    trace = await run(dut, parameters(corner), scenario)
    port.check(result, trace)
    seen = bench.hops(trace.state, trace.band)

    result.check("one hop, band + 1", len(seen) == 1 and seen[0][1] == 1)
    check_held(result, trace)
    if not seen:
        return
    cycle = seen[0][0]
    shift = int(trace.fine[cycle]) - int(trace.fine[cycle - 1])
    result.note(f"BAND_STEP {written}, fine shift {shift}")
    result.check(f"fine code moved by the written BAND_STEP ({written}) at the hop, within 1 LSB",
                 abs(shift + written) <= 1)
    result.check("HOP_STATUS counts the hop", bench.hop_status(int(trace.reg_rdata[cycle + 3]))[1] == 1)


async def hop_supply(dut, result, corner):
    """A supply step that slows the DCO by 30 fine LSB, with the code 20 LSB below the threshold, so
    that the gear carries the code over it."""
    params = parameters(corner)
    at = 300
    scenario = hop_scenario(result.name, corner, HOP_HIGH - 20, at + 600)
    if params.supply_sensitivity is None:
        result.check("the parameters give the supply sensitivity", False)
        return
    step = -30 * lsb_relative(corner, scenario.cal_band) / params.supply_sensitivity
    scenario.events.append(Event(at, "supply_step", step))
    trace = await run(dut, parameters(corner), scenario)
    seen = bench.hops(trace.state, trace.band)
    peak = float(np.abs(trace.error_s[at:]).max())
    result.figures.update(supply_step_mv=round(step * params.vdd * 1e3, 2), peak_error_ps=round(peak * 1e12, 1))
    result.note(f"supply step {step * params.vdd * 1e3:.2f} mV, hops at {[cycle for cycle, _ in seen]}, "
                f"peak error {peak * 1e12:.1f} ps")

    result.check("one hop, band + 1, within 256 cycles of the step",
                 len(seen) == 1 and seen[0][1] == 1 and at < seen[0][0] <= at + HOP_SPACING)
    check_held(result, trace)
    result.check("error within 10 ps over the last 100 cycles", settled(trace, -SETTLE_WINDOW, None))


def gear_cap_lsb():
    """The gear's cap in fine LSBs, from the RTL's default of GEAR_CAP in accumulator units."""
    text = (Path(__file__).resolve().parents[1] / "rtl" / "weavelock_logic.sv").read_text()
    found = re.search(r"parameter\s+int\s+GEAR_CAP\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("rtl/weavelock_logic.sv has no GEAR_CAP default")
    return int(found[1]) // 64


async def hop_end_band(dut, result, corner, band):
    """At band 63 (0) a drift takes the fine code past the threshold to the rail, where no hop can
    help, so the rail rule sets loss of lock."""
    direction = 1 if band == 63 else -1
    fine = start_fine(direction)
    rate = 0.15
    rail = 1023 if direction > 0 else 0
    scenario = hop_scenario(result.name, corner, fine, 50 + int(abs(rail - fine) / rate) + 300, band=band,
                            band_step=BAND_STEP_TYPICAL)
    scenario.events.append(ramp(corner, band, direction, rate))
    trace = await run(dut, parameters(corner), scenario)
    track = trace.state == TRACK
    lol_at = bench.first_cycle(trace.lol)
    last = int(trace.fine[lol_at - 1]) if lol_at > 0 else None
    result.note(f"lol in cycle {lol_at}, fine code {last} in the cycle before")

    # The search restarts the fine code at mid-scale, so the rail itself never shows in the codes.
    result.check(f"band held at {band} through TRACK", not bench.hops(trace.state, trace.band))
    result.check("fine code passed the hop threshold in TRACK",
                 bool(np.any(track & ((trace.fine > HOP_HIGH) if direction > 0 else (trace.fine < HOP_LOW)))))
    cap = gear_cap_lsb()
    result.check(f"lol rises with the fine code one capped gear step ({cap} LSB) or less from {rail}, and BAND "
                 "follows", last is not None and abs(last - rail) <= cap and trace.state[lol_at - 1] == TRACK
                 and trace.state[lol_at] == BAND)


async def first_hop(dut, result, corner):
    """Cycle of the first hop up of hop_ramp's run, for cases that place events around it."""
    fine = start_fine(1)
    scenario = hop_scenario(result.name, corner, fine, ramp_cycles(fine, 1) + 100)
    scenario.events.append(ramp(corner, scenario.cal_band, 1))
    trace = await run(dut, parameters(corner), scenario)
    seen = bench.hops(trace.state, trace.band)
    return scenario, (seen[0][0] if seen else -1)


async def hop_registers_written(dut, result, corner):
    """GAINS and CTRL written (with their values unchanged) in the two cycles before a hop lands."""
    scenario, cycle = await first_hop(dut, result, corner)
    if cycle < 0:
        result.check("the ramp gives a hop (to place the writes)", False)
        return
    port = Accesses()
    port.access(cycle + 2, HOP, bench.hop_word(scenario.cal_band_step))
    port.access(cycle + 6, HOP_STATUS, 1 << 10 | scenario.cal_band_step)
    port.access(cycle + 10, GAINS, gains(5, 32))
    port.access(cycle + 14, CTRL, ctrl(5) | 0x10)
    writes = [Event(cycle - 2, "write", gains(5, 32), GAINS), Event(cycle - 1, "write", ctrl(5) | 0x10, CTRL)]
    scenario.events = [event for event in scenario.events if event.kind == "freq_ramp"] + writes + port.events
    scenario.cycles = cycle + 50
    trace = await run(dut, parameters(corner), scenario)
    port.check(result, trace)
    seen = bench.hops(trace.state, trace.band)

    result.check(f"the hop lands in cycle {cycle} as without the writes", [hop for hop, _ in seen] == [cycle])
    check_held(result, trace)


def phase_bands(trace, start=0):
    """Bands of the last PHASE visit after start, in order."""
    stretches = [visit for visit in bench.visits(trace.state, PHASE) if visit[0] >= start]
    if not stretches:
        return []
    first, last = stretches[-1]
    return list(dict.fromkeys(int(band) for band in trace.band[first:last + 1]))


def check_measured(result, corner, trace, lock, start=0):
    """The step the search measured in PHASE, against the true step between the two bands it used at
    the mean code of the 16 cycles before lock. HOP_STATUS must be read from the run's start."""
    bands = phase_bands(trace, start)
    result.check("PHASE ran on two adjacent bands", len(bands) == 2 and abs(bands[1] - bands[0]) == 1)
    if len(bands) != 2 or lock < 16:
        return
    band = int(trace.band[lock])
    truth = true_step(corner, band, float(trace.fine[lock - 16:lock].mean()), bands[0] - band)
    learnt = learnt_at(trace, lock)
    result.figures.update(true_step=round(truth, 1), learnt_step=learnt)
    result.note(f"PHASE on bands {bands[0]} and {bands[1]}, true step {truth:.1f}, learnt {learnt}")
    result.check(f"the measured step within {LEARNT_TOLERANCE} LSB of the true step",
                 band == bands[1] and abs(learnt - truth) <= LEARNT_TOLERANCE)


async def hop_m_change(dut, result, corner):
    """M changed to 4 inside the learning window of a hop: the window is dropped, and the search that
    follows measures the step again. The ramp stops at the change, because the measurement in PHASE
    has no slope term."""
    scenario, cycle = await first_hop(dut, result, corner)
    if cycle < 0:
        result.check("the ramp gives a hop (to place the write)", False)
        return
    change = cycle + 100
    scenario.events += [Event(change, "write", ctrl(4) | 0x10, CTRL), Event(change, "freq_ramp", 0.0)]
    scenario.cycles = change + LOCK_LIMIT + 50
    trace = await run(dut, parameters(corner), scenario)
    relock = relock_index(trace, change)
    result.note(f"hop at {cycle}, M = 4 written at {change}, relock "
                f"{relock - change if relock >= 0 else 'never'} cycles later")

    result.check("lol set by the M change", bench.first_cycle(trace.lol) > change)
    result.check("relocks within 5 us of the M change", relock >= 0 and relock - change + 1 <= LOCK_LIMIT)
    check_at_target(result, trace, relock, "DCO within 0.5% of 4 M f_ref at relock, M = 4")
    result.check("search_fail never set", not trace.search_fail.any())
    check_measured(result, corner, trace, relock, change)


async def ramp_learning(dut, result, corner):
    """Two hops on a ramp, from a BAND_STEP strap 2 LSB below the true step of the first."""
    fine = start_fine(1)
    band = dco(corner).nearest_code(5e9)[0]
    strap = round(true_step(corner, band, fine, 1)) - 2
    cycles = ramp_cycles(fine, 1) + int(1.15 * strap / RAMP_LSB) + HOP_SPACING + 50
    scenario = hop_scenario(result.name, corner, fine, cycles, [ramp(corner, band, 1)], band_step=strap)
    trace = await run(dut, parameters(corner), scenario)
    seen = bench.hops(trace.state, trace.band)
    peak = float(np.abs(trace.error_s[1:]).max())
    result.figures["peak_error_ps"] = round(peak * 1e12, 2)

    result.check("two hops, band + 1 each", [direction for _, direction in seen] == [1, 1])
    check_held(result, trace)
    result.check("error within 20 ps throughout", peak <= HOP_ERROR)
    for number, (cycle, direction) in enumerate(seen[:2], 1):
        check_learnt(result, corner, trace, cycle, direction, number)


async def gear_step(dut, result, corner):
    """The 20 ps step and the limit cycle before it, with the gear and without (HOP written)."""
    at = 300
    figures = {}
    for gear in (True, False):
        events = [Event(at, "ref_phase_step", 20e-12), Event(10, "read", 0, HOP)]
        if not gear:
            events.append(Event(5, "write", bench.hop_word(BAND_STEP_TYPICAL, gear_enable=False), HOP))
        trace = await run(dut, parameters(corner), preset_scenario(result.name, corner, cycles=at + 200, events=events))
        name = "on" if gear else "off"
        hop = read_back(trace, 10)
        result.check(f"HOP reads the gear {name} before the step",
                     hop is not None and bool(hop & bench.GEAR_ENABLE) == gear)
        figures[f"t63_{name}"] = bench.step_t63(trace.error_s, at, 20e-12)
        figures[f"tie_pp_{name}_ps"] = round(bench.peak_to_peak(trace.out_phase_s[100:at]) * 1e12, 3)
        check_held(result, trace, f"lock held from its rise to the end, no lol, TRACK throughout (gear {name})")
    result.figures.update(figures)
    result.note(", ".join(f"{key} {value}" for key, value in figures.items()))

    result.check(f"t63 of the 20 ps step with the gear within {T63_TOLERANCE} cycle of t63 without",
                 figures["t63_on"] > 0 and figures["t63_off"] > 0
                 and abs(figures["t63_on"] - figures["t63_off"]) <= T63_TOLERANCE)
    result.check("limit cycle's peak-to-peak TIE with the gear within 0.5 ps of that without",
                 abs(figures["tie_pp_on_ps"] - figures["tie_pp_off_ps"]) * 1e-12 <= LIMIT_CYCLE_TOLERANCE)


# Case list

CASES = []


def case(name, function, *arguments):
    CASES.append((name, function, arguments))


for corner in HOP_CORNERS:
    for m in (4, 5, 6):
        for band in (0, 32, 63):
            case(f"cold_m{m}_band{band}_{corner}", cold_start, corner, m, band)

# I phases at the first reference edge, spread over half a cycle because I and Q repeat after it
PHASES = (0.03, 0.09, 0.16, 0.22, 0.28, 0.34, 0.41, 0.47)

for corner in CORNERS:
    for phase in PHASES:
        case(f"cold_m5_band0_phase{phase:.2f}_{corner}", cold_start, corner, 5, 0, phase)

for corner in CORNERS:
    case(f"harmonic_m5_x2.0_{corner}", harmonic_start, corner, 5, 2.0)
    for phase in PHASES[::2]:
        case(f"harmonic_m5_x2.1_phase{phase:.2f}_{corner}", harmonic_start, corner, 5, 2.1, phase)
case("harmonic_m4_top_fast", harmonic_start, "fast", 4, None)

# Deeper in the alias zone, where the aliased rotation gives downs between the guard's holds
for corner in CORNERS:
    for ratio in (2.15, 2.27):
        for phase in PHASES:
            case(f"alias_m5_x{ratio:.2f}_phase{phase:.2f}_{corner}", harmonic_start, corner, 5, ratio, phase)

# The same starts with the fine strap at its rail, so that the band search runs at fine 1023
for phase in PHASES[::2]:
    case(f"harmonic_m5_x2.1_fine1023_phase{phase:.2f}_typical", harmonic_start, "typical", 5, 2.1, phase, True)
case("harmonic_m4_top_fine1023_fast", harmonic_start, "fast", 4, None, 0.125, True)

for corner in CORNERS:
    for side in ("below", "above"):
        for band in (0, 63):
            case(f"range_{side}_band{band}_{corner}", out_of_range, corner, side, band)

for corner in CORNERS:
    for band in (0, 63):
        for fine in (256, 768):
            for start in (0, 32, 63):
                case(f"span_band{band}_fine{fine}_from{start}_{corner}", fine_span, corner, band, fine, start)

for corner in HOP_CORNERS:
    for ratio in (0.95, 0.98, 0.995, 1.005, 1.02, 1.05):
        for phase in PHASES[1::2]:
            case(f"freq_x{ratio:.3f}_phase{phase:.2f}_{corner}", freq_sweep, corner, ratio, phase)
case("freq_schedule_seen", freq_sweep_seen)

for corner in CORNERS:
    case(f"preset_20ps_{corner}", preset_step, corner)
    for step in (20e-12, -20e-12):
        case(f"track_step_{'plus' if step > 0 else 'minus'}20ps_{corner}", track_step, corner, step)
    for factor in (1.03, 1 / 1.03):
        case(f"jump_{'up' if factor > 1 else 'down'}3pct_{corner}", frequency_jump, corner, factor)

case("repeated_loss_typical", repeated_loss, "typical")
case("spaced_losses_typical", spaced_losses, "typical")
case("reset_values_typical", reset_values, "typical")
case("registers_typical", registers, "typical")
case("registers_in_fail_typical", registers_in_fail, "typical")
case("boost20_typical", boost_written, "typical", 20)
case("startup_hold_typical", startup_hold, "typical")

for corner in HOP_CORNERS:
    for direction in (1, -1):
        case(f"hop_{'up' if direction > 0 else 'down'}_{corner}", hop_ramp, corner, direction)
    case(f"hop_supply_step_{corner}", hop_supply, corner)
    case(f"ramp_learning_{corner}", ramp_learning, corner)
    case(f"gear_20ps_{corner}", gear_step, corner)
for band in (63, 0):
    case(f"hop_end_band{band}_typical", hop_end_band, "typical", band)
case("hop_band_step_written_typical", hop_band_step_written, "typical")
case("hop_registers_written_typical", hop_registers_written, "typical")
case("hop_m_change_typical", hop_m_change, "typical")


# Runner

@cocotb.test()
async def logic_bench(dut):
    pattern = os.environ.get("LOGIC_BENCH_SELECT")
    selected = [entry for entry in CASES if not pattern or re.search(pattern, entry[0])]
    path = Path(os.environ["LOGIC_BENCH_RESULTS"])
    results = {"planned": [name for name, _, _ in selected], "cases": []}
    path.write_text(json.dumps(results))

    for name, function, arguments in selected:
        result = Result(name)
        error = None
        try:
            await function(dut, result, *arguments)
        except Exception as failure:
            error = f"{type(failure).__name__}: {failure}"
            dut._log.error("case %s crashed\n%s", name, traceback.format_exc())
        results["cases"].append(result.record(error))
        path.write_text(json.dumps(results, indent=1))
        dut._log.info("%s: %s", name, "crashed" if error else
                      f"{sum(not check['passed'] for check in result.checks)} failed checks")
