"""Closed loop at 5.0 GHz from preset codes, with the settling run, the run on transistors alone and the
model's step."""

import argparse
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, spice
from .spice import ROOT, SimulationFailed

F_REF = 250e6
M = 5
F_OUT = 4 * M * F_REF
STEP = 2e-12
STEP_ERROR = 20e-12
SETTLE_CYCLES = 24
HOLD_CYCLES = 32
QFD_BLANK_CYCLES = 8
LOCK_SAMPLE_DELAY = 2e-9

# run on transistors alone
#
# The record is as long as the hold. Sixteen cycles, one period of the longest limit cycle a 32-cycle
# hold can show, read the spur up to 25 dB higher and the slow TIE 0.8 ps lower, as the error wanders
# over more than 16 cycles. The record is fixed before the hold is read, as both runs go side by side,
# so a longer period in the hold fails the bench.
TRANSISTOR_ERROR = 5e-12
TRANSISTOR_SETTLE_CYCLES = QFD_BLANK_CYCLES
TRANSISTOR_RECORD_CYCLES = HOLD_CYCLES
TRANSISTOR_CYCLES = TRANSISTOR_SETTLE_CYCLES + TRANSISTOR_RECORD_CYCLES
CORRECTION_TOLERANCE = 0.25

RUN_TAIL = 0.5e-9
DRIVE_OHMS = 100
COSIM = ROOT / "build" / "logic" / "weavelock_cosim.so"
ANALOG = ROOT / "spice" / "weavelock_analog.sp"

BAND_BITS = [f"band{bit}" for bit in range(5, -1, -1)]
FINE_BITS = [f"fine{bit}" for bit in range(9, -1, -1)]
CODE_NETS = BAND_BITS + FINE_BITS

