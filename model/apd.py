"""Bench APD gain and noise."""

import math

ELECTRON_CHARGE = 1.602176634e-19
BREAKDOWN_V = 10.0
# The bias supply's offset puts the top code at M = 98.3, under the specification's bound of
# M = 100, so that the best gain of the chain with its own shot-noise bandwidth (M of 30 to 39)
# lies four codes below the top, where a breakdown 0.5 % above nominal still meets its limit.
BIAS_OFFSET_V = 4.084
BIAS_STEP_V = 0.023
RESPONSIVITY = 0.4
IONISATION_RATIO = 0.02
NOISE_BANDWIDTH = 8e9
CODE_MAX = 255


def dbm_to_watts(power_dbm):
    return 1e-3 * 10.0 ** (power_dbm / 10.0)


def reverse_voltage(code):
    return BIAS_OFFSET_V + BIAS_STEP_V * code


def gain_at_voltage(voltage, breakdown=BREAKDOWN_V):
    ratio = voltage / breakdown
    if ratio >= 1.0:
        raise ValueError(f"reverse voltage {voltage} V at or above breakdown {breakdown} V")
    return 1.0 / (1.0 - ratio * ratio)


def gain(code, breakdown=BREAKDOWN_V):
    return gain_at_voltage(reverse_voltage(code), breakdown)


def excess_noise(multiplication, k=IONISATION_RATIO):
    return k * multiplication + (1.0 - k) * (2.0 - 1.0 / multiplication)


def photocurrent(code, power_w, breakdown=BREAKDOWN_V):
    return gain(code, breakdown) * RESPONSIVITY * power_w


def optimum_gain(power_w, input_noise_a, k=IONISATION_RATIO, bandwidth=NOISE_BANDWIDTH):
    if power_w <= 0.0 or input_noise_a <= 0.0:
        raise ValueError("optical power and input noise must be positive")
    return (input_noise_a ** 2 / (ELECTRON_CHARGE * k * RESPONSIVITY * power_w * bandwidth)) ** (1.0 / 3.0)


def code_for_gain(multiplication, breakdown=BREAKDOWN_V):
    """Real-valued bias code that gives the gain, by inverting the Miller form."""
    if multiplication < 1.0:
        raise ValueError("gain below 1")
    voltage = breakdown * math.sqrt(1.0 - 1.0 / multiplication)
    return (voltage - BIAS_OFFSET_V) / BIAS_STEP_V


def optimum_code(power_w, input_noise_a, breakdown=BREAKDOWN_V, bandwidth=NOISE_BANDWIDTH):
    return code_for_gain(optimum_gain(power_w, input_noise_a, bandwidth=bandwidth), breakdown)
