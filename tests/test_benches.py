from pathlib import Path

import numpy as np
import pytest

from jingle_ramp import loop, vcsdl
from sim import decks, measure

PS = 1e-12
NS = 1e-9
FREF = 400e6
PERIOD = 1 / FREF
VDD = 1.2


def square(rises, width, stop, edge=30 * PS):
    """A 0 to VDD clock with linear edges at the given rising times, sampled at its corners.

    width is one high time for every pulse, or one per pulse.
    """
    widths = np.broadcast_to(width, np.shape(rises))
    times, values = [0.0], [0.0]
    for rise, high in zip(rises, widths):
        times += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    order = np.argsort(times, kind="stable")
    return np.array(times)[order], np.array(values)[order]


def sample(grid, signal):
    return np.interp(grid, *signal)


def loop_table(errors, tree, current, stop_cycles, fb_kept=None, glitches=(), current_step=None):
    """A loop run with ck_fb at the given errors and dll_out ahead of it by the tree delay.

    fb_kept selects the cycles whose ck_fb (and dll_out) edges exist; glitches adds 100 ps
    pulses to dll_out alone. The supply draws current, and from current_step = (time, amps) on
    a second value.
    """
    refs = PERIOD * (1 + np.arange(stop_cycles))
    stop = refs[-1] + PERIOD
    fbs = refs + np.asarray(errors)
    if fb_kept is not None:
        fbs = fbs[fb_kept]
    outs = np.concatenate((fbs - tree, glitches))
    widths = np.concatenate((np.full(fbs.size, PERIOD / 2), np.full(len(glitches), 100 * PS)))
    ref_wave, fb_wave = square(refs, PERIOD / 2, stop), square(fbs, PERIOD / 2, stop)
    out_wave = square(outs, widths, stop)
    marks = [] if current_step is None else [current_step[0]]
    grid = np.unique(np.concatenate([np.linspace(0, stop, 20000), ref_wave[0], fb_wave[0],
                                     out_wave[0], marks]))
    supply = np.full_like(grid, current)
    if current_step is not None:
        supply[grid > current_step[0]] = current_step[1]
    return {"time": grid,
            "ckref": sample(grid, ref_wave),
            "ckfb": sample(grid, fb_wave),
            "out": sample(grid, out_wave),
            "ctrl": np.full_like(grid, 0.2),
            "supply": supply}, refs


def test_loop_figures_known_settling():
    cycles = 60
    arm = 10 * PERIOD
    errors = np.zeros(cycles)
    settle = np.arange(cycles - 10)
    errors[10:] = 600 * PS * 0.8 ** settle + 3 * PS
    table, refs = loop_table(errors, 300 * PS, 2e-3, cycles)
    results, _ = loop.figures(table, VDD, FREF, arm + PERIOD / 2)

    assert results["start_error_ps"] == pytest.approx(600 + 3, abs=0.5)
    # 0.8**n * 600 ps stays within 10 ps of the tail mean from n = 19 on
    expected = cycles - 10 - np.flatnonzero(600 * 0.8 ** settle <= 10)[0] + 1
    assert abs(results["locked_cycles"] - expected) <= 1
    assert results["static_error_ps"] == pytest.approx(3 + 1, abs=1.5)
    assert results["power_mw"] == pytest.approx(2.4, rel=1e-3)
    assert results["tree_delay_ps"] == pytest.approx(300, abs=0.5)
    assert results["edge_fault_cycles"] == 0


def test_loop_figures_sign_of_a_lead():
    cycles = 40
    errors = np.full(cycles, -45 * PS)
    table, _ = loop_table(errors, 300 * PS, 1e-3, cycles)
    results, (_, measured) = loop.figures(table, VDD, FREF, 5 * PERIOD)
    assert np.allclose(measured, -45 * PS, atol=0.5 * PS)
    assert results["static_error_ps"] == pytest.approx(45, abs=0.5)
    assert results["locked_cycles"] == len(measured)


# a 70-cycle run armed at cycle 0: settling from 600 ps, then 3 ps and 5 ps in turn from cycle 6
LOCK_CYCLES = 70
LOCK_START = 6


def locking_errors():
    errors = np.empty(LOCK_CYCLES)
    errors[:LOCK_START] = [600, 300, 150, 80, 40, 20]
    errors[LOCK_START:] = 4 + (-1.0) ** np.arange(LOCK_CYCLES - LOCK_START)
    return errors * PS


def lock_figures(**faults):
    table, refs = loop_table(locking_errors(), 300 * PS, 2e-3, LOCK_CYCLES, **faults)
    return loop.figures(table, VDD, FREF, refs[0] - PERIOD / 4)


def test_loop_figures_clean_lock_counts_exactly():
    results, (ref_times, errors) = lock_figures()
    assert ref_times.size == LOCK_CYCLES
    assert results["start_error_ps"] == pytest.approx(600, abs=0.1)
    assert results["locked_cycles"] == LOCK_CYCLES - LOCK_START
    assert results["static_error_ps"] == pytest.approx(4.0, abs=0.05)
    assert results["edge_fault_cycles"] == 0
    # 3 and 5 ps in turn: every step between cycles is 2 ps
    assert results["cycle_scatter_ps"] == pytest.approx(2.0, abs=0.05)
    assert results["largest_jump_ps"] == pytest.approx(2.0, abs=0.05)


def test_loop_figures_cycle_scatter_of_a_single_jump():
    # a 6 ps jump and its return within a steady drift of 0.2 ps a cycle
    cycles = 30
    errors = 2 + 0.2 * np.arange(cycles)
    errors[-10] += 6
    table, refs = loop_table(errors * PS, 300 * PS, 2e-3, cycles)
    results, _ = loop.figures(table, VDD, FREF, refs[0] - PERIOD / 4)
    assert results["locked_cycles"] == cycles
    assert results["largest_jump_ps"] == pytest.approx(6.2, abs=0.05)
    # 19 steps from the final 20 cycles: 17 of 0.2 ps, one of +6.2 ps and one of -5.8 ps
    assert results["cycle_scatter_ps"] == pytest.approx(1.945, abs=0.05)


