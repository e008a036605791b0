"""The slice deck: one slice of the lane, both DFE branches timed on the same held levels."""

import collections

import numpy as np

import spicerun
from characterise import (EDGE, LOGIC_CHANGE, MAX_STEP, PERIOD, SUPPLY_RAMP, MeasurementError, finite_or_none,
                          logic_pwl, measured, phase_sources, spicerun_vdd, word_clock_source)
from maywake import UI, prbs, waveform

BRANCHES = 2
DFE_CODES = 8
TRIM_CODES = 32
FINE_LIMIT = 15
FINE_VALUES = tuple(range(-FINE_LIMIT, FINE_LIMIT + 1))
MOVE_LIMITS = (-32, 31)

# The fine loads are binary-weighted gate loads, so the slice deck times each weight alone on
# either side, and the end values, and the table's other values are sums of the measured
# weights of the same sign. The fine deck still finds every value's threshold directly.
FINE_WEIGHTS = (1, 2, 4, 8)
TABLE_FINE_VALUES = tuple(sorted({0, FINE_LIMIT, -FINE_LIMIT} | {sign * weight for weight in FINE_WEIGHTS
                                                                  for sign in (1, -1)}))
FINE_FILL_NOTE = ("fine_shift_ps is timed at values 0, +-1, +-2, +-4, +-8 and +-15; every other value is the sum "
                  "of the measured shifts of its binary weights (1, 2, 4, 8) of the same sign")

# a slice deck whose step falls too small at 2 ps is repeated at 1 ps, as the lane deck is
# (the skew deck of slice 0 at 18 Gb/s and tt stopped 15 ps after a phase edge at 2 ps)
SLICE_STEPS = (MAX_STEP["slice"], 1e-12)
# The placement deck runs at 1 ps. At 2 ps every threshold of a slice deck reads 0.15 to
# 0.3 mV low against 0.5 ps (0.05 mV at 1 ps), which the fine steps share and cancel but a
# midpoint keeps.
PLACEMENT_STEPS = (1e-12,)

CURVE_MV = list(range(-80, 81, 10))
# trim codes held at 0 mV; with the curve they set the line along which the direct deck
# places each code's levels
ANCHOR_CODES = (8, 24)

# Times before the buffered phase's fall at which dq steps between -MOTION_MV and
# +MOTION_MV inside an evaluation's own track phase. The held node has settled 5 ps after the
# fall, but the converter's gap still shifts by up to about 2 % of a step made 30 to 90 ps
# before it.
MOTION_BEFORE = (30e-12, 50e-12, 70e-12, 90e-12)
MOTION_MV = 30
# the phase drivers' delay, which places the steps against the buffered phase
DRIVER_DELAY = 6.5e-12

# The trim changes later than the other controls, once the converter has sampled its
# reference (the window opens as the phase falls and closes five inverters later): a trim
# that moves while the reference is being sampled leaves part of the old code on it, and
# the first evaluation at a new code then read up to 1.5 ps of gap away from the next at
# ss_cold.
TRIM_CHANGE = 80e-12

# The sampled reference settles over a few evaluations after the supply ramp, so each slice
# deck repeats its first evaluation this many times ahead of the schedule and drops them.
WARM_UP = 3

# Gaps of one deck at a 2 ps step hold within this, so a smaller dip between adjacent levels
# is taken as flat, not as a fold of the transfer.
GAP_RESOLUTION = 0.25e-12

# held levels about each case's estimate: the direct deck's estimates come from a line
# through three thresholds, the fine and placement decks' from the measured table
DIRECT_OFFSETS_MV = (-4.0, 4.0)
RETRY_OFFSETS_MV = (-4.0, 0.0, 4.0)
# The fine deck keeps three levels a case. Two levels at +-2.5 mV, read over 5 to 8 mV, put
# the end values' thresholds up to 0.24 mV from a deck of five levels 0.4 mV apart, because
# the gain there rises by a fifth over 4 mV, and lifted the largest step of the tt run (final
# cells, transistors) from 0.95 to 1.01 mV.
BRANCH_OFFSETS_MV = (-2.0, 0.0, 2.0)
FINE_OFFSETS_MV = BRANCH_OFFSETS_MV
# fine values each side of the trained one over which the correction takes its step
STEP_SPAN = 3
# two cases whose estimates lie within this share one set of levels, widened by half their
# distance each way
SHARE_MV = 4.0
# A case held again whose levels still miss its crossing (a gain of a fraction of a
# picosecond a millivolt at the far trim codes at ss_cold) is held once more.
RETRY_ROUNDS = 2

# trim steps are held within this band about zero, where most converters train
TRIM_BAND_MV = 30

# An evaluation is (level in mV, trim, branch 0's DFE code, branch 1's DFE code, branch 0's
# fine value, branch 1's fine value), and gives one gap on each branch. A case is
# (trim, DFE code, branch, fine value).
Row = collections.namedtuple("Row", "level case gap latest")


def placements(index):
    return [("xth", "track_hold", f"xlane.xth{index}"), ("xvtc", "vtc", f"xlane.xvtc{index}"),
            ("xdfe_0", "dfe_delay", f"xlane.xdfe{index}_0"), ("xdfe_1", "dfe_delay", f"xlane.xdfe{index}_1"),
            ("xpd", "phase_detector", f"xlane.xpd{index}"), ("xdes", "deserializer", f"xlane.xdes{index}")]


def cases_of(entry):
    _, trim, dfe0, dfe1, fine0, fine1 = entry
    return (trim, dfe0, 0, fine0), (trim, dfe1, 1, fine1)


