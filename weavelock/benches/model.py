"""Model bench: block parameters from the transistors at this corner, then the phase-domain model
around the RTL logic: lock time, step bandwidth and random jitter. With --noise-supply it also runs
each noise source alone and the supply-step search, which no row needs (make model-noise-supply)."""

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
from ..model import blocks_dco, blocks_path, figures
from ..model.analog import Dco
from ..model.params import Params
from ..model.runner import simulate
from ..model.scenario import Event, Scenario
from ..margins import git
from ..spice import SimulationFailed

F_REF = 250e6
TARGET_M = 5

# lock time: bound of twice the 5 us limit, so a slow start still reads its own time
LOCK_BOUND_CYCLES = 2500
LOCK_STARTS = [(m, band) for m in (4, 5, 6) for band in (0, 32, 63)]
RATIO_STARTS = {"p100": 2.0, "p110": 2.1}

STEP_S = 20e-12
STEP_CYCLES = 200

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

# supply steps, bisection in log of the step between these limits
SUPPLY_SETTLE_CYCLES = 256
SUPPLY_WATCH_CYCLES = 1024
SUPPLY_LOW_PCT = 1e-3
SUPPLY_HIGH_PCT = 10.0
SUPPLY_SEARCH_STEPS = 10


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure_params(folder, extra=False):
    # The DCO's runs go in a process of their own beside the path's, so that each part's CPU time
    # counts only its own ngspice runs.
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        dco_job = pool.submit(blocks_dco.measure, folder, extra)
        path = blocks_path.measure(folder)
        dco = dco_job.result()
    if dco.get("dco_pn_1mhz_dbc") is None:
        raise SimulationFailed("the DCO block run gave no dco_pn_1mhz_dbc")
    return Params.from_blocks(spice.corner_name(), spice.vdd(), dco, path), dco, path


def weakened(params, power=0.01):
    """params with every noise source at a small fraction of its power, which breaks the limit cycle's
    lines as any noise does but adds almost no noise of its own."""
    amplitude = math.sqrt(power)
    return dataclasses.replace(
        params, dco_thermal_hz=params.dco_thermal_hz * power, dco_flicker_hz2=params.dco_flicker_hz2 * power,
        jitter_divider_s=params.jitter_divider_s * amplitude, jitter_sampler_s=params.jitter_sampler_s * amplitude,
        jitter_ref_buffer_s=params.jitter_ref_buffer_s * amplitude, jitter_output_s=params.jitter_output_s * amplitude)


def only(params, names):
    """params with every noise source off except the named fields."""
    quiet = params.quiet()
    return dataclasses.replace(quiet, **{name: getattr(params, name) for name in names})


# scenarios

def lock_scenarios(params, stop_on_lock=True):
    """The cold starts, each stopping at lock detect unless told to run on to the bound."""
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


def preset_scenario(name, band, fine, cycles, start_error_s=0.0, noise=False, events=()):
    return Scenario(name, m=TARGET_M, f_ref_hz=F_REF, cal_band=band, cal_fine=fine, cal_preset=True,
                    start_error_s=start_error_s, noise=noise, seed=NOISE_SEED, cycles=cycles, events=list(events),
                    stop_on_fail=False)


def noise_runs(params, band, fine, shares=False):
    """(params, scenario) for the noiseless run and every source together, and with shares the run
    with every source weakened and each source alone."""
    cycles = NOISE_SETTLE_CYCLES + NOISE_CYCLES
    runs = {"clean": (params.quiet(), preset_scenario("noise_clean", band, fine, cycles)),
            "all": (params, preset_scenario("noise_all", band, fine, cycles, noise=True))}
    if shares:
        runs["floor"] = (weakened(params), preset_scenario("noise_floor", band, fine, cycles, noise=True))
        for source, names in NOISE_SOURCES.items():
            runs[source] = (only(params, names), preset_scenario(f"noise_{source}", band, fine, cycles, noise=True))
    return runs


