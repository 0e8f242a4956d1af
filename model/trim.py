"""Trim searches of the training logic"""


def binary_trim(too_high, bits=6):
    """Run the successive-approximation trim of rx_trim and return its signed code.

    too_high(code) takes a signed trial code and says whether the trimmed quantity
    lies above its target there (for a slicer, more ones than zeros; for the offset
    loop, a rising lpf; for the front end, a reading above the target). The search
    starts at code 0, tries each bit from the top, and clears the trial bit where
    too_high holds, as the logic does with its offset-binary code.
    """
    if bits < 1:
        raise ValueError("a trim needs at least one bit")
    half = 1 << (bits - 1)
    offset = half
    for bit in range(bits - 1, -1, -1):
        if too_high(offset - half):
            offset &= ~(1 << bit)
        if bit > 0:
            offset |= 1 << (bit - 1)
    return offset - half
