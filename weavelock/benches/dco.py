"""DCO bench: band coverage of 4.0, 5.0 and 6.0 GHz, fine and proportional steps, power."""

import os
import re
import resource
from pathlib import Path

import numpy as np

from .. import measure, spice

BANDS = 64
FINE_TOP = 1023
TARGETS = {"4g0": 4.0e9, "5g0": 5.0e9, "6g0": 6.0e9}
REFERENCE_PERIOD = 4e-9

# The band inputs carry about 0.2 pF of pass gates that couple to the ring, so they are driven
# stiffly. Through 1 kohm the single-node bits 0 and 1 lose up to a fifth of their weight.
CODE_OHMS = 100

# sweep: two runs per band, each paced by the previous band's period
SETTLE_CYCLES = 3
SWEEP_CYCLES = 4
# 56 keeps at least 50 steps a cycle when a run is up to 12% faster than the one that paced it.
STEPS_PER_CYCLE = 56
FIRST_STEP = 4e-12
FIRST_PERIOD_LIMIT = 600e-12

# proportional step and power at the 5.0 GHz code
PROP_CYCLES = 24
PROP_STEP = 2e-12

# inputs of the stages after div_tspc2 and out_buffer (div_m, spine_stage)
DIV_M_INPUT = "1.5f"
SPINE_INPUT = "4f"


def bit_value(code, bit):
    return f"{{vdd*(floor({code}/{2 ** bit})-2*floor({code}/{2 ** (bit + 1)}))}}"


def code_sources():
    lines = []
    for bit in range(6):
        lines.append(f"vband{bit} band{bit}_source 0 {bit_value('band', bit)}")
        lines.append(f"rband{bit} band{bit}_source band{bit} {CODE_OHMS}")
    for bit in range(10):
        lines.append(f"vfine{bit} fine{bit}_source 0 {bit_value('fine', bit)}")
        lines.append(f"rfine{bit} fine{bit}_source fine{bit} {CODE_OHMS}")
    lines.append("vbb bb_up_source 0 {vdd*bb}")
    lines.append(f"rbb bb_up_source bb_up {CODE_OHMS}")
    return lines


def code_levels():
    levels = [f"v(band{bit})={bit_value('band', bit)}" for bit in range(6)]
    levels += [f"v(fine{bit})={bit_value('fine', bit)}" for bit in range(10)]
    return " ".join(levels + ["v(bb_up)={vdd*bb}", "v(vdd_dco)={vdd}", "v(vdd_load)={vdd}"])