def fine_code(value):
    """The 5-bit code of a signed fine value: bit 4 is the sign, bits 3..0 the magnitude."""
    if int(value) != value or abs(value) > FINE_LIMIT:
        raise MeasurementError(f"fine value {value} outside -{FINE_LIMIT}..{FINE_LIMIT}")
    return 16 + int(-value) if value < 0 else int(value)


# deck

def dq_points(levels, moves, ui=UI, edge=EDGE):
    """PWL points of dq: each level from 150 ps into the period before its evaluation, or,
    where moves names a time, that long before its own phase's fall (half-supply points)."""
    period = 4 * ui
    fall = 2 * ui + 7.5e-12 + DRIVER_DELAY
    points = [(0.0, levels[0])]
    level = levels[0]
    for index, (value, before) in enumerate(zip(levels, moves)):
        if value == level:
            continue
        start = index * period + 150e-12 if before is None else (1 + index) * period + fall - before - edge / 2
        if start <= points[-1][0]:
            raise MeasurementError(f"evaluation {index}: dq would step before its last change")
        points += [(start, level), (start + edge, value)]
        level = value
    return points


def slice_stimulus(schedule, ui=UI, moves=None, step=MAX_STEP["slice"]):
    period = 4 * ui
    levels = [0.35 + entry[0] * 1e-3 for entry in schedule]
    # dq moves 150 ps into the period, inside the hold (from 2 UI, 111 ps at 18 Gb/s) and
    # before the evaluation's own track phase, unless moves places the step in the track
    lines = [f"vdq dqsrc 0 {prbs.pwl_text(dq_points(levels, moves or [None] * len(schedule), ui))}"]
    controls = [("trim", 5, [entry[1] for entry in schedule], TRIM_CHANGE)]
    for branch in range(BRANCHES):
        controls += [(f"dfe{branch}_", 3, [entry[2 + branch] for entry in schedule], LOGIC_CHANGE),
                     (f"fine{branch}_", 5, [fine_code(entry[4 + branch]) for entry in schedule], LOGIC_CHANGE)]
    for name, width, codes, change_at in controls:
        for bit in range(width):
            values = [(code >> bit) & 1 for code in codes]
            lines.append(f"vset_{name}{bit} {name}{bit} 0 {logic_pwl(values, period, change_at)}")
    lines.append(f".csparam tstop={(len(schedule) + 2) * period:.6e}")
    lines.append(f".csparam tmax={step:.6e}")
    return "\n".join(lines) + "\n"


def evaluation_edges(time, phb, high, low, count, threshold, first_period=1, period=PERIOD):
    """For each evaluation (phb high), t(low) - t(high) of its rising edges and the later
    of the two after the evaluation edge; nan where an evaluation lacks either edge."""
    rising_phb = waveform.crossings(time, phb, threshold, rising=True)
    rising_phb = rising_phb[rising_phb > SUPPLY_RAMP]
    edges_h = waveform.crossings(time, high, threshold, rising=True)
    edges_l = waveform.crossings(time, low, threshold, rising=True)
    if len(rising_phb) < first_period + count:
        raise MeasurementError(f"{len(rising_phb)} clock edges for {count} evaluations")
    gaps = np.full(count, np.nan)
    latest = np.full(count, np.nan)
    for index in range(count):
        start = rising_phb[first_period + index]
        stop = start + period / 2
        in_h = edges_h[(edges_h > start) & (edges_h < stop)]
        in_l = edges_l[(edges_l > start) & (edges_l < stop)]
        if len(in_h) > 1 or len(in_l) > 1:
            raise MeasurementError(f"evaluation {index}: {len(in_h)} high and {len(in_l)} low edges")
        if len(in_h) and len(in_l):
            gaps[index] = in_l[0] - in_h[0]
            latest[index] = max(in_h[0], in_l[0]) - start
    return gaps, latest


SLICE_COLUMNS = ["phb", "dh_0", "dl_0", "dh_1", "dl_1", "q"]


def branch_gaps(path, count, threshold, period=PERIOD):
    """Gaps and latest edges (s) of both branches over count evaluations, [count][2], from
    the slice deck's waveform file."""
    time, columns = waveform.read_wrdata(path, SLICE_COLUMNS)
    gaps = np.full((count, BRANCHES), np.nan)
    latest = np.full((count, BRANCHES), np.nan)
    for branch in range(BRANCHES):
        gaps[:, branch], latest[:, branch] = evaluation_edges(
            time, columns["phb"], columns[f"dh_{branch}"], columns[f"dl_{branch}"], count, threshold, period=period)
    return gaps, latest


def slice_deck(session, index, schedule, name, moves=None, steps=None):
    """Gaps and latest edges (s) of slice index's evaluations of schedule on both branches,
    [evaluation][branch], one slice deck with the lane's draw on that slice's cells, at the
    first of steps that runs through."""
    held = [schedule[0]] * WARM_UP + list(schedule)
    moves = None if moves is None else [None] * WARM_UP + list(moves)
    steps = steps or SLICE_STEPS
    for step in steps:
        files = {"stimulus.spice": slice_stimulus(held, session.ui, moves, step),
                 "phases.spice": phase_sources(session.ui), "word_clock.spice": word_clock_source(session.ui)}
        try:
            _, folder = session.deck("slice.sp", name=name, files=files, placements=placements(index))
            break
        except spicerun.SimulationError as error:
            if step == steps[-1] or "timestep too small" not in str(error).lower():
                raise
    threshold = float(spicerun_vdd(folder)) / 2
    try:
        gaps, latest = branch_gaps(folder / "slice.txt", len(held), threshold, 4 * session.ui)
    except waveform.WaveformError as error:
        raise MeasurementError(str(error)) from error
    return gaps[WARM_UP:], latest[WARM_UP:]


