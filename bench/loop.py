"""The select's slack of the loop-unrolled DFE: the final bit of one slice through the
selects of the next slices into their latches, at the shortest spacing of adjacent phases."""

import json
import os

import numpy as np

import lane
import spicerun
from characterise import (EDGE, MAX_STEP, MeasurementError, clock_source, code_bits, loop_spacing, spicerun_vdd,
                          word_clock_source)
from maywake import UI, measurements, prbs, waveform
from maywake import link as links

# lane slices of the deck's three; each one's select takes the q of the one before
SLICES = (1, 2, 3)
TAGS = ("a", "b", "c")
BRANCHES = 2
# The divider holds ph2 and ph3 high and ph0 and ph1 low in reset (seen at tt on the
# divider alone), so the deck starts with the latches of slices 2 and 3 transparent and
# chained, as the lane does.
RESET_HIGH = (2, 3)
# first rise of slice a's phase; the reset-high phases fall before it
RELEASE = 400e-12
# q is checked from here on, once the latches have powered up
CHECK_FROM = 250e-12
# q may settle this long after its en falls, and start this long before en rises
GRACE = 5e-12
# a phase edge measured at half supply lies within this after its source starts to move
EDGE_WINDOW = 40e-12
# a level changes this long into the hold before its evaluation
LEVEL_AT = 25e-12
# Slice a's select input moves as the q of the slice before it would: this long after that
# slice's latch opens, one spacing before slice a's.
SELECT_DELAY = 30e-12
# In the late cycle slice a's select input moves this long after slice a's latch opens,
# so that its d moves while that latch is transparent and gives a d-to-q delay. A later
# move can reach slice c's latch as it closes. The cases it makes are not counted.
LATE_DELAY = 5e-12
# a q crossing within this of a d crossing in the transparent phase follows it
DQ_LIMIT = 40e-12
SMALL_MV = 7.03 * 1.0
STEPS = (MAX_STEP["dfe_loop"], 1e-12)

# Cycles of slice a: its select input and its level, as a reference (a branch's threshold
# or their midpoint) and an offset in mV. Slices b and c sit at their midpoints throughout,
# where their branches disagree, so every change of the q before them moves their d.
LOOP_CYCLES = (
    (0, ("t0", SMALL_MV)), (0, ("t0", -SMALL_MV)), (1, ("t1", SMALL_MV)), (1, ("t1", -SMALL_MV)),
    (0, ("mid", 0.0)), (1, ("mid", 0.0)), (0, ("mid", 0.0)), (1, ("mid", 0.0)),
    (0, ("mid", 0.0)), (1, ("mid", 0.0)))
LATE_CYCLE = 8

# the centre deck: levels about each branch's estimated threshold, after a warm-up in which
# the converters' sampled references settle
CENTRE_OFFSETS_MV = (-6.0, -3.0, 0.0, 3.0, 6.0)
CENTRE_WARM_UP = 3
# a threshold is read between two levels at most this far apart (the centre deck's 3 mV
# spacing, with room for rounding), else held again
BRACKET_MV = 3.5
RETRY_OFFSETS_MV = (-1.5, 0.0, 1.5)
RETRY_ROUNDS = 2
GAP_RESOLUTION = 0.25e-12


def columns_of(tag):
    return [f"ph{tag}", f"phb{tag}", f"q{tag}", f"d{tag}", f"b0{tag}", f"b1{tag}",
            f"dh{tag}_0", f"dl{tag}_0", f"dh{tag}_1", f"dl{tag}_1"]


COLUMNS = ["sela"] + [name for tag in TAGS for name in columns_of(tag)]


