"""Cases of the logic bench: the RTL trains eight DQs of the model's front end."""

import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from maywake import link as links
from maywake import measurements

import frontend
import software as sw
from software import CTRL, DESKEW, DFE, FORCE, SETTLE, SLIP, STATUS, TRIM, FLAGS, CAL_TIMEOUT

SEED = 7
STUCK = (3, 2)
SILENT = 5
# a branch this far out lies beyond any fine range, and the coarse trim is not searched on it
BEYOND = (6, 1, 1)
BEYOND_MV = 40.0
# fine values that the end case aims at, one near each end of the range
ENDS = (14, -14)
# moves past each end, and moves that land exactly on each end
SATURATING = {(2, 1, 0): 31, (4, 3, 1): -32}
LANDING = {(5, 0, 0): 15, (5, 0, 1): -15}
# a MOVE word written first in the hold, which saturates every slice unless the software's
# own word for that DQ and branch replaces it
REPLACED = (5, 0, 0x1F1F1F1F)
TRAINING_LIMIT = 2000
TRAINING_NS_LIMIT = 4000
WAKE_LIMIT = 50
SEARCHING = (sw.OFFSET, sw.FINE_STEP)
TRAINED = (sw.DESKEW_STEP, sw.ALIGN, sw.FAST, sw.RUN)


def record(name, **values):
    folder = pathlib.Path(os.environ.get("LOGIC_RECORDS", "."))
    with open(folder / "records.jsonl", "a") as handle:
        handle.write(json.dumps({"case": name, **values}) + "\n")


def fine_field(value, index):
    return measurements.fine_value((value >> (5 * index)) & 31)


