"""Fit the loop model's parameters at one corner from the decks in benches/model.

python3 -m model.fit [--corner NAME] [--out FILE]; under signoff the corner comes from its
environment. Each reader takes a deck's wrdata table and returns figures; a missing or garbled
table, or a waveform that does not show what the deck is built to show, raises FitError.
"""

import argparse
import math
import sys
import types
from pathlib import Path

import numpy as np

from sim import corners, measure, search

from . import decks, params
from . import loop as model_loop

ROOT = corners.ROOT


class FitError(RuntimeError):
    pass


# stimulus

def bit_sources(prefix, changes, vdd_net="vaux", edge=40e-12):
    """PWL sources and kit buffers for a 5-bit code and a band bit that change over time.

    changes is a list of (time, code, band), the first at time 0."""
    lines = []
    names = [f"{prefix}{bit}" for bit in range(5)] + [f"{prefix}band"]
    for index, name in enumerate(names):
        points, previous = [], None
        for when, code, band in changes:
            level = band if index == 5 else (code >> index) & 1
            value = "{vdd}" if level else "0"
            if previous is None:
                points.append(f"0 {value}")
            elif value != previous:
                points.append(f"{when:.5g} {previous}")
                points.append(f"{when + edge:.5g} {value}")
            previous = value
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"x{name} {name} {name}_src {vdd_net} 0 sg13g2_buf_1")
    return "\n".join(lines)


# readers

def read(path, names):
    try:
        return measure.read_table(path, names)
    except (OSError, ValueError) as error:
        raise FitError(str(error)) from error


def edges(time, value, level, edge="rise"):
    return measure.crossings(time, value, level, edge)


def ramp_cycle(time, ramp, start, stop, low, high):
    """One ramp between two trig edges: release, start level, slope and reset onset.

    The release is the ramp's lowest point after the trig edge, where the reset switch opens.
    The slope is the least-squares line through the samples between low and high volts, and
    the start level is that line's value at the release."""
    inside = (time >= start) & (time <= stop + 0.4e-9)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"ramp cycle at {start:.4g} s has too few samples")
    t, v = time[inside], ramp[inside]
    early = t <= start + 0.5e-9
    lowest = int(np.argmin(np.where(early, v, np.inf)))
    rising = (t > t[lowest]) & (t < stop) & (v >= low) & (v <= high)
    if np.count_nonzero(rising) < 5:
        raise FitError(f"ramp cycle at {start:.4g} s never runs from {low:.3g} to {high:.3g} V")
    slope, intercept = np.polyfit(t[rising], v[rising], 1)
    if slope <= 0:
        raise FitError(f"ramp cycle at {start:.4g} s does not rise")
    residual = float(np.max(np.abs(slope * t[rising] + intercept - v[rising])) / slope)
    late = t >= stop - 0.2e-9
    peak = int(np.argmax(np.where(late, v, -np.inf)))
    return {"start": float(slope * t[lowest] + intercept), "slope": float(slope),
            "intercept": float(intercept),
            "release": float(t[lowest] - start), "onset": float(t[peak] - stop),
            "peak": float(v[peak]), "t0": float(t[lowest]), "residual": residual,
            "samples": (t, v)}


def fit_line(codes, slopes):
    codes = np.asarray(codes, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if codes.size < 2 or np.ptp(codes) == 0:
        raise FitError("a slope line needs two codes or more")
    per_code, offset = np.polyfit(codes, slopes, 1)
    residual = float(np.max(np.abs(per_code * codes + offset - slopes) / slopes))
    return float(per_code), float(offset), residual


def fit_clipping(times, values, slope, intercept, low):
    """Knee and ceiling of a clipped ramp, by least squares over a grid, from the level low."""
    line_all = slope * times + intercept
    use = line_all >= low
    values, line_all = values[use], line_all[use]
    top = float(np.max(values))
    if line_all.size < 10 or float(np.max(line_all)) < top + 0.05:
        raise FitError("the clipping ramp never leaves its straight line")
    best = None
    for knee in np.linspace(low, top, 60):
        for ceiling in np.linspace(top + 0.001, top + 0.3, 60):
            line = line_all
            span = ceiling - knee
            bent = ceiling - span * np.exp(-np.maximum(line - knee, 0) / span)
            model = np.where(line <= knee, line, bent)
            error = float(np.mean((model - values) ** 2))
            if best is None or error < best[0]:
                best = (error, float(knee), float(ceiling))
    return best[1], best[2], math.sqrt(best[0])


def read_ramp(path, settings, period):
    """Figures of the ramp deck: refgen taps and the ramps that settings name.

    settings maps a ramp's key to (code, band, trig column, indices of the trig edges that
    start the ramps to read, column of its rise comparator's threshold)."""
    columns = [f"ramp_{key}_v" for key in settings] + [f"rise_{key}_v" for key in settings]
    extra = sorted({entry[2] for entry in settings.values()}
                   | {entry[4] for entry in settings.values()})
    extra = [name for name in extra if name != "vinit_v"]
    table = read(path, ["vl_v", "vinit_v", "vh_v", "vref_v", "vdd_v"] + extra + columns)
    time = table["time"]
    vdd = float(np.median(table["vdd_v"]))
    figures = {"vdd": vdd}
    settled = time > time[-1] / 2
    for name, column in (("vl", "vl_v"), ("vinit", "vinit_v"), ("vh", "vh_v"),
                         ("vref_amp", "vref_v")):
        figures[name] = float(np.mean(table[column][settled]))
    cycles = []
    for key, (code, band, trigger, indices, threshold) in settings.items():
        rises = edges(time, table[trigger], vdd / 2)
        if rises.size < max(indices) + 2:
            raise FitError(f"ramp deck: {rises.size} edges on {trigger}, "
                           f"{max(indices) + 2} needed")
        for index in indices:
            cycle = ramp_cycle(time, table[f"ramp_{key}_v"], rises[index], rises[index + 1],
                               figures["vl"], figures["vh"])
            cycle.update(key=key, code=code, band=band, index=index,
                         period=rises[index + 1] - rises[index])
            # rise comparator against its threshold on this ramp; the first ramp after the hold
            # gives its slope only, and a slow ramp may cross too late for an edge
            cycles.append(cycle)
            if index == 0:
                continue
            start, stop = rises[index], rises[index + 1]
            level = float(np.mean(table[threshold][settled]))
            crossing = crossing_after(time, table[f"ramp_{key}_v"], np.full_like(time, level),
                                      start + 0.3e-9, stop)
            fired = edges(time, table[f"rise_{key}_v"], vdd / 2)
            fired = fired[fired > crossing] if crossing is not None else fired[:0]
            if crossing is not None and fired.size and fired[0] < stop + 0.2e-9:
                cycle["comp_delay"] = float(fired[0] - crossing)
                cycle["comp_level"] = level
                # the output comes down only after the reset that ends the ramp
                falls = edges(time, table[f"rise_{key}_v"], vdd / 2, "fall")
                falls = falls[(falls > stop) & (falls < stop + period)]
                if falls.size:
                    cycle["comp_low"] = float(falls[0] - stop)
    if not any("comp_delay" in cycle for cycle in cycles):
        raise FitError("ramp deck: no rise comparator edge on any ramp")
    return figures, cycles


# the whole fit

def tie_lines(settings):
    lines = []
    for key, (code, band) in settings.items():
        bits = [(code >> index) & 1 for index in range(5)] + [band]
        names = [f"{key}{index}" for index in range(5)] + [f"{key}band"]
        for name, level in zip(names, bits):
            cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
            lines.append(f"xtie_{name} {name} vaux 0 {cell}")
    return "\n".join(lines)


def pulse_train(name, rises, high, stop, vdd="{vdd}", edge=40e-12):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.5g} 0", f"{rise + edge:.5g} {vdd}", f"{rise + edge + high:.5g} {vdd}",
                   f"{rise + 2 * edge + high:.5g} 0"]
    return f"{name} {name.lstrip('v')}_src 0 pwl({' '.join(points)})"


