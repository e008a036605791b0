"""Register access and the training sequence as software runs them, for the cocotb tests."""

import dataclasses
import json
import os
import pathlib

from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

from maywake import link as links
from maywake import measurements

import frontend

HERE = pathlib.Path(__file__).resolve().parent

CTRL, STATUS, CAL_TIMEOUT, FLAGS, DFE, SETTLE, FORCE = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
TRIM, DESKEW, SLIP = 0x20, 0x40, 0x60
FINE = (0x80, 0xA0)
MOVE = (0xC0, 0xE0)
FINE_TIMEOUT, FINE_SATURATED = 0x100, 0x108
START_COLD, START_FAST, SLEEP, DFE_HOLD = 1, 2, 4, 8
IDLE, WAKE, OFFSET, DFE_STEP, DESKEW_STEP, ALIGN, FAST, RUN, FINE_STEP = range(9)
DQS, SLICES, BRANCHES = 8, 4, 2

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


def move_field(move):
    if not -32 <= move <= 31:
        raise ValueError(f"fine move {move} outside -32..31")
    return move & 0x3F


class MovesError(ValueError):
    pass


def whole(value, low, high):
    return isinstance(value, int) and not isinstance(value, bool) and low <= value <= high


def load_moves(path):
    """DQ 0's DFE codes and fine moves from a moves file, {"dfe": [c0, c1], "move": [[m0, m1]]
    for each of the four slices}, as (dfe, move)."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise MovesError(f"{path}: cannot be read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise MovesError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict) or set(data) != {"dfe", "move"}:
        raise MovesError(f"{path}: not an object of dfe and move")
    dfe, move = data["dfe"], data["move"]
    if not (isinstance(dfe, list) and len(dfe) == BRANCHES and all(whole(code, 0, 7) for code in dfe)):
        raise MovesError(f"{path}: dfe {dfe!r} is not two codes in 0..7")
    if not (isinstance(move, list) and len(move) == SLICES
            and all(isinstance(pair, list) and len(pair) == BRANCHES and all(whole(value, -32, 31) for value in pair)
                    for pair in move)):
        raise MovesError(f"{path}: move {move!r} is not four pairs of moves in -32..31")
    return tuple(dfe), [list(pair) for pair in move]


async def write(dut, address, value):
    await write_block(dut, [(address, value)])


async def write_block(dut, pairs):
    """Back-to-back writes, one a clk cycle."""
    for address, value in pairs:
        await FallingEdge(dut.clk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0


async def read(dut, address):
    return (await read_block(dut, [address]))[0]


async def read_block(dut, addresses):
    """Back-to-back reads: rdata holds the register of the address set one cycle earlier."""
    values = []
    await FallingEdge(dut.clk)
    for address in addresses:
        dut.addr.value = address
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        values.append(int(dut.rdata.value))
    return values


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


def bytes_of(value, width=5):
    return [(value >> (8 * k)) & ((1 << width) - 1) for k in range(SLICES)]


async def trims(dut):
    return [bytes_of(value) for value in await read_block(dut, [TRIM + 4 * dq for dq in range(DQS)])]


async def fines(dut):
    """Signed fine values [dq][slice][branch] from FINE."""
    values = await read_block(dut, [FINE[branch] + 4 * dq for dq in range(DQS) for branch in range(BRANCHES)])
    return [[[measurements.fine_value(bytes_of(values[BRANCHES * dq + branch])[k]) for branch in range(BRANCHES)]
             for k in range(SLICES)] for dq in range(DQS)]


async def codes(dut):
    trim = await trims(dut)
    deskew = await read_block(dut, [DESKEW + 4 * dq for dq in range(DQS)])
    slip = await read_block(dut, [SLIP + 4 * dq for dq in range(DQS)])
    return trim, deskew, slip


def branch_flags(low, high):
    bits = low | high << 32
    return [[[(bits >> (8 * dq + 2 * k + branch)) & 1 for branch in range(BRANCHES)] for k in range(SLICES)]
            for dq in range(DQS)]


async def flags(dut):
    status, cal, other, timeout_low, timeout_high, saturated_low, saturated_high = await read_block(
        dut, [STATUS, CAL_TIMEOUT, FLAGS, FINE_TIMEOUT, FINE_TIMEOUT + 4, FINE_SATURATED, FINE_SATURATED + 4])
    return {"busy": status & 1, "done": (status >> 1) & 1, "error": (status >> 2) & 1,
            "fast_wake_failed": (status >> 3) & 1, "step": (status >> 4) & 15,
            "any_fine_timeout": (status >> 8) & 1, "any_fine_saturated": (status >> 9) & 1,
            "cycles": status >> 16,
            "cal_timeout": [[(cal >> (4 * dq + k)) & 1 for k in range(SLICES)] for dq in range(DQS)],
            "fine_timeout": branch_flags(timeout_low, timeout_high),
            "fine_saturated": branch_flags(saturated_low, saturated_high),
            "deskew_timeout": [(other >> dq) & 1 for dq in range(DQS)],
            "align_failed": [(other >> (8 + dq)) & 1 for dq in range(DQS)]}


def flagged(table):
    """(dq, slice, branch) of every set flag in a [8][4][2] table."""
    return [(dq, k, branch) for dq in range(DQS) for k in range(SLICES) for branch in range(BRANCHES)
            if table[dq][k][branch]]


@dataclasses.dataclass
class Training:
    cycles: int | None = None
    dfe: tuple | None = None
    trims: list | None = None
    fine_trained: list | None = None
    moves: list | None = None
    placements: list | None = None
    cycles_to_hold: int | None = None


def placements(byte, trims, fine_trained, dfe=None):
    """The model's branch placement of every DQ at its own centre code: DQ 0 chooses the
    byte's two DFE codes (unless given), and each other DQ finds its moves at them."""
    results = []
    for dq in range(DQS):
        link = byte.dq(dq).link
        result = link.branch_codes(trims[dq], fine_trained[dq], link.centre_code(), dfe)
        dfe = result["dfe"]
        results.append(result)
    return results


