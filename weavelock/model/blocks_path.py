"""Feedback-path and detector parameters of the phase-domain model, measured on the transistors."""

import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import measure as waves
from .. import spice
from ..benches import qfd
from ..spice import SimulationFailed

F_REF = 250e6
REF_PERIOD = 1 / F_REF
EDGE = 20e-12
SOURCE_OHMS = 100
OPTIONS = "method=trap chgtol=1e-17"

# The default tolerance moves the sampling point by up to 0.55 ps where the reference and I
# come straight from sources as ramps with corners, and reltol 1e-4 is needed there (1e-5
# changes nothing). With the smooth edges of ref_buffer and div_ms2, 3e-4 stays within
# 0.03 ps of 1e-4 at half the cost (sampler_offsets takes 1.1 CPU minutes at typical).
SAMPLER_OPTIONS = {"divider": OPTIONS + " reltol=3e-4", "sources": OPTIONS + " reltol=1e-4"}
JUNCTIONS = qfd.JUNCTIONS
WORKERS = 2

# sampler decks: the reference crosses half way at its source at REF_EDGE, and the
# decision is read once the BBPD has retimed it on the falling edge
REF_EDGE = 0.6e-9
DECISION_DELAY = 0.12e-9
SAMPLER_MAX_STEP = 100e-12
BRACKET_PS = 10.0
BISECTION_STEPS = 8
RESOLUTION = 0.1e-12
KICKBACK_SPAN = 0.3e-12

# the QFD and samplers start as if I had sat low with Q low (I at 350 degrees)
START_PHASE = 350

# divider chain at 4 M x 250 MHz, dividers from a state on every M's cycle
RATIOS = (4, 5, 6)

# Long enough that two rising I edges follow the settling time whatever the chain's start phase
# (with doubled wire loads the chain started a nanosecond later and 2.6 periods held one).
CHAIN_PERIODS = 3.1
SETTLE_PERIODS = 1.0
STEPS_PER_CYCLE = 50
DIVIDER_START = {"xdivm.q1": 1, "xdivm.q2": 1, "xdivm.q3": 0, "xdivm.q1b": 0, "xdivm.q2b": 0}

# noise: integrated from the bottom of the random-jitter band to well above every stage's pole
NOISE_LOW = 10e3
NOISE_HIGH = 1e12
NOISE_POINTS = 20
SWEEP_STEP = 1e-3


# bisection

def bisect(decide, low, high, steps):
    """Fixed-count bisection of a threshold where decide turns from False (low side) to True.

    Returns the runs as (x, decision) and the final bracket. Raises when the flip was never
    seen on one side, since the threshold is then outside [low, high].
    """
    low, high = float(low), float(high)
    if not high > low:
        raise ValueError(f"bracket [{low}, {high}] is empty")
    if steps < 1:
        raise ValueError("at least one bisection step is needed")
    runs = []
    seen_low = seen_high = False
    for _ in range(int(steps)):
        middle = (low + high) / 2
        decision = bool(decide(middle))
        runs.append((middle, decision))
        if decision:
            high, seen_high = middle, True
        else:
            low, seen_low = middle, True
    if not (seen_low and seen_high):
        side = "below" if seen_high else "above"
        raise ValueError(f"every decision fell on one side: the threshold lies {side} the bracket")
    return runs, (low, high)


def replay(records, low, high):
    """Check that a logged bisection followed the rule of bisect; return its last records on
    the early and on the late side, which bound the final bracket."""
    if not records:
        raise ValueError("no bisection steps in the log")
    decisions = iter([record["late"] for record in records])
    runs, _ = bisect(lambda x: next(decisions), low, high, len(records))
    last = {}
    for (x, decision), record in zip(runs, records):
        if abs(x - record["shift_ps"]) > 1e-3:
            raise ValueError(f"logged step at {record['shift_ps']} ps where the bisection expects {x:.4f} ps")
        last[decision] = record
    return last[False], last[True]


