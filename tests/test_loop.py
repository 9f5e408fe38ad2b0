import re
import sys

import numpy as np
import pytest

from weavelock import loop
from weavelock.spice import SimulationFailed

STEP = 20e-12


# synthetic DCO: period linear in band and fine code, with uneven steps

class SyntheticDco:
    """Period linear in the band code with an uneven step, and in the fine code with a bow of 10% in its
    step across the span and a small error in each bit."""

    def __init__(self, top_period, band_step, fine_span, beta, seed=3):
        rng = np.random.default_rng(seed)
        self.band_error = band_step * rng.uniform(-0.1, 0.1, 64)
        self.bit_error = fine_span / 1023 * rng.uniform(-0.05, 0.05, 10)
        self.top_period, self.band_step, self.fine_span, self.beta = top_period, band_step, fine_span, beta
        self.calls = []

    def period(self, band, fine, bb_up=0):
        x = fine / 1023
        fine_load = self.fine_span * (1 - (x + 0.1 * (x * x - x))) - sum(
            error for bit, error in enumerate(self.bit_error) if fine >> bit & 1)
        band_load = (63 - band) * self.band_step + self.band_error[band]
        return (self.top_period + band_load + fine_load) / (1 + self.beta * bb_up)

    def frequency(self, band, fine, bb_up=0, coarse=False, floor=None):
        self.calls.append((band, fine, bb_up))
        return 1 / self.period(band, fine, bb_up)


def best_code(dco, target=loop.F_OUT):
    """Exhaustive answer: band whose fine range holds target nearest its middle, then the nearest code."""
    middles = {}
    for band in range(64):
        low, high = 1 / dco.period(band, 0), 1 / dco.period(band, 1023)
        if low <= target <= high:
            middles[band] = abs((dco.period(band, 0) + dco.period(band, 1023)) / 2 - 1 / target)
    band = min(middles, key=middles.get)
    beta = dco.period(band, 512, 0) / dco.period(band, 512, 1) - 1
    centred = target / (1 + beta / 2)
    fine = min(range(1024), key=lambda code: abs(dco.period(band, code) - 1 / centred))
    return band, fine


# typical-, slow- and fast-like rings (5.0 GHz near bands 37, 52 and 21)
CORNERS = {
    "typical": dict(top_period=91e-12, band_step=3.86e-12, fine_span=18.5e-12, beta=594e-6),
    "slow": dict(top_period=134.6e-12, band_step=5.19e-12, fine_span=19.4e-12, beta=726e-6),
    "fast": dict(top_period=63.6e-12, band_step=3.13e-12, fine_span=14.0e-12, beta=523e-6),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_preset_finds_the_best_code_in_few_runs(corner, seed):
    dco = SyntheticDco(**CORNERS[corner], seed=seed)
    band, fine, beta, frequency, span = loop.preset(dco)
    assert (band, fine) == best_code(dco)
    assert beta == pytest.approx(CORNERS[corner]["beta"], rel=1e-9)
    assert frequency == pytest.approx(1 / dco.period(band, fine))
    assert span == pytest.approx((1 / dco.period(band, 0), 1 / dco.period(band, 1023)))
    # the preset's own frequency is asked for again at the end, which a Dco answers from its table
    assert dco.calls[-1] in dco.calls[:-1]
    assert len(dco.calls) - 1 == len(set(dco.calls)) <= 11


def test_dco_runs_each_code_once_through_its_waveform(monkeypatch, tmp_path):
    synthetic = SyntheticDco(**CORNERS["typical"])
    names = []

    def fake_run(deck, folder, name):
        band, fine, bb_up = map(int, re.match(r"dco_b(\d+)_f(\d+)_p(\d)", name).groups())
        stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck)[1])
        t, v = ring(synthetic.frequency(band, fine, bb_up), stop=stop)
        np.savetxt(folder / "dco.txt", np.column_stack([t, v * 2 * loop.spice.vdd() / 0.7]))
        names.append(name)

    monkeypatch.setattr(loop.spice, "run", fake_run)
    dco = loop.Dco(tmp_path)
    band, fine, beta, frequency, span = loop.preset(dco)
    assert (band, fine) == best_code(synthetic)
    assert frequency == pytest.approx(1 / synthetic.period(band, fine), rel=5e-6)
    assert beta == pytest.approx(CORNERS["typical"]["beta"], rel=0.02)
    assert len(names) == len(set(names)) == dco.runs
    assert dco.table().count("\n") == len(dco.known) + 1

    # a code measured coarsely is run again when it is asked for in full, and only then
    coarse = [key for key, (_, is_coarse) in dco.known.items() if is_coarse][0]
    dco.frequency(*coarse, coarse=True)
    assert dco.runs == len(names)
    dco.frequency(*coarse)
    assert dco.runs == len(names) and names[-1] == "dco_b{}_f{}_p{}".format(*coarse)