# d_cosim vectors, MSB first
COSIM_INPUTS = ["d_clk", "d_rst_n", "d_cal_preset", *[f"d_cal_{name}" for name in CODE_NETS], "d_bb_up", "d_qfd_up", "d_qfd_dn"]
COSIM_OUTPUTS = [*[f"d_{name}" for name in CODE_NETS], "d_m1", "d_m0", "d_lock", "d_lol", "d_search_fail"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


SOLVER = ".options klu"

# Ten digits as signoff's .spiceinit sets them, because the preset and probe readings feed later decks.
WRITE_SETTINGS = "set wr_singlescale\nset numdgt=10"


def common(title):
    return "\n".join([title, spice.header_text(), spice.netlist_include(),
                      f'.include "{ANALOG}"', "vdd vdd 0 {vdd}", SOLVER, ""])


# DCO at static codes

def tran(stop):
    return f".tran {STEP} {stop} 0 {STEP} uic"


def driven(net, level):
    return f"v{net} {net}_drive 0 {{{level}*vdd}}\nr{net} {net}_drive {net} {DRIVE_OHMS}\ncw_{net} {net} 0 {{cnet}}"


def dco_deck(band, fine, bb_up, stop):
    levels = dict(zip(CODE_NETS, bits(band, 6) + bits(fine, 10)), m1=0, m0=1)
    lines = [common("* weavelock loop bench: DCO at one code in its loop load")]
    lines += [spice.code_source(net, f"{{{level}*vdd}}") + f"\ncw_{net} {net} 0 {{cnet}}" for net, level in levels.items()]
    lines.append(driven("bb_up", bb_up))
    lines.append("xdco " + " ".join(CODE_NETS) + " bb_up m1 m0 dco_out dco_outb vdd 0 dco")
    lines.append("xout dco_outb spine_in vdd 0 out_buffer")
    lines.append("xspine spine_in clk_out vdd 0 spine_stage")
    lines.append("xdiv2 dco_out div2 vdd 0 div_tspc2")
    lines.append("xdivm div2 m1 m0 divm vdd 0 div_m")
    lines.append("xdivq divm i q vdd 0 div_ms2")

    # Samplers with their clock held low load I and Q as in the loop. The QFD guard's four gates are left out.
    lines.append("xsamp 0 i q i_s q_s vdd 0 samplers")
    lines += [f"cw_{net} {net} 0 {{cnet}}" for net in ["dco_out", "dco_outb", "spine_in", "clk_out", "div2", "divm", "i", "q", "i_s", "q_s"]]
    lines.append(tran(stop))
    lines.append(f".control\n{WRITE_SETTINGS}\nrun\nwrdata dco.txt v(dco_out)\n.endc\n.end\n")
    return "\n".join(lines)


# preset search
#
# We count an even number of cycles because div_tspc2's input load alternates with its state. The uic
# start kicks the switched-off band loads to about 0.2 V, and at the slow corner their keepers take 3 ns
# to bring the frequency within 5 ppm, so full counts start at SETTLE_TIME.

SETTLE_TIME = 3e-9
COUNT_CYCLES = 8

SETTLED_PPM = 60

# band placement runs
COARSE_TIME = 0.6e-9
COARSE_PPM = 1000
FINE_TOP = 1023
FINE_MIDDLE = 512

# The period falls linearly with the band code towards zero near ZERO_BAND at every corner, so one
# probe run places the first band within about one.
PROBE_BAND = 32
ZERO_BAND = 89
PROBE_FLOOR = 3.0e9
SEARCH_FLOOR = 0.85 * F_OUT

# search limits
BAND_MARGIN = 0.35
FINE_MARGIN = 0.4
BAND_TRIES = 6
FINE_TRIES = 5


def rising_edges(t, v, level):
    """Rising crossings of level, each refined by a cubic through the four samples around it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    linear = measure.crossings(t, v, level, "rise")
    index = np.searchsorted(t, linear, side="right") - 1
    keep = (index >= 1) & (index <= t.size - 3)
    linear, index = linear[keep], index[keep]
    edges = np.empty(linear.size)
    for number, (guess, k) in enumerate(zip(linear, index)):
        times = t[k - 1:k + 3] - t[k]
        coefficients = np.polyfit(times, v[k - 1:k + 3] - level, 3)
        derivative = np.polyder(coefficients)
        x = guess - t[k]
        for _ in range(4):
            slope = np.polyval(derivative, x)
            if slope <= 0:
                break
            x -= np.polyval(coefficients, x) / slope
        edges[number] = t[k] + x if 0 <= x <= times[2] else guess
    return edges


def dco_frequency(t, v, level, start=SETTLE_TIME, cycles=COUNT_CYCLES, settled_ppm=SETTLED_PPM):
    """Mean frequency over an even number of cycles from start; raises if the two halves of the
    window differ by more than settled_ppm."""
    if cycles < 4 or cycles % 2:
        raise ValueError(f"cycles must be even and at least 4, got {cycles}")
    edges = rising_edges(t, v, level)
    edges = edges[edges >= start]
    if edges.size < cycles + 1:
        raise SimulationFailed(f"{edges.size} rising edges after {start * 1e9:.2f} ns, {cycles + 1} needed")
    edges = edges[:cycles + 1]
    half = cycles // 2
    first, second = half / (edges[half] - edges[0]), half / (edges[-1] - edges[half])
    if abs(second / first - 1) > settled_ppm * 1e-6:
        raise SimulationFailed(f"the ring is still settling: {first / 1e9:.6f} then {second / 1e9:.6f} GHz")
    return cycles / (edges[-1] - edges[0])


class Dco:
    """Runs of the DCO in its loop load, each code once (a coarse one again if asked for in full)."""

    def __init__(self, folder):
        self.folder = folder
        self.known = {}
        self.runs = 0

    def frequency(self, band, fine, bb_up=0, coarse=False, floor=SEARCH_FLOOR):
        key = (band, fine, bb_up)
        if key not in self.known or (self.known[key][1] and not coarse):
            name = f"dco_b{band}_f{fine}_p{bb_up}" + ("_coarse" if coarse else "")
            start, settled_ppm = (COARSE_TIME, COARSE_PPM) if coarse else (SETTLE_TIME, SETTLED_PPM)
            spice.run(dco_deck(band, fine, bb_up, start + (COUNT_CYCLES + 1.5) / floor), self.folder, name)
            (self.folder / "dco.txt").rename(self.folder / f"{name}.txt")
            t, v = spice.read_wrdata(self.folder / f"{name}.txt")
            self.known[key] = (dco_frequency(t, v[:, 0], spice.vdd() / 2, start, settled_ppm=settled_ppm), coarse)
            self.runs += 1
        return self.known[key][0]

    def load(self, path):
        """Frequencies of an earlier run's table, each taken as if measured here."""
        try:
            rows = Path(path).read_text().splitlines()[1:]
            data = np.loadtxt(rows, delimiter=",", ndmin=2) if rows else np.empty((0, 5))
        except (OSError, ValueError) as failure:
            raise SimulationFailed(f"preset runs {path} cannot be read: {failure}") from None
        if data.shape[1:] != (5,) or not data.size or not np.all(np.isfinite(data)):
            raise SimulationFailed(f"preset runs {path} hold no rows of band, fine, bb_up, coarse and frequency")
        for band, fine, bb_up, coarse, frequency in data:
            self.known[(int(band), int(fine), int(bb_up))] = (float(frequency), bool(coarse))

    def table(self):
        rows = [f"{band},{fine},{bb_up},{int(coarse)},{frequency:.9e}"
                for (band, fine, bb_up), (frequency, coarse) in self.known.items()]
        return "band,fine,bb_up,coarse,frequency_hz\n" + "\n".join(rows) + "\n"


def bracket(points, value):
    """Nearest keys on either side of value in a table of periods that fall as the key rises."""
    slower = [key for key in points if points[key] >= value]
    faster = [key for key in points if points[key] < value]
    if slower and faster:
        return max(slower), min(faster)
    nearest = sorted(points, key=lambda key: abs(points[key] - value))[:2]
    return min(nearest), max(nearest)


def next_code(periods, period, slow, fast):
    """Code at which the parabola through the bracket and the nearest other point reaches period;
    the straight line through the bracket when there is no third point or no root inside."""
    line = slow + (periods[slow] - period) / (periods[slow] - periods[fast]) * (fast - slow)
    others = [code for code in periods if code not in (slow, fast)]
    if not others:
        return line
    third = min(others, key=lambda code: abs(periods[code] - period))
    codes = np.array([slow, fast, third], dtype=float)
    curve = np.polyfit(codes - slow, np.array([periods[slow], periods[fast], periods[third]]) - period, 2)
    roots = np.roots(curve)
    roots = roots[np.isreal(roots)].real + slow
    inside = roots[(roots >= slow) & (roots <= fast)]
    return inside[np.argmin(np.abs(inside - line))] if inside.size else line


def preset_band(dco, target=F_OUT):
    """Band whose fine range holds target nearest its middle (in period), with its span."""
    period = 1 / target
    probe = 1 / dco.frequency(PROBE_BAND, FINE_MIDDLE, coarse=True, floor=PROBE_FLOOR)
    middles = {PROBE_BAND: probe}
    spans = {}

    band = int(np.clip(round(ZERO_BAND - (ZERO_BAND - PROBE_BAND) * period / probe), 0, 63))
    for _ in range(BAND_TRIES):
        spans[band] = (dco.frequency(band, 0, coarse=True), dco.frequency(band, FINE_TOP, coarse=True))
        middles[band] = (1 / spans[band][0] + 1 / spans[band][1]) / 2
        slow, fast = bracket(middles, period)
        step = (middles[slow] - middles[fast]) / (fast - slow) if fast != slow else probe / (ZERO_BAND - PROBE_BAND)
        if not step > 0:
            raise SimulationFailed(f"the period does not fall with the band code between bands {slow} and {fast}")
        position = band + (middles[band] - period) / step
        if abs(position - band) <= BAND_MARGIN:
            break
        following = int(np.clip(round(position), 0, 63))
        if following == band:
            following = int(np.clip(band + np.sign(position - band), 0, 63))
        if following in spans:
            break
        band = following
    else:
        raise SimulationFailed(f"no band settled after {BAND_TRIES} tries: {spans}")

    band = min(spans, key=lambda band: abs(middles[band] - period))
    low, high = spans[band]
    if not low <= target <= high:
        raise SimulationFailed(f"{target / 1e9:.4f} GHz lies outside the fine range of band {band}, "
                               f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    return band, spans[band]


def preset(dco):
    """Band, fine code, relative proportional step, the preset's frequency for 5.0 GHz and the band's
    frequencies at fine 0 and 1023."""
    band, (low, high) = preset_band(dco)
    periods = {0: 1 / low, FINE_TOP: 1 / high}

    def measured(code):
        if code not in periods:
            periods[code] = 1 / dco.frequency(band, code)
        return periods[code]

    # beta at a first code
    code = int(np.clip(round((1 / low - 1 / F_OUT) / (1 / low - 1 / high) * FINE_TOP), 0, FINE_TOP))
    beta = dco.frequency(band, code, 1) * measured(code) - 1
    if not beta > 0:
        raise SimulationFailed(f"bb_up = 1 does not speed the ring up (beta {beta * 1e6:.1f} ppm)")
    period = (1 + beta / 2) / F_OUT

    # fine code by bracketing
    for _ in range(FINE_TRIES):
        slow, fast = bracket(periods, period)
        if fast - slow <= 1:
            break
        lsb = (periods[slow] - periods[fast]) / (fast - slow)
        nearest = min(periods, key=lambda code: abs(periods[code] - period))
        if abs(periods[nearest] - period) <= FINE_MARGIN * lsb:
            break
        measured(int(np.clip(round(next_code(periods, period, slow, fast)), slow + 1, fast - 1)))
    else:
        raise SimulationFailed(f"no fine code settled after {FINE_TRIES} tries in band {band}: {sorted(periods)}")
    fine = min(periods, key=lambda code: abs(periods[code] - period))
    return band, fine, beta, dco.frequency(band, fine), (low, high)


# closed loop

def logic_lines(band, fine, bridged):
    """The logic in co-simulation, strapped to preset the codes; the outputs in bridged drive analog
    nets (the codes and m through their drive resistors), the others stay digital."""
    lines = ["vrst rst_a 0 pwl(0 0 0.5n 0 0.52n {vdd})"]
    lines.append("abridge_in [clk_logic rst_a bb_up qfd_up qfd_dn] [d_clk d_rst_n d_bb_up d_qfd_up d_qfd_dn] adc_in")
    lines.append(".model adc_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)")
    straps = dict(zip([f"d_cal_{name}" for name in CODE_NETS], bits(band, 6) + bits(fine, 10)), d_cal_preset=1)
    for node, level in straps.items():
        lines.append(f"a{node} {node} {'strap_high' if level else 'strap_low'}")
    lines.append(".model strap_high d_pullup\n.model strap_low d_pulldown")
    lines.append(f"acosim [{' '.join(COSIM_INPUTS)}] [{' '.join(COSIM_OUTPUTS)}] logic")
    lines.append(f'.model logic d_cosim(simulation="{COSIM}" delay=50p)')
    codes = [name for name in bridged if name[2:] in CODE_NETS + ["m1", "m0"]]
    others = [name for name in bridged if name not in codes]
    if codes:
        ramp = spice.CODE_DRIVE[spice.corner_name()]["ramp"]
        lines.append(f"abridge_code [{' '.join(codes)}] [{' '.join(name[2:] + '_drive' for name in codes)}] dac_code")
        lines.append(f".model dac_code dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise={ramp:.4g} t_fall={ramp:.4g})")
    lines.append(f"abridge_out [{' '.join(others)}] [{' '.join(name[2:] for name in others)}] dac_out")
    lines.append(".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)")
    return lines


def reference_source(ref_delay, probe):
    if ref_delay is None:
        return "vref ref_src 0 0"
    if probe:
        return f"vref ref_src 0 pwl(0 0 {ref_delay} 0 {ref_delay + 20e-12} {{vdd}})"
    return f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay} 20p 20p {2e-9 - 20e-12} 4n)"


