"""Known-answer tests of weavelock.measure."""

import numpy as np
import pytest

from weavelock import measure

F0 = 5.0e9
PERIOD = 1.0 / F0
OFFSET = 250e6


def sine(frequency, periods=5, points=1000, phase=0.0):
    t = np.linspace(0.0, periods / frequency, periods * points + 1)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def uneven_time(duration, step, seed=7):
    # jittered sample times, as a variable-step transient gives
    rng = np.random.default_rng(seed)
    t = np.cumsum(step * rng.uniform(0.5, 1.5, int(1.2 * duration / step)))
    return np.concatenate(([0.0], t[t < duration], [duration]))


# crossings

def test_crossings_rising_and_falling_of_a_sine():
    frequency = 1e9
    t, v = sine(frequency)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")

    cycles = np.arange(5) / frequency
    assert rise == pytest.approx(cycles + 1 / 12 / frequency, abs=1e-15)
    assert fall == pytest.approx(cycles + 5 / 12 / frequency, abs=1e-15)


def test_crossings_interpolate_exactly_on_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 0.7, 0.7, 0.1, 0.1])
    assert measure.crossings(t, v, 0.35) == pytest.approx([0.5e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75e-9], abs=1e-18)


def test_crossings_none_gives_an_empty_array():
    t = np.linspace(0, 1e-9, 11)
    assert measure.crossings(t, np.zeros(11), 0.35).size == 0


def test_crossings_reject_an_unknown_edge():
    t, v = sine(1e9)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "rising")


# frequency

def test_frequency_of_a_sine():
    t, v = sine(F0, periods=20, points=50, phase=0.3)
    assert measure.frequency(t, v, 0.0) == pytest.approx(F0, rel=1e-6)


def test_frequency_takes_only_the_window():
    # 4 GHz up to 10 ns, then 6 GHz
    t = np.linspace(0, 20e-9, 40001)
    phase = 2 * np.pi * np.where(t < 10e-9, 4e9 * t, 4e9 * 10e-9 + 6e9 * (t - 10e-9))
    v = 0.35 + 0.35 * np.sin(phase)
    assert measure.frequency(t, v, 0.35, stop=9.9e-9) == pytest.approx(4e9, rel=1e-5)
    assert measure.frequency(t, v, 0.35, start=10.1e-9) == pytest.approx(6e9, rel=1e-5)


def test_frequency_needs_two_edges():
    t, v = sine(1e9, periods=3)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, start=1.5e-9, stop=1.9e-9)


# sample_levels

def test_sample_levels_between_points():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    v = np.array([0.0, 0.7, 0.7, 0.0])
    times = np.array([0.2, 0.6, 1.5, 2.4, 2.8]) * 1e-9
    assert list(measure.sample_levels(t, v, times, 0.35)) == [False, True, True, True, False]


def test_sample_levels_outside_the_waveform_raise():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.sample_levels(t, np.zeros(11), [1.5e-9], 0.35)


# band_overlap_pct

# Target 5.0 GHz. Pair (0, 1) spans 4.85 to 5.10 GHz, 5.0% of the target, and
# pair (1, 2) spans 5.00 to 5.20 GHz, 4.0%. Both hold the target.
HOLDING_LOW = [4.70e9, 4.85e9, 5.00e9]
HOLDING_HIGH = [5.10e9, 5.20e9, 5.40e9]

# Pair (0, 1) spans 4.80 to 4.95 GHz (misses by 1.0%), pair (1, 2) spans
# 5.10 to 5.25 GHz (misses by 2.0%), and no pair holds the target.
GAP_LOW = [4.50e9, 4.80e9, 5.10e9]
GAP_HIGH = [4.95e9, 5.25e9, 5.55e9]


def test_band_overlap_takes_the_best_holding_pair_either_way_round():
    assert measure.band_overlap_pct(HOLDING_LOW, HOLDING_HIGH, 5e9) == pytest.approx(5.0)
    assert measure.band_overlap_pct(HOLDING_LOW[::-1], HOLDING_HIGH[::-1], 5e9) == pytest.approx(5.0)


