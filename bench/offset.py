"""Residual offset of each DFE branch after the sequencer's trim search and fine searches, on
converters that each carry their own mismatch draw.

python3 bench/offset.py, from the project root. Under signoff the corner comes from
$SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; outside it the locked corner named by
--corner is used with the netlists in build/netlists (or $MAYWAKE_NETLISTS).

Converter N carries delvtrand on every device of its track-and-hold, vtc, both dfe_delay
branches and phase detector, 15 mV sigma, drawn by bench/mismatch.py under the seed name
maywake-offset-N and keyed by the device's path inside the converter (xvtc.n7), so that a
converter's draw does not depend on the deck it is placed in. The lane's own draw is not
among them."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import shutil
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import characterise  # noqa: E402
import mismatch  # noqa: E402
import run  # noqa: E402
import spicerun  # noqa: E402
from maywake import measurements, prbs, waveform  # noqa: E402

ROOT = spicerun.ROOT
CONVERTERS = 64
GROUP = 8
# signoff starts this bench only as the first lane benches end, and on one worker it ran
# alone for the last half hour of CI, so it takes four
SIGNOFF_WORKERS = 4
SEED_FORMAT = "maywake-offset-{}"
SIGMA_V = 0.015
CELLS = (("xth", "track_hold"), ("xvtc", "vtc"), ("xdfe0", "dfe_delay"), ("xdfe1", "dfe_delay"),
         ("xpd", "phase_detector"))
BRANCHES = 2
V_TT = 0.35

CODES = 32
START_CODE = 16
# the fine search runs over index 0..30, fine value = index - 15, as the sequencer's does
FINE_LIMIT = measurements.FINE_LIMIT
FINE_TOP = 2 * FINE_LIMIT
SEARCH_ROUNDS = 6
# A fine search's deck holds every value that the search may ask for in its next two
# rounds, whatever the decisions, so that one deck serves two rounds; the evaluations the
# search does not take are dropped. A value then follows another in the deck instead of its
# own warm-up, which moved no gap by more than 0.06 ps (four converters at ss_cold). The trim
# search keeps one code a deck: the first evaluation after a trim change read 0.1 to 0.47 ps
# away from the same code after its warm-up (the second within 0.034 ps), and a settling
# evaluation for each code leaves the two-round deck no cheaper.
TRIM_DEPTH = 1
FINE_DEPTH = 2
# Held levels in mV at the kept code, fine values 0, towards the side of its threshold that
# the decision at V_TT gives. With the evaluation at V_TT itself they give each branch's
# gain about V_TT, where its threshold lies after the fine step, and each threshold near V_TT
# is read from the gap at V_TT over that gain.
GAIN_LEVELS_MV = (-2, 3)
# A converter that timed out keeps code 16, and a branch whose fine search timed out keeps
# fine value 0; either threshold may lie anywhere in the range and is read over these.
FAR_LEVELS_MV = (-3, 0, 5, 10, 20, 30, 45, 60, 80)
PERIOD = characterise.PERIOD
# Each deck starts from an unpowered converter. Its gap settles over the first evaluations
# (at tt, in one converter: -7.6, 0.03, 0.94, 1.04 and 1.05 ps at one code), so the first two
# evaluations of a deck are a warm-up and not counted.
WARM_UP = 2
# the last counted evaluation's hold ends about 1.1 periods after its start
TAIL_PERIODS = 1.25
# The trim changes once the converter has sampled its reference: a trim that moves while the
# reference is being sampled leaves part of the old code on it.
TRIM_CHANGE = 80e-12


class OffsetError(RuntimeError):
    pass


class Needed(Exception):
    """The search needs the decision at this code before it can go on."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


