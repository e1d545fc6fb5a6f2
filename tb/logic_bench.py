"""Logic testbench: python3 -m tb.logic_bench [--params FILE] [--folder DIR].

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

    print(f"# model parameters {params}")
    for line in verdicts:
        print(f"# {line}")
    print(f"failures = {failed}")
    print(f"cases = {tests}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
