import numpy as np
import pytest

from weavelock.benches import bbpd

HALF = 0.35


def ramp(t, centre, direction, width=20e-12):
    """0 to 0.7 V (or back) with its half-way point at centre."""
    rising = np.clip((t - centre) / width + 0.5, 0.0, 1.0) * 0.7
    return rising if direction == "rise" else 0.7 - rising


def cycle_edge(cycle):
    return bbpd.FIRST_EDGE + (cycle - 1) * bbpd.PERIOD


def waveforms(i_offsets_ps, late, i_directions=None):
    """One copy over len(i_offsets_ps) measured cycles, as read_decisions gets it."""
    cycles = len(i_offsets_ps)
    t = np.arange(0.0, cycle_edge(cycles) + bbpd.PERIOD, 0.5e-12)
    clock = np.zeros_like(t)
    data = np.zeros_like(t)
    bb_up = np.zeros_like(t)
    for cycle in range(1, cycles + 1):
        edge = cycle_edge(cycle)
        window = (t > edge - bbpd.PERIOD / 2) & (t <= edge + bbpd.PERIOD / 2)
        clock[window] = ramp(t[window], edge, "rise")
        direction = (i_directions or {}).get(cycle, bbpd.edge_type(cycle))
        data[window] = ramp(t[window], edge + i_offsets_ps[cycle - 1] * 1e-12, direction)
        after = t >= edge + bbpd.PERIOD / 2
        bb_up[after] = 0.7 if late[cycle - 1] else 0.0
    return t, np.column_stack([np.full_like(t, 0.7), clock, data, bb_up])


def test_single_crossing_gives_time_and_direction():
    t = np.linspace(0, 100e-12, 1001)
    v = ramp(t, 40e-12, "fall")
    time, direction = bbpd.single_crossing(t, v, HALF, 0, 100e-12)
    assert time == pytest.approx(40e-12, abs=1e-15)
    assert direction == "fall"


def test_single_crossing_needs_exactly_one():
    t = np.linspace(0, 200e-12, 2001)
    v = ramp(t, 40e-12, "rise") - ramp(t, 140e-12, "rise")
    with pytest.raises(ValueError, match="2 crossings"):
        bbpd.single_crossing(t, v, HALF, 0, 200e-12)
    with pytest.raises(ValueError, match="0 crossings"):
        bbpd.single_crossing(t, np.zeros_like(t), HALF, 0, 200e-12)


def test_decisions_read_offset_edge_and_side():
    t, columns = waveforms([2.0, -3.0], [True, False])
    rows = bbpd.read_decisions(t, columns, 2, HALF)
    assert [row[0] for row in rows] == ["rise", "fall"]
    assert rows[0][1] == pytest.approx(2.0, abs=0.01)
    assert rows[1][1] == pytest.approx(-3.0, abs=0.01)
    assert [row[2] for row in rows] == [True, False]


def test_decisions_reject_a_swapped_edge_and_a_bad_read():
    t, columns = waveforms([2.0, -3.0], [True, False], i_directions={1: "fall"})
    with pytest.raises(ValueError, match="I falls where it should rise"):
        bbpd.read_decisions(t, columns, 2, HALF)
    t, columns = waveforms([2.0, -3.0], [True, False])
    columns[:, 3] = HALF
    with pytest.raises(ValueError, match="unresolved"):
        bbpd.read_decisions(t, columns, 2, HALF)
    with pytest.raises(ValueError, match="columns"):
        bbpd.read_decisions(t, columns[:, :3], 2, HALF)
    t, columns = waveforms([2.0, -3.0], [True, False])
    with pytest.raises(ValueError, match="stops before"):
        bbpd.read_decisions(t, columns, 3, HALF)


def search(threshold, initial, passes=8, skew=10.0, resolution=bbpd.RESOLUTION_PS):
    """Run the bench's pass rule on decide(shift) = shift > threshold, the offset at the
    samplers being the shift plus skew."""
    tested = []
    for _ in range(passes):
        for shift in bbpd.next_points(bbpd.bracket(tested, initial)):
            tested.append((shift, shift + skew, shift > threshold))
        offset = bbpd.resolved(tested, resolution)
        if offset is not None:
            return offset, tested
    raise AssertionError("not resolved")


@pytest.mark.parametrize("threshold", [1.234, -1.5, 0.0])
def test_search_finds_the_flip_to_the_resolution(threshold):
    offset, tested = search(threshold, (-3.2, 3.2))
    assert offset == pytest.approx(threshold + 10.0, abs=bbpd.RESOLUTION_PS / 2 + 1e-9)
    assert len(tested) <= 3 * bbpd.POINTS


@pytest.mark.parametrize("threshold", [1.234, -1.5, 0.0, -2.5, 2.7])
def test_coarse_search_takes_two_passes_inside_the_first_points_reach(threshold):
    offset, tested = search(threshold, (-3.2, 3.2), resolution=bbpd.COARSE_PS)
    assert offset == pytest.approx(threshold + 10.0, abs=bbpd.COARSE_PS / 2 + 1e-9)
    assert len(tested) == 2 * bbpd.POINTS