def search(known, top=CODES - 1, start=START_CODE):
    """The sequencer's search (its OFFSET and FINE states) over codes 0..top on the decisions
    known so far, a dict of code to 1, 0 or None (no decision within the hold): (code kept,
    timed out). Raises Needed with the next code to decide at. Round 0 takes code 0's
    decision as the first, rounds 1 to 6 halve [low, high] while it is wider than one code,
    and the search has converged when the decision at low is the first and the one at high
    is not; without decision noise the ones counts at both are whole, so the tie goes to
    low. A search that does not converge repeats its rounds 7 and 8 until the timeout and
    keeps start."""

    def at(code):
        if code not in known:
            raise Needed(code)
        if known[code] is None:
            raise OffsetError(f"no decision within the hold at code {code}")
        return known[code]

    first = at(0)
    low, high = 0, top
    for _ in range(SEARCH_ROUNDS):
        if high - low > 1:
            middle = (low + high) >> 1
            if at(middle) == first:
                low = middle
            else:
                high = middle
    if at(low) == first and at(high) != first:
        return low, False
    return start, True


def fine_search(known):
    """search() over the fine indices: (fine value kept, timed out), 0 on a timeout."""
    index, timed_out = search(known, FINE_TOP, FINE_LIMIT)
    return index - FINE_LIMIT, timed_out


def trim_search(decisions):
    """search() on a table of the decisions at all 32 codes."""
    if len(decisions) != CODES:
        raise OffsetError(f"{len(decisions)} decisions for {CODES} codes")
    return search(dict(enumerate(decisions)))


def kept_code(decisions):
    """Code kept by the search and the direction of its threshold from V_TT (+1 when dl
    rose first at V_TT, so that the threshold lies above it)."""
    code, timed_out = trim_search(decisions)
    if decisions[code] is None:
        raise OffsetError(f"timed out, and code {code} gave no decision at V_TT")
    return code, timed_out, 1 if decisions[code] == 0 else -1


def next_code(known, top=CODES - 1, start=START_CODE):
    """The code whose decision the search needs next, or None when it has kept a code whose
    own decision is known."""
    try:
        code, _ = search(known, top, start)
    except Needed as needed:
        return needed.code
    return None if code in known else code


def upcoming(known, depth, top=CODES - 1, start=START_CODE):
    """Every code that the search may ask for within its next depth asks, whatever the
    decisions there, in the order of asking."""
    if depth == 0:
        return []
    code = next_code(known, top, start)
    if code is None:
        return []
    codes = [code]
    for decision in (0, 1):
        codes += [later for later in upcoming({**known, code: decision}, depth - 1, top, start) if later not in codes]
    return codes


def schedule_lines(schedules):
    """Stimulus of one deck: each converter on its own dq, trim and fine nets, a (trim, fine
    value of branch 0, of branch 1, level in mV from V_TT) per evaluation, the shorter
    schedules held at their last entry."""
    count = max(len(schedule) for schedule in schedules.values())
    lines = []
    for index, schedule in schedules.items():
        schedule = list(schedule) + [schedule[-1]] * (count - len(schedule))
        levels = [V_TT + entry[3] * 1e-3 for entry in schedule]
        # dq moves during the hold before the evaluation's own track phase
        lines.append(f"vdq{index} dqsrc{index} 0 "
                     f"{prbs.pwl_text(characterise.staircase(levels, 150e-12, characterise.EDGE))}")
        for bit in range(5):
            values = [(entry[0] >> bit) & 1 for entry in schedule]
            lines.append(f"vset{index}_trim{bit} trim{index}_{bit} 0 "
                         f"{characterise.logic_pwl(values, change_at=TRIM_CHANGE)}")
        for branch in range(BRANCHES):
            codes = [measurements.fine_code(entry[1 + branch]) for entry in schedule]
            for bit in range(5):
                values = [(code >> bit) & 1 for code in codes]
                lines.append(f"vset{index}_fine{branch}_{bit} fine{index}_{branch}_{bit} 0 "
                             f"{characterise.logic_pwl(values)}")
    lines.append(f".csparam tstop={(count + TAIL_PERIODS) * PERIOD:.6e}")
    lines.append(f".csparam tmax={characterise.MAX_STEP['slice']:.6e}")
    return "\n".join(lines) + "\n", count


