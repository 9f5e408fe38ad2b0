"""Model bench: block parameters from the schematic at this corner, then the model around the RTL."""

import argparse
import csv
import dataclasses
import json
import math
import multiprocessing
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice
from ..model import blocks_dco, blocks_path, cosim, figures
from ..model.analog import Dco
from ..model.params import Params
from ..model.runner import simulate
from ..model.scenario import BAND, Event, Scenario
from ..model.search import SupplySearch
from ..margins import git
from ..spice import SimulationFailed

F_REF = 250e6
TARGET_M = 5

# cold starts, bound at twice the 5 us limit
LOCK_BOUND_CYCLES = 2500
LOCK_STARTS = [(m, band) for m in (4, 5, 6) for band in (0, 32, 63)]
RATIO_STARTS = {"p100": 2.0, "p110": 2.1}

# 20 ps steps
STEP_S = 20e-12
STEP_CYCLES = 200
# The logic's m reads M = 5 until CTRL takes effect at cycle 2, so a preset start at M = 4 or 6 would
# begin several hundred ps off. The DCO runs 5/M times as fast until then, and the reference moves by
# the change in divider delay when M takes over, which holds the I phase where a divider already at M
# would hold it.
STEP_M_CYCLE = 2

# HOP register
ADDRESS_HOP = 6
HOP_ENABLE = 1 << 10
GEAR_ENABLE = 1 << 11
# A write in the first two cycles after release is lost in the reset synchroniser, and CTRL takes
# cycle 1, so HOP is written at cycle 2 and read back from cycle 3 on.
HOP_WRITE_CYCLE = 2

# limit cycle
LIMIT_SETTLE_CYCLES = 512
LIMIT_CYCLES = 4096

# reference phase steps from lock
PHASE_STEPS_S = (30e-12, 50e-12, 100e-12)
PHASE_STEP_CYCLE = 512
PHASE_STEP_RECORD_CYCLES = 512

# temperature ramps
DRIFT_LOW_C = -40.0
DRIFT_HIGH_C = 125.0
DRIFT_CYCLES = 25000
DRIFT_SETTLE_CYCLES = 512
DRIFT_TAIL_CYCLES = 256
# ramp cut near band 0's or band 63's rail, fine LSB
DRIFT_RAIL_MARGIN = 32

NOISE_SEED = 1
NOISE_SETTLE_CYCLES = 512
NOISE_CYCLES = 1 << 16
NOISE_SOURCES = {
    "dco_thermal": ("dco_thermal_hz",),
    "dco_flicker": ("dco_flicker_hz2",),
    "path": ("jitter_divider_s", "jitter_sampler_s"),
    "buffers": ("jitter_ref_buffer_s", "jitter_output_s"),
}

# figures of the runs outside the bench, as make model-noise-supply records them
NOISE_SUPPLY_FOLDER = "model-noise-supply"
NOISE_SUPPLY_FIGURES = ("rj_rms_ps", "rj_floor_ps", *(f"rj_{source}{kind}_ps" for source in NOISE_SOURCES
                                                      for kind in ("", "_alone")),
                        "rj_shares_rss_ps", "limit_cycle_rms_ps", "rj_noise_runs_unlocked", "supply_step_max_pct",
                        "supply_step_rise_max_pct", "supply_step_fall_max_pct", "supply_sensitivity", "beta_6g0_ppm")
CORNERS = ("typical", "slow", "fast")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure_params(folder, extra=False):
    # The DCO runs in a process of its own, so each part's CPU time counts only its own ngspice runs.
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        dco_job = pool.submit(blocks_dco.measure, folder, extra)
        path = blocks_path.measure(folder)
        dco = dco_job.result()
    if dco.get("dco_pn_1mhz_dbc") is None:
        raise SimulationFailed("the DCO block run gave no dco_pn_1mhz_dbc")
    return Params.from_blocks(spice.corner_name(), spice.vdd(), dco, path), dco, path


