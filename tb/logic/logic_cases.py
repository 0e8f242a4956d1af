"""Logic bench cases around the lane model."""

import copy
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
for path in (str(ROOT), str(HERE)):
    if path in sys.path:
        sys.path.remove(path)
    sys.path.insert(0, path)

from logic_bus import (CEILING, CONTROL, CONTROL_CTLE_KEEP, CONTROL_FORCED, CONTROL_PRBS31,  # noqa: E402
                       CONTROL_PRBS_ENABLE, CONTROL_TRAIN, CTLE_ERRORS, CTLE_ZERO, DRIFT_WAIT, FORCED_CODE, LIMIT,
                       PRBS_ERRORS, SEARCH_PARK,
                       SEARCH_WAIT, START_CODE, STATUS, TIMEOUT_CTLE, TIMEOUT_DCOC, TIMEOUT_FRONT,
                       TIMEOUT_SEARCH, TIMEOUT_SLICER0, TIMEOUT_SLICER1, TRAIN_CTLE, TRAIN_DCOC,
                       TRAIN_FRONT, TRAIN_HALTED, TRAIN_LOCKED, TRAIN_SEARCH, TRAIN_SLICER0,
                       TRAIN_SLICER1, TRIM_DCOC, TRIM_FRONT, TRIM_SLICER0, TRIM_SLICER1,
                       code_errors, flags, now_s, read, reset, train, write)
from model import apd, ber, corner as model_corner, lane as lane_model, lpf  # noqa: E402
from model.lane import PATTERN_BITS, Lane, signed  # noqa: E402
from model.lpf import first_limit_code as model_first_limit_code  # noqa: E402
from model.lpf import search_reading as model_reading  # noqa: E402
from model.trim import binary_trim  # noqa: E402

TRAINING_ORDER = [0, TRAIN_DCOC, TRAIN_FRONT, TRAIN_SLICER0, TRAIN_SLICER1, TRAIN_SEARCH, TRAIN_CTLE,
                  TRAIN_LOCKED]
RIPPLE_LSB = 0.1


def parameters(name="LOGIC_PARAMETERS"):
    """Corner parameters named by the bench; a missing variable or file fails the case."""
    if name not in os.environ:
        raise RuntimeError(f"{name} is not set")
    return lane_model.load_parameters(os.environ[name])


def m_opt(lane, input_noise_a=None, ctle_code=None):
    """M_opt, with the shot noise in the chain's own bandwidth at a CTLE code, or in 8 GHz."""
    bandwidth = apd.NOISE_BANDWIDTH if ctle_code is None else model_corner.shot_bandwidth(lane.parameters, ctle_code)
    return apd.optimum_gain(lane.power_w, input_noise_a or lane.input_noise_a, bandwidth=bandwidth)


def best_ratio(corner):
    """Ratio of the model's best gain to M_opt at -20 dBm at the corner's trained CTLE code.

    The model bench sweeps the bias code on runs at the levels of the sensitivity, and its best
    code (in the corner parameters) lies below M_opt's, so the cases judge a stop against M_opt
    scaled by this ratio. A missing record fails the case.
    """
    best = corner["best_code"]
    noise = slicer_noise(corner, best["ctle_code"])
    bandwidth = model_corner.shot_bandwidth(corner, best["ctle_code"])
    return apd.gain(best["code"]) / apd.optimum_gain(apd.dbm_to_watts(best["power_dbm"]), noise, bandwidth=bandwidth)


def optimum(lane, input_noise_a=None, ctle_code=None):
    """Code of the best gain: M_opt scaled by the ratio of the model's best gain to it (best_ratio)."""
    gain = m_opt(lane, input_noise_a, ctle_code) * best_ratio(lane.parameters)
    return apd.code_for_gain(gain, lane.breakdown)


def slicer_noise(corner, ctle_code):
    """Input-referred noise at the slicer at a CTLE code, the noise that the reset LIMIT is set for."""
    return model_corner.slicer_noise(corner, ctle_code)[0]


async def search_case(dut, name, power_dbm, seed=1, registers=(), corner=None, noise_a=(), noise_corner=None,
                      scaled=True, **options):
    corner = corner or parameters()
    lane = Lane(dut, corner, power_dbm=power_dbm, seed=seed, **options)
    await reset(dut)
    await train(dut, lane, registers=registers)
    status = flags(await read(dut, STATUS))
    stop = status["bias_code"]
    assert lane.search_start_s is not None and lane.search_end_s is not None, "search did not finish"
    duration_us = (lane.search_end_s - lane.search_start_s) * 1e6
    results = []
    ctle_code = await read(dut, CTLE_ZERO)
    for noise in noise_a or (slicer_noise(noise_corner or corner, ctle_code),):
        code = optimum(lane, noise, ctle_code) if scaled else apd.code_for_gain(m_opt(lane, noise, ctle_code),
                                                                               lane.breakdown)
        results.append((noise, code, abs(stop - code) <= 2.0))
    text = ", ".join(f"i_n {n * 1e6:.2f} uA {'best' if scaled else 'M_opt'} code {o:.2f}" for n, o, _ in results)
    dut._log.info(f"{name} ({corner['corner']}): stop code {stop}, {text}, search {duration_us:.1f} us, "
                  f"front trim {signed(await read(dut, TRIM_FRONT), 7)}, locked {status['locked']}")
    return lane, status, stop, duration_us, results


def check_stop(status, results, duration_us):
    assert status["locked"] == 1, "search did not lock"
    assert status["search_wait"] == 1, "search not in WAIT"
    for noise, code, good in results:
        assert good, f"stop code more than 2 codes from the reference code {code:.2f} at i_n {noise * 1e6:.2f} uA"
    assert duration_us <= 500.0, f"search took {duration_us:.1f} us"


@cocotb.test()
async def case01_minus20dbm(dut):
    """-20 dBm at the corner's input noise"""
    _, status, stop, duration, results = await search_case(dut, "case 1 -20 dBm", -20.0)
    check_stop(status, results, duration)


@cocotb.test()
async def case02_minus17dbm(dut):
    """-17 dBm at the corner's input noise"""
    _, status, stop, duration, results = await search_case(dut, "case 2 -17 dBm", -17.0, seed=2)
    check_stop(status, results, duration)


@cocotb.test()
async def case03_front_end_noise(dut):
    """-20 dBm with the slicer noise of the slow and fast corners and one limit"""
    for seed, corner in ((3, "LOGIC_PARAMETERS_SLOW"), (4, "LOGIC_PARAMETERS_FAST")):
        _, status, stop, duration, results = await search_case(
            dut, f"case 3 -20 dBm, the slicer noise of {parameters(corner)['corner']}", -20.0, seed=seed,
            noise_corner=parameters(corner))
        check_stop(status, results, duration)


def odd_stop_power(corner, limit, front_trim):
    """Power from -23 to -19 dBm whose first code at the limit is odd, with the widest margin."""
    best = None
    for step in range(41):
        power_dbm = -23.0 + 0.1 * step
        power_w = apd.dbm_to_watts(power_dbm)
        code = model_first_limit_code(corner, power_w, limit, front_trim=front_trim)
        if code is None or code % 2 == 0:
            continue

        def difference(c):
            values = [model_reading(corner, c - k, power_w, front_trim=front_trim) for k in (0, 2, 4)]
            return values[0] - 2.0 * values[1] + values[2]

        margin = min(difference(code) - limit, limit - difference(code - 1))
        if best is None or margin > best[1]:
            best = (power_dbm, margin, code)
    return best


