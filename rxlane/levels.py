"""High and low levels of a differential pair at the eye centre"""

import numpy as np

from rxlane.measure import MeasurementError, _check_wave


def pair_levels(time, positive, negative, sent, sent_times, first, count, delay):
    """Measure each side of a pair at the eye centre of the compared bits.

    Each side is sampled at sent_times[n] + delay for the compared bits. A side's high
    level is its mean over the bits that drive it high (ones for the positive side,
    zeros for the negative side), and its low level the mean over the other bits.
    Return a dict of the four levels, each side's swing, the common mode (mean of the four levels) and the
    differences of the two sides' high and low levels (positive minus negative), and the output
    offset, the middle of the differential levels of ones and zeros, in volts.
    """
    time, positive = _check_wave(time, positive)
    _, negative = _check_wave(time, negative)
    sent = np.asarray(sent)[first:first + count]
    starts = np.asarray(sent_times, dtype=float)[first:first + count]
    if sent.size != count or starts.size != count:
        raise MeasurementError("fewer bits were sent than are compared")
    if not np.any(sent == 1) or not np.any(sent == 0):
        raise MeasurementError("the compared bits need both ones and zeros")
    instants = starts + delay
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("the level window runs past the waveform")
    plus = np.interp(instants, time, positive)
    minus = np.interp(instants, time, negative)
    ones = sent == 1
    levels = {"p_high": plus[ones].mean(), "p_low": plus[~ones].mean(),
              "n_high": minus[~ones].mean(), "n_low": minus[ones].mean()}
    levels["p_swing"] = levels["p_high"] - levels["p_low"]
    levels["n_swing"] = levels["n_high"] - levels["n_low"]
    levels["common_mode"] = 0.25 * (levels["p_high"] + levels["p_low"] + levels["n_high"] + levels["n_low"])
    levels["high_difference"] = levels["p_high"] - levels["n_high"]
    levels["low_difference"] = levels["p_low"] - levels["n_low"]
    # Output offset: the middle of the differential one and zero levels
    levels["offset"] = 0.5 * ((levels["p_high"] - levels["n_low"]) + (levels["p_low"] - levels["n_high"]))
    return levels