def placements():
    found = []
    for tag, k in zip(TAGS, SLICES):
        found += [(f"xth{tag}", "track_hold", f"xlane.xth{k}"), (f"xvtc{tag}", "vtc", f"xlane.xvtc{k}"),
                  (f"xpd{tag}", "phase_detector", f"xlane.xpd{k}"), (f"xdes{tag}", "deserializer", f"xlane.xdes{k}")]
        found += [(f"xdfe{tag}_{branch}", "dfe_delay", f"xlane.xdfe{k}_{branch}") for branch in range(BRANCHES)]
    return found


# timing of the deck

def evaluation_start(position, n, spacing, ui=UI):
    """Start of evaluation n of the deck's slice at position (its phase's fall, as the source
    starts to move); n = -1 is the first fall of a phase held high in reset."""
    return RELEASE + position * spacing + 2 * ui + 4 * ui * n


def select_change(n, spacing, late=False, ui=UI):
    """When slice a's select input takes its value for cycle n."""
    if late:
        return evaluation_start(0, n, spacing, ui) + 2 * ui + LATE_DELAY
    return evaluation_start(0, n, spacing, ui) - spacing + 2 * ui + SELECT_DELAY


def phase_lines(spacing, ui=UI):
    lines = []
    for position, (tag, k) in enumerate(zip(TAGS, SLICES)):
        high = k in RESET_HIGH
        first = evaluation_start(position, -1, spacing, ui) if high else RELEASE + position * spacing
        width = 2 * ui - 15e-12
        lines.append(clock_source(f"vph{tag}", f"ph{tag}_src", first, width, 4 * ui, inverted=high))
        lines.append(clock_source(f"vphb{tag}", f"phb{tag}_src", first, width, 4 * ui, inverted=not high))
    return "".join(lines)


def level_points(position, levels_mv, spacing, ui=UI):
    """PWL points of one slice's level: levels_mv[0] for evaluation -1, then one level an
    evaluation, each from LEVEL_AT into the hold before it."""
    points = [(0.0, 0.35 + levels_mv[0] * 1e-3)]
    for index in range(1, len(levels_mv)):
        if levels_mv[index] == levels_mv[index - 1]:
            continue
        start = evaluation_start(position, index - 2, spacing, ui) + LEVEL_AT
        points += [(start, 0.35 + levels_mv[index - 1] * 1e-3), (start + EDGE, 0.35 + levels_mv[index] * 1e-3)]
    return points


def logic_points(values, times):
    """PWL text of a logic level: values[0] from the start, values[n] from times[n]."""
    points = [(0.0, values[0])]
    for value, start in zip(values[1:], times[1:]):
        if value != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE, value)]
    return prbs.pwl_text([(time, "{vdd}" if value else "0") for time, value in points])


def stimulus(codes, levels, selects, late, spacing, step, ui=UI):
    """The deck's sources: phases, word clock, each slice's levels (mV from V_TT, evaluation
    -1 first), slice a's select input per cycle and its codes; levels of equal length."""
    count = len(levels[TAGS[0]]) - 1
    if any(len(levels[tag]) != count + 1 for tag in TAGS) or len(selects) != count:
        raise MeasurementError("the slices' schedules differ in length")
    lines = [phase_lines(spacing, ui) + word_clock_source(ui)]
    for position, tag in enumerate(TAGS):
        lines.append(f"vdq{tag} dq{tag}_src 0 {prbs.pwl_text(level_points(position, levels[tag], spacing, ui))}")
    times = [select_change(n, spacing, n in late, ui) for n in range(count)]
    lines.append(f"vsela sela_src 0 {logic_points(list(selects), times)}")
    settings = []
    for branch in range(BRANCHES):
        settings += code_bits(f"dfe{branch}_", codes["dfe"][branch], 3)
    for tag, k in zip(TAGS, SLICES):
        settings += code_bits(f"trim{tag}", codes["trim"][k], 5)
        for branch in range(BRANCHES):
            settings += code_bits(f"fine{tag}_{branch}_", measurements.fine_code(codes["fine"][k][branch]), 5)
    lines += [f"vset_{net} {net} 0 {{vdd}}" if bit else f"vset_{net} {net} 0 0" for net, bit in settings]
    stop = evaluation_start(len(TAGS) - 1, count, spacing, ui) + 2 * ui
    lines.append(f".csparam tstop={stop:.6e}")
    lines.append(f".csparam tmax={step:.6e}")
    return "\n".join(lines) + "\n"