def warmed(evaluations):
    """The evaluations after a warm-up at the first: the evaluations counted are WARM_UP on."""
    return [evaluations[0]] * WARM_UP + list(evaluations)


def level_schedule(code, direction, levels_mv):
    """The kept code, fine values 0, over the levels towards its threshold."""
    return [(code, 0, 0, direction * level) for level in levels_mv]


def converter_lines(indices):
    """Converter instances, each on its own dq, trim and fine nets."""
    lines = []
    for index in indices:
        pins = [f"trim{index}_{bit}" for bit in range(4, -1, -1)]
        pins += [f"fine{index}_{branch}_{bit}" for branch in range(BRANCHES) for bit in range(4, -1, -1)]
        lines.append(f"xconv{index} dqsrc{index} vref phsrc phbsrc {' '.join(pins)} vdd 0 converter")
    return "\n".join(lines) + "\n"


def draw_lines(subckts, indices):
    """The alter commands of the converters' own draws."""
    lines = []
    for index in indices:
        placements = [(f"xconv{index}.{name}", subckt, name) for name, subckt in CELLS]
        lines += mismatch.alter_lines(subckts, placements, SEED_FORMAT.format(index), SIGMA_V)
    return lines


def vectors(indices):
    names = [f"v(xconv{indices[0]}.phb)"]
    for index in indices:
        names += [f"v(xconv{index}.{side}{branch})" for branch in range(BRANCHES) for side in ("dh", "dl")]
    return names


def run_deck(session, name, schedules):
    """One deck of the converters in schedules, each on its own entry per evaluation; the
    path of its waveform file and the deck's count of evaluations."""
    indices = list(schedules)
    folder = session.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for item in ("header.spice", "cells.spice", ".spiceinit"):
        shutil.copyfile(session.folder / item, folder / item)
    shutil.copyfile(HERE / "offset.sp", folder / "offset.sp")
    saved = " ".join(vectors(indices))
    (folder / "draw.ngs").write_text(
        "*ng_script\n"
        f"* delvtrand, {SIGMA_V * 1e3:g} mV sigma, seed {SEED_FORMAT.format('N')} for converter N\n"
        + "".join(line + "\n" for line in draw_lines(session.subckts, indices))
        + f"save {saved}\n")
    (folder / "record.ngs").write_text(f"*ng_script\nwrdata offset.txt {saved}\n")
    stimulus, count = schedule_lines(schedules)
    (folder / "stimulus.spice").write_text(stimulus)
    (folder / "converters.spice").write_text(converter_lines(indices))
    spicerun.run(folder, folder / "offset.sp")
    return folder / "offset.txt", count


def read_group(path, indices, threshold):
    """Time, evaluation edges (rising phb) and each converter's (dh, dl) of each branch from
    a deck's waveform file."""
    names = ["phb"] + [f"{side}{branch}_{index}" for index in indices for branch in range(BRANCHES)
                       for side in ("h", "l")]
    try:
        time_s, columns = waveform.read_wrdata(path, names)
    except waveform.WaveformError as error:
        raise OffsetError(str(error)) from error
    starts = waveform.crossings(time_s, columns["phb"], threshold, rising=True)
    starts = starts[starts > characterise.SUPPLY_RAMP]
    return time_s, starts, {index: [(columns[f"h{branch}_{index}"], columns[f"l{branch}_{index}"])
                                    for branch in range(BRANCHES)] for index in indices}


def evaluation_edges(time_s, starts, high, low, threshold, count):
    """Rising-edge times of dh and dl after the evaluation edge of each evaluation (s), nan
    where no edge came within the hold. The first clock edge is the supply's."""
    if len(starts) < count + 1:
        raise OffsetError(f"{len(starts)} evaluation edges for {count} evaluations")
    found = []
    for name, values in (("dh", high), ("dl", low)):
        rising = waveform.crossings(time_s, values, threshold, rising=True)
        times = np.full(count, np.nan)
        for evaluation in range(count):
            start = starts[1 + evaluation]
            inside = rising[(rising > start) & (rising < start + PERIOD / 2)]
            if len(inside) > 1:
                raise OffsetError(f"evaluation {evaluation}: {len(inside)} edges on {name}")
            if len(inside):
                times[evaluation] = inside[0] - start
        found.append(times)
    return found[0], found[1]