@cocotb.test()
async def case04_odd_stop(dut):
    """-22 dBm, and an odd first code at the limit near it"""
    lane, status, stop, duration, results = await search_case(dut, "case 4 -22 dBm", -22.0, seed=5)
    limit = await read(dut, LIMIT)
    front = signed(await read(dut, TRIM_FRONT), 7)
    first = model_first_limit_code(lane.parameters, lane.power_w, limit, front_trim=front)
    dut._log.info(f"case 4 -22 dBm: model first code at the limit {first}, stop code {stop}")
    check_stop(status, results, duration)

    # Repeat where the model puts the limit on an odd code. The power is chosen at the front trim of
    # the last run, and the run trains its own; the model's code is taken at the trim it trained, and
    # where that code is even the power is chosen again at that trim.
    for attempt in range(3):
        best = odd_stop_power(lane.parameters, limit, front)
        assert best is not None, "no power from -23 to -19 dBm puts the limit on an odd code"
        power_dbm = best[0]
        lane, status, stop, duration, results = await search_case(
            dut, f"case 4 {power_dbm:.1f} dBm", power_dbm, seed=13)
        trained = signed(await read(dut, TRIM_FRONT), 7)
        odd = model_first_limit_code(lane.parameters, lane.power_w, limit, front_trim=trained)
        dut._log.info(f"case 4 {power_dbm:.1f} dBm, chosen at front trim {front}: trained front trim {trained}, "
                      f"model first code at the limit there {odd}, stop code {stop}")
        check_stop(status, results, duration)
        last = [(code, reading, model_reading(lane.parameters, code, lane.power_w, front_trim=trained))
                for _, code, reading in lane.readings[-24:]]
        dut._log.info("case 4 last readings (code, read, model): " +
                      ", ".join(f"({code}, {read}, {model:.1f})" for code, read, model in last))
        if odd is not None and odd % 2 == 1:
            break
        front = trained
    assert odd is not None and odd % 2 == 1, f"three powers left the model's first code at the limit even ({odd})"
    assert stop == odd, f"stop code {stop} against the model's odd code {odd}"


async def highest_read_below_ceiling(dut, lane):
    """Highest code that the search read where the model reads under CEILING, or None."""
    ceiling = await read(dut, CEILING)
    front = signed(await read(dut, TRIM_FRONT), 7)
    start = lane.search_start_s or 0.0
    below = [code for time, code, _ in lane.readings if time >= start
             and model_reading(lane.parameters, code, lane.power_w, lane.breakdown, front_trim=front) < ceiling]
    return max(below) if below else None


@cocotb.test()
async def case05_no_limit(dut):
    """V_BR 10.8 V reaches no limit"""
    lane = Lane(dut, parameters(), power_dbm=-20.0, breakdown=10.8, seed=6)
    await reset(dut)
    await train(dut, lane)
    status = flags(await read(dut, STATUS))
    start_code = await read(dut, START_CODE)
    top = await highest_read_below_ceiling(dut, lane)
    dut._log.info(f"case 5 V_BR 10.8 V: parked at {status['bias_code']} (start {start_code}), "
                  f"highest code read below the ceiling {top}, no_limit {status['no_limit']}, "
                  f"WAIT entered {SEARCH_WAIT in lane.search_states}")
    assert status["no_limit"] == 1
    assert status["timeout_search"] == 0
    assert status["bias_code"] == top
    assert int(dut.logic_top.search.state.value) == SEARCH_PARK
    assert SEARCH_WAIT not in lane.search_states
    assert status["locked"] == 0


@cocotb.test()
async def case06_timeout(dut):
    """Search time-out below the run length"""
    lane = Lane(dut, parameters(), power_dbm=-20.0, seed=7)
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


@cocotb.test()
async def case07_ceiling(dut):
    """-12 and -10 dBm, lpf ceiling counts as the limit"""
    for power_dbm, seed in ((-12.0, 8), (-10.0, 14)):
        lane = Lane(dut, parameters(), power_dbm=power_dbm, seed=seed)
        await reset(dut)
        await train(dut, lane)
        status = flags(await read(dut, STATUS))
        ceiling = await read(dut, CEILING)
        limit = await read(dut, LIMIT)
        front = signed(await read(dut, TRIM_FRONT), 7)
        stop = status["bias_code"]
        last_codes = [code for _, code in lane.codes[-3:]]

        def reading(code):
            return model_reading(lane.parameters, code, lane.power_w, front_trim=front)

        # A model reading within one quarter LSB of the ceiling, the dither step, can fall on either side
        # of it in the search's own readings, which carry the SAR comparator's noise
        ceiling_code = next(c for c in range(256) if reading(c) >= ceiling)
        if reading(ceiling_code) - ceiling < 1.0:
            ceiling_code += 1
        limit_code = model_first_limit_code(lane.parameters, lane.power_w, limit, front_trim=front)
        dut._log.info(f"case 7 {power_dbm:.0f} dBm: front trim {front}, model reaches the ceiling at code "
                      f"{ceiling_code} and the limit at {limit_code}, last codes set {last_codes}, stop code "
                      f"{stop} (model reading {reading(stop):.1f}, ceiling {ceiling}), "
                      f"no_limit {status['no_limit']}, locked {status['locked']}")
        assert status["search_wait"] == 1 and status["locked"] == 1
        assert status["no_limit"] == 0 and status["timeout_search"] == 0
        assert stop < ceiling_code, f"stop code {stop} at or above the ceiling code {ceiling_code}"

        # Expect the step down where the ceiling comes before the limit
        if limit_code is None or ceiling_code < limit_code:
            assert last_codes[-2:] == [ceiling_code, ceiling_code - 1], "no step down from the ceiling"


@cocotb.test()
async def case08_start_near_optimum(dut):
    """Start at the model's first code at the limit, -20 dBm, never passes it"""
    corner = parameters()
    power_w = apd.dbm_to_watts(-20.0)
    await reset(dut)
    start = model_first_limit_code(corner, power_w, await read(dut, LIMIT))
    lane, status, stop, duration, results = await search_case(
        dut, f"case 8 start {start} -20 dBm", -20.0, seed=9, registers=[(START_CODE, start)])
    front = signed(await read(dut, TRIM_FRONT), 7)
    first = model_first_limit_code(corner, power_w, await read(dut, LIMIT), front_trim=front)
    top = max(c for _, c in lane.codes)
    dut._log.info(f"case 8: front trim {front}, model first code at the limit {first}, highest code set {top}")
    check_stop(status, results, duration)
    assert stop <= first, f"stop code {stop} passes the limit at {first}"
    assert top <= first, f"search raised the code to {top}, past {first}"


@cocotb.test()
async def case09_forced_bias(dut):
    """Forced-bias mode"""
    lane = Lane(dut, parameters(), power_dbm=-20.0, seed=10)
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


def nearest_trim(offset_mv, table_mv):
    """Code whose trim cancels the offset best."""
    half = len(table_mv) // 2
    return min(range(-half, half), key=lambda code: abs(offset_mv + table_mv[code + half]))


