"""Quadricorrelator bench: net up and down count of the detectors against frequency error."""

import argparse
import math
import resource
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import measure, spice

F_REF = 250e6
PERIOD = 1 / F_REF
EDGE = 20e-12
SOURCE_OHMS = 100
FIRST_EDGE = 1e-9
SKIP_CYCLES = 2
TAIL = 50e-12

# time steps, coarsest first
# chgtol sits below one wire load's charge, because at the default the step outruns the TSPC
# stack nodes. A 150 ps ceiling, trtol 28 or chgtol 1e-16 stop on "timestep too small" at node
# ref, and 100 ps stops at a few points, which then run again one step finer.
Step = namedtuple("Step", "options max_step")
STEPS = (Step("method=trap chgtol=1e-17 trtol=20", 100e-12),
         Step("method=trap chgtol=1e-17 trtol=20", 50e-12),
         Step("method=trap chgtol=1e-17", 50e-12))
JUNCTIONS = "asej='2 * 9.18e-16' adej='2 * 9.18e-16' psej='2 * 6.8e-8' pdej='2 * 6.8e-8'"

# sign points, x in percent
SIGN_ERRORS = (-25, -20, -15, -10, -5, -2, 2, 5, 10, 15, 20, 25)
SIGN_PHASE = 45
SIGN_STEPS = 2

# far points
FAR_ERRORS = (-60, -50, -40, -30, 30, 40, 50, 75, 100, 125, 150)

# Phase a starts 10 degrees after the rising edge of I, not on it. At +-50% and +150% every
# sample would then sit right on an I edge, where sampler offset decides the reading.
FAR_PHASES = {"a": 10, "b": 135}
FAR_CYCLES = 14
SHORT_CYCLES = 8

# onset points
ONSET_ERRORS = (27, 28, 29)
ONSET_PHASES = {"a": 10, "b": 32.5, "c": 55, "d": 77.5}
ONSET_TOP = 30
ONSET_PERIODS = 2

# extra phases of the sweep check
SWEEP_PHASES = {"b": 135, "c": 32.5, "d": 55, "e": 77.5}

# one worker under signoff
WORKERS = 1

# start levels, every TSPC stage set
FLOPS = {"w0": ("w0x", "w0y"), "w1": ("w1x", "w1y"), "w2": ("w2x", "w2y"),
         "h1": ("h1x", "h1y"), "h2": ("h2x", "h2y"),
         "c0": ("c0x", "c0y"), "c1": ("c1x", "c1y"), "c2": ("c2x", "c2y"),
         "qfd_up": ("upx", "upy"), "qfd_dn": ("dnx", "dny"), "ip_n": ("ipx", "ipy"), "qp_n": ("qpx", "qpy")}
START = {"w0": 1, "w1": 0, "w2": 1, "h1": 0, "h2": 1, "h1_n": 1, "h2_n": 0,
         "c0": 1, "c1": 1, "c2": 1, "qfd_up": 0, "qfd_dn": 0,
         "trig": 0, "slow_n": 1, "fast_n": 1, "refb": 1}
# Second stages of flops clocked low start precharged. The window starts in state 101, because the
# floating w1 of state 100 starts near 0.2 V and drains w2 before the first edge at slow.
CLOCK_LOW = {"ipy": 1, "qpy": 1, "w2x": 0, "w2y": 1}
PORTS = ("qfd_up", "qfd_dn")
PORT_NETS = ("ref", "i", "q", "i_s", "q_s", "bb_up", "qfd_up", "qfd_dn")
PRECHARGED = ("set_i", "rst_i", "int_i", "inr_i", "set_q", "rst_q", "int_q", "inr_q")


class NoOnset(ValueError):
    pass


def start_state(phase):
    """Initial levels, with I and Q as the first reference edge will find them."""
    i_level = int((phase % 360) < 180)
    q_level = int(90 <= (phase % 360) < 270)
    samples = {"i_s": i_level, "q_s": q_level}
    qfd = dict(START, ip_n=1 - i_level, qp_n=1 - q_level, ip=i_level, qp=q_level,
               i_n=1 - i_level, q_n=1 - q_level)
    for output, (first, second) in FLOPS.items():
        level = qfd[output]
        qfd.update({first: level, second: 1 - level})
    qfd.update(CLOCK_LOW)
    samplers = {"i_sb": 1 - i_level, "q_sb": 1 - q_level, **{node: 1 for node in PRECHARGED}}
    levels = [*[(node, level) for node, level in samples.items()],
              *[(node if node in PORTS else f"xqfd.{node}", level) for node, level in qfd.items()],
              *[(f"xsamplers.{node}", level) for node, level in samplers.items()]]
    return " ".join(f"v({node})={{{level}*vdd}}" for node, level in levels)