def decision(edge_h, edge_l):
    """1 when dh rises first, 0 when dl does, None when neither rose within the hold."""
    if np.isnan(edge_h) and np.isnan(edge_l):
        return None
    if np.isnan(edge_l):
        return 1
    if np.isnan(edge_h):
        return 0
    return 1 if edge_l > edge_h else 0


def residual_mv(direction, edges_h, edges_l, levels_mv=FAR_LEVELS_MV):
    """Input-referred threshold (mV) at the kept code, where the gap t(dl) - t(dh) over the
    held levels (levels_mv times direction) crosses zero, and whether it lies beyond the
    outermost level, where it is counted."""
    levels = direction * np.asarray(levels_mv, dtype=float)
    gaps = np.asarray(edges_l, dtype=float) - np.asarray(edges_h, dtype=float)
    if len(gaps) != len(levels):
        raise OffsetError(f"{len(gaps)} gaps for {len(levels)} levels")
    order = np.argsort(levels)
    levels, gaps = levels[order], gaps[order]
    present = np.isfinite(gaps)
    if np.count_nonzero(present) < 2:
        raise OffsetError("fewer than two levels with both edges at the kept code")
    levels, gaps = levels[present], gaps[present]
    if np.any(np.diff(gaps) <= 0):
        raise OffsetError("the gap at the kept code does not rise with the input")
    if gaps[0] <= 0 <= gaps[-1]:
        return float(np.interp(0.0, gaps, levels)), False

    # the crossing lies past the last level with both edges, on the far or the near side
    last, far = (levels[0], direction < 0) if gaps[0] > 0 else (levels[-1], direction > 0)
    if far and last == direction * max(levels_mv):
        return float(last), True
    if not far and last == direction * min(levels_mv):
        raise OffsetError("the threshold at the kept code lies on the other side of V_TT from the search's decision")
    raise OffsetError("the threshold at the kept code lies where its levels lost an edge")


def gain_ps_per_mv(levels_mv, gaps):
    """Slope of the gap (s) over the held levels, in ps/mV, by least squares."""
    rows = [(level, gap) for level, gap in zip(levels_mv, gaps) if np.isfinite(gap)]
    if len(rows) < 2 or len({level for level, _ in rows}) < 2:
        raise OffsetError("fewer than two levels near V_TT with both edges")
    slope = np.polyfit([level for level, _ in rows], [gap for _, gap in rows], 1)[0] * 1e12
    if slope <= 0:
        raise OffsetError("the gap near V_TT does not rise with the input")
    return float(slope)


def fine_need(values, gaps):
    """The fine value at which a line through the gaps at V_TT (s) over the fine values
    reaches zero, for a branch whose search timed out; nan where the gaps give no line."""
    rows = [(value, gap) for value, gap in zip(values, gaps) if np.isfinite(gap)]
    if len(rows) < 2 or len({value for value, _ in rows}) < 2:
        return float("nan")
    slope, intercept = np.polyfit([value for value, _ in rows], [gap for _, gap in rows], 1)
    return float(-intercept / slope) if slope < 0 else float("nan")


def worst(results, key):
    """The entry of results with the largest absolute value under key."""
    if not results:
        raise OffsetError("no converter was measured")
    return max(results, key=lambda entry: abs(entry[key]))