def test_band_overlap_ignores_a_wider_pair_that_misses_the_target():
    low = [4.00e9, 4.10e9, 4.85e9, 4.90e9]
    high = [4.80e9, 4.90e9, 5.05e9, 5.30e9]
    assert measure.band_overlap_pct(low, high, 5e9) == pytest.approx(3.0)


def test_band_overlap_gives_the_nearest_miss_as_negative():
    assert measure.band_overlap_pct(GAP_LOW, GAP_HIGH, 5e9) == pytest.approx(-1.0)
    assert measure.band_overlap_pct(GAP_LOW[::-1], GAP_HIGH[::-1], 5e9) == pytest.approx(-1.0)


def test_band_overlap_rejects_an_inverted_fine_bank():
    with pytest.raises(ValueError):
        measure.band_overlap_pct(HOLDING_HIGH, HOLDING_LOW, 5e9)


# qfd_net_count

def test_qfd_net_count_sign():
    up = [1, 0, 1, 1, 0, 0]
    dn = [0, 1, 0, 0, 0, 0]
    assert measure.qfd_net_count(up, dn) == 2
    assert measure.qfd_net_count(dn, up) == -2


def test_qfd_net_count_rejects_levels_that_are_not_bits():
    with pytest.raises(ValueError):
        measure.qfd_net_count([1, 0, 2], [0, 0, 0])


# tie_pp_ps

def grid_with_tie(count=64, amplitude=1.5e-12, phase=37e-12):
    slots = np.arange(count)
    return 3e-9 + phase + slots * PERIOD + amplitude * np.sin(2 * np.pi * slots / 16)


def test_tie_of_a_sinusoidal_displacement():
    assert measure.tie_pp_ps(grid_with_tie(), F0) == pytest.approx(3.0, abs=1e-6)


def test_tie_keeps_the_period_fixed():
    # 100 ppm fast: the residual ramps by 99 * 200 ps * 1e-4 over the record
    edges = np.arange(100) * PERIOD * (1 + 1e-4)
    assert measure.tie_pp_ps(edges, F0) == pytest.approx(1.98, abs=1e-6)


def test_tie_follows_a_missing_edge():
    edges = np.delete(grid_with_tie(), 20)
    assert measure.tie_pp_ps(edges, F0) == pytest.approx(3.0, abs=1e-6)


def test_tie_rejects_a_glitch_edge():
    edges = np.sort(np.append(grid_with_tie(), 3e-9 + 10.5 * PERIOD))
    with pytest.raises(ValueError):
        measure.tie_pp_ps(edges, F0)


# spur_dbc

def carrier_with_sidebands(t, lower, upper):
    """Carrier of unit amplitude with the given sideband amplitudes."""
    return (np.cos(2 * np.pi * F0 * t)
            + lower * np.cos(2 * np.pi * (F0 - OFFSET) * t)
            + upper * np.cos(2 * np.pi * (F0 + OFFSET) * t))


@pytest.mark.parametrize("lower, upper", [(0.01, 0.005), (0.005, 0.01)])
def test_spur_takes_the_larger_sideband_either_side(lower, upper):
    # 130.3 ns puts every tone off a bin centre
    t = uneven_time(130.3e-9, 2e-12)
    assert measure.spur_dbc(t, carrier_with_sidebands(t, lower, upper), F0, OFFSET) == pytest.approx(-40.0, abs=0.15)


def test_spur_of_amplitude_modulation():
    t = uneven_time(128e-9, 2e-12)
    v = 0.35 + 0.3 * (1 + 0.02 * np.cos(2 * np.pi * OFFSET * t)) * np.cos(2 * np.pi * F0 * t)
    assert measure.spur_dbc(t, v, F0, OFFSET) == pytest.approx(-40.0, abs=0.15)