def preset_code(params):
    """The code for 5.0 GHz in the measured band whose fine span is centred nearest to it, so that
    the preset never sits on an interpolated band."""
    table = Dco(params)
    target = 4 * TARGET_M * F_REF
    spans = [(abs(math.log(target / math.sqrt(table.frequency(band, 0) * table.frequency(band, 1023)))), band)
             for band in params.table_bands
             if table.frequency(band, 0) <= target <= table.frequency(band, 1023)]
    if not spans:
        raise SimulationFailed(f"no measured band reaches {target / 1e9:.1f} GHz")
    return table.nearest_code(target, min(spans)[1])


# supply steps

def slipped(trace, cycle):
    """A cycle slip after the step: the unwrapped phase error moving by more than a quarter of an
    I period (the nearest edge changes), the QFD net count leaving -1 to +1, or loss of lock."""
    period = 1 / trace.f_ref_hz
    before = np.mean(trace.phase_s[cycle - 32:cycle])
    wander = np.max(np.abs(trace.phase_s[cycle:] - before))
    net = np.cumsum(trace.qfd_up[cycle:].astype(int) - trace.qfd_dn[cycle:].astype(int))
    return bool(wander > period / 4 or np.any(np.abs(net) > 1) or np.any(trace.lol[cycle:]))


def supply_trials(band, fine, steps_pct):
    cycles = SUPPLY_SETTLE_CYCLES + SUPPLY_WATCH_CYCLES
    return [preset_scenario(f"supply_{index}", band, fine, cycles,
                            events=[Event(SUPPLY_SETTLE_CYCLES, "supply_step", step / 100)])
            for index, step in enumerate(steps_pct)]


def supply_search(params, band, fine, folder):
    """Largest step ridden through, for a rise and for a fall of the supply, by bisection in log."""
    quiet = params.quiet()

    def ridden(steps):
        traces = simulate(quiet, supply_trials(band, fine, steps), folder)
        for trace in traces:
            if trace.lock[SUPPLY_SETTLE_CYCLES - 1] != 1:
                raise SimulationFailed(f"{trace.name}: the loop was not in lock before the supply step")
        return [not slipped(trace, SUPPLY_SETTLE_CYCLES) for trace in traces]

    signs = (1.0, -1.0)
    ends = ridden([sign * step for sign in signs for step in (SUPPLY_LOW_PCT, SUPPLY_HIGH_PCT)])
    brackets = []
    for index, _ in enumerate(signs):
        low_ok, high_ok = ends[2 * index], ends[2 * index + 1]
        brackets.append(None if not low_ok or high_ok else [SUPPLY_LOW_PCT, SUPPLY_HIGH_PCT])
    for _ in range(SUPPLY_SEARCH_STEPS):
        live = [index for index, bracket in enumerate(brackets) if bracket]
        if not live:
            break
        middles = [math.sqrt(brackets[index][0] * brackets[index][1]) for index in live]
        steps = [signs[index] * middle for index, middle in zip(live, middles)]
        for index, middle, ok in zip(live, middles, ridden(steps)):
            brackets[index][0 if ok else 1] = middle
    results = []
    for index, bracket in enumerate(brackets):
        if bracket:
            results.append(bracket[0])
        else:
            results.append(0.0 if not ends[2 * index] else SUPPLY_HIGH_PCT)
    return results


# figures

def noise_shares(rj):
    """Each source's share of the random jitter. Any noise turns the limit cycle's lines into a
    continuum that the line removal cannot find, so the share of a source alone holds that floor too.
    The floor is measured with every source at 1% of its power and removed from each share in
    quadrature, and the shares and the floor then add in quadrature to about rj_rms_ps."""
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
    if "beta_6g0" in dco:
        values["beta_6g0_ppm"] = dco["beta_6g0"] * 1e6
    return values


