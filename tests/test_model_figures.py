import math

import numpy as np
import pytest

from weavelock.benches import model as bench
from weavelock.benches.model import NOISE_SOURCES, noise_shares
from weavelock.model import figures
from weavelock.model.scenario import BAND, TRACK, Trace
from weavelock.model.search import SupplySearch, slipped

F_REF = 250e6


def trace_with(lock_cycle, cycles=100, bound=2500):
    trace = Trace("t", cycles, F_REF, bound)
    if lock_cycle is not None:
        trace.lock[lock_cycle:] = 1
    return trace


def test_lock_time_counts_from_reset_release():
    assert figures.lock_time_us(trace_with(15)) == pytest.approx(15.5 * 4e-3)
    assert figures.lock_time_us(trace_with(40)) > figures.lock_time_us(trace_with(15))


def test_lock_time_without_lock_is_the_bound_even_when_the_run_stopped_early():
    assert figures.lock_time_us(trace_with(None, cycles=300, bound=2500)) == pytest.approx(10.0)


def test_t63_is_the_first_cycle_at_37_percent():
    errors = np.array([20, 19, 17, 15, 13, 11, 9, 7.5, 7.3, 5, 2, -1]) * 1e-12
    assert figures.t63_cycles(errors, 20e-12) == 8
    assert figures.t63_cycles(-errors, -20e-12) == 8
    with pytest.raises(ValueError):
        figures.t63_cycles(errors[:8], 20e-12)
    with pytest.raises(ValueError):
        figures.t63_cycles([], 20e-12)


def test_bandwidth_and_slew():
    assert figures.bandwidth_mhz(12, F_REF) == pytest.approx(250 / (2 * math.pi * 12))
    errors = 20e-12 - 1.2e-12 * np.arange(30)
    assert figures.slew_ps(errors, 20e-12) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        figures.bandwidth_mhz(0, F_REF)


def stepped(step, swing=10e-12, cycles=300, start=100):
    """Error record of a reference step at cycle start: -step, back past zero by swing, then settled."""
    errors = np.full(cycles, 0.5e-12)
    errors[::2] = -0.5e-12
    back = np.linspace(-step, step / abs(step) * swing, 40)
    errors[start:start + 40] = back
    errors[start + 40:start + 60] = np.linspace(step / abs(step) * swing, 0.0, 20)
    return errors


@pytest.mark.parametrize("step", [30e-12, -30e-12, 100e-12, -100e-12])
def test_overshoot_past_the_new_phase_of_either_sign(step):
    assert figures.overshoot_ps(stepped(step), 100, step) == pytest.approx(10.0)
    assert figures.overshoot_ps(stepped(step, swing=4e-12), 100, step) == pytest.approx(4.0)


def test_overshoot_counts_from_the_mean_before_the_step():
    errors = stepped(50e-12) + 2e-12
    assert figures.overshoot_ps(errors, 100, 50e-12) == pytest.approx(10.0)
    settled = stepped(50e-12)
    settled[100:] = np.minimum(settled[100:], -1e-12)
    assert figures.overshoot_ps(settled, 100, 50e-12) == 0.0


def test_overshoot_refuses_a_step_of_the_wrong_sign_or_place():
    with pytest.raises(ValueError, match="did not move"):
        figures.overshoot_ps(stepped(30e-12), 100, -30e-12)
    with pytest.raises(ValueError, match="did not move"):
        figures.overshoot_ps(stepped(30e-12), 90, 30e-12)


@pytest.mark.parametrize("record, start, step", [
    (np.full(300, np.nan), 100, 30e-12),
    (np.zeros((2, 150)), 100, 30e-12),
    ([], 100, 30e-12),
    (stepped(30e-12), 10, 30e-12),
    (stepped(30e-12), 299, 30e-12),
    (stepped(30e-12), 100, 0.0),
    (stepped(30e-12), 100.5, 30e-12),
])
def test_overshoot_refuses_a_garbled_record(record, start, step):
    with pytest.raises(ValueError):
        figures.overshoot_ps(record, start, step)


def phase_step_trace(name, step, swing, start=512, gear=True, band_step=200):
    cycles = start + 200
    trace = Trace(name, cycles, F_REF, cycles,
                  {"cal_band_step": band_step,
                   "events": [{"cycle": start, "kind": "ref_phase_step", "value": step, "address": 0}]})
    trace.phase_s[:] = stepped(step, swing, cycles, start)
    trace.lock[15:] = 1
    trace.m[:] = 5
    trace.f_dco_hz[:] = 5e9
    trace.f_dco_hz[start + 5] = 5e9 * (1 + 3e-3 * swing / 10e-12)
    trace.reg_rdata[:] = band_step | bench.HOP_ENABLE | (bench.GEAR_ENABLE if gear else 0)
    return trace