class Monitor:
    """Every clk cycle: the deskew code must not change while the gate is open (before or
    after the edge); the DFE codes must be 0 while the line rests at V_TT and every fine
    value 0 in the offset step; the select must be forced to the branch under search (from
    the second cycle of each step or branch) and free once training has passed the dfe
    step; the fine port must not change in the dfe step, whatever MOVE words are written. It
    also counts the cycles of each step and of each branch's fine search, and keeps the fine
    values that each branch took in the fine step."""

    def __init__(self, dut):
        self.dut = dut
        self.deskew_changes_open = 0
        self.dfe_during_offset = 0
        self.fine_during_offset = 0
        self.force_wrong = 0
        self.force_after_training = 0
        self.cycles = 0
        self.steps = {}
        self.fine_branch_cycles = [0, 0]
        self.fine_seen = [set() for _ in range(64)]
        self.fine_left = None
        self.fine_moved_in_hold = 0
        cocotb.start_soon(self.watch())

    async def watch(self):
        dut = self.dut
        await ReadOnly()
        deskew, gate = int(dut.deskew.value), int(dut.gate.value)
        previous = None
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            now_deskew, now_gate = int(dut.deskew.value), int(dut.gate.value)
            step, branch = sw.state(dut), int(dut.sequencer.branch.value)
            force, fine = int(dut.force.value), int(dut.fine.value)
            if now_deskew != deskew and (gate or now_gate):
                self.deskew_changes_open += 1
            if int(dut.pattern.value) == frontend.VTT and int(dut.dfe.value) != 0:
                self.dfe_during_offset += 1
            if step == sw.OFFSET and fine != 0:
                self.fine_during_offset += 1
            if step in SEARCHING and previous == (step, branch):
                wanted = 2 if step == sw.FINE_STEP and branch else 1
                self.force_wrong += force != wanted
            if step in TRAINED and force != int(dut.sequencer.force_code.value):
                self.force_after_training += 1
            if step == sw.DFE_STEP and previous is not None and previous[0] == sw.FINE_STEP:
                self.fine_left = fine
            if step == sw.DFE_STEP and fine != self.fine_left:
                self.fine_moved_in_hold += 1
            if step == sw.FINE_STEP:
                self.fine_branch_cycles[branch] += 1
                for index in range(64):
                    if index % 2 == branch:
                        self.fine_seen[index].add(fine_field(fine, index))
            self.steps[step] = self.steps.get(step, 0) + 1
            deskew, gate = now_deskew, now_gate
            previous = (step, branch)
            self.cycles += 1

    def unsearched(self):
        """(dq, slice, branch) of every branch whose fine value never moved in the fine step."""
        return [(index // 8, index // 2 % 4, index % 2) for index in range(64) if len(self.fine_seen[index]) < 2]

    def step_cycles(self):
        names = {sw.WAKE: "wake", sw.OFFSET: "offset", sw.FINE_STEP: "fine", sw.DFE_STEP: "dfe",
                 sw.DESKEW_STEP: "deskew", sw.ALIGN: "align", sw.FAST: "fast"}
        return {name: self.steps.get(step, 0) for step, name in names.items()}


async def start(dut, stuck=None, silent=None, latency_ps=3000, phase_ps=None, branch_offsets=None):
    Clock(dut.clk, sw.clock_ps(), unit="ps").start()
    byte = links.Byte(sw.lane_link(), SEED, stuck=stuck, silent=silent, branch_offsets=branch_offsets)
    front = frontend.ByteFrontEnd(dut, byte, seed=SEED, latency_ps=latency_ps, phase_ps=phase_ps)
    front.start()
    await sw.reset(dut)
    return byte, front, Monitor(dut)


# the deskew sweep checks 128 bits a code, so the logic sees a window where a check
# passes at least half the time
CHECKED_BITS = 128
REFERENCE_BER = 1.0 - 0.5 ** (1.0 / CHECKED_BITS)


def windows(link, dfe, trims, fines, target):
    """(first, last) of every run of codes at which each converter is below the target BER."""
    passing = [all(link.ber(k, code, dfe, trims[k], fines[k]) < target for k in range(4)) for code in range(64)]
    runs, begin = [], None
    for code, good in enumerate(passing + [False]):
        if good and begin is None:
            begin = code
        elif not good and begin is not None:
            runs.append((begin, code - 1))
            begin = None
    return runs


def check_codes(byte, training, deskew, fine, skip=(), skip_converters=(), skip_branches=(), skip_deskew=()):
    """Misses of the trained codes against the model's best, as text. Each trim and each
    trained fine value must lie within one code of the model's best, and each fine value
    after the dfe step at the trained value plus the move written, held to +-15. Passing
    windows repeat every UI, so a deskew code is accepted near the centre of any window as
    wide as the widest within two codes."""
    misses = []
    trims, dfe = training.trims, training.dfe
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
            for branch in range(2):
                if (dq, k, branch) in skip_branches:
                    continue
                trained = training.fine_trained[dq][k][branch]
                best = link.best_fine(k, branch, trims[dq][k])
                if abs(trained - best) > 1:
                    misses.append(f"dq{dq} slice{k} branch{branch} fine {trained} against best {best}")
                placed = int(np.clip(trained + training.moves[dq][k][branch], -15, 15))
                if fine[dq][k][branch] != placed:
                    misses.append(f"dq{dq} slice{k} branch{branch} fine {fine[dq][k][branch]} after the move, "
                                  f"{placed} expected")
        if dq in skip_deskew:
            continue
        # an eye closed at 1e-12 is the margin row's miss, not the logic's, so the reference
        # is the window that the logic's own check can see
        target = REFERENCE_BER
        runs = windows(link, dfe, trims[dq], fine[dq], target)
        reference = link.best_deskew(dfe, trims[dq], fine[dq], target)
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


def ns(cycles):
    return None if cycles is None else cycles * sw.clock_ps() / 1000


@cocotb.test()
async def case_cold_training(dut):
    byte, front, monitor = await start(dut)
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "cold training did not finish"
    trims, deskew, slip = await sw.codes(dut)
    fine = await sw.fines(dut)
    status = await sw.flags(dut)
    dfe_read = await sw.read(dut, DFE)
    misses = check_codes(byte, training, deskew, fine)
    unsearched = monitor.unsearched()
    record("cold_training", cycles=training.cycles, training_ns=ns(training.cycles),
           cycles_to_hold=training.cycles_to_hold, steps=monitor.step_cycles(),
           fine_branch_cycles=monitor.fine_branch_cycles, dfe=training.dfe, trims=trims, deskew=deskew, slip=slip,
           fine_trained=training.fine_trained, moves=training.moves, fine=fine, logic_cycles=status["cycles"],
           unsearched=unsearched, force_wrong=monitor.force_wrong, fine_moved_in_hold=monitor.fine_moved_in_hold,
           misses=misses)
    assert ns(training.cycles) <= TRAINING_NS_LIMIT, f"training took {ns(training.cycles)} ns"
    assert trims == training.trims, "trims moved after the dfe step"
    assert monitor.fine_moved_in_hold == 0, f"fine port changed on {monitor.fine_moved_in_hold} cycles of the hold"
    assert int(dut.dfe.value) == training.dfe[0] | training.dfe[1] << 3, "DFE codes on the port are not the ones written"
    assert dfe_read == training.dfe[0] | training.dfe[1] << 8, "DFE register is not what was written"
    assert not status["error"], f"flags raised: {status}"
    assert not unsearched, f"fine values never moved in the fine step: {unsearched}"
    assert monitor.force_wrong == 0, f"select not forced to the branch under search on {monitor.force_wrong} cycles"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def case_calibration_timeout(dut):
    byte, front, monitor = await start(dut, stuck=STUCK)
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "training did not finish"
    trims, deskew, slip = await sw.codes(dut)
    fine = await sw.fines(dut)
    status = await sw.flags(dut)
    flagged = [(dq, k) for dq in range(8) for k in range(4) if status["cal_timeout"][dq][k]]
    fine_flagged = sw.flagged(status["fine_timeout"])
    timed_out = flagged == [STUCK]
    stuck_branches = [(*STUCK, 0), (*STUCK, 1)]
    # the DQ with the stuck converter has no eye, so only its other codes are judged
    misses = check_codes(byte, training, deskew, fine, skip_converters=(STUCK,), skip_deskew=(STUCK[0],))
    record("calibration_timeout", cycles=training.cycles, flagged=flagged, fine_flagged=fine_flagged,
           steps=monitor.step_cycles(), timeout_flagged=int(timed_out), misses=misses)
    assert timed_out, f"cal_timeout flags {flagged}, only {STUCK} expected"
    assert fine_flagged == stuck_branches, f"fine_timeout flags {fine_flagged}, {stuck_branches} expected"
    assert fine[STUCK[0]][STUCK[1]] == [0, 0], "a converter that timed out has fine values"
    assert status["error"], "STATUS.error not raised"
    assert not misses, "; ".join(misses)


def end_branches(lane):
    """Offsets on branch 1, which the offset step does not see, that put the best fine value
    of two branches near the ends of the range. The branches are taken on the two converters
    of DQs 1 to 7 whose branch 0 lies nearest zero at its best trim, so that the offset step
    surely finds that trim."""
    nearest = sorted(((abs(lane.dq(dq).link.threshold_mv(k, lane.dq(dq).link.best_trim(k))), dq, k)
                      for dq in range(1, 8) for k in range(4)))
    chosen = []
    for _, dq, k in nearest:
        if all(dq != other for other, _ in chosen):
            chosen.append((dq, k))
    offsets = {}
    for (dq, k), aim in zip(chosen, ENDS):
        link = lane.dq(dq).link
        offsets[(dq, k, 1)] = -link.branch_threshold_mv(k, 1, link.best_trim(k), 0, aim)
    return dict(zip(offsets, ENDS)), offsets


@cocotb.test()
async def case_fine_ends(dut):
    aims, offsets = end_branches(links.Byte(sw.lane_link(), SEED))
    byte, front, monitor = await start(dut, branch_offsets=offsets)
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "training did not finish"
    trims, deskew, slip = await sw.codes(dut)
    fine = await sw.fines(dut)
    status = await sw.flags(dut)
    found = {key: training.fine_trained[key[0]][key[1]][key[2]] for key in aims}
    best = {key: byte.dq(key[0]).link.best_fine(key[1], key[2], trims[key[0]][key[1]]) for key in aims}
    misses = check_codes(byte, training, deskew, fine)
    record("fine_ends", offsets_mv={str(key): value for key, value in offsets.items()},
           aimed={str(key): value for key, value in aims.items()}, best={str(key): value for key, value in best.items()},
           found={str(key): value for key, value in found.items()}, cycles=training.cycles,
           steps=monitor.step_cycles(), fine_timeout=sw.flagged(status["fine_timeout"]), misses=misses)
    for key, aim in aims.items():
        assert abs(best[key] - aim) <= 1, f"{key}: the model's best fine value is {best[key]}, not near {aim}"
    assert not sw.flagged(status["fine_timeout"]), "a fine search timed out"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def case_fine_beyond_range(dut):
    byte, front, monitor = await start(dut, branch_offsets={BEYOND: BEYOND_MV})
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "training did not finish"
    trims, deskew, slip = await sw.codes(dut)
    fine = await sw.fines(dut)
    status = await sw.flags(dut)
    fine_flagged = sw.flagged(status["fine_timeout"])
    cal_flagged = [(dq, k) for dq in range(8) for k in range(4) if status["cal_timeout"][dq][k]]
    # the slice whose branch is lost has no eye after a 1, so its DQ's deskew is not judged
    misses = check_codes(byte, training, deskew, fine, skip_branches=(BEYOND,), skip_deskew=(BEYOND[0],))
    record("fine_beyond_range", cycles=training.cycles, training_ns=ns(training.cycles), steps=monitor.step_cycles(),
           fine_branch_cycles=monitor.fine_branch_cycles, fine_flagged=fine_flagged, cal_flagged=cal_flagged,
           misses=misses)
    assert ns(training.cycles) <= TRAINING_NS_LIMIT, f"training took {ns(training.cycles)} ns"
    assert fine_flagged == [BEYOND], f"fine_timeout flags {fine_flagged}, only {BEYOND} expected"
    assert training.fine_trained[BEYOND[0]][BEYOND[1]][BEYOND[2]] == 0, "the flagged branch did not keep 0"
    assert fine[BEYOND[0]][BEYOND[1]][BEYOND[2]] == 0, "the flagged branch was moved"
    assert not cal_flagged, f"cal_timeout flags {cal_flagged}"
    assert status["error"] and status["any_fine_timeout"], "STATUS does not show the fine time-out"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def case_fine_saturated(dut):
    byte, front, monitor = await start(dut)
    trained = {}

    def adjust(moves, fine_trained):
        for (dq, k, branch), value in SATURATING.items():
            moves[dq][k][branch] = value
        for (dq, k, branch), end in LANDING.items():
            moves[dq][k][branch] = end - fine_trained[dq][k][branch]
        for dq, k, branch in {**SATURATING, **LANDING}:
            trained[(dq, k, branch)] = fine_trained[dq][k][branch]
        return moves

    async def at_hold():
        dq, branch, word = REPLACED
        await sw.write(dut, sw.MOVE[branch] + 4 * dq, word)

    training = await sw.cold_train(dut, byte, TRAINING_LIMIT, adjust=adjust, at_hold=at_hold)
    assert training.cycles is not None, "training did not finish"
    fine = await sw.fines(dut)
    status = await sw.flags(dut)
    saturated = sw.flagged(status["fine_saturated"])
    placed = {str(key): fine[key[0]][key[1]][key[2]] for key in {**SATURATING, **LANDING}}
    record("fine_saturated", trained={str(key): value for key, value in trained.items()}, placed=placed,
           saturated=saturated)
    assert saturated == sorted(SATURATING), f"fine_saturated flags {saturated}, {sorted(SATURATING)} expected"
    for (dq, k, branch), value in {**SATURATING, **LANDING}.items():
        end = 15 if value > 0 else -15
        assert fine[dq][k][branch] == end, f"{(dq, k, branch)}: fine {fine[dq][k][branch]}, {end} expected"
    assert status["error"] and status["any_fine_saturated"], "STATUS does not show the saturation"
    assert not sw.flagged(status["fine_timeout"]), "a fine search timed out"


@cocotb.test()
async def case_fast_wake(dut):
    byte, front, monitor = await start(dut)
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "cold training did not finish"
    before = await sw.codes(dut), await sw.fines(dut), await sw.read(dut, DFE)
    force_trained = int(dut.force.value)
    await sw.write(dut, CTRL, sw.SLEEP)
    await ClockCycles(dut.clk, 20)
    words = collect_words(dut, 1)
    task = cocotb.start_soon(words)
    wake = await sw.fast_wake(dut)
    first = await task
    after = await sw.codes(dut), await sw.fines(dut), await sw.read(dut, DFE)
    status = await sw.flags(dut)
    record("fast_wake", cycles=wake, logic_cycles=status["cycles"], wake_ns=ns(wake),
           force_trained=force_trained, force_after_training=monitor.force_after_training)
    assert wake is not None and wake <= WAKE_LIMIT, f"fast wake took {wake} cycles"
    assert not status["fast_wake_failed"], "fast_wake_failed set"
    assert before == after, "codes, fine values or DFE codes changed in a fast wake"
    assert force_trained == 0 and int(dut.force.value) == 0, "select still forced after training"
    assert monitor.force_after_training == 0, f"select forced on {monitor.force_after_training} cycles after training"
    assert first and all(word == frontend.FRAME for word in first[0]), f"first word {first}"


@cocotb.test()
async def case_retraining(dut):
    byte, front, monitor = await start(dut)
    first = await sw.cold_train(dut, byte, TRAINING_LIMIT, dfe=(7, 7))
    assert first.cycles is not None, "first training did not finish"
    assert int(dut.dfe.value) == 0o77
    held = {}

    async def at_hold():
        # MOVE words taken before this training's own writes
        held["moves"] = bin(int(dut.sequencer.move_taken.value)).count("1")

    training = await sw.cold_train(dut, byte, TRAINING_LIMIT, at_hold=at_hold)
    assert training.cycles is not None, "retraining did not finish"
    trims, deskew, slip = await sw.codes(dut)
    fine = await sw.fines(dut)
    misses = check_codes(byte, training, deskew, fine)
    moves_left = held["moves"]
    record("retraining", cycles=training.cycles, dfe_during_offset=monitor.dfe_during_offset,
           fine_during_offset=monitor.fine_during_offset, moves_left=moves_left, misses=misses)
    assert monitor.dfe_during_offset == 0, f"DFE code nonzero on {monitor.dfe_during_offset} cycles at V_TT"
    assert monitor.fine_during_offset == 0, f"fine value nonzero on {monitor.fine_during_offset} offset cycles"
    assert moves_left == 0, f"{moves_left} moves of the first training left at the second's dfe step"
    assert not misses, "; ".join(misses)


@cocotb.test()
async def case_deskew_static(dut):
    byte, front, monitor = await start(dut)
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "cold training did not finish"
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
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    record("cold_from_sleep", cycles=training.cycles)
    assert training.cycles is not None, "training from sleep did not finish"
    status = await sw.flags(dut)
    assert status["done"] and not status["error"], f"status {status}"


@cocotb.test()
async def case_gate_sweep(dut):
    byte, front, monitor = await start(dut)
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "cold training did not finish"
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
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "cold training did not finish"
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
    training = await sw.cold_train(dut, byte, TRAINING_LIMIT)
    assert training.cycles is not None, "training stalled with a silent DQ"
    trims, deskew, slip = await sw.codes(dut)
    fine = await sw.fines(dut)
    status = await sw.flags(dut)
    misses = check_codes(byte, training, deskew, fine, skip=(SILENT,))
    words = await collect_words(dut, 8)
    record("silent_dq", cycles=training.cycles, steps=monitor.step_cycles(), deskew_timeout=status["deskew_timeout"],
           misses=misses, words=len(words))
    assert status["deskew_timeout"] == [int(dq == SILENT) for dq in range(8)], f"deskew_timeout {status['deskew_timeout']}"
    assert not misses, "; ".join(misses)
    assert len(words) == 8, "byte stalled after training"


@cocotb.test()
async def case_registers(dut):
    byte, front, monitor = await start(dut)
    assert await sw.read(dut, SETTLE) == 16
    assert await sw.read(dut, STATUS) == 0
    for address in (CTRL, CAL_TIMEOUT, FLAGS, DFE, FORCE, sw.FINE_TIMEOUT, sw.FINE_TIMEOUT + 4,
                    sw.FINE_SATURATED, sw.FINE_SATURATED + 4):
        assert await sw.read(dut, address) == 0, f"register {address:#x} not 0 after reset"
    for dq in range(8):
        assert await sw.read(dut, TRIM + 4 * dq) == 0x10101010
        for branch in range(2):
            assert await sw.read(dut, sw.FINE[branch] + 4 * dq) == 0
            assert await sw.read(dut, sw.MOVE[branch] + 4 * dq) == 0
    values = {}
    for dq in range(8):
        values[dq] = ((0x01020304 + 0x05050505 * dq) & 0x1F1F1F1F, (dq * 9 + 5) & 63, (dq * 7 + 3) & 31,
                      (0x1F0F1100 + 0x01030507 * dq) & 0x1F1F1F1F, (0x3F20011F - 0x01010101 * dq) & 0x3F3F3F3F)
        await sw.write(dut, TRIM + 4 * dq, values[dq][0] | 0xE0E0E0E0)
        await sw.write(dut, DESKEW + 4 * dq, values[dq][1] | 0xC0)
        await sw.write(dut, SLIP + 4 * dq, values[dq][2] | 0xE0)
        await sw.write(dut, sw.FINE[dq % 2] + 4 * dq, values[dq][3] | 0xE0E0E0E0)
        # moves are taken only in the dfe step, so these are dropped
        await sw.write(dut, sw.MOVE[dq % 2] + 4 * dq, values[dq][4] | 0xC0C0C0C0)
    await sw.write(dut, DFE, 0xFFFD)
    await sw.write(dut, SETTLE, 0x1A5)
    await sw.write(dut, CTRL, sw.DFE_HOLD)
    await sw.write(dut, STATUS, 0xFFFFFFFF)
    await sw.write(dut, sw.FINE_TIMEOUT, 0xFFFFFFFF)
    for dq in range(8):
        assert await sw.read(dut, TRIM + 4 * dq) == values[dq][0]
        assert await sw.read(dut, DESKEW + 4 * dq) == values[dq][1]
        assert await sw.read(dut, SLIP + 4 * dq) == values[dq][2]
        trim_out = int(dut.trim.value)
        for k in range(4):
            assert (trim_out >> (20 * dq + 5 * k)) & 31 == (values[dq][0] >> (8 * k)) & 31
        assert (int(dut.deskew.value) >> (6 * dq)) & 63 == values[dq][1]
        branch = dq % 2
        # negative zero (code 16) reads back as 0
        fine_codes = [(values[dq][3] >> (8 * k)) & 31 for k in range(4)]
        fine_codes = [0 if code == 16 else code for code in fine_codes]
        assert await sw.read(dut, sw.FINE[branch] + 4 * dq) == sum(code << (8 * k) for k, code in enumerate(fine_codes))
        assert await sw.read(dut, sw.FINE[1 - branch] + 4 * dq) == 0
        fine_out = int(dut.fine.value)
        for k in range(4):
            assert (fine_out >> (5 * (8 * dq + 2 * k + branch))) & 31 == fine_codes[k]
        assert await sw.read(dut, sw.MOVE[branch] + 4 * dq) == 0
        assert await sw.read(dut, sw.MOVE[1 - branch] + 4 * dq) == 0
    assert await sw.read(dut, DFE) == 0x0705
    assert await sw.read(dut, SETTLE) == 0xA5
    assert await sw.read(dut, CTRL) == sw.DFE_HOLD
    assert await sw.read(dut, STATUS) == 0
    assert await sw.read(dut, sw.FINE_TIMEOUT) == 0
    # both branches forced at once is refused, so the select stays free
    for value, kept in ((2, 2), (1, 1), (3, 0), (0xFFFFFFFE, 2)):
        await sw.write(dut, FORCE, value)
        assert await sw.read(dut, FORCE) == kept and int(dut.force.value) == kept, f"FORCE {value:#x}"
    await sw.write(dut, FORCE, 0)
    for address in (0x1C, 0x22, 0x82, 0x110, 0x1E0, 0x1FC):
        assert await sw.read(dut, address) == 0, f"unused address {address:#x} reads nonzero"
    assert int(dut.dfe.value) == 0, "DFE code applied before training"
    record("registers")