def weakened(params, power=0.01):
    # Every source at 1% of its power breaks the limit cycle's lines as any noise does, but adds
    # almost no noise of its own.
    amplitude = math.sqrt(power)
    return dataclasses.replace(
        params, dco_thermal_hz=params.dco_thermal_hz * power, dco_flicker_hz2=params.dco_flicker_hz2 * power,
        jitter_divider_s=params.jitter_divider_s * amplitude, jitter_sampler_s=params.jitter_sampler_s * amplitude,
        jitter_ref_buffer_s=params.jitter_ref_buffer_s * amplitude, jitter_output_s=params.jitter_output_s * amplitude)


def only(params, names):
    quiet = params.quiet()
    return dataclasses.replace(quiet, **{name: getattr(params, name) for name in names})


# scenarios

def lock_scenarios(params, stop_on_lock=True):
    dco = Dco(params)
    scenarios = [Scenario(f"m{m}_b{band}", m=m, f_ref_hz=F_REF, cal_band=band, cal_fine=512, cycles=LOCK_BOUND_CYCLES,
                          stop_on_lock=stop_on_lock)
                 for m, band in LOCK_STARTS]
    target = 4 * TARGET_M * F_REF
    for name, ratio in RATIO_STARTS.items():
        measured = [band for band in range(64) if dco.period_fine0[band] == dco.period_fine0[band]]
        band = min(measured, key=lambda b: abs(math.log(dco.frequency(b, 512) / (ratio * target))))
        scenarios.append(Scenario(name, m=TARGET_M, f_ref_hz=F_REF, cal_band=band, cal_fine=512, start_ratio=ratio,
                                  cycles=LOCK_BOUND_CYCLES, stop_on_lock=stop_on_lock))
    return scenarios


def preset_scenario(name, band, fine, cycles, start_error_s=0.0, noise=False, events=(), m=TARGET_M, **others):
    return Scenario(name, m=m, f_ref_hz=F_REF, cal_band=band, cal_fine=fine, cal_preset=True,
                    start_error_s=start_error_s, noise=noise, seed=NOISE_SEED, cycles=cycles, events=list(events),
                    stop_on_fail=False, **others)


def hop_read(cycle=HOP_WRITE_CYCLE + 1):
    return Event(cycle, "read", address=ADDRESS_HOP)


def gear_off(band_step, cycle=HOP_WRITE_CYCLE):
    if cycle < cosim.PROGRAM_DELAY:
        raise ValueError(f"a HOP write at cycle {cycle} is lost in the reset synchroniser")
    return [Event(cycle, "write", band_step | HOP_ENABLE, address=ADDRESS_HOP), hop_read(cycle + 1)]


def check_hop(trace, gear, read_cycle=HOP_WRITE_CYCLE + 1):
    """Raise unless HOP reads hops on, the strap's band step and the gear as asked after the read."""
    expected = int(trace.scenario["cal_band_step"]) | HOP_ENABLE | (GEAR_ENABLE if gear else 0)
    words = np.asarray(trace.reg_rdata[read_cycle + 1:])
    if words.size == 0:
        raise SimulationFailed(f"{trace.name}: HOP was never read back")
    wrong = words[words != expected]
    if wrong.size:
        state = "on" if wrong[0] & GEAR_ENABLE else "off"
        raise SimulationFailed(f"{trace.name}: HOP reads 0x{int(wrong[0]):04x} (gear {state}), "
                               f"not 0x{expected:04x}")


def noise_runs(params, band, fine, shares=False):
    cycles = NOISE_SETTLE_CYCLES + NOISE_CYCLES
    runs = {"clean": (params.quiet(), preset_scenario("noise_clean", band, fine, cycles)),
            "all": (params, preset_scenario("noise_all", band, fine, cycles, noise=True))}
    if shares:
        runs["floor"] = (weakened(params), preset_scenario("noise_floor", band, fine, cycles, noise=True))
        for source, names in NOISE_SOURCES.items():
            runs[source] = (only(params, names), preset_scenario(f"noise_{source}", band, fine, cycles, noise=True))
    return runs


