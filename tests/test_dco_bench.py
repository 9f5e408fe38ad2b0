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


@pytest.mark.parametrize("target, code", [(4.0e9, 0), (5.0e9, 1), (6.0e9, 2)])
def test_m_code_follows_the_target(target, code):
    assert dco.m_code(target) == code


@pytest.mark.parametrize("target", [4.5e9, 3.0e9, 7.0e9])
def test_m_code_refuses_other_targets(target):
    with pytest.raises(ValueError):
        dco.m_code(target)


def test_code_runs_carry_the_targets_m():
    assert "alterparam mcode=0" in dco.code_control(24, 441, dco.PROP_RUNS, dco.TARGETS["4g0"])
    assert "alterparam mcode=2" in dco.code_control(45, 599, dco.PROP_RUNS, dco.TARGETS["6g0"])
    assert "alterparam mcode=1" in dco.code_control(37, 436, dco.SUPPLY_RUNS, cycles=dco.SUPPLY_CYCLES)


def test_deck_drives_m_and_starts_the_code_drivers_at_their_levels():
    levels = dco.code_levels()
    assert "v(xdco.band0_buffered)={vdd*(floor(band/1)-2*floor(band/2))}" in levels
    assert "v(xdco.fine9_inverted)={vdd-vdd*(floor(fine/512)-2*floor(fine/1024))}" in levels
    assert "v(m1)=" in levels and "v(m0)=" in levels
    sources = "\n".join(dco.code_sources())
    assert "vm1 m1_source 0 {vdd*(floor(mcode/2)-2*floor(mcode/4))}" in sources


def test_swing_is_beta_times_the_reference_period():
    assert dco.swing_ps(5.0e9, 5.0e9 * (1 + 589e-6)) == pytest.approx(2.356)
    with pytest.raises(ValueError):
        dco.swing_ps(0.0, 5.0e9)


def test_temperature_coefficient_is_signed_percent_per_degree():
    f = 5.0e9
    assert dco.tempco_pct_per_c(f * 1.0225, f, f * 0.9775) == pytest.approx(-0.15)
    with pytest.raises(ValueError):
        dco.tempco_pct_per_c(f, f, f, offset=0)


def test_corner_temperature_comes_from_the_header():
    assert dco.corner_temperature("* slow\n.include x\n.temp 125\n.param vdd=0.665\n") == 125
    assert dco.corner_temperature(".TEMP -40\n") == -40
    with pytest.raises(spice.SimulationFailed):
        dco.corner_temperature(".param vdd=0.7\n")


def phase_modulated(f0, offset, index, start=0.0, stop=10e-9, step=1e-12, am=0.0):
    t = np.arange(start, stop, step)
    envelope = 1 + am * np.cos(2 * np.pi * offset * t)
    return t, 0.35 * (1 + envelope * np.sin(2 * np.pi * f0 * t + index * np.sin(2 * np.pi * offset * t)))


@pytest.mark.parametrize("f0", [4.9937e9, 5.0e9, 5.0611e9])
def test_sideband_of_phase_modulation_reads_j1_over_j0(f0):
    from scipy.special import jv
    index = 0.034
    t, v = phase_modulated(f0, 250e6, index)
    expected = 20 * np.log10(jv(1, index) / jv(0, index))
    assert dco.sideband_dbc(t, v, f0, 250e6, start=0.6e-9) == pytest.approx(expected, abs=0.05)


def test_sideband_takes_the_larger_of_the_two():
    # Equal amplitude and phase modulation add in the upper sideband (0.02) and cancel in the lower one.
    t, v = phase_modulated(5.0e9, 250e6, 0.02, am=0.02)
    assert dco.sideband_dbc(t, v, 5.0e9, 250e6, start=0.6e-9) == pytest.approx(20 * np.log10(0.02), abs=0.2)


