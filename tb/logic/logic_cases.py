"""Logic bench cases around the lane model."""

import math
import os
import sys
from pathlib import Path

import numpy

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import apd, lpf  # noqa: E402

TABLE = Path(os.environ.get("LOGIC_DCOC_TABLE", ROOT / "tests" / "cases" / "dcoc_transfer_standin.csv"))

# Register addresses
CONTROL = 0
FORCED_CODE = 1
LIMIT = 2
CEILING = 3
START_CODE = 4
STEP_WAIT = 5
DRIFT_WAIT = 6
TIMEOUT_DCOC = 7
TIMEOUT_SLICER0 = 8
TIMEOUT_SLICER1 = 9
TIMEOUT_SEARCH = 10
TRIM_DCOC = 12
STATUS = 15
PRBS_ERRORS = 16

# Training and search states
TRAIN_DCOC, TRAIN_SLICER0, TRAIN_SLICER1, TRAIN_SEARCH, TRAIN_LOCKED, TRAIN_HALTED = 1, 2, 3, 4, 5, 6
SEARCH_WAIT, SEARCH_PARK = 4, 5

WORD_CYCLE_S = 2e-9
SUPPLY_TAU_S = 0.4e-6
LOOP_TAU_S = 0.2e-6
SUBSTEP_S = 20e-9
TRIM_STEP_MV = 2.9
DRIFT_LSB_PER_US_MV = 0.2


def now_s():
    return get_sim_time("ns") * 1e-9


def signed6(value):
    return value - 64 if value & 0x20 else value


def model_first_limit_code(transfer, power_w, limit, breakdown=apd.BREAKDOWN_V):
    """First code whose noiseless second difference, in quarter LSB, reaches the limit."""
    def reading(code):
        return 4.0 * lpf.lpf_for_code(transfer, code, power_w, breakdown) / lpf.SAR_LSB_V

    for code in range(4, 256):
        if reading(code) - 2.0 * reading(code - 2) + reading(code - 4) >= limit:
            return code
    return None


