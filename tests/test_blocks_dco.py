import math

import numpy as np
import pytest

from weavelock import spice
from weavelock.model import blocks_dco as blocks

PERIOD = 200e-12


# band table

def test_band_frequencies_of_two_bands_interpolate_log_f_on_a_line():
    table = blocks.band_frequencies([0, 63], [1e9, 8e9])
    assert table[0] == pytest.approx(1e9)
    assert table[21] == pytest.approx(2e9, rel=1e-12)
    assert table[63] == pytest.approx(8e9)


def test_band_frequencies_exact_for_a_constant_step():
    bands = blocks.table_grid()
    exact = 3e9 * 1.02 ** np.arange(64)
    assert np.allclose(blocks.band_frequencies(bands, exact[bands]), exact, rtol=1e-12)


def test_band_frequencies_exact_for_log_f_cubic_in_band():
    band = np.arange(64)
    exact = np.exp(np.log(3e9) + 0.011 * band + 1.5e-4 * band ** 2 + 1e-6 * band ** 3)
    grid = blocks.table_grid()
    assert np.allclose(blocks.band_frequencies(grid, exact[grid]), exact, rtol=1e-9)


def test_band_frequencies_follow_the_bend_of_a_load_bank():
    # f = 1 / (C0 - b dC), 2.8 to 9.2 GHz like the typical table; a line through the grid misses by 2%
    band = np.arange(64)
    exact = 1 / (1 / 2.8e9 - band * (1 / 2.8e9 - 1 / 9.2e9) / 63)
    grid = blocks.table_grid()
    error = np.abs(blocks.band_frequencies(grid, exact[grid]) / exact - 1)
    line = np.exp(np.interp(band, grid, np.log(exact[grid])))
    assert error.max() < 0.003
    assert np.abs(line / exact - 1).max() > 0.01


def test_band_frequencies_refuse_a_table_that_does_not_ascend():
    with pytest.raises(ValueError):
        blocks.band_frequencies([0, 18, 36, 54, 63], [3e9, 4e9, 3.9e9, 7e9, 9e9])


@pytest.mark.parametrize("bands, frequencies", [
    ([0, 32, 60], [1e9, 2e9, 3e9]),
    ([4, 32, 63], [1e9, 2e9, 3e9]),
    ([0, 40, 32, 63], [1e9, 3e9, 2e9, 4e9]),
    ([0, 32, 63], [1e9, 0.0, 3e9]),
    ([0, 32, 63], [1e9, float("nan"), 3e9]),
    ([0, 32, 63], [1e9, 2e9]),
    ([0, 31.5, 63], [1e9, 2e9, 3e9]),
])
def test_band_frequencies_refuse_a_bad_table(bands, frequencies):
    with pytest.raises(ValueError):
        blocks.band_frequencies(bands, frequencies)


def test_target_bands_are_the_bands_code_for_picks():
    f_low = 3e9 * 1.02 ** np.arange(64)
    f_high = f_low * 1.08
    assert blocks.target_bands(f_low, f_high, [f_high[63] * 0.995]) == [63]
    middle = math.sqrt(f_low[30] * f_high[30])
    assert blocks.target_bands(f_low, f_high, [middle, middle * 1.02 ** 10]) == [30, 40]


def test_measured_code_looks_at_measured_bands_only():
    f_low = 3e9 * 1.02 ** np.arange(64)
    f_high = f_low * 1.08
    target = math.sqrt(f_low[30] * f_high[30])
    bands = [0, 10, 29, 31, 63]
    band, _ = blocks.measured_code(bands, f_low[bands], f_high[bands], target)
    assert band in (29, 31)


def test_refine_paces_each_band_from_its_own_estimate():
    low = 3e9 * 1.02 ** np.arange(64)
    high = 1.08 * low
    lines = blocks.refine_control("0.35", [34, 50], low, high)
    seeds = [line for line in lines if line.startswith("let period_") and "edge" not in line]
    assert seeds == [f"let period_low = {1 / low[34]:.6e}", f"let period_high = {1 / high[34]:.6e}",
                     f"let period_low = {1 / low[50]:.6e}", f"let period_high = {1 / high[50]:.6e}"]
    assert f"let step = period_low/{blocks.TARGET_STEPS_PER_CYCLE}" in lines