def test_preset_fails_when_no_band_holds_the_target():
    dco = SyntheticDco(**CORNERS["typical"])
    dco.top_period = 300e-12
    with pytest.raises(SimulationFailed):
        loop.preset(dco)


def test_preset_fails_when_bb_up_slows_the_ring():
    dco = SyntheticDco(**{**CORNERS["typical"], "beta": -594e-6})
    with pytest.raises(SimulationFailed):
        loop.preset(dco)


# frequency of a ring waveform

def ring(frequency, stop=5e-9, step=2e-12, alternate=0.0):
    """Raised cosine whose periods are (1 + alternate) and (1 - alternate) times 1/frequency in turn,
    sampled every step; it rises through 0.35 at a quarter of each period."""
    t = np.arange(0, stop, step)
    first = (1 + alternate) / frequency
    pairs, rest = np.divmod(t, 2 / frequency)
    phase = np.where(rest < first, rest / first, 1 + (rest - first) / (2 / frequency - first))
    return t, 0.35 - 0.35 * np.cos(2 * np.pi * (2 * pairs + phase))


def test_dco_frequency_of_a_known_ring_within_two_ppm():
    for frequency in (4.99e9, 5.0e9, 5.013e9):
        t, v = ring(frequency)
        assert loop.dco_frequency(t, v, 0.35) == pytest.approx(frequency, rel=2e-6)


def test_dco_frequency_counts_whole_pairs_of_periods():
    t, v = ring(5.0e9, alternate=1e-3)
    assert loop.dco_frequency(t, v, 0.35) == pytest.approx(5.0e9, rel=5e-6)
    with pytest.raises(ValueError):
        loop.dco_frequency(t, v, 0.35, cycles=7)


def test_cubic_edges_beat_linear_ones():
    t, v = ring(4.99e9)
    refined = loop.rising_edges(t, v, 0.35)
    linear = loop.measure.crossings(t, v, 0.35, "rise")
    exact = (np.arange(refined.size) + 0.25) / 4.99e9
    assert np.max(np.abs(refined - exact)) < 0.2 * np.max(np.abs(linear - exact))


def test_dco_frequency_needs_enough_edges():
    t, v = ring(5.0e9, stop=4.5e-9)
    with pytest.raises(SimulationFailed):
        loop.dco_frequency(t, v, 0.35)


def test_dco_frequency_rejects_a_ring_still_settling():
    t, v = ring(5.0e9)
    # the second half of the window runs 100 ppm slower than the first
    t_warped = np.where(t > 3.8e-9, 3.8e-9 + (t - 3.8e-9) * 1.0001, t)
    with pytest.raises(SimulationFailed):
        loop.dco_frequency(t_warped, v, 0.35)
    assert loop.dco_frequency(t_warped, v, 0.35, start=4.0e-9, cycles=4) == pytest.approx(5.0e9 / 1.0001, rel=2e-6)


def test_dco_frequency_rejects_garbage():
    with pytest.raises(ValueError):
        loop.dco_frequency([0.0, 1e-12, np.nan], [0.0, 0.7, 0.0], 0.35)


# first usable I edge

def test_first_i_edge_skips_the_start_up():
    edges = np.array([0.003, 1.959, 5.961, 9.963]) * 1e-9
    assert loop.first_i_edge(edges, 3e-9, 7e-9) == pytest.approx(5.961e-9)


def test_first_i_edge_fails_on_a_wrong_division():
    edges = np.arange(6) * 4.8e-9
    with pytest.raises(SimulationFailed):
        loop.first_i_edge(edges, 3e-9, 7e-9)


# step agreement

def t63_stand_in(errors, step):
    below = np.flatnonzero(np.asarray(errors) <= 0.37 * step)
    return int(below[0]) if below.size else None


