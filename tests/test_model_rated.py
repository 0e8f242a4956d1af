"""Rated-level link and code sweep tests."""

import math

import numpy
import pytest

from model import apd, ber, chain, corner, pulse
from rxlane import blocks
from model.prbs import prbs7, prbs31_long_runs
from test_model_corner import synthetic_parameters

UI = pulse.UI
STEP = UI / 64
GAIN_OHM = 1000.0


def square_link(noise_a=2e-6, offset_v=0.0, multiplication=1.0, bandwidth=12e9):
    """A lane with no ISI: steps of GAIN_OHM volts per ampere at once and a linear LA of gain 10."""
    levels = GAIN_OHM * numpy.repeat(prbs7(127), 64).astype(float)
    pattern = pulse.PulseResponse(STEP * numpy.arange(levels.size), levels)
    limiter = chain.LimitingAmplifier([-1.0, 0.0, 1.0], [-10.0, 0.0, 10.0])
    return ber.RatedLink(pattern, prbs7(127), limiter, multiplication, GAIN_OHM, noise_a, bandwidth,
                         offset_v=offset_v, jitter_ui=0.0)


def expected_ber(link, average_w):
    """Tails of the two levels that the offset loop leaves, computed here from the optical levels."""
    power_one, power_zero = ber.optical_levels(average_w)
    swing = link.multiplication * apd.RESPONSIVITY * (power_one - power_zero)
    ones = int(numpy.sum(prbs7(127)))
    zeros = 127 - ones
    sigma_one = math.sqrt(link.input_noise_a ** 2 + ber.shot_noise_variance(
        apd.RESPONSIVITY * power_one, link.multiplication, bandwidth=link.shot_bandwidth_hz))
    sigma_zero = math.sqrt(link.input_noise_a ** 2 + ber.shot_noise_variance(
        apd.RESPONSIVITY * power_zero, link.multiplication, bandwidth=link.shot_bandwidth_hz))
    high = swing * zeros / 127
    low = swing * ones / 127
    return (ones * ber.tail(high / sigma_one) + zeros * ber.tail(low / sigma_zero)) / 127


def test_square_pulse_known_answer():
    for multiplication in (1.0, 30.0):
        link = square_link(multiplication=multiplication)
        for power_dbm in (-24.0, -22.0):
            average = apd.dbm_to_watts(power_dbm)
            assert link.best_ber(average) == pytest.approx(float(expected_ber(link, average)), rel=0.02)


def test_shot_noise_takes_the_chain_bandwidth():
    # At M = 30 the shot noise dominates, so twice its bandwidth costs about 1.5 dB
    narrow = square_link(noise_a=0.5e-6, multiplication=30.0, bandwidth=8e9).sensitivity_dbm()
    wide = square_link(noise_a=0.5e-6, multiplication=30.0, bandwidth=16e9).sensitivity_dbm()
    assert 1.0 < wide - narrow < 3.01
    with pytest.raises(ValueError):
        square_link(bandwidth=0.0)


def test_square_pulse_sensitivity_moves_with_noise():
    low = square_link(noise_a=2e-6).sensitivity_dbm()
    high = square_link(noise_a=4e-6).sensitivity_dbm()
    # With shot noise small at M = 1, twice the noise needs twice the swing
    assert high - low == pytest.approx(10.0 * math.log10(2.0), abs=0.15)


@pytest.mark.parametrize("offset_v", [0.05, -0.05])
def test_worst_sign_in_both_orders(offset_v):
    link = square_link(offset_v=offset_v)
    average = apd.dbm_to_watts(-22.0)
    delays = link.search_delays(average)
    plus = link.ber(average, delays, 1.0)
    minus = link.ber(average, delays, -1.0)
    assert not numpy.allclose(plus, minus)
    assert numpy.array_equal(link.worst_ber(average, delays), numpy.maximum(plus, minus))
    # A threshold moved towards the weaker ones level hurts more
    worse = plus if offset_v > 0.0 else minus
    assert link.best_ber(average) == pytest.approx(float(worse.min()))


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        square_link(noise_a=-1e-6)
    with pytest.raises(ValueError):
        square_link(multiplication=0.5)
    parameters = synthetic_parameters()
    del parameters["model"]["noise_by_code"]
    steps = [0.0] * 64 + [1000.0] * 192
    rated = {"ctle_code": 1, "step_s": STEP, "ctle_rise_v_per_a": steps, "ctle_fall_v_per_a": steps,
             "zero_a": 10e-6, "one_a": 40e-6}
    with pytest.raises(ValueError, match="noise_by_code"):
        corner.rated_link(parameters, rated, 200)
    parameters["model"]["noise_by_code"] = [{"input_noise_a": 2e-6, "chain_mid_ohm": float("nan")}] * 4
    with pytest.raises(ValueError, match="chain_mid_ohm"):
        corner.rated_link(parameters, rated, 200)
    parameters["model"]["noise_by_code"] = [{"input_noise_a": 2e-6, "chain_mid_ohm": 5000.0}] * 4
    with pytest.raises(ValueError, match="shot_bandwidth_hz"):
        corner.rated_link(parameters, rated, 200)
    with pytest.raises(blocks.BlockRunError):
        blocks.rated_pulse("header", "netlist", "/tmp", "bad", 1e-15, (40e-6, 10e-6), 1, 0.7)
    with pytest.raises(blocks.BlockRunError):
        blocks.rated_pulse("header", "netlist", "/tmp", "bad", 1e-15, (10e-6, 40e-6), 4, 0.7)


