# ============================================================================
# test_measure.py  --  known answers of the clock measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from simrot.measure import (MeasureError, clock_edges, crossings, drift_percent, first_half_error, mean_between,
                            read_wrdata, reset_release, restart_level, settled_clock, shortest_high, shortest_pulse, start_time)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def edges_of(name):
    wave = read_wrdata(CASES / name)
    return clock_edges(wave["time"], wave["v(clk)"], VDD)


# Frequency and duty cycle

def test_clock_frequency_and_duty():
    frequency, duty = settled_clock(edges_of("clock_32k.txt"), periods=3)
    assert frequency == pytest.approx(32e3, rel=1e-4)
    assert duty == pytest.approx(40.0, abs=0.05)


def test_too_few_periods_fail():
    with pytest.raises(MeasureError):
        settled_clock(edges_of("clock_32k.txt"), periods=10)


def test_shortest_high_pulse():
    assert shortest_high(edges_of("clock_32k.txt")) == pytest.approx(0.4 / 32e3, rel=1e-4)
    edges = [(1e-6, True), (1.002e-6, False), (2e-6, True), (3e-6, False)]
    assert shortest_high(edges) == pytest.approx(2e-9)
    assert shortest_high(list(reversed(edges))[::-1]) == pytest.approx(2e-9)
    assert math.isinf(shortest_high([(1e-6, True)]))


def test_shortest_pulse_high_or_low():
    assert shortest_pulse(edges_of("clock_32k.txt")) == pytest.approx(0.4 / 32e3, rel=1e-4)
    short_high = [(1e-6, True), (1.002e-6, False), (2e-6, True), (3e-6, False), (3.005e-6, True), (4e-6, False)]
    short_low = [(1e-6, True), (1.005e-6, False), (2e-6, True), (3e-6, False), (3.002e-6, True), (4e-6, False)]
    assert shortest_pulse(short_high) == pytest.approx(2e-9)
    assert shortest_pulse(short_low) == pytest.approx(2e-9)
    assert math.isinf(shortest_pulse([(1e-6, True)]))


def test_mean_between():
    assert mean_between([0, 1, 2], [0, 2, 2], 0, 2) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        mean_between([0, 1, 2], [0, 2, 2], 0, 3)


# Start-up

def test_start_reports_second_edge_after_long_first_half():
    edges = edges_of("start_first_long.txt")
    half = 15.625e-6
    assert start_time(0.0, 20e-6, edges) == pytest.approx(20e-6 + 2.05 * half, rel=1e-4)


def test_start_reports_first_edge_of_clean_start():
    half = 15.625e-6
    times = [20e-6 + half * (k + 1) for k in range(12)]
    edges = [(t, k % 2 == 0) for k, t in enumerate(times)]
    assert start_time(5e-6, 20e-6, edges) == pytest.approx(15e-6 + half)


def test_start_skips_a_long_later_half():
    half = 15.625e-6
    shape = [1.0, 1.025] + [1.0] * 12
    times, t = [], 20e-6
    for factor in shape:
        t += factor * half
        times.append(t)
    edges = [(t, k % 2 == 0) for k, t in enumerate(times)]
    assert start_time(0.0, 20e-6, edges) == pytest.approx(times[2])


def test_start_holds_halves_to_their_own_settled_values():
    low, high = 15e-6, 16e-6
    times, t = [], 20e-6
    for k in range(14):
        t += low if k % 2 == 0 else high
        times.append(t)
    edges = [(t, k % 2 == 0) for k, t in enumerate(times)]
    assert start_time(0.0, 20e-6, edges) == pytest.approx(times[0])
    swapped = [(t, not rising) for t, rising in edges]
    with pytest.raises(MeasureError):
        start_time(0.0, 20e-6, swapped)


def test_start_fails_on_missing_or_bad_input():
    with pytest.raises(MeasureError):
        start_time(0.0, 20e-6, [])
    with pytest.raises(MeasureError):
        start_time(0.0, 20e-6, [(30e-6, False), (40e-6, True)])
    with pytest.raises(MeasureError):
        start_time(0.0, 20e-6, [(30e-6, True), (40e-6, False)])


def test_release_is_the_last_fall_before_the_first_edge():
    # supply ramps 0 to 1.2 V in 10 us; reset follows it up, dips at 0.5 us, falls at 15 us, and
    # pulses again at 40 us, after the first clock edge at 31 us
    time = [0.0, 0.4e-6, 0.5e-6, 0.6e-6, 10e-6, 15e-6, 15.1e-6, 40e-6, 40.1e-6, 41e-6, 41.1e-6]
    supply = [min(t / 10e-6, 1.0) * VDD for t in time]
    reset = [0.0, 0.048, 0.0, 0.072, 1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 0.0]
    half = [v / 2 for v in supply]
    assert reset_release(time, reset, half, 31e-6) == pytest.approx(15.05e-6)
    assert reset_release(time, reset, VDD / 2, 31e-6) == pytest.approx(15.05e-6)
    assert reset_release(time, reset, half, 50e-6) == pytest.approx(41.05e-6)