def grid_table(step):
    grid = blocks.table_grid()
    low = {band: 3e9 * (1 + step) ** band for band in grid}
    return grid, low, {band: 1.08 * value for band, value in low.items()}


def test_fewest_steps_of_a_grid_run_paced_by_a_slower_band():
    grid, low, high = grid_table(0.02)
    # 18 bands of 2% between grid bands, so each grid run sees 84 / 1.02**18 steps a cycle
    assert blocks.fewest_steps(grid, low, high) == pytest.approx(blocks.GRID_STEPS_PER_CYCLE / 1.02 ** 18)
    grid, low, high = grid_table(0.04)
    assert blocks.fewest_steps(grid, low, high) < blocks.MIN_STEPS_PER_CYCLE


def test_fewest_steps_of_a_target_run_faster_or_slower_than_its_estimate():
    grid, low, high = grid_table(0.01)
    for ratio in (1.1, 1 / 1.1):
        low[40], high[40] = 5e9, 5.4e9
        estimate_low, estimate_high = {40: 5e9 / ratio}, {40: 5.4e9}
        fewest = blocks.fewest_steps(grid, low, high, [40], estimate_low, estimate_high)
        assert fewest == pytest.approx(min(blocks.TARGET_STEPS_PER_CYCLE / ratio,
                                           blocks.TARGET_STEPS_PER_CYCLE, blocks.GRID_STEPS_PER_CYCLE / 1.01 ** 18))


# kicks

def synthetic_edges(shifts, kick_times, settle, cycles=120):
    offsets = [0, 100e-12, 33e-12, 133e-12, 66e-12, 166e-12]
    edge_sets = []
    for offset in offsets:
        times = np.arange(cycles) * PERIOD + offset + 50e-12
        moved = times + np.array([sum(s for s, k in zip(shifts, kick_times) if k < t) for t in times])
        # edges inside the settling window are garbage and must be left out
        for kick in kick_times:
            inside = (moved >= kick) & (moved < kick + settle)
            moved[inside] += 2e-12
        edge_sets.append(moved)
    return edge_sets


def test_kick_shifts_recover_period_steps_and_phases():
    # no edge within 6 ps of a kick or of the end of its settling window
    phases = np.array([0.03, 0.21, 0.47, 0.71, 0.12, 0.88])
    kick_times = 10 * PERIOD + np.arange(6) * 4 * PERIOD + phases * PERIOD + 50e-12
    shifts = np.array([-0.3e-12, 0.2e-12, 0.0, 0.45e-12, -0.1e-12, 0.05e-12])
    settle = 1.5 * PERIOD
    edges = synthetic_edges(shifts, kick_times, settle)
    period, found, kick_phases, residual = blocks.kick_shifts(edges, kick_times, settle, 2 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(found, shifts, atol=1e-18)
    moved = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    assert np.allclose(kick_phases, 2 * np.pi * np.mod(phases - moved / PERIOD, 1.0), atol=1e-6)
    assert residual < 1e-18


def test_an_earlier_edge_is_a_positive_phase_step():
    sensitivity = blocks.phase_per_charge([-0.2e-12, 0.1e-12], [3e-15, 6e-15], PERIOD)
    assert sensitivity[0] == pytest.approx(2 * np.pi * 1e-3 / 3e-15)
    assert sensitivity[1] == pytest.approx(-2 * np.pi * 0.5e-3 / 6e-15)


def test_kick_shifts_refuse_unordered_edges():
    kick_times = 10 * PERIOD + np.arange(3) * 4 * PERIOD
    edges = synthetic_edges([0, 0, 0], kick_times, 1.5 * PERIOD)
    edges[2] = edges[2][::-1].copy()
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges, kick_times, 1.5 * PERIOD, 2 * PERIOD)


def test_kick_shifts_refuse_kicks_too_close_to_settle():
    kick_times = 10 * PERIOD + np.arange(3) * 1.2 * PERIOD
    edges = synthetic_edges([0, 0, 0], kick_times, 1.5 * PERIOD)
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges, kick_times, 1.5 * PERIOD, 2 * PERIOD)


def test_kick_shifts_refuse_a_missing_edge_record():
    kick_times = 10 * PERIOD + np.arange(3) * 4 * PERIOD
    edges = synthetic_edges([0, 0, 0], kick_times, 1.5 * PERIOD)
    edges[1][40] = np.nan
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges, kick_times, 1.5 * PERIOD, 2 * PERIOD)