def loop_deck(band, fine, ref_delay, stop, probe=False):
    lines = [common("* weavelock loop bench: closed loop")]
    lines.append(reference_source(ref_delay, probe))
    lines.append("rref ref_src ref_in 100")
    lines.append("xana ref_in " + " ".join(CODE_NETS) + " m1 m0 clk_logic bb_up qfd_up qfd_dn i q clk_out vdd 0 weavelock_analog")
    for net in ["ref_in", *CODE_NETS, "m1", "m0", "clk_logic", "bb_up", "qfd_up", "qfd_dn", "i", "q", "clk_out"]:
        lines.append(f"cw_{net} {net} 0 {{cnet}}")

    lines += logic_lines(band, fine, COSIM_OUTPUTS)
    for net in CODE_NETS + ["m1", "m0"]:
        lines.append(spice.code_source(net, driven_from=f"{net}_drive"))

    saved = "v(i) v(clk_logic)" if probe else "v(i) v(clk_logic) v(clk_out) v(bb_up) v(qfd_up) v(qfd_dn) v(lock) v(lol) i(vdd)"
    lines.append(f".save {saved.replace('i(vdd)', 'vdd#branch')}")
    lines.append(tran(stop))
    lines.append(f".control\n{WRITE_SETTINGS}\nrun\nwrdata loop.txt {saved}\n.endc\n.end\n")
    return "\n".join(lines)


# settling run
#
# The step is capped at 1 ps. At 2 and 5 ps the fast corner's settled error and step agreement moved
# further than a start 0.2 ps later moves them. The latency of the replaced dividers is left out, since
# the alignment probe places the I edge.

SETTLING_MAX_STEP = 1e-12
STUDY_MAX_STEP = 5e-12
EDGE_TIME = 20e-12
CODE_LEVELS = ".model code_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)"