def slew(start_ps, rate_ps, cycles=24, floor_ps=-3.0):
    return np.maximum(start_ps - rate_ps * np.arange(cycles), floor_ps) * 1e-12


def test_step_agreement_of_a_known_pair():
    schematic = slew(20.0, 1.0)
    model = schematic + 1e-12
    figures = loop.step_agreement(schematic, model, t63_stand_in)
    assert figures["step_rms_diff_pct"] == pytest.approx(5.0)
    assert figures["t63_schematic_cycles"] == 13
    assert figures["t63_model_cycles"] == 14
    assert figures["step_t63_diff_pct"] == pytest.approx(100 / 13)
    assert figures["step_agreement_pct"] == pytest.approx(100 / 13)


def test_step_agreement_takes_the_larger_part_either_way():
    schematic = slew(20.0, 1.0)
    offset = schematic - 3e-12
    offset[:14] = schematic[:14]
    by_rms = loop.step_agreement(schematic, offset, t63_stand_in)
    assert by_rms["step_t63_diff_pct"] == 0
    assert by_rms["step_agreement_pct"] == by_rms["step_rms_diff_pct"] > 0

    slower = slew(20.0, 0.8)
    by_t63 = loop.step_agreement(schematic, slower, t63_stand_in)
    assert by_t63["step_t63_diff_pct"] > by_t63["step_rms_diff_pct"]
    assert by_t63["step_agreement_pct"] == by_t63["step_t63_diff_pct"] == pytest.approx(300 / 13)
    # the schematic's t63 is the reference
    assert loop.step_agreement(slower, schematic, t63_stand_in)["step_t63_diff_pct"] == pytest.approx(300 / 16)


def test_step_agreement_catches_a_factor_of_two():
    schematic = slew(20.0, 1.0)
    figures = loop.step_agreement(schematic, slew(20.0, 2.0), t63_stand_in)
    assert figures["t63_model_cycles"] == 7
    assert figures["step_agreement_pct"] > 40
    doubled = loop.step_agreement(schematic, 2 * schematic, t63_stand_in)
    assert doubled["step_rms_diff_pct"] > 40


@pytest.mark.parametrize("model", [None, "twenty", [1e-12, np.nan] * 12, np.zeros(23), np.zeros((24, 2)), [20e-12]])
def test_step_agreement_rejects_a_missing_or_garbled_model(model):
    with pytest.raises(ValueError):
        loop.step_agreement(slew(20.0, 1.0), model, t63_stand_in)


def test_step_agreement_fails_when_the_error_never_settles():
    with pytest.raises(ValueError):
        loop.step_agreement(slew(20.0, 1.0), slew(20.0, 0.1), t63_stand_in)


def test_step_agreement_with_the_model_definition_of_t63():
    from weavelock.model import figures

    schematic = slew(20.0, 1.0)
    result = loop.step_agreement(schematic, schematic + 1e-12, figures.t63_cycles)
    assert (result["t63_schematic_cycles"], result["t63_model_cycles"]) == (13, 14)
    with pytest.raises(ValueError):
        loop.step_agreement(schematic, slew(20.0, 0.1), figures.t63_cycles)


# model side, with a stand-in for the cocotb run

def stand_in_step(calls):
    def stand_in(params, band, fine, residual, step_s, cycles, folder, start_bb_up):
        calls.update(params=params, band=band, fine=fine, residual=residual, step_s=step_s, cycles=cycles,
                     folder=folder, start_bb_up=start_bb_up)
        return slew(20.0, 1.25, cycles)
    return stand_in


def test_model_step_passes_codes_residual_and_offsets(monkeypatch, tmp_path):
    from weavelock.model import figures

    calls = {}
    monkeypatch.setattr(figures, "step_response", stand_in_step(calls))

    errors, t63 = loop.model_step(tmp_path, 37, (4.8167e9, 5.2818e9), 590e-6, 440, -37e-6, 1, (1.5e-12, -0.5e-12))
    assert errors == pytest.approx(slew(20.0, 1.25))
    assert t63 is figures.t63_cycles
    assert (calls["band"], calls["fine"], calls["residual"], calls["step_s"], calls["cycles"]) == (37, 440, -37e-6, 20e-12, 24)
    assert calls["start_bb_up"] == 1
    params = calls["params"]
    assert params.table_bands == [37]
    assert (params.table_f_fine0_hz, params.table_f_fine1023_hz, params.beta) == ([4.8167e9], [5.2818e9], 590e-6)
    assert (params.sampler_offset_rise_s, params.sampler_offset_fall_s) == (1.5e-12, -0.5e-12)


