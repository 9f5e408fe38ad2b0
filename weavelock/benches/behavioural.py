"""Closed loop on the behavioural blocks with the logic in d_cosim: cold start and preset start."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from .. import measure, spice
from ..spice import ROOT, SimulationFailed

DECK = ROOT / "benches" / "loop_behavioural.sp"
BLOCKS = ROOT / "benches" / "behavioural_blocks.sp"
COSIM = ROOT / "build" / "logic" / "weavelock_cosim.so"
WRAPPER = ROOT / "rtl" / "weavelock_cosim.sv"
LOGIC = ROOT / "rtl" / "weavelock_logic.sv"

F_REFERENCE = 250e6
T_REFERENCE = 1 / F_REFERENCE
M = 5
F_TARGET = 4 * M * F_REFERENCE
STEP_ERROR = 20e-12
LOCK_LIMIT_PS = 10.0
HOLD_CYCLES = 200
COLD_STOP = 6e-6
ALIGN_STOP = 3e-9
PRESET_STOP = 3e-6

# Status register address and field, and the deck node that carries the logic clock
STATUS_ADDRESS = 4
STATE_FIELD = slice(3, 6)
CLOCK_ALIAS = {"clk": "ref"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def block_parameters():
    """Numeric .param values of the behavioural blocks (expressions are left out)."""
    values = {}
    for line in BLOCKS.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if not value.startswith("{"):
                    values[name] = spice_number(value)
    needed = ["f_band0", "f_band63", "alpha", "beta", "t_reference_buffer"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{BLOCKS.name} lacks .param {', '.join(missing)}")
    return values


def dco_frequency(parameters, band, fine, bb_up):
    step = np.log(parameters["f_band63"] / parameters["f_band0"]) / 63
    return parameters["f_band0"] * np.exp(step * band) * (
        1 + parameters["alpha"] * (fine - 512) + parameters["beta"] * bb_up)


# co-simulation vectors

def wrapper_order():
    """Input and output nets of the co-simulation top, most significant bit first."""
    text = WRAPPER.read_text()
    vectors = {"in_vec": {}, "out_vec": {}}
    for port, vector, high, low in re.findall(r"\.(\w+)\s*\(\s*(in_vec|out_vec)\[(\d+)(?::(\d+))?\]\s*\)", text):
        high = int(high)
        low = int(low) if low else high
        for index in range(high, low - 1, -1):
            name = f"{port}{index - low}" if high != low else port
            vectors[vector][index] = CLOCK_ALIAS.get(name, name)
    order = {}
    for vector, bits in vectors.items():
        if not bits or sorted(bits) != list(range(len(bits))):
            raise ValueError(f"{WRAPPER.name}: {vector} bits are not contiguous from 0 ({sorted(bits)})")
        order[vector] = [bits[index] for index in sorted(bits, reverse=True)]
    return order["in_vec"], order["out_vec"]


def deck_order(deck):
    text = re.sub(r"\n\+", " ", deck)
    match = re.search(r"(?m)^alogic\s+\[([^\]]*)\]\s*\[([^\]]*)\]", text)
    if not match:
        raise ValueError("deck has no alogic instance")
    return match[1].split(), match[2].split()


# deck and run

def deck_text(settings):
    deck = DECK.read_text()
    if not COSIM.is_file():
        raise SimulationFailed(f"{COSIM} is missing: run make -f rtl/logic.mk cosim")
    deck, count = re.subn(r"(?m)^\.include benches/behavioural_blocks\.sp$", f'.include "{BLOCKS}"', deck)
    deck, count_cosim = re.subn(r'simulation="build/logic/weavelock_cosim\.so"', f'simulation="{COSIM}"', deck)
    if count != 1 or count_cosim != 1:
        raise ValueError("deck does not include the blocks and the co-simulation library exactly once")
    for name, value in settings.items():
        deck, count = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", deck)
        if count != 1:
            raise ValueError(f"deck has {count} settings of {name}")

    inputs, outputs = wrapper_order()
    if deck_order(deck) != (inputs, outputs):
        raise ValueError(f"deck's logic vectors differ from {WRAPPER.name}: expected [{' '.join(inputs)}] "
                         f"[{' '.join(outputs)}]")
    return deck


def simulate(settings, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("wave_*.txt"):
        old.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck_text(settings), folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# digital waveforms

class Net:
    """A digital net from wrdata: level after each event, held until the next one."""

    def __init__(self, folder, name):
        path = folder / f"wave_{name}.txt"
        if not path.is_file():
            raise SimulationFailed(f"{path} is missing")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise SimulationFailed(f"{path} is garbled: {error}") from None
        if data.shape[0] < 1 or data.shape[1] != 2:
            raise SimulationFailed(f"{path} holds no (time, level) pairs")
        self.time, self.level = data[:, 0], data[:, 1]
        if not np.all(np.isin(self.level, (0.0, 1.0))):
            raise SimulationFailed(f"{path} holds unknown levels")
        if np.any(np.diff(self.time) < 0):
            raise SimulationFailed(f"{path} is not in time order")

    def at(self, times):
        index = np.searchsorted(self.time, times, side="right") - 1
        if np.any(index < 0):
            raise ValueError("sample before the first event")
        return self.level[index].astype(int)

    def edges(self, rising=True):
        change = np.flatnonzero(np.diff(self.level) != 0) + 1
        return self.time[change][(self.level[change] > 0.5) == rising]


def code(folder, prefix, width, times):
    return sum(Net(folder, f"{prefix}{bit}").at(times) << bit for bit in range(width))


def phase_errors(reference_edges, i):
    """Feedback I edge nearest each reference rising edge, less that edge (late is positive)."""
    feedback = np.sort(np.concatenate([i.edges(True), i.edges(False)]))
    if feedback.size < 2:
        raise SimulationFailed("I has fewer than two edges")
    index = np.clip(np.searchsorted(feedback, reference_edges), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(reference_edges - before < after - reference_edges, before, after)
    return nearest - reference_edges


class Record:
    """Per-reference-cycle view of one run: detector samples before each edge, codes after it."""

    def __init__(self, folder):
        self.folder = folder
        self.edges = Net(folder, "ref").edges(True)
        if self.edges.size < 10:
            raise SimulationFailed(f"{folder}: only {self.edges.size} reference edges")
        before = self.edges - 1e-12
        after = self.edges + T_REFERENCE / 2
        self.rst_n = Net(folder, "rst_n").at(before)
        self.bb_up = Net(folder, "bb_up").at(before)
        self.qfd_up = Net(folder, "qfd_up").at(before)
        self.qfd_dn = Net(folder, "qfd_dn").at(before)
        self.band = code(folder, "band", 6, after)
        self.fine = code(folder, "fine", 10, after)
        self.m = code(folder, "m", 2, after)
        self.lock = Net(folder, "lock").at(after)
        self.lol = Net(folder, "lol").at(after)
        self.search_fail = Net(folder, "search_fail").at(after)
        self.error = phase_errors(self.edges, Net(folder, "i"))

        # QFD causes, read just before the retiming edge that clears them
        caught = self.edges + T_REFERENCE / 2 - 5e-12
        self.double = Net(folder, "double").at(caught)
        self.guard = Net(folder, "guard").at(caught)
        self.release = Net(folder, "rst_n").edges(True)
        if self.release.size != 1:
            raise SimulationFailed(f"{folder}: reset released {self.release.size} times")
        self.release = self.release[0]


# logic replay for the sequencer state

REPLAY_BENCH = Template("""`timescale 1ns / 1ps
module replay;
    logic clk = 1'b0, rst_n = 1'b0, bb_up = 1'b0, qfd_up = 1'b0, qfd_dn = 1'b0;
    logic [3:0] stimulus [0:${cycles}-1];
    wire [15:0] reg_rdata;
    wire [5:0] band;
    wire [9:0] fine;
    wire [1:0] m;
    wire lock, lol, search_fail;

    weavelock_logic core (.clk, .rst_n, .cal_band(6'd${band}), .cal_fine(10'd${fine}), .cal_preset(1'b${preset}),
        .bb_up, .qfd_up, .qfd_dn, .reg_addr(3'd${address}), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
        .band, .fine, .m, .lock, .lol, .search_fail);

    initial begin
        $$readmemb("replay_stimulus.txt", stimulus);
        for (int cycle = 0; cycle < ${cycles}; cycle++) begin
            {rst_n, bb_up, qfd_up, qfd_dn} = stimulus[cycle];
            #1 clk = 1'b1;
            #1 $$display("%0d %0d %0d %0d %0d %0d", cycle, reg_rdata, band, fine, lock, lol);
            #1 clk = 1'b0;
        end
        $$finish;
    end
endmodule
""")


def replay_states(record, strap_band, strap_fine, strap_preset):
    """Sequencer state after each edge, from the RTL in Icarus driven by the run's own samples.

    The co-simulation top has no state output, so the same inputs are replayed through the
    register port, and the replayed codes must match the co-simulated ones edge for edge.
    """
    folder = record.folder
    stimulus = np.stack([record.rst_n, record.bb_up, record.qfd_up, record.qfd_dn], axis=1)
    (folder / "replay_stimulus.txt").write_text("".join("".join(map(str, row)) + "\n" for row in stimulus))
    bench = REPLAY_BENCH.substitute(cycles=len(stimulus), band=strap_band, fine=strap_fine, preset=strap_preset,
                                    address=STATUS_ADDRESS)
    (folder / "replay.sv").write_text(bench)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp", "replay.sv", str(LOGIC)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationFailed(f"replay does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", "replay.vvp"], cwd=folder, capture_output=True, text=True)
    rows = [line.split() for line in ran.stdout.splitlines() if re.fullmatch(r"(\d+ ){5}\d+", line)]
    if ran.returncode != 0 or len(rows) != len(stimulus):
        raise SimulationFailed(f"replay gave {len(rows)} of {len(stimulus)} cycles:\n{ran.stdout}{ran.stderr}")
    table = np.array(rows, dtype=int)

    # STATUS is registered, so edge n reads the state that edge n-1 left
    status = table[:, 1]
    state = np.full(len(stimulus), -1)
    state[:-1] = (status[1:] >> STATE_FIELD.start) & ((1 << (STATE_FIELD.stop - STATE_FIELD.start)) - 1)
    mismatch = int(np.sum((table[:, 2] != record.band) | (table[:, 3] != record.fine) |
                          (table[:, 4] != record.lock) | (table[:, 5] != record.lol)))
    return state[:-1], mismatch


def state_names():
    match = re.search(r"typedef enum logic \[2:0\] \{(.*?)\}", LOGIC.read_text(), re.S)
    if not match:
        raise ValueError(f"{LOGIC.name} has no state enumeration")
    return {int(value): name for name, value in re.findall(r"(\w+)\s*=\s*3'd(\d)", match[1])}


# results

def first(condition):
    index = np.flatnonzero(condition)
    return int(index[0]) if index.size else None


def longest_run(bits):
    longest = current = 0
    for previous, value in zip(np.r_[-1, bits[:-1]], bits):
        current = current + 1 if value == previous else 1
        longest = max(longest, current)
    return longest


def common_results(prefix, record, state, mismatch, cpu_seconds):
    names = state_names()
    results = {}
    cycles = len(state)
    entries = [(index, names.get(int(state[index]), str(state[index]))) for index in range(1, cycles)
               if state[index] != state[index - 1]]
    for index, name in entries:
        key = f"{prefix}_enter_{name.lower()}_us"
        if key not in results:
            results[key] = (record.edges[index] - record.release) * 1e6

    lock = first(record.lock[:cycles] == 1)
    results[f"{prefix}_lock_time_us"] = (record.edges[lock] - record.release) * 1e6 if lock is not None else float("nan")
    results[f"{prefix}_lol"] = int(record.lol.max())
    results[f"{prefix}_search_fail"] = int(record.search_fail.max())
    results[f"{prefix}_m_code"] = int(record.m[-1])
    results[f"{prefix}_final_band"] = int(record.band[-1])
    results[f"{prefix}_final_fine"] = int(record.fine[-1])

    hold = slice(len(record.edges) - HOLD_CYCLES, len(record.edges))
    error_ps = record.error[hold] * 1e12

    # A slip is the QFD net count since lock leaving -1 to +1, as the logic counts it
    slip = np.zeros(len(record.edges), dtype=bool)
    if lock is not None:
        net = np.cumsum(record.qfd_up[lock:] - record.qfd_dn[lock:])
        slip[lock:] = np.abs(net) > 1
        results[f"{prefix}_qfd_net_max_after_lock"] = int(np.max(np.abs(net)))
    slip = slip[hold]
    results[f"{prefix}_hold_cycles"] = measure.lock_held_cycles(error_ps, record.lock[hold], record.lol[hold],
                                                                slip, LOCK_LIMIT_PS)
    results[f"{prefix}_hold_error_max_ps"] = float(np.max(np.abs(error_ps)))
    results[f"{prefix}_hold_error_pp_ps"] = float(np.ptp(error_ps))
    results[f"{prefix}_hold_bb_duty"] = float(record.bb_up[hold].mean())
    results[f"{prefix}_hold_residual_ppm"] = measure.residual_error(record.bb_up[hold], block_parameters()["beta"]) * 1e6
    results[f"{prefix}_replay_mismatches"] = mismatch
    results[f"{prefix}_cpu_s"] = cpu_seconds
    return results


def cold_start(folder):
    settings = dict(strap_band=63, strap_fine=512, strap_preset=0, reference_phase=0, ring_phase=0,
                    t_stop=f"{COLD_STOP:g}")
    cpu = simulate(settings, folder, "cold")
    record = Record(folder)
    state, mismatch = replay_states(record, 63, 512, 0)
    results = {"cold_release_us": record.release * 1e6}

    wrap = first((record.band[1:] == 0) & (record.band[:-1] == 63))
    results["cold_wrap_us"] = (record.edges[wrap + 1] - record.release) * 1e6 if wrap is not None else float("nan")
    results["cold_wraps"] = int(np.sum((record.band[1:] == 0) & (record.band[:-1] == 63)))

    # What drove the band search: the logic takes at edge n what the QFD caught in cycle n - 1
    names = {name: value for value, name in state_names().items()}
    searching = np.flatnonzero(state[:-1] == names["BAND"]) + 1
    for part, edges in (("before_wrap", searching[searching <= (wrap if wrap is not None else -1) + 1]),
                        ("after_wrap", searching[searching > (wrap if wrap is not None else -1) + 1])):
        results[f"cold_{part}_qfd_up"] = int(record.qfd_up[edges].sum())
        results[f"cold_{part}_qfd_dn"] = int(record.qfd_dn[edges].sum())
        results[f"cold_{part}_double_steps"] = int(record.double[edges - 1].sum())
        results[f"cold_{part}_guard"] = int(record.guard[edges - 1].sum())
    results.update(common_results("cold", record, state, mismatch, cpu))
    return results, record, state


def preset_codes(parameters):
    """Band and fine code that put 5.0 GHz midway between the proportional unit's two states."""
    best = None
    for band in range(64):
        centre = dco_frequency(parameters, band, 512, 0.5)
        fine = int(round(512 + (F_TARGET / centre - 1) / parameters["alpha"]))
        if 0 <= fine <= 1023:
            error = F_TARGET / dco_frequency(parameters, band, fine, 0.5) - 1
            if best is None or abs(fine - 512) < abs(best[1] - 512):
                best = (band, fine, error)
    return best


def preset_start(folder):
    parameters = block_parameters()
    band, fine, error = preset_codes(parameters)

    # The ring starts at phase 0 with every divider flop low, so I first rises on the ring's
    # (2k - 1)th rising edge, k = 3 for M = 5, after the buffer, the three flops and the
    # ratio gates. The reference edge is placed STEP_ERROR ahead of it.
    # The logic's outputs take their straps only after its output delay, so the ring's first
    # cycle runs on other codes. A short run with the reference held back finds the first I
    # edge, and the reference is then placed STEP_ERROR ahead of it.
    settings = dict(strap_band=band, strap_fine=fine, strap_preset=1, reference_phase=0, ring_phase=0,
                    t_stop=f"{ALIGN_STOP:g}")
    cpu = simulate(settings, folder, "align")
    first_i = Net(folder, "i").edges(True)
    if first_i.size == 0 or first_i[0] > T_REFERENCE / 2:
        raise SimulationFailed("no I edge before the first reference edge of the alignment run")
    reference_edge = first_i[0] - STEP_ERROR - block_parameters()["t_reference_buffer"]
    reference_phase = (0.5 - reference_edge * F_REFERENCE) * 360

    settings.update(reference_phase=f"{reference_phase:.6f}", t_stop=f"{PRESET_STOP:g}")
    cpu += simulate(settings, folder, "preset")
    record = Record(folder)
    state, mismatch = replay_states(record, band, fine, 1)

    results = {"preset_band": band, "preset_fine": fine, "preset_table_error_ppm": error * 1e6,
               "preset_first_error_ps": record.error[0] * 1e12}
    t63 = first(np.abs(record.error * 1e12) <= STEP_ERROR * 1e12 * (1 - 0.632))
    results["preset_t63_cycles"] = t63 if t63 is not None else -1
    outside = np.flatnonzero(np.abs(record.error * 1e12) > LOCK_LIMIT_PS)
    results["preset_settled_cycles"] = int(outside[-1] + 1) if outside.size else 0
    after_release = record.edges > record.release
    results["preset_longest_run"] = longest_run(record.bb_up[after_release])
    results.update(common_results("preset", record, state, mismatch, cpu))
    return results, record, state


def plot(record, state, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = state_names()
    time_us = (record.edges - record.release) * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.5, 6.0), dpi=90)
    axes[0].step(time_us, record.band, where="post", color="tab:blue", linewidth=1)
    axes[0].set_ylabel("band")
    axes[1].step(time_us, record.fine, where="post", color="tab:green", linewidth=1)
    axes[1].set_ylabel("fine")
    axes[2].plot(time_us, record.error * 1e12, ".", markersize=1.5, color="tab:red")
    axes[2].set_yscale("symlog", linthresh=10)
    axes[2].set_ylabel("phase error (ps)")
    axes[2].set_xlabel("time from reset release (us)")
    for index in range(1, len(state)):
        if state[index] != state[index - 1]:
            for axis in axes:
                axis.axvline(time_us[index], color="0.6", linewidth=0.6, linestyle="--")
            axes[0].text(time_us[index], 66, names.get(int(state[index]), "?"), fontsize=7, rotation=90,
                         va="bottom", ha="right")
    lock = first(record.lock == 1)
    if lock is not None:
        for axis in axes:
            axis.axvline(time_us[lock], color="k", linewidth=0.8)
        axes[0].text(time_us[lock], 66, "lock", fontsize=7, rotation=90, va="bottom", ha="right")
    axes[0].set_ylim(-2, 64)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", choices=["cold", "preset", "both"], default="both")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--plot", type=Path, default=None, help="PNG of the cold start")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or spice.run_folder("behavioural")

    results = {}
    try:
        if arguments.run in ("cold", "both"):
            cold, record, state = cold_start(folder / "cold")
            results.update(cold)
            if arguments.plot:
                plot(record, state, arguments.plot)
        if arguments.run in ("preset", "both"):
            results.update(preset_start(folder / "preset")[0])
    except (SimulationFailed, ValueError) as failure:
        for name, value in results.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        print(f"behavioural loop failed: {failure}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