def figures(results):
    """Worst residual after the fine step over every branch, with its converter and branch;
    the coarse step's worst residual on branch 0; the largest fine value a branch needs;
    counts; and the worst offset of the converters that timed out (left out when none did)."""
    branches = [{"converter": entry["converter"], "branch": branch, "residual_mv": entry["residual_mv"][branch],
                 "fine_need": entry["fine_need"][branch]}
                for entry in results for branch in range(BRANCHES)]
    residual = worst(branches, "residual_mv")
    timed_out = [entry for entry in results if entry["timed_out"]]
    needs = [abs(entry["fine_need"]) for entry in branches if np.isfinite(entry["fine_need"])]
    found = {"residual_mv": abs(residual["residual_mv"]),
             "residual_converter": residual["converter"],
             "residual_branch": residual["branch"],
             "converters": len(results),
             "coarse_residual_mv": abs(worst(results, "coarse_residual_mv")["coarse_residual_mv"]),
             "untrimmed": len(timed_out),
             "fine_timeouts": sum(sum(entry["fine_timed_out"]) for entry in results),
             "residual_rms_mv": float(np.sqrt(np.mean([entry["residual_mv"] ** 2 for entry in branches]))),
             "beyond_levels": sum(entry["beyond_levels"] for entry in results)}
    if needs:
        found["fine_move_max"] = float(max(needs))
    if timed_out:
        found["untrimmed_mv"] = abs(worst(timed_out, "coarse_residual_mv")["coarse_residual_mv"])
    return found


def deck_edges(path, count, indices, threshold):
    """Each converter's [(dh, dl) of branch 0, of branch 1] edge times over a deck's count
    evaluations."""
    time_s, starts, columns = read_group(path, indices, threshold)
    return {index: [evaluation_edges(time_s, starts, *columns[index][branch], threshold, count)
                    for branch in range(BRANCHES)] for index in indices}


class Observed:
    """One converter's evaluations: the edges of both branches at each (trim, fine 0, fine 1,
    level), the first evaluation of each kept."""

    def __init__(self):
        self.edges = {}

    def add(self, entry, branch_edges):
        self.edges.setdefault(tuple(entry), branch_edges)

    def decision(self, branch, **match):
        """The branch's decision at the first evaluation whose fields match."""
        return decision(*self.find(branch, **match))

    def find(self, branch, trim=None, fines=None, level=None):
        for (code, fine_0, fine_1, held), edges in self.edges.items():
            if trim is not None and code != trim:
                continue
            if fines is not None and any(want is not None and have != want
                                         for want, have in zip(fines, (fine_0, fine_1))):
                continue
            if level is not None and held != level:
                continue
            return edges[branch]
        raise OffsetError(f"no evaluation of branch {branch} at trim {trim}, fine {fines}, level {level}")

    def gap(self, branch, **match):
        edge_h, edge_l = self.find(branch, **match)
        return edge_l - edge_h


def record(observed, schedules, edges):
    """Every counted evaluation of a deck into each converter's Observed."""
    for index, schedule in schedules.items():
        for position, entry in enumerate(schedule[WARM_UP:], start=WARM_UP):
            observed[index].add(entry, [(edges[index][branch][0][position], edges[index][branch][1][position])
                                        for branch in range(BRANCHES)])


def coarse_searches(session, indices, threshold, observed, failures):
    """The trim search on branch 0 of each converter, fine values 0, one deck a round; the
    decisions at V_TT known at each code."""
    known = {index: {} for index in indices}
    for round_number in range(SEARCH_ROUNDS + 4):
        schedules = {}
        for index in indices:
            if index in failures:
                continue
            try:
                codes = upcoming(known[index], TRIM_DEPTH)
            except OffsetError as error:
                failures[index] = str(error)
                continue
            if codes:
                schedules[index] = warmed([(code, 0, 0, 0) for code in codes])
        if not schedules:
            return known
        path, count = run_deck(session, f"search{indices[0]:02d}_{round_number}", schedules)
        edges = deck_edges(path, count, list(schedules), threshold)
        record(observed, schedules, edges)
        for index, schedule in schedules.items():
            for trim, _, _, _ in schedule[WARM_UP:]:
                known[index][trim] = observed[index].decision(0, trim=trim, fines=(0, 0), level=0)
    raise OffsetError(f"the trim search of converters {indices} did not end in {SEARCH_ROUNDS + 4} rounds")