def preset_code(params, m=TARGET_M):
    # only measured bands, so the preset never sits on an interpolated one
    table = Dco(params)
    target = 4 * m * F_REF
    spans = [(abs(math.log(target / math.sqrt(table.frequency(band, 0) * table.frequency(band, 1023)))), band)
             for band in params.table_bands
             if table.frequency(band, 0) <= target <= table.frequency(band, 1023)]
    if not spans:
        raise SimulationFailed(f"no measured band reaches {target / 1e9:.1f} GHz")
    return table.nearest_code(target, min(spans)[1], m)


def phase_step_scenarios(band, fine, band_step):
    scenarios = []
    for gear in (True, False):
        for size in PHASE_STEPS_S:
            for sign in (1, -1):
                name = f"phase_{'p' if sign > 0 else 'm'}{size * 1e12:.0f}" + ("" if gear else "_nogear")
                events = [Event(PHASE_STEP_CYCLE, "ref_phase_step", sign * size)]
                events += [hop_read()] if gear else gear_off(band_step)
                scenarios.append(preset_scenario(name, band, fine, PHASE_STEP_CYCLE + PHASE_STEP_RECORD_CYCLES,
                                                 events=events, cal_band_step=band_step))
    return scenarios


def phase_step_figures(traces, start=PHASE_STEP_CYCLE):
    """Each step's overshoot, the worst with the gear on and off, and the runs that lost lock."""
    values, worst = {}, {True: [], False: []}
    unlocked = {True: 0, False: 0}
    frequency = 0.0
    for trace in traces:
        gear = not trace.name.endswith("_nogear")
        check_hop(trace, gear)
        if len(trace) <= start or not trace.lock[start - 1] or trace.lol[start - 1]:
            raise SimulationFailed(f"{trace.name}: the loop was not in lock before the phase step")
        step = next((event["value"] for event in trace.scenario.get("events", [])
                     if event["kind"] == "ref_phase_step" and event["cycle"] == start), None)
        if step is None:
            raise SimulationFailed(f"{trace.name}: the run holds no reference phase step at cycle {start}")
        held = bool(np.all(trace.lock[start:])) and not np.any(trace.lol[start:])
        unlocked[gear] += int(not held)
        if gear:
            target = 4 * trace.m[start] * F_REF
            frequency = max(frequency, float(np.max(np.abs(trace.f_dco_hz[start:] / target - 1))))
        # Without the gear a long step runs into the 48-decision rule and searches again, which is
        # no overshoot, so that run is only counted.
        if held or gear:
            overshoot = figures.overshoot_ps(trace.phase_s, start, step)
            values[f"{trace.name}_overshoot_ps"] = overshoot
            worst[gear].append(overshoot)
    if not worst[True] or not worst[False]:
        raise SimulationFailed("the phase steps need runs in lock with the gear on and off")
    return {"phase_step_overshoot_ps": max(worst[True]), "phase_step_overshoot_nogear_ps": max(worst[False]),
            "phase_step_frequency_error_ppm": frequency * 1e6, "phase_step_runs_unlocked": unlocked[True],
            "phase_step_nogear_runs_unlocked": unlocked[False], **values}


# temperature ramps

def fine_at(table, band, frequency):
    low, high = table.period_fine0[band], table.period_fine1023[band]
    return (1 / frequency - low) / (high - low) * 1023


def band_step_lsb(table, band, frequency, upwards):
    other = band + 1 if upwards else band - 1
    if not 0 <= other < 64:
        other, band = band, band - 1 if upwards else band + 1
    step = abs(fine_at(table, band, frequency) - fine_at(table, other, frequency))
    return int(round(min(step, 1023)))


