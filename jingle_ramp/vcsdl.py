"""Delay-line testbench: delay against vctrl in both polarities, and a Select toggle at vinit.

python3 -m jingle_ramp.vcsdl [--corner NAME] [--fref HZ]
"""

import argparse
import os
import re

import numpy as np

from sim import cosim, decks, measure

# vctrl steps as (fraction of vdd, volts): vl and vh, and 10 mV beyond each, the window
# comparators' overshoot budget
OVERSHOOT = 0.010
LEVELS = [(0.08, -OVERSHOOT), (0.08, 0), (0.13, 0), (0.18, 0), (0.24, 0), (0.30, 0), (0.35, 0),
          (0.40, 0), (0.40, OVERSHOOT)]
HOLD = 2
START = 8
SOURCE_OHM = 200
VINIT = (0.24, 0)
REFERENCE_DELAY = 1e-9

# vctrl moves while the rise ramp is held in reset, so that every ramp of a step runs wholly
# at its level. the move starts CHANGE_AFTER the estimated ramp start and takes EDGE; a ramp
# whose reset began up to RESET_ALLOWANCE before the move still counts for the new level.
CHANGE_AFTER = 100e-12
EDGE = 30e-12
RESET_ALLOWANCE = 200e-12
# ck_ref to ck_int when no search has measured it: 247 ps at typical and 400 MHz
DEFAULT_LAG = 250e-12

# the delay path of the top level with its next-stage loads
DELAY_PATH = ["xckmux", "xckref", "xmux", "xsaw1", "xrise", "xamp", "xsaw2", "xfall", "xog", "xref",
              "xdac"]
# the sweep reads miss alone, so of hitdet only the miss path and the sample clock that times it
# stay; its hit path and code-change flops were 150 of the deck's 828 transistors
MISS_PATH = ["xckinv", "xckbuf", "xdelay1", "xrcdrive", "xrcres", "xrccap", "xrcout", "xdelaybuf",
             "xrisedly", "xriseinv", "xriseset", "xlatch1", "xlatch2", "xmissdly1", "xmissdly2",
             "xmisssample", "xclrbuf", "xclrdly", "xclrinv", "xclrpulse", "xmissout"]
# the search reads hit alone, so it keeps what loads ramp1 and what makes hit_s and clk_logic:
# the fall ramp, og and pwdac go, and of hitdet and lockdet only the hit path stays
SEARCH_PATH = ["xckmux", "xckref", "xmux", "xsaw1", "xrise", "xamp", "xref", "xdiv"]
# xmissdly1 stays as the load on ck_buf: without it the sample came 26 ps early
HIT_PATH = ["xckinv", "xckbuf", "xdelay1", "xrcdrive", "xrcres", "xrccap", "xrcout", "xdelaybuf",
            "xpulsedelay", "xpulse", "xchange1", "xchange2", "xcapreset", "xcapture", "xsample",
            "xmissdly1"]
SYNCHRONISER = ["xsyncinv", "xsyncmid", "xsyncbuf", "xhit1", "xhit2"]
HELD_INPUTS = ("max_s", "min_s", "miss_s", "early", "late")
RESET = 3e-9
# largest time step a period: 20 ps at 400 MHz. the operating point goes straight to source
# stepping, because the failed gmin stepping before it took three times as long.
STEPS = 125
OPTIONS = ".option method=trap klu gminsteps=0"
# hitdet's outputs change about 0.9 to 1.4 ns after the edge that ends a ramp
MISS_READ = 2e-9
# logic cycles from reset to pd_en rising: release, band trial, five trials, tree wait. pd_en
# rose 15.35 to 15.43 cycles after rst fell at typical, 400 and 200 MHz, so the run stops at 15.75
SEARCH_CYCLES = 15.75


def level_text(level):
    fraction, volts = level
    return "{%g*vdd%+g}" % (fraction, volts) if volts else "{%g*vdd}" % fraction