def test_levels_known_answer():
    zero, one = corner.levels(-20.0, 250)
    gain = apd.gain(250)
    # 6 dB extinction: the one level is 3.98 times the zero level, about 2 x 10 uW x 0.8
    assert one == pytest.approx(gain * 0.4 * 2e-5 * 3.981 / 4.981, rel=1e-3)
    assert zero == pytest.approx(gain * 0.4 * 2e-5 / 4.981, rel=1e-3)


def test_sweep_moves_up_with_noise():
    parameters = synthetic_parameters()
    steps = numpy.cumsum(parameters["model"]["ctle_pulse_small_v_per_a"]) * STEP / UI
    rated = {"ctle_code": 1, "step_s": STEP, "ctle_rise_v_per_a": list(steps), "ctle_fall_v_per_a": list(steps),
             "zero_a": 10e-6, "one_a": 40e-6}
    codes = list(range(200, 256, 5)) + [255]
    bests = []
    for noise in (1e-6, 4e-6):
        parameters["model"]["noise_by_code"] = [{"input_noise_a": noise, "chain_mid_ohm": 5000.0,
                                                 "shot_bandwidth_hz": 12e9}] * 4
        _, sensitivities, best = corner.code_sweep(parameters, rated, codes)
        assert sensitivities[codes.index(best)] == min(sensitivities)
        bests.append(best)
    # More noise at the slicer puts the optimum at a higher gain
    assert bests[1] > bests[0]


def test_no_sensitivity_gives_range_top():
    # A signal far under the noise never reaches 1e-12 within the power range
    link = square_link(noise_a=1.0)
    with pytest.raises(ber.NoSensitivity):
        link.sensitivity_dbm()
    assert corner.sensitivity_or_top(link) == ber.POWER_RANGE_DBM[1]


# Build the pattern from the step of each edge
def single_pole_step(size=16 * 64, tau=UI / 3):
    time = STEP * numpy.arange(size)
    return 1.0 - numpy.exp(-time / tau)


def test_edge_wave_of_a_linear_chain_is_its_pulse_pattern():
    print("edge wave of a single pole against its pulse pattern")
    step = single_pole_step()
    shape = pulse.single_pole_pulse(STEP * numpy.arange(step.size), UI / 3)
    bits = prbs7(127)
    edges = pulse.edge_wave(step, step, bits)
    pulses = pulse.pattern_wave(shape, bits)
    assert numpy.max(numpy.abs(edges - pulses)) < 1e-3


def test_slow_falling_edge_lifts_the_zeros_after_it():
    bits = prbs7(127)
    fast = single_pole_step(tau=UI / 4)
    slow = single_pole_step(tau=UI / 1.5)
    symmetric = pulse.edge_wave(fast, fast, bits)
    slow_fall = pulse.edge_wave(fast, slow, bits)
    slow_rise = pulse.edge_wave(slow, fast, bits)
    # The first bit after a falling edge, sampled mid-bit
    after_fall = [index for index in range(1, 127) if bits[index] == 0 and bits[index - 1] == 1]
    middle = numpy.array(after_fall) * 64 + 32
    assert numpy.all(slow_fall[middle] > symmetric[middle] + 0.05)
    # A slow rising edge leaves the ones short instead, so those zeros sit no higher
    assert numpy.all(slow_rise[middle] <= symmetric[middle] + 1e-9)


def test_edge_wave_bad_steps_fail():
    bits = prbs7(127)
    step = single_pole_step()
    with pytest.raises(ValueError, match="settles"):
        pulse.edge_wave(step, 1.1 * step, bits)
    garbled = step.copy()
    garbled[10] = numpy.nan
    with pytest.raises(ValueError):
        pulse.edge_wave(garbled, step, bits)
    with pytest.raises(ValueError):
        pulse.edge_wave(step[:64], step[:64], bits)
    with pytest.raises(ValueError):
        pulse.edge_wave(step, step, [0, 2, 1])


