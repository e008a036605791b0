"""Cases of the logic bench: the RTL trains eight DQs of the model's front end."""

import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from maywake import eye
from maywake import link as links

import frontend
import software as sw
from software import CTRL, DESKEW, DFE, SETTLE, SLIP, STATUS, TRIM, FLAGS, CAL_TIMEOUT

SEED = 7
STUCK = (3, 2)
SILENT = 5
TRAINING_LIMIT = 2000
WAKE_LIMIT = 50


def record(name, **values):
    folder = pathlib.Path(os.environ.get("LOGIC_RECORDS", "."))
    with open(folder / "records.jsonl", "a") as handle:
        handle.write(json.dumps({"case": name, **values}) + "\n")


class Monitor:
    """Every clk cycle: the deskew code must not change while the gate is open (before or
    after the edge), and the DFE code must be 0 while the line rests at V_TT."""

    def __init__(self, dut):
        self.dut = dut
        self.deskew_changes_open = 0
        self.dfe_during_offset = 0
        self.cycles = 0
        cocotb.start_soon(self.watch())

    async def watch(self):
        dut = self.dut
        await ReadOnly()
        deskew, gate = int(dut.deskew.value), int(dut.gate.value)
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            now_deskew, now_gate = int(dut.deskew.value), int(dut.gate.value)
            if now_deskew != deskew and (gate or now_gate):
                self.deskew_changes_open += 1
            if int(dut.pattern.value) == frontend.VTT and int(dut.dfe.value) != 0:
                self.dfe_during_offset += 1
            deskew, gate = now_deskew, now_gate
            self.cycles += 1


async def start(dut, stuck=None, silent=None, latency_ps=3000, phase_ps=None):
    Clock(dut.clk, sw.clock_ps(), unit="ps").start()
    byte = links.Byte(sw.lane_link(), SEED, stuck=stuck, silent=silent)
    front = frontend.ByteFrontEnd(dut, byte, seed=SEED, latency_ps=latency_ps, phase_ps=phase_ps)
    front.start()
    await sw.reset(dut)
    return byte, front, Monitor(dut)


# the deskew sweep checks 128 bits a code, so the logic sees a window where a check
# passes at least half the time
CHECKED_BITS = 128
REFERENCE_BER = 1.0 - 0.5 ** (1.0 / CHECKED_BITS)


def windows(link, dfe, trims, target):
    """(first, last) of every run of codes at which each converter is below the target BER."""
    passing = [all(link.ber(k, code, dfe, trims[k]) < target for k in range(4)) for code in range(64)]
    runs, begin = [], None
    for code, good in enumerate(passing + [False]):
        if good and begin is None:
            begin = code
        elif not good and begin is not None:
            runs.append((begin, code - 1))
            begin = None
    return runs