def run_deck(session, name, codes, levels, selects, late, spacing):
    """The loop deck on one schedule, at 2 ps and again at 1 ps if the step falls too small;
    the waveform's time and columns and half the supply."""
    for step in STEPS:
        text = stimulus(codes, levels, selects, late, spacing, step, session.ui)
        try:
            _, folder = session.deck("dfe_loop.sp", name=name, files={"stimulus.spice": text},
                                     placements=placements())
            break
        except spicerun.SimulationError as error:
            if step == STEPS[-1] or "timestep too small" not in str(error).lower():
                raise
    time, columns = waveform.read_wrdata(folder / "loop.txt", COLUMNS)
    return time, columns, spicerun_vdd(folder) / 2, folder


# branch thresholds, found directly

def matched_edges(time, value, threshold, planned, rising=True):
    """The crossing of value that follows each planned source edge within EDGE_WINDOW."""
    crossings = waveform.crossings(time, value, threshold, rising=rising)
    found = []
    for edge in planned:
        inside = crossings[(crossings >= edge) & (crossings < edge + EDGE_WINDOW)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} phase edges {edge * 1e12:.0f} ps into the deck, one expected")
        found.append(float(inside[0]))
    return np.array(found)


def evaluation_gaps(time, columns, threshold, tag, count, spacing, ui=UI):
    """Gap of each branch of the slice in evaluations 0..count-1 (s), nan where an edge is
    missing or doubled."""
    position = TAGS.index(tag)
    planned = [evaluation_start(position, n, spacing, ui) for n in range(count)]
    starts = matched_edges(time, columns[f"phb{tag}"], threshold, planned)
    return [lane.decided_gaps(time, columns[f"dh{tag}_{branch}"], columns[f"dl{tag}_{branch}"], starts, threshold,
                              4 * ui) for branch in range(BRANCHES)]


def crossing_mv(levels_mv, gaps):
    """Where the gap over the levels crosses zero: (threshold, None) when two levels at most
    BRACKET_MV apart bracket it, else (nan, the level where a line through the two gaps
    nearest zero reaches it)."""
    rows = sorted((level, gap) for level, gap in zip(levels_mv, gaps) if np.isfinite(gap))
    if len(rows) < 2:
        raise MeasurementError("fewer than two levels with both edges")
    levels = np.array([level for level, _ in rows])
    values = np.array([gap for _, gap in rows])
    if np.any(np.diff(values) <= -GAP_RESOLUTION) or values[-1] <= values[0]:
        raise MeasurementError("the gap does not rise with the input")
    above = np.nonzero(values >= 0)[0]
    if len(above) and 0 < above[0] and levels[above[0]] - levels[above[0] - 1] <= BRACKET_MV:
        high = above[0]
        low = high - 1
        return float(levels[low] + (levels[high] - levels[low]) * -values[low] / (values[high] - values[low])), None
    nearest = sorted(np.argsort(np.abs(values))[:2])
    (level_a, level_b), (gap_a, gap_b) = levels[nearest], values[nearest]
    if level_b == level_a or gap_b <= gap_a:
        raise MeasurementError("the gaps nearest zero give no crossing")
    return float("nan"), float(level_a - gap_a * (level_b - level_a) / (gap_b - gap_a))


