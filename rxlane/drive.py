"""Lane drive at an optical power"""

import math
import re

import numpy as np

from model import apd, corner
from rxlane import wiring


class DriveError(ValueError):
    """A drive level or an offset loop balance that cannot be used."""


def photocurrents(power_dbm, code):
    """Return the one and zero photocurrents in amperes at an average power and a bias code."""
    if not math.isfinite(power_dbm):
        raise DriveError(f"optical power {power_dbm!r} dBm is not a number")
    if int(code) != code or not 0 <= code <= apd.CODE_MAX:
        raise DriveError(f"bias code {code!r} is outside 0 .. {apd.CODE_MAX}")
    zero, one = corner.levels(power_dbm, int(code))
    return one, zero


def lpf_for_sink(transfer, sink_a):
    """Return the lpf that the dcoc transfer gives for a sink current in amperes."""
    sink_ua = np.asarray(transfer["sink_ua"], dtype=float)
    lpf_v = np.asarray(transfer["lpf_v"], dtype=float)
    if sink_ua.size < 2 or sink_ua.shape != lpf_v.shape:
        raise DriveError("the dcoc transfer needs two points or more of sink_ua and lpf_v")
    if not (np.all(np.isfinite(sink_ua)) and np.all(np.isfinite(lpf_v))):
        raise DriveError("the dcoc transfer holds a value that is not finite")
    if np.any(np.diff(sink_ua) <= 0.0):
        raise DriveError("the dcoc transfer's sink current does not rise")
    current_ua = sink_a * 1e6
    if not sink_ua[0] <= current_ua <= sink_ua[-1]:
        raise DriveError(f"{current_ua:.1f} uA lies outside the dcoc transfer, "
                         f"{sink_ua[0]:.1f} to {sink_ua[-1]:.1f} uA")
    return float(np.interp(current_ua, sink_ua, lpf_v))


def meter_sink(lane, meter="Vmeter_sink"):
    """Return the lane with a 0 V meter between the pad and the dcoc sink.

    The meter's current, i(v.xlane.vmeter_sink), is positive while the sink draws from the pad.
    """
    output = []
    found = False
    for statement in wiring.statements(lane):
        if not statement[0].lower().startswith("xdcoc "):
            output.extend(statement)
            continue
        codes = [line.split("$")[0] for line in statement]
        nodes = " ".join(code.lstrip("+") for code in codes).split()

        # Check the sink node, the tenth after the instance name
        if len(nodes) < 16 or nodes[10] != "pad":
            raise DriveError("the dcoc instance does not sink from the pad at its tenth node")
        for line, code in zip(statement, codes):
            output.append(re.sub(r"(?<=\s)pad(?=\s|$)", "dcoc_sink", code) + line[len(code):])
        output.append(f"{meter} pad dcoc_sink 0")
        found = True
    if not found:
        raise DriveError("the lane holds no dcoc instance")
    return "\n".join(output) + "\n"


def expected_sink(parameters, photocurrent_a, front_trim):
    """Return the dcoc sink in amperes for a photocurrent at a front-end trim code.

    The sink carries the photocurrent and the front end's offset at the trim code
    (front.sink_offset_ua of the corner parameters), as in the lane model.
    """
    offsets = parameters["front"]["sink_offset_ua"]
    if len(offsets) != 128:
        raise DriveError(f"the front-end trim table holds {len(offsets)} codes, not 128")
    if int(front_trim) != front_trim or not -64 <= front_trim <= 63:
        raise DriveError(f"front-end trim {front_trim!r} is outside -64 .. 63")
    offset = float(offsets[int(front_trim) + 64])
    if not (math.isfinite(offset) and math.isfinite(photocurrent_a)):
        raise DriveError("the photocurrent or the front-end offset is not a number")
    return max(0.0, photocurrent_a + offset * 1e-6)


def sink_balance(expected_a, sink_a, tolerance):
    """Return the sink's shortfall as a fraction of the expected sink, or raise beyond the tolerance."""
    if not (math.isfinite(expected_a) and math.isfinite(sink_a)) or expected_a <= 0.0:
        raise DriveError(f"cannot compare a sink of {sink_a!r} A with an expected {expected_a!r} A")
    shortfall = (expected_a - sink_a) / expected_a
    if abs(shortfall) > tolerance:
        raise DriveError(f"the dcoc sinks {sink_a * 1e6:.2f} uA against {expected_a * 1e6:.2f} uA expected "
                         f"({shortfall * 100:+.2f} % short, tolerance {tolerance * 100:g} %)")
    return shortfall


def window_mean(time, wave, start, stop):
    """Return the time average of a waveform between two times, by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise DriveError("a waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise DriveError("a waveform holds a value that is not finite")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise DriveError("the averaging window runs past the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def imbalance(time, difference, start, stop):
    """Return the mean of a differential waveform over its mean magnitude, between two times."""
    magnitude = window_mean(time, np.abs(np.asarray(difference, dtype=float)), start, stop)
    if magnitude <= 0.0:
        raise DriveError("the differential waveform is zero over the window")
    return window_mean(time, difference, start, stop) / magnitude
