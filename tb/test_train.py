"""Cold training of the byte on one table's model, then a fast wake, with a trace of DQ 0."""

import json
import os
import pathlib

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

import software as sw
import test_logic


async def trace(dut, rows):
    cycle = 0
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        trim = int(dut.trim.value)
        rows.append((cycle, sw.state(dut), *[(trim >> (5 * k)) & 31 for k in range(4)],
                     int(dut.deskew.value) & 63, int(dut.sequencer.slip.value) & 31))
        cycle += 1


@cocotb.test()
async def train(dut):
    folder = pathlib.Path(os.environ["TRAIN_FOLDER"])
    byte, front, monitor = await test_logic.start(dut)
    rows = []
    cocotb.start_soon(trace(dut, rows))
    cycles, dfe = await sw.cold_train(dut, test_logic.TRAINING_LIMIT)
    trained = cycles is not None
    trims, deskew, slip = await sw.codes(dut)
    status = await sw.flags(dut)
    training_rows = len(rows)

    await sw.write(dut, sw.CTRL, sw.SLEEP)
    await ClockCycles(dut.clk, 20)
    wake = await sw.fast_wake(dut)
    woken = await sw.flags(dut)

    with open(folder / "trace.csv", "w") as handle:
        handle.write("cycle,state,trim0,trim1,trim2,trim3,deskew,slip\n")
        for row in rows[:training_rows]:
            handle.write(",".join(str(value) for value in row) + "\n")
    result = {
        "generator": "tb/train.py",
        "table": os.environ.get("MAYWAKE_TABLE"),
        "clk_ps": sw.clock_ps(),
        "training_ns": None if cycles is None else cycles * sw.clock_ps() / 1000,
        "training_cycles": cycles,
        "logic_cycles": status["cycles"],
        "wake_ns": None if wake is None else wake * sw.clock_ps() / 1000,
        "wake_cycles": wake,
        "dfe": dfe,
        "trims": trims,
        "deskew": deskew,
        "slip": slip,
        "cal_timeout": status["cal_timeout"],
        "deskew_timeout": status["deskew_timeout"],
        "align_failed": status["align_failed"],
        "fast_wake_failed": bool(woken["fast_wake_failed"]),
        "monitor": {"deskew_changes_open": monitor.deskew_changes_open,
                    "dfe_during_offset": monitor.dfe_during_offset},
    }
    (folder / "training.json").write_text(json.dumps(result, indent=1) + "\n")
    assert trained, "cold training did not finish"
    assert wake is not None, "fast wake did not finish"
