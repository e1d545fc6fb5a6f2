"""Delay-line testbench: delay against vctrl in both polarities, and a Select toggle at vinit.

python3 -m jingle_ramp.vcsdl [--corner NAME] [--fref HZ]
"""

import argparse
import os

import numpy as np

from . import bench, measure

# vctrl steps as fractions of vdd, a little beyond vl and vh, and below vref_amp at the top
LEVELS = [0.06, 0.08, 0.13, 0.18, 0.24, 0.30, 0.35, 0.40, 0.405]
HOLD = 3
START = 8
SOURCE_OHM = 200
VINIT = 0.24


def schedule(fref):
    """vctrl steps: up in Select high, back to vinit for the toggle as the logic does, then down
    in Select low."""
    period = 1.0 / fref
    steps = []
    now = START * period
    for level in LEVELS:
        steps.append((now, level, 1, True))
        now += HOLD * period
    steps.append((now, VINIT, 1, False))
    now += HOLD * period
    toggle = now
    steps.append((now, VINIT, 0, False))
    now += (HOLD + 1) * period
    for level in reversed(LEVELS):
        steps.append((now, level, 0, True))
        now += HOLD * period
    return steps, toggle, now


def deck(setup, code, fref):
    steps, toggle, stop = schedule(fref)
    previous = "{%g*vdd}" % LEVELS[0]
    shaped = [f"0 {previous}"]
    for when, level, *_ in steps:
        shaped.append(f"{when:.5g} {previous}")
        previous = "{%g*vdd}" % level
        shaped.append(f"{when + 30e-12:.5g} {previous}")

    lines = ["jingle_ramp delay line"] + setup.includes() + [".option method=trap"]
    lines += bench.supplies() + bench.reference_clock(fref)
    lines += bench.registers(code, 4, [(0, 1), (toggle, 0)], [(0, 0)], [(0, 0)])
    lines += ["* control voltage from the bench, the pump idle",
              f"vctl ctlsrc 0 pwl({' '.join(shaped)})",
              f"rctl ctlsrc vctrl {SOURCE_OHM}"]
    lines += bench.top() + bench.tree(**bench.TREE) + bench.logic_loads()
    lines += [f".tran 5p {stop:.5g} 0 {min(20e-12, 1 / fref / 100):.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "let ckref = v(ck_ref)",
              "let out = v(dll_out)",
              "let ctrl = v(vctrl)",
              "let high = v(xdut.vh)",
              "let low = v(xdut.vl)",
              "wrdata vcsdl.dat ckref out ctrl high low",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", steps, toggle


def curve(table, steps, fref, select, delays_at):
    """Mean delay and vctrl over the last cycle of each step of one polarity.

    Returns the working steps (control, delay) sorted by vctrl, and the vctrl of the steps in
    which dll_out had no rising edge.
    """
    period = 1.0 / fref
    out_times, delays = delays_at
    rows, lost = [], []
    for index, (_, _, sel, sweep) in enumerate(steps):
        if sel != select or not sweep:
            continue
        end = steps[index + 1][0] if index + 1 < len(steps) else table["time"][-1]
        start = end - 1.2 * period
        inside = (table["time"] > start) & (table["time"] <= end)
        control = float(np.mean(table["ctrl"][inside]))
        chosen = (out_times > start) & (out_times <= end)
        if np.any(chosen):
            rows.append((control, float(np.mean(delays[chosen]))))
        else:
            lost.append(control)
    if len(rows) < 2:
        raise ValueError(f"fewer than two vctrl steps give dll_out edges with Select {select}")
    rows.sort()
    control = np.array([row[0] for row in rows])
    delay = measure.unwrap_delays(np.array([row[1] for row in rows]), period)
    if np.any(np.diff(delay) <= 0):
        raise ValueError(f"delay is not monotonic in vctrl with Select {select}")
    return control, delay, lost


def figures(table, steps, toggle, fref, vdd):
    period = 1.0 / fref
    level = vdd / 2
    ref = measure.crossings(table["time"], table["ckref"], level, "rise")
    rises = measure.crossings(table["time"], table["out"], level, "rise")
    falls = measure.crossings(table["time"], table["out"], level, "fall")
    delays_at = measure.delays_after(ref, rises, period)

    low_tap = float(np.mean(table["low"][-50:]))
    high_tap = float(np.mean(table["high"][-50:]))
    results, curves, spans = {}, {}, {}
    for select, name in ((1, "high"), (0, "low")):
        control, delay, lost = curve(table, steps, fref, select, delays_at)
        low, high = measure.usable_span(control, lost, low_tap, high_tap)
        start = float(np.interp(low, control, delay))
        end = float(np.interp(high, control, delay))
        spans[name] = (start, end)
        curves[name] = (control, delay)
        results[f"range_{name}_tref"] = (end - start) / period
        results[f"lost_steps_{name}"] = len(lost)
        results[f"gain_{name}_ns_per_v"] = (end - start) / (high - low) * 1e9
    results["overlap_deg"] = measure.polarity_overlap(spans["high"], spans["low"], period)

    window = (rises > toggle - period) & (rises < toggle + 4 * period)
    closing = (falls > toggle - period) & (falls < toggle + 4 * period)
    results["toggle_edges"] = int(np.count_nonzero(window))
    results["toggle_shortest_phase_tref"] = measure.shortest_phase(rises[window],
                                                                   falls[closing]) / period
    return results, curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF", 400e6)))
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaves to replace by behavioural stand-ins, or 'all'")
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)

    behavioural = bench.behavioural_leaves(args.behavioural)
    setup = bench.Setup(f"vcsdl_{args.fref / 1e6:g}", args.corner, behavioural, args.folder)
    code = bench.preset_code(setup.corner.name, args.fref)
    text, steps, toggle = deck(setup, code, args.fref)
    cpu = setup.simulate(text, "vcsdl")

    table = measure.read_table(setup.folder / "vcsdl.dat", ["ckref", "out", "ctrl", "high", "low"])
    results, curves = figures(table, steps, toggle, args.fref, setup.corner.vdd)
    with open(setup.folder / "tuning.txt", "w") as handle:
        handle.write("select vctrl_v delay_s\n")
        for name, (control, delay) in curves.items():
            for volts, seconds in zip(control, delay):
                handle.write(f"{name} {volts:.5f} {seconds:.6e}\n")
    print(f"# corner {setup.corner.name}, {args.fref / 1e6:g} MHz, slope code {code}, "
          f"ngspice cpu {cpu:.0f} s")
    bench.print_figures(results)


if __name__ == "__main__":
    main()
