"""Pieces shared by the testbenches that run the whole top level."""

import os
import resource
import time
from pathlib import Path

from . import corners, ngspice

LEAVES = ["ckbuf", "polmux", "saw", "comp", "hitdet", "og", "pd", "cp", "lf",
          "pwdac", "refgen", "lockdet", "div4"]

TOP_PORTS = ("ck_ref ck_fb dll_out code0 code1 code2 code3 code4 band sel pd_en preset code_chg "
             "duty0 duty1 duty2 rst hit_s max_s min_s miss_s early late clk_logic vctrl vdd 0")


class Setup:
    """Run folder, corner and netlists, from signoff's environment or for a run by hand."""

    def __init__(self, name, corner_name="typical", behavioural=(), folder=""):
        entry = corners.corner_from_env()
        if entry is not None:
            if behavioural:
                raise SystemExit("behavioural stand-ins are never used in a sign-off run")
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / ".spiceinit").write_text(corners.spiceinit_text())
        else:
            entry = corners.corner(corner_name)
            unknown = set(behavioural) - set(LEAVES)
            if unknown:
                raise SystemExit(f"unknown leaves {sorted(unknown)}")
            tag = "behavioural" if behavioural else "transistor"
            self.folder = Path(folder).resolve() if folder else corners.ROOT / "build" / name / tag / entry.name
            self.header = ngspice.prepare(self.folder, entry, stdcells=False)
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(cell_netlist(behavioural))
        self.corner = entry

    def includes(self, top=None):
        """Model header, kit cells, the leaves and the top level (or a part of it made by
        top_subset)."""
        top = top or corners.ROOT / "spice" / "jingle_ramp.spice"
        return [f".include {self.header}",
                f".include {corners.stdcell_netlist()}",
                f".include {self.netlist}",
                f".include {top}"]

    def simulate(self, text, name):
        """Write and run a deck; returns the child CPU seconds it took."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        begun = time.time()
        ngspice.run(deck, self.folder)
        self.wall = time.time() - begun
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def behavioural_leaves(text):
    """Leaves to replace by behavioural stand-ins: 'all', or a comma-separated list."""
    return list(LEAVES) if text == "all" else [name for name in text.split(",") if name]


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def cell_netlist(behavioural):
    """Leaf definitions, transistor or behavioural, for a run outside signoff."""
    parts = []
    for leaf in LEAVES:
        if leaf in behavioural:
            path = corners.ROOT / "benches" / "behavioural" / f"{leaf}.spice"
        else:
            path = corners.ROOT / "spice" / f"{leaf}.spice"
        if not path.is_file():
            raise RuntimeError(f"missing leaf {path}")
        parts.append(f"* {leaf}\n.include {path}\n")
    return "".join(parts)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def register(net, level):
    """A constant register output, through a kit tie cell on the bench supply."""
    cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
    return f"xreg_{net} {net} vddb 0 {cell}"


def stepped(net, levels, edge=40e-12):
    """A register output that changes at given times, through a kit buffer on the bench supply.

    levels is a list of (time, level), the first at time 0.
    """
    points = []
    previous = None
    for when, level in levels:
        value = "{vdd}" if level else "0"
        if previous is not None:
            points.append(f"{when:.5g} {previous}")
            points.append(f"{when + edge:.5g} {value}")
        else:
            points.append(f"0 {value}")
        previous = value
    return (f"vsrc_{net} src_{net} 0 pwl({' '.join(points)})\n"
            f"xreg_{net} {net} src_{net} vddb 0 sg13g2_buf_1")


def reference_clock(fref, delay=1e-9):
    period = 1.0 / fref
    return ["* reference clock, 40 ps edges behind 50 ohm",
            f"vck cksrc 0 pulse(0 {{vdd}} {delay:.4g} 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})",
            "rck cksrc ck_ref 50"]


def supplies():
    return ["vsup vdd 0 {vdd}", "vbench vddb 0 {vdd}"]


def registers(code, band, duty, sel_levels, pd_en_levels, preset_levels, reset_until=3e-9):
    lines = ["* logic register outputs"]
    lines += [register(f"code{index}", level) for index, level in enumerate(bits(code, 5))]
    lines.append(register("band", band))
    lines += [register(f"duty{index}", level) for index, level in enumerate(bits(duty, 3))]
    lines.append(register("code_chg", 0))
    for net, levels in (("sel", sel_levels), ("pd_en", pd_en_levels), ("preset", preset_levels)):
        if len(levels) == 1:
            lines.append(register(net, levels[0][1]))
        else:
            lines.append(stepped(net, levels))
    lines.append(stepped("rst", [(0, 1), (reset_until, 0)]))
    return lines


def logic_loads():
    return ["* logic inputs"] + [f"xload_{net} load_{net} {net} vddb 0 sg13g2_buf_1"
                                 for net in ("hit_s", "max_s", "min_s", "miss_s", "early", "late", "clk_logic")]


def top():
    # the ramps start from ground, as after a clock that has run for a while; from the DC point,
    # where they sit at vdd, the saw's current-source gate line takes some 50 ns to settle
    return [f"xdut {TOP_PORTS} jingle_ramp", ".ic v(xdut.ramp1)=0 v(xdut.ramp2)=0"]


# clock-tree replica: kit buffers, each driving a wire segment
TREE = {"stages": 5, "cell": "sg13g2_buf_8", "wire_ff": 60}


def tree(stages, cell, wire_ff):
    lines = ["* clock-tree replica"]
    node = "dll_out"
    for index in range(stages):
        lines.append(f"xtw{index} {node} 0 cparasitic c={wire_ff}f")
        following = "ck_fb" if index == stages - 1 else f"tree{index}"
        lines.append(f"xtb{index} {following} {node} vddb 0 {cell}")
        node = following
    lines.append("xtwfb ck_fb 0 cparasitic c=20f")
    return lines


def top_lines():
    """Instance lines of the top level with continuations joined, and its port list."""
    text = (corners.ROOT / "spice" / "jingle_ramp.spice").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    header = [line for line in lines if line.lower().startswith(".subckt jingle_ramp")]
    if len(header) != 1:
        raise RuntimeError("spice/jingle_ramp.spice holds no single .subckt jingle_ramp line")
    ports = header[0].split()[2:]
    instances = {}
    for line in lines:
        if line[0] in "xX":
            fields = line.split()
            instances[fields[0]] = fields
    return ports, instances


def leaf_subset(netlist, leaf, name, keep, ports):
    """A subcircuit holding the listed instances of one leaf, as the leaf's own netlist defines
    them, with the given ports. Nets of the leaf that are not ports stay internal."""
    try:
        text = _leaf_text(Path(netlist), leaf)
    except LookupError as error:
        raise RuntimeError(str(error)) from error
    instances = {}
    for line in text:
        fields = line.split()
        if fields[0][0] in "xX":
            instances[fields[0]] = line
    missing = [instance for instance in keep if instance not in instances]
    if missing:
        raise RuntimeError(f"leaf {leaf} has no instance {', '.join(missing)}")
    body = [instances[instance] for instance in keep]
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"]) + "\n"


def _leaf_text(netlist, leaf, depth=0):
    """Lines of .subckt leaf in a netlist, following its .include lines."""
    if not netlist.is_file():
        raise RuntimeError(f"missing netlist {netlist}")
    lines, inside = [], False
    for raw in netlist.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == leaf:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
        elif keyword == ".include" and depth < 2:
            try:
                return _leaf_text(Path(words[1].strip("\"'")), leaf, depth + 1)
            except LookupError:
                continue
    raise LookupError(f"no .subckt {leaf} in {netlist}")


def top_subset(name, keep, promoted=()):
    """A subcircuit holding the listed instances of the top level and the wire loads of their nets.

    Its ports are the top level's ports that the kept instances use, in the top level's order,
    then the internal nets in promoted, which the testbench drives in place of the blocks left out.
    Returns (ports, text).
    """
    top_ports, instances = top_lines()
    missing = [instance for instance in keep if instance not in instances]
    if missing:
        raise RuntimeError(f"the top level has no instance {', '.join(missing)}")
    nets = set()
    for instance in keep:
        fields = instances[instance]
        cell = [field for field in fields[1:] if "=" not in field][-1]
        nets.update(fields[1:fields.index(cell)])
    unused = [net for net in promoted if net not in nets]
    if unused:
        raise RuntimeError(f"promoted nets {', '.join(unused)} are not used by the kept instances")
    body = [" ".join(instances[instance]) for instance in keep]
    for instance, fields in instances.items():
        if fields[-2:-1] and fields[-2] == "cparasitic" and fields[1] in nets:
            body.append(" ".join(fields))
    ports = [port for port in top_ports if port in nets or port in ("vdd", "vss")]
    ports += list(promoted)
    text = "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"]) + "\n"
    return ports, text