# mean error over the hold

def test_hold_error_mean_reads_the_hold_alone():
    error = np.concatenate([np.full(24, 20e-12), np.tile([-1e-12, -3e-12], 16)])
    assert loop.hold_error_mean(error) == pytest.approx(-2e-12)
    assert loop.hold_error_mean(-error) == pytest.approx(2e-12)


def test_hold_error_mean_of_a_ramp():
    error = np.arange(56) * 1e-12
    assert loop.hold_error_mean(error) == pytest.approx(39.5e-12)


@pytest.mark.parametrize("error", [None, "late", np.zeros(55), np.zeros(57), np.append(np.zeros(55), np.nan), np.zeros((2, 28))])
def test_hold_error_mean_rejects_a_missing_or_garbled_run(error):
    with pytest.raises(ValueError):
        loop.hold_error_mean(error)


# run on transistors alone: count and correction

def test_cycle_counts_of_a_right_and_a_wrong_division():
    out = np.arange(0, 201) * 200e-12 + 13e-12
    i_rise = np.arange(0, 10) * 4e-9 + 50e-12
    assert np.all(loop.cycle_counts(i_rise, out) == 0)
    assert np.all(loop.cycle_counts(i_rise, out, ratio=16) == 4)
    slipped = np.delete(out, 47)
    counts = loop.cycle_counts(i_rise, slipped)
    assert list(counts[:3]) == [0, 0, -1] and not np.any(counts[3:])


def square(t, period, rise_at):
    """0 to 0.7 V clock with edges of about 30 ps whose rising crossings sit at rise_at + k period."""
    return 0.35 + 0.35 * np.tanh(20 * np.sin(2 * np.pi * (t - rise_at) / period))


def locked_run(stop, lag=3e-12):
    """Eleven reference edges from 2 ns, I lagging each by lag, flags high, and the run's end at stop."""
    t = np.arange(0, stop, 1e-12)
    high = np.full(t.size, 0.7)
    waves = {"ref": square(t, 4e-9, 2e-9) * (t >= 1.5e-9), "i": square(t, 4e-9, 2e-9 + lag),
             "bb_up": square(t, 8e-9, 0.5e-9), "qfd_up": 0 * t, "qfd_dn": 0 * t, "lock": high, "lol": 0 * t}
    return t, waves


def test_cycle_records_without_flags_end_just_after_the_last_edge():
    t, waves = locked_run(2e-9 + 40e-9 + loop.RUN_TAIL)
    records = loop.cycle_records(t, waves, 1.5e-9, 11, flags=False)
    assert records["ref_rise"].size == 11 and "locked" not in records and "lost" not in records
    assert records["error"] == pytest.approx(np.full(11, 3e-12), abs=0.01e-12)
    assert list(records["decisions"][:4]) == [True, False, True, False]

    # the flags 2 ns after the last edge lie outside such a run, and inside a longer one
    with pytest.raises(ValueError):
        loop.cycle_records(t, waves, 1.5e-9, 11)
    t, waves = locked_run(2e-9 + 40e-9 + loop.LOCK_SAMPLE_DELAY + loop.RUN_TAIL, lag=-2e-12)
    records = loop.cycle_records(t, waves, 1.5e-9, 11)
    assert records["error"] == pytest.approx(np.full(11, -2e-12), abs=0.01e-12)
    assert np.all(records["locked"]) and not np.any(records["lost"])


def test_reference_held_low_for_a_probe_without_an_edge():
    assert loop.reference_source(None, probe=True) == "vref ref_src 0 0"
    assert "pwl(0 0 9e-09 0" in loop.reference_source(9e-9, probe=True)
    assert "pulse(" in loop.reference_source(5e-9, probe=False)


def test_cycle_counts_needs_two_i_edges():
    with pytest.raises(ValueError):
        loop.cycle_counts([1e-9], np.arange(10) * 200e-12)


