import shutil
import sys
from pathlib import Path

from hoaser.deck import ROOT

RTL = ROOT / "rtl"
TOP = "hoaser_logic"
TIMESCALE = ("1ps", "1ps")
SEED = 1


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise RuntimeError(f"no {TOP}.sv under {RTL}")
    return files


def runner():
    """The cocotb runner for Icarus, or a failure naming what is missing."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"missing tool: {tool} (Icarus Verilog)")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise RuntimeError(f"cocotb is not installed ({exc})") from None
    return get_runner("icarus")


def build(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sim = runner()
    try:
        sim.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder, always=True,
                  timescale=TIMESCALE, log_file=folder / "build.log")
    except SystemExit as exc:
        raise RuntimeError(f"Icarus could not compile the logic, see {folder / 'build.log'}") from exc
    return sim


def run(sim, folder, module, paths, env, results="results.xml", log="sim.log"):
    """Runs a cocotb test module on the built logic in folder, and returns its results file.

    cocotb reads its modules through PYTHONPATH, which the runner takes from sys.path, so the
    folders that hold them are put there first.
    """
    folder = Path(folder).resolve()
    for path in [ROOT, *paths]:
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    results_file = folder / results
    try:
        sim.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                 extra_env=env, results_xml=results, timescale=TIMESCALE, log_file=folder / log,
                 seed=SEED)
    except SystemExit as exc:
        raise RuntimeError(f"the simulation of {module} stopped (exit {exc.code}), see {folder / log}") from exc
    if not results_file.is_file():
        raise RuntimeError(f"the simulation of {module} wrote no results file, see {folder / log}")
    return results_file
