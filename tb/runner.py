"""Build dll_ctrl for Icarus and run cocotb test modules on it."""

import os
import re
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_ctrl.sv"
VERDICT = re.compile(r"^(PASS|FAIL) \S+: .*$", re.MULTILINE)


class RunnerError(RuntimeError):
    pass


def run(test_module, folder, parameters=None, testcase=None, env=None, rtl=RTL):
    """Run the cocotb tests of test_module on dll_ctrl in folder.

    Returns (tests, failed, verdict lines). A build or simulation that fails, or a run that
    leaves no results file, raises RunnerError.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    log = folder / "cocotb.log"
    try:
        runner.build(sources=[rtl], hdl_toplevel="dll_ctrl", build_dir=build,
                     parameters=parameters or {}, timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (Exception, SystemExit) as failure:
        raise RunnerError(f"building dll_ctrl failed: {failure!r}, see {folder / 'build.log'}") \
            from failure
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    path = [str(ROOT)] + [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep)
                          if entry]
    extra = {"PYTHONPATH": os.pathsep.join(path)}
    extra.update(env or {})
    # under pytest the cocotb runner exits on a failed case; here failed cases are counted
    pytest_name = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module=test_module, hdl_toplevel="dll_ctrl", build_dir=build,
                    test_dir=folder, results_xml=str(results), testcase=testcase, seed=1,
                    extra_env=extra, log_file=log)
    except (Exception, SystemExit) as failure:
        raise RunnerError(f"the simulation of {test_module} failed: {failure!r}, "
                          f"see {log}") from failure
    finally:
        if pytest_name is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_name
    if not results.is_file():
        raise RunnerError(f"{test_module} left no results file, see {log}")
    tests, failed = get_results(results)
    if tests == 0:
        raise RunnerError(f"{test_module} ran no test, see {log}")
    lines = [match.group(0) for match in VERDICT.finditer(log.read_text(errors="replace"))]
    return tests, failed, lines
