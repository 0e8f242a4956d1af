"""Front-end balance figures"""

import math

# Reading floor kept after training, in SAR LSB, of which the SAR comparator may take 3
LPF_FLOOR_LSB = 4.0


class BalanceError(ValueError):
    """A balance record that is missing a value or holds one that is not a number."""


def reading(lpf_v, lsb_v):
    """Return the search reading of lpf, floor(4 lpf / LSB), in quarter LSB."""
    if not (math.isfinite(lpf_v) and math.isfinite(lsb_v)) or lsb_v <= 0:
        raise BalanceError(f"cannot read lpf {lpf_v} V with an LSB of {lsb_v} V")
    return math.floor(4 * lpf_v / lsb_v)


def _value(record, key):
    try:
        value = float(record[key])
    except (KeyError, TypeError, ValueError) as error:
        raise BalanceError(f"seed record lacks a number for {key}") from error
    if not math.isfinite(value):
        raise BalanceError(f"seed record holds {value} for {key}")
    return value


def faults(record, fe_bits=7, dcoc_bits=6):
    """Return the reasons a trained seed is unbalanced, an empty list when it balances.

    The record holds 'converged', the trained codes 'fe_code' and 'dcoc_code', and for each
    photocurrent point ('low' at the smallest current, 'high' at 300 uA) whether the sink sits
    at an end stop ('<point>_sink_at_end'), with 'low_lpf_v' and 'lsb_v' for the reading floor.
    """
    if not record.get("converged"):
        return ["no operating point"]
    reasons = []
    for name, bits in (("fe_code", fe_bits), ("dcoc_code", dcoc_bits)):
        code = _value(record, name)
        half = 1 << (bits - 1)
        if code <= -half or code >= half - 1:
            reasons.append(f"{name} {code:.0f} at the end of its range")
    for point in ("low", "high"):
        key = f"{point}_sink_at_end"
        if key not in record:
            raise BalanceError(f"seed record lacks {key}")
        if record[key]:
            reasons.append(f"sink at an end stop at the {point} current")
    floor = _value(record, "low_lpf_v") / _value(record, "lsb_v")
    if floor < LPF_FLOOR_LSB:
        reasons.append(f"lpf {floor:.2f} LSB at the low current, under {LPF_FLOOR_LSB:g}")
    return reasons


def worst_la_offset_mv(records):
    """Return the largest LA output difference, in mV, over the balanced points of every seed."""
    offsets = []
    for record in records:
        if not record.get("converged"):
            continue
        for point in ("low", "high"):
            offsets.append(abs(_value(record, f"{point}_la_mv")))
    if not offsets:
        raise BalanceError("no seed reached an operating point, so no LA offset was measured")
    return max(offsets)