def oscillator_fit(dco, band, fine, span):
    """Period line across the fine bank (ns at fine 0, ns per code), its scale to the preset code's run,
    and the log frequency step per band code."""
    low, high = span
    period_fine0 = 1e9 / low
    period_step = 1e9 * (1 / high - 1 / low) / FINE_TOP
    scale = dco.frequency(band, fine) * (period_fine0 + period_step * fine) * 1e-9

    def middle(other):
        known = dco.known
        if (other, 0, 0) in known and (other, FINE_TOP, 0) in known:
            return 2 / (1 / known[(other, 0, 0)][0] + 1 / known[(other, FINE_TOP, 0)][0])
        if (other, FINE_MIDDLE, 0) in known:
            return known[(other, FINE_MIDDLE, 0)][0]
        return None

    others = sorted((abs(other - band), other) for other, _, bb_up in dco.known if other != band and bb_up == 0
                    and middle(other))
    if others:
        other = others[0][1]
    else:
        other = band - 1 if band > 0 else band + 1
        dco.frequency(other, FINE_MIDDLE, coarse=True)
    log_step = np.log(middle(other) / (2 / (1 / low + 1 / high))) / (other - band)
    if not log_step > 0:
        raise SimulationFailed(f"band {other} is not faster than band {band} by its code")
    return dict(band=band, period_fine0_ns=period_fine0, period_step_ns=period_step, scale=scale, log_step=log_step)


def weighted_code(prefix, width):
    return "+".join(f"{1 << bit}*v({prefix}{bit})" for bit in range(width - 1, -1, -1))


def settling_deck(fit, band, fine, beta, ref_delay, stop, probe=False, max_step=SETTLING_MAX_STEP):
    lines = [common("* weavelock loop bench: settling run on a behavioural oscillator and dividers")]
    lines.append(reference_source(ref_delay, probe))
    lines.append("rref ref_src ref_in 100")
    lines.append("xref ref_in clk_logic vdd 0 ref_buffer")

    # ring phase in cycles on 1 nF
    codes = [f"d_{name}" for name in CODE_NETS]
    levels = [f"b{bit}" for bit in range(5, -1, -1)] + [f"f{bit}" for bit in range(9, -1, -1)]
    lines.append(CODE_LEVELS)
    lines.append(f"acode [{' '.join(codes)} d_bb_up d_m1 d_m0] [{' '.join(levels)} p m1 m0] code_dac")
    proportional = f"(1+{beta:.9g}*v(p))"
    band_term = f"exp({fit['log_step']:.9g}*({weighted_code('b', 6)}-{fit['band']}))"
    period = f"({fit['period_fine0_ns']:.12g}+{fit['period_step_ns']:.12g}*({weighted_code('f', 10)}))"
    lines.append(f"bfrequency frequency 0 v={fit['scale']:.12g}*{proportional}*{band_term}/{period}")
    lines.append("gphase 0 phase frequency 0 1")
    lines.append("cphase phase 0 1n")

    # dividers as the phase over 2M
    ratio = 2 * M
    sharpness = 1.39 / (EDGE_TIME * 2 * np.pi * F_OUT / ratio)
    lines.append(f"bdivm divm_drive 0 v={{vdd/2}}*(1+tanh({sharpness:.6g}*sin({2 * np.pi / ratio:.12g}*v(phase))))")
    lines.append(f"rdivm divm_drive divm {DRIVE_OHMS}")
    lines.append("xdivq divm i q vdd 0 div_ms2")

    # detectors
    lines.append("xsamp clk_logic i q i_s q_s vdd 0 samplers")
    lines.append("xbbpd i_s q_s clk_logic bb_up vdd 0 bbpd")
    lines.append("xqfd i_s q_s i clk_logic qfd_up qfd_dn vdd 0 qfd")
    for net in ["ref_in", "clk_logic", "divm", "i", "q", "i_s", "q_s", "bb_up", "qfd_up", "qfd_dn"]:
        lines.append(f"cw_{net} {net} 0 {{cnet}}")

    lines += logic_lines(band, fine, ["d_lock", "d_lol", "d_search_fail"])
    saved = "v(i) v(clk_logic)" if probe else "v(i) v(clk_logic) v(bb_up) v(qfd_up) v(qfd_dn) v(lock) v(lol) v(m1) v(m0)"
    lines.append(f".save {saved}")
    lines.append(f".tran {STEP} {stop} 0 {max_step:.6g} uic")
    lines.append(f".control\n{WRITE_SETTINGS}\nrun\nwrdata loop.txt {saved}\n.endc\n.end\n")
    return "\n".join(lines)


def deck_devices(deck):
    """Transistors that a loop deck instantiates."""
    return spice.device_count(deck, [spice.netlist_path().read_text(), ANALOG.read_text()])


def run_loop(folder, name, deck):
    spice.run(deck, folder, name)
    target = folder / f"{name}.txt"
    (folder / "loop.txt").rename(target)
    return spice.read_wrdata(target)


def first_i_edge(i_rise, earliest, latest):
    """First I rising edge in [earliest, latest] that follows the one before by a reference period,
    so the divider chain already divides by 4M."""
    spacing = np.diff(i_rise)
    regular = np.abs(spacing * F_REF - 1) < 0.01
    found = i_rise[1:][regular & (i_rise[1:] >= earliest) & (i_rise[1:] <= latest)]
    if not found.size:
        raise SimulationFailed(f"no I edge a reference period after the one before between {earliest * 1e9:.1f} "
                               f"and {latest * 1e9:.1f} ns: the divider chain did not start (I rises {i_rise * 1e9})")
    return found[0]