# between vl and vinit: late enough after the reset for the comparator to be down again, early
# enough for the code 16 ramp and the low band's to fire before their reset at slow
RAMP_THRESHOLD = 0.16


def characterise_ramp(runner, fref=400e6, clipping=True):
    """Three ramps at once: codes 16 and 31 in the high band, 24 in the low band. For the
    clipping the code 31 ramp first runs for two periods; without it the deck is a period
    shorter. The slow ramps a and c are timed at RAMP_THRESHOLD of vdd, which they cross early
    enough for an edge before their reset, and b at vinit."""
    period = 1 / fref
    first = 0.5e-9
    indices = [0, 1, 2] if clipping else [0, 1]
    settings = {"a": (16, 0, "trig_v", indices, "thr_v"),
                "b": (31, 0, "trig_b_v", [0, 1], "vinit_v"),
                "c": (24, 1, "trig_v", indices, "thr_v")}
    if clipping:
        rises_b = [first, first + period, first + 3 * period]
        stop = first + 3 * period + 0.6e-9
    else:
        rises_b = [first, first + period, first + 2 * period]
        stop = first + 2 * period + 0.6e-9
    substitutions = {
        "code_ties": tie_lines({key: entry[:2] for key, entry in settings.items()}),
        "stop": f"{stop:.4g}", "period": f"{period:.4g}", "high": f"{period / 2 - 40e-12:.4g}",
        "trig_b_source": pulse_train("vtrig_b", rises_b, period / 2 - 40e-12, stop),
        "threshold": f"{RAMP_THRESHOLD * runner.corner.vdd:.4g}"}
    runner.simulate("ramp", substitutions)
    return read_ramp(runner.folder / "ramp.dat", settings, period)


def ramp_parameters(figures, cycles, clipping=True):
    values, sources = {}, {}
    deck = "benches/model/ramp.sp"
    for name in ("vdd", "vl", "vinit", "vh", "vref_amp"):
        values[name] = figures[name]
        sources[name] = f"{deck}, mean of the refgen tap over the second half of the run"

    normal = [cycle for cycle in cycles if cycle["period"] < 1.5 * cycles[0]["period"]]
    long = [cycle for cycle in cycles if cycle not in normal]
    cycles = normal
    high = [cycle for cycle in cycles if cycle["band"] == 0]
    low = [cycle for cycle in cycles if cycle["band"] == 1]
    per_code, offset, residual = fit_line([c["code"] for c in high], [c["slope"] for c in high])
    values["slope_per_code_high"], values["slope_offset_high"] = per_code, offset
    bend = max(c["residual"] for c in cycles)
    text = (f"{deck}, least-squares lines through each ramp from vl to vh (largest departure "
            f"{bend * 1e12:.0f} ps), then a line through codes {sorted({c['code'] for c in high})}"
            f" (largest error {residual * 100:.1f}%)")
    sources["slope_per_code_high"] = sources["slope_offset_high"] = text
    if not low:
        raise FitError("ramp deck: no ramp in the low band")
    code = low[0]["code"]
    ratio = float(np.mean([c["slope"] for c in low])) / (per_code * code + offset)
    values["slope_per_code_low"] = ratio * per_code
    values["slope_offset_low"] = ratio * offset
    sources["slope_per_code_low"] = sources["slope_offset_low"] = (
        f"{deck}, the high band's line scaled by the slope of the saw with its band input high "
        f"at code {code} (ratio {ratio:.3f})")

    # the first ramp of the deck follows the hold, not a reset, so it gives slopes only
    timed = [c for c in cycles if c["index"] >= 1]
    values["release_delay"] = float(np.mean([c["release"] for c in timed]))
    values["reset_onset"] = float(np.mean([c["onset"] for c in timed]))
    values["ramp_start"] = float(np.mean([c["start"] for c in timed]))
    sources["release_delay"] = (f"{deck}, trig at vdd/2 to the ramp's lowest point after it, "
                                "where the reset switch opens, mean of all ramps")
    sources["reset_onset"] = f"{deck}, trig at vdd/2 to the ramp's peak, mean of all ramps"
    sources["ramp_start"] = f"{deck}, each ramp's fitted line at its release, mean of all ramps"

    if not clipping:
        return values, sources
    if not long:
        raise FitError("no ramp of two periods for the clipping")
    cycle = long[0]
    times, samples = cycle["samples"]
    ramp_end = cycle["t0"] - cycle["release"] + cycle["period"] + cycle["onset"]
    use = times <= ramp_end
    knee, ceiling, error = fit_clipping(times[use], samples[use], cycle["slope"],
                                        cycle["intercept"], values["vl"])
    values["ramp_knee"], values["ramp_ceiling"] = knee, ceiling
    sources["ramp_knee"] = sources["ramp_ceiling"] = (
        f"{deck}, code 31 in the high band over two periods, least squares of the ramp against its "
        f"line bending into the ceiling, rms error {error * 1e3:.1f} mV")
    return values, sources


# delay path

# the first cycle runs the ramps from their operating point, so og is held in reset through it
DELAY_FIRST_CYCLE = 1
# one cycle at the middle level after the staircase is not read. staircase cycles without an
# edge leave the fall ramp saturated, and at fast its comparator then recovers too late for
# og to take the fall before the next rise
DELAY_SETTLE_CYCLES = 1
DELAY_MARGIN = 0.02
SPAN_MARGIN = 0.1e-9
# crossings after the rise comparator's output has come down, in parts of its delay
STAIRCASE = (0.25, 0.5, 0.75)
# a crossing fires normally when its delay lies within this of the law through the upper levels
RECOVERY_TOLERANCE = 10e-12
# after the middle cycle that the law reads, one ck_ref cycle is made longer by the loop
# bench's step, and two more ramps run at the middle level
MEMORY_STEP = 250e-12
MEMORY_LONG = 1
MEMORY_CYCLES = 3
# ramps counted from the middle cycle whose history is steady
MEMORY_REFERENCES = (0, 1)
# vctrl floats on the loop filter through each ramp, as in the loop, where the rise comparator
# pulls it about 3 mV down between the reset and the crossing. Each new level is reached by a
# pulse sized for the filter's 1.82 pF and the comparator's input at the corner's MIM density,
# and 10 kohm then hold it
DRIVE_RESISTANCE = 10e3
DRIVE_CAPACITANCE = 1.85e-12
DRIVE_PULSE = 0.1e-9
MIM_DENSITY = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def span_levels(values, code, fref, low_after, lead):
    """vctrl levels of the staircase that finds the rise comparator's recovery, and the highest
    level at which it still fires before the reset.

    The output of the comparator comes down low_after past ck_int when the ramp crosses late;
    the staircase crosses a quarter, a half and three quarters of a comparator delay (lead)
    after that."""
    ramp_slope = values["slope_per_code_high"] * code + values["slope_offset_high"]
    stairs = [values["ramp_start"] + ramp_slope * (low_after + lead * part
                                                   - values["release_delay"])
              for part in STAIRCASE]
    latest = 1 / fref - values["release_delay"] + values["reset_onset"] - lead - SPAN_MARGIN
    return stairs, values["ramp_start"] + ramp_slope * latest