def test_aperture_known_answer():
    print("a 4 GHz tone through a 12.5 ps window")
    time = STEP * numpy.arange(127 * 64)
    frequency = 1.0 / (UI * 127 / 126)
    tone = numpy.sin(2.0 * math.pi * frequency * time)
    averaged = chain.aperture(tone, STEP, 12.5e-12)
    assert numpy.max(numpy.abs(averaged)) == pytest.approx(numpy.sinc(frequency * 12.5e-12), rel=2e-3)
    assert numpy.allclose(chain.aperture(tone, STEP, 0.0), tone)
    with pytest.raises(ValueError):
        chain.aperture(tone, STEP, -1e-12)


def test_pattern_source_known_answer():
    source, first, stop = blocks.pattern_source([1, 0, 0, 1], 10e-6, 40e-6, prefix_bits=2)
    values = [float(field) for field in source[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    # Prefix 0 1, then 1 0 0 1: edges at the prefix's second bit, the pattern's second bit and its last
    assert points[0] == (0.0, 10e-6)
    assert [round(time / UI, 3) for time, _ in points[1::2]] == [round((blocks.PULSE_START + k * UI) / UI, 3)
                                                                 for k in (1, 3, 5)]
    assert first == pytest.approx(blocks.PULSE_START + 2 * UI)
    assert stop == pytest.approx(blocks.PULSE_START + 6 * UI)
    with pytest.raises(blocks.BlockRunError):
        blocks.pattern_source([1, 2, 0], 10e-6, 40e-6)


def test_pattern_that_does_not_span_a_period_fails():
    short = pulse.PulseResponse(STEP * numpy.arange(100 * 64), numpy.zeros(100 * 64))
    limiter = chain.LimitingAmplifier([-1.0, 0.0, 1.0], [-10.0, 0.0, 10.0])
    with pytest.raises(ValueError, match="period"):
        ber.RatedLink(short, prbs7(127), limiter, 10.0, GAIN_OHM, 1e-6, 10e9)


def long_run_link(high_pass_hz):
    """The square lane of square_link on the PRBS31 stretch with its 31 ones, through a high-pass."""
    bits = prbs31_long_runs(1024, 512)
    levels = GAIN_OHM * numpy.repeat(bits, 64).astype(float)
    pattern = pulse.PulseResponse(STEP * numpy.arange(levels.size), levels)
    limiter = chain.LimitingAmplifier([-1.0, 0.0, 1.0], [-10.0, 0.0, 10.0])
    return ber.RatedLink(pattern, bits, limiter, 1.0, GAIN_OHM, 2e-6, 12e9, jitter_ui=0.0,
                         high_pass_hz=high_pass_hz)


def test_high_pass_droops_the_long_runs():
    plain, slow, fast = (long_run_link(hz) for hz in (0.0, 2e6, 20e6))
    run = slice(512 * 64, (512 + 31) * 64)
    # The last one of the 31 ones sits lower than the first by 1 - exp(-2 pi f t) of its height over
    # the mean, half the swing
    for link, hz in ((slow, 2e6), (fast, 20e6)):
        wave = link.unit_wave[run]
        drop = (wave[32] - wave[-32]) / GAIN_OHM
        assert drop == pytest.approx(0.5 * (1.0 - math.exp(-2 * math.pi * hz * 30 * UI)), rel=0.05)
    assert numpy.ptp(plain.unit_wave[run]) == 0.0
    # More droop needs more light
    power = apd.dbm_to_watts(-17.0)
    assert plain.ber(power, [32])[0] < slow.ber(power, [32])[0] < fast.ber(power, [32])[0]


def test_rated_link_takes_bits_only_from_a_step_run():
    parameters = synthetic_parameters()
    parameters["model"]["noise_by_code"] = [{"input_noise_a": 2e-6, "chain_mid_ohm": 5000.0,
                                             "shot_bandwidth_hz": 12e9}] * 4
    steps = numpy.cumsum(parameters["model"]["ctle_pulse_small_v_per_a"]) * STEP / UI
    rated = {"ctle_code": 1, "step_s": STEP, "ctle_rise_v_per_a": list(steps), "ctle_fall_v_per_a": list(steps),
             "zero_a": 10e-6, "one_a": 40e-6}
    bits = prbs31_long_runs(512, 256)
    link = corner.rated_link(parameters, rated, 200, bits=bits)
    assert numpy.array_equal(link.bits, bits)
    pattern_run = {"ctle_code": 1, "step_s": STEP, "ctle_pattern_v_per_a": [0.0] * (127 * 64)}
    with pytest.raises(ValueError, match="PRBS7"):
        corner.rated_link(parameters, pattern_run, 200, bits=bits)
    # The high-pass needs its corner in the parameters
    with pytest.raises(ValueError, match="high_pass_hz"):
        corner.rated_link(parameters, rated, 200, high_pass=True)
    parameters["model"]["high_pass_hz"] = 2e6
    assert corner.rated_link(parameters, rated, 200, high_pass=True).high_pass_hz == 2e6
