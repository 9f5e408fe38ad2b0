"""DCO bench of weavelock's dco, or with --product weavelock_lo of dco_lo."""

import argparse
import os
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import measure, spice
from ..mismatch import draws, seeded, sigma_vt

BANDS = 64
FINE_TOP = 1023
TARGETS = {"4g0": 4.0e9, "5g0": 5.0e9, "6g0": 6.0e9}

# bb_up drive (the BBPD's flop)
BB_OHMS = 100

# sweep of every band
SETTLE_CYCLES = 3
SWEEP_CYCLES = 4
# 56 keeps at least 50 steps a cycle when a run is up to 12% faster than the one that paced it.
STEPS_PER_CYCLE = 56
FIRST_STEP = 4e-12
FIRST_PERIOD_LIMIT = 600e-12

# band edges for the overlap rows
BAND_CYCLES = 2
TOP_BAND = 62
TOP_STEP = 1.4e-12
TOP_PERIOD_LIMIT = 200e-12
# fine span, a first guess
FINE_SPAN_GUESS = 0.10
TARGET_DECKS = 4

# proportional step and supply sensitivity
PROP_CYCLES = 24
PROP_STEP = 2e-12
SUPPLY_STEP = 0.01
SUPPLY_CYCLES = 8

# proportional swing at each target
SWING_CYCLES = 16
F_REF = 250e6

# temperature coefficient
TEMP_OFFSET = 15
TEMP_CYCLES = 4

# supply ripple on the DCO alone
RIPPLE_HZ = 250e6
RIPPLE_VOLTS = 1e-3
RIPPLE_PERIODS = 2
RIPPLE_SETTLE = 0.6e-9
SPUR_LIMIT_DBC = -35

# div_m and spine_stage inputs
DIV_M_INPUT = "1.5f"
SPINE_INPUT = "4f"


@dataclass(frozen=True)
class Product:
    name: str
    cell: str
    targets: dict
    m_base: int
    first_step: float
    first_period_limit: float
    top_step: float
    top_period_limit: float
    power_key: str
    largest_step: float = None


WEAVELOCK = Product("weavelock", "dco", TARGETS, 4, FIRST_STEP, FIRST_PERIOD_LIMIT, TOP_STEP, TOP_PERIOD_LIMIT, "5g0")
# At fast, runs near band 0 with steps of 8 to 9 ps stopped on "timestep too small" inside a fine
# varactor, so no band run takes a step above 5 ps.
WEAVELOCK_LO = Product("weavelock_lo", "dco_lo", {"2g0": 2.0e9, "3g0": 3.0e9, "4g0": 4.0e9}, 2,
                       4e-12, 1200e-12, 2e-12, 330e-12, "4g0", largest_step=5e-12)
PRODUCTS = {product.name: product for product in (WEAVELOCK, WEAVELOCK_LO)}


def bit_value(code, bit):
    return f"{{vdd*(floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)}))}}"


def m_code(target, product=WEAVELOCK):
    """The logic's m code for a target: M less the product's base (4, or 2 in weavelock_lo), with
    f_out = 4 M f_ref."""
    base = product.m_base
    code = int(round(target / (4 * F_REF))) - base
    if not 0 <= code <= 2 or abs(target - 4 * (code + base) * F_REF) > 1:
        names = ", ".join(f"{4 * M * F_REF / 1e9:.1f}" for M in range(base, base + 3))
        raise ValueError(f"{target / 1e9:.3f} GHz is not one of {names} GHz")
    return code


def code_sources():
    lines = [spice.code_source(f"band{bit}", bit_value("band", bit)) for bit in range(6)]
    lines += [spice.code_source(f"fine{bit}", bit_value("fine", bit)) for bit in range(10)]
    lines += [spice.code_source(f"m{bit}", bit_value("mcode", bit)) for bit in (1, 0)]
    lines.append("vbb bb_up_source 0 {vdd*bb}")
    lines.append(f"rbb bb_up_source bb_up {BB_OHMS}")
    return lines


def code_levels():
    """Initial levels of the code inputs and of the DCO's own code drivers (the same nets in dco and
    dco_lo)."""
    levels = [f"v(band{bit})={bit_value('band', bit)}" for bit in range(6)]
    levels += [f"v(fine{bit})={bit_value('fine', bit)}" for bit in range(10)]
    for net in [f"band{bit}" for bit in range(6)] + ["fine9", "fine8"]:
        name, bit = net.rstrip("0123456789"), int(net[-1])
        value = bit_value(name, bit)[1:-1]
        levels += [f"v(xdco.{net}_inverted)={{vdd-{value}}}", f"v(xdco.{net}_buffered)={{{value}}}"]
    levels += [f"v(m{bit})={bit_value('mcode', bit)}" for bit in (1, 0)]
    return " ".join(levels + ["v(bb_up)={vdd*bb}", "v(vdd_dco)={vdd*supply}", "v(vdd_load)={vdd*supply}"])