def test_phase_step_figures_take_the_worst_in_either_order():
    small = phase_step_trace("phase_p30", 30e-12, 4e-12)
    large = phase_step_trace("phase_m100", -100e-12, 20e-12)
    quiet = phase_step_trace("phase_p30_nogear", 30e-12, 2e-12, gear=False)
    for order in ([small, large, quiet], [quiet, large, small]):
        values = bench.phase_step_figures(order)
        assert values["phase_step_overshoot_ps"] == pytest.approx(20.0)
        assert values["phase_step_overshoot_nogear_ps"] == pytest.approx(2.0)
        assert values["phase_m100_overshoot_ps"] == pytest.approx(20.0)
        assert values["phase_step_frequency_error_ppm"] == pytest.approx(6000.0)
        assert values["phase_step_runs_unlocked"] == values["phase_step_nogear_runs_unlocked"] == 0


def test_a_step_that_loses_lock_is_counted_and_only_geared_runs_keep_their_overshoot():
    geared = phase_step_trace("phase_p100", 100e-12, 30e-12)
    geared.lol[600:] = 1
    searched = phase_step_trace("phase_p100_nogear", 100e-12, 900e-12, gear=False)
    searched.lock[560:] = 0
    held = phase_step_trace("phase_p30_nogear", 30e-12, 2e-12, gear=False)
    values = bench.phase_step_figures([geared, searched, held])
    assert values["phase_step_overshoot_ps"] == pytest.approx(30.0)
    assert values["phase_step_overshoot_nogear_ps"] == pytest.approx(2.0)
    assert values["phase_step_runs_unlocked"] == 1 and values["phase_step_nogear_runs_unlocked"] == 1
    assert "phase_p100_nogear_overshoot_ps" not in values


def test_phase_step_figures_fail_without_lock_gear_or_step():
    quiet = phase_step_trace("phase_p30_nogear", 30e-12, 2e-12, gear=False)
    unlocked = phase_step_trace("phase_p30", 30e-12, 4e-12)
    unlocked.lock[:] = 0
    with pytest.raises(bench.SimulationFailed, match="not in lock"):
        bench.phase_step_figures([unlocked, quiet])
    geared = phase_step_trace("phase_p30_nogear", 30e-12, 2e-12, gear=True)
    with pytest.raises(bench.SimulationFailed, match="gear on"):
        bench.phase_step_figures([phase_step_trace("phase_p30", 30e-12, 4e-12), geared])
    stepless = phase_step_trace("phase_p30", 30e-12, 4e-12)
    stepless.scenario["events"] = []
    with pytest.raises(bench.SimulationFailed, match="no reference phase step"):
        bench.phase_step_figures([stepless, quiet])
    with pytest.raises(bench.SimulationFailed, match="gear on and off"):
        bench.phase_step_figures([phase_step_trace("phase_p30", 30e-12, 4e-12)])


def test_phase_steps_run_both_signs_with_the_gear_on_and_off():
    scenarios = bench.phase_step_scenarios(37, 438, 200)
    names = [scenario.name for scenario in scenarios]
    assert names == [f"phase_{sign}{size}{gear}" for gear in ("", "_nogear") for size in (30, 50, 100)
                     for sign in ("p", "m")]
    for scenario in scenarios:
        step = [event for event in scenario.events if event.kind == "ref_phase_step"]
        assert len(step) == 1 and step[0].cycle == bench.PHASE_STEP_CYCLE
        assert (step[0].value > 0) == ("_p" in scenario.name)
        writes = [event for event in scenario.events if event.kind == "write"]
        assert len(writes) == scenario.name.endswith("_nogear")
        assert all(event.cycle >= 2 for event in writes)


def synthetic(cycles, white_s, line_s, seed):
    rng = np.random.default_rng(seed)
    k = np.arange(cycles)
    line = line_s * math.sqrt(2) * np.sin(2 * math.pi * 9.77e6 / F_REF * k)
    return rng.standard_normal(cycles) * white_s + line, line


def test_rj_keeps_the_white_part_and_drops_the_line():
    noisy, clean = synthetic(1 << 16, 1e-12, 5e-12, 4)
    in_band = math.sqrt((125e6 - 10e3) / 125e6)
    assert figures.rj_rms_ps(noisy, clean, F_REF) == pytest.approx(1.0 * in_band, rel=0.03)
    # without the clean run's lines the line would count
    assert figures.rj_rms_ps(noisy, np.zeros_like(clean), F_REF) == pytest.approx(math.hypot(1, 5), rel=0.03)


