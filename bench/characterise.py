"""Measurements of the blocks and of the lane, as figures for signoff."""

import re
import sys

import numpy as np

import spicerun
from maywake import UI, prbs, waveform

EDGE = 20e-12
SWING = 0.7


class MeasurementError(RuntimeError):
    pass


PULSE_STARTS = {"v": 1e-9, "a1": 3.5e-9, "a2": 6e-9}
PULSE_STOP = 8.5e-9
PULSE_STEP = 0.25e-12
PULSE_BEFORE = 50e-12
PULSE_AFTER = 2.4e-9
PULSE_COLUMNS = {"v": "victim_mv", "a1": "aggressor1_mv", "a2": "aggressor2_mv"}
# Two more victim bits, a quarter and three quarters of a UI off the grid of the first,
# put switched samples on both edges of the pulse, so that the aperture and the hold gain
# do not trade against each other. Only the aperture fit reads them.
PULSE_FIT_LAUNCHES = ((PULSE_STOP, 0.25), (PULSE_STOP + 0.6e-9, 0.75))
PULSE_FIT_STOP = PULSE_STOP + 1.2e-9
PULSE_PHASES_FROM = 200e-12
# switched samples are fitted from here on, once the phases and the supply have settled
PULSE_FIT_FROM = 0.8e-9
# a switched track-and-hold's node is read this long after its phase crosses half the supply
HELD_READ = 5e-12
APERTURE_SEARCH_PS = np.arange(-6.0, 6.0001, 0.05)

# Largest internal step of the slice and loop decks, which time edges of the same converters
# against each other and hold within 0.25 ps at 2 ps. The decks through the channel and the
# clock path keep tran 1p, because at 3 ps their sampling phases moved by 2.5 ps.
MAX_STEP = {"slice": 2e-12, "dfe_loop": 2e-12}
# a slice deck whose step falls too small at 2 ps is repeated at 1 ps, as the lane deck is
# (the skew deck of slice 0 at 18 Gb/s and tt stopped 15 ps after a phase edge at 2 ps)
SLICE_STEPS = (MAX_STEP["slice"], 1e-12)


def pulse_phase_sources(ui=UI):
    """The lane's four phases, one UI apart, each tracking for 2 UI of every 4."""
    return "".join(clock_source(f"vph{k}", f"phsrc{k}", PULSE_PHASES_FROM + k * ui, 2 * ui - 15e-12, 4 * ui)
                   + clock_source(f"vphb{k}", f"phbsrc{k}", PULSE_PHASES_FROM + k * ui, 2 * ui - 15e-12, 4 * ui,
                                  inverted=True)
                   for k in range(4))


def pulse_stimulus(ui=UI):
    """One bit on each line, and the victim's two fit bits from a source in series."""
    sources = []
    for line, start in PULSE_STARTS.items():
        points = prbs.pwl([1, 0], ui, EDGE, 0.0, SWING, start=start)
        tail = "fit_v" if line == "v" else "0"
        sources.append(f"vsrc_{line} src_{line} {tail} {prbs.pwl_text(points)}")
    points = [(0.0, 0.0)]
    for at, fraction in PULSE_FIT_LAUNCHES:
        bit = prbs.pwl([1, 0], ui, EDGE, 0.0, SWING, start=at + fraction * ui)
        points += [point for point in bit if point[0] > points[-1][0]]
    sources.append(f"vfit fit_v 0 {prbs.pwl_text(points)}")
    return "\n".join(sources) + f"\n.csparam tstop={PULSE_FIT_STOP:.6e}\n"


def pulse_response(session):
    """Held node for one bit on the victim and on each aggressor: the shape from a
    track-and-hold held in track, moved by the aperture that the lane's four switching
    track-and-holds show against it on a copy of the same pad."""
    placements = [("xth", "track_hold", "xlane.xth0"), ("xvtc", "vtc", "xlane.xvtc0")]
    placements += [(f"xth{k}", "track_hold", f"xlane.xth{k}") for k in range(4)]
    placements += [(f"xvtc{k}", "vtc", f"xlane.xvtc{k}") for k in range(4)]
    _, folder = session.deck("pulse.sp", files={"stimulus.spice": pulse_stimulus(session.ui),
                                                "phases.spice": pulse_phase_sources(session.ui)},
                             placements=placements)
    names = ["held", "tfar_v"] + [f"held{k}" for k in range(4)] + [f"ph{k}" for k in range(4)]
    time, columns = waveform.read_wrdata(folder / "pulse.txt", names)
    threshold = spicerun_vdd(folder) / 2
    fits = [aperture_fit(time, columns["held"], switched_samples(time, columns[f"ph{k}"], columns[f"held{k}"],
                                                                 threshold))
            for k in range(4)]
    aperture = float(np.mean([fit["aperture_ps"] for fit in fits])) * 1e-12
    table = pulse_table(time, columns["held"], PULSE_STARTS, aperture)
    table["aperture_ps"] = [fit["aperture_ps"] for fit in fits]
    table["hold_gain"] = [fit["gain"] for fit in fits]
    table["fit_rms_mv"] = [fit["rms_mv"] for fit in fits]
    return table


def switched_samples(time, phase, held, threshold):
    """(time of the phase's falling edge, held node HELD_READ later) for every sample of
    one switched track-and-hold from PULSE_FIT_FROM on."""
    falls = waveform.crossings(time, phase, threshold, rising=False)
    falls = falls[(falls > PULSE_FIT_FROM) & (falls + HELD_READ < time[-1])]
    return falls, np.interp(falls + HELD_READ, time, held)


def aperture_fit(time, held, samples):
    """Time shift a, gain g and pedestal c that best fit the switched samples to the tracked
    node, sample = c + g * tracked(t - a); a is positive where the switch stops tracking
    before its phase crosses half the supply."""
    falls, values = (np.asarray(item, dtype=float) for item in samples)
    if len(falls) < 12:
        raise MeasurementError(f"{len(falls)} switched samples to fit the aperture")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(falls)):
        raise MeasurementError("a switched sample is not a number")
    best = None
    for shift in APERTURE_SEARCH_PS:
        tracked = np.interp(falls - shift * 1e-12, time, held)
        basis = np.column_stack([np.ones(len(falls)), tracked])
        (pedestal, gain), *_ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sqrt(np.mean((values - basis @ [pedestal, gain]) ** 2)))
        if best is None or residual < best[2]:
            best = (float(shift), float(gain), residual)
    if best[0] in (APERTURE_SEARCH_PS[0], APERTURE_SEARCH_PS[-1]) or not 0.5 < best[1] < 2.0:
        raise MeasurementError("the switched samples do not follow the tracked pulse")
    return {"aperture_ps": best[0], "gain": best[1], "rms_mv": best[2] * 1e3}


