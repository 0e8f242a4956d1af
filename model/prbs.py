"""PRBS generator"""

import numpy as np


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit seed."""
    if count < 0:
        raise ValueError("bit count must not be negative")
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed of zero locks the register")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits


def prbs31(count, window=None):
    """Return count bits of PRBS31 (x^31 + x^28 + 1), a[n] = a[n-31] ^ a[n-28], as the RTL's generator.

    window is the sequence's first 31 bits, earliest first; all ones when not given.
    """
    if count < 0:
        raise ValueError("bit count must not be negative")
    start = np.ones(31, dtype=np.int8) if window is None else np.asarray(window, dtype=np.int8)
    if start.shape != (31,) or np.any((start != 0) & (start != 1)):
        raise ValueError("a PRBS31 window holds 31 bits of 0 and 1")
    if not start.any():
        raise ValueError("a PRBS31 window of zeros locks the register")
    bits = np.empty(max(count, 31), dtype=np.int8)
    bits[:31] = start
    for index in range(31, bits.size):
        bits[index] = bits[index - 31] ^ bits[index - 28]
    return bits[:count]


def prbs31_long_runs(count, lead):
    """Return count bits of PRBS31 in which the sequence's run of 31 ones starts at bit lead.

    The bits before it come from the recurrence run backwards, a[n-1] = a[n+30] ^ a[n+2], so the
    whole segment is one stretch of the sequence. The 31 ones are followed by 28 zeros.
    """
    if not 0 <= lead <= count - 31:
        raise ValueError(f"the run of 31 ones must fit in {count} bits from bit {lead}")
    forward = prbs31(count - lead + 31)
    earlier = []
    window = list(forward[:33])
    for _ in range(lead):
        bit = window[30] ^ window[2]
        window.insert(0, bit)
        window.pop()
        earlier.append(bit)
    return np.concatenate([np.array(earlier[::-1], dtype=np.int8), forward[:count - lead]])


def longest_run(bits):
    """Return the longest run of equal bits; an empty input raises."""
    values = np.asarray(bits)
    if values.size == 0:
        raise ValueError("no bits to count runs in")
    if np.any((values != 0) & (values != 1)):
        raise ValueError("bits must be 0 or 1")
    changes = np.flatnonzero(np.diff(values) != 0)
    edges = np.concatenate([[-1], changes, [values.size - 1]])
    return int(np.max(np.diff(edges)))