def hold_error_mean(error, settle=SETTLE_CYCLES, hold=HOLD_CYCLES):
    """Mean phase error over the hold, the cycles after the settling ones."""
    try:
        error = np.asarray(error, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the phase errors are not numeric") from None
    if error.ndim != 1 or error.size != settle + hold or not np.all(np.isfinite(error)):
        raise ValueError(f"{settle + hold} finite phase errors needed, got {np.size(error)}")
    return float(np.mean(error[settle:]))


# step agreement with the model

def step_agreement(schematic, model, t63_cycles, step=STEP_ERROR):
    """rms difference in % of the step, relative t63 difference in %, the larger of the two, and both t63."""
    sequences = {}
    for name, values in (("schematic", schematic), ("model", model)):
        if values is None:
            raise ValueError(f"the {name} step response is missing")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"the {name} step response is not numeric") from None
        if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
            raise ValueError(f"the {name} step response must be a finite sequence of two or more cycles")
        sequences[name] = array
    if sequences["schematic"].size != sequences["model"].size:
        raise ValueError(f"{sequences['schematic'].size} schematic cycles against {sequences['model'].size} model cycles")

    rms_pct = np.sqrt(np.mean((sequences["model"] - sequences["schematic"]) ** 2)) / step * 100
    t63 = {name: t63_cycles(array, step) for name, array in sequences.items()}
    for name, cycles in t63.items():
        if cycles is None or not np.isfinite(cycles) or cycles <= 0:
            raise ValueError(f"the {name} error never fell to 37% of the step, t63 = {cycles}")
    t63_pct = abs(t63["model"] - t63["schematic"]) / t63["schematic"] * 100
    return {
        "step_agreement_pct": max(rms_pct, t63_pct),
        "step_rms_diff_pct": rms_pct,
        "step_t63_diff_pct": t63_pct,
        "t63_model_cycles": t63["model"],
        "t63_schematic_cycles": t63["schematic"],
    }


def model_step(folder, band, span, beta, fine, residual, start_bb_up, offsets):
    """The model's error sequence from the same codes, residual error, sampling offsets (rising and
    falling I edge) and power-up decision, with its t63 rule."""
    from .model import figures, params

    rise, fall = offsets
    model = params.Params.single_band(band, span[0], span[1], beta, sampler_offset_rise_s=rise,
                                      sampler_offset_fall_s=fall)
    errors = figures.step_response(model, band, fine, residual, step_s=STEP_ERROR, cycles=SETTLE_CYCLES,
                                   folder=folder / "model", start_bb_up=start_bb_up)
    return np.asarray(errors, dtype=float), figures.t63_cycles