def deck(control, probe=False, extra=(), product=WEAVELOCK):
    """The DCO into its loads. With probe, the cell is a copy whose ring nodes are ports
    (ring1, ring2, ring3 at the top level), so that sources can reach them. For dco_lo, probe holds the
    ring nodes at their start levels until HOLD_TIME."""
    if product.cell == "dco_lo":
        if extra:
            raise ValueError("the dco_lo deck takes no extra lines")
        return lo_deck(control, held=probe)
    ports = " ".join([f"band{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(9, -1, -1)])
    if probe:
        cell = [probe_cell(netlist_text())]
        instance = f"xdco {ports} bb_up m1 m0 out outb vdd_dco 0 ring1 ring2 ring3 dco_probe"
        rings = ("ring1", "ring2")
    else:
        cell = []
        instance = f"xdco {ports} bb_up m1 m0 out outb vdd_dco 0 dco"
        rings = ("xdco.ring1", "xdco.ring2")
    # codes stay at the logic's vdd
    return "\n".join([
        "* weavelock dco bench",
        spice.header_text(),
        spice.netlist_include(),
        *cell,
        ".param band=0 fine=0 bb=0 supply=1 mcode=1 ripple=0",
        f"vdco vdd_dco 0 dc {{vdd*supply}} sin({{vdd*supply}} {{ripple}} {RIPPLE_HZ:.6g})",
        "vload vdd_load 0 {vdd*supply}",
        *code_sources(),
        instance,
        "xdiv out div vdd_load 0 div_tspc2",
        "xbuf outb clk vdd_load 0 out_buffer",
        f"cdiv div 0 {{{DIV_M_INPUT}*cscale}}",
        f"cclk clk 0 {{{SPINE_INPUT}*cscale}}",
        "cwout out 0 {cnet}",
        "cwoutb outb 0 {cnet}",
        *extra,
        # Every run starts with uic from these levels, because an operating point forced by .ic
        # does not converge at slow process and -40 C.
        f".ic v({rings[0]})=0 v({rings[1]})={{vdd*supply}} " + code_levels(),
        ".options method=trap klu",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


# dco_lo ring nodes and start levels
LO_NODES = [f"ring{stage}{phase}" for stage in range(4) for phase in ("", "b")]
LO_RUNNING = dict(zip(LO_NODES, (0, 1, 1, 0, 0, 1, 1, 0)))
# loop order through the twist
LO_LOOP = ["ring0", "ring1", "ring2", "ring3", "ring0b", "ring1b", "ring2b", "ring3b"]
LO_CELLS = {"xdco": "dco_lo", "xdiv": "div_tspc2", "xbuf": "out_buffer", "xspine": "spine_stage",
            "xbuf_q": "out_buffer", "xspine_q": "spine_stage"}


def start_param(node):
    return "start_" + node


def lo_probe_cell(netlist_text):
    """The dco_lo subcircuit renamed dco_lo_probe, with its eight ring nodes added to its ports."""
    lines = dco_subckt(netlist_text, "dco_lo").splitlines()
    last = 0
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    head = " ".join([lines[0]] + [line[1:] for line in lines[1:last + 1]]).split()
    if len(head) < 3 or any(node in head[2:] for node in LO_NODES):
        raise spice.SimulationFailed("the dco_lo subcircuit's ports already hold a ring node")
    head[1] = "dco_lo_probe"
    return "\n".join([" ".join(head + LO_NODES)] + lines[last + 1:])


def hold_lines():
    """Switches of 1 ohm that hold the eight ring nodes at their start levels until HOLD_TIME, far
    stiffer than the 144-fin ring inverters (about 20 ohm)."""
    lines = [f"vhold hold 0 pwl(0 1 {HOLD_TIME:.6g} 1 {HOLD_TIME + HOLD_EDGE:.6g} 0)",
             ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    for node in LO_NODES:
        lines += [f"vlevel_{node} level_{node} 0 {{vdd*{start_param(node)}}}",
                  f"shold_{node} {node} level_{node} hold 0 hold_switch"]
    return lines


def lo_deck(control, held=False, offsets=None):
    """dco_lo into div_tspc2, and stage 0's and stage 2's true taps through out_buffer and spine_stage
    to clk and clk_q. With held, the cell is a copy with its ring nodes as ports, held at their start
    levels until HOLD_TIME. With offsets (from mismatch_offsets), every instance is a copy of its cell
    with those delvtrand values."""
    if held and offsets is not None:
        raise ValueError("the held deck takes no mismatch")
    ports = " ".join([f"band{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(9, -1, -1)])
    starts = " ".join(f"{start_param(node)}={level}" for node, level in LO_RUNNING.items())
    names = dict(LO_CELLS)
    cell = []
    if offsets is not None:
        copies = seeded_cells(spice.netlist_path().read_text(), offsets)
        cell = list(copies.values())
        names = {instance: seeded_name(instance) for instance in LO_CELLS}
    if held:
        cell = [lo_probe_cell(netlist_text("dco_lo")), *hold_lines()]
        instance = f"xdco {ports} bb_up m1 m0 out outb out_q out_qb vdd_dco 0 {' '.join(LO_NODES)} dco_lo_probe"
        ring_levels = " ".join(f"v({node})={{vdd*{start_param(node)}}}" for node in LO_NODES)
    else:
        instance = f"xdco {ports} bb_up m1 m0 out outb out_q out_qb vdd_dco 0 {names['xdco']}"
        ring_levels = " ".join(f"v(xdco.{node})={{vdd*{start_param(node)}}}" for node in LO_NODES)
    return "\n".join([
        "* weavelock_lo dco bench",
        spice.header_text(),
        spice.netlist_include(),
        *cell,
        ".param band=0 fine=0 bb=0 supply=1 mcode=1 ripple=0",
        f".param {starts}",
        "vdco vdd_dco 0 {vdd*supply}",
        "vload vdd_load 0 {vdd*supply}",
        *code_sources(),
        instance,
        f"xdiv out div vdd_load 0 {names['xdiv']}",
        f"cdiv div 0 {{{DIV_M_INPUT}*cscale}}",
        f"xbuf outb spine vdd_load 0 {names['xbuf']}",
        f"xspine spine clk vdd_load 0 {names['xspine']}",
        f"xbuf_q out_qb spine_q vdd_load 0 {names['xbuf_q']}",
        f"xspine_q spine_q clk_q vdd_load 0 {names['xspine_q']}",
        *[f"cw{net} {net} 0 {{cnet}}" for net in ("out", "outb", "out_q", "out_qb", "spine", "spine_q")],
        f".ic {ring_levels} " + code_levels(),
        ".options method=trap klu",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def set_codes(band, fine, bb, supply=1, mcode=1, ripple=0):
    return [f"alterparam band={band}", f"alterparam fine={fine}", f"alterparam bb={bb}",
            f"alterparam supply={supply}", f"alterparam mcode={mcode}", f"alterparam ripple={ripple:.6g}", "reset"]


def sweep_control(half, bands=range(BANDS), steps_per_cycle=STEPS_PER_CYCLE, seed=None):
    """Bands in ascending order at fine 0 and 1023. Each run's step and length follow the last
    period seen at its fine code. A sweep without a seed starts at band 0 from a fixed step, and
    a seed gives the periods (fine 0, fine 1023) of a slower band for the first runs."""
    bands = list(bands)
    if any(later <= earlier for earlier, later in zip(bands, bands[1:])) or (seed is None and bands[0] != 0):
        raise ValueError(f"a sweep runs upwards, from band 0 unless seeded, got {bands}")
    edges = SETTLE_CYCLES + SWEEP_CYCLES
    # created before the first analysis, so they live in the constants plot and outlast each run
    low, high = seed or (0, 0)
    lines = [f"let period_low = {low:.6e}", f"let period_high = {high:.6e}"]
    for band in bands:
        for fine, period in ((0, "period_low"), (FINE_TOP, "period_high")):
            lines += set_codes(band, fine, 0)
            if seed is None and band == 0 and fine == 0:
                lines.append(f"tran {FIRST_STEP} {FIRST_PERIOD_LIMIT * (edges + 1)} 0 {FIRST_STEP} uic")
            else:
                source = "period_low" if seed is None and band == 0 else period
                lines += [f"let step = {source}/{steps_per_cycle}",
                          f"let stop = {source}*{edges + 1}",
                          "tran $&step $&stop 0 $&step uic"]
            # pace of the next run
            lines += [f"meas tran edge_first when v(out)={half} rise={SETTLE_CYCLES + 1}",
                      f"meas tran edge_last when v(out)={half} rise={edges + 1}",
                      f"let {period} = (edge_last-edge_first)/{SWEEP_CYCLES}",
                      f"wrdata {run_name(band, fine)} v(out) i(vdco)"]
    return lines


def band_control(half, runs):
    """One run per (band, fine, step, period): the step, and a length of BAND_CYCLES after the settling
    cycles and one period to spare, at the period we expect."""
    lines = []
    for band, fine, step, period in runs:
        stop = period * (SETTLE_CYCLES + BAND_CYCLES + 1)
        lines += set_codes(band, fine, 0)
        lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", f"wrdata {run_name(band, fine)} v(out) i(vdco)"]
    return lines


def paced(band, fine, period):
    return band, fine, period / STEPS_PER_CYCLE, period


def expected_frequencies(measured, fine):
    """Every band's frequency at one fine code: measured where it was, elsewhere with the period
    interpolated linearly in band, because the band loads add capacitance in equal steps."""
    bands = sorted(band for band, code in measured if code == fine)
    if len(bands) < 2:
        raise ValueError(f"two measured bands at fine {fine} are needed, found {len(bands)}")
    periods = np.interp(np.arange(BANDS), bands, [1 / measured[(band, fine)] for band in bands])
    return 1 / periods


def target_block(measured, target):
    """First and last band of the block that decides target's overlap: the bands that hold it, or,
    when fewer than two hold it, the bands either side as well."""
    low = expected_frequencies(measured, 0)
    high = expected_frequencies(measured, FINE_TOP)
    holding = [band for band in range(BANDS) if low[band] <= target <= high[band]]
    if len(holding) >= 2:
        return holding[0], holding[-1]
    if holding:
        nearest = holding[0]
    else:
        nearest = int(np.argmin([min(abs(np.log(target / low[band])), abs(np.log(target / high[band])))
                                 for band in range(BANDS)]))
    return max(nearest - 1, 0), min(nearest + 1, BANDS - 1)


def target_runs(measured, target):
    """Runs still needed for target: both fine codes across its block, fine 1023 of the band below
    and fine 0 of the band above, which show that no further band holds it."""
    first, last = target_block(measured, target)
    runs = [(band, fine) for band in range(first, last + 1) for fine in (0, FINE_TOP)]
    if first > 0:
        runs.append((first - 1, FINE_TOP))
    if last < BANDS - 1:
        runs.append((last + 1, 0))
    return [run for run in runs if run not in measured]


def target_overlap(measured, target):
    first, last = target_block(measured, target)
    bands = range(first, last + 1)
    return measure.band_overlap_pct([measured[(band, 0)] for band in bands],
                                    [measured[(band, FINE_TOP)] for band in bands], target)


def power_at(target, f_low, f_high, power_low, power_high):
    """Supply power at the fine code that gives target, interpolated in period between the band's
    fine 0 and fine 1023 runs."""
    if not f_low < target < f_high:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside {f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz")
    share = (1 / target - 1 / f_low) / (1 / f_high - 1 / f_low)
    return power_low + share * (power_high - power_low)


def band_arrays(measured):
    """Fine 0 and fine 1023 frequencies of every band, NaN where not measured."""
    f_low = np.full(BANDS, np.nan)
    f_high = np.full(BANDS, np.nan)
    for (band, fine), frequency in measured.items():
        (f_low if fine == 0 else f_high)[band] = frequency
    return f_low, f_high


def code_control(band, fine, runs, target=TARGETS["5g0"], cycles=PROP_CYCLES, product=WEAVELOCK):
    """Runs at one code, each given as (name, bb, supply), with the m of the target's M."""
    stop = (SETTLE_CYCLES + cycles + 1.5) / target
    lines = []
    for name, bb, supply in runs:
        lines += set_codes(band, fine, bb, supply, m_code(target, product))
        lines += [f"tran {PROP_STEP} {stop:.4e} 0 {PROP_STEP} uic", f"wrdata {name} v(out) i(vdco)"]
    return lines


PROP_RUNS = [("prop_bb0", 0, 1), ("prop_bb1", 1, 1)]
SUPPLY_RUNS = [("supply_low", 0, 1 - SUPPLY_STEP), ("supply_high", 0, 1 + SUPPLY_STEP)]


def supply_sensitivity(f_low, f_nominal, f_high, step=SUPPLY_STEP):
    """Relative frequency change per relative supply change, from runs at 1 - step and 1 + step."""
    if min(f_low, f_nominal, f_high) <= 0 or not 0 < step < 0.5:
        raise ValueError("supply sensitivity needs positive frequencies and a step between 0 and 0.5")
    return (f_high - f_low) / f_nominal / (2 * step)


def swing_ps(f_loaded, f_released):
    """Proportional swing beta x T_ref, in ps, from the frequencies with bb_up at 0 and at 1."""
    if min(f_loaded, f_released) <= 0:
        raise ValueError("a swing needs two positive frequencies")
    return (f_released / f_loaded - 1) / F_REF * 1e12


def corner_temperature(header):
    match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", header)
    if not match:
        raise spice.SimulationFailed("the corner header sets no .temp")
    return float(match[1])


def temperature_control(band, fine, temperature):
    """Runs at TEMP_OFFSET either side of the corner's temperature. option temp comes after the reset,
    because a reset restores the header's .temp."""
    stop = (SETTLE_CYCLES + TEMP_CYCLES + 1.5) / TARGETS["5g0"] * 1.05
    step = 1 / TARGETS["5g0"] / STEPS_PER_CYCLE
    lines = []
    for name, offset in (("temp_cold", -TEMP_OFFSET), ("temp_hot", TEMP_OFFSET)):
        lines += set_codes(band, fine, 0)
        lines += [f"option temp={temperature + offset:g}",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", f"wrdata {name} v(out) i(vdco)"]
    return lines


def tempco_pct_per_c(f_cold, f_nominal, f_hot, offset=TEMP_OFFSET):
    if min(f_cold, f_nominal, f_hot) <= 0 or offset <= 0:
        raise ValueError("a temperature coefficient needs positive frequencies and offset")
    return (f_hot - f_cold) / f_nominal / (2 * offset) * 100


def ripple_control(band, fine):
    stop = RIPPLE_SETTLE + RIPPLE_PERIODS / RIPPLE_HZ + 0.1e-9
    step = 1 / TARGETS["5g0"] / STEPS_PER_CYCLE
    lines = set_codes(band, fine, 0, ripple=RIPPLE_VOLTS)
    return lines + [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", "wrdata ripple v(out) i(vdco)"]


def sideband_dbc(t, v, f0, offset, start, periods=RIPPLE_PERIODS):
    """The larger sideband at f0 +- offset relative to the carrier, in dBc, from a Hann window of
    whole periods of the offset. The carrier then sits in the window's nulls at +-offset, so a record
    of two periods is enough, where a plain spectrum needs many."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    length = periods / offset
    if periods < 2 or start < t[0] or start + length > t[-1]:
        raise ValueError("the window needs two or more whole periods of the offset inside the record")
    count = int(np.ceil(length * f0 * 64))
    times = start + np.arange(count) * (length / count)
    samples = np.interp(times, t, v)
    samples = (samples - samples.mean()) * np.hanning(count + 1)[:count]

    def amplitude(frequency):
        return abs(np.sum(samples * np.exp(-2j * np.pi * frequency * (times - start))))

    carrier = amplitude(f0)
    if carrier <= 0:
        raise ValueError("no carrier in the window")
    return 20 * np.log10(max(amplitude(f0 - offset), amplitude(f0 + offset)) / carrier)


def ripple_for_limit_mv(spur_dbc, ripple_mv=RIPPLE_VOLTS * 1e3, limit_dbc=SPUR_LIMIT_DBC):
    """Ripple that puts the spur at the limit, with the spur growing 20 dB a decade of ripple."""
    return ripple_mv * 10 ** ((limit_dbc - spur_dbc) / 20)


def measure_codes(folder, vdd, f_low, f_high):
    """Swing at each target with its own m, and at the 5.0 GHz code the temperature coefficient and
    the ripple spur, in one deck."""
    codes = {key: code_for(f_low, f_high, target) for key, target in TARGETS.items()}
    control = []
    for key, target in TARGETS.items():
        runs = [(f"{key}_{name}", bb, supply) for name, bb, supply in PROP_RUNS]
        control += code_control(*codes[key], runs, target, SWING_CYCLES)
    control += temperature_control(*codes["5g0"], corner_temperature(spice.header_text()))
    control += ripple_control(*codes["5g0"])
    spice.run(deck(control), folder, "codes")

    figures = {}
    half = vdd / 2
    loaded = {}
    for key in TARGETS:
        loaded[key], _ = read_run(folder, f"{key}_prop_bb0", vdd, SWING_CYCLES)
        released, _ = read_run(folder, f"{key}_prop_bb1", vdd, SWING_CYCLES)
        figures[f"prop_swing_{key}_ps"] = swing_ps(loaded[key], released)
        figures[f"m_{key}"] = m_code(TARGETS[key])
    f_cold, f_hot = (read_run(folder, name, vdd, TEMP_CYCLES)[0] for name in ("temp_cold", "temp_hot"))
    f_nominal = loaded["5g0"]
    figures.update({
        "tempco_5g0_pct_per_c": tempco_pct_per_c(f_cold, f_nominal, f_hot),
        "f_5g0_cold_ghz": f_cold / 1e9,
        "f_5g0_nominal_ghz": f_nominal / 1e9,
        "f_5g0_hot_ghz": f_hot / 1e9,
    })

    t, columns = spice.read_wrdata(folder / "ripple")
    out = columns[:, 0]
    length = RIPPLE_PERIODS / RIPPLE_HZ
    carrier = measure.frequency(t, out, half, start=RIPPLE_SETTLE, stop=RIPPLE_SETTLE + length)
    spur = sideband_dbc(t, out, carrier, RIPPLE_HZ, RIPPLE_SETTLE)
    figures.update({"ripple_spur_dbc": spur, "ripple_for_35dbc_mv": ripple_for_limit_mv(spur)})
    return figures


# dco_lo quadrature and start-up
QUADRATURE_SETTLE_CYCLES = 2
QUADRATURE_CYCLES = 2
QUADRATURE_STEPS_PER_CYCLE = 100
START_CYCLES = 24
START_STEPS_PER_CYCLE = 40
# The starts hold the ring nodes through switches, because .ic at the latch state aborted at fast and
# uic alone let the nodes start elsewhere. The cycles count from the release.
HOLD_TIME = 200e-12
HOLD_EDGE = 5e-12
# latch, rail and equal starts
START_STATES = {
    "latch": {node: 1 - int(node[4]) % 2 for node in LO_NODES},
    "rail": {node: 0 for node in LO_NODES},
    "equal": {node: 0.5 for node in LO_NODES},
}


def quadrature_error_deg(t, clock, clock_q, level, start):
    """Lag of clock_q's rising edge behind clock's, in degrees of the period, less 90, as the mean
    over the whole cycles of clock after start. A clock_q that leads reads near 180."""
    rises = measure.crossings(t, clock, level, "rise")
    rises = rises[rises >= start]
    rises_q = measure.crossings(t, clock_q, level, "rise")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges of the clock after {start:.3e} s, at least 2 needed")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    lags = [(rises_q[rises_q >= edge][0] - edge) / period * 360 for edge in rises[:-1] if np.any(rises_q >= edge)]
    if not lags:
        raise ValueError("no rising edge of clock_q follows one of the clock")
    return float(np.mean(lags)) - 90


def differential_start(t, true, comp, vdd, held=4):
    """Time at which stage 0 enters the differential mode, and its period there, or None.

    Stage 0 is in the differential mode over a half cycle, between two zero crossings of
    v(true) - v(comp), when the difference reaches vdd/2 either way, so the two phases stand at
    opposite levels. The mode starts at the crossing after which every whole half cycle to the end
    of the run is of that kind, at least held of them follow, and the last comes within a period of
    the end."""
    t, true, comp = (np.asarray(values, dtype=float) for values in (t, true, comp))
    difference = true - comp
    crossings = np.sort(np.concatenate([measure.crossings(t, difference, 0.0, "rise"),
                                        measure.crossings(t, difference, 0.0, "fall")]))
    if crossings.size < held + 1:
        return None
    peaks = np.array([np.max(np.abs(difference[(t >= first) & (t <= second)]), initial=0.0)
                      for first, second in zip(crossings[:-1], crossings[1:])])
    good = peaks >= vdd / 2
    if not good[-1]:
        return None
    first = good.size - 1
    while first > 0 and good[first - 1]:
        first -= 1
    if good.size - first < held:
        return None
    settled = crossings[first:]
    period = 2 * (settled[-1] - settled[0]) / (settled.size - 1)
    if t[-1] - settled[-1] > period:
        return None
    return settled[0], period


def start_cycles(t, true, comp, vdd, run_cycles):
    """Cycles from the start of the run to the differential mode. A run that never reaches it reads
    one cycle longer than the run, so that it cannot pass a limit the run could show."""
    found = differential_start(t, true, comp, vdd)
    if found is None:
        return run_cycles + 1
    time, period = found
    return time / period


def ring_input(node):
    return LO_LOOP[LO_LOOP.index(node) - 1]


def partner(node):
    return node[:-1] if node.endswith("b") else node + "b"


def common_mode_stage(netlist_text, node="ring0", offsets=None):
    """A deck body for one stage of dco_lo in the common-mode state: the main inverter into node with
    its input swept (node sweep_in), and the cross inverter into node with its input tied to node, as
    it is when both phases are equal. Only these two inverters carry DC current into the node. offsets
    gives a delvtrand by device name."""
    devices = []
    for line in dco_subckt(netlist_text, "dco_lo").splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].upper() != "N" or words[1] != node:
            continue
        if words[2] == ring_input(node):
            words[2] = "sweep_in"
        elif words[2] != partner(node):
            continue
        else:
            words[2] = node
        if offsets is not None:
            words.append(f"delvtrand={offsets[words[0]]:.6f}")
        devices.append(" ".join([words[0]] + [{"vss": "0"}.get(net, net) for net in words[1:5]] + words[5:]))
    if len(devices) != 4:
        raise spice.SimulationFailed(f"found {len(devices)} devices driving {node} from {ring_input(node)} and "
                                     f"{partner(node)}, 4 expected")
    return devices


def loop_solutions(v_in, transfers):
    """Levels of the first node at which a loop of stages with these transfers, in loop order, can rest:
    the fixed points of the transfers applied in turn."""
    v_in = np.asarray(v_in, dtype=float)
    level = v_in
    for transfer in transfers:
        level = np.interp(level, v_in, np.asarray(transfer, dtype=float))
    around = level - v_in
    signs = np.sign(around)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    levels = []
    for index in changes:
        low, high = around[index], around[index + 1]
        level = v_in[index] if high == low else v_in[index] - low * (v_in[index + 1] - v_in[index]) / (high - low)
        if not levels or level - levels[-1] > 2 * (v_in[1] - v_in[0]):
            levels.append(float(level))
    return levels


def common_mode_solutions(v_in, v_out):
    """Levels of stage 0 at which a four-stage ring of this stage transfer can rest, with stages 0 and 2
    at one level and 1 and 3 at the transfer of it: the fixed points of the transfer applied twice. One
    solution is the trip point, where the ring cannot latch; three mean a latch."""
    return loop_solutions(v_in, [v_out, v_out])


def trip_gain(v_in, v_out):
    """Magnitude of the stage's slope where its output equals its input."""
    v_in, v_out = np.asarray(v_in, dtype=float), np.asarray(v_out, dtype=float)
    trip = measure.crossings(v_in, v_out - v_in, 0.0, "fall")
    if trip.size != 1:
        raise ValueError(f"the stage crosses its own input {trip.size} times, once expected")
    return float(abs(np.interp(trip[0], v_in, np.gradient(v_out, v_in))))


# dco_lo under threshold mismatch
MISMATCH_SEEDS = tuple(range(1, 7))


def device_names(body):
    return [line.split()[0] for line in body.splitlines()[1:] if line[:1].upper() in ("N", "M")]


def mismatch_offsets(netlist_text, seed, sigma):
    """delvtrand of each device of each instance in LO_CELLS, as {instance: {device: offset}}, drawn in
    the order of the instances and of the devices in each cell."""
    names = {instance: device_names(spice.subckt_text(netlist_text, cell)) for instance, cell in LO_CELLS.items()}
    values = draws(seed, sum(len(devices) for devices in names.values()), sigma)
    offsets, first = {}, 0
    for instance, devices in names.items():
        offsets[instance] = dict(zip(devices, values[first:first + len(devices)]))
        first += len(devices)
    return offsets


def seeded_name(instance):
    return f"{LO_CELLS[instance]}_{instance}"


def seeded_cells(netlist_text, offsets):
    """A copy of each instance's cell, named by seeded_name, with every device given its delvtrand."""
    copies = {}
    for instance, cell in LO_CELLS.items():
        body = spice.subckt_text(netlist_text, cell)
        devices = device_names(body)
        if sorted(devices) != sorted(offsets[instance]):
            raise spice.SimulationFailed(f"{instance}: the offsets do not match the devices of {cell}")
        copies[instance] = seeded(body, cell, seeded_name(instance), [offsets[instance][name] for name in devices])
    return copies


def measure_common_mode(folder, vdd, product, seeds, sigma):
    """Every node's common-mode stage without mismatch and with each seed's offsets, in one DC sweep."""
    text = netlist_text(product.cell)
    cells = spice.netlist_path().read_text()
    copies = {"nominal": None}
    copies.update({f"seed{seed}": mismatch_offsets(cells, seed, sigma)["xdco"] for seed in seeds})
    body, vectors = [], []
    for name, offsets in copies.items():
        for node in LO_LOOP:
            for line in common_mode_stage(text, node, offsets):
                words = line.split()
                words[0] = f"{words[0]}_{name}"
                words[1:3] = [f"{name}_{node}" if net == node else net for net in words[1:3]]
                body.append(" ".join(words))
            vectors.append(f"v({name}_{node})")
    step = vdd / 350
    lines = ["* weavelock_lo common-mode stages", spice.header_text(), "vdd vdd 0 {vdd}", "vin sweep_in 0 0", *body,
             ".control", f"dc vin 0 {vdd:.6g} {step:.6g}", f"wrdata common_mode {' '.join(vectors)}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, "common_mode")
    v_in, columns = read_columns(folder, "common_mode", len(vectors))
    return common_mode_figures(v_in, columns, list(copies))


def common_mode_figures(v_in, columns, names):
    """Largest trip gain and most common-mode solutions of the ring over the copies, and those of the
    first copy (without mismatch). Each copy holds one column a node, in the order of LO_LOOP."""
    if names[0] != "nominal" or np.shape(columns)[1] != len(names) * len(LO_LOOP):
        raise ValueError(f"{np.shape(columns)[1]} columns for {len(names)} copies of {len(LO_LOOP)} nodes")
    gains, solutions = {}, {}
    for index, name in enumerate(names):
        transfers = np.asarray(columns)[:, index * len(LO_LOOP):(index + 1) * len(LO_LOOP)].T
        gains[name] = max(trip_gain(v_in, transfer) for transfer in transfers)
        # loop from ring0
        solutions[name] = len(loop_solutions(v_in, [*transfers[1:], transfers[0]]))
    return {"common_mode_gain_nominal": gains["nominal"], "common_mode_gain": max(gains.values()),
            "common_mode_solutions_nominal": solutions["nominal"], "common_mode_solutions": max(solutions.values())}


def clocks_control(codes, product, prefix="", keys=None):
    """Runs at the targets' codes that record both clocks, QUADRATURE_SETTLE_CYCLES and then
    QUADRATURE_CYCLES long."""
    lines = []
    for key in keys or product.targets:
        target = product.targets[key]
        step = min(1 / target / QUADRATURE_STEPS_PER_CYCLE, product.largest_step or np.inf)
        stop = (QUADRATURE_SETTLE_CYCLES + QUADRATURE_CYCLES + 1.5) / target
        lines += set_codes(*codes[key], 0, mcode=m_code(target, product))
        lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
                  f"wrdata {prefix}{key}_clocks v(out) i(vdco) v(clk) v(clk_q)"]
    return lines


def lo_codes_control(codes, product):
    """Swing at 3.0 GHz with bb_up at 0 and 1, and the clocks at the 2.0 and 4.0 GHz codes."""
    lines = code_control(*codes["3g0"], [("3g0_prop_bb0", 0, 1), ("3g0_prop_bb1", 1, 1)],
                         product.targets["3g0"], SWING_CYCLES, product)
    lines = [line.replace(" i(vdco)", " i(vdco) v(clk) v(clk_q)") if line.startswith("wrdata") else line
             for line in lines]
    return lines + clocks_control(codes, product, keys=("2g0", "4g0"))


def start_control(band, fine, target, product):
    """The three starts, each held until HOLD_TIME and then run for START_CYCLES."""
    step = min(1 / target / START_STEPS_PER_CYCLE, product.largest_step or np.inf)
    stop = HOLD_TIME + START_CYCLES / target
    lines = []
    for name, levels in START_STATES.items():
        lines += [f"alterparam {start_param(node)}={level}" for node, level in levels.items()]
        lines += set_codes(band, fine, 0, mcode=m_code(target, product))
        lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic", f"wrdata start_{name} v(ring0) v(ring0b)"]
    return lines


def run_quadrature(folder, name, vdd, settle=SETTLE_CYCLES):
    """Quadrature error of one run that records the clocks, over its cycles after settle."""
    t, columns = read_columns(folder, name, 4)
    edges = measure.crossings(t, columns[:, 0], vdd / 2, "rise")
    if edges.size <= settle:
        raise spice.SimulationFailed(f"{name}: {edges.size} rising edges, more than {settle} needed")
    return quadrature_error_deg(t, columns[:, 2], columns[:, 3], vdd / 2, edges[settle])


def quadrature_figures(nominal, seeded):
    """Figures from the errors without mismatch ({key: degrees}) and with each seed ({seed: {key:
    degrees}}): each target's signed worst, mean and standard deviation over the seeds, each seed's
    signed worst, and quadrature_error_deg, the largest magnitude of them all."""
    if not seeded or any(set(errors) != set(nominal) for errors in seeded.values()):
        raise ValueError("every seed needs an error at each of the nominal run's targets")
    figures = {}
    for key in nominal:
        values = np.array([errors[key] for errors in seeded.values()])
        figures[f"quadrature_{key}_nominal_deg"] = nominal[key]
        figures[f"quadrature_{key}_worst_deg"] = float(values[np.argmax(np.abs(values))])
        figures[f"quadrature_{key}_mean_deg"] = float(np.mean(values))
        figures[f"quadrature_{key}_sigma_deg"] = float(np.std(values, ddof=1)) if values.size > 1 else 0.0
    for seed, errors in seeded.items():
        figures[f"quadrature_seed{seed}_deg"] = max(errors.values(), key=abs)
    figures["quadrature_error_deg"] = max(abs(error) for errors in [nominal, *seeded.values()]
                                          for error in errors.values())
    return figures


def measure_quadrature(folder, vdd, codes, product, seeds, sigma):
    """Quadrature at the three codes for each seed, one deck a seed."""
    cells = spice.netlist_path().read_text()
    seeded = {}
    for seed in seeds:
        control = clocks_control(codes, product, f"seed{seed}_")
        spice.run(lo_deck(control, offsets=mismatch_offsets(cells, seed, sigma)), folder, f"quadrature_seed{seed}")
        seeded[seed] = {key: run_quadrature(folder, f"seed{seed}_{key}_clocks", vdd, QUADRATURE_SETTLE_CYCLES)
                        for key in product.targets}
    return seeded


def measure_lo_codes(folder, vdd, f_low, f_high, product, seeds, sigma):
    """Swing at 3.0 GHz, quadrature at the three targets' codes without and with mismatch, and the three
    starts at 3.0 GHz."""
    codes = {key: code_for(f_low, f_high, target) for key, target in product.targets.items()}
    spice.run(deck(lo_codes_control(codes, product), product=product), folder, "codes")
    spice.run(deck(start_control(*codes["3g0"], product.targets["3g0"], product), probe=True, product=product),
              folder, "start")

    figures = {}
    loaded, _ = read_run_columns(folder, "3g0_prop_bb0", vdd, SWING_CYCLES)
    released, _ = read_run_columns(folder, "3g0_prop_bb1", vdd, SWING_CYCLES)
    figures["prop_swing_3g0_ps"] = swing_ps(loaded, released)
    figures["m_3g0"] = m_code(product.targets["3g0"], product)
    records = {"2g0": ("2g0_clocks", QUADRATURE_SETTLE_CYCLES), "3g0": ("3g0_prop_bb0", SETTLE_CYCLES),
               "4g0": ("4g0_clocks", QUADRATURE_SETTLE_CYCLES)}
    nominal = {key: run_quadrature(folder, name, vdd, settle) for key, (name, settle) in records.items()}
    figures.update(quadrature_figures(nominal, measure_quadrature(folder, vdd, codes, product, seeds, sigma)))

    starts = {}
    for name in START_STATES:
        t, columns = spice.read_wrdata(folder / f"start_{name}")
        released = t >= HOLD_TIME + HOLD_EDGE
        starts[name] = start_cycles(t[released] - HOLD_TIME - HOLD_EDGE, columns[released, 0], columns[released, 1],
                                    vdd, START_CYCLES)
        figures[f"ring_start_{name}_cycles"] = starts[name]
    figures["ring_start_cycles"] = max(starts.values())
    figures.update({f"band_{key}": codes[key][0] for key in product.targets})
    figures.update({f"fine_{key}": codes[key][1] for key in product.targets})
    return figures


def read_columns(folder, name, count):
    """Time and the value columns of a wrdata file, which must hold exactly count vectors."""
    t, columns = spice.read_wrdata(folder / name)
    if columns.shape[1] != count:
        raise spice.SimulationFailed(f"{name}: {columns.shape[1]} columns, {count} expected")
    return t, columns


def read_run_columns(folder, name, vdd, cycles):
    """read_run for a file that carries the clocks after v(out) and i(vdco)."""
    t, columns = read_columns(folder, name, 4)
    return frequency_and_power(t, columns, name, vdd, cycles)


def run_name(band, fine):
    return f"sweep_b{band:02d}_f{fine}"


def read_run(folder, name, vdd, cycles):
    """Frequency over the cycles after start-up, and the supply power over the same cycles."""
    t, columns = read_columns(folder, name, 2)
    return frequency_and_power(t, columns, name, vdd, cycles)


def frequency_and_power(t, columns, name, vdd, cycles):
    """Frequency of v(out) over the cycles after start-up, and the power of i(vdco) over the same cycles."""
    columns = np.asarray(columns, dtype=float)
    if columns.ndim != 2 or columns.shape[1] < 2 or columns.shape[0] != np.size(t):
        raise spice.SimulationFailed(f"{name}: columns of shape {columns.shape} for {np.size(t)} times")
    out, current = columns[:, 0], columns[:, 1]
    edges = measure.crossings(t, out, vdd / 2, "rise")
    if edges.size < SETTLE_CYCLES + cycles + 1:
        raise spice.SimulationFailed(f"{name}: {edges.size} rising edges, {SETTLE_CYCLES + cycles + 1} needed")
    start, stop = edges[SETTLE_CYCLES], edges[SETTLE_CYCLES + cycles]
    frequency = measure.frequency(t, out, vdd / 2, start=start, stop=stop)
    window = (t >= start) & (t <= stop)
    power = measure.mean_power_mw(t[window], current[window], vdd)
    return frequency, power


def dco_subckt(netlist_text, cell="dco"):
    return spice.subckt_text(netlist_text, cell)


def dco_devices(netlist_text, cell="dco"):
    """Transistors in the dco (or dco_lo) subcircuit of a netlist."""
    return spice.subckt_devices(netlist_text, cell)


def probe_cell(netlist_text):
    """The dco subcircuit renamed dco_probe, with ring1, ring2 and ring3 added to its ports."""
    lines = dco_subckt(netlist_text).splitlines()
    last = 0
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    head = " ".join([lines[0]] + [line[1:] for line in lines[1:last + 1]]).split()
    if len(head) < 3 or any(node in head[2:] for node in ("ring1", "ring2", "ring3")):
        raise spice.SimulationFailed("the dco subcircuit's ports already hold a ring node")
    head[1] = "dco_probe"
    return "\n".join([" ".join(head + ["ring1", "ring2", "ring3"])] + lines[last + 1:])


def netlist_text(cell="dco"):
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (spice.ROOT / "build" / "cells" / f"{cell}.spice").read_text()


def code_for(f_low, f_high, target):
    """Band whose fine range holds target nearest its middle, and the fine code there.

    The fine bank adds capacitance in equal steps, so the code is interpolated in period.
    """
    best = None
    for band in range(BANDS):
        if f_low[band] <= target <= f_high[band]:
            fine = (1 / target - 1 / f_low[band]) / (1 / f_high[band] - 1 / f_low[band]) * FINE_TOP
            if best is None or abs(fine - FINE_TOP / 2) < abs(best[1] - FINE_TOP / 2):
                best = (band, fine)
    if best is None:
        raise spice.SimulationFailed(f"no band holds {target / 1e9:.1f} GHz")
    return best[0], int(round(best[1]))


def band_step_lsb(f_low, f_high, band, target):
    """Fine codes between target in band and in the next band that holds it (above where it can), the
    accumulator shift of a band hop."""
    def fine(code):
        return (1 / target - 1 / f_low[code]) / (1 / f_high[code] - 1 / f_low[code]) * FINE_TOP

    for other, sign in ((band + 1, 1), (band - 1, -1)):
        if 0 <= other < BANDS and f_low[other] <= target <= f_high[other]:
            return sign * (fine(band) - fine(other))
    raise spice.SimulationFailed(f"no band next to {band} holds {target / 1e9:.1f} GHz")


def measure_bands(folder, vdd, product=WEAVELOCK):
    """Band edges at fine 0 and 1023: bands 0, 62 and 63, and the block around each target."""
    half = f"{vdd / 2:.4f}"
    measured, powers = {}, {}
    targets = product.targets

    def run(name, runs):
        if product.largest_step is not None:
            runs = [(band, fine, min(step, product.largest_step), period) for band, fine, step, period in runs]
        spice.run(deck(band_control(half, runs), product=product), folder, name)
        for band, fine, *_ in runs:
            measured[(band, fine)], powers[(band, fine)] = read_run(folder, run_name(band, fine), vdd, BAND_CYCLES)

    # range ends, fixed steps first
    run("ends_first", [(0, 0, product.first_step, product.first_period_limit),
                       (TOP_BAND, 0, product.top_step, product.top_period_limit)])
    bottom, top = 1 / measured[(0, 0)], 1 / measured[(TOP_BAND, 0)]
    faster = 1 + FINE_SPAN_GUESS
    run("ends", [paced(0, FINE_TOP, bottom / faster), paced(TOP_BAND, FINE_TOP, top / faster),
                 paced(BANDS - 1, 0, top), paced(BANDS - 1, FINE_TOP, top / faster)])

    # target blocks, widened as measured
    for number in range(1, TARGET_DECKS + 1):
        wanted = sorted({run for target in targets.values() for run in target_runs(measured, target)})
        if not wanted:
            return measured, powers
        expected = {0: expected_frequencies(measured, 0), FINE_TOP: expected_frequencies(measured, FINE_TOP)}
        run(f"targets{number}", [paced(band, fine, 1 / expected[fine][band]) for band, fine in wanted])
    if any(target_runs(measured, target) for target in targets.values()):
        raise spice.SimulationFailed(f"the bands around the targets are not bounded after {TARGET_DECKS} decks")
    return measured, powers


def band_figures(measured, powers, product):
    """Overlaps at the targets, range, steps and spans, and power at the product's stated target."""
    targets = product.targets
    low, middle = list(targets)[:2]
    overlaps = {key: target_overlap(measured, target) for key, target in targets.items()}
    f_low, f_high = band_arrays(measured)
    step_63 = max(f_low[63] / f_low[62] - 1, f_high[63] / f_high[62] - 1) * 100

    # span and step at the lowest target
    band_low, _ = code_for(f_low, f_high, targets[low])
    span_low = (f_high[band_low] / f_low[band_low] - 1) * 100
    upper = min(band_low + 1, BANDS - 1)
    step_low = (f_low[upper] / f_low[upper - 1] - 1) * 100

    band_middle, fine_middle = code_for(f_low, f_high, targets[middle])
    lsb_ppm = (f_high[band_middle] - f_low[band_middle]) / FINE_TOP / targets[middle] * 1e6
    band_power, _ = code_for(f_low, f_high, targets[product.power_key])
    power = power_at(targets[product.power_key], f_low[band_power], f_high[band_power],
                     powers[(band_power, 0)], powers[(band_power, FINE_TOP)])

    figures = {f"overlap_{key}_pct": overlaps[key] for key in targets}
    figures.update({
        "band_step_63_pct": step_63,
        "f_band0_ghz": f_low[0] / 1e9,
        "f_band63_ghz": f_high[63] / 1e9,
        f"band_{low}": band_low,
        f"band_step_{low}_pct": step_low,
        "fine_span_pct": span_low,
        f"band_{middle}": band_middle,
        f"fine_{middle}": fine_middle,
        "fine_lsb_ppm": lsb_ppm,
        f"band_step_{middle}_lsb": band_step_lsb(f_low, f_high, band_middle, targets[middle]),
        "power_mw": power,
        "devices": dco_devices(netlist_text(product.cell), product.cell),
        "band_runs": len(measured),
    })
    return f_low, f_high, figures


def main():
    parser = argparse.ArgumentParser(description="DCO bench")
    parser.add_argument("--product", choices=sorted(PRODUCTS), default=WEAVELOCK.name)
    product = PRODUCTS[parser.parse_args().product]
    folder = spice.run_folder("dco" if product is WEAVELOCK else f"dco_{product.name}")
    vdd = spice.vdd()

    measured, powers = measure_bands(folder, vdd, product)
    f_low, f_high, figures = band_figures(measured, powers, product)
    if product is WEAVELOCK:
        figures.update(measure_codes(folder, vdd, f_low, f_high))
    else:
        sigma = sigma_vt()
        figures["sigma_vt_v"] = sigma
        figures["mismatch_seeds"] = len(MISMATCH_SEEDS)
        figures.update(measure_lo_codes(folder, vdd, f_low, f_high, product, MISMATCH_SEEDS, sigma))
        figures.update(measure_common_mode(folder, vdd, product, MISMATCH_SEEDS, sigma))
    report(folder, measured, f_low, f_high, figures)


def report(folder, measured, f_low, f_high, figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    bands = sorted({band for band, _ in measured})
    table = "\n".join(f"{band},{f_low[band]:.6e},{f_high[band]:.6e}" for band in bands)
    (folder / "tuning.csv").write_text("band,f_fine0_hz,f_fine1023_hz\n" + table + "\n")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


if __name__ == "__main__":
    spice.bench_entry(main, "dco bench")
