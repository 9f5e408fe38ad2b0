import numpy as np
import pytest

from weavelock import measure, spice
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


def test_power_is_interpolated_in_period():
    f_low, f_high = 4.8e9, 5.2e9
    middle = 1 / (0.5 / f_low + 0.5 / f_high)
    assert dco.power_at(middle, f_low, f_high, 3.0, 3.4) == pytest.approx(3.2)
    assert dco.power_at(middle, f_low, f_high, 3.4, 3.0) == pytest.approx(3.2)
    assert dco.power_at(f_low * 1.0001, f_low, f_high, 3.0, 3.4) == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(ValueError):
        dco.power_at(5.3e9, f_low, f_high, 3.0, 3.4)


def test_supply_runs_move_the_supply_both_ways():
    lines = dco.code_control(37, 436, dco.SUPPLY_RUNS, cycles=dco.SUPPLY_CYCLES)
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


def tuning(band):
    """A DCO whose period falls linearly with band and whose fine range is 8%, with a bow so
    that interpolation from the ends is off by a band or two in the middle."""
    period = 350e-12 - 240e-12 * band / 63 + 12e-12 * np.sin(np.pi * band / 63)
    return 1 / period, 1.08 / period


def bounded(target, start=(0, 62, 63)):
    """The bench's rule run on tuning(): runs added until target_runs asks for none."""
    measured = {}
    for band in start:
        measured[(band, 0)], measured[(band, dco.FINE_TOP)] = tuning(band)
    for _ in range(dco.TARGET_DECKS):
        wanted = dco.target_runs(measured, target)
        if not wanted:
            return measured
        for band, fine in wanted:
            measured[(band, fine)] = tuning(band)[0 if fine == 0 else 1]
    raise AssertionError("not bounded")


@pytest.mark.parametrize("target", [4.0e9, 5.0e9, 6.0e9])
def test_target_overlap_equals_the_sweep_of_every_band(target):
    every = [tuning(band) for band in range(64)]
    f_low, f_high = np.array(every).T
    measured = bounded(target)
    assert dco.target_overlap(measured, target) == pytest.approx(measure.band_overlap_pct(f_low, f_high, target))
    holding = [band for band in range(64) if f_low[band] <= target <= f_high[band]]
    assert len(holding) >= 2
    assert {band for band, _ in measured} >= set(range(holding[0] - 1, holding[-1] + 2))
    assert len(measured) < 128 / 4


def test_target_runs_bound_the_block_with_one_code_each_side():
    measured = bounded(5.0e9)
    first, last = dco.target_block(measured, 5.0e9)
    assert (first - 1, dco.FINE_TOP) in measured and (last + 1, 0) in measured
    assert tuning(first - 1)[1] < 5.0e9 < tuning(last + 1)[0]


def test_target_between_bands_reads_as_a_negative_margin():
    measured = {}
    for band in range(5):
        low = 4.0e9 * 1.1 ** band
        measured[(band, 0)], measured[(band, dco.FINE_TOP)] = low, low * 1.04
    target = 4.0e9 * 1.1 * 1.07
    assert dco.target_runs(measured, target) == []
    assert dco.target_overlap(measured, target) < 0


def test_expected_frequencies_keep_measured_bands_and_need_two():
    measured = {(0, 0): 3.0e9, (63, 0): 9.0e9, (10, dco.FINE_TOP): 4.0e9}
    expected = dco.expected_frequencies(measured, 0)
    assert expected[0] == pytest.approx(3.0e9) and expected[63] == pytest.approx(9.0e9)
    assert 1 / expected[21] == pytest.approx((2 / 3.0e9 + 1 / 9.0e9) / 3)
    with pytest.raises(ValueError):
        dco.expected_frequencies(measured, dco.FINE_TOP)


def test_band_arrays_leave_unmeasured_codes_empty():
    f_low, f_high = dco.band_arrays({(3, 0): 4.0e9, (4, dco.FINE_TOP): 4.5e9})
    assert f_low[3] == 4.0e9 and f_high[4] == 4.5e9
    assert np.isnan(f_high[3]) and np.isnan(f_low[4]) and np.isnan(f_low[0])


def test_band_runs_take_their_step_and_length_from_the_period():
    lines = dco.band_control("0.35", [dco.paced(5, 0, 280e-12)])
    step = 280e-12 / dco.STEPS_PER_CYCLE
    stop = 280e-12 * (dco.SETTLE_CYCLES + dco.BAND_CYCLES + 1)
    assert f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic" in lines
    assert "alterparam band=5" in lines and f"wrdata {dco.run_name(5, 0)} v(out) i(vdco)" in lines
