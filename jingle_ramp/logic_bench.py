"""Logic testbench: python3 -m jingle_ramp.logic_bench [--params FILE] [--rtl FILE] [--folder DIR].

Runs the reset test and the named cases of tb.cases, prints each case's verdict line, then the
figures failures, cases and reset_unknown_outputs. Exits non-zero when either simulation cannot
run or a verdict line cannot be read; a case that runs and fails is counted, not an error.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from tb import reset_test, runner

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params" / "typical.toml"

# cases that can fail for a reason outside the logic, each with the precondition that states
# it. a listed case that fails on that precondition alone is printed and left out of failures;
# any other failure of it counts. their 200 MHz versions run the same checks on targets that the
# plant reaches
OVERLAP = ("overlap", "the fitted model's two polarities share no target with 5% of the window "
                      "to spare at 400 MHz (range_overlap)")
LISTED_MISSES = {name: OVERLAP for name in ("max_after_flip", "toggle_miss", "select_write_armed")}

MISSED = "missed: "
LINE = re.compile(r"^(PASS|FAIL) (\S+): (.+)$")
PRECONDITION = re.compile(r"^precondition (\S+) missed: \S")


def read_verdict(line):
    """(verdict, name, precondition label or None, failed items) of one verdict line; a line
    that does not read as the cases print it raises ValueError."""
    match = LINE.match(line)
    if match is None:
        raise ValueError(f"unreadable verdict line {line!r}")
    verdict, name, body = match.groups()
    failed = body.count(MISSED)
    label = None
    if verdict == "FAIL" and body.startswith("precondition"):
        precondition = PRECONDITION.match(body)
        if precondition is None:
            raise ValueError(f"unreadable precondition in {line!r}")
        label = precondition.group(1)
    if (verdict == "PASS") != (failed == 0):
        raise ValueError(f"verdict {verdict} with {failed} failed items in {line!r}")
    return verdict, name, label, failed


def counted_failures(tests, failed, verdicts, listed=None):
    """Failures less the listed misses that failed on their stated precondition alone, and the
    names of those. There must be one readable verdict line for each case, and the lines must
    agree with the simulator's count of failed cases."""
    listed = LISTED_MISSES if listed is None else listed
    if len(verdicts) != tests:
        raise ValueError(f"{tests} cases ran but {len(verdicts)} printed a verdict")
    read = [read_verdict(line) for line in verdicts]
    names = [name for _, name, _, _ in read]
    if len(set(names)) != len(names):
        raise ValueError("a case printed more than one verdict")
    absent = sorted(set(listed) - set(names))
    if absent:
        raise ValueError(f"listed cases {absent} printed no verdict")
    failing = [entry for entry in read if entry[0] == "FAIL"]
    if len(failing) != failed:
        raise ValueError(f"{failed} cases failed but {len(failing)} verdict lines say FAIL")
    excused = [name for _, name, label, count in failing
               if name in listed and label == listed[name][0] and count == 1]
    return failed - len(excused), excused


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--rtl", default=str(runner.RTL))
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
    rtl = Path(args.rtl).resolve()
    if not params.is_file():
        sys.exit(f"logic bench: no model parameter file {params}")
    if not rtl.is_file():
        sys.exit(f"logic bench: no design {rtl}")

    try:
        unknown = reset_test.run(rtl=rtl, folder=folder / "reset")
        tests, failed, verdicts = runner.run("tb.cases", folder / "cases", rtl=rtl,
                                             env={"LOGIC_MODEL_PARAMS": str(params)})
    except (reset_test.ResetTestError, runner.RunnerError, OSError) as failure:
        sys.exit(f"logic bench: {failure}")
    try:
        counted, excused = counted_failures(tests, failed, verdicts)
    except ValueError as failure:
        sys.exit(f"logic bench: {failure}, see {folder / 'cases' / 'cocotb.log'}")

    print(f"# model parameters {params}")
    print(f"# design {rtl}")
    for line in verdicts:
        print(f"# {line}")
    failing = {read_verdict(line)[1] for line in verdicts if line.startswith("FAIL ")}
    for name, (label, reason) in LISTED_MISSES.items():
        if name in excused:
            state = f"failed on its precondition {label} alone, not counted"
        elif name in failing:
            state = "failed on other checks, counted"
        else:
            state = "passed"
        print(f"# listed miss {name} ({state}): {reason}")
    print(f"failures = {counted}")
    print(f"cases = {tests}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