def drift_cases(params, log=print):
    """(scenario, note) for each ramp, preset in lock at the ramp's starting temperature."""
    if params.temperature_coefficient is None or params.temperature_c is None:
        raise SimulationFailed("the temperature ramps need the DCO's temperature coefficient")
    table = Dco(params)
    tc = params.temperature_coefficient
    per_cycle = (DRIFT_HIGH_C - DRIFT_LOW_C) / DRIFT_CYCLES
    lowest = table.frequency(0, DRIFT_RAIL_MARGIN)
    highest = table.frequency(63, 1023 - DRIFT_RAIL_MARGIN)
    cases = []
    for m in (4, 5, 6):
        target = 4 * m * F_REF
        # temperatures where the target meets each end of the range
        reach = {end: params.temperature_c + math.log(target / f) / tc for end, f in ((0, lowest), (63, highest))}
        coldest, hottest = sorted(reach.values())
        for name, start, stop in (("up", DRIFT_LOW_C, DRIFT_HIGH_C), ("down", DRIFT_HIGH_C, DRIFT_LOW_C)):
            first = min(max(start, coldest), hottest)
            last = min(max(stop, coldest), hottest)
            label = f"drift_m{m}_{name}"
            note = ""
            if (first, last) != (start, stop):
                cut = last if last != stop else first
                end = min(reach, key=lambda key: abs(reach[key] - cut))
                note = (f"{label}: the target leaves the range of band {end} at {cut:.1f} C, so the ramp runs "
                        f"from {first:.1f} to {last:.1f} C")
                log(note)
            cycles = int(round(abs(last - first) / per_cycle))
            if cycles == 0:
                raise SimulationFailed(f"{label}: no part of the ramp lies inside the DCO's range")
            scale = math.exp(tc * (first - params.temperature_c))
            band, fine = table.nearest_code(target / scale, m=m)
            ramp = math.exp(tc * per_cycle * (1 if last > first else -1)) - 1
            events = [Event(0, "freq_scale", scale), Event(DRIFT_SETTLE_CYCLES, "freq_ramp", ramp),
                      Event(DRIFT_SETTLE_CYCLES + cycles, "freq_ramp", 0.0)]
            step = band_step_lsb(table, band, target / scale, ramp < 0)
            cases.append((preset_scenario(label, band, fine, DRIFT_SETTLE_CYCLES + cycles + DRIFT_TAIL_CYCLES,
                                          events=events, m=m, cal_band_step=step), note))
    return cases


def drift_figures(traces, start=DRIFT_SETTLE_CYCLES):
    """Loss-of-lock events, largest phase error and band hops from the start of each ramp."""
    events = hops = 0
    largest = 0.0
    for trace in traces:
        if len(trace) <= start or not trace.lock[start] or trace.lol[start]:
            raise SimulationFailed(f"{trace.name}: the loop was not in lock when the ramp began")
        lol = trace.lol[start:].astype(int)
        net = np.cumsum(trace.qfd_up[start:].astype(int) - trace.qfd_dn[start:].astype(int))
        slip = (np.abs(net) > 1).astype(int)
        state = trace.state[start:]
        events += int(lol[0]) + int(np.sum(np.diff(lol) == 1))
        events += int(slip[0]) + int(np.sum(np.diff(slip) == 1))
        events += int(np.sum((state[1:] == BAND) & (state[:-1] != BAND)))
        hops += int(np.sum(trace.band[start + 1:] != trace.band[start:-1]))
        largest = max(largest, float(np.max(np.abs(trace.error_s[start:]))))
    return events, largest * 1e12, hops


# figures

def noise_shares(rj):
    # A source alone also breaks the limit cycle's lines into a continuum, so the weakened run's
    # floor is removed from each share in quadrature.
    floor = rj["floor"]
    values = {"rj_floor_ps": floor}
    shares = []
    for source in NOISE_SOURCES:
        share = math.sqrt(max(rj[source] ** 2 - floor ** 2, 0.0))
        shares.append(share)
        values[f"rj_{source}_ps"] = share
        values[f"rj_{source}_alone_ps"] = rj[source]
    values["rj_shares_rss_ps"] = math.sqrt(sum(share ** 2 for share in shares) + floor ** 2)
    return values