def delay_plan(vl, vinit, vh, stairs=(), highest=None):
    """vctrl level of each 400 MHz cycle, the cycle at whose start Select falls, and the
    number of staircase cycles after the first.

    The staircase levels come first; then a middle and a top level, which must give edges.
    The middle one is vinit unless that lies outside the staircase's top and the top level."""
    stairs = [level for level in stairs]
    low = max([vl + DELAY_MARGIN] + stairs)
    high = min(vh - DELAY_MARGIN, highest if highest is not None else math.inf)
    if high <= low:
        raise FitError(f"delay deck: no span for the rise comparator between {low:.3f} and "
                       f"{high:.3f} V")
    if stairs != sorted(stairs):
        raise FitError("delay deck: the staircase levels must rise")
    middle = vinit if low < vinit < high else (low + high) / 2
    if not stairs:
        stairs = [low]
    # levels only rise from cycle to cycle: a step down brings the rise edge before og has
    # taken the previous cycle's fall, and og drops it
    levels = ([stairs[0]] * DELAY_FIRST_CYCLE + stairs + [middle] * DELAY_SETTLE_CYCLES
              + [middle] * (1 + MEMORY_CYCLES) + [high] * 3)
    toggle = DELAY_FIRST_CYCLE + len(stairs) + DELAY_SETTLE_CYCLES + MEMORY_CYCLES + 2
    return levels, toggle, len(stairs)


def memory_start(stairs):
    """Index of the middle cycle that the comparator law reads, before the memory cycles."""
    return DELAY_FIRST_CYCLE + stairs + DELAY_SETTLE_CYCLES


def clock_rises(first, period, count, stairs):
    """ck_ref rising edges of the delay deck, with one cycle MEMORY_STEP longer."""
    longer = memory_start(stairs) + MEMORY_LONG
    return [first + index * period + (MEMORY_STEP if index > longer else 0.0)
            for index in range(count)]


def memory_coefficients(since_edge):
    """Move of the first and second ramp after the longer cycle, per second of the cycle's
    change, from each memory ramp's rise comparator edge after its ck_int edge (since_edge,
    indexed from the middle cycle). Positive coefficients make a ramp after a longer cycle
    late."""
    needed = set(MEMORY_REFERENCES) | {MEMORY_LONG + 1, MEMORY_LONG + 2}
    missing = sorted(index for index in needed
                     if index not in since_edge or not math.isfinite(since_edge[index]))
    if missing:
        raise FitError("delay deck: no rise comparator edge in memory cycle "
                       + ", ".join(str(index) for index in missing))
    steady = float(np.mean([since_edge[index] for index in MEMORY_REFERENCES]))
    spread = float(np.ptp([since_edge[index] for index in MEMORY_REFERENCES]))

    def shift(index):
        return since_edge[index] - steady

    return {"memory_first": shift(MEMORY_LONG + 1) / MEMORY_STEP,
            "memory_second": shift(MEMORY_LONG + 2) / MEMORY_STEP,
            "steady": steady, "spread": spread}


def recovery(stairs, upper):
    """Elapsed time from the ramp's release at which the rise comparator starts to fire
    normally: midway between the last staircase crossing that does not and the first of those
    from which every later one does, or that first one when the whole staircase fires.

    stairs lists each staircase cycle's elapsed time, delay (None without an edge on dll_out)
    and level; upper lists (level, delay) of the levels above, whose line gives the normal
    delay."""
    if len(upper) < 2:
        raise FitError("delay deck: the recovery needs the delays of two upper levels")
    (low_level, low_delay), (high_level, high_delay) = upper[0], upper[-1]
    per_volt = (high_delay - low_delay) / (high_level - low_level)
    found, failed = None, None
    for elapsed, delay, level in reversed(stairs):
        normal = low_delay + per_volt * (level - low_level)
        if delay is None or delay > normal + RECOVERY_TOLERANCE:
            failed = elapsed
            break
        found = elapsed
    if found is None:
        raise FitError("delay deck: no staircase level fires normally, the rise comparator "
                       "recovers later than the staircase reaches")
    return found if failed is None else (found + failed) / 2


def drive_points(levels, rises, resistance=DRIVE_RESISTANCE, capacitance=DRIVE_CAPACITANCE,
                 pulse=DRIVE_PULSE, edge=20e-12):
    """PWL points of the vctrl source: each new level is reached by a pulse, from a ck_ref edge,
    that charges capacitance through resistance within pulse; the source then holds the level."""
    decay = math.exp(-pulse / (resistance * capacitance))
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        old, new = levels[index - 1], levels[index]
        if new == old:
            continue
        start = rises[index]
        peak = (new - old * decay) / (1 - decay)
        points += [f"{start:.6g} {old:.6g}", f"{start + edge:.6g} {peak:.6g}",
                   f"{start + pulse:.6g} {peak:.6g}", f"{start + pulse + edge:.6g} {new:.6g}"]
    return " ".join(points)


def searched_code(values, fref, lead=0.0):
    """The code that the logic's search ends at on the ramp deck's line, where a ramp gives a Hit
    when it reaches vref_amp lead before its end. The decks run in the high band, so a search
    that picks the low band stops the fit."""
    ramp_time = 1 / fref - values["release_delay"] + values["reset_onset"] - lead

    def hit(code, band):
        per_code = values["slope_per_code_low" if band else "slope_per_code_high"]
        offset = values["slope_offset_low" if band else "slope_offset_high"]
        return values["ramp_start"] + (per_code * code + offset) * ramp_time >= values["vref_amp"]

    found = search.search(hit)
    if found.band:
        raise FitError(f"the search picks the low band at {fref / 1e6:g} MHz, where the decks "
                       "run in the high band")
    return found.code


def characterise_delay(runner, ramp_values, code, span=((), None), fref=400e6):
    period = 1 / fref
    first = 0.5e-9
    levels, toggle_cycle, stairs = delay_plan(ramp_values["vl"], ramp_values["vinit"],
                                              ramp_values["vh"], *span)
    rises = clock_rises(first, period, toggle_cycle + 3, stairs)
    toggle = rises[toggle_cycle] - 0.6e-9
    # the run ends once the first falling ck_ref edge after the held cycle has given ck_int
    stop = rises[toggle_cycle] + 1.5 * period + 0.5e-9
    substitutions = {
        "clock_source": pulse_train("vck", rises, period / 2 - 40e-12, stop),
        "stop": f"{stop:.4g}",
        "toggle": f"{toggle:.4g}", "toggle_end": f"{toggle + 40e-12:.4g}",
        "og_release": f"{first + DELAY_FIRST_CYCLE * period:.4g}",
        "og_release_end": f"{first + DELAY_FIRST_CYCLE * period + 40e-12:.4g}",
        "vctrl_points": drive_points(levels, rises, capacitance=DRIVE_CAPACITANCE
                                     * MIM_DENSITY[runner.corner.cap]),
        "drive_resistance": f"{DRIVE_RESISTANCE:g}",
        "supply": f"{runner.corner.vdd:g}",
        "code_ties": tie_lines({"k": (code, 0)})}
    runner.simulate("delay", substitutions)
    return read_delay(runner.folder / "delay.dat", levels, toggle_cycle, period, code, stairs)


def release_after(time, ramp, start, window=0.5e-9):
    """Time from a ck_int edge to the ramp's lowest point after it, where the reset opens."""
    inside = (time >= start) & (time <= start + window)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"delay deck: no ramp samples after the ck_int edge at {start:.4g} s")
    return float(time[inside][np.argmin(ramp[inside])] - start)