def check_codes(byte, trims, deskew, dfe, skip=(), skip_converters=(), skip_deskew=()):
    """Misses of the trained codes against the model's best, as text. Passing windows
    repeat every UI, so a code is accepted near the centre of any window as wide as the
    widest within two codes."""
    misses = []
    for dq in range(8):
        if dq in skip:
            continue
        link = byte.dq(dq).link
        for k in range(4):
            if (dq, k) in skip_converters:
                continue
            best = link.best_trim(k)
            if abs(trims[dq][k] - best) > 1:
                misses.append(f"dq{dq} slice{k} trim {trims[dq][k]} against best {best}")
        if dq in skip_deskew:
            continue
        # an eye closed at 1e-12 is the margin row's miss, not the logic's, so the reference
        # is the window that the logic's own check can see
        target = REFERENCE_BER
        runs = windows(link, dfe, trims[dq], target)
        reference = link.best_deskew(dfe, trims[dq], target)
        if not runs:
            misses.append(f"dq{dq} deskew {deskew[dq]}: the model has no code below BER {target:.2g}")
            continue
        widest = max(last - first for first, last in runs)
        near = False
        for first, last in runs:
            tolerance = min(2, (last - first) // 2)
            if last - first >= widest - 2 and abs(deskew[dq] - (first + last) // 2) <= tolerance:
                near = True
        if not near:
            misses.append(f"dq{dq} deskew {deskew[dq]} off every widest window {runs} at BER {target:.2g} (best_deskew {reference})")
    return misses


async def collect_words(dut, count, limit=400):
    """The first count valid words of each DQ since now."""
    words = []
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.valid.value):
            value = int(dut.word.value)
            words.append([(value >> (32 * dq)) & 0xFFFFFFFF for dq in range(8)])
            if len(words) == count:
                break
    return words


def boundary_shift(received, span=8):
    """Shift (bits) of 64 received bits against the burst's first 64, and the bit errors
    left at that shift; decision errors do not move it."""
    bits = np.array([(received >> index) & 1 for index in range(64)], dtype=np.uint8)
    distances = {shift: int(np.sum(bits ^ frontend.burst_bits(shift, 64))) for shift in range(-span, span + 1)}
    shift = min(distances, key=lambda key: (distances[key], abs(key)))
    return shift, distances[shift]


def expected_word(index):
    bits = frontend.burst_bits(32 * index, 32)
    return int(np.dot(bits.astype(np.int64), 1 << np.arange(32)))


@cocotb.test()
async def case_cold_training(dut):
    byte, front, monitor = await start(dut)
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "cold training did not finish"
    trims, deskew, slip = await sw.codes(dut)
    status = await sw.flags(dut)
    dfe_read = await sw.read(dut, DFE)
    misses = check_codes(byte, trims, deskew, dfe)
    record("cold_training", cycles=cycles, dfe=dfe, trims=trims, deskew=deskew, slip=slip,
           logic_cycles=status["cycles"], misses=misses)
    assert int(dut.dfe.value) == dfe and dfe_read == dfe, "DFE code is not the one written"
    assert not status["error"], f"flags raised: {status}"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def case_calibration_timeout(dut):
    byte, front, monitor = await start(dut, stuck=STUCK)
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "training did not finish"
    trims, deskew, slip = await sw.codes(dut)
    status = await sw.flags(dut)
    flagged = [(dq, k) for dq in range(8) for k in range(4) if status["cal_timeout"][dq][k]]
    timed_out = flagged == [STUCK]
    # the DQ with the stuck converter has no eye, so only its other trims are judged
    misses = check_codes(byte, trims, deskew, dfe, skip_converters=(STUCK,), skip_deskew=(STUCK[0],))
    record("calibration_timeout", cycles=cycles, flagged=flagged, timeout_flagged=int(timed_out), misses=misses)
    assert timed_out, f"cal_timeout flags {flagged}, only {STUCK} expected"
    assert status["error"], "STATUS.error not raised"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def case_fast_wake(dut):
    byte, front, monitor = await start(dut)
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "cold training did not finish"
    before = await sw.codes(dut)
    await sw.write(dut, CTRL, sw.SLEEP)
    await ClockCycles(dut.clk, 20)
    words = collect_words(dut, 1)
    task = cocotb.start_soon(words)
    wake = await sw.fast_wake(dut)
    first = await task
    after = await sw.codes(dut)
    status = await sw.flags(dut)
    record("fast_wake", cycles=wake, logic_cycles=status["cycles"], wake_ns=None if wake is None else 2 * wake)
    assert wake is not None and wake <= WAKE_LIMIT, f"fast wake took {wake} cycles"
    assert not status["fast_wake_failed"], "fast_wake_failed set"
    assert before == after, "codes changed in a fast wake"
    assert first and all(word == frontend.FRAME for word in first[0]), f"first word {first}"


@cocotb.test()
async def case_retraining(dut):
    byte, front, monitor = await start(dut)
    first, dfe = await sw.cold_train(dut, TRAINING_LIMIT, dfe=7)
    assert first is not None, "first training did not finish"
    assert int(dut.dfe.value) == 7
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "retraining did not finish"
    trims, deskew, slip = await sw.codes(dut)
    misses = check_codes(byte, trims, deskew, dfe)
    record("retraining", cycles=cycles, dfe_during_offset=monitor.dfe_during_offset, misses=misses)
    assert monitor.dfe_during_offset == 0, f"DFE code nonzero on {monitor.dfe_during_offset} offset cycles"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def case_deskew_static(dut):
    byte, front, monitor = await start(dut)
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "cold training did not finish"
    record("deskew_static", cycles=monitor.cycles, changes_open=monitor.deskew_changes_open,
           openings=front.openings)
    assert monitor.deskew_changes_open == 0, f"deskew changed {monitor.deskew_changes_open} times with the gate open"
    assert front.openings > 20, "fewer gate openings than deskew steps"


@cocotb.test()
async def case_cold_from_sleep(dut):
    byte, front, monitor = await start(dut)
    await sw.write(dut, CTRL, sw.SLEEP)
    words = sum(front.words)
    await ClockCycles(dut.clk, 50)
    assert sum(front.words) == words and front.ck1g == 0, "ck1g runs in sleep"
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    record("cold_from_sleep", cycles=cycles)
    assert cycles is not None, "training from sleep did not finish"
    status = await sw.flags(dut)
    assert status["done"] and not status["error"], f"status {status}"


@cocotb.test()
async def case_gate_sweep(dut):
    byte, front, monitor = await start(dut)
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "cold training did not finish"
    trained = await sw.codes(dut)
    results, failed_checks, bit_errors = [], 0, 0
    for point in range(8):
        await sw.write(dut, CTRL, sw.SLEEP)
        await ClockCycles(dut.clk, 10)
        front.set_latency(3000 + point * frontend.strobe_period_ps(sw.lane_link().ui_ps) / 8)
        task = cocotb.start_soon(collect_words(dut, 2))
        wake = await sw.fast_wake(dut)
        words = await task
        status = await sw.flags(dut)
        failed_checks += status["fast_wake_failed"]
        good = wake is not None and len(words) == 2
        for dq in range(8):
            if good:
                shift, errors = boundary_shift(words[0][dq] | words[1][dq] << 32)
                good = shift == 0
                bit_errors += errors
        results.append(good)
    record("gate_sweep", points=results, fast_wake_failed=failed_checks, bit_errors=bit_errors)
    assert await sw.codes(dut) == trained, "codes moved"
    assert all(results), f"word boundary moved at points {[i for i, good in enumerate(results) if not good]}"


@cocotb.test()
async def case_fifo_depth(dut):
    byte, front, monitor = await start(dut)
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "cold training did not finish"
    bad = []
    flipped = flipped_words = 0
    for point in range(8):
        await sw.write(dut, CTRL, sw.SLEEP)
        await ClockCycles(dut.clk, 10)
        # common phase over one clk period, each DQ within the deskew range of the others
        front.set_latency(3000 + point * sw.clock_ps() / 8, [25.0 * dq for dq in range(8)])
        task = cocotb.start_soon(collect_words(dut, 40))
        await sw.fast_wake(dut)
        words = await task
        for dq in range(8):
            got = [word[dq] for word in words]
            distances = [bin(value ^ expected_word(index)).count("1") for index, value in enumerate(got)]
            flipped += sum(distances)
            # a word out of place differs in about half its bits, a decision error in one or two
            if len(got) != 40 or max(distances) > 8:
                bad.append((point, dq))
            elif distances:
                flipped_words += sum(1 for distance in distances if distance)
    record("fifo_depth", bad=bad, bits=8 * 8 * 40 * 32, bit_errors=flipped, words_with_errors=flipped_words)
    assert not bad, f"words lost or repeated at (point, dq) {bad}"


@cocotb.test()
async def case_silent_dq(dut):
    byte, front, monitor = await start(dut, silent=SILENT)
    cycles, dfe = await sw.cold_train(dut, TRAINING_LIMIT)
    assert cycles is not None, "training stalled with a silent DQ"
    trims, deskew, slip = await sw.codes(dut)
    status = await sw.flags(dut)
    misses = check_codes(byte, trims, deskew, dfe, skip=(SILENT,))
    words = await collect_words(dut, 8)
    record("silent_dq", cycles=cycles, deskew_timeout=status["deskew_timeout"], misses=misses, words=len(words))
    assert status["deskew_timeout"] == [int(dq == SILENT) for dq in range(8)], f"deskew_timeout {status['deskew_timeout']}"
    assert not misses, "; ".join(misses)
    assert len(words) == 8, "byte stalled after training"


@cocotb.test()
async def case_registers(dut):
    byte, front, monitor = await start(dut)
    assert await sw.read(dut, SETTLE) == 16
    assert await sw.read(dut, STATUS) == 0
    for address in (CTRL, CAL_TIMEOUT, FLAGS, DFE):
        assert await sw.read(dut, address) == 0, f"register {address:#x} not 0 after reset"
    for dq in range(8):
        assert await sw.read(dut, TRIM + 4 * dq) == 0x10101010
    values = {}
    for dq in range(8):
        values[dq] = (0x01020304 + 0x05050505 * dq) & 0x1F1F1F1F, (dq * 9 + 5) & 63, (dq * 7 + 3) & 31
        await sw.write(dut, TRIM + 4 * dq, values[dq][0] | 0xE0E0E0E0)
        await sw.write(dut, DESKEW + 4 * dq, values[dq][1] | 0xC0)
        await sw.write(dut, SLIP + 4 * dq, values[dq][2] | 0xE0)
    await sw.write(dut, DFE, 0xFD)
    await sw.write(dut, SETTLE, 0x1A5)
    await sw.write(dut, CTRL, sw.DFE_HOLD)
    await sw.write(dut, STATUS, 0xFFFFFFFF)
    for dq in range(8):
        assert await sw.read(dut, TRIM + 4 * dq) == values[dq][0]
        assert await sw.read(dut, DESKEW + 4 * dq) == values[dq][1]
        assert await sw.read(dut, SLIP + 4 * dq) == values[dq][2]
        trim_out = int(dut.trim.value)
        for k in range(4):
            assert (trim_out >> (20 * dq + 5 * k)) & 31 == (values[dq][0] >> (8 * k)) & 31
        assert (int(dut.deskew.value) >> (6 * dq)) & 63 == values[dq][1]
    assert await sw.read(dut, DFE) == 5
    assert await sw.read(dut, SETTLE) == 0xA5
    assert await sw.read(dut, CTRL) == sw.DFE_HOLD
    assert await sw.read(dut, STATUS) == 0
    assert await sw.read(dut, 0x1C) == 0 and await sw.read(dut, 0x22) == 0 and await sw.read(dut, 0xE0) == 0
    assert int(dut.dfe.value) == 0, "DFE code applied before training"
    record("registers")