@cocotb.test()
async def case10_training(dut):
    """Training order, trims and each step's time-out"""
    lane = Lane(dut, parameters(), power_dbm=-20.0, seed=11, dcoc_offset_mv=9.0, slicer_offsets_mv=(12.0, -17.0))
    await reset(dut)
    await train(dut, lane)
    status = flags(await read(dut, STATUS))
    trims = [signed(await read(dut, address), 6) for address in (TRIM_DCOC, TRIM_SLICER0, TRIM_SLICER1)]
    expected = [nearest_trim(lane.dcoc_offset_mv, lane.dcoc_trim_mv)]
    expected += [nearest_trim(offset, lane.slicer_trim_mv) for offset in lane.slicer_offsets_mv]
    front = signed(await read(dut, TRIM_FRONT), 7)
    dut._log.info(f"case 10 order {lane.train_states}, trims {trims} against {expected}, front trim {front}")
    assert lane.train_states == TRAINING_ORDER
    assert status["locked"] == 1
    for trim, want in zip(trims, expected):
        assert abs(trim - want) <= 1, f"trim {trim} against {want}"

    # Force each step's own time-out
    steps = ((TIMEOUT_DCOC, TRAIN_DCOC, 2), (TIMEOUT_FRONT, TRAIN_FRONT, 11),
             (TIMEOUT_SLICER0, TRAIN_SLICER0, 3), (TIMEOUT_SLICER1, TRAIN_SLICER1, 4),
             (TIMEOUT_CTLE, TRAIN_CTLE, 13))
    for index, (address, step, bit) in enumerate(steps):
        lane = Lane(dut, parameters(), power_dbm=-20.0, seed=12 + index)
        await reset(dut)
        await train(dut, lane, registers=[(address, 100)])
        raw = await read(dut, STATUS)
        timeouts = raw & (0xF << 2 | 1 << 11 | 1 << 13)
        dut._log.info(f"case 10 time-out on step {step}: order {lane.train_states}, "
                      f"time-out flags {timeouts:012b}")
        assert timeouts == 1 << bit
        assert lane.train_states == TRAINING_ORDER[:TRAINING_ORDER.index(step) + 1] + [TRAIN_HALTED]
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
    await write(dut, CONTROL, 0x4)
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


async def watch_trials(dut, trials):
    """Record the trial code of every trim decision, keyed by the training step."""
    engine = dut.logic_top.trim
    while True:
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        if int(engine.state.value) == 6:
            step = int(dut.logic_top.train.state.value)
            bits = 7 if step == TRAIN_FRONT else 6
            trials.setdefault(step, []).append(signed(int(engine.trim_code.value), 7) if bits == 7
                                               else signed(int(engine.trim_code.value) & 0x3F, 6))


@cocotb.test()
async def case12_trim_python_copy(dut):
    """model.trim.binary_trim gives the RTL's code for the RTL's own decisions"""
    lane = Lane(dut, parameters(), power_dbm=-20.0, seed=21, dcoc_offset_mv=-14.0,
                slicer_offsets_mv=(23.0, -31.0))
    trials = {}
    await reset(dut)
    watcher = cocotb.start_soon(watch_trials(dut, trials))
    await train(dut, lane)
    watcher.cancel()
    finals = {TRAIN_DCOC: signed(await read(dut, TRIM_DCOC), 6),
              TRAIN_FRONT: signed(await read(dut, TRIM_FRONT), 7),
              TRAIN_SLICER0: signed(await read(dut, TRIM_SLICER0), 6),
              TRAIN_SLICER1: signed(await read(dut, TRIM_SLICER1), 6)}
    for step, bits in ((TRAIN_DCOC, 6), (TRAIN_FRONT, 7), (TRAIN_SLICER0, 6), (TRAIN_SLICER1, 6)):
        codes = trials.get(step, [])
        assert len(codes) == bits, f"step {step}: {len(codes)} decisions recorded, expected {bits}"

        # Take each decision from the RTL's next trial, and the last from its result
        following = codes[1:] + [finals[step]]
        decisions = [after < code for code, after in zip(codes, following)]
        asked = []

        def too_high(code):
            asked.append(code)
            return decisions[len(asked) - 1]

        python_code = binary_trim(too_high, bits=bits)
        dut._log.info(f"case 12 step {step}: RTL trials {codes}, result {finals[step]}, "
                      f"Python trials {asked}, result {python_code}")
        assert asked == codes, f"step {step}: Python trials {asked} against the RTL's {codes}"
        assert python_code == finals[step], f"step {step}: Python code {python_code} against {finals[step]}"


@cocotb.test()
async def case13_balance_worst_seed(dut):
    """-20 dBm on the lpf transfer of the worst balance seed at typical"""
    path = ROOT / "tests" / "cases" / "balance_worst_seed_tt.csv"
    assert path.exists(), f"{path.relative_to(ROOT)} is missing, so the worst balance seed cannot be run"
    table = lane_model.read_photocurrent_transfer(path)
    _, status, stop, duration, results = await search_case(
        dut, "case 13 worst balance seed -20 dBm", -20.0, seed=31, lpf_of_photocurrent=table)
    check_stop(status, results, duration)


@cocotb.test()
async def case14_pattern_ripple(dut):
    """-20 dBm with 0.1 LSB peak to peak of data-pattern ripple on lpf"""
    _, status, stop, duration, results = await search_case(
        dut, f"case 14 -20 dBm ripple {RIPPLE_LSB} LSB", -20.0, seed=41, ripple_lsb=RIPPLE_LSB)
    check_stop(status, results, duration)


# Slicer A bits of one count of the CTLE step, 512 words of 16, and the trims either side of the
# trained trim that it counts at
CTLE_COUNT_BITS = 512 * 16
CTLE_OFFSET_TRIMS = 16
CTLE_SATURATION = 255
CTLE_FORCED_CODE = 216
# The step takes a code of more boost than 01 only where 01 counts more than twice the fewest
# and eight more, which with each code's own noise at the slicer the slow corner reaches only near
# saturation: at -20 dBm and bias code 204 the model expects 255, 255, 236.6 and 230.8 errors
CTLE_MOVE_CODE = 204
CTLE_MOVE_POWER_DBM = -20.0


def model_ctle_errors(lane, trained_trim):
    """Expected slicer A errors of the CTLE step's two counts at each code, from the model's eye at
    the APD gain that the step compared the codes at, saturated as the step saturates them."""
    bits = numpy.array(lane.pattern) * 2 - 1
    trims = (min(31, trained_trim + CTLE_OFFSET_TRIMS), max(-32, trained_trim - CTLE_OFFSET_TRIMS))
    result = []
    for code in range(4):
        samples, noise = lane.slicer_input(code, lane.data_gains[code])
        expected = 0.0
        for trim in trims:
            net = lane.slicer_offsets_mv[0] + lane.slicer_trim_mv[trim + 32]
            expected += CTLE_COUNT_BITS / len(bits) * float(ber.tail(bits * (samples + net) / noise).sum())
        result.append(min(expected, CTLE_SATURATION))
    return result


def model_ctle_choice(errors_by_code, written):
    """The RTL's rule: the lowest code whose errors are at most twice the fewest and eight more and
    below saturation, or the written code when every code saturated its count."""
    if all(errors >= CTLE_SATURATION for errors in errors_by_code):
        return written
    fewest = min(errors_by_code)
    return min(code for code in range(4)
               if errors_by_code[code] < CTLE_SATURATION and errors_by_code[code] <= 2.0 * fewest + 8.0)


def count_spread(first, second):
    """Two standard deviations of the difference of two error counts of these expected values.

    The errors of a count are independent draws over many bits, so each count is close to a
    Poisson count and the difference has the variance first + second.
    """
    return 2.0 * math.sqrt(first + second)


async def ctle_case(dut, name, corner, seed, power_dbm=-20.0, registers=()):
    """Train with the checker on and return the RTL's code and counts with the model's."""
    lane = Lane(dut, corner, power_dbm=power_dbm, seed=seed)
    await reset(dut)
    written = await read(dut, CTLE_ZERO)
    await write(dut, CONTROL, CONTROL_PRBS_ENABLE)
    await train(dut, lane, registers=registers)
    status = flags(await read(dut, STATUS))
    code = await read(dut, CTLE_ZERO)
    found = code_errors(await read(dut, CTLE_ERRORS))
    expected = model_ctle_errors(lane, signed(await read(dut, TRIM_SLICER0), 6))
    choice = model_ctle_choice(expected, written)
    gains = ", ".join(f"{lane.data_gains[code]:.2f}" for code in range(4))
    counts = ", ".join(f"{value:.1f}" for value in expected)
    dut._log.info(f"{name} ({corner['corner']}): bias code {status['bias_code']}, gains compared {gains}, "
                  f"states {lane.train_states}, "
                  f"RTL code {code} errors {found}, model code {choice} expected errors {counts}, "
                  f"{lane.data_words} data cycles")
    return status, written, code, found, expected, choice


