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
Cwire_x x vss {cwire}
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
