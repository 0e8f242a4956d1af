"""CTLE code pulses, margins and choice tests."""

import importlib.util
from pathlib import Path

import numpy
import pytest

from model import corner, pulse
from rxlane import blocks
from tests.test_model_corner import synthetic_parameters

STEP = pulse.UI / 64
ROOT = Path(__file__).resolve().parent.parent


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def single_pole(size=512):
    return pulse.single_pole_pulse(STEP * numpy.arange(size), pulse.UI / 3)


# Reshape a pulse by a transfer ratio

def test_unit_ratio_keeps_the_pulse():
    values = single_pole()
    frequency = numpy.linspace(0.0, 200e9, 401)
    shaped = blocks.reshape_pulse(values, STEP, frequency, numpy.ones(frequency.size))
    assert numpy.allclose(shaped, values, atol=1e-12)


def test_flat_ratio_scales_the_pulse():
    values = single_pole()
    frequency = numpy.linspace(0.0, 200e9, 401)
    shaped = blocks.reshape_pulse(values, STEP, frequency, 2.0 * numpy.ones(frequency.size))
    assert numpy.allclose(shaped, 2.0 * values, atol=1e-12)


def test_delay_ratio_shifts_the_pulse():
    values = single_pole()
    bins = numpy.fft.rfftfreq(2 * values.size, STEP)
    delay = 10 * STEP
    shaped = blocks.reshape_pulse(values, STEP, bins, numpy.exp(-2j * numpy.pi * bins * delay))
    assert numpy.allclose(shaped[10:], values[:-10], atol=1e-9)
    assert abs(shaped[:10]).max() < 1e-9


def test_garbled_ratio_fails():
    values = single_pole()
    frequency = numpy.linspace(0.0, 200e9, 401)
    with pytest.raises(ValueError):
        blocks.reshape_pulse(values, STEP, frequency[::-1], numpy.ones(frequency.size))
    with pytest.raises(ValueError):
        blocks.reshape_pulse(values, STEP, frequency, numpy.ones(frequency.size - 1))
    ratio = numpy.ones(frequency.size)
    ratio[3] = numpy.nan
    with pytest.raises(ValueError):
        blocks.reshape_pulse(values, STEP, frequency, ratio)


def code_tables(gains):
    frequency = numpy.linspace(0.5e9, 200e9, 400)
    return [{"frequency": frequency, "ctle_re": gain * numpy.ones(frequency.size),
             "ctle_im": numpy.zeros(frequency.size), "la_re": 10.0 * gain * numpy.ones(frequency.size),
             "la_im": numpy.zeros(frequency.size)} for gain in gains]


def test_code_pulses_follow_the_ratio_to_the_run_code():
    values = single_pole()
    result = blocks.ctle_code_pulses(code_tables([1.0, 2.0, 3.0, 4.0]),
                                     {"ctle_large": values, "ctle_small": values, "la_small": values}, STEP)
    for code, factor in enumerate([0.5, 1.0, 1.5, 2.0]):
        assert numpy.allclose(result["ctle_large"][code], factor * values, atol=1e-12)
        assert numpy.allclose(result["la_small"][code], factor * values, atol=1e-12)
    assert result["boost_db"] == pytest.approx([0.0] * 4, abs=1e-9)


def test_code_pulses_need_four_tables():
    values = single_pole()
    with pytest.raises(blocks.BlockRunError):
        blocks.ctle_code_pulses(code_tables([1.0, 2.0, 3.0]),
                                {"ctle_large": values, "ctle_small": values, "la_small": values}, STEP)


# Pulses of the model at a code

def test_pulse_at_a_code_and_at_the_run_code():
    parameters = synthetic_parameters()
    model = parameters["model"]
    model["ctle_run_code"] = 1
    model["ctle_pulse_large_v_per_a_by_code"] = [[float(code)] * 4 for code in range(4)]
    assert corner.ctle_pulse(parameters, "ctle_pulse_large_v_per_a", 3) == [3.0] * 4
    assert corner.ctle_pulse(parameters, "ctle_pulse_large_v_per_a", 1) is model["ctle_pulse_large_v_per_a"]
    assert corner.ctle_pulse(parameters, "ctle_pulse_large_v_per_a", None) is model["ctle_pulse_large_v_per_a"]
    with pytest.raises(ValueError):
        corner.ctle_pulse(parameters, "ctle_pulse_small_v_per_a", 2)
    with pytest.raises(ValueError):
        corner.ctle_pulse(parameters, "ctle_pulse_large_v_per_a", 4)


def test_slicer_samples_separate_ones_from_zeros():
    parameters = synthetic_parameters()
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]
    samples, slope = corner.slicer_samples(parameters, None, 50e-6, bits)
    ones = samples[numpy.array(bits) == 1]
    zeros = samples[numpy.array(bits) == 0]
    assert ones.min() > 0.0 > zeros.max()
    assert samples.size == slope.size == len(bits)
    assert numpy.all(slope >= 0.0)


# Fewest errors against highest eye

def test_choice_known_answer():
    fewest, highest, shortfall = corner.ctle_choice_shortfall([10, 3, 20, 50], [200.0, 180.0, 250.0, 100.0])
    assert (fewest, highest) == (1, 2)
    assert shortfall == pytest.approx(0.28)


def test_choice_both_orders():
    first = corner.ctle_choice_shortfall([3, 10, 50, 20], [180.0, 200.0, 100.0, 250.0])
    second = corner.ctle_choice_shortfall([20, 50, 10, 3], [250.0, 100.0, 200.0, 180.0])
    assert first[:2] == (0, 3) and second[:2] == (3, 0)
    assert first[2] == pytest.approx(0.28) and second[2] == pytest.approx(0.28)


def test_choice_on_the_highest_eye_has_no_shortfall():
    assert corner.ctle_choice_shortfall([9, 8, 1, 3], [1.0, 2.0, 9.0, 3.0])[2] == 0.0


def test_choice_ties_take_the_lowest_code():
    assert corner.ctle_choice_shortfall([64, 64, 64, 64], [1.0, 3.0, 3.0, 2.0])[:2] == (0, 1)


def test_choice_garbled_input_fails():
    with pytest.raises(ValueError):
        corner.ctle_choice_shortfall([1, 2, 3], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        corner.ctle_choice_shortfall([1, 2, 3, float("nan")], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        corner.ctle_choice_shortfall([1, 2, 3, 4], [1.0, 2.0, "3", 4.0])
    with pytest.raises(ValueError):
        corner.ctle_choice_shortfall([1, 2, 3, 4], [-1.0, -2.0, -3.0, -4.0])


# Code trained over the seeds

def test_trained_code_is_the_most_chosen():
    bench = load_model_bench()
    results = [{"ctle_code": code, "ctle_errors": [10, 20, 30, 40]} for code in (2, 2, 1, 3, 2)]
    assert bench.trained_ctle(results) == (2, 2, [10.0, 20.0, 30.0, 40.0])


def test_trained_code_both_orders_and_ties():
    bench = load_model_bench()
    forward = [{"ctle_code": code, "ctle_errors": [0, 2 * code, 0, 0]} for code in (1, 1, 3, 3)]
    assert bench.trained_ctle(forward) == (1, 2, [0.0, 4.0, 0.0, 0.0])
    assert bench.trained_ctle(forward[::-1]) == (1, 2, [0.0, 4.0, 0.0, 0.0])


def test_trained_code_needs_seeds():
    bench = load_model_bench()
    with pytest.raises(RuntimeError):
        bench.trained_ctle([])
    with pytest.raises(KeyError):
        bench.trained_ctle([{"ctle_code": 1}])