def check_ctle(status, code, found, expected, choice):
    assert status["locked"] == 1, "training did not lock"
    assert status["timeout_ctle"] == 0, "the CTLE step timed out"
    assert min(found) < CTLE_SATURATION, f"every CTLE code saturated its count, errors {found}"
    assert max(expected) > 0.5, f"the model expects no error at any code, {expected}: the codes were not compared"
    assert expected[code] - expected[choice] <= count_spread(expected[code], expected[choice]), \
        (f"RTL code {code} (model {expected[code]:.1f} errors) against the model's code {choice} "
         f"({expected[choice]:.1f})")


@cocotb.test()
async def case15_ctle_each_corner(dut):
    """CTLE code at the searched bias, -20 dBm, at each corner, against the model's choice"""
    for seed, name in ((51, "LOGIC_PARAMETERS"), (52, "LOGIC_PARAMETERS_SLOW"), (53, "LOGIC_PARAMETERS_FAST")):
        status, _, code, found, expected, choice = await ctle_case(dut, "case 15", parameters(name), seed)
        check_ctle(status, code, found, expected, choice)


@cocotb.test()
async def case16_ctle_moves_default(dut):
    """CTLE code at a forced bias where the default code 01 counts clearly more errors than the step's
    rule takes, and the keep bit"""
    corner = parameters()
    registers = [(FORCED_CODE, CTLE_MOVE_CODE), (CONTROL, CONTROL_PRBS_ENABLE | 1)]
    status, written, code, found, expected, choice = await ctle_case(
        dut, f"case 16 forced {CTLE_MOVE_CODE} at {CTLE_MOVE_POWER_DBM:g} dBm", parameters("LOGIC_PARAMETERS_SLOW"),
        54, power_dbm=CTLE_MOVE_POWER_DBM, registers=registers)
    check_ctle(status, code, found, expected, choice)
    assert written == 1, f"CTLE_ZERO resets to {written}, not 01"
    threshold = 2.0 * min(expected) + 8.0
    assert expected[written] >= CTLE_SATURATION or \
        expected[written] - threshold > count_spread(expected[written], min(expected)), \
        f"the model expects {expected[written]:.1f} errors at the default code against {min(expected):.1f}"
    assert code != written, "training kept the default code"

    # Keep a written code and skip the step
    lane = Lane(dut, corner, power_dbm=-20.0, seed=55)
    await reset(dut)
    await write(dut, CTLE_ZERO, 2)
    await train(dut, lane, registers=[(FORCED_CODE, CTLE_FORCED_CODE),
                                      (CONTROL, CONTROL_PRBS_ENABLE | CONTROL_CTLE_KEEP | 1)])
    status = flags(await read(dut, STATUS))
    kept = await read(dut, CTLE_ZERO)
    dut._log.info(f"case 16 keep: states {lane.train_states}, CTLE_ZERO {kept}, locked {status['locked']}")
    assert TRAIN_CTLE not in lane.train_states
    assert kept == 2 and status["locked"] == 1


# Code written to CTLE_ZERO before a CTLE step that cannot measure, other than the reset code 01
CTLE_WRITTEN_CODE = 2


async def watch_checker(dut, locks):
    """Record the training state at every lock of the PRBS checker."""
    while True:
        await RisingEdge(dut.logic_top.prbs_locked)
        locks.append(int(dut.logic_top.train.state.value))


async def unmeasured_ctle_case(dut, name, seed, control, **options):
    """Train at a forced bias with a checker that cannot follow the data and check the CTLE step's flag."""
    lane = Lane(dut, parameters(), power_dbm=-20.0, seed=seed, **options)
    await reset(dut)
    await write(dut, CTLE_ZERO, CTLE_WRITTEN_CODE)
    locks = []
    watcher = cocotb.start_soon(watch_checker(dut, locks))
    await train(dut, lane, registers=[(FORCED_CODE, CTLE_FORCED_CODE), (CONTROL, control)])
    watcher.cancel()
    status = flags(await read(dut, STATUS))
    code = await read(dut, CTLE_ZERO)
    found = code_errors(await read(dut, CTLE_ERRORS))
    dut._log.info(f"{name}: states {lane.train_states}, {lane.data_words} data cycles, checker locks {locks}, "
                  f"CTLE_ZERO {code} (written {CTLE_WRITTEN_CODE}), errors {found}, locked {status['locked']}, "
                  f"ctle_unmeasured {status['ctle_unmeasured']}, timeout_ctle {status['timeout_ctle']}, "
                  f"bias code {status['bias_code']}")
    assert TRAIN_CTLE in lane.train_states, "the CTLE step did not run"
    assert lane.data_words > 0, "the lane drove no data in the CTLE step"
    assert not locks, f"the checker locked in training states {locks}"
    assert status["train_state"] == TRAIN_LOCKED and status["locked"] == 1, "training did not end LOCKED"
    assert status["timeout_ctle"] == 0, "the CTLE step timed out"
    assert status["ctle_unmeasured"] == 1, "the CTLE step measured nothing and raised no flag"
    assert code == CTLE_WRITTEN_CODE, f"CTLE_ZERO {code}, not the written {CTLE_WRITTEN_CODE}"
    assert status["bias_code"] == CTLE_FORCED_CODE


@cocotb.test()
async def case17_ctle_checker_off(dut):
    """CTLE step on PRBS7 data with the checker off"""
    await unmeasured_ctle_case(dut, "case 17 checker off", 71, CONTROL_FORCED, checker_off_data=True)


@cocotb.test()
async def case18_ctle_foreign_pattern(dut):
    """CTLE step with the checker set to PRBS31 on PRBS7 data"""
    await unmeasured_ctle_case(dut, "case 18 PRBS31 checker", 72,
                               CONTROL_FORCED | CONTROL_PRBS_ENABLE | CONTROL_PRBS31)


FORCED_EXIT_CODE = 201


async def wait_for_state(dut, states, limit_us):
    """Wait for one of the training states, at most limit_us."""
    start = now_s()
    while now_s() - start < limit_us * 1e-6 and int(dut.logic_top.train.state.value) not in states:
        await Timer(1, "us")


async def forced_step(dut, lane, name, control):
    """Write CONTROL, wait 10 ns and return STATUS with the first bias code set after the write."""
    codes = len(lane.codes)
    await write(dut, CONTROL, control)
    await Timer(10, "ns")
    status = flags(await read(dut, STATUS))
    first = lane.codes[codes][1] if len(lane.codes) > codes else None
    search = int(dut.logic_top.search.state.value)
    dut._log.info(f"case 19 {name}: bias code {status['bias_code']} (first set {first}), train state "
                  f"{status['train_state']}, locked {status['locked']}, search_wait {status['search_wait']}, "
                  f"search state {search}, ctle_unmeasured {status['ctle_unmeasured']}")
    return status, first, search