def point_name(error, phase_tag=None):
    sign = "m" if error < 0 else "p"
    name = f"net_{sign}{abs(error)}"
    return f"{name}_{phase_tag}" if phase_tag else name


def clock_source(name, node, frequency, rise_time):
    """Pulse source through the source resistance, its rising 50% crossing at rise_time."""
    period = 1 / frequency
    start = rise_time - EDGE / 2
    delay = start - period * math.ceil(start / period)
    width = period / 2 - EDGE
    return (f"v{name} {node}_source 0 pulse(0 {{vdd}} {delay:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e})\n"
            f"r{name} {node}_source {node} {SOURCE_OHMS}")


def deck(error, phase, cycles, name, step=STEPS[0]):
    """Detectors at one frequency error; I at phase (degrees) at the first reference edge."""
    feedback = F_REF * (1 + error / 100)
    feedback_period = 1 / feedback
    i_rise = FIRST_EDGE - phase / 360 * feedback_period
    stop = FIRST_EDGE + (cycles + SKIP_CYCLES) * PERIOD + TAIL
    return "\n".join([
        f"* weavelock qfd bench, x = {error:+d} %, I at {phase:g} degrees",
        spice.header_text(),
        spice.netlist_include(),
        "vdd vdd 0 {vdd}",
        clock_source("ref", "ref", F_REF, FIRST_EDGE),
        clock_source("i", "i", feedback, i_rise),
        clock_source("q", "q", feedback, i_rise + feedback_period / 4),
        "xsamplers ref i q i_s q_s vdd 0 samplers",
        "xbbpd i_s q_s ref bb_up vdd 0 bbpd",
        "xqfd i_s q_s i ref qfd_up qfd_dn vdd 0 qfd",
        *[f"cwire_{net} {net} 0 {{cnet}}" for net in PORT_NETS],
        "* next stages: the proportional driver and two logic inputs",
        *[f"nload{net}p {net}_load {net} vdd vdd pmos_lvt l=20n nfin=2 {JUNCTIONS}\n"
          f"nload{net}n {net}_load {net} 0 0 nmos_lvt l=20n nfin=2 {JUNCTIONS}" for net in ("bb_up", "qfd_up", "qfd_dn")],
        f".ic {start_state(phase)}",
        f".options {step.options}",
        f".tran 1p {stop:.6e} 0 {step.max_step:g} uic",
        ".control",
        "run",
        f"wrdata {name}.txt v(ref) v(qfd_up) v(qfd_dn) v(bb_up) i(vdd)",
        ".endc",
        ".end",
        "",
    ])


def sign_cycles(error):
    """Enough cycles for SIGN_STEPS quadrant steps from any phase, and one more.

    The run still stops one quiet reading after the last step that this window holds from
    SIGN_PHASE, which cuts the quiet tail at small errors (19 cycles at 2%).
    """
    cycles = math.ceil(SIGN_STEPS / (4 * abs(error) / 100)) + 1
    last = max(reading for reading in range(1, cycles + 2)
               if sign_quadrant(error, reading) != sign_quadrant(error, reading - 1))
    return min(cycles, last)


def sign_quadrant(error, sample):
    """Quadrant of I at a sign point's sample, counted from 0 at the first one."""
    return (SIGN_PHASE * 100 + 360 * error * sample) // 9000


def quadrant_step(error):
    """Mean forward quadrant step a reference cycle, 0 to 4, in hundredths."""
    return 4 * error % 400


def far_cycles(error):
    """Short window where a slow or double step comes at least every other cycle.

    Elsewhere (+30%, +100% and +125%) the first up can come 5 cycles late.
    """
    return SHORT_CYCLES if 150 <= quadrant_step(error) <= 300 else FAR_CYCLES


def far_phases(error):
    """Phase a alone where every step is slow or double, so every cycle reads up from any phase."""
    if 200 <= quadrant_step(error) <= 300:
        return {"a": FAR_PHASES["a"]}
    return FAR_PHASES


def onset_cycles(error):
    """ONSET_PERIODS double-step periods of 1 / (4 (x - 0.25)) cycles."""
    return math.ceil(ONSET_PERIODS / (4 * (error - 25) / 100))


def up_onset(nets_by_error):
    """Lowest error from which every point up to the top has every phase up.

    nets_by_error maps each tested error (percent) to its nets over the start phases. None
    when the top point itself has a phase that is not up.
    """
    for error, nets in nets_by_error.items():
        if not list(nets):
            raise ValueError(f"no nets at {error} %")
    onset = None
    for error in sorted(nets_by_error, reverse=True):
        if min(nets_by_error[error]) <= 0:
            break
        onset = error
    return onset


