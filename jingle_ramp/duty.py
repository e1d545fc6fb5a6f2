"""Duty-cycle testbench: python3 -m jingle_ramp.duty [--corner NAME] [--fref HZ] [--codes LIST]"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from sim import corners, decks, measure, ngspice, search

DUTY_CODES = range(8)
HALF_CODE = 4
TOP_CODE = search.TOP_CODE
FIRST_TRIAL = 1 << (search.BITS - 1)
TRIALS = search.BITS

# hit is read this long after a ck_ref edge. hitdet's sample moves hit up to 2.17 ns after the
# edge (slow, 200 MHz), and at 400 MHz and fast the next code must still reach the saw before
# the reset that follows the next edge ends, about 2.75 ns after it
READ_DELAY = 2.5e-9

# trtol 3 steadies the high time to about 2 ps from cycle to cycle, where the default of 7
# scattered it by 10 ps at the same cost
OPTIONS = ".option method=trap trtol=3 klu gminsteps=0"
STEP = "5p"
MAX_STEP = "20p"


def subckt_ports(path, seen=None):
    """Port names of every subcircuit in a netlist, following its includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return {}
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if len(words) < 2:
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            found.update(subckt_ports(words[1].strip("'\""), seen))
        elif keyword == ".subckt":
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def instance(ports, label, cell, nets, params=""):
    """An instance whose nets are picked by port name. A port that the testbench does not know
    stops the deck, rather than shifting the nets after it."""
    if cell not in ports:
        raise RuntimeError(f"the netlist defines no subcircuit {cell}")
    unknown = [port for port in ports[cell] if port not in nets]
    if unknown:
        raise RuntimeError(f"{cell} has ports {unknown} that the duty testbench does not wire")
    words = [label] + [nets[port] for port in ports[cell]] + [cell]
    if params:
        words.append(params)
    return " ".join(words)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def clock_start(fref):
    """First rising edge of ck_ref. The fall ramp runs from ground at time zero, and this start
    lets it run for about a period before the first rise edge restarts it, as in steady state."""
    return max(0.1e-9, 0.45 / fref - 0.8e-9)


def read_times(fref):
    """When hit is read for each trial of the search. Trial k runs on the ramp that starts at
    ck_int edge 2(k-1) and is read after the sample at the next edge."""
    start, period = clock_start(fref), 1 / fref
    return [start + (2 * trial + 1) * period + READ_DELAY for trial in range(TRIALS)]


def register(net, level, vdd):
    """A register output from a kit buffer on the bench supply. Its level is the parameter
    reg_NET, which alterparam sets before a reset, and alter changes it inside a transient."""
    return [f".param reg_{net}={vdd if level else 0:g}",
            f"vreg_{net} src_{net} 0 dc {{reg_{net}}}",
            f"xreg_{net} {net} src_{net} vddb 0 sg13g2_buf_1"]


def band_at(fref):
    """The band that the search picks at a reference frequency, which the deck holds."""
    return 1 if fref < 300e6 else 0


