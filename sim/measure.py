import warnings

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _trace(time, *others):
    time = _series("time", time)
    arrays = [_series(name, values) for name, values in others]
    for (name, _), array in zip(others, arrays):
        if array.shape != time.shape:
            raise ValueError(f"{name} has {array.size} samples, time has {time.size}")
    if time.size < 2:
        raise ValueError("a trace needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    return time, arrays


def _find_bad_row(path, skip, width):
    with open(path) as handle:
        lines = list(enumerate(handle, 1))[skip:]
    rows = [(number, line.split()) for number, line in lines if line.strip()]
    for number, fields in rows:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, the header has {width}")
        if not all(_is_number(field) for field in fields):
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}")
        if not all(np.isfinite(float(field)) for field in fields):
            raise ValueError(f"{path}:{number}: value that is not finite in {' '.join(fields)!r}")
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least two are needed")


def read_table(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into arrays keyed by vector name."""
    header = []
    with open(path) as handle:
        for skip, line in enumerate(handle, 1):
            header = line.split()
            if header:
                break
    if not header:
        raise ValueError(f"{path}: file is empty")
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names")
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, expected 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")

    # on failure read again line by line, because loadtxt names no line
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, comments=None, skiprows=skip, ndmin=2)
    except ValueError:
        table = np.empty((0, 0))
    if table.shape[0] < 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        _find_bad_row(path, skip, len(header))
        raise ValueError(f"{path}: numpy could not read the data rows")

    time = table[:, 0]
    step = np.flatnonzero(np.diff(time) < 0)
    if step.size:
        later, earlier = time[step[0] + 1], time[step[0]]
        raise ValueError(f"{path}: time decreases from {earlier:g} to {later:g}")

    result = {"time": time}
    for name in names:
        result[name] = table[:, header.index(name)]
    return result


def crossings(time, value, level, edge):
    """Interpolated times where value crosses level on the given edge ("rise" or "fall").

    A run of samples exactly at the level is one crossing, placed at its first sample, and only
    when the signal leaves it on the other side.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if not np.isfinite(level):
        raise ValueError(f"level must be a finite number, got {level}")
    time, (value,) = _trace(time, ("value", value))

    offset = value - float(level)
    off_level = np.flatnonzero(offset != 0)
    sign = np.sign(offset[off_level])
    change = np.flatnonzero(sign[:-1] != sign[1:])
    wanted = -1 if edge == "rise" else 1
    change = change[sign[change] == wanted]

    before = off_level[change]
    after = off_level[change + 1]
    fraction = offset[before] / (offset[before] - offset[after])
    between = time[before] + fraction * (time[after] - time[before])
    return np.where(after == before + 1, between, time[before + 1])


def edges_per_cycle(ref_edges, edges, period, shift=0.0):
    """Number of edges in the period centred on each reference edge less shift.

    A window runs from half a period before that instant to half a period after it, and holds
    an edge at its start but not one at its end, so that windows tile the time axis.
    """
    ref = _series("ref_edges", ref_edges)
    edges = np.sort(_series("edges", edges))
    if ref.size == 0:
        raise ValueError("no reference edges")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    if not np.isfinite(shift):
        raise ValueError(f"shift must be a finite number, got {shift}")
    start = ref - shift - period / 2
    return np.searchsorted(edges, start + period) - np.searchsorted(edges, start)


def phase_errors(ref_edges, fb_edges, period):
    """Phase error of every reference cycle, t_fb - t_ref, positive when ck_fb lags.

    The cycle's feedback edge is the one within half a period of its reference edge, in the
    window of edges_per_cycle. A cycle with no feedback edge there, or more than one, gets nan.
    Returns (errors, counts), one of each per reference edge.
    """
    ref = _series("ref_edges", ref_edges)
    fb = np.sort(_series("fb_edges", fb_edges))
    counts = edges_per_cycle(ref, fb, period)
    first = np.searchsorted(fb, ref - period / 2)
    single = counts == 1
    errors = np.full(ref.size, np.nan)
    errors[single] = fb[first[single]] - ref[single]
    return errors, counts


def typical_lag(lead_edges, lag_edges, period):
    """Median delay of the lag edges after the latest lead edge before each, counting only
    delays shorter than a period, so that a lone missing or extra edge does not move it."""
    lead = np.sort(_series("lead_edges", lead_edges))
    lag = _series("lag_edges", lag_edges)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    latest = np.searchsorted(lead, lag, side="right") - 1
    follows = latest >= 0
    delays = lag[follows] - lead[latest[follows]]
    delays = delays[delays < period]
    if delays.size == 0:
        raise ValueError("no lag edge lies within a period after a lead edge")
    return float(np.median(delays))


def locked_cycles(errors, tolerance):
    """Length of the longest final run of errors that all lie within tolerance of the run's mean.

    nan marks a cycle without exactly one edge, which ends the run, so a last cycle of nan gives
    no locked run at all (0).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError(f"errors must be one-dimensional, got shape {errors.shape}")
    if errors.size == 0:
        raise ValueError("no errors")
    if np.any(np.isinf(errors)):
        raise ValueError("errors hold an infinite value")
    if not tolerance >= 0:
        raise ValueError(f"tolerance must not be negative, got {tolerance}")

    broken = np.flatnonzero(np.isnan(errors))
    if broken.size:
        errors = errors[broken[-1] + 1:]
    if errors.size == 0:
        return 0

    # measure from the last value so that a constant tail has an exact mean of zero
    tail = (errors - errors[-1])[::-1]
    count = np.arange(1, tail.size + 1)
    mean = np.cumsum(tail) / count
    highest = np.maximum.accumulate(tail)
    lowest = np.minimum.accumulate(tail)
    spread = np.maximum(highest - mean, mean - lowest)
    return int(count[spread <= tolerance][-1])


def static_error(errors, count):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError(f"errors must be one-dimensional, got shape {errors.shape}")
    if count != int(count) or not 1 <= count <= errors.size:
        raise ValueError(f"count must be a whole number from 1 to {errors.size}, got {count}")
    final = errors[-int(count):]
    if not np.all(np.isfinite(final)):
        raise ValueError("a cycle of the final run has no single feedback edge")
    return float(abs(np.mean(final)))


def start_error(ref_times, errors, t_start):
    ref_times = _series("ref_times", ref_times)
    errors = np.asarray(errors, dtype=float)
    if ref_times.shape != errors.shape:
        raise ValueError(f"{ref_times.size} reference times but {errors.size} errors")
    later = np.flatnonzero(ref_times >= t_start)
    if later.size == 0:
        raise ValueError(f"no reference edge at or after {t_start:g}")
    first = errors[later[0]]
    if not np.isfinite(first):
        raise ValueError(f"the first cycle at or after {t_start:g} has no single feedback edge")
    return float(abs(first))


def average_power(time, current, voltage, t0, t1):
    """Mean of voltage * current over [t0, t1].

    current is the current delivered by the supply, positive when it supplies power. ngspice's
    i(vsource) flows into the positive terminal and must be negated first.
    """
    time, (current, voltage) = _trace(time, ("current", current), ("voltage", voltage))
    if not t0 < t1:
        raise ValueError(f"window start {t0:g} is not before its end {t1:g}")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} lies outside the data ({time[0]:g} to {time[-1]:g})")

    power = voltage * current
    inside = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, time, power)], power[inside], [np.interp(t1, time, power)]))
    energy = np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)
    return float(energy / (t1 - t0))


def delays_after(ref_edges, out_edges, period):
    """Delay of each output edge after the latest reference edge before it, in [0, period).

    Returns (out_times, delays) for the output edges that follow a reference edge.
    """
    ref = np.sort(_series("ref_edges", ref_edges))
    out = _series("out_edges", out_edges)
    if ref.size == 0 or out.size == 0:
        raise ValueError("no reference or no output edges")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")

    latest = np.searchsorted(ref, out, side="right") - 1
    follows = latest >= 0
    if not np.any(follows):
        raise ValueError("no output edge follows a reference edge")
    out, latest = out[follows], latest[follows]
    delays = out - ref[latest]
    if np.any(delays >= period):
        raise ValueError(f"an output edge lags its reference edge by a period or more; "
                         f"reference edges are missing")
    return out, delays


def unwrap_delays(delays, period):
    """Add whole periods so that successive delays never step by more than half a period."""
    delays = _series("delays", delays)
    if delays.size == 0:
        raise ValueError("no delays")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    steps = np.diff(delays)
    turns = np.concatenate(([0.0], np.cumsum(-np.round(steps / period))))
    return delays + turns * period


def polarity_overlap(range_a, range_b, period):
    """Overlap, in degrees, of two delay ranges on the circle of one period.

    Each range is (start, end) in seconds with end > start. The two ranges meet at two junctions;
    the figure is the smaller overlap of the two, negative where a gap is left between them.
    """
    (a_start, a_end), (b_start, b_end) = range_a, range_b
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    for start, end in (range_a, range_b):
        if not (np.isfinite(start) and np.isfinite(end)) or not 0 < end - start < period:
            raise ValueError(f"range ({start:g}, {end:g}) is not one rising span shorter than a period")
    shift = (b_start - a_start) % period
    first = (a_end - a_start) - shift
    second = shift + (b_end - b_start) - period
    return float(min(first, second) / period * 360.0)


def shortest_phase(rise_edges, fall_edges):
    """Shortest high or low time of a clock, from its interleaved rising and falling edges."""
    rises = _series("rise_edges", rise_edges)
    falls = _series("fall_edges", fall_edges)
    if rises.size == 0 or falls.size == 0:
        raise ValueError("a clock needs both rising and falling edges")
    edges = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size), -np.ones(falls.size)))
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rising and falling edges do not alternate")
    if edges.size < 2:
        raise ValueError("a clock needs at least one whole phase")
    return float(np.min(np.diff(edges)))


def usable_span(working, lost, low, high):
    """The part of [low, high] that the delay line covers without a missed edge.

    working holds the control levels at which it gave an edge every cycle, lost those at which it
    missed one. The span runs between working levels, and ends at the last working level below
    the lowest lost level above its start.
    """
    working = np.sort(_series("working", working))
    lost = _series("lost", lost)
    if working.size < 2:
        raise ValueError("at least two working levels are needed")
    if not low < high:
        raise ValueError(f"low {low:g} is not below high {high:g}")
    start = max(low, working[0])
    end = min(high, working[-1])
    for level in lost[lost > start]:
        below = working[working < level]
        end = min(end, below.max()) if below.size else start
    if not start < end:
        raise ValueError("no working span is left between low and high")
    return float(start), float(end)