@cocotb.test()
async def case19_forced_mode_exit(dut):
    """Forced-bias mode left after lock and during the CTLE step, and entered after lock and during a search"""
    corner = parameters()
    lane = Lane(dut, corner, power_dbm=-20.0, seed=73)
    await reset(dut)
    start_code = model_first_limit_code(corner, lane.power_w, await read(dut, LIMIT))
    await train(dut, lane, registers=[(START_CODE, start_code), (FORCED_CODE, FORCED_EXIT_CODE),
                                      (CONTROL, CONTROL_FORCED)])
    status = flags(await read(dut, STATUS))
    dut._log.info(f"case 19 forced training: states {lane.train_states}, bias code {status['bias_code']}, "
                  f"locked {status['locked']}, start code {start_code}")
    assert status["train_state"] == TRAIN_LOCKED and status["bias_code"] == FORCED_EXIT_CODE

    # Leave after lock: the search starts again from START_CODE and the lane is unlocked until it waits
    states = len(lane.train_states)
    status, first, _ = await forced_step(dut, lane, "left after lock", 0)
    assert status["locked"] == 0, "still locked after leaving forced mode"
    assert status["train_state"] == TRAIN_SEARCH and status["search_wait"] == 0
    assert first == start_code - 4, f"first bias code {first}, not START_CODE minus 4 ({start_code - 4})"
    await wait_for_state(dut, (TRAIN_LOCKED, TRAIN_HALTED), 300)
    status = flags(await read(dut, STATUS))
    stop = int(dut.logic_top.search_code.value)
    ctle_code = await read(dut, CTLE_ZERO)
    best = optimum(lane, slicer_noise(lane.parameters, ctle_code), ctle_code)
    dut._log.info(f"case 19 search again: states {lane.train_states[states:]}, stop code {stop}, "
                  f"bias code {status['bias_code']}, locked {status['locked']}, search_wait {status['search_wait']}, "
                  f"best code {best:.2f}, ctle_unmeasured {status['ctle_unmeasured']}")
    assert lane.train_states[states:] == [TRAIN_SEARCH, TRAIN_CTLE, TRAIN_LOCKED]
    assert status["locked"] == 1 and status["search_wait"] == 1 and status["bias_code"] == stop
    assert abs(stop - best) <= 2.0
    assert status["ctle_unmeasured"] == 1, "the CTLE step with the checker off raised no flag"

    # Enter after lock: the bias moves at once, the lane stays locked with its unmeasured CTLE code
    # and flag, and the search stops
    status, _, search = await forced_step(dut, lane, "entered after lock", CONTROL_FORCED)
    assert status["bias_code"] == FORCED_EXIT_CODE
    assert status["train_state"] == TRAIN_LOCKED and status["locked"] == 1
    assert status["search_wait"] == 0 and search == 0, "the search still waits in forced mode"
    assert status["ctle_unmeasured"] == 1, "entering forced mode after lock cleared the CTLE flag"

    # Enter during a search: the search stops and the CTLE step runs at the forced code
    await write(dut, CONTROL, 0)
    await Timer(10, "us")
    states = len(lane.train_states)
    status, _, search = await forced_step(dut, lane, "entered during a search", CONTROL_FORCED)
    assert status["bias_code"] == FORCED_EXIT_CODE
    assert status["train_state"] == TRAIN_CTLE and status["locked"] == 0
    assert status["search_wait"] == 0 and search == 0, "the search did not stop"
    await wait_for_state(dut, (TRAIN_LOCKED, TRAIN_HALTED), 50)
    status = flags(await read(dut, STATUS))
    dut._log.info(f"case 19 after the CTLE step: states {lane.train_states[states:]}, bias code "
                  f"{status['bias_code']}, locked {status['locked']}, search_wait {status['search_wait']}")
    assert lane.train_states[states:] == [TRAIN_CTLE, TRAIN_LOCKED]
    assert status["locked"] == 1 and status["bias_code"] == FORCED_EXIT_CODE and status["search_wait"] == 0

    # Leave during the CTLE step of a forced code
    await write(dut, CONTROL, 0)
    await Timer(10, "us")
    await forced_step(dut, lane, "entered during a search again", CONTROL_FORCED)
    await Timer(1, "us")
    assert int(dut.logic_top.train.state.value) == TRAIN_CTLE
    status, first, _ = await forced_step(dut, lane, "left during the CTLE step", 0)
    assert status["train_state"] == TRAIN_SEARCH and status["locked"] == 0 and status["search_wait"] == 0
    assert first == start_code - 4, f"first bias code {first}, not START_CODE minus 4 ({start_code - 4})"
    assert int(dut.logic_top.ctle.state.value) == 0, "the CTLE step did not stop"


# Sink range of the offset loop at the TIA input
SINK_RANGE_UA = 400.0

# The fast corner has the steepest lpf transfer near the string's top tap
TOP_TAP_CORNER = "LOGIC_PARAMETERS_FAST"


@cocotb.test()
async def case20_sar_top(dut):
    """-13.2 and -12.8 dBm at fast, where lpf climbs past the string's top tap"""
    corner = parameters(TOP_TAP_CORNER)
    for power_dbm, seed in ((-13.2, 61), (-12.8, 62)):
        lane = Lane(dut, corner, power_dbm=power_dbm, seed=seed)
        await reset(dut)
        await train(dut, lane)
        status = flags(await read(dut, STATUS))
        front = signed(await read(dut, TRIM_FRONT), 7)
        ceiling = await read(dut, CEILING)
        stop = status["bias_code"]
        sink_ua = (1e6 * apd.photocurrent(stop, lane.power_w, lane.breakdown)
                   + lane.parameters["front"]["sink_offset_ua"][front + 64])
        top = max(reading for _, _, reading in lane.readings) if lane.readings else None
        wrapped = [(code, reading) for _, code, reading in lane.readings
                   if model_reading(lane.parameters, code, lane.power_w, front_trim=front) >= 513 and reading < 480]
        dut._log.info(f"case 20 {power_dbm:.1f} dBm ({corner['corner']}): front trim {front}, stop code {stop}, sink {sink_ua:.0f} uA, "
                      f"model reading at stop {model_reading(lane.parameters, stop, lane.power_w, front_trim=front):.0f} "
                      f"(ceiling {ceiling}), highest reading {top}, readings below the ceiling above the top tap "
                      f"{wrapped[:4]}, locked {status['locked']}, ceiling stop {status['ceiling_stop']}")
        assert status["locked"] == 1 and status["search_wait"] == 1, "search did not lock"
        assert not wrapped, f"readings above the top tap read below the ceiling: {wrapped[:4]}"
        assert sink_ua <= SINK_RANGE_UA, f"search waits at code {stop} with {sink_ua:.0f} uA to sink"
        assert status["ceiling_stop"] == 1, "no flag says that the ceiling stopped the search"


def table_dcoc_trim(path):
    """The dcoc trim that training set on the seed of a balance table, from its first line."""
    first = Path(path).read_text().splitlines()[0]
    assert "dcoc trim" in first, f"{path} names no dcoc trim in its first line"
    return int(first.split("dcoc trim", 1)[1].split(",", 1)[0])


@cocotb.test()
async def case21_reset_start(dut):
    """First training after reset with the integrator on its low rail, worst balance seed at -20 dBm"""
    corner = parameters()
    path = ROOT / "tests" / "cases" / "balance_worst_seed_tt.csv"
    table = lane_model.read_photocurrent_transfer(path)

    # Give the integrator the offset that the seed's own dcoc trim cancelled
    seed_trim = table_dcoc_trim(path)
    offset_mv = -corner["dcoc"]["trim_mv"][seed_trim + 32]
    for name, options in (("worst balance seed", {"lpf_of_photocurrent": table, "dcoc_offset_mv": offset_mv}),
                          ("nominal", {})):
        lane = Lane(dut, corner, power_dbm=-20.0, seed=71, start_rail=True, **options)
        await reset(dut)
        await train(dut, lane)
        status = flags(await read(dut, STATUS))
        trim = signed(await read(dut, TRIM_DCOC), 6)
        want = nearest_trim(lane.dcoc_offset_mv, lane.dcoc_trim_mv)
        left_mv = lane.dcoc_offset_mv + lane.dcoc_trim_mv[trim + 32]
        dut._log.info(f"case 21 {name}: integrator offset {lane.dcoc_offset_mv:+.2f} mV, dcoc trim {trim} "
                      f"against {want}, integrator offset left {left_mv:+.2f} mV, states {lane.train_states}, "
                      f"locked {status['locked']}, dcoc time-out {status['timeout_dcoc']}")
        assert status["locked"] == 1 and status["timeout_dcoc"] == 0, "training did not lock"
        assert abs(trim - want) <= 1, f"dcoc trim {trim} against {want}, {left_mv:+.2f} mV left"


