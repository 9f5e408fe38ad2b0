"""Closed-loop transistor run at 5.0 GHz from preset codes with a 20 ps step, and the model's step from the same start."""

import sys
import time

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
DRIVE_OHMS = 100
COSIM = ROOT / "build" / "logic" / "weavelock_cosim.so"

BAND_BITS = [f"band{bit}" for bit in range(5, -1, -1)]
FINE_BITS = [f"fine{bit}" for bit in range(9, -1, -1)]
CODE_NETS = BAND_BITS + FINE_BITS

# d_cosim vectors, most significant bit first (rtl/weavelock_cosim.sv)
COSIM_INPUTS = ["d_clk", "d_rst_n", "d_cal_preset", *[f"d_cal_{name}" for name in CODE_NETS], "d_bb_up", "d_qfd_up", "d_qfd_dn"]
COSIM_OUTPUTS = [*[f"d_{name}" for name in CODE_NETS], "d_m1", "d_m0", "d_lock", "d_lol", "d_search_fail"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def common(title):
    return "\n".join([title, spice.header_text(), spice.netlist_include(),
                      f'.include "{ROOT}/spice/weavelock_analog.sp"', "vdd vdd 0 {vdd}", ""])


# DCO in its whole loop load, static codes through the logic's drive resistance

def tran(stop):
    return f".tran {STEP} {stop} 0 {STEP} uic"


def driven(net, level):
    return f"v{net} {net}_drive 0 {{{level}*vdd}}\nr{net} {net}_drive {net} {DRIVE_OHMS}\ncw_{net} {net} 0 {{cnet}}"


def dco_deck(band, fine, bb_up, stop):
    levels = dict(zip(CODE_NETS, bits(band, 6) + bits(fine, 10)), bb_up=bb_up, m1=0, m0=1)
    lines = [common("* weavelock loop bench: DCO at one code in its loop load")]
    lines += [driven(net, level) for net, level in levels.items()]
    lines.append("xdco " + " ".join(CODE_NETS) + " bb_up dco_out dco_outb vdd 0 dco")
    lines.append("xout dco_outb spine_in vdd 0 out_buffer")
    lines.append("xspine spine_in clk_out vdd 0 spine_stage")
    lines.append("xdiv2 dco_out div2 vdd 0 div_tspc2")
    lines.append("xdivm div2 m1 m0 divm vdd 0 div_m")
    lines.append("xdivq divm i q vdd 0 div_ms2")

    # The samplers load I and Q as in the loop, with their clock held low, which leaves the input
    # stages that I and Q drive as they are. The four gates of the QFD's guard on I are left out.
    lines.append("xsamp 0 i q i_s q_s vdd 0 samplers")
    lines += [f"cw_{net} {net} 0 {{cnet}}" for net in ["dco_out", "dco_outb", "spine_in", "clk_out", "div2", "divm", "i", "q", "i_s", "q_s"]]
    lines.append(tran(stop))
    lines.append(".control\nset wr_singlescale\nrun\nwrdata dco.txt v(dco_out)\n.endc\n.end\n")
    return "\n".join(lines)


# preset search
#
# Each run counts COUNT_CYCLES periods from SETTLE_TIME on, an even number because div_tspc2's input
# load alternates with its state. The uic start kicks the loads of the switched-off bands to about
# 0.2 V, and at the slow corner their keepers take 3 ns to bring the frequency within 5 ppm of its
# final value (160 ppm at first). Crossings are refined with a cubic, because linear ones at 100
# points a cycle are off by up to 20 ppm.

SETTLE_TIME = 3e-9
COUNT_CYCLES = 8

# The halves of a window may differ by the interpolation's error alone, which reaches 30 ppm at the
# fast corner's sharp edges, so only a larger step counts as a ring still settling.
SETTLED_PPM = 60

# Runs that only place the target among bands (the probe and the fine 0 and 1023 ends) start
# counting early, since their error of up to 200 ppm is a hundredth of a band step.
COARSE_TIME = 0.6e-9
COARSE_PPM = 1000
FINE_TOP = 1023
FINE_MIDDLE = 512

# The period falls linearly with the band code and would reach zero between bands 86 and 91 at the
# corners of the dco bench, so one run at PROBE_BAND gives a first band within about one. Later
# estimates use measured slopes only.
PROBE_BAND = 32
ZERO_BAND = 89
PROBE_FLOOR = 3.0e9
SEARCH_FLOOR = 0.85 * F_OUT

# A band or code is taken without its neighbour when the target lies within these fractions of a
# step from it, which leaves room for steps 30% (band) and 20% (fine) below their mean.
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

    # first code for 5.0 GHz itself, since beta is not known yet; it sets the target
    code = int(np.clip(round((1 / low - 1 / F_OUT) / (1 / low - 1 / high) * FINE_TOP), 0, FINE_TOP))
    beta = dco.frequency(band, code, 1) * measured(code) - 1
    if not beta > 0:
        raise SimulationFailed(f"bb_up = 1 does not speed the ring up (beta {beta * 1e6:.1f} ppm)")
    period = (1 + beta / 2) / F_OUT

    # Interpolate inside the closest bracket until it closes or a code is near enough that neither
    # neighbour can be nearer. The fine step grows by about 20% across the span, so the third point
    # nearest the target bends the line into a parabola.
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

def loop_deck(band, fine, ref_delay, stop, probe=False):
    lines = [common("* weavelock loop bench: closed loop")]
    if probe:
        lines.append(f"vref ref_src 0 pwl(0 0 {ref_delay} 0 {ref_delay + 20e-12} {{vdd}})")
    else:
        lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay} 20p 20p {2e-9 - 20e-12} 4n)")
    lines.append("rref ref_src ref_in 100")
    lines.append("xana ref_in " + " ".join(CODE_NETS) + " m1 m0 clk_logic bb_up qfd_up qfd_dn i q clk_out vdd 0 weavelock_analog")
    for net in ["ref_in", *CODE_NETS, "m1", "m0", "clk_logic", "bb_up", "qfd_up", "qfd_dn", "i", "q", "clk_out"]:
        lines.append(f"cw_{net} {net} 0 {{cnet}}")

    # logic in co-simulation
    lines.append("vrst rst_a 0 pwl(0 0 0.5n 0 0.52n {vdd})")
    lines.append("abridge_in [clk_logic rst_a bb_up qfd_up qfd_dn] [d_clk d_rst_n d_bb_up d_qfd_up d_qfd_dn] adc_in")
    lines.append(".model adc_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)")
    straps = dict(zip([f"d_cal_{name}" for name in CODE_NETS], bits(band, 6) + bits(fine, 10)), d_cal_preset=1)
    for node, level in straps.items():
        lines.append(f"a{node} {node} {'tie_high' if level else 'tie_low'}")
    lines.append(".model tie_high d_pullup\n.model tie_low d_pulldown")
    lines.append(f"acosim [{' '.join(COSIM_INPUTS)}] [{' '.join(COSIM_OUTPUTS)}] logic")
    lines.append(f'.model logic d_cosim(simulation="{COSIM}" delay=50p)')
    analog = [name[2:] + "_drive" if name[2:] in CODE_NETS + ["m1", "m0"] else name[2:] for name in COSIM_OUTPUTS]
    lines.append(f"abridge_out [{' '.join(COSIM_OUTPUTS)}] [{' '.join(analog)}] dac_out")
    lines.append(".model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)")
    for net in CODE_NETS + ["m1", "m0"]:
        lines.append(f"r{net} {net}_drive {net} {DRIVE_OHMS}")

    saved = "v(i) v(clk_logic)" if probe else "v(i) v(clk_logic) v(clk_out) v(bb_up) v(qfd_up) v(qfd_dn) v(lock) v(lol) i(vdd)"
    lines.append(f".save {saved.replace('i(vdd)', 'vdd#branch')}")
    lines.append(tran(stop))
    lines.append(f".control\nset wr_singlescale\nrun\nwrdata loop.txt {saved}\n.endc\n.end\n")
    return "\n".join(lines)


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


