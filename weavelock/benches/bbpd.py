"""Static phase error bench: the BBPD's decision points on both I edges under threshold mismatch."""

import math
import os
import re
import resource

import numpy as np

from .. import measure, spice
from ..mismatch import draws, seeded, sigma_vt
from .qfd import JUNCTIONS

F_REF = 250e6
PERIOD = 1 / F_REF
EDGE = 20e-12
SOURCE_OHMS = 100
OPTIONS = "method=trap chgtol=1e-17 reltol=3e-4"
MAX_STEP = 100e-12

# mismatch seeds
SEEDS = tuple(range(1, 21))
MISMATCHED = ("samplers", "bbpd")

# Each cycle keeps its whole 4 ns period, because near the flip the samplers' precharge and
# regeneration time set the decision.
FIRST_EDGE = 0.6e-9
Q_DELAY = PERIOD / 4
DECISION_DELAY = 0.3e-9
WINDOW = 0.25e-9

# threshold search
HALF_WIDTH_PS = 3.2
POINTS = 3
RESOLUTION_PS = 0.1
COARSE_PS = 0.4
KICKBACK_PS = 0.2
HYSTERESIS_PS = 0.25
MAX_PASSES = 9
MAX_SHIFT_PS = 150.0

EDGES = ("rise", "fall")
# initial state
START = [("ref_in", 0), ("xref.mid", 1), ("clk", 0), ("master", 1), ("slave", 1), ("i", 0), ("q", 0),
         ("i_s", 0), ("q_s", 0), ("bb_up", 1), ("xsamplers.i_sb", 1), ("xsamplers.q_sb", 1),
         *[(f"xsamplers.{node}_{channel}", 1) for channel in "iq" for node in ("set", "rst", "int", "inr")],
         ("xbbpd.x", 0), ("xbbpd.y", 1), ("xbbpd.late_n", 0)]


# netlist handling

def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match[0]


def devices(body):
    return [line for line in body.split("\n") if re.match(r"(?i)n\w*\s", line)]


def gate_loads(body, ports):
    header = re.match(r"(?i)\.subckt\s+\S+\s+(.*)", body.split("\n")[0])
    names = header[1].split()
    loads = {port: {} for port in ports}
    for line in devices(body):
        fields = line.split()
        gate, model = fields[2], fields[5]
        length = re.search(r"(?i)\bl=(\S+)", line)
        fins = re.search(r"(?i)\bnfin=(\d+)", line)
        if not length or not fins:
            raise ValueError(f"device without l or nfin: {line!r}")
        if gate in ports and gate in names:
            key = (model, length[1])
            loads[gate][key] = loads[gate].get(key, 0) + int(fins[1])
    unloaded = [port for port, found in loads.items() if not found]
    if unloaded:
        raise ValueError(f"no gates on {', '.join(unloaded)} in {header[0].split()[1]}")
    return loads


def load_cards(prefix, net, loads):
    cards = []
    for number, ((model, length), fins) in enumerate(sorted(loads.items())):
        rail = "vdd" if model.lower().startswith("p") else "0"
        cards.append(f"nload_{prefix}_{number} {rail} {net} {rail} {rail} {model} l={length} nfin={fins}")
    return cards


# deck

def output_stages(body, ports):
    stages = {port: [] for port in ports}
    for line in devices(body):
        fields = line.split()
        drain, source = fields[1], fields[3]
        if drain in ports and source in ("vdd", "vss"):
            length = re.search(r"(?i)\bl=(\S+)", line)[1]
            fins = int(re.search(r"(?i)\bnfin=(\d+)", line)[1])
            stages[drain].append((fields[5], length, fins, source))
    for port, found in stages.items():
        if sorted(rail for *_, rail in found) != ["vdd", "vss"]:
            raise ValueError(f"no inverter drives {port}")
    return stages


def stage_cards(name, output, gate, stage):
    cards = []
    for (model, length, fins, rail), suffix in zip(sorted(stage, key=lambda device: device[3]), ("p", "n")):
        node = "vdd" if rail == "vdd" else "0"
        cards.append(f"n{name}_{suffix} {output} {gate} {node} {node} {model} l={length} nfin={fins} {JUNCTIONS}")
    return cards