def cpu_minutes():
    """User and system time of this process and of the ngspice runs it has waited for."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


# per-cycle records and figures

def cycle_records(t, waves, ref_delay, cycles, flags=True):
    """Reference edges, phase errors and the sampled detector outputs of the first cycles after ref_delay,
    with the lock and loss-of-lock flags LOCK_SAMPLE_DELAY after each edge unless flags is false."""
    half = spice.vdd() / 2
    ref_rise = measure.crossings(t, waves["ref"], half, "rise")
    ref_rise = ref_rise[ref_rise > ref_delay][:cycles]
    if len(ref_rise) < cycles:
        raise SimulationFailed(f"only {len(ref_rise)} reference edges in the run, {cycles} needed")
    i_wave = waves["i"]
    i_edges = np.sort(np.concatenate([measure.crossings(t, i_wave, half, "rise"), measure.crossings(t, i_wave, half, "fall")]))
    before = ref_rise - 0.1e-9
    records = {
        "ref_rise": ref_rise,
        "error": measure.phase_errors(ref_rise, i_edges),
        "decisions": measure.sample_levels(t, waves["bb_up"], before, half),
        "ups": measure.sample_levels(t, waves["qfd_up"], before, half),
        "downs": measure.sample_levels(t, waves["qfd_dn"], before, half),
    }
    if flags:
        records["locked"] = measure.sample_levels(t, waves["lock"], ref_rise + LOCK_SAMPLE_DELAY, half)
        records["lost"] = measure.sample_levels(t, waves["lol"], ref_rise + LOCK_SAMPLE_DELAY, half)
    return records


def check_first_error(error, expected):
    if abs(error - expected) > 2e-12:
        raise SimulationFailed(f"phase error at the first decision is {error * 1e12:.2f} ps, "
                               f"not {expected * 1e12:.0f} ps within 2 ps")


def settling_figures(records, beta):
    """Lock held over the hold, with the settling and hold errors, from a run of SETTLE_CYCLES + HOLD_CYCLES."""
    error = records["error"]
    hold = slice(SETTLE_CYCLES, SETTLE_CYCLES + HOLD_CYCLES)
    net = np.cumsum(records["ups"][hold].astype(int) - records["downs"][hold].astype(int))
    slip = np.abs(net) > 1
    return {
        "lock_held_cycles": measure.lock_held_cycles(error[hold] * 1e12, records["locked"][hold], records["lost"][hold], slip),
        "first_error_ps": error[0] * 1e12,
        "settled_error_ps": error[SETTLE_CYCLES - 1] * 1e12,
        "hold_error_mean_ps": hold_error_mean(error) * 1e12,
        "residual_error_ppm": measure.residual_error(records["decisions"][hold], beta) * 1e6,
        "lock_cycles_in_hold": int(np.sum(records["locked"][hold])),
    }


def output_figures(t, out, supply, start, stop):
    """TIE, reference spur and supply power of the output between start and stop."""
    window = (t >= start) & (t <= stop)
    t_window = t[window]
    out_rise = measure.crossings(t_window, out[window], spice.vdd() / 2, "rise")
    return {
        "tie_pp_ps": measure.tie_pp_ps(out_rise, F_OUT),
        "spur_dbc": measure.spur_dbc(t_window, out[window], F_OUT, F_REF),
        "power_mw": measure.mean_power_mw(t_window, supply[window], spice.vdd()),
    }


def cycle_counts(i_rise, out_rise, ratio=4 * M):
    """Output edges in each I cycle, less the ratio: zero in every cycle for the right count."""
    i_rise = np.asarray(i_rise, dtype=float)
    out_rise = np.asarray(out_rise, dtype=float)
    if i_rise.size < 2:
        raise ValueError("two I edges or more are needed to count output cycles")
    return np.diff(np.searchsorted(out_rise, i_rise)) - ratio


def correction_ps(error, decisions):
    """Least-squares change of the phase error over a cycle, in ps, per unit of bb_up over that cycle.

    decisions are bb_up just before each reference edge. bb_up is retimed on the reference's falling
    edge, so the levels before edges k and k + 1 each drive half of the cycle between them. A late I
    (positive error) sets bb_up, which speeds the ring, so the slope is negative for a correction of the
    right sign, about the proportional swing beta / f_ref.
    """
    error = np.asarray(error, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if error.ndim != 1 or error.shape != decisions.shape or error.size < 4 or not np.all(np.isfinite(error)):
        raise ValueError("four or more finite errors are needed, with one decision each")
    change = np.diff(error)
    drive = (decisions[:-1] + decisions[1:]) / 2
    if np.ptp(drive) == 0:
        raise ValueError(f"bb_up held at {drive[0]:g} over every cycle, so no correction can be read")
    return float(np.polyfit(drive, change, 1)[0] * 1e12)


def limit_cycle_period(error):
    """Lag in cycles, from 2 to half the record, at which the phase error best repeats itself (least
    mean absolute difference)."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 8 or not np.all(np.isfinite(error)):
        raise ValueError("eight or more finite phase errors are needed for the limit cycle's period")
    lags = np.arange(2, error.size // 2 + 1)
    difference = [np.mean(np.abs(error[lag:] - error[:-lag])) for lag in lags]
    return int(lags[np.argmin(difference)])


def transistor_figures(t, waves, records, settle=TRANSISTOR_SETTLE_CYCLES):
    """Figures of the run on transistors alone: output figures, QFD net and limit cycle over the record
    after settle cycles, output counts and the correction over the whole run."""
    ref_rise = records["ref_rise"]
    start, stop = ref_rise[settle], ref_rise[-1]
    figures = output_figures(t, waves["out"], waves["supply"], start, stop)
    half = spice.vdd() / 2
    i_rise = measure.crossings(t, waves["i"], half, "rise")
    i_rise = i_rise[(i_rise >= ref_rise[0] - 1e-9) & (i_rise <= stop)]
    counts = cycle_counts(i_rise, measure.crossings(t, waves["out"], half, "rise"))

    record = slice(settle, None)
    net = np.cumsum(records["ups"][record].astype(int) - records["downs"][record].astype(int))
    figures.update({
        "transistor_first_error_ps": records["error"][0] * 1e12,
        "transistor_record_cycles": ref_rise.size - 1 - settle,
        "transistor_limit_cycle_cycles": limit_cycle_period(records["error"][record]),
        "transistor_count_errors": int(np.count_nonzero(counts)),
        "transistor_qfd_net": int(net[-1]),
        "transistor_qfd_net_peak": int(np.max(np.abs(net))),
        "transistor_qfd_blanked_ups": int(np.sum(records["ups"][:QFD_BLANK_CYCLES])),
        "transistor_correction_ps": correction_ps(records["error"], records["decisions"]),
        "transistor_error_pp_ps": float(np.ptp(records["error"][record]) * 1e12),
    })
    return figures


def check_transistor_run(figures, swing_ps, tolerance=CORRECTION_TOLERANCE):
    """Raises unless every I cycle held 4M output cycles, the QFD stayed within one count and the
    correction per cycle of bb_up matched the proportional swing within tolerance."""
    correction = figures["transistor_correction_ps"]
    problems = []
    if figures["transistor_count_errors"]:
        problems.append(f"{figures['transistor_count_errors']} I cycles without {4 * M} output cycles")
    if figures["transistor_qfd_net_peak"] > 1:
        problems.append(f"a QFD net of {figures['transistor_qfd_net_peak']} counts")
    if not abs(-correction / swing_ps - 1) <= tolerance:
        problems.append(f"a correction of {correction:.3f} ps per cycle of bb_up against a swing of "
                        f"{swing_ps:.3f} ps, outside {tolerance:.0%}")
    if problems:
        raise SimulationFailed("the run on transistors alone showed " + " and ".join(problems))


def waves_of(v, names):
    if v.shape[1] != len(names):
        raise SimulationFailed(f"{v.shape[1]} saved vectors, {len(names)} expected ({', '.join(names)})")
    return dict(zip(names, v.T))


# alignment probes
#
# The window for the first regular I edge is wider than a reference period, because at the fast corner
# with doubled wire loads that edge came 4.96 ns after the window opened.

PROBE_EARLIEST = 3e-9
PROBE_LATEST = 8e-9
PROBE_EDGE = 9e-9
PROBE_TAIL = 0.05e-9


def probe_alignment(folder, name, deck, half):
    """Reference buffer delay and the first regular I rising edge, from a run with the reference held low
    until PROBE_EDGE."""
    t, v = run_loop(folder, name, deck(PROBE_EDGE, PROBE_EDGE + PROBE_TAIL + 0.1e-9))
    i_rise = measure.crossings(t, v[:, 0], half, "rise")
    ref_rise = measure.crossings(t, v[:, 1], half, "rise")
    buffer_delay = ref_rise[ref_rise > PROBE_EDGE][0] - (PROBE_EDGE + 10e-12)
    return buffer_delay, first_i_edge(i_rise, PROBE_EARLIEST, PROBE_LATEST)


def probe_i_edge(folder, name, deck, half):
    """The first regular I rising edge alone, from a run with the reference held low that stops just after
    the window."""
    t, v = run_loop(folder, name, deck(None, PROBE_LATEST + PROBE_TAIL))
    return first_i_edge(measure.crossings(t, v[:, 0], half, "rise"), PROBE_EARLIEST, PROBE_LATEST)


TRANSISTOR_WAVES = ["i", "ref", "out", "bb_up", "qfd_up", "qfd_dn", "lock", "lol", "supply"]
SETTLING_WAVES = ["i", "ref", "bb_up", "qfd_up", "qfd_dn", "lock", "lol", "m1", "m0"]


def stage(name, begun=None, detail=""):
    """Prints a stage's start and returns the time, or prints its end when given the time it began."""
    if begun is None:
        print(f"-- {name}: started{detail}", flush=True)
        return time.time()
    print(f"-- {name}: done in {(time.time() - begun) / 60:.1f} minutes{detail}", flush=True)
    return None


def check_record_length(hold_period, record=TRANSISTOR_RECORD_CYCLES):
    if hold_period > record:
        raise SimulationFailed(f"the settling hold shows a limit cycle of {hold_period} cycles, longer than the "
                               f"{record}-cycle record on transistors alone, which then holds less than a period")


def parse_arguments(arguments=None):
    parser = argparse.ArgumentParser(description="weavelock loop bench")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--whole", action="store_true",
                      help="one run on transistors through the settling and the hold, in place of the two runs")
    mode.add_argument("--settling-only", action="store_true",
                      help="the settling run and the model step alone, for time-step studies outside CI")
    parser.add_argument("--settling-step", type=float, default=SETTLING_MAX_STEP,
                        help="maximum time step of the settling probe and run in s (with --settling-only)")
    parser.add_argument("--start-offset", type=float, default=0.0,
                        help="reference of the settling run started this much later in s (with --settling-only)")
    parser.add_argument("--preset-runs", type=Path,
                        help="preset_runs.csv of an earlier run on the same cells and corner (with --settling-only)")
    parser.add_argument("--folder", type=Path, help="run folder in place of runs/<bench>/<corner>")
    parsed = parser.parse_args(arguments)
    studied = parsed.settling_step != SETTLING_MAX_STEP or parsed.start_offset or parsed.preset_runs
    if studied and not parsed.settling_only:
        parser.error("--settling-step, --start-offset and --preset-runs need --settling-only")
    if not 0 < parsed.settling_step <= STUDY_MAX_STEP:
        parser.error(f"--settling-step must lie above 0 and at most {STUDY_MAX_STEP:g} s")
    if not 0 <= parsed.start_offset < 2e-12:
        parser.error("--start-offset must lie from 0 to below 2 ps")
    return parsed


