"""DCO parameters for the phase-domain model, measured on the transistors at the current corner."""

import math
import resource
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from .. import measure as waves
from .. import spice
from ..benches import dco
from .analog import log_spline

# Tuning table: every 18th band, band 63, and the band of each target, with the bands between
# interpolated (analog.log_spline). A grid band runs paced by the grid band below it, which can be
# up to 60% slower, so the grid takes 84 steps a paced cycle to keep 50 steps a cycle. A target band
# is paced from its own interpolated period.
TABLE_SPACING = 18
GRID_STEPS_PER_CYCLE = 84
TARGET_STEPS_PER_CYCLE = 52
MIN_STEPS_PER_CYCLE = 50

# proportional step at each target's code, with the divider ratio that target uses
TARGET_RATIOS = {"4g0": 4, "5g0": 5, "6g0": 6}
# temperature points either side of the corner's, at the 5.0 GHz code
TEMPERATURE_STEP = 15.0

# kick run: one kick every KICK_CYCLES, taking the three ring nodes in turn, 24 single kicks in all
RING = ("ring1", "ring2", "ring3")
KICKS_PER_NODE = 8
KICK_CYCLES = 2
KICK_SETTLE_CYCLES = 1
KICK_STEPS_PER_CYCLE = 200
# The ring settles to within 1 fs of its period in 3 cycles from uic at typical, and a free period
# that moves by more than SETTLED fails the run.
START_CYCLES = 4
FREE_CYCLES = 4
SETTLED = 1e-4
# 3 fC is 1 to 1.5% of a ring node's charge swing (190 to 260 fC at typical).
KICK_CHARGE = 3e-15
KICK_WIDTH = 2e-12
KICK_RAMP = 0.5e-12

# stage noise, fitted as white plus 1/f over this range. Above 10 GHz the density of a device that
# is off rises (up to six times from 1 to 100 GHz at the fast corner, six decades below a device
# that is on), which the fit cannot follow.
NOISE_START = 1e3
NOISE_STOP = 1e10
NOISE_POINTS_PER_DECADE = 5
NOISE_MISFIT = 0.2
# The whole cell's noise into a held ring node rises above a few GHz, where the band switches' loads
# pass their noise straight through (up to 23% over the fit at 10 GHz, fast), so it is fitted below this.
CELL_NOISE_FIT_STOP = 2.5e9

READING_OFFSET = 1e6


def _cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _array(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} must be a list of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


# band table

def table_grid():
    return sorted(set(range(0, dco.BANDS, TABLE_SPACING)) | {dco.BANDS - 1})


def band_frequencies(bands, frequencies, count=dco.BANDS):
    """Every band's frequency, log(f) interpolated in band between the measured bands as the model does."""
    bands = _array("bands", bands, 2)
    frequencies = _array("frequencies", frequencies, 2)
    if bands.size != frequencies.size:
        raise ValueError("bands and frequencies differ in length")
    if np.any(frequencies <= 0):
        raise ValueError("a table frequency is negative or zero")
    if np.any(np.diff(bands) <= 0) or np.any(bands != np.round(bands)):
        raise ValueError("table bands must be whole numbers in ascending order")
    if bands[0] != 0 or bands[-1] != count - 1:
        raise ValueError(f"the table must run from band 0 to band {count - 1}")
    _, table = log_spline(bands, frequencies)
    if np.any(np.diff(table) <= 0):
        raise ValueError("the interpolated band table does not ascend")
    return table


def target_bands(f_low, f_high, targets):
    """The band code_for picks for each target."""
    return sorted({dco.code_for(f_low, f_high, target)[0] for target in targets})


def refine_control(half, bands, estimate_low, estimate_high):
    """Sweep of the listed bands, each paced from its own interpolated periods."""
    lines = []
    for band in bands:
        seed = (1 / estimate_low[band], 1 / estimate_high[band])
        lines += dco.sweep_control(half, [band], TARGET_STEPS_PER_CYCLE, seed)
    return lines


def fewest_steps(grid, low, high, targets=(), estimate_low=None, estimate_high=None):
    """Fewest time steps a cycle among the table runs, from the pace each run took and the frequency
    it measured. low and high map band to frequency at fine 0 and 1023."""
    steps = [1 / low[grid[0]] / dco.FIRST_STEP, GRID_STEPS_PER_CYCLE * low[grid[0]] / high[grid[0]]]
    for below, band in zip(grid, grid[1:]):
        steps += [GRID_STEPS_PER_CYCLE * low[below] / low[band], GRID_STEPS_PER_CYCLE * high[below] / high[band]]
    for band in targets:
        steps += [TARGET_STEPS_PER_CYCLE * estimate_low[band] / low[band],
                  TARGET_STEPS_PER_CYCLE * estimate_high[band] / high[band]]
    return min(steps)