def crossing_after(time, signal, threshold, start, stop):
    """First rising crossing of signal over threshold (arrays) within start to stop, or None."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        return None
    found = edges(time[inside], signal[inside] - threshold[inside], 0.0)
    return float(found[0]) if found.size else None


def read_delay(path, levels, toggle_cycle, period, code, stairs=0):
    names = ["ck_ref_v", "ck_int_v", "ramp_v", "vctrl_v", "rise_v", "out_v", "hit_v", "miss_v",
             "amp_v", "offset_v", "ofsp_v", "vinit_v", "clk_v", "logic_v", "vdd_v"]
    table = read(path, names)
    time = table["time"]
    vdd = float(np.median(table["vdd_v"]))
    half = vdd / 2
    ref_rises = edges(time, table["ck_ref_v"], half)
    ref_falls = edges(time, table["ck_ref_v"], half, "fall")
    ck_int = edges(time, table["ck_int_v"], half)
    rise_out = edges(time, table["rise_v"], half)
    out = edges(time, table["out_v"], half)
    if ref_rises.size < len(levels) or ck_int.size < len(levels) - 1:
        raise FitError(f"delay deck: {ref_rises.size} ck_ref and {ck_int.size} ck_int edges")

    def after(series, when, within=period):
        later = series[(series > when) & (series < when + within)]
        return float(later[0]) if later.size else None

    # clock path, Select high
    clock = [after(ck_int, ref_rises[index]) for index in range(1, toggle_cycle)]
    if None in clock:
        raise FitError("delay deck: a ck_ref edge before the toggle gave no ck_int edge")
    clock_delay = float(np.mean([edge - ref_rises[index + 1] for index, edge in enumerate(clock)]))

    # Select low after the toggle: ck_int follows the falling edge of ck_ref
    inverted = []
    for fall in ref_falls[ref_falls > ref_rises[toggle_cycle] + period]:
        edge = after(ck_int, fall, period / 2)
        if edge is not None:
            inverted.append(edge - fall)
    if not inverted:
        raise FitError("delay deck: no ck_int edge after the Select toggle")
    old = ck_int[ck_int < ref_rises[toggle_cycle] + period / 2]
    new = ck_int[ck_int > ref_rises[toggle_cycle] + period / 2]
    jump = float(new[0] - old[-1]) if old.size and new.size else math.nan

    # rise comparator per cycle: ramp crossing vctrl, its output, og; the staircase cycles
    # may lose their edge, the upper levels must not
    crossings_seen, staircase, stair_paths, since_edge = [], [], [], {}
    settled = memory_start(stairs)
    for index in range(DELAY_FIRST_CYCLE, toggle_cycle):
        if DELAY_FIRST_CYCLE + stairs <= index < settled:
            continue
        start = ck_int[ck_int > ref_rises[index]][0]
        release = start + release_after(time, table["ramp_v"], start)
        crossing = crossing_after(time, table["ramp_v"], table["vctrl_v"], start + 0.1e-9,
                                  start + period)
        if crossing is None:
            raise FitError(f"delay deck: the ramp never crosses vctrl in cycle {index}")
        # the level is that of the filter before the reset, which the loop model holds
        level = float(np.interp(start, time, table["vctrl_v"]))
        fired = after(rise_out, crossing, period / 2)
        output = after(out, fired, period / 2) if fired is not None else None
        if index < DELAY_FIRST_CYCLE + stairs:
            delay = fired - crossing if output is not None else None
            staircase.append((crossing - release, delay, level))
            if delay is not None:
                stair_paths.append({"level": level, "path": fired - start,
                                    "elapsed": crossing - release})
            continue
        if settled <= index <= settled + MEMORY_CYCLES:
            since_edge[index - settled] = fired - start if fired is not None else math.nan
            if index > settled:
                continue
        if fired is None:
            raise FitError(f"delay deck: no rise comparator edge in cycle {index}")
        if output is None:
            raise FitError(f"delay deck: no dll_out edge in cycle {index}")
        near = (time > crossing - 50e-12) & (time < crossing + 50e-12)
        local = float(np.polyfit(time[near], table["ramp_v"][near], 1)[0])
        crossings_seen.append({"cycle": index, "level": level, "delay": fired - crossing,
                               "slope": local, "og": output - fired,
                               "elapsed": crossing - start, "path": fired - start})

    # hit: the first hit edge after the ck_int edge that ends a ramp with an amp crossing.
    # miss is sampled with hit, so where no code reaches vref_amp in time (the search then ends
    # at 31 with the error bit) its first edge, after a staircase ramp without a crossing,
    # gives the same delay
    hits = edges(time, table["hit_v"], half)
    if not hits.size:
        hits = edges(time, table["miss_v"], half)
    if not hits.size:
        raise FitError("delay deck: neither hit nor miss rose")
    before = ck_int[ck_int < hits[0]]
    hit_delay = float(hits[0] - before[-1])

    # offset from the triangle
    up = edges(time, table["offset_v"], half)
    down = edges(time, table["offset_v"], half, "fall")
    up, down = up[up > 2e-9], down[down > 2e-9]
    if not up.size or not down.size:
        raise FitError("delay deck: the offset comparator did not switch both ways")
    difference = table["ofsp_v"] - table["vinit_v"]
    offset = float((np.interp(up[0], time, difference) + np.interp(down[0], time, difference)) / 2)

    # logic output: ck_ref rising edge to the register's output through div4
    clock_edges = edges(time, table["clk_v"], half)
    logic = np.sort(np.concatenate([edges(time, table["logic_v"], half),
                                    edges(time, table["logic_v"], half, "fall")]))
    spans = []
    for edge in clock_edges:
        source = ref_rises[ref_rises < edge]
        change = logic[logic > edge]
        if source.size and change.size and change[0] - edge < period:
            spans.append(float(change[0] - source[-1]))
    if not spans:
        raise FitError("delay deck: the logic register never followed clk_logic")

    upper = [(item["level"], item["delay"]) for item in crossings_seen]
    recovered = recovery(staircase, upper) if staircase else None
    memory = memory_coefficients(since_edge)

    return {"code": code, "og_delay": float(np.median([item["og"] for item in crossings_seen])),
            "recovery": recovered, "staircase": staircase, "stair_paths": stair_paths,
            "ck_int_delay": clock_delay, "ck_int_delay_inverted": float(np.mean(inverted)),
            "select_jump": jump, "crossings": crossings_seen, "hit_sample_delay": hit_delay,
            "offset": offset, "logic_output_delay": float(np.mean(spans)), "memory": memory}


# detector, pump and window comparators

def pump_plan():
    """ck_fb offsets at the source, one a reference cycle; the detector is armed from the
    second cycle on. The buf_8 that drives ck_fb adds about 55 ps, so -55 ps is near zero."""
    # errors of 0 and +-50 and +-100 ps: the charge per cycle bends beyond about 100 ps, and
    # the loop's small-signal gain is the one that the bandwidth and settling need
    return [0.0, -55e-12, -5e-12, 45e-12, -105e-12, -155e-12]


def triangle(start, swing, slope, sign=1):
    rise = 2 * swing / slope
    values = [(0.0, -sign * swing), (start, -sign * swing), (start + rise, sign * swing),
              (start + 2 * rise, -sign * swing)]
    return " ".join(f"{when:.5g} {value:.5g}" for when, value in values)


def characterise_pump(runner, ramp_values, code, fref=400e6):
    period = 1 / fref
    first = 0.5e-9
    offsets = pump_plan()
    stop = first + len(offsets) * period + 0.1e-9
    fb_rises = [first + index * period + offset for index, offset in enumerate(offsets)]
    fb_rises.append(first + len(offsets) * period - 55e-12)
    preset_start = 0.5e-9
    slew = 20e-3 / 1e-9
    substitutions = {
        "period": f"{period:.4g}", "high": f"{period / 2 - 40e-12:.4g}", "stop": f"{stop:.4g}",
        "code_ties": tie_lines({"k": (code, 0)}),
        "fb_source": pulse_train("vfb", fb_rises, period / 2 - 40e-12, stop),
        "preset_start": f"{preset_start:.4g}", "preset_start_edge": f"{preset_start + 40e-12:.4g}",
        "preset_from": f"{ramp_values['vh']:.4g}", "start_level": f"{ramp_values['vinit']:.4g}",
        "triangle": triangle(1e-9, 50e-3, slew), "triangle_lo": triangle(1e-9, 50e-3, slew, -1)}
    runner.simulate("pump", substitutions)
    return read_pump(runner.folder / "pump.dat", period, slew, code, preset_start,
                     ramp_values["vinit"])


def pulse_widths(time, signal, level, start, stop):
    rises = edges(time, signal, level)
    falls = edges(time, signal, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            widths.append(float(later[0] - rise))
    return widths


def detector_cycles(time, table, period, half, copy="2"):
    """Per reference cycle with both detector pulses: the error at the detector's inputs
    (feedback less reference), the pulse widths and the change of vctrl over the cycle, for
    the detector and pump of one copy."""
    ref = edges(time, table["ck_ref_v"], half)
    ref_pd = edges(time, table["ck_pd_ref_v"], half)
    fb_pd = edges(time, table["ck_pd_fb_v"], half)
    vctrl = table[f"vctrl{copy}_v"]
    cycles = []
    for index in range(ref.size - 1):
        start, stop = ref[index], ref[index + 1]
        up = pulse_widths(time, table[f"up{copy}_v"], half, start, start + period / 2)
        dn = pulse_widths(time, table[f"dn{copy}_v"], half, start, start + period / 2)
        own = ref_pd[(ref_pd > start) & (ref_pd < start + period / 2)]
        if not up or not dn or not own.size or not fb_pd.size:
            continue
        fb = fb_pd[np.argmin(np.abs(fb_pd - own[0]))]
        before = float(np.interp(start - 50e-12, time, vctrl))
        after = float(np.interp(stop - 50e-12, time, vctrl))
        cycles.append({"error": float(fb - own[0]), "up": up[0], "dn": dn[0],
                       "step": after - before, "level": before})
    return cycles


def fit_charge(cycles, code):
    """Pump rates and dead widths from the detector's cycles.

    The change of vctrl over a cycle is r_up*(overlap + lag - d_up) - r_dn*(overlap + lead -
    d_dn), with lag and lead the feedback's delay behind and ahead of the reference. The rates
    follow by least squares. The constant is then set so that the charge vanishes where the
    two cycles that bracket the balance put it, because the charge is steeper near zero error
    than the lines through the whole scan. The constant fixes only the difference of the two
    charges that no width accounts for, which is split evenly between up and dn."""
    early = [c for c in cycles if c["error"] < -10e-12]
    late = [c for c in cycles if c["error"] > 10e-12]
    if len(early) < 2 or len(late) < 2 or len(cycles) < 5:
        raise FitError(f"pump deck: {len(early)} cycles with ck_fb early and {len(late)} late "
                       f"of {len(cycles)}, two of each and five in all needed")
    errors = np.array([c["error"] for c in cycles])
    steps = np.array([c["step"] for c in cycles])
    # errors in ps keep the columns of the same size
    picoseconds = errors * 1e12
    design = np.column_stack([np.maximum(-picoseconds, 0), -np.maximum(picoseconds, 0),
                              np.ones_like(picoseconds)])
    solution, *_ = np.linalg.lstsq(design, steps, rcond=None)
    residual = float(np.max(np.abs(design @ solution - steps)))
    up_rate, dn_rate = solution[0] * 1e12, solution[1] * 1e12
    if up_rate <= 0 or dn_rate <= 0:
        raise FitError(f"pump deck: the detector moves vctrl the wrong way (up "
                       f"{up_rate:.3g} V/s, dn {dn_rate:.3g} V/s)")
    balance = charge_balance(errors, steps)
    constant = (dn_rate if balance > 0 else up_rate) * balance
    overlap = float(np.mean([min(c["up"], c["dn"]) for c in cycles]))
    extra = (constant - (up_rate - dn_rate) * overlap) / 2
    return {"pump_up_rate": float(up_rate) / code, "pump_dn_rate": float(dn_rate) / code,
            "pump_up_dead": float(-extra / up_rate), "pump_dn_dead": float(extra / dn_rate),
            "pd_reset_overlap": overlap, "charge_constant": float(constant),
            "charge_balance": balance, "charge_residual": residual,
            "charge_errors": [float(e) for e in errors]}


def charge_balance(errors, steps):
    """Error at which the change of vctrl per cycle vanishes, interpolated between the two
    cycles nearest each other in error whose changes have opposite signs."""
    order = np.argsort(errors)
    errors, steps = np.asarray(errors)[order], np.asarray(steps)[order]
    for index in range(len(errors) - 1):
        left, right = steps[index], steps[index + 1]
        if left == 0:
            return float(errors[index])
        if left * right < 0:
            return float(errors[index] - left * (errors[index + 1] - errors[index])
                         / (right - left))
    if steps[-1] == 0:
        return float(errors[-1])
    raise FitError(f"pump deck: the charge per cycle keeps its sign from "
                   f"{errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps")


def low_band_ratios(high, low):
    """The low band's up and dn rates over the high band's, from two fits of fit_charge."""
    ratios = {}
    for kind in ("up", "dn"):
        ratio = low[f"pump_{kind}_rate"] / high[f"pump_{kind}_rate"]
        if not 0.2 < ratio < 1:
            raise FitError(f"pump deck: the low band's {kind} rate is {ratio:.3f} of the high "
                           f"band's")
        ratios[f"pump_low_band_{kind}"] = ratio
    return ratios


def read_pump(path, period, slew, code, preset_start, vinit):
    names = ["ck_pd_ref_v", "ck_ref_v", "ck_pd_fb_v", "ck_fb_v", "up2_v", "dn2_v", "vctrl2_v",
             "up3_v", "dn3_v", "vctrl3_v", "vctrl1_v", "preset_v", "vinit_v", "vl_v", "vh_v", "tri_hi_v", "tri_lo_v", "max_v",
             "min_v", "vdd_v"]
    table = read(path, names)
    table["tri_hi_v"] = table["tri_hi_v"] - table["vh_v"]
    table["tri_lo_v"] = table["tri_lo_v"] - table["vl_v"]
    time = table["time"]
    vdd = float(np.median(table["vdd_v"]))
    half = vdd / 2
    result = {"code": code}

    # detector input buffers
    ref = edges(time, table["ck_ref_v"], half)
    ref_pd = edges(time, table["ck_pd_ref_v"], half)
    fb = edges(time, table["ck_fb_v"], half)
    fb_pd = edges(time, table["ck_pd_fb_v"], half)
    if ref.size < 4 or fb.size < 4:
        raise FitError("pump deck: too few clock edges at the detector")
    result["pd_input_delay"] = float(np.mean([ref_pd[ref_pd > edge][0] - edge for edge in ref[:4]]))
    fb_delay = float(np.mean([fb_pd[fb_pd > edge][0] - edge for edge in fb[:4]]))
    result["pd_fb_skew"] = fb_delay - result["pd_input_delay"]

    # charge per cycle against the error at the detector, high band, then the low band's copy
    # on the same errors
    result.update(fit_charge(detector_cycles(time, table, period, half), code))
    low = fit_charge(detector_cycles(time, table, period, half, copy="3"), code)
    result.update(low_band_ratios(result, low))

    # preset: exponential approach of vinit from vh
    vctrl = table["vctrl1_v"]
    inside = time > preset_start + 0.3e-9
    gap = np.abs(vctrl[inside] - vinit)
    usable = gap > 2e-3
    if np.count_nonzero(usable) < 5:
        raise FitError("pump deck: the preset left no gap to fit")
    decay = np.polyfit(time[inside][usable], np.log(gap[usable]), 1)[0]
    if decay >= 0:
        raise FitError("pump deck: vctrl does not approach vinit during the preset")
    result["preset_time_constant"] = float(-1 / decay)

    # window comparators on the triangles
    for name, output, column, sign in (("high", "max_v", "tri_hi_v", 1),
                                       ("low", "min_v", "tri_lo_v", -1)):
        rises = edges(time, table[output], half)
        falls = edges(time, table[output], half, "fall")
        rises, falls = rises[rises > 1e-9], falls[falls > 1e-9]
        if not rises.size or not falls.size:
            raise FitError(f"pump deck: the {name} window comparator did not switch both ways")
        at_rise = float(np.interp(rises[0], time, table[column]))
        at_fall = float(np.interp(falls[0], time, table[column]))
        result[f"window_offset_{name}"] = sign * (at_rise + at_fall) / 2
        result[f"window_delay_{name}"] = sign * (at_rise - at_fall) / (2 * slew)
    return result


# lock detector

LOCK_SCAN_POINTS = 4
LOCK_SCAN_STEP = 4e-12
LOCK_MAX_STEP = 20e-12


def lockdet_plan():
    """ck_fb offset and scan of every reference cycle, one list for each copy.

    Each edge is scanned from the state that it leaves, in 4 ps steps inside the 15 to 30 ps
    that the edges must keep: after a cycle that sets the flag for certain, inwards from 30 to
    18 ps for the edge that clears it, then outwards from 16 to 28 ps for the edge that sets it
    again. The two scans interleave, so a detector without memory shows the same edge on a 2 ps
    grid. One copy scans early, then late."""
    entries = []
    for sign, flag in ((-1, "early"), (1, "late")):
        entries.append((sign * 150e-12, "set"))
        entries += [(sign * (30e-12 - LOCK_SCAN_STEP * index), f"{flag}_clear")
                    for index in range(LOCK_SCAN_POINTS)]
        entries += [(sign * (16e-12 + LOCK_SCAN_STEP * index), f"{flag}_set")
                    for index in range(LOCK_SCAN_POINTS)]
    return {"a": entries}


def characterise_lockdet(runner, fref=400e6, max_step=LOCK_MAX_STEP):
    period = 1 / fref
    first = 0.5e-9
    plan = lockdet_plan()
    if list(plan) != ["a"]:
        raise FitError("lock detector: the deck holds one copy, a")
    cycles = max(len(entries) for entries in plan.values())
    stop = first + cycles * period + 0.1e-9
    sources = []
    for copy, entries in plan.items():
        # the driver inverts: the source falls where the pin is to rise
        points = ["0 {vdd}"]
        for index in range(cycles + 1):
            offset = entries[index][0] if index < len(entries) else 0.0
            fall = first + index * period + offset
            points += [f"{fall:.6g} {{vdd}}", f"{fall + 40e-12:.6g} 0",
                       f"{fall + period / 2:.6g} 0", f"{fall + period / 2 + 40e-12:.6g} {{vdd}}"]
        sources.append(f"vfb{copy} fb{copy}_src 0 pwl({' '.join(points)})")
    substitutions = {"period": f"{period:.4g}", "high": f"{period / 2 - 40e-12:.4g}",
                     "stop": f"{stop:.4g}", "fb_sources": "\n".join(sources),
                     "max_step": f"{max_step:.4g}"}
    runner.simulate("lockdet", substitutions)
    return read_lockdet(runner.folder / "lockdet.dat", period, plan)


def window_edge(offsets, flags, leaves):
    """Offset where a flag leaves the state leaves (1 set, 0 clear) once along a scan: the
    midpoint of the last sample in that state and the first out of it."""
    changes = [index for index in range(1, len(flags)) if flags[index] != flags[index - 1]]
    if len(changes) != 1:
        raise FitError(f"lock detector: the flag changes {len(changes)} times over the scan "
                       f"from {offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")
    index = changes[0]
    if flags[0] != leaves:
        raise FitError(f"lock detector: the scan from {offsets[0] * 1e12:.0f} ps starts with "
                       f"the flag {'clear' if leaves else 'set'}")
    return (offsets[index - 1] + offsets[index]) / 2


def read_lockdet(path, period, plan):
    names = [f"{kind}_{copy}_v" for copy in plan for kind in ("ref", "fb", "early", "late")]
    table = read(path, names + ["vdd_v"])
    time = table["time"]
    half = float(np.median(table["vdd_v"])) / 2
    scans = {}
    for copy, entries in plan.items():
        ref = edges(time, table[f"ref_{copy}_v"], half)
        fb = edges(time, table[f"fb_{copy}_v"], half)
        if ref.size < len(entries) + 1 or not fb.size:
            raise FitError(f"lock detector: {ref.size} ck_ref edges on copy {copy}, "
                           f"{len(entries) + 1} needed")
        for index, (planned, scan) in enumerate(entries):
            nearest = fb[np.argmin(np.abs(fb - ref[index]))]
            offset = float(nearest - ref[index])
            if abs(offset - planned) > 10e-12:
                raise FitError(f"lock detector: ck_fb {offset * 1e12:.1f} ps from ck_ref in "
                               f"cycle {index} of copy {copy}, {planned * 1e12:.0f} ps planned")
            if scan in ("start", "set"):
                continue
            # the retimed flag of a cycle holds from its falling ck_ref edge to the next one
            flag = "early" if scan.startswith("early") else "late"
            level = np.interp(ref[index + 1] - 0.1e-9, time, table[f"{flag}_{copy}_v"])
            scans.setdefault(scan, ([], []))
            scans[scan][0].append(offset)
            scans[scan][1].append(int(level > half))
    found = {}
    for scan, name, leaves in (("early_clear", "lock_edge_early", 1),
                               ("late_clear", "lock_edge_late", 1),
                               ("early_set", "lock_edge_early_set", 0),
                               ("late_set", "lock_edge_late_set", 0)):
        if scan not in scans:
            raise FitError(f"lock detector: no {scan.replace('_', ' ')} scan in the plan")
        found[name] = window_edge(*scans[scan], leaves)

    # the two scans of a flag interleave. where together they change the flag once, it keeps
    # no state at this resolution and both edges take that one change, because two edges a
    # grid step apart make a band in which the model's flag toggles every cycle
    for flag in ("early", "late"):
        offsets = scans[f"{flag}_clear"][0] + scans[f"{flag}_set"][0]
        flags = scans[f"{flag}_clear"][1] + scans[f"{flag}_set"][1]
        order = sorted(range(len(offsets)), key=lambda index: -abs(offsets[index]))
        merged = ([offsets[index] for index in order], [flags[index] for index in order])
        changes = sum(1 for index in range(1, len(order))
                      if merged[1][index] != merged[1][index - 1])
        found[f"merged_{flag}"] = changes == 1 and merged[1][0] == 1
        if found[f"merged_{flag}"]:
            edge = window_edge(*merged, 1)
            found[f"lock_edge_{flag}"] = found[f"lock_edge_{flag}_set"] = edge
    return found


# assembly

def comparator_parameters(ramp_cycles, delay, values):
    """Offset, delay law, fire lead and recovery of the timing comparator."""
    deck_a, deck_b = "benches/model/ramp.sp", "benches/model/delay.sp"
    offset = delay["offset"]
    result, sources = {"comp_offset": offset}, {}
    sources["comp_offset"] = (f"{deck_b}, mean of the two switching points of a comparator on a "
                              "triangle of +-20 mV around vinit")

    # slope exponent from the ramps of the ramp deck, less the comparator's own level dependence
    # in the delay path; the ramps cross at two levels, so each fit takes the other's result
    timed = [cycle for cycle in ramp_cycles if "comp_delay" in cycle]
    slopes = np.array([cycle["slope"] for cycle in timed])
    measured = np.array([cycle["comp_delay"] for cycle in timed])
    ramp_levels = np.array([cycle.get("comp_level", values["vinit"]) for cycle in timed])
    codes = sorted({cycle["code"] for cycle in timed})
    if len(codes) < 2:
        raise FitError(f"ramp deck: rise comparator edges at codes {codes} only, two needed")
    if np.ptp(slopes) < 0.2 * np.mean(slopes):
        raise FitError("ramp deck: comparator delays do not give a slope law")
    cycles = delay["crossings"]
    reference = min(cycles, key=lambda cycle: abs(cycle["level"] - values["vinit"]))
    reference_delay = reference["delay"] - offset / reference["slope"]
    levels = np.array([cycle["level"] for cycle in cycles])
    per_volt = 0.0
    for _ in range(3):
        intrinsic = measured - offset / slopes - per_volt * (ramp_levels - reference["level"])
        if np.any(intrinsic <= 0):
            raise FitError("ramp deck: comparator delays do not give a slope law")
        exponent = float(-np.polyfit(np.log(slopes), np.log(intrinsic), 1)[0])
        scaled = np.array([reference_delay * (reference["slope"] / cycle["slope"]) ** exponent
                           for cycle in cycles])
        residual = (np.array([cycle["delay"] - offset / cycle["slope"] for cycle in cycles])
                    - scaled)
        per_volt = float(np.polyfit(levels - reference["level"], residual, 1)[0])

    # the delay path's law is taken against the model's ramp line, not the deck's own ramp
    recovered = delay["recovery"]
    points = [stair for stair in delay["stair_paths"]
              if recovered is not None and stair["elapsed"] >= recovered]
    points += cycles
    law = path_law(points, values, delay["code"], offset, exponent, reference["level"])
    result.update(comp_delay=law["delay"], comp_reference_slope=law["slope"],
                  comp_reference_level=reference["level"], comp_delay_per_volt=law["per_volt"],
                  comp_delay_slope_exponent=exponent)
    levels = ", ".join(f"{point['level'] * 1e3:.0f}" for point in points)
    text = (f"{deck_b}, ck_int to the rise comparator's output at vdd/2 less the release and the "
            f"crossing of the model's ramp line at code {delay['code']}, least squares over the "
            f"levels that fire normally ({levels} mV, largest departure "
            f"{law['residual'] * 1e12:.1f} ps)")
    sources["comp_delay"] = sources["comp_delay_per_volt"] = text
    sources["comp_reference_slope"] = (f"the ramp deck's slope line at code {delay['code']}, where "
                                       f"{deck_b} fits the delay law")
    sources["comp_reference_level"] = f"{deck_b}, the level nearest vinit"
    sources["comp_delay_slope_exponent"] = (
        f"{deck_a}, rise comparators on the ramps of codes {codes} that fire before their "
        "reset, less the level dependence, log-log line of delay against slope")

    # a crossing needs its overdrive to last about the comparator's own delay before the reset
    top = max(cycles, key=lambda cycle: cycle["level"])
    result["comp_fire_lead"] = top["delay"] - offset / top["slope"]
    sources["comp_fire_lead"] = (f"the comparator's delay at its highest level in {deck_b}: an "
                                 "overdrive shorter than the delay gives no edge")
    if delay["recovery"] is None:
        raise FitError("delay deck: no staircase for the comparator's recovery")
    result["comp_recovery"] = delay["recovery"]
    levels = ", ".join(f"{level * 1e3:.0f}" for _, _, level in delay["staircase"])
    sources["comp_recovery"] = (f"{deck_b}, vctrl in a staircase of {levels} mV: time after "
                                "the ramp's release midway between the last crossing that gives "
                                "no dll_out edge within "
                                f"{RECOVERY_TOLERANCE * 1e12:.0f} ps of the delay law of the "
                                "levels above and the first from which every one does")
    return result, sources


def path_law(points, values, code, offset, exponent, reference_level):
    """Comparator delay at the reference level and its change per volt at the delay deck's
    code, reckoned from where the model's ramp line crosses each level, so that the model gives
    the deck's ck_int to rise comparator delay (path) at every level of points.

    The rise comparator on vctrl pulls its ramp off the ramp deck's line by up to 140 ps, so a
    delay taken from the true crossing would leave that error in the model's delay line."""
    if len({round(point["level"], 4) for point in points}) < 2:
        raise FitError("delay deck: the delay law needs two levels that fire normally")
    line = types.SimpleNamespace(ramp_start=values["ramp_start"],
                                 ramp_knee=values.get("ramp_knee", math.inf),
                                 ramp_ceiling=values.get("ramp_ceiling", math.inf))
    ramp_slope = values["slope_per_code_high"] * code + values["slope_offset_high"]
    rows, remainders = [], []
    for point in points:
        level = point["level"] + offset
        elapsed = model_loop.crossing_delay(line, ramp_slope, level)
        if not math.isfinite(elapsed):
            raise FitError(f"delay deck: the model's ramp never reaches {level:.3f} V")
        ratio = ramp_slope / model_loop.ramp_slope_at(line, ramp_slope, elapsed)
        rows.append([ratio ** exponent, level - reference_level])
        remainders.append(point["path"] - values["release_delay"] - elapsed)
    rows, remainders = np.array(rows), np.array(remainders)
    (delay, per_volt), *_ = np.linalg.lstsq(rows, remainders, rcond=None)
    residual = float(np.max(np.abs(rows @ np.array([delay, per_volt]) - remainders)))
    return {"delay": float(delay), "per_volt": float(per_volt), "slope": ramp_slope,
            "residual": residual}