def test_loop_figures_power_over_the_locked_cycles_only():
    # 4 mA while settling, 2 mA from a quarter period before the first locked cycle
    refs = PERIOD * (1 + np.arange(LOCK_CYCLES))
    step = (refs[LOCK_START] - PERIOD / 4, 2e-3)
    table, _ = loop_table(locking_errors(), 300 * PS, 4e-3, LOCK_CYCLES, current_step=step)
    results, _ = loop.figures(table, VDD, FREF, refs[0] - PERIOD / 4)
    assert results["locked_cycles"] == LOCK_CYCLES - LOCK_START
    assert results["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_loop_figures_feedback_that_stops_is_no_lock():
    # ck_fb stops after cycle 35 of 70. pairing only the cycles that have an edge counts 29 here
    kept = np.arange(LOCK_CYCLES) < 35
    results, (_, errors) = lock_figures(fb_kept=kept)
    assert results["locked_cycles"] == 0
    assert results["edge_fault_cycles"] == LOCK_CYCLES - 35
    assert np.all(np.isnan(errors[35:]))
    assert "static_error_ps" not in results
    assert "power_mw" not in results


@pytest.mark.parametrize("missing", [30, 50])
def test_loop_figures_one_missing_feedback_edge_ends_the_run(missing):
    kept = np.arange(LOCK_CYCLES) != missing
    results, _ = lock_figures(fb_kept=kept)
    assert results["locked_cycles"] == LOCK_CYCLES - missing - 1
    assert results["edge_fault_cycles"] == 1
    assert results["static_error_ps"] == pytest.approx(4.0, abs=0.1)


def test_loop_figures_glitch_on_dll_out_ends_the_run():
    refs = PERIOD * (1 + np.arange(LOCK_CYCLES))
    # a 100 ps pulse a quarter period after the dll_out edge of cycle 40
    glitch = refs[40] + locking_errors()[40] - 300 * PS + PERIOD / 4
    results, _ = lock_figures(glitches=[glitch])
    assert results["locked_cycles"] == LOCK_CYCLES - 41
    assert results["edge_fault_cycles"] == 1


@pytest.mark.parametrize("missing, glitched", [(30, 55), (55, 30)])
def test_loop_figures_later_fault_sets_the_count_in_either_order(missing, glitched):
    refs = PERIOD * (1 + np.arange(LOCK_CYCLES))
    glitch = refs[glitched] + locking_errors()[glitched] - 300 * PS + PERIOD / 4
    results, _ = lock_figures(fb_kept=np.arange(LOCK_CYCLES) != missing, glitches=[glitch])
    assert results["locked_cycles"] == LOCK_CYCLES - 56
    assert results["edge_fault_cycles"] == 2


def test_loop_figures_fault_in_the_last_cycle_leaves_no_lock():
    results, _ = lock_figures(fb_kept=np.arange(LOCK_CYCLES) != LOCK_CYCLES - 1)
    assert results["locked_cycles"] == 0


@pytest.mark.parametrize("column, garble, message", [
    ("out", lambda values: values[:-3], "samples"),
    ("supply", lambda values: np.where(np.arange(values.size) == values.size - 5, np.nan, values),
     "not finite"),
    ("time", lambda values: values[::-1].copy(), "decreases"),
])
def test_loop_figures_garbled_column_fails(column, garble, message):
    table, _ = loop_table(locking_errors(), 300 * PS, 2e-3, LOCK_CYCLES)
    table[column] = garble(table[column])
    with pytest.raises(ValueError, match=message):
        loop.figures(table, VDD, FREF, 0.0)


RAMP_LAG = 180 * PS


def level_volts(level):
    fraction, volts = level
    return fraction * VDD + volts


def vcsdl_table(gain, offset, lost=lambda volts, ramp: False, high_time=None, history=0.0):
    """A delay line whose ramp started at each ck_int edge gives dll_out offset + gain * vctrl
    later, vctrl taken at the middle of the ramp; lost(volts, ramp) drops a ramp's edge.

    ck_int follows ck_ref by RAMP_LAG, and by half a period more with Select low. The first
    ramp after each change of vctrl keeps the share history of the delay before the change.
    """
    high_time = PERIOD / 2 if high_time is None else high_time
    steps, toggle, stop = vcsdl.schedule(FREF, RAMP_LAG)
    times = [step[0] for step in steps]

    def control(when):
        index = np.searchsorted(times, when, side="right") - 1
        return level_volts(steps[index][1]) if index >= 0 else level_volts(vcsdl.LEVELS[0])

    refs = vcsdl.REFERENCE_DELAY + PERIOD * np.arange(0, int(stop / PERIOD) - 1)
    ramps, edges, missed = [], [], []
    for ref in refs:
        for shift, select in ((0.0, 1), (PERIOD / 2, 0)):
            start = ref + RAMP_LAG + shift
            index = np.searchsorted(times, start + vcsdl.RESET_ALLOWANCE, side="right") - 1
            current = steps[index][2] if index >= 0 else 1
            if current != select or (select == 0 and start < toggle + PERIOD):
                continue
            ramps.append(start)
            volts = control(start + PERIOD / 2)
            memory = history * gain * (control(start - PERIOD / 2) - volts)
            if not lost(volts, len(ramps) - 1):
                edges.append(start + offset + gain * volts + memory)
            else:
                missed.append(len(ramps) - 1)
    edges = [edge for edge in edges if edge < stop - PERIOD]

    ctrl_t, ctrl_v = [0.0], [level_volts(vcsdl.LEVELS[0])]
    for when, level, *_ in steps:
        ctrl_t += [when, when + 1 * PS]
        ctrl_v += [ctrl_v[-1], level_volts(level)]
    # hitdet's miss: high from 1 ns after the end of a ramp without its edge to 1 ns after the next
    miss_t, miss_v = [0.0], [0.0]
    for index in missed:
        if index + 2 < len(ramps):
            begin, finish = ramps[index + 1] + 1 * NS, ramps[index + 2] + 1 * NS
            miss_t += [begin, begin + 1 * PS, finish, finish + 1 * PS]
            miss_v += [0.0, VDD, VDD, 0.0]
    miss_t.append(stop)
    miss_v.append(0.0)
    grid = np.unique(np.concatenate([np.linspace(0, stop, 40000), square(refs, PERIOD / 2, stop)[0],
                                     square(ramps, PERIOD / 2, stop)[0],
                                     square(edges, high_time, stop)[0]]))
    table = {"time": grid,
             "ckref": sample(grid, square(refs, PERIOD / 2, stop)),
             "ckint": sample(grid, square(ramps, PERIOD / 2, stop)),
             "out": sample(grid, square(edges, high_time, stop)),
             "ctrl": np.interp(grid, ctrl_t, ctrl_v),
             "miss": np.interp(grid, *merge_points(miss_t, miss_v)),
             "high": np.full_like(grid, 0.40 * VDD),
             "low": np.full_like(grid, 0.08 * VDD)}
    return table, steps, toggle, ramps


def merge_points(times, values):
    order = np.argsort(times, kind="stable")
    return np.array(times)[order], np.array(values)[order]


GAIN = 4.8 * NS
OFFSET = 0.9 * NS


def test_vcsdl_figures_known_gain():
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET)
    results, curves, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    span = GAIN * 0.32 * VDD / PERIOD
    assert results["range_high_tref"] == pytest.approx(span, rel=0.01)
    assert results["range_low_tref"] == pytest.approx(span, rel=0.01)
    assert results["gain_high_ns_per_v"] == pytest.approx(4.8, rel=0.01)
    # two spans of 0.737 T half a period apart overlap by 0.237 T at each junction
    assert results["overlap_deg"] == pytest.approx((span - 0.5) * 360, abs=1.0)
    assert results["lost_steps_high"] == 0
    assert results["lost_steps_low"] == 0
    assert results["miss_disagreements"] == 0
    assert failures == []
    control, delay = curves["low"]
    assert np.all(np.diff(delay) > 0)
    assert control[0] == pytest.approx(0.08 * VDD - vcsdl.OVERSHOOT, abs=1e-3)
    assert control[-1] == pytest.approx(0.40 * VDD + vcsdl.OVERSHOOT, abs=1e-3)