def test_sideband_window_must_fit_the_record():
    t, v = phase_modulated(5.0e9, 250e6, 0.03, stop=8e-9)
    with pytest.raises(ValueError):
        dco.sideband_dbc(t, v, 5.0e9, 250e6, start=0.6e-9)
    with pytest.raises(ValueError):
        dco.sideband_dbc(t, v, 5.0e9, 250e6, start=0.0, periods=1)


def test_ripple_for_the_limit_scales_twenty_db_a_decade():
    assert dco.ripple_for_limit_mv(-35.0) == pytest.approx(1.0)
    assert dco.ripple_for_limit_mv(-55.0) == pytest.approx(10.0)
    assert dco.ripple_for_limit_mv(-29.0, ripple_mv=2.0) == pytest.approx(2.0 * 10 ** (-0.3))


def test_band_step_is_the_fine_shift_to_the_next_holding_band():
    # periods fall in equal steps with the fine code and with the band, so the step is exact
    fine_period = 0.1e-12
    band_period = 20e-12
    bands = np.arange(64)
    period_low = 400e-12 - band_period * bands
    f_low = 1 / period_low
    f_high = 1 / (period_low - fine_period * 1023)
    target = 1 / (period_low[10] - fine_period * 500)
    assert dco.band_step_lsb(f_low, f_high, 10, target) == pytest.approx(band_period / fine_period)
    # at the top band the step is read against the band below, with the same sign
    f_low[11:] = f_high[11:] = np.inf
    assert dco.band_step_lsb(f_low, f_high, 10, target) == pytest.approx(band_period / fine_period)
    with pytest.raises(spice.SimulationFailed):
        dco.band_step_lsb(f_low, f_high, 30, 1 / period_low[30])


# weavelock_lo

@pytest.mark.parametrize("target, code", [(2.0e9, 0), (3.0e9, 1), (4.0e9, 2)])
def test_lo_m_code_is_m_less_two(target, code):
    assert dco.m_code(target, dco.WEAVELOCK_LO) == code
    with pytest.raises(ValueError):
        dco.m_code(5.0e9, dco.WEAVELOCK_LO)


def square(t, frequency, delay, vdd=0.7, edge=10e-12):
    phase = ((t - delay) * frequency) % 1.0
    rising = np.clip(phase * (1 / (frequency * edge)), 0, 1)
    falling = np.clip((phase - 0.5) * (1 / (frequency * edge)), 0, 1)
    return vdd * (rising - falling)


@pytest.mark.parametrize("lag_deg", [90.0, 91.5, 87.0])
def test_quadrature_error_is_the_lag_less_ninety_degrees(lag_deg):
    frequency = 3.0e9
    t = np.arange(0, 4e-9, 0.5e-12)
    clock = square(t, frequency, 20e-12)
    clock_q = square(t, frequency, 20e-12 + lag_deg / 360 / frequency)
    assert dco.quadrature_error_deg(t, clock, clock_q, 0.35, 0.5e-9) == pytest.approx(lag_deg - 90, abs=0.05)


def test_quadrature_error_of_a_leading_clock_q_is_near_180():
    frequency = 2.0e9
    t = np.arange(0, 5e-9, 0.5e-12)
    clock = square(t, frequency, 100e-12)
    clock_q = square(t, frequency, 100e-12 - 0.25 / frequency)
    assert dco.quadrature_error_deg(t, clock, clock_q, 0.35, 1e-9) == pytest.approx(180, abs=0.1)
    with pytest.raises(ValueError):
        dco.quadrature_error_deg(t, clock, clock_q, 0.35, 4.9e-9)


def growing_pair(t, frequency, onset, vdd=0.7):
    """Both phases at mid-supply until onset, then a differential swing growing to the rails over
    two cycles."""
    growth = np.clip((t - onset) * frequency / 2, 0, 1)
    swing = 0.5 * vdd * growth * np.sin(2 * np.pi * frequency * (t - onset))
    return vdd / 2 + swing, vdd / 2 - swing


