"""Reset test of the control logic in Icarus: python3 -m tb.reset_test [--rtl FILE] [--folder DIR].

Prints reset_unknown_outputs, the number of output bits that were x or z at any check from the
assertion of rst onwards, and exits non-zero when the simulation cannot run or says nothing.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_ctrl.sv"
BENCH = ROOT / "tb" / "reset_tb.sv"
RESULT = re.compile(r"^reset_unknown_outputs = (\d+)$", re.MULTILINE)
CHECKS = re.compile(r"^reset_checks = (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def run(rtl=RTL, folder=None):
    """Compile and run the reset test; returns the count of unknown output bits."""
    folder = Path(folder) if folder else ROOT / "build" / "reset_test"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder)
    (folder / "reset.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stderr}")
    found = RESULT.findall(simulated.stdout)
    checks = CHECKS.findall(simulated.stdout)
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) == 0:
        raise ResetTestError(f"no single result in the reset test's output:\n{simulated.stdout}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)
    try:
        count = run(args.rtl, args.folder or None)
    except (ResetTestError, OSError) as failure:
        sys.exit(f"reset test: {failure}")
    print(f"reset_unknown_outputs = {count}")


if __name__ == "__main__":
    main()