def test_release_fails_without_a_fall_before_the_first_edge():
    time = [0.0, 10e-6, 20e-6, 20.1e-6]
    reset = [0.0, 1.2, 1.2, 0.0]
    with pytest.raises(MeasureError):
        reset_release(time, reset, VDD / 2, 15e-6)
    with pytest.raises(MeasureError):
        reset_release(time, [0.0] * 4, VDD / 2, 30e-6)


# Drift

def test_drift_picks_the_largest_change_in_either_order():
    assert drift_percent({27: 32.0, -40: 32.32, 105: 31.84}, 27) == (pytest.approx(1.0), -40)
    assert drift_percent({27: 32.0, -40: 31.84, 105: 32.32}, 27) == (pytest.approx(1.0), 105)
    assert drift_percent({27: 32.0, -40: 31.68, 105: 32.16}, 27) == (pytest.approx(1.0), -40)


def test_drift_catches_a_factor_of_two():
    value, _ = drift_percent({1.2: 32.0, 1.32: 32.64}, 1.2)
    assert value == pytest.approx(2.0)


def test_drift_fails_without_reference_or_values():
    with pytest.raises(MeasureError):
        drift_percent({-40: 32.0, 105: 32.1}, 27)
    with pytest.raises(MeasureError):
        drift_percent({27: 32.0}, 27)
    with pytest.raises(MeasureError):
        drift_percent({27: 32.0, 105: float("nan")}, 27)


# Files

def test_missing_and_garbled_files_fail():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "absent.txt")
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled.txt")


def test_crossings_of_a_moving_level():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.0, 2.0, 2.0]
    level = [0.5, 0.5, 1.5, 1.5]
    assert crossings(time, value, level, True)[0] == pytest.approx(1.5)
    assert len(crossings(time, value, level, False)) == 0
    assert crossings(time, value, 0.5, True)[0] == pytest.approx(1.25)


def test_first_half_error_long_short_and_clean():
    edges = edges_of("start_first_long.txt")
    assert first_half_error(20e-6, edges) == pytest.approx(5.0, abs=0.01)
    half = 15.625e-6
    for ratio in (0.97, 1.0):
        times = [20e-6 + ratio * half + half * k for k in range(8)]
        edges = [(t, k % 2 == 0) for k, t in enumerate(times)]
        assert first_half_error(20e-6, edges) == pytest.approx(100 * (ratio - 1), abs=1e-6)


def test_first_half_error_needs_release_and_lows():
    edges = edges_of("start_first_long.txt")
    with pytest.raises(MeasureError):
        first_half_error(edges[0][0] + 1e-6, edges)
    with pytest.raises(MeasureError):
        first_half_error(20e-6, edges[:2])
    with pytest.raises(MeasureError):
        first_half_error(20e-6, edges[1:])


# Restart level

def ramp_after_flips(v0_rise, v0_fall):
    """VC of two half-cycles of 10 us: a flip from 0.76 V to V0 at each edge, then a ramp of 50 mV/us."""
    time = np.linspace(0, 30e-6, 30001)
    vc = np.empty_like(time)
    edges = [(0.0, True), (10e-6, False), (20e-6, True), (30e-6, False)]
    for (start, rising), (stop, _) in zip(edges, edges[1:]):
        inside = (time >= start) & (time < stop)
        v0 = v0_rise if rising else v0_fall
        vc[inside] = v0 + 0.05e6 * (time[inside] - start - 20e-9).clip(0)
        vc[inside & (time < start + 20e-9)] = 0.76
    vc[-1] = vc[-2]
    return time, vc, edges[:3]


def test_restart_level_mean_of_both_edges():
    time, vc, edges = ramp_after_flips(0.020, 0.030)
    assert restart_level(time, vc, edges) == pytest.approx(0.025, abs=1e-4)
    time, vc, edges = ramp_after_flips(0.030, 0.020)
    assert restart_level(time, vc, edges) == pytest.approx(0.025, abs=1e-4)


def test_restart_level_needs_a_period():
    time, vc, edges = ramp_after_flips(0.02, 0.02)
    with pytest.raises(MeasureError):
        restart_level(time, vc, edges[:1])