def test_rj_scales_with_the_white_part():
    small, clean = synthetic(1 << 16, 0.5e-12, 3e-12, 5)
    large, _ = synthetic(1 << 16, 2e-12, 3e-12, 5)
    assert figures.rj_rms_ps(large, clean, F_REF) / figures.rj_rms_ps(small, clean, F_REF) == pytest.approx(4, rel=0.05)


def test_rj_refuses_a_record_too_short_for_10_khz():
    noisy, clean = synthetic(1 << 12, 1e-12, 0, 1)
    with pytest.raises(ValueError):
        figures.rj_rms_ps(noisy, clean, F_REF)
    with pytest.raises(ValueError):
        figures.rj_rms_ps(trace_with(None, cycles=1 << 16), trace_with(None, cycles=1 << 16), F_REF)


def locked_trace(cycles=400):
    trace = Trace("s", cycles, F_REF)
    trace.lock[:] = 1
    trace.qfd_up[::2] = 1
    trace.qfd_dn[1::2] = 1
    trace.phase_s[:] = 1e-12 * np.sin(np.arange(cycles))
    return trace


def test_supply_slip_criteria():
    assert not slipped(locked_trace(), 100)
    drifting = locked_trace()
    drifting.phase_s[100:] += np.linspace(0, 1.1e-9, 300)
    assert slipped(drifting, 100)
    counting = locked_trace()
    counting.qfd_dn[200:203] = 0
    counting.qfd_up[200:206] = 1
    assert slipped(counting, 100)
    lost = locked_trace()
    lost.lol[300] = 1
    assert slipped(lost, 100)


def test_supply_trial_steps_after_the_settling_cycles():
    search = SupplySearch("supply", 5, 37, 433, scenario={"cal_band_step": 190})
    trial = search.trial(-0.5)
    assert trial.cal_preset and trial.start_error_s == 0 and trial.cal_band_step == 190
    assert trial.cycles == 256 + 1024
    assert [(event.cycle, event.kind, event.value) for event in trial.events] == [(256, "supply_step", -0.005)]
    assert SupplySearch.from_dict(search.to_dict()) == search


def drift_trace(cycles=2000):
    trace = Trace("drift", cycles, F_REF)
    trace.lock[100:] = 1
    trace.state[:] = TRACK
    trace.band[:] = 30
    trace.band[1500:] = 31
    trace.error_s[:] = 2e-12
    trace.error_s[50] = 900e-12
    return trace


def test_drift_figures_count_from_the_ramp_start():
    events, largest, hops = bench.drift_figures([drift_trace()], start=512)
    assert (events, hops) == (0, 1) and largest == pytest.approx(2.0)
    lost = drift_trace()
    lost.lol[800:] = 1
    lost.state[900:950] = BAND
    lost.qfd_up[1000:1003] = 1
    assert bench.drift_figures([lost], start=512)[0] == 3
    with pytest.raises(bench.SimulationFailed):
        bench.drift_figures([drift_trace()], start=50)


def test_drift_cases_stop_at_the_end_of_the_range():
    params = typical_params()
    params.temperature_c, params.temperature_coefficient = 25.0, -1.5e-3
    notes = []
    cases = bench.drift_cases(params, notes.append)
    assert [scenario.name for scenario, _ in cases] == [f"drift_m{m}_{way}" for m in (4, 5, 6) for way in ("up", "down")]
    for scenario, note in cases:
        ramp = [event for event in scenario.events if event.kind == "freq_ramp"]
        assert ramp[0].cycle == bench.DRIFT_SETTLE_CYCLES and ramp[1].value == 0.0
        assert (ramp[0].value < 0) == scenario.name.endswith("up")
        length = ramp[1].cycle - ramp[0].cycle
        assert length == bench.DRIFT_CYCLES or note
    params.temperature_coefficient = -1e-2
    cut = [note for _, note in bench.drift_cases(params, notes.append) if note]
    assert cut and cut == notes[-len(cut):]


def test_band_rms_counts_everything_in_the_band():
    noisy, line = synthetic(1 << 16, 1e-12, 5e-12, 6)
    assert figures.band_rms_ps(noisy, F_REF) == pytest.approx(math.hypot(1, 5), rel=0.03)
    assert figures.band_rms_ps(line, F_REF, 10e6, 125e6) < 0.05