class Lane:
    """Bias supply, offset loop, SAR string and slicers around the logic."""

    def __init__(self, dut, power_dbm=-20.0, breakdown=apd.BREAKDOWN_V, seed=1,
                 noise_lsb=0.05, dcoc_offset_mv=7.0, slicer_offsets_mv=(12.0, -17.0),
                 slicer_noise_mv=2.0):
        self.dut = dut
        self.power_w = apd.dbm_to_watts(power_dbm)
        self.breakdown = breakdown
        self.transfer = lpf.DcocTransfer(TABLE)
        self.random = numpy.random.default_rng(seed)
        self.noise_lsb = noise_lsb
        self.dcoc_offset_mv = dcoc_offset_mv
        self.slicer_offsets_mv = slicer_offsets_mv
        self.slicer_noise_mv = slicer_noise_mv
        self.time = now_s()
        self.target_v = apd.reverse_voltage(0)
        self.supply_v = self.target_v
        self.sink_a = self.photocurrent(self.supply_v)
        self.zero = False
        self.drift_lsb = 64.0
        self.dcoc_trim = 0
        self.codes = []
        self.search_states = set()
        self.train_states = []
        self.search_start_s = None
        self.search_end_s = None

    def photocurrent(self, voltage):
        return apd.gain_at_voltage(voltage, self.breakdown) * apd.RESPONSIVITY * self.power_w

    # Advance the supply, the loop and the zeroed integrator
    def advance(self, time):
        while self.time < time:
            step = min(SUBSTEP_S, time - self.time)
            self.supply_v += (self.target_v - self.supply_v) * (1.0 - math.exp(-step / SUPPLY_TAU_S))
            current = self.photocurrent(self.supply_v)
            self.sink_a += (current - self.sink_a) * (1.0 - math.exp(-step / LOOP_TAU_S))
            if self.zero:
                net_mv = self.dcoc_offset_mv + TRIM_STEP_MV * self.dcoc_trim
                self.drift_lsb += DRIFT_LSB_PER_US_MV * net_mv * step * 1e6
                self.drift_lsb = min(max(self.drift_lsb, 0.0), 127.9)
            self.time += step

    def lpf_lsb(self):
        if self.zero:
            value = self.drift_lsb
        else:
            value = float(self.transfer.lpf_volts(self.sink_a * 1e6)) / lpf.SAR_LSB_V
        return value + self.noise_lsb * self.random.standard_normal()

    def start(self):
        for routine in (self.comparator, self.bias_supply, self.dcoc_trim_watch, self.zero_watch,
                        self.slicers, self.state_watch):
            cocotb.start_soon(routine())

    # Compare lpf with the string once the DAC has settled
    async def comparator(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.sar_code), ValueChange(dut.sar_dither))
            await Timer(200, "ps")
            self.advance(now_s())
            dac_lsb = int(dut.sar_code.value) + int(dut.sar_dither.value) / 4.0
            dut.cmp.value = 1 if self.lpf_lsb() > dac_lsb else 0

    async def bias_supply(self):
        while True:
            await ValueChange(self.dut.bias_code)
            self.advance(now_s())
            code = int(self.dut.bias_code.value)
            self.target_v = apd.reverse_voltage(code)
            self.codes.append((now_s(), code))

    async def dcoc_trim_watch(self):
        while True:
            await ValueChange(self.dut.trim_dcoc)
            self.advance(now_s())
            self.dcoc_trim = signed6(int(self.dut.trim_dcoc.value))

    async def zero_watch(self):
        while True:
            await ValueChange(self.dut.zero)
            self.advance(now_s())
            self.zero = bool(int(self.dut.zero.value))
            if self.zero:
                self.drift_lsb = 64.0

    # Slicer bits from offset, trim and noise while zero is asserted
    async def slicers(self):
        dut = self.dut
        while True:
            if not int(dut.zero.value):
                await RisingEdge(dut.zero)
            await RisingEdge(dut.clk_des)
            words = []
            for offset_mv, trim in zip(self.slicer_offsets_mv,
                                       (int(dut.trim_slicer0.value), int(dut.trim_slicer1.value))):
                net = offset_mv + TRIM_STEP_MV * signed6(trim)
                noise = self.slicer_noise_mv * self.random.standard_normal(4)
                bits = [(net + n) > 0.0 for n in noise]
                words.append(sum(int(b) << i for i, b in enumerate(bits)))
            dut.demux0.value = words[0]
            dut.demux1.value = words[1]

    async def state_watch(self):
        dut = self.dut
        search = dut.logic_top.search.state
        train = dut.logic_top.train.state
        self.search_states.add(int(search.value))
        self.train_states.append(int(train.value))
        while True:
            await First(ValueChange(search), ValueChange(train))
            step = int(search.value)
            self.search_states.add(step)
            if step == 1 and self.search_start_s is None:
                self.search_start_s = now_s()
            if step in (SEARCH_WAIT, SEARCH_PARK) and self.search_end_s is None:
                self.search_end_s = now_s()
            state = int(train.value)
            if state != self.train_states[-1]:
                self.train_states.append(state)


async def reset(dut):
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    dut.cmp.value = 0
    dut.demux0.value = 0
    dut.demux1.value = 0
    for _ in range(8):
        await RisingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk_word)


async def write(dut, address, value):
    await FallingEdge(dut.clk_word)
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.clk_word)
    dut.we.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk_word)
    dut.addr.value = address
    await Timer(100, "ps")
    return int(dut.rdata.value)


async def train(dut, lane, limit_us=600.0, registers=()):
    """Run the training to LOCKED or HALTED and return its start time in seconds."""
    for address, value in registers:
        await write(dut, address, value)
    lane.start()
    await write(dut, CONTROL, (await read(dut, CONTROL)) | 0x100)
    start = now_s()
    while now_s() - start < limit_us * 1e-6:
        await Timer(1, "us")
        state = int(dut.logic_top.train.state.value)
        if state in (TRAIN_LOCKED, TRAIN_HALTED):
            break
    return start


def flags(status):
    return {
        "locked": status & 1,
        "no_limit": (status >> 1) & 1,
        "timeout_search": (status >> 5) & 1,
        "search_wait": (status >> 6) & 1,
        "train_state": (status >> 8) & 7,
        "bias_code": (status >> 16) & 0xFF,
    }