def test_spur_of_phase_modulation_on_a_limited_clock():
    # PM index 0.02 gives J1/J0 = 0.0100 (-40.0 dBc) on the fundamental, whatever the limiting
    t = uneven_time(129.1e-9, 1e-12)
    phase = 2 * np.pi * F0 * t + 0.02 * np.sin(2 * np.pi * OFFSET * t)
    v = 0.35 + 0.35 * np.tanh(4 * np.cos(phase))
    assert measure.spur_dbc(t, v, F0, OFFSET) == pytest.approx(-40.0, abs=0.15)


def test_spur_rejects_a_record_too_short_for_the_offset():
    t = uneven_time(20e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, carrier_with_sidebands(t, 0.01, 0.01), F0, OFFSET)


# mean_power_mw

def test_power_sign_and_time_weighting():
    # 2 mA drawn for 1 ns of a 4 ns record, sampled unevenly
    t = np.array([0.0, 0.25, 0.5, 1.0, 1.0, 4.0]) * 1e-9
    current = np.array([-2.0, -2.0, -2.0, -2.0, 0.0, 0.0]) * 1e-3
    assert measure.mean_power_mw(t, current, 0.7) == pytest.approx(0.35)
    assert measure.mean_power_mw(t, -current, 0.7) == pytest.approx(-0.35)


# lock_held_cycles

ERROR_PS = [0.0, 12.0, 3.0, -9.9, 5.0, -2.0]
ONES = [1] * 6
ZEROS = [0] * 6


def test_lock_held_counts_the_trailing_run():
    assert measure.lock_held_cycles(ERROR_PS, ONES, ZEROS, ZEROS) == 4
    assert measure.lock_held_cycles(ERROR_PS, ONES, ZEROS, ZEROS, limit_ps=15.0) == 6
    assert measure.lock_held_cycles([-e for e in ERROR_PS], ONES, ZEROS, ZEROS) == 4


def test_lock_held_breaks_on_each_flag():
    assert measure.lock_held_cycles(ERROR_PS, [1, 1, 1, 1, 0, 1], ZEROS, ZEROS) == 1
    assert measure.lock_held_cycles(ERROR_PS, ONES, [0, 0, 0, 1, 0, 0], ZEROS) == 2
    assert measure.lock_held_cycles(ERROR_PS, ONES, ZEROS, [0, 0, 0, 0, 0, 1]) == 0


# residual_error

def test_residual_error_sign():
    assert measure.residual_error([1, 1, 1, 0] * 8, 6e-4) == pytest.approx(3e-4)
    assert measure.residual_error([0, 0, 0, 1] * 8, 6e-4) == pytest.approx(-3e-4)


# missing and garbled input

def good_wave():
    return sine(F0, periods=40, points=50)


CALLS = {
    "crossings": lambda t, v: measure.crossings(t, v, 0.0),
    "frequency": lambda t, v: measure.frequency(t, v, 0.0),
    "sample_levels": lambda t, v: measure.sample_levels(t, v, [1e-9], 0.0),
    "spur_dbc": lambda t, v: measure.spur_dbc(t, v, F0, OFFSET),
    "mean_power_mw": lambda t, v: measure.mean_power_mw(t, v, 0.7),
}

GARBLED_WAVES = {
    "missing": lambda t, v: (None, v),
    "empty": lambda t, v: ([], []),
    "one point": lambda t, v: (t[:1], v[:1]),
    "nan": lambda t, v: (t, np.where(np.arange(v.size) == 30, np.nan, v)),
    "text": lambda t, v: (t, ["high"] * v.size),
    "lengths": lambda t, v: (t, v[:-1]),
    "time backwards": lambda t, v: (t[::-1], v),
    "two-dimensional": lambda t, v: (t, np.stack([v, v])),
}


@pytest.mark.parametrize("garble", GARBLED_WAVES)
@pytest.mark.parametrize("call", CALLS)
def test_garbled_waveforms_raise(call, garble):
    t, v = GARBLED_WAVES[garble](*good_wave())
    with pytest.raises(ValueError):
        CALLS[call](t, v)


