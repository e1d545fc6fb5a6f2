"""Run one block testbench at one corner: python3 -m jingle_ramp.run BENCH [--corner NAME].

Under signoff (SIGNOFF_CORNER set) the corner, the run folder and the model header come from
signoff's environment instead, and --corner is ignored.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from sim import corners, ngspice

DEFINE = re.compile(r"^[A-Za-z_]\w*=[\w.+-]+$")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--define", action="append", default=[], metavar="NAME=VALUE",
                        help="an ngspice variable for the deck")
    args = parser.parse_args(argv)
    for define in args.define:
        if not DEFINE.match(define):
            sys.exit(f"--define takes NAME=VALUE, not {define!r}")

    deck = corners.ROOT / "benches" / f"{args.bench}.sp"
    if not deck.is_file():
        sys.exit(f"no deck {deck}")
    if corners.corner_from_env() is not None:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "bench"
        ngspice.prepare_signoff(folder)
        deck = ngspice.signoff_deck(deck, folder, os.environ["SIGNOFF_NETLIST"])
    else:
        entry = corners.corner(args.corner)
        name = "_".join([args.bench] + [define.replace("=", "") for define in args.define])
        folder = corners.ROOT / "build" / "bench" / name / entry.name
        ngspice.prepare(folder, entry)
    text = ngspice.run(deck, folder, defines=args.define)
    try:
        found = ngspice.figures(text)
    except ValueError as error:
        sys.exit(f"{deck.name}: {error}, see {folder / 'run.log'}")
    if not found:
        sys.exit(f"{deck.name}: no 'name = number' line printed, see {folder / 'run.log'}")
    for name, value in found:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
