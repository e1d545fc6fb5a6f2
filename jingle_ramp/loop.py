"""Closed-loop testbench: python3 -m jingle_ramp.loop [--corner NAME] [--behavioural BLOCKS]."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import corners, measure, run

LEAVES = ["ckbuf", "polmux", "saw", "comp", "hitdet", "og", "pd", "cp", "lf",
          "pwdac", "refgen", "lockdet", "div4"]

# slope code that the saw testbench's search returns at 400 MHz, held as the logic's register
# output until the logic lands
PRESET_CODE = {"typical": 21, "slow": 21, "fast": 21}

# clock-tree replica: kit buffers, each driving a wire segment
TREE = {"stages": 6, "cell": "sg13g2_buf_8", "wire_ff": 60}

LOCK_TOLERANCE = 10e-12
ARM_TIME = 20e-9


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
    return f"xreg_{net} {net} vddb 0 {cell}\n"


def stepped(net, before, after, at, edge=40e-12):
    """A register output that changes once, through a kit buffer on the bench supply."""
    first = "{vdd}" if before else "0"
    second = "{vdd}" if after else "0"
    return (f"vsrc_{net} src_{net} 0 pwl(0 {first} {at:.4g} {first} {at + edge:.4g} {second})\n"
            f"xreg_{net} {net} src_{net} vddb 0 sg13g2_buf_1\n")


def tree(stages, cell, wire_ff):
    lines = ["* clock-tree replica"]
    node = "dll_out"
    for index in range(stages):
        wire = f"tree{index}"
        lines.append(f"xtw{index} {node} 0 cparasitic c={wire_ff}f")
        nxt = "ck_fb" if index == stages - 1 else f"tree{index}b"
        lines.append(f"xtb{index} {nxt} {node} vddb 0 {cell}")
        node = nxt
    lines.append("xtwfb ck_fb 0 cparasitic c=20f")
    return "\n".join(lines) + "\n"


def deck(header, netlist, code, fref, cycles, tree_cfg, sel=1, duty=4):
    period = 1.0 / fref
    stop = ARM_TIME + cycles * period
    text = ["jingle_ramp closed loop",
            f".include {header}",
            f".include {corners.stdcell_netlist()}",
            f".include {netlist}",
            f".include {corners.ROOT / 'spice' / 'jingle_ramp.spice'}",
            ".option method=trap",
            "vsup vdd 0 {vdd}",
            "vbench vddb 0 {vdd}",
            "* reference clock, 40 ps edges behind 50 ohm",
            f"vck cksrc 0 pulse(0 {{vdd}} 1n 40p 40p {period / 2 - 40e-12:.4g} {period:.4g})",
            "rck cksrc ck_ref 50",
            "* logic register outputs"]
    for index, level in enumerate(bits(code, 5)):
        text.append(register(f"code{index}", level).rstrip())
    for index, level in enumerate(bits(duty, 3)):
        text.append(register(f"duty{index}", level).rstrip())
    text.append(register("sel", sel).rstrip())
    text.append(register("code_chg", 0).rstrip())
    text.append(stepped("rst", 1, 0, 3e-9).rstrip())
    text.append(stepped("preset", 1, 0, ARM_TIME).rstrip())
    text.append(stepped("pd_en", 0, 1, ARM_TIME).rstrip())
    text.append("xdut ck_ref ck_fb dll_out code0 code1 code2 code3 code4 sel pd_en preset code_chg "
                "duty0 duty1 duty2 rst hit_s max_s min_s early late clk_logic vctrl vdd 0 jingle_ramp")
    text.append(tree(**tree_cfg).rstrip())
    text.append("* logic inputs")
    for net in ("hit_s", "max_s", "min_s", "early", "late", "clk_logic"):
        text.append(f"xload_{net} load_{net} {net} vddb 0 sg13g2_buf_1")
    text += [f".tran 5p {stop:.4g} 0 20p",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             "let ckref = v(ck_ref)",
             "let ckfb = v(ck_fb)",
             "let ctrl = v(vctrl)",
             "let supply = -i(vsup)",
             "wrdata loop.dat ckref ckfb ctrl supply",
             ".endc",
             ".end"]
    return "\n".join(text) + "\n", stop


def figures(table, vdd, fref, arm_time):
    period = 1.0 / fref
    level = vdd / 2
    ref = measure.crossings(table["time"], table["ckref"], level, "rise")
    fb = measure.crossings(table["time"], table["ckfb"], level, "rise")
    ref_times, errors = measure.phase_errors(ref, fb, period)
    keep = ref_times >= arm_time
    ref_times, errors = ref_times[keep], errors[keep]
    start = measure.start_error(ref_times, errors, arm_time)
    locked = measure.locked_cycles(errors, LOCK_TOLERANCE)
    static = measure.static_error(errors, max(locked, 1))
    window_start = ref_times[len(errors) - max(locked, 1)]
    supply = np.full_like(table["time"], vdd)
    power = measure.average_power(table["time"], table["supply"], supply,
                                  window_start, table["time"][-1])
    return {"start_error_ps": start * 1e12, "locked_cycles": locked,
            "static_error_ps": static * 1e12, "power_mw": power * 1e3}, (ref_times, errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaves to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--cycles", type=int, default=120)
    parser.add_argument("--fref", type=float, default=400e6)
    parser.add_argument("--tree-stages", type=int, default=TREE["stages"])
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)

    entry = corners.corner_from_env()
    if entry is not None:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if args.behavioural:
            sys.exit("behavioural stand-ins are never used in a sign-off run")
    else:
        entry = corners.corner(args.corner)
        behavioural = LEAVES if args.behavioural == "all" else [
            name for name in args.behavioural.split(",") if name]
        unknown = set(behavioural) - set(LEAVES)
        if unknown:
            sys.exit(f"unknown leaves {sorted(unknown)}")
        tag = "behavioural" if behavioural else "transistor"
        folder = Path(args.folder) if args.folder else corners.ROOT / "build" / "loop" / tag / entry.name
        header = run.prepare(folder, entry, stdcells=False)
        netlist = folder / "cells.spice"
        netlist.write_text(cell_netlist(behavioural))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.spiceinit_text())

    if entry.name not in PRESET_CODE:
        sys.exit(f"no preset slope code for corner {entry.name}")
    tree_cfg = dict(TREE, stages=args.tree_stages)
    text, _ = deck(header, netlist, PRESET_CODE[entry.name], args.fref, args.cycles, tree_cfg)
    (folder / "loop.sp").write_text(text)

    begun = time.time()
    run.ngspice(folder / "loop.sp", folder, timeout=3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    wall = time.time() - begun
    table = measure.read_table(folder / "loop.dat", ["ckref", "ckfb", "ctrl", "supply"])
    results, (ref_times, errors) = figures(table, entry.vdd, args.fref, ARM_TIME)
    with open(folder / "errors.txt", "w") as handle:
        for when, error in zip(ref_times, errors):
            handle.write(f"{when:.6e} {error:.6e}\n")
    print(f"# corner {entry.name}, slope code {PRESET_CODE[entry.name]}, "
          f"{args.cycles} cycles, ngspice cpu {cpu:.0f} s, wall {wall:.0f} s")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