def test_vcsdl_delay_is_read_on_the_last_ramp_of_a_step():
    # a first ramp that keeps a tenth of the step would take a twentieth off the mean of two
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, history=0.1)
    results, curves, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["gain_high_ns_per_v"] == pytest.approx(4.8, rel=0.005)
    assert results["range_low_tref"] == pytest.approx(GAIN * 0.32 * VDD / PERIOD, rel=0.005)


def test_vcsdl_figures_lost_top_counts_the_widened_window():
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, lost=lambda volts, ramp: volts > 0.43)
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["lost_steps_high"] == 2
    assert results["lost_steps_low"] == 2
    assert results["range_high_tref"] == pytest.approx(GAIN * (0.35 - 0.08) * VDD / PERIOD, rel=0.01)


def test_vcsdl_figures_lost_beyond_vh_only_keeps_the_range():
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, lost=lambda volts, ramp: volts > 0.485)
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["lost_steps_high"] == 1
    assert results["lost_steps_low"] == 1
    assert results["range_low_tref"] == pytest.approx(GAIN * 0.32 * VDD / PERIOD, rel=0.01)


def one_ramp_of_step(level, select, which):
    """Ramp index of one of the ramps that run wholly inside the step at level in a polarity."""
    table, steps, _, ramps = vcsdl_table(GAIN, OFFSET)
    for index, (when, step_level, sel, sweep) in enumerate(steps):
        if step_level == level and sel == select and sweep:
            end = steps[index + 1][0]
            inside = [number for number in range(len(ramps) - 1)
                      if ramps[number] >= when - vcsdl.RESET_ALLOWANCE
                      and ramps[number + 1] <= end]
            return inside[which]
    raise AssertionError("no such step")


@pytest.mark.parametrize("which", [0, -1])
def test_vcsdl_one_missing_edge_loses_its_step(which):
    missing = one_ramp_of_step((0.24, 0), 1, which)
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, lost=lambda volts, ramp: ramp == missing)
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["lost_steps_high"] == 1
    assert results["lost_steps_low"] == 0
    assert results["miss_disagreements"] == 0
    # the span now ends at the last working step below the lost one
    assert results["range_high_tref"] == pytest.approx(GAIN * (0.18 - 0.08) * VDD / PERIOD, rel=0.01)


def test_vcsdl_polarity_without_edges_has_no_range():
    # Select low loses every ramp: its range and the overlap are not given, Select high's are
    table, steps, toggle, ramps = vcsdl_table(GAIN, OFFSET)
    low_ramps = {number for number, start in enumerate(ramps) if start > toggle + PERIOD}
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, lost=lambda volts, ramp: ramp in low_ramps)
    results, curves, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert len(failures) == 1 and "Select 0" in failures[0]
    assert "range_low_tref" not in results and "overlap_deg" not in results
    assert results["lost_steps_low"] == len(vcsdl.LEVELS)
    assert results["range_high_tref"] == pytest.approx(GAIN * 0.32 * VDD / PERIOD, rel=0.01)
    assert list(curves) == ["high"]


def test_vcsdl_toggle_shortest_phase_known_clock():
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, high_time=0.3 * PERIOD)
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["toggle_shortest_phase_tref"] == pytest.approx(0.3, abs=0.01)
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, high_time=0.7 * PERIOD)
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["toggle_shortest_phase_tref"] == pytest.approx(0.3, abs=0.01)


def test_vcsdl_ramp_boundary_known_phases():
    starts = PERIOD * np.arange(10)
    edges = starts[:-1] + np.tile([0.3, 0.6, 0.9], 3)[:9] * PERIOD
    assert vcsdl.ramp_boundary(starts, edges, PERIOD) == pytest.approx(0.1 * PERIOD, abs=1 * PS)
    # an edge a whole ramp late belongs to the ramp before: ramp 2's edge at 3.05 T
    owned = vcsdl.step_edges(starts, [1.35 * PERIOD, 3.05 * PERIOD], 1 * PERIOD, 4 * PERIOD,
                             0.1 * PERIOD)
    assert [found.size for _, _, found in owned] == [1, 1, 0]


def test_vcsdl_ramp_boundary_without_a_gap_fails():
    starts = PERIOD * np.arange(12)
    edges = starts[:-1] + np.linspace(0.02, 0.98, 11) * PERIOD
    with pytest.raises(ValueError):
        vcsdl.ramp_boundary(starts, edges, PERIOD)
    with pytest.raises(ValueError):
        vcsdl.ramp_boundary(starts, edges[:1], PERIOD)


def test_vcsdl_figures_garbled_control_fails():
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET)
    table["ctrl"] = table["ctrl"][::-1].copy()
    results, curves, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert failures == [f"delay is not monotonic in vctrl with Select {select}" for select in (1, 0)]
    assert curves == {} and "range_high_tref" not in results