def driven_errors(swing, drift=0.3e-12, levels=(1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0)):
    """Errors under a given sequence of bb_up levels, sampled before each edge: the levels around a cycle
    each drive half of it, and a level of one moves the error by -swing over a whole cycle."""
    levels = np.array(levels)
    error = np.concatenate([[1e-12], 1e-12 + np.cumsum(drift - swing * (levels[:-1] + levels[1:]) / 2)])
    return error, levels


def test_correction_of_a_known_loop():
    error, decisions = driven_errors(2.4e-12)
    assert loop.correction_ps(error, decisions) == pytest.approx(-2.4, abs=1e-9)


def test_correction_catches_a_swapped_sign_and_a_factor_of_two():
    assert loop.correction_ps(*driven_errors(4.8e-12)) == pytest.approx(-4.8, abs=1e-9)
    assert loop.correction_ps(*driven_errors(-2.4e-12)) == pytest.approx(2.4, abs=1e-9)


def test_correction_pairs_each_cycle_with_its_own_levels():
    error, decisions = driven_errors(2.4e-12)
    assert loop.correction_ps(error[1:], decisions[:-1]) != pytest.approx(-2.4, abs=0.1)


@pytest.mark.parametrize("error, decisions", [
    (np.zeros(3), np.zeros(3)),
    (np.zeros(10), np.zeros(9)),
    (np.append(np.zeros(9), np.nan), np.tile([0, 1], 5)),
    (np.arange(10) * 1e-12, np.ones(10)),
])
def test_correction_rejects_short_garbled_or_constant_runs(error, decisions):
    with pytest.raises(ValueError):
        loop.correction_ps(error, decisions)


def test_limit_cycle_period_of_known_patterns():
    triangle = np.tile([1.0, 2.0, 1.0, 0.0], 8) * 1e-12
    assert loop.limit_cycle_period(triangle) == 4
    long = np.tile([0.5, 1.6, 1.1, -0.2, -0.9, 0.3, 1.4, 1.8, 0.6, -0.4, -0.1, 1.0, 1.9, 0.9, -0.5], 3)[:32] * 1e-12
    assert loop.limit_cycle_period(long) == 15


@pytest.mark.parametrize("error", [np.zeros(7), np.append(np.zeros(9), np.nan), np.zeros((8, 2))])
def test_limit_cycle_period_rejects_short_or_garbled_records(error):
    with pytest.raises(ValueError):
        loop.limit_cycle_period(error)


def held_figures(**changes):
    return {"transistor_correction_ps": -2.40, "transistor_count_errors": 0, "transistor_qfd_net_peak": 1, **changes}


@pytest.mark.parametrize("correction", [-2.40, -1.80, -2.99, -3.0])
def test_transistor_run_passes_a_correction_within_a_quarter_of_the_swing(correction):
    loop.check_transistor_run(held_figures(transistor_correction_ps=correction), 2.40)


@pytest.mark.parametrize("changes, message", [
    (dict(transistor_correction_ps=-1.79), "-1.790 ps per cycle of bb_up against a swing of 2.400 ps"),
    (dict(transistor_correction_ps=-3.01), "-3.010 ps"),
    (dict(transistor_correction_ps=2.40), "2.400 ps"),
    (dict(transistor_correction_ps=np.nan), "nan ps"),
    (dict(transistor_count_errors=1), "1 I cycles without 20 output cycles"),
    (dict(transistor_qfd_net_peak=2), "a QFD net of 2 counts"),
])
def test_transistor_run_fails_outside_its_bounds(changes, message):
    with pytest.raises(SimulationFailed, match=re.escape(message)):
        loop.check_transistor_run(held_figures(**changes), 2.40)