def settling_results(t, v, ref_delay, beta):
    """Settling figures of a settling run, with its per-cycle records."""
    waves = waves_of(v, SETTLING_WAVES)
    records = cycle_records(t, waves, ref_delay, SETTLE_CYCLES + HOLD_CYCLES)
    check_first_error(records["error"][0], STEP_ERROR)
    ratio = measure.sample_levels(t, waves["m1"], records["ref_rise"], 0.5), \
        measure.sample_levels(t, waves["m0"], records["ref_rise"], 0.5)
    if np.any(ratio[0]) or not np.all(ratio[1]):
        raise SimulationFailed("the logic left M = 5 during the settling run, whose dividers hold it")
    figures = settling_figures(records, beta)
    figures["hold_limit_cycle_cycles"] = limit_cycle_period(records["error"][SETTLE_CYCLES:])
    return figures, records


def closing_figures(folder, figures, records, band, span, beta, fine, offsets, started):
    """The model's step beside the settling run's, with the bench's time."""
    # The BBPD's retiming flop powers up at a level of its own and drives the proportional unit until
    # the first decision, so the model starts from that level too.
    begun = stage("model step")
    schematic = records["error"][:SETTLE_CYCLES]
    start_bb_up = int(records["decisions"][0])
    residual = figures["residual_error_ppm"] * 1e-6
    used = cpu_minutes()
    model, t63_cycles = model_step(folder, band, span, beta, fine, residual, start_bb_up, offsets)
    agreement = step_agreement(schematic, model, t63_cycles)
    np.savetxt(folder / "step_agreement.csv",
               np.column_stack([np.arange(SETTLE_CYCLES), schematic * 1e12, model * 1e12]), delimiter=",",
               header="# generated by weavelock.loop: phase error after the 20 ps step\ncycle,schematic_ps,model_ps",
               comments="")
    stage("model step", begun)
    return {**agreement, "start_bb_up": start_bb_up, "model_cpu_minutes": cpu_minutes() - used,
            "minutes": (time.time() - started) / 60, "cpu_minutes": cpu_minutes()}


def save_step_response(folder, records):
    np.savetxt(folder / "step_response.csv",
               np.column_stack([np.arange(records["error"].size), records["error"] * 1e12, records["decisions"],
                                records["locked"], records["lost"]]),
               delimiter=",", header="cycle,error_ps,bb_up,lock,lol", comments="")