async def search_case(dut, name, power_dbm, input_noise_ua, seed=1, registers=()):
    lane = Lane(dut, power_dbm=power_dbm, seed=seed)
    await reset(dut)
    await train(dut, lane, registers=registers)
    status = flags(await read(dut, STATUS))
    stop = status["bias_code"]
    assert lane.search_start_s is not None and lane.search_end_s is not None, "search did not finish"
    duration_us = (lane.search_end_s - lane.search_start_s) * 1e6
    results = []
    for noise in input_noise_ua:
        optimum = apd.optimum_code(lane.power_w, noise * 1e-6)
        results.append((noise, optimum, abs(stop - round(optimum)) <= 2))
    text = ", ".join(f"i_n {n} uA M_opt code {o:.2f}" for n, o, _ in results)
    dut._log.info(f"{name}: stop code {stop}, {text}, search {duration_us:.1f} us, "
                  f"locked {status['locked']}")
    return lane, status, stop, duration_us, results


def check_stop(status, results, duration_us):
    assert status["locked"] == 1, "search did not lock"
    assert status["search_wait"] == 1, "search not in WAIT"
    for noise, optimum, good in results:
        assert good, f"stop code more than 2 codes from M_opt code {optimum:.2f} at i_n {noise} uA"
    assert duration_us <= 500.0, f"search took {duration_us:.1f} us"


@cocotb.test()
async def case01_minus20dbm(dut):
    """-20 dBm, i_n 1.2 uA"""
    _, status, stop, duration, results = await search_case(dut, "case 1 -20 dBm", -20.0, [1.2])
    check_stop(status, results, duration)


@cocotb.test()
async def case02_minus17dbm(dut):
    """-17 dBm, i_n 1.2 uA"""
    _, status, stop, duration, results = await search_case(dut, "case 2 -17 dBm", -17.0, [1.2], seed=2)
    check_stop(status, results, duration)


@cocotb.test()
async def case03_front_end_noise(dut):
    """-20 dBm with i_n 1.0 and 2.0 uA and one limit"""
    for seed, noise in ((3, 1.0), (4, 2.0)):
        _, status, stop, duration, results = await search_case(
            dut, f"case 3 -20 dBm i_n {noise} uA", -20.0, [noise], seed=seed)
        check_stop(status, results, duration)


def odd_stop_power(transfer, limit):
    """Power from -22 to -21 dBm whose first code at the limit is odd, with the widest margin."""
    best = None
    for step in range(11):
        power_dbm = -22.0 + 0.1 * step
        power_w = apd.dbm_to_watts(power_dbm)
        code = model_first_limit_code(transfer, power_w, limit)
        if code is None or code % 2 == 0:
            continue

        def difference(c):
            values = [4.0 * lpf.lpf_for_code(transfer, c - k, power_w) / lpf.SAR_LSB_V for k in (0, 2, 4)]
            return values[0] - 2.0 * values[1] + values[2]

        margin = min(difference(code) - limit, limit - difference(code - 1))
        if best is None or margin > best[1]:
            best = (power_dbm, margin, code)
    return best


@cocotb.test()
async def case04_odd_stop(dut):
    """-22 dBm, and an odd first code at the limit near it"""
    lane, status, stop, duration, results = await search_case(dut, "case 4 -22 dBm", -22.0, [1.2], seed=5)
    limit = await read(dut, LIMIT)
    first = model_first_limit_code(lane.transfer, lane.power_w, limit)
    dut._log.info(f"case 4 -22 dBm: model first code at the limit {first}, stop code {stop}")
    check_stop(status, results, duration)

    # Repeat where the model puts the limit on an odd code
    power_dbm, margin, odd = odd_stop_power(lane.transfer, limit)
    lane, status, stop, duration, results = await search_case(
        dut, f"case 4 {power_dbm:.1f} dBm", power_dbm, [1.2], seed=13)
    dut._log.info(f"case 4 {power_dbm:.1f} dBm: model first code at the limit {odd} "
                  f"(margin {margin:.2f} quarter LSB), stop code {stop}")
    check_stop(status, results, duration)
    assert stop == odd, f"stop code {stop} against the model's odd code {odd}"


