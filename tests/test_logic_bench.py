import json

import pytest

from weavelock.benches import logic
from weavelock.benches.logic import BAND, FAIL, FREQ, PHASE, RESET, TRACK
from weavelock.model.scenario import Scenario
from weavelock.spice import SimulationFailed


# per-cycle readings

def test_first_cycle_finds_the_first_set_flag_from_start():
    assert logic.first_cycle([0, 0, 1, 0, 1]) == 2
    assert logic.first_cycle([0, 0, 1, 0, 1], start=3) == 4
    assert logic.first_cycle([0, 0, 0]) == -1


@pytest.mark.parametrize("flags", [None, [], [[0, 1]], [0.5, 1.0], [0, float("nan")]])
def test_first_cycle_refuses_garbled_flags(flags):
    with pytest.raises(ValueError):
        logic.first_cycle(flags)


def test_first_cycle_refuses_a_negative_start():
    with pytest.raises(ValueError):
        logic.first_cycle([0, 1], start=-1)


def test_visits_are_inclusive_stretches():
    state = [RESET, BAND, BAND, FREQ, FREQ, FREQ, BAND, TRACK]
    assert logic.visits(state, FREQ) == [(3, 5)]
    assert logic.visits(state, BAND) == [(1, 2), (6, 6)]
    assert logic.visits(state, FAIL) == []


def test_returns_to_band_skip_the_start_from_reset():
    state = [RESET, BAND, FREQ, PHASE, TRACK, BAND, FREQ, PHASE, TRACK, BAND, RESET, BAND]
    assert logic.returns_to_band(state) == 2


@pytest.mark.parametrize("decisions, longest", [([1, 1, 0, 0, 0, 1], 3), ([0, 0, 0, 1, 1], 3), ([1, 1, 1, 1, 0], 4)])
def test_longest_run_in_either_order(decisions, longest):
    assert logic.longest_run(decisions) == longest


def test_longest_run_counts_only_inside_the_mask():
    assert logic.longest_run([1, 1, 1, 1, 0, 0], mask=[0, 0, 1, 1, 1, 1]) == 2


def test_longest_run_refuses_a_short_mask():
    with pytest.raises(ValueError):
        logic.longest_run([1, 1, 0], mask=[1, 1])


def test_track_entry_jump_is_measured_across_the_change_only():
    state = [PHASE, PHASE, PHASE, TRACK, TRACK]
    fine = [532, 468, 533, 501, 520]
    assert logic.track_entry_jumps(state, fine) == [32]
    assert logic.track_entry_jumps(state[::-1], fine[::-1]) == []


def test_frequency_error_sign_and_scale():
    f_dco = [5.0e9, 5.01e9, 4.95e9]
    assert logic.frequency_error(f_dco, 1, 5.0e9) == pytest.approx(0.002)
    assert logic.frequency_error(f_dco, 2, 5.0e9) == pytest.approx(-0.01)
    assert logic.frequency_error([10.0e9], 0, 5.0e9) == pytest.approx(1.0)


@pytest.mark.parametrize("cycle", [-1, 3])
def test_frequency_error_refuses_a_cycle_outside_the_trace(cycle):
    with pytest.raises(ValueError):
        logic.frequency_error([5e9, 5e9, 5e9], cycle, 5e9)


# band hops and the gear

def test_hops_are_band_changes_between_track_cycles():
    state = [PHASE, PHASE, TRACK, TRACK, TRACK, TRACK, TRACK, BAND, BAND]
    band = [36, 37, 37, 37, 38, 38, 37, 37, 12]
    assert logic.hops(state, band) == [(4, 1), (6, -1)]


def test_a_band_change_into_track_is_not_a_hop():
    assert logic.hops([PHASE, TRACK, TRACK], [36, 37, 37]) == []


def test_step_t63_counts_from_the_step_once_the_error_shows_it():
    error = [0.0, 0.0, 0.0, 20.0, 15.0, 10.0, 7.0, 3.0]
    assert logic.step_t63(error, 2, 20.0) == 4
    assert logic.step_t63([-value for value in error], 2, 20.0) == 4


def test_step_t63_is_minus_one_without_the_step_or_without_recovery():
    assert logic.step_t63([0.0, 1.0, 2.0, 1.0], 1, 20.0) == -1
    assert logic.step_t63([0.0, 20.0, 19.0, 18.0], 1, 20.0) == -1


@pytest.mark.parametrize("at", [-1, 4])
def test_step_t63_refuses_a_step_outside_the_record(at):
    with pytest.raises(ValueError):
        logic.step_t63([0.0, 20.0, 5.0, 1.0], at, 20.0)


def test_peak_to_peak_and_its_refusals():
    assert logic.peak_to_peak([1.0, -2.5, 0.5]) == pytest.approx(3.5)
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(ValueError):
            logic.peak_to_peak(values)