def centre_thresholds(session, codes, spacing):
    """Both branches' thresholds of each slice (mV) at the deck's codes, found where the gap
    over held levels crosses zero, all three slices in each transient. A branch whose levels
    miss its crossing is held again about where its gaps point."""
    centres = {tag: list(codes["estimates_mv"][k]) for tag, k in zip(TAGS, SLICES)}
    rows = {tag: [] for tag in TAGS}
    found = {tag: [float("nan")] * BRANCHES for tag in TAGS}
    for round_index in range(1 + RETRY_ROUNDS):
        offsets = CENTRE_OFFSETS_MV if round_index == 0 else RETRY_OFFSETS_MV
        schedule = {}
        for tag in TAGS:
            wanted = [centres[tag][branch] + offset for branch in range(BRANCHES)
                      if not np.isfinite(found[tag][branch]) for offset in offsets]
            schedule[tag] = wanted or [float(np.mean(found[tag]))]
        count = max(len(levels) for levels in schedule.values())
        for tag in TAGS:
            schedule[tag] = schedule[tag] + [schedule[tag][-1]] * (count - len(schedule[tag]))
        held = {tag: [schedule[tag][0]] * (CENTRE_WARM_UP + 1) + schedule[tag] for tag in TAGS}
        time, columns, threshold, _ = run_deck(session, f"loop_centre{round_index}", codes, held,
                                               [0] * (CENTRE_WARM_UP + count), (), spacing)
        for tag in TAGS:
            gaps = evaluation_gaps(time, columns, threshold, tag, CENTRE_WARM_UP + count, spacing, session.ui)
            rows[tag] += [(level, gaps[0][CENTRE_WARM_UP + index], gaps[1][CENTRE_WARM_UP + index])
                          for index, level in enumerate(schedule[tag])]
            for branch in range(BRANCHES):
                if np.isfinite(found[tag][branch]):
                    continue
                levels = [row[0] for row in rows[tag]]
                value, centre = crossing_mv(levels, [row[1 + branch] for row in rows[tag]])
                found[tag][branch] = value
                if centre is not None:
                    centres[tag][branch] = centre
        if all(np.isfinite(value) for tag in TAGS for value in found[tag]):
            return found
    missing = [f"slice {k} branch {branch}" for tag, k in zip(TAGS, SLICES) for branch in range(BRANCHES)
               if not np.isfinite(found[tag][branch])]
    raise MeasurementError(f"no threshold found for {', '.join(missing)}")


# readings of the loop deck

def logic(time, value, threshold, at):
    return bool(waveform.sample(time, value, at) > threshold)


def both_ways(time, value, threshold):
    return np.sort(np.concatenate([waveform.crossings(time, value, threshold, rising=True),
                                   waveform.crossings(time, value, threshold, rising=False)]))


def enable_edges(time, columns, threshold, tag, start=CHECK_FROM):
    """Rising and falling crossings of the slice's en (its phase) after start."""
    rises = waveform.crossings(time, columns[f"ph{tag}"], threshold, rising=True)
    falls = waveform.crossings(time, columns[f"ph{tag}"], threshold, rising=False)
    return rises[rises > start], falls[falls > start]


def latch_violations(time, columns, threshold, tags=TAGS, start=CHECK_FROM):
    """(tag, time) of every crossing of a latch's q while its en is low, beyond GRACE after
    en falls and before it rises."""
    found = []
    for tag in tags:
        rises, falls = enable_edges(time, columns, threshold, tag, 0.0)
        for moment in both_ways(time, columns[f"q{tag}"], threshold):
            if moment <= start or logic(time, columns[f"ph{tag}"], threshold, moment):
                continue
            fell = falls[falls <= moment]
            rose = rises[rises >= moment]
            if len(fell) and moment - fell[-1] <= GRACE:
                continue
            if len(rose) and rose[0] - moment <= GRACE:
                continue
            found.append((tag, float(moment)))
    return found