def circuit(ports, fref, vdd):
    band = band_at(fref)
    period = 1 / fref
    start = clock_start(fref)
    supply = {"vdd": "vdd", "vss": "0"}
    code_nets = {f"code{index}": f"code{index}" for index in range(5)}

    lines = decks.supplies()
    lines += ["* reference clock, 40 ps edges behind 50 ohm",
              f"vck cksrc 0 pulse(0 {vdd:g} {start:.4g} 40p 40p {period / 2 - 40e-12:.5g} "
              f"{period:.5g})",
              "rck cksrc ck_ref 50",
              "* the detector's input buffer also loads ck_ref",
              instance(ports, "xckref", "ckbuf", {"in": "ck_ref", "out": "ck_pd_ref", **supply}),
              "xw_ck_pd_ref ck_pd_ref 0 cparasitic c=12f"]

    lines.append("* register outputs")
    for index, level in enumerate(bits(FIRST_TRIAL, 5)):
        lines += register(f"code{index}", level, vdd)
    for index, level in enumerate(bits(HALF_CODE, 3)):
        lines += register(f"duty{index}", level, vdd)
    if "band" in ports["saw"]:
        lines += register("band", band, vdd)
    lines += register("sel", 1, vdd)
    lines += register("code_chg", 0, vdd)
    lines.append(decks.stepped("rst", [(0, 1), (start, 0)]))

    lines += [
        "* clock path",
        instance(ports, "xckmux", "ckbuf", {"in": "ck_ref", "out": "ck_mux", **supply}),
        instance(ports, "xmux", "polmux", {"ck": "ck_mux", "sel": "sel", "ck_int": "ck_int",
                                           "hold": "hold", **supply}),
        "* rise ramp, its comparators and the hit detector",
        instance(ports, "xsaw1", "saw", {"trig": "ck_int", "hold": "hold", "band": "band",
                                         **code_nets, "ibias": "ib_saw1", "ramp": "ramp1",
                                         **supply}),
        instance(ports, "xrise", "comp", {"inp": "ramp1", "inn": "vctrl", "ibias": "ib_rise",
                                          "out": "vout_rise", **supply}),
        instance(ports, "xamp", "comp", {"inp": "ramp1", "inn": "vref_amp", "ibias": "ib_amp",
                                         "out": "cmp_amp", **supply}),
        instance(ports, "xhit", "hitdet", {"cmp": "cmp_amp", "rise": "vout_rise",
                                           "ck_int": "ck_int", "code_chg": "code_chg",
                                           "hit": "hit", "miss": "miss", **supply}),
        "* fall ramp, its comparator and the output",
        instance(ports, "xsaw2", "saw", {"trig": "vout_rise", "hold": "0", "band": "band",
                                         **code_nets, "ibias": "ib_saw2", "ramp": "ramp2",
                                         **supply}, "inputs=1"),
        instance(ports, "xfall", "comp", {"inp": "ramp2", "inn": "vpw", "ibias": "ib_fall",
                                          "out": "vout_fall", **supply}),
        instance(ports, "xog", "og", {"rise": "vout_rise", "fall": "vout_fall", "rst": "rst",
                                      "out": "dll_out", **supply}),
        "* references",
        instance(ports, "xref", "refgen", {
            "vl": "vl", "vinit": "vinit", "vh": "vh", "vref_amp": "vref_amp",
            "ib_saw1": "ib_saw1", "ib_saw2": "ib_saw2", "ib_cp": "ib_cp", "ib_rise": "ib_rise",
            "ib_fall": "ib_fall", "ib_amp": "ib_amp", "ib_hi": "ib_hi", "ib_lo": "ib_lo",
            **supply}),
        instance(ports, "xdac", "pwdac", {"duty0": "duty0", "duty1": "duty1", "duty2": "duty2",
                                          "vpw": "vpw", **supply}),
        "* vctrl held at vinit through the filter, as during a preset",
        "xrhold vinit vctrl 0 rppd w=1u l=7u",
        instance(ports, "xlf", "lf", {"vctrl": "vctrl", **supply}),
        "* bias outputs of the blocks left out, each into a diode like its own input",
        "xmload_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.58p as=0.97p pd=5.16u ps=7.94u",
        "xmload_hi ib_hi ib_hi vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u",
        "xmload_lo ib_lo ib_lo vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u",
        "* detector outputs into the lock detector's synchroniser flops",
        "xload_hit hit_q 0 hit vdd vdd 0 sg13g2_dfrbpq_1",
    ]
    if "miss" in ports["hitdet"]:
        lines += ["xload_miss miss_q 0 miss vdd vdd 0 sg13g2_dfrbpq_1",
                  "xw_miss miss 0 cparasitic c=8f"]

    lines.append("* wire loads, as in the top level")
    for net, farads in (("ck_ref", 15), ("ck_mux", 8), ("ck_int", 15), ("hold", 6),
                        ("ramp1", 4), ("ramp2", 4), ("vout_rise", 10), ("vout_fall", 6),
                        ("cmp_amp", 6), ("hit", 8), ("vctrl", 12), ("vl", 8), ("vinit", 8),
                        ("vh", 8), ("vref_amp", 8), ("vpw", 6), ("ib_saw1", 10),
                        ("ib_saw2", 10), ("ib_cp", 10), ("ib_rise", 10), ("ib_fall", 10),
                        ("ib_amp", 10), ("ib_hi", 10), ("ib_lo", 10), ("dll_out", 10)):
        lines.append(f"xw_{net} {net} 0 cparasitic c={farads}f")
    lines += decks.tree(1, decks.TREE["cell"], decks.TREE["wire_ff"])

    # both ramps start from ground and Select's retiming flops (the slave node of the kit flop
    # is its q) hold the non-inverted clock, as after a reset; at the operating point the
    # flops could settle either way and the first cycle would then toggle Select
    lines.append(f".ic v(ramp1)=0 v(ramp2)=0 v(xmux.xselr.net5)={vdd:g} "
                 f"v(xmux.xselq.net5)={vdd:g}")
    return lines