def test_vcsdl_one_polarity_not_monotonic_keeps_the_other():
    # the first ramp of each step keeps all of the delay before it, so a late last ramp at vl in
    # Select high comes after the one at 0.13 vdd; Select low, going down, stays monotonic
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET)
    times = table["time"]
    first, second = [step[0] for step in steps[1:3]]
    edges = measure.crossings(times, table["out"], VDD / 2, "rise")
    late = edges[(edges > first) & (edges < second)][-1]
    shift = (times >= late - 1 * PS) & (times < late + 0.2 * PERIOD)
    table["out"] = np.where(shift, 0.0, table["out"])
    table["out"] = np.where((times >= late + 0.2 * PERIOD) & (times < late + 0.2 * PERIOD + PERIOD / 2),
                            VDD, table["out"])
    results, curves, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert failures == ["delay is not monotonic in vctrl with Select 1"]
    assert "low" in curves and "high" not in curves
    assert results["range_low_tref"] == pytest.approx(GAIN * 0.32 * VDD / PERIOD, rel=0.02)


def test_vcsdl_figures_missing_ck_int_fails():
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET)
    del table["ckint"]
    with pytest.raises(KeyError):
        vcsdl.figures(table, steps, toggle, FREF, VDD)


def test_vcsdl_miss_that_disagrees_is_counted():
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET, lost=lambda volts, ramp: volts > 0.43)
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["miss_disagreements"] == 0
    # a miss stuck low disagrees with the two lost steps of each polarity, two ramps each
    table["miss"] = np.zeros_like(table["miss"])
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["miss_disagreements"] == 8
    # and stuck high with every other ramp
    table["miss"] = np.full_like(table["miss"], VDD)
    results, _, failures = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["miss_disagreements"] == 2 * 2 * len(vcsdl.LEVELS) - 8


def test_delay_path_subset_of_the_top_level():
    ports, text = decks.top_subset("delay_path", vcsdl.DELAY_PATH)
    assert ports[:3] == ["ck_ref", "dll_out", "code0"]
    assert "band" in ports and "vctrl" in ports and ports[-1] == "vss"
    assert "ck_fb" not in ports and "up" not in text
    assert "xw_ramp1 ramp1 vss cparasitic" in text
    assert "xwinhi" not in text and "xcp " not in text
    ports, text = decks.top_subset("search_path", vcsdl.SEARCH_PATH, ["ck_int", "cmp_amp"])
    assert ports[-2:] == ["ck_int", "cmp_amp"] and "clk_logic" in ports and "ck_fb" not in ports
    assert "xsaw2" not in text and "xog" not in text and "xlock" not in text and "xhit" not in text


def test_leaf_subset_copies_the_listed_instances(tmp_path):
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt other a b\nxkeep a b cell\n.ends\n"
                    ".subckt flops d clk q vdd vss\n* comment\nxinv clkb clk vdd vss inv\n"
                    "xflop q clkb d\n+ vdd vss dff\nxdrop q vss cap\n.ends flops\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {leaf}\n")
    text = decks.leaf_subset(netlist, "flops", "part", ["xinv", "xflop"], ["d", "clk", "q", "vdd", "vss"])
    assert text.splitlines() == [".subckt part d clk q vdd vss", "xinv clkb clk vdd vss inv",
                                 "xflop q clkb d vdd vss dff", ".ends part"]
    with pytest.raises(RuntimeError):
        decks.leaf_subset(netlist, "flops", "part", ["xnokit"], ["d"])
    with pytest.raises(RuntimeError):
        decks.leaf_subset(netlist, "nokit", "part", ["xinv"], ["d"])
    with pytest.raises(RuntimeError):
        decks.leaf_subset(tmp_path / "missing.spice", "flops", "part", ["xinv"], ["d"])


def test_leaves_hold_the_hit_path_of_the_search():
    spice = Path(__file__).parent.parent / "spice"
    text = decks.leaf_subset(spice / "lockdet.spice", "lockdet", "hit_synchroniser",
                             vcsdl.SYNCHRONISER, ["ref", "hit", "hit_s", "vdd", "vss"])
    assert "xhit2 hit_s sync_clock hit_meta" in text and "xearly" not in text
    text = decks.leaf_subset(spice / "hitdet.spice", "hitdet", "hit_path", vcsdl.HIT_PATH,
                             ["cmp", "ck_int", "code_chg", "hit", "vdd", "vss"])
    assert "xsample hit ck_sample captured" in text and "xmissout" not in text


def test_leaves_hold_the_miss_path_of_the_sweep():
    spice = Path(__file__).parent.parent / "spice"
    text = decks.leaf_subset(spice / "hitdet.spice", "hitdet", "miss_path", vcsdl.MISS_PATH,
                             ["rise", "ck_int", "miss", "vdd", "vss"])
    assert "xmissout miss ck_sample crossed_b" in text and "xdelaybuf ck_sample ck_late" in text
    assert "xcapture" not in text and "code_chg" not in text and " cmp " not in text
    ports, text = decks.top_subset("delay_path", vcsdl.DELAY_PATH, ["ck_int", "vout_rise"])
    assert ports[-2:] == ["ck_int", "vout_rise"] and "xhit" not in text and "code_chg" not in ports
    assert "xw_vout_rise vout_rise vss cparasitic" in text and "xw_miss" not in text


def test_registers_that_drive_no_kept_block_are_left_out():
    lines = vcsdl.driven_registers(decks.registers(5, 1, 4, [(0, 1), (2e-9, 0)], [(0, 0)],
                                                   [(0, 0)]), ["code0", "code2", "sel", "rst"])
    text = "\n".join(lines)
    assert lines[0].startswith("*")
    assert "xreg_code0 code0 vddb 0 sg13g2_tiehi" in text and "xreg_code2 code2" in text
    assert "vsrc_sel src_sel" in text and "xreg_rst rst src_rst" in text
    assert "xreg_code1" not in text and "xreg_pd_en" not in text and "xreg_preset" not in text
    assert len(lines) == 5
    assert vcsdl.driven_registers(["xreg_code0 code0 vddb 0 sg13g2_tiehi"], []) == []