def dq_delays(time, columns, threshold, tag):
    """Delay from each crossing of d while the latch is transparent, past GRACE after en
    rises, to the crossing of q that follows it within DQ_LIMIT and before en falls."""
    rises, falls = enable_edges(time, columns, threshold, tag, 0.0)
    q_moves = both_ways(time, columns[f"q{tag}"], threshold)
    delays = []
    for moment in both_ways(time, columns[f"d{tag}"], threshold):
        opened = rises[rises < moment]
        closes = falls[falls > moment]
        if not logic(time, columns[f"ph{tag}"], threshold, moment) or not len(opened) or not len(closes):
            continue
        if moment - opened[-1] <= GRACE:
            continue
        after = q_moves[(q_moves > moment) & (q_moves < moment + DQ_LIMIT) & (q_moves < closes[0] + GRACE)]
        if len(after):
            delays.append(float(after[0] - moment))
    return delays


def select_cases(time, columns, threshold, tag, previous, setup, excluded=(), start=CHECK_FROM):
    """The select's slack at each closing of the slice's latch whose d the previous slice's
    q moved: the branches disagree at the closing and that q crossed since the last one.
    The slack is the closing (en falling at half supply) less the last crossing of d before
    it, less setup; where d does not yet show the selected branch's decision at the closing,
    its first crossing after the closing gives a negative slack. Closings within EDGE_WINDOW
    after a time in excluded are left out. Returns (closing, slack) pairs."""
    _, falls = enable_edges(time, columns, threshold, tag, start)
    d_moves = both_ways(time, columns[f"d{tag}"], threshold)
    sel_moves = both_ways(time, columns[f"q{previous}"], threshold)
    cases = []
    for before, closing in zip(falls[:-1], falls[1:]):
        if any(0 <= closing - moment < EDGE_WINDOW for moment in excluded):
            continue
        decisions = [logic(time, columns[f"b{branch}{tag}"], threshold, closing) for branch in range(BRANCHES)]
        if decisions[0] == decisions[1] or not np.any((sel_moves > before) & (sel_moves <= closing)):
            continue
        wanted = decisions[int(logic(time, columns[f"q{previous}"], threshold, closing))]
        if logic(time, columns[f"d{tag}"], threshold, closing) == wanted:
            inside = d_moves[(d_moves > before) & (d_moves <= closing)]
            if not len(inside):
                continue
            settled = inside[-1]
        else:
            later = d_moves[(d_moves > closing) & (d_moves < closing + (closing - before) / 2)]
            if not len(later):
                raise MeasurementError(f"slice {tag}'s d never took the selected decision after the latch closed at "
                                       f"{closing * 1e12:.1f} ps")
            settled = later[0]
        cases.append((float(closing), float(closing - settled - setup)))
    return cases


def small_decisions(time, columns, threshold, cycles, spacing, ui=UI):
    """Slice a's decision on each branch that LOOP_CYCLES places SMALL_MV from that branch's
    threshold, read as its latch closes; a decision of the wrong sign fails."""
    closings = matched_edges(time, columns["pha"], threshold,
                             [evaluation_start(0, n + 1, spacing, ui) for n in range(len(cycles))], rising=False)
    for n, ((_, (reference, offset)), closing) in enumerate(zip(cycles, closings)):
        if reference == "mid":
            continue
        decided = logic(time, columns[f"b{reference[1]}a"], threshold, closing)
        if decided != (offset > 0):
            raise MeasurementError(f"cycle {n}: slice a decided {int(decided)} {offset:+.2f} mV from the threshold "
                                   f"of branch {reference[1]}")