def pulse_table(time, held, starts, aperture=0.0):
    """The held node after each launch on a 0.25 ps grid, less its value 50 ps before,
    read aperture earlier, where a switched track-and-hold takes its sample."""
    count = int(round((PULSE_AFTER + PULSE_BEFORE) / PULSE_STEP)) + 1
    offsets = -PULSE_BEFORE + PULSE_STEP * np.arange(count)
    table = {"start_ps": -PULSE_BEFORE * 1e12, "step_ps": PULSE_STEP * 1e12}
    for line, column in PULSE_COLUMNS.items():
        grid = starts[line] + offsets - aperture
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise MeasurementError(f"the waveform does not cover the response to {line}")
        values = np.interp(grid, time, held)
        table[column] = ((values - values[0]) * 1e3).tolist()
    if max(table["victim_mv"]) <= 10.0:
        raise MeasurementError(f"victim pulse of {max(table['victim_mv']):.1f} mV: nothing came through")
    table["aperture_shift_ps"] = aperture * 1e12
    return table


def picoseconds(value):
    """A time as the decks write it, in ps rounded to 1e-6 ps (110p, 96.111111p)."""
    return f"{round(value * 1e12, 6):.12g}p"


def clock_source(name, node, delay, width, period, inverted=False):
    """A clock source with 15 ps edges; delay and period are deck text or times in s."""
    levels = "{vdd} 0" if inverted else "0 {vdd}"
    delay, period = (value if isinstance(value, str) else picoseconds(value) for value in (delay, period))
    return f"{name} {node} 0 pulse({levels} {delay} 15p 15p {picoseconds(width)} {period})\n"


SLICE_PHASES = (("vph", "phsrc", "0", False), ("vphb", "phbsrc", "0", True))
LOOP_PHASES = (("vpha", "pha_src", "0", False), ("vphba", "phba_src", "0", True),
               ("vphb", "phb_src", "{spacing}", False), ("vphbb", "phbb_src", "{spacing}", True))


def phase_sources(ui, sources=SLICE_PHASES):
    """Quarter-rate phase sources, each (name, node, delay, inverted)."""
    return "".join(clock_source(name, node, delay, 2 * ui - 15e-12, 4 * ui, inverted)
                   for name, node, delay, inverted in sources)


def word_clock_source(ui):
    return clock_source("vck", "ck1gsrc", "0", 8 * ui - 15e-12, 16 * ui)


def strobe_clock_sources(ui):
    """The deskew deck's strobe: tper, and both legs from 40 ps with {tper} as period."""
    return (f".param tper={picoseconds(2 * ui)}\n"
            + clock_source("vclk_p", "src_p", "40p", ui - 15e-12, "{tper}")
            + clock_source("vclk_n", "src_n", "40p", ui - 15e-12, "{tper}", inverted=True))


def code_bits(name, code, width):
    return [(f"{name}{width - 1 - index}", (code >> (width - 1 - index)) & 1) for index in range(width)]


RELEASED = 0.35
STATIC_PREAMBLE = 0.5e-9
# released strobe legs rest 20 mV apart at the driver, so that the receiver's output is
# defined before the preamble
STROBE_BIAS = 0.01
TOGGLE_PREAMBLE = 8


def strobe_sources(bits, data_start, ui=UI):
    """The strobe released (both legs at V_TT) until a static preamble (p low, n high) in
    which the gate opens, then TOGGLE_PREAMBLE cycles of toggling before the first bit,
    edge-aligned with dq at the driver; en from the start."""
    toggle_start = data_start - TOGGLE_PREAMBLE * 2 * ui
    drive_at = toggle_start - STATIC_PREAMBLE
    gate_open = drive_at + STATIC_PREAMBLE / 2
    count = bits + 2 * TOGGLE_PREAMBLE + 4
    toggles = [index % 2 == 0 for index in range(count)]
    leg_p = prbs.released_pwl(toggles, ui, EDGE, 0.0, SWING, toggle_start,
                              RELEASED - STROBE_BIAS, drive_at, 0.0)
    leg_n = prbs.released_pwl([not t for t in toggles], ui, EDGE, 0.0, SWING, toggle_start,
                              RELEASED + STROBE_BIAS, drive_at, SWING)
    return [f"vsrc_p src_p 0 {prbs.pwl_text(leg_p)}",
            f"vsrc_n src_n 0 {prbs.pwl_text(leg_n)}",
            "ven en_src 0 pwl(0 0 150p 0 170p {vdd})",
            f"vgate gate_src 0 pwl(0 0 {gate_open:.4e} 0 {gate_open + EDGE:.4e} {{vdd}})"]


def spicerun_vdd(folder):
    for line in (folder / "header.spice").read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise MeasurementError("no vdd in the header")


PERIOD = 4 * UI
# the decks ramp vdd from zero over 100 ps; clock edges before the end are not counted
SUPPLY_RAMP = 120e-12
CURVE_MV = list(range(-80, 81, 10))
SLICE_CELLS = (("th", "track_hold"), ("vtc", "vtc"), ("dfe", "dfe_delay"), ("pd", "phase_detector"),
               ("des", "deserializer"))


# trim codes held at 0 mV in the slice deck; with the curve they set the line along which
# the direct deck places each code's levels
ANCHOR_CODES = (8, 24)

# Times before the buffered phase's fall at which dq steps between -MOTION_MV and
# +MOTION_MV inside an evaluation's own track phase. The held node has settled 5 ps after the
# fall, but the converter's gap still shifts by up to about 2 % of a step made 30 to 90 ps
# before it.
MOTION_BEFORE = (30e-12, 50e-12, 70e-12, 90e-12)
MOTION_MV = 30
# the phase drivers' delay, which places the steps against the buffered phase
DRIVER_DELAY = 6.5e-12


def slice_schedule():
    """Evaluations of the slice deck: (dq level in mV, trim, dfe code, prev)."""
    schedule = [(level, 16, 0, 0) for level in CURVE_MV]
    schedule += [(0, code, 0, 0) for code in ANCHOR_CODES]
    schedule += [(0, 16, code, prev) for code in range(8) for prev in (0, 1)]
    # the same steps settled in the hold before, as references that follow the same levels
    schedule += [(-MOTION_MV, 16, 0, 0), (MOTION_MV, 16, 0, 0), (-MOTION_MV, 16, 0, 0)]
    schedule += [(sign * MOTION_MV, 16, 0, 0) for _ in MOTION_BEFORE for sign in (1, -1)]
    return schedule


def slice_moves():
    """For each evaluation of slice_schedule, the time before the phase's fall at which dq
    steps to its level, or None where it settles in the hold before."""
    moving = [before for before in MOTION_BEFORE for _ in (1, -1)]
    return [None] * (len(slice_schedule()) - len(moving)) + moving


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


