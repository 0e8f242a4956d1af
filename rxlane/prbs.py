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