def fine_searches(session, indices, threshold, kept, observed, failures):
    """Both branches' fine searches at each converter's kept code, with the decisions of
    value 0 taken from the trim search. The sequencer searches branch 0 first and then
    branch 1 with branch 0 at its trained value; here both run in the same evaluations,
    each branch at its own value, because the two dfe_delay cells share only the
    converter's outputs, which drive a gate in each. The first deck also holds each kept
    code over the levels towards its threshold, fine values 0; converters that timed out
    join it for those levels only. Returns the decisions known for each branch."""
    known = {index: [{FINE_LIMIT: observed[index].decision(branch, trim=code, fines=(0, 0), level=0)}
                     for branch in range(BRANCHES)]
             for index, (code, timed_out, _, _) in kept.items() if not timed_out}
    for round_number in range(SEARCH_ROUNDS + 4):
        schedules = {}
        for index, (code, timed_out, direction, levels) in kept.items():
            evaluations = []
            if index in known and index not in failures:
                try:
                    asks = [upcoming(known[index][branch], FINE_DEPTH, FINE_TOP, FINE_LIMIT)
                            for branch in range(BRANCHES)]
                except OffsetError as error:
                    failures[index] = str(error)
                    continue
                for position in range(max(len(ask) for ask in asks)):
                    values = [ask[min(position, len(ask) - 1)] - FINE_LIMIT if ask else
                              fine_search(known[index][branch])[0] for branch, ask in enumerate(asks)]
                    evaluations.append((code, values[0], values[1], 0))
            if round_number == 0:
                evaluations += level_schedule(code, direction, levels)
            if evaluations:
                schedules[index] = warmed(evaluations)
        if not schedules:
            return known
        path, count = run_deck(session, f"fine{min(kept):02d}_{round_number}", schedules)
        edges = deck_edges(path, count, list(schedules), threshold)
        record(observed, schedules, edges)
        for index in schedules:
            if index not in known:
                continue
            for trim, fine_0, fine_1, level in schedules[index][WARM_UP:]:
                if level != 0:
                    continue
                for branch, value in enumerate((fine_0, fine_1)):
                    known[index][branch].setdefault(value + FINE_LIMIT, observed[index].decision(
                        branch, trim=trim, fines=(fine_0, fine_1), level=0))
    raise OffsetError(f"the fine searches of converters {sorted(kept)} did not end in {SEARCH_ROUNDS + 4} rounds")


class Unread(OffsetError):
    """Branches that timed out whose thresholds the levels held so far do not reach, each
    with the side of V_TT that its decision there gives."""

    def __init__(self, sides):
        super().__init__(f"branches {sorted(sides)}: threshold beyond the levels held")
        self.sides = sides


# the levels within this of V_TT give the gain
GAIN_SPAN_MV = 3.0


def near_levels(observed, branch, code, direction, levels):
    """Edges of the branch at the kept code, fine values 0, at V_TT and at the held levels
    within GAIN_SPAN_MV of it, and those levels."""
    held = [0.0] + [direction * level for level in levels if 0 < abs(level) <= GAIN_SPAN_MV]
    return held, [observed.find(branch, trim=code, fines=(0, 0), level=level) for level in held]