def model_step(folder, band, span, beta, fine, residual, start_bb_up):
    """The model's error sequence from the same codes, residual error and power-up decision, and whether
    the sampling offset was measured (1) or left at zero (0)."""
    from .model import blocks_path, figures, params

    # The offset run is the model's own, so when it fails the model keeps a zero offset and the
    # bench says so, rather than losing every transistor figure.
    rise, fall = 0.0, 0.0
    measured = 0
    try:
        rise, fall = blocks_path.sampler_offsets(folder / "offsets")
        measured = 1
    except (SimulationFailed, ValueError) as failure:
        print(f"sampler offsets not measured, the model's are zero: {failure}", file=sys.stderr)
    model = params.Params.single_band(band, span[0], span[1], beta, sampler_offset_rise_s=rise,
                                      sampler_offset_fall_s=fall)
    errors = figures.step_response(model, band, fine, residual, step_s=STEP_ERROR, cycles=SETTLE_CYCLES,
                                   folder=folder / "model", start_bb_up=start_bb_up)
    return np.asarray(errors, dtype=float), measured, figures.t63_cycles


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    started = time.time()
    folder = spice.run_folder("loop")
    half = spice.vdd() / 2
    if not COSIM.exists():
        raise SimulationFailed(f"{COSIM} is missing: run make cosim")

    dco = Dco(folder)
    band, fine, beta, f_preset, span = preset(dco)
    (folder / "preset_runs.csv").write_text(dco.table())
    preset_minutes = (time.time() - started) / 60

    # Free-running probe: where the I edges fall before the first reference edge. The window
    # starts once the ring and dividers run and spans a quarter more than a reference period,
    # because with doubled wire loads at the fast corner the first regular edge came 4.96 ns after
    # the window's start. The probe edge comes a nanosecond after the window, so it never disturbs
    # the edge we pick.
    earliest, latest, probe_edge = 3e-9, 8e-9, 9e-9
    t, v = run_loop(folder, "probe", loop_deck(band, fine, probe_edge, probe_edge + 0.5e-9, probe=True))
    i_rise = measure.crossings(t, v[:, 0], half, "rise")
    ref_rise = measure.crossings(t, v[:, 1], half, "rise")
    buffer_delay = ref_rise[ref_rise > probe_edge][0] - (probe_edge + 10e-12)
    first_edge = first_i_edge(i_rise, earliest, latest) - STEP_ERROR
    ref_delay = first_edge - buffer_delay - 10e-12

    cycles = SETTLE_CYCLES + HOLD_CYCLES
    stop = first_edge + (cycles + 0.5) / F_REF
    t, v = run_loop(folder, "loop", loop_deck(band, fine, ref_delay, stop))
    i_wave, ref, out, bb_up, qfd_up, qfd_dn, lock, lol, supply = v.T

    ref_rise = measure.crossings(t, ref, half, "rise")
    ref_rise = ref_rise[ref_rise > ref_delay][:cycles]
    if len(ref_rise) < cycles:
        raise SimulationFailed(f"only {len(ref_rise)} reference edges in the run")
    i_edges = np.sort(np.concatenate([measure.crossings(t, i_wave, half, "rise"), measure.crossings(t, i_wave, half, "fall")]))
    error = measure.phase_errors(ref_rise, i_edges)
    first_error = error[0]
    if abs(first_error - STEP_ERROR) > 2e-12:
        raise SimulationFailed(f"phase error at the first decision is {first_error * 1e12:.2f} ps, not 20 ps within 2 ps")

    # decisions and flags, once a reference cycle
    before = ref_rise - 0.1e-9
    decisions = measure.sample_levels(t, bb_up, before, half)
    ups, downs = measure.sample_levels(t, qfd_up, before, half), measure.sample_levels(t, qfd_dn, before, half)
    locked = measure.sample_levels(t, lock, ref_rise + 2e-9, half)
    lost = measure.sample_levels(t, lol, ref_rise + 2e-9, half)

    hold = slice(SETTLE_CYCLES, cycles)
    net = np.cumsum(ups[hold].astype(int) - downs[hold].astype(int))
    slip = np.abs(net) > 1
    held = measure.lock_held_cycles(error[hold] * 1e12, locked[hold], lost[hold], slip)

    window = (t >= ref_rise[SETTLE_CYCLES]) & (t <= ref_rise[-1] + 1 / F_REF)
    t_hold = t[window]
    out_rise = measure.crossings(t_hold, out[window], half, "rise")
    tie = measure.tie_pp_ps(out_rise, F_OUT)
    spur = measure.spur_dbc(t_hold, out[window], F_OUT, F_REF)
    power = measure.mean_power_mw(t_hold, supply[window], spice.vdd())
    residual = measure.residual_error(decisions[hold], beta)

    np.savetxt(folder / "step_response.csv", np.column_stack([np.arange(cycles), error * 1e12, decisions, locked, lost]),
               delimiter=",", header="cycle,error_ps,bb_up,lock,lol", comments="")
    print_figures({
        "lock_held_cycles": held,
        "tie_pp_ps": tie,
        "spur_dbc": spur,
        "power_mw": power,
        "first_error_ps": first_error * 1e12,
        "settled_error_ps": error[SETTLE_CYCLES - 1] * 1e12,
        "hold_error_mean_ps": hold_error_mean(error) * 1e12,
        "residual_error_ppm": residual * 1e6,
        "beta_ppm": beta * 1e6,
        "prop_swing_ps": beta / F_REF * 1e12,
        "preset_band": band,
        "preset_fine": fine,
        "preset_error_ppm": (f_preset * (1 + beta / 2) / F_OUT - 1) * 1e6,
        "lock_cycles_in_hold": int(np.sum(locked[hold])),
        "devices": spice.device_count(),
        "dco_runs": dco.runs,
        "preset_minutes": preset_minutes,
    })

    # Model from the same codes and residual error. The BBPD's retiming flop powers up at a level of its
    # own, which drives the proportional unit until the first decision, so the model starts from it too.
    schematic = error[:SETTLE_CYCLES]
    start_bb_up = int(decisions[0])
    model, offset_measured, t63_cycles = model_step(folder, band, span, beta, fine, residual, start_bb_up)
    agreement = step_agreement(schematic, model, t63_cycles)
    np.savetxt(folder / "step_agreement.csv",
               np.column_stack([np.arange(SETTLE_CYCLES), schematic * 1e12, model * 1e12]), delimiter=",",
               header="# generated by weavelock.loop: phase error after the 20 ps step\ncycle,schematic_ps,model_ps",
               comments="")
    print_figures({**agreement, "model_offset_measured": offset_measured, "start_bb_up": start_bb_up,
                   "minutes": (time.time() - started) / 60})


if __name__ == "__main__":
    spice.bench_entry(main, "loop bench")