# schedule of the characterisation deck

def slice_schedule():
    """Evaluations of the slice deck: the curve at trim 16, the anchor codes at 0 mV, each
    DFE code and the table's measured fine values on both branches at 0 mV, and the steps
    in the track."""
    base = (16, 0, 0, 0, 0)
    schedule = [(level,) + base for level in CURVE_MV]
    schedule += [(0, code, 0, 0, 0, 0) for code in ANCHOR_CODES]
    schedule += [(0, 16, code, code, 0, 0) for code in range(DFE_CODES)]
    schedule += [(0, 16, 0, 0, value, value) for value in TABLE_FINE_VALUES]
    # the same steps settled in the hold before, as references that follow the same levels
    schedule += [(-MOTION_MV,) + base, (MOTION_MV,) + base, (-MOTION_MV,) + base]
    schedule += [(sign * MOTION_MV,) + base for _ in MOTION_BEFORE for sign in (1, -1)]
    return schedule


def schedule_parts():
    """Where each part of slice_schedule lies in it."""
    counts = [("curve", len(CURVE_MV)), ("anchor", len(ANCHOR_CODES)), ("dfe", DFE_CODES),
              ("fine", len(TABLE_FINE_VALUES)), ("settled", 3), ("moving", 2 * len(MOTION_BEFORE))]
    parts, start = {}, 0
    for name, count in counts:
        parts[name] = slice(start, start + count)
        start += count
    return parts


def slice_moves():
    """For each evaluation of slice_schedule, the time before the phase's fall at which dq
    steps to its level, or None where it settles in the hold before."""
    moving = [before for before in MOTION_BEFORE for _ in (1, -1)]
    return [None] * (len(slice_schedule()) - len(moving)) + moving


# figures of the characterisation deck

def branch_curve(curve_gaps):
    """Levels and gaps (s) of a branch's curve where it decided, and its gain (s/mV) over
    +-60 mV; the levels within +-30 mV must all decide and the gap must rise."""
    levels = np.array(CURVE_MV, dtype=float)
    if not np.all(np.isfinite(curve_gaps[np.abs(levels) <= 30])):
        raise MeasurementError("the transfer curve misses edges within +-30 mV")
    present = np.isfinite(curve_gaps)
    levels, curve_gaps = levels[present], curve_gaps[present]
    if np.any(np.diff(curve_gaps) <= 0):
        raise MeasurementError("the transfer curve is not monotonic")
    inner = np.abs(levels) <= 60
    return levels, curve_gaps, float(np.polyfit(levels[inner], curve_gaps[inner], 1)[0])


def shifts(gaps, reference, what):
    if not np.all(np.isfinite(gaps)):
        raise MeasurementError(f"a {what} gave no decision")
    return (gaps - gaps[reference]) * 1e12


def filled_fine_shifts(measured):
    """Shifts (ps) of all 31 fine values from those of TABLE_FINE_VALUES (value -> ps): a
    value not measured takes the sum of its binary weights' shifts of the same sign."""
    missing = [value for value in TABLE_FINE_VALUES if value not in measured]
    if missing:
        raise MeasurementError(f"no fine shift at values {missing}")
    filled = []
    for value in FINE_VALUES:
        if value in measured:
            filled.append(float(measured[value]))
            continue
        sign = 1 if value > 0 else -1
        filled.append(float(sum(measured[sign * weight] for weight in FINE_WEIGHTS if abs(value) & weight)))
    return filled


def fine_fill_error(measured):
    """The larger miss (ps) of the sum of the weights' shifts against the end value measured
    directly, over both signs."""
    return max(abs(sum(measured[sign * weight] for weight in FINE_WEIGHTS) - measured[sign * FINE_LIMIT])
               for sign in (1, -1))


def slice_figures(schedule, gaps, latest):
    """Per branch: curve, gain and threshold at trim 16, the anchor codes' thresholds by
    the curve, the DFE shifts, and the fine shifts filled from the measured weights; per
    converter: undecided levels, latest edge and the fraction of a step in the track that it
    misses; from the gaps and latest edges (s), [evaluation][branch], of slice_schedule's
    evaluations."""
    parts = schedule_parts()
    gaps = np.asarray(gaps, dtype=float)
    latest = np.asarray(latest, dtype=float)
    expected = (len(slice_schedule()), BRANCHES)
    if len(schedule) != expected[0] or gaps.shape != expected or latest.shape != expected:
        raise MeasurementError(f"gaps of shape {gaps.shape} for {len(schedule)} evaluations of two branches")
    levels = np.array(CURVE_MV, dtype=float)
    # a level that either branch leaves undecided within the hold is counted
    missing = ~np.all(np.isfinite(gaps[parts["curve"]]), axis=1)
    undecided = int(np.count_nonzero(missing & (np.abs(levels) <= 60)))
    branches = []
    for branch in range(BRANCHES):
        curve_levels, curve_gaps, gain = branch_curve(gaps[parts["curve"], branch])
        # an anchor code's threshold as if the code moved the whole curve in time, which is
        # close enough to place the direct deck's levels
        at_zero = float(np.interp(0.0, curve_levels, curve_gaps))
        anchors = [float(np.interp(at_zero - gap, curve_gaps, curve_levels, left=np.nan, right=np.nan))
                   if np.isfinite(gap) else float("nan") for gap in gaps[parts["anchor"], branch]]
        fine_measured = dict(zip(TABLE_FINE_VALUES, shifts(gaps[parts["fine"], branch],
                                                          TABLE_FINE_VALUES.index(0), "fine value")))
        settled = gaps[parts["settled"], branch][1:]
        moving = gaps[parts["moving"], branch].reshape(len(MOTION_BEFORE), 2)
        branches.append({
            "gain_ps_per_mv": gain * 1e12,
            "curve_mv": curve_levels.tolist(),
            "curve_ps": (curve_gaps * 1e12).tolist(),
            "curve_threshold_mv": float(np.interp(0.0, curve_gaps, curve_levels, left=np.nan, right=np.nan)),
            "anchor_threshold_mv": dict(zip(ANCHOR_CODES, anchors)),
            "dfe_shift_ps": shifts(gaps[parts["dfe"], branch], 0, "DFE code").tolist(),
            "fine_shift_ps": filled_fine_shifts(fine_measured),
            "fine_fill_error_ps": float(fine_fill_error(fine_measured)),
            "motion_fraction": motion_fractions(settled, moving, curve_levels, curve_gaps)})
    return {"gain_ps_per_mv": min(branch["gain_ps_per_mv"] for branch in branches),
            "undecided_levels": undecided,
            "latest_edge_ps": float(np.nanmax(latest)) * 1e12,
            "motion_before_ps": [before * 1e12 for before in MOTION_BEFORE],
            "motion_fraction": np.mean([branch["motion_fraction"] for branch in branches], axis=0).tolist(),
            "branches": branches}


