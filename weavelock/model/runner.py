"""Build the logic with Verilator and run model scenarios through cocotb."""

import hashlib
import json
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import cocotb_tools.runner as cocotb_runner
from cocotb_tools.check_results import get_results

from ..spice import ROOT, SimulationFailed
from .jobs import JOB_VARIABLE
from .params import Params
from .scenario import Scenario, Trace
from .search import SupplySearch

RTL = ROOT / "rtl" / "weavelock_logic.sv"
TOP = "weavelock_logic"
SHARED = ROOT / "build" / "model"
JOB_MODULE = "weavelock.model.jobs"
COMPILER_VARIABLES = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL",
                      "MAKEFLAGS", "MFLAGS")


@contextmanager
def _clean_environment():
    """Compiler flags of the environment stay out of the build, so nothing like -march=native gets in."""
    saved = {name: os.environ.pop(name) for name in COMPILER_VARIABLES if name in os.environ}
    try:
        yield
    finally:
        os.environ.update(saved)


def parameter_args(parameters):
    """Verilator overrides of weavelock_logic's module parameters, such as {"GEAR_RUN": 13}."""
    arguments = []
    for name, value in sorted((parameters or {}).items()):
        if not name.isidentifier() or int(value) != value:
            raise ValueError(f"logic parameter {name}={value!r} is not a name and a whole number")
        arguments.append(f"-G{name}={int(value)}")
    return arguments


def rtl_digest(overrides):
    """Digest of the RTL and the parameter overrides that a build was made from."""
    if not RTL.is_file():
        raise SimulationFailed(f"{RTL} is missing")
    return hashlib.sha256(RTL.read_bytes() + " ".join(overrides).encode()).hexdigest()


def _current(build_dir, digest):
    stamp = build_dir / "digest.txt"
    return (build_dir / TOP).is_file() and (build_dir / "build.log").is_file() and stamp.is_file() \
        and stamp.read_text() == digest


def build(folder, parameters=None):
    """Verilate the logic into folder/sim_build, unless the shared build of `make build` or the one
    already there was made from this RTL with the same parameter overrides."""
    overrides = parameter_args(parameters)
    digest = rtl_digest(overrides)
    shared = SHARED / "sim_build"
    if _current(shared, digest):
        return shared
    build_dir = Path(folder).resolve() / "sim_build"
    if _current(build_dir, digest):
        return build_dir

    build_dir.mkdir(parents=True, exist_ok=True)
    log = build_dir / "build.log"
    runner = cocotb_runner.get_runner("verilator")
    # signoff gives a bench one core, so the C++ compiles one at a time
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    try:
        with _clean_environment():
            runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build_dir,
                         build_args=["--public-flat-rw", *overrides], always=True, log_file=log)
    except (RuntimeError, SystemExit) as failure:
        raise SimulationFailed(f"Verilator build failed ({failure}); see {log}") from None
    text = log.read_text()
    if "march=native" in text or "%Error" in text or not (build_dir / TOP).is_file():
        raise SimulationFailed(f"Verilator build of {RTL.name} is unusable; see {log}")
    (build_dir / "digest.txt").write_text(digest)
    return build_dir


def run_module(folder, module, extra_env=None, name="results", parameters=None):
    """Run a cocotb test module against the build in folder/sim_build; raise on any failed test."""
    folder = Path(folder).resolve()
    build_dir = build(folder, parameters)
    results = folder / f"{name}.xml"
    log = folder / f"{name}.log"
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = cocotb_runner.get_runner("verilator")
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build_dir, test_dir=folder,
                    extra_env=dict(extra_env or {}), results_xml=str(results), log_file=log)
    except (RuntimeError, SystemExit) as failure:
        raise SimulationFailed(f"simulation of {module} failed ({failure}); see {log}") from None
    try:
        tests, failed = get_results(results)
    except RuntimeError:
        raise SimulationFailed(f"simulation of {module} left no results; see {log}") from None
    if tests == 0 or failed:
        raise SimulationFailed(f"{failed} of {tests} cocotb tests of {module} failed; see {log}")
    return results


def simulate(params, scenarios, folder, parameters=None):
    """Traces of the scenarios, all run in one simulator process. params is one Params for all
    scenarios or a list with one for each. A SupplySearch in place of a scenario gives its result
    dict. parameters overrides the logic's module parameters."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(params, Params):
        params = [params] * len(scenarios)
    if len(params) != len(scenarios) or not scenarios:
        raise ValueError("give one Params, or one for each scenario, and at least one scenario")

    traces = folder / "traces"
    traces.mkdir(exist_ok=True)
    runs = []
    for index, (values, scenario) in enumerate(zip(params, scenarios)):
        if not isinstance(scenario, (Scenario, SupplySearch)) or not isinstance(values, Params):
            raise ValueError("simulate takes Params and Scenario or SupplySearch objects")
        if isinstance(scenario, SupplySearch):
            path = traces / f"{index:03d}.json"
            path.unlink(missing_ok=True)
            runs.append({"params": values.to_dict(), "search": scenario.to_dict(), "result": str(path)})
            continue
        path = traces / f"{index:03d}.npz"
        path.unlink(missing_ok=True)
        runs.append({"params": values.to_dict(), "scenario": scenario.to_dict(), "trace": str(path)})
    job = folder / "job.json"
    job.write_text(json.dumps({"runs": runs}, default=lambda value: value.tolist()))

    run_module(folder, JOB_MODULE, {JOB_VARIABLE: str(job)}, name="model", parameters=parameters)
    return [Trace.load(run["trace"]) if "trace" in run else json.loads(Path(run["result"]).read_text())
            for run in runs]


if __name__ == "__main__":
    # the shared build that every bench and test of this checkout uses
    print(build(SHARED))
