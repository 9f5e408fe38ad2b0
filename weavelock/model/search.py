"""Largest supply step the locked loop rides, searched inside one simulator process."""

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from . import cosim
from .scenario import Event, Scenario

SIGNS = (1.0, -1.0)


def slipped(trace, cycle):
    """A cycle slip after the step: the unwrapped phase error moving by more than a quarter of an
    I period (the nearest edge changes), the QFD net count leaving -1 to +1, or loss of lock."""
    period = 1 / trace.f_ref_hz
    before = np.mean(trace.phase_s[cycle - 32:cycle])
    wander = np.max(np.abs(trace.phase_s[cycle:] - before))
    net = np.cumsum(trace.qfd_up[cycle:].astype(int) - trace.qfd_dn[cycle:].astype(int))
    return bool(wander > period / 4 or np.any(np.abs(net) > 1) or np.any(trace.lol[cycle:]))


@dataclass
class SupplySearch:
    """Bisection in the logarithm of the step between low_pct and high_pct, for a rise and a fall of
    the supply, each trial a preset start that steps the supply after settle_cycles."""
    name: str
    m: int
    band: int
    fine: int
    settle_cycles: int = 256
    watch_cycles: int = 1024
    low_pct: float = 1e-3
    high_pct: float = 10.0
    steps: int = 10
    # further Scenario fields of every trial, such as register writes
    scenario: dict = field(default_factory=dict)

    def trial(self, step_pct):
        events = [Event(**event) if isinstance(event, dict) else event for event in self.scenario.get("events", [])]
        others = {key: value for key, value in self.scenario.items() if key != "events"}
        events.append(Event(self.settle_cycles, "supply_step", step_pct / 100))
        return Scenario(f"{self.name}_{step_pct:+.5g}", m=self.m, cal_band=self.band, cal_fine=self.fine,
                        cal_preset=True, start_error_s=0.0, cycles=self.settle_cycles + self.watch_cycles,
                        events=events, stop_on_fail=False, **others)

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, values):
        return cls(**values)


async def ridden(dut, params, search, step_pct):
    trace = await cosim.run(dut, params, search.trial(step_pct))
    if trace.lock[search.settle_cycles - 1] != 1:
        raise RuntimeError(f"{trace.name}: the loop was not in lock before the supply step")
    return not slipped(trace, search.settle_cycles)


async def run(dut, params, search):
    """{"rise_pct", "fall_pct", "trials"}: the largest step ridden each way. A direction whose
    smallest step slips gives 0, and one whose largest step is ridden gives high_pct."""
    results = {"trials": 0}
    for sign, key in zip(SIGNS, ("rise_pct", "fall_pct")):
        low_ok = await ridden(dut, params, search, sign * search.low_pct)
        high_ok = await ridden(dut, params, search, sign * search.high_pct)
        results["trials"] += 2
        if not low_ok or high_ok:
            results[key] = 0.0 if not low_ok else search.high_pct
            continue
        low, high = search.low_pct, search.high_pct
        for _ in range(search.steps):
            middle = math.sqrt(low * high)
            if await ridden(dut, params, search, sign * middle):
                low = middle
            else:
                high = middle
            results["trials"] += 1
        results[key] = low
    return results
