"""Demux output timing at the deserialiser"""

import numpy as np

from rxlane.measure import MeasurementError, falling_edges, rising_edges


def buffer_delays(time, source, buffered, level, window, skip=1):
    """Return the delay from each rising source edge, after the first skip, to the next rising buffered edge.

    A source edge with no buffered edge within window after it raises.
    """
    starts = rising_edges(time, source, level)[skip:]
    ends = rising_edges(time, buffered, level)
    starts = starts[starts + window <= time[-1]]
    if starts.size == 0:
        raise MeasurementError("the clock source has no whole edge to time")
    delays = []
    for start in starts:
        later = ends[(ends >= start) & (ends < start + window)]
        if later.size == 0:
            raise MeasurementError(f"no buffered edge follows the source edge at {start * 1e12:.1f} ps")
        delays.append(later[0] - start)
    return np.array(delays)


def output_changes(time, clock, outputs, level, window, skip=2):
    """Return the delay from each rising clock edge, after the first skip, to each output crossing after it.

    Every crossing after the first counted edge must fall within window of an edge, because an output
    that changes elsewhere cannot be timed from the clock. Returns four arrays: the delay, the crossing
    time, whether the output rose, and the index of the output.
    """
    edges = rising_edges(time, clock, level)[skip:]
    edges = edges[edges + window <= time[-1]]
    if edges.size == 0:
        raise MeasurementError("the clock has no whole edge to time")
    delays, times, rising, owners = [], [], [], []
    for index, wave in enumerate(outputs):
        ups = rising_edges(time, wave, level)
        downs = falling_edges(time, wave, level)
        crossings = np.concatenate([ups, downs])
        directions = np.concatenate([np.ones(ups.size, bool), np.zeros(downs.size, bool)])
        counted = (crossings >= edges[0]) & (crossings < edges[-1] + window)
        for crossing, direction in zip(crossings[counted], directions[counted]):
            before = edges[edges <= crossing]
            delay = crossing - before[-1]
            if delay >= window:
                raise MeasurementError(
                    f"output {index} changes {delay * 1e12:.1f} ps after a clock edge, outside the window")
            delays.append(delay)
            times.append(crossing)
            rising.append(direction)
            owners.append(index)
    if not delays:
        raise MeasurementError("no output changed after a counted clock edge")
    return np.array(delays), np.array(times), np.array(rising), np.array(owners)


def transitions(time, wave, low, high, crossings, rising):
    """Return the low-to-high transition time of each output edge around its mid-level crossing."""
    up_low, up_high = rising_edges(time, wave, low), rising_edges(time, wave, high)
    down_high, down_low = falling_edges(time, wave, high), falling_edges(time, wave, low)
    times = []
    for crossing, up in zip(crossings, rising):
        first, last = (up_low, up_high) if up else (down_high, down_low)
        started = first[first <= crossing]
        ended = last[last >= crossing]
        if started.size == 0 or ended.size == 0:
            raise MeasurementError(f"the edge at {crossing * 1e12:.1f} ps does not pass both levels")
        times.append(ended[0] - started[-1])
    return np.array(times)