def test_transistor_record_holds_the_longest_period_a_hold_can_show():
    record = loop.TRANSISTOR_CYCLES - loop.TRANSISTOR_SETTLE_CYCLES
    assert record == loop.TRANSISTOR_RECORD_CYCLES == loop.HOLD_CYCLES
    slowest = np.tile(np.r_[np.linspace(-1, 1, 8), np.linspace(1, -1, 8)], loop.HOLD_CYCLES // 16) * 1e-12
    assert loop.limit_cycle_period(slowest) == 16 <= record
    assert loop.TRANSISTOR_SETTLE_CYCLES >= loop.QFD_BLANK_CYCLES
    assert loop.TRANSISTOR_ERROR == pytest.approx(5e-12)


def test_record_length_check_passes_a_period_that_fits():
    loop.check_record_length(15)
    loop.check_record_length(16)
    loop.check_record_length(16, record=16)


@pytest.mark.parametrize("period, record", [(17, 16), (16, 15)])
def test_record_length_check_fails_a_longer_limit_cycle(period, record):
    with pytest.raises(SimulationFailed, match=f"limit cycle of {period} cycles, longer than the {record}-cycle record"):
        loop.check_record_length(period, record=record)


def long_locked_run(cycles, lag, settle_lag=None, ups=()):
    """Reference edges every 4 ns from 2 ns, I lagging by lag (settle_lag over the first cycles), a 5 GHz
    output locked to I, and QFD up pulses in the given cycles."""
    t = np.arange(0, 2e-9 + cycles * 4e-9 + 1e-9, 1e-12)
    ref = square(t, 4e-9, 2e-9) * (t >= 1.5e-9)
    shift = np.full(t.size, lag)
    if settle_lag is not None:
        shift[t < 2e-9 + loop.TRANSISTOR_SETTLE_CYCLES * 4e-9 - 2e-9] = settle_lag
    i = 0.35 + 0.35 * np.tanh(20 * np.sin(2 * np.pi * (t - 2e-9 - shift) / 4e-9))
    out = 0.35 + 0.35 * np.tanh(20 * np.sin(2 * np.pi * (t - 2e-9 - 50e-12) / 200e-12))
    up = np.zeros(t.size)
    for cycle in ups:
        up[(t > 2e-9 + cycle * 4e-9 - 0.5e-9) & (t < 2e-9 + cycle * 4e-9)] = 0.7
    bb_up = square(t, 16e-9, 0.5e-9)
    return t, {"ref": ref, "i": i, "out": out, "bb_up": bb_up, "qfd_up": up, "qfd_dn": 0 * t,
               "supply": np.full(t.size, -1e-3)}


def test_transistor_figures_read_the_record_after_the_settling_cycles():
    cycles = loop.TRANSISTOR_CYCLES
    t, waves = long_locked_run(cycles, lag=1e-12, settle_lag=5e-12, ups=[2, 3, 20])
    records = loop.cycle_records(t, waves, 1.5e-9, cycles + 1, flags=False)
    figures = loop.transistor_figures(t, waves, records)
    assert figures["transistor_first_error_ps"] == pytest.approx(5, abs=0.01)
    assert figures["transistor_record_cycles"] == cycles - loop.TRANSISTOR_SETTLE_CYCLES
    assert figures["transistor_error_pp_ps"] == pytest.approx(0, abs=0.01)
    assert figures["transistor_qfd_blanked_ups"] == 2
    assert figures["transistor_qfd_net"] == figures["transistor_qfd_net_peak"] == 1
    assert figures["transistor_count_errors"] == 0
    assert figures["transistor_correction_ps"] == pytest.approx(0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(0.7 * 1e-3 * 1e3, rel=1e-3)


# settling run's oscillator

class TableDco:
    def __init__(self, known):
        self.known = {key: (value, False) for key, value in known.items()}
        self.asked = []

    def frequency(self, band, fine, bb_up=0, coarse=False):
        self.asked.append((band, fine, bb_up))
        if (band, fine, bb_up) not in self.known:
            self.known[(band, fine, bb_up)] = (5.04e9 * 1.02 ** (band - 37), coarse)
        return self.known[(band, fine, bb_up)][0]


def test_oscillator_fit_reads_the_preset_runs():
    known = {(32, 512, 0): 4.6e9, (37, 0, 0): 4.8e9, (37, 1023, 0): 5.28e9, (36, 0, 0): 4.7e9, (36, 1023, 0): 5.17e9,
             (37, 440, 0): 4.999e9}
    fit = loop.oscillator_fit(TableDco(known), 37, 440, (4.8e9, 5.28e9))
    assert fit["period_fine0_ns"] == pytest.approx(1 / 4.8)
    assert fit["period_step_ns"] == pytest.approx((1 / 5.28 - 1 / 4.8) / 1023)
    line = fit["period_fine0_ns"] + fit["period_step_ns"] * 440
    assert fit["scale"] / line == pytest.approx(4.999)
    middle = lambda low, high: 2 / (1 / low + 1 / high)
    assert fit["log_step"] == pytest.approx(np.log(middle(4.8, 5.28) / middle(4.7, 5.17)))


def test_oscillator_fit_measures_a_neighbour_when_the_preset_saw_none():
    dco = TableDco({(37, 0, 0): 4.8e9, (37, 1023, 0): 5.28e9, (37, 440, 0): 4.999e9})
    fit = loop.oscillator_fit(dco, 37, 440, (4.8e9, 5.28e9))
    assert (36, loop.FINE_MIDDLE, 0) in dco.asked
    assert fit["log_step"] > 0


def test_oscillator_fit_rejects_a_band_law_the_wrong_way():
    known = {(37, 0, 0): 4.8e9, (37, 1023, 0): 5.28e9, (38, 512, 0): 4.5e9, (37, 440, 0): 4.999e9}
    with pytest.raises(SimulationFailed):
        loop.oscillator_fit(TableDco(known), 37, 440, (4.8e9, 5.28e9))


def test_qfd_blank_is_the_logic_own():
    rtl = (loop.ROOT / "rtl" / "weavelock_logic.sv").read_text()
    assert re.search(r"TRACK_QFD_BLANK\s*=\s*(\d+)", rtl)[1] == str(loop.QFD_BLANK_CYCLES)


# decks as the sign-off run builds them

@pytest.fixture
def plain_decks(monkeypatch):
    monkeypatch.setattr(loop.spice, "header_text", lambda: "* corner header\n")
    monkeypatch.setattr(loop.spice, "netlist_include", lambda: '.include "cells.spice"\n')


def test_every_deck_writes_ten_digits(plain_decks):
    fit = dict(band=37, period_fine0_ns=0.2076, period_step_ns=-1.79e-5, scale=0.998, log_step=0.0187)
    decks = [loop.dco_deck(37, 440, 0, 5e-9), loop.loop_deck(37, 440, 5e-9, 50e-9),
             loop.loop_deck(37, 440, None, 8e-9, probe=True), loop.settling_deck(fit, 37, 440, 596e-6, 5e-9, 50e-9)]
    for deck in decks:
        control = deck[deck.index(".control"):]
        assert control.index("set numdgt=10") < control.index("run\n") < control.index("wrdata")


def test_whole_run_builds_its_deck(plain_decks, monkeypatch, tmp_path):
    from weavelock.model import blocks_path

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop, "COSIM", tmp_path / "cosim.so")
    (tmp_path / "cosim.so").write_text("")
    monkeypatch.setattr(loop, "preset", lambda dco: (37, 440, 596e-6, 4.9985e9, (4.8167e9, 5.2818e9)))
    monkeypatch.setattr(loop, "probe_alignment", lambda folder, name, deck, half: (16e-12, 5.0e-9))
    decks = {}

    def stop_at_the_deck(folder, name, deck):
        decks[name] = deck
        raise SimulationFailed("deck written")

    monkeypatch.setattr(loop, "run_loop", stop_at_the_deck)
    monkeypatch.setattr(blocks_path, "sampler_offsets", lambda folder: (1.5e-12, -0.5e-12))
    monkeypatch.setattr(sys, "argv", ["loop", "--whole"])
    with pytest.raises(SimulationFailed, match="deck written"):
        loop.main()
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", decks["loop"])[1])
    assert stop == pytest.approx(5.0e-9 - 20e-12 + (loop.SETTLE_CYCLES + loop.HOLD_CYCLES + 0.5) / loop.F_REF)
    assert "acosim" in decks["loop"] and "xana ref_in" in decks["loop"]


# the two runs, and the settling run alone

@pytest.fixture
def stopped_bench(plain_decks, monkeypatch, tmp_path):
    """main() up to its closed-loop decks, with the probes, the samplers' deck and the preset stood in."""
    from weavelock.model import blocks_path

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop, "COSIM", tmp_path / "cosim.so")
    (tmp_path / "cosim.so").write_text("")
    monkeypatch.setattr(loop, "preset", lambda dco: (37, 440, 596e-6, 4.9985e9, (4.8167e9, 5.2818e9)))
    fit = dict(band=37, period_fine0_ns=0.2076, period_step_ns=-1.79e-5, scale=0.998, log_step=0.0187)
    monkeypatch.setattr(loop, "oscillator_fit", lambda dco, band, fine, span: fit)
    monkeypatch.setattr(loop, "deck_devices", lambda deck: 0)
    calls = {"offsets": [], "probes": []}

    def probe(folder, name, deck, half):
        calls["probes"].append(deck(9e-9, 9.15e-9))
        return 16e-12, 5.0e-9

    def i_edge(folder, name, deck, half):
        calls["probes"].append(deck(None, 8.05e-9))
        return 5.1e-9

    def offsets(folder):
        calls["offsets"].append(folder)
        return 1.5e-12, -0.5e-12

    decks = {}

    def stop_at_the_deck(folder, name, deck):
        decks[folder.name] = deck
        raise SimulationFailed("deck written")

    monkeypatch.setattr(loop, "probe_alignment", probe)
    monkeypatch.setattr(loop, "probe_i_edge", i_edge)
    monkeypatch.setattr(blocks_path, "sampler_offsets", offsets)
    monkeypatch.setattr(loop, "run_loop", stop_at_the_deck)
    return calls, decks, tmp_path