async def cold_train(dut, byte, limit=4000, dfe=None, adjust=None, at_hold=None, placed=None):
    """Cold training with the DFE codes and fine moves written from the model on the trained
    trims and fine values. A MOVE word is taken only in the dfe hold, where it replaces any
    earlier word of its DQ and branch, and the lane gets the moved fine codes with the DFE
    codes when the DFE write ends the hold. at_hold() is awaited first at the dfe step, and
    adjust(moves, fine_trained) may change the [8][4][2] moves before they are written.
    placed, a (dfe, move) pair as load_moves gives it, sets the DFE codes and DQ 0's moves,
    the other DQs taking the model's moves at those codes. Returns a Training; its cycles
    (start write to done) are None when the sequence did not finish."""
    training = Training()
    began = get_sim_time(unit="ps")
    await write(dut, CTRL, START_COLD | DFE_HOLD)
    if await wait_state(dut, (DFE_STEP, RUN, IDLE), limit) is None or state(dut) != DFE_STEP:
        return training
    held = get_sim_time(unit="ps")
    if at_hold is not None:
        await at_hold()
    training.trims = await trims(dut)
    training.fine_trained = await fines(dut)
    if placed is not None:
        if dfe is not None:
            raise ValueError("the DFE codes come either from dfe or from placed")
        dfe = placed[0]
    training.placements = placements(byte, training.trims, training.fine_trained, dfe)
    training.dfe = tuple(training.placements[0]["dfe"])
    training.moves = [result["move"] for result in training.placements]
    if placed is not None:
        training.moves[0] = [list(pair) for pair in placed[1]]
    if adjust is not None:
        training.moves = adjust([[list(pair) for pair in dq] for dq in training.moves], training.fine_trained)
    pairs = [(MOVE[branch] + 4 * dq,
              sum(move_field(training.moves[dq][k][branch]) << (8 * k) for k in range(SLICES)))
             for dq in range(DQS) for branch in range(BRANCHES)]
    pairs.append((DFE, training.dfe[0] | training.dfe[1] << 8))
    await write_block(dut, pairs)
    training.cycles_to_hold = round((held - began) / clock_ps())
    if await wait_state(dut, (RUN,), limit) is None:
        return training
    training.cycles = round((get_sim_time(unit="ps") - began) / clock_ps())
    return training


async def fast_wake(dut, limit=200):
    """Fast wake from sleep; clock cycles from the start write to done, or None."""
    began = get_sim_time(unit="ps")
    await write(dut, CTRL, START_FAST)
    if await wait_state(dut, (RUN,), limit) is None:
        return None
    return round((get_sim_time(unit="ps") - began) / clock_ps())