def main(arguments=None):
    arguments = parse_arguments(arguments)
    started = time.time()
    bench = "loop-whole" if arguments.whole else "loop-settling" if arguments.settling_only else "loop"
    folder = arguments.folder or spice.run_folder(bench)
    folder.mkdir(parents=True, exist_ok=True)
    half = spice.vdd() / 2
    if not COSIM.exists():
        raise SimulationFailed(f"{COSIM} is missing: run make cosim")
    from .model import blocks_path

    # preset runs
    begun = stage("preset runs", detail=f" ({spice.corner_name()}, in {folder})")
    dco = Dco(folder)
    if arguments.preset_runs:
        dco.load(arguments.preset_runs)
    band, fine, beta, f_preset, span = preset(dco)
    fit = None if arguments.whole else oscillator_fit(dco, band, fine, span)
    (folder / "preset_runs.csv").write_text(dco.table())
    stage("preset runs", begun, f" ({dco.runs} runs, band {band}, fine {fine})")
    figures = {
        "beta_ppm": beta * 1e6,
        "prop_swing_ps": beta / F_REF * 1e12,
        "preset_band": band,
        "preset_fine": fine,
        "preset_error_ppm": (f_preset * (1 + beta / 2) / F_OUT - 1) * 1e6,
        "dco_runs": dco.runs,
        "preset_minutes": (time.time() - started) / 60,
        "preset_cpu_minutes": cpu_minutes(),
    }

    cycles = SETTLE_CYCLES + HOLD_CYCLES

    def transistor_probe(edge, stop):
        return loop_deck(band, fine, edge, stop, probe=True)

    def settling(edge, stop, probe=False):
        return settling_deck(fit, band, fine, beta, edge, stop, probe=probe, max_step=arguments.settling_step)

    offsets_folder = folder / "offsets"

    # whole run on transistors
    if arguments.whole:
        begun = stage("probe and whole run on transistors", detail=" (samplers' decision points beside them)")
        with ThreadPoolExecutor(max_workers=2) as pool:
            offsets_job = pool.submit(blocks_path.sampler_offsets, offsets_folder)
            buffer_delay, i_edge = probe_alignment(folder, "probe", transistor_probe, half)
            first_edge = i_edge - STEP_ERROR
            ref_delay = first_edge - buffer_delay - 10e-12
            deck = loop_deck(band, fine, ref_delay, first_edge + (cycles + 0.5) / F_REF)
            t, v = run_loop(folder, "loop", deck)
            offsets = offsets_job.result()
        stage("probe and whole run on transistors", begun)
        waves = waves_of(v, TRANSISTOR_WAVES)
        records = cycle_records(t, waves, ref_delay, cycles)
        check_first_error(records["error"][0], STEP_ERROR)
        figures.update(settling_figures(records, beta))
        figures["hold_limit_cycle_cycles"] = limit_cycle_period(records["error"][SETTLE_CYCLES:])
        figures.update(output_figures(t, waves["out"], waves["supply"], records["ref_rise"][SETTLE_CYCLES],
                                      records["ref_rise"][-1] + 1 / F_REF))
        figures["devices"] = deck_devices(deck)

    # settling run alone
    elif arguments.settling_only:
        detail = f" (step {arguments.settling_step * 1e12:g} ps, start {arguments.start_offset * 1e12:g} ps late)"
        begun = stage("settling probe and run", detail=detail)
        buffer_delay, settling_edge = probe_alignment(folder, "probe", settling, half)
        settling_first = settling_edge - STEP_ERROR
        settling_delay = settling_first - buffer_delay - 10e-12 + arguments.start_offset
        settling_stop = settling_first + (cycles - 1) / F_REF + LOCK_SAMPLE_DELAY + RUN_TAIL
        deck = settling(settling_delay, settling_stop)
        t, v = run_loop(folder, "loop", deck)
        stage("settling probe and run", begun)
        settled, records = settling_results(t, v, settling_delay, beta)
        figures.update(settled)
        figures.update({"settling_step_ps": arguments.settling_step * 1e12,
                        "start_offset_ps": arguments.start_offset * 1e12,
                        "settling_devices": deck_devices(deck),
                        "settling_cpu_minutes": cpu_minutes() - figures["preset_cpu_minutes"]})
        begun = stage("samplers' decision points")
        offsets = blocks_path.sampler_offsets(offsets_folder)
        stage("samplers' decision points", begun)

    else:
        # probes beside the samplers' deck
        settling_folder = folder / "settling"
        transistor_folder = folder / "transistor"
        settling_folder.mkdir(exist_ok=True)
        transistor_folder.mkdir(exist_ok=True)
        used = cpu_minutes()
        begun = stage("alignment probes", detail=" (samplers' decision points beside them)")
        with ThreadPoolExecutor(max_workers=3) as pool:
            settling_probe = pool.submit(probe_alignment, settling_folder, "probe",
                                         lambda edge, stop: settling(edge, stop, probe=True), half)
            i_edge_probe = pool.submit(probe_i_edge, transistor_folder, "probe", transistor_probe, half)
            offsets_job = pool.submit(blocks_path.sampler_offsets, offsets_folder)
            buffer_delay, settling_edge = settling_probe.result()
            i_edge = i_edge_probe.result()
            offsets = offsets_job.result()
        stage("alignment probes", begun)
        probe_cpu = cpu_minutes() - used
        settling_first = settling_edge - STEP_ERROR
        settling_delay = settling_first - buffer_delay - 10e-12
        transistor_delay = i_edge - TRANSISTOR_ERROR - buffer_delay - 10e-12

        # both closed-loop runs
        settling_stop = settling_first + (cycles - 1) / F_REF + LOCK_SAMPLE_DELAY + RUN_TAIL
        transistor_stop = i_edge + TRANSISTOR_CYCLES / F_REF + RUN_TAIL
        decks = {"settling": settling(settling_delay, settling_stop),
                 "transistor": loop_deck(band, fine, transistor_delay, transistor_stop)}

        def timed(run_folder, deck, name):
            begun = stage(name)
            result = run_loop(run_folder, "loop", deck)
            stage(name, begun)
            return result, (time.time() - begun) / 60

        with ThreadPoolExecutor(max_workers=2) as pool:
            settling_job = pool.submit(timed, settling_folder, decks["settling"], "settling run")
            transistor_job = pool.submit(timed, transistor_folder, decks["transistor"], "run on transistors alone")
            (t_settling, v_settling), settling_minutes = settling_job.result()
            (t, v), transistor_minutes = transistor_job.result()
        runs_cpu = cpu_minutes() - used - probe_cpu

        settled, records = settling_results(t_settling, v_settling, settling_delay, beta)
        figures.update(settled)

        # figures on transistors alone
        transistor_waves = waves_of(v, TRANSISTOR_WAVES)
        transistor_records = cycle_records(t, transistor_waves, transistor_delay, TRANSISTOR_CYCLES + 1, flags=False)
        check_first_error(transistor_records["error"][0], TRANSISTOR_ERROR)
        figures.update(transistor_figures(t, transistor_waves, transistor_records))
        figures.update({
            "devices": deck_devices(decks["transistor"]),
            "settling_devices": deck_devices(decks["settling"]),
            "settling_minutes": settling_minutes,
            "transistor_minutes": transistor_minutes,
            "probe_cpu_minutes": probe_cpu,
            "runs_cpu_minutes": runs_cpu,
        })
        figures.update({"fit_" + name: value for name, value in fit.items() if name != "band"})

    save_step_response(folder, records)
    print_figures(figures)
    if not (arguments.whole or arguments.settling_only):
        check_record_length(figures["hold_limit_cycle_cycles"])
        check_transistor_run(figures, figures["prop_swing_ps"])
    print_figures(closing_figures(folder, figures, records, band, span, beta, fine, offsets, started))


if __name__ == "__main__":
    spice.bench_entry(main, "loop bench")