def test_bridge_keeps_the_buffers_that_something_reads():
    fragment = ["* control logic in Icarus through d_cosim",
                "xlogic_load_clk_logic logic_in_clk_logic clk_logic vddb 0 sg13g2_buf_1",
                "xlogic_load_max_s logic_in_max_s max_s vddb 0 sg13g2_buf_1",
                "alogic_adc [logic_in_clk_logic logic_in_max_s] [a b] logic_adc",
                "xlogic_drive_code0 code0 logic_out_code0 vddb 0 sg13g2_buf_1",
                "xlogic_drive_duty0 duty0 logic_out_duty0 vddb 0 sg13g2_buf_1",
                "xlogic_drive_pd_en pd_en logic_out_pd_en vddb 0 sg13g2_buf_1"]
    kept = vcsdl.bridge_lines(fragment, {"code0", "pd_en"})
    assert kept == [fragment[0], fragment[1], fragment[3], fragment[4], fragment[6]]
    assert vcsdl.bridge_lines(fragment[4:6], set()) == []


def test_polmux_start_sets_both_retiming_flops():
    text = vcsdl.polmux_start("xdut")
    assert text == "v(xdut.xmux.xselr.net5)={vdd} v(xdut.xmux.xselq.net5)={vdd}"


def test_ramp_lag_known_answer():
    time = np.linspace(0, 20 * PERIOD, 40001)
    refs = PERIOD * np.arange(20)
    table = {"time": time, "v(ck_ref)": sample(time, square(refs, PERIOD / 2, 20 * PERIOD)),
             "v(ck_int)": sample(time, square(refs + 170 * PS, PERIOD / 2, 20 * PERIOD))}
    assert vcsdl.ramp_lag(table, VDD, PERIOD) == pytest.approx(170 * PS, abs=2 * PS)
    # ck_int half a period late is the other polarity, not a lag
    table["v(ck_int)"] = sample(time, square(refs + PERIOD / 2, PERIOD / 2, 20 * PERIOD))
    with pytest.raises(ValueError):
        vcsdl.ramp_lag(table, VDD, PERIOD)
    table["v(ck_int)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        vcsdl.ramp_lag(table, VDD, PERIOD)


def test_vcsdl_steps_start_inside_the_reset_of_a_ramp():
    steps, toggle, stop = vcsdl.schedule(FREF, RAMP_LAG)
    for when, _, select, _ in steps:
        edge = vcsdl.REFERENCE_DELAY + (0 if select else PERIOD / 2) + RAMP_LAG
        assert (when - edge) % PERIOD == pytest.approx(vcsdl.CHANGE_AFTER, abs=0.1 * PS)
    assert stop > steps[-1][0] + PERIOD


def test_vcsdl_sweep_out_of_step_with_the_ramps_fails():
    # ramps a quarter period later than the schedule expects straddle every step
    table, steps, toggle, _ = vcsdl_table(GAIN, OFFSET)
    shifted = [(when - PERIOD / 4, *rest) for when, *rest in steps]
    with pytest.raises(ValueError):
        vcsdl.figures(table, shifted, toggle, FREF, VDD)


def test_delay_path_subset_refuses_what_the_top_level_lacks():
    with pytest.raises(RuntimeError):
        decks.top_subset("delay_path", vcsdl.DELAY_PATH + ["xnokit"])
    with pytest.raises(RuntimeError):
        decks.top_subset("delay_path", vcsdl.DELAY_PATH, ["up"])


def test_searched_code_read_when_the_detector_arms():
    time = np.linspace(0, 100 * NS, 1001)
    table = {"time": time}
    for index, level in enumerate([1, 0, 1, 1, 0]):
        table[f"v(code{index})"] = np.where(time > 50 * NS, level * VDD, 0.0)
    table["v(band)"] = np.full_like(time, VDD)
    table["v(status2)"] = np.zeros_like(time)
    table["v(pd_en)"] = np.where(time > 60 * NS, VDD, 0.0)
    assert vcsdl.searched_code(table, VDD) == (13, 1, 0)
    table["v(pd_en)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        vcsdl.searched_code(table, VDD)
    table["v(pd_en)"] = np.where(time > 60 * NS, VDD, 0.0)
    table["v(band)"] = np.full_like(time, VDD / 2)
    with pytest.raises(ValueError):
        vcsdl.searched_code(table, VDD)


def test_vcsdl_ramp_boundary_takes_the_widest_gap_inside_or_across_the_period():
    starts = PERIOD * np.arange(9)
    inside = starts[:-1] + np.tile([0.1, 0.2, 0.7, 0.8], 2) * PERIOD
    assert vcsdl.ramp_boundary(starts, inside, PERIOD) == pytest.approx(0.45 * PERIOD, abs=1 * PS)
    across = starts[:-1] + np.tile([0.3, 0.4, 0.5, 0.6], 2) * PERIOD
    assert vcsdl.ramp_boundary(starts, across, PERIOD) == pytest.approx(0.95 * PERIOD, abs=1 * PS)


def test_searched_code_refuses_a_detector_armed_twice():
    time = np.linspace(0, 100 * NS, 1001)
    table = {"time": time, "v(band)": np.zeros_like(time), "v(status2)": np.zeros_like(time)}
    for index in range(5):
        table[f"v(code{index})"] = np.zeros_like(time)
    table["v(pd_en)"] = np.where((time > 40 * NS) & (time < 50 * NS) | (time > 70 * NS), VDD, 0.0)
    with pytest.raises(ValueError):
        vcsdl.searched_code(table, VDD)


# closed loop: reference clock, tree replica, step response and the model's runs

def clock_rises(points_line, vdd=VDD):
    numbers = points_line.split("pwl(")[1].rstrip(")").replace("{vdd}", str(vdd)).split()
    values = np.array(numbers, dtype=float).reshape(-1, 2)
    return measure.crossings(values[:, 0], values[:, 1], vdd / 2, "rise")


def test_reference_clock_steps_every_later_edge_by_the_step():
    step_at = 10.3 * NS
    lines = loop.reference_clock(FREF, 20 * NS, step_at)
    rises = clock_rises(lines[1])
    plain = 1 * NS + PERIOD * np.arange(rises.size) + 20 * PS
    later = plain >= step_at
    assert rises[~later] == pytest.approx(plain[~later], abs=0.01 * PS)
    assert rises[later] == pytest.approx(plain[later] + 250 * PS, abs=0.01 * PS)
    assert np.count_nonzero(~later) == 4
    assert lines[2].split()[-1] == "50"


def test_reference_clock_without_a_step_is_periodic():
    rises = clock_rises(loop.reference_clock(FREF, 20 * NS)[1])
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, PERIOD), abs=0.01 * PS)