def measured_code(bands, f_low, f_high, target):
    """code_for among the measured bands alone."""
    full_low = np.full(dco.BANDS, np.nan)
    full_high = np.full(dco.BANDS, np.nan)
    full_low[list(bands)] = f_low
    full_high[list(bands)] = f_high
    return dco.code_for(full_low, full_high, target)


def measure_table(folder, vdd):
    half = f"{vdd / 2:.4f}"
    low, high = {}, {}

    def read(bands):
        for band in bands:
            low[band], _ = dco.read_run(folder, dco.run_name(band, 0), vdd, dco.SWEEP_CYCLES)
            high[band], _ = dco.read_run(folder, dco.run_name(band, dco.FINE_TOP), vdd, dco.SWEEP_CYCLES)

    grid = table_grid()
    spice.run(dco.deck(dco.sweep_control(half, grid, GRID_STEPS_PER_CYCLE)), folder, "table_grid")
    read(grid)

    estimate_low = band_frequencies(grid, [low[b] for b in grid])
    estimate_high = band_frequencies(grid, [high[b] for b in grid])
    extra = [b for b in target_bands(estimate_low, estimate_high, dco.TARGETS.values()) if b not in low]
    if extra:
        spice.run(dco.deck(refine_control(half, extra, estimate_low, estimate_high)), folder, "table_targets")
        read(extra)

    fewest = fewest_steps(grid, low, high, extra, estimate_low, estimate_high)
    if fewest < MIN_STEPS_PER_CYCLE:
        raise spice.SimulationFailed(f"a band table run took {fewest:.1f} steps a cycle, "
                                     f"{MIN_STEPS_PER_CYCLE} at least are needed")
    bands = sorted(low)
    return bands, [low[b] for b in bands], [high[b] for b in bands], fewest


# proportional step, supply and temperature

def corner_temperature(header):
    """The .temp of a deck header."""
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0].lower() in (".temp", ".options") and words[-2].lower() in (".temp", "temp"):
            return float(words[-1])
    raise spice.SimulationFailed("the deck header sets no .temp")


def temperature_control(band, fine, temperature, name, cycles):
    """One run at another temperature. The option goes after the reset of set_codes, which would
    restore the header's .temp."""
    stop = (dco.SETTLE_CYCLES + cycles + 1.5) / dco.TARGETS["5g0"]
    return dco.set_codes(band, fine, 0) + [f"option temp={temperature:g}",
                                           f"tran {dco.PROP_STEP} {stop:.4e} 0 {dco.PROP_STEP} uic",
                                           f"wrdata {name} v(out) i(vdco)"]


def unit_select(netlist_text):
    """Whether the dco cell chooses its proportional unit from m (ports m1 and m0)."""
    head = dco.dco_subckt(netlist_text).split("\n+")
    ports = " ".join(head).split("\n")[0].split()
    return "m0" in ports and "m1" in ports


def measure_codes(folder, vdd, codes, temperature):
    """Frequency, power and beta at each code of codes (key: (band, fine)), with the m of its own
    target, and at the 5.0 GHz code the supply sensitivity and the temperature coefficient, in one
    deck."""
    control = []
    for key, (band, fine) in codes.items():
        runs = [(f"{key}_{name}", bb, level) for name, bb, level in dco.PROP_RUNS]
        control += dco.code_control(band, fine, runs, dco.TARGETS[key])
    band, fine = codes["5g0"]
    control += dco.code_control(band, fine, dco.SUPPLY_RUNS, cycles=dco.SUPPLY_CYCLES)
    for name, sign in (("temperature_low", -1), ("temperature_high", 1)):
        control += temperature_control(band, fine, temperature + sign * TEMPERATURE_STEP, name, dco.SUPPLY_CYCLES)
    control.append(f"option temp={temperature:g}")
    spice.run(dco.deck(control), folder, "codes")

    results = {}
    for key in codes:
        loaded, power = dco.read_run(folder, f"{key}_prop_bb0", vdd, dco.PROP_CYCLES)
        released, _ = dco.read_run(folder, f"{key}_prop_bb1", vdd, dco.PROP_CYCLES)
        results[key] = {"f": loaded, "beta": (released - loaded) / loaded, "power_mw": power}
    step = dco.SUPPLY_STEP
    f_low, _ = dco.read_run(folder, "supply_low", vdd * (1 - step), dco.SUPPLY_CYCLES)
    f_high, _ = dco.read_run(folder, "supply_high", vdd * (1 + step), dco.SUPPLY_CYCLES)
    results["5g0"]["supply"] = dco.supply_sensitivity(f_low, results["5g0"]["f"], f_high)
    cold, _ = dco.read_run(folder, "temperature_low", vdd, dco.SUPPLY_CYCLES)
    hot, _ = dco.read_run(folder, "temperature_high", vdd, dco.SUPPLY_CYCLES)
    results["5g0"]["temperature"] = temperature_coefficient(cold, hot)
    return results


