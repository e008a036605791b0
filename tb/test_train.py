"""Cold training of the byte on one table's model, then a fast wake, with a trace of DQ 0."""

import json
import os
import pathlib

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

import software as sw
import test_logic
import trace_plot


async def trace(dut, rows):
    cycle = 0
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        trim = int(dut.trim.value)
        fine = int(dut.fine.value)
        rows.append((cycle, sw.state(dut), *[(trim >> (5 * k)) & 31 for k in range(4)],
                     *[test_logic.fine_field(fine, 2 * k + branch) for k in range(4) for branch in range(2)],
                     int(dut.deskew.value) & 63, int(dut.sequencer.slip.value) & 31))
        cycle += 1


@cocotb.test()
async def train(dut):
    folder = pathlib.Path(os.environ["TRAIN_FOLDER"])
    byte, front, monitor = await test_logic.start(dut)
    rows = []
    cocotb.start_soon(trace(dut, rows))
    moves = os.environ.get("TRAIN_MOVES")
    placed = sw.load_moves(moves) if moves else None
    training = await sw.cold_train(dut, byte, test_logic.TRAINING_LIMIT, placed=placed)
    trained = training.cycles is not None
    trims, deskew, slip = await sw.codes(dut)
    fine = await sw.fines(dut)
    status = await sw.flags(dut)
    steps = monitor.step_cycles()
    training_rows = len(rows)

    await sw.write(dut, sw.CTRL, sw.SLEEP)
    await ClockCycles(dut.clk, 20)
    wake = await sw.fast_wake(dut)
    woken = await sw.flags(dut)

    with open(folder / "trace.csv", "w") as handle:
        handle.write(",".join(trace_plot.COLUMNS) + "\n")
        for row in rows[:training_rows]:
            handle.write(",".join(str(value) for value in row) + "\n")
    result = {
        "generator": "tb/train.py",
        "table": os.environ.get("MAYWAKE_TABLE"),
        "moves": moves or None,
        "clk_ps": sw.clock_ps(),
        "training_ns": test_logic.ns(training.cycles),
        "training_cycles": training.cycles,
        "logic_cycles": status["cycles"],
        "step_cycles": steps,
        "fine_branch_cycles": monitor.fine_branch_cycles,
        "wake_ns": test_logic.ns(wake),
        "wake_cycles": wake,
        "dfe": None if training.dfe is None else list(training.dfe),
        "trims": trims,
        "fine": fine,
        "fine_trained": training.fine_trained,
        "fine_moves": training.moves,
        "target_mv": None if training.placements is None else [result["target_mv"]
                                                               for result in training.placements],
        "deskew": deskew,
        "slip": slip,
        "cal_timeout": status["cal_timeout"],
        "fine_timeout": status["fine_timeout"],
        "fine_saturated": status["fine_saturated"],
        "deskew_timeout": status["deskew_timeout"],
        "align_failed": status["align_failed"],
        "fast_wake_failed": bool(woken["fast_wake_failed"]),
        "monitor": {"deskew_changes_open": monitor.deskew_changes_open,
                    "dfe_during_offset": monitor.dfe_during_offset,
                    "fine_during_offset": monitor.fine_during_offset,
                    "force_wrong": monitor.force_wrong,
                    "force_after_training": monitor.force_after_training},
    }
    (folder / "training.json").write_text(json.dumps(result, indent=1) + "\n")
    assert trained, "cold training did not finish"
    assert wake is not None, "fast wake did not finish"
