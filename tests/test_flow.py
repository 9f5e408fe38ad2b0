import json

import pytest

from weavelock.benches import flow

SLOW_REPORT = """corner = slow
setup_slack_ns = 0.2420
hold_slack_ns = 0.0381
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 314.
Viol/Layer          M1     M2
Metal Spacing        3     41
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 42.
[INFO DRT-0195] Start 5th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0198] Complete detail routing.
Total wire length = 5058 um.
"""


def test_report_known_answer():
    figures = flow.read_report(SLOW_REPORT, "slow")
    assert figures == {"setup_slack_ns": pytest.approx(0.242), "hold_slack_ns": pytest.approx(0.0381)}
    assert flow.worst_slack(figures) == pytest.approx(0.0381)


def test_worst_slack_in_both_orders():
    assert flow.worst_slack({"setup_slack_ns": -0.5, "hold_slack_ns": 0.02}) == -0.5
    assert flow.worst_slack({"setup_slack_ns": 0.02, "hold_slack_ns": -0.5}) == -0.5


def test_report_with_power():
    text = "corner = typical\nsetup_slack_ns = 1.5\nhold_slack_ns = 0.04\npower_mw = 0.0123\n"
    assert flow.read_report(text, "typical", power=True)["power_mw"] == pytest.approx(0.0123)


@pytest.mark.parametrize("text, corner, power", [
    (SLOW_REPORT, "fast", False),
    (SLOW_REPORT.replace("hold_slack_ns = 0.0381\n", ""), "slow", False),
    (SLOW_REPORT.replace("0.2420", "INF"), "slow", False),
    (SLOW_REPORT.replace("0.2420", "1000000000000000000000000000000000000000.0000"), "slow", False),
    (SLOW_REPORT.replace("0.2420", "0.24 ns"), "slow", False),
    (SLOW_REPORT + "Error: report_checks failed\n", "slow", False),
    (SLOW_REPORT + "hold_slack_ns = 0.5\n", "slow", False),
    (SLOW_REPORT, "slow", True),
    ("", "slow", False),
])
def test_report_garbled_or_incomplete_fails(text, corner, power):
    with pytest.raises(ValueError):
        flow.read_report(text, corner, power)


def test_route_count_is_the_last_before_completion():
    assert flow.route_violations(ROUTE_LOG) == 7
    reordered = ROUTE_LOG.replace("= 314.", "= 0.").replace("= 7.", "= 314.")
    assert flow.route_violations(reordered) == 314


@pytest.mark.parametrize("log", [
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.replace("= 7.", "= seven."),
])
def test_route_log_without_count_fails(log):
    with pytest.raises(ValueError):
        flow.route_violations(log)


def test_cell_metrics_known_answer():
    text = json.dumps({flow.CELLS_KEY: 1987, flow.AREA_KEY: 218.846, "finish__power__total": 3e-4})
    assert flow.cell_metrics(text) == (1987, pytest.approx(218.846))


@pytest.mark.parametrize("text", [
    json.dumps({flow.CELLS_KEY: 1987}),
    json.dumps({flow.CELLS_KEY: "many", flow.AREA_KEY: 218.8}),
    json.dumps({flow.CELLS_KEY: 0, flow.AREA_KEY: 0}),
    json.dumps([1987, 218.8]),
    "{truncated",
])
def test_cell_metrics_garbled_fails(text):
    with pytest.raises(ValueError):
        flow.cell_metrics(text)


