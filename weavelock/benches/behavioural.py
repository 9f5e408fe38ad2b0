"""Closed loop on the behavioural blocks with the logic in d_cosim: cold starts, a preset start and the QFD model."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from .. import measure, spice
from ..model.scenario import BAND_STEP_TYPICAL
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
FIRST_ERROR_TOLERANCE = 2e-12
LOCK_LIMIT_PS = 10.0
HOLD_CYCLES = 200
COLD_STOP = 6e-6
PRESET_STOP = 3e-6
ALIGN_STOP = 3e-9

# Band 63 is about +80% at typical, band 42 about +27%, inside the glitch's own range.
COLD_STARTS = {"cold": 63, "glitch": 42}

# QFD model grid
QFD_SIGN = [-0.25, -0.20, -0.15, -0.10, -0.05, -0.02, 0.02, 0.05, 0.10, 0.15, 0.20, 0.25]
QFD_FAR = [-0.60, -0.50, -0.40, -0.30, 0.30, 0.40, 0.50, 0.75, 1.00, 1.25, 1.50]
QFD_PHASES = [0, 90]
QFD_SKIP = 10
QFD_CYCLES = 200

# STATUS register and clock net
STATUS_ADDRESS = 4
STATE_SHIFT, STATE_WIDTH = 3, 3
CLOCK_ALIAS = {"clk": "ref"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def block_parameters():
    values = {}
    for line in BLOCKS.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if not value.startswith("{"):
                    values[name] = spice_number(value)
    missing = [name for name in ("f_band0", "f_band63", "alpha", "beta", "t_reference_buffer") if name not in values]
    if missing:
        raise ValueError(f"{BLOCKS.name} lacks .param {', '.join(missing)}")
    return values


def dco_frequency(parameters, band, fine, bb_up):
    step = np.log(parameters["f_band63"] / parameters["f_band0"]) / 63
    return parameters["f_band0"] * np.exp(step * band) * (
        1 + parameters["alpha"] * (fine - 512) + parameters["beta"] * bb_up)


# co-simulation vectors

def wrapper_order():
    # most significant bit first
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


# deck and runs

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


def run_deck(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("wave_*.txt"):
        old.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# digital waveforms

class Net:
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


class Record:
    def __init__(self, folder):
        self.folder = folder
        self.edges = Net(folder, "ref").edges(True)
        if self.edges.size < HOLD_CYCLES + 10:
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
        i = Net(folder, "i")
        self.error = measure.phase_errors(self.edges, np.concatenate([i.edges(True), i.edges(False)]))

        # QFD causes, read before the retiming edge clears them
        caught = self.edges + T_REFERENCE / 2 - 5e-12
        self.double = Net(folder, "double").at(caught)
        self.guard = Net(folder, "guard").at(caught)

        release = Net(folder, "rst_n").edges(True)
        if release.size != 1:
            raise SimulationFailed(f"{folder}: reset released {release.size} times")
        self.release = release[0]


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
        .cal_band_step(10'd${band_step}), .bb_up, .qfd_up, .qfd_dn, .reg_addr(3'd${address}), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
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


def state_names():
    match = re.search(r"typedef enum logic \[2:0\] \{(.*?)\}", LOGIC.read_text(), re.S)
    if not match:
        raise ValueError(f"{LOGIC.name} has no state enumeration")
    names = {int(value): name for name, value in re.findall(r"(\w+)\s*=\s*3'd(\d)", match[1])}
    if not {"BAND", "TRACK"} <= set(names.values()):
        raise ValueError(f"{LOGIC.name}: states BAND and TRACK not found in {names}")
    return names


def replay_states(record, strap_band, strap_fine, strap_preset):
    # The co-simulation top has no state output, so the run's inputs are replayed in Icarus with the
    # register port on STATUS, and the codes, lock and lol must match at every edge.
    folder = record.folder
    stimulus = np.stack([record.rst_n, record.bb_up, record.qfd_up, record.qfd_dn], axis=1)
    (folder / "replay_stimulus.txt").write_text("".join("".join(map(str, row)) + "\n" for row in stimulus))
    bench = REPLAY_BENCH.substitute(cycles=len(stimulus), band=strap_band, fine=strap_fine, preset=strap_preset,
                                    band_step=BAND_STEP_TYPICAL, address=STATUS_ADDRESS)
    (folder / "replay.sv").write_text(bench)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp", "replay.sv", str(LOGIC)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SimulationFailed(f"replay does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", "replay.vvp"], cwd=folder, capture_output=True, text=True)
    rows = [line.split() for line in ran.stdout.splitlines() if re.fullmatch(r"(\d+ ){5}\d+", line)]
    if ran.returncode != 0 or len(rows) != len(stimulus):
        raise SimulationFailed(f"replay gave {len(rows)} of {len(stimulus)} cycles:\n{ran.stdout}{ran.stderr}")
    table = np.array(rows, dtype=np.int64)

    # STATUS is registered, one edge late
    state = (table[1:, 1] >> STATE_SHIFT) & ((1 << STATE_WIDTH) - 1)
    mismatches = int(np.sum((table[:, 2] != record.band) | (table[:, 3] != record.fine) |
                            (table[:, 4] != record.lock) | (table[:, 5] != record.lol)))
    return state, mismatches


# results

def first(condition):
    index = np.flatnonzero(condition)
    return int(index[0]) if index.size else None


def loop_results(prefix, record, state, mismatches, cpu_seconds):
    names = state_names()
    results = {}
    for index in range(1, len(state)):
        if state[index] != state[index - 1]:
            key = f"{prefix}_enter_{names.get(int(state[index]), str(state[index])).lower()}_us"
            results.setdefault(key, (record.edges[index] - record.release) * 1e6)

    lock = first(record.lock == 1)
    results[f"{prefix}_lock_time_us"] = (record.edges[lock] - record.release) * 1e6 if lock is not None else np.nan
    results[f"{prefix}_lol"] = int(record.lol.max())
    results[f"{prefix}_search_fail"] = int(record.search_fail.max())
    results[f"{prefix}_m_code"] = int(record.m[-1])
    results[f"{prefix}_final_band"] = int(record.band[-1])
    results[f"{prefix}_final_fine"] = int(record.fine[-1])

    # slips as the logic counts them
    hold = slice(len(record.edges) - HOLD_CYCLES, len(record.edges))
    slip = np.zeros(len(record.edges), dtype=bool)
    if lock is not None:
        net = np.cumsum(record.qfd_up[lock:] - record.qfd_dn[lock:])
        slip[lock:] = np.abs(net) > 1
        results[f"{prefix}_qfd_net_max_after_lock"] = int(np.max(np.abs(net)))

    error_ps = record.error[hold] * 1e12
    results[f"{prefix}_hold_cycles"] = measure.lock_held_cycles(error_ps, record.lock[hold], record.lol[hold],
                                                                slip[hold], LOCK_LIMIT_PS)
    results[f"{prefix}_hold_error_max_ps"] = float(np.max(np.abs(error_ps)))
    results[f"{prefix}_hold_error_pp_ps"] = float(np.ptp(error_ps))
    results[f"{prefix}_hold_residual_ppm"] = measure.residual_error(
        record.bb_up[hold], block_parameters()["beta"]) * 1e6
    results[f"{prefix}_replay_mismatches"] = mismatches
    results[f"{prefix}_cpu_s"] = cpu_seconds
    return results, lock


def loop_failures(prefix, results, lock):
    failures = []
    if lock is None:
        failures.append(f"{prefix}: no lock")
    if results[f"{prefix}_lol"] or results[f"{prefix}_search_fail"]:
        failures.append(f"{prefix}: lol or search_fail set")
    if results[f"{prefix}_hold_cycles"] < HOLD_CYCLES:
        failures.append(f"{prefix}: lock held for {results[f'{prefix}_hold_cycles']} of the last {HOLD_CYCLES} cycles")
    if results[f"{prefix}_replay_mismatches"]:
        failures.append(f"{prefix}: the replayed logic differs from the co-simulation")
    return failures


def cold_start(folder, start_band, prefix):
    settings = dict(strap_band=start_band, strap_fine=512, strap_preset=0, reference_phase=0,
                    t_stop=f"{COLD_STOP:g}")
    cpu = run_deck(deck_text(settings), folder, prefix)
    record = Record(folder)
    state, mismatches = replay_states(record, start_band, 512, 0)
    results = {f"{prefix}_start_band": start_band, f"{prefix}_release_us": record.release * 1e6}

    wrapped = np.flatnonzero((record.band[1:] == 0) & (record.band[:-1] == 63)) + 1
    results[f"{prefix}_wraps"] = int(wrapped.size)
    results[f"{prefix}_wrap_us"] = (record.edges[wrapped[0]] - record.release) * 1e6 if wrapped.size else np.nan

    # QFD events of the band search, one cycle late
    band_state = {name: value for value, name in state_names().items()}["BAND"]
    searching = np.flatnonzero(state[:-1] == band_state) + 1
    wrap = wrapped[0] if wrapped.size else len(record.edges)
    for part, edges in (("before_wrap", searching[searching <= wrap]), ("after_wrap", searching[searching > wrap])):
        results[f"{prefix}_{part}_qfd_up"] = int(record.qfd_up[edges].sum())
        results[f"{prefix}_{part}_qfd_dn"] = int(record.qfd_dn[edges].sum())
        results[f"{prefix}_{part}_double_steps"] = int(record.double[edges - 1].sum())
        results[f"{prefix}_{part}_guard"] = int(record.guard[edges - 1].sum())

    loop, lock = loop_results(prefix, record, state, mismatches, cpu)
    results.update(loop)
    failures = loop_failures(prefix, results, lock)
    if not wrapped.size:
        failures.append(f"{prefix}: the band never wrapped")
    return results, failures, record, state


def preset_codes(parameters):
    best = None
    for band in range(64):
        centre = dco_frequency(parameters, band, 512, 0.5)
        fine = int(round(512 + (F_TARGET / centre - 1) / parameters["alpha"]))
        if 0 <= fine <= 1023 and (best is None or abs(fine - 512) < abs(best[1] - 512)):
            best = (band, fine, F_TARGET / dco_frequency(parameters, band, fine, 0.5) - 1)
    return best


def preset_start(folder):
    parameters = block_parameters()
    band, fine, table_error = preset_codes(parameters)

    # The logic's outputs take their straps only after its output delay, so the ring's first
    # cycle runs on other codes. A short run with the reference held back finds the first I
    # edge, and the reference is then placed STEP_ERROR ahead of it.
    settings = dict(strap_band=band, strap_fine=fine, strap_preset=1, reference_phase=0,
                    t_stop=f"{ALIGN_STOP:g}")
    cpu = run_deck(deck_text(settings), folder, "align")
    first_i = Net(folder, "i").edges(True)
    if first_i.size == 0 or first_i[0] > T_REFERENCE / 2:
        raise SimulationFailed("no I edge before the first reference edge of the alignment run")
    reference_edge = first_i[0] - STEP_ERROR - parameters["t_reference_buffer"]
    settings.update(reference_phase=f"{(0.5 - reference_edge * F_REFERENCE) * 360:.6f}", t_stop=f"{PRESET_STOP:g}")

    cpu += run_deck(deck_text(settings), folder, "preset")
    record = Record(folder)
    state, mismatches = replay_states(record, band, fine, 1)

    error_ps = record.error * 1e12
    t63 = first(np.abs(error_ps) <= STEP_ERROR * 1e12 * (1 - 0.632))
    outside = np.flatnonzero(np.abs(error_ps) > LOCK_LIMIT_PS)
    results = {"preset_band": band, "preset_fine": fine, "preset_table_error_ppm": table_error * 1e6,
               "preset_first_error_ps": error_ps[0],
               "preset_t63_cycles": t63 if t63 is not None else -1,
               "preset_settled_cycles": int(outside[-1] + 1) if outside.size else 0,
               "preset_longest_run": measure.longest_run(record.bb_up[record.edges > record.release])}
    loop, lock = loop_results("preset", record, state, mismatches, cpu)
    results.update(loop)

    failures = loop_failures("preset", results, lock)
    if abs(record.error[0] - STEP_ERROR) > FIRST_ERROR_TOLERANCE:
        failures.append(f"preset: first decision sees {error_ps[0]:.2f} ps, not {STEP_ERROR * 1e12:.0f} ps")
    return results, failures


# QFD model at fixed feedback frequencies

QFD_DECK = Template("""* weavelock QFD model at a fixed feedback frequency
.include "${blocks}"
vsupply vdd 0 0.7
vreference_control reference_control 0 ${reference_ghz}
areference reference_control ref_source reference_oscillator
.model reference_oscillator d_osc cntl_array=[-1 0 20] freq_array=[1 1 20e9] duty_cycle=0.5
+ init_phase=${phase} rise_delay=1p fall_delay=1p
vring_control ring_control 0 ${ring_ghz}
aring ring_control ring fixed_ring
.model fixed_ring d_osc cntl_array=[-1 0 20] freq_array=[1 1 20e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p
am1 m1 tie_low
am0 m0 tie_high
.model tie_low d_pulldown
xreference ref_source ref vdd 0 ref_buffer_model
xdiv2 ring div2 vdd 0 div_tspc2_model
xdivm div2 m1 m0 divm vdd 0 div_m_model
xms2 divm i q vdd 0 div_ms2_model
xsamplers ref i q i_s q_s vdd 0 samplers_model
xqfd i_s q_s i ref qfd_up qfd_dn vdd 0 qfd_model
.save v(ring_control)
.control
set num_threads=1
tran 100p ${stop} 0 100p
wrdata wave_ref.txt ref
wrdata wave_qfd_up.txt qfd_up
wrdata wave_qfd_dn.txt qfd_dn
.endc
.end
""")


def qfd_label(error):
    return f"{'plus' if error > 0 else 'minus'}{round(abs(error) * 100)}"


def qfd_check(folder):
    results, failures, cpu = {}, [], 0.0
    points = [(error, 0) for error in QFD_SIGN] + [(error, phase) for error in QFD_FAR for phase in QFD_PHASES]
    for error, phase in points:
        name = f"qfd_{qfd_label(error)}_{phase}"
        deck = QFD_DECK.substitute(blocks=BLOCKS, reference_ghz=F_REFERENCE / 1e9, phase=phase,
                                   ring_ghz=F_TARGET * (1 + error) / 1e9,
                                   stop=f"{(QFD_SKIP + QFD_CYCLES + 1) * T_REFERENCE:g}")
        cpu += run_deck(deck, folder / name, name)
        edges = Net(folder / name, "ref").edges(True)[QFD_SKIP:QFD_SKIP + QFD_CYCLES]
        if edges.size != QFD_CYCLES:
            raise SimulationFailed(f"{name}: {edges.size} of {QFD_CYCLES} reference edges")
        up = Net(folder / name, "qfd_up").at(edges - 1e-12)
        dn = Net(folder / name, "qfd_dn").at(edges - 1e-12)
        net = measure.qfd_net_count(up, dn)
        results[f"qfd_model_net_{qfd_label(error)}" + (f"_phase{phase}" if error in QFD_FAR else "")] = net

        # expected sign
        expected = -np.sign(error) if abs(error) <= 0.25 else 1
        if np.sign(net) != expected:
            failures.append(f"QFD model: net {net} at {error:+.0%} from phase {phase}")
    results["qfd_model_wrong_points"] = len(failures)
    results["qfd_model_cpu_s"] = cpu
    return results, failures


def plot(record, state, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = state_names()
    time_us = (record.edges - record.release) * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.5, 6.0))
    axes[0].step(time_us, record.band, where="post", color="tab:blue", linewidth=1)
    axes[0].set_ylabel("band")
    axes[0].set_ylim(-2, 64)
    axes[1].step(time_us, record.fine, where="post", color="tab:green", linewidth=1)
    axes[1].set_ylabel("fine")
    axes[2].plot(time_us, record.error * 1e12, ".", markersize=1.5, color="tab:red")
    axes[2].set_yscale("symlog", linthresh=10)
    axes[2].set_ylabel("phase error (ps)")
    axes[2].set_xlabel("time from reset release (us)")

    marks = [(index, names.get(int(state[index]), "?")) for index in range(1, len(state))
             if state[index] != state[index - 1]]
    lock = first(record.lock == 1)
    if lock is not None:
        marks.append((lock, "lock"))
    for index, label in marks:
        for axis in axes:
            axis.axvline(time_us[index], color="0.5", linewidth=0.6, linestyle="--")
        axes[0].text(time_us[index], 65, label, fontsize=7, rotation=90, va="bottom", ha="center")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", choices=["cold", "glitch", "preset", "qfd", "all"], default="all")
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--plot", type=Path, default=None, help="PNG of the cold start from band 63")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or spice.run_folder("behavioural")

    def wanted(name):
        return arguments.run in (name, "all")

    results, failures = {}, []
    try:
        for prefix, start_band in COLD_STARTS.items():
            if wanted(prefix):
                cold, missed, record, state = cold_start(folder / prefix, start_band, prefix)
                results.update(cold)
                failures += missed
                if prefix == "cold" and arguments.plot:
                    plot(record, state, arguments.plot)
        if wanted("preset"):
            preset, missed = preset_start(folder / "preset")
            results.update(preset)
            failures += missed
        if wanted("qfd"):
            qfd, missed = qfd_check(folder / "qfd")
            results.update(qfd)
            failures += missed
    except (SimulationFailed, ValueError) as failure:
        failures.append(str(failure))

    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        print(f"behavioural loop miss: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
