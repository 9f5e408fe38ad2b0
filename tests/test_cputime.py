import os

import pytest

from weavelock import cputime
from weavelock.cputime import CpuError, Entry


def hook_record(folder, name, corner, command="python3 -m weavelock.benches.dco", start=1000.0, end=1060.0,
                shell=("0m0.010s", "0m0.000s"), children=("2m30.000s", "0m1.500s")):
    path = folder / name
    path.write_text(f"dir\t/x\ncorner\t{corner}\npwd\t/x\nstart\t{start}\nend\t{end}\n"
                    f"command\t{command}\n{shell[0]} {shell[1]}\n{children[0]} {children[1]}\n")
    return path


SIGNOFF_PID = 700


def acct_record(command, begin, elapsed_s, user_ticks, system_ticks=0, version=3, parent=SIGNOFF_PID):
    fields = [0, version, 0, 0, 0, 0, 4242, parent, begin, elapsed_s * cputime.AHZ,
              user_ticks, system_ticks, 0, 0, 0, 0, 0, 0, command.encode()]
    return cputime.ACCT.pack(*fields)


def signoff_run(folder, line, log_name, start, end):
    """A command file and its log, as signoff leaves them, with the run's start and end as their times."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{log_name}.cmd"
    command.write_text(line + "\n")
    log = folder / log_name
    log.write_text("")
    os.utime(command, (start, start))
    os.utime(log, (end, end))
    return command


def deck_run(signoff, stage_path, corner, start, end):
    folder = signoff / stage_path / corner
    return signoff_run(folder, f"cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp", "run.log", start, end)


def bench_run(signoff, stage_path, corner, command, start, end):
    return signoff_run(signoff / stage_path / corner, f"cd /x && bash -e -o pipefail -c '{command}'",
                       "command.log", start, end)


TIME_V = """\tCommand being timed: "bash .ci/run"
\tUser time (seconds): 5400.50
\tSystem time (seconds): 59.50
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03
\tExit status: 0
"""


def test_clock_reads_minutes_and_seconds():
    assert cputime.clock("1m2.500s") == pytest.approx(62.5)
    assert cputime.clock("0m0.004s") == pytest.approx(0.004)
    with pytest.raises(CpuError):
        cputime.clock("62.5")


def test_command_record_adds_shell_and_children(tmp_path):
    path = hook_record(tmp_path, "times.1", "slow")
    fields, seconds = cputime.read_command(path)
    assert fields["corner"] == "slow"
    assert seconds == pytest.approx(0.010 + 150.0 + 1.5)


def test_command_record_cut_short_fails(tmp_path):
    path = hook_record(tmp_path, "times.1", "slow")
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(CpuError):
        cputime.read_command(path)


def test_place_of_bench_fault_and_build_command_files(tmp_path):
    signoff = tmp_path / "build/signoff/weavelock"
    assert cputime.place(signoff / "spec/loop/fast/command.log.cmd", signoff) == ("spec", "loop", "loop", "fast")
    assert cputime.place(signoff / "faults/div_m_mode_bit/spec/chain/slow/run.log.cmd", signoff) == \
        ("fault", "div_m_mode_bit", "chain", "slow")
    assert cputime.place(signoff / "faults/div_m_mode_bit/build.log.cmd", signoff) == ("fault", "div_m_mode_bit", "build", "")
    assert cputime.place(signoff / "lock/x.log.cmd", signoff) is None


def test_launched_tool_of_a_command_file(tmp_path):
    path = tmp_path / "command.log.cmd"
    path.write_text("cd /a && bash -e -o pipefail -c 'python3 -m weavelock.loop'\n")
    assert cputime.launched(path) == ("bash", "python3 -m weavelock.loop")
    path.write_text("cd /a && stdbuf -oL ngspice -b /a/run.sp\n")
    assert cputime.launched(path) == ("ngspice", "/a/run.sp")
    path.write_text("cd /a && yosys -q -s read.ys\n")
    assert cputime.launched(path)[0] == "yosys"


def test_comp_t_mantissa_and_exponent():
    assert cputime.comp(5) == 5
    assert cputime.comp((1 << 13) | 3) == 24
    assert cputime.comp((2 << 13) | 3) == 192


def test_acct_records_and_bad_files(tmp_path):
    path = tmp_path / "pacct"
    path.write_bytes(acct_record("ngspice", 1000, 30.0, 2500, 100) + acct_record("bash", 1001, 1.0, 3))
    records = cputime.read_acct(path)
    assert records[0] == ("ngspice", 1000, pytest.approx(30.0), pytest.approx(26.0), SIGNOFF_PID)
    assert records[1][0] == "bash"
    path.write_bytes(acct_record("ngspice", 1000, 30.0, 2500)[:-1])
    with pytest.raises(CpuError):
        cputime.read_acct(path)
    path.write_bytes(acct_record("ngspice", 1000, 30.0, 2500, version=2))
    with pytest.raises(CpuError):
        cputime.read_acct(path)


def with_bench_command(tmp_path):
    """A run's times folder and process records with one bench command, which names signoff's pid."""
    signoff = tmp_path / "signoff"
    bench_run(signoff, "spec/dco", "typical", "python3 -m weavelock.benches.dco", 900, 960)
    times = tmp_path / "times"
    times.mkdir()
    hook_record(times, "times.1", "typical", start=900.2, end=959.9)
    return signoff, times, acct_record("bash", 900, 59.9, 100)


@pytest.mark.parametrize("order", [1, -1])
def test_deck_run_takes_the_record_that_fits_its_times(tmp_path, order):
    signoff, times, bash = with_bench_command(tmp_path)
    deck_run(signoff, "spec/chain", "typical", 1000, 1060)
    wrong = acct_record("ngspice", 1000, 20.0, 1000)
    right = acct_record("ngspice", 1000, 60.0, 5400)
    other = acct_record("python3", 1000, 60.0, 9000)
    script = acct_record("ngspice", 1001, 59.0, 300, parent=4321)
    acct = tmp_path / "pacct"
    acct.write_bytes(b"".join([wrong, right, other, script, bash][::order]))
    entries = cputime.entries_of(signoff, times, acct)
    assert Entry("spec", "chain", "chain", "typical", pytest.approx(0.9), pytest.approx(1.0)) in entries


def test_deck_run_queued_for_a_core_begins_after_its_command_file(tmp_path):
    signoff, times, bash = with_bench_command(tmp_path)
    deck_run(signoff, "spec/chain", "slow", 1000, 1200)
    acct = tmp_path / "pacct"
    acct.write_bytes(acct_record("ngspice", 1140, 60.0, 5400) + acct_record("ngspice", 990, 210.0, 900) + bash)
    chain = [entry for entry in cputime.entries_of(signoff, times, acct) if entry.bench == "chain"]
    assert chain == [Entry("spec", "chain", "chain", "slow", pytest.approx(0.9), pytest.approx(1.0))]


def test_deck_run_without_a_record_fails(tmp_path):
    signoff, times, bash = with_bench_command(tmp_path)
    deck_run(signoff, "spec/chain", "slow", 1000, 1060)
    acct = tmp_path / "pacct"
    acct.write_bytes(acct_record("ngspice", 5000, 60.0, 5400) + acct_record("ngspice", 1000, 60.0, 5400, parent=4321)
                     + bash)
    with pytest.raises(CpuError, match="no process record"):
        cputime.entries_of(signoff, times, acct)


def test_deck_runs_without_a_bench_command_fail(tmp_path):
    signoff = tmp_path / "signoff"
    deck_run(signoff, "spec/chain", "slow", 1000, 1060)
    (tmp_path / "times").mkdir()
    acct = tmp_path / "pacct"
    acct.write_bytes(acct_record("ngspice", 1000, 60.0, 5400))
    with pytest.raises(CpuError, match="told apart"):
        cputime.entries_of(signoff, tmp_path / "times", acct)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_command_takes_its_own_record_and_not_the_ones_inside_it(tmp_path, order):
    signoff = tmp_path / "signoff"
    bench_run(signoff, "spec/flow", "typical", "python3 -m weavelock.benches.flow", 1000, 1600)
    times = tmp_path / "times"
    times.mkdir()
    names = ["times.a", "times.b", "times.c"][::order]
    hook_record(times, names[0], "typical", "python3 -m weavelock.benches.flow", 1000.2, 1599.9,
                children=("9m0.000s", "0m0.000s"))
    hook_record(times, names[1], "typical", "openroad -exit detail_route.tcl", 1100, 1400, children=("5m0.000s", "0m0.000s"))
    hook_record(times, names[2], "typical", "python3 -m weavelock.benches.flow", 5000, 5600, children=("1m0.000s", "0m0.000s"))
    (entry,) = cputime.entries_of(signoff, times, None)
    assert entry.cpu_min == pytest.approx(9.0 + 0.01 / 60)
    assert entry.wall_min == pytest.approx((1599.9 - 1000.2) / 60)


def test_bench_command_without_a_record_fails(tmp_path):
    signoff = tmp_path / "signoff"
    bench_run(signoff, "spec/flow", "typical", "python3 -m weavelock.benches.flow", 1000, 1600)
    (tmp_path / "times").mkdir()
    with pytest.raises(CpuError, match="no hook record"):
        cputime.entries_of(signoff, tmp_path / "times", None)


def test_total_of_time_v(tmp_path):
    path = tmp_path / "total.txt"
    path.write_text(TIME_V)
    assert cputime.read_total(path) == (pytest.approx(5460.0), pytest.approx(3723.0))
    path.write_text(TIME_V.replace("User time", "Usr time"))
    with pytest.raises(CpuError):
        cputime.read_total(path)


def make_run(tmp_path, total=TIME_V):
    run = tmp_path / "run"
    signoff = run / "clone/build/signoff/weavelock"
    (run / "times").mkdir(parents=True)
    bench_run(signoff, "spec/dco", "typical", "python3 -m weavelock.benches.dco", 1000, 1060)
    bench_run(signoff, "faults/div_m_mode_bit/spec/dco", "slow", "python3 -m weavelock.benches.dco", 2000, 2060)
    hook_record(run / "times", "times.1", "typical", start=1000.1, end=1059.9)
    hook_record(run / "times", "times.2", "slow", start=2000.1, end=2059.9)
    hook_record(run / "times", "times.3", "", command="make -s netlists", start=1500, end=1501)
    deck_run(signoff, "spec/chain", "fast", 1000, 1060)
    (run / "pacct").write_bytes(acct_record("ngspice", 1000, 60.0, 6000) + acct_record("bash", 1000, 59.9, 100))
    (run / "total.txt").write_text(total)
    (run / "ci.log").write_text("FAIL  faults\nSIGNOFF PASS\n")
    return run


def test_record_writes_parts_and_the_rest(tmp_path):
    run = make_run(tmp_path)
    out = tmp_path / "cpu.csv"
    cputime.record(run, out, "a test run")
    description, entries = cputime.read_table(out)
    assert description.endswith("a test run; SIGNOFF PASS")
    named = {(entry.stage, entry.name, entry.corner): entry.cpu_min for entry in entries}
    # minutes to three places in the file
    assert named[("spec", "dco", "typical")] == pytest.approx(151.51 / 60, abs=1e-3)
    assert named[("fault", "div_m_mode_bit", "slow")] == pytest.approx(151.51 / 60, abs=1e-3)
    assert named[("spec", "chain", "fast")] == pytest.approx(1.0, abs=1e-3)
    assert named[("total", ".ci/run", "")] == pytest.approx(91.0, abs=1e-3)
    assert named[("rest", "build, tests, behavioural loop, signoff", "")] == pytest.approx(91.0 - 1.0 - 2 * 151.51 / 60, abs=1e-3)


def test_record_with_parts_over_the_whole_fails(tmp_path):
    run = make_run(tmp_path, TIME_V.replace("5400.50", "1.00").replace("59.50", "0.00"))
    with pytest.raises(CpuError, match="more than the whole"):
        cputime.record(run, tmp_path / "cpu.csv", "a test run")


def write_table(path, dco_typical, loop_slow, fault, rest, total):
    path.write_text("# a run\n" + ",".join(cputime.COLUMNS) + "\n"
                    f"spec,dco,dco,typical,{dco_typical},1\nspec,loop,loop,slow,{loop_slow},1\n"
                    f"fault,div_m_mode_bit,chain,slow,{fault},1\nrest,build,rest,,{rest},0\ntotal,.ci/run,total,,{total},40\n")
    return path


def test_table_scales_each_part_by_its_own_ratio_to_the_slower_machine(tmp_path):
    before = write_table(tmp_path / "before.csv", 4.0, 20.0, 6.0, 10.0, 40.0)
    after = write_table(tmp_path / "after.csv", 1.0, 10.0, 3.0, 10.0, 24.0)
    slower = write_table(tmp_path / "slower.csv", 12.0, 40.0, 6.0, 10.0, 68.0)
    doc = tmp_path / "doc.rst"
    doc.write_text(f"Title\n\n{cputime.BEGIN}\nold\n{cputime.END}\n\nAfter.\n")
    cputime.table(before, after, slower, doc)
    text = doc.read_text()
    assert "old" not in text and text.endswith("After.\n")
    rows = {line.split("  ")[0]: line.split() for line in text.splitlines()}
    assert rows["dco"][-3:] == ["4.0", "1.0", "0.25"]
    # dco 3 times slower there, loop twice, the faults alike
    assert rows["dco, chain, bbpd"][-6:] == ["4.0", "1.0", "0.25", "12.0", "3.0", "25"]
    assert rows["loop"][-6:] == ["20.0", "10.0", "0.50", "40.0", "20.0", "90"]
    assert rows["faults"][-6:] == ["6.0", "3.0", "0.50", "6.0", "3.0", "30"]
    assert rows["whole of .ci/run"][-6:] == ["40.0", "24.0", "0.60", "68.0", "36.0", "335"]
    # a part with no minutes before takes the whole runs' ratio, and the wall time its own
    assert rows["weavelock_lo dco"][-2:] == ["0.0", "15"]
    assert rows["wall minutes of .ci/run"][-6:] == ["40.0", "40.0", "1.00", "40.0", "40.0", "60"]
    assert rows["weavelock ldo bench"][-3:] == ["not", "built", "10"]


def test_table_needs_markers_columns_and_three_runs(tmp_path):
    before = write_table(tmp_path / "before.csv", 4.0, 20.0, 6.0, 10.0, 40.0)
    doc = tmp_path / "doc.rst"
    doc.write_text("no markers\n")
    with pytest.raises(CpuError):
        cputime.table(before, before, before, doc)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# a run\nstage,name\nspec,dco\n")
    doc.write_text(f"{cputime.BEGIN}\n{cputime.END}\n")
    with pytest.raises(CpuError):
        cputime.table(before, garbled, before, doc)
    with pytest.raises(CpuError):
        cputime.table(before, before, garbled, doc)
    with pytest.raises(OSError):
        cputime.table(before, before, tmp_path / "missing.csv", doc)


def test_run_table_gives_each_bench_and_the_shares_of_one_run(tmp_path):
    run = write_table(tmp_path / "run.csv", 4.0, 20.0, 6.0, 10.0, 40.0)
    doc = tmp_path / "doc.rst"
    doc.write_text(f"Title\n\n{cputime.BEGIN}\nkept\n{cputime.END}\n\n{cputime.RUN_BEGIN}\nold\n{cputime.RUN_END}\n")
    cputime.run_table(run, doc)
    text = doc.read_text()
    assert "kept" in text and "old" not in text
    loop = next(line for line in text.splitlines() if line.startswith("loop "))
    assert loop.split()[1:] == ["-", "20.0", "-", "20.0"]
    whole = next(line for line in text.splitlines() if line.startswith("whole of .ci/run"))
    assert whole.split()[-2:] == ["40.0", "1.000"]
    faults = next(line for line in text.splitlines() if line.startswith("faults "))
    assert faults.split()[-2:] == ["6.0", "0.150"]


def test_record_names_a_variant_bench_after_its_configuration(tmp_path):
    run = make_run(tmp_path)
    variant = run / "clone/build/signoff/weavelock_lo"
    bench_run(variant, "spec/dco", "fast", "python3 -m weavelock.benches.dco --product weavelock_lo", 3000, 3060)
    hook_record(run / "times", "times.4", "fast", command="python3 -m weavelock.benches.dco --product weavelock_lo",
                start=3000.1, end=3059.9)
    out = tmp_path / "cpu.csv"
    cputime.record(run, out, "a test run")
    _, entries = cputime.read_table(out)
    (entry,) = [entry for entry in entries if entry.corner == "fast" and entry.stage == "spec" and "dco" in entry.name]
    assert (entry.name, entry.bench, entry.part) == ("weavelock_lo dco", "weavelock_lo dco", "weavelock_lo")
    assert cputime.part_sums(entries)["weavelock_lo dco"] == pytest.approx(entry.cpu_min)


def test_record_names_every_configuration_verdict(tmp_path):
    run = make_run(tmp_path)
    (run / "ci.log").write_text("== signoff run signoff/weavelock.toml\nSIGNOFF PASS\n"
                                "== signoff run signoff/weavelock_lo.toml\nSIGNOFF OPEN\n")
    out = tmp_path / "cpu.csv"
    cputime.record(run, out, "a test run")
    description, _ = cputime.read_table(out)
    assert description.endswith("a test run; SIGNOFF PASS, SIGNOFF OPEN")