def temperature_coefficient(cold, hot, step=TEMPERATURE_STEP):
    """d ln f / dT per degree from runs step below and above the corner's temperature."""
    if min(cold, hot) <= 0 or step <= 0:
        raise ValueError("the temperature coefficient needs positive frequencies and step")
    return math.log(hot / cold) / (2 * step)


# impulse sensitivity

def kick_plan(first, period):
    """Kick centres, nodes and charges. KICKS_PER_NODE kicks on each node, the nodes in turn and
    the phase moving on by 1/KICKS_PER_NODE of a cycle every three kicks, then one kick of twice
    the charge on ring1 at the phase of the first."""
    plan = []
    for index in range(KICKS_PER_NODE * len(RING)):
        slot = index // len(RING)
        time = first + (index * KICK_CYCLES + slot / KICKS_PER_NODE) * period
        plan.append((time, RING[index % len(RING)], KICK_CHARGE))
    # one slot later than the next in turn, so that the last single kick has settled
    plan.append((first + (len(plan) + 1) * KICK_CYCLES * period, RING[0], 2 * KICK_CHARGE))
    return plan


def kick_sources(plan):
    """One current source a ring node, each kick a trapezoid of KICK_WIDTH times its peak in charge."""
    lines = []
    for node in RING:
        points = ["0 0"]
        for centre, target, charge in plan:
            if target != node:
                continue
            peak = charge / KICK_WIDTH
            start = centre - (KICK_WIDTH + KICK_RAMP) / 2
            for time, value in ((start, 0), (start + KICK_RAMP, peak), (start + KICK_WIDTH, peak),
                                (start + KICK_WIDTH + KICK_RAMP, 0)):
                points.append(f"{time:.9e} {value:.6e}")
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def ring_edges(t, voltages, level):
    """Crossings of level by each ring node, rising and falling: six kinds of edge."""
    return [waves.crossings(t, v, level, edge) for v in voltages for edge in waves.EDGES]


