"""Residual offset after the sequencer's trim search, on converters that each carry their own
mismatch draw.

python3 bench/offset.py, from the project root. Under signoff the corner comes from
$SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; outside it the locked corner named by
--corner is used with the netlists in build/netlists (or $MAYWAKE_NETLISTS).

Converter N carries delvtrand on every device of its track-and-hold, vtc, dfe_delay and phase
detector, 15 mV sigma, drawn by bench/mismatch.py under the seed name maywake-offset-N and
keyed by the device's path inside the converter (xvtc.n7), so that a converter's draw does
not depend on the deck it is placed in. The lane's own draw is not among them."""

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
from maywake import prbs, waveform  # noqa: E402

ROOT = spicerun.ROOT
CONVERTERS = 64
GROUP = 8
# under signoff every bench and corner runs at once, so the bench keeps to one worker
SIGNOFF_WORKERS = 1
SEED_FORMAT = "maywake-offset-{}"
SIGMA_V = 0.015
CELLS = (("xth", "track_hold"), ("xvtc", "vtc"), ("xdfe", "dfe_delay"), ("xpd", "phase_detector"))
V_TT = 0.35

CODES = 32
START_CODE = 16
SEARCH_ROUNDS = 6
# Held levels in mV towards the threshold of the kept code, which lies within one trim step
# of V_TT on the side that the decision there gives; -2 mV catches a marginal decision.
LEVELS_MV = (-2, 0, 3, 6, 10, 16)
# A converter that timed out keeps code 16, whose threshold may lie anywhere in the range.
FAR_LEVELS_MV = (-3, 0, 5, 10, 20, 30, 45, 60, 80)
PERIOD = characterise.PERIOD
# Each deck starts from an unpowered converter. Its gap settles over the first evaluations
# (at tt, in one converter: -7.6, 0.03, 0.94, 1.04 and 1.05 ps at one code), so the first two
# evaluations of a deck are a warm-up and not counted.
WARM_UP = 2
# the last counted evaluation's hold ends about 1.1 periods after its start
TAIL_PERIODS = 1.25


class OffsetError(RuntimeError):
    pass


class Needed(Exception):
    """The search needs the decision at this code before it can go on."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


def search(known):
    """The sequencer's offset search (its OFFSET state) on the decisions known so far, a dict
    of code to 1, 0 or None (no decision within the hold): (code kept, timed out). Raises
    Needed with the next code to decide at. Round 0 takes code 0's decision as the first,
    rounds 1 to 6 halve [low, high] while it is wider than one code, and the search has
    converged when the decision at low is the first and the one at high is not; without
    decision noise the ones counts at both are whole, so the tie goes to low. A search that
    does not converge repeats its rounds 7 and 8 until the timeout and keeps code 16."""

    def at(code):
        if code not in known:
            raise Needed(code)
        if known[code] is None:
            raise OffsetError(f"no decision within the hold at code {code}")
        return known[code]

    first = at(0)
    low, high = 0, CODES - 1
    for _ in range(SEARCH_ROUNDS):
        if high - low > 1:
            middle = (low + high) >> 1
            if at(middle) == first:
                low = middle
            else:
                high = middle
    if at(low) == first and at(high) != first:
        return low, False
    return START_CODE, True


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


def next_code(known):
    """The code whose decision the search needs next, or None when it has kept a code whose
    own decision is known."""
    try:
        code, _ = search(known)
    except Needed as needed:
        return needed.code
    return None if code in known else code


def schedule_lines(schedules):
    """Stimulus of one deck: each converter on its own dq and trim nets, a (code, level in mV
    from V_TT) pair per evaluation, the shorter schedules held at their last pair."""
    count = max(len(schedule) for schedule in schedules.values())
    lines = []
    for index, schedule in schedules.items():
        schedule = list(schedule) + [schedule[-1]] * (count - len(schedule))
        levels = [V_TT + level * 1e-3 for _, level in schedule]
        # dq moves during the hold before the evaluation's own track phase
        lines.append(f"vdq{index} dqsrc{index} 0 "
                     f"{prbs.pwl_text(characterise.staircase(levels, 150e-12, characterise.EDGE))}")
        for bit in range(5):
            values = [(code >> bit) & 1 for code, _ in schedule]
            lines.append(f"vset{index}_trim{bit} trim{index}_{bit} 0 {characterise.logic_pwl(values)}")
    lines.append(f".csparam tstop={(count + TAIL_PERIODS) * PERIOD:.6e}")
    lines.append(f".csparam tmax={characterise.MAX_STEP['slice']:.6e}")
    return "\n".join(lines) + "\n", count


def search_schedule(code):
    """One code at V_TT after the warm-up: the evaluation counted is WARM_UP."""
    return [(code, 0)] * (WARM_UP + 1)


def level_schedule(code, direction, levels_mv):
    """The kept code over the levels towards its threshold after a warm-up at the first:
    the evaluations counted are WARM_UP on."""
    levels = [direction * level for level in levels_mv]
    return [(code, levels[0])] * WARM_UP + [(code, level) for level in levels]


def converter_lines(indices):
    """Converter instances, each on its own dq and trim nets."""
    lines = []
    for index in indices:
        trims = " ".join(f"trim{index}_{bit}" for bit in range(4, -1, -1))
        lines.append(f"xconv{index} dqsrc{index} vref phsrc phbsrc {trims} vdd 0 converter")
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
        names += [f"v(xconv{index}.dh)", f"v(xconv{index}.dl)"]
    return names


def run_deck(session, name, schedules):
    """One deck of the converters in schedules, each on its own (code, level) per evaluation;
    the path of its waveform file and the deck's count of evaluations."""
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
    """Time, evaluation edges (rising phb) and each converter's (dh, dl) from a deck's
    waveform file."""
    names = ["phb"] + [f"{side}{index}" for index in indices for side in ("h", "l")]
    try:
        time_s, columns = waveform.read_wrdata(path, names)
    except waveform.WaveformError as error:
        raise OffsetError(str(error)) from error
    starts = waveform.crossings(time_s, columns["phb"], threshold, rising=True)
    starts = starts[starts > characterise.SUPPLY_RAMP]
    return time_s, starts, {index: (columns[f"h{index}"], columns[f"l{index}"]) for index in indices}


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


