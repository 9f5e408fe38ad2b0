import numpy as np
import pytest

from weavelock.benches import model as model_bench
from weavelock.model import figures, runner
from weavelock.model.analog import Dco
from weavelock.model.params import Params
from weavelock.model.scenario import Event, Scenario
from weavelock.spice import SimulationFailed

F_REF = 250e6
STEP = 20e-12


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """One Verilator build for the module; a missing Verilator fails here."""
    path = tmp_path_factory.mktemp("model")
    runner.build(path)
    return path


def band_table(beta=6e-4):
    """A hand-made table like the typical corner's (not measured): 3.7 to 10.4 GHz, 9% fine span."""
    bands = list(range(0, 64, 8)) + [63]
    low = [3.7e9 * (10.4 / 3.7) ** (band / 63) / 1.044 for band in bands]
    return Params(corner="fixture", f_ref_hz=F_REF, vdd=0.7, table_bands=bands, table_f_fine0_hz=low,
                  table_f_fine1023_hz=[f * 1.09 for f in low], beta=beta, supply_sensitivity=1.2,
                  divider_delay_s={"4": 60e-12, "5": 70e-12, "6": 65e-12}, iq_skew_s=2e-12,
                  sampler_offset_rise_s=-1e-12, sampler_offset_fall_s=-0.8e-12, dco_thermal_hz=0.0,
                  dco_flicker_hz2=0.0, jitter_divider_s=0.0, jitter_sampler_s=0.0, jitter_ref_buffer_s=0.0,
                  jitter_output_s=0.0)


def single(beta):
    return Params.single_band(37, 4.8e9, 5.2e9, beta)


def test_preset_step_slews_at_beta_times_half_a_reference_period(folder):
    slews = {}
    for beta in (5e-4, 7.5e-4):
        band, fine = Dco(single(beta)).nearest_code(5e9)
        errors = figures.step_response(single(beta), band, fine, 0.0, folder=folder)
        assert errors.size == 24
        assert errors[0] == pytest.approx(STEP, abs=1e-15)
        # late feedback, so the error falls; slope over the run of equal decisions
        slews[beta] = -np.polyfit(np.arange(2, 9), errors[2:9], 1)[0]
    for beta, slew in slews.items():
        assert slew == pytest.approx(beta / (2 * F_REF), rel=0.05)


def test_residual_error_changes_the_slew_as_one_less_e_over_beta(folder):
    beta = 6e-4
    band, fine = Dco(single(beta)).nearest_code(5e9)
    slow = figures.step_response(single(beta), band, fine, 0.25 * beta, folder=folder)
    slew = -np.polyfit(np.arange(2, 9), slow[2:9], 1)[0]
    assert slew == pytest.approx(0.75 * beta / (2 * F_REF), rel=0.05)


def test_step_bandwidth_and_lock_from_preset(folder):
    params = single(6e-4)
    band, fine = Dco(params).nearest_code(5e9)
    scenario = Scenario("preset", cal_band=band, cal_fine=fine, cal_preset=True, start_error_s=STEP, cycles=200)
    trace = runner.simulate(params, [scenario], folder)[0]
    # lock on the 16th edge after release, which is cycle 15; TRACK from the third edge
    assert trace.lock_cycle == 15
    assert trace.state[2] == 4 and trace.state[1] == 0
    assert not trace.lol.any()
    assert 9 <= figures.t63_cycles(trace.error_s, STEP) <= 14
    assert np.max(np.abs(trace.error_s[60:])) < 3e-12


def test_cold_starts_lock_through_the_search(folder):
    params = band_table()
    scenarios = [Scenario("b0", cal_band=0, cycles=2500), Scenario("b63", m=4, cal_band=63, cycles=2500),
                 Scenario("p110", cal_band=58, start_ratio=2.1, cycles=2500)]
    traces = runner.simulate(params, scenarios, folder)
    for trace in traces:
        assert trace.lock_cycle is not None, trace.name
        assert figures.lock_time_us(trace) < 10
        target = 4 * trace.m[-1] * F_REF
        assert np.mean(trace.f_dco_hz[-200:]) == pytest.approx(target, rel=1e-4)
        assert not trace.search_fail.any()
    # from band 63 the band counter wraps to band 0 before it climbs to the target
    assert 0 in traces[1].band and traces[1].band[-1] > 0
    assert traces[2].f_dco_hz[0] == pytest.approx(2.1 * 5e9, rel=1e-3)


def test_register_port_and_reset_event(folder):
    params = single(6e-4)
    band, fine = Dco(params).nearest_code(5e9)
    scenario = Scenario("regs", cal_band=band, cal_fine=fine, cal_preset=True, start_error_s=0.0, cycles=120,
                        events=[Event(40, "write", 0x0305 & ~0x7, 3), Event(41, "read", 0, 3),
                                Event(60, "reset", 5)])
    trace = runner.simulate(params, [scenario], folder)[0]
    # STATUS reads lock and TRACK (state 4 in bits 5:3) while locked
    assert trace.reg_rdata[30] == (4 << 3) | 1
    # k_track written to 0 reads back from GAINS
    assert trace.reg_rdata[45] & 0x7 == 0
    # the reset event clears lock and the loop comes back through the straps
    assert trace.lock[62] == 0 and trace.state[62] == 0
    assert trace.lock[-1] == 1


def test_a_failing_run_raises(folder):
    params = single(6e-4)
    with pytest.raises(SimulationFailed):
        runner.simulate(params, [Scenario("outside", cal_band=5, cycles=10)], folder)


def hop_run(folder, events, cycles=40, band_step=210):
    params = single(6e-4)
    band, fine = Dco(params).nearest_code(5e9)
    scenario = Scenario("hop", cal_band=band, cal_fine=fine, cal_preset=True, start_error_s=0.0, cycles=cycles,
                        cal_band_step=band_step, events=events)
    return runner.simulate(params, [scenario], folder)[0]


def test_gear_off_lands_after_the_reset_synchroniser_and_reads_back(folder):
    trace = hop_run(folder, model_bench.gear_off(210))
    model_bench.check_hop(trace, gear=False)
    assert trace.reg_rdata[-1] == 210 | model_bench.HOP_ENABLE
    with pytest.raises(SimulationFailed, match="gear off"):
        model_bench.check_hop(trace, gear=True)


def test_a_hop_write_at_cycle_0_is_lost_and_refused(folder):
    for cycle in (0, 1):
        with pytest.raises(ValueError, match="reset synchroniser"):
            model_bench.gear_off(210, cycle=cycle)
    lost = hop_run(folder, [Event(0, "write", 210 | model_bench.HOP_ENABLE, model_bench.ADDRESS_HOP),
                            model_bench.hop_read()])
    with pytest.raises(SimulationFailed, match="gear on"):
        model_bench.check_hop(lost, gear=False)
    model_bench.check_hop(lost, gear=True)


def test_hop_read_back_fails_without_a_read(folder):
    trace = hop_run(folder, [Event(model_bench.HOP_WRITE_CYCLE, "write", 210 | model_bench.HOP_ENABLE,
                                   model_bench.ADDRESS_HOP)])
    with pytest.raises(SimulationFailed):
        model_bench.check_hop(trace, gear=False)
