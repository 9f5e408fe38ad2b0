import math
import re

import pytest

from weavelock.benches import qfd


def test_point_names_carry_sign_and_phase():
    assert qfd.point_name(-30, "a") == "net_m30_a"
    assert qfd.point_name(25) == "net_p25"


def test_small_errors_get_more_cycles():
    assert qfd.sign_cycles(2) > qfd.sign_cycles(25)
    assert qfd.sign_cycles(-10) == qfd.sign_cycles(10)
    assert qfd.sign_cycles(2) >= qfd.SIGN_STEPS / 0.08


def test_clock_source_crosses_half_way_at_the_asked_time():
    line = qfd.clock_source("i", "i", 250e6, 3.3e-9).split("\n")[0]
    delay, rise, fall, width, period = (float(word) for word in re.search(r"pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", line).groups())
    crossings = [delay + rise / 2 + k * period for k in range(40)]
    assert min(abs(time - 3.3e-9) for time in crossings) == pytest.approx(0, abs=1e-15)
    assert period == pytest.approx(4e-9)


@pytest.mark.parametrize("phase, i_level, q_level", [(10, 1, 0), (100, 1, 1), (190, 0, 1), (280, 0, 0)])
def test_start_state_matches_the_quadrant(phase, i_level, q_level):
    levels = dict(re.findall(r"v\(([\w.]+)\)=\{(\d)\*vdd\}", qfd.start_state(phase)))
    assert (int(levels["i_s"]), int(levels["q_s"])) == (i_level, q_level)