@cocotb.test()
async def case22_limit_rule(dut):
    """-20 dBm with LIMIT set by the datasheet's rule for 1.0 and 2.5 uA of input noise"""
    corner = parameters()
    power_w = apd.dbm_to_watts(-20.0)
    for noise, seed in ((1.0e-6, 81), (2.5e-6, 82)):
        limit = round(lpf.search_limit(corner, noise, power_w, bandwidth=model_corner.shot_bandwidth(corner, 1)))
        _, status, stop, duration, results = await search_case(
            dut, f"case 22 i_n {noise * 1e6:.1f} uA LIMIT {limit}", -20.0, seed=seed,
            registers=[(LIMIT, limit)], noise_a=(noise,), scaled=False)
        check_stop(status, results, duration)


# Slicer A errors of the unlocked-word case: the first from this word of a count's trim on, then
# one every SENT_SPACING words, and the word of the count that is sent with every bit wrong
SENT_FIRST_WORD = 16
SENT_SPACING = 8
UNLOCKED_WORD = 400


class SentErrorLane(Lane):
    """Lane that sends PRBS7 without noise in the CTLE step, with a set number of slicer A errors at
    each code and count trim.

    errors maps (code, side) to the errors of each count there, side being "upper" or "lower" for
    the trims above and below the trained slicer 0 trim. At the pairs in unlocked, one word of the
    count is sent with every bit wrong, which drops the checker's lock until it locks again.
    """

    def __init__(self, dut, parameters, errors, unlocked=(), **options):
        super().__init__(dut, parameters, **options)
        self.errors = dict(errors)
        self.unlocked = set(unlocked)
        self.window = None
        self.window_words = 0
        self.sent = []

    def word_bits(self):
        dut = self.dut

        # Find the code and the side of the trained trim
        code = int(dut.z1.value) * 2 + int(dut.z0.value)
        trim = signed(int(dut.trim_slicer0.value), 6)
        trained = signed(int(dut.logic_top.reg_trim_slicer0.value), 6)
        side = "upper" if trim > trained else "lower" if trim < trained else None
        if (code, side) != self.window:
            self.window, self.window_words = (code, side), 0
            if side is not None:
                self.sent.append([code, side, 0, False])
        bits = [self.pattern[(self.pattern_index + i) % PATTERN_BITS] for i in range(32)]
        self.pattern_index = (self.pattern_index + 32) % PATTERN_BITS

        # Flip one even bit, which slicer A decides, or the whole word
        if side is not None:
            offset = self.window_words - SENT_FIRST_WORD
            if (offset >= 0 and offset % SENT_SPACING == 0
                    and offset // SENT_SPACING < self.errors.get(self.window, 0)):
                bits[0] ^= 1
                self.sent[-1][2] += 1
            if self.window in self.unlocked and self.window_words == UNLOCKED_WORD:
                bits = [1 - bit for bit in bits]
                self.sent[-1][3] = True
        self.window_words += 1
        return bits


@cocotb.test()
async def case23_ctle_unlocked_word(dut):
    """CTLE step where code 00 counts 40 errors and loses the checker's lock in its lower count, the others 20"""
    errors = {(0, "upper"): 40}
    for code in (1, 2, 3):
        errors.update({(code, "upper"): 10, (code, "lower"): 10})
    lane = SentErrorLane(dut, parameters(), errors, unlocked={(0, "lower")}, power_dbm=-20.0, seed=91)
    await reset(dut)
    written = await read(dut, CTLE_ZERO)
    await train(dut, lane, registers=[(FORCED_CODE, CTLE_FORCED_CODE),
                                      (CONTROL, CONTROL_PRBS_ENABLE | CONTROL_FORCED)])
    status = flags(await read(dut, STATUS))
    code = await read(dut, CTLE_ZERO)
    found = code_errors(await read(dut, CTLE_ERRORS))
    sent = ", ".join(f"{c}/{side} {count}{' and a wrong word' if wrong else ''}" for c, side, count, wrong in lane.sent)
    dut._log.info(f"case 23 unlocked word: states {lane.train_states}, counts sent (code/trim) {sent}, "
                  f"CTLE_ZERO {code} (written {written}), errors {found}, locked {status['locked']}, "
                  f"ctle_unmeasured {status['ctle_unmeasured']}, timeout_ctle {status['timeout_ctle']}")
    assert status["train_state"] == TRAIN_LOCKED and status["timeout_ctle"] == 0, "the CTLE step did not end"
    assert code != 0, f"the step chose code 00, whose lower count lost the checker's lock (errors {found})"
    assert found == [CTLE_SATURATION, 20, 20, 20], f"errors {found}, not 255 at code 00 and 20 at the others"
    assert code == written and status["ctle_unmeasured"] == 0


# Integrator offset and drift wait of the restart case. A dcoc trial next to the trimmed code then
# drifts by at least 2 quarter LSB, so the lane without noise decides every trial the same way from
# any start, and the trimmed code is not 0, which a stale trim result would hide.
RESTART_DCOC_OFFSET_MV = 6.0
RESTART_DRIFT_WAIT = 2000


def noiseless(corner):
    """Corner parameters with no SAR or slicer noise."""
    corner = copy.deepcopy(corner)
    corner["sar"]["noise_v"] = 0.0
    corner["slicer"]["noise_mv"] = 0.0
    return corner


async def next_state(dut, states, limit_us):
    """Wait for the training to enter one of the states, at most limit_us, and return its state."""
    signal = dut.logic_top.train.state
    end = now_s() + limit_us * 1e-6
    while now_s() < end:
        await First(ValueChange(signal), Timer(max(1, round((end - now_s()) * 1e9)), "ns"))
        if int(signal.value) in states:
            break
    return int(signal.value)


async def read_trims(dut):
    """TRIM_DCOC, TRIM_FRONT, TRIM_SLICER0 and TRIM_SLICER1, signed."""
    return (signed(await read(dut, TRIM_DCOC), 6), signed(await read(dut, TRIM_FRONT), 7),
            signed(await read(dut, TRIM_SLICER0), 6), signed(await read(dut, TRIM_SLICER1), 6))


async def restarted_training(dut, corner, step=None, delay=None):
    """Train with the CTLE code kept until the trims end, writing CONTROL bit 8 again once delay has
    passed in the step.

    Return the lane, the state, the trims, the training states from the restart, the bias codes set
    from the restart to the end of the trims, and the bias code at the restart.
    """
    lane = Lane(dut, corner, power_dbm=-20.0, seed=92, dcoc_offset_mv=RESTART_DCOC_OFFSET_MV)
    await reset(dut)
    await write(dut, DRIFT_WAIT, RESTART_DRIFT_WAIT)
    lane.start()
    await write(dut, CONTROL, CONTROL_CTLE_KEEP | CONTROL_TRAIN)
    since, codes, held = 0, 0, None
    if step is not None:
        state = await next_state(dut, (step, TRAIN_HALTED), 600)
        assert state == step, f"training reached state {state}, not {step}"
        await delay
        assert int(dut.logic_top.train.state.value) == step, "the step ended before the restart"
        since, codes, held = len(lane.train_states), len(lane.codes), int(dut.bias_code.value)
        await write(dut, CONTROL, CONTROL_CTLE_KEEP | CONTROL_TRAIN)
    state = await next_state(dut, (TRAIN_SEARCH, TRAIN_LOCKED, TRAIN_HALTED), 600)
    set_codes = [code for _, code in lane.codes[codes:]]
    return lane, state, await read_trims(dut), lane.train_states[since:], set_codes, held


@cocotb.test()
async def case24_restart_during_trims(dut):
    """Training restarted during a slicer trim, the front-end trim and the search, against an uninterrupted one"""
    corner = noiseless(parameters())
    _, state, reference, _, _, _ = await restarted_training(dut, corner)
    dut._log.info(f"case 24 uninterrupted: trims dcoc, front, slicer 0, slicer 1 {reference}, state {state}")
    assert state == TRAIN_SEARCH, f"the uninterrupted training ended its trims in state {state}"

    # Restart each step, and let the search after the last restart run to lock
    misses = []
    for step, delay, name in ((TRAIN_SLICER0, ClockCycles(dut.clk_word, 120), "slicer 0 trim"),
                              (TRAIN_FRONT, Timer(16, "us"), "front-end trim"),
                              (TRAIN_SEARCH, Timer(40, "us"), "search")):
        lane, state, trims, order, codes, held = await restarted_training(dut, corner, step, delay)
        text = (f"case 24 restart during the {name}: states after it {order}, trims {trims}, "
                f"bias code {held} at the restart, {len(codes)} codes set in the trims {codes[:8]}")
        if step == TRAIN_SEARCH:
            # Only the front-end trim moves the bias, to code 0 and back
            if set(codes) - {0, held}:
                misses.append(f"{name}: the bias moved to {codes[:8]} in the trims after the restart")
            if state == TRAIN_SEARCH:
                state = await next_state(dut, (TRAIN_LOCKED, TRAIN_HALTED), 500)
            status = flags(await read(dut, STATUS))
            text += f", then state {state}, bias code {status['bias_code']}, search_wait {status['search_wait']}"
            if state != TRAIN_LOCKED or status["search_wait"] != 1:
                misses.append(f"{name}: the search after the restart did not lock")
        dut._log.info(text)
        if order[:5] != TRAINING_ORDER[1:6]:
            misses.append(f"{name}: states {order} after the restart")
        if trims != reference:
            misses.append(f"{name}: trims {trims} against {reference}")
    assert not misses, "; ".join(misses)


# STATUS bits of the flags: no limit, the time-outs, CTLE unmeasured and the ceiling stop
STATUS_FLAGS = 0x2 | 0x3C | 0x800 | 0x2000 | 0x4000 | 0x8000


@cocotb.test()
async def case25_flags_of_last_training(dut):
    """Search time-out, then a training in forced mode with the CTLE code kept"""
    lane = Lane(dut, parameters(), power_dbm=-20.0, seed=93)
    await reset(dut)
    await train(dut, lane, registers=[(TIMEOUT_SEARCH, 50_000)])
    first = await read(dut, STATUS)
    dut._log.info(f"case 25 first training: states {lane.train_states}, flags {first & STATUS_FLAGS:016b}")
    assert flags(first)["timeout_search"] == 1 and flags(first)["train_state"] == TRAIN_HALTED

    # Train again in forced mode on the same lane
    states = len(lane.train_states)
    await write(dut, FORCED_CODE, FORCED_EXIT_CODE)
    await write(dut, CONTROL, CONTROL_FORCED | CONTROL_CTLE_KEEP | CONTROL_TRAIN)
    state = await next_state(dut, (TRAIN_LOCKED, TRAIN_HALTED), 400)
    second = await read(dut, STATUS)
    dut._log.info(f"case 25 forced training: states {lane.train_states[states:]}, state {state}, "
                  f"bias code {flags(second)['bias_code']}, flags {second & STATUS_FLAGS:016b}")
    assert state == TRAIN_LOCKED and flags(second)["bias_code"] == FORCED_EXIT_CODE
    assert second & STATUS_FLAGS == 0, f"flags {second & STATUS_FLAGS:016b} after a training that raised none"


class CeilingStepLane(Lane):
    """Lane whose lpf reads below_lsb through the search below step_code and above_lsb from it on, a
    stand-in for an lpf that meets the ceiling between two codes of the search."""

    def __init__(self, dut, parameters, below_lsb, above_lsb, step_code, **options):
        super().__init__(dut, parameters, **options)
        self.below_lsb = below_lsb
        self.above_lsb = above_lsb
        self.step_code = step_code

    def lpf_lsb(self):
        if self.zero or int(self.dut.logic_top.train.state.value) != TRAIN_SEARCH:
            return super().lpf_lsb()
        value = self.below_lsb if int(self.dut.bias_code.value) < self.step_code else self.above_lsb
        return value + self.offset_v / self.lsb_v + self.noise_lsb * self.random.standard_normal()


# Start code whose search base is the lowest, and the code from which lpf reads above the ceiling
CEILING_START_CODE = 4
CEILING_STEP_CODE = 2


@cocotb.test()
async def case26_ceiling_at_second_reading(dut):
    """Search from START_CODE 4 with lpf under the ceiling at code 0 and at it from code 2"""
    await reset(dut)
    ceiling_lsb = await read(dut, CEILING) / 4.0
    lane = CeilingStepLane(dut, parameters(), ceiling_lsb - 3.0, ceiling_lsb + 3.0, CEILING_STEP_CODE,
                           power_dbm=-20.0, seed=94)
    await train(dut, lane, registers=[(START_CODE, CEILING_START_CODE), (CONTROL, CONTROL_CTLE_KEEP)])
    status = flags(await read(dut, STATUS))
    stop = status["bias_code"]
    start = lane.search_start_s or 0.0
    codes = [code for time, code in lane.codes if time >= start]
    read_codes = sorted({code for time, code, _ in lane.readings if time >= start})
    dut._log.info(f"case 26 ceiling {ceiling_lsb:.0f} LSB from code {CEILING_STEP_CODE}: codes set in the search "
                  f"{codes}, codes read {read_codes}, stop code {stop}, search_wait {status['search_wait']}, "
                  f"ceiling stop {status['ceiling_stop']}, locked {status['locked']}")
    assert status["locked"] == 1 and status["search_wait"] == 1, "search did not lock"
    assert status["ceiling_stop"] == 1, "no flag says that the ceiling stopped the search"
    assert 255 not in codes, f"the search stepped below code 0 to bias code 255 ({codes})"
    assert stop < CEILING_STEP_CODE, f"search waits at code {stop}, at or above the ceiling"


# Powers and high start codes of the restart case, with the limit that they were found at. At -14 dBm
# the start code reads at the ceiling, and at -16 dBm it also reaches the limit there.
HIGH_STARTS = ((-14.0, 249), (-16.0, 252))
HIGH_START_LIMIT = 6


@cocotb.test()
async def case27_high_start(dut):
    """LIMIT 6 at -14 and -16 dBm from START_CODE 128 and from a start code at the ceiling"""
    # Run without SAR noise, which spreads the stop at LIMIT 6 over about four codes, so that both
    # starts climb on the same readings
    corner = noiseless(parameters())
    misses = []
    for index, (power_dbm, high) in enumerate(HIGH_STARTS):
        power_w = apd.dbm_to_watts(power_dbm)
        stops = {}
        for start in (128, high):
            lane = Lane(dut, corner, power_dbm=power_dbm, seed=101 + 2 * index + (start != 128))
            await reset(dut)
            await train(dut, lane, registers=[(LIMIT, HIGH_START_LIMIT), (START_CODE, start)])
            status = flags(await read(dut, STATUS))
            front = signed(await read(dut, TRIM_FRONT), 7)
            ceiling = await read(dut, CEILING)
            stops[start] = status["bias_code"]

            def reading(code):
                return model_reading(corner, code, power_w, front_trim=front)

            first = model_first_limit_code(corner, power_w, HIGH_START_LIMIT, front_trim=front)
            difference = reading(start) - 2.0 * reading(start - 2) + reading(start - 4)
            search = [code for time, code in lane.codes if time >= (lane.search_start_s or 0.0)]
            dut._log.info(f"case 27 {power_dbm:g} dBm from {start}: codes set {search[:6]} ... {search[-4:]}, "
                          f"stop code {status['bias_code']}, search_wait {status['search_wait']}, ceiling stop "
                          f"{status['ceiling_stop']}, model reading at the start {reading(start):.0f} (ceiling "
                          f"{ceiling}), difference there {difference:.1f}, model first code at the limit {first}")
            assert status["locked"] == 1 and status["search_wait"] == 1, "search did not lock"
            if start == high:
                assert reading(start) >= ceiling, f"the model reads {reading(start):.0f} at the start code"
        if abs(stops[high] - stops[128]) > 1 or first is None or stops[high] > first + 1:
            misses.append(f"{power_dbm:g} dBm: stop code {stops[high]} from {high} against {stops[128]} from 128 "
                          f"and the model's {first}")
    assert not misses, "; ".join(misses)


def prbs_word(word, long):
    """Word after a PRBS7 or PRBS31 word, earliest bit at bit 0, as the generator extends it."""
    bits = [(word >> i) & 1 for i in range(32)]
    taps = (28, 31) if long else (6, 7)
    for _ in range(32):
        bits.append(bits[-taps[0]] ^ bits[-taps[1]])
    return sum(bit << i for i, bit in enumerate(bits[32:]))


async def pattern_words(dut, count):
    """The generator's next count words, one a clk_word cycle."""
    words = []
    for _ in range(count):
        await FallingEdge(dut.clk_word)
        words.append(int(dut.pattern.value))
    return words


@cocotb.test()
async def case28_prbs_switch_to_zero(dut):
    """PRBS31 to PRBS7 in the cycle whose next word has bits 31 to 25 at zero"""
    await reset(dut)
    await write(dut, CONTROL, CONTROL_PRBS_ENABLE | CONTROL_PRBS31)

    # Write PRBS7 so that it takes effect with that word
    for cycle in range(4096):
        await FallingEdge(dut.clk_word)
        word = int(dut.pattern.value)
        if prbs_word(word, True) >> 25 == 0:
            break
    else:
        raise AssertionError("no PRBS31 word with bits 31 to 25 at zero in 4096 cycles")
    switched = prbs_word(word, True)
    dut.addr.value = CONTROL
    dut.wdata.value = CONTROL_PRBS_ENABLE
    dut.we.value = 1
    await FallingEdge(dut.clk_word)
    dut.we.value = 0
    assert int(dut.pattern.value) == switched, "the generator left PRBS31 before the write"

    # Count zero words on PRBS7, then on PRBS31 again
    words = await pattern_words(dut, 1000)
    short_zeros = words.count(0)
    breaks = sum(after != prbs_word(before, False) for before, after in zip(words, words[1:]))
    await write(dut, CONTROL, CONTROL_PRBS_ENABLE | CONTROL_PRBS31)
    long_zeros = (await pattern_words(dut, 1000)).count(0)
    dut._log.info(f"case 28 switch after cycle {cycle} at word {switched:08x}: {short_zeros} zero words of 1000 "
                  f"on PRBS7 ({breaks} words off the PRBS7 sequence after the first), {long_zeros} of 1000 on "
                  f"PRBS31 after it")
    assert short_zeros == 0 and long_zeros == 0, f"{short_zeros} and {long_zeros} zero words"
    assert breaks == 0, f"{breaks} words off the PRBS7 sequence"


# Start code and limits of the live-limit case, and the ceiling written in its second run, below every
# reading of the one-code climb
LIVE_START_CODE = 236
LIVE_WRITTEN_LIMIT = 6
LIVE_CEILING_DROP = 40


@cocotb.test()
async def case29_limit_written_in_search(dut):
    """LIMIT 6, then a low CEILING, written as the one-code climb begins at -20 dBm from START_CODE 236"""
    corner = parameters()
    power_w = apd.dbm_to_watts(-20.0)
    misses = []
    for seed, address in ((111, LIMIT), (112, CEILING)):
        lane = Lane(dut, corner, power_dbm=-20.0, seed=seed)
        await reset(dut)
        limit = await read(dut, LIMIT)
        await write(dut, START_CODE, LIVE_START_CODE)
        lane.start()
        await write(dut, CONTROL, CONTROL_TRAIN)

        # Write as the search steps back for its one-code climb
        await RisingEdge(dut.logic_top.search.one_code)
        climb = int(dut.logic_top.search_code.value)
        front = signed(int(dut.logic_top.reg_trim_front.value), 7)
        if address == LIMIT:
            value = LIVE_WRITTEN_LIMIT
        else:
            value = int(model_reading(corner, climb, power_w, front_trim=front)) - LIVE_CEILING_DROP
        await write(dut, address, value)
        await wait_for_state(dut, (TRAIN_LOCKED, TRAIN_HALTED), 600)
        status = flags(await read(dut, STATUS))
        stop = status["bias_code"]
        first = model_first_limit_code(corner, power_w, limit, front_trim=front)
        name = "LIMIT" if address == LIMIT else "CEILING"
        dut._log.info(f"case 29 {name} {value} written at code {climb}: stop code {stop}, model first code at "
                      f"LIMIT {limit} {first}, search_wait {status['search_wait']}, ceiling stop "
                      f"{status['ceiling_stop']}, locked {status['locked']}")
        if status["locked"] != 1 or status["search_wait"] != 1:
            misses.append(f"{name}: search did not lock")
        if first is None or abs(stop - first) > 1 or status["ceiling_stop"] != 0:
            misses.append(f"{name} {value} written at code {climb}: stop code {stop} against {first} at LIMIT "
                          f"{limit}, ceiling stop {status['ceiling_stop']}")
    assert not misses, "; ".join(misses)


# Breakdown voltages a little above nominal, at which the reset LIMIT is met nowhere in the code range
HIGH_BREAKDOWNS = (10.05, 10.1)


@cocotb.test()
async def case30_no_headroom(dut):
    """V_BR 10.05 and 10.1 V at -20 dBm, with little or no limit in the code range"""
    corner = parameters()
    misses = []
    for seed, breakdown in zip((121, 122), HIGH_BREAKDOWNS):
        lane = Lane(dut, corner, power_dbm=-20.0, breakdown=breakdown, seed=seed)
        await reset(dut)
        await train(dut, lane)
        status = flags(await read(dut, STATUS))
        stop = status["bias_code"]
        noise = slicer_noise(corner, await read(dut, CTLE_ZERO))
        best = min(optimum(lane, noise), apd.CODE_MAX)
        highest = await highest_read_below_ceiling(dut, lane)
        waited = status["search_wait"] == 1 and status["locked"] == 1 and abs(stop - best) <= 2.0
        held = status["no_limit"] == 1 and stop == highest
        dut._log.info(f"case 30 V_BR {breakdown} V: stop code {stop}, best code in range {best:.2f}, highest code "
                      f"read below the ceiling {highest}, search_wait {status['search_wait']}, no_limit "
                      f"{status['no_limit']}, locked {status['locked']}, gain at the stop "
                      f"{apd.gain(stop, breakdown):.1f}")
        if not waited and not held:
            misses.append(f"V_BR {breakdown} V: stop code {stop} with no_limit {status['no_limit']}, against "
                          f"{best:.2f} or the highest code read {highest}")
    assert not misses, "; ".join(misses)