def branch_result(observed, code, direction, levels, fine_known, branch, reading=None):
    """One branch after the fine step: (fine value, timed out, need, threshold in mV, beyond
    the levels, gain). A branch whose search converged is read from its gap at V_TT at its
    kept value over its gain near V_TT at fine value 0; one that timed out keeps 0 and is
    read over far levels, the kept code's or those of reading (side, levels), and is Unread
    when there are none on its side."""
    held, edges = near_levels(observed, branch, code, direction, levels)
    gain = gain_ps_per_mv(held, [edge_l - edge_h for edge_h, edge_l in edges])
    value, timed_out = fine_search(fine_known) if fine_known is not None else (0, True)
    if not timed_out:
        gap = observed.gap(branch, trim=code, fines=(value, None) if branch == 0 else (None, value), level=0)
        return value, False, float(abs(value)), float(-gap * 1e12 / gain), False, gain

    side = 1 if observed.decision(branch, trim=code, fines=(0, 0), level=0) == 0 else -1
    side_read, levels_read = reading or (direction, levels)
    if side != side_read or tuple(levels_read) != FAR_LEVELS_MV:
        raise Unread({branch: side})
    edges = [observed.find(branch, trim=code, fines=(0, 0), level=side * level) for level in levels_read]
    threshold, beyond = residual_mv(side, [edge for edge, _ in edges], [edge for _, edge in edges], levels_read)
    need = float("nan")
    if fine_known is not None:
        values = sorted(index - FINE_LIMIT for index in fine_known)
        pairs = [(value, None) if branch == 0 else (None, value) for value in values]
        need = abs(fine_need(values, [observed.gap(branch, trim=code, fines=pair, level=0) for pair in pairs]))
    return 0, True, need, threshold, beyond, gain


def converter_result(index, observed, known, kept, fine_known, readings):
    """The result entry of one converter from its evaluations; Unread with every branch that
    needs far levels on its side."""
    code, timed_out, direction, levels = kept
    branches, unread = [], {}
    for branch in range(BRANCHES):
        try:
            branches.append(branch_result(observed, code, direction, levels,
                                          fine_known[branch] if fine_known else None, branch, readings.get(branch)))
        except Unread as error:
            unread.update(error.sides)
    if unread:
        raise Unread(unread)
    held, edges = near_levels(observed, 0, code, direction, levels)
    if timed_out:
        far = [observed.find(0, trim=code, fines=(0, 0), level=direction * level) for level in levels]
        coarse, beyond = residual_mv(direction, [edge for edge, _ in far], [edge for _, edge in far], levels)
    else:
        coarse, beyond = -observed.gap(0, trim=code, fines=(0, 0), level=0) * 1e12 / branches[0][5], False
    return {"converter": index, "seed": SEED_FORMAT.format(index), "code": code,
            "timed_out": timed_out, "coarse_residual_mv": float(coarse),
            "beyond_levels": beyond or any(branch[4] for branch in branches),
            "fine": [branch[0] for branch in branches],
            "fine_timed_out": [branch[1] for branch in branches],
            "fine_need": [branch[2] for branch in branches],
            "residual_mv": [branch[3] for branch in branches],
            "gain_ps_per_mv": [branch[5] for branch in branches],
            "decisions": {str(key): value for key, value in sorted(known.items())},
            "fine_decisions": [{str(key - FINE_LIMIT): value for key, value in sorted(branch.items())}
                               for branch in fine_known or []],
            "levels_mv": held,
            "level_gap_ps": [None if math.isnan(edge_l - edge_h) else (edge_l - edge_h) * 1e12
                             for edge_h, edge_l in edges]}


