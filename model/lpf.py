"""Offset loop lpf against bias code."""

from pathlib import Path

import numpy

from model import apd

SAR_FULL_SCALE_V = 0.5
SAR_CODES = 128
SAR_LSB_V = SAR_FULL_SCALE_V / SAR_CODES


class DcocTransfer:
    def __init__(self, path):
        self.path = Path(path)
        self.sink_ua, self.lpf_v = self._read(self.path)

    @staticmethod
    def _read(path):
        rows = []
        header = None
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = [field.strip() for field in text.split(",")]
            if header is None:
                header = fields
                if header[:2] != ["sink_ua", "lpf_v"]:
                    raise ValueError(f"{path}:{number} expected columns sink_ua,lpf_v, found {text}")
                continue
            try:
                rows.append((float(fields[0]), float(fields[1])))
            except (ValueError, IndexError) as error:
                raise ValueError(f"{path}:{number} unreadable row {text}") from error
        if len(rows) < 2:
            raise ValueError(f"{path} holds fewer than two rows")
        table = numpy.array(rows)
        if numpy.any(numpy.diff(table[:, 0]) <= 0.0):
            raise ValueError(f"{path} sink current is not rising")
        return table[:, 0], table[:, 1]

    def lpf_volts(self, sink_ua):
        """Interpolate the lpf voltage, holding the end values outside the table."""
        return numpy.interp(sink_ua, self.sink_ua, self.lpf_v)

    def lpf_lsb(self, sink_ua, lsb_v=SAR_LSB_V):
        return self.lpf_volts(sink_ua) / lsb_v


def lpf_for_code(transfer, code, power_w, breakdown=apd.BREAKDOWN_V):
    """lpf voltage at a bias code, with the loop sinking the average photocurrent."""
    return transfer.lpf_volts(1e6 * apd.photocurrent(code, power_w, breakdown))


def search_reading(parameters, code, power_w, breakdown=apd.BREAKDOWN_V, front_trim=0):
    """Noiseless sum of the four dithered readings at a bias code, in quarter LSB, with the loop settled.

    parameters are corner parameters (front.sink_offset_ua, dcoc_transfer, sar). The code may be
    fractional.
    """
    photo = 1e6 * apd.photocurrent(code, power_w, breakdown)
    sink = max(0.0, photo + parameters["front"]["sink_offset_ua"][front_trim + 64])
    lpf = float(numpy.interp(sink, parameters["dcoc_transfer"]["sink_ua"], parameters["dcoc_transfer"]["lpf_v"]))
    return 4.0 * (lpf + parameters["sar"]["offset_v"]) / parameters["sar"]["lsb_v"]


def second_difference(parameters, code, power_w, breakdown=apd.BREAKDOWN_V, front_trim=0):
    """x(c) - 2 x(c-2) + x(c-4) of the search's readings, in quarter LSB."""
    def reading(c):
        return search_reading(parameters, c, power_w, breakdown, front_trim)

    return reading(code) - 2.0 * reading(code - 2) + reading(code - 4)


def first_limit_code(parameters, power_w, limit, breakdown=apd.BREAKDOWN_V, front_trim=0):
    """First code whose noiseless second difference reaches the limit, or None."""
    for code in range(4, apd.CODE_MAX + 1):
        if second_difference(parameters, code, power_w, breakdown, front_trim) >= limit:
            return code
    return None


def search_limit(parameters, input_noise_a, power_w, breakdown=apd.BREAKDOWN_V, bandwidth=apd.NOISE_BANDWIDTH):
    """LIMIT for a lane whose input-referred noise is input_noise_a: the second difference at the code of M_opt.

    At M_opt the product P M^3 is i_n^2/(q k R B_n), so the second difference there follows the
    noise and hardly the optical power. The two-code stencil reaches back to codes of lower
    gain, so it grows about as i_n^1.6 rather than i_n^2.
    """
    code = apd.optimum_code(power_w, input_noise_a, breakdown, bandwidth)
    if code > apd.CODE_MAX:
        raise ValueError(f"M_opt code {code:.2f} lies above the code range")
    return second_difference(parameters, code, power_w, breakdown)