def motion_fractions(settled_gaps, moving_gaps, levels, curve_gaps):
    """For each step time, the fraction of a step in the track phase that the converter
    misses: the input that the curve gives for the gap after the step, against the input
    that it gives for the same step settled in the hold before, for a step up to
    +MOTION_MV and one down to -MOTION_MV, mean of the two."""
    if not np.all(np.isfinite(moving_gaps)) or not np.all(np.isfinite(settled_gaps)):
        raise MeasurementError("an evaluation of a step in the track or its reference gave no decision")

    def seen(gap):
        return float(np.interp(gap, curve_gaps, levels))

    settled_up, settled_down = (seen(gap) for gap in settled_gaps)
    step = 2 * MOTION_MV
    return [((settled_up - seen(up)) + (seen(down) - settled_down)) / (2 * step) for up, down in moving_gaps]


def trim_figures(thresholds):
    """Largest threshold step between adjacent trim codes whose thresholds both lie within
    TRIM_BAND_MV of zero, steps against the trim's own direction (or flat), and the range,
    the smaller of the furthest threshold reached on either side; nan where not measured."""
    values = np.asarray(thresholds, dtype=float)
    steps = np.diff(values)
    known = np.isfinite(steps)
    if np.count_nonzero(known) < 2:
        return {"max_step_mv": float("nan"), "reversals": float("nan"), "range_mv": float("nan")}
    direction = np.sign(np.median(steps[known]))
    reversals = int(np.count_nonzero(np.sign(steps[known]) != direction))
    band = known & (np.abs(values[:-1]) <= TRIM_BAND_MV) & (np.abs(values[1:]) <= TRIM_BAND_MV)
    largest = float(np.max(np.abs(steps[band]))) if np.any(band) else float("nan")
    finite = values[np.isfinite(values)]
    reach = min(float(np.max(finite)), float(-np.min(finite)))
    return {"max_step_mv": largest, "reversals": reversals, "range_mv": reach}


# cases found directly

def case_rows(schedule, gaps, latest=None):
    """One row a branch of every evaluation: (level, case, gap, latest edge)."""
    gaps = np.asarray(gaps, dtype=float)
    latest = np.full_like(gaps, np.nan) if latest is None else np.asarray(latest, dtype=float)
    if gaps.shape != (len(schedule), BRANCHES) or latest.shape != gaps.shape:
        raise MeasurementError(f"gaps of shape {gaps.shape} for {len(schedule)} evaluations of two branches")
    return [Row(float(entry[0]), case, gaps[index, branch], latest[index, branch])
            for index, entry in enumerate(schedule) for branch, case in enumerate(cases_of(entry))]


def case_thresholds(rows):
    """Threshold (mV) of each case of rows, where its gaps (s) over its levels cross zero,
    interpolated between the two levels that bracket it; nan for a case whose gaps do not
    change sign."""
    found = {}
    for case in sorted({row.case for row in rows}):
        pairs = sorted((row.level, row.gap) for row in rows if row.case == case and np.isfinite(row.gap))
        levels = np.array([level for level, _ in pairs])
        values = np.array([gap for _, gap in pairs])
        found[case] = float("nan")
        if len(values) >= 2 and np.min(values) <= 0 <= np.max(values):
            if np.any(np.diff(values) <= -GAP_RESOLUTION) or values[-1] <= values[0]:
                raise MeasurementError(f"case {case}: the gap does not rise with the input")
            crossing = int(np.nonzero(values >= 0)[0][0])
            if crossing == 0:
                found[case] = float(levels[0]) if values[0] == 0 else float("nan")
            else:
                low, high = crossing - 1, crossing
                found[case] = float(levels[low] + (levels[high] - levels[low]) * -values[low]
                                    / (values[high] - values[low]))
    return found


