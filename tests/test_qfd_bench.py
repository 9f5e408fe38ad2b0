import math
import re

import pytest

from weavelock.benches import qfd


def test_point_names_carry_sign_and_phase():
    assert qfd.point_name(-30, "a") == "net_m30_a"
    assert qfd.point_name(25) == "net_p25"


def test_small_errors_get_more_cycles():
    assert qfd.sign_cycles(2) > qfd.sign_cycles(25)
    assert qfd.sign_cycles(-10) == qfd.sign_cycles(10)
    assert qfd.sign_cycles(2) >= qfd.SIGN_STEPS / 0.08


def test_clock_source_crosses_half_way_at_the_asked_time():
    line = qfd.clock_source("i", "i", 250e6, 3.3e-9).split("\n")[0]
    delay, rise, fall, width, period = (float(word) for word in re.search(r"pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", line).groups())
    crossings = [delay + rise / 2 + k * period for k in range(40)]
    assert min(abs(time - 3.3e-9) for time in crossings) == pytest.approx(0, abs=1e-15)
    assert period == pytest.approx(4e-9)


@pytest.mark.parametrize("phase, i_level, q_level", [(10, 1, 0), (100, 1, 1), (190, 0, 1), (280, 0, 0)])
def test_start_state_matches_the_quadrant(phase, i_level, q_level):
    levels = dict(re.findall(r"v\(([\w.]+)\)=\{(\d)\*vdd\}", qfd.start_state(phase)))
    assert (int(levels["i_s"]), int(levels["q_s"])) == (i_level, q_level)


def test_onset_points_run_two_double_step_periods():
    assert qfd.onset_cycles(26) == 50
    assert qfd.onset_cycles(27) == 25
    assert qfd.onset_cycles(29) == 13
    assert all(qfd.onset_cycles(error) >= 2 / (4 * (error - 25) / 100) for error in qfd.ONSET_ERRORS)


def test_onset_phases_spread_over_one_quadrant():
    phases = sorted(qfd.ONSET_PHASES.values())
    assert len(phases) >= 4
    assert phases[-1] - phases[0] < 90


def test_onset_is_the_lowest_error_with_every_point_above_up():
    nets = {26: [3, 1, 2, 5], 27: [4, 4, 4, 4], 28: [2, 3, 3, 3], 30: [7, 11]}
    assert qfd.up_onset(nets) == 26
    assert qfd.up_onset(dict(reversed(list(nets.items())))) == 26


@pytest.mark.parametrize("low, high, onset", [(0, 4, 28), (4, 0, 30), (-3, 4, 28)])
def test_a_point_not_up_at_one_phase_raises_the_onset(low, high, onset):
    nets = {26: [3, 1, 2, 5], 27: [4, low, 4, 4], 28: [2, 3, 3, 3], 29: [5, 5, high, 5], 30: [7, 11]}
    assert qfd.up_onset(nets) == onset


def test_onset_is_none_when_the_top_point_is_not_up():
    assert qfd.up_onset({26: [3, 3, 3, 3], 30: [7, 0]}) is None


def test_onset_without_nets_fails():
    with pytest.raises(ValueError):
        qfd.up_onset({26: [3, 3, 3, 3], 27: [], 30: [7, 11]})


def test_start_state_holds_the_outputs_low_and_the_window_clear():
    levels = dict(re.findall(r"v\(([\w.]+)\)=\{(\d)\*vdd\}", qfd.start_state(10)))
    assert levels["qfd_up"] == "0" and levels["qfd_dn"] == "0"
    assert levels["xqfd.w2"] == "1" and levels["xqfd.h1"] == "0" and levels["xqfd.h2"] == "1"


def test_deck_loads_every_port_net_with_a_wire():
    text = qfd.deck(26, 10, 3, "net_p26_a")
    for net in ("ref", "i", "q", "i_s", "q_s", "bb_up", "qfd_up", "qfd_dn"):
        assert re.search(rf"(?m)^c\w* {net} 0 \{{cnet\}}$", text), net


def test_onset_with_an_empty_point_below_a_down_point_fails():
    with pytest.raises(ValueError):
        qfd.up_onset({26: [], 28: [0, 3, 3, 3], 30: [7, 11]})


def fake_run(failures, log_text):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        (folder / f"{name}.log").write_text(log_text if len(decks) <= failures else "")
        if len(decks) <= failures:
            raise qfd.spice.SimulationFailed("ngspice failed")
        return ""
    return run, decks


def test_a_point_that_stops_on_a_small_step_runs_again_at_the_default(tmp_path, monkeypatch):
    run, decks = fake_run(1, "doAnalyses: TRAN:  Timestep too small; time = 5.7e-08")
    monkeypatch.setattr(qfd.spice, "run", run)
    monkeypatch.setattr(qfd, "net_count", lambda folder, name: (3, 0.0))
    assert qfd.run_point(tmp_path, 30, 135, 14, "net_p30_b") == (3, 0.0)
    assert [f".options {options}" in deck for deck, options in zip(decks, (qfd.OPTIONS, qfd.RETRY_OPTIONS))] == [True, True]


@pytest.mark.parametrize("failures, log_text", [(1, "Error: no such vector"), (2, "Timestep too small")])
def test_other_failures_and_a_second_stop_still_fail(tmp_path, monkeypatch, failures, log_text):
    run, _ = fake_run(failures, log_text)
    monkeypatch.setattr(qfd.spice, "run", run)
    monkeypatch.setattr(qfd, "net_count", lambda folder, name: (3, 0.0))
    with pytest.raises(qfd.spice.SimulationFailed):
        qfd.run_point(tmp_path, 30, 135, 14, "net_p30_b")