def staircase(values, change_at, edge, first_period=1, period=PERIOD):
    """PWL points that take values[e] from period first_period + e on, changed at change_at."""
    points = [(0.0, values[0])]
    level = values[0]
    for index, value in enumerate(values):
        if value != level:
            start = (first_period + index) * period + change_at - period
            points += [(start, level), (start + edge, value)]
            level = value
    return points


def slice_stimulus(schedule, ui=UI, moves=None, step=MAX_STEP["slice"]):
    period = 4 * ui
    lines = []
    levels = [0.35 + level * 1e-3 for level, _, _, _ in schedule]
    # dq moves 150 ps into the period, inside the hold (from 2 UI, 111 ps at 18 Gb/s) and
    # before the evaluation's own track phase, unless moves places the step in the track
    lines.append(f"vdq dqsrc 0 {prbs.pwl_text(dq_points(levels, moves or [None] * len(schedule), ui))}")
    for width, name, column, change_at in ((5, "trim", 1, TRIM_CHANGE), (3, "dfe", 2, LOGIC_CHANGE)):
        for bit in range(width):
            values = [(entry[column] >> bit) & 1 for entry in schedule]
            lines.append(f"vset_{name}{bit} {name}{bit} 0 {logic_pwl(values, period, change_at)}")
    lines.append(f"vprev prevsrc 0 {logic_pwl([entry[3] for entry in schedule], period)}")
    stop = (len(schedule) + 2) * period
    lines.append(f".csparam tstop={stop:.6e}")
    lines.append(f".csparam tmax={step:.6e}")
    return "\n".join(lines) + "\n"


# Control levels change this long into the period before their evaluation, early in the
# converter's reset phase.
LOGIC_CHANGE = 20e-12
# The trim changes later, once the converter has sampled its reference (the window opens as
# the phase falls and closes five inverters later): a trim that moves while the reference is
# being sampled leaves part of the old code on it, and the first evaluation at a new code
# then read up to 1.5 ps of gap away from the next at ss_cold.
TRIM_CHANGE = 80e-12


def logic_pwl(values, period=PERIOD, change_at=LOGIC_CHANGE):
    """A control level per evaluation, changed change_at into the period before it."""
    points = staircase([float(value) for value in values], period + change_at, EDGE, period=period)
    return prbs.pwl_text([(time, "{vdd}" if value else "0") for time, value in points])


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


def slice_tables(session, index):
    """Transfer curve, DFE shifts and latest edge of slice index, then each trim code's
    threshold measured directly, with the lane's draw on that slice's cells."""
    schedule = slice_schedule()
    gaps, latest = slice_deck(session, index, schedule, f"slice{index}", slice_moves())
    figures = slice_figures(schedule, gaps, latest)
    direct = direct_thresholds(session, index, direct_estimates(figures))
    figures.update({key: value for key, value in direct.items() if key != "latest_edge_ps"})
    figures["latest_edge_ps"] = float(max(figures["latest_edge_ps"], direct["latest_edge_ps"]))
    return figures


# The sampled reference settles over a few evaluations after the supply ramp, so each slice
# deck repeats its first evaluation this many times ahead of the schedule and drops them.
WARM_UP = 3


def slice_deck(session, index, schedule, name, moves=None):
    """Gaps and latest edges (s) of slice index's evaluations of schedule, one slice deck
    with the lane's draw on that slice's cells."""
    placements = [(f"x{cell}", subckt, f"xlane.x{cell}{index}") for cell, subckt in SLICE_CELLS]
    held = [schedule[0]] * WARM_UP + list(schedule)
    moves = None if moves is None else [None] * WARM_UP + list(moves)
    for step in SLICE_STEPS:
        files = {"stimulus.spice": slice_stimulus(held, session.ui, moves, step),
                 "phases.spice": phase_sources(session.ui), "word_clock.spice": word_clock_source(session.ui)}
        try:
            _, folder = session.deck("slice.sp", name=name, files=files, placements=placements)
            break
        except spicerun.SimulationError as error:
            if step == SLICE_STEPS[-1] or "timestep too small" not in str(error).lower():
                raise
    time, columns = waveform.read_wrdata(folder / "slice.txt", ["phb", "dh", "dl", "q"])
    threshold = float(spicerun_vdd(folder)) / 2
    gaps, latest = evaluation_edges(time, columns["phb"], columns["dh"], columns["dl"], len(held), threshold,
                                    period=4 * session.ui)
    return gaps[WARM_UP:], latest[WARM_UP:]


def slice_figures(schedule, gaps, latest):
    """Gain, curve and threshold at code 16, the anchor codes' thresholds, DFE shifts and
    latest edge from the gaps and latest edges (s) of slice_schedule's evaluations."""
    curves = len(CURVE_MV)
    anchors = len(ANCHOR_CODES)
    moving = 2 * len(MOTION_BEFORE)
    if len(gaps) != len(schedule) or len(latest) != len(schedule) or len(schedule) != curves + anchors + 19 + moving:
        raise MeasurementError(f"{len(gaps)} gaps for {len(schedule)} evaluations")
    gaps = np.asarray(gaps, dtype=float)
    curve_gaps = gaps[:curves]
    anchor_gaps = gaps[curves:curves + anchors]
    shift_gaps = gaps[curves + anchors:curves + anchors + 16].reshape(8, 2)
    settled_gaps = gaps[curves + anchors + 17:curves + anchors + 19]
    moving_gaps = gaps[curves + anchors + 19:].reshape(len(MOTION_BEFORE), 2)
    levels = np.array(CURVE_MV, dtype=float)
    central = np.abs(levels) <= 30
    if not np.all(np.isfinite(curve_gaps[central])):
        raise MeasurementError("the transfer curve misses edges within +-30 mV")
    # a level with no decision within the hold is counted; the curve is what remains
    undecided = int(np.count_nonzero(~np.isfinite(curve_gaps) & (np.abs(levels) <= 60)))
    present = np.isfinite(curve_gaps)
    levels, curve_gaps = levels[present], curve_gaps[present]
    inner = np.abs(levels) <= 60
    if np.any(np.diff(curve_gaps) <= 0):
        raise MeasurementError("the transfer curve is not monotonic")
    if not np.all(np.isfinite(shift_gaps)):
        raise MeasurementError("a DFE code gave no decision")
    gain = np.polyfit(levels[inner], curve_gaps[inner], 1)[0]

    # an anchor code's threshold as if the code moved the whole curve in time, which is
    # close enough to place the direct deck's levels
    at_zero = float(np.interp(0.0, levels, curve_gaps))
    anchor_mv = [float(np.interp(at_zero - gap, curve_gaps, levels, left=np.nan, right=np.nan))
                 if np.isfinite(gap) else float("nan") for gap in anchor_gaps]
    own = float(np.interp(0.0, curve_gaps, levels, left=np.nan, right=np.nan))
    dfe_shift = (shift_gaps[:, 0] - shift_gaps[:, 1]) / 2
    motion = motion_fractions(settled_gaps, moving_gaps, levels, curve_gaps)
    return {"gain_ps_per_mv": gain * 1e12,
            "undecided_levels": undecided,
            "latest_edge_ps": float(np.nanmax(latest)) * 1e12,
            "curve_mv": levels.tolist(),
            "curve_ps": (curve_gaps * 1e12).tolist(),
            "curve_threshold_mv": own,
            "anchor_threshold_mv": dict(zip(ANCHOR_CODES, anchor_mv)),
            "dfe_shift_ps": (dfe_shift * 1e12).tolist(),
            "motion_before_ps": [before * 1e12 for before in MOTION_BEFORE],
            "motion_fraction": motion}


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