def test_start_counts_cycles_to_the_differential_mode():
    frequency = 3.0e9
    t = np.arange(0, 8e-9, 1e-12)
    true, comp = growing_pair(t, frequency, onset=1e-9)
    start, period = dco.differential_start(t, true, comp, 0.7)
    assert period == pytest.approx(1 / frequency, rel=1e-3)
    # the swing first reaches vdd/2 a quarter cycle into the second cycle after onset, in the half
    # cycle that begins one cycle after onset
    assert start == pytest.approx(1e-9 + 1 / frequency, abs=2e-12)
    assert dco.start_cycles(t, true, comp, 0.7, 24) == pytest.approx(start * frequency, rel=1e-3)


def test_a_ring_held_in_common_mode_never_starts():
    t = np.arange(0, 8e-9, 1e-12)
    level = 0.6 + 1e-6 * np.sin(2 * np.pi * 3e9 * t)
    assert dco.differential_start(t, level, level.copy(), 0.7) is None
    assert dco.start_cycles(t, level, level.copy(), 0.7, 24) == 25


def test_a_differential_mode_that_dies_is_not_a_start():
    frequency = 3.0e9
    t = np.arange(0, 8e-9, 1e-12)
    true, comp = growing_pair(t, frequency, onset=1e-9)
    fading = t > 6e-9
    true[fading] = comp[fading] = 0.35
    assert dco.differential_start(t, true, comp, 0.7) is None


def test_start_states_cover_the_latch_the_rail_and_equal_phases():
    latch = dco.START_STATES["latch"]
    assert [latch[f"ring{stage}"] for stage in range(4)] == [1, 0, 1, 0]
    assert all(latch[f"ring{stage}"] == latch[f"ring{stage}b"] for stage in range(4))
    assert set(dco.START_STATES["rail"].values()) == {0}
    assert set(dco.START_STATES["equal"].values()) == {0.5}
    lines = dco.start_control(20, 500, 3.0e9, dco.WEAVELOCK_LO)
    assert lines.count("reset") == 3 and "alterparam start_ring2b=1" in lines


def stage_transfer(gain, vdd=0.7, points=351):
    v_in = np.linspace(0, vdd, points)
    return v_in, vdd / 2 - vdd / 2 * np.tanh(gain * (v_in - vdd / 2) / (vdd / 2))


def test_a_stage_below_unity_gain_leaves_the_common_mode_one_solution():
    v_in, v_out = stage_transfer(0.8)
    assert dco.trip_gain(v_in, v_out) == pytest.approx(0.8, rel=1e-3)
    assert dco.common_mode_solutions(v_in, v_out) == [pytest.approx(0.35, abs=1e-3)]


def test_a_stage_above_unity_gain_latches_in_common_mode():
    v_in, v_out = stage_transfer(1.5)
    assert dco.trip_gain(v_in, v_out) == pytest.approx(1.5, rel=1e-3)
    low, middle, high = dco.common_mode_solutions(v_in, v_out)
    assert middle == pytest.approx(0.35, abs=1e-3)
    assert low + high == pytest.approx(0.7, abs=2e-3) and high > 0.5


def test_common_mode_stage_takes_the_two_inverters_into_ring0():
    text = "\n".join([
        ".subckt dco_lo band5 out vdd vss",
        "N1 ring0 ring3b vdd vdd pmos_lvt l=40n nfin=180",
        "N2 ring0 ring3b vss vss nmos_lvt l=40n nfin=144",
        "N3 ring0b ring3 vdd vdd pmos_lvt l=40n nfin=180",
        "N17 ring0 ring0b vdd vdd pmos_slvt l=20n nfin=110",
        "N18 ring0 ring0b vss vss nmos_slvt l=20n nfin=88",
        "N40 outb ring0 vss vss nmos_lvt l=20n nfin=8",
        "N50 ring0 band5_buffered load5_ring0 vdd pmos_slvt l=20n nfin=512",
        ".ends"])
    assert dco.common_mode_stage(text) == [
        "N1 ring0 sweep_in vdd vdd pmos_lvt l=40n nfin=180",
        "N2 ring0 sweep_in 0 0 nmos_lvt l=40n nfin=144",
        "N17 ring0 ring0 vdd vdd pmos_slvt l=20n nfin=110",
        "N18 ring0 ring0 0 0 nmos_slvt l=20n nfin=88"]
    with pytest.raises(spice.SimulationFailed):
        dco.common_mode_stage(text.replace("N18 ring0 ring0b", "N18 ring0b ring0"))