def tree_table(delays, missing=None):
    nodes = [f"tree{index}" for index in range(len(delays) - 1)] + ["ck_fb"]
    grid = np.linspace(0, 10 * NS, 20001)
    table = {"time": grid, "v(dll_out)": np.clip((grid - 1 * NS) / (20 * PS), 0, 1) * VDD}
    for node, delay in zip(nodes, delays):
        wave = np.clip((grid - 1 * NS - delay) / (20 * PS), 0, 1) * VDD
        table[f"v({node})"] = np.zeros_like(grid) if node == missing else wave
    return table, nodes


def test_tree_delays_known_chain():
    expected = 90 * PS * np.arange(1, 6)
    table, nodes = tree_table(expected)
    assert loop.tree_delays(table, nodes, VDD) == pytest.approx(expected, abs=0.1 * PS)


def test_tree_delays_missing_edge_fails():
    table, nodes = tree_table(90 * PS * np.arange(1, 6), missing="tree2")
    with pytest.raises(loop.LoopError, match="tree2 rose 0 times"):
        loop.tree_delays(table, nodes, VDD)


def test_replica_deck_drives_the_chosen_chain_from_og_into_the_loads_of_ck_fb(tmp_path):
    class Setup:
        folder = tmp_path

        def includes(self):
            return [".include header", ".include cells", ".include leaves", ".include top"]

    text = loop.replica_deck(Setup(), 7)
    lines = text.splitlines()
    assert ".include leaves" in lines and ".include top" not in lines
    assert "xog rise 0 rst dll_out vddb 0 og" in lines
    stages = [line for line in lines if line.startswith("xtb")]
    assert len(stages) == 7 and stages[-1].split()[1] == "ck_fb"
    subset = (tmp_path / "feedback_load.spice").read_text()
    assert "ckbuf" in subset and "lockdet" in subset
    ports = subset.splitlines()[0].split()[2:]
    nets = dict(zip(ports, [line for line in lines if line.startswith("xfeedback")][0].split()[1:]))
    assert nets["ck_fb"] == "ck_fb" and nets["vdd"] == "vddb"
    assert all(nets[port] == "0" for port in ("ck_ref", "clk_logic", "hit", "max", "min", "miss"))
    # the detector's outputs are left to themselves, never tied to a rail
    assert all(nets[port] == f"load_{port}" for port in ("early", "late", "hit_s", "max_s"))


def test_start_level_reads_vctrl_at_the_last_ck_int_edge_before_the_arming_cycle():
    grid = np.linspace(0, 8 * NS, 8001)
    ck_int = square([1.25 * NS, 3.75 * NS, 6.25 * NS], 1.25 * NS, 8 * NS)
    table = {"time": grid, "v(xdut.ck_int)": sample(grid, ck_int),
             "ctrl": 0.150 + 0.001 * grid / NS}
    assert loop.start_level(table, VDD, 6.5 * NS) == pytest.approx(0.15625, abs=2e-5)
    assert loop.start_level(table, VDD, 6.0 * NS) == pytest.approx(0.15375, abs=2e-5)
    with pytest.raises(loop.LoopError, match="no ck_int edge"):
        loop.start_level(table, VDD, 1.0 * NS)
    with pytest.raises(KeyError):
        loop.start_level({"time": grid, "ctrl": table["ctrl"]}, VDD, 6.5 * NS)


def test_choose_stages_lands_nearest_the_target():
    delays = 100 * PS * np.arange(1, 41)
    # the line gives 2000 ps: 1100 ps more wraps to 600 ps late, 2400 ps more to 600 ps early
    stages, error = loop.choose_stages(2000 * PS, delays, PERIOD, 600 * PS)
    assert stages == 11
    assert error == pytest.approx(600 * PS)
    stages, error = loop.choose_stages(2000 * PS, delays, PERIOD, -600 * PS)
    assert stages == 24
    assert error == pytest.approx(-600 * PS)


def test_wrapped_keeps_the_sign_of_a_short_error():
    assert loop.wrapped(2600 * PS, PERIOD) == pytest.approx(100 * PS)
    assert loop.wrapped(2400 * PS, PERIOD) == pytest.approx(-100 * PS)


def step_cycles(response, before=6, baseline=3 * PS):
    ref = PERIOD * np.arange(before + len(response))
    errors = np.concatenate((np.full(before, baseline), np.asarray(response) + baseline))
    return ref, errors, ref[before] - PERIOD / 4


def test_step_response_takes_the_baseline_off():
    response = [-250 * PS, -250 * PS, 30 * PS, 20 * PS, 10 * PS]
    ref, errors, step_at = step_cycles(response)
    assert loop.step_response(ref, errors, step_at, 5) == pytest.approx(response, abs=1e-18)


def test_step_response_with_a_missing_edge_fails():
    ref, errors, step_at = step_cycles([-250 * PS, 30 * PS, 20 * PS])
    errors[-2] = np.nan
    with pytest.raises(ValueError, match="missing or extra edge"):
        loop.step_response(ref, errors, step_at, 3)


def test_step_response_needs_its_cycles():
    ref, errors, step_at = step_cycles([-250 * PS, 30 * PS])
    with pytest.raises(ValueError, match="cycles after the step"):
        loop.step_response(ref, errors, step_at, 3)


@pytest.mark.parametrize("first, second", [(10, 60), (60, 10)])
def test_step_mismatch_takes_the_largest_gap_in_either_order(first, second):
    measured = np.array([-250, 40, 20, 10]) * PS
    modelled = measured.copy()
    modelled[1] += first * PS
    modelled[3] -= second * PS
    assert loop.step_mismatch(measured, modelled, 250 * PS) == pytest.approx(24.0)


def test_step_mismatch_of_unequal_lengths_fails():
    with pytest.raises(ValueError, match="responses of"):
        loop.step_mismatch(np.zeros(4), np.zeros(3), 250 * PS)
    with pytest.raises(ValueError, match="not finite"):
        loop.step_mismatch(np.array([0, np.nan]), np.zeros(2), 250 * PS)


def correction_case(first, slope):
    ref = PERIOD * np.arange(12)
    errors = first * 0.9 ** np.arange(12)
    time = np.linspace(-PERIOD, 13 * PERIOD, 200)
    return ref, errors, 0.2 + slope * time / PERIOD, time


