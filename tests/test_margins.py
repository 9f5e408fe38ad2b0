import json

import pytest

from weavelock import margins

LIMITS = """
[[corner]]
name = "typical"
[[corner]]
name = "slow"

[[spec]]
name = "overlap"
figure = "dco.overlap_pct"
min = 3
unit = "%"

[[spec]]
name = "jitter"
figure = "model.rj_ps"
max = 5
unit = "ps"
corners = ["slow"]

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 2.0
max = 4.5
unit = "MHz"

[[spec]]
name = "jitter_stretch"
figure = "loop.tie_ps"
max = 6
unit = "ps"
stretch = true
"""

COLUMNS = "row,where,value,unit,netlist\n"


def write(path, lines, header="# a test run\n"):
    path.write_text(header + COLUMNS + "".join(line + "\n" for line in lines))
    return path


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return {limit.name: limit for limit in margins.read_limits(path)}


def line(limit, one, two, corner="typical"):
    return margins.Line(limit, corner, one, two)


def test_min_row_margin_and_percent(limits):
    overlap = line(limits["overlap"], 7.5, 4.5)
    assert overlap.margin(7.5) == pytest.approx((4.5, 150.0))
    assert overlap.margin(4.5) == pytest.approx((1.5, 50.0))
    assert overlap.change == pytest.approx(-3.0)


def test_max_row_margin_and_percent(limits):
    jitter = line(limits["jitter"], 1.0, 4.0, "slow")
    assert jitter.margin(1.0) == pytest.approx((4.0, 80.0))
    assert jitter.margin(4.0) == pytest.approx((1.0, 20.0))
    assert jitter.margin(6.0)[0] == pytest.approx(-1.0)


def test_percent_of_a_negative_or_zero_bound():
    margin, bound = margins.distance(-79.5, None, -35.0)
    assert margin == pytest.approx(44.5)
    assert margins.percent(margin, bound) == pytest.approx(100 * 44.5 / 35)
    assert margins.percent(2.0, 0.0) is None


def test_a_row_that_loses_over_half_is_flagged(limits):
    falling = line(limits["overlap"], 7.0, 4.9)
    assert falling.change == pytest.approx(-2.1)
    assert falling.halved
    assert "lost over half" in falling.notes()
    assert not line(limits["overlap"], 7.0, 5.1).halved


def test_a_row_that_gains_is_not_flagged(limits):
    rising = line(limits["jitter"], 3.0, 2.0, "slow")
    assert rising.change == pytest.approx(1.0)
    assert not rising.halved
    assert rising.notes() == ""


def test_zero_margin_that_goes_negative_is_flagged(limits):
    edge = line(limits["overlap"], 3.0, 2.9)
    assert edge.halved
    assert edge.margin(2.9)[0] == pytest.approx(-0.1)
    assert edge.notes() == "lost over half"


def test_two_sided_row_takes_the_nearer_bound_in_both_orders(limits):
    near_low = line(limits["bandwidth"], 2.5, 2.5)
    near_high = line(limits["bandwidth"], 4.0, 4.0)
    assert near_low.margin(2.5) == pytest.approx((0.5, 25.0))
    assert near_high.margin(4.0) == pytest.approx((0.5, 100 * 0.5 / 4.5))
    assert margins.distance(1.5, 2.0, 4.5) == (-0.5, 2.0)
    assert margins.distance(5.0, 2.0, 4.5) == (-0.5, 4.5)


def test_worst_of_two_figures_in_both_orders(limits, tmp_path):
    for order in (("2.5", "4.4"), ("4.4", "2.5")):
        path = write(tmp_path / "values.csv", [f"bandwidth,typical,{value},MHz,schematic" for value in order])
        figures = margins.read_figures(path)
        assert margins.figure_at(figures, limits["bandwidth"], "typical") == pytest.approx(4.4)