def residual_mv(direction, edges_h, edges_l, levels_mv=LEVELS_MV):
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


def worst(results, key):
    """The entry of results with the largest absolute value under key."""
    if not results:
        raise OffsetError("no converter was measured")
    return max(results, key=lambda entry: abs(entry[key]))


def figures(results):
    """Worst residual and its converter, counts, and the worst offset of the converters that
    timed out (left out when none did)."""
    residual = worst(results, "residual_mv")
    timed_out = [entry for entry in results if entry["timed_out"]]
    found = {"residual_mv": abs(residual["residual_mv"]),
             "residual_converter": residual["converter"],
             "converters": len(results),
             "untrimmed": len(timed_out),
             "residual_rms_mv": float(np.sqrt(np.mean([entry["residual_mv"] ** 2 for entry in results]))),
             "beyond_levels": sum(entry["beyond_levels"] for entry in results)}
    if timed_out:
        found["untrimmed_mv"] = abs(worst(timed_out, "residual_mv")["residual_mv"])
    return found


def deck_edges(path, count, indices, threshold):
    """Each converter's (dh, dl) edge times over a deck's count evaluations."""
    time_s, starts, columns = read_group(path, indices, threshold)
    return {index: evaluation_edges(time_s, starts, *columns[index], threshold, count) for index in indices}


def search_group(session, indices, threshold):
    """The search on each converter's own decisions, one deck a round with every converter
    that still needs a decision at the code it asks for: (decisions known, failures)."""
    known = {index: {} for index in indices}
    failures = {}
    for round_number in range(SEARCH_ROUNDS + 4):
        asks = {}
        for index in indices:
            if index in failures:
                continue
            try:
                code = next_code(known[index])
            except OffsetError as error:
                failures[index] = str(error)
                continue
            if code is not None:
                asks[index] = code
        if not asks:
            return known, failures
        path, count = run_deck(session, f"search{indices[0]:02d}_{round_number}",
                               {index: search_schedule(code) for index, code in asks.items()})
        for index, (edges_h, edges_l) in deck_edges(path, count, list(asks), threshold).items():
            known[index][asks[index]] = decision(edges_h[WARM_UP], edges_l[WARM_UP])
    raise OffsetError(f"the search of converters {indices} did not end in {SEARCH_ROUNDS + 4} rounds")


def measure_group(session, indices):
    """Results of the converters of one group, and the reasons of those not measured: the
    search in one deck a round, then each converter over held levels at its kept code."""
    threshold = characterise.spicerun_vdd(session.folder) / 2
    known, failed = search_group(session, indices, threshold)
    failures = [f"converter {index}: {reason}" for index, reason in sorted(failed.items())]
    kept = {}
    for index in indices:
        if index in failed:
            continue
        code, timed_out = search(known[index])
        direction = 1 if known[index][code] == 0 else -1
        kept[index] = (code, timed_out, direction, FAR_LEVELS_MV if timed_out else LEVELS_MV)
    if not kept:
        return [], failures

    schedules = {index: level_schedule(code, direction, levels)
                 for index, (code, _, direction, levels) in kept.items()}
    path, count = run_deck(session, f"levels{indices[0]:02d}", schedules)
    edges = deck_edges(path, count, list(kept), threshold)
    results = []
    for index, (code, timed_out, direction, levels) in kept.items():
        counted = slice(WARM_UP, WARM_UP + len(levels))
        edges_h, edges_l = edges[index][0][counted], edges[index][1][counted]
        try:
            residual, beyond = residual_mv(direction, edges_h, edges_l, levels)
        except OffsetError as error:
            failures.append(f"converter {index}: {error}")
            continue
        results.append({"converter": index, "seed": SEED_FORMAT.format(index), "code": code,
                        "timed_out": timed_out, "residual_mv": residual, "beyond_levels": beyond,
                        "decisions": {str(key): value for key, value in sorted(known[index].items())},
                        "levels_mv": [direction * level for level in levels],
                        "level_gap_ps": [None if math.isnan(gap) else gap * 1e12 for gap in edges_l - edges_h]})
    return results, failures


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
    (session.folder / "offset.json").write_text(json.dumps(
        {"generator": "bench/offset.py", "corner": session.corner, "converters": results,
         "not_measured": failures}, indent=1) + "\n")
    for line in failures:
        print(f"not measured: {line}", file=sys.stderr)
    for entry in results:
        if entry["beyond_levels"]:
            print(f"converter {entry['converter']}: threshold beyond {max(map(abs, entry['levels_mv']))} mV at code "
                  f"{entry['code']}, counted at {entry['residual_mv']:g} mV", file=sys.stderr)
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