def assemble(ramp, delay, pump, lockdet, corner_text):
    figures, cycles = ramp
    values, sources = ramp_parameters(figures, cycles)
    comparator, text = comparator_parameters(cycles, delay, values)
    values.update(comparator)
    sources.update(text)
    deck_b, deck_c, deck_d = ("benches/model/delay.sp", "benches/model/pump.sp",
                              "benches/model/lockdet.sp")
    values["ck_int_delay"] = delay["ck_int_delay"]
    sources["ck_int_delay"] = f"{deck_b}, ck_ref at the pin to ck_int at vdd/2, Select high"
    values["ck_int_delay_inverted"] = delay["ck_int_delay_inverted"]
    sources["ck_int_delay_inverted"] = (f"{deck_b}, falling ck_ref to rising ck_int after "
                                        f"Select fell (step across the toggle "
                                        f"{delay['select_jump'] * 1e12:.1f} ps)")
    values["og_delay"] = delay["og_delay"]
    sources["og_delay"] = f"{deck_b}, rise comparator output to dll_out at vdd/2, median of cycles"
    values["hit_sample_delay"] = delay["hit_sample_delay"]
    sources["hit_sample_delay"] = f"{deck_b}, ck_int edge to the first rising edge of hit"
    memory = delay["memory"]
    text = (f"{deck_b}, one ck_ref cycle {MEMORY_STEP * 1e12:.0f} ps longer at the middle "
            f"level, code {delay['code']}: rise comparator edge after its ck_int edge less the "
            f"mean of the two ramps before it "
            f"({memory['steady'] * 1e12:.1f} ps, {memory['spread'] * 1e12:.1f} ps apart), over "
            "the cycle's change")
    for name in ("memory_first", "memory_second"):
        values[name] = memory[name]
        sources[name] = text
    values["logic_output_delay"] = delay["logic_output_delay"]
    sources["logic_output_delay"] = (f"{deck_b}, ck_ref rising edge through div4, a kit buf_4 "
                                     "and a kit dfrbpq_1 to its buffered output")

    for name in ("pd_input_delay", "pd_fb_skew", "pd_reset_overlap", "preset_time_constant"):
        values[name] = pump[name]
    sources["pd_input_delay"] = f"{deck_c}, ck_ref to the ckbuf output at vdd/2"
    sources["pd_fb_skew"] = (f"{deck_c}, ck_fb's ckbuf delay (driven by a kit buf_8) less "
                             "ck_ref's (behind 50 ohm)")
    sources["pd_reset_overlap"] = (f"{deck_c}, width of the later of up and dn at vdd/2, mean of "
                                   "the detector's cycles")
    sources["preset_time_constant"] = (f"{deck_c}, exponential fit of vctrl from vh towards the "
                                       "ramp deck's vinit, preset through refgen's tap")
    code = pump["code"]
    errors = ", ".join(f"{error * 1e12:.0f}" for error in pump["charge_errors"])
    text = (f"{deck_c}, the detector into the pump at code {code} from vinit, vctrl's change over "
            f"each cycle at errors of {errors} ps at the detector's inputs, least squares "
            f"(largest departure {pump['charge_residual'] * 1e3:.2f} mV)")
    for kind in ("up", "dn"):
        values[f"pump_{kind}_rate_per_code"] = pump[f"pump_{kind}_rate"]
        values[f"pump_{kind}_dead"] = pump[f"pump_{kind}_dead"]
        sources[f"pump_{kind}_rate_per_code"] = text + ", divided by the code"
        sources[f"pump_{kind}_dead"] = (text + ", the charge that no width accounts for split "
                                        "evenly between up and dn")
    up, dn = pump["pump_low_band_up"], pump["pump_low_band_dn"]
    values["pump_low_band_ratio"] = (up + dn) / 2
    sources["pump_low_band_ratio"] = (f"{deck_c}, a second detector and pump with the band input "
                                      f"high on the same errors, its up and dn rates over the "
                                      f"high band's ({up:.3f} and {dn:.3f}), mean of the two")
    values["window_delay"] = (pump["window_delay_high"] + pump["window_delay_low"]) / 2
    sources["window_delay"] = (f"{deck_c}, window comparators on a triangle at 20 mV/ns around "
                               "their thresholds, half the gap of the two switching points over "
                               "the slew, mean of both")
    for name in ("high", "low"):
        values[f"window_offset_{name}"] = pump[f"window_offset_{name}"]
        sources[f"window_offset_{name}"] = (f"{deck_c}, mean of the two switching points on "
                                            "the triangle")
    for flag in ("early", "late"):
        for name, scan in ((f"lock_edge_{flag}", "inwards by 4 ps a cycle from a set flag"),
                           (f"lock_edge_{flag}_set", "outwards by 4 ps a cycle from a clear flag")):
            values[name] = lockdet[name]
            if lockdet.get(f"merged_{flag}"):
                sources[name] = (f"{deck_d}, ck_fb stepped inwards from a set flag and outwards "
                                 "from a clear one, 4 ps a cycle on interleaved grids, which "
                                 "change the flag once together: midpoint of that change")
            else:
                sources[name] = f"{deck_d}, ck_fb stepped {scan}, midpoint of the change"
    for name in sources:
        sources[name] = f"{sources[name]}; {corner_text}"
    return values, sources