def pair_cases(first, second, share_mv=SHARE_MV):
    """Pairs (index into first, index into second) of two lists of estimates, each sorted,
    that hold every entry of both, in order: the fewest sets of levels (one for a pair
    within share_mv, else two), then the least sum of distances."""
    rows, columns = len(first), len(second)
    cost = np.full((rows, columns), np.inf)
    came = {}
    for i in range(rows):
        for j in range(columns):
            distance = abs(first[i] - second[j])
            own = (1.0 if distance <= share_mv else 2.0) + 1e-3 * distance / share_mv
            if i == 0 and j == 0:
                cost[i, j] = own
                continue
            options = [(cost[i - 1, j - 1], (i - 1, j - 1)) if i and j else (np.inf, None),
                       (cost[i - 1, j], (i - 1, j)) if i else (np.inf, None),
                       (cost[i, j - 1], (i, j - 1)) if j else (np.inf, None)]
            best, previous = min(options, key=lambda option: option[0])
            cost[i, j] = own + best
            came[(i, j)] = previous
    pairs = [(rows - 1, columns - 1)]
    while pairs[-1] in came:
        pairs.append(came[pairs[-1]])
    return pairs[::-1]


def pair_levels(first, second, offsets):
    """Levels about two estimates: one set about their midpoint, widened by half their
    distance, where they lie within SHARE_MV, else one set about each."""
    distance = abs(first - second)
    if distance <= SHARE_MV:
        centre = (first + second) / 2
        return [centre + offset + np.sign(offset) * distance / 2 for offset in offsets]
    return [first + offset for offset in offsets] + [second + offset for offset in offsets]


def paired_schedule(estimates, offsets):
    """Evaluations that hold every case of estimates (case -> mV) at levels about its
    estimate, each evaluation carrying one case of each branch at the same trim. A trim
    with cases on one branch only carries the other branch at DFE code 0 and fine value 0,
    whose gaps are not kept."""
    schedule = []
    for trim in sorted({case[0] for case in estimates}):
        sides = [sorted((estimates[case], case) for case in estimates if case[0] == trim and case[2] == branch)
                 for branch in range(BRANCHES)]
        for branch in range(BRANCHES):
            if not sides[branch]:
                sides[branch] = [(value, (trim, 0, branch, 0)) for value, _ in sides[1 - branch]]
        pairs = pair_cases([value for value, _ in sides[0]], [value for value, _ in sides[1]])
        for i, j in pairs:
            (first, case0), (second, case1) = sides[0][i], sides[1][j]
            schedule += [(level, trim, case0[1], case1[1], case0[3], case1[3])
                         for level in pair_levels(first, second, offsets)]
    return schedule


def direct_retry(rows, cases):
    """Centres (mV) about which to hold each of cases again: where a line through its two
    outermost gaps on the threshold's side reaches zero. A case whose gaps fall with the
    input (a fold of the transfer at the far codes at ss_cold) gets none."""
    centres = {}
    for key in cases:
        pairs = sorted((row.level, row.gap) for row in rows if row.case == key and np.isfinite(row.gap))
        if len(pairs) < 2:
            raise MeasurementError(f"case {key}: fewer than two decisions in the direct deck")
        (near, near_gap), (far, far_gap) = (pairs[-2], pairs[-1]) if pairs[-1][1] < 0 else (pairs[1], pairs[0])
        if far == near:
            raise MeasurementError(f"case {key}: two decisions at one level")
        slope = (far_gap - near_gap) / (far - near)
        if slope <= 0:
            continue
        centres[key] = far - far_gap / slope
    return centres


def bracketed_deck(session, index, schedule, name, rounds=None, steps=None):
    """The slice deck of schedule, then up to rounds more decks for the cases whose gaps do
    not yet cross zero, each aimed by every gap of the case so far. Returns the rows kept
    (a case held again keeps its latest deck's rows only, and the other branch's rows of a
    retry count only for the cases held again), every row, and the number of cases held
    again."""
    rounds = RETRY_ROUNDS if rounds is None else rounds
    gaps, latest = slice_deck(session, index, schedule, name, steps=steps)
    seen = case_rows(schedule, gaps, latest)
    wanted = {row.case for row in seen}
    kept = list(seen)
    held = set()
    for round_index in range(rounds):
        found = case_thresholds(kept)
        missed = [case for case in sorted(wanted) if not np.isfinite(found.get(case, np.nan))]
        centres = direct_retry(seen, missed) if missed else {}
        if not centres:
            break
        retry = paired_schedule(centres, RETRY_OFFSETS_MV)
        suffix = "_retry" if round_index == 0 else f"_retry{round_index + 1}"
        retry_gaps, retry_latest = slice_deck(session, index, retry, f"{name}{suffix}", steps=steps)
        rows = case_rows(retry, retry_gaps, retry_latest)
        held |= set(centres)
        kept = [row for row in kept if row.case not in centres] + [row for row in rows if row.case in centres]
        seen += rows
    return kept, seen, len(held)


# direct thresholds of every trim code

def direct_estimates(figures):
    """Each branch's estimated threshold (mV) at each trim code, DFE code 0 and fine value
    0: a straight line through the code-16 curve's own threshold and the anchor codes'."""
    estimates = {}
    for branch, table in enumerate(figures["branches"]):
        points = [(16, table["curve_threshold_mv"])] + list(table["anchor_threshold_mv"].items())
        points = [(int(code), value) for code, value in points if np.isfinite(value)]
        if len(points) < 2 or points[0][0] != 16:
            raise MeasurementError(f"branch {branch}: too few thresholds to place the direct deck's levels")
        codes, values = np.array(points, dtype=float).T
        step = np.polyfit(codes, values, 1)[0]
        for code in range(TRIM_CODES):
            estimates[(code, 0, branch, 0)] = float(points[0][1] + step * (code - 16))
    return estimates


def direct_schedule(estimates):
    return paired_schedule(estimates, DIRECT_OFFSETS_MV)


