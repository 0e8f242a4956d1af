"""Lane model around the logic."""

import bisect
import json
import math
from pathlib import Path

import numpy

from model import apd, ber, corner

SUBSTEP_S = 20e-9
COMPARE_DELAY_PS = 200
BIT_RATE = 16e9
TRAIN_SEARCH = 4
TRAIN_CTLE = 8
SLICER_TRIMS = (2, 3)
# States of the CTLE step in which the checker reads data
CTLE_COUNTING = (1, 2, 3, 4, 6)
PATTERN_BITS = 127
# Slicer inputs are kept for gains 0.5 % apart
GAIN_RATIO = 1.005

# Net integrator offset times time that lifts lpf off zero from the offset loop's low rail, in mV us.
# From benches/blocks/dcoc_lift.sp at each corner, trim codes 10 and 20, with the 32.2 pF integrator.
RAIL_DEPTH_MV_US = {"tt": 697.0, "slow": 692.0, "fast": 531.0}

# Keys read from the corner parameters, with the list length where one is fixed
REQUIRED = {
    ("corner",): None,
    ("sar", "lsb_v"): None,
    ("sar", "offset_v"): None,
    ("sar", "noise_v"): None,
    ("dcoc_transfer", "sink_ua"): 0,
    ("dcoc_transfer", "lpf_v"): 0,
    ("front", "sink_offset_ua"): 128,
    ("dcoc", "offset_mv"): None,
    ("dcoc", "trim_mv"): 64,
    ("dcoc", "drift_lsb_per_us_per_mv"): None,
    ("slicer", "offset_mv"): 2,
    ("slicer", "trim_mv"): 64,
    ("slicer", "noise_mv"): None,
    ("loop", "tau_s"): None,
    ("supply", "tau_s"): None,
    ("input_noise_a",): None,
}


def load_parameters(path):
    """Read and check the corner parameters; a missing or garbled file raises."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise FileNotFoundError(f"corner parameters {path} not found") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"corner parameters {path} are not JSON: {error}") from error

    for keys, length in REQUIRED.items():
        value = data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise ValueError(f"{path} has no {'.'.join(keys)}")
            value = value[key]
        name = ".".join(keys)
        if keys == ("corner",):
            if value not in ("tt", "slow", "fast"):
                raise ValueError(f"{path}: corner {value!r} is not tt, slow or fast")
        elif length is None:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{path}: {name} is not a number")
        else:
            if not isinstance(value, list) or not all(isinstance(v, (int, float)) for v in value):
                raise ValueError(f"{path}: {name} is not a list of numbers")
            if length and len(value) != length:
                raise ValueError(f"{path}: {name} holds {len(value)} values, not {length}")

    # Check the transfer table
    sink = numpy.array(data["dcoc_transfer"]["sink_ua"], dtype=float)
    lpf = numpy.array(data["dcoc_transfer"]["lpf_v"], dtype=float)
    if len(sink) < 2 or len(sink) != len(lpf):
        raise ValueError(f"{path}: dcoc_transfer needs two equal lists of at least two values")
    if numpy.any(numpy.diff(sink) <= 0.0):
        raise ValueError(f"{path}: dcoc_transfer.sink_ua is not rising")
    for name in ("lsb_v", "noise_v"):
        if data["sar"][name] < 0.0 or name == "lsb_v" and data["sar"][name] == 0.0:
            raise ValueError(f"{path}: sar.{name} out of range")
    for name in ("loop", "supply"):
        if data[name]["tau_s"] <= 0.0:
            raise ValueError(f"{path}: {name}.tau_s must be positive")
    if data["input_noise_a"] <= 0.0:
        raise ValueError(f"{path}: input_noise_a must be positive")
    data["path"] = str(path)
    return data


def read_photocurrent_transfer(path):
    """Read an lpf against photocurrent table (columns photocurrent_ua, front_trim, lpf_v).

    Return the photocurrents, the lpf values and the front-end trim that the table was taken at.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"lpf transfer {path} not found")
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            header = fields
            if any(name not in header for name in ("photocurrent_ua", "front_trim", "lpf_v")):
                raise ValueError(f"{path}:{number} expected columns photocurrent_ua, front_trim and lpf_v, "
                                 f"found {text}")
            continue
        try:
            rows.append((float(fields[header.index("photocurrent_ua")]), int(fields[header.index("front_trim")]),
                         float(fields[header.index("lpf_v")])))
        except (ValueError, IndexError) as error:
            raise ValueError(f"{path}:{number} unreadable row {text}") from error
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    table = numpy.array(sorted(rows))
    if numpy.any(numpy.diff(table[:, 0]) <= 0.0):
        raise ValueError(f"{path} repeats a photocurrent")
    trims = set(int(trim) for trim in table[:, 1])
    if len(trims) != 1:
        raise ValueError(f"{path} mixes front-end trims {sorted(trims)}")
    return table[:, 0], table[:, 2], trims.pop()