def tran_of(deck):
    return [float(value[:-1]) * 1e-12 if value.endswith("p") else float(value)
            for value in re.search(r"(?m)^\.tran (\S+) (\S+) 0 (\S+)", deck).groups()]


def test_two_runs_start_the_samplers_deck_beside_the_probes(stopped_bench):
    calls, decks, folder = stopped_bench
    with pytest.raises(SimulationFailed, match="deck written"):
        loop.main([])
    assert calls["offsets"] == [folder / "offsets"]
    assert len(calls["probes"]) == 2
    assert set(decks) == {"settling", "transistor"}
    assert tran_of(decks["settling"])[2] == pytest.approx(loop.SETTLING_MAX_STEP)
    assert tran_of(decks["transistor"])[1] == pytest.approx(5.1e-9 + 40 / loop.F_REF + loop.RUN_TAIL)


def test_settling_run_alone_takes_its_step_and_start(stopped_bench):
    calls, decks, folder = stopped_bench
    with pytest.raises(SimulationFailed, match="deck written"):
        loop.main(["--settling-only", "--settling-step", "2e-12", "--start-offset", "0.4e-12"])
    assert calls["offsets"] == [] and set(decks) == {folder.name}
    deck = decks[folder.name]
    assert tran_of(deck)[2] == pytest.approx(2e-12)
    assert tran_of(calls["probes"][0])[2] == pytest.approx(2e-12)
    start = float(re.search(r"(?m)^vref ref_src 0 pulse\(0 \{vdd\} (\S+)", deck)[1])
    assert start == pytest.approx(5.0e-9 - 20e-12 - 16e-12 - 10e-12 + 0.4e-12)


