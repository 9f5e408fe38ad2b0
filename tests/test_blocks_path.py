"""Known-answer tests of the model's feedback-path and detector measurements."""

import math

import numpy as np
import pytest

from weavelock import spice
from weavelock.model import blocks_path as path


# bisection

@pytest.mark.parametrize("threshold", [3.217, -6.05, 0.0])
def test_bisection_brackets_a_known_threshold(threshold):
    runs, (low, high) = path.bisect(lambda x: x > threshold, -10, 10, 8)
    assert len(runs) == 8
    assert low <= threshold <= high
    assert high - low == pytest.approx(20 / 2 ** 8)


def test_bisection_fails_when_the_threshold_is_outside():
    with pytest.raises(ValueError, match="above"):
        path.bisect(lambda x: x > 12, -10, 10, 8)
    with pytest.raises(ValueError, match="below"):
        path.bisect(lambda x: x > -12, -10, 10, 8)
    with pytest.raises(ValueError):
        path.bisect(lambda x: x > 0, 5, 5, 8)


def bisection_log(threshold_ps, center_ps, offset_at_zero_ps=9.97, steps=path.BISECTION_STEPS,
                  half=0.35, skip=None, field=None, edge="rise", other=-2.0, kick=0.0):
    """The lines a sampler deck prints, for an I edge whose offset is shift + offset_at_zero
    and a sampler that flips at threshold_ps; the other edge flips at other."""
    logs = {}
    for label, flip in ((edge, threshold_ps), ("fall" if edge == "rise" else "rise", other)):
        low, high = center_ps - path.BRACKET_PS, center_ps + path.BRACKET_PS
        lines = [f"calibration {label} {offset_at_zero_ps}", f"bracket {label} {low:.6g} {high:.6g}"]
        for step in range(steps):
            middle = float(f"{(low + high) / 2:.6g}")
            offset = middle + offset_at_zero_ps
            late = offset > flip
            level = 0.699999 if late else 1.07e-6
            offset += kick if late else 0.0
            line = f"step {label} {middle:.6g} {offset:.6g} {offset + 15.6:.6g} {level} {half}"
            if label == edge and step == field:
                line = line.replace(f" {half}", " garbled")
            if not (label == edge and step == skip):
                lines.append(line)
            if late:
                high = middle
            else:
                low = middle
        logs[label] = lines
    # the deck prints the two edges' lines interleaved, run by run
    merged = logs["rise"][:2] + logs["fall"][:2]
    for rise, fall in zip(logs["rise"][2:], logs["fall"][2:]):
        merged += [rise, fall]
    longer = logs["rise"][2:] if len(logs["rise"]) > len(logs["fall"]) else logs["fall"][2:]
    merged += longer[min(len(logs["rise"]), len(logs["fall"])) - 2:]
    return "\n".join(["ngspice banner", *merged, "Note: done"])


@pytest.mark.parametrize("threshold_ps", [-3.83, -2.5, 1.2])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_threshold_from_a_log(threshold_ps, edge):
    offset, source, width = path.threshold(bisection_log(threshold_ps, -9.97, edge=edge), edge)
    assert offset == pytest.approx(threshold_ps * 1e-12, abs=0.05e-12)
    assert source == pytest.approx((threshold_ps + 15.6) * 1e-12, abs=0.05e-12)
    assert 0 < width <= path.RESOLUTION


def test_kickback_at_the_flip_is_bounded():
    offset, _, width = path.threshold(bisection_log(-2.4, -9.97, kick=0.03), "rise")
    assert offset == pytest.approx(-2.4e-12, abs=0.06e-12)
    assert width == pytest.approx(0.108e-12, abs=0.01e-12)
    with pytest.raises(ValueError, match="spans"):
        path.threshold(bisection_log(-2.4, -9.97, kick=0.5), "rise")