def block_figures(params, dco, band, fine):
    table = Dco(params)
    alpha = table.frequency(band, fine + 1) / table.frequency(band, fine) - 1
    values = {
        "beta_ppm": params.beta * 1e6,
        "alpha_ppm": alpha * 1e6,
        "preset_band": band,
        "preset_fine": fine,
        "preset_error_ppm": (table.frequency(band, fine) * (1 + params.beta / 2) / (4 * TARGET_M * F_REF) - 1) * 1e6,
        "sampler_offset_rise_ps": params.sampler_offset_rise_s * 1e12,
        "sampler_offset_fall_ps": params.sampler_offset_fall_s * 1e12,
        "iq_skew_ps": params.iq_skew_s * 1e12,
        **{f"divider_delay_m{ratio}_ps": delay * 1e12 for ratio, delay in params.divider_delay_s.items()},
        "dco_thermal_hz": params.dco_thermal_hz,
        "dco_flicker_hz2": params.dco_flicker_hz2,
        "dco_pn_1mhz_dbc": dco["dco_pn_1mhz_dbc"],
        "table_measured_bands": len(params.table_bands),
        "table_steps_per_cycle": dco["table_steps_per_cycle"],
    }
    if params.supply_sensitivity is not None:
        values["supply_sensitivity"] = params.supply_sensitivity
    for key in ("4g0", "6g0"):
        if f"beta_{key}" in dco:
            values[f"beta_{key}_ppm"] = dco[f"beta_{key}"] * 1e6
    if params.temperature_coefficient is not None:
        values["tempco_5g0_pct_per_c"] = params.temperature_coefficient * 100
    for name in ("dco_power_mw", "dco_fom_dbc_hz", "dco_fom_stage_dbc_hz"):
        if name in dco:
            values[name] = dco[name]
    return values