@pytest.mark.parametrize("arguments", [["--settling-step", "2e-12"], ["--start-offset", "2e-13"],
                                       ["--preset-runs", "preset_runs.csv"], ["--whole", "--settling-only"],
                                       ["--settling-only", "--settling-step", "6e-12"],
                                       ["--settling-only", "--settling-step", "0"],
                                       ["--settling-only", "--start-offset", "-1e-13"]])
def test_study_options_are_refused_outside_the_settling_run_alone(arguments):
    with pytest.raises(SystemExit):
        loop.parse_arguments(arguments)


def test_preset_runs_read_back_as_measured(tmp_path):
    dco = loop.Dco(tmp_path)
    dco.known = {(37, 0, 0): (4.8167e9, True), (37, 440, 1): (5.0012e9, False)}
    (tmp_path / "preset_runs.csv").write_text(dco.table())
    again = loop.Dco(tmp_path)
    again.load(tmp_path / "preset_runs.csv")
    assert again.known == dco.known and again.runs == 0
    assert again.frequency(37, 440, 1) == 5.0012e9


@pytest.mark.parametrize("text", [None, "band,fine,bb_up,coarse,frequency_hz\n", "band,fine\n37,0\n",
                                  "band,fine,bb_up,coarse,frequency_hz\n37,0,0,1,fast\n"])
def test_preset_runs_fail_when_missing_or_garbled(tmp_path, text):
    path = tmp_path / "preset_runs.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationFailed, match="preset runs"):
        loop.Dco(tmp_path).load(path)