def run_model(params, folder, extra=False):
    """Every model figure at these parameters, as an ordered dict of name and value. extra adds the
    noise shares and the supply-step search."""
    band, fine = preset_code(params)
    results = {}

    # one simulator process for the lock starts, the step and the noise runs
    # the runs outside the bench go on past lock, for the cold-start plot
    locks = lock_scenarios(params.quiet(), stop_on_lock=not extra)
    step = preset_scenario("step", band, fine, STEP_CYCLES, start_error_s=STEP_S)
    noise = noise_runs(params, band, fine, shares=extra)
    runs = [(params.quiet(), scenario) for scenario in locks] + [(params.quiet(), step)] + list(noise.values())
    traces = simulate([values for values, _ in runs], [scenario for _, scenario in runs], folder)
    lock_traces = traces[:len(locks)]
    step_trace = traces[len(locks)]
    noise_traces = dict(zip(noise, traces[len(locks) + 1:]))

    # lock time
    times = {trace.name: figures.lock_time_us(trace) for trace in lock_traces}
    results["lock_time_us"] = max(times.values())
    for name, value in times.items():
        results[f"lock_time_{name}_us"] = value
    results["lock_failures"] = sum(trace.lock_cycle is None for trace in lock_traces)
    results["lock_bound_us"] = LOCK_BOUND_CYCLES / F_REF * 1e6

    # step response
    t63 = figures.t63_cycles(step_trace.error_s, STEP_S)
    results["bandwidth_mhz"] = figures.bandwidth_mhz(t63, F_REF)
    results["t63_cycles"] = t63
    results["slew_ps"] = figures.slew_ps(step_trace.error_s, STEP_S)
    results["step_first_error_ps"] = step_trace.error_s[0] * 1e12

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
    if not extra:
        return results, traces, (band, fine)

    # supply steps
    rise, fall = supply_search(params, band, fine, Path(folder) / "supply")
    results["supply_step_max_pct"] = min(rise, fall)
    results["supply_step_rise_max_pct"] = rise
    results["supply_step_fall_max_pct"] = fall
    return results, traces, (band, fine)


def print_figures(values):
    for name, value in values.items():
        if value is None or (isinstance(value, float) and not math.isfinite(value)):
            raise SimulationFailed(f"figure {name} is missing")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def record(folder, out, command):
    """Write the figures of the runs outside the bench at every corner, from folder/<corner>/figures.json,
    to out as figure,corner,value under a line naming the command and the commit."""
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
                        help="add the noise shares and the supply-step search, in runs/model-noise-supply/<corner>")
    parser.add_argument("--record", nargs=2, metavar=("FOLDER", "OUT"), type=Path,
                        help="write the figures of --noise-supply runs in FOLDER/<corner> to the CSV file OUT")
    arguments = parser.parse_args()
    if arguments.record:
        record(*arguments.record, command="make model-noise-supply")
        print(f"recorded = {arguments.record[1]}")
        return

    started = time.time()
    folder = spice.run_folder(NOISE_SUPPLY_FOLDER if arguments.noise_supply else "model")
    params, dco, path = measure_params(folder, extra=arguments.noise_supply or bool(arguments.params_only))
    corner = spice.corner_name()
    if arguments.params_only:
        params.save(arguments.params_only, generated=f"generated by python3 -m weavelock.benches.model "
                    f"--params-only {arguments.params_only} at the {corner} corner, blocks measured on the schematic")
        print(f"params = {arguments.params_only}")
        print(f"cpu_minutes = {cpu_seconds() / 60:.3f}")
        return
    params.save(folder / "params.json", generated=f"generated by python3 -m weavelock.benches.model at the {corner} corner")

    model_started = cpu_seconds()
    results, traces, (band, fine) = run_model(params, folder / "model", extra=arguments.noise_supply)
    model_seconds = cpu_seconds() - model_started
    for trace in traces:
        trace.save(folder / "model" / f"{trace.name}.npz")

    values = dict(results)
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
