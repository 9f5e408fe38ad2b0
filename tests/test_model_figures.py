import math

import numpy as np
import pytest

from weavelock.benches import model as bench
from weavelock.benches.model import NOISE_SOURCES, noise_shares
from weavelock.model import figures
from weavelock.model.scenario import Trace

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
    assert not bench.slipped(locked_trace(), 100)
    drifting = locked_trace()
    drifting.phase_s[100:] += np.linspace(0, 1.1e-9, 300)
    assert bench.slipped(drifting, 100)
    counting = locked_trace()
    counting.qfd_dn[200:203] = 0
    counting.qfd_up[200:206] = 1
    assert bench.slipped(counting, 100)
    lost = locked_trace()
    lost.lol[300] = 1
    assert bench.slipped(lost, 100)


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