def direct_figures(rows):
    """Each branch's threshold (mV) at every trim code from the direct deck's rows, nan for
    a code whose gaps do not change sign over its levels, and the trim figures of those
    thresholds."""
    found = case_thresholds(rows)
    expected = [(code, 0, branch, 0) for branch in range(BRANCHES) for code in range(TRIM_CODES)]
    if sorted(found) != sorted(expected):
        raise MeasurementError(f"the direct deck holds {len(found)} cases, not 32 trim codes on two branches")
    branches = []
    for branch in range(BRANCHES):
        thresholds = [found[(code, 0, branch, 0)] for code in range(TRIM_CODES)]
        trim = trim_figures(thresholds)
        branches.append({"threshold_mv": thresholds,
                         "trim_max_step_mv": trim["max_step_mv"],
                         "trim_reversals": trim["reversals"],
                         "trim_range_mv": trim["range_mv"],
                         "unbracketed_codes": int(np.count_nonzero(~np.isfinite(thresholds)))})
    return branches


def slice_tables(session, index):
    """Curves, DFE and fine shifts and latest edge of slice index, then each branch's
    threshold at every trim code measured directly, with the lane's draw on that slice."""
    schedule = slice_schedule()
    gaps, latest = slice_deck(session, index, schedule, f"slice{index}", slice_moves())
    figures = slice_figures(schedule, gaps, latest)
    kept, seen, retried = bracketed_deck(session, index, direct_schedule(direct_estimates(figures)), f"direct{index}")
    for branch, direct in zip(figures["branches"], direct_figures(kept)):
        branch.update(direct)
    figures["retried_cases"] = retried
    direct_latest = np.array([row.latest for row in seen], dtype=float)
    if np.any(np.isfinite(direct_latest)):
        figures["latest_edge_ps"] = max(figures["latest_edge_ps"], float(np.nanmax(direct_latest)) * 1e12)
    return figures


def table_entry(figures):
    """A converter of the corner table from slice_tables' figures."""
    keys = ("curve_mv", "curve_ps", "dfe_shift_ps", "fine_shift_ps")
    return {"latest_edge_ps": figures["latest_edge_ps"],
            "undecided_levels": figures["undecided_levels"],
            "motion_before_ps": figures["motion_before_ps"],
            "motion_fraction": figures["motion_fraction"],
            "branches": [dict({key: branch[key] for key in keys}, threshold_mv=finite_or_none(branch["threshold_mv"]))
                         for branch in figures["branches"]]}


def directed(shift, branch):
    """A branch's DFE shifts taken in the direction that its loads move the gap: up on
    branch 0 (previous 0), down on branch 1; a branch wired the wrong way reads negative."""
    # adding 0.0 keeps a zero shift from reading -0
    return np.asarray(shift, dtype=float) * (1.0 if branch == 0 else -1.0) + 0.0


def worst_of_slices(slices):
    """The worst of the four slices' eight branches: least gain, trim range, DFE range and
    step, and DFE shift at each code; latest edge, largest trim step and largest miss of the
    table's filled fine shifts; every undecided level, unbracketed code and trim reversal. A
    figure that a branch did not give is nan."""
    branches = [(branch_index, branch) for table in slices for branch_index, branch in enumerate(table["branches"])]
    shifts_ps = np.array([directed(branch["dfe_shift_ps"], index) for index, branch in branches])
    worst = {"vtc_undecided_levels": int(sum(table["undecided_levels"] for table in slices)),
             "vtc_latest_edge_ps": float(max(table["latest_edge_ps"] for table in slices)),
             "vtc_gain_ps_per_mv": float(min(branch["gain_ps_per_mv"] for _, branch in branches)),
             "vtc_trim_max_step_mv": float(np.max([branch["trim_max_step_mv"] for _, branch in branches])),
             "vtc_trim_reversals": float(np.sum([branch["trim_reversals"] for _, branch in branches])),
             "vtc_trim_range_mv": float(np.min([branch["trim_range_mv"] for _, branch in branches])),
             "vtc_unbracketed_codes": int(sum(branch["unbracketed_codes"] for _, branch in branches)),
             "dfe_range_ps": float(np.min(shifts_ps[:, -1] - shifts_ps[:, 0])),
             "dfe_min_step_ps": float(np.min(np.diff(shifts_ps, axis=1)))}
    for code in range(DFE_CODES):
        worst[f"dfe_shift_ps_{code}"] = float(np.min(shifts_ps[:, code]))
    for level in (-60, 0, 60):
        gaps = [np.interp(level, branch["curve_mv"], branch["curve_ps"]) for _, branch in branches]
        worst[f"vtc_gap_ps_{'m' if level < 0 else 'p'}{abs(level)}"] = float(np.mean(gaps))
    if all("fine_fill_error_ps" in branch for _, branch in branches):
        worst["fine_fill_error_ps"] = float(max(branch["fine_fill_error_ps"] for _, branch in branches))
    return worst


# fine and placement decks at the trained codes

def moved_threshold(branch, base_mv, shift_ps):
    """Where a branch's threshold at base_mv moves when its gap gains shift_ps: the code-16
    curve moved along the input so that it crosses zero at base_mv."""
    curve_mv, curve_ps = np.array(branch["curve_mv"]), np.array(branch["curve_ps"])
    return float(base_mv + np.interp(-shift_ps, curve_ps, curve_mv) - np.interp(0.0, curve_ps, curve_mv))


def trim_threshold(converter, branch_index, trim):
    base = converter["branches"][branch_index]["threshold_mv"][trim]
    if base is None or not np.isfinite(base):
        raise MeasurementError(f"branch {branch_index}: trim code {trim} has no threshold to start from")
    return base