# trim steps are held within this band about zero, where most converters train
TRIM_BAND_MV = 30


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


# Held levels of the direct deck lie this far either side of a code's estimate. A capacitor
# trim puts the thresholds close to a straight line in the code, and a code the line
# misses is held again.
DIRECT_SPAN_MV = 4.0


def direct_estimates(figures):
    """Each code's estimated threshold (mV): a straight line through the code-16 curve's own
    threshold and the anchor codes' thresholds."""
    points = [(16, figures["curve_threshold_mv"])] + list(figures["anchor_threshold_mv"].items())
    points = [(int(code), value) for code, value in points if np.isfinite(value)]
    if len(points) < 2 or points[0][0] != 16:
        raise MeasurementError("the slice deck gave too few thresholds to place the direct deck's levels")
    codes, values = np.array(points, dtype=float).T
    step = np.polyfit(codes, values, 1)[0]
    return [float(points[0][1] + step * (code - 16)) for code in range(32)]


def direct_schedule(estimates, span_mv=DIRECT_SPAN_MV):
    """Evaluations of the direct deck: each code at two levels, span_mv either side of its
    estimate."""
    return [(estimate + offset, code, 0, 0) for code, estimate in enumerate(estimates)
            for offset in (-span_mv, span_mv)]


def direct_thresholds(session, index, estimates):
    """Each trim code's threshold on slice index, found where the gap over held levels about
    its estimate crosses zero, with the lane's draw on that slice's cells. A code whose
    levels miss its threshold is held again about the crossing that its own gaps point to."""
    schedule = direct_schedule(estimates)
    schedule, gaps, latest, retried = bracketed_deck(session, index, schedule, f"direct{index}")
    figures = direct_figures(schedule, gaps)
    figures["retried_codes"] = retried
    figures["latest_edge_ps"] = float(np.nanmax(latest)) * 1e12
    return figures


def bracketed_deck(session, index, schedule, name, rounds=None):
    """The slice deck of schedule, then up to rounds more decks for the cases (trim, dfe
    code, prev) whose gaps do not yet cross zero, each aimed by every gap of the case so far;
    the schedule, gaps and latest edges (s) kept (a held case keeps its latest deck's
    levels only), and the number of cases held again."""
    rounds = RETRY_ROUNDS if rounds is None else rounds
    gaps, latest = slice_deck(session, index, schedule, name)
    kept = list(zip(schedule, gaps, latest))
    seen = list(kept)
    held = set()
    for round_index in range(rounds):
        found = case_thresholds([row[0] for row in kept], np.array([row[1] for row in kept]))
        missed = [case for case, value in found.items() if not np.isfinite(value)]
        retry = direct_retry([row[0] for row in seen], np.array([row[1] for row in seen]), missed) if missed else []
        if not retry:
            break
        suffix = "_retry" if round_index == 0 else f"_retry{round_index + 1}"
        retry_gaps, retry_latest = slice_deck(session, index, retry, f"{name}{suffix}")
        again = {tuple(entry[1:]) for entry in retry}
        held |= again
        kept = [row for row in kept if tuple(row[0][1:]) not in again] + list(zip(retry, retry_gaps, retry_latest))
        seen += list(zip(retry, retry_gaps, retry_latest))
    return ([entry for entry, _, _ in kept], np.array([gap for _, gap, _ in kept]),
            np.array([late for _, _, late in kept]), len(held))


# A case held again whose levels still miss its crossing (a gain of a fraction of a
# picosecond a millivolt at the far trim codes at ss_cold) is held once more.
RETRY_ROUNDS = 2


# Gaps of one deck at a 2 ps step hold within this, so a smaller dip between adjacent levels
# is taken as flat, not as a fold of the transfer.
GAP_RESOLUTION = 0.25e-12

# half the span of the levels about a missed code's new estimate
RETRY_SPAN_MV = 4.0


def direct_retry(schedule, gaps, cases):
    """Three levels for each of cases (trim, dfe code, prev) about the level where a line
    through its two outermost gaps on the threshold's side reaches zero."""
    retry = []
    for key in cases:
        rows = sorted((entry[0], gap) for entry, gap in zip(schedule, gaps)
                      if tuple(entry[1:]) == key and np.isfinite(gap))
        if len(rows) < 2:
            raise MeasurementError(f"case {key}: fewer than two decisions in the direct deck")
        (near, near_gap), (far, far_gap) = (rows[-2], rows[-1]) if rows[-1][1] < 0 else (rows[1], rows[0])
        if far == near:
            raise MeasurementError(f"case {key}: two decisions at one level")
        slope = (far_gap - near_gap) / (far - near)
        # where the transfer folds (far codes at ss_cold) no line points to a crossing, and
        # the case stays without a threshold
        if slope <= 0:
            continue
        centre = far - far_gap / slope
        retry += [(centre + offset,) + tuple(key) for offset in (-RETRY_SPAN_MV, 0.0, RETRY_SPAN_MV)]
    return retry


def case_thresholds(schedule, gaps):
    """Threshold (mV) of each case (trim, dfe code, prev) of schedule, where its gaps (s) over
    its levels cross zero, interpolated between the two levels that bracket it; nan for a
    case whose gaps do not change sign."""
    if len(gaps) != len(schedule):
        raise MeasurementError(f"{len(gaps)} gaps for {len(schedule)} evaluations")
    found = {}
    for case in sorted({tuple(entry[1:]) for entry in schedule}):
        rows = sorted((entry[0], gap) for entry, gap in zip(schedule, gaps) if tuple(entry[1:]) == case)
        levels = np.array([level for level, gap in rows if np.isfinite(gap)])
        values = np.array([gap for _, gap in rows if np.isfinite(gap)])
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


