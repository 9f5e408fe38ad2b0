import shutil
from pathlib import Path

import pytest

from weavelock import results

CASES = Path(__file__).parent / "cases"
LIMITS = CASES / "results_limits.toml"
CONFIG = CASES / "results_config.toml"
RECORD = CASES / "results_record.csv"
HAND_RUNS = CASES / "results_hand_runs.csv"
NOISE_SUPPLY = CASES / "results_noise_supply.csv"
RUN = CASES / "results_run"


def write_readme(tmp_path, record=RECORD, hand_runs=HAND_RUNS):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "results_readme.md", readme)
    results.write(record, hand_runs, NOISE_SUPPLY, LIMITS, CONFIG, readme)
    return readme.read_text()


def table(text):
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    return {cells[0]: cells[1:] for cells in ([cell.strip() for cell in line.strip("|").split("|")]
                                              for line in lines[1:])}


# Table

def test_table_is_spliced_between_the_markers_and_keeps_the_rest(tmp_path):
    text = write_readme(tmp_path)
    assert text.startswith("# Title\n\nText before.\n\n<!-- begin generated results -->\n")
    assert text.endswith("<!-- end generated results -->\n\nText after.\n")
    assert "old table" not in text
    assert "at commit 0123abc, which ended SIGNOFF PASS" in " ".join(text.split())


def test_every_row_names_its_run(tmp_path):
    rows = table(write_readme(tmp_path))
    assert rows["overlap"] == ["at least 3%", "7.46%", "8.38%", "schematic, dco bench",
                               "`make signoff` at 0123abc"]
    assert rows["up_onset_pct"][-1] == "`make qfd-onset` at ac007d8"
    assert rows["DCO supply sensitivity, df/f over dV/V"][-1] == "`make model-noise-supply` at 9998860"
    assert all(cells[-1] for cells in rows.values())


def test_limits_stretch_and_counts(tmp_path):
    rows = table(write_readme(tmp_path))
    assert rows["bandwidth"][:3] == ["2 to 4.5 MHz", "3.32 MHz", "3.62 MHz"]
    assert rows["jitter_stretch"][0] == "at most 6 ps (stretch)"
    assert rows["chain (slow only)"][:3] == ["at most 0 cases", "", "0"]


def test_a_row_that_the_configuration_adds_shows_it_is_missing_from_the_run(tmp_path):
    rows = table(write_readme(tmp_path))
    assert rows["drift"][:3] == ["at most 100 ps", "not in this run", "not in this run"]


def test_rows_of_an_included_limits_file_not_locked_yet_are_listed(tmp_path):
    rows = table(write_readme(tmp_path))
    assert rows["bandwidth_m4"][:3] == ["2 to 4.5 MHz", "not in this run", "not in this run"]


def test_bench_figures_and_the_supply_sensitivity(tmp_path):
    rows = table(write_readme(tmp_path))
    assert rows["analog power in lock"][1:3] == ["3.54 mW", ""]
    assert rows["logic cells"][1] == "2060"
    assert "DCO supply sensitivity, df/f over dV/V" in rows
    assert "the same step" not in rows


def test_phase_step_overshoot_rows(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text(RECORD.read_text() + "model.phase_step_overshoot_ps,slow,91.73,ps\n"
                      "model.phase_step_overshoot_ps,typical,114.1,ps\n"
                      "model.phase_step_overshoot_nogear_ps,slow,2.11,ps\n")
    rows = table(write_readme(tmp_path, record=record))
    assert rows["overshoot of the 30, 50 and 100 ps reference steps, gear on"][:3] == ["", "114 ps", "91.7 ps"]
    assert rows["overshoot of the reference steps held in lock, gear off"][:3] == ["", "", "2.11 ps"]


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(results.ResultsError, match="begin generated results"):
        results.write(RECORD, HAND_RUNS, NOISE_SUPPLY, LIMITS, CONFIG, readme)


# Records

def test_record_must_name_its_run(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text("\n".join(RECORD.read_text().splitlines()[2:]) + "\n")
    with pytest.raises(results.ResultsError, match="must name the run, command"):
        results.read_record(record)


def test_record_with_a_figure_of_no_row_fails(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text(RECORD.read_text() + "overlapp,slow,8.38,%\n")
    with pytest.raises(results.ResultsError, match="overlapp"):
        write_readme(tmp_path, record=record)


def test_record_with_a_value_that_is_not_a_number_fails(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text(RECORD.read_text().replace("overlap,slow,8.38", "overlap,slow,nan"))
    with pytest.raises(results.ResultsError, match="overlap at slow"):
        results.read_record(record)


def test_hand_run_without_a_commit_fails(tmp_path):
    hand_runs = tmp_path / "hand.csv"
    hand_runs.write_text(HAND_RUNS.read_text().replace(",ac007d8,", ",,", 1))
    with pytest.raises(results.ResultsError, match="must name its commit and command"):
        results.read_hand_runs(hand_runs, ("typical", "slow"))


def test_hand_run_whose_lines_name_different_runs_fails(tmp_path):
    hand_runs = tmp_path / "hand.csv"
    text = HAND_RUNS.read_text()
    hand_runs.write_text(text[:text.rindex("ac007d8")] + "1234567,make qfd-onset\n")
    with pytest.raises(results.ResultsError, match="differ in limit, unit, source or run"):
        results.read_hand_runs(hand_runs, ("typical", "slow"))


# Saving a run

def test_save_keeps_each_row_worst_and_the_bench_figures(tmp_path):
    record = tmp_path / "record.csv"
    results.save(RUN, record, "a test run", "make signoff", LIMITS, CONFIG)
    saved = results.read_record(record)
    assert saved.header["command"] == "make signoff" and saved.header["verdict"] == "PASS"
    assert saved.header["commit"]
    assert saved.values[("jitter", "slow")] == (4.5, "ps")
    assert saved.values[("overlap", "typical")] == (7.45812, "%")
    assert ("bandwidth", "slow") not in saved.values
    assert saved.values[("loop.power_mw", "slow")] == (2.2015, "mW")
    assert saved.values[("flow.area_um2", "typical")] == (222.13, "um²")
    assert ("loop.tie_pp_ps", "typical") not in saved.values


def test_save_refuses_a_run_with_rows_the_limits_do_not_hold(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    values = run / "spec/values.csv"
    values.write_text(values.read_text() + "unknown_row,typical,1,ps,schematic\n")
    with pytest.raises(results.margins.MarginError, match="unknown_row"):
        results.save(run, tmp_path / "record.csv", "a test run", "make signoff", LIMITS, CONFIG)