def test_search_walks_out_of_a_bracket_that_misses_the_flip():
    offset, tested = search(-2.9, (-3.2, 3.2))
    assert offset == pytest.approx(7.1, abs=bbpd.RESOLUTION_PS / 2 + 1e-9)
    assert len(tested) <= 5 * bbpd.POINTS
    offset, _ = search(9.0, (-3.2, 3.2))
    assert offset == pytest.approx(19.0, abs=bbpd.RESOLUTION_PS / 2 + 1e-9)
    offset, _ = search(-15.0, (-3.2, 3.2))
    assert offset == pytest.approx(-5.0, abs=bbpd.RESOLUTION_PS / 2 + 1e-9)


def test_search_rejects_decisions_that_are_not_monotonic():
    tested = [(0.0, 0.0, True), (1.0, 1.0, False)]
    with pytest.raises(ValueError, match="not monotonic"):
        bbpd.bracket(tested, (-1.0, 1.0))
    with pytest.raises(ValueError, match="not monotonic"):
        bbpd.resolved(tested)


def test_a_small_inversion_at_the_flip_counts_as_resolved():
    tested = [(0.0, 10.0, True), (0.1, 10.2, False)]
    assert bbpd.bracket(tested, (-1.0, 1.0)) == (0.0, 0.1)
    assert bbpd.resolved(tested) == pytest.approx(10.1)


def test_refine_keeps_every_flip_that_can_be_the_worst():
    brackets = {(1, "rise"): (2.9, 3.3), (1, "fall"): (-0.2, 0.2), (2, "rise"): (-3.0, -3.4),
                (2, "fall"): (2.2, 2.6), (3, "rise"): (3.35, 3.75)}
    assert bbpd.to_refine(brackets, set()) == [(2, "rise"), (3, "rise")]
    assert bbpd.to_refine(dict(reversed(list(brackets.items()))), set()) == [(2, "rise"), (3, "rise")]
    assert bbpd.to_refine(brackets, {(2, "rise"), (3, "rise")}) == []


def test_refine_after_a_fine_flip_drops_below_the_coarse_ones():
    brackets = {(1, "rise"): (3.25, 3.35), (2, "fall"): (-3.1, -3.5), (3, "fall"): (1.0, 1.4)}
    assert bbpd.to_refine(brackets, {(1, "rise")}) == [(2, "fall")]


def test_coarse_bracket_allows_its_own_width_of_kickback():
    assert bbpd.resolved([(0.0, 0.0, False), (0.4, 0.55, True)], bbpd.COARSE_PS) == pytest.approx(0.275)
    assert bbpd.resolved([(0.0, 0.0, False), (0.4, 0.55, True)]) is None
    with pytest.raises(ValueError, match="spans"):
        bbpd.resolved([(0.0, 0.0, False), (0.4, 0.7, True)], bbpd.COARSE_PS)


def test_unresolved_and_wide_kickback_brackets():
    assert bbpd.resolved([(0.0, 0.0, False), (0.5, 0.5, True)]) is None
    assert bbpd.resolved([(0.0, 0.0, False)]) is None
    with pytest.raises(ValueError, match="spans"):
        bbpd.resolved([(0.0, 0.0, False), (0.05, 0.6, True)])


def test_worst_keeps_the_sign_in_either_order():
    assert bbpd.worst([1.0, -3.0, 2.0]) == -3.0
    assert bbpd.worst([-3.0, 3.5]) == 3.5
    assert bbpd.worst([3.5, -3.0]) == 3.5
    with pytest.raises(ValueError):
        bbpd.worst([])
    with pytest.raises(ValueError):
        bbpd.worst([1.0, float("nan")])


CELL = """.subckt cell a b vdd vss
N1 x a vdd vdd pmos_lvt l=20n nfin=2
N2 x a vss vss nmos_lvt l=20n nfin=1
N3 y b x vss nmos_rvt l=20n nfin=3
C1 x vss 1f
.ends"""


def test_seeded_copy_takes_one_offset_a_device():
    text = bbpd.seeded(CELL, "cell", "cell_7", [0.01, -0.02, 0.003])
    assert text.startswith(".subckt cell_7 a b vdd vss")
    assert text.count("delvtrand=") == 3
    assert "nfin=1 delvtrand=-0.020000" in text
    with pytest.raises(ValueError):
        bbpd.seeded(CELL, "cell", "cell_7", [0.01, 0.02])


def test_draws_are_fixed_by_the_seed():
    assert np.array_equal(bbpd.draws(3, 5, 0.02), bbpd.draws(3, 5, 0.02))
    assert not np.array_equal(bbpd.draws(3, 5, 0.02), bbpd.draws(4, 5, 0.02))
    assert np.std(bbpd.draws(1, 20000, 0.02)) == pytest.approx(0.02, rel=0.03)


def test_gate_loads_sum_fins_by_model():
    loads = bbpd.gate_loads(CELL, ("a", "b"))
    assert loads["a"] == {("pmos_lvt", "20n"): 2, ("nmos_lvt", "20n"): 1}
    assert loads["b"] == {("nmos_rvt", "20n"): 3}
    with pytest.raises(ValueError, match="no gates on y"):
        bbpd.gate_loads(CELL, ("a", "y"))


def test_sigma_from_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SIGMA_VT", "0.025")
    assert bbpd.sigma_vt() == 0.025
    monkeypatch.setenv("SIGNOFF_SIGMA_VT", "0")
    with pytest.raises(ValueError):
        bbpd.sigma_vt()