EDGES = ("rise", "fall")
STEP_LINE = re.compile(r"(?m)^step\s+(\S+)\s+(.*)$")
CALIBRATION_LINE = re.compile(r"(?m)^calibration\s+(\S+)\s+(\S+)\s*$")
BRACKET_LINE = re.compile(r"(?m)^bracket\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_bisection(text, edge, steps):
    """Bracket and steps for one I edge from a bisection log.

    Each step line is "step <edge> <shift ps> <offset ps> <source offset ps> <bb_up> <half>".
    A decision must have resolved to within a quarter of the supply of a rail.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, got {edge!r}")
    calibrations = [line for line in CALIBRATION_LINE.findall(text) if line[0] == edge]
    if len(calibrations) != 1:
        raise ValueError(f"{len(calibrations)} {edge} calibration lines in the log, one expected")
    records = []
    for label, line in STEP_LINE.findall(text):
        if label not in EDGES:
            raise ValueError(f"step line for an unknown edge: {label!r}")
        if label != edge:
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"step line with {len(fields)} fields: {line!r}")
        try:
            shift, offset, source, level, half = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"unparsed step line: {line!r}") from None
        if not all(math.isfinite(value) for value in (shift, offset, source, level, half)) or half <= 0:
            raise ValueError(f"step line out of range: {line!r}")
        if abs(level - half) < half / 2:
            raise ValueError(f"unresolved decision, bb_up at {level} V: {line!r}")
        records.append(dict(shift_ps=shift, offset_ps=offset, source_ps=source, late=level > half))
    brackets = [line for line in BRACKET_LINE.findall(text) if line[0] == edge]
    if len(brackets) != 1:
        raise ValueError(f"{len(brackets)} {edge} bracket lines in the log, one expected")
    if len(records) != steps:
        raise ValueError(f"{len(records)} {edge} bisection steps in the log, {steps} expected")
    try:
        low, high = (float(value) for value in brackets[0][1:])
    except ValueError:
        raise ValueError(f"unparsed bracket {brackets[0]}") from None
    return (low, high), records


def threshold(text, edge, steps=BISECTION_STEPS):
    """Offsets in seconds at the flip, the mean of the two runs that bound the final bracket."""
    (low, high), records = parse_bisection(text, edge, steps)
    early, late = replay(records, low, high)
    if abs(late["shift_ps"] - early["shift_ps"]) * 1e-12 > RESOLUTION:
        raise ValueError(f"final {edge} bracket is wider than {RESOLUTION * 1e12} ps")
    # The samplers' kickback moves the I crossing a little with the decision, so the two
    # bounding runs can lie slightly further apart at the samplers than at the source.
    width = abs(late["offset_ps"] - early["offset_ps"]) * 1e-12
    if width > KICKBACK_SPAN:
        raise ValueError(f"final {edge} bracket spans {width * 1e12:.3f} ps of I edge, more than {KICKBACK_SPAN * 1e12:.1f} ps")
    offset = (early["offset_ps"] + late["offset_ps"]) / 2 * 1e-12
    source = (early["source_ps"] + late["source_ps"]) / 2 * 1e-12
    return offset, source, width


# sampler offset decks

SAMPLER_NODES = ("vdd", "i", "clk_logic", "xsamplers.i_a", "xsamplers.i_b")


def _recorded(nodes, saves):
    return tuple(dict.fromkeys((*nodes, *saves)))


def _vectors(nodes):
    return " ".join(f"v({node})" for node in nodes)


def _inverter_load(net, supply="vdd"):
    return (f"nload_{net}_p {net}_load {net} {supply} {supply} pmos_lvt l=20n nfin=2 {JUNCTIONS}\n"
            f"nload_{net}_n {net}_load {net} 0 0 nmos_lvt l=20n nfin=2 {JUNCTIONS}")


def _levels(pairs):
    return " ".join(f"v({node})={{{level}*vdd}}" for node, level in pairs)


def _pulse(name, node, start, width, period):
    """Source with EDGE edges through the source resistance, rising half way at start."""
    return (f"v{name} {node}_source 0 pulse(0 {{vdd}} {start - EDGE / 2:.6e} {EDGE} {EDGE} {width - EDGE:.6e} "
            f"{period:.6e})\nr{name} {node}_source {node} {SOURCE_OHMS}")


def _steps(name, node, times):
    """Source through the source resistance that starts low and toggles half way at each of
    times (expressions in seconds), with EDGE edges."""
    points, level = ["0 0"], 0
    for time in times:
        points.append(f"{{{time}-{EDGE / 2}}} {{{level}*vdd}}")
        level = 1 - level
        points.append(f"{{{time}+{EDGE / 2}}} {{{level}*vdd}}")
    return f"v{name} {node}_source 0 pwl({' '.join(points)})\nr{name} {node}_source {node} {SOURCE_OHMS}"


def sampler_deck(drive="divider", saves=()):
    """The samplers with the BBPD and QFD as their loads, over two reference cycles: a rising
    I edge at the first reference edge with Q low, a falling one at the second with Q high.

    drive "divider": the reference through ref_buffer, I and Q from div_ms2, whose input's
    rising edges make the I edges, as in the loop. drive "sources": the reference, I and Q
    straight from sources, as in the hand runs behind the sampler table of
    doc/blocks/detectors.rst. shift_rise and shift_fall (ps) move the two I edges, q_at the
    Q edge and fall_at the second I edge, all from the first reference edge.
    """
    if drive not in ("divider", "sources"):
        raise ValueError(f"drive must be divider or sources, got {drive!r}")
    first = f"{REF_EDGE:.6e}+shift_rise*1e-12"
    q_edge = f"{REF_EDGE:.6e}+q_at*1e-12"
    second = f"{REF_EDGE:.6e}+(fall_at+shift_fall)*1e-12"

    # The initial samples are both low, so the BBPD starts from a late decision.
    bbpd = [("xbbpd.x", 0), ("xbbpd.y", 1), ("xbbpd.late_n", 0), ("bb_up", 1), ("bb_up_load", 0),
            ("qfd_up", 0), ("qfd_dn", 0), ("qfd_up_load", 1), ("qfd_dn_load", 1), ("clk_logic", 0)]
    if drive == "divider":
        sources = [
            _pulse("ref", "ref_in", REF_EDGE, REF_PERIOD / 2, REF_PERIOD),
            "xref ref_in clk_logic vdd 0 ref_buffer",
            _steps("divm", "divm", [first, q_edge, second]),
            "xdivq divm i q vdd 0 div_ms2",
        ]
        levels = [("ref_in", 0), ("xref.mid", 1), ("divm", 0), ("xdivq.clk", 0), ("xdivq.clkb", 1),
                  ("xdivq.master", 1), ("i", 0), ("xdivq.slave", 1), ("q", 0)]
        wires = ("ref_in", "clk_logic", "divm", "i", "q")
        source_node, reference_source = "i", "ref_in_source"
    else:
        sources = [
            _pulse("ref", "clk_logic", REF_EDGE, REF_PERIOD / 2, REF_PERIOD),
            _steps("i", "i", [first, second]),
            _steps("q", "q", [q_edge]),
        ]
        levels = [("i", 0), ("q", 0)]
        wires = ("clk_logic", "i", "q")
        source_node, reference_source = "i_source", "clk_logic_source"

    lines = [
        f"* weavelock model: sampling points of the I sampler, {drive} drive",
        spice.header_text(),
        spice.netlist_include(),
        ".param shift_rise=0 shift_fall=0 q_at=0 fall_at=0",
        "vdd vdd 0 {vdd}",
        *sources,
        "xsamplers clk_logic i q i_s q_s vdd 0 samplers",
        "xbbpd i_s q_s clk_logic bb_up vdd 0 bbpd",
        "xqfd i_s q_s i clk_logic qfd_up qfd_dn vdd 0 qfd",
        *[_inverter_load(net) for net in ("bb_up", "qfd_up", "qfd_dn")],
        *[f"cw_{net} {net} 0 {{cnet}}" for net in (*wires, "i_s", "q_s", "bb_up", "qfd_up", "qfd_dn")],
        f".ic {_levels(levels + bbpd)} {qfd.start_state(START_PHASE)}",
        f".options {SAMPLER_OPTIONS[drive]}",
        f".save v(bb_up) v({source_node}) v({reference_source}) {_vectors(_recorded(SAMPLER_NODES, saves))}",
        ".control",
        *bisection_control(source_node, reference_source, saves),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Calibration runs both I edges and the Q edge close behind the first reference edge, then
# the bisection runs them as in lock (Q a quarter period after the rising I edge, the
# falling I edge at the next reference edge).
CALIBRATION_TIMES = {"q_at": 100, "fall_at": 200}
BISECTION_TIMES = {"q_at": REF_PERIOD / 4 * 1e12, "fall_at": REF_PERIOD * 1e12}


def bisection_control(source_node, reference_source, saves=()):
    """ngspice commands: a short calibration run that centres both brackets on the
    reference edges, then BISECTION_STEPS runs that each move both I edges.

    Every run prints "step <edge> <shift ps> <I at the samplers less clk_logic, ps> <I at
    its source less the reference at its source, ps> <bb_up> <half>" for each edge. Values
    cross from run to run as strings, because a vector made by let lives in the plot of
    its run.
    """
    second = REF_EDGE + REF_PERIOD
    window = {"rise": REF_EDGE - 0.3e-9, "fall": second - 0.3e-9}
    read = {"rise": REF_EDGE + REF_PERIOD / 2 + DECISION_DELAY, "fall": second + REF_PERIOD / 2 + DECISION_DELAY}

    def times(values):
        return [f"alterparam {name} = {value:g}" for name, value in values.items()]

    calibration = [
        "alterparam shift_rise = 0", "alterparam shift_fall = 0", *times(CALIBRATION_TIMES), "reset",
        f"tran 1p {REF_EDGE + 0.35e-9:.6e} 0 {SAMPLER_MAX_STEP:.3e} uic",
        "let half = v(vdd)[0] / 2",
        f"meas tran t_rise when v(i)=$&half rise=1 from={window['rise']:.4e}",
        f"meas tran t_fall when v(i)=$&half fall=1 from={window['rise']:.4e}",
        f"meas tran t_clk when v(clk_logic)=$&half rise=1 from={window['rise']:.4e}",
        "let offset_rise = (t_rise - t_clk) * 1e12",
        f"let offset_fall = (t_fall - t_clk) * 1e12 - {CALIBRATION_TIMES['fall_at']}",
    ]
    for edge in EDGES:
        calibration += [
            f"echo \"calibration {edge} $&offset_{edge}\"",
            f"let low = -offset_{edge} - {BRACKET_PS}",
            f"let high = -offset_{edge} + {BRACKET_PS}",
            f"set low_{edge} = \"$&low\"",
            f"set high_{edge} = \"$&high\"",
            f"echo \"bracket {edge} $low_{edge} $high_{edge}\"",
        ]

    step = [*times(BISECTION_TIMES)]
    for edge in EDGES:
        step += [f"let middle = ($low_{edge} + $high_{edge}) / 2",
                 f"set shift_{edge} = \"$&middle\"",
                 f"alterparam shift_{edge} = $shift_{edge}"]
    step += ["reset",
             f"tran 1p {read['fall'] + 10e-12:.6e} 0 {SAMPLER_MAX_STEP:.3e} uic",
             "let half = v(vdd)[0] / 2"]
    for edge in EDGES:
        step += [
            f"meas tran t_i when v(i)=$&half {edge}=1 from={window[edge]:.4e}",
            f"meas tran t_source when v({source_node})=$&half {edge}=1 from={window[edge]:.4e}",
            f"meas tran t_clk when v(clk_logic)=$&half rise=1 from={window[edge]:.4e}",
            f"meas tran t_ref when v({reference_source})=$&half rise=1 from={window[edge]:.4e}",
            f"meas tran bb_{edge} find v(bb_up) at={read[edge]:.6e}",
            "let offset_ps = (t_i - t_clk) * 1e12",
            "let source_ps = (t_source - t_ref) * 1e12",
            f"echo \"step {edge} $shift_{edge} $&offset_ps $&source_ps $&bb_{edge} $&half\"",
        ]
    for edge in EDGES:
        step += [f"if bb_{edge} > half", f"set high_{edge} = \"$shift_{edge}\"", "else",
                 f"set low_{edge} = \"$shift_{edge}\"", "end"]
    return [*calibration, f"repeat {BISECTION_STEPS}", *step, "end",
            "set wr_singlescale", f"wrdata last_run.txt {_vectors(_recorded(SAMPLER_NODES, saves))}"]


def run_sampler(folder, drive="divider", saves=()):
    """Bisection for both I edges; their offsets and the waveforms of the last run by node."""
    folder = Path(folder) / f"sampler_{drive}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.run(sampler_deck(drive, saves), folder, "sampler")
    result = {edge: dict(zip(("offset", "source", "width"), threshold(text, edge))) for edge in EDGES}
    nodes = _recorded(SAMPLER_NODES, saves)
    t, columns = spice.read_wrdata(folder / "last_run.txt")
    if columns.shape[1] != len(nodes):
        raise SimulationFailed(f"sampler run: {columns.shape[1]} columns, {len(nodes)} expected")
    return dict(result, t=t, wave=dict(zip(nodes, columns.T)))


def sampler_offsets(folder):
    """Sampling points of the I sampler for a rising and a falling I edge: the I crossing at
    the samplers' input, less the reference crossing at their clock input, at which bb_up flips."""
    run = run_sampler(folder)
    return run["rise"]["offset"], run["fall"]["offset"]


# waveform helpers

def edge_slopes(t, v, low, high, edge, start=-np.inf, stop=np.inf):
    """|dv/dt| of each edge whose half-way point lies in [start, stop], taken between the
    levels low and high (low < high)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not high > low:
        raise ValueError(f"levels {low} and {high} are not in order")
    middle = (low + high) / 2
    starts = waves.crossings(t, v, low if edge == "rise" else high, edge)
    ends = waves.crossings(t, v, high if edge == "rise" else low, edge)
    slopes = []
    for center in waves.crossings(t, v, middle, edge):
        if not start <= center <= stop:
            continue
        before, after = starts[starts <= center], ends[ends >= center]
        if before.size and after.size and after[0] > before[-1]:
            slopes.append((high - low) / (after[0] - before[-1]))
    if not slopes:
        raise ValueError(f"no whole {edge} edge between {low} and {high}")
    return np.array(slopes)


def causal_edge(times, before):
    """The latest of times that is earlier than before."""
    earlier = np.asarray(times)[np.asarray(times) < before]
    if earlier.size == 0:
        raise ValueError(f"no edge before {before:.6e} s")
    return earlier[-1]


def iq_skews(t, i, q, level, start, stop):
    """Q edge after each I edge of the same direction, less a quarter of the I period,
    for rising and falling edges in [start, stop]."""
    rises = waves.crossings(t, i, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising I edges in the window, at least 2 needed")
    quarter = (rises[-1] - rises[0]) / (rises.size - 1) / 4
    skews = {}
    for edge in ("rise", "fall"):
        i_edges = waves.crossings(t, i, level, edge)
        q_edges = waves.crossings(t, q, level, edge)
        values = [q_edges[q_edges > time][0] - time - quarter
                  for time in i_edges[(i_edges >= start) & (i_edges <= stop)] if np.any(q_edges > time)]
        if not values:
            raise ValueError(f"no Q {edge} edge follows an I {edge} edge in the window")
        skews[edge] = max(values, key=abs)
    return skews


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


# divider chain

CHAIN_NODES = ("vdd", "dco_out", "xtspc.q", "xtspc.qb", "div2", "xdivm.half", "xdivm.q2_half", "divm",
               "xdivq.clkb", "xdivq.master", "i", "q")
OUTPUT_NODES = ("dco_outb", "xout.mid", "spine_in", "clk_out")


def chain_deck(m, outputs=False, saves=()):
    """div_tspc2, div_m and div_ms2 driven at 4 M x 250 MHz by a source with real edges, with
    the samplers and the QFD guard input on I and Q. With outputs, a second source at the
    same frequency drives out_buffer and spine_stage as the DCO's other tap does."""
    if m not in RATIOS:
        raise ValueError(f"M must be one of {RATIOS}, got {m!r}")
    period = 1 / (4 * m * F_REF)
    code = m - 4
    stop = CHAIN_PERIODS * REF_PERIOD
    step = period / STEPS_PER_CYCLE
    nodes = _recorded(CHAIN_NODES + (OUTPUT_NODES if outputs else ()), saves)
    wires = ["dco_out", "div2", "divm", "i", "q", "ref_in", "clk_logic", "i_s", "q_s", "guard", "m1", "m0"]
    lines = [
        f"* weavelock model: divider chain at {4 * m * F_REF / 1e9:.1f} GHz, M = {m}",
        spice.header_text(),
        spice.netlist_include(),
        "vdd vdd 0 {vdd}",
        _pulse("dco", "dco_out", period, period / 2, period),
        "xtspc dco_out div2 vdd 0 div_tspc2",
        f"vm1 m1_source 0 {{{code // 2}*vdd}}\nrm1 m1_source m1 {SOURCE_OHMS}",
        f"vm0 m0_source 0 {{{code % 2}*vdd}}\nrm0 m0_source m0 {SOURCE_OHMS}",
        "xdivm div2 m1 m0 divm vdd 0 div_m",
        "xdivq divm i q vdd 0 div_ms2",
        "* reference held low, samplers precharged, as between reference edges",
        f"vref ref_in_source 0 0\nrref ref_in_source ref_in {SOURCE_OHMS}",
        "xref ref_in clk_logic vdd 0 ref_buffer",
        "xsamplers clk_logic i q i_s q_s vdd 0 samplers",
        "* the QFD guard counter's clock on I, as in benches/chain.sp",
        f"nguard_p guard i vdd vdd pmos_lvt l=20n nfin=2 {JUNCTIONS}",
        f"nguard_n guard i 0 0 nmos_lvt l=20n nfin=2 {JUNCTIONS}",
    ]
    if outputs:
        lines += [_pulse("dcob", "dco_outb", period, period / 2, period),
                  "xout dco_outb spine_in vdd 0 out_buffer",
                  "xspine spine_in clk_out vdd 0 spine_stage"]
        wires += ["dco_outb", "spine_in"]
    lines += [
        *[f"cw_{net} {net} 0 {{cnet}}" for net in wires],
        f".ic {_levels(DIVIDER_START.items())}",
        ".options method=trap",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata chain.txt {_vectors(nodes)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_chain(folder, m, outputs=False, saves=()):
    folder = Path(folder) / f"chain_m{m}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(chain_deck(m, outputs, saves), folder, "chain")
    t, columns = spice.read_wrdata(folder / "chain.txt")
    nodes = _recorded(CHAIN_NODES + (OUTPUT_NODES if outputs else ()), saves)
    if columns.shape[1] != len(nodes):
        raise SimulationFailed(f"chain M = {m}: {columns.shape[1]} columns, {len(nodes)} expected")
    return t, dict(zip(nodes, columns.T))


def divider_delays(t, wave, m, level):
    """Delay from the DCO's rising edge to the I edges it makes: the mean in all and per
    stage, the I edges in the window, and the means for rising and falling I edges.

    div_ms2 toggles I on a rising div_m output edge, which follows a falling div_tspc2 edge
    (the half-cycle latch opens while its clock is low), which follows a rising DCO edge.
    Each stage's edge is traced to the latest edge of that kind before it. The window
    starts after SETTLE_PERIODS I periods, and every I half period in it must be 2 M DCO
    periods long, or the chain is not dividing and the delays mean nothing.
    """
    dco = waves.crossings(t, wave["dco_out"], level, "rise")
    div2 = waves.crossings(t, wave["div2"], level, "fall")
    divm = waves.crossings(t, wave["divm"], level, "rise")
    i_edges = np.sort(np.concatenate([waves.crossings(t, wave["i"], level, edge) for edge in ("rise", "fall")]))
    i_edges = i_edges[i_edges >= t[0] + SETTLE_PERIODS * REF_PERIOD]
    if i_edges.size < 2:
        raise ValueError(f"M = {m}: {i_edges.size} I edges after settling, at least 2 needed")
    dco_period = np.median(np.diff(dco))
    halves = np.diff(i_edges) / (2 * m * dco_period)
    if np.any(np.abs(halves - 1) > 0.01):
        raise ValueError(f"M = {m}: I half periods of {np.round(halves * 2 * m, 2)} DCO periods, {2 * m} expected")

    rises = waves.crossings(t, wave["i"], level, "rise")
    stages = {"div_tspc2": [], "div_m": [], "div_ms2": []}
    totals = {"rise": [], "fall": []}
    for edge in i_edges:
        m_edge = causal_edge(divm, edge)
        two_edge = causal_edge(div2, m_edge)
        dco_edge = causal_edge(dco, two_edge)
        stages["div_ms2"].append(edge - m_edge)
        stages["div_m"].append(m_edge - two_edge)
        stages["div_tspc2"].append(two_edge - dco_edge)
        totals["rise" if np.any(np.isclose(rises, edge, rtol=0, atol=1e-15)) else "fall"].append(edge - dco_edge)
    if not (totals["rise"] and totals["fall"]):
        raise ValueError(f"M = {m}: the window needs a rising and a falling I edge")
    stages = {name: float(np.mean(values)) for name, values in stages.items()}
    directions = {edge: float(np.mean(values)) for edge, values in totals.items()}
    return sum(stages.values()), stages, i_edges, directions


# netlists: the devices of a deck, flattened, and the stage that drives a net

SUPPLIES = ("vdd", "0")


def _cards(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.strip())
    return cards


def parse_cells(text):
    """Leaf subcircuits as {name: (ports, elements)}, an element being (kind, name, nets, rest)
    with kind "n" (four-terminal device) or "c" (capacitor)."""
    cells, current = {}, None
    for card in _cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 3:
                raise ValueError(f"subcircuit line without ports: {card!r}")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            kind = keyword[0]
            if kind == "n" and len(words) >= 6:
                current[2].append(("n", words[0], words[1:5], " ".join(words[5:])))
            elif kind == "c" and len(words) >= 4:
                current[2].append(("c", words[0], words[1:3], " ".join(words[3:])))
            else:
                raise ValueError(f"element the noise decks cannot copy, in {current[0]}: {card!r}")
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return cells


def flatten(deck, cells):
    """Devices and capacitors of a deck's top level and of its instances, with nets named as
    ngspice names them (instance.node inside a cell, 0 for ground)."""
    elements = []
    for card in _cards(deck):
        words = card.split()
        kind = words[0][0].lower()
        if card.startswith("."):
            continue
        if kind == "x":
            instance, nets, cell = words[0].lower(), words[1:-1], words[-1]
            if cell not in cells:
                raise ValueError(f"cell {cell} of {instance} is not in the netlist")
            ports, inner = cells[cell]
            if len(ports) != len(nets):
                raise ValueError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
            mapping = dict(zip(ports, nets))
            for element_kind, name, element_nets, rest in inner:
                named = [mapping.get(net, f"{instance}.{net}".lower()) for net in element_nets]
                elements.append((element_kind, f"{instance}.{name}".lower(), named, rest))
        elif kind == "n" and len(words) >= 6:
            elements.append(("n", words[0].lower(), words[1:5], " ".join(words[5:])))
        elif kind == "c" and len(words) >= 4:
            elements.append(("c", words[0].lower(), words[1:3], " ".join(words[3:])))
    return [(kind, name, ["0" if net.lower() in ("0", "gnd", "vss") else net.lower() for net in nets], rest)
            for kind, name, nets, rest in elements]


def channel_group(elements, net, stops=()):
    """Devices joined to net through drains and sources, the supplies and stops ending the
    search, and the nets inside that group."""
    devices = [element for element in elements if element[0] == "n"]
    nets, group, frontier = {net}, [], [net]
    while frontier:
        current = frontier.pop()
        for device in devices:
            drain, _, source, _ = device[2]
            if device not in group and current in (drain, source):
                group.append(device)
                for end in (drain, source):
                    if end not in SUPPLIES and end not in stops and end not in nets:
                        nets.add(end)
                        frontier.append(end)
    if not group:
        raise ValueError(f"no device drives {net}")
    return group, nets


def stage_plan(elements, output, inputs, stops=()):
    """The stage driving output: its devices, the gate loads on its nets, its capacitors, and
    every other net it needs held (gates outside the stage, the channels and bodies of the
    loads, and the stops, where the stage is cut from what lies beyond)."""
    group, inside = channel_group(elements, output, stops)
    loads = [element for element in elements
             if element[0] == "n" and element not in group and element[2][1] in inside]
    capacitors = [element for element in elements
                  if element[0] == "c" and any(net in inside for net in element[2])]
    held = {net for device in group for net in device[2]} | {net for device in loads for net in device[2]}
    held |= {net for capacitor in capacitors for net in capacitor[2]}
    held -= inside | set(SUPPLIES) | set(inputs)
    return dict(devices=group, loads=loads, capacitors=capacitors, inside=inside, held=sorted(held))


# noise at the switching points

# Each stage on an edge path: the transient it is read from, its output, the input swept to
# put that output half way, and the output's edge direction on the path. Clocked stages are
# swept on their data input with the clock held at its level at the crossing.
STAGES = {
    "ref_buffer.1": ("sampler", "xref.mid", "ref_in", ("fall",)),
    "ref_buffer.2": ("sampler", "clk_logic", "xref.mid", ("rise",)),
    "samplers.i_c": ("sampler", "xsamplers.i_c", "i", ("rise", "fall")),
    "samplers.i_b": ("sampler", "xsamplers.i_b", "xsamplers.i_c", ("rise", "fall")),
    "samplers.i_a": ("sampler", "xsamplers.i_a", "xsamplers.i_g", ("rise", "fall")),
    "div_tspc2.q": ("chain", "xtspc.q", "xtspc.b", ("fall",)),
    "div_tspc2.qb": ("chain", "xtspc.qb", "xtspc.q", ("rise",)),
    "div_tspc2.out": ("chain", "div2", "xtspc.qb", ("fall",)),
    "div_m.half": ("chain", "xdivm.half", "xdivm.q2", ("rise",)),
    "div_m.q2_half": ("chain", "xdivm.q2_half", "xdivm.half", ("fall",)),
    "div_m.out": ("chain", "divm", "xdivm.q2_half", ("rise",)),
    "div_ms2.clkb": ("chain", "xdivq.clkb", "divm", ("fall",)),
    "div_ms2.master": ("chain", "xdivq.master", "xdivq.slave", ("rise", "fall")),
    "div_ms2.i": ("chain", "i", "xdivq.master", ("rise", "fall")),
    "out_buffer.1": ("chain", "xout.mid", "dco_outb", ("rise",)),
    "out_buffer.2": ("chain", "spine_in", "xout.mid", ("fall",)),
    "spine_stage": ("chain", "clk_out", "spine_in", ("rise",)),
}
# The sense amplifier in its integrating phase: the clock high, the pair drains taking the
# difference while the outputs, held at their levels at the decision, are still precharged.
SENSE = ("xsamplers.int_i", "xsamplers.inr_i")
SENSE_STOPS = ("xsamplers.set_i", "xsamplers.rst_i")
SENSE_INPUTS = ("xsamplers.i_b", "xsamplers.i_a", "clk_logic")
BLOCKS = {
    "divider": [name for name in STAGES if name.startswith("div")],
    "sampler": ["samplers.i_c", "samplers.i_b", "samplers.i_a", "samplers.sense"],
    "ref_buffer": ["ref_buffer.1", "ref_buffer.2"],
    "output": ["out_buffer.1", "out_buffer.2", "spine_stage"],
}


def stage_plans(deck, cells, source):
    """Plans of the stages read from one transient, and the nets that transient must record."""
    elements = flatten(deck, cells)
    plans = {name: stage_plan(elements, output, [swept])
             for name, (origin, output, swept, _) in STAGES.items() if origin == source}
    if source == "sampler":
        plans["samplers.sense"] = stage_plan(elements, SENSE[0], SENSE_INPUTS, SENSE_STOPS)
        if SENSE[1] not in plans["samplers.sense"]["inside"]:
            raise ValueError("the two sides of the sense amplifier are not one stage")
    nets = {net for plan in plans.values() for net in plan["held"]}
    nets |= {STAGES[name][1] for name in plans if name in STAGES}
    nets |= {STAGES[name][2] for name in plans if name in STAGES}
    return plans, sorted(nets | set(SENSE_INPUTS if source == "sampler" else ()))


def _net(net):
    return net.replace(".", "_")


def noise_deck(name, plan, levels, vdd_level, swept=None, output=None, balanced=None):
    """One stage with its gate loads, every net outside it held at its transient level.

    A stage with swept is biased by sweeping that input until output sits half way; the
    noise is then taken at output and referred to the swept input. The sense amplifier
    (balanced, the common level of its pair inputs) has both inputs held at that level
    and its noise taken between its two sides, referred to the pair input i_b.
    """
    lines = [f"* weavelock model: noise of {name} at its switching point", spice.header_text(),
             "vdd vdd 0 {vdd}"]
    for kind, element, nets, rest in plan["devices"] + plan["loads"] + plan["capacitors"]:
        lines.append(f"{kind.upper()}{_net(element)} {' '.join(_net(net) for net in nets)} {rest}")
    for net in plan["held"]:
        if net not in levels:
            raise ValueError(f"{name}: no transient level for {net}")
        lines.append(f"vhold_{_net(net)} {_net(net)} 0 dc {levels[net]:.6f}")
    half = vdd_level / 2
    if balanced is None:
        probe = f"v({_net(output)})"
        lines.append(f"vsweep {_net(swept)} 0 dc 0 ac 1")
        bias = [f"dc vsweep 0 {vdd_level:.6f} {SWEEP_STEP}",
                f"meas dc trip when {probe}={half:.6f} cross=1",
                "set trip = \"$&trip\"",
                "alter vsweep dc = $trip",
                "op",
                f"echo \"bias $trip $&{probe} {half:.6f}\""]
    else:
        probe = f"v({_net(SENSE[0])},{_net(SENSE[1])})"
        lines.append(f"vsweep {_net(SENSE_INPUTS[0])} 0 dc {balanced:.6f} ac 1")
        lines.append(f"vhold_{_net(SENSE_INPUTS[1])} {_net(SENSE_INPUTS[1])} 0 dc {balanced:.6f}")
        lines.append(f"vhold_{_net(SENSE_INPUTS[2])} {_net(SENSE_INPUTS[2])} 0 dc {vdd_level:.6f}")
        bias = ["op", f"echo \"bias {balanced:.6f} $&v({_net(SENSE[0])}) $&v({_net(SENSE[1])})\""]
    lines += [
        ".options sparse",
        ".control",
        *bias,
        f"noise {probe} vsweep dec {NOISE_POINTS} {NOISE_LOW:.3e} {NOISE_HIGH:.3e}",
        "setplot noise1",
        "set wr_singlescale",
        "wrdata noise.txt onoise_spectrum inoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


BIAS_LINE = re.compile(r"(?m)^bias\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def run_noise(folder, name, deck, tolerance):
    """Run a noise deck; check its bias line (the two last values within tolerance) and
    return frequency, output and input noise densities."""
    folder = Path(folder) / f"noise_{name.replace('.', '_')}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.run(deck, folder, "noise")
    lines = BIAS_LINE.findall(text)
    if len(lines) != 1:
        raise SimulationFailed(f"{name}: {len(lines)} bias lines in the log, one expected")
    try:
        _, first, second = (float(value) for value in lines[0])
    except ValueError:
        raise SimulationFailed(f"{name}: unparsed bias line {lines[0]}") from None
    if not abs(first - second) <= tolerance:
        raise SimulationFailed(f"{name}: biased at {first:.4f} V against {second:.4f} V")
    frequency, columns = spice.read_wrdata(folder / "noise.txt")
    if columns.shape[1] != 2:
        raise SimulationFailed(f"{name}: {columns.shape[1]} noise columns, 2 expected")
    return frequency, columns[:, 0], columns[:, 1]


def band_power(frequency, density, low, high):
    """Integral of density squared (V/sqrt(Hz) in, V^2 out) from low to high, each interval
    taken as a power law between its end points, as ngspice integrates noise."""
    frequency = waves._array("frequency", frequency, 2)
    density = waves._array("density", density, 2)
    if frequency.size != density.size:
        raise ValueError("frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    if not (frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise ValueError(f"band {low:.3g} to {high:.3g} Hz lies outside {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    grid = np.unique(np.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    total = 0.0
    for f0, f1, p0, p1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return float(total)


def corner_frequency(frequency, gain):
    """First frequency at which gain has fallen 3 dB below its value at the lowest frequency,
    interpolated on a log scale; the top frequency when it never does."""
    frequency = waves._array("frequency", frequency, 2)
    gain = waves._array("gain", gain, 2)
    if frequency.size != gain.size:
        raise ValueError("frequency and gain differ in length")
    if gain[0] <= 0:
        raise ValueError("no gain at the lowest frequency")
    limit = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < limit)
    if below.size == 0:
        return float(frequency[-1])
    k = below[0]
    if k == 0:
        return float(frequency[0])
    share = (gain[k - 1] - limit) / (gain[k - 1] - gain[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def edge_jitter(frequency, density, slope, low, high):
    """rms time error of an edge: the noise voltage over the band, over the edge's slope."""
    slope = waves._scalar("slope", slope, positive=True)
    return math.sqrt(band_power(frequency, density, low, high)) / slope


def quadrature(values):
    values = [waves._scalar("jitter", value) for value in values]
    if not values:
        raise ValueError("no values to add")
    return math.sqrt(sum(value ** 2 for value in values))


def levels_at(t, wave, time, nets):
    return {net: float(np.interp(time, t, wave[net])) for net in nets}


def path_edges(t, v, level, directions, start, stop):
    """Half-way crossings of v in [start, stop] in the given directions, earliest first."""
    edges = [(time, edge) for edge in directions for time in waves.crossings(t, v, level, edge)
             if start <= time <= stop]
    if not edges:
        raise ValueError(f"no {'/'.join(directions)} edge in the window")
    return sorted(edges)


# the measurement

NOTES = {
    "sampler_offset_s": "I crossing at the samplers' input less the reference crossing at their clock input "
                        "(clk_logic), both half way, at which bb_up flips; no mismatch. The reference comes "
                        "from a 100 ohm source with 20 ps edges through ref_buffer, I from div_ms2 driven "
                        "through 100 ohm, and the samplers drive the BBPD and QFD as in the loop. A rising I "
                        "edge with Q low is taken at the first reference edge and a falling one with Q high "
                        "at the second. With I from div_ms2 its source is the samplers' input, so these are "
                        "also the offsets between the nodes the loop bench uses for its phase error, and the "
                        "ones the model uses. The ref_source figures take the reference at its source, ahead "
                        "of ref_buffer, instead. sampler_bracket_s is the larger span of I crossings between "
                        "the two runs that bound a final bracket of 0.08 ps.",
    "iq_skew_s": "Q edge less a quarter of the I period after each I edge of the same direction, at the "
                 "outputs of div_ms2, M = 5, the chain fed at 5.0 GHz by a source with 20 ps edges through "
                 "100 ohm; the largest in magnitude, sign kept.",
    "divider_delay_s": "From the half-way crossing of the rising edge at the div_tspc2 input (the node the DCO's "
                       "out drives) to the I edge it makes at the samplers' input, mean over the rising and "
                       "falling I edges after one I period (each direction apart in divider_delay_rise_s "
                       "and divider_delay_fall_s, the falling one 3 to 7 ps longer); the chain is fed by a source with 20 ps edges "
                       "through 100 ohm at 4 M x 250 MHz, not by the DCO. The reference is held low, so the "
                       "samplers load I without kickback.",
    "jitter": "Estimates from simulated device noise, not measured jitter. Each stage on the edge path is "
              "swept on its data input until its output sits half way, every other net held at its level "
              "in the transient at that output's crossing, and loaded by the gates on its nets. Its output "
              "noise from 10 kHz to 1 THz (the stage's own pole ends the band) over the slope of its edge "
              "(30 to 70%, the slower of the path's edges in the transient) gives rms jitter per edge. "
              "Biasing at half way holds the output at the full small-signal gain for the whole band, which "
              "overstates the noise that one edge collects. Flicker is included from 10 kHz and counted as if "
              "it were white from edge to edge. Stages add in quadrature.",
    "jitter_divider_s": "div_tspc2 (q, qb, out), div_m (half, q2_half, out) and div_ms2 (clkb, master, i), per I "
                        "edge, slopes from the M = 5 chain; div_ms2's clock pass gate counts with the div_m "
                        "output that drives it. The DCO, div_tspc2's b node (precharged and discharged by "
                        "the clock) and the source resistance are left out.",
    "jitter_sampler_s": "Input-referred at the decision: the split inverters (i_c and i_b on the true side, i_a "
                        "on the complement), each counted at half its time error because it moves one side of "
                        "the comparison, and the sense amplifier in its integrating phase (both pair inputs at "
                        "their crossing level, clock high, set_i and rst_i held at their mean level at the "
                        "decision), its noise between the pair's drains referred to the pair input, integrated "
                        "up to its own 3 dB corner (sense_band_hz, never above 1 / (2 x the 10 to 90% rise of "
                        "clk_logic)) and divided by the slope of i_b - i_a. Regeneration is left out. The "
                        "Q channel and the retiming in the BBPD are left out, because they do not move the "
                        "decision on an I edge.",
    "jitter_ref_buffer_s": "Both ref_buffer stages on the rising (sampling) edge, from the transient of the "
                           "sampler run; the reference source and its 100 ohm are left out.",
    "jitter_output_s": "out_buffer's two stages and spine_stage for a rising edge at the spine output, fed at "
                       "5.0 GHz by a source with 20 ps edges through 100 ohm in place of the DCO's tap.",
}


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _collect(futures, pool):
    try:
        return {key: future.result() for key, future in futures.items()}
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise


def stage_bias(t, wave, output, directions, start, stop, half, nets):
    """Levels of nets at the first path crossing of output in [start, stop], and the slowest
    30 to 70% slope of output over the path edges there."""
    top = 2 * half
    time, _ = path_edges(t, wave[output], half, directions, start, stop)[0]
    slopes = [slope for edge in directions
              for slope in _slopes_or_none(t, wave[output], 0.3 * top, 0.7 * top, edge, start, stop)]
    if not slopes:
        raise ValueError(f"no path edge of {output} in the window")
    return levels_at(t, wave, time, nets), min(slopes)


def _slopes_or_none(t, v, low, high, edge, start, stop):
    try:
        return list(edge_slopes(t, v, low, high, edge, start, stop))
    except ValueError:
        return []


def measure(folder):
    """Sampler offsets, I/Q skew, divider delays and stage jitter at the current corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = _cpu_seconds()
    cells = parse_cells(spice.netlist_path().read_text())
    sampler_plans, sampler_saves = stage_plans(sampler_deck(), cells, "sampler")
    chain_plans, chain_saves = stage_plans(chain_deck(5, outputs=True), cells, "chain")

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {"sampler": pool.submit(run_sampler, folder, "divider", sampler_saves)}
        futures |= {m: pool.submit(run_chain, folder, m, m == 5, chain_saves if m == 5 else ()) for m in RATIOS}
        runs = _collect(futures, pool)

    # sampler offsets
    sampler = runs["sampler"]
    rise, fall = sampler["rise"], sampler["fall"]
    t_sampler, wave_sampler = sampler["t"], sampler["wave"]
    top = float(wave_sampler["vdd"][0])
    half = top / 2

    # divider delays and I/Q skew
    delays, stage_delays, edge_delays = {}, {}, {"rise": {}, "fall": {}}
    for m in RATIOS:
        t, wave = runs[m]
        total, stages, i_edges, directions = divider_delays(t, wave, m, half)
        delays[str(m)] = total
        stage_delays[str(m)] = stages
        for edge in EDGES:
            edge_delays[edge][str(m)] = directions[edge]
        if m == 5:
            skews = iq_skews(t, wave["i"], wave["q"], half, i_edges[0], t[-1])
    t_chain, wave_chain = runs[5]

    # stage biases and slopes
    biases, slopes = {}, {}
    settle = t_chain[0] + SETTLE_PERIODS * REF_PERIOD
    decisions = {edge: (time - 0.3e-9, time + 0.3e-9) for edge, time in (("rise", REF_EDGE), ("fall", REF_EDGE + REF_PERIOD))}
    decision = decisions["rise"]
    for name, plan in chain_plans.items():
        _, output, _, directions = STAGES[name]
        biases[name], slopes[name] = stage_bias(t_chain, wave_chain, output, directions, settle, t_chain[-1],
                                                half, plan["held"])
    for name, plan in sampler_plans.items():
        if name == "samplers.sense":
            continue
        _, output, _, directions = STAGES[name]
        biases[name], slope = stage_bias(t_sampler, wave_sampler, output, directions, *decision, half, plan["held"])
        if name.startswith("samplers"):
            slope = min(slope, stage_bias(t_sampler, wave_sampler, output, directions, *decisions["fall"], half, [])[1])
        slopes[name] = slope

    # sense amplifier at the crossing of its two inputs
    difference = wave_sampler["xsamplers.i_b"] - wave_sampler["xsamplers.i_a"]
    crossing = path_edges(t_sampler, difference, 0.0, ("rise",), *decision)[0][0]
    balanced = float(np.interp(crossing, t_sampler, wave_sampler["xsamplers.i_b"]))
    biases["samplers.sense"] = levels_at(t_sampler, wave_sampler, crossing, sampler_plans["samplers.sense"]["held"])
    precharged = np.mean([biases["samplers.sense"][net] for net in SENSE_STOPS])
    biases["samplers.sense"].update({net: float(precharged) for net in SENSE_STOPS})
    slopes["samplers.sense"] = min(min(edge_slopes(t_sampler, difference, -0.2 * top, 0.2 * top, edge, *decisions[edge]))
                                   for edge in EDGES)
    clock = edge_slopes(t_sampler, wave_sampler["clk_logic"], 0.1 * top, 0.9 * top, "rise", *decision)
    aperture = 0.8 * top / min(clock)

    # noise runs
    plans = sampler_plans | chain_plans
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {}
        for name, plan in plans.items():
            if name == "samplers.sense":
                deck = noise_deck(name, plan, biases[name], top, balanced=balanced)
                futures[name] = pool.submit(run_noise, folder, name, deck, 0.01)
            else:
                _, output, swept, _ = STAGES[name]
                deck = noise_deck(name, plan, biases[name], top, swept=swept, output=output)
                futures[name] = pool.submit(run_noise, folder, name, deck, 0.01)
        spectra = _collect(futures, pool)

    jitter = {}
    for name, (frequency, output_density, input_density) in spectra.items():
        if name == "samplers.sense":
            corner = corner_frequency(frequency, output_density / input_density)
            sense_band = min(corner, 1 / (2 * aperture))
            jitter[name] = edge_jitter(frequency, input_density, slopes[name], NOISE_LOW, sense_band)
        else:
            jitter[name] = edge_jitter(frequency, output_density, slopes[name], NOISE_LOW, NOISE_HIGH)
    split = [jitter[name] / 2 for name in ("samplers.i_c", "samplers.i_b", "samplers.i_a")]

    return {
        "sampler_offset_rise_s": rise["offset"],
        "sampler_offset_fall_s": fall["offset"],
        "sampler_offset_ref_source_rise_s": rise["source"],
        "sampler_offset_ref_source_fall_s": fall["source"],
        "sampler_bracket_s": max(rise["width"], fall["width"]),
        "iq_skew_s": float(worst(skews.values())),
        "iq_skew_rise_s": float(skews["rise"]),
        "iq_skew_fall_s": float(skews["fall"]),
        "divider_delay_s": delays,
        "divider_delay_rise_s": edge_delays["rise"],
        "divider_delay_fall_s": edge_delays["fall"],
        "divider_stage_delay_s": stage_delays,
        "jitter_divider_s": quadrature(jitter[name] for name in BLOCKS["divider"]),
        "jitter_sampler_s": quadrature(split + [jitter["samplers.sense"]]),
        "jitter_ref_buffer_s": quadrature(jitter[name] for name in BLOCKS["ref_buffer"]),
        "jitter_output_s": quadrature(jitter[name] for name in BLOCKS["output"]),
        "jitter_stage_s": jitter,
        "stage_slope_v_per_s": slopes,
        "sampler_aperture_s": aperture,
        "sense_band_hz": sense_band,
        "notes": NOTES,
        "cpu_minutes": (_cpu_seconds() - started) / 60,
    }


def table_offsets(folder):
    """The sampler table's set-up of doc/blocks/detectors.rst: reference and I straight from
    sources, offsets at the sources and at the samplers' inputs."""
    run = run_sampler(folder, "sources")
    return {"sources_rise_s": run["rise"]["source"], "sources_fall_s": run["fall"]["source"],
            "inputs_rise_s": run["rise"]["offset"], "inputs_fall_s": run["fall"]["offset"]}


def main():
    import argparse
    import json

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default runs/blocks_path/CORNER)")
    parser.add_argument("--table", action="store_true", help="only the set-up of the sampler table in detectors.rst")
    parser.add_argument("--offsets", action="store_true", help="only the sampler offsets")
    arguments = parser.parse_args()
    folder = Path(arguments.folder) if arguments.folder else spice.run_folder("blocks_path")
    started = _cpu_seconds()
    if arguments.table:
        result = table_offsets(folder)
    elif arguments.offsets:
        result = dict(zip(("sampler_offset_rise_s", "sampler_offset_fall_s"), sampler_offsets(folder)))
    else:
        result = measure(folder)
    result["cpu_minutes"] = (_cpu_seconds() - started) / 60
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    spice.bench_entry(main, "blocks_path")