# noise shares with the broken limit cycle's floor removed

def noise_figures(floor, shares):
    rj = {"floor": floor, **{source: math.hypot(share, floor) for source, share in zip(NOISE_SOURCES, shares)}}
    rj["all"] = math.sqrt(floor ** 2 + sum(share ** 2 for share in shares))
    return rj


def test_shares_lose_the_floor_and_add_in_quadrature():
    rj = noise_figures(0.6, [0.3, 0.4, 0.8, 0.1])
    values = noise_shares(rj)
    assert [values[f"rj_{source}_ps"] for source in NOISE_SOURCES] == pytest.approx([0.3, 0.4, 0.8, 0.1])
    assert values["rj_shares_rss_ps"] == pytest.approx(rj["all"])
    assert values["rj_path_alone_ps"] == pytest.approx(1.0)


def test_a_share_below_the_floor_reads_zero():
    rj = noise_figures(0.6, [0.3, 0.4, 0.8, 0.1])
    rj["buffers"] = 0.5
    assert noise_shares(rj)["rj_buffers_ps"] == 0.0


def test_shares_need_the_floor_run():
    rj = noise_figures(0.6, [0.3, 0.4, 0.8, 0.1])
    del rj["floor"]
    with pytest.raises(KeyError):
        noise_shares(rj)


# runs of the bench and of make model-noise-supply

def typical_params():
    from weavelock.model.params import Params
    return Params.load("tests/cases/model_params_typical.json")


def test_the_bench_runs_only_the_noiseless_and_the_noisy_run():
    runs = bench.noise_runs(typical_params(), 37, 430)
    assert list(runs) == ["clean", "all"]
    assert runs["clean"][0].dco_thermal_hz == 0 and runs["all"][0].dco_thermal_hz > 0
    assert runs["all"][1].cycles == bench.NOISE_SETTLE_CYCLES + (1 << 16)


def test_the_shares_add_the_floor_and_each_source_alone():
    params = typical_params()
    runs = bench.noise_runs(params, 37, 430, shares=True)
    assert set(runs) == {"clean", "all", "floor", *NOISE_SOURCES}
    alone = runs["dco_flicker"][0]
    assert alone.dco_flicker_hz2 == params.dco_flicker_hz2
    assert alone.dco_thermal_hz == 0 and alone.jitter_divider_s == 0
    assert runs["floor"][0].dco_thermal_hz == pytest.approx(0.01 * params.dco_thermal_hz)


def test_the_preset_sits_on_a_measured_band():
    from weavelock.model.analog import Dco
    params = typical_params()
    band, fine = bench.preset_code(params)
    assert band in params.table_bands
    table = Dco(params)
    assert table.frequency(band, fine) < 5e9 < table.frequency(band, fine, bb_up=1)
    # a table whose measured bands miss 5.0 GHz has no preset
    params.table_bands, params.table_f_fine0_hz, params.table_f_fine1023_hz = [0, 63], [3e9, 9e9], [3.2e9, 9.6e9]
    with pytest.raises(bench.SimulationFailed):
        bench.preset_code(params)


def extra_figures(tmp_path, corners=bench.CORNERS, drop=None):
    for index, corner in enumerate(corners):
        values = {name: 0.5 + index for name in bench.NOISE_SUPPLY_FIGURES}
        values["commit"] = "abc1234"
        if drop:
            del values[drop]
        (tmp_path / corner).mkdir(parents=True)
        (tmp_path / corner / "figures.json").write_text(bench.json.dumps(values))
    return tmp_path


def test_record_writes_every_figure_at_every_corner(tmp_path):
    folder = extra_figures(tmp_path / "runs")
    out = tmp_path / "doc" / "noise_supply.csv"
    bench.record(folder, out, "make model-noise-supply")
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make model-noise-supply")
    assert lines[1] == "figure,corner,value"
    assert "supply_step_max_pct,slow,1.5" in lines
    assert "rj_dco_flicker_ps,fast,2.5" in lines
    assert "commit,typical,abc1234" in lines
    assert len(lines) == 2 + 3 * (len(bench.NOISE_SUPPLY_FIGURES) + 1)


@pytest.mark.parametrize("corners, drop", [(("typical", "slow"), None), (bench.CORNERS, "rj_floor_ps")])
def test_record_fails_on_a_missing_corner_or_figure(tmp_path, corners, drop):
    folder = extra_figures(tmp_path / "runs", corners, drop)
    with pytest.raises(bench.SimulationFailed):
        bench.record(folder, tmp_path / "out.csv", "make model-noise-supply")
