"""Analog side of the loop, stepped once per reference cycle: DCO, dividers, samplers, BBPD, QFD, noise.

Phases are in cycles. theta is the I phase (a rising I edge at every whole number), phi the DCO
phase. Times are in seconds.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .params import BANDS, FINE_CODES

# quadrants in the order a fast feedback steps through them (detectors.rst)
QUADRANT = {(1, 0): 0, (1, 1): 1, (0, 1): 2, (0, 0): 3}
HOLD_IDLE = (0, 1)
HOLD_SET = (1, 1)
GUARD_COUNT = 6
GUARD_DELAY = 0.025  # reference cycles (100 ps)
WINDOW_CLEAR = 4
WINDOW_START = 5
HOLD_BIT = 0


# DCO

def log_spline(bands, frequencies):
    """Frequency of every band from the first listed to the last, log f interpolated in band by a
    cubic spline through the listed bands (not-a-knot ends; a line for two bands, a parabola for three).

    The band table is measured at a few bands only. log f bends upwards with band, because each band
    step removes a fixed capacitance from a shrinking total, and a spline follows that bend where a line
    between bands 18 apart would miss it by up to 2%.
    """
    bands = np.asarray(bands, dtype=float)
    logs = np.log(np.asarray(frequencies, dtype=float))
    every = np.arange(int(bands[0]), int(bands[-1]) + 1)
    if bands.size == 1:
        return every, np.exp(logs)
    return every, np.exp(CubicSpline(bands, logs)(every))


class BetaCurve:
    """beta against frequency for one M, log beta piecewise linear in log f and carried on past the
    end points along the end segments."""

    def __init__(self, frequencies, betas, scale=1.0):
        order = np.argsort(frequencies)
        self.logs = [math.log(frequencies[i]) for i in order]
        self.values = [math.log(betas[i] * scale) for i in order]

    def __call__(self, frequency):
        logs, values = self.logs, self.values
        if len(logs) == 1:
            return math.exp(values[0])
        x = math.log(frequency)
        segment = 0
        while segment < len(logs) - 2 and x > logs[segment + 1]:
            segment += 1
        slope = (values[segment + 1] - values[segment]) / (logs[segment + 1] - logs[segment])
        return math.exp(values[segment] + slope * (x - logs[segment]))


def beta_curves(params):
    """beta(f) for M = 4, 5 and 6. Points measured with M = 5's unit at two or more frequencies give
    the shape against frequency, and a point of another M scales that shape to pass through it,
    because that M selects its own unit. Where each M has one point of its own unit, one curve runs
    through them all, so that every M gets its own step at its own target and an interpolated one
    in the bands between. Without points beta is params.beta everywhere."""
    points = params.beta_points
    if not points:
        return {ratio: BetaCurve([1.0], [params.beta]) for ratio in (4, 5, 6)}
    shape = [(f, beta) for f, ratio, beta in points if ratio == 5]
    if len(shape) < 2:
        frequencies, betas = zip(*[(f, beta) for f, _, beta in points])
        curve = BetaCurve(frequencies, betas)
        return {ratio: curve for ratio in (4, 5, 6)}
    frequencies, betas = zip(*shape)
    reference = BetaCurve(frequencies, betas)
    curves = {}
    for ratio in (4, 5, 6):
        own = [(f, beta) for f, r, beta in points if r == ratio]
        if ratio == 5 or not own:
            curves[ratio] = reference
        else:
            f, beta = own[0]
            curves[ratio] = BetaCurve(frequencies, betas, beta / reference(f))
    return curves


class Dco:
    """Band table with log f a cubic spline in band between measured bands and period linear in fine code."""

    def __init__(self, params):
        self.beta = params.beta
        self.curves = beta_curves(params)
        self.period_fine0 = np.full(BANDS, np.nan)
        self.period_fine1023 = np.full(BANDS, np.nan)
        bands, low = log_spline(params.table_bands, params.table_f_fine0_hz)
        _, high = log_spline(params.table_bands, params.table_f_fine1023_hz)
        self.period_fine0[bands] = 1 / low
        self.period_fine1023[bands] = 1 / high
        # plain floats, because numpy scalars slow the per-cycle arithmetic down several times
        self._low = self.period_fine0.tolist()
        self._high = self.period_fine1023.tolist()

    def frequency(self, band, fine, bb_up=0, m=5):
        low = self._low[band]
        if low != low:
            raise ValueError(f"band {band} lies outside the measured band table")
        if not 0 <= fine < FINE_CODES:
            raise ValueError(f"fine code {fine} is out of range")
        period = low + (self._high[band] - low) * fine / (FINE_CODES - 1)
        if not bb_up:
            return 1.0 / period
        return (1.0 + self.curves[m](1.0 / period)) / period

    def beta_at(self, band, fine, m=5):
        return self.curves[m](self.frequency(band, fine))

    def nearest_code(self, target, band=None, m=5):
        """Band and fine code whose two proportional states straddle target most evenly.

        Without a band, the band whose fine span has its centre nearest to target (in log f) is used.
        """
        if band is None:
            spans = [(abs(math.log(target / math.sqrt(self.frequency(b, 0) * self.frequency(b, FINE_CODES - 1)))), b)
                     for b in range(BANDS) if self.period_fine0[b] == self.period_fine0[b]
                     and self.frequency(b, 0) <= target <= self.frequency(b, FINE_CODES - 1)]
            if not spans:
                raise ValueError(f"no measured band reaches {target / 1e9:.4f} GHz")
            band = min(spans)[1]
        beta = self.curves[m](target)
        middle = [abs(math.log(self.frequency(band, fine) * (1 + beta / 2) / target)) for fine in range(FINE_CODES)]
        return band, int(np.argmin(middle))


# dividers, samplers and detectors

def sampler(theta, frequency, offset_rise, offset_fall):
    """Level a sense-amplifier flop takes from a clock of phase theta at the reference edge.

    The decision flips when a rising clock edge comes offset_rise after the reference edge
    (offset_fall for a falling edge), so the flop reads high when the latest edge before its own
    decision point was a rising one.
    """
    since_rise = ((theta + offset_rise * frequency) % 1.0) / frequency
    since_fall = ((theta + offset_fall * frequency - 0.5) % 1.0) / frequency
    return int(offset_rise - since_rise > offset_fall - since_fall)


def edge_error(theta, frequency):
    """Time from the reference edge to the nearest I edge of either polarity, positive when late."""
    half_cycles = 2.0 * theta
    return (round(half_cycles) - half_cycles) / (2.0 * frequency)


def bbpd(i_s, q_s):
    return int(i_s == q_s)


def classify(previous, present):
    """slow and fast flags of one quadrant step; a double step sets both."""
    step = (QUADRANT[present] - QUADRANT[previous]) % 4
    return int(step in (2, 3)), int(step in (1, 2))


class Qfd:
    """The QFD as built: classifier, two-flop hold stepped by one bit of the window counter (w0,
    the reference divided by two), harmonic guard counting I rising edges in the open half of each
    window of eight cycles, and falling-edge retiming.

    The start state is the qfd bench's: previous samples equal to the first samples, hold idle,
    window two cycles before it opens, edge counter set and both outputs low.
    """

    def __init__(self, hold_bit=HOLD_BIT):
        self.hold_bit = hold_bit
        self.previous = None
        self.hold = HOLD_IDLE
        self.window = WINDOW_START
        self.count_start = None
        self.counted = 0
        self.theta_rise = None
        self.trig = 0
        self.guard = 0
        self.events = {"double": 0, "guard": 0}

    def rising(self, i_s, q_s, theta):
        """Reference rising edge: samples and the double-step trigger."""
        present = (i_s, q_s)
        previous = present if self.previous is None else self.previous
        slow, fast = classify(previous, present)
        self.previous = present
        self.theta_rise = theta

        self.trig = int(slow and fast)
        if self.trig:
            self.hold = HOLD_SET
            self.events["double"] += 1
        return slow, fast

    def falling(self, slow, fast, theta):
        """Reference falling edge: guard since the last falling edge, retiming, then the counters."""
        # c2 and c1 are both low from the 6th edge to the 7th, and the guard sets the hold at once.
        # The window opens and closes GUARD_DELAY after its falling edges, and an edge must come
        # GUARD_DELAY before a falling edge to set the hold in time for its retiming.
        delay = GUARD_DELAY * 2 * (theta - self.theta_rise) if self.theta_rise is not None else 0.0
        self.guard = 0
        guard_now = guard_late = False
        if self.count_start is not None:
            counted = max(math.floor(theta - delay) - self.count_start, self.counted)
            self.guard = int(any(edges % 8 >= GUARD_COUNT for edges in range(self.counted, counted + 1)))
            guard_now = counted % 8 >= GUARD_COUNT
            self.counted = counted
            if self.window == 0:
                final = math.floor(theta + delay) - self.count_start
                guard_late = any(edges % 8 >= GUARD_COUNT for edges in range(counted + 1, final + 1))
        if self.guard:
            self.hold = HOLD_SET
            self.events["guard"] += 1

        held = self.hold != HOLD_IDLE
        up = int(slow or held)
        dn = int(fast and not held)

        # ripple down counter; a trigger still high at the clock edge keeps the hold set
        window = (self.window - 1) % 8
        clock_rises = not (self.window >> self.hold_bit) & 1 and (window >> self.hold_bit) & 1
        if clock_rises and not (self.trig or guard_now):
            h1, h2 = self.hold
            self.hold = (h1 & h2, 1 - h1)
        if guard_late:
            self.hold = HOLD_SET
            self.events["guard"] += 1
        self.window = window
        if window >= WINDOW_CLEAR:
            self.count_start = None
        elif self.count_start is None:
            self.count_start = math.floor(theta + delay)
            self.counted = 0
        return up, dn


# noise

def one_over_f(white):
    """Kasdin's fractional integration of unit white noise for a 1/f spectrum.

    The output's one-sided spectrum is var(white) / (pi f) per unit sample time, for f well below
    half the sample rate.
    """
    count = white.size
    taps = np.ones(count)
    taps[1:] = np.cumprod((np.arange(1, count) - 0.5) / np.arange(1, count))
    size = 1 << (2 * count - 1).bit_length()
    return np.fft.irfft(np.fft.rfft(white, size) * np.fft.rfft(taps, size), size)[:count]


@dataclass
class NoiseRecord:
    thermal_s: list
    flicker: list
    path_s: list
    reference_s: list
    output_s: list


def noise_record(params, cycles, seed, f_ref):
    """Per-cycle draws of every source, in a fixed order so that a source alone sees the same draws.

    DCO noise is fractional frequency noise scaled from L(df) = a_th / df^2 + a_fl / df^3 at the
    carrier where it was measured: white frequency noise gives a phase random walk of variance
    a_th T / f_c^2 (seconds squared) a cycle, and 1/f frequency noise has S_y = 2 a_fl / (f_c^2 f).
    """
    rng = np.random.default_rng(seed)
    white = rng.standard_normal((5, cycles))
    period = 1.0 / f_ref
    carrier = params.noise_carrier_hz
    return NoiseRecord(
        thermal_s=(white[0] * math.sqrt(params.dco_thermal_hz * period) / carrier).tolist(),
        flicker=(one_over_f(white[1]) * math.sqrt(2 * math.pi * params.dco_flicker_hz2) / carrier).tolist(),
        path_s=(white[2] * math.hypot(params.jitter_divider_s, params.jitter_sampler_s)).tolist(),
        reference_s=(white[3] * params.jitter_ref_buffer_s).tolist(),
        output_s=(white[4] * params.jitter_output_s).tolist(),
    )


# the analog loop

@dataclass
class Cycle:
    i_s: int
    q_s: int
    bb_up: int
    qfd_up: int
    qfd_dn: int
    error_s: float
    phase_s: float
    f_dco_hz: float
    out_phase_s: float


class Analog:
    """DCO, dividers, samplers, BBPD and QFD around whatever sets the codes.

    Each call of cycle() takes the codes in force from reference edge k to edge k + 1. It samples
    at edge k, retimes on the falling edge, and accumulates the DCO phase over the cycle with the
    proportional unit set by decision k - 1 in the first half and by decision k in the second.
    """

    def __init__(self, params, scenario, m_start=5):
        self.params = params
        self.dco = Dco(params)
        self.delays = {int(ratio): delay for ratio, delay in params.divider_delay_s.items()}
        self.offsets = (params.sampler_offset_rise_s, params.sampler_offset_fall_s)
        self.period = 1.0 / scenario.f_ref_hz
        self.f_ref = scenario.f_ref_hz
        self.noise = noise_record(params, scenario.cycles, scenario.seed, scenario.f_ref_hz) if scenario.noise else None
        self.qfd = Qfd()

        self.scale = scenario.start_scale
        self.ramp = 0.0
        self.supply = 0.0
        self.reference_shift = 0.0
        self.bb = scenario.start_bb_up
        self.m = m_start
        self.straps = (scenario.cal_band, scenario.cal_fine)
        self.override = None
        if scenario.start_ratio is not None:
            self.override = scenario.start_ratio * scenario.f_target_hz / self.dco.frequency(*self.straps)
        self.f_last = self.frequency(*self.straps, 0, m_start)

        f_i = self.f_last / (4 * m_start)
        delay = params.divider_delay_s[str(m_start)]
        if scenario.start_error_s is not None:
            edge = -scenario.start_error_s * f_i
        else:
            edge = scenario.start_phase
        self.theta = edge + delay * f_i
        self.phi = 0.0
        self.ideal = 0.0
        self.grid = None

    # events

    def step_reference(self, seconds):
        self.reference_shift += seconds

    def scale_frequency(self, factor):
        self.scale *= factor

    def ramp_frequency(self, relative):
        """Relative frequency change applied at the start of every cycle from now on (0 stops it)."""
        if not relative > -1:
            raise ValueError("a frequency ramp must keep the frequency positive")
        self.ramp = relative

    def step_supply(self, relative):
        if self.params.supply_sensitivity is None:
            raise ValueError("a supply step needs the supply sensitivity, which these parameters lack")
        self.supply += relative

    # blocks

    def frequency(self, band, fine, bb_up, m=5):
        f = self.dco.frequency(band, fine, bb_up, m) * self.scale
        if self.supply:
            f *= 1.0 + self.params.supply_sensitivity * self.supply
        if self.override is not None:
            if (band, fine) != self.straps:
                self.override = None
            else:
                f *= self.override
        return f

    def cycle(self, k, band, fine, m):
        if self.ramp:
            self.scale *= 1.0 + self.ramp
        params = self.params
        noise = self.noise
        half = self.period / 2
        rise, fall = self.offsets

        # reference edge k, with the I phase of the previous cycle's ratio and frequency
        f_i = self.f_last / (4 * self.m)
        delay = self.delays[self.m]
        shift = self.reference_shift + (noise.reference_s[k] if noise else 0.0)
        theta = self.theta + (shift - delay) * f_i
        sampled = theta - (noise.path_s[k] * f_i if noise else 0.0)

        # samplers, BBPD and QFD classifier
        i_s = sampler(sampled, f_i, rise, fall)
        q_s = sampler(sampled - 0.25 - params.iq_skew_s * f_i, f_i, rise, fall)
        error = edge_error(theta, f_i)
        if self.grid is None:
            self.grid = theta + error * f_i - k
        phase = (k + self.grid - theta) / f_i
        slow, fast = self.qfd.rising(i_s, q_s, theta)
        bb = bbpd(i_s, q_s)

        # first half on decision k - 1, then the falling edge
        ratio = 4 * m
        f_first = self.frequency(band, fine, self.bb, m)
        f_second = self.frequency(band, fine, bb, m)
        theta_fall = self.theta + f_first * (half + self.reference_shift - self.delays[m]) / ratio
        up, dn = self.qfd.falling(slow, fast, theta_fall)

        # DCO phase over the cycle
        cycles = (f_first + f_second) * half
        if noise:
            cycles += cycles * noise.flicker[k] + f_second * noise.thermal_s[k]
        f_target = ratio * self.f_ref
        out_phase = (self.phi - self.ideal) / f_target + (noise.output_s[k] if noise else 0.0)

        self.phi += cycles
        self.theta += cycles / ratio
        self.ideal += ratio
        self.bb = bb
        self.f_last = f_second * (1.0 + noise.flicker[k]) if noise else f_second
        self.m = m
        return Cycle(i_s, q_s, bb, up, dn, error, phase, cycles / self.period, out_phase)


def qfd_point(params, x, phase_degrees, cycles, f_ref=250e6):
    """The qfd bench's point open-loop: I and Q in exact quadrature at f_ref (1 + x), I at phase_degrees
    at the first reference edge, from the bench's start state. Returns up and down per cycle.
    """
    f_i = f_ref * (1 + x)
    qfd = Qfd()
    ups, dns = [], []
    for k in range(cycles):
        theta = phase_degrees / 360 + k * (1 + x)
        i_s = sampler(theta, f_i, params.sampler_offset_rise_s, params.sampler_offset_fall_s)
        q_s = sampler(theta - 0.25, f_i, params.sampler_offset_rise_s, params.sampler_offset_fall_s)
        slow, fast = qfd.rising(i_s, q_s, theta)
        up, dn = qfd.falling(slow, fast, theta + (1 + x) / 2)
        ups.append(up)
        dns.append(dn)
    return np.array(ups), np.array(dns)