def test_hop_register_fields():
    assert logic.hop_word(205) == 0x0CCD
    assert logic.hop_word(205, gear_enable=False) == 0x04CD
    assert logic.hop_word(1023, hop_enable=False) == 0x0BFF
    assert logic.hop_status(0x0CCD) == (205, 3)
    assert logic.hop_status(63 << 10 | 1) == (1, 63)


@pytest.mark.parametrize("step", [-1, 1024])
def test_hop_word_refuses_a_step_that_does_not_fit(step):
    with pytest.raises(ValueError):
        logic.hop_word(step)


def test_ramp_event_moves_the_frequency_every_cycle_until_stopped():
    from weavelock.model.analog import Analog
    from weavelock.model.params import Params
    from weavelock.model.scenario import Event

    params = Params.load(logic.PARAMETER_FILES["typical"])
    analog = Analog(params, Scenario("ramp", cycles=4))
    analog.ramp_frequency(1e-3)
    for _ in range(3):
        analog.cycle(0, 37, 433, 5)
    assert analog.scale == pytest.approx(1.001 ** 3)
    analog.ramp_frequency(0.0)
    analog.cycle(0, 37, 433, 5)
    assert analog.scale == pytest.approx(1.001 ** 3)
    assert Event(3, "freq_ramp", -2e-6).kind == "freq_ramp"


def test_scenario_carries_the_band_step_strap():
    assert Scenario("strap").cal_band_step == 205
    with pytest.raises(ValueError):
        Scenario("strap", cal_band_step=1024)


# FREQ stride schedule

def freq_trace(steps, tail, exit_event=None, start=512):
    """BAND for two cycles, then FREQ with one fine step at each given cycle (counted from the FREQ
    entry), tail cycles after the last one, and PHASE. exit_event puts an up (+1) or down (-1) on the
    last FREQ cycle."""
    length = (max(cycle for cycle, _ in steps) if steps else 0) + tail + 1
    state = [BAND, BAND] + [FREQ] * length + [PHASE, PHASE]
    fine = [start] * len(state)
    qfd_up = [0] * len(state)
    qfd_dn = [0] * len(state)
    code = start
    for cycle, size in steps:
        code += size
        for index in range(2 + cycle, len(state)):
            fine[index] = code
        event = 2 + cycle - 1
        (qfd_up if size > 0 else qfd_dn)[event] = 1
    if exit_event:
        (qfd_up if exit_event > 0 else qfd_dn)[2 + length - 1] = 1
    return state, fine, qfd_up, qfd_dn


def test_schedule_with_halving_and_a_reversal_exit_passes():
    steps = [(3, 64), (6, 64), (9, -32), (12, -32), (15, 16)]
    schedule = logic.freq_schedule(*freq_trace(steps, tail=4, exit_event=-1))
    assert len(schedule) == 1
    assert [size for _, size, _ in schedule[0]["steps"]] == [64, 64, -32, -32, 16]
    assert schedule[0]["exit"] == "reversal"
    assert logic.schedule_faults(schedule[0]) == []


def test_schedule_left_after_96_quiet_cycles_passes():
    visit = logic.freq_schedule(*freq_trace([(3, -64), (6, 32)], tail=95))[0]
    assert visit["exit"] == "quiet"
    assert logic.schedule_faults(visit) == []


@pytest.mark.parametrize("tail", [94, 96])
def test_quiet_exit_is_exactly_96_cycles(tail):
    visit = logic.freq_schedule(*freq_trace([(3, 64)], tail=tail))[0]
    assert visit["exit"] == "early"
    assert logic.schedule_faults(visit)


def test_reversal_exit_needs_stride_16():
    visit = logic.freq_schedule(*freq_trace([(3, 64), (6, -32)], tail=4, exit_event=1))[0]
    assert visit["exit"] == "early"


def test_reversal_exit_needs_an_event_against_the_last_step():
    visit = logic.freq_schedule(*freq_trace([(3, 64), (6, -32), (9, 16)], tail=4, exit_event=1))[0]
    assert visit["exit"] == "early"


def test_reversal_inside_blanking_is_not_an_exit():
    visit = logic.freq_schedule(*freq_trace([(3, 64), (6, -32), (9, 16)], tail=1, exit_event=-1))[0]
    assert visit["exit"] == "early"


@pytest.mark.parametrize("steps", [
    [(3, 64), (6, -64)],          # reversal without halving
    [(3, 64), (6, 32)],           # halving without a reversal
    [(3, 32)],                    # first stride not 64
    [(3, -64), (6, 32), (9, -16), (12, 16)],  # step after a reversal at 16
])
def test_broken_schedules_are_caught(steps):
    visit = logic.freq_schedule(*freq_trace(steps, tail=95))[0]
    assert logic.schedule_faults(visit)


