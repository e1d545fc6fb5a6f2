import numpy as np
import pytest

from jingle_ramp import loop, vcsdl

PS = 1e-12
NS = 1e-9
FREF = 400e6
PERIOD = 1 / FREF
VDD = 1.2


def square(rises, width, stop, edge=30 * PS):
    """A 0 to VDD clock with linear edges at the given rising times, sampled at its corners."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    order = np.argsort(times, kind="stable")
    return np.array(times)[order], np.array(values)[order]


def sample(grid, signal):
    return np.interp(grid, *signal)


def loop_table(errors, tree, current, stop_cycles):
    refs = PERIOD * (1 + np.arange(stop_cycles))
    stop = refs[-1] + PERIOD
    fbs = refs + np.asarray(errors)
    grid = np.unique(np.concatenate([np.linspace(0, stop, 20000),
                                     square(refs, PERIOD / 2, stop)[0],
                                     square(fbs, PERIOD / 2, stop)[0],
                                     square(fbs - tree, PERIOD / 2, stop)[0]]))
    return {"time": grid,
            "ckref": sample(grid, square(refs, PERIOD / 2, stop)),
            "ckfb": sample(grid, square(fbs, PERIOD / 2, stop)),
            "out": sample(grid, square(fbs - tree, PERIOD / 2, stop)),
            "ctrl": np.full_like(grid, 0.2),
            "supply": np.full_like(grid, current)}, refs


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


def test_loop_figures_sign_of_a_lead():
    cycles = 40
    errors = np.full(cycles, -45 * PS)
    table, _ = loop_table(errors, 300 * PS, 1e-3, cycles)
    results, (_, measured) = loop.figures(table, VDD, FREF, 5 * PERIOD)
    assert np.allclose(measured, -45 * PS, atol=0.5 * PS)
    assert results["static_error_ps"] == pytest.approx(45, abs=0.5)
    assert results["locked_cycles"] == len(measured)


def test_loop_figures_missing_column_fails():
    table, _ = loop_table(np.zeros(20), 300 * PS, 1e-3, 20)
    del table["out"]
    with pytest.raises(KeyError):
        loop.figures(table, VDD, FREF, 5 * PERIOD)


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