def onset_line(nets_by_error):
    """The printed onset figure; without an onset in the tested range there is no figure and the run fails."""
    onset = up_onset(nets_by_error)
    if onset is None:
        raise NoOnset(f"no up onset up to +{max(nets_by_error)}%: a start phase there does not read up")
    return f"up_onset_pct = {onset}"


# grids

Point = namedtuple("Point", "error phase cycles name")


def grid_points():
    points = [Point(error, SIGN_PHASE, sign_cycles(error), point_name(error)) for error in SIGN_ERRORS]
    points += [Point(error, phase, far_cycles(error), point_name(error, tag))
               for error in FAR_ERRORS for tag, phase in far_phases(error).items()]
    return points


def onset_points():
    points = [Point(error, phase, onset_cycles(error), point_name(error, tag))
              for error in ONSET_ERRORS for tag, phase in ONSET_PHASES.items()]
    points += [Point(ONSET_TOP, phase, FAR_CYCLES, point_name(ONSET_TOP, tag)) for tag, phase in FAR_PHASES.items()]
    return points


def sweep_points():
    return [Point(error, phase, far_cycles(error), point_name(error, tag))
            for error in FAR_ERRORS if len(far_phases(error)) == 1 for tag, phase in SWEEP_PHASES.items()]


# row figures

def point_net(nets, name):
    if name not in nets:
        raise ValueError(f"no net for {name}")
    net = nets[name]
    if isinstance(net, bool) or not isinstance(net, (int, np.integer)):
        raise ValueError(f"{name}: net {net!r} is not a count")
    return int(net)


def sign_net_min(nets):
    """Least net in the right direction over the sign points: up below zero error, down above it."""
    return min(point_net(nets, point_name(error)) * (-1 if error > 0 else 1) for error in SIGN_ERRORS)


def far_net_up_min(nets):
    """Least net over every far point and phase of the grid."""
    return min(point_net(nets, point.name) for point in grid_points() if point.error in FAR_ERRORS)


# runs

def net_count(folder, name):
    t, columns = spice.read_wrdata(folder / f"{name}.txt")
    level = spice.vdd() / 2
    edges = measure.crossings(t, columns[:, 0], level, "rise")[SKIP_CYCLES:]
    if edges.size < 2:
        raise spice.SimulationFailed(f"{name}: {edges.size} reference edges after the start")
    up = measure.sample_levels(t, columns[:, 1], edges, level)
    dn = measure.sample_levels(t, columns[:, 2], edges, level)
    power = measure.mean_power_mw(t, columns[:, 4], spice.vdd())
    return measure.qfd_net_count(up, dn), power


def run_point(folder, point):
    # one folder a point, so that parallel runs never share a .spiceinit being written
    error, phase, cycles, name = point
    folder = folder / name
    folder.mkdir(exist_ok=True)
    for step, finer in zip(STEPS, STEPS[1:] + (None,)):
        try:
            spice.run(deck(error, phase, cycles, name, step), folder, name)
            break
        except spice.SimulationFailed:
            if finer is None or "timestep too small" not in (folder / f"{name}.log").read_text().lower():
                raise
            print(f"{name}: timestep too small at {step.options} and {step.max_step:g} s, "
                  f"rerun at {finer.options} and {finer.max_step:g} s", file=sys.stderr)
    return net_count(folder, name)


def run_points(folder, points, workers):
    """Net and power of each point by name, longest first so that the workers finish together."""
    with ThreadPoolExecutor(workers) as pool:
        futures = {point.name: pool.submit(run_point, folder, point)
                   for point in sorted(points, key=lambda point: -point.cycles)}
        try:
            return {point.name: futures[point.name].result() for point in points}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", choices=("rows", "onset", "sweep"), default="rows",
                        help="the rows' grid, the onset points from +27%% to +30%%, or the one-phase far points "
                             "from more phases")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args()

    # points and nets
    points = {"rows": grid_points, "onset": onset_points, "sweep": sweep_points}[arguments.grid]()
    bench = "qfd" if arguments.grid == "rows" else f"qfd-{arguments.grid}"
    results = run_points(spice.run_folder(bench), points, arguments.workers)
    nets = {name: net for name, (net, _) in results.items()}
    for name, net in nets.items():
        print(f"{name} = {net}")

    if arguments.grid == "rows":
        # row figures
        print(f"sign_net_min = {sign_net_min(nets)}")
        print(f"far_net_up_min = {far_net_up_min(nets)}")
        print(f"power_mw = {np.mean([power for _, power in results.values()]):.4f}")
    elif arguments.grid == "onset":
        # onset figure
        print(onset_line({error: [nets[point.name] for point in points if point.error == error]
                          for error in (*ONSET_ERRORS, ONSET_TOP)}))
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    spice.bench_entry(main, "qfd bench")