def direct_figures(schedule, gaps):
    """Thresholds (mV) of every trim code from the gaps (s) of direct_schedule's evaluations,
    nan for a code whose gaps do not change sign over its levels, and the trim figures of
    those thresholds."""
    found = case_thresholds(schedule, gaps)
    if sorted(found) != [(code, 0, 0) for code in range(32)]:
        raise MeasurementError(f"the direct deck holds {len(found)} cases, not the 32 trim codes")
    thresholds = [found[(code, 0, 0)] for code in range(32)]
    trim = trim_figures(thresholds)
    return {"trim_max_step_mv": trim["max_step_mv"],
            "trim_reversals": trim["reversals"],
            "trim_range_mv": trim["range_mv"],
            "unbracketed_codes": int(np.count_nonzero(~np.isfinite(thresholds))),
            "threshold_mv": thresholds}


# levels of the skew deck either side of each threshold's estimate
SKEW_SPAN_MV = 2.0


def skew_estimates(converter, trim, dfe_code):
    """Estimated thresholds (mV) of a converter at trim with DFE code 0 and dfe_code, after
    prev 0 and prev 1, from its table entry: the code's direct threshold, moved along the
    code-16 curve by the DFE shift."""
    base = converter["threshold_mv"][trim]
    if base is None or not np.isfinite(base):
        raise MeasurementError(f"trim code {trim} has no threshold to start from")
    curve_mv, curve_ps = np.array(converter["curve_mv"]), np.array(converter["curve_ps"])
    at_threshold = float(np.interp(0.0, curve_ps, curve_mv))
    estimates = {}
    for code in (0, dfe_code):
        shift = converter["dfe_shift_ps"][code]
        # after a 0 the gap grows by the shift, so the threshold falls
        for prev, sign in ((0, -1.0), (1, 1.0)):
            level = float(np.interp(sign * shift, curve_ps, curve_mv))
            estimates[(trim, code, prev)] = base + level - at_threshold
    return estimates


def skew_schedule(estimates, span_mv=SKEW_SPAN_MV):
    """Three levels about each case's estimate, for the skew deck."""
    return [(estimate + offset,) + tuple(case) for case, estimate in estimates.items()
            for offset in (-span_mv, 0.0, span_mv)]


def skew_figures(thresholds, trim, dfe_code):
    """Midpoints of the thresholds after prev 0 and prev 1 at DFE code 0 and at dfe_code,
    and the skew, the second midpoint less the first (mV)."""
    cases = [(trim, code, prev) for code in (0, dfe_code) for prev in (0, 1)]
    missing = [case for case in cases if not np.isfinite(thresholds.get(case, float("nan")))]
    if missing:
        raise MeasurementError(f"no threshold for {missing}")
    base = (thresholds[(trim, 0, 0)] + thresholds[(trim, 0, 1)]) / 2
    midpoint = (thresholds[(trim, dfe_code, 0)] + thresholds[(trim, dfe_code, 1)]) / 2
    return {"midpoint_0_mv": base, "midpoint_mv": midpoint, "skew_mv": midpoint - base,
            "after_0_mv": thresholds[(trim, dfe_code, 0)], "after_1_mv": thresholds[(trim, dfe_code, 1)],
            "after_0_code_0_mv": thresholds[(trim, 0, 0)], "after_1_code_0_mv": thresholds[(trim, 0, 1)]}


def dfe_skew(session, index, converter, trim, dfe_code):
    """Thresholds of slice index after prev 0 and prev 1 at DFE code 0 and at dfe_code, at
    its trained trim, each found directly, and their midpoints' skew."""
    schedule = skew_schedule(skew_estimates(converter, trim, dfe_code))
    schedule, gaps, _, _ = bracketed_deck(session, index, schedule, f"skew{index}")
    return skew_figures(case_thresholds(schedule, gaps), trim, dfe_code)


def skew_worst(results):
    """The skew of each slice, signed, and the thresholds behind it; the worst in magnitude
    only when every slice gave one."""
    figures = {}
    for index, result in enumerate(results):
        if result is None:
            continue
        figures[f"dfe_skew_mv_{index}"] = result["skew_mv"]
        for key in ("after_0_mv", "after_1_mv", "after_0_code_0_mv", "after_1_code_0_mv"):
            figures[f"dfe_skew_{key[:-3]}_mv_{index}"] = result[key]
    if results and all(result is not None for result in results):
        figures["dfe_skew_mv"] = float(max(abs(result["skew_mv"]) for result in results))
    return figures


def dfe_skew_figures(session, table, trims, dfe_code):
    """The skew of the DFE midpoint on the four slices at the trained codes, one short deck a
    slice, in parallel."""
    jobs = [(measured, (dfe_skew, session, index, converter, trims[index], dfe_code))
            for index, converter in enumerate(table["converters"])]
    return skew_worst(session.parallel(jobs))


def worst_of_slices(slices):
    """The worst of the four slices: least DFE range, step, VTC gain and trim range, latest
    edge, largest trim step, every undecided level and trim reversal, and the least shift of
    each DFE code. A figure that one slice did not give is nan."""
    shifts = np.array([table["dfe_shift_ps"] for table in slices])
    worst = {"vtc_undecided_levels": int(sum(table["undecided_levels"] for table in slices)),
             "vtc_latest_edge_ps": float(max(table["latest_edge_ps"] for table in slices)),
             "vtc_gain_ps_per_mv": float(min(table["gain_ps_per_mv"] for table in slices)),
             "vtc_trim_max_step_mv": float(np.max([table["trim_max_step_mv"] for table in slices])),
             "vtc_trim_reversals": float(np.sum([table["trim_reversals"] for table in slices])),
             "vtc_trim_range_mv": float(np.min([table["trim_range_mv"] for table in slices])),
             "vtc_unbracketed_codes": int(sum(table.get("unbracketed_codes", 0) for table in slices)),
             "dfe_range_ps": float(np.min(shifts[:, 7] - shifts[:, 0])),
             "dfe_min_step_ps": float(np.min(np.diff(shifts, axis=1)))}
    for code in range(8):
        worst[f"dfe_shift_ps_{code}"] = float(np.min(shifts[:, code]))
    for level in (-60, 0, 60):
        gaps = [np.interp(level, table["curve_mv"], table["curve_ps"]) for table in slices]
        worst[f"vtc_gap_ps_{'m' if level < 0 else 'p'}{abs(level)}"] = float(np.mean(gaps))
    return worst


STROBE_BITS = 48
# a phase pulse is at full width when its high time is within this fraction of half its period
FULL_WIDTH = 0.2


