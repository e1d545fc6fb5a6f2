import numpy as np
import pytest

from jingle_ramp import loop, vcsdl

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


def vcsdl_table(gain, offset, lost_above=None):
    """A delay line whose delay is offset + gain * vctrl, plus half a period with Select low."""
    steps, toggle, stop = vcsdl.schedule(FREF)
    edges = []
    grid_ctrl_t, grid_ctrl_v = [0.0], [vcsdl.LEVELS[0] * VDD]
    for index, (when, level, sel, _) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else stop
        volts = level * VDD
        grid_ctrl_t += [when, when + 1 * PS]
        grid_ctrl_v += [grid_ctrl_v[-1], volts]
        delay = offset + gain * volts + (0 if sel else PERIOD / 2)
        if lost_above is not None and volts > lost_above:
            continue
        first = np.ceil((when - delay) / PERIOD)
        for n in np.arange(first, np.floor((end - delay) / PERIOD) + 1):
            rise = n * PERIOD + delay
            if when + 0.3 * PERIOD < rise <= end and rise < stop - PERIOD:
                edges.append(rise)
    refs = PERIOD * np.arange(1, int(stop / PERIOD) - 1)
    grid = np.unique(np.concatenate([np.linspace(0, stop, 40000), square(refs, PERIOD / 2, stop)[0],
                                     square(edges, PERIOD / 2, stop)[0]]))
    table = {"time": grid,
             "ckref": sample(grid, square(refs, PERIOD / 2, stop)),
             "out": sample(grid, square(edges, PERIOD / 2, stop)),
             "ctrl": np.interp(grid, grid_ctrl_t, grid_ctrl_v),
             "high": np.full_like(grid, 0.40 * VDD),
             "low": np.full_like(grid, 0.08 * VDD)}
    return table, steps, toggle


def test_vcsdl_figures_known_gain():
    gain = 4.8 * NS
    table, steps, toggle = vcsdl_table(gain, 0.9 * NS)
    results, curves = vcsdl.figures(table, steps, toggle, FREF, VDD)
    span = gain * 0.32 * VDD / PERIOD
    assert results["range_high_tref"] == pytest.approx(span, rel=0.01)
    assert results["range_low_tref"] == pytest.approx(span, rel=0.01)
    assert results["gain_high_ns_per_v"] == pytest.approx(4.8, rel=0.01)
    # two spans of 0.737 T half a period apart overlap by 0.237 T at each junction
    assert results["overlap_deg"] == pytest.approx((span - 0.5) * 360, abs=1.0)
    assert results["lost_steps_high"] == 0
    control, delay = curves["low"]
    assert np.all(np.diff(delay) > 0)


def test_vcsdl_figures_lost_top_shortens_the_range():
    gain = 4.8 * NS
    table, steps, toggle = vcsdl_table(gain, 0.9 * NS, lost_above=0.43)
    results, _ = vcsdl.figures(table, steps, toggle, FREF, VDD)
    assert results["lost_steps_high"] == 2
    assert results["lost_steps_low"] == 2
    assert results["range_high_tref"] == pytest.approx(gain * (0.35 - 0.08) * VDD / PERIOD, rel=0.01)


def test_vcsdl_figures_garbled_control_fails():
    table, steps, toggle = vcsdl_table(4.8 * NS, 0.9 * NS)
    table["ctrl"] = table["ctrl"][::-1].copy()
    with pytest.raises(ValueError):
        vcsdl.figures(table, steps, toggle, FREF, VDD)