def deck(control):
    ports = " ".join([f"band{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(9, -1, -1)])
    return "\n".join([
        "* weavelock dco bench",
        spice.header_text(),
        spice.netlist_include(),
        ".param band=0 fine=0 bb=0",
        "vdco vdd_dco 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        *code_sources(),
        f"xdco {ports} bb_up out outb vdd_dco 0 dco",
        "xdiv out div vdd_load 0 div_tspc2",
        "xbuf outb clk vdd_load 0 out_buffer",
        f"cdiv div 0 {{{DIV_M_INPUT}*cscale}}",
        f"cclk clk 0 {{{SPINE_INPUT}*cscale}}",
        "cwout out 0 {cwire}",
        "cwoutb outb 0 {cwire}",
        # Every run starts with uic from these levels, because an operating point forced by .ic
        # does not converge at slow process and -40 C.
        ".ic v(xdco.ring1)=0 v(xdco.ring2)={vdd} " + code_levels(),
        ".options method=trap klu",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def set_codes(band, fine, bb):
    return [f"alterparam band={band}", f"alterparam fine={fine}", f"alterparam bb={bb}", "reset"]


def sweep_control(half):
    """Bands 0 to 63 at fine 0 and 1023; each run's step and length follow the last period seen."""
    edges = SETTLE_CYCLES + SWEEP_CYCLES
    # created before the first analysis, so they live in the constants plot and outlast each run
    lines = ["let period_low = 0", "let period_high = 0"]
    for band in range(BANDS):
        for fine, period in ((0, "period_low"), (FINE_TOP, "period_high")):
            lines += set_codes(band, fine, 0)
            if band == 0 and fine == 0:
                lines.append(f"tran {FIRST_STEP} {FIRST_PERIOD_LIMIT * (edges + 1)} 0 {FIRST_STEP} uic")
            else:
                source = "period_low" if band == 0 else period
                lines += [f"let step = {source}/{STEPS_PER_CYCLE}",
                          f"let stop = {source}*{edges + 1}",
                          "tran $&step $&stop 0 $&step uic"]
            # Faster runs follow, so the next run of this fine code takes its pace from this one.
            lines += [f"meas tran edge_first when v(out)={half} rise={SETTLE_CYCLES + 1}",
                      f"meas tran edge_last when v(out)={half} rise={edges + 1}",
                      f"let {period} = (edge_last-edge_first)/{SWEEP_CYCLES}",
                      f"wrdata {run_name(band, fine)} v(out) i(vdco)"]
    return lines


def prop_control(band, fine):
    stop = (SETTLE_CYCLES + PROP_CYCLES + 1.5) / TARGETS["5g0"]
    lines = []
    for bb in (0, 1):
        lines += set_codes(band, fine, bb)
        lines += [f"tran {PROP_STEP} {stop:.4e} 0 {PROP_STEP} uic", f"wrdata prop_bb{bb} v(out) i(vdco)"]
    return lines


def run_name(band, fine):
    return f"sweep_b{band:02d}_f{fine}"


def read_run(folder, name, vdd, cycles):
    """Frequency over the cycles after start-up, and the supply power over the same cycles."""
    t, columns = spice.read_wrdata(folder / name)
    if columns.shape[1] != 2:
        raise spice.SimulationFailed(f"{name}: expected v(out) and i(vdco), found {columns.shape[1]} columns")
    out, current = columns[:, 0], columns[:, 1]
    edges = measure.crossings(t, out, vdd / 2, "rise")
    if edges.size < SETTLE_CYCLES + cycles + 1:
        raise spice.SimulationFailed(f"{name}: {edges.size} rising edges, {SETTLE_CYCLES + cycles + 1} needed")
    start, stop = edges[SETTLE_CYCLES], edges[SETTLE_CYCLES + cycles]
    frequency = measure.frequency(t, out, vdd / 2, start=start, stop=stop)
    window = (t >= start) & (t <= stop)
    power = measure.mean_power_mw(t[window], current[window], vdd)
    return frequency, power


def dco_devices(netlist_text):
    """Transistors in the dco subcircuit of a netlist."""
    match = re.search(r"(?ims)^\.subckt\s+dco\s.*?^\.ends", netlist_text)
    if not match:
        raise spice.SimulationFailed("no dco subcircuit in the netlist")
    return sum(1 for line in match[0].splitlines()[1:] if line[:1].upper() in ("N", "M"))


def netlist_text():
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (spice.ROOT / "build" / "cells" / "dco.spice").read_text()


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


def main():
    folder = spice.run_folder("dco")
    vdd = spice.vdd()
    half = f"{vdd / 2:.4f}"

    spice.run(deck(sweep_control(half)), folder, "sweep")
    f_low = np.empty(BANDS)
    f_high = np.empty(BANDS)
    for band in range(BANDS):
        f_low[band], _ = read_run(folder, run_name(band, 0), vdd, SWEEP_CYCLES)
        f_high[band], _ = read_run(folder, run_name(band, FINE_TOP), vdd, SWEEP_CYCLES)

    overlaps = {key: measure.band_overlap_pct(f_low, f_high, target) for key, target in TARGETS.items()}
    step_63 = max(f_low[63] / f_low[62] - 1, f_high[63] / f_high[62] - 1) * 100

    # fine span and band step where the bank is most loaded, at the band used for 4.0 GHz
    band_4g0, _ = code_for(f_low, f_high, TARGETS["4g0"])
    span_4g0 = (f_high[band_4g0] / f_low[band_4g0] - 1) * 100
    upper = min(band_4g0 + 1, BANDS - 1)
    step_4g0 = (f_low[upper] / f_low[upper - 1] - 1) * 100

    band_5g0, fine_5g0 = code_for(f_low, f_high, TARGETS["5g0"])
    lsb_ppm = (f_high[band_5g0] - f_low[band_5g0]) / FINE_TOP / TARGETS["5g0"] * 1e6

    spice.run(deck(prop_control(band_5g0, fine_5g0)), folder, "prop")
    f_loaded, power = read_run(folder, "prop_bb0", vdd, PROP_CYCLES)
    f_released, _ = read_run(folder, "prop_bb1", vdd, PROP_CYCLES)
    beta = (f_released - f_loaded) / f_loaded

    figures = {
        "overlap_4g0_pct": overlaps["4g0"],
        "overlap_5g0_pct": overlaps["5g0"],
        "overlap_6g0_pct": overlaps["6g0"],
        "band_step_63_pct": step_63,
        "f_band0_ghz": f_low[0] / 1e9,
        "f_band63_ghz": f_high[63] / 1e9,
        "band_4g0": band_4g0,
        "band_step_4g0_pct": step_4g0,
        "fine_span_pct": span_4g0,
        "band_5g0": band_5g0,
        "fine_5g0": fine_5g0,
        "f_5g0_ghz": f_loaded / 1e9,
        "fine_lsb_ppm": lsb_ppm,
        "beta_ppm": beta * 1e6,
        "prop_swing_ps": beta * REFERENCE_PERIOD * 1e12,
        "power_mw": power,
        "devices": dco_devices(netlist_text()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    table = "\n".join(f"{band},{f_low[band]:.6e},{f_high[band]:.6e}" for band in range(BANDS))
    (folder / "tuning.csv").write_text("band,f_fine0_hz,f_fine1023_hz\n" + table + "\n")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


if __name__ == "__main__":
    spice.bench_entry(main, "dco bench")
