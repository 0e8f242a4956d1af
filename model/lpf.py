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
