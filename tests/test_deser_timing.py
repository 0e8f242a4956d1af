"""Demux output timing tests"""

import numpy as np
import pytest

from rxlane import deser_timing
from rxlane.measure import MeasurementError

VDD = 0.7
STEP = 0.1e-12


def ramp_wave(time, edges, rise):
    """Return a wave that starts low and ramps linearly over rise at each listed (time, level) edge."""
    wave = np.zeros_like(time)
    level = 0.0
    for start, target in edges:
        after = time >= start
        fraction = np.clip((time[after] - start) / rise, 0.0, 1.0)
        wave[after] = level + (target - level) * fraction
        level = target
    return wave


def clock_wave(time, first_rise, period, rise):
    edges = []
    for index in range(int((time[-1] - first_rise) / period) + 1):
        edges += [(first_rise + index * period, VDD), (first_rise + index * period + period / 2, 0.0)]
    return ramp_wave(time, edges, rise)


TIME = np.arange(0.0, 2.4e-9, STEP)
CLOCK = clock_wave(TIME, 90e-12, 500e-12, 10e-12)


def test_buffer_delay_known():
    source = clock_wave(TIME, 50e-12, 500e-12, 10e-12)
    delays = deser_timing.buffer_delays(TIME, source, CLOCK, VDD / 2, 250e-12)
    assert delays.min() == pytest.approx(40e-12, abs=0.2e-12)
    assert delays.max() == pytest.approx(40e-12, abs=0.2e-12)


def test_output_changes_earliest_and_latest_either_order():
    # Clock edges at 90, 590, 1090, 1590 and 2090 ps; the first two are skipped
    early = ramp_wave(TIME, [(1090e-12 + 30e-12, VDD), (1590e-12 + 30e-12, 0.0)], 20e-12)
    late = ramp_wave(TIME, [(1090e-12 + 55e-12, VDD)], 40e-12)
    for outputs in ([early, late], [late, early]):
        delays, times, rising, owners = deser_timing.output_changes(TIME, CLOCK, outputs, VDD / 2, 250e-12)
        assert delays.min() == pytest.approx(35e-12, abs=0.2e-12)
        assert delays.max() == pytest.approx(70e-12, abs=0.2e-12)
        assert delays.size == 3
    slews = deser_timing.transitions(TIME, late, 0.1 * VDD, 0.9 * VDD, times[owners == 0], rising[owners == 0])
    assert slews == pytest.approx([32e-12], abs=0.3e-12)


def test_output_change_outside_window_fails():
    stray = ramp_wave(TIME, [(1090e-12 + 300e-12, VDD)], 20e-12)
    with pytest.raises(MeasurementError):
        deser_timing.output_changes(TIME, CLOCK, [stray], VDD / 2, 250e-12)


def test_quiet_outputs_and_missing_edges_fail():
    with pytest.raises(MeasurementError):
        deser_timing.output_changes(TIME, CLOCK, [np.zeros_like(TIME)], VDD / 2, 250e-12)
    with pytest.raises(MeasurementError):
        deser_timing.buffer_delays(TIME, CLOCK, np.zeros_like(TIME), VDD / 2, 250e-12)
    with pytest.raises(MeasurementError):
        deser_timing.output_changes(TIME, CLOCK, [CLOCK[:-1]], VDD / 2, 250e-12)