def test_missing_figure_is_not_measured(limits, tmp_path):
    one = margins.read_figures(write(tmp_path / "one.csv", ["overlap,typical,6.0,%,schematic"]))
    two = margins.read_figures(write(tmp_path / "two.csv", ["overlap,typical,,%,schematic"]))
    lines = {(item.limit.name, item.corner): item
             for item in margins.margin_lines(limits.values(), one, two)}
    assert lines["overlap", "typical"].two is None
    assert lines["overlap", "typical"].notes() == "not measured at two wire loads"
    assert lines["overlap", "slow"].notes() == "not measured"
    text = "\n".join(margins.table([lines["overlap", "slow"]], "t"))
    assert "not measured" in text and "     - 0\n" not in text


def test_garbled_line_fails(tmp_path):
    for bad in ("overlap,typical", "overlap,typical,six,%,schematic", "overlap,typical,6,%,schematic,extra"):
        path = write(tmp_path / "values.csv", ["overlap,slow,6.0,%,schematic", bad])
        with pytest.raises(margins.MarginError):
            margins.read_figures(path)


def test_missing_file_and_wrong_columns_fail(tmp_path):
    with pytest.raises(OSError):
        margins.read_figures(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value\noverlap,typical,6\n")
    with pytest.raises(margins.MarginError):
        margins.read_figures(path)


def test_stray_row_and_wrong_unit_fail(limits, tmp_path):
    figures = margins.read_figures(write(tmp_path / "a.csv", ["jitter,typical,1.0,ps,schematic"]))
    with pytest.raises(margins.MarginError):
        margins.check_rows(limits.values(), figures, "a.csv")
    figures = margins.read_figures(write(tmp_path / "b.csv", ["jitter,slow,1.0,ns,schematic"]))
    with pytest.raises(margins.MarginError):
        margins.figure_at(figures, limits["jitter"], "slow")


def test_source_tags(limits):
    assert limits["overlap"].source == "schematic"
    assert limits["jitter"].source == "model"
    assert limits["jitter_stretch"].source == "schematic"


def test_report_fills_only_between_markers(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    one = write(tmp_path / "one.csv", ["overlap,typical,7.5,%,schematic", "jitter,slow,1.0,ps,schematic"],
                header="# run one\n")
    two = write(tmp_path / "two.csv", ["overlap,typical,4.5,%,schematic"], header="# run two\n")
    doc = tmp_path / "margins.rst"
    doc.write_text(f"Title\n=====\n\n{margins.BEGIN}\nold\n{margins.END}\n\nLater text.\n")
    assert margins.main(["--one", str(one), "--two", str(two), "--limits", str(limits), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert text.startswith("Title\n") and text.endswith("Later text.\n") and "old" not in text
    assert "run one" in text and "run two" in text
    stretch = text.index("Stretch rows")
    assert text.index("jitter_stretch") > stretch > text.index("   * - overlap")


def test_report_fails_on_a_missing_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    one = write(tmp_path / "one.csv", [])
    doc = tmp_path / "margins.rst"
    doc.write_text(f"{margins.BEGIN}\n{margins.END}\n")
    assert margins.main(["--one", str(one), "--two", str(tmp_path / "absent.csv"),
                         "--limits", str(limits), "--doc", str(doc)]) == 1


def test_save_refuses_a_run_with_the_other_wire_load(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    write(run / "spec/values.csv", ["overlap,typical,6.0,%,schematic"], header="")
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {"spice/wires1.spice": "x"}}))
    with pytest.raises(margins.MarginError):
        margins.save(run, tmp_path / "wires2.csv", "2", "signoff run")
    margins.save(run, tmp_path / "wires1.csv", "1", "signoff run")
    saved = (tmp_path / "wires1.csv").read_text().splitlines()
    assert saved[0].startswith("# generated by python3 -m weavelock.margins save: signoff run; commit ")
    assert "spice/wires1.spice" in saved[0]
    assert margins.read_figures(tmp_path / "wires1.csv").values == {("overlap", "typical"): [(6.0, "%")]}