def strobe_path(session, deskew_code=0):
    """Sampling phases, insertion delay, duty and quadrature errors and settling of the
    strobe path, from the strobe at the driver through channel and strobe path."""
    ui = session.ui
    data_start = 2.0e-9
    toggle_start = data_start - TOGGLE_PREAMBLE * 2 * ui
    gate_open = toggle_start - STATIC_PREAMBLE / 2
    lines = strobe_sources(STROBE_BITS, data_start, ui)
    lines += [f"vset_{net} {net} 0 {{{'vdd' if bit else '0'}}}" for net, bit in code_bits("deskew", deskew_code, 6)]
    stop = data_start + STROBE_BITS * ui
    lines += [f".csparam tburst={data_start:.6e}", f".csparam tstop={stop:.6e}"]
    figures, folder = session.deck(
        "strobe_path.sp", name=f"strobe_path{deskew_code}", files={"stimulus.spice": "\n".join(lines) + "\n"},
        placements=[("xsrx", "strobe_receiver", "xlane.xsrx"), ("xdsk", "deskew_delay", "xlane.xdsk"),
                    ("xdiv", "phase_divider", "xlane.xdiv")] +
                   [(f"xth{index}", "track_hold", f"xlane.xth{index}") for index in range(4)])
    names = ["ph0", "ph1", "ph2", "ph3", "ck1g", "sclk_p", "dclk_p", "far_p", "far_n"]
    time, columns = waveform.read_wrdata(folder / "strobe.txt", names)
    threshold = float(spicerun_vdd(folder)) / 2
    cycles, settled_at, runts = settling(time, columns, threshold, gate_open, ui)
    # errors of the running phases: start-up pulses before the burst are left to settle_cycles
    settle = max(data_start, settled_at)
    result = phase_timing(time, columns, threshold, data_start, settle=settle, ui=ui)
    result.update(stage_delays(time, columns, threshold, toggle_start, settle=settle, ui=ui))
    result["settle_cycles"] = cycles
    result["phase_runts"] = runts
    if "strobe_path_uw" not in figures:
        raise MeasurementError("the strobe path deck printed no power")
    result["strobe_path_uw"] = figures["strobe_path_uw"]
    return result


def following_delay(starts, ends, limit):
    """Median time from each start to the first end after it, for ends within limit."""
    delays = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + limit)]
        if len(later):
            delays.append(later[0] - start)
    if not delays:
        raise MeasurementError("no edge follows")
    return float(np.median(delays))


def counted_delay(starts, ends, begin, settle, ui=UI):
    """Median delay from the n-th start after begin to the n-th end after begin, over the
    starts after settle; both lines rest before begin, so the counts pair the edges."""
    starts = starts[starts > begin]
    ends = ends[ends > begin]
    pairs = min(len(starts), len(ends))
    delays = [ends[index] - starts[index] for index in range(pairs) if starts[index] > settle]
    # a lost edge moves the pairing by a whole period
    if not delays or min(delays) <= 0 or np.ptp(delays) > ui / 2:
        raise MeasurementError("the edges of the deskew line do not pair")
    return float(np.median(delays))


def stage_delays(time, columns, threshold, begin, settle, ui=UI):
    """Strobe pins to the receiver's output and the deskew output to ph0, each shorter than
    the strobe period; the deskew line by edge count from begin, the first toggle; the
    insertion delay, strobe pins to the rising edge of ph0, is their sum."""
    strobe = waveform.crossings(time, columns["far_p"] - columns["far_n"], 0.0, rising=True)
    sclk = waveform.crossings(time, columns["sclk_p"], threshold, rising=True)
    dclk = waveform.crossings(time, columns["dclk_p"], threshold, rising=True)
    ph0 = waveform.crossings(time, columns["ph0"], threshold, rising=True)
    ph1 = waveform.crossings(time, columns["ph1"], threshold, rising=True)
    ck1g = waveform.crossings(time, columns["ck1g"], threshold, rising=True)
    receiver = following_delay(strobe[strobe > settle], sclk, 2 * ui)
    line = counted_delay(sclk, dclk, begin, settle, ui)
    divider = following_delay(dclk[dclk > settle], ph0, 2 * ui)
    return {"receiver_delay_ps": receiver * 1e12,
            "deskew_delay_ps": line * 1e12,
            "divider_delay_ps": divider * 1e12,
            "insertion_ps": (receiver + line + divider) * 1e12,
            "ck1g_after_ph1_ps": following_delay(ph1[ph1 > settle], ck1g, 4 * ui) * 1e12}


def phase_timing(time, columns, threshold, grid_start, settle, ui=UI):
    """Duty and quadrature errors of ph0..ph3, and the falling edge of each against the bit grid."""
    rising = [waveform.crossings(time, columns[f"ph{k}"], threshold, rising=True) for k in range(4)]
    falling = [waveform.crossings(time, columns[f"ph{k}"], threshold, rising=False) for k in range(4)]
    rising = [edges[edges > settle] for edges in rising]
    falling = [edges[edges > settle] for edges in falling]
    if any(len(edges) < 2 for edges in rising + falling):
        raise MeasurementError("the phases do not toggle after the gate opens")
    period = 4 * ui
    duty = []
    for k in range(4):
        highs = [fall - rise for rise in rising[k] for fall in falling[k] if 0 < fall - rise < period]
        duty += [high - period / 2 for high in highs]
    spacing = []
    for k in range(4):
        following = rising[(k + 1) % 4]
        for edge in rising[k]:
            later = following[following > edge]
            if len(later):
                spacing.append(later[0] - edge - ui)
    if not duty or not spacing:
        raise MeasurementError("the phases give no whole pulse after the gate opens")
    phases = []
    for edges in falling:
        # the circular mean, so that edges near the wrap do not split
        angle = np.angle(np.mean(np.exp(2j * np.pi * (edges - grid_start) / ui)))
        phases.append(float(np.mod(angle / (2 * np.pi) * ui, ui)) * 1e12)
    return {"duty_err_ps": float(np.max(np.abs(duty))) * 1e12,
            "quad_err_ps": float(np.max(np.abs(spacing))) * 1e12,
            "sample_phase_ps": phases}


def settling(time, columns, threshold, gate_open, ui=UI):
    """Strobe cycles from the gate opening to the rising edge of the first phase pulse from
    which every pulse of every phase is at full width, the time of that edge, and the count
    of phase pulses after the gate opens that are not at full width."""
    period = 4 * ui
    settled_at = gate_open
    runts = 0
    for k in range(4):
        rising = waveform.crossings(time, columns[f"ph{k}"], threshold, rising=True)
        falling = waveform.crossings(time, columns[f"ph{k}"], threshold, rising=False)
        rising = rising[rising > gate_open]
        pulses = [(rise, falling[falling > rise][0] - rise) for rise in rising if np.any(falling > rise)]
        if len(pulses) < 2:
            raise MeasurementError(f"ph{k} gives {len(pulses)} pulses after the gate opens")
        widths = np.array([width for _, width in pulses])
        full = np.abs(widths - period / 2) <= FULL_WIDTH * period / 2
        runts += int(np.count_nonzero(~full))
        if not full[-1]:
            raise MeasurementError(f"ph{k} is not at full width by the end of the deck")
        first = len(full) - int(np.argmin(full[::-1])) if not np.all(full) else 0
        settled_at = max(settled_at, pulses[first][0])
    return int(np.ceil((settled_at - gate_open) / (2 * ui))), settled_at, runts


