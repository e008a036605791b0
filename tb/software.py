"""Register access and the training sequence as software runs them, for the cocotb tests."""

import os
import pathlib

from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from maywake import link as links
from maywake import measurements

import frontend

HERE = pathlib.Path(__file__).resolve().parent

CTRL, STATUS, CAL_TIMEOUT, FLAGS, DFE, SETTLE = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
TRIM, DESKEW, SLIP = 0x20, 0x40, 0x60
START_COLD, START_FAST, SLEEP, DFE_HOLD = 1, 2, 4, 8
IDLE, WAKE, OFFSET, DFE_STEP, DESKEW_STEP, ALIGN, FAST, RUN = range(8)

_links = {}


def table_path():
    return pathlib.Path(os.environ.get("MAYWAKE_TABLE", HERE / "blocks_tt.json"))


def lane_link():
    path = table_path()
    if path not in _links:
        _links[path] = links.Link(measurements.load(path))
    return _links[path]


def clock_ps():
    """Period of clk at the table's rate: two ck1g periods, so that each 32-bit read takes
    what two ck1g cycles wrote (2000 ps at 16 Gb/s, and 1776 ps or 563.1 MHz at 18 Gb/s,
    where 500 MHz would carry only 16 Gb/s). A slower clk lets the eight-entry FIFO
    overrun, which the logic does not detect."""
    return 4 * frontend.ck1g_half_ps(lane_link().ui_ps)


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    dut.wdata.value = value
    dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.rdata.value)


async def reset(dut):
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.write.value = 0
    await ClockCycles(dut.clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)


def state(dut):
    return int(dut.sequencer.state.value)


async def wait_state(dut, wanted, limit):
    """Clock cycles until the sequencer is in one of the wanted states; None past limit."""
    for cycle in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if state(dut) in wanted:
            return cycle + 1
    return None


async def codes(dut):
    trims, deskew, slip = [], [], []
    for dq in range(8):
        value = await read(dut, TRIM + 4 * dq)
        trims.append([(value >> (8 * k)) & 31 for k in range(4)])
        deskew.append(await read(dut, DESKEW + 4 * dq))
        slip.append(await read(dut, SLIP + 4 * dq))
    return trims, deskew, slip


async def flags(dut):
    status = await read(dut, STATUS)
    cal = await read(dut, CAL_TIMEOUT)
    other = await read(dut, FLAGS)
    return {"busy": status & 1, "done": (status >> 1) & 1, "error": (status >> 2) & 1,
            "fast_wake_failed": (status >> 3) & 1, "step": (status >> 4) & 15, "cycles": status >> 16,
            "cal_timeout": [[(cal >> (4 * dq + k)) & 1 for k in range(4)] for dq in range(8)],
            "deskew_timeout": [(other >> dq) & 1 for dq in range(8)],
            "align_failed": [(other >> (8 + dq)) & 1 for dq in range(8)]}


def model_dfe(trims):
    link = lane_link()
    return link.dfe_code(trims, link.centre_code())


async def cold_train(dut, limit=4000, dfe=None):
    """Cold training with the DFE written from the model on DQ 0's trained trims.
    Returns (cycles from the start write to done or None, dfe written)."""
    began = get_sim_time(unit="ps")
    await write(dut, CTRL, START_COLD | DFE_HOLD)
    start = await wait_state(dut, (DFE_STEP, RUN, IDLE), limit)
    if start is None or state(dut) != DFE_STEP:
        return None, None
    value = await read(dut, TRIM)
    trims = [(value >> (8 * k)) & 31 for k in range(4)]
    code = model_dfe(trims) if dfe is None else dfe
    await write(dut, DFE, code)
    if await wait_state(dut, (RUN,), limit) is None:
        return None, code
    return round((get_sim_time(unit="ps") - began) / clock_ps()), code


async def fast_wake(dut, limit=200):
    """Fast wake from sleep; clock cycles from the start write to done, or None."""
    began = get_sim_time(unit="ps")
    await write(dut, CTRL, START_FAST)
    if await wait_state(dut, (RUN,), limit) is None:
        return None
    return round((get_sim_time(unit="ps") - began) / clock_ps())
