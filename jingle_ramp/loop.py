"""Closed-loop testbench: python3 -m jingle_ramp.loop [--corner NAME] [--behavioural BLOCKS]."""

import argparse

import numpy as np

from . import bench, measure

LOCK_TOLERANCE = 10e-12
ARM_TIME = 20e-9


PROBES = ["xdut.max", "xdut.min", "xdut.up", "xdut.dn", "xdut.vout_rise", "xdut.vout_fall",
          "dll_out", "xdut.ck_pd_ref", "xdut.ck_pd_fb", "xdut.ck_int", "xdut.ramp1", "xdut.ramp2",
          "xdut.hold", "xdut.cmp_amp", "xdut.hit", "xdut.ib_saw1", "xdut.ib_rise", "xdut.vref_amp",
          "vctrl", "ck_fb"]


def deck(setup, code, fref, cycles, tree_cfg, probe=False):
    period = 1.0 / fref
    stop = ARM_TIME + cycles * period
    lines = ["jingle_ramp closed loop"] + setup.includes() + [".option method=trap"]
    lines += bench.supplies() + bench.reference_clock(fref)
    lines += bench.registers(*code, 4, [(0, 1)], [(0, 0), (ARM_TIME, 1)], [(0, 1), (ARM_TIME, 0)])
    lines += bench.top() + bench.tree(**tree_cfg) + bench.logic_loads()
    lines += [f".tran 5p {stop:.5g} 0 20p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "let ckref = v(ck_ref)",
              "let ckfb = v(ck_fb)",
              "let ctrl = v(vctrl)",
              "let supply = -i(vsup)",
              "let out = v(dll_out)",
              "wrdata loop.dat ckref ckfb ctrl supply out"]
    if probe:
        lines.append("wrdata probe.dat " + " ".join(f"v({net})" for net in PROBES))
    lines += [".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def figures(table, vdd, fref, arm_time):
    period = 1.0 / fref
    level = vdd / 2
    time = table["time"]
    ref = measure.crossings(time, table["ckref"], level, "rise")
    fb = measure.crossings(time, table["ckfb"], level, "rise")
    out = measure.crossings(time, table["out"], level, "rise")

    # cycles from arming on whose windows the run's end does not cut short
    ref = ref[(ref >= arm_time) & (ref + period / 2 <= time[-1])]
    if ref.size == 0:
        raise ValueError(f"no whole reference cycle after arming at {arm_time:g}")

    # a cycle without exactly one ck_fb and one dll_out edge has no error and ends a locked run.
    # dll_out is counted in the window of its own edge, the ck_fb window moved earlier by the tree
    errors, _ = measure.phase_errors(ref, fb, period)
    tree_lag = measure.typical_lag(out, fb, period)
    out_counts = measure.edges_per_cycle(ref, out, period, shift=tree_lag)
    errors[out_counts != 1] = np.nan

    results = {}
    if np.isfinite(errors[0]):
        results["start_error_ps"] = measure.start_error(ref, errors, arm_time) * 1e12
    locked = measure.locked_cycles(errors, LOCK_TOLERANCE)
    results["locked_cycles"] = locked
    results["edge_fault_cycles"] = int(np.count_nonzero(np.isnan(errors)))
    if locked == 0:
        return results, (ref, errors)

    window_start = ref[ref.size - locked]
    results["static_error_ps"] = measure.static_error(errors, locked) * 1e12
    supply = np.full_like(time, vdd)
    results["power_mw"] = measure.average_power(time, table["supply"], supply,
                                                window_start, time[-1]) * 1e3
    _, tree = measure.delays_after(out, fb[fb > window_start], period)
    results["tree_delay_ps"] = float(np.mean(tree)) * 1e12
    results["vctrl_locked_v"] = float(np.mean(table["ctrl"][time > window_start]))
    return results, (ref, errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaves to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--cycles", type=int, default=70)
    parser.add_argument("--fref", type=float, default=400e6)
    parser.add_argument("--tree-stages", type=int, default=bench.TREE["stages"])
    parser.add_argument("--folder", default="")
    parser.add_argument("--probe", action="store_true", help="also write inner nodes to probe.dat")
    args = parser.parse_args(argv)

    behavioural = bench.behavioural_leaves(args.behavioural)
    setup = bench.Setup("loop", args.corner, behavioural, args.folder)
    code = bench.preset_code(setup.corner.name, args.fref)
    tree_cfg = dict(bench.TREE, stages=args.tree_stages)
    cpu = setup.simulate(deck(setup, code, args.fref, args.cycles, tree_cfg, args.probe), "loop")

    table = measure.read_table(setup.folder / "loop.dat", ["ckref", "ckfb", "ctrl", "supply", "out"])
    results, (ref_times, errors) = figures(table, setup.corner.vdd, args.fref, ARM_TIME)
    with open(setup.folder / "errors.txt", "w") as handle:
        for when, error in zip(ref_times, errors):
            handle.write(f"{when:.6e} {error:.6e}\n")
    print(f"# corner {setup.corner.name}, slope code {code[0]}, band {code[1]}, {args.cycles} cycles, "
          f"tree of {args.tree_stages} stages, ngspice cpu {cpu:.0f} s, wall {setup.wall:.0f} s")
    bench.print_figures(results)


if __name__ == "__main__":
    main()
