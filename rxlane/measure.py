"""Bit recovery, alignment, eye and power measurements"""

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform that cannot give the figure asked for."""


def _check_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("waveform time runs backwards")
    return time, wave


def falling_edges(time, wave, level):
    """Return the interpolated times at which a waveform falls through a level."""
    time, wave = _check_wave(time, wave)
    above = wave >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, wave, level):
    """Return the interpolated times at which a waveform rises through a level."""
    time, wave = _check_wave(time, wave)
    edges = falling_edges(time, -wave, -level)
    return edges


def sample_outputs(time, outputs, clock, vdd, start=0.0):
    """Sample parallel outputs at each falling edge of their clock after start.

    Return (edge times, bits) with one row of bits for each edge, thresholded at vdd/2.
    """
    edges = falling_edges(time, clock, vdd / 2)
    edges = edges[edges >= start]
    if edges.size == 0:
        raise MeasurementError("the sampling clock has no falling edge")
    bits = np.empty((edges.size, len(outputs)), dtype=np.int8)
    for column, wave in enumerate(outputs):
        _, wave = _check_wave(time, wave)
        bits[:, column] = np.interp(edges, time, wave) > vdd / 2
    return edges, bits


def interleave(edges_a, bits_a, edges_b, bits_b, offset):
    """Merge two demux streams into transmission order.

    Each cycle of demux A is paired with the cycle of demux B whose sampling edge
    lies nearest to the A edge plus offset (the programmed clock phase difference),
    and its bits are taken as A.q0, B.q0, A.q1, B.q1 and so on.
    Return (bits, sample times) of the merged stream.
    """
    edges_a = np.asarray(edges_a, dtype=float)
    edges_b = np.asarray(edges_b, dtype=float)
    if edges_a.size == 0 or edges_b.size == 0:
        raise MeasurementError("a demux stream is empty")
    period = np.median(np.diff(edges_a)) if edges_a.size > 1 else np.inf
    stream = []
    times = []
    for edge, row in zip(edges_a, bits_a):
        nearest = int(np.argmin(np.abs(edges_b - (edge + offset))))
        if abs(edges_b[nearest] - (edge + offset)) > period / 4:
            continue
        if stream and times[-1] >= edge:
            raise MeasurementError("demux cycles overlap in time")
        for position in range(bits_a.shape[1]):
            stream.extend([row[position], bits_b[nearest][position]])
            times.extend([edge, edge])
    if not stream:
        raise MeasurementError("no cycle of demux B pairs with demux A")
    return np.array(stream, dtype=np.int8), np.array(times)


def align(received, received_times, sent, sent_times, first, count,
          min_latency, max_latency):
    """Find the shift that maps received bits onto sent bits and count errors.

    Sent bit n is compared with received bit n - shift for n in first .. first + count - 1.
    Only shifts whose latency (sample time minus send time) stays inside the window for
    every compared bit are tried, and the received stream is never inverted.
    Return a dict with errors, compared, shift and latency range.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    received_times = np.asarray(received_times, dtype=float)
    sent_times = np.asarray(sent_times, dtype=float)
    if first + count > sent.size:
        raise MeasurementError("fewer bits were sent than are to be compared")
    wanted = np.arange(first, first + count)
    best = None
    for shift in range(first + count - received.size, first + 1):
        index = wanted - shift
        if index[0] < 0 or index[-1] >= received.size:
            continue
        latency = received_times[index] - sent_times[wanted]
        if latency.min() < min_latency or latency.max() > max_latency:
            continue
        errors = int(np.count_nonzero(received[index] != sent[wanted]))
        if best is None or errors < best["errors"]:
            best = {"errors": errors, "compared": count, "shift": shift,
                    "latency_min": latency.min(), "latency_max": latency.max()}
    if best is None:
        raise MeasurementError("no alignment lies inside the latency window")
    return best


def eye(time, wave, sent, sent_times, first, count, ui, delays):
    """Measure the eye of a differential waveform against the bits that were sent.

    Each sent bit n (first .. first + count - 1) is sampled at sent_times[n] + delay for
    every delay in the grid. The eye height is the largest opening (lowest one minus
    highest zero) over the grid. The eye width is the span of delays around that point
    over which every one stays above zero and every zero below it, in UI.
    Return a dict with height, width (UI) and the delay at the centre of the width.
    """
    time, wave = _check_wave(time, wave)
    sent = np.asarray(sent)[first:first + count]
    starts = np.asarray(sent_times, dtype=float)[first:first + count]
    if sent.size != count or not np.any(sent == 1) or not np.any(sent == 0):
        raise MeasurementError("the compared bits need both ones and zeros")
    delays = np.asarray(delays, dtype=float)
    if starts[0] + delays[0] < time[0] or starts[-1] + delays[-1] > time[-1]:
        raise MeasurementError("the eye window runs past the waveform")
    samples = np.interp(starts[None, :] + delays[:, None], time, wave)
    lowest_one = np.where(sent == 1, samples, np.inf).min(axis=1)
    highest_zero = np.where(sent == 0, samples, -np.inf).max(axis=1)
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    open_mask = (lowest_one > 0) & (highest_zero < 0)
    if not open_mask[best]:
        return {"height": opening[best], "width": 0.0, "centre": delays[best]}
    low = best
    while low > 0 and open_mask[low - 1]:
        low -= 1
    high = best
    while high < delays.size - 1 and open_mask[high + 1]:
        high += 1
    if low == 0 or high == delays.size - 1:
        raise MeasurementError("the eye opening reaches the end of the delay window")
    step = delays[1] - delays[0]
    width = (delays[high] - delays[low] + step) / ui
    return {"height": opening[best], "width": min(width, 1.0),
            "centre": 0.5 * (delays[low] + delays[high])}


def average_power(time, current, vdd, start, stop):
    """Return the average power that a supply delivers between two times.

    The current is ngspice's source current, negative while the source delivers power.
    """
    time, current = _check_wave(time, current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("the power window runs past the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return -charge / (stop - start) * vdd