def test_correction_sign_known_cases():
    # ck_fb 250 ps early needs a longer delay, so vctrl must rise
    assert loop.correction_sign(*correction_case(-250 * PS, 1e-3)) == 1
    assert loop.correction_sign(*correction_case(-250 * PS, -1e-3)) == 0
    assert loop.correction_sign(*correction_case(250 * PS, -1e-3)) == 1
    assert loop.correction_sign(*correction_case(250 * PS, 1e-3)) == 0


def test_correction_sign_needs_ten_whole_cycles():
    ref, errors, control, time = correction_case(-250 * PS, 1e-3)
    errors[4] = np.nan
    with pytest.raises(ValueError, match="single edges"):
        loop.correction_sign(ref, errors, control, time)


def test_logic_clock_faults_counts_a_missing_edge():
    refs = 1 * NS + PERIOD * np.arange(40)
    logic = refs[2::4]
    grid = np.linspace(0, 40 * PERIOD + 2 * NS, 40001)
    table = {"time": grid, "v(clk_logic)": sample(grid, square(logic, 2 * PERIOD, grid[-1]))}
    assert loop.logic_clock_faults(table, VDD, FREF, refs[0], refs[-1]) == 0
    table["v(clk_logic)"] = sample(grid, square(np.delete(logic, 4), 2 * PERIOD, grid[-1]))
    assert loop.logic_clock_faults(table, VDD, FREF, refs[0], refs[-1]) == 1


def test_logic_state_between_levels_fails():
    grid = np.linspace(0, 10 * NS, 11)
    table = {"time": grid, "v(sel)": np.full(11, 0.5 * VDD)}
    with pytest.raises(ValueError, match="between levels"):
        loop.level_at(table, "v(sel)", 5 * NS, VDD)