def fine_estimates(converter, trim):
    """Estimated thresholds (mV) of both branches at trim, DFE code 0 and every fine value,
    from the converter's table entry."""
    estimates = {}
    for branch_index, branch in enumerate(converter["branches"]):
        base = trim_threshold(converter, branch_index, trim)
        for value in FINE_VALUES:
            estimates[(trim, 0, branch_index, value)] = moved_threshold(branch, base,
                                                                        branch["fine_shift_ps"][value + FINE_LIMIT])
    return estimates


def placement_estimates(converter, trim, dfe, fine):
    """Estimated threshold (mV) of each branch at trim and its own DFE code and fine value,
    from the converter's table entry."""
    estimates = {}
    for branch_index, branch in enumerate(converter["branches"]):
        base = trim_threshold(converter, branch_index, trim)
        shift = branch["dfe_shift_ps"][dfe[branch_index]] + branch["fine_shift_ps"][fine[branch_index] + FINE_LIMIT]
        estimates[(trim, dfe[branch_index], branch_index, fine[branch_index])] = moved_threshold(branch, base, shift)
    return estimates


def fine_figures(thresholds):
    """Largest step between adjacent fine values (mV), steps that do not raise the
    threshold (a positive value raises it), and the smaller reach from value 0 each way,
    over one branch's thresholds at the 31 values; nan where a value has no threshold."""
    values = np.asarray(thresholds, dtype=float)
    if len(values) != len(FINE_VALUES):
        raise MeasurementError(f"{len(values)} fine thresholds, not {len(FINE_VALUES)}")
    if not np.all(np.isfinite(values)):
        return {"max_step_mv": float("nan"), "reversals": float("nan"), "range_mv": float("nan")}
    steps = np.diff(values)
    zero = values[FINE_LIMIT]
    return {"max_step_mv": float(np.max(np.abs(steps))),
            "reversals": int(np.count_nonzero(steps <= 0)),
            "range_mv": float(min(values[-1] - zero, zero - values[0]))}


def fine_deck(session, index, converter, trim, offsets=FINE_OFFSETS_MV):
    """Slice index's thresholds at every fine value of both branches, at its trained trim and
    DFE code 0, found directly about the table's estimates, with their fine figures."""
    kept, _, retried = bracketed_deck(session, index, paired_schedule(fine_estimates(converter, trim), offsets),
                                      f"fine{index}")
    found = case_thresholds(kept)
    branches = []
    for branch in range(BRANCHES):
        thresholds = [found.get((trim, 0, branch, value), float("nan")) for value in FINE_VALUES]
        branches.append(dict(fine_figures(thresholds), fine_thresholds_mv=thresholds))
    return {"trim": trim, "branches": branches, "retried_cases": retried}


def placement_deck(session, index, estimates, name):
    """Each branch's threshold at its own codes, found directly at 1 ps about estimates
    ({(trim, DFE code, branch, fine value): mV}, one case a branch at one trim), and the
    slice's midpoint."""
    cases = sorted(estimates, key=lambda case: case[2])
    if [case[2] for case in cases] != list(range(BRANCHES)) or cases[0][0] != cases[1][0]:
        raise ValueError(f"placement cases {cases} are not one a branch at one trim")
    kept, _, retried = bracketed_deck(session, index, paired_schedule(estimates, BRANCH_OFFSETS_MV), name,
                                      steps=PLACEMENT_STEPS)
    found = case_thresholds(kept)
    placed = [found.get(case, float("nan")) for case in cases]
    return {"trim": cases[0][0], "dfe": [case[1] for case in cases], "fine": [case[3] for case in cases],
            "placed_mv": placed, "midpoint_mv": float(np.mean(placed)), "retried_cases": retried}


def table_placement(session, index, converter, trim, dfe, fine, name):
    """The placement deck about the table's estimates of the codes."""
    return placement_deck(session, index, placement_estimates(converter, trim, dfe, fine), name)


def branch_deck(session, index, converter, trim, dfe, fine):
    """The fine deck and the placement deck of one slice at the given codes, one after the
    other."""
    result = fine_deck(session, index, converter, trim)
    placement = table_placement(session, index, converter, trim, dfe, fine, f"placed{index}")
    result.update({key: placement[key] for key in ("dfe", "fine", "placed_mv", "midpoint_mv")})
    result["retried_cases"] += placement["retried_cases"]
    return result


def trained_decks(session, table, trims, dfe, fines, fine_rows=True):
    """The fine decks (where fine_rows) and the placement decks of the four slices at the
    trained codes, all on the session's workers: ([4] fine results, or None without
    fine_rows; [4] placement results), a slice that gave nothing None."""
    converters = table["converters"]
    jobs = []
    if fine_rows:
        jobs += [(measured, (fine_deck, session, index, converter, trims[index]))
                 for index, converter in enumerate(converters)]
    jobs += [(measured, (table_placement, session, index, converter, trims[index], tuple(dfe), tuple(fines[index]),
                         f"first{index}")) for index, converter in enumerate(converters)]
    results = session.parallel(jobs)
    return (results[:len(converters)] if fine_rows else None), results[-len(converters):]


def fine_worst(results):
    """Each branch's fine step and range, and the largest step, least range and every
    reversal of the eight branches where all four slices gave every value."""
    figures = {}
    for index, result in enumerate(results):
        if result is None:
            continue
        for branch, values in enumerate(result["branches"]):
            for key, name in (("max_step_mv", "fine_max_step_mv"), ("range_mv", "fine_range_mv")):
                if np.isfinite(values[key]):
                    figures[f"{name}_{index}_{branch}"] = values[key]
        figures[f"fine_retried_cases_{index}"] = result["retried_cases"]
    if len(results) != 4 or any(result is None for result in results):
        return figures
    branches = [branch for result in results for branch in result["branches"]]
    if all(np.isfinite(branch["max_step_mv"]) for branch in branches):
        figures["fine_max_step_mv"] = float(max(branch["max_step_mv"] for branch in branches))
        figures["fine_min_range_mv"] = float(min(branch["range_mv"] for branch in branches))
        figures["fine_reversals"] = int(sum(branch["reversals"] for branch in branches))
    return figures


