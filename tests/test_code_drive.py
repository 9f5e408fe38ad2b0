import gzip
import os
import re
from pathlib import Path

import numpy as np
import pytest

from weavelock import spice

LIBERTY = "platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_{}_nldm_220122.lib.gz"
CELL = "BUFx2_ASAP7_75t_R"
PROCESS = {"typical": "TT", "slow": "SS", "fast": "FF"}


@pytest.fixture
def corner(monkeypatch):
    def choose(name):
        monkeypatch.setenv("SIGNOFF_CORNER", name)
    return choose


def test_static_source_goes_through_the_cells_resistance(corner):
    corner("slow")
    source, resistor = spice.code_source("band0", "{vdd}").split("\n")
    assert source == "vband0 band0_source 0 {vdd}"
    assert resistor == f"rband0 band0_source band0 {spice.CODE_DRIVE['slow']['ohms']}"


def test_step_takes_the_cells_ramp(corner):
    corner("typical")
    source = spice.code_source("fine3", "{vdd}", before=0, at=2e-9).split("\n")[0]
    times = [float(word) for word in re.findall(r"pwl\((.*)\)", source)[0].split()[::2]]
    assert times[1] == pytest.approx(2e-9)
    assert times[2] - times[1] == pytest.approx(spice.CODE_DRIVE["typical"]["ramp"], rel=1e-4)


def test_node_driven_input_is_the_resistor_alone(corner):
    corner("fast")
    assert spice.code_source("m1", driven_from="m1_drive") == f"rm1 m1_drive m1 {spice.CODE_DRIVE['fast']['ohms']}"


@pytest.mark.parametrize("arguments", [dict(), dict(level="{vdd}", driven_from="x"), dict(level="1", at=1e-9)])
def test_incomplete_or_mixed_requests_fail(corner, arguments):
    corner("typical")
    with pytest.raises(ValueError):
        spice.code_source("band1", **arguments)


def test_corner_without_a_liberty_fails(corner):
    corner("slow_cold")
    with pytest.raises(spice.SimulationFailed):
        spice.code_source("band1", "0")


def liberty_tables(process):
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / LIBERTY.format(process)
    with gzip.open(path, "rt") as file:
        text = file.read()
    start = text.index(f"cell ({CELL})")
    cell = text[start:text.index("cell (", start + 1)]
    tables = {}
    for name in ("cell_rise", "rise_transition"):
        match = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);\s*values \(([^;]+)\);", cell)
        slews = np.array(match[1].split(","), float)
        loads = np.array(match[2].split(","), float)
        values = np.array([row.split(",") for row in re.findall(r"\"([^\"]+)\"", match[3])], float)
        tables[name] = (slews, loads, values)
    return tables


@pytest.mark.parametrize("name", ["typical", "slow", "fast"])
def test_drive_matches_the_flows_liberty(name):
    """Recomputes CODE_DRIVE from the Liberty of the flow's output cell; a missing library fails."""
    tables = liberty_tables(PROCESS[name])
    slews, loads, delay = tables["cell_rise"]
    row = list(slews).index(20.0)
    low, high = list(loads).index(11.52), list(loads).index(46.08)
    ohms = (delay[row, high] - delay[row, low]) / (loads[high] - loads[low]) / np.log(2) * 1e3
    _, loads, transition = tables["rise_transition"]
    intrinsic = 2 * transition[row, 0] - transition[row, 1]
    assert spice.CODE_DRIVE[name]["ohms"] == pytest.approx(ohms, rel=2e-3)
    assert spice.CODE_DRIVE[name]["ramp"] == pytest.approx(intrinsic * 1e-12 / 0.8, rel=2e-3)