def test_the_two_edges_are_read_apart():
    text = bisection_log(-4.0, -9.97, edge="rise", other=1.5)
    assert path.threshold(text, "rise")[0] == pytest.approx(-4.0e-12, abs=0.05e-12)
    assert path.threshold(text, "fall")[0] == pytest.approx(1.5e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        path.threshold(text, "up")


def test_threshold_sign_follows_the_decision():
    # a sampler that decides late only after the reference gives a positive offset
    early, _, _ = path.threshold(bisection_log(-4.0, -9.97), "rise")
    late, _, _ = path.threshold(bisection_log(+4.0, -9.97), "rise")
    assert early < 0 < late
    assert late - early == pytest.approx(8e-12, abs=0.1e-12)


def test_garbled_or_short_logs_fail():
    with pytest.raises(ValueError, match="unparsed"):
        path.threshold(bisection_log(-3.0, -9.97, field=2), "rise")
    with pytest.raises(ValueError, match="steps in the log"):
        path.threshold(bisection_log(-3.0, -9.97, skip=3), "rise")
    with pytest.raises(ValueError, match="bracket"):
        path.threshold(bisection_log(-3.0, -9.97).replace("bracket rise", "brocket rise"), "rise")
    with pytest.raises(ValueError, match="calibration"):
        path.threshold(bisection_log(-3.0, -9.97).replace("calibration rise", "calibration"), "rise")
    with pytest.raises(ValueError, match="unknown edge"):
        path.threshold(bisection_log(-3.0, -9.97).replace("step fall", "step down", 1), "rise")
    with pytest.raises(ValueError):
        path.threshold("", "rise")


def test_unresolved_decision_fails():
    text = bisection_log(-3.0, -9.97).replace("0.699999", "0.33", 1)
    with pytest.raises(ValueError, match="unresolved"):
        path.threshold(text, "rise")


def test_threshold_outside_the_bracket_fails():
    with pytest.raises(ValueError, match="one side"):
        path.threshold(bisection_log(-14.0, -9.97), "rise")


def test_replay_catches_a_step_that_broke_the_rule():
    text = bisection_log(-3.0, -9.97)
    lines = text.splitlines()
    index = [number for number, line in enumerate(lines) if line.startswith("step rise")][2]
    words = lines[index].split()
    words[2] = f"{float(words[2]) + 0.5:.6g}"
    lines[index] = " ".join(words)
    with pytest.raises(ValueError, match="bisection expects"):
        path.threshold("\n".join(lines), "rise")


# waveforms

def trapezoid(t, edges, rise, top=0.7, start_high=False):
    """A wave that switches at each of edges (half way), with linear edges of length rise."""
    level = np.full_like(t, top if start_high else 0.0)
    state = start_high
    for edge in edges:
        ramp = np.clip((t - (edge - rise / 2)) / rise, 0, 1)
        level = np.where(t >= edge - rise / 2, top * (1 - ramp) if state else top * ramp, level)
        state = not state
    return level


def test_edge_slopes_of_known_ramps():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = trapezoid(t, [0.5e-9, 1.2e-9], 20e-12)
    rise = path.edge_slopes(t, v, 0.21, 0.49, "rise")
    fall = path.edge_slopes(t, v, 0.21, 0.49, "fall")
    assert rise == pytest.approx([0.7 / 20e-12], rel=1e-3)
    assert fall == pytest.approx([0.7 / 20e-12], rel=1e-3)
    slower = trapezoid(t, [0.5e-9], 40e-12)
    assert path.edge_slopes(t, slower, 0.21, 0.49, "rise")[0] == pytest.approx(0.7 / 40e-12, rel=1e-3)
    with pytest.raises(ValueError):
        path.edge_slopes(t, v, 0.21, 0.49, "rise", 1e-9, 2e-9)
    with pytest.raises(ValueError):
        path.edge_slopes(t, v, 0.49, 0.21, "rise")


def square_edges(first, period, stop):
    return list(np.arange(first, stop, period / 2))


def test_iq_skews_per_direction_and_worst_in_both_orders():
    t = np.arange(0, 20e-9, 1e-12)
    period = 4e-9
    i_edges = square_edges(0.5e-9, period, 20e-9)
    # Q late by 3 ps after rising I edges and early by 5 ps after falling ones
    q_edges = [edge + period / 4 + (3e-12 if number % 2 == 0 else -5e-12) for number, edge in enumerate(i_edges)]
    i = trapezoid(t, i_edges, 20e-12)
    q = trapezoid(t, [edge for edge in q_edges if edge < 19.9e-9], 20e-12)
    skews = path.iq_skews(t, i, q, 0.35, 4e-9, 16e-9)
    assert skews["rise"] == pytest.approx(3e-12, abs=0.1e-12)
    assert skews["fall"] == pytest.approx(-5e-12, abs=0.1e-12)
    assert path.worst([skews["rise"], skews["fall"]]) == pytest.approx(-5e-12, abs=0.1e-12)
    assert path.worst([skews["fall"], skews["rise"]]) == pytest.approx(-5e-12, abs=0.1e-12)
    assert path.worst([4e-12, -1e-12]) == 4e-12
    assert path.worst([-1e-12, 4e-12]) == 4e-12
    with pytest.raises(ValueError):
        path.worst([])


def chain_waves(m, delays, stop=10e-9, step=0.5e-12, fall_extra=0.0):
    """An ideal chain: div_tspc2 toggles delays[0] after each rising DCO edge, div_m rises
    delays[1] after every M-th falling div2 edge and falls M DCO periods later, and I toggles
    delays[2] after each rising div_m edge (fall_extra later when I falls)."""
    t = np.arange(0, stop, step)
    period = 1 / (4 * m * path.F_REF)
    dco_rises = np.arange(period, stop, period)
    dco_edges = np.sort(np.concatenate([dco_rises, dco_rises + period / 2]))
    div2_edges = dco_rises + delays[0]
    div2_falls = div2_edges[1::2]
    divm_rises = div2_falls[::m] + delays[1]
    divm_edges = np.sort(np.concatenate([divm_rises, divm_rises + m * period]))
    i_edges = divm_rises + delays[2] + np.where(np.arange(divm_rises.size) % 2 == 1, fall_extra, 0.0)
    wave = {"dco_out": trapezoid(t, dco_edges[dco_edges < stop - 1e-11], 10e-12),
            "div2": trapezoid(t, div2_edges[div2_edges < stop - 1e-11], 10e-12),
            "divm": trapezoid(t, divm_edges[divm_edges < stop - 1e-11], 10e-12),
            "i": trapezoid(t, i_edges[i_edges < stop - 1e-11], 10e-12)}
    return t, wave


@pytest.mark.parametrize("m", [4, 5, 6])
def test_divider_delays_of_an_ideal_chain(m):
    delays = (31e-12, 24e-12, 36e-12)
    t, wave = chain_waves(m, delays)
    total, stages, edges, directions = path.divider_delays(t, wave, m, 0.35)
    assert total == pytest.approx(sum(delays), abs=0.2e-12)
    assert stages["div_tspc2"] == pytest.approx(delays[0], abs=0.2e-12)
    assert stages["div_m"] == pytest.approx(delays[1], abs=0.2e-12)
    assert stages["div_ms2"] == pytest.approx(delays[2], abs=0.2e-12)
    assert edges.size >= 2
    assert directions["rise"] == pytest.approx(sum(delays), abs=0.2e-12)


def test_divider_delays_part_rising_and_falling_i_edges():
    t, wave = chain_waves(5, (31e-12, 24e-12, 36e-12), fall_extra=4e-12)
    _, _, _, directions = path.divider_delays(t, wave, 5, 0.35)
    assert directions["rise"] == pytest.approx(91e-12, abs=0.2e-12)
    assert directions["fall"] == pytest.approx(95e-12, abs=0.2e-12)


def test_divider_delays_fail_on_a_wrong_division():
    t, wave = chain_waves(5, (31e-12, 24e-12, 36e-12))
    with pytest.raises(ValueError, match="half periods"):
        path.divider_delays(t, wave, 4, 0.35)


def test_causal_edge():
    assert path.causal_edge([1.0, 2.0, 3.0], 2.5) == 2.0
    with pytest.raises(ValueError):
        path.causal_edge([1.0, 2.0], 0.5)


# noise

def test_band_power_of_white_noise():
    frequency = np.logspace(4, 12, 161)
    density = np.full_like(frequency, 2e-9)
    assert path.band_power(frequency, density, 1e6, 1e9) == pytest.approx(4e-18 * (1e9 - 1e6), rel=1e-9)


def test_band_power_of_flicker_noise():
    frequency = np.logspace(4, 12, 161)
    density = np.sqrt(1e-12 / frequency)
    assert path.band_power(frequency, density, 1e4, 1e8) == pytest.approx(1e-12 * math.log(1e4), rel=1e-6)


def test_band_power_of_a_single_pole():
    frequency = np.logspace(4, 13, 361)
    pole = 2e9
    density = 1e-8 / np.sqrt(1 + (frequency / pole) ** 2)
    exact = 1e-16 * pole * (math.atan(1e12 / pole) - math.atan(1e4 / pole))
    assert path.band_power(frequency, density, 1e4, 1e12) == pytest.approx(exact, rel=0.01)


def test_band_power_rejects_bad_input():
    frequency = np.logspace(4, 12, 161)
    density = np.full_like(frequency, 1e-9)
    with pytest.raises(ValueError):
        path.band_power(frequency, density, 1e3, 1e9)
    with pytest.raises(ValueError):
        path.band_power(frequency, -density, 1e4, 1e9)
    with pytest.raises(ValueError):
        path.band_power(frequency[::-1], density, 1e4, 1e9)
    garbled = density.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        path.band_power(frequency, garbled, 1e4, 1e9)
    with pytest.raises(ValueError):
        path.band_power(frequency, density[:-1], 1e4, 1e9)
    with pytest.raises(ValueError):
        path.band_power(None, density, 1e4, 1e9)


def test_edge_jitter_from_a_known_density_and_slope():
    frequency = np.logspace(4, 12, 161)
    density = np.full_like(frequency, 1e-8)
    # 1e-8 V/rtHz over 1e10 Hz is 1 mV rms, over 40 mV/ps is 25 fs
    assert path.edge_jitter(frequency, density, 40e9, 1e4, 1e10 + 1e4) == pytest.approx(25e-15, rel=1e-6)
    assert path.edge_jitter(frequency, density, 20e9, 1e4, 1e10 + 1e4) == pytest.approx(50e-15, rel=1e-6)
    with pytest.raises(ValueError):
        path.edge_jitter(frequency, density, 0, 1e4, 1e10)
    with pytest.raises(ValueError):
        path.edge_jitter(frequency, density, None, 1e4, 1e10)


def test_quadrature():
    assert path.quadrature([3e-15, 4e-15]) == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        path.quadrature([])
    with pytest.raises(ValueError):
        path.quadrature([1e-15, float("nan")])


def test_noise_run_checks_its_bias(tmp_path, monkeypatch):
    frequency = np.logspace(4, 12, 5)

    def fake_run(deck, folder, name):
        np.savetxt(folder / "noise.txt", np.column_stack([frequency, np.full(5, 1e-9), np.full(5, 2e-9)]))
        return bias

    monkeypatch.setattr(spice, "run", fake_run)
    bias = "bias 0.3369 0.350037 0.350000\n"
    f, out, inp = path.run_noise(tmp_path, "stage", "deck", 0.01)
    assert f == pytest.approx(frequency) and out[0] == 1e-9 and inp[0] == 2e-9
    for bias in ("bias 0.3369 0.41 0.35\n", "bias 0.3369 garbled 0.35\n", "no bias line\n",
                 "bias 0.3 0.35 0.35\nbias 0.3 0.35 0.35\n"):
        with pytest.raises(spice.SimulationFailed):
            path.run_noise(tmp_path, "stage", "deck", 0.01)


# netlists

CELLS = """* two cells
.subckt inv in out vdd vss
N1 out in vdd vdd pmos_lvt l=20n nfin=2
N2 out in vss vss nmos_lvt l=20n nfin=1
Cwire_out out vss {cnet}
.ends
.subckt nand a b y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=1
N2 y b vdd vdd pmos_lvt l=20n nfin=1
N3 y a mid vss nmos_lvt l=20n nfin=2
N4 mid b vss vss nmos_lvt l=20n
+ nfin=2
.ends
"""

DECK = """* deck
vsrc src 0 pulse(0 0.7 1n 20p 20p 1n 2n)
x1 src n1 vdd 0 inv
x2 n1 c y vdd 0 nand
nload_p out_l y vdd vdd pmos_lvt l=20n nfin=2
cw_y y 0 {cnet}
.end
"""


def test_stage_of_a_nand_and_its_loads():
    cells = path.parse_cells(CELLS)
    assert sorted(cells) == ["inv", "nand"]
    elements = path.flatten(DECK, cells)
    plan = path.stage_plan(elements, "y", ["n1"])
    assert sorted(device[1] for device in plan["devices"]) == ["x2.n1", "x2.n2", "x2.n3", "x2.n4"]
    assert plan["inside"] == {"y", "x2.mid"}
    assert [device[1] for device in plan["loads"]] == ["nload_p"]
    assert [capacitor[1] for capacitor in plan["capacitors"]] == ["cw_y"]
    assert plan["held"] == ["c", "out_l"]
    inverter = path.stage_plan(elements, "n1", ["src"])
    assert sorted(device[1] for device in inverter["devices"]) == ["x1.n1", "x1.n2"]
    assert sorted(device[1] for device in inverter["loads"]) == ["x2.n1", "x2.n3"]


def test_netlists_the_stage_cannot_read_fail():
    with pytest.raises(ValueError):
        path.parse_cells(".subckt inv in out vdd vss\nR1 in out 1k\n.ends\n")
    with pytest.raises(ValueError):
        path.parse_cells(".subckt inv in out vdd vss\nN1 out in vdd vdd pmos_lvt\n")
    with pytest.raises(ValueError):
        path.flatten("x1 a b vdd 0 missing\n", path.parse_cells(CELLS))
    with pytest.raises(ValueError):
        path.flatten("x1 a vdd 0 inv\n", path.parse_cells(CELLS))
    with pytest.raises(ValueError):
        path.stage_plan(path.flatten(DECK, path.parse_cells(CELLS)), "src", [])


def test_noise_deck_holds_every_outside_net():
    elements = path.flatten(DECK, path.parse_cells(CELLS))
    plan = path.stage_plan(elements, "y", ["n1"])
    deck = path.noise_deck("nand", plan, {"c": 0.7, "out_l": 0.0}, 0.7, swept="n1", output="y")
    assert "vhold_c c 0 dc 0.700000" in deck
    assert "vsweep n1 0 dc 0 ac 1" in deck
    assert "Nx2_n3 y n1 x2_mid 0 nmos_lvt" in deck
    assert "noise v(y) vsweep" in deck
    with pytest.raises(ValueError, match="no transient level"):
        path.noise_deck("nand", plan, {"c": 0.7}, 0.7, swept="n1", output="y")


# decks

def test_sampler_deck_rejects_unknown_drives():
    with pytest.raises(ValueError):
        path.sampler_deck("ideal")


def test_chain_deck_frequency_follows_m(monkeypatch):
    monkeypatch.setattr(spice, "netlist_include", lambda: "")
    for m in (4, 5, 6):
        deck = path.chain_deck(m)
        assert f"M = {m}" in deck.splitlines()[0]
        assert f"{4 * m * 0.25:.1f} GHz" in deck.splitlines()[0]
    with pytest.raises(ValueError):
        path.chain_deck(7)


def test_corner_of_a_single_pole():
    frequency = np.logspace(4, 12, 161)
    gain = 0.7 / np.sqrt(1 + (frequency / 8e9) ** 2)
    assert path.corner_frequency(frequency, gain) == pytest.approx(8e9, rel=0.02)
    assert path.corner_frequency(frequency, np.full_like(frequency, 0.7)) == pytest.approx(1e12)
    with pytest.raises(ValueError):
        path.corner_frequency(frequency, np.zeros_like(frequency))
    with pytest.raises(ValueError):
        path.corner_frequency(frequency, gain[:-1])