def loop_figures(time, columns, threshold, spacing, cycles=LOOP_CYCLES, late=LATE_CYCLE, ui=UI):
    """The select's slack over slices b and c, less the latches' d-to-q delay, and the cases
    counted; any q that moves while its en is low fails."""
    violations = latch_violations(time, columns, threshold)
    if violations:
        tag, moment = violations[0]
        raise MeasurementError(f"{len(violations)} moves of a latch's q while its en is low, the first on slice "
                               f"{tag} at {moment * 1e12:.1f} ps")
    # The three latches are one cell, and only slice a's d can be moved inside its
    # transparent phase at will, so every slack is taken less the largest d-to-q delay of
    # any of them.
    delays = [delay for tag in TAGS for delay in dq_delays(time, columns, threshold, tag)]
    if not delays:
        raise MeasurementError("no latch's d moved while it was transparent, so there is no d-to-q delay")
    setup = max(delays)
    small_decisions(time, columns, threshold, cycles, spacing, ui)
    figures = {}
    slacks = []
    for position in range(1, len(TAGS)):
        tag = TAGS[position]
        excluded = [evaluation_start(position, late + 1, spacing, ui)]
        cases = select_cases(time, columns, threshold, tag, TAGS[position - 1], setup, excluded)
        if not cases:
            raise MeasurementError(f"the select of slice {tag} never moved its d")
        figures[f"dfe_loop_slack_ps_{tag}"] = min(slack for _, slack in cases) * 1e12
        figures[f"dfe_loop_cases_{tag}"] = len(cases)
        slacks += [slack for _, slack in cases]
    figures["dfe_loop_slack_ps"] = min(slacks) * 1e12
    figures["dfe_loop_cases"] = len(slacks)
    figures["dfe_loop_setup_ps"] = setup * 1e12
    return figures


def loop_schedule(thresholds):
    """Levels (mV) of the three slices, evaluation -1 first, and slice a's select inputs, from
    each slice's two branch thresholds."""
    mids = {tag: float(np.mean(thresholds[tag])) for tag in TAGS}
    levels_a = []
    for _, (reference, offset) in LOOP_CYCLES:
        base = mids["a"] if reference == "mid" else thresholds["a"][int(reference[1])]
        levels_a.append(base + offset)
    levels = {"a": [levels_a[0]] + levels_a}
    for tag in TAGS[1:]:
        levels[tag] = [mids[tag]] * (len(LOOP_CYCLES) + 1)
    return levels, [select for select, _ in LOOP_CYCLES]


# entry

def loop_codes(table):
    """Trims nearest zero on branch 0, the fine values the fine step finds there, and the DFE
    codes and fine moves of software's DFE step at the pulse centre, all from the table
    through the model, with the model's estimate of each branch's threshold."""
    link = links.Link(measurements.from_dict(dict(table, loop={"slack_ps": None, "spacing_ps": None})))
    trims = [link.best_trim(k) for k in range(measurements.SLICES)]
    trained = [[link.best_fine(k, branch, trims[k]) for branch in range(BRANCHES)]
               for k in range(measurements.SLICES)]
    placed = link.branch_codes(trims, trained, link.centre_code())
    return {"trim": trims, "dfe": [int(code) for code in placed["dfe"]], "fine": placed["fine"],
            "estimates_mv": placed["thresholds_mv"]}


def select_slack(session, table):
    """Row dfe_loop_slack at the session's corner: the codes from the table, each branch's
    threshold found directly, then one transient of three slices (the first bits after the
    phases start, slice a's smallest decisions SMALL_MV from their branch thresholds, and
    the ripple through three slices whose branches disagree)."""
    before = os.times()
    spacing = loop_spacing(session.ui)
    codes = loop_codes(table)
    thresholds = centre_thresholds(session, codes, spacing)
    levels, selects = loop_schedule(thresholds)
    time, columns, threshold, folder = run_deck(session, "dfe_loop", codes, levels, selects, (LATE_CYCLE,),
                                                spacing)
    (folder / "loop.json").write_text(json.dumps(
        {"codes": codes, "thresholds_mv": thresholds, "levels_mv": levels, "selects": selects}, indent=1) + "\n")
    figures = loop_figures(time, columns, threshold, spacing, ui=session.ui)
    after = os.times()
    figures["dfe_loop_spacing_ps"] = spacing * 1e12
    figures["dfe_loop_cpu_s"] = (after.children_user - before.children_user
                                 + after.children_system - before.children_system)
    return figures