def loop_spacing(ui=UI):
    """Shortest spacing of adjacent phases at 1e-12: one UI less the allowed duty-cycle and
    quadrature errors (2 ps each) and 7.03 sigma of the 1.5 ps rms jitter, 48 ps at 16 Gb/s."""
    return ui - 4e-12 - 7.03 * 1.5e-12


LOOP_SPACING = loop_spacing()
# The first slice's smallest bit lies 7.03 sigma of the 1 mV rms noise from its threshold,
# as the spacing takes 7.03 sigma of the jitter: the eye at 1e-12 already counts a bit whose
# noiseless level lies nearer as an error, and a bit on the threshold itself decides as late
# as metastability lets it, which no loop budget holds.
LOOP_SMALL_MV = 7.03 * 1.0
# (first slice's level from its threshold, second slice's level), mV
LOOP_PATTERN = [(LOOP_SMALL_MV, -80), (-LOOP_SMALL_MV, 80), (80, -8), (-80, 8), (LOOP_SMALL_MV, -60),
                (-LOOP_SMALL_MV, 60), (20, -20), (-20, 20), (10, -80), (-10, 80)]


def loop_centre_mv(session, index, converter, trim, dfe_code):
    """Slice index's threshold (mV) after a 0 at trim and dfe_code, found directly on a short
    slice deck about its estimate from the table; the loop deck's first slice decides about
    it. The estimate alone, from the code-16 curve and the DFE shift, lay 6 mV off at
    ss_cold."""
    case = (trim, dfe_code, 0)
    estimate = skew_estimates(converter, trim, dfe_code)[case]
    schedule = skew_schedule({case: estimate})
    schedule, gaps, _, _ = bracketed_deck(session, index, schedule, f"loop_centre{index}")
    value = case_thresholds(schedule, gaps)[case]
    if not np.isfinite(value):
        raise MeasurementError(f"slice {index} gave no threshold after a 0 at trim {trim} and DFE code {dfe_code}")
    return value


def dfe_loop(session, trims, dfe_code, slices=(0, 1), centre_mv=0.0):
    """Slack of the DFE loop: from the first slice's decision to the second slice's earlier
    converter edge, at the shortest phase spacing, over large and small bits of either sign;
    dfe_loop_cases counts the evaluations in which the first slice's decision changed. The
    first slice's levels lie about centre_mv, its threshold, so that its smallest bits are
    LOOP_SMALL_MV from it at every corner: a fixed level can fall on the threshold."""
    first, second = slices
    period = 4 * session.ui
    spacing = loop_spacing(session.ui)
    schedule = [(0, 0)] + LOOP_PATTERN
    levels_a = [0.35 + (a + centre_mv) * 1e-3 for a, _ in schedule]
    levels_b = [0.35 + b * 1e-3 for _, b in schedule]
    lines = [f"vdqa dqa_src 0 {prbs.pwl_text(staircase(levels_a, 150e-12, EDGE, period=period))}",
             f"vdqb dqb_src 0 {prbs.pwl_text(staircase(levels_b, 150e-12 + spacing, EDGE, period=period))}",
             "vpreva preva_src 0 0",
             f".param spacing={spacing:.6e}"]
    for tag, code in (("a", trims[first]), ("b", trims[second])):
        lines += [f"vset_trim{tag}{bit} trim{tag}{bit} 0 {{{'vdd' if (code >> bit) & 1 else '0'}}}" for bit in range(5)]
    lines += [f"vset_dfe{bit} dfe{bit} 0 {{{'vdd' if (dfe_code >> bit) & 1 else '0'}}}" for bit in range(3)]
    lines.append(f".csparam tstop={(len(schedule) + 2) * period:.6e}")
    lines.append(f".csparam tmax={MAX_STEP['dfe_loop']:.6e}")
    placements = []
    for tag, index in (("a", first), ("b", second)):
        placements += [(f"x{cell}{tag}", subckt, f"xlane.x{cell}{index}") for cell, subckt in SLICE_CELLS]
    files = {"stimulus.spice": "\n".join(lines) + "\n", "phases.spice": phase_sources(session.ui, LOOP_PHASES),
             "word_clock.spice": word_clock_source(session.ui)}
    _, folder = session.deck("dfe_loop.sp", files=files, placements=placements)
    time, columns = waveform.read_wrdata(folder / "loop.txt", LOOP_COLUMNS + SELECT_GATES)
    supply = float(spicerun_vdd(folder))
    result = loop_slack(time, columns, supply / 2, len(schedule), period)
    result["dfe_loop_centre_mv"] = float(centre_mv)
    if dfe_code:
        result.update(select_slack(time, columns, supply / 2, len(schedule), period))
    return result


LOOP_COLUMNS = ["phba", "phbb", "qa", "qba", "thb", "tlb", "qb"]
SELECT_GATES = [f"gate_{path}{bit}" for path in "hl" for bit in range(3)]


def loop_pairs(time, columns, threshold, count, period):
    """Evaluation starts of the first slice and the second slice's start that follows each."""
    start_a = waveform.crossings(time, columns["phba"], threshold, rising=True)
    start_b = waveform.crossings(time, columns["phbb"], threshold, rising=True)
    start_a = start_a[start_a > SUPPLY_RAMP]
    pairs = []
    for edge in start_a:
        later = start_b[(start_b > edge) & (start_b < edge + period / 2)]
        if len(later):
            pairs.append((edge, later[0]))
    return pairs[:count]


def both_ways(time, value, threshold):
    return np.sort(np.concatenate([waveform.crossings(time, value, threshold, rising=True),
                                   waveform.crossings(time, value, threshold, rising=False)]))


def within(crossings, start, period):
    return crossings[(crossings > start) & (crossings < start + period / 2)]


def loop_times(time, columns, threshold, count, period, names, none_moved):
    """For each evaluation in which q or qb of the first slice crossed half supply, the last
    crossing among the named columns and the second slice's earlier converter edge (rising).
    A runt on q or qb alone counts, because the select moves with it."""
    needed = dict.fromkeys(["phba", "phbb", "qa", "qba", "thb", "tlb"] + names)
    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasurementError(f"the loop waveform lacks {', '.join(missing)}")
    decision = both_ways(time, columns["qa"], threshold)
    complement = both_ways(time, columns["qba"], threshold)
    changes = [both_ways(time, columns[name], threshold) for name in names]
    edges = np.sort(np.concatenate([waveform.crossings(time, columns["thb"], threshold, rising=True),
                                    waveform.crossings(time, columns["tlb"], threshold, rising=True)]))
    times = []
    for begin_a, begin_b in loop_pairs(time, columns, threshold, count, period):
        if not (len(within(decision, begin_a, period)) or len(within(complement, begin_a, period))):
            continue
        window_b = within(edges, begin_b, period)
        if not len(window_b):
            continue
        moved = [within(crossings, begin_a, period) for crossings in changes]
        if not any(len(crossings) for crossings in moved):
            continue
        times.append((max(crossings[-1] for crossings in moved if len(crossings)), window_b[0]))
    if not times:
        raise MeasurementError(none_moved)
    return times


