"""Icarus build and cocotb runs of the logic, shared by the logic bench and the training run."""

import pathlib
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent
RTL = ROOT / "rtl"
TOP = "maywake_logic"

# the runner hands this process's path to the simulator's Python
for path in (str(ROOT / "model"), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)


class SimulationError(RuntimeError):
    pass


def sources(rtl=RTL):
    files = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not files:
        raise SimulationError(f"no SystemVerilog in {rtl}")
    return files


def build(folder, rtl=RTL):
    runner = get_runner("icarus")
    runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=pathlib.Path(folder) / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=pathlib.Path(folder) / "build.log")
    return runner


def run(runner, folder, module, environment=None, testcase=None):
    """Runs the cocotb module's tests; returns [(name, passed, message)] from results.xml."""
    folder = pathlib.Path(folder)
    results = folder / f"{module}.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                results_xml=str(results), extra_env=environment or {}, testcase=testcase,
                log_file=folder / f"{module}.log")
    if not results.exists():
        raise SimulationError(f"{module}: no results.xml, see {folder / (module + '.log')}")
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed")
        cases.append((case.get("name"), failure is None, message))
    if not cases:
        raise SimulationError(f"{module}: results.xml lists no test")
    return cases
