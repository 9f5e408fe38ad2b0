import math
import re

import pytest

from weavelock.benches import qfd


def test_point_names_carry_sign_and_phase():
    assert qfd.point_name(-30, "a") == "net_m30_a"
    assert qfd.point_name(25) == "net_p25"


@pytest.mark.parametrize("error, cycles", [(2, 19), (5, 8), (10, 6), (15, 5), (20, 4), (25, 3)])
def test_sign_windows(error, cycles):
    assert qfd.sign_cycles(error) == qfd.sign_cycles(-error) == cycles


def steps_from_the_sign_phase(error, cycles):
    quadrants = [qfd.sign_quadrant(error, sample) for sample in range(cycles + 2)]
    return sum(1 for before, after in zip(quadrants, quadrants[1:]) if before != after)


@pytest.mark.parametrize("error", qfd.SIGN_ERRORS)
def test_sign_windows_keep_every_step_of_the_window_for_any_phase(error):
    any_phase = math.ceil(qfd.SIGN_STEPS / (4 * abs(error) / 100)) + 1
    assert qfd.sign_cycles(error) <= any_phase
    assert steps_from_the_sign_phase(error, qfd.sign_cycles(error)) == steps_from_the_sign_phase(error, any_phase)
    assert steps_from_the_sign_phase(error, qfd.sign_cycles(error)) >= qfd.SIGN_STEPS


@pytest.mark.parametrize("error, samples", [(2, [0, 0, 0, 0, 0, 0, 0, 1]), (-2, [0, 0, 0, 0, 0, 0, 0, -1]),
                                            (25, [0, 1, 2, 3, 4]), (-25, [0, -1, -2, -3, -4])])
def test_sign_quadrant_moves_the_way_of_the_error(error, samples):
    assert [qfd.sign_quadrant(error, sample) for sample in range(len(samples))] == samples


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


def deck_step(deck):
    options = re.search(r"(?m)^\.options (.*)$", deck)[1]
    max_step = float(re.search(r"(?m)^\.tran 1p \S+ 0 (\S+) uic$", deck)[1])
    return qfd.Step(options, max_step)


@pytest.mark.parametrize("failures", [0, 1, 2])
def test_a_point_that_stops_on_a_small_step_runs_again_one_step_finer(tmp_path, monkeypatch, failures):
    run, decks = fake_run(failures, "doAnalyses: TRAN:  Timestep too small; time = 5.7e-08")
    monkeypatch.setattr(qfd.spice, "run", run)
    monkeypatch.setattr(qfd, "net_count", lambda folder, name: (3, 0.0))
    assert qfd.run_point(tmp_path, qfd.Point(30, 135, 14, "net_p30_b")) == (3, 0.0)
    assert [deck_step(deck) for deck in decks] == list(qfd.STEPS[:failures + 1])


def test_steps_get_finer():
    assert [step.max_step for step in qfd.STEPS] == sorted((step.max_step for step in qfd.STEPS), reverse=True)
    assert len(set(qfd.STEPS)) == len(qfd.STEPS)


@pytest.mark.parametrize("failures, log_text", [(1, "Error: no such vector"), (3, "Timestep too small")])
def test_other_failures_and_a_second_stop_still_fail(tmp_path, monkeypatch, failures, log_text):
    run, _ = fake_run(failures, log_text)
    monkeypatch.setattr(qfd.spice, "run", run)
    monkeypatch.setattr(qfd, "net_count", lambda folder, name: (3, 0.0))
    with pytest.raises(qfd.spice.SimulationFailed):
        qfd.run_point(tmp_path, qfd.Point(30, 135, 14, "net_p30_b"))


@pytest.mark.parametrize("step", qfd.STEPS)
def test_deck_takes_the_step_asked_for(step):
    text = qfd.deck(40, 10, 8, "net_p40_a", step)
    assert f"\n.options {step.options}\n" in text
    assert re.search(r"(?m)^\.tran 1p \S+ 0 (\S+) uic$", text)[1] == f"{step.max_step:g}"


