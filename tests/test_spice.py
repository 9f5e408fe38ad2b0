import pytest

from weavelock import spice

# inverter 2, nand 4, buffer 2 inverters, ring 3 buffers and a nand, unused 5
LIBRARY = """* cells
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2
N2 y a vss vss nmos_rvt l=20n nfin=1
.ends inv
.subckt nand a b y vdd vss
Mp1 y a vdd vdd pmos_rvt l=20n nfin=1
Mp2 y b vdd vdd pmos_rvt l=20n nfin=1
Mn1 y a mid vss nmos_rvt l=20n nfin=1
Mn2 mid b vss vss nmos_rvt l=20n nfin=1
Cwire_mid mid vss {cnet}
.ends
.subckt buffer a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss
+ inv
.ends
.subckt unused a vdd vss
N1 a a vss vss nmos_rvt l=20n nfin=1
N2 a a vss vss nmos_rvt l=20n nfin=1
N3 a a vss vss nmos_rvt l=20n nfin=1
N4 a a vss vss nmos_rvt l=20n nfin=1
N5 a a vss vss nmos_rvt l=20n nfin=1
.ends
"""

RING = """.subckt ring en out vdd vss
xgate en out a vdd vss nand
xb1 a b vdd vss buffer
xb2 b c vdd vss buffer
xb3 c out vdd vss buffer m=4
.ends
"""

DECK = """Make a ring of cells
.include "cells.spice"
vdd vdd 0 0.7
* Nothing on a comment line counts
xring en out vdd 0 ring
xspare a b vdd 0 inv
Npin out 0 0 0 nmos_rvt l=20n nfin=1 m=3
c1 out 0 1f
.control
run
.endc
.end
"""


def test_device_count_through_nested_subcircuits():
    # ring 4 + 3 * 4, spare 2, the deck's own transistor 1; unused stays out, and m counts once
    assert spice.device_count(DECK, [LIBRARY, RING]) == 19


def test_device_count_skips_the_title_and_the_control_block():
    assert spice.device_count("M1 title\n.control\nmeas tran x\n.endc\n", []) == 0
    assert spice.device_count("* title\nM1 a b 0 0 nmos\n", []) == 1


def test_device_count_of_a_subcircuit_defined_in_the_deck():
    assert spice.device_count("* title\n" + RING + "xr en out vdd 0 ring\nxr2 en out vdd 0 ring\n", [LIBRARY]) == 32


def test_device_count_fails_on_an_unknown_subcircuit():
    with pytest.raises(spice.SimulationFailed, match="xring instantiates ring"):
        spice.device_count(DECK, [LIBRARY])


def test_device_count_fails_on_a_loop_of_subcircuits():
    looped = ".subckt a x\nxb x b\n.ends\n.subckt b x\nxa x a\n.ends\n"
    with pytest.raises(spice.SimulationFailed, match="instantiates itself"):
        spice.device_count("* title\nxa n a\n", [looped])


def test_device_count_fails_on_a_leading_continuation():
    with pytest.raises(spice.SimulationFailed, match="continuation"):
        spice.device_count(DECK, ["+ inv\n" + LIBRARY, RING])


def test_header_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationFailed, match="PDK_ROOT is not set"):
        spice.header_text()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(spice.SimulationFailed, match="PDK_ROOT is not set"):
        spice.header_text()


def test_header_names_the_pdk_root(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("PDK_ROOT", "/kits/nokit")
    assert spice.header_text().splitlines()[0] == ".include /kits/nokit/asap7/models/ngspice/7nm_SS.pm"


def test_run_fails_without_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationFailed, match="PDK_ROOT is not set"):
        spice.run("* title\n.end\n", tmp_path, "empty")
    assert not (tmp_path / ".spiceinit").exists()