def settling_found(errors, armed_from=3):
    history = []
    for index, error in enumerate(errors):
        armed = index >= armed_from
        history.append({"time": index * PERIOD, "phase_error": error, "vctrl": 0.2, "sel": 1,
                        "code": 24, "band": 0, "pd_en": int(armed), "preset": int(not armed)})
    records = [{"cycle": index, "ref": 4 * index, "code": 24, "band": 0, "sel": 1 - (index == 2),
                "pd_en": 1, "preset": 0, "lock": 1} for index in range(len(errors) // 4)]
    return {"history": history, "records": records, "release_ref": 1}


def test_settling_figures_known_run():
    errors = [None, 100e-12, 100e-12] + list(700 * PS * 0.8 ** np.arange(40) - 2 * PS) + [None]
    results, measured, state = loop.settling_figures(settling_found(errors), FREF)
    assert results["start_error_ps"] == pytest.approx(698, abs=0.01)
    assert measured.size == 40
    expected = 40 - np.flatnonzero(700 * 0.8 ** np.arange(40) <= 10)[0] + 1
    assert abs(results["locked_cycles"] - expected) <= 1
    assert state["flips"] == 2
    assert state["code"] == 24


def test_settling_figures_missing_edge_ends_the_lock():
    errors = [None, None, None] + [5 * PS] * 30 + [None] + [5 * PS] * 6 + [None]
    results, _, _ = loop.settling_figures(settling_found(errors), FREF)
    assert results["locked_cycles"] == 6
    assert results["edge_fault_cycles"] == 1


def test_settling_results_missing_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no readable results"):
        loop.settling_results(tmp_path / "absent.json")


@pytest.fixture
def model_params():
    from model import params
    return params.load(Path(__file__).parent / "cases" / "model_params.toml")


def test_predicted_search_on_hand_worked_parameters(model_params):
    # 10 mV/ns a code reaches vref_amp (0.504 V) 150 ps before the reset from code 21 on at
    # 400 MHz: the window is 2500 - 150 + 50 - 150 = 2250 ps, and 21 * 10 mV/ns * 2.25 ns = 0.4725 V
    code, band = loop.predicted_search(model_params, FREF)
    window = PERIOD - 150e-12 + 50e-12 - 150e-12
    assert band == 0
    assert (code - 1) * 1e7 * window < 0.504 <= code * 1e7 * window


def test_matching_vctrl_gives_the_asked_error(model_params):
    from model import loop as model_loop

    state = {"code": 22, "band": 0, "sel": 1}
    tree = PERIOD - model_loop.line_delay(model_params, FREF, 22, 0, 0.15)
    for error in (-55 * PS, 40 * PS):
        vctrl = loop.matching_vctrl(model_params, FREF, tree, state, error)
        line = model_loop.line_delay(model_params, FREF, 22, 0, vctrl)
        assert loop.wrapped(line + tree, PERIOD) == pytest.approx(error, abs=0.01 * PS)
    # a longer delay needs a higher vctrl
    assert (loop.matching_vctrl(model_params, FREF, tree, state, 40 * PS)
            > loop.matching_vctrl(model_params, FREF, tree, state, -55 * PS))


def test_model_step_from_lock_returns_by_the_correction(model_params):
    # g = 0.12 with one cycle of latency: the stepped edge reaches ck_fb one cycle later, and
    # the error left is the correction made meanwhile, which then decays by 0.88 a cycle
    from model import loop as model_loop

    line = model_loop.line_delay(model_params, FREF, 22, 0, 0.15)
    state = {"code": 22, "band": 0, "sel": 1}
    response, errors = loop.model_step(model_params, FREF, PERIOD - line, state, 0.0, cycles=20)
    assert errors[0] == pytest.approx(0.0, abs=0.01 * PS)
    assert response[0] == pytest.approx(-250 * PS, abs=1 * PS)
    assert response[1] == pytest.approx(0.12 * 250 * PS, rel=0.02)
    assert response[2] == pytest.approx(0.88 * 0.12 * 250 * PS, rel=0.02)


def test_model_step_keeps_the_start_error(model_params):
    from model import loop as model_loop

    line = model_loop.line_delay(model_params, FREF, 22, 0, 0.15)
    state = {"code": 22, "band": 0, "sel": 1}
    _, errors = loop.model_step(model_params, FREF, PERIOD - line, state, 40 * PS, cycles=8)
    assert errors[0] == pytest.approx(40 * PS, abs=0.01 * PS)
    assert errors[1] == pytest.approx(40 * PS, abs=0.01 * PS)
    assert errors[2] == pytest.approx(0.88 * 40 * PS, rel=0.02)


def test_model_step_between_logic_cycles_only(model_params):
    with pytest.raises(ValueError, match="every fourth"):
        loop.model_step(model_params, FREF, 1 * NS, {"code": 22, "band": 0, "sel": 1}, 0.0,
                        before_cycles=10)


# tuning plot

def write_tuning(folder, text):
    folder.mkdir()
    (folder / "tuning.txt").write_text(text)
    return folder


def test_tuning_points_known_file(tmp_path):
    from jingle_ramp import plots
    folder = write_tuning(tmp_path / "typical", "select vctrl_v delay_s\nhigh 0.1 1.0e-9\n"
                          "high 0.2 1.5e-9\nlow 0.1 2.2e-9\nlow 0.2 2.7e-9\n")
    curves = plots.tuning_points(folder)
    assert curves["high"][0].tolist() == [0.1, 0.2]
    assert curves["low"][1] == pytest.approx([2.2e-9, 2.7e-9])
    plots.tuning([folder], tmp_path / "tuning.png", "known")
    assert (tmp_path / "tuning.png").stat().st_size > 0


def test_tuning_points_without_one_polarity(tmp_path):
    from jingle_ramp import plots
    folder = write_tuning(tmp_path / "slow", "select vctrl_v delay_s\nhigh 0.1 1e-9\nhigh 0.2 2e-9\n")
    assert list(plots.tuning_points(folder)) == ["high"]
    plots.tuning([folder], tmp_path / "tuning.png", "one polarity")


@pytest.mark.parametrize("text", ["", "select vctrl_v delay_s\n",
                                  "select vctrl_v delay_s\nhigh 0.1 1e-9\nlow 0.2 2e-9\n",
                                  "select vctrl_v delay_s\nhigh 0.1 1e-9\nhigh 0.2\nlow 0.1 1e-9\n"
                                  "low 0.2 2e-9\n",
                                  "vctrl_v delay_s\nhigh 0.1 1e-9\nhigh 0.2 2e-9\nlow 0.1 1e-9\n"])
def test_tuning_points_missing_or_garbled_fails(tmp_path, text):
    from jingle_ramp import plots
    with pytest.raises(ValueError):
        plots.tuning_points(write_tuning(tmp_path / "run", text))


class DeckSetup:
    corner = type("Corner", (), {"vdd": 1.14})

    def includes(self):
        return []


@pytest.mark.parametrize("probe", [False, True])
def test_loop_deck_saves_every_vector_it_writes(probe):
    state = {"code": 27, "band": 0, "sel": 1, "vctrl": 0.13}
    text, columns, nets = loop.deck(DeckSetup(), FREF, 8, 20 * NS, 15 * NS, False, state,
                                    probe=probe)
    lines = text.splitlines()
    saved = set(next(line for line in lines if line.startswith("save ")).split()[1:])
    written = nets + [line.split("=", 1)[1].strip().lstrip("-") for line in lines
                      if line.startswith("let ")]
    assert len(written) == len(columns) + len(nets)
    assert {vector.replace("i(vsup)", "vsup#branch") for vector in written} <= saved
    assert lines.index(next(line for line in lines if line.startswith("save "))) < lines.index("run")


@pytest.mark.parametrize("sel, level", [(1, "1.14"), (0, "0")])
def test_loop_deck_starts_select_flops_at_the_held_select(sel, level):
    state = {"code": 27, "band": 0, "sel": sel, "vctrl": 0.13}
    text, _, _ = loop.deck(DeckSetup(), FREF, 8, 20 * NS, 15 * NS, False, state)
    start = next(line for line in text.splitlines() if line.startswith(".ic v(vctrl)"))
    assert f"v(xdut.xmux.xselr.net5)={level} " in start + " "
    assert f"v(xdut.xmux.xselq.net5)={level} " in start + " "
    assert "v(vctrl)=0.13 " in start


def test_split_run_reads_exactly_the_step_cycles_it_needs():
    step_at, stop = loop.split_times(FREF)
    rises = loop.clock_edges(FREF, stop, step_at)
    whole = rises[rises + PERIOD / 2 <= stop]
    assert np.count_nonzero(whole >= step_at) == loop.CYCLES_AFTER_STEP
    armed = whole[whole >= loop.SPLIT_ARM_TIME]
    assert np.count_nonzero(armed < step_at) == loop.CYCLES_BEFORE_STEP
    assert whole[-1] + PERIOD / 2 < stop - PERIOD / 10


def test_loop_edge_fault_notes_count_each_net():
    cycles = 40
    kept = np.ones(cycles, dtype=bool)
    kept[[25, 31]] = False
    glitch = PERIOD * (1 + 12) - 300 * PS - PERIOD / 4
    table, refs = loop_table(np.full(cycles, 5 * PS), 300 * PS, 1e-3, cycles, fb_kept=kept,
                             glitches=[glitch])
    notes = loop.edge_fault_notes(table, VDD, FREF, refs[2] - PERIOD / 4, refs[-1])
    assert len(notes) == 1
    assert "3 cycles with a missing or extra edge" in notes[0]
    assert f"at {refs[12] * 1e9:.2f} ns" in notes[0]
    assert "ck_fb none in 2 and more than one in 0" in notes[0]
    assert "dll_out none in 2 and more than one in 1" in notes[0]


def test_loop_edge_fault_notes_name_a_silent_net():
    cycles = 20
    table, refs = loop_table(np.full(cycles, 5 * PS), 300 * PS, 1e-3, cycles,
                             fb_kept=np.zeros(cycles, dtype=bool))
    notes = loop.edge_fault_notes(table, VDD, FREF, refs[0] - PERIOD / 4, refs[-1])
    assert "19 cycles with a missing or extra edge" in notes[0]
    assert "ck_fb and dll_out rose nowhere in the run" in notes[0]


def test_loop_edge_fault_notes_quiet_when_every_cycle_is_whole():
    cycles = 20
    table, refs = loop_table(np.full(cycles, 5 * PS), 300 * PS, 1e-3, cycles)
    assert loop.edge_fault_notes(table, VDD, FREF, refs[0] - PERIOD / 4, refs[-1]) == []


def test_loop_edge_fault_notes_refuse_a_missing_column():
    cycles = 20
    table, refs = loop_table(np.full(cycles, 5 * PS), 300 * PS, 1e-3, cycles)
    del table["out"]
    with pytest.raises(ValueError, match="no column out"):
        loop.edge_fault_notes(table, VDD, FREF, refs[0] - PERIOD / 4, refs[-1])
