"""Waveform and per-cycle measurements shared by the benches and the model."""

import numpy as np

EDGES = ("rise", "fall")


# input checks

def _array(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _bits(name, values, minimum=1):
    array = _array(name, values, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(bool)


def _waveform(t, v, minimum=2):
    t = _array("t", t, minimum)
    v = _array("v", v, minimum)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not monotonic")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


# waveforms

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level in the given direction.

    An empty array is a valid answer here (the signal never crossed); the functions
    built on it raise when they get too few edges.
    """
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def frequency(t, v, level, start=None, stop=None):
    """Frequency from the mean period of the rising crossings inside [start, stop]."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= _scalar("start", start)]
    if stop is not None:
        edges = edges[edges <= _scalar("stop", stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings in the window, at least 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def sample_levels(t, v, times, level):
    """True where the interpolated v is above level at each of the given times."""
    t, v = _waveform(t, v)
    times = _array("times", times)
    level = _scalar("level", level)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times fall outside the waveform")
    return np.interp(times, t, v) > level


def tie_pp_ps(edges, f0):
    """Peak-to-peak time-interval error in ps against a grid of period 1/f0.

    Only the grid's phase is fitted (the mean residual), because the locked loop runs at
    exactly f0. Each edge is given the grid slot nearest to its predecessor's plus the
    rounded interval, so a slow drift is followed instead of wrapping at half a period.
    """
    edges = _array("edges", edges, 3)
    f0 = _scalar("f0", f0, positive=True)
    period = 1.0 / f0

    steps = np.rint(np.diff(edges) / period)
    if np.any(steps < 1):
        raise ValueError("edges out of order or closer than half a period")
    slots = np.concatenate(([0.0], np.cumsum(steps)))

    residual = (edges - edges[0]) - slots * period
    error = residual - residual.mean()
    return (error.max() - error.min()) * 1e12


def spur_dbc(t, v, f0, offset):
    """The larger sideband at f0 - offset or f0 + offset relative to the carrier, in dBc."""
    t, v = _waveform(t, v)
    f0 = _scalar("f0", f0, positive=True)
    offset = _scalar("offset", offset, positive=True)
    if offset >= f0:
        raise ValueError("offset must be below f0")

    duration = t[-1] - t[0]
    resolution = 1.0 / duration
    if min(offset, f0 - offset) < 8 * resolution:
        raise ValueError(f"a record of {duration:.3g} s is too short to part the sidebands from the carrier")

    # resample finely enough that f0 + offset sits well below Nyquist
    step = min(np.median(np.diff(t)), 1.0 / (16.0 * (f0 + offset)))
    count = int(np.floor(duration / step)) + 1
    uniform = t[0] + np.arange(count) * step
    samples = np.interp(uniform, t, v)
    samples = samples - samples.mean()

    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count))) ** 2
    bin_width = 1.0 / (count * step)

    def tone_power(frequency):
        # Power of the Hann main lobe (peak bin and its neighbours), which is within 0.1 dB
        # wherever the tone falls between bins.
        nominal = int(round(frequency / bin_width))
        window = spectrum[nominal - 2:nominal + 3]
        peak = nominal - 2 + int(np.argmax(window))
        return spectrum[peak - 1:peak + 2].sum()

    carrier = tone_power(f0)
    if carrier <= 0:
        raise ValueError("no carrier at f0")
    sideband = max(tone_power(f0 - offset), tone_power(f0 + offset))
    if sideband <= 0:
        return -np.inf
    return 10.0 * np.log10(sideband / carrier)


def mean_power_mw(t, current, vdd):
    """Time-weighted mean of -current * vdd in mW (a source delivering power reads negative)."""
    t, current = _waveform(t, current)
    vdd = _scalar("vdd", vdd, positive=True)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t))
    return -charge / (t[-1] - t[0]) * vdd * 1e3


# per-cycle records

def band_overlap_pct(f_low, f_high, target):
    """Best overlap in percent of target among adjacent band pairs that hold target.

    f_low[b] and f_high[b] are band b at the lowest and highest fine code. When no pair
    holds target, the best (negative) margin by which a pair misses it is returned.
    """
    f_low = _array("f_low", f_low, 2)
    f_high = _array("f_high", f_high, 2)
    _same_length(f_low=f_low, f_high=f_high)
    target = _scalar("target", target, positive=True)
    if np.any(f_high <= f_low):
        raise ValueError("a band's top fine code is not faster than its bottom one")

    bottom = np.maximum(f_low[:-1], f_low[1:])
    top = np.minimum(f_high[:-1], f_high[1:])
    inside = (bottom <= target) & (target <= top)
    if np.any(inside):
        return float(np.max((top - bottom)[inside]) / target * 100.0)
    margin = np.minimum(target - bottom, top - target)
    return float(np.max(margin) / target * 100.0)


def qfd_net_count(up, dn):
    """Number of up samples less the number of down samples."""
    up = _bits("up", up)
    dn = _bits("dn", dn)
    _same_length(up=up, dn=dn)
    return int(up.sum()) - int(dn.sum())


def lock_held_cycles(error_ps, lock, lol, slip, limit_ps=10.0):
    """Length of the good run that ends at the last cycle.

    A cycle is good when abs(error) is within the limit, lock is high, lol is low and
    there was no slip.
    """
    error_ps = _array("error_ps", error_ps)
    lock = _bits("lock", lock)
    lol = _bits("lol", lol)
    slip = _bits("slip", slip)
    _same_length(error_ps=error_ps, lock=lock, lol=lol, slip=slip)
    limit_ps = _scalar("limit_ps", limit_ps, positive=True)

    good = (np.abs(error_ps) <= limit_ps) & lock & ~lol & ~slip
    bad = np.flatnonzero(~good)
    return int(good.size if bad.size == 0 else good.size - 1 - bad[-1])


def residual_error(bb_up, beta):
    """Residual frequency error beta * (2 * duty - 1) from the per-cycle bb_up samples."""
    bb_up = _bits("bb_up", bb_up, 2)
    beta = _scalar("beta", beta, positive=True)
    return beta * (2.0 * bb_up.mean() - 1.0)


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge nearest each reference edge, less that reference edge (late is positive)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback = np.sort(np.asarray(feedback_edges, dtype=float))
    if reference_edges.size == 0 or feedback.size < 2:
        raise ValueError("phase error needs reference edges and at least two feedback edges")
    index = np.clip(np.searchsorted(feedback, reference_edges), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(reference_edges - before < after - reference_edges, before, after)
    return nearest - reference_edges


def longest_run(bits):
    """Longest run of equal values."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no decisions")
    breaks = np.flatnonzero(np.diff(bits) != 0)
    bounds = np.concatenate(([-1], breaks, [bits.size - 1]))
    return int(np.max(np.diff(bounds)))