@pytest.mark.parametrize("call", [
    lambda: measure.crossings([0, 1e-9], [0, 1], None),
    lambda: measure.crossings([0, 1e-9], [0, 1], float("nan")),
    lambda: measure.sample_levels([0, 1e-9], [0, 1], [], 0.5),
    lambda: measure.sample_levels([0, 1e-9], [0, 1], [np.nan], 0.5),
    lambda: measure.mean_power_mw([0, 1e-9], [-1e-3, -1e-3], None),
    lambda: measure.mean_power_mw([0, 1e-9], [-1e-3, -1e-3], -0.7),
    lambda: measure.mean_power_mw([1e-9, 1e-9], [-1e-3, -1e-3], 0.7),
    lambda: measure.band_overlap_pct([], [], 5e9),
    lambda: measure.band_overlap_pct([4.9e9], [5.1e9], 5e9),
    lambda: measure.band_overlap_pct(HOLDING_LOW, HOLDING_HIGH[:2], 5e9),
    lambda: measure.band_overlap_pct(HOLDING_LOW, [np.nan] * 3, 5e9),
    lambda: measure.band_overlap_pct(HOLDING_LOW, HOLDING_HIGH, None),
    lambda: measure.qfd_net_count(None, [0]),
    lambda: measure.qfd_net_count([], []),
    lambda: measure.qfd_net_count([1, 0], [0]),
    lambda: measure.qfd_net_count([1, np.nan], [0, 0]),
    lambda: measure.tie_pp_ps(None, F0),
    lambda: measure.tie_pp_ps([], F0),
    lambda: measure.tie_pp_ps([0, PERIOD], F0),
    lambda: measure.tie_pp_ps([0, PERIOD, np.nan], F0),
    lambda: measure.tie_pp_ps([2 * PERIOD, PERIOD, 0], F0),
    lambda: measure.tie_pp_ps(grid_with_tie(), 0.0),
    lambda: measure.tie_pp_ps(grid_with_tie(), None),
    lambda: measure.lock_held_cycles([], [], [], []),
    lambda: measure.lock_held_cycles([0, 1], [1, 1], [0, 0], [0]),
    lambda: measure.lock_held_cycles([0, np.nan], [1, 1], [0, 0], [0, 0]),
    lambda: measure.lock_held_cycles([0, 1], [1, 0.5], [0, 0], [0, 0]),
    lambda: measure.lock_held_cycles([0, 1], [1, 1], [0, 0], None),
    lambda: measure.residual_error([], 6e-4),
    lambda: measure.residual_error([1], 6e-4),
    lambda: measure.residual_error([1, 0, 3], 6e-4),
    lambda: measure.residual_error([1, 0, 1], -6e-4),
    lambda: measure.residual_error([1, 0, 1], float("nan")),
    lambda: measure.residual_error(None, 6e-4),
])
def test_missing_or_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


# phase error and decision runs

def test_phase_error_sign_late_is_positive():
    reference = np.array([10e-9, 14e-9])
    feedback = np.array([9e-9, 10.02e-9, 12e-9, 13.99e-9, 16e-9])
    assert measure.phase_errors(reference, feedback) == pytest.approx([20e-12, -10e-12], abs=1e-15)


def test_phase_error_takes_the_nearer_edge_either_side():
    assert measure.phase_errors([5e-9], [4.9e-9, 5.3e-9])[0] == pytest.approx(-0.1e-9)
    assert measure.phase_errors([5e-9], [4.7e-9, 5.1e-9])[0] == pytest.approx(0.1e-9)


def test_phase_error_needs_edges():
    with pytest.raises(ValueError):
        measure.phase_errors([], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.phase_errors([1e-9], [1e-9])


def test_longest_run_counts_equal_decisions():
    assert measure.longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert measure.longest_run([0, 1, 1, 1, 1]) == 4
    assert measure.longest_run([1, 1, 1, 1, 0]) == 4


def test_longest_run_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.longest_run([])
