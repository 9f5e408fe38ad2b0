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
    with pytest.raises(FileNotFoundError, match="chain_band0_m4 not found"):
        chain_post.read_case(tmp_path, 0, 4)


# Divide-error count

DCO_PERIOD = 0.2e-9


def write_case(folder, band, m, divide=None, stop_at=None):
    """A case file as benches/chain.sp writes it, with I dividing by divide (4M unless given)."""
    divide = divide or 4 * m
    t = time_axis(12e-9)
    i_period = DCO_PERIOD * divide
    dco = square(t, DCO_PERIOD)
    i = square(t, i_period, delay=0.05e-9)
    if stop_at is not None:
        i = np.where(t < stop_at, i, 0.0)
    waves = [dco, square(t, 2 * DCO_PERIOD), square(t, i_period / 2), i,
             square(t, i_period, delay=0.05e-9 + i_period / 4), np.full_like(t, -1e-4)]
    columns = [column for wave in waves for column in (t, wave)]
    np.savetxt(folder / f"chain_band{band}_m{m}", np.column_stack(columns), fmt="%.6e")


def write_cases(folder, wrong=()):
    for band in chain_post.BANDS:
        for m in chain_post.RATIOS:
            write_case(folder, band, m, **dict(wrong).get((band, m), {}))


@pytest.mark.parametrize("wrong, count", [
    ((), 0),
    ((((0, 5), {"divide": 24}),), 1),
    ((((0, 4), {"divide": 20}), ((63, 6), {"divide": 20})), 2),
    ((((63, 5), {"stop_at": 6e-9}),), 1),
    ((((63, 4), {"divide": 16.1}),), 1),
])
def test_divide_errors_count_the_cases_off_by_more_than_the_tolerance(tmp_path, wrong, count):
    write_cases(tmp_path, wrong)
    errors, figures = chain_post.chain_figures(tmp_path, 0.7)
    assert errors == count
    assert len([name for name in figures if name.startswith("ratio_error_pct_")]) == 6


def test_a_case_within_the_tolerance_is_no_error(tmp_path):
    write_cases(tmp_path)
    errors, figures = chain_post.chain_figures(tmp_path, 0.7)
    assert errors == 0
    assert max(abs(figures[f"ratio_error_pct_band{band}_m{m}"]) for band in chain_post.BANDS
               for m in chain_post.RATIOS) < 100 * chain_post.TOLERANCE
    assert figures["iq_skew_ps_band0_m4"] == pytest.approx(0.0, abs=2.0)


def test_a_stopped_case_has_no_duty_or_skew(tmp_path):
    write_cases(tmp_path, (((63, 5), {"stop_at": 6e-9}),))
    _, figures = chain_post.chain_figures(tmp_path, 0.7)
    assert figures["i_mhz_band63_m5"] == 0.0
    assert "div_m_duty_pct_band63_m5" not in figures and "iq_skew_ps_band63_m5" not in figures