def test_threads_follow_signoff(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert flow.threads() == 3
    monkeypatch.delenv("OMP_NUM_THREADS")
    assert flow.threads() == 1


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_threads_refuse_a_bad_count(monkeypatch, text):
    monkeypatch.setenv("OMP_NUM_THREADS", text)
    with pytest.raises(flow.SimulationFailed):
        flow.threads()


def test_flow_home_is_the_installed_flow(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow._flow_home() == tmp_path


@pytest.mark.parametrize("home", [None, "", "missing", "empty"])
def test_flow_home_unset_or_wrong_fails(tmp_path, monkeypatch, home):
    if home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    elif home == "":
        monkeypatch.setenv("FLOW_HOME", "")
    else:
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("FLOW_HOME", str(tmp_path / home))
    with pytest.raises(flow.SimulationFailed, match="FLOW_HOME"):
        flow._flow_home()


def test_bench_stops_before_any_work_without_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(flow.SimulationFailed, match="FLOW_HOME"):
        flow.main()
    assert not (tmp_path / "build").exists() and not (tmp_path / "run").exists()


def _printed_lists(tmp_path, names):
    files = {}
    for corner, name in flow.LIBRARIES.items():
        files[corner] = [tmp_path / f"{corner}_{index}.lib" for index in range(2)]
        for path in files[corner]:
            path.write_text("library")
    lines = [f"{flow.LIBRARIES[corner]}: {' '.join(map(str, files[corner]))}" for corner in names]
    return files, "\n".join(["make: entering", *lines, ""])


def test_libraries_from_one_make_call(tmp_path, monkeypatch):
    files, text = _printed_lists(tmp_path, flow.LIBRARIES)
    calls = []
    monkeypatch.setattr(flow, "_make", lambda *arguments, **options: calls.append(arguments) or text)
    found = flow.libraries(tmp_path, tmp_path)
    assert len(calls) == 1
    assert found == {corner: [str(path) for path in paths] for corner, paths in files.items()}
    assert found["slow"] != found["fast"]


def test_libraries_refuse_a_missing_list_or_file(tmp_path, monkeypatch):
    _, text = _printed_lists(tmp_path, ("slow", "typical"))
    monkeypatch.setattr(flow, "_make", lambda *arguments, **options: text)
    with pytest.raises(flow.SimulationFailed):
        flow.libraries(tmp_path, tmp_path)

    _, text = _printed_lists(tmp_path, flow.LIBRARIES)
    (tmp_path / "fast_1.lib").unlink()
    monkeypatch.setattr(flow, "_make", lambda *arguments, **options: text)
    with pytest.raises(flow.SimulationFailed):
        flow.libraries(tmp_path, tmp_path)


def flow_tree(tmp_path):
    config = tmp_path / "flow" / "config.mk"
    config.parent.mkdir()
    config.write_text("export VERILOG_FILES = $(FLOW_DIR)/../rtl/logic.sv\nexport SDC_FILE = $(FLOW_DIR)/constraint.sdc\n")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "logic.sv").write_text("module logic; endmodule\n")
    (tmp_path / "flow" / "constraint.sdc").write_text("create_clock -period 4000 clk\n")
    home = tmp_path / "orfs"
    (home / "platforms" / "asap7").mkdir(parents=True)
    (home / "Makefile").write_text("all:\n")
    (home / "platforms" / "asap7" / "config.mk").write_text("export PLATFORM = asap7\n")
    return config, home


def test_flow_inputs_are_the_files_config_names(tmp_path):
    config, _ = flow_tree(tmp_path)
    assert [path.name for path in flow.flow_inputs(config)] == ["config.mk", "logic.sv", "constraint.sdc"]
    config.write_text("export PLATFORM = asap7\n")
    with pytest.raises(flow.SimulationFailed):
        flow.flow_inputs(config)


@pytest.mark.parametrize("changed", ["rtl/logic.sv", "flow/constraint.sdc", "flow/config.mk", "orfs/Makefile",
                                     "orfs/platforms/asap7/config.mk"])
def test_inputs_key_follows_every_input(tmp_path, changed):
    config, home = flow_tree(tmp_path)
    key = flow.inputs_key(home, config)
    assert flow.inputs_key(home, config) == key
    path = tmp_path / changed
    path.write_text(path.read_text() + "# one more line\n")
    assert flow.inputs_key(home, config) != key


def test_inputs_key_of_a_missing_input_fails(tmp_path):
    config, home = flow_tree(tmp_path)
    (tmp_path / "flow" / "constraint.sdc").unlink()
    with pytest.raises(flow.SimulationFailed):
        flow.inputs_key(home, config)