def schedule(fref, lag=DEFAULT_LAG):
    """vctrl steps: up in Select high, back to vinit for the toggle as the logic does, then down
    in Select low. Each step is (start, level, sel, sweep); a step starts CHANGE_AFTER the
    estimated start of a ramp, lag after a ck_ref edge, rising with Select high and falling
    with Select low."""
    period = 1.0 / fref
    steps = []
    cycle = START
    for level in LEVELS:
        steps.append((cycle, level, 1, True))
        cycle += HOLD
    # one cycle more at vinit, so the edges of the last step are out of the toggle's window
    steps.append((cycle, VINIT, 1, False))
    cycle += HOLD + 1
    toggle_cycle = cycle
    steps.append((cycle, VINIT, 0, False))
    cycle += HOLD + 1
    for level in reversed(LEVELS):
        steps.append((cycle, level, 0, True))
        cycle += HOLD
    # a last cycle at the same level, so the last step ends like the others and its miss is read
    steps.append((cycle, LEVELS[0], 0, False))

    def when(number, select):
        return REFERENCE_DELAY + (number + (0 if select else 0.5)) * period + lag + CHANGE_AFTER

    timed = [(when(number, sel), level, sel, sweep) for number, level, sel, sweep in steps]
    toggle = REFERENCE_DELAY + toggle_cycle * period - period / 4
    return timed, toggle, timed[-1][0] + period + MISS_READ


def delay_path(setup, name, keep, promoted=()):
    ports, text = decks.top_subset(name, keep, promoted)
    path = setup.folder / f"{name}.spice"
    path.write_text(text)
    return ports, path


def polmux_start(instance):
    """Select's retiming flops hold the non-inverted clock, as after a reset (the slave node of
    the kit flop is its q); from the operating point they could start inverted and toggle Select
    in the first cycle, which runs the rise ramp into its ceiling."""
    return " ".join(f"v({instance}.xmux.{flop}.net5)={{vdd}}" for flop in ("xselr", "xselq"))


def driven_registers(lines, ports):
    """The lines of decks.registers, less the registers whose net no kept block reads."""
    kept = []
    for line in lines:
        register = re.search(r"\bxreg_(\w+)", line)
        if register is None or register.group(1) in ports:
            kept.append(line)
    return kept


def bridge_lines(fragment, read):
    """The logic's fragment less the output buffers of nets that neither a kept block nor the
    bench reads, and less the input buffers of HELD_INPUTS, which sources hold at the bridge."""
    kept = []
    for line in fragment:
        name = line.split()[0]
        if name.startswith("xlogic_drive_") and name.removeprefix("xlogic_drive_") not in read:
            continue
        if name.startswith("xlogic_load_") and name.removeprefix("xlogic_load_") in HELD_INPUTS:
            continue
        kept.append(line)
    return kept


def tree_load():
    """og drives the first stage of the tree replica."""
    return ["* first stage of the clock-tree replica",
            f"xtw0 dll_out 0 cparasitic c={decks.TREE['wire_ff']}f",
            f"xtb0 tree0 dll_out vddb 0 {decks.TREE['cell']}",
            f"xtw1 tree0 0 cparasitic c={decks.TREE['wire_ff']}f"]


