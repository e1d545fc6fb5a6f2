"""Run one block testbench at one corner: python3 -m jingle_ramp.run BENCH [--corner NAME]."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import corners

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FATAL = re.compile(r"^\s*error\b|\bfatal\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|=\s*failed\b|\bfailed:|measurement .* failed", re.IGNORECASE)


def prepare(folder, entry, seed=1, stdcells=True):
    """Write the corner header and ngspice start-up file into a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.header_text(entry, seed)
    if stdcells:
        header += f".include {corners.stdcell_netlist()}\n"
    (folder / "header.spice").write_text(header)
    (folder / ".spiceinit").write_text(corners.spiceinit_text())
    return folder / "header.spice"


def ngspice(deck, folder, timeout=3600):
    """Run a deck in batch mode inside its run folder and return the log text."""
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        detail = "\n".join(bad[:10])
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}\n{detail}")
    return text


def figures(text):
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args(argv)

    deck = corners.ROOT / "benches" / f"{args.bench}.sp"
    if not deck.is_file():
        sys.exit(f"no deck {deck}")
    entry = corners.corner(args.corner)
    folder = corners.ROOT / "build" / "bench" / args.bench / entry.name
    prepare(folder, entry)
    text = ngspice(deck, folder)
    found = figures(text)
    if not found:
        sys.exit(f"{deck.name}: no 'name = number' line printed, see {folder / 'run.log'}")
    for name, value in found:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
