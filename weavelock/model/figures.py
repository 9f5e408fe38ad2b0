"""Loop figures from model traces: lock time, step response and bandwidth, random jitter."""

import math

import numpy as np
from scipy.ndimage import median_filter
from scipy.signal import get_window

from .analog import Dco
from .runner import simulate
from .scenario import Event, Scenario, Trace

T63_FRACTION = 0.37
# A noiseless line counts where it stands this far above the noisy run's local floor, and the
# Hann window spreads it over this many bins either side.
LINE_THRESHOLD = 0.1
LINE_SPREAD_BINS = 3
FLOOR_BINS = 65


def lock_time_us(trace):
    """Time from reset release (half a cycle before cycle 0) to lock. A run that never locks gives
    its bound, the cycles it was allowed, never less."""
    cycle = trace.lock_cycle
    if cycle is None:
        return trace.bound_cycles / trace.f_ref_hz * 1e6
    return (cycle + 0.5) / trace.f_ref_hz * 1e6


def t63_cycles(errors, step):
    """First cycle at which the error has fallen to 37% of the step."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty list of finite values")
    if not step or not math.isfinite(step):
        raise ValueError("step must be finite and not zero")
    settled = np.flatnonzero(errors / step <= T63_FRACTION)
    if settled.size == 0:
        raise ValueError(f"the error never fell to 37% of the step in {errors.size} cycles")
    return int(settled[0])


def bandwidth_mhz(t63, f_ref):
    if not t63 > 0 or not f_ref > 0:
        raise ValueError("t63 and f_ref must be positive")
    return f_ref / (2 * math.pi * t63) / 1e6


def overshoot_ps(phase, start, step, settled=64):
    """Largest excursion of the phase error past its new value after a reference step, in ps.

    The step moves the reference later by step at cycle start, which pulls the error (positive when
    the feedback is late) by -step. The new value is the mean error over the settled cycles before
    the step, and the excursion is counted on the side opposite to the step's first error.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or not np.all(np.isfinite(phase)):
        raise ValueError("the phase error must be a one-dimensional finite record")
    if not step or not math.isfinite(step):
        raise ValueError("step must be finite and not zero")
    if int(start) != start or not settled <= start < phase.size - 1:
        raise ValueError(f"the step at cycle {start} needs {settled} cycles before it and two after it "
                         f"in a record of {phase.size}")
    sign = math.copysign(1.0, step)
    after = (phase[start:] - np.mean(phase[start - settled:start])) * sign
    if not after[:2].min() <= -abs(step) / 2:
        raise ValueError(f"the error did not move by -{step * 1e12:.3g} ps at cycle {start}")
    return max(float(np.max(after)), 0.0) * 1e12


def slew_ps(errors, step):
    """Mean slew in ps a cycle from the first decision to t63."""
    end = t63_cycles(errors, step)
    return (errors[0] - errors[end]) / end * 1e12 * np.sign(step)


# random jitter

def _record(source):
    if isinstance(source, Trace):
        start = source.lock_cycle
        if start is None:
            raise ValueError(f"trace {source.name} never locked")
        return np.asarray(source.out_phase_s[start:], dtype=float)
    record = np.asarray(source, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ValueError("a phase record must be one-dimensional and finite")
    return record


def phase_psd(record, f_ref):
    """One-sided PSD (s^2/Hz) of a per-cycle excess-phase record, Hann window, linear trend removed."""
    record = np.asarray(record, dtype=float)
    cycles = np.arange(record.size)
    record = record - np.polyval(np.polyfit(cycles, record, 1), cycles)
    window = get_window("hann", record.size)
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2 / (f_ref * np.sum(window ** 2))
    spectrum[1:] *= 2
    if record.size % 2 == 0:
        spectrum[-1] /= 2
    return np.fft.rfftfreq(record.size, 1 / f_ref), spectrum


def line_bins(noisy, clean):
    """Bins where the noiseless run has a discrete line above the noisy run's floor."""
    floor = median_filter(noisy, size=FLOOR_BINS, mode="nearest")
    lines = clean > LINE_THRESHOLD * floor
    lines[0] = True
    spread = np.ones(2 * LINE_SPREAD_BINS + 1, dtype=bool)
    return np.convolve(lines, spread, mode="same") > 0, floor


def rj_rms_ps(noisy_trace, clean_trace, f_ref, low=10e3, high=125e6):
    """Random jitter: the noisy run's phase spectrum with the noiseless run's lines replaced by the
    local floor, integrated from low to high. Takes traces (from lock on) or per-cycle records."""
    noisy = _record(noisy_trace)
    clean = _record(clean_trace)
    length = min(noisy.size, clean.size)
    if length < 2 * f_ref / low:
        raise ValueError(f"{length} cycles do not resolve {low / 1e3:g} kHz")
    noisy, clean = noisy[-length:], clean[-length:]
    frequencies, noisy_psd = phase_psd(noisy, f_ref)
    _, clean_psd = phase_psd(clean, f_ref)
    lines, floor = line_bins(noisy_psd, clean_psd)
    psd = np.where(lines, floor, noisy_psd)
    band = (frequencies >= low) & (frequencies <= high)
    if not band.any():
        raise ValueError("no spectrum bins between the limits")
    return math.sqrt(np.sum(psd[band]) * (frequencies[1] - frequencies[0])) * 1e12


def band_rms_ps(record, f_ref, low=10e3, high=125e6):
    """rms of a phase record between low and high, nothing removed."""
    frequencies, psd = phase_psd(_record(record), f_ref)
    band = (frequencies >= low) & (frequencies <= high)
    return math.sqrt(np.sum(psd[band]) * (frequencies[1] - frequencies[0])) * 1e12


def phase_noise_dbc(record, f_ref, f_out):
    """L(f) in dBc/Hz of an excess-phase record in seconds, at carrier f_out."""
    frequencies, psd = phase_psd(record, f_ref)
    radians = psd * (2 * math.pi * f_out) ** 2
    return frequencies[1:], 10 * np.log10(radians[1:] / 2)


# step response

def step_scenario(params, band, fine, residual, step_s=20e-12, cycles=24, m=5, start_bb_up=0):
    """Preset start in TRACK with the feedback step_s late at the first decision, the DCO scaled so
    that the bb_up duty in lock would be (1 + residual / beta) / 2."""
    target = 4 * m * params.f_ref_hz
    load_on = target / (1 + (params.beta + residual) / 2)
    scale = load_on / Dco(params).frequency(band, fine)
    return Scenario(name="step", m=m, f_ref_hz=params.f_ref_hz, cal_band=band, cal_fine=fine, cal_preset=True,
                    start_error_s=step_s, cycles=cycles, events=[Event(0, "freq_scale", scale)],
                    stop_on_fail=False, start_bb_up=start_bb_up)


def step_response(params, band, fine, residual, step_s=20e-12, cycles=24, folder=None, start_bb_up=0):
    """Phase error per cycle (s) of the noiseless step from those codes, first decision first."""
    if folder is None:
        raise ValueError("step_response needs a run folder for its build")
    scenario = step_scenario(params, band, fine, residual, step_s, cycles, start_bb_up=start_bb_up)
    trace = simulate(params.quiet(), [scenario], folder)[0]
    if len(trace) != cycles:
        raise ValueError(f"step run stopped after {len(trace)} of {cycles} cycles")
    return trace.error_s.copy()