@cocotb.test()
async def case05_no_limit(dut):
    """V_BR 10.8 V reaches no limit"""
    lane = Lane(dut, power_dbm=-20.0, breakdown=10.8, seed=6)
    await reset(dut)
    await train(dut, lane)
    status = flags(await read(dut, STATUS))
    start_code = await read(dut, START_CODE)
    top = max(c for _, c in lane.codes)
    dut._log.info(f"case 5 V_BR 10.8 V: parked at {status['bias_code']} (start {start_code}), "
                  f"highest code {top}, no_limit {status['no_limit']}, "
                  f"WAIT entered {SEARCH_WAIT in lane.search_states}")
    assert status["no_limit"] == 1
    assert status["timeout_search"] == 0
    assert status["bias_code"] == start_code
    assert int(dut.logic_top.search.state.value) == SEARCH_PARK
    assert SEARCH_WAIT not in lane.search_states
    assert status["locked"] == 0


@cocotb.test()
async def case06_timeout(dut):
    """Search time-out below the run length"""
    lane = Lane(dut, power_dbm=-20.0, seed=7)
    await reset(dut)
    await train(dut, lane, registers=[(TIMEOUT_SEARCH, 50_000)])
    status = flags(await read(dut, STATUS))
    start_code = await read(dut, START_CODE)
    dut._log.info(f"case 6 time-out 100 us: parked at {status['bias_code']} (start {start_code}), "
                  f"timeout flag {status['timeout_search']}, no_limit {status['no_limit']}, "
                  f"WAIT entered {SEARCH_WAIT in lane.search_states}")
    assert status["timeout_search"] == 1
    assert status["no_limit"] == 0
    assert status["bias_code"] == start_code
    assert SEARCH_WAIT not in lane.search_states
    assert status["locked"] == 0


def model_reading(lane, code):
    return 4.0 * lpf.lpf_for_code(lane.transfer, code, lane.power_w) / lpf.SAR_LSB_V


@cocotb.test()
async def case07_ceiling(dut):
    """-12 and -10 dBm, lpf ceiling counts as the limit"""
    for power_dbm, seed in ((-12.0, 8), (-10.0, 14)):
        lane = Lane(dut, power_dbm=power_dbm, seed=seed)
        await reset(dut)
        await train(dut, lane)
        status = flags(await read(dut, STATUS))
        ceiling = await read(dut, CEILING)
        limit = await read(dut, LIMIT)
        stop = status["bias_code"]
        last_codes = [code for _, code in lane.codes[-3:]]
        ceiling_code = next(c for c in range(256) if model_reading(lane, c) >= ceiling)
        limit_code = model_first_limit_code(lane.transfer, lane.power_w, limit)
        dut._log.info(f"case 7 {power_dbm:.0f} dBm: model reaches the ceiling at code {ceiling_code} "
                      f"and the limit at {limit_code}, last codes set {last_codes}, stop code {stop} "
                      f"(model reading {model_reading(lane, stop):.1f}, ceiling {ceiling}), "
                      f"no_limit {status['no_limit']}, locked {status['locked']}")
        assert status["search_wait"] == 1 and status["locked"] == 1
        assert status["no_limit"] == 0 and status["timeout_search"] == 0
        assert stop < ceiling_code, f"stop code {stop} at or above the ceiling code {ceiling_code}"

        # Expect the step down where the ceiling comes before the limit
        if ceiling_code < limit_code:
            assert last_codes[-2:] == [ceiling_code, ceiling_code - 1], "no step down from the ceiling"


@cocotb.test()
async def case08_start_near_optimum(dut):
    """Start code 250 at -20 dBm never passes the limit"""
    lane, status, stop, duration, results = await search_case(
        dut, "case 8 start 250 -20 dBm", -20.0, [1.2], seed=9, registers=[(START_CODE, 250)])
    first = model_first_limit_code(lane.transfer, lane.power_w, await read(dut, LIMIT))
    top = max(c for _, c in lane.codes)
    dut._log.info(f"case 8: model first code at the limit {first}, highest code set {top}")
    check_stop(status, results, duration)
    assert stop <= first, f"stop code {stop} passes the limit at {first}"
    assert top <= first, f"search raised the code to {top}, past {first}"


