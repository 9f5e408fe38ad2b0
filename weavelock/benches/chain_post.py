"""Divider chain figures from the runs of benches/chain.sp: division, div_m duty, I/Q skew, power."""

import os
from pathlib import Path

import numpy as np

from .. import measure, spice

BANDS = (0, 63)
RATIOS = (4, 5, 6)
TOLERANCE = 1e-3
SETTLE_PERIODS = 1.0
COLUMNS = ("dco", "div2", "divm", "i", "q", "current")


def read_case(folder, band, m):
    name = f"chain_band{band}_m{m}"
    t, columns = spice.read_wrdata(folder / name)
    if columns.shape[1] != len(COLUMNS):
        raise spice.SimulationFailed(f"{name}: {columns.shape[1]} columns, {len(COLUMNS)} expected")
    return t, dict(zip(COLUMNS, columns.T))


def divided_window(t, dco, i, m, level):
    # One whole I period shows the division once the chain is on its cycle. A chain that has stopped
    # leaves no whole period and reads as an I frequency of zero, so it counts as a divide error
    # rather than a failed run.
    settle = t[0] + SETTLE_PERIODS * 4 * m / measure.frequency(t, dco, level)
    periods = []
    for edge in ("rise", "fall"):
        edges = measure.crossings(t, i, level, edge)
        edges = edges[edges >= settle]
        if edges.size >= 2:
            periods.append((float(edges[0]), float(edges[1])))
    if not periods:
        return None, 0.0, measure.frequency(t, dco, level, start=settle)
    start, stop = min(periods)
    return (start, stop), 1 / (stop - start), measure.frequency(t, dco, level, start=start, stop=stop)


def duty_pct(t, v, level, start, stop):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges in the window, at least 2 needed")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges in the cycle from {begin:.4e} s")
        shares.append((inside[0] - begin) / (end - begin))
    return 100 * float(np.mean(shares))


def iq_skew_ps(t, i, q, level, start, stop, f_i):
    # worst over rising and falling edges
    quarter = 0.25 / f_i
    worst = None
    for edge in ("rise", "fall"):
        i_edges = measure.crossings(t, i, level, edge)
        q_edges = measure.crossings(t, q, level, edge)
        for time in i_edges[(i_edges >= start) & (i_edges <= stop)]:
            later = q_edges[q_edges > time]
            if later.size == 0:
                continue
            skew = later[0] - time - quarter
            if worst is None or abs(skew) > abs(worst):
                worst = skew
    if worst is None:
        raise ValueError("no Q edge follows an I edge in the window")
    return worst * 1e12


def case_figures(t, wave, m, level, vdd):
    window, f_i, f_dco = divided_window(t, wave["dco"], wave["i"], m, level)
    ratio_error = f_i * 4 * m / f_dco - 1
    figures = {"dco_ghz": f_dco / 1e9, "i_mhz": f_i / 1e6, "ratio_error_pct": 100 * ratio_error}
    # duty, skew and power over the window
    if window is not None:
        start, stop = window
        inside = (t >= start) & (t <= stop)
        figures["div_m_duty_pct"] = duty_pct(t, wave["divm"], level, start, stop)
        figures["iq_skew_ps"] = iq_skew_ps(t, wave["i"], wave["q"], level, start, stop, f_i)
        figures["divider_power_mw"] = measure.mean_power_mw(t[inside], wave["current"][inside], vdd)
    return ratio_error, figures


def chain_figures(folder, vdd):
    level = vdd / 2
    errors = 0
    figures = {}
    for band in BANDS:
        for m in RATIOS:
            t, wave = read_case(folder, band, m)
            ratio_error, found = case_figures(t, wave, m, level, vdd)
            if abs(ratio_error) > TOLERANCE:
                errors += 1
            figures |= {f"{name}_band{band}_m{m}": value for name, value in found.items()}
    return errors, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    errors, figures = chain_figures(folder, spice.vdd())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"divide_errors = {errors}")


if __name__ == "__main__":
    spice.bench_entry(main, "chain post")