def alter_code(prefix, vector_names):
    return [f"alter vreg_{prefix}{index} dc = $&{name}" for index, name in enumerate(vector_names)]


def code_levels(code_vector, target):
    """Control lines that split a code held in a vector into five bit levels, target0 to 4."""
    lines = [f"let rest = {code_vector}"]
    for index in (4, 3, 2, 1, 0):
        lines += [f"let bit{index} = floor(rest/{2 ** index})",
                  f"let rest = rest - {2 ** index}*bit{index}",
                  f"let {target}{index} = bit{index}*supply"]
    return lines


def search_control(fref, vdd):
    """The slope search from its band, one transient with a stop at each read. Each trial's
    code comes from the search's tables at the node that the answers so far lead to."""
    period = 1 / fref
    reads = read_times(fref)
    lines = ["* slope search",
             "setplot const",
             f"let supply = {vdd:g}",
             f"let half = {vdd / 2:g}"]
    lines += search.control_lines()
    # the band is held, so the walk starts at the node that the band trial's answer leads to
    lines += [f"let node = {search.node([band_at(fref)])}",
              "let trial = slope_trial_code[node]"]
    for number, when in enumerate(reads, 1):
        lines += ["delete all", f"stop when time > {when:.6g}"]
        if number == 1:
            lines += [f"tran {STEP} {reads[-1] + 0.1e-9:.6g} 0 {MAX_STEP}",
                      "set search_plot = $curplot"]
        else:
            lines += ["setplot $search_plot", "resume"]
        lines += ["let last = length(time) - 1",
                  "let level = v(hit)[last]",
                  'set level_text = "$&level"',
                  "setplot const",
                  "let hit_level = $level_text",
                  "let node = 2*node + 2",
                  "if hit_level < half",
                  "  let node = node - 1",
                  "end",
                  f"echo search: trial {number} code $&trial hit $&hit_level"]
        if number < TRIALS:
            lines += ["let trial = slope_trial_code[node]"]
            lines += code_levels("trial", "level")
            lines += alter_code("code", [f"level{index}" for index in range(5)])
            lines += ["alter vreg_code_chg dc = $&supply",
                      "setplot $search_plot",
                      "delete all",
                      f"stop when time > {when + period:.6g}",
                      "resume",
                      "alter vreg_code_chg dc = 0"]
    lines += ["setplot $search_plot",
              "let ckref = v(ck_ref)",
              "let hitv = v(hit)"]
    lines += [f"let code{index}v = v(code{index})" for index in range(5)]
    lines += ["wrdata search.dat ckref hitv " + " ".join(f"code{index}v" for index in range(5)),
              "setplot const",
              "let leaf = node - slope_nodes",
              "let code = slope_code[leaf]",
              "let above = code + 1",
              "echo search: result $&code"]
    lines += code_levels("code", "chosen")
    lines += code_levels("above", "upper")
    return lines