@cocotb.test()
async def case09_forced_bias(dut):
    """Forced-bias mode"""
    lane = Lane(dut, power_dbm=-20.0, seed=10)
    await reset(dut)
    await train(dut, lane, registers=[(FORCED_CODE, 201), (CONTROL, 1)])
    status = flags(await read(dut, STATUS))
    dut._log.info(f"case 9 forced 201: bias code {status['bias_code']}, search states "
                  f"{sorted(lane.search_states)}, train states {lane.train_states}")
    assert status["bias_code"] == 201
    assert int(dut.bias_code.value) == 201
    assert lane.search_states == {0}
    assert TRAIN_SEARCH not in lane.train_states
    assert status["locked"] == 1


@cocotb.test()
async def case10_training(dut):
    """Training order, trims and each step's time-out"""
    lane = Lane(dut, power_dbm=-20.0, seed=11, dcoc_offset_mv=9.0, slicer_offsets_mv=(12.0, -17.0))
    await reset(dut)
    await train(dut, lane, registers=[(START_CODE, 232)])
    status = flags(await read(dut, STATUS))
    trims = [signed6(await read(dut, address)) for address in (TRIM_DCOC, TRIM_DCOC + 1, TRIM_DCOC + 2)]
    expected = [round(-offset / TRIM_STEP_MV)
                for offset in (lane.dcoc_offset_mv,) + tuple(lane.slicer_offsets_mv)]
    dut._log.info(f"case 10 order {lane.train_states}, trims {trims} against {expected}")
    assert lane.train_states == [0, TRAIN_DCOC, TRAIN_SLICER0, TRAIN_SLICER1, TRAIN_SEARCH, TRAIN_LOCKED]
    assert status["locked"] == 1
    for trim, want in zip(trims, expected):
        assert abs(trim - want) <= 1, f"trim {trim} against {want}"

    # Force each step's own time-out
    steps = ((TIMEOUT_DCOC, TRAIN_DCOC, 2), (TIMEOUT_SLICER0, TRAIN_SLICER0, 3),
             (TIMEOUT_SLICER1, TRAIN_SLICER1, 4))
    for address, step, bit in steps:
        lane = Lane(dut, power_dbm=-20.0, seed=12 + bit)
        await reset(dut)
        await train(dut, lane, registers=[(address, 100)])
        raw = await read(dut, STATUS)
        timeouts = (raw >> 2) & 0xF
        dut._log.info(f"case 10 time-out on step {step}: order {lane.train_states}, "
                      f"time-out flags {timeouts:04b}")
        assert timeouts == 1 << (bit - 2)
        assert lane.train_states[-2:] == [step, TRAIN_HALTED]
        assert lane.train_states == [0] + list(range(1, step + 1)) + [TRAIN_HALTED]
        assert int(dut.zero.value) == 0


def prbs7(count, seed=0x7F):
    """PRBS7 bits, x^7 + x^6 + 1."""
    bits = [(seed >> i) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


@cocotb.test()
async def case11_deser_prbs(dut):
    """Demux streams of PRBS7 into the checker"""
    await reset(dut)
    bits = prbs7(8 * 400)
    flip = 8 * 300 + 5

    # Present eight bits a 2 GHz cycle, retimed to the rising edge
    async def drive(flip_bit):
        for cycle in range(len(bits) // 8):
            await RisingEdge(dut.clk_des)
            await Timer(50, "ps")
            chunk = bits[8 * cycle:8 * cycle + 8]
            if flip_bit is not None and 8 * cycle <= flip_bit < 8 * cycle + 8:
                chunk = list(chunk)
                chunk[flip_bit - 8 * cycle] ^= 1
            dut.demux0.value = sum(chunk[2 * i] << i for i in range(4))
            dut.demux1.value = sum(chunk[2 * i + 1] << i for i in range(4))

    await drive(None)
    clean = await read(dut, PRBS_ERRORS)
    locked_clean = (await read(dut, STATUS) >> 7) & 1
    await write(dut, PRBS_ERRORS, 0)
    await drive(flip)
    flipped = await read(dut, PRBS_ERRORS)
    locked_flipped = (await read(dut, STATUS) >> 7) & 1
    dut._log.info(f"case 11 PRBS7: locked {locked_clean}, errors {clean}; one flipped bit: "
                  f"locked {locked_flipped}, errors {flipped}")
    assert locked_clean == 1 and clean == 0
    assert locked_flipped == 1 and flipped == 1