def test_lo_probe_cell_brings_the_eight_ring_nodes_out():
    text = ".subckt dco_lo band5 out\n+ vdd vss\nN1 ring0 ring3b vdd vdd pmos_lvt l=40n nfin=180\n.ends\n"
    probe = dco.lo_probe_cell(text)
    assert probe.splitlines()[0] == ".subckt dco_lo_probe band5 out vdd vss " + " ".join(dco.LO_NODES)
    assert "N1 ring0 ring3b vdd vdd pmos_lvt l=40n nfin=180" in probe
    with pytest.raises(spice.SimulationFailed):
        dco.lo_probe_cell(text.replace("+ vdd vss", "+ ring2 vdd vss"))


def test_hold_switches_every_ring_node_until_the_release():
    lines = dco.hold_lines()
    switches = [line for line in lines if line.startswith("shold_")]
    assert [line.split()[1] for line in switches] == dco.LO_NODES
    assert f"pwl(0 1 {dco.HOLD_TIME:.6g} 1 {dco.HOLD_TIME + dco.HOLD_EDGE:.6g} 0)" in lines[0]


# frequency and power of a run

def stepped_run(frequencies=(2.5e9, 3.0e9, 3.6e9), currents=(-5e-3, -2e-3, -5e-3), cycles=4, vdd=0.7, step=0.05e-12):
    """v(out) and i(vdco) whose frequency and current take the first values over the settling cycles, the
    second over the measured cycles and the third after them. Rising edges fall on whole cycles of the
    phase, and every change falls on a rising edge."""
    bounds = [-0.25, dco.SETTLE_CYCLES, dco.SETTLE_CYCLES + cycles, dco.SETTLE_CYCLES + cycles + 1.5]
    times = np.concatenate([[0.0], np.cumsum(np.diff(bounds) / np.array(frequencies))])
    t = np.arange(0.0, times[-1], step)
    phase = np.interp(t, times, bounds)
    segment = np.clip(np.searchsorted(times, t, side="right") - 1, 0, 2)
    out = vdd / 2 * (1 + np.sin(2 * np.pi * phase))
    return t, np.column_stack([out, np.array(currents)[segment]])


def test_frequency_and_power_read_the_measured_cycles_alone():
    t, columns = stepped_run()
    frequency, power = dco.frequency_and_power(t, columns, "run", 0.7, 4)
    assert frequency == pytest.approx(3.0e9, rel=1e-5)
    assert power == pytest.approx(1.4, rel=2e-3)


def test_frequency_and_power_follow_the_rising_edges():
    # Counted from falling edges, the window would take half a cycle at 3.6 GHz and read 3.07 GHz.
    t, columns = stepped_run()
    frequency, _ = dco.frequency_and_power(t, columns, "run", 0.7, 4)
    inverted = columns.copy()
    inverted[:, 0] = 0.7 - inverted[:, 0]
    shifted, _ = dco.frequency_and_power(t, inverted, "run", 0.7, 4)
    assert frequency == pytest.approx(3.0e9, rel=1e-5)
    assert shifted != pytest.approx(3.0e9, rel=1e-3)


def test_power_of_a_sinking_supply_reads_negative():
    t, columns = stepped_run(currents=(5e-3, 2e-3, 5e-3))
    _, power = dco.frequency_and_power(t, columns, "run", 0.7, 4)
    assert power == pytest.approx(-1.4, rel=2e-3)


