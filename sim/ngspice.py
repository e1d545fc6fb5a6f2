"""ngspice runs in their own folders, and the figures of their logs."""

import os
import re
import subprocess
from pathlib import Path

from . import corners

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
GARBLED = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S*\s*$")
FATAL = re.compile(r"^\s*error\b|\bfatal\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|=\s*failed\b|\bfailed:|measurement .* failed|"
                   r"^\s*meas\b.*\bfailed!|unable to open input file|"
                   r"mismatched xspice/co-simulator", re.IGNORECASE)


def write_run_files(folder, header):
    """Write a deck's header.spice and the ngspice start-up file into a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / ".spiceinit").write_text(corners.spiceinit_text())
    return folder / "header.spice"


def prepare(folder, entry, seed=1, stdcells=True):
    """Write the corner header and ngspice start-up file into a run folder."""
    header = corners.header_text(entry, seed)
    if stdcells:
        header += f".include {corners.stdcell_netlist()}\n"
    return write_run_files(folder, header)


def prepare_signoff(folder):
    """Point the deck's header.spice at signoff's model header.

    folder is a subfolder of signoff's run folder, whose own header.spice is signoff's."""
    return write_run_files(folder, f".include {os.environ['SIGNOFF_HEADER']}\n"
                                   f".include {corners.stdcell_netlist()}\n")


INCLUDE = re.compile(r"^\.include\s+\.\./spice/(\w+)\.spice\s*$", re.IGNORECASE)
BESIDE = re.compile(r"^\.include\s+([\w.-]+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def signoff_deck(deck, folder, netlist):
    """Copy a block deck into folder, with signoff's netlist in place of the leaves it defines.

    The deck's includes of ../spice/NAME.spice for subcircuits that the netlist defines become
    one include of the netlist; the other includes point at the project's spice folder, and an
    include of a file beside the deck (a generated control file) at that file."""
    defined = set(SUBCKT.findall(Path(netlist).read_text()))
    lines, placed = [], False
    for line in Path(deck).read_text().splitlines():
        beside = BESIDE.match(line)
        if beside and (Path(deck).parent / beside.group(1)).is_file():
            line = f".include {(Path(deck).parent / beside.group(1)).resolve()}"
        match = INCLUDE.match(line)
        if match and match.group(1) in defined:
            if not placed:
                lines.append(f".include {netlist}")
                placed = True
            continue
        if match:
            line = f".include {corners.ROOT / 'spice' / (match.group(1) + '.spice')}"
        lines.append(line)
    if not placed:
        raise RuntimeError(f"{Path(deck).name} includes none of the cells in {netlist}")
    copy = folder / Path(deck).name
    copy.write_text("\n".join(lines) + "\n")
    return copy


def run(deck, folder, timeout=None, defines=()):
    """Run a deck in batch mode inside its run folder and return the log text.

    A deck ends by its own step and cycle counts, so no wall-clock limit is set unless a caller
    passes one (in seconds). Each of defines, NAME=VALUE, sets an ngspice variable."""
    log = folder / "run.log"
    command = ["ngspice", "-b"] + [f"--define={define}" for define in defines] + [str(deck)]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        detail = "\n".join(bad[:10])
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}\n{detail}")
    return text


def figures(text):
    """Every "name = number" line of a log, in order.

    A line of that shape whose one value is no plain number (nan, an unexpanded variable,
    nothing) fails, so that a figure that was not computed never passes as absent."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
        elif GARBLED.match(line):
            raise ValueError(f"log line {number} names a figure but holds no number: {line.strip()!r}")
    return found
