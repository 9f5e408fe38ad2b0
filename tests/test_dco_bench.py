import numpy as np
import pytest

from weavelock import spice
from weavelock.benches import dco

NETLIST = """.subckt other a vss
N1 a a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt dco band5 out vdd vss
N1 out band5 vss vss nmos_lvt l=20n nfin=2
N2 out band5 vdd vdd pmos_lvt l=20n nfin=2
C1 out vss 1f
Cwire_x x vss {cnet}
.ends
"""


def test_device_count_of_the_dco_alone():
    assert dco.dco_devices(NETLIST) == 2


def test_device_count_needs_the_cell():
    with pytest.raises(spice.SimulationFailed):
        dco.dco_devices(NETLIST.replace("subckt dco", "subckt ring"))


def test_code_is_interpolated_in_period():
    f_low, f_high = np.full(64, 4.0e9), np.full(64, 5.0e9)
    band, fine = dco.code_for(f_low, f_high, 1 / (0.5 / 4.0e9 + 0.5 / 5.0e9))
    assert fine == 512


def test_band_nearest_the_middle_wins_either_way_round():
    f_low = np.linspace(3e9, 9e9, 64)
    f_high = f_low * 1.08
    target = 5.0e9
    band, fine = dco.code_for(f_low, f_high, target)
    inside = [b for b in range(64) if f_low[b] <= target <= f_high[b]]
    assert band in inside
    middles = {b: abs((1 / target - 1 / f_low[b]) / (1 / f_high[b] - 1 / f_low[b]) - 0.5) for b in inside}
    assert band == min(middles, key=middles.get)
    reversed_band, _ = dco.code_for(f_low[::-1].copy(), f_high[::-1].copy(), target)
    assert reversed_band == 63 - band


def test_target_outside_every_band_fails():
    with pytest.raises(spice.SimulationFailed):
        dco.code_for(np.full(64, 4e9), np.full(64, 4.5e9), 6e9)


def test_bit_value_picks_the_bit():
    assert dco.bit_value("band", 3) == "{vdd*(floor(band/8)-2*floor(band/16))}"


def test_supply_sensitivity_is_percent_per_percent():
    f = 5.0e9
    assert dco.supply_sensitivity(f * (1 - 0.0117), f, f * (1 + 0.0117)) == pytest.approx(1.17)
    assert dco.supply_sensitivity(f * (1 + 0.0117), f, f * (1 - 0.0117)) == pytest.approx(-1.17)
    assert dco.supply_sensitivity(f * 0.98, f, f * 1.02, step=0.02) == pytest.approx(1.0)


@pytest.mark.parametrize("low, nominal, high", [(0.0, 5e9, 5.1e9), (4.9e9, -5e9, 5.1e9)])
def test_supply_sensitivity_refuses_a_missing_frequency(low, nominal, high):
    with pytest.raises(ValueError):
        dco.supply_sensitivity(low, nominal, high)


def test_supply_runs_move_the_supply_both_ways():
    lines = dco.prop_control(37, 436)
    assert "alterparam supply=0.99" in lines and "alterparam supply=1.01" in lines
    assert sum(line.startswith("wrdata supply_") for line in lines) == 2


def test_probe_cell_brings_the_ring_out():
    text = NETLIST.replace(".subckt dco band5 out vdd vss", ".subckt dco band5 out\n+ vdd vss")
    probe = dco.probe_cell(text)
    assert probe.splitlines()[0] == ".subckt dco_probe band5 out vdd vss ring1 ring2 ring3"
    assert dco.dco_devices(text) == 2 and probe.count("\nN") == 2


def test_probe_cell_refuses_a_cell_with_ring_ports():
    with pytest.raises(spice.SimulationFailed):
        dco.probe_cell(NETLIST.replace("band5 out vdd vss", "band5 out ring2 vdd vss"))


def test_sweep_needs_band_0_or_a_seed():
    with pytest.raises(ValueError):
        dco.sweep_control("0.35", [4, 8])
    with pytest.raises(ValueError):
        dco.sweep_control("0.35", [0, 8, 4])
    lines = dco.sweep_control("0.35", [4, 8], seed=(3e-10, 2.8e-10))
    assert lines[:2] == ["let period_low = 3.000000e-10", "let period_high = 2.800000e-10"]
    assert not any(line.startswith(f"tran {dco.FIRST_STEP}") for line in lines)
