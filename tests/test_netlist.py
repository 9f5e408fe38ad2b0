from pathlib import Path

import pytest

from weavelock.netlist import convert

CASE = Path(__file__).parent / "cases" / "xschem_inverter.spice"


def lines_of(text):
    return [line for line in text.split("\n") if line and not line.startswith("*")]


def test_subckt_restored_with_continuation():
    lines = lines_of(convert(CASE.read_text(), "cells/inverter.sch"))
    assert lines[0] == ".subckt inverter in out vdd vss"
    assert lines[-1] == ".ends"


def test_wire_load_on_internal_nets_only():
    text = convert(CASE.read_text(), "cells/inverter.sch")
    wires = [line for line in lines_of(text) if line.startswith("Cwire_")]
    assert wires == ["Cwire_mid mid vss {cnet}"]


def test_passives_follow_the_corner_spread():
    lines = lines_of(convert(CASE.read_text(), "cells/inverter.sch"))
    assert "C1 out vss {2f*cscale} m=1" in lines
    assert "Rsplit mid out {10*rscale} m=1" in lines


def test_devices_kept_as_written():
    lines = lines_of(convert(CASE.read_text(), "cells/inverter.sch"))
    assert any(line.startswith("Nn out in vss vss nmos_lvt l=20n nfin=2 asej='2 * 9.18e-16'") for line in lines)


def test_cell_without_vss_fails():
    with pytest.raises(SystemExit):
        convert(CASE.read_text().replace("*+ vdd vss", "*+ vdd gnd_local"), "cells/inverter.sch")


def test_empty_netlist_fails():
    with pytest.raises(SystemExit):
        convert("** sch_path: nothing\n.end\n", "cells/empty.sch")
