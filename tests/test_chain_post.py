import numpy as np
import pytest

from weavelock.benches import chain_post

LEVEL = 0.35


def square(t, period, delay=0.0, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < duty, 0.7, 0.0)


def time_axis(stop, step=1e-12):
    return np.arange(0.0, stop, step)


def test_duty_of_a_known_waveform():
    t = time_axis(40e-9)
    v = square(t, 4e-9, delay=0.3e-9, duty=0.47)
    assert chain_post.duty_pct(t, v, LEVEL, 1e-9, 39e-9) == pytest.approx(47.0, abs=0.05)


def test_duty_rejects_a_window_without_whole_cycles():
    t = time_axis(10e-9)
    v = square(t, 4e-9, delay=0.3e-9)
    with pytest.raises(ValueError):
        chain_post.duty_pct(t, v, LEVEL, 5e-9, 6e-9)


def test_skew_sign_and_size():
    t = time_axis(40e-9)
    period = 4e-9
    i = square(t, period, delay=0.2e-9)
    late = square(t, period, delay=0.2e-9 + period / 4 + 6e-12)
    early = square(t, period, delay=0.2e-9 + period / 4 - 9e-12)
    assert chain_post.iq_skew_ps(t, i, late, LEVEL, 1e-9, 30e-9, 1 / period) == pytest.approx(6.0, abs=1.2)
    assert chain_post.iq_skew_ps(t, i, early, LEVEL, 1e-9, 30e-9, 1 / period) == pytest.approx(-9.0, abs=1.2)


def test_divided_window_reads_a_wrong_ratio():
    t = time_axis(60e-9, 0.5e-12)
    dco = square(t, 0.2e-9)
    divided = square(t, 0.2e-9 * 4 * 6, delay=0.05e-9)
    window, f_i, f_dco = chain_post.divided_window(t, dco, divided, 5, LEVEL)
    assert f_dco / (4 * 5) / f_i == pytest.approx(6 / 5, rel=1e-3)
    window, f_i, f_dco = chain_post.divided_window(t, dco, divided, 6, LEVEL)
    assert f_dco / (4 * 6) / f_i == pytest.approx(1.0, rel=1e-3)


def test_window_is_one_period_from_the_first_edge_after_settling():
    t = time_axis(20e-9, 0.5e-12)
    dco = square(t, 0.2e-9)
    for delay, first in ((0.05e-9, "rise"), (2.45e-9, "fall")):
        divided = square(t, 0.2e-9 * 16, delay=delay)
        window, f_i, _ = chain_post.divided_window(t, dco, divided, 4, LEVEL)
        settle = 0.2e-9 * 16
        rises = chain_post.measure.crossings(t, divided, LEVEL, "rise")
        falls = chain_post.measure.crossings(t, divided, LEVEL, "fall")
        edges = rises if first == "rise" else falls
        start = edges[edges >= settle][0]
        assert window[0] == pytest.approx(start)
        assert window[1] - window[0] == pytest.approx(0.2e-9 * 16, rel=1e-3)
        assert window[0] - settle < 0.2e-9 * 8


def test_stopped_chain_reads_as_zero():
    t = time_axis(20e-9, 0.5e-12)
    dco = square(t, 0.2e-9)
    divided = np.where(t < 5e-9, square(t, 0.2e-9 * 16), 0.0)
    window, f_i, f_dco = chain_post.divided_window(t, dco, divided, 4, LEVEL)
    assert window is None and f_i == 0.0
    assert f_dco == pytest.approx(5e9, rel=1e-3)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(Exception):
        chain_post.read_case(tmp_path, 0, 4)