def test_kick_shifts_need_settled_edges_between_kicks():
    kick_times = 10 * PERIOD + np.arange(3) * 4 * PERIOD
    edges = [e[(e < kick_times[1]) | (e > kick_times[2])] for e in
             synthetic_edges([0, 0, 0], kick_times, 1.5 * PERIOD)]
    with pytest.raises(ValueError):
        blocks.kick_shifts(edges, kick_times, 1.5 * PERIOD, 2 * PERIOD)


def test_kick_plan_ends_with_a_double_kick_at_the_first_phase():
    plan = blocks.kick_plan(1e-9, PERIOD)
    assert len(plan) == 3 * blocks.KICKS_PER_NODE + 1
    assert [node for _, node, _ in plan[:4]] == ["ring1", "ring2", "ring3", "ring1"]
    assert plan[-1][1] == "ring1" and plan[-1][2] == 2 * plan[0][2]
    cycles = (plan[-1][0] - plan[0][0]) / PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    gaps = np.diff([centre for centre, _, _ in plan]) / PERIOD
    assert gaps.min() >= blocks.KICK_CYCLES - 1e-9
    assert (plan[3][0] - plan[0][0]) / PERIOD == pytest.approx(3 * blocks.KICK_CYCLES + 1 / blocks.KICKS_PER_NODE)