def test_a_step_cut_short_at_a_rail_keeps_the_stride():
    visit = logic.freq_schedule(*freq_trace([(3, -64), (6, -10)], tail=95, start=74))[0]
    assert logic.schedule_faults(visit) == []
    visit = logic.freq_schedule(*freq_trace([(3, 64), (6, 10)], tail=95, start=949))[0]
    assert logic.schedule_faults(visit) == []
    visit = logic.freq_schedule(*freq_trace([(3, -64), (6, -10)], tail=95, start=84))[0]
    assert logic.schedule_faults(visit)


def test_freq_left_for_fail_is_a_fault():
    state, fine, qfd_up, qfd_dn = freq_trace([(3, 64)], tail=10)
    state[-2:] = [FAIL, FAIL]
    visit = logic.freq_schedule(state, fine, qfd_up, qfd_dn)[0]
    assert visit["exit"] == "fail"
    assert logic.schedule_faults(visit)


def test_schedule_refuses_unequal_lengths():
    state, fine, qfd_up, qfd_dn = freq_trace([(3, 64)], tail=95)
    with pytest.raises(ValueError):
        logic.freq_schedule(state, fine[:-1], qfd_up, qfd_dn)


# results of the cocotb run

def write_results(path, planned, cases):
    path.write_text(json.dumps({"planned": planned, "cases": cases}))
    return path


def record(name, *passed, error=None):
    return {"name": name, "checks": [{"name": f"check {index}", "passed": value} for index, value in enumerate(passed)],
            "note": "", "error": error}


def test_summary_counts_every_failed_check(tmp_path):
    path = write_results(tmp_path / "r.json", ["a", "b", "c"],
                         [record("a", True, True), record("b", False, True, False), record("c", False)])
    lines = logic.summary(logic.read_results(path))
    assert lines[-3:] == ["failed_checks = 3", "listed_misses = 0", "cases_run = 3"]
    assert lines[0].startswith("pass a")
    assert lines[1].startswith("miss b") and "check 0" in lines[1] and "check 2" in lines[1]
    assert all("=" not in line for line in lines[:-3])


def test_listed_case_misses_are_counted_apart(tmp_path):
    path = write_results(tmp_path / "r.json", ["a", "b", "c"],
                         [record("a", True), record("b", False, True, False), record("c", False)])
    lines = logic.summary(logic.read_results(path), {"b", "a"})
    assert lines[-3:] == ["failed_checks = 1", "listed_misses = 2", "cases_run = 3"]
    assert lines[0].startswith("pass a") and "remove its row" in lines[0]
    assert lines[1].startswith("listed miss b")
    assert lines[2].startswith("miss c")


def test_listed_cases_come_from_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nci_time    over\nlogic_case_freq_schedule_seen  no reversal exit\n"
                       "weavelock:spec:x  reason\n")
    assert logic.listed_cases(pending) == {"freq_schedule_seen"}


def test_results_keep_the_planned_order(tmp_path):
    path = write_results(tmp_path / "r.json", ["b", "a"], [record("a", True), record("b", False)])
    assert [case["name"] for case in logic.read_results(path)] == ["b", "a"]


def test_unfinished_case_fails_the_bench(tmp_path):
    path = write_results(tmp_path / "r.json", ["a", "b"], [record("a", True)])
    with pytest.raises(SimulationFailed, match="b"):
        logic.read_results(path)


def test_crashed_case_fails_the_bench(tmp_path):
    path = write_results(tmp_path / "r.json", ["a"], [record("a", True, error="ValueError: band 64")])
    with pytest.raises(SimulationFailed, match="crashed"):
        logic.read_results(path)


def test_case_without_checks_fails_the_bench(tmp_path):
    path = write_results(tmp_path / "r.json", ["a"], [record("a")])
    with pytest.raises(SimulationFailed):
        logic.read_results(path)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"planned": ["a"]}', '{"planned": [], "cases": []}'])
def test_garbled_results_fail_the_bench(tmp_path, text):
    path = tmp_path / "r.json"
    path.write_text(text)
    with pytest.raises(SimulationFailed):
        logic.read_results(path)


def test_missing_results_fail_the_bench(tmp_path):
    with pytest.raises(SimulationFailed):
        logic.read_results(tmp_path / "none.json")


def test_missing_parameter_files_fail_before_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_BENCH_PARAMETERS", str(tmp_path))
    with pytest.raises(SimulationFailed, match="model_params_typical"):
        logic.simulate(tmp_path)


def test_a_missing_slow_parameter_file_fails_the_bench(tmp_path, monkeypatch):
    for corner in ("typical", "fast"):
        (tmp_path / f"model_params_{corner}.json").write_text("{}")
    monkeypatch.setenv("LOGIC_BENCH_PARAMETERS", str(tmp_path))
    with pytest.raises(SimulationFailed, match="model_params_slow") as failure:
        logic.simulate(tmp_path)
    assert "model_params_typical" not in str(failure.value)