def loop_slack(time, columns, threshold, count, period=PERIOD):
    """Smallest time from a change of the first slice's decision, at the later of q and qb,
    to the second slice's earlier converter edge (rising) in the same evaluation. A select
    that changes after that edge switches its loads onto a moving node, which shifts far
    more than the code."""
    times = loop_times(time, columns, threshold, count, period, ["qa", "qba"],
                       "the first slice's decision never changed")
    return {"dfe_loop_slack_ps": float(min(edge - change for change, edge in times)) * 1e12,
            "dfe_loop_cases": len(times)}


def select_slack(time, columns, threshold, count, period=PERIOD):
    """Smallest time from the later crossing of the second slice's DFE switch gates to that
    slice's earlier converter edge, where the select actually lands. Gates of code bits
    that are off stay at vdd and never cross."""
    times = loop_times(time, columns, threshold, count, period, SELECT_GATES,
                       "no switch gate of the second slice moved with the first slice's decision")
    return {"dfe_loop_select_slack_ps": float(min(edge - change for change, edge in times)) * 1e12}


# a code whose output high time falls below this fraction of the half period is shrunk
SHRUNK_FRACTION = 0.8


def deskew_table(session):
    """Delay and output high time of deskew_delay at each of the 64 codes, stepped inside
    one transient, with the lane's draw on it."""
    folder = session.folder / "deskew"
    try:
        session.deck("deskew_delay.sp", name="deskew", files={"strobe_clock.spice": strobe_clock_sources(session.ui)},
                     placements=[("xdut", "deskew_delay", "xlane.xdsk")])
        failed = False
    except spicerun.SimulationError:
        failed = True
    text = (folder / "deskew_delay.log").read_text(errors="replace") if folder.exists() else ""
    return deskew_figures(text, failed, session.ui)


def deskew_figures(text, failed, ui=UI):
    """Figures and table from the deskew deck's log; failed when the deck reported an
    error, which is accepted only when every error is a code that lost its edges."""
    delays = {}
    highs = {}
    lost = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "code" and words[2] == "delay_ps" and words[4] == "high_ps":
            delays[int(words[1])] = float(words[3])
            highs[int(words[1])] = float(words[5])
        elif line.startswith("error: missing edge at code"):
            lost.add(int(words[-1]))
    # a lost edge also fails the deck's measures of that code
    other_errors = [line for line in text.splitlines()
                    if spicerun.FAILURE.search(line) and not line.lstrip().lower().startswith("warning:")
                    and "missing edge at code" not in line and "out of interval" not in line
                    and not re.match(r"\s*meas tran \w+ when .* failed!", line)]
    if sorted(delays) != list(range(64)) or (failed and (other_errors or not lost)):
        raise MeasurementError(f"deskew deck gave {len(delays)} of 64 codes"
                               + (f"; {other_errors[0]}" if other_errors else ""))
    table = np.array([np.nan if code in lost else delays[code] for code in range(64)])
    if not np.all(np.isfinite(table[[code for code in range(64) if code not in lost]])):
        raise MeasurementError("the deskew deck printed a delay that is not a number")
    half = ui * 1e12
    working = [code for code in range(64) if code not in lost]
    shrunk = [code for code in working if highs[code] < SHRUNK_FRACTION * half]
    duty = max(abs(highs[code] - half) for code in working) if working else float("nan")
    steps = np.diff(table)
    finite = steps[np.isfinite(steps)]
    if not len(finite):
        raise MeasurementError("no two adjacent deskew codes kept their edges")
    figures = {"deskew_range_ps": float(np.nanmax(table) - table[0]),
               "deskew_max_step_ps": float(np.max(finite)),
               "deskew_min_step_ps": float(np.min(finite)),
               "deskew_missing_codes": len(lost),
               "deskew_shrunk_codes": len(shrunk),
               "deskew_failing_codes": len(lost) + len(shrunk),
               "deskew_duty_err_ps": float(duty)}
    table = {"delay_ps": [None if not np.isfinite(value) else float(value) for value in table],
             "lost": sorted(lost), "shrunk": shrunk, "duty_err_ps": float(duty)}
    return figures, table


def measured(function, *args):
    """The function's result, or None with the reason on stderr when the circuit gave
    nothing to measure; a failed simulation still raises."""
    try:
        return function(*args)
    except MeasurementError as error:
        print(f"{function.__name__}: not measured: {error}", file=sys.stderr)
        return None


STROBE_FIGURES = ("duty_err_ps", "quad_err_ps", "strobe_path_uw", "insertion_ps", "settle_cycles", "phase_runts",
                  "receiver_delay_ps", "divider_delay_ps", "ck1g_after_ph1_ps")


def measure(session, ui=UI):
    """Every block figure that the corner's circuits give, and the corner table at a UI of
    ui. A part that gives nothing to measure leaves its figures out, so that their rows fail
    as not measured, and then there is no table."""
    jobs = [(measured, (deskew_table, session))]
    jobs += [(measured, (slice_tables, session, index)) for index in range(4)]
    jobs += [(measured, (strobe_path, session, 0)), (measured, (pulse_response, session))]
    outcome = session.parallel(jobs)
    deskew, slices, strobe, pulse = outcome[0], outcome[1:5], outcome[5], outcome[6]
    slices = slices if all(slices) else None

    figures = {}
    if slices:
        figures.update(worst_of_slices(slices))
    if deskew:
        figures.update(deskew[0])
    if strobe:
        figures.update({name: strobe[name] for name in STROBE_FIGURES})
    if not (pulse and slices and deskew and strobe):
        return figures, None

    keys = ("curve_mv", "curve_ps", "threshold_mv", "dfe_shift_ps", "latest_edge_ps", "undecided_levels",
            "motion_before_ps", "motion_fraction")
    converters = [{key: table[key] for key in keys} for table in slices]
    for converter in converters:
        converter["threshold_mv"] = [value if np.isfinite(value) else None for value in converter["threshold_mv"]]
    table = {"format": "maywake-blocks-1",
             "generator": "bench/run.py blocks",
             "corner": session.corner,
             "source": "schematic",
             "ui_ps": round(ui * 1e12, 9),
             "pulse": pulse,
             "converters": converters,
             "deskew": deskew[1],
             "strobe": {name: strobe[name] for name in
                        ("sample_phase_ps", "insertion_ps", "duty_err_ps", "quad_err_ps", "settle_cycles")}}
    return figures, table