def measure_group(session, indices):
    """Results of the converters of one group, and the reasons of those not measured: the
    trim search, one deck a round, then both fine searches, one deck a FINE_DEPTH rounds,
    with the levels at the kept code, and one more deck of far levels for any branch that
    timed out beyond them."""
    threshold = characterise.spicerun_vdd(session.folder) / 2
    observed = {index: Observed() for index in indices}
    failed = {}
    known = coarse_searches(session, indices, threshold, observed, failed)
    kept = {}
    for index in indices:
        if index in failed:
            continue
        code, timed_out = search(known[index])
        direction = 1 if known[index][code] == 0 else -1
        kept[index] = (code, timed_out, direction, FAR_LEVELS_MV if timed_out else GAIN_LEVELS_MV)
    fine_known = fine_searches(session, indices, threshold, kept, observed, failed) if kept else {}

    readings = {index: {} for index in kept}
    for attempt in range(2):
        results, unread = [], {}
        for index in kept:
            if index in failed:
                continue
            try:
                results.append(converter_result(index, observed[index], known[index], kept[index],
                                                fine_known.get(index), readings[index]))
            except Unread as error:
                if attempt:
                    failed[index] = str(error)
                unread[index] = error
            except OffsetError as error:
                failed[index] = str(error)
        if not unread or attempt:
            break
        schedules = {}
        for index, error in unread.items():
            evaluations = []
            for side in sorted(set(error.sides.values())):
                evaluations += level_schedule(kept[index][0], side, FAR_LEVELS_MV)
            for branch, side in error.sides.items():
                readings[index][branch] = (side, FAR_LEVELS_MV)
            schedules[index] = warmed(evaluations)
        path, count = run_deck(session, f"far{indices[0]:02d}", schedules)
        record(observed, schedules, deck_edges(path, count, list(schedules), threshold))
    failures = [f"converter {index}: {reason}" for index, reason in sorted(failed.items())]
    return results, failures


def plain(value):
    """value for JSON, with None for a number that is not finite."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def session_from_environment(corner, workers, folder, overrides):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        if not (header and netlist and os.environ.get("SIGNOFF_DIR")):
            raise spicerun.SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR go together")
        if overrides:
            raise spicerun.SimulationError("--at is for design runs outside signoff")
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        return run.Session(corner, pathlib.Path(os.environ["SIGNOFF_DIR"]) / "work", header, netlist,
                           SIGNOFF_WORKERS)
    folder = pathlib.Path(folder or ROOT / "build" / "offset" / corner)
    session = run.Session(corner, folder, workers=workers or os.cpu_count())
    if overrides:
        spicerun.prepare(folder, header_text=spicerun.corner_header(corner, **overrides))
    return session


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as vdd=0.665 (outside signoff)")
    parser.add_argument("--folder")
    parser.add_argument("--converters", type=int, default=CONVERTERS)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MAYWAKE_WORKERS", "0")))
    args = parser.parse_args()

    start = time.monotonic()
    indices = list(range(args.converters))
    groups = [indices[first:first + GROUP] for first in range(0, len(indices), GROUP)]
    try:
        overrides = dict(item.split("=", 1) for item in args.at)
        session = session_from_environment(args.corner, args.workers, args.folder, overrides)
        with concurrent.futures.ThreadPoolExecutor(session.workers) as pool:
            outcome = list(pool.map(lambda group: measure_group(session, group), groups))
    except (spicerun.SimulationError, OffsetError, characterise.MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {run.children_cpu():.1f}")
        return 1

    results = sorted((entry for group_results, _ in outcome for entry in group_results),
                     key=lambda entry: entry["converter"])
    failures = [line for _, group_failures in outcome for line in group_failures]
    (session.folder / "offset.json").write_text(json.dumps(plain(
        {"generator": "bench/offset.py", "corner": session.corner, "converters": results,
         "not_measured": failures}), indent=1) + "\n")
    for line in failures:
        print(f"not measured: {line}", file=sys.stderr)
    for entry in results:
        if entry["beyond_levels"]:
            print(f"converter {entry['converter']}: threshold beyond {max(map(abs, entry['levels_mv']))} mV at code "
                  f"{entry['code']}, counted there", file=sys.stderr)
        for branch in range(BRANCHES):
            if entry["fine_timed_out"][branch] and not entry["timed_out"]:
                print(f"converter {entry['converter']} branch {branch}: the fine search timed out, "
                      f"{entry['fine_need'][branch]:.1f} steps needed", file=sys.stderr)
    if not results:
        print("error: no converter was measured", file=sys.stderr)
        print(f"cpu_s = {run.children_cpu():.1f}")
        return 1

    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    print(f"not_measured = {len(failures)}")
    print(f"cpu_s = {run.children_cpu():.1f}")
    print(f"wall_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