def test_kick_sources_carry_the_planned_charge():
    plan = [(1e-9, "ring2", 3e-15), (2e-9, "ring2", 6e-15)]
    line = [source for source in blocks.kick_sources(plan) if source.startswith("ikick_ring2 0 ring2")][0]
    values = np.array(line[line.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    first = values[:, 0] < 1.5e-9
    assert np.trapezoid(values[first, 1], values[first, 0]) == pytest.approx(3e-15, rel=1e-6)
    assert np.trapezoid(values[~first, 1], values[~first, 0]) == pytest.approx(6e-15, rel=1e-6)


def test_kick_capacitance_from_the_jump():
    t = np.linspace(0, 10 * PERIOD, 20001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / PERIOD)
    kick_end = 6.3 * PERIOD
    v[t >= kick_end] += 3e-15 / 450e-15
    assert blocks.kick_capacitance(t, v, kick_end + 1e-13, PERIOD, 3e-15) == pytest.approx(450e-15, rel=0.01)


def test_kick_capacitance_refuses_a_jump_against_the_charge():
    t = np.linspace(0, 10 * PERIOD, 20001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * t / PERIOD)
    v[t >= 6.3 * PERIOD] -= 0.01
    with pytest.raises(ValueError):
        blocks.kick_capacitance(t, v, 6.3 * PERIOD + 1e-13, PERIOD, 3e-15)


# averages over the cycle

def test_cycle_mean_in_either_order():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    values = np.sin(phases) ** 2 + 0.25 * np.cos(phases)
    assert blocks.cycle_mean(phases, values) == pytest.approx(0.5)
    assert blocks.cycle_mean(phases[::-1], values[::-1]) == pytest.approx(0.5)


def test_cycle_mean_refuses_repeated_phases():
    with pytest.raises(ValueError):
        blocks.cycle_mean([0.0, 1.0, 1.0], [1.0, 2.0, 3.0])


def test_periodic_interp_wraps():
    gap = 0.1 + 2 * np.pi - 6.2
    for phase in (2 * np.pi - 0.05, 0.05):
        value = blocks.periodic_interp(phase, [3.0, 0.1, 6.2], [5.0, 1.0, 2.0])
        assert value == pytest.approx(2.0 - (np.mod(phase - 6.2, 2 * np.pi)) / gap)


# device noise and the combination

FREQUENCY = np.logspace(3, 11, 41)


def test_white_and_flicker_known_answer():
    density = np.sqrt(1.5e-22 + 2e-15 / FREQUENCY)
    white, flicker = blocks.white_and_flicker(FREQUENCY, density)
    assert white == pytest.approx(1.5e-22, rel=1e-6)
    assert flicker == pytest.approx(2e-15, rel=1e-6)


@pytest.mark.parametrize("density", [
    np.sqrt(1e-22 * FREQUENCY / 1e6),
    np.full(41, -1e-11),
    np.where(FREQUENCY > 1e8, np.nan, 1e-11),
    np.full(40, 1e-11),
])
def test_white_and_flicker_refuse_other_spectra(density):
    with pytest.raises(ValueError):
        blocks.white_and_flicker(FREQUENCY, density)


def test_phase_noise_known_answer():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    h0, w0, k0 = 1e12, 2e-22, 4e-15
    sensitivity = h0 * (0.3 + np.sin(phases))
    thermal, flicker = blocks.phase_noise(phases, sensitivity, np.full(24, w0),
                                          (k0 * (1 + np.sin(phases)) ** 2, k0 * (1 - np.sin(phases)) ** 2))
    assert thermal == pytest.approx(0.59 * h0 ** 2 * w0 / (8 * np.pi ** 2), rel=1e-9)
    assert flicker == pytest.approx((0.8 ** 2 + 0.2 ** 2) * h0 ** 2 * k0 / (8 * np.pi ** 2), rel=1e-9)


def test_phase_noise_of_a_constant_sensitivity_is_hajimiri_and_lee():
    # L = gamma_rms^2 / q_max^2 * S / (2 (2 pi df)^2) with gamma_rms = 1, q_max = 1e-13
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    thermal, flicker = blocks.phase_noise(phases, np.full(8, 1e13), np.full(8, 1e-22), ())
    df = 1e6
    assert thermal / df ** 2 == pytest.approx(1e26 * 1e-22 / (2 * (2 * np.pi * df) ** 2))
    assert flicker == 0


def test_phase_noise_refuses_negative_densities():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
    with pytest.raises(ValueError):
        blocks.phase_noise(phases, np.ones(8), np.full(8, -1e-22), ())
    with pytest.raises(ValueError):
        blocks.phase_noise(phases, np.ones(8), np.full(8, 1e-22), (np.full(8, -1e-15),))


SUBCKT = """.subckt dco band0 out vdd vss
N5 ring1 ring3 vdd vdd pmos_lvt l=40n nfin=320
N6 ring1 ring3 vss vss nmos_lvt l=40n nfin=256
N7 out ring1 vdd vdd pmos_lvt l=20n nfin=10
.ends"""


def test_stage_devices_found_by_their_nodes():
    devices = blocks.stage_devices(SUBCKT, "ring1", "ring3")
    assert devices["p"][0] == "N5" and devices["n"][0] == "N6"


def test_stage_devices_need_both_kinds():
    with pytest.raises(spice.SimulationFailed):
        blocks.stage_devices(SUBCKT.replace("N6 ring1", "N6 ring9"), "ring1", "ring3")


def test_noise_deck_reads_each_spectrum_plot(monkeypatch):
    monkeypatch.setattr(spice, "header_text", lambda: ".param vdd=0.7\n")
    stages = {"ring1": blocks.stage_devices(SUBCKT, "ring1", "ring3")}
    deck = blocks.noise_deck(stages, [("ring1", "n", 0.1, 0.6), ("ring1", "p", 0.1, 0.6)])
    assert "noise1.onoise_spectrum" in deck and "noise3.onoise_spectrum" in deck
    assert "Nring1_p d_ring1_p g_ring1_p supply supply pmos_lvt" in deck
    assert "klu" not in deck.lower().replace("no klu", "")


def test_effective_dc_weights_by_the_device():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    gamma = np.sin(phases)
    weight = (1 + np.sin(phases)) ** 2
    assert blocks.effective_dc(phases, gamma, 3e-15 * weight / 4) == pytest.approx(0.5 / 2)
    assert blocks.effective_dc(phases, gamma, np.zeros(24)) == 0


def test_the_model_fills_the_band_table_as_the_bench_estimates_it():
    from weavelock.model.analog import Dco
    from weavelock.model.params import Params
    grid = blocks.table_grid()
    band = np.arange(64)
    low = 1 / (1 / 2.8e9 - band * (1 / 2.8e9 - 1 / 9.2e9) / 63)
    params = Params.single_band(0, 1e9, 1.1e9, 6e-4)
    params.table_bands = grid
    params.table_f_fine0_hz = list(low[grid])
    params.table_f_fine1023_hz = list(1.09 * low[grid])
    table = Dco(params)
    model = [table.frequency(b, 0) for b in range(64)]
    assert np.allclose(model, blocks.band_frequencies(grid, low[grid]), rtol=1e-12)
