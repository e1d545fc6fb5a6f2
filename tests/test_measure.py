from pathlib import Path

import numpy as np
import pytest

from sim.measure import (average_power, crossings, delays_after, edges_per_cycle, locked_cycles,
                                 phase_errors, polarity_overlap, read_table, shortest_phase,
                                 start_error, static_error, typical_lag, unwrap_delays, usable_span)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
PERIOD = 2.5 * NS


def clock(delay, cycles=8, edge=40 * PS, start=100 * PS):
    """A 400 MHz 0 to 1.2 V clock with linear edges, sampled on an uneven grid."""
    corners_t, corners_v = [0.0], [0.0]
    for n in range(cycles):
        base = start + delay + n * PERIOD
        corners_t += [base, base + edge, base + PERIOD / 2, base + PERIOD / 2 + edge]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    end = cycles * PERIOD + start + delay
    corners_t.append(end)
    corners_v.append(0.0)

    # extra samples keep every segment linear, so interpolation is exact
    rng = np.random.default_rng(7)
    time = np.unique(np.concatenate((corners_t, rng.uniform(0.0, end, 400))))
    return time, np.interp(time, corners_t, corners_v)


# read_table

def test_read_table_returns_requested_columns():
    table = read_table(CASES / "clocks_37ps.txt", ["i(vdd)", "v(ck_fb)"])
    assert set(table) == {"time", "i(vdd)", "v(ck_fb)"}
    assert table["time"].size == 50
    assert table["time"][2] == pytest.approx(137 * PS, abs=1e-18)
    assert table["v(ck_fb)"][2] == 0.0
    assert table["v(ck_fb)"][3] == pytest.approx(0.09)
    assert np.all(table["i(vdd)"] == -2e-3)


def test_read_table_missing_file():
    with pytest.raises(OSError):
        read_table(CASES / "no_such_file.txt", ["v(out)"])


@pytest.mark.parametrize("case, names, message", [
    ("clocks_37ps.txt", ["v(ck_ref)", "v(ck_out)"], "no column v\\(ck_out\\)"),
    ("no_header.txt", ["v(out)"], "no header"),
    ("time_not_first.txt", ["v(out)"], "expected 'time'"),
    ("word_in_row.txt", ["v(out)"], ":3: not a number"),
    ("short_row.txt", ["v(out)"], ":3: 2 fields"),
    ("decreasing_time.txt", ["v(out)"], "time decreases from 2e-10 to 1e-10"),
    ("narrow_rows.txt", ["v(out)"], ":2: 2 fields"),
    ("one_row.txt", ["v(out)"], "1 data rows"),
    ("header_only.txt", ["v(out)"], "0 data rows"),
    ("not_finite.txt", ["v(out)"], "not finite"),
    ("empty.txt", ["v(out)"], "empty"),
])
def test_read_table_rejects_bad_files(case, names, message):
    with pytest.raises(ValueError, match=message):
        read_table(CASES / case, names)


# crossings

def test_crossings_rising_edges():
    time, value = clock(0.0)
    expected = 120 * PS + np.arange(8) * PERIOD
    assert crossings(time, value, 0.6, "rise") == pytest.approx(expected, abs=1e-18)


def test_crossings_falling_edges():
    time, value = clock(0.0)
    expected = 1370 * PS + np.arange(8) * PERIOD
    assert crossings(time, value, 0.6, "fall") == pytest.approx(expected, abs=1e-18)


def test_crossings_interpolates_on_uneven_grid():
    time = np.array([0.0, 1.0, 3.0, 7.0, 8.0]) * NS
    value = 0.3 * (time / NS - 4.2)
    assert crossings(time, value, 0.0, "rise") == pytest.approx([4.2 * NS], abs=1e-18)
    assert crossings(time, -value, 0.0, "fall") == pytest.approx([4.2 * NS], abs=1e-18)
    assert crossings(time, value, 0.0, "fall").size == 0


def test_crossings_sample_at_level_counts_once():
    time = np.arange(7.0)
    value = np.array([0.0, 0.6, 1.2, 0.6, 0.0, 0.6, 0.6])
    assert list(crossings(time, value, 0.6, "rise")) == [1.0]
    assert list(crossings(time, value, 0.6, "fall")) == [3.0]


