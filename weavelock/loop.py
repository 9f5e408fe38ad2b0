"""Closed-loop transistor run at 5.0 GHz: preset from the DCO, a 20 ps step, then the hold."""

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


# DCO in its loop loading, static codes through the logic's drive resistance

def dco_deck(band, fine, bb_up, stop):
    levels = dict(zip(CODE_NETS, bits(band, 6) + bits(fine, 10)))
    lines = [common("* weavelock loop bench: DCO at one code")]
    for net, level in levels.items():
        lines.append(f"v{net} {net}_drive 0 {{{level}*vdd}}\nr{net} {net}_drive {net} {DRIVE_OHMS}")
    lines.append(f"vbb bb_drive 0 {{{bb_up}*vdd}}\nrbb bb_drive bb_up {DRIVE_OHMS}")
    lines.append("xdco " + " ".join(CODE_NETS) + " bb_up dco_out dco_outb vdd 0 dco")
    lines.append("xdiv2 dco_out div2 vdd 0 div_tspc2")
    lines.append("xout dco_outb spine_in vdd 0 out_buffer")
    lines.append("xspine spine_in clk_out vdd 0 spine_stage")
    lines.append(f".tran {STEP} {stop} 0 {STEP} uic")
    lines.append(".control\nset wr_singlescale\nrun\nwrdata dco.txt v(dco_out)\n.endc\n.end\n")
    return "\n".join(lines)


class Dco:
    def __init__(self, folder):
        self.folder = folder
        self.runs = 0

    def frequency(self, band, fine, bb_up=0):
        self.runs += 1
        name = f"dco_b{band}_f{fine}_p{bb_up}"
        spice.run(dco_deck(band, fine, bb_up, 6e-9), self.folder, name)
        (self.folder / "dco.txt").rename(self.folder / f"{name}.txt")
        t, v = spice.read_wrdata(self.folder / f"{name}.txt")
        return measure.frequency(t, v[:, 0], spice.vdd() / 2, start=1.5e-9)


def preset(dco):
    """Band, fine code and relative proportional step for 5.0 GHz."""
    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        if dco.frequency(middle, 512) > F_OUT:
            high = middle
        else:
            low = middle
    spans = {band: (dco.frequency(band, 0), dco.frequency(band, 1023)) for band in (low, high)}
    inside = {band: abs(np.log(F_OUT / np.sqrt(lo * hi))) for band, (lo, hi) in spans.items() if lo <= F_OUT <= hi}
    if not inside:
        raise SimulationFailed(f"5.0 GHz lies in neither band {low} nor {high}: {spans}")
    band = min(inside, key=inside.get)

    beta = dco.frequency(band, 512, 1) / dco.frequency(band, 512, 0) - 1
    target = F_OUT / (1 + beta / 2)

    # secant on the fine code, then the nearer of the two neighbours
    (code_a, f_a), (code_b, f_b) = (0, spans[band][0]), (1023, spans[band][1])
    for _ in range(3):
        code = int(round(code_a + (target - f_a) * (code_b - code_a) / (f_b - f_a)))
        code = min(max(code, 0), 1023)
        f_code = dco.frequency(band, code)
        code_a, f_a, code_b, f_b = code_b, f_b, code, f_code
        if abs(code_a - code_b) <= 1:
            break
    candidates = {code_b: f_b}
    neighbour = code_b + (1 if f_b < target else -1)
    if 0 <= neighbour <= 1023:
        candidates[neighbour] = dco.frequency(band, neighbour)
    fine = min(candidates, key=lambda code: abs(candidates[code] - target))
    return band, fine, beta, candidates[fine]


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
        lines.append(f"cw_{net} {net} 0 {{cwire}}")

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
    lines.append(f".tran {STEP} {stop} 0 {STEP} uic")
    lines.append(f".control\nset wr_singlescale\nrun\nwrdata loop.txt {saved}\n.endc\n.end\n")
    return "\n".join(lines)


def run_loop(folder, name, deck):
    spice.run(deck, folder, name)
    target = folder / f"{name}.txt"
    (folder / "loop.txt").rename(target)
    return spice.read_wrdata(target)


def main():
    started = time.time()
    folder = spice.run_folder("loop")
    half = spice.vdd() / 2
    if not COSIM.exists():
        raise SimulationFailed(f"{COSIM} is missing: run make cosim")

    dco = Dco(folder)
    band, fine, beta, f_preset = preset(dco)

    # free-running probe: where the I edges fall before the first reference edge
    probe_stop, probe_edge = 16e-9, 15e-9
    t, v = run_loop(folder, "probe", loop_deck(band, fine, probe_edge, probe_stop, probe=True))
    i_rise = measure.crossings(t, v[:, 0], half, "rise")
    ref_rise = measure.crossings(t, v[:, 1], half, "rise")
    buffer_delay = ref_rise[ref_rise > probe_edge][0] - (probe_edge + 10e-12)
    start = i_rise[(i_rise > 6e-9) & (i_rise < probe_edge - 1e-9)]
    if not len(start):
        raise SimulationFailed("no I edge between 6 ns and the probe edge: the divider chain did not start")
    first_edge = start[0] - STEP_ERROR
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
    devices = spice.device_count()
    figures = {
        "lock_held_cycles": held,
        "tie_pp_ps": tie,
        "spur_dbc": spur,
        "power_mw": power,
        "first_error_ps": first_error * 1e12,
        "settled_error_ps": error[SETTLE_CYCLES - 1] * 1e12,
        "residual_error_ppm": residual * 1e6,
        "beta_ppm": beta * 1e6,
        "prop_swing_ps": beta / F_REF * 1e12,
        "preset_band": band,
        "preset_fine": fine,
        "preset_error_ppm": (f_preset * (1 + beta / 2) / F_OUT - 1) * 1e6,
        "lock_cycles_in_hold": int(np.sum(locked[hold])),
        "devices": devices,
        "dco_runs": dco.runs,
        "minutes": (time.time() - started) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    spice.bench_entry(main, "loop bench")