def kick_shifts(edge_sets, kicks, settle, start, guard=0.0):
    """Free-running period and the step in edge time that each kick leaves.

    edge_sets holds the times of each kind of edge, every one from the start of the run, so that
    the index counts cycles. The edges between start and the first kick give the free-running
    period and each kind's offset (t = i * period + b[kind]). The settled edges after each kick,
    those from settle after it to guard before the next, give that segment's offset a[segment]
    as their mean lag behind the free-running grid. Returns the period, the shifts
    a[k + 1] - a[k] with a[0] = 0, each kick's phase in rad after a rising edge of the first
    kind, and the rms spread of the settled edges about their segment's offset.
    """
    kicks = _array("kicks", kicks)
    settle, guard = float(settle), float(guard)
    if settle <= 0 or guard < 0 or np.any(np.diff(kicks) <= settle + guard):
        raise ValueError("kicks must ascend, further apart than the settling time")
    if kicks[0] <= start:
        raise ValueError("the first kick falls before the start of the free run")

    # free run: one period and an offset per kind of edge
    rows, times, kinds, later = [], [], len(edge_sets), []
    for kind, edges in enumerate(edge_sets):
        edges = _array(f"edge set {kind}", edges, 2)
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"edge set {kind} is not in ascending order")
        index = np.arange(edges.size)
        free = (edges >= start) & (edges < kicks[0] - guard)
        for i in np.flatnonzero(free):
            row = np.zeros(1 + kinds)
            row[0] = i
            row[1 + kind] = 1
            rows.append(row)
            times.append(edges[i])
        segment = np.searchsorted(kicks, edges, side="right")
        settled = (segment > 0) & (edges >= kicks[np.maximum(segment - 1, 0)] + settle)
        settled &= (segment == kicks.size) | (edges < kicks[np.minimum(segment, kicks.size - 1)] - guard)
        later.append((kind, index[settled], edges[settled], segment[settled]))
    if len(rows) < kinds + 2:
        raise ValueError("too few free-running edges before the first kick")
    matrix = np.array(rows)
    times = np.array(times)
    origin = times.min()
    solution, _, rank, _ = np.linalg.lstsq(matrix, times - origin, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the free run does not hold every kind of edge")
    period, offsets = solution[0], origin + solution[1:]
    if period <= 0:
        raise ValueError("the fitted period is not positive")

    # each segment's lag behind the free-running grid
    lags = [[] for _ in range(kicks.size + 1)]
    for kind, index, edges, segment in later:
        for lag, where in zip(edges - index * period - offsets[kind], segment):
            lags[where].append(lag)
    if any(not lag for lag in lags[1:]):
        raise ValueError("a segment between kicks holds no settled edge")
    level = np.array([0.0] + [np.mean(lag) for lag in lags[1:]])
    spread = np.concatenate([np.array(lag) - level[where] for where, lag in enumerate(lags) if where > 0])
    reference = offsets[0] + level[:-1]
    phases = 2 * np.pi * np.mod((kicks - reference) / period, 1.0)
    return period, np.diff(level), phases, float(np.sqrt(np.mean(spread ** 2)))


def phase_per_charge(shifts, charges, period):
    """Phase step per injected charge in rad/C. A kick that brings the edges forward is positive."""
    shifts = _array("shifts", shifts)
    charges = _array("charges", charges)
    if shifts.size != charges.size or np.any(charges == 0) or period <= 0:
        raise ValueError("phase_per_charge needs one non-zero charge a shift and a positive period")
    return -2 * np.pi * shifts / period / charges


def kick_capacitance(t, v, kick_end, period, charge):
    """Node capacitance from the jump a kick leaves against the same point one period earlier."""
    t = _array("t", t, 2)
    v = _array("v", v, 2)
    if t.size != v.size or np.any(np.diff(t) <= 0):
        raise ValueError("t must ascend and match v")
    if kick_end - period < t[0] or kick_end > t[-1]:
        raise ValueError("the kick and the period before it must lie inside the waveform")
    jump = np.interp(kick_end, t, v) - np.interp(kick_end - period, t, v)
    if jump * charge <= 0:
        raise ValueError("the kick did not move its node in the direction of its charge")
    return charge / jump


def cycle_mean(phases, values):
    """Mean over a cycle of a periodic function sampled at phases in rad, by the trapezoid rule."""
    phases = _array("phases", phases, 2)
    values = _array("values", values, 2)
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    order = np.argsort(np.mod(phases, 2 * np.pi))
    x = np.mod(phases, 2 * np.pi)[order]
    y = values[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples share a phase")
    widths = np.diff(np.append(x, x[0] + 2 * np.pi))
    return float(np.sum(widths * (y + np.roll(y, -1)) / 2) / (2 * np.pi))


def periodic_interp(phase, phases, values):
    x = np.mod(_array("phases", phases, 2), 2 * np.pi)
    order = np.argsort(x)
    return float(np.interp(np.mod(phase, 2 * np.pi), x[order], _array("values", values, 2)[order], period=2 * np.pi))


# device noise

def white_and_flicker(frequency, density):
    """White density W (A^2/Hz) and flicker coefficient K (A^2) of S(f) = W + K / f, fitted in
    relative terms to an amplitude density in A/sqrt(Hz)."""
    frequency = _array("frequency", frequency, 3)
    density = _array("density", density, 3)
    if frequency.size != density.size or np.any(frequency <= 0) or np.any(density <= 0):
        raise ValueError("noise needs positive frequencies and densities of equal length")
    power = density ** 2
    basis = np.column_stack((np.ones_like(frequency), 1 / frequency)) / power[:, None]
    (white, flicker), _ = nnls(basis, np.ones_like(frequency))
    fit = white + flicker / frequency
    misfit = np.max(np.abs(fit / power - 1))
    if white <= 0 or misfit > NOISE_MISFIT:
        raise ValueError(f"the noise is not white plus 1/f (worst misfit {misfit:.0%})")
    return float(white), float(flicker)


def phase_noise(phases, sensitivity, white, flickers):
    """a_th in Hz and a_fl in Hz^2 of L(df) = a_th / df^2 + a_fl / df^3 for the noise of one node.

    sensitivity is the phase step per charge (rad/C) at each phase, white the node's white
    current density (A^2/Hz) there, and flickers holds one list per independent device of its
    flicker coefficient K (A^2, density K / f) at the same phases.
    """
    sensitivity = _array("sensitivity", sensitivity, 2)
    white = _array("white", white, 2)
    if np.any(white < 0):
        raise ValueError("a white density is negative")
    thermal = cycle_mean(phases, sensitivity ** 2 * white) / (8 * np.pi ** 2)
    flicker = 0.0
    for device in flickers:
        device = _array("flicker", device, 2)
        if np.any(device < 0):
            raise ValueError("a flicker coefficient is negative")
        flicker += cycle_mean(phases, sensitivity * np.sqrt(device)) ** 2 / (8 * np.pi ** 2)
    return thermal, flicker


def stage_devices(subckt_text, node, input_node):
    """The transistors driving node from input_node, as {"n": words, "p": words}."""
    devices = {}
    for line in subckt_text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0].upper() == "N" and words[1] == node and words[2] == input_node:
            kind = words[5][0].lower()
            if kind not in "np" or kind in devices:
                raise spice.SimulationFailed(f"unexpected device in the stage driving {node}: {line}")
            devices[kind] = words
    if set(devices) != {"n", "p"}:
        raise spice.SimulationFailed(f"the stage driving {node} from {input_node} is not one NMOS and one PMOS")
    return devices


def noise_deck(stages, points):
    """Drain noise current of each ring device, held at bias points by ideal sources and read
    through a unit current-controlled source. points: (stage, kind, gate volts, drain volts)."""
    lines = ["* weavelock dco stage noise", spice.header_text(), "vsupply supply 0 {vdd}"]
    rails = {"vdd": "supply", "vss": "0"}
    for node, devices in stages.items():
        for kind, words in devices.items():
            name = f"{node}_{kind}"
            if words[3] not in rails or words[4] not in rails:
                raise spice.SimulationFailed(f"{words[0]} does not sit between the rails")
            lines += [f"vg_{name} g_{name} 0 dc 0 ac 1",
                      f"vd_{name} bias_{name} 0 dc 0",
                      f"vsense_{name} bias_{name} d_{name} 0",
                      f"h_{name} out_{name} 0 vsense_{name} 1",
                      " ".join([f"N{name}", f"d_{name}", f"g_{name}", rails[words[3]], rails[words[4]]] + words[5:])]
    # no klu here: it breaks .noise
    control = []
    for index, (node, kind, gate, drain) in enumerate(points):
        name = f"{node}_{kind}"
        control += [f"alter vg_{name} dc = {gate:.5f}", f"alter vd_{name} dc = {drain:.5f}",
                    f"noise v(out_{name}) vg_{name} dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                    f"wrdata noise_{index:03d} noise{2 * index + 1}.onoise_spectrum"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def cell_points(analysis):
    """(node, ring voltages) at every kick, in the order of the kicks of each node."""
    points = []
    for node in RING:
        points += [(node, tuple(float(v) for v in voltages)) for voltages in analysis["nodes"][node]["ring"]]
    return points


def cell_noise_deck(probe_text, band, fine, points):
    """Noise current into each held ring node from the whole cell: ring stages, band switches and
    their loads, fine loads with their drivers, the proportional unit and the output taps. The ring
    nodes are held at each kick's bias, every other node finds its own operating point, and the
    code inputs come from ideal sources so that only the cell's own devices are counted."""
    head = probe_text.splitlines()[0].split()
    ports = head[2:]
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(6)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(10)})
    levels.update({"bb_up": 0, "m1": 0, "m0": 1})
    lines = ["* weavelock dco cell noise", spice.header_text(), probe_text, "vsupply supply 0 {vdd}"]
    nodes = []
    for port in ports:
        if port in RING:
            lines += [f"vhold_{port} hold_{port} 0 dc 0 ac 1", f"vsense_{port} hold_{port} {port} 0",
                      f"h_{port} out_{port} 0 vsense_{port} 1"]
            nodes.append(port)
        elif port in levels:
            lines.append(f"vcode_{port} {port} 0 {{vdd*{levels[port]}}}")
            nodes.append(port)
        elif port == "vdd":
            nodes.append("supply")
        elif port == "vss":
            nodes.append("0")
        elif port in ("out", "outb"):
            lines.append(f"c{port} {port} 0 {{{dco.DIV_M_INPUT}*cscale}}")
            nodes.append(port)
        else:
            raise spice.SimulationFailed(f"the dco cell's port {port} has no place in the noise deck")
    lines.append(f"xdco {' '.join(nodes)} {head[1]}")
    control = []
    for index, (node, voltages) in enumerate(points):
        control += [f"alter vhold_{ring} dc = {value:.5f}" for ring, value in zip(RING, voltages)]
        control += [f"noise v(out_{node}) vhold_{node} dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                    f"wrdata cell_{index:03d} noise{2 * index + 1}.onoise_spectrum"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def read_noise(folder, index, prefix="noise", stop=NOISE_STOP):
    frequency, columns = spice.read_wrdata(Path(folder) / f"{prefix}_{index:03d}")
    expected = round(math.log10(NOISE_STOP / NOISE_START) * NOISE_POINTS_PER_DECADE) + 1
    if columns.shape[1] != 1 or frequency.size != expected:
        raise spice.SimulationFailed(f"{prefix}_{index:03d}: {frequency.size} points, {expected} expected")
    fitted = frequency <= stop * (1 + 1e-9)
    return white_and_flicker(frequency[fitted], columns[fitted, 0])


# the kick run and the noise at its bias points

def kick_analysis(t, voltages, plan, vdd, planned_period):
    """Phase step per charge of every kick, and per ring node its kicks, capacitance, swing and
    the bias of its stage one period before each kick."""
    centres = np.array([centre for centre, _, _ in plan])
    charges = np.array([charge for _, _, charge in plan])
    # An edge within half a pulse before a kick's centre has already taken part of its charge.
    period, shifts, phases, spread = kick_shifts(ring_edges(t, voltages.T, vdd / 2), centres,
                                                 KICK_SETTLE_CYCLES * planned_period, START_CYCLES * planned_period,
                                                 (KICK_WIDTH + KICK_RAMP) / 2)
    sensitivity = phase_per_charge(shifts, charges, period)
    kick_end = centres + (KICK_WIDTH + KICK_RAMP) / 2
    running = t > START_CYCLES * period

    nodes = {}
    single = len(RING) * KICKS_PER_NODE
    for position, node in enumerate(RING):
        index = np.arange(position, single, len(RING))
        wave = voltages[:, position]
        capacitance = [kick_capacitance(t, wave, kick_end[k], period, charges[k]) for k in index]
        nodes[node] = {
            "index": index,
            "input": RING[position - 1],
            "capacitance": float(np.median(capacitance)),
            "swing": float(wave[running].max() - wave[running].min()),
            "gate": np.interp(centres[index] - period, t, voltages[:, position - 1]),
            "drain": np.interp(centres[index] - period, t, wave),
            "ring": np.column_stack([np.interp(centres[index] - period, t, voltages[:, other])
                                     for other in range(len(RING))]),
        }

    # the double kick against the single kicks of its node at its phase
    twin = nodes[plan[-1][1]]["index"]
    expected = periodic_interp(phases[-1], phases[twin], sensitivity[twin])
    return {"period": period, "phases": phases, "sensitivity": sensitivity, "spread": spread,
            "linearity": sensitivity[-1] / expected - 1, "nodes": nodes}


def noise_points(analysis):
    """(node, kind, gate, drain) for every kick's stage, the NMOS points of a node before its PMOS ones."""
    points = []
    for node in RING:
        info = analysis["nodes"][node]
        for kind in ("n", "p"):
            points += [(node, kind, float(g), float(d)) for g, d in zip(info["gate"], info["drain"])]
    return points


def effective_dc(phases, gamma, flicker):
    """dc value of the ISF weighted by a device's flicker amplitude, relative to its largest."""
    largest = np.max(flicker)
    return cycle_mean(phases, gamma * np.sqrt(flicker / largest)) if largest > 0 else 0.0


def combine(analysis, densities, cell=None):
    """a_th, a_fl and the per-node figures from the kick analysis and the (white, flicker) of each
    noise point, in the order of noise_points. cell holds the (white, flicker) of the whole cell
    into the kicked node at each kick, in the order of cell_points. Its white density then replaces
    the stage's, and the flicker it holds beyond the stage's two devices counts as one more device."""
    if len(densities) != len(noise_points(analysis)):
        raise ValueError("one noise result is needed for every bias point")
    if cell is not None and len(cell) != len(cell_points(analysis)):
        raise ValueError("one whole-cell noise result is needed for every kick")
    phases, sensitivity = analysis["phases"], analysis["sensitivity"]
    a_th = a_fl = 0.0
    per_node = {}
    cursor = 0
    for node in RING:
        info = analysis["nodes"][node]
        index = info["index"]
        n_part = np.array(densities[cursor:cursor + index.size])
        p_part = np.array(densities[cursor + index.size:cursor + 2 * index.size])
        cursor += 2 * index.size
        white = n_part[:, 0] + p_part[:, 0]
        flicker_n, flicker_p = n_part[:, 1], p_part[:, 1]
        devices = [flicker_n, flicker_p]
        stage_white = white
        if cell is not None:
            whole = np.array([cell[k] for k in range(len(cell)) if cell_points(analysis)[k][0] == node])
            white = np.maximum(whole[:, 0], stage_white)
            devices.append(np.maximum(whole[:, 1] - flicker_n - flicker_p, 0.0))
        thermal, flicker = phase_noise(phases[index], sensitivity[index], white, devices)
        stage_thermal, _ = phase_noise(phases[index], sensitivity[index], stage_white, devices[:2])
        a_th += thermal
        a_fl += flicker

        q_max = info["capacitance"] * info["swing"]
        gamma = sensitivity[index] * q_max
        order = np.argsort(phases[index])
        per_node[node] = {
            "q_max_fc": q_max * 1e15,
            "capacitance_ff": info["capacitance"] * 1e15,
            "swing_v": info["swing"],
            "gamma_rms": math.sqrt(cycle_mean(phases[index], gamma ** 2)),
            "gamma_dc": cycle_mean(phases[index], gamma),
            "gamma_dc_eff_n": effective_dc(phases[index], gamma, flicker_n),
            "gamma_dc_eff_p": effective_dc(phases[index], gamma, flicker_p),
            "a_th_hz": thermal,
            "a_th_stage_hz": stage_thermal,
            "a_fl_hz2": flicker,
            "phase_deg": [float(x) for x in np.degrees(phases[index][order])],
            "gamma": [float(x) for x in gamma[order]],
            "white_a2_hz": [float(x) for x in white[order]],
            "flicker_n_a2": [float(x) for x in flicker_n[order]],
            "flicker_p_a2": [float(x) for x in flicker_p[order]],
        }
    return a_th, a_fl, per_node


def measure_noise(folder, vdd, band, fine, period):
    """ISF and phase-noise coefficients at a code whose period (from the codes run) places the kicks."""
    step = 1 / dco.TARGETS["5g0"] / KICK_STEPS_PER_CYCLE
    codes = dco.set_codes(band, fine, 0)

    # kicks, after a free run that gives the run's own period and phase
    plan = kick_plan((START_CYCLES + FREE_CYCLES + KICK_CYCLES) * period, period)
    stop = plan[-1][0] + KICK_CYCLES * period
    spice.run(dco.deck(codes + [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
                                "wrdata kicks v(ring1) v(ring2) v(ring3)"],
                       probe=True, extra=kick_sources(plan)), folder, "kicks")
    t, voltages = spice.read_wrdata(folder / "kicks")
    if voltages.shape[1] != len(RING):
        raise spice.SimulationFailed("kicks: expected the three ring nodes")
    rises = waves.crossings(t, voltages[:, 0], vdd / 2, "rise")
    periods = np.diff(rises[(rises > START_CYCLES * period) & (rises < plan[0][0] - period / 2)])
    if periods.size < FREE_CYCLES - 2 or np.ptp(periods) > SETTLED * np.mean(periods):
        raise spice.SimulationFailed(f"kicks: the ring has not settled before the first kick ({periods.size} "
                                     "periods)")
    analysis = kick_analysis(t, voltages, plan, vdd, period)

    # device noise at each kick's bias point
    subckt = dco.dco_subckt(dco.netlist_text())
    stages = {node: stage_devices(subckt, node, analysis["nodes"][node]["input"]) for node in RING}
    points = noise_points(analysis)
    spice.run(noise_deck(stages, points), folder, "noise")
    densities = [read_noise(folder, index) for index in range(len(points))]
    whole = cell_points(analysis)
    spice.run(cell_noise_deck(dco.probe_cell(dco.netlist_text()), band, fine, whole), folder, "cell_noise")
    cell = [read_noise(folder, index, "cell", CELL_NOISE_FIT_STOP) for index in range(len(whole))]
    return analysis, combine(analysis, densities, cell)


def figure_of_merit(a_th, f0, power_mw, offset=READING_OFFSET):
    """FoM = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW), L from the white part alone."""
    if min(a_th, f0, power_mw, offset) <= 0:
        raise ValueError("the figure of merit needs positive a_th, carrier, power and offset")
    return 10 * math.log10(a_th / offset ** 2) - 20 * math.log10(f0 / offset) + 10 * math.log10(power_mw)


def measure(folder, extra=False):
    """Tuning table, proportional step at the three targets' codes, supply and temperature
    sensitivity and phase-noise estimate of the DCO, with the runs in folder/dco. extra is kept for
    the callers and changes nothing."""
    folder = Path(folder) / "dco"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.vdd()
    temperature = corner_temperature(spice.header_text())
    start = _cpu_seconds()

    bands, f_low, f_high, fewest = measure_table(folder, vdd)
    codes = {key: measured_code(bands, f_low, f_high, dco.TARGETS[key]) for key in TARGET_RATIOS}
    band_5g0, fine_5g0 = codes["5g0"]
    units = unit_select(dco.netlist_text())
    steps = measure_codes(folder, vdd, codes, temperature)
    near = steps["5g0"]
    # Without its own units every M uses M = 5's, so each target's point belongs to that unit.
    points = [[float(steps[key]["f"]), ratio if units else 5, float(steps[key]["beta"])]
              for key, ratio in TARGET_RATIOS.items()]
    analysis, (a_th, a_fl, per_node) = measure_noise(folder, vdd, band_5g0, fine_5g0, 1 / near["f"])
    stage_a_th = sum(node["a_th_stage_hz"] for node in per_node.values())

    result = {
        "table_bands": [int(b) for b in bands],
        "table_f_fine0_hz": [float(f) for f in f_low],
        "table_f_fine1023_hz": [float(f) for f in f_high],
        "table_steps_per_cycle": float(fewest),
        "band_5g0": int(band_5g0),
        "fine_5g0": int(fine_5g0),
        "f_5g0_hz": float(near["f"]),
        "beta": float(near["beta"]),
        "beta_points": points,
        "supply_sensitivity": float(near["supply"]),
        "temperature_c": temperature,
        "temperature_coefficient": float(near["temperature"]),
        "dco_thermal_hz": float(a_th),
        "dco_flicker_hz2": float(a_fl),
        "dco_pn_1mhz_dbc": 10 * math.log10(a_th / READING_OFFSET ** 2 + a_fl / READING_OFFSET ** 3),
        "dco_power_mw": float(near["power_mw"]),
        "dco_fom_dbc_hz": figure_of_merit(a_th, near["f"], near["power_mw"]),
        "dco_fom_stage_dbc_hz": figure_of_merit(stage_a_th, near["f"], near["power_mw"]),
        "isf": per_node,
        "isf_linearity_pct": 100 * float(analysis["linearity"]),
        "isf_spread_fs": 1e15 * analysis["spread"],
        "kick_period_s": float(analysis["period"]),
    }
    for key in TARGET_RATIOS:
        if key != "5g0":
            result[f"beta_{key}"] = float(steps[key]["beta"])
            result[f"band_{key}"], result[f"fine_{key}"] = (int(x) for x in codes[key])
            result[f"f_{key}_hz"] = float(steps[key]["f"])
    result["notes"] = notes(near, steps["6g0"])
    result["cpu_minutes"] = (_cpu_seconds() - start) / 60
    return result


def notes(near, far=None):
    """The notes of a DCO block run; near and far hold f and beta at the 5.0 and 6.0 GHz codes."""
    grid = table_grid()
    values = {
        "table": f"Bands {', '.join(str(band) for band in grid)} and the band of each target (4.0, 5.0 and "
                 "6.0 GHz), at fine 0 and 1023 with bb_up at 0, in runs of the dco bench's sweep with at least "
                 f"{MIN_STEPS_PER_CYCLE} steps a cycle. The other bands are not measured: log(f) is interpolated "
                 "in band by a cubic spline through the measured bands, and the period linearly in fine code.",
        "beta": "(f(bb_up=1) - f(bb_up=0)) / f(bb_up=0) at the 5.0 GHz code, 24 cycles at a 2 ps step as in the "
                "dco bench. beta_points hold the same at the 4.0, 5.0 and 6.0 GHz codes, each with its own M.",
        "temperature_coefficient": "d ln f / dT at the 5.0 GHz code from 8-cycle runs 15 degrees below and above the "
                                   "corner's temperature (ngspice's temp option), in 1/degree.",
        "dco_fom_dbc_hz": "L(1 MHz) of a_th alone, less 20 log10(f0 / 1 MHz), plus 10 log10 of the DCO's supply power "
                          "in mW at the 5.0 GHz code. dco_fom_stage_dbc_hz counts the ring inverters alone.",
        "dco_thermal_hz": "Sum over the ring nodes of the cycle mean of (dphi/dq)^2 * S_white / (8 pi^2). dphi/dq "
                          "is the phase step per charge of the kicks on the node, and S_white the white drain-noise "
                          "density of the NMOS plus the PMOS driving it, from .noise at the bias one period before "
                          "each kick (cyclostationary, Hajimiri and Lee). S_white is the whole cell's noise into the held "
                          "node: ring stages, band switches and loads, fine loads and drivers, the proportional unit and "
                          "the output taps.",
        "dco_flicker_hz2": "Sum over the ring nodes and their two devices of (cycle mean of dphi/dq * sqrt(K))^2 "
                           "/ (8 pi^2), K being the device's flicker density times f at each bias point. A device's "
                           "flicker is taken as one slow source modulated by its bias, and the devices as "
                           "independent. The ASAP7 cards hold no noise parameters, so this is BSIM-CMG's default "
                           "flicker, not a characterised one.",
        "dco_pn_1mhz_dbc": "10 log10(a_th / df^2 + a_fl / df^3) at df = 1 MHz, for reading.",
        "isf": "gamma = dphi/dq * q_max per node, q_max = C * swing, with C from the voltage jump each kick leaves "
               "against the same point one period earlier (median over the node's kicks). q_max only scales "
               "gamma, and a_th and a_fl use dphi/dq. Phase 0 is the rising crossing of vdd/2 by ring1. Kicks of "
               f"3 fC, 2 cycles apart, {KICKS_PER_NODE} a node ({KICKS_PER_NODE * len(RING)} in all) and one of "
               "6 fC for linearity, at 200 steps a cycle; each step is read from the edges 1 cycle after the kick "
               "against the free-running period before the first kick. Against 24 kicks a node, 8 moved a_th and "
               "a_fl by less than 4% at typical.",
        "isf_linearity_pct": "Phase step per charge of one 6 fC kick on ring1 against the 3 fC kicks of ring1 "
                             "interpolated to its phase, less 1, in percent.",
        "isf_spread_fs": "rms scatter of the settled edges about their segment's offset.",
        "cpu_minutes": "User and system time of the ngspice runs started by this call.",
    }
    if far is not None:
        scaling = math.log(far["beta"] / near["beta"]) / math.log(far["f"] / near["f"])
        values["beta"] += (f" beta depends on band: at the 6.0 GHz code it is {far['beta'] / near['beta']:.3f} times "
                           f"the 5.0 GHz value, which is f to the power {scaling:.2f}.")
    values["supply_sensitivity"] = ("Relative frequency change per relative change of the DCO's own supply, from "
                                    "8-cycle runs at 0.99 and 1.01 times vdd with div_tspc2 and out_buffer on the "
                                    "same supply. The code inputs stay at vdd because they come from the logic.")
    return values
