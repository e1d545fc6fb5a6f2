"""Characterisation decks of benches/model: instance lines, run folders and runs.

A deck line of the form

    *> xsaw saw trig=trig hold=0 ramp=ramp ?band=band | inputs=1

becomes an instance of the netlist's subcircuit with its nets in the subcircuit's own port
order, so that the decks follow the blocks' ports. A port prefixed with ? is connected only when
the subcircuit has it; every other port of the subcircuit must be named.
"""

import os
import re
import subprocess
from pathlib import Path

from sim import corners, ngspice

DECKS = corners.ROOT / "benches" / "model"
LEAVES = ["ckbuf", "polmux", "saw", "comp", "hitdet", "og", "pd", "cp", "lf", "pwdac", "refgen",
          "lockdet", "div4"]
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
TEMPLATE = re.compile(r"^\*>\s+(.*)$")


class DeckError(RuntimeError):
    pass


def subcircuit_ports(text):
    """Port lists of every .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            words = match.group(2).split()
            ports[match.group(1).lower()] = [word for word in words if "=" not in word]
    return ports


def expand(deck_text, ports):
    """Deck text with every '*>' line made an instance; returns the text and the optional
    ports that the netlist lacks, as (instance, port) pairs."""
    lines, absent = [], []
    for number, line in enumerate(deck_text.splitlines(), 1):
        match = TEMPLATE.match(line)
        if not match:
            lines.append(line)
            continue
        body, _, parameters = match.group(1).partition("|")
        words = body.split()
        if len(words) < 2:
            raise DeckError(f"line {number}: an instance needs a name and a cell")
        name, cell = words[0], words[1].lower()
        if cell not in ports:
            raise DeckError(f"line {number}: no subcircuit {cell} in the netlist")
        given, optional = {}, set()
        for word in words[2:]:
            port, equals, net = word.partition("=")
            if not equals or not net:
                raise DeckError(f"line {number}: {word!r} is not port=net")
            if port.startswith("?"):
                port = port[1:]
                optional.add(port)
            given[port] = net
        order = ports[cell]
        unknown = [port for port in given if port not in order and port not in optional]
        if unknown:
            raise DeckError(f"line {number}: {cell} has no port {', '.join(unknown)}")
        missing = [port for port in order if port not in given]
        if missing:
            raise DeckError(f"line {number}: no net for port {', '.join(missing)} of {cell}")
        absent += [(name, port) for port in optional if port not in order]
        nets = " ".join(given[port] for port in order)
        lines.append(f"{name} {nets} {cell} {parameters.strip()}".rstrip())
    return "\n".join(lines) + "\n", absent


class Runner:
    """Run folder, corner header and cells, from signoff's environment or for a run by hand.

    temperature, when given, overrides the corner's own after the header."""

    def __init__(self, folder, corner_name="typical", temperature=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        entry = corners.corner_from_env()
        if entry is not None:
            header = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                      f".include {corners.stdcell_netlist()}\n")
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.cells_text = f".include {netlist}\n"
            self.netlist_text = netlist.read_text()
        else:
            entry = corners.corner(corner_name)
            header = corners.header_text(entry) + f".include {corners.stdcell_netlist()}\n"
            paths = [corners.ROOT / "spice" / f"{leaf}.spice" for leaf in LEAVES]
            for path in paths:
                if not path.is_file():
                    raise DeckError(f"missing leaf {path}")
            self.cells_text = "".join(f".include {path}\n" for path in paths)
            self.netlist_text = "".join(path.read_text() + "\n" for path in paths)
        self.corner = entry
        self.temperature = entry.temp if temperature is None else float(temperature)
        if temperature is not None:
            header += f".temp {self.temperature:g}\n"
        ngspice.write_run_files(self.folder, header)
        (self.folder / "cells.spice").write_text(self.cells_text)
        self.ports = subcircuit_ports(self.netlist_text)
        self.cpu = 0.0
        self.absent = []

    def simulate(self, name, substitutions=None):
        """Expand benches/model/NAME.sp with {key} substitutions, run it, return its log."""
        template = DECKS / f"{name}.sp"
        if not template.is_file():
            raise DeckError(f"no deck {template}")
        text = template.read_text()
        for key, value in (substitutions or {}).items():
            text = text.replace("{" + key + "}", value)
        leftover = re.findall(r"\{(\w+)\}", text)
        leftover = [word for word in leftover if word not in ("vdd",)]
        if leftover:
            raise DeckError(f"{name}: nothing given for {', '.join(sorted(set(leftover)))}")
        text, absent = expand(text, self.ports)
        self.absent += absent
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        return self.ngspice(deck)

    def ngspice(self, deck):
        """Run a deck in its folder as sim.ngspice.run does, keeping its own CPU time (two
        decks run at once, so the children's total cannot tell them apart)."""
        log = self.folder / "run.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu += usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        text = log.read_text(errors="replace")
        bad = [line for line in text.splitlines() if ngspice.FATAL.search(line)]
        if code != 0 or bad:
            detail = "\n".join(bad[:10])
            raise DeckError(f"ngspice failed on {deck} (exit {code}), see {log}\n{detail}")
        return text

    def has_port(self, cell, port):
        return port in self.ports.get(cell, [])