def duty_control(name, duty, code_prefix, fref, vdd):
    """One high phase of dll_out from the operating point, which settles vpw at once. The
    transient stops at the first rise and again at the next fall; without them it runs to
    three periods and the missing edge fails the measurement."""
    stop = clock_start(fref) + 3 / fref
    lines = [f"* {name}", "setplot const"]
    lines += [f"alterparam reg_code{index} = $&{code_prefix}{index}" for index in range(5)]
    lines += [f"alterparam reg_duty{index} = {vdd if level else 0:g}"
              for index, level in enumerate(bits(duty, 3))]
    # reset before each transient, because ngspice starts the operating point from the state
    # where the last transient stopped, and from some of those states it does not converge
    lines += ["alterparam reg_code_chg = 0",
              "reset",
              "delete all",
              f"stop when v(dll_out) > {vdd / 2:g}",
              f"tran {STEP} {stop:.6g} 0 {MAX_STEP}",
              "delete all",
              f"stop when v(dll_out) < {vdd / 2:g}",
              "resume",
              "let ckref = v(ck_ref)",
              "let out = v(dll_out)",
              "let fallramp = v(ramp2)",
              "let pw = v(vpw)"]
    lines += [f"let code{index}v = v(code{index})" for index in range(5)]
    lines.append(f"wrdata {name}.dat ckref out fallramp pw "
                 + " ".join(f"code{index}v" for index in range(5)))
    return lines