def characterise(folder, corner_name="typical", temperature=None):
    """Run the decks, two at a time, each in its own folder; returns their results and the
    CPU time of each deck."""
    from concurrent.futures import ThreadPoolExecutor

    folder = Path(folder)
    runners = {name: decks.Runner(folder / name, corner_name, temperature)
               for name in ("ramp", "lockdet", "delay", "pump")}
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = {"ramp": pool.submit(characterise_ramp, runners["ramp"]),
                 "lockdet": pool.submit(characterise_lockdet, runners["lockdet"])}
        results["ramp"] = first["ramp"].result()
        ramp_figures, ramp_cycles = results["ramp"]
        values, _ = ramp_parameters(ramp_figures, ramp_cycles)
        # the decks run at the code that the search will find: the amp comparator needs about
        # its own delay before the ramp ends, taken here from the rise comparators on the ramps
        lead = float(np.mean([c["comp_delay"] for c in ramp_cycles if "comp_delay" in c]))
        code = searched_code(values, 400e6, lead=lead)
        lows = [c["comp_low"] for c in ramp_cycles if "comp_low" in c]
        if not lows:
            raise FitError("ramp deck: no rise comparator output came down after a reset")
        span = span_levels(values, code, 400e6, max(lows), lead)
        later = {"delay": pool.submit(characterise_delay, runners["delay"], values, code, span),
                 "pump": pool.submit(characterise_pump, runners["pump"], values, code)}
        for name, future in list(first.items()) + list(later.items()):
            if name not in results:
                results[name] = future.result()
    results["corner"] = runners["ramp"].corner
    results["cpu"] = {name: runner.cpu for name, runner in runners.items()}
    return results