@pytest.mark.parametrize("frequencies, currents", [((2.5e9, 3.0e9, 3.6e9), (-8e-3, -2e-3, -1e-3)),
                                                    ((3.6e9, 3.0e9, 2.5e9), (-1e-3, -2e-3, -8e-3))])
def test_frequency_and_power_ignore_the_cycles_either_side(frequencies, currents):
    t, columns = stepped_run(frequencies, currents)
    frequency, power = dco.frequency_and_power(t, columns, "run", 0.7, 4)
    assert frequency == pytest.approx(3.0e9, rel=1e-5)
    assert power == pytest.approx(1.4, rel=2e-3)


def test_frequency_and_power_refuse_a_garbled_run():
    t, columns = stepped_run()
    with pytest.raises(spice.SimulationFailed):
        dco.frequency_and_power(t, columns, "run", 0.7, 8)
    with pytest.raises(spice.SimulationFailed):
        dco.frequency_and_power(t, columns[:, :1], "run", 0.7, 4)
    with pytest.raises(spice.SimulationFailed):
        dco.frequency_and_power(t[:-5], columns, "run", 0.7, 4)
    with pytest.raises(spice.SimulationFailed):
        dco.frequency_and_power(t, np.full_like(columns, 0.1), "run", 0.7, 4)
    garbled = columns.copy()
    garbled[len(t) // 2, 1] = np.nan
    with pytest.raises(ValueError):
        dco.frequency_and_power(t, garbled, "run", 0.7, 4)


def write_wrdata(path, t, columns):
    """A wrdata file: the time column before every vector."""
    np.savetxt(path, np.column_stack([part for column in columns.T for part in (t, column)]))


@pytest.mark.parametrize("count", [3, 5])
def test_read_run_columns_needs_the_clocks_and_nothing_more(tmp_path, count):
    t, columns = stepped_run()
    clocks = np.column_stack([columns, columns[:, 0], columns[:, 0]])
    write_wrdata(tmp_path / "good", t, clocks)
    frequency, power = dco.read_run_columns(tmp_path, "good", 0.7, 4)
    assert frequency == pytest.approx(3.0e9, rel=1e-5) and power == pytest.approx(1.4, rel=2e-3)
    write_wrdata(tmp_path / "bad", t, np.column_stack([clocks, columns[:, 0]])[:, :count])
    with pytest.raises(spice.SimulationFailed):
        dco.read_run_columns(tmp_path, "bad", 0.7, 4)
    with pytest.raises(spice.SimulationFailed):
        dco.read_run(tmp_path, "good", 0.7, 4)


# weavelock_lo under mismatch

def test_quadrature_figures_take_the_largest_error_in_either_order():
    nominal = {"2g0": 0.1, "3g0": -0.05, "4g0": 0.2}
    seeded = {1: {"2g0": 0.4, "3g0": -1.7, "4g0": 0.9}, 2: {"2g0": -0.6, "3g0": 1.1, "4g0": -2.3}}
    figures = dco.quadrature_figures(nominal, seeded)
    assert figures["quadrature_error_deg"] == pytest.approx(2.3)
    assert figures["quadrature_4g0_worst_deg"] == pytest.approx(-2.3)
    assert figures["quadrature_3g0_worst_deg"] == pytest.approx(-1.7)
    assert figures["quadrature_seed1_deg"] == pytest.approx(-1.7)
    assert figures["quadrature_2g0_mean_deg"] == pytest.approx(-0.1)
    assert figures["quadrature_2g0_sigma_deg"] == pytest.approx(np.std([0.4, -0.6], ddof=1))
    assert figures["quadrature_2g0_nominal_deg"] == 0.1
    swapped = dco.quadrature_figures(nominal, {1: seeded[2], 2: seeded[1]})
    assert swapped["quadrature_error_deg"] == pytest.approx(2.3)
    assert swapped["quadrature_4g0_worst_deg"] == pytest.approx(-2.3)


def test_quadrature_figures_keep_a_nominal_error_above_every_seed():
    figures = dco.quadrature_figures({"3g0": -2.5}, {1: {"3g0": 0.3}, 2: {"3g0": -0.2}})
    assert figures["quadrature_error_deg"] == pytest.approx(2.5)


@pytest.mark.parametrize("seeded", [{}, {1: {"2g0": 0.1}}, {1: {"2g0": 0.1, "3g0": 0.2, "4g0": 0.3, "5g0": 0.0}}])
def test_quadrature_figures_need_every_target_of_every_seed(seeded):
    with pytest.raises(ValueError):
        dco.quadrature_figures({"2g0": 0.1, "3g0": 0.2, "4g0": 0.3}, seeded)


LO_NETLIST = "\n".join([
    ".subckt dco_lo band5 out vdd vss",
    "N1 ring0 ring3b vdd vdd pmos_lvt l=40n nfin=180",
    "N2 ring0 ring3b vss vss nmos_lvt l=40n nfin=144",
    "N3 ring0b ring3 vdd vdd pmos_lvt l=40n nfin=180",
    "N4 ring0b ring3 vss vss nmos_lvt l=40n nfin=144",
    "N17 ring0b ring0 vdd vdd pmos_slvt l=20n nfin=110",
    "N18 ring0b ring0 vss vss nmos_slvt l=20n nfin=88",
    "N19 ring0 ring0b vdd vdd pmos_slvt l=20n nfin=110",
    "N20 ring0 ring0b vss vss nmos_slvt l=20n nfin=88",
    "Cwire_ring0 ring0 vss {cnet}",
    ".ends",
    ".subckt div_tspc2 in out vdd vss",
    "N1 out in vss vss nmos_lvt l=20n nfin=2",
    ".ends",
    ".subckt out_buffer in out vdd vss",
    "N1 out in vss vss nmos_lvt l=20n nfin=4",
    "N2 out in vdd vdd pmos_lvt l=20n nfin=4",
    ".ends",
    ".subckt spine_stage in out vdd vss",
    "N1 out in vss vss nmos_lvt l=20n nfin=8",
    ".ends",
]) + "\n"


def test_mismatch_offsets_are_fixed_by_the_seed_and_scale_with_sigma():
    first = dco.mismatch_offsets(LO_NETLIST, 3, 0.02)
    assert list(first) == list(dco.LO_CELLS)
    assert list(first["xdco"]) == ["N1", "N2", "N3", "N4", "N17", "N18", "N19", "N20"]
    assert first == dco.mismatch_offsets(LO_NETLIST, 3, 0.02)
    assert first["xbuf"] != first["xbuf_q"]
    assert first["xdco"] != dco.mismatch_offsets(LO_NETLIST, 4, 0.02)["xdco"]
    doubled = dco.mismatch_offsets(LO_NETLIST, 3, 0.04)
    assert doubled["xdco"]["N17"] == pytest.approx(2 * first["xdco"]["N17"])
    assert first["xdco"]["N1"] == pytest.approx(np.random.default_rng(3).normal(0.0, 0.02, 1)[0])


def test_seeded_cells_give_every_device_its_offset_under_its_instance_name():
    offsets = dco.mismatch_offsets(LO_NETLIST, 1, 0.02)
    copies = dco.seeded_cells(LO_NETLIST, offsets)
    assert copies["xbuf_q"].splitlines()[0] == ".subckt out_buffer_xbuf_q in out vdd vss"
    ring = copies["xdco"].splitlines()
    assert ring[0] == ".subckt dco_lo_xdco band5 out vdd vss"
    assert ring[5] == f"N17 ring0b ring0 vdd vdd pmos_slvt l=20n nfin=110 delvtrand={offsets['xdco']['N17']:.6f}"
    assert "Cwire_ring0 ring0 vss {cnet}" in ring and sum("delvtrand" in line for line in ring) == 8
    del offsets["xdco"]["N20"]
    with pytest.raises(spice.SimulationFailed):
        dco.seeded_cells(LO_NETLIST, offsets)


def test_lo_deck_instances_the_seeded_copies(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(LO_NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    text = dco.lo_deck(["tran 1p 1n"], offsets=dco.mismatch_offsets(LO_NETLIST, 2, 0.02))
    assert ".subckt spine_stage_xspine_q in out vdd vss" in text
    assert "xspine_q spine_q clk_q vdd_load 0 spine_stage_xspine_q" in text
    assert " dco_lo_xdco\n" in text and "delvtrand=" in text
    with pytest.raises(ValueError):
        dco.lo_deck(["tran 1p 1n"], held=True, offsets={})


def test_sigma_vt_comes_from_signoff_or_the_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_SIGMA_VT", "0.025")
    assert dco.sigma_vt() == 0.025
    monkeypatch.setenv("SIGNOFF_SIGMA_VT", "0")
    with pytest.raises(ValueError):
        dco.sigma_vt()
    monkeypatch.delenv("SIGNOFF_SIGMA_VT")
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param rscale=1 cscale=1 cwire=0.15e-15 sigma_vt=0.018\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert dco.sigma_vt() == 0.018
    header.write_text(".temp 25\n.param vdd=0.7\n")
    with pytest.raises(spice.SimulationFailed):
        dco.sigma_vt()


def test_common_mode_stage_of_the_other_phase_takes_offsets_by_device():
    offsets = {"N3": 0.011, "N4": -0.007, "N17": 0.002, "N18": -0.019}
    assert dco.common_mode_stage(LO_NETLIST, "ring0b", offsets) == [
        "N3 ring0b sweep_in vdd vdd pmos_lvt l=40n nfin=180 delvtrand=0.011000",
        "N4 ring0b sweep_in 0 0 nmos_lvt l=40n nfin=144 delvtrand=-0.007000",
        "N17 ring0b ring0b vdd vdd pmos_slvt l=20n nfin=110 delvtrand=0.002000",
        "N18 ring0b ring0b 0 0 nmos_slvt l=20n nfin=88 delvtrand=-0.019000"]
    inputs = [dco.ring_input(node) for node in ("ring0", "ring2", "ring0b", "ring3b")]
    assert inputs == ["ring3b", "ring1", "ring3", "ring2b"]
    assert dco.partner("ring2") == "ring2b" and dco.partner("ring2b") == "ring2"


@pytest.mark.parametrize("latching", [0, 5])
def test_common_mode_figures_take_the_worst_copy_in_either_order(latching):
    v_in, gentle = stage_transfer(0.8)
    _, steep = stage_transfer(1.4)
    copies = [gentle] * 8 + [gentle] * 8 + [gentle] * 8
    copies[8 + 8 * (latching > 0) + latching] = steep
    names = ["nominal", "seed1", "seed2"]
    figures = dco.common_mode_figures(v_in, np.column_stack(copies), names)
    assert figures["common_mode_gain"] == pytest.approx(1.4, rel=1e-3)
    assert figures["common_mode_gain_nominal"] == pytest.approx(0.8, rel=1e-3)
    assert figures["common_mode_solutions_nominal"] == 1
    with pytest.raises(ValueError):
        dco.common_mode_figures(v_in, np.column_stack(copies[:-1]), names)


def test_a_loop_of_unequal_stages_latches_when_their_gain_product_exceeds_one():
    v_in, gentle = stage_transfer(0.9)
    _, steep = stage_transfer(1.6)
    assert len(dco.loop_solutions(v_in, [gentle] * 7 + [steep])) == 1
    assert len(dco.loop_solutions(v_in, [steep] * 7 + [gentle])) == 3
    assert len(dco.loop_solutions(v_in, [gentle] + [steep] * 7)) == 3
