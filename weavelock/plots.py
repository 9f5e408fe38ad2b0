"""Model plots for the documentation, drawn from the traces a model bench run saved.

    python3 -m weavelock.plots RUN_FOLDER [--doc doc]

RUN_FOLDER is the model bench's run folder at one corner (runs/model/typical by hand). The script
reads RUN_FOLDER/params.json and the traces in RUN_FOLDER/model, and draws the phase noise of each
noise run (doc/model_phase_noise.png) and the cold start from band 63 at M = 5
(doc/model_cold_start.png). The committed plots are of the typical run named in doc/blocks/model.rst.
"""

import argparse
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .model import figures  # noqa: E402
from .model.params import Params  # noqa: E402
from .model.scenario import Trace, state_name  # noqa: E402

NOISE_RUNS = {"noise_all": "all sources", "noise_dco_thermal": "DCO thermal", "noise_dco_flicker": "DCO flicker",
              "noise_path": "dividers and samplers", "noise_buffers": "buffers", "noise_clean": "no noise"}
LOW, HIGH = 10e3, 125e6
BINS = 160


def smoothed(frequencies, level):
    """Mean of the linear level in log-spaced bins, so that the curves stay readable and the file small."""
    edges = np.geomspace(LOW, HIGH, BINS + 1)
    index = np.digitize(frequencies, edges) - 1
    keep = (index >= 0) & (index < BINS)
    power = np.bincount(index[keep], weights=10 ** (level[keep] / 10), minlength=BINS)
    counts = np.bincount(index[keep], minlength=BINS)
    used = counts > 0
    return np.sqrt(edges[:-1] * edges[1:])[used], 10 * np.log10(power[used] / counts[used])


def phase_noise_plot(folder, params, out):
    fig, axis = plt.subplots(figsize=(7, 4.2))
    for name, label in NOISE_RUNS.items():
        trace = Trace.load(folder / f"{name}.npz")
        record = trace.out_phase_s[-(1 << 16):]
        f_out = 4 * int(trace.m[-1]) * trace.f_ref_hz
        frequencies, level = figures.phase_noise_dbc(record, trace.f_ref_hz, f_out)
        x, y = smoothed(frequencies, level)
        style = {"color": "black", "linewidth": 1.6} if name == "noise_all" else {"linewidth": 1.0}
        if name == "noise_clean":
            style = {"color": "grey", "linestyle": ":", "linewidth": 1.0}
        axis.semilogx(x, y, label=label, **style)
    axis.set_xlim(LOW, HIGH)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Model phase noise at 5.0 GHz, {params.corner} corner, by source")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(out, dpi=72)
    plt.close(fig)


def cold_start_plot(folder, params, name, out):
    trace = Trace.load(folder / f"{name}.npz")
    if trace.lock_cycle is not None:
        trace.truncate(min(len(trace), int(trace.lock_cycle * 1.25) + 64))
    time_us = (np.arange(len(trace)) + 0.5) / trace.f_ref_hz * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 5.4), sharex=True)
    axes[0].step(time_us, trace.band, where="post", color="tab:blue")
    axes[0].set_ylabel("band")
    axes[1].step(time_us, trace.fine, where="post", color="tab:orange")
    axes[1].set_ylabel("fine")
    axes[2].plot(time_us, trace.f_dco_hz / 1e9, color="tab:green", linewidth=0.8)
    axes[2].axhline(4 * int(trace.m[-1]) * trace.f_ref_hz / 1e9, color="grey", linestyle=":", linewidth=0.8)
    axes[2].set_ylabel("DCO (GHz)")
    axes[2].set_xlabel("time from reset release (us)")

    changes = np.flatnonzero(np.diff(trace.state)) + 1
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        for change in changes:
            axis.axvline(time_us[change], color="grey", linewidth=0.4)
    for change in changes:
        axes[0].annotate(state_name(int(trace.state[change])), (time_us[change], 63), fontsize=7,
                         rotation=90, va="top", ha="right")
    if trace.lock_cycle is not None:
        locked = figures.lock_time_us(trace)
        for axis in axes:
            axis.axvline(locked, color="red", linewidth=1.0)
        axes[2].annotate(f"lock {locked:.2f} us", (locked, axes[2].get_ylim()[1]), color="red", fontsize=8,
                         va="top", ha="left")
    axes[0].set_title(f"Model cold start, {params.corner} corner, {trace.name.replace('_', ' ')}")
    fig.tight_layout()
    fig.savefig(out, dpi=72)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--doc", type=Path, default=Path(__file__).resolve().parent.parent / "doc")
    parser.add_argument("--start", default="m5_b63", help="cold start to draw")
    arguments = parser.parse_args()
    params = Params.load(arguments.run_folder / "params.json")
    traces = arguments.run_folder / "model"
    phase_noise_plot(traces, params, arguments.doc / "model_phase_noise.png")
    cold_start_plot(traces, params, arguments.start, arguments.doc / "model_cold_start.png")
    for name in ("model_phase_noise.png", "model_cold_start.png"):
        print(f"{name} = {math.ceil((arguments.doc / name).stat().st_size / 1024)} kB")


if __name__ == "__main__":
    main()
