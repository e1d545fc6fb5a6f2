"""Logic testbench: python3 -m jingle_ramp.logic_bench [--params FILE] [--folder DIR].

Runs the reset test and the named cases of tb.cases, prints each case's verdict line, then the
figures failures, cases and reset_unknown_outputs. Exits non-zero when either simulation cannot
run; a case that runs and fails is counted, not an error.
"""

import argparse
import os
import sys
from pathlib import Path

from tb import reset_test, runner

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params" / "typical.toml"

# cases that fail for a reason outside the logic; each stays in, is printed, and is not counted
# in failures. their 200 MHz versions run the same checks on targets that the plant reaches
LISTED_MISSES = {
    name: "the fitted model's two polarities share no target with 5% of the window to spare at "
          "400 MHz (range_overlap)"
    for name in ("max_after_flip", "toggle_miss", "select_write_armed")
}


def counted_failures(failed, verdicts, listed=None):
    """Failures less the listed misses that failed, and the listed misses' names that failed.
    The verdict lines must agree with the simulator's count of failed cases."""
    listed = LISTED_MISSES if listed is None else listed
    names = [line.split()[1].rstrip(":") for line in verdicts if line.startswith("FAIL ")]
    if len(names) != failed:
        raise ValueError(f"{failed} cases failed but {len(names)} verdict lines say FAIL")
    missed = [name for name in names if name in listed]
    return failed - len(missed), missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)

    if args.folder:
        folder = Path(args.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic"
    folder = folder.resolve()
    params = Path(args.params).resolve()
    if not params.is_file():
        sys.exit(f"logic bench: no model parameter file {params}")

    try:
        unknown = reset_test.run(folder=folder / "reset")
        tests, failed, verdicts = runner.run("tb.cases", folder / "cases",
                                             env={"LOGIC_MODEL_PARAMS": str(params)})
    except (reset_test.ResetTestError, runner.RunnerError, OSError) as failure:
        sys.exit(f"logic bench: {failure}")
    if len(verdicts) != tests:
        sys.exit(f"logic bench: {tests} cases ran but {len(verdicts)} printed a verdict, "
                 f"see {folder / 'cases' / 'cocotb.log'}")

    try:
        counted, missed = counted_failures(failed, verdicts)
    except ValueError as failure:
        sys.exit(f"logic bench: {failure}, see {folder / 'cases' / 'cocotb.log'}")

    print(f"# model parameters {params}")
    for line in verdicts:
        print(f"# {line}")
    for name, reason in LISTED_MISSES.items():
        state = "failed" if name in missed else "passed"
        print(f"# listed miss {name} ({state}, not counted): {reason}")
    print(f"failures = {counted}")
    print(f"cases = {tests}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
