# ============================================================================
# measure.py  --  clock figures from simulated waveforms
# ============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or a figure that can't be measured."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_columns(path):
    """Lower-case header names and the rows of numbers of a wrdata file, at least two rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, the header names {len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values are not finite")
    return names, data


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = read_columns(path)
    if len(names) < 2 or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising):
    """Times at which value crosses level (a number or a waveform) in one direction, interpolated linearly."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    difference = value - np.broadcast_to(np.asarray(level, float), value.shape)
    above = difference >= 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, d0, d1 = time[index], time[index + 1], difference[index], difference[index + 1]
    return t0 - d0 * (t1 - t0) / (d1 - d0)


def clock_edges(time, clock, vdd):
    """Rising and falling edges of a clock at half the supply, merged in time order as (time, rising)."""
    rise = crossings(time, clock, vdd / 2, True)
    fall = crossings(time, clock, vdd / 2, False)
    edges = sorted([(t, True) for t in rise] + [(t, False) for t in fall])
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise MeasureError("two clock edges of the same direction in a row")
    return edges


# ----------------------------------------------------------------------------
# Settled clock
# ----------------------------------------------------------------------------

def settled_clock(edges, periods=2):
    """Frequency in Hz and duty cycle in percent over the last whole periods, rising edge to rising edge."""
    rises = [t for t, rising in edges if rising]
    if len(rises) < periods + 1:
        raise MeasureError(f"{len(rises)} rising edges, at least {periods + 1} needed")
    start, stop = rises[-periods - 1], rises[-1]
    high = sum(fall - rise for rise, fall in _pulses(edges, start, stop))
    return periods / (stop - start), 100 * high / (stop - start)


def _pulses(edges, start, stop):
    """(rise, fall) of every high pulse that starts within [start, stop)."""
    pulses = []
    for (t, rising), (t_next, _) in zip(edges, edges[1:]):
        if rising and start <= t < stop:
            pulses.append((t, t_next))
    return pulses


def shortest_high(edges):
    """The shortest high pulse, in seconds; infinite where no pulse ends in the record."""
    widths = [fall - rise for rise, fall in _pulses(edges, -math.inf, math.inf)]
    return min(widths, default=math.inf)


def shortest_pulse(edges):
    """The shortest high or low pulse, in seconds; infinite where no pulse ends in the record."""
    widths = [later - earlier for (earlier, _), (later, _) in zip(edges, edges[1:])]
    return min(widths, default=math.inf)


def mean_between(time, value, start, stop):
    """Time average of a waveform from start to stop, trapezoidal over its own time points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def restart_level(time, vc, edges, settle=1e-6):
    """Mean of VC's lowest value within settle after each edge of the last period: the restart level V0."""
    time, vc = np.asarray(time, float), np.asarray(vc, float)
    rises = [t for t, rising in edges if rising]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges, at least 2 needed")
    starts = [t for t, _ in edges if rises[-2] <= t < rises[-1]]
    lows = []
    for start in starts:
        window = (time >= start) & (time <= start + settle)
        if window.sum() < 2:
            raise MeasureError(f"fewer than two points within {settle:g} s after the edge at {start:g} s")
        lows.append(float(vc[window].min()))
    return sum(lows) / len(lows)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def reset_release(time, reset, level, first_edge):
    """Time of the last fall of the reset through level (a number or a waveform) before the first clock edge.

    On a supply ramp the reset and a level that scales with the supply both start at 0 V, so the
    record can hold spurious crossings near the start; the release is the fall that the first
    half-cycle starts from."""
    falls = crossings(time, reset, level, False)
    falls = falls[falls < first_edge]
    if len(falls) == 0:
        raise MeasureError("no release of the reset before the first clock edge")
    return float(falls[-1])


def start_time(enable, release, edges, tolerance=0.02, settled=4):
    """Seconds from enable to the first clock edge from which every half-period and period lies within tolerance.

    The first half-period runs from the release of the reset to the first edge, so the edge that ends
    a long first half-cycle does not count. The settled values are the medians of the last `settled`
    low and high half-periods."""
    if not edges:
        raise MeasureError("no clock edge after enable")
    if edges[0][1] is not True:
        raise MeasureError("the first clock edge is not a rising one")
    if not (enable <= edges[0][0] and release <= edges[0][0]):
        raise MeasureError("the first edge comes before enable or before the release of the reset")
    times = [release] + [t for t, _ in edges]
    halves = np.diff(times)
    low, high = halves[0::2], halves[1::2]
    if len(low) < settled + 1 or len(high) < settled + 1:
        raise MeasureError(f"too few half-periods to know the settled ones ({len(halves)})")
    settled_low, settled_high = np.median(low[-settled:]), np.median(high[-settled:])
    expected = np.where(np.arange(len(halves)) % 2 == 0, settled_low, settled_high)
    half_ok = np.abs(halves / expected - 1) <= tolerance
    periods = halves[:-1] + halves[1:]
    period_ok = np.abs(periods / (settled_low + settled_high) - 1) <= tolerance
    for k in range(len(edges)):
        if half_ok[k:].all() and period_ok[k:].all():
            return edges[k][0] - enable
    raise MeasureError("the clock never settles within the tolerance")


def first_half_error(release, edges, settled=2):
    """Error of the first half-period, release of the reset to the first edge, in percent of the settled low half.

    The settled low half-period is the median of the last `settled` low half-periods."""
    if not edges or edges[0][1] is not True:
        raise MeasureError("the first clock edge is missing or not a rising one")
    if release > edges[0][0]:
        raise MeasureError("the release of the reset comes after the first clock edge")
    rises = [t for t, rising in edges if rising]
    falls = [t for t, rising in edges if not rising]
    lows = [rise - fall for fall, rise in zip(falls, rises[1:])]
    if len(lows) < settled:
        raise MeasureError(f"{len(lows)} settled low half-periods, {settled} needed")
    settled_low = float(np.median(lows[-settled:]))
    return 100 * ((edges[0][0] - release) / settled_low - 1)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def drift_percent(frequencies, reference):
    """Largest change of frequency from the reference's, in percent, with its condition.

    frequencies maps a condition to a frequency; reference is the condition whose frequency is the base."""
    if reference not in frequencies:
        raise MeasureError(f"no frequency at the reference condition {reference!r}")
    if len(frequencies) < 2:
        raise MeasureError("a drift needs the reference and at least one other condition")
    base = frequencies[reference]
    if not base > 0 or not all(math.isfinite(f) and f > 0 for f in frequencies.values()):
        raise MeasureError("a frequency is missing, zero or not a number")
    worst = max(frequencies, key=lambda condition: abs(frequencies[condition] / base - 1))
    return 100 * abs(frequencies[worst] / base - 1), worst