def sweep_deck(setup, code, band, fref, lag=DEFAULT_LAG):
    period = 1.0 / fref
    steps, toggle, stop = schedule(fref, lag)
    ports, path = delay_path(setup, "delay_path", DELAY_PATH, ["ck_int", "vout_rise"])
    with open(path, "a") as handle:
        handle.write(decks.leaf_subset(setup.netlist, "hitdet", "miss_path", MISS_PATH,
                                       ["rise", "ck_int", "miss", "vdd", "vss"]))
    previous = level_text(LEVELS[0])
    shaped = [f"0 {previous}"]
    for when, level, *_ in steps:
        shaped.append(f"{when:.5g} {previous}")
        previous = level_text(level)
        shaped.append(f"{when + EDGE:.5g} {previous}")

    lines = ["jingle_ramp delay line"] + setup.includes(path) + [OPTIONS]
    lines += decks.supplies() + decks.reference_clock(fref, REFERENCE_DELAY)
    lines += driven_registers(decks.registers(code, band, 4, [(0, 1), (toggle, 0)], [(0, 0)],
                                              [(0, 0)]), ports)
    lines += ["* control voltage from the bench",
              f"vctl ctlsrc 0 pwl({' '.join(shaped)})",
              f"rctl ctlsrc vctrl {SOURCE_OHM}",
              "* lockdet and div4 pins on ck_ref",
              "xwlock ck_ref 0 cparasitic c=10f",
              f"xdut {' '.join('0' if port == 'vss' else port for port in ports)} delay_path",
              "xmiss vout_rise ck_int miss vdd 0 miss_path",
              "xwmiss miss 0 cparasitic c=8f",
              f".ic v(xdut.ramp1)=0 v(xdut.ramp2)=0 {polmux_start('xdut')}"]
    lines += tree_load()
    lines += [f".tran 5p {stop:.5g} 0 {period / STEPS:.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "let ckref = v(ck_ref)",
              "let ckint = v(ck_int)",
              "let out = v(dll_out)",
              "let ctrl = v(vctrl)",
              "let high = v(xdut.vh)",
              "let miss = v(miss)",
              "let low = v(xdut.vl)",
              "let ramp = v(xdut.ramp1)",
              "let rise = v(vout_rise)",
              "let select = v(sel)",
              "let hold = v(xdut.hold)",
              "let bias = v(xdut.ib_saw1)",
              "wrdata vcsdl.dat ckref ckint out ctrl high low miss ramp rise select hold bias",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", steps, toggle


def search_deck(setup, fref):
    """The delay path with the control logic in ngspice, from reset to the end of its search.
    Returns the code, band and error bit, the lag of ck_int after ck_ref and the CPU time."""
    period = 1.0 / fref
    stop = RESET + SEARCH_CYCLES * 4 * period
    ports, path = delay_path(setup, "search_path", SEARCH_PATH, ["ck_int", "cmp_amp"])
    parts = [decks.leaf_subset(setup.netlist, "hitdet", "hit_path", HIT_PATH,
                               ["cmp", "ck_int", "code_chg", "hit", "vdd", "vss"]),
             decks.leaf_subset(setup.netlist, "lockdet", "hit_synchroniser", SYNCHRONISER,
                               ["ref", "hit", "hit_s", "vdd", "vss"])]
    with open(path, "a") as handle:
        handle.write("".join(parts))

    lines = ["jingle_ramp delay line, slope search"] + setup.includes(path)
    lines += [OPTIONS] + decks.supplies() + decks.reference_clock(fref, REFERENCE_DELAY)
    # rst rises after time zero: asserted from the start, it gave the logic no edge, and with
    # div4 holding clk_logic low in reset the logic never left its unknown state
    lines.append(decks.stepped("rst", [(0, 0), (RESET / 6, 1), (RESET, 0)]))
    # the configuration and the inputs that no block of this deck drives go straight to the
    # logic's bridge: as kit tie cells and input buffers they were a sixth of the deck's devices
    lines += ["* configuration: duty 4, automatic mode"]
    settings = {"duty_reg2": 1, "sel_value_reg": 1}
    lines += [f"vcfg_{net} {net} 0 {'{vdd}' if settings.get(net) else 0}"
              for net in cosim.BENCH_INPUTS[1:]]
    lines += ["* the logic reads only hit_s until it arms the detector",
              *[f"vheld_{net} logic_in_{net} 0 0" for net in HELD_INPUTS],
              f"vctl ctlsrc 0 {level_text(VINIT)}",
              f"rctl ctlsrc vctrl {SOURCE_OHM}",
              f"xdut {' '.join('0' if port == 'vss' else port for port in ports)} search_path",
              "xhit cmp_amp ck_int code_chg hit vdd 0 hit_path",
              "xwhit hit 0 cparasitic c=8f",
              "xsync ck_ref hit hit_s vdd 0 hit_synchroniser",
              "* the rest of lockdet's pins on ck_ref",
              "xwlock ck_ref 0 cparasitic c=5f",
              f".ic v(xdut.ramp1)=0 {polmux_start('xdut')}"]
    # compiled into a subfolder of the run folder, the logic drove every output low and
    # reported nothing, so it is compiled into the run folder itself
    lines += bridge_lines(cosim.fragment(setup.folder, supply="vddb"),
                          set(ports) | {"code_chg", "pd_en"})
    probes = [f"code{index}" for index in range(5)] + ["band", "pd_en", "status2", "ck_ref", "ck_int"]
    # with an XSPICE device in the deck ngspice drops trtol from 7 to 1 for the whole circuit,
    # which took twice the time steps; xtrtol keeps the sweep deck's 7
    lines += [f".tran 5p {stop:.5g} 0 {period / STEPS:.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set xtrtol=7",
              "run",
              "wrdata search.dat " + " ".join(f"v({net})" for net in probes),
              ".endc",
              ".end"]
    cpu = setup.simulate("\n".join(lines) + "\n", "search")
    table = measure.read_table(setup.folder / "search.dat", [f"v({net})" for net in probes])
    code, band, error = searched_code(table, setup.corner.vdd)
    lag = ramp_lag(table, setup.corner.vdd, period)
    return code, band, error, lag, cpu


def ramp_lag(table, vdd, period):
    """Median lag of a ck_int rising edge after the ck_ref rising edge before it, Select high."""
    ref = measure.crossings(table["time"], table["v(ck_ref)"], vdd / 2, "rise")
    ramps = measure.crossings(table["time"], table["v(ck_int)"], vdd / 2, "rise")
    if ref.size < 4 or ramps.size < 4:
        raise ValueError("too few ck_ref or ck_int edges to read the ramp's lag")
    _, lags = measure.delays_after(ref, ramps, period)
    lag = float(np.median(lags))
    if not 0 < lag < period / 4:
        raise ValueError(f"ck_int follows ck_ref by {lag * 1e12:.0f} ps, not within a quarter period")
    return lag


def searched_code(table, vdd):
    """Code, band and error bit that the logic drives when it arms the detector."""
    armed = measure.crossings(table["time"], table["v(pd_en)"], vdd / 2, "rise")
    if armed.size != 1:
        raise ValueError(f"pd_en rose {armed.size} times during the search run, expected once")
    when = armed[0] + 100e-12

    def bit(net):
        value = float(np.interp(when, table["time"], table[f"v({net})"]))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise ValueError(f"{net} is between levels ({value:.3f} V) when the detector is armed")
        return int(value > vdd / 2)

    code = sum(bit(f"code{index}") << index for index in range(5))
    return code, bit("band"), bit("status2")


class NotMonotonic(ValueError):
    pass


def ramp_boundary(ramp_starts, out_edges, period):
    """Phase after a ramp start, in [0, period), that separates the output edges of one ramp
    from those of the next: the middle of the widest gap in the edges' phases."""
    starts = np.sort(np.asarray(ramp_starts, dtype=float))
    out = np.asarray(out_edges, dtype=float)
    latest = np.searchsorted(starts, out, side="right") - 1
    out, latest = out[latest >= 0], latest[latest >= 0]
    if out.size < 2:
        raise ValueError("fewer than two output edges follow a ramp start")
    phases = np.sort((out - starts[latest]) % period)
    gaps = np.append(np.diff(phases), phases[0] + period - phases[-1])
    widest = int(np.argmax(gaps))
    if gaps[widest] < 0.1 * period:
        raise ValueError("output edges fill the whole period, so no ramp boundary is found")
    return float((phases[widest] + gaps[widest] / 2) % period)


def step_edges(ramp_starts, out_edges, begin, end, boundary):
    """Output edges of the ramps that start and end inside [begin, end), one list a ramp.

    An edge belongs to the latest ramp that started at least boundary before it."""
    starts = np.sort(np.asarray(ramp_starts, dtype=float))
    out = np.sort(np.asarray(out_edges, dtype=float))
    owner = np.searchsorted(starts, out - boundary, side="right") - 1
    ramps = [index for index in range(starts.size - 1)
             if starts[index] >= begin and starts[index + 1] <= end]
    return [(starts[index], starts[index + 1], out[owner == index]) for index in ramps]


def curve(table, steps, fref, select, edges):
    """Delay and vctrl of each step of one polarity.

    A step works when each ramp that runs wholly inside it gives exactly one dll_out edge, and
    its delay is that of its last ramp.
    Returns the working steps' vctrl and delay sorted by vctrl (empty with fewer than two), the
    vctrl of the lost steps, and (end, edges made) for each of those ramps.
    """
    period = 1.0 / fref
    ref, ramp_starts, rises = edges
    chosen = [index for index, step in enumerate(steps) if step[2] == select and step[3]]
    span = (steps[chosen[0]][0], steps[chosen[-1] + 1][0])
    inside = (rises >= span[0]) & (rises < span[1] + period)
    # with fewer than two edges no step can work, and any boundary serves to count them
    if np.count_nonzero(inside) < 2:
        boundary = period / 2
    else:
        boundary = ramp_boundary(ramp_starts, rises[inside], period)

    rows, lost, ramp_ends = [], [], []
    for index in chosen:
        begin = steps[index][0]
        end = steps[index + 1][0]
        ramps = step_edges(ramp_starts, rises, begin - RESET_ALLOWANCE, end, boundary)
        if len(ramps) != HOLD:
            raise ValueError(f"{len(ramps)} ramps run wholly inside the step at {begin:g} s, "
                             f"not {HOLD}: the steps are not aligned with the ramps")
        ramp_ends += [(finish, found.size) for _, finish, found in ramps]
        first, last = ramps[0][0], ramps[-1][1]
        window = (table["time"] >= max(first, begin + EDGE)) & (table["time"] <= last)
        control = float(np.mean(table["ctrl"][window]))
        # the rise comparator remembers the cycle before, so the first ramp after a change
        # comes out up to 36 ps off; the delay is read on the last ramp of the step
        if all(found.size == 1 for _, _, found in ramps):
            _, delays = measure.delays_after(ref, [ramps[-1][2][0]], period)
            rows.append((control, float(delays[0])))
        else:
            lost.append(control)
    if len(rows) < 2:
        return np.array([]), np.array([]), lost, ramp_ends
    rows.sort()
    control = np.array([row[0] for row in rows])
    delay = measure.unwrap_delays(np.array([row[1] for row in rows]), period)
    if np.any(np.diff(delay) <= 0):
        raise NotMonotonic(f"delay is not monotonic in vctrl with Select {select}")
    return control, delay, lost, ramp_ends


def miss_disagreements(table, ramp_ends, vdd):
    """Ramps for which hitdet's miss, read MISS_READ after the ramp's end, disagrees with dll_out:
    miss must be low after a ramp with its edge and high after one without."""
    count = 0
    for end, made in ramp_ends:
        when = end + MISS_READ
        if when > table["time"][-1]:
            raise ValueError(f"the run ends before miss is read for the ramp ending at {end:g} s")
        high = float(np.interp(when, table["time"], table["miss"])) > vdd / 2
        count += int(high != (made == 0))
    return count


def figures(table, steps, toggle, fref, vdd):
    """Figures of a sweep, the working steps of each polarity, and the reasons why a polarity
    has no range (fewer than two working steps, or none between vl and vh)."""
    period = 1.0 / fref
    level = vdd / 2
    ref = measure.crossings(table["time"], table["ckref"], level, "rise")
    ramp_starts = measure.crossings(table["time"], table["ckint"], level, "rise")
    rises = measure.crossings(table["time"], table["out"], level, "rise")
    falls = measure.crossings(table["time"], table["out"], level, "fall")
    if ref.size == 0 or ramp_starts.size == 0:
        raise ValueError("no ck_ref or no ck_int edges")

    low_tap = float(np.mean(table["low"][-50:]))
    high_tap = float(np.mean(table["high"][-50:]))
    results, curves, spans, failures = {}, {}, {}, []
    disagreements = 0
    for select, name in ((1, "high"), (0, "low")):
        # a polarity whose delay is not monotonic fails the run but leaves the other's figures
        try:
            control, delay, lost, ramp_ends = curve(table, steps, fref, select,
                                                    (ref, ramp_starts, rises))
        except NotMonotonic as error:
            failures.append(str(error))
            continue
        disagreements += miss_disagreements(table, ramp_ends, vdd)
        results[f"lost_steps_{name}"] = len(lost)
        if control.size < 2:
            failures.append(f"fewer than two vctrl steps give dll_out edges with Select {select}")
            continue
        curves[name] = (control, delay)
        try:
            low, high = measure.usable_span(control, lost, low_tap, high_tap)
        except ValueError as error:
            failures.append(f"Select {select}: {error}")
            continue
        start = float(np.interp(low, control, delay))
        end = float(np.interp(high, control, delay))
        spans[name] = (start, end)
        results[f"range_{name}_tref"] = (end - start) / period
        results[f"gain_{name}_ns_per_v"] = (end - start) / (high - low) * 1e9
    if len(spans) == 2:
        results["overlap_deg"] = measure.polarity_overlap(spans["high"], spans["low"], period)
    results["miss_disagreements"] = disagreements

    window = (rises > toggle - period) & (rises < toggle + 4 * period)
    closing = (falls > toggle - period) & (falls < toggle + 4 * period)
    results["toggle_edges"] = int(np.count_nonzero(window))
    results["toggle_shortest_phase_tref"] = measure.shortest_phase(rises[window],
                                                                   falls[closing]) / period
    return results, curves, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF", 400e6)))
    parser.add_argument("--folder", default="")
    parser.add_argument("--slope", default="",
                        help="CODE,BAND[,LAG_PS]: skip the logic's search and hold this code, with "
                             "ck_int LAG_PS after ck_ref (design runs only, refused under signoff)")
    args = parser.parse_args(argv)

    setup = decks.Setup(f"vcsdl_{args.fref / 1e6:g}", args.corner, (), args.folder)
    if args.slope:
        if os.environ.get("SIGNOFF_CORNER"):
            raise SystemExit("a sign-off run takes its slope code from the logic's search")
        fields = args.slope.split(",")
        code, band = int(fields[0]), int(fields[1])
        lag = float(fields[2]) * 1e-12 if len(fields) > 2 else DEFAULT_LAG
        error, search_cpu = 0, 0.0
        print(f"# slope code {code} and band {band} given on the command line, not searched")
    else:
        code, band, error, lag, search_cpu = search_deck(setup, args.fref)
    text, steps, toggle = sweep_deck(setup, code, band, args.fref, lag)
    cpu = setup.simulate(text, "vcsdl")

    table = measure.read_table(setup.folder / "vcsdl.dat",
                               ["ckref", "ckint", "out", "ctrl", "high", "low", "miss"])
    results, curves, failures = figures(table, steps, toggle, args.fref, setup.corner.vdd)
    with open(setup.folder / "tuning.txt", "w") as handle:
        handle.write("select vctrl_v delay_s\n")
        for name, (control, delay) in curves.items():
            for volts, seconds in zip(control, delay):
                handle.write(f"{name} {volts:.5f} {seconds:.6e}\n")
    print(f"# corner {setup.corner.name}, {args.fref / 1e6:g} MHz, ngspice cpu {search_cpu:.0f} s "
          f"for the search and {cpu:.0f} s for the sweep")
    decks.print_figures({"slope_code": code, "band": band, "search_error": error,
                         "ramp_lag_ps": lag * 1e12, "cpu_s": search_cpu + cpu, **results})
    if failures:
        raise SystemExit("; ".join(failures))


if __name__ == "__main__":
    main()
