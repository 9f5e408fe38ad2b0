"""Model runs: what happens in a run, and what it records."""

import dataclasses
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Sequencer states as the RTL encodes them (Trace.state, STATUS.state)
STATE_NAMES = ("RESET", "BAND", "FREQ", "PHASE", "TRACK", "FAIL")
RESET, BAND, FREQ, PHASE, TRACK, FAIL = range(len(STATE_NAMES))


def state_name(code):
    return STATE_NAMES[code] if 0 <= code < len(STATE_NAMES) else f"state {code}"

EVENT_KINDS = ("ref_phase_step", "freq_scale", "supply_step", "freq_ramp", "write", "read", "reset")


def cosim_band_step(path=Path(__file__).resolve().parents[2] / "rtl" / "weavelock_cosim.sv"):
    """The band-step strap that the co-simulation top ties, the typical 5.0 GHz band step in fine LSB."""
    match = re.search(r"BAND_STEP_TYPICAL\s*=\s*10'd(\d+)", Path(path).read_text())
    if not match:
        raise ValueError(f"{path} ties no BAND_STEP_TYPICAL")
    return int(match[1])


BAND_STEP_TYPICAL = cosim_band_step()


@dataclass
class Event:
    cycle: int
    kind: str
    value: float = 0.0
    address: int = 0

    def __post_init__(self):
        if self.kind not in EVENT_KINDS:
            raise ValueError(f"unknown event kind {self.kind!r}")
        if int(self.cycle) != self.cycle or self.cycle < 0:
            raise ValueError(f"event cycle {self.cycle!r} is not a cycle number")
        self.cycle = int(self.cycle)
        if self.kind == "freq_scale" and not self.value > 0:
            raise ValueError("freq_scale needs a positive factor")
        if self.kind == "reset" and int(self.value) < 1:
            raise ValueError("reset needs at least one cycle")
        if self.kind in ("write", "read") and not 0 <= self.address < 8:
            raise ValueError(f"register address {self.address} is out of range")


@dataclass
class Scenario:
    name: str
    m: int = 5
    f_ref_hz: float = 250e6
    cal_band: int = 0
    cal_fine: int = 512
    cal_preset: bool = False
    cal_band_step: int = BAND_STEP_TYPICAL
    relock_enable: bool = True
    start_error_s: float = None
    start_ratio: float = None
    noise: bool = False
    seed: int = 1
    cycles: int = 2000
    events: list = field(default_factory=list)
    stop_on_lock: bool = False
    stop_on_fail: bool = True
    # I phase in cycles at the first reference edge, for starts without start_error_s
    start_phase: float = 0.125
    # bb_up before the first decision, as the BBPD's retiming flop powers up
    start_bb_up: int = 0
    # DCO frequency scale from before cycle 0, which a freq_scale event then changes
    start_scale: float = 1.0

    def __post_init__(self):
        if self.m not in (4, 5, 6):
            raise ValueError(f"M = {self.m} has no divider setting")
        if not 0 <= self.cal_band < 64 or not 0 <= self.cal_fine < 1024 or not 0 <= self.cal_band_step < 1024:
            raise ValueError("strap codes out of range")
        if self.cycles < 1:
            raise ValueError("a run needs at least one cycle")
        if self.start_ratio is not None and not self.start_ratio > 0:
            raise ValueError("start_ratio must be positive")
        if self.start_bb_up not in (0, 1):
            raise ValueError("start_bb_up must be 0 or 1")
        if not self.start_scale > 0:
            raise ValueError("start_scale must be positive")
        self.events = sorted((event if isinstance(event, Event) else Event(**event) for event in self.events),
                             key=lambda event: event.cycle)

    @property
    def f_target_hz(self):
        return 4 * self.m * self.f_ref_hz

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, values):
        return cls(**values)


TRACE_ARRAYS = {
    "band": np.int16, "fine": np.int16, "m": np.int8, "state": np.int8, "lock": np.int8, "lol": np.int8,
    "search_fail": np.int8, "bb_up": np.int8, "qfd_up": np.int8, "qfd_dn": np.int8, "error_s": np.float64,
    "phase_s": np.float64, "f_dco_hz": np.float64, "out_phase_s": np.float64, "reg_rdata": np.int32,
}


class Trace:
    """Per-cycle record of one run. Cycle 0 is the first reference edge after reset release.

    error_s is the time from each reference edge to the nearest I edge (positive when the feedback
    is late), phase_s the same error unwrapped, and out_phase_s the DCO's excess phase against an
    ideal 4 M f_ref grid in seconds (positive when ahead), with the output buffers' jitter when
    noise is on. band, fine and m (the ratio M) are those in force during the cycle.
    """

    def __init__(self, name, cycles, f_ref_hz=250e6, bound_cycles=None, scenario=None):
        self.name = name
        self.f_ref_hz = f_ref_hz
        self.bound_cycles = cycles if bound_cycles is None else bound_cycles
        self.scenario = scenario or {}
        for key, kind in TRACE_ARRAYS.items():
            setattr(self, key, np.zeros(cycles, dtype=kind))
        self.length = cycles

    def __len__(self):
        return self.length

    def truncate(self, length):
        for key in TRACE_ARRAYS:
            setattr(self, key, getattr(self, key)[:length])
        self.length = length

    @property
    def lock_cycle(self):
        locked = np.flatnonzero(self.lock)
        return int(locked[0]) if locked.size else None

    def save(self, path):
        meta = {"name": self.name, "f_ref_hz": self.f_ref_hz, "bound_cycles": self.bound_cycles,
                "scenario": self.scenario}
        np.savez_compressed(path, meta=json.dumps(meta), **{key: getattr(self, key) for key in TRACE_ARRAYS})

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"trace {path} is missing")
        with np.load(path) as data:
            missing = [key for key in ("meta", *TRACE_ARRAYS) if key not in data]
            if missing:
                raise ValueError(f"trace {path} lacks {', '.join(missing)}")
            meta = json.loads(str(data["meta"]))
            lengths = {data[key].size for key in TRACE_ARRAYS}
            if len(lengths) != 1:
                raise ValueError(f"trace {path} holds arrays of different lengths")
            trace = cls(meta["name"], lengths.pop(), meta["f_ref_hz"], meta["bound_cycles"], meta["scenario"])
            for key in TRACE_ARRAYS:
                setattr(trace, key, np.array(data[key]))
        return trace