def placement_worst(results, tag=""):
    """Each branch's placed threshold and each slice's midpoint (placed{tag}_mv_k_b,
    dfe_skew{tag}_mv_k), the worst midpoint where all four slices gave theirs, and the
    placed block of the corner table then (else None)."""
    figures = {}
    for index, result in enumerate(results):
        if result is None:
            continue
        for branch, value in enumerate(result["placed_mv"]):
            if np.isfinite(value):
                figures[f"placed{tag}_mv_{index}_{branch}"] = value
        if np.isfinite(result["midpoint_mv"]):
            figures[f"dfe_skew{tag}_mv_{index}"] = result["midpoint_mv"]
        figures[f"placement{tag}_retried_cases_{index}"] = result["retried_cases"]
    if len(results) != 4 or any(result is None or not np.isfinite(result["midpoint_mv"]) for result in results):
        return figures, None
    figures[f"dfe_skew{tag}_mv"] = float(max(abs(result["midpoint_mv"]) for result in results))
    placed = {"trims": [result["trim"] for result in results],
              "dfe": results[0]["dfe"],
              "fine": [result["fine"] for result in results],
              "thresholds_mv": [list(result["placed_mv"]) for result in results]}
    return figures, placed


# moves from the placed thresholds

def fine_step_mv(thresholds, trained, span=STEP_SPAN):
    """mV a fine step of one branch about its trained value: the slope of a line through the
    branch's thresholds (the 31 values at DFE code 0) within span values of it, the window
    kept inside the range."""
    if len(thresholds) != len(FINE_VALUES):
        raise MeasurementError(f"{len(thresholds)} fine thresholds, not {len(FINE_VALUES)}")
    low = min(max(trained - span, -FINE_LIMIT), FINE_LIMIT - 2 * span)
    values = np.arange(low, low + 2 * span + 1)
    levels = np.array([thresholds[value + FINE_LIMIT] for value in values], dtype=float)
    known = np.isfinite(levels)
    if np.count_nonzero(known) < 2:
        raise MeasurementError(f"fewer than two fine thresholds within {span} values of {trained}")
    step = float(np.polyfit(values[known], levels[known], 1)[0])
    if not step > 0:
        raise MeasurementError(f"the fine values about {trained} move the threshold by {step:.3g} mV a step")
    return step


def corrected_move(placed_mv, target_mv, step_mv, trained, move):
    """One branch's move from its threshold measured at its placed codes: the move that the
    sequencer applied, plus the whole fine steps of step_mv that bring placed_mv nearest
    target_mv, within the move register; the fine value that the sequencer makes of it,
    clipped to -15..15 with the saturation flag, and the threshold expected there."""
    if not (np.isfinite(placed_mv) and np.isfinite(target_mv)):
        raise MeasurementError(f"no placed threshold ({placed_mv}) or target ({target_mv})")
    # a saturated move is counted from where it left the fine value, not from the move itself
    placed_fine = int(np.clip(trained + move, -FINE_LIMIT, FINE_LIMIT))
    steps = int(np.floor((target_mv - placed_mv) / step_mv + 0.5))
    new = int(np.clip(placed_fine - trained + steps, *MOVE_LIMITS))
    fine = int(np.clip(trained + new, -FINE_LIMIT, FINE_LIMIT))
    return {"move": new, "fine": fine, "saturated": fine != trained + new, "steps": steps, "step_mv": step_mv,
            "expected_mv": float(placed_mv + (fine - placed_fine) * step_mv)}


def corrected_moves(placements, targets, fine_thresholds, trained, moves):
    """Each slice's and branch's corrected move ([4][2] of corrected_move's results) from
    the placement decks at the trained codes, the targets (mV), each branch's fine
    thresholds at DFE code 0 ([4][2][31]), and the trained fine values and moves."""
    rows = []
    for index, placement in enumerate(placements):
        row = []
        for branch in range(BRANCHES):
            trained_value, move = trained[index][branch], moves[index][branch]
            if placement["fine"][branch] != int(np.clip(trained_value + move, -FINE_LIMIT, FINE_LIMIT)):
                raise MeasurementError(f"slice {index} branch {branch}: placed at fine value "
                                       f"{placement['fine'][branch]}, not at {trained_value} moved by {move}")
            step = fine_step_mv(fine_thresholds[index][branch], trained_value)
            row.append(corrected_move(placement["placed_mv"][branch], targets[index][branch], step, trained_value,
                                      move))
        rows.append(row)
    return rows


def final_estimates(placement, corrections):
    """Estimates for the placement deck at the corrected codes: each branch's threshold
    found at its first codes, moved by its fine steps."""
    trim, dfe = placement["trim"], placement["dfe"]
    return {(trim, dfe[branch], branch, correction["fine"]): correction["expected_mv"]
            for branch, correction in enumerate(corrections)}


def final_decks(session, first, corrections):
    """The placement decks of the four slices at the corrected codes, on the session's
    workers; a slice that gave nothing None."""
    return session.parallel([(measured, (placement_deck, session, index, final_estimates(placement, row),
                                         f"placed{index}"))
                             for index, (placement, row) in enumerate(zip(first, corrections))])