def run_model(params, folder, extra=False, logic=None, log=print):
    band, fine = preset_code(params)
    table = Dco(params)
    band_step = band_step_lsb(table, band, 4 * TARGET_M * F_REF, True)
    results = {}
    quiet = params.quiet()

    # scenarios, all in one simulator process
    locks = lock_scenarios(quiet, stop_on_lock=not extra)
    steps = {"step": preset_scenario("step", band, fine, STEP_CYCLES, start_error_s=STEP_S, events=[hop_read()],
                                     cal_band_step=band_step),
             "step_nogear": preset_scenario("step_nogear", band, fine, STEP_CYCLES, start_error_s=STEP_S,
                                            events=gear_off(band_step), cal_band_step=band_step)}
    for m in (4, 6):
        other_band, other_fine = preset_code(params, m)
        delay = params.divider_delay_s[str(m)] - params.divider_delay_s[str(TARGET_M)]
        events = [Event(STEP_M_CYCLE, "freq_scale", m / TARGET_M), Event(STEP_M_CYCLE + 1, "ref_phase_step", delay)]
        steps[f"step_m{m}"] = preset_scenario(f"step_m{m}", other_band, other_fine, STEP_CYCLES, start_error_s=STEP_S,
                                              events=events, m=m, start_scale=TARGET_M / m)
    limits = {"limit": preset_scenario("limit", band, fine, LIMIT_SETTLE_CYCLES + LIMIT_CYCLES, events=[hop_read()],
                                       cal_band_step=band_step),
              "limit_nogear": preset_scenario("limit_nogear", band, fine, LIMIT_SETTLE_CYCLES + LIMIT_CYCLES,
                                              events=gear_off(band_step), cal_band_step=band_step)}
    jumps = phase_step_scenarios(band, fine, band_step)
    drifts = drift_cases(params, log)
    supply = SupplySearch("supply", TARGET_M, band, fine)
    noise = noise_runs(params, band, fine, shares=extra)
    runs = [(quiet, scenario) for scenario in [*locks, *steps.values(), *limits.values(), *jumps]]
    runs += [(quiet, scenario) for scenario, _ in drifts] + [(quiet, supply)] + list(noise.values())
    outcome = simulate([values for values, _ in runs], [scenario for _, scenario in runs], folder, logic)
    traces = [item for item in outcome if not isinstance(item, dict)]
    cursor = iter(outcome)
    lock_traces = [next(cursor) for _ in locks]
    step_traces = {name: next(cursor) for name in steps}
    limit_traces = {name: next(cursor) for name in limits}
    jump_traces = [next(cursor) for _ in jumps]
    drift_traces = [next(cursor) for _ in drifts]
    searched = next(cursor)
    noise_traces = {name: next(cursor) for name in noise}

    # lock time
    times = {trace.name: figures.lock_time_us(trace) for trace in lock_traces}
    results["lock_time_us"] = max(times.values())
    for name, value in times.items():
        results[f"lock_time_{name}_us"] = value
    results["lock_failures"] = sum(trace.lock_cycle is None for trace in lock_traces)
    results["lock_bound_us"] = LOCK_BOUND_CYCLES / F_REF * 1e6

    # HOP read back
    for traces_by_name in (step_traces, limit_traces):
        for name in ("step", "step_nogear", "limit", "limit_nogear"):
            if name in traces_by_name:
                check_hop(traces_by_name[name], gear=not name.endswith("_nogear"))

    # step response
    step_trace = step_traces["step"]
    t63 = figures.t63_cycles(step_trace.error_s, STEP_S)
    results["bandwidth_mhz"] = figures.bandwidth_mhz(t63, F_REF)
    results["t63_cycles"] = t63
    results["slew_ps"] = figures.slew_ps(step_trace.error_s, STEP_S)
    results["step_first_error_ps"] = step_trace.error_s[0] * 1e12
    results["t63_nogear_cycles"] = figures.t63_cycles(step_traces["step_nogear"].error_s, STEP_S)
    for m in (4, 6):
        trace = step_traces[f"step_m{m}"]
        if list(trace.m[STEP_M_CYCLE:STEP_M_CYCLE + 2]) != [m, m]:
            raise SimulationFailed(f"{trace.name}: M = {m} was not in force at cycle {STEP_M_CYCLE}")
        other = figures.t63_cycles(trace.error_s, STEP_S)
        results[f"bandwidth_m{m}_mhz"] = figures.bandwidth_mhz(other, F_REF)
        results[f"t63_m{m}_cycles"] = other
        results[f"step_m{m}_error_ps"] = trace.error_s[1] * 1e12

    # limit cycle
    for name, trace in limit_traces.items():
        if not np.all(trace.lock[LIMIT_SETTLE_CYCLES:]):
            raise SimulationFailed(f"{name}: the preset start was not in lock over the record")
        record = trace.out_phase_s[LIMIT_SETTLE_CYCLES:]
        results[f"{name}_pp_ps"] = float(np.ptp(record)) * 1e12

    # reference phase steps
    results.update(phase_step_figures(jump_traces))

    # temperature ramps
    events, largest, hops = drift_figures(drift_traces)
    results["drift_lol_events"] = events
    results["drift_phase_error_ps"] = largest
    results["drift_hops"] = hops
    results["drift_cases_cut"] = sum(bool(note) for _, note in drifts)

    # supply steps
    rise, fall = searched["rise_pct"], searched["fall_pct"]
    results["supply_step_max_pct"] = min(rise, fall)
    results["supply_step_rise_max_pct"] = rise
    results["supply_step_fall_max_pct"] = fall
    results["supply_step_max_mv"] = min(rise, fall) / 100 * params.vdd * 1e3
    results["supply_trials"] = searched["trials"]

    # random jitter, the lines of the noiseless run removed
    clean = noise_traces.pop("clean").out_phase_s[-NOISE_CYCLES:]
    unlocked = 0
    rj = {}
    for source, trace in noise_traces.items():
        held = trace.lock[-NOISE_CYCLES:]
        unlocked += int(not np.all(held) or np.any(trace.lol[-NOISE_CYCLES:]))
        rj[source] = figures.rj_rms_ps(trace.out_phase_s[-NOISE_CYCLES:], clean, F_REF)
    results["rj_rms_ps"] = rj["all"]
    if extra:
        results.update(noise_shares(rj))
    results["limit_cycle_rms_ps"] = figures.band_rms_ps(clean, F_REF)
    results["rj_noise_runs_unlocked"] = unlocked
    results["noise_seed"] = NOISE_SEED
    results["noise_cycles"] = NOISE_CYCLES
    return results, traces, (band, fine)