def divider_times(shifts):
    i_times, q_times = [], []
    for cycle, shift in enumerate(shifts, start=1):
        edge = FIRST_EDGE + (cycle - 1) * PERIOD
        i_times.append(edge + shift * 1e-12)
        q_times.append(edge + Q_DELAY)
    return i_times, q_times


def pwl(times, start):
    points, level = [f"0 {{{start}*vdd}}"], start
    for time in times:
        points.append(f"{time - EDGE / 2:.6e} {{{level}*vdd}}")
        level = 1 - level
        points.append(f"{time + EDGE / 2:.6e} {{{level}*vdd}}")
    return " ".join(points)


def deck(cells, seed, shifts, sigma):
    bodies = {name: subckt(cells, name) for name in MISMATCHED}
    counts = [len(devices(bodies[name])) for name in MISMATCHED]
    divider = subckt(cells, "div_ms2")
    stages = output_stages(divider, ("i", "q"))
    qfd_loads = gate_loads(subckt(cells, "qfd"), ("i_s", "q_s", "i", "ref"))
    divider_loads = gate_loads(divider, ("i", "q"))
    dco_loads = gate_loads(subckt(cells, "dco"), ("bb_up",))["bb_up"]
    i_times, q_times = divider_times(shifts)
    stop = FIRST_EDGE + (len(shifts) - 1) * PERIOD + PERIOD / 2 + DECISION_DELAY + 50e-12

    names = dict(samplers="samplers", bbpd="bbpd")
    mismatch = []
    if seed is not None:
        offsets = draws(seed, sum(counts), sigma)
        names = {name: f"{name}_seeded" for name in MISMATCHED}
        mismatch = [seeded(bodies["samplers"], "samplers", names["samplers"], offsets[:counts[0]]),
                    seeded(bodies["bbpd"], "bbpd", names["bbpd"], offsets[counts[0]:])]
    label = "without mismatch" if seed is None else f"seed {seed}, sigma_vt {sigma:g} V"
    lines = [
        f"* weavelock bbpd bench: {len(shifts)} decisions, {label}",
        spice.header_text(), spice.netlist_include(), *mismatch,
        "vdd vdd 0 {vdd}",
        f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"rref ref_source ref_in {SOURCE_OHMS}",
        "xref ref_in clk vdd 0 ref_buffer",

        # div_ms2 output stages
        f"vmaster master_source 0 pwl({pwl(i_times, 1)})",
        f"rmaster master_source master {SOURCE_OHMS}",
        f"vslave slave_source 0 pwl({pwl(q_times, 1)})",
        f"rslave slave_source slave {SOURCE_OHMS}",
        *stage_cards("i", "i", "master", stages["i"]),
        *stage_cards("q", "q", "slave", stages["q"]),

        f"xsamplers clk i q i_s q_s vdd 0 {names['samplers']}",
        f"xbbpd i_s q_s clk bb_up vdd 0 {names['bbpd']}",

        # loads of the next stages
        *load_cards("is", "i_s", qfd_loads["i_s"]),
        *load_cards("qs", "q_s", qfd_loads["q_s"]),
        *load_cards("i", "i", qfd_loads["i"]),
        *load_cards("clk", "clk", qfd_loads["ref"]),
        *load_cards("idiv", "i", divider_loads["i"]),
        *load_cards("qdiv", "q", divider_loads["q"]),
        *load_cards("bb", "bb_up", dco_loads),
        *[f"cw_{net} {net} 0 {{cnet}}" for net in ("ref_in", "clk", "master", "slave", "i", "q", "i_s", "q_s", "bb_up")],

        ".ic " + " ".join(f"v({node})={{{level}*vdd}}" for node, level in START),
        f".options {OPTIONS}",
        ".control",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic",
        "set wr_singlescale",
        "wrdata decisions.txt v(vdd) v(clk) v(i) v(bb_up)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# measurement

def edge_type(cycle):
    return "rise" if cycle % 2 else "fall"


def single_crossing(t, v, level, start, stop):
    found = [(time, direction) for direction in EDGES
             for time in measure.crossings(t, v, level, direction) if start <= time <= stop]
    if len(found) != 1:
        raise ValueError(f"{len(found)} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, one expected")
    return found[0]


def read_decisions(t, columns, cycles, half):
    if columns.shape[1] != 4:
        raise ValueError(f"{columns.shape[1]} columns, 4 expected")
    clock, data, bb_up = columns[:, 1], columns[:, 2], columns[:, 3]
    rows = []
    for cycle in range(1, cycles + 1):
        edge = FIRST_EDGE + (cycle - 1) * PERIOD
        read = edge + PERIOD / 2 + DECISION_DELAY
        if read > t[-1]:
            raise ValueError(f"cycle {cycle}: the run stops before the decision")
        t_clk, direction = single_crossing(t, clock, half, edge - WINDOW, edge + WINDOW)
        if direction != "rise":
            raise ValueError(f"cycle {cycle}: the reference falls at the samplers")
        t_i, direction = single_crossing(t, data, half, edge - WINDOW, edge + WINDOW)
        if direction != edge_type(cycle):
            raise ValueError(f"cycle {cycle}: I {direction}s where it should {edge_type(cycle)}")
        level = float(np.interp(read, t, bb_up))
        if abs(level - half) < half / 2:
            raise ValueError(f"cycle {cycle}: bb_up unresolved at {level:.3f} V")
        rows.append((direction, (t_i - t_clk) * 1e12, level > half))
    return rows


def bracket(tested, initial):
    # A side not yet seen is searched beyond the points, first over one point spacing of the first
    # pass (where most seeds that miss the starting bracket land), then twice as far each pass.
    if not tested:
        return initial
    early = [shift for shift, _, late in tested if not late]
    late = [shift for shift, _, late in tested if late]
    if early and late:
        if max(early) - min(late) > HYSTERESIS_PS:
            raise ValueError(f"decisions are not monotonic in the I shift: early at {max(early):.3f} ps, "
                             f"late at {min(late):.3f} ps")
        return tuple(sorted((max(early), min(late))))
    passes = max(len(tested) // POINTS, 1)
    width = (initial[1] - initial[0]) / (POINTS + 1) * 2 ** (passes - 1)
    if late:
        return min(late) - width, min(late)
    return max(early), max(early) + width


def next_points(span, count=POINTS):
    low, high = span
    if not high > low:
        raise ValueError(f"bracket [{low}, {high}] is empty")
    return [low + (high - low) * k / (count + 1) for k in range(1, count + 1)]


def bounds(tested):
    early = [(shift, offset) for shift, offset, late in tested if not late]
    late = [(shift, offset) for shift, offset, late in tested if late]
    if not early or not late:
        return None
    low, high = max(early), min(late)
    if low[0] - high[0] > HYSTERESIS_PS:
        raise ValueError(f"decisions are not monotonic in the I shift: early at {low[0]:.3f} ps, "
                         f"late at {high[0]:.3f} ps")
    return low, high


def resolved(tested, resolution=RESOLUTION_PS):
    found = bounds(tested)
    if found is None:
        return None
    low, high = found
    if high[0] - low[0] > resolution * (1 + 1e-9):
        return None
    if abs(high[1] - low[1]) > resolution + KICKBACK_PS:
        raise ValueError(f"final bracket spans {abs(high[1] - low[1]):.3f} ps of I edge at the samplers")
    return (low[1] + high[1]) / 2


def to_refine(brackets, done):
    # A coarse flip goes on to the fine resolution while its far bound reaches the largest near
    # bound of any flip, so most seeds take one pass less.
    def near(pair):
        return 0.0 if pair[0] * pair[1] <= 0 else min(abs(pair[0]), abs(pair[1]))

    floor = max(near(pair) for pair in brackets.values())
    return sorted(key for key, pair in brackets.items()
                  if key not in done and max(abs(pair[0]), abs(pair[1])) >= floor)


def worst(values):
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite values to pick the worst from")
    return max(values, key=abs)


# search

def run_copy(cells, seed, shifts, sigma, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(deck(cells, seed, shifts, sigma), folder, "decisions")
    t, columns = spice.read_wrdata(folder / "decisions.txt")
    half = float(np.median(columns[:, 0])) / 2
    return read_decisions(t, columns, len(shifts), half)


def search(cells, sigma, folder):
    copies = [None, *SEEDS]

    # brackets centred on the nominal copy
    calibration = run_copy(cells, None, [0.0, 0.0], sigma, folder / "calibration")
    initial = {edge: (-offset - HALF_WIDTH_PS, -offset + HALF_WIDTH_PS) for edge, offset, _ in calibration}

    tested = [{edge: [] for edge in EDGES} for _ in copies]
    offsets = [{edge: None for edge in EDGES} for _ in copies]
    fine = {(0, edge) for edge in EDGES}
    for number in range(1, MAX_PASSES + 1):
        for copy, seed in enumerate(copies):
            if None not in offsets[copy].values():
                continue
            points = {edge: next_points(bracket(tested[copy][edge], initial[edge])) if offsets[copy][edge] is None
                      else [early_shift(tested[copy][edge])] * POINTS for edge in EDGES}
            shifts = [shift for pair in zip(points["rise"], points["fall"]) for shift in pair]
            if max(abs(shift) for shift in shifts) > MAX_SHIFT_PS:
                raise ValueError(f"{copy_name(seed)}: no flip within {MAX_SHIFT_PS} ps of the reference")
            rows = run_copy(cells, seed, shifts, sigma, folder / f"{copy_name(seed)}_pass{number}")
            for (edge, offset, late), shift in zip(rows, shifts):
                if offsets[copy][edge] is None:
                    tested[copy][edge].append((shift, offset, late))
            offsets[copy] = {edge: resolved(tested[copy][edge], RESOLUTION_PS if (copy, edge) in fine else COARSE_PS)
                             for edge in EDGES}
        if any(None in per_copy.values() for per_copy in offsets):
            continue

        # refine the candidates for the worst
        brackets = {(copy, edge): tuple(offset for _, offset in bounds(tested[copy][edge]))
                    for copy in range(1, len(copies)) for edge in EDGES}
        refine = to_refine(brackets, fine)
        if not refine:
            return offsets
        for copy, edge in refine:
            fine.add((copy, edge))
            offsets[copy][edge] = None
    missing = [copy_name(seed) for seed, per_copy in zip(copies, offsets) if None in per_copy.values()]
    raise ValueError(f"no flip resolved to {RESOLUTION_PS} ps after {MAX_PASSES} passes "
                     f"for {', '.join(missing) or 'the flips that may be the worst'}")


def early_shift(tested):
    return min(shift for shift, _, _ in tested) - 2.0


def copy_name(seed):
    return "nominal" if seed is None else f"seed{seed}"


def main():
    folder = spice.run_folder("bbpd")
    cells = spice.netlist_path().read_text()
    sigma = sigma_vt()
    offsets = search(cells, sigma, folder)

    nominal, seeded_offsets = offsets[0], offsets[1:]
    print(f"sigma_vt_v = {sigma:.4f}")
    print(f"offset_nominal_rise_ps = {nominal['rise']:.2f}")
    print(f"offset_nominal_fall_ps = {nominal['fall']:.2f}")
    for seed, pair in zip(SEEDS, seeded_offsets):
        print(f"seed_{seed}_rise_ps = {pair['rise']:.2f}")
        print(f"seed_{seed}_fall_ps = {pair['fall']:.2f}")
    worst_offset = worst([pair[edge] for pair in seeded_offsets for edge in EDGES])
    print(f"offset_worst_signed_ps = {worst_offset:.2f}")
    print(f"offset_ps = {abs(worst_offset):.2f}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


if __name__ == "__main__":
    spice.bench_entry(main, "bbpd")