def corner_text(corner, temperature=None):
    temp = corner.temp if temperature is None else temperature
    return (f"{corner.name} corner ({corner.process}, {corner.vdd:g} V, {temp:g} C, passives "
            f"{corner.res}), schematic netlist")


def write_params(path, values, sources, header):
    path.write_text(params.dump(values, sources, header))
    return params.load(path)


def fit_corner(folder, corner_name, generator, temperature=None):
    """The blocks characterised at the corner in folder/fit, the model fitted to them and written
    to folder/params.toml under a header that names its generator. Returns the parameters and
    the characterisation's results."""
    folder = Path(folder)
    results = characterise(folder / "fit", corner_name, temperature)
    text = corner_text(results["corner"], temperature)
    values, sources = assemble(results["ramp"], results["delay"], results["pump"],
                               results["lockdet"], text)
    return write_params(folder / "params.toml", values, sources,
                        params_header(text, generator)), results


def params_header(corner_text, generator):
    return [f"loop model parameters, {corner_text}",
            f"generated by {generator} from the decks in benches/model;",
            "do not edit by hand"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--temperature", type=float, default=None,
                        help="run the decks at this temperature instead of the corner's")
    parser.add_argument("--out", default="", help="parameter file to write")
    parser.add_argument("--folder", default="")
    args = parser.parse_args(argv)

    entry = corners.corner_from_env() or corners.corner(args.corner)
    folder = Path(args.folder) if args.folder else ROOT / "build" / "model" / "fit" / entry.name
    command = f"python -m model.fit --corner {entry.name}"
    if args.temperature is not None:
        command += f" --temperature {args.temperature:g}"
    try:
        _, results = fit_corner(folder, args.corner, f"model/fit.py ({command})",
                                args.temperature)
    except (FitError, decks.DeckError, RuntimeError) as error:
        sys.exit(f"model fit failed: {error}")
    cpu = sum(results["cpu"].values())
    out = Path(args.out) if args.out else folder / "params.toml"
    if out.resolve() != (folder / "params.toml").resolve():
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text((folder / "params.toml").read_text())
        params.load(out)
    print(f"# wrote {out}, ngspice cpu {cpu:.0f} s")


if __name__ == "__main__":
    main()