def print_figures(values):
    for name, value in values.items():
        if value is None or (isinstance(value, float) and not math.isfinite(value)):
            raise SimulationFailed(f"figure {name} is missing")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def record(folder, out, command):
    rows = []
    for corner in CORNERS:
        path = Path(folder) / corner / "figures.json"
        if not path.is_file():
            raise SimulationFailed(f"{path} is missing: make model-noise-supply runs every corner")
        values = json.loads(path.read_text())
        missing = [name for name in NOISE_SUPPLY_FIGURES if name not in values]
        if missing:
            raise SimulationFailed(f"{path} lacks {', '.join(missing)}")
        rows += [(name, corner, f"{values[name]:.6g}") for name in NOISE_SUPPLY_FIGURES]
        rows.append(("commit", corner, values.get("commit", "unknown")))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as stream:
        stream.write(f"# generated by {command}; model runs on schematic block parameters\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(("figure", "corner", "value"))
        writer.writerows(rows)


def commit_name():
    name = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        name += " with uncommitted changes"
    return name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", metavar="OUT", type=Path,
                        help="measure the blocks and write the Params to OUT, without running the loop")
    parser.add_argument("--noise-supply", action="store_true",
                        help="add the noise shares, in runs/model-noise-supply/<corner>")
    parser.add_argument("--logic-parameter", metavar="NAME=VALUE", action="append", default=[],
                        help="override a module parameter of the logic (Verilator -G), such as GEAR_RUN=13")
    parser.add_argument("--params", metavar="FILE", type=Path,
                        help="run the model on these parameters instead of measuring the blocks")
    parser.add_argument("--flicker-scale", metavar="FACTOR", type=float, default=1.0,
                        help="with --params, multiply the DCO's flicker coefficient by FACTOR")
    parser.add_argument("--record", nargs=2, metavar=("FOLDER", "OUT"), type=Path,
                        help="write the figures of --noise-supply runs in FOLDER/<corner> to the CSV file OUT")
    arguments = parser.parse_args()
    if arguments.record:
        record(*arguments.record, command="make model-noise-supply")
        print(f"recorded = {arguments.record[1]}")
        return

    logic = {}
    for item in arguments.logic_parameter:
        name, _, value = item.partition("=")
        logic[name] = int(value)

    started = time.time()
    folder = spice.run_folder(NOISE_SUPPLY_FOLDER if arguments.noise_supply else "model")
    corner = spice.corner_name()
    if arguments.params:
        # model alone
        params, dco = Params.load(arguments.params), {}
        params = dataclasses.replace(params, dco_flicker_hz2=params.dco_flicker_hz2 * arguments.flicker_scale)
        folder = folder / "hand"
        folder.mkdir(parents=True, exist_ok=True)
    elif arguments.flicker_scale != 1.0:
        parser.error("--flicker-scale needs --params")
    else:
        params, dco, path = measure_params(folder, extra=arguments.noise_supply or bool(arguments.params_only))
    if arguments.params_only:
        params.save(arguments.params_only, generated=f"generated by python3 -m weavelock.benches.model "
                    f"--params-only {arguments.params_only} at the {corner} corner, blocks measured on the schematic")
        print(f"params = {arguments.params_only}")
        print(f"cpu_minutes = {cpu_seconds() / 60:.3f}")
        return
    if not arguments.params:
        params.save(folder / "params.json",
                    generated=f"generated by python3 -m weavelock.benches.model at the {corner} corner")

    model_started = cpu_seconds()
    results, traces, (band, fine) = run_model(params, folder / "model", extra=arguments.noise_supply,
                                              logic=logic or None)
    model_seconds = cpu_seconds() - model_started
    for trace in traces:
        trace.save(folder / "model" / f"{trace.name}.npz")

    values = dict(results)
    if dco:
        values.update(block_figures(params, dco, band, fine))
    values["cpu_minutes"] = cpu_seconds() / 60
    values["model_seconds"] = model_seconds
    values["wall_minutes"] = (time.time() - started) / 60
    if arguments.noise_supply:
        values["commit"] = commit_name()
    (folder / "figures.json").write_text(json.dumps(values, indent=1, default=float) + "\n")
    print_figures(values)


if __name__ == "__main__":
    spice.bench_entry(main, "model bench")
