"""Pulse response and eye tests."""

import math

import numpy
import pytest

from model import chain, pulse
from model.prbs import prbs7

UI = pulse.UI


# Check the single pole's eye against its closed form
def test_single_pole_eye():
    tau = UI / 2
    time = numpy.linspace(0.0, 20 * UI, 4001)
    response = pulse.PulseResponse(time, pulse.single_pole_pulse(time, tau))
    bits = prbs7(127)
    wave = pulse.pattern_wave(response.values, bits)
    result = pulse.eye(wave - wave.mean(), bits, response.step)
    # Longest runs are seven ones and six zeros, so the eye is 1 - 2 exp(-T/tau) to within exp(-7T/tau)
    assert result["height"] == pytest.approx(1 - 2 * math.exp(-UI / tau), abs=2e-3)
    lowest_one, highest_zero = pulse.eye_opening(wave - wave.mean(), bits)
    assert int(numpy.argmax(lowest_one - highest_zero)) == 64


def test_single_pole_closed_form():
    values = pulse.single_pole_pulse(numpy.array([-UI, UI, 2 * UI]), UI)
    assert values[0] == 0.0
    assert values[1] == pytest.approx(1 - math.exp(-1))
    assert values[2] == pytest.approx(math.exp(-2) * (math.e - 1))


def test_pattern_wave_folds_long_pulse():
    values = numpy.ones(3 * 64)
    wave = pulse.pattern_wave(values, [1, 0], 64)
    # Each of the three UIs of the pulse lands on one of the two bits of the period
    assert wave.size == 128
    assert wave[0] == pytest.approx(2.0)
    assert wave[64] == pytest.approx(1.0)


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 1e-12, 0.5e-12], [0.0, 1.0, 0.0]),
    ([0.0, 1e-10], [0.0, float("nan")]),
    ([0.0, 1e-12], [0.0, 1.0]),
])
def test_garbled_pulse_fails(time, values):
    with pytest.raises(ValueError):
        pulse.PulseResponse(time, values)


# Check the limiting amplifier pieces
def test_pole_fit_finds_known_pole():
    step = UI / 64
    time = step * numpy.arange(1024)
    source = pulse.single_pole_pulse(time, UI / 3)
    amplifier = chain.LimitingAmplifier([-1.0, 0.0, 1.0], [-1.0, 0.0, 1.0], 8e-12, 3e-12)
    shaped = 5.0 * amplifier.filter(numpy.concatenate((source, numpy.zeros(1024))), step)[:1024]
    gain, tau, delay = chain.fit_pole(step, source, shaped, numpy.arange(0, 20.5e-12, 0.5e-12),
                                      numpy.arange(0, 10.5e-12, 0.5e-12))
    assert gain == pytest.approx(5.0, rel=0.02)
    assert tau == pytest.approx(8e-12, abs=0.6e-12)
    assert delay == pytest.approx(3e-12, abs=0.6e-12)


def test_limiter_clips_eye():
    time = numpy.linspace(0.0, 20 * UI, 4001)
    response = pulse.PulseResponse(time, pulse.single_pole_pulse(time, UI / 2))
    limiter = chain.LimitingAmplifier([-1.0, -0.1, 0.1, 1.0], [-0.2, -0.2, 0.2, 0.2])
    result = chain.noiseless_eye(response, prbs7(127), limiter)
    assert result["height"] == pytest.approx(0.4, abs=0.01)


def test_limiter_balances_offset():
    values = numpy.array([0.3, 0.3, 0.5, 0.5])
    limiter = chain.LimitingAmplifier([-1.0, 1.0, 2.0], [-1.0, 1.0, 2.0])
    assert chain.balance(values, limiter) == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 2.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 1.0]),
])
def test_garbled_la_transfer_fails(inputs, outputs):
    with pytest.raises(ValueError):
        chain.LimitingAmplifier(inputs, outputs)


def test_high_pass_at_its_corner_passes_0707_with_45_degrees_lead():
    step = 1e-9
    count = 4000
    time = step * numpy.arange(count)
    frequency = 1.0 / (count * step) * 5
    wave = numpy.sin(2 * numpy.pi * frequency * time)
    out = pulse.high_pass(wave, step, frequency)
    expected = numpy.sqrt(0.5) * numpy.sin(2 * numpy.pi * frequency * time + numpy.pi / 4)
    assert numpy.allclose(out, expected, atol=1e-9)


def test_high_pass_takes_out_the_mean_and_passes_far_above():
    step = 1e-9
    count = 1000
    time = step * numpy.arange(count)
    fast = numpy.sin(2 * numpy.pi * 100e6 * time)
    out = pulse.high_pass(fast + 3.0, step, 10e3)
    assert numpy.allclose(out, fast, atol=1e-3)
    assert abs(pulse.high_pass(fast + 3.0, step, 0.0).mean()) < 1e-12


def test_high_pass_droops_a_long_run():
    # 1000 samples high then 1000 low, corner far below: the high half falls by about 2 pi f t
    step = 1e-9
    wave = numpy.concatenate([numpy.ones(1000), -numpy.ones(1000)])
    out = pulse.high_pass(wave, step, 1e3)
    assert out[0] > out[999] > 0.0
    assert (out[0] - out[999]) == pytest.approx(2 * numpy.pi * 1e3 * 999e-9 * 1.0, rel=0.05)


def test_high_pass_refuses_bad_input():
    with pytest.raises(ValueError):
        pulse.high_pass([1.0], 1e-9, 1e6)
    with pytest.raises(ValueError):
        pulse.high_pass([1.0, numpy.nan], 1e-9, 1e6)
    with pytest.raises(ValueError):
        pulse.high_pass([1.0, 0.0], 1e-9, -1.0)