class Transfer:
    """Piecewise-linear table read at one point, with the same arithmetic as numpy.interp.

    numpy.interp costs a few microseconds on a scalar and runs on every comparison, so the
    table is read here in plain Python. Values outside the table take its end values.
    """

    def __init__(self, x_values, y_values):
        self.x_values = [float(x) for x in x_values]
        self.y_values = [float(y) for y in y_values]

    def __call__(self, x):
        x_values, y_values = self.x_values, self.y_values
        if x < x_values[0]:
            return y_values[0]
        if x >= x_values[-1]:
            return y_values[-1]
        j = bisect.bisect_right(x_values, x) - 1
        slope = (y_values[j + 1] - y_values[j]) / (x_values[j + 1] - x_values[j])
        return slope * (x - x_values[j]) + y_values[j]


# Fitted LA of each set of chain parameters, kept for the later seeds and cases of a run
_limiters = {}


def limiter_of(parameters):
    """The LA of corner.amplifier, fitted once per set of chain parameters."""
    key = json.dumps(parameters["model"], sort_keys=True)
    if key not in _limiters:
        _limiters[key] = corner.amplifier(parameters)[0]
    return _limiters[key]


def prbs7_ripple(peak_to_peak_lsb, bits_in_window=16):
    """Ripple of lpf against the PRBS7 bit index, a running mean of the last bits scaled to its span."""
    state = [1] * 7
    bits = []
    for _ in range(127):
        bit = state[5] ^ state[6]
        bits.append(bit)
        state = [bit] + state[:6]
    signs = numpy.array(bits, dtype=float) * 2.0 - 1.0
    mean = numpy.array([signs[[(i - k) % 127 for k in range(bits_in_window)]].mean() for i in range(127)])
    span = mean.max() - mean.min()
    return (mean - 0.5 * (mean.max() + mean.min())) / span * peak_to_peak_lsb