def test_crossings_touch_and_plateau():
    time = np.arange(7.0)
    touch = np.array([0.0, 0.6, 0.0, 0.6, 0.6, 1.2, 1.2])
    assert list(crossings(time, touch, 0.6, "rise")) == [3.0]
    assert list(crossings(time, touch, 0.6, "fall")) == []


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_rejects_unknown_edge(edge):
    time, value = clock(0.0)
    with pytest.raises(ValueError, match="edge"):
        crossings(time, value, 0.6, edge)


def test_crossings_rejects_bad_traces():
    with pytest.raises(ValueError, match="samples"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(ValueError, match="decreases"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")
    with pytest.raises(ValueError, match="at least two"):
        crossings([], [], 0.5, "rise")


# edges_per_cycle

def test_edges_per_cycle_counts_each_window():
    ref = np.array([10.0, 20.0, 30.0, 40.0])
    edges = [9.0, 19.0, 21.0, 39.0]
    assert list(edges_per_cycle(ref, edges, 10.0)) == [1, 2, 0, 1]


def test_edges_per_cycle_window_closed_at_its_start():
    ref = np.array([10.0, 20.0])
    assert list(edges_per_cycle(ref, [5.0, 25.0], 10.0)) == [1, 0]
    assert list(edges_per_cycle(ref, [15.0], 10.0)) == [0, 1]


@pytest.mark.parametrize("shift, expected", [(3.0, [1, 1, 1]), (8.0, [0, 1, 1]), (-3.0, [1, 1, 0])])
def test_edges_per_cycle_shift_moves_windows_earlier(shift, expected):
    # a clock 3 units ahead of the reference edges
    ref = np.array([10.0, 20.0, 30.0])
    counts = edges_per_cycle(ref, [7.0, 17.0, 27.0], 10.0, shift=shift)
    assert list(counts) == expected


@pytest.mark.parametrize("ref, edges, period, shift, message", [
    ([], [1.0], 10.0, 0.0, "no reference"),
    ([1.0], [2.0], 0.0, 0.0, "positive"),
    ([1.0], [2.0], 10.0, float("nan"), "shift"),
    ([1.0], [float("nan")], 10.0, 0.0, "not finite"),
])
def test_edges_per_cycle_rejects(ref, edges, period, shift, message):
    with pytest.raises(ValueError, match=message):
        edges_per_cycle(ref, edges, period, shift)


# phase_errors

@pytest.mark.parametrize("shift", [37 * PS, -37 * PS])
def test_phase_errors_sign_follows_lag(shift):
    ref = crossings(*clock(0.0), 0.6, "rise")
    fb = crossings(*clock(shift), 0.6, "rise")
    errors, counts = phase_errors(ref, fb, PERIOD)
    assert errors == pytest.approx(np.full(8, shift), abs=1e-16)
    assert list(counts) == [1] * 8


def test_phase_errors_from_wrdata_file():
    table = read_table(CASES / "clocks_37ps.txt", ["v(ck_ref)", "v(ck_fb)"])
    ref = crossings(table["time"], table["v(ck_ref)"], 0.6, "rise")
    fb = crossings(table["time"], table["v(ck_fb)"], 0.6, "rise")
    errors, _ = phase_errors(ref, fb, PERIOD)
    assert ref == pytest.approx(120 * PS + np.arange(6) * PERIOD, abs=1e-16)
    assert errors == pytest.approx(np.full(6, 37 * PS), abs=1e-16)


def test_phase_errors_half_period_either_side():
    errors, _ = phase_errors([10.0, 20.0], [6.0, 24.0], 10.0)
    assert list(errors) == [-4.0, 4.0]


def test_phase_errors_missing_edge_is_nan_not_dropped():
    errors, counts = phase_errors([0.0, 10.0, 20.0, 30.0], [1.0, 12.0, 31.0], 10.0)
    assert list(counts) == [1, 1, 0, 1]
    assert errors[[0, 1, 3]] == pytest.approx([1.0, 2.0, 1.0])
    assert np.isnan(errors[2])


@pytest.mark.parametrize("fb", [[7.0, 14.0], [14.0, 7.0]])
def test_phase_errors_extra_edge_is_nan_in_either_order(fb):
    errors, counts = phase_errors([0.0, 10.0, 20.0], [0.5] + fb + [21.0], 10.0)
    assert list(counts) == [1, 2, 1]
    assert np.isnan(errors[1])
    assert errors[[0, 2]] == pytest.approx([0.5, 1.0])


def test_phase_errors_without_feedback_edges():
    errors, counts = phase_errors([0.0, 10.0], [], 10.0)
    assert list(counts) == [0, 0]
    assert np.all(np.isnan(errors))


@pytest.mark.parametrize("ref, fb, period, message", [
    ([], [1.0], 10.0, "no reference"),
    ([1.0], [2.0], 0.0, "positive"),
    ([1.0], [2.0], -10.0, "positive"),
    ([1.0], [[2.0]], 10.0, "one-dimensional"),
])
def test_phase_errors_rejects(ref, fb, period, message):
    with pytest.raises(ValueError, match=message):
        phase_errors(ref, fb, period)


# typical_lag

def test_typical_lag_of_a_clean_pair():
    lead = np.arange(10) * 10.0
    assert typical_lag(lead, lead + 3.0, 10.0) == pytest.approx(3.0)


def test_typical_lag_folds_a_lag_longer_than_a_period():
    lead = np.arange(10) * 10.0
    assert typical_lag(lead, lead + 23.0, 10.0) == pytest.approx(3.0)


@pytest.mark.parametrize("extra", [[41.0], [41.0, 71.0]])
def test_typical_lag_ignores_lone_faults(extra):
    # a glitch on the lead clock shortens one lag, a missing lead edge drops one
    lead = np.concatenate((np.delete(np.arange(10) * 10.0, 6), extra))
    lag = np.arange(10) * 10.0 + 3.0
    assert typical_lag(lead, lag, 10.0) == pytest.approx(3.0)


def test_typical_lag_rejects():
    with pytest.raises(ValueError, match="within a period"):
        typical_lag([0.0], [25.0], 10.0)
    with pytest.raises(ValueError, match="within a period"):
        typical_lag([5.0], [1.0], 10.0)
    with pytest.raises(ValueError, match="positive"):
        typical_lag([0.0], [1.0], 0.0)


# locked_cycles

def settling():
    decay = 5 + 300 * 0.8 ** np.arange(10)
    swing = 5 + 4 * (-1.0) ** np.arange(13)
    quiet = 5 + 0.5 * (-1.0) ** np.arange(10)
    return np.concatenate((decay, swing, quiet)) * PS


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tolerance, expected", [(10, 23), (4.2, 23), (4.1, 22), (3, 10)])
def test_locked_cycles_counts_settled_tail(sign, tolerance, expected):
    assert locked_cycles(sign * settling(), tolerance * PS) == expected


def test_locked_cycles_takes_longest_suffix():
    assert locked_cycles([2.0, 2.0, 0.0, 0.0, 0.0, 2.0], 1.0) == 6
    assert locked_cycles([2.0, 2.0, 0.0, 0.0, 0.0, 2.0], 0.9) == 1


def test_locked_cycles_constant_at_zero_tolerance():
    assert locked_cycles(np.full(50, 0.1 * PS), 0.0) == 50


@pytest.mark.parametrize("broken, expected", [(15, 17), (30, 2), (31, 1)])
def test_locked_cycles_ends_at_a_cycle_without_one_edge(broken, expected):
    errors = settling()
    errors[broken] = np.nan
    assert locked_cycles(errors, 10 * PS) == expected


@pytest.mark.parametrize("first, second", [(12, 27), (27, 12)])
def test_locked_cycles_counts_after_the_later_fault_in_either_order(first, second):
    errors = settling()
    errors[first] = np.nan
    errors[second] = np.nan
    assert locked_cycles(errors, 10 * PS) == 33 - 27 - 1


def test_locked_cycles_last_cycle_broken_gives_none():
    errors = settling()
    errors[-1] = np.nan
    assert locked_cycles(errors, 10 * PS) == 0
    assert locked_cycles([np.nan], 10 * PS) == 0


def test_locked_cycles_rejects():
    with pytest.raises(ValueError, match="no errors"):
        locked_cycles([], 1.0)
    with pytest.raises(ValueError, match="negative"):
        locked_cycles([1.0, 2.0], -1.0)
    with pytest.raises(ValueError, match="infinite"):
        locked_cycles([1.0, float("inf")], 1.0)
    with pytest.raises(ValueError):
        locked_cycles([1.0, "garbled"], 1.0)


# static_error

@pytest.mark.parametrize("count, expected", [(2, 5.0), (4, 2.5), (6, 50 / 6)])
def test_static_error_uses_final_cycles(count, expected):
    errors = np.array([-120, 60, 10, 10, -4, -6]) * PS
    assert static_error(errors, count) == pytest.approx(expected * PS, rel=1e-12)


@pytest.mark.parametrize("count", [0, -1, 7, 2.5])
def test_static_error_rejects_count(count):
    with pytest.raises(ValueError, match="count"):
        static_error(np.ones(6) * PS, count)


def test_static_error_over_a_broken_cycle_fails():
    errors = np.array([np.nan, 60, np.nan, 10, -4, -6]) * PS
    assert static_error(errors, 3) == pytest.approx(0.0, abs=1e-24)
    with pytest.raises(ValueError, match="no single feedback edge"):
        static_error(errors, 4)


# start_error

@pytest.mark.parametrize("t_start, expected", [(2.5, 60), (2.6, 30), (-1.0, 80), (7.5, 10)])
def test_start_error_first_edge_at_or_after(t_start, expected):
    times = np.array([0.0, 2.5, 5.0, 7.5]) * NS
    errors = np.array([-80, 60, -30, 10]) * PS
    assert start_error(times, errors, t_start * NS) == pytest.approx(expected * PS, rel=1e-12)


def test_start_error_rejects():
    times = np.array([0.0, 2.5]) * NS
    with pytest.raises(ValueError, match="no reference edge"):
        start_error(times, np.array([1.0, 2.0]) * PS, 2.6 * NS)
    with pytest.raises(ValueError, match="errors"):
        start_error(times, np.array([1.0]) * PS, 0.0)
    with pytest.raises(ValueError, match="no single feedback edge"):
        start_error(times, np.array([1.0, np.nan]) * PS, 1.0 * NS)


# average_power

def test_average_power_constant_supply():
    time = np.array([0.0, 0.3, 0.35, 1.0, 4.0, 4.1, 10.0]) * NS
    current = np.full(time.size, 2e-3)
    voltage = np.full(time.size, 1.2)
    assert average_power(time, current, voltage, 0.2 * NS, 7.0 * NS) == pytest.approx(2.4e-3, rel=1e-12)
    assert average_power(time, -current, voltage, 0.2 * NS, 7.0 * NS) == pytest.approx(-2.4e-3, rel=1e-12)


def test_average_power_ramp_on_uneven_grid():
    time = np.array([0.0, 1.0, 2.5, 7.0, 10.0]) * NS
    current = 2e-3 * time / (10 * NS)
    voltage = np.full(time.size, 1.2)
    assert average_power(time, current, voltage, 1.5 * NS, 6.0 * NS) == pytest.approx(0.9e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1, expected", [(0.0, 5.0, 0.864e-3), (1.05, 1.95, 4.2e-3 / 0.9)])
def test_average_power_pulse_with_interpolated_ends(t0, t1, expected):
    time = np.array([0.0, 1.0, 1.1, 1.9, 2.0, 5.0]) * NS
    current = np.array([0.0, 0.0, 4e-3, 4e-3, 0.0, 0.0])
    voltage = np.full(time.size, 1.2)
    assert average_power(time, current, voltage, t0 * NS, t1 * NS) == pytest.approx(expected, rel=1e-12)


def test_average_power_from_wrdata_file():
    table = read_table(CASES / "clocks_37ps.txt", ["v(vdd)", "i(vdd)"])
    power = average_power(table["time"], -table["i(vdd)"], table["v(vdd)"], 1 * NS, 14 * NS)
    assert power == pytest.approx(2.4e-3, rel=1e-12)


@pytest.mark.parametrize("t0, t1, message", [
    (2.0, 2.0, "not before"),
    (3.0, 2.0, "not before"),
    (-1.0, 2.0, "outside"),
    (1.0, 11.0, "outside"),
])
def test_average_power_rejects_window(t0, t1, message):
    time = np.linspace(0.0, 10.0, 11) * NS
    with pytest.raises(ValueError, match=message):
        average_power(time, np.ones(11), np.ones(11), t0 * NS, t1 * NS)


def test_average_power_rejects_bad_traces():
    with pytest.raises(ValueError, match="decreases"):
        average_power([0.0, 2.0, 1.0, 3.0], np.ones(4), np.ones(4), 0.5, 2.5)
    with pytest.raises(ValueError, match="samples"):
        average_power([0.0, 1.0, 2.0], np.ones(3), np.ones(2), 0.5, 1.5)


# delay line

def test_delays_after_known_delay():
    ref = np.arange(6) * PERIOD
    out = ref + 1.3 * NS
    times, delays = delays_after(ref, out, PERIOD)
    assert np.allclose(delays, 1.3 * NS)
    assert np.allclose(times, out)


def test_delays_after_folds_a_delay_longer_than_a_period():
    ref = np.arange(6) * PERIOD
    out = ref[:4] + 1.2 * PERIOD
    _, delays = delays_after(ref, out, PERIOD)
    assert np.allclose(delays, 0.2 * PERIOD)


def test_delays_after_skips_output_before_first_reference():
    ref = np.array([1.0, 2.0]) * PERIOD
    out = np.array([0.5, 1.2, 2.7]) * PERIOD
    times, delays = delays_after(ref, out, PERIOD)
    assert np.allclose(times, [1.2 * PERIOD, 2.7 * PERIOD])
    assert np.allclose(delays, [0.2 * PERIOD, 0.7 * PERIOD])


def test_delays_after_rejects():
    with pytest.raises(ValueError, match="no reference"):
        delays_after([], [1.0], PERIOD)
    with pytest.raises(ValueError, match="follows"):
        delays_after([2.0], [1.0], PERIOD)
    with pytest.raises(ValueError, match="missing"):
        delays_after([0.0], [1.5 * PERIOD], PERIOD)
    with pytest.raises(ValueError, match="positive"):
        delays_after([0.0], [1.0], -PERIOD)


def test_unwrap_delays_rising_across_a_period():
    folded = np.array([0.7, 0.9, 0.1, 0.3]) * PERIOD
    assert np.allclose(unwrap_delays(folded, PERIOD), np.array([0.7, 0.9, 1.1, 1.3]) * PERIOD)


def test_unwrap_delays_falling_across_zero():
    folded = np.array([0.3, 0.1, 0.9, 0.7]) * PERIOD
    assert np.allclose(unwrap_delays(folded, PERIOD), np.array([0.3, 0.1, -0.1, -0.3]) * PERIOD)


def test_unwrap_delays_rejects():
    with pytest.raises(ValueError):
        unwrap_delays([], PERIOD)
    with pytest.raises(ValueError):
        unwrap_delays([1.0, float("nan")], PERIOD)


def test_polarity_overlap_symmetric_ranges():
    # two ranges of 0.64 T half a period apart overlap by 0.14 T at each junction
    high = (0.2 * PERIOD, 0.84 * PERIOD)
    low = (0.7 * PERIOD, 1.34 * PERIOD)
    assert polarity_overlap(high, low, PERIOD) == pytest.approx(0.14 * 360)


@pytest.mark.parametrize("swap", [False, True])
def test_polarity_overlap_takes_the_smaller_junction(swap):
    # the second range starts 0.55 T later: 0.09 T at one junction, 0.19 T at the other
    high = (0.0, 0.64 * PERIOD)
    low = (0.55 * PERIOD, 1.19 * PERIOD)
    pair = (low, high) if swap else (high, low)
    assert polarity_overlap(*pair, PERIOD) == pytest.approx(0.09 * 360)


def test_polarity_overlap_gap_is_negative():
    high = (0.0, 0.45 * PERIOD)
    low = (0.5 * PERIOD, 0.95 * PERIOD)
    assert polarity_overlap(high, low, PERIOD) == pytest.approx(-0.05 * 360)


def test_polarity_overlap_is_periodic_in_the_start():
    high = (0.2 * PERIOD, 0.84 * PERIOD)
    low = (-0.3 * PERIOD, 0.34 * PERIOD)
    assert polarity_overlap(high, low, PERIOD) == pytest.approx(0.14 * 360)


@pytest.mark.parametrize("bad", [(0.5 * PERIOD, 0.2 * PERIOD), (0.0, 1.2 * PERIOD), (0.0, float("nan"))])
def test_polarity_overlap_rejects(bad):
    with pytest.raises(ValueError):
        polarity_overlap(bad, (0.0, 0.6 * PERIOD), PERIOD)


def test_shortest_phase_picks_low_phase():
    rises = np.array([0.0, 2.5, 5.0]) * NS
    falls = np.array([1.5, 4.0]) * NS
    assert shortest_phase(rises, falls) == pytest.approx(1.0 * NS)


def test_shortest_phase_picks_high_phase_in_the_other_order():
    rises = np.array([0.0, 2.5, 5.0]) * NS
    falls = np.array([0.6, 3.1]) * NS
    assert shortest_phase(rises, falls) == pytest.approx(0.6 * NS)


def test_shortest_phase_finds_a_runt():
    rises = np.array([0.0, 2.5, 3.4, 5.0]) * NS
    falls = np.array([1.25, 3.3, 3.75]) * NS
    assert shortest_phase(rises, falls) == pytest.approx(0.1 * NS)


def test_shortest_phase_of_a_select_toggle_from_the_waveform():
    # dll_out at 400 MHz whose high time is cut to 0.336 T at a toggle in cycle 4, after which
    # the edges move half a period later; read at vdd/2 from a sampled waveform
    rises = np.array([0, 1, 2, 3, 4, 5.5, 6.5, 7.5, 8.5]) * PERIOD + 100 * PS
    highs = np.where(np.arange(rises.size) == 4, 0.336, 0.5) * PERIOD
    corners_t, corners_v = [0.0], [0.0]
    for rise, high in zip(rises, highs):
        corners_t += [rise - 20 * PS, rise + 20 * PS, rise + high - 20 * PS, rise + high + 20 * PS]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    corners_t.append(rises[-1] + PERIOD)
    corners_v.append(0.0)
    rng = np.random.default_rng(3)
    time = np.unique(np.concatenate((corners_t, rng.uniform(0.0, corners_t[-1], 3000))))
    value = np.interp(time, corners_t, corners_v)

    toggle = 4 * PERIOD
    up = crossings(time, value, 0.6, "rise")
    down = crossings(time, value, 0.6, "fall")
    window = (up > toggle - PERIOD) & (up < toggle + 4 * PERIOD)
    closing = (down > toggle - PERIOD) & (down < toggle + 4 * PERIOD)
    assert shortest_phase(up[window], down[closing]) / PERIOD == pytest.approx(0.336, abs=1e-6)


def test_shortest_phase_rejects():
    with pytest.raises(ValueError, match="alternate"):
        shortest_phase([0.0, 1.0], [2.0])
    with pytest.raises(ValueError, match="both"):
        shortest_phase([0.0], [])


def test_usable_span_clips_to_the_taps():
    assert usable_span([0.05, 0.1, 0.3, 0.5], [], 0.096, 0.48) == pytest.approx((0.096, 0.48))


def test_usable_span_stops_below_a_lost_top():
    working = [0.07, 0.1, 0.2, 0.3, 0.42]
    assert usable_span(working, [0.48, 0.49], 0.096, 0.48) == pytest.approx((0.096, 0.42))


def test_usable_span_lost_level_in_either_order():
    working = [0.07, 0.1, 0.2, 0.3, 0.42, 0.5]
    assert usable_span(working, [0.45, 0.25], 0.096, 0.48) == pytest.approx((0.096, 0.2))
    assert usable_span(working, [0.25, 0.45], 0.096, 0.48) == pytest.approx((0.096, 0.2))


def test_usable_span_starts_at_the_lowest_working_level():
    assert usable_span([0.15, 0.3, 0.5], [0.07, 0.1], 0.096, 0.48) == pytest.approx((0.15, 0.48))


def test_usable_span_rejects():
    with pytest.raises(ValueError, match="two"):
        usable_span([0.2], [], 0.1, 0.4)
    with pytest.raises(ValueError, match="below"):
        usable_span([0.2, 0.3], [], 0.4, 0.1)
    with pytest.raises(ValueError, match="no working span"):
        usable_span([0.05, 0.2], [0.1], 0.096, 0.48)