def test_every_point_runs_once_and_comes_back_under_its_name(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(qfd, "run_point", lambda folder, point: runs.append(point.name) or (point.error, 0.0))
    points = [qfd.Point(30, 10, 14, "net_p30_a"), qfd.Point(-60, 135, 8, "net_m60_b")]
    assert qfd.run_points(tmp_path, points, 2) == {"net_p30_a": (30, 0.0), "net_m60_b": (-60, 0.0)}
    assert sorted(runs) == ["net_m60_b", "net_p30_a"]


@pytest.mark.parametrize("error, step", [(-60, 160), (-30, 280), (30, 120), (75, 300), (100, 0), (125, 100), (150, 200)])
def test_quadrant_step_in_hundredths(error, step):
    assert qfd.quadrant_step(error) == step


@pytest.mark.parametrize("error, cycles", [(-60, 8), (-50, 8), (-40, 8), (-30, 8), (30, 14), (40, 8), (50, 8),
                                           (75, 8), (100, 14), (125, 14), (150, 8)])
def test_far_points_keep_the_long_window_where_the_first_up_can_come_late(error, cycles):
    assert qfd.far_cycles(error) == cycles


@pytest.mark.parametrize("error, tags", [(-60, "ab"), (-50, "a"), (-40, "a"), (-30, "a"), (30, "ab"), (40, "ab"),
                                         (50, "a"), (75, "a"), (100, "ab"), (125, "ab"), (150, "a")])
def test_far_points_drop_phase_b_only_where_every_step_reads_up(error, tags):
    assert "".join(qfd.far_phases(error)) == tags


def test_grid_holds_every_error_of_both_rows_and_no_onset_point():
    errors = {point.error for point in qfd.grid_points()}
    assert errors == set(qfd.SIGN_ERRORS) | set(qfd.FAR_ERRORS)
    assert not errors & set(qfd.ONSET_ERRORS)
    names = [point.name for point in qfd.grid_points()]
    assert len(names) == len(set(names)) == 28


def test_onset_grid_reads_every_phase_up_to_the_top():
    points = qfd.onset_points()
    assert sorted({point.error for point in points}) == [27, 28, 29, 30]
    assert [point.cycles for point in points if point.error == 30] == [qfd.FAR_CYCLES] * 2
    assert len(points) == 4 * 3 + 2


def test_sweep_covers_only_the_one_phase_points_and_not_phase_a():
    points = qfd.sweep_points()
    assert {point.error for point in points} == {-50, -40, -30, 50, 75, 150}
    assert qfd.FAR_PHASES["a"] not in {point.phase for point in points}


def test_onset_line_prints_the_onset():
    assert qfd.onset_line({27: [4, -2, 0, 0], 28: [6, 4, 6, 8], 29: [4, 6, 10, 14], 30: [7, 11]}) == "up_onset_pct = 28"


def test_no_onset_in_the_range_prints_no_figure_and_fails(tmp_path, monkeypatch, capsys):
    nets = {"net_p27": 4, "net_p28": 3, "net_p29": 5, "net_p30_a": 7, "net_p30_b": 0}
    monkeypatch.setattr(qfd.spice, "run_folder", lambda bench: tmp_path)
    monkeypatch.setattr(qfd, "run_points", lambda folder, points, workers: {
        point.name: (nets[point.name[:7]] if point.error < 30 else nets[point.name], 0.0) for point in points})
    monkeypatch.setattr(qfd.sys, "argv", ["qfd", "--grid", "onset"])
    with pytest.raises(SystemExit) as stop:
        qfd.spice.bench_entry(qfd.main, "qfd bench")
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert "up_onset_pct" not in out
    assert "no up onset up to +30%" in err


# row figures

SIGN_TABLE = {-25: 4, -20: 4, -15: 4, -10: 3, -5: 2, -2: 2, 2: -2, 5: -2, 10: -3, 15: -4, 20: -4, 25: -4}
FAR_TABLE = {"net_m60_a": 7, "net_m60_b": 9, "net_m50_a": 9, "net_m40_a": 9, "net_m30_a": 9, "net_p30_a": 7,
             "net_p30_b": 11, "net_p40_a": 7, "net_p40_b": 9, "net_p50_a": 9, "net_p75_a": 9, "net_p100_a": 10,
             "net_p100_b": 10, "net_p125_a": 5, "net_p125_b": 5, "net_p150_a": 9}


def table_nets(**changes):
    nets = {qfd.point_name(error): net for error, net in SIGN_TABLE.items()} | FAR_TABLE
    return nets | changes


def test_table_nets_hold_exactly_the_grid():
    assert set(table_nets()) == {point.name for point in qfd.grid_points()}


def test_sign_figure_of_the_measured_table():
    assert qfd.sign_net_min(table_nets()) == 2


def test_swapped_detector_outputs_give_a_negative_sign_figure():
    swapped = {name: -net for name, net in table_nets().items()}
    assert qfd.sign_net_min(swapped) == -4


@pytest.mark.parametrize("name, net, figure", [("net_p10", 3, -3), ("net_m10", -3, -3), ("net_p2", 0, 0)])
def test_one_sign_point_the_wrong_way_sets_the_sign_figure(name, net, figure):
    assert qfd.sign_net_min(table_nets(**{name: net})) == figure


@pytest.mark.parametrize("low, high", [("net_m25", "net_p25"), ("net_p25", "net_m25")])
def test_sign_figure_is_the_least_from_either_side(low, high):
    changes = {low: 1 if low.startswith("net_m") else -1, high: 6 if high.startswith("net_m") else -6}
    nets = table_nets(**changes)
    assert qfd.sign_net_min(nets) == 1
    assert qfd.sign_net_min(dict(reversed(list(nets.items())))) == 1


def test_sign_figure_ignores_the_far_points():
    assert qfd.sign_net_min(table_nets(net_p30_a=-9, net_m60_b=-9)) == 2


def test_far_figure_of_the_measured_table():
    assert qfd.far_net_up_min(table_nets()) == 5


@pytest.mark.parametrize("low, high", [("net_p125_a", "net_p125_b"), ("net_p125_b", "net_p125_a"),
                                       ("net_m60_a", "net_p150_a"), ("net_p150_a", "net_m60_a")])
def test_far_figure_is_the_least_over_points_and_phases(low, high):
    nets = table_nets(**{low: 2, high: 12})
    assert qfd.far_net_up_min(nets) == 2
    assert qfd.far_net_up_min(dict(reversed(list(nets.items())))) == 2


def test_a_far_point_reading_down_gives_a_negative_far_figure():
    assert qfd.far_net_up_min(table_nets(net_m30_a=-9)) == -9


def test_far_figure_ignores_the_sign_points():
    assert qfd.far_net_up_min(table_nets(net_p25=-8, net_m2=-8)) == 5


@pytest.mark.parametrize("figure, name", [(qfd.sign_net_min, "net_p5"), (qfd.far_net_up_min, "net_p125_b")])
@pytest.mark.parametrize("net", [None, "2", 2.5, True, float("nan")])
def test_a_garbled_net_fails(figure, name, net):
    with pytest.raises(ValueError, match=name):
        figure(table_nets(**{name: net}))


@pytest.mark.parametrize("figure, name", [(qfd.sign_net_min, "net_m2"), (qfd.sign_net_min, "net_p25"),
                                          (qfd.far_net_up_min, "net_m60_b"), (qfd.far_net_up_min, "net_p150_a")])
def test_a_missing_point_fails(figure, name):
    nets = table_nets()
    del nets[name]
    with pytest.raises(ValueError, match=name):
        figure(nets)


def test_the_rows_grid_prints_both_figures(tmp_path, monkeypatch, capsys):
    nets = table_nets(net_p15=-1, net_p100_b=3)
    monkeypatch.setattr(qfd.spice, "run_folder", lambda bench: tmp_path)
    monkeypatch.setattr(qfd, "run_points", lambda folder, points, workers: {
        point.name: (nets[point.name], 0.002) for point in points})
    monkeypatch.setattr(qfd.sys, "argv", ["qfd"])
    qfd.main()
    out = capsys.readouterr().out
    assert "\nsign_net_min = 1\n" in out
    assert "\nfar_net_up_min = 3\n" in out
    assert "\npower_mw = 0.0020\n" in out


@pytest.mark.parametrize("cycles", [3, 8, 14, 26])
def test_a_run_reads_one_edge_more_than_its_cycles_and_ends_just_after_the_last(cycles):
    stop = float(re.search(r"(?m)^\.tran 1p (\S+) ", qfd.deck(-2, 45, cycles, "net_m2"))[1])
    edges = [qfd.FIRST_EDGE + k * qfd.PERIOD for k in range(cycles + 10)]
    read = [edge for edge in edges[qfd.SKIP_CYCLES:] if edge + qfd.EDGE < stop]
    assert len(read) == cycles + 1
    assert stop - read[-1] == pytest.approx(qfd.TAIL)
    assert qfd.EDGE < qfd.TAIL < qfd.PERIOD / 2