class Lane:
    """Bias supply, offset loop, front-end trim, SAR monitor and slicers around the logic.

    The sink follows max(0, photocurrent + front.sink_offset_ua[trim]) through the loop time
    constant, and lpf is the dcoc transfer of that sink. A reading compares lpf + sar.offset_v
    plus fresh noise with the string code and its dither. Pass lpf_of_photocurrent to replace
    the transfer by a table of lpf against photocurrent at a front-end trim (a mismatch seed).

    While zero is asserted the integrator drifts from where the loop left it. Below the lpf
    onset it reads zero, down to its low rail, where a loop that needs a negative sink holds it.
    start_rail puts it on that rail until the first zeroed step, as after reset on a front end
    whose offset is more negative than the code-0 photocurrent.

    Pass checker_off_data to drive the data of the CTLE step with the PRBS checker off too.
    """

    def __init__(self, dut, parameters, power_dbm=-20.0, breakdown=apd.BREAKDOWN_V, seed=1,
                 dcoc_offset_mv=None, slicer_offsets_mv=None, lpf_of_photocurrent=None,
                 ripple_lsb=0.0, start_rail=False, checker_off_data=False):
        self.dut = dut
        self.parameters = parameters
        self.power_w = apd.dbm_to_watts(power_dbm)
        self.breakdown = breakdown
        self.random = numpy.random.default_rng(seed)
        self.lsb_v = parameters["sar"]["lsb_v"]
        self.offset_v = parameters["sar"]["offset_v"]
        self.noise_lsb = parameters["sar"]["noise_v"] / self.lsb_v
        self.sink_table = numpy.array(parameters["dcoc_transfer"]["sink_ua"], dtype=float)
        self.lpf_table = numpy.array(parameters["dcoc_transfer"]["lpf_v"], dtype=float)
        self.sink_offset_ua = list(parameters["front"]["sink_offset_ua"])
        self.dcoc_offset_mv = parameters["dcoc"]["offset_mv"] if dcoc_offset_mv is None else dcoc_offset_mv
        self.dcoc_trim_mv = list(parameters["dcoc"]["trim_mv"])
        self.drift_rate = parameters["dcoc"]["drift_lsb_per_us_per_mv"]
        self.slicer_offsets_mv = (tuple(parameters["slicer"]["offset_mv"]) if slicer_offsets_mv is None
                                  else tuple(slicer_offsets_mv))
        self.slicer_trim_mv = list(parameters["slicer"]["trim_mv"])
        self.slicer_noise_mv = parameters["slicer"]["noise_mv"]
        self.loop_tau_s = parameters["loop"]["tau_s"]
        self.supply_tau_s = parameters["supply"]["tau_s"]
        self.input_noise_a = parameters["input_noise_a"]
        self.lpf_of_photocurrent = lpf_of_photocurrent
        if lpf_of_photocurrent is not None:
            self.transfer = Transfer(lpf_of_photocurrent[0], lpf_of_photocurrent[1])
        else:
            self.transfer = Transfer(self.sink_table, self.lpf_table)
        # The zeroed integrator rails where the branch copy reaches the top of its table
        self.lpf_top_lsb = self.lpf_table[-1] / self.lsb_v
        self.rail_lsb = self.drift_rate * RAIL_DEPTH_MV_US[parameters["corner"]]
        self.start_rail = start_rail
        self.supply_factor = 1.0 - math.exp(-SUBSTEP_S / self.supply_tau_s)
        self.loop_factor = 1.0 - math.exp(-SUBSTEP_S / self.loop_tau_s)
        self.ripple = prbs7_ripple(ripple_lsb) if ripple_lsb > 0.0 else None
        self.checker_off_data = checker_off_data
        self.pattern = prbs7_bits(PATTERN_BITS)
        self.pattern_index = 0
        self.slicer_inputs = {}
        self.limiter = None
        self.data_words = 0
        self.data_bits = []
        self.data_gains = {}

        self.time = self.now()
        self.target_v = apd.reverse_voltage(0)
        self.supply_v = self.target_v
        self.front_trim = 0
        self.dcoc_trim = 0
        self.zero = False
        self.drift_lsb = 0.0
        self.loop_ua = self.loop_target_ua()
        self.codes = []
        self.readings = []
        self.search_states = set()
        self.train_states = []
        self.state_times = []
        self.search_start_s = None
        self.search_end_s = None

    @staticmethod
    def now():
        from cocotb.utils import get_sim_time
        return get_sim_time("ns") * 1e-9

    def photocurrent_ua(self, voltage):
        return 1e6 * apd.gain_at_voltage(voltage, self.breakdown) * apd.RESPONSIVITY * self.power_w

    # Sink current, or photocurrent with the trim's shift for a photocurrent table
    def loop_target_ua(self):
        return max(0.0, self.loop_demand_ua()) if self.lpf_of_photocurrent is None else self.loop_demand_ua()

    # Current that the loop must sink, negative where it rails low
    def loop_demand_ua(self):
        photo = self.photocurrent_ua(self.supply_v)
        shift = self.sink_offset_ua[self.front_trim + 64]
        if self.lpf_of_photocurrent is not None:
            return photo + shift - self.sink_offset_ua[64 + self.lpf_of_photocurrent[2]]
        return photo + shift

    # Zeroed integrator state in lpf LSB, negative below the lpf onset
    def integrator_lsb(self):
        if self.start_rail or self.lpf_of_photocurrent is None and self.loop_demand_ua() < 0.0:
            return -self.rail_lsb
        return self.lpf_volts(self.loop_ua) / self.lsb_v

    # Loop current that the zeroed integrator hands back to the closed loop
    def released_loop_ua(self):
        lpf_v = max(self.drift_lsb, 0.0) * self.lsb_v
        x_values, y_values = self.transfer.x_values, self.transfer.y_values
        return float(numpy.interp(lpf_v, y_values, x_values))

    def lpf_volts(self, loop_ua):
        return self.transfer(loop_ua)

    # Advance the supply, the loop and the zeroed integrator
    def advance(self, time):
        while self.time < time:
            step = min(SUBSTEP_S, time - self.time)
            if step == SUBSTEP_S:
                supply_factor, loop_factor = self.supply_factor, self.loop_factor
            else:
                supply_factor = 1.0 - math.exp(-step / self.supply_tau_s)
                loop_factor = 1.0 - math.exp(-step / self.loop_tau_s)
            self.supply_v += (self.target_v - self.supply_v) * supply_factor
            self.loop_ua += (self.loop_target_ua() - self.loop_ua) * loop_factor
            if self.zero:
                net_mv = self.dcoc_offset_mv + self.dcoc_trim_mv[self.dcoc_trim + 32]
                self.drift_lsb += self.drift_rate * net_mv * step * 1e6
                self.drift_lsb = min(max(self.drift_lsb, -self.rail_lsb), self.lpf_top_lsb)
            self.time += step

    def lpf_lsb(self):
        if self.zero:
            value = max(self.drift_lsb, 0.0)
        else:
            value = self.lpf_volts(self.loop_ua) / self.lsb_v
            if self.ripple is not None:
                value += self.ripple[int(self.time * BIT_RATE) % 127]
        return value + self.offset_v / self.lsb_v + self.noise_lsb * self.random.standard_normal()

    # Lane model whose routines drive the bench, one at a time
    active = None

    def start(self):
        import cocotb
        if Lane.active is not None and Lane.active is not self:
            Lane.active.stop()
        Lane.active = self
        self.dut.des_hold.value = 0
        self.tasks = [cocotb.start_soon(routine()) for routine in (
            self.comparator, self.bias_supply, self.trim_watch, self.zero_watch, self.slicers,
            self.state_watch, self.reading_watch)]

    def stop(self):
        for task in getattr(self, "tasks", []):
            task.cancel()
        self.tasks = []
        self.dut.des_hold.value = 0
        if Lane.active is self:
            Lane.active = None

    # Compare lpf with the string once the DAC has settled
    async def comparator(self):
        from cocotb.triggers import Timer, ValueChange
        dut = self.dut
        code, dither, cmp = dut.sar_code, dut.sar_dither, dut.cmp
        tap = ValueChange(dut.sar_tap)
        delay = Timer(COMPARE_DELAY_PS, "ps")
        while True:
            await tap
            await delay
            self.advance(self.now())
            # Tap k of the string sits at k + 1/2 LSB
            dac_lsb = int(code.value) + 0.5 + int(dither.value) / 4.0
            decision = 1 if self.lpf_lsb() > dac_lsb else 0

            # Write only a change, since every write costs a simulator callback
            if int(cmp.value) != decision:
                cmp.value = decision

    async def bias_supply(self):
        from cocotb.triggers import ValueChange
        while True:
            await ValueChange(self.dut.bias_code)
            self.advance(self.now())
            code = int(self.dut.bias_code.value)
            self.target_v = apd.reverse_voltage(code)
            self.codes.append((self.now(), code))

    async def trim_watch(self):
        from cocotb.triggers import First, ValueChange
        dut = self.dut
        while True:
            await First(ValueChange(dut.trim_dcoc), ValueChange(dut.trim_front))
            self.advance(self.now())
            self.dcoc_trim = signed(int(dut.trim_dcoc.value), 6)
            self.front_trim = signed(int(dut.trim_front.value), 7)

    async def zero_watch(self):
        from cocotb.triggers import ValueChange
        while True:
            await ValueChange(self.dut.zero)
            self.advance(self.now())
            zero = bool(int(self.dut.zero.value))
            if zero and not self.zero:
                self.drift_lsb = self.integrator_lsb()
                self.start_rail = False
            elif self.zero and not zero:
                self.loop_ua = self.released_loop_ua()
            self.zero = zero

    def slicer_input(self, ctle_code, multiplication=None):
        """Noiseless slicer input and its noise for each pattern bit, in mV, at the present bias
        or at a given APD gain.

        The input-referred noise at the slicer at the CTLE code, plus the multiplied shot noise of
        the bit's level in the chain's own noise bandwidth at that code, is taken to the CTLE output by the chain's midband gain at that code over
        the LA's small-signal gain, and through the LA by its local slope at the bit, then the
        slicer noise is added.
        """
        if multiplication is None:
            multiplication = apd.gain_at_voltage(self.supply_v, self.breakdown)
            self.data_gains[ctle_code] = multiplication
        key = (ctle_code, round(math.log(multiplication) / math.log(GAIN_RATIO)))
        if key not in self.slicer_inputs:
            if self.limiter is None:
                self.limiter = limiter_of(self.parameters)
            one_w, zero_w = ber.optical_levels(self.power_w)
            swing = multiplication * apd.RESPONSIVITY * (one_w - zero_w)
            samples, slope = corner.slicer_samples(self.parameters, ctle_code, swing, self.pattern, self.limiter)
            noise_a, chain_ohm = corner.slicer_noise(self.parameters, ctle_code)
            levels = numpy.where(numpy.array(self.pattern) == 1, one_w, zero_w) * apd.RESPONSIVITY
            bandwidth = corner.shot_bandwidth(self.parameters, ctle_code)
            shot = numpy.array([ber.shot_noise_variance(level, multiplication, bandwidth=bandwidth)
                                for level in levels])
            ctle_v = numpy.sqrt(noise_a ** 2 + shot) * chain_ohm / self.limiter.small_signal_gain()
            noise_mv = numpy.hypot(slope * ctle_v * 1e3, self.slicer_noise_mv)
            self.slicer_inputs[key] = (samples * 1e3, noise_mv)
        return self.slicer_inputs[key]

    # Slicer bits from offset, trim and noise while zero is asserted, and PRBS7 through the
    # model's eye while the CTLE step runs with the checker on, or with it off if asked.
    # Everything is read and written on the falling 2 GHz edge, where no state of the logic
    # changes, so the model sees the same values in any simulator; the deserialiser captures
    # a write on the next falling edge.
    async def slicers(self):
        from cocotb.triggers import FallingEdge, First, ValueChange
        dut = self.dut
        train = dut.logic_top.train.state
        checker = dut.logic_top.prbs_enable
        step = dut.logic_top.ctle.state
        zero_signal, clock = dut.zero, dut.clk_des
        trims = (dut.trim_slicer0, dut.trim_slicer1)
        demux = (dut.demux0, dut.demux1)
        noise_mv = self.slicer_noise_mv
        falling = FallingEdge(clock)
        await falling
        while True:
            # Only the slicer trims read the zeroed slicers' bits
            zero = int(zero_signal.value) and int(train.value) in SLICER_TRIMS
            data = (int(train.value) == TRAIN_CTLE and (self.checker_off_data or int(checker.value) == 1)
                    and int(step.value) in CTLE_COUNTING)
            if not zero and not data:
                await First(ValueChange(zero_signal), ValueChange(train), ValueChange(checker),
                            ValueChange(step))
                await falling
                continue
            if not zero:
                # Drive a whole word before the conditions are read again
                self.advance(self.now())
                for _ in range(4):
                    self.drive_data()
                    await falling
                continue

            # Draw slicer A's four bits, then slicer B's, from one call
            draws = self.random.standard_normal(8).tolist()
            for slicer in range(2):
                net = self.slicer_offsets_mv[slicer] + self.slicer_trim_mv[signed(int(trims[slicer].value), 6) + 32]
                word = 0
                for i in range(4):
                    if net + noise_mv * draws[4 * slicer + i] > 0.0:
                        word |= 1 << i
                demux[slicer].value = word
            await falling

    def drive_data(self):
        """Drive one 2 GHz cycle of the word, even bits to slicer A and odd bits to slicer B."""
        if not self.data_bits:
            ones = self.word_bits()
            self.data_bits = [(sum(ones[8 * c + 2 * i] << i for i in range(4)),
                               sum(ones[8 * c + 2 * i + 1] << i for i in range(4))) for c in range(4)]
        even, odd = self.data_bits.pop(0)
        self.data_words += 1
        self.dut.demux0.value = even
        self.dut.demux1.value = odd

    def word_bits(self):
        """Decide the 32 PRBS7 bits of the next word.

        The code and trims are read once a word, since they change only on clk_word.
        """
        dut = self.dut
        code = int(dut.z1.value) * 2 + int(dut.z0.value)
        samples, noise = self.slicer_input(code)
        trims = (int(dut.trim_slicer0.value), int(dut.trim_slicer1.value))
        nets = numpy.array([offset + self.slicer_trim_mv[signed(trim, 6) + 32]
                            for offset, trim in zip(self.slicer_offsets_mv, trims)])
        index = (self.pattern_index + numpy.arange(32)) % PATTERN_BITS
        values = samples[index] + noise[index] * self.random.standard_normal(32) + numpy.tile(nets, 16)
        self.pattern_index = (self.pattern_index + 32) % PATTERN_BITS
        return (values > 0.0).tolist()

    async def state_watch(self):
        from cocotb.triggers import First, ValueChange
        dut = self.dut
        search = dut.logic_top.search.state
        train = dut.logic_top.train.state
        self.search_states.add(int(search.value))
        self.train_states.append(int(train.value))
        self.state_times.append((self.now(), int(train.value)))
        while True:
            await First(ValueChange(search), ValueChange(train))
            step = int(search.value)
            self.search_states.add(step)
            if step == 1 and self.search_start_s is None:
                self.search_start_s = self.now()
            if step in (4, 5) and self.search_end_s is None:
                self.search_end_s = self.now()
            state = int(train.value)
            dut.des_hold.value = 1 if state == TRAIN_SEARCH else 0
            if state != self.train_states[-1]:
                self.train_states.append(state)
                self.state_times.append((self.now(), state))

    # Keep every reading with its bias code for the training trace
    async def reading_watch(self):
        from cocotb.triggers import ReadOnly, RisingEdge
        dut = self.dut
        while True:
            await RisingEdge(dut.logic_top.reading_done)
            await ReadOnly()
            self.readings.append((self.now(), int(dut.bias_code.value), int(dut.logic_top.reading.value)))


def prbs7_bits(count, seed=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1, as the checker predicts them."""
    bits = [(seed >> i) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def signed(value, bits):
    return value - (1 << bits) if value & (1 << (bits - 1)) else value
