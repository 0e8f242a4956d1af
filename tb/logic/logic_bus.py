"""Register access and training control of the logic bench."""

from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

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
CTLE_ZERO = 11
TRIM_DCOC = 12
TRIM_SLICER0 = 13
TRIM_SLICER1 = 14
STATUS = 15
PRBS_ERRORS = 16
TRIM_FRONT = 17
FRONT_TARGET = 18
TIMEOUT_FRONT = 19
TIMEOUT_CTLE = 20
CTLE_ERRORS = 21

# Control bits
CONTROL_FORCED = 0x1
CONTROL_PRBS31 = 0x2
CONTROL_PRBS_ENABLE = 0x4
CONTROL_CTLE_KEEP = 0x8
CONTROL_TRAIN = 0x100

# Training and search states
TRAIN_DCOC, TRAIN_SLICER0, TRAIN_SLICER1, TRAIN_SEARCH = 1, 2, 3, 4
TRAIN_LOCKED, TRAIN_HALTED, TRAIN_FRONT, TRAIN_CTLE = 5, 6, 7, 8
SEARCH_WAIT, SEARCH_PARK = 4, 5


def now_s():
    return get_sim_time("ns") * 1e-9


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


async def train(dut, lane, limit_us=800.0, registers=()):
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


def code_errors(value):
    """Slicer A errors that the CTLE step counted at each code, code 0 first."""
    return [(value >> (8 * code)) & 0xFF for code in range(4)]


def flags(status):
    return {
        "locked": status & 1,
        "no_limit": (status >> 1) & 1,
        "timeout_dcoc": (status >> 2) & 1,
        "timeout_slicer0": (status >> 3) & 1,
        "timeout_slicer1": (status >> 4) & 1,
        "timeout_search": (status >> 5) & 1,
        "search_wait": (status >> 6) & 1,
        "prbs_locked": (status >> 7) & 1,
        "train_state": (status >> 8) & 7 | ((status >> 12) & 1) << 3,
        "timeout_front": (status >> 11) & 1,
        "timeout_ctle": (status >> 13) & 1,
        "ceiling_stop": (status >> 15) & 1,
        "ctle_unmeasured": (status >> 14) & 1,
        "bias_code": (status >> 16) & 0xFF,
    }