def deck(setup, ports, fref, vdd, codes, above):
    lines = ["jingle_ramp duty cycle",
             f".include {setup.header}",
             f".include {corners.stdcell_netlist()}",
             f".include {setup.netlist}"]
    lines += [OPTIONS] + circuit(ports, fref, vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += search_control(fref, vdd)
    for code in codes:
        lines += duty_control(f"duty{code}", code, "chosen", fref, vdd)
    if above:
        lines += ["setplot const", f"if code < {TOP_CODE}"]
        lines += ["  " + line for line in duty_control("above", HALF_CODE, "upper", fref, vdd)]
        lines.append("end")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurements

def search_trials(hits, band=0):
    """Trial codes of the search in a band for the given hit answers, and its code and error
    bit, as the logic runs it after a band trial that picked that band."""
    hits = list(hits)
    if len(hits) != TRIALS:
        raise ValueError(f"the search takes {TRIALS} answers, got {len(hits)}")
    found = search.trials([band] + hits)
    return [code for code, _ in found.trials[1:]], found.code, found.error


def level_at(time, value, when):
    """Value of a sampled trace at a time inside it, taken from the last sample at or before."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when:g} lies outside the trace ({time[0]:g} to {time[-1]:g})")
    return float(np.asarray(value, dtype=float)[np.searchsorted(time, when, side="right") - 1])


def code_at(table, when, vdd):
    levels = [level_at(table["time"], table[f"code{index}v"], when) for index in range(5)]
    for level in levels:
        if vdd * 0.1 < level < vdd * 0.9:
            raise ValueError(f"a code bit sits at {level:.3g} V at {when:g} s, between the rails")
    return sum((level > vdd / 2) << index for index, level in enumerate(levels))


def search_result(table, reads, vdd, period):
    """Hits read from the search's trace at each read time, and the trial codes that the trace
    shows on each trial's ramp. The read takes the first sample after the read time, as the
    stop in the deck does, and hit must hold one rail from 0.2 ns before it."""
    time, hit = table["time"], table["hitv"]
    hits = []
    for when in reads:
        if not time[0] <= when <= time[-1]:
            raise ValueError(f"the search trace ends before its read time {when:g} s")
        last = min(int(np.searchsorted(time, when, side="right")), time.size - 1)
        window = hit[(time >= when - 0.2e-9) & (time <= time[last])]
        high = window > vdd * 0.9
        if not (np.all(high) or np.all(window < vdd * 0.1)):
            raise ValueError(f"hit is changing at its read time {when:g} s")
        hits.append(bool(high[-1]))
    applied = [code_at(table, when - period - READ_DELAY + period / 2, vdd) for when in reads]
    return hits, applied


def high_phase(time, out, level):
    """Rise and fall of the one high phase in a trace that starts low. Any other edge, or a
    missing one, is an error."""
    rises = measure.crossings(time, out, level, "rise")
    falls = measure.crossings(time, out, level, "fall")
    if rises.size == 0:
        raise ValueError("no rising edge")
    if falls.size == 0:
        raise ValueError("no falling edge after the rise")
    if rises.size > 1 or falls.size > 1 or falls[0] < rises[0]:
        raise ValueError(f"{rises.size} rising and {falls.size} falling edges where one of each "
                         f"was expected")
    return float(rises[0]), float(falls[0])


def high_times(rises, falls, period):
    """High time of each cycle of a clock from its rising and falling edges. The edges must
    alternate from a rise, and every rise must have its fall within a period."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    if rises.size == 0:
        raise ValueError("no rising edge")
    if falls.size != rises.size:
        raise ValueError(f"{rises.size} rising edges but {falls.size} falling edges")
    if np.any(falls <= rises) or np.any(falls[:-1] >= rises[1:]):
        raise ValueError("rising and falling edges do not alternate from a rise")
    high = falls - rises
    if np.any(high >= period):
        raise ValueError(f"a high phase lasts a period ({period:g} s) or more")
    return high


def duty_percent(high, period):
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    return 100.0 * np.asarray(high, dtype=float) / period


def steps(duties):
    """Smallest and largest step between neighbouring codes, in code order, so that a code
    below the one before gives a negative smallest step."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)):
        raise ValueError("steps need at least two finite duties")
    difference = np.diff(duties)
    return float(difference.min()), float(difference.max())


def fixed_high(table, rise, fall):
    """High time less the ramp term: the ramp term is vpw over the fall ramp's slope, which for
    a straight ramp is twice its time from vpw/2 to vpw."""
    time = table["time"]
    crossing = measure.crossings(time, table["fallramp"] - table["pw"], 0.0, "rise")
    midway = measure.crossings(time, table["fallramp"] - table["pw"] / 2, 0.0, "rise")
    crossing = crossing[(crossing > rise - (fall - rise)) & (crossing < fall)]
    midway = midway[(midway > rise - (fall - rise)) & (midway < fall)]
    if crossing.size == 0 or midway.size == 0 or not midway[-1] < crossing[-1]:
        raise ValueError("the fall ramp does not pass vpw/2 and then vpw in the high phase")
    return (fall - rise) - 2 * (crossing[-1] - midway[-1])


def code_figures(table, vdd, period, expected_code):
    code = code_at(table, table["time"][-1], vdd)
    if code != expected_code:
        raise ValueError(f"the trace ran at slope code {code}, the search chose {expected_code}")
    rise, fall = high_phase(table["time"], table["out"], vdd / 2)
    high = high_times([rise], [fall], period)[0]
    return float(duty_percent(high, period)), rise, fall


# run

def simulate(folder, text):
    """Write and run the deck; the run is bounded by its count of transients, each with a
    fixed end, so no wall-clock limit is set. Returns the child CPU seconds."""
    deck_path = folder / "duty.sp"

    def attempt(deck_text):
        for stale in folder.glob("*.dat"):
            stale.unlink()
        deck_path.write_text(deck_text)
        ngspice.run(deck_path, folder, timeout=None)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        attempt(text)
    except RuntimeError:
        # source stepping alone failed on one mismatch sample at fast; ngspice's own order,
        # gmin stepping first, is slower but converges there
        log = (folder / "run.log").read_text(errors="replace")
        if "source stepping failed" not in log or OPTIONS not in text:
            raise
        print("duty testbench: operating point failed, deck run again with gmin stepping")
        attempt(text.replace(OPTIONS, OPTIONS.replace(" gminsteps=0", "")))
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def at_400(fref):
    return abs(fref - 400e6) < 1


def mismatch_sample():
    return bool(os.environ.get("SIGNOFF_SEED"))


def default_codes(fref):
    """Every duty code at a 400 MHz run without mismatch; the 50% code alone in a mismatch
    sample and at other frequencies, where only its rows apply."""
    if mismatch_sample() or not at_400(fref):
        return [HALF_CODE]
    return list(DUTY_CODES)


def measures_above(fref):
    """Code 4 at the slope code one above the searched one, for the end codes at 400 MHz. No
    row reads it, so a mismatch sample leaves it out."""
    return at_400(fref) and not mismatch_sample()


def parse_codes(text, fref):
    if not text:
        return default_codes(fref)
    if text == "all":
        return list(DUTY_CODES)
    codes = sorted({int(word) for word in text.split(",")})
    if HALF_CODE not in codes or any(code not in DUTY_CODES for code in codes):
        raise SystemExit(f"--codes must list codes 0 to 7 including {HALF_CODE}, got {text!r}")
    return codes


def figures(folder, codes, fref, vdd, above=True):
    period = 1 / fref
    results, failures = {}, []

    search = measure.read_table(folder / "search.dat",
                                ["hitv"] + [f"code{index}v" for index in range(5)])
    hits, applied = search_result(search, read_times(fref), vdd, period)
    trials, code, error = search_trials(hits, band_at(fref))
    if applied != trials:
        raise ValueError(f"the search ran codes {applied}, its answers {hits} call for {trials}")
    results["slope_code"] = code
    results["search_error"] = int(error)

    names = ["out", "fallramp", "pw"] + [f"code{index}v" for index in range(5)]
    duties = {}
    for duty in codes:
        table = measure.read_table(folder / f"duty{duty}.dat", names)
        try:
            duties[duty], rise, fall = code_figures(table, vdd, period, code)
        except ValueError as problem:
            failures.append(f"duty code {duty}: {problem}")
            continue
        results[f"code{duty}_pct"] = duties[duty]
        if duty == HALF_CODE:
            results["fixed_high_ps"] = fixed_high(table, rise, fall) * 1e12
    if len(codes) == len(DUTY_CODES) and len(duties) == len(codes):
        results["step_min_pct"], results["step_max_pct"] = steps([duties[k] for k in codes])

    if above and code < TOP_CODE:
        try:
            results["code4_above_pct"] = code_figures(
                measure.read_table(folder / "above.dat", names), vdd, period, code + 1)[0]
        except ValueError as problem:
            failures.append(f"duty code {HALF_CODE} at slope code {code + 1}: {problem}")
    if error:
        failures.append("the search never saw a hit, so the slope code saturated at 31")
    return results, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--fref", type=float, default=float(os.environ.get("SIGNOFF_FREF", 400e6)))
    parser.add_argument("--codes", default="",
                        help="duty codes to measure, 'all' or a comma-separated list with 4")
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)

    codes = parse_codes(args.codes, args.fref)
    setup = decks.Setup(f"duty_{args.fref / 1e6:g}", args.corner, (), args.folder)
    vdd = setup.corner.vdd
    ports = subckt_ports(setup.netlist)
    above = measures_above(args.fref)
    cpu = simulate(setup.folder, deck(setup, ports, args.fref, vdd, codes, above))
    results, failures = figures(setup.folder, codes, args.fref, vdd, above)

    print(f"# corner {setup.corner.name}, {args.fref / 1e6:g} MHz, duty codes "
          f"{','.join(map(str, codes))}, ngspice cpu {cpu:.0f} s")
    decks.print_figures(results)
    for failure in failures:
        print(f"duty testbench: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
