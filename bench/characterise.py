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


def pulse_response(session):
    """Cursors at the track-and-hold output for one victim bit and one bit on each aggressor."""
    starts = {"v": 1e-9, "a1": 3.5e-9, "a2": 6e-9}
    stop = 8.5e-9
    sources = []
    for line, start in starts.items():
        points = prbs.pwl([1, 0], UI, EDGE, 0.0, SWING, start=start)
        sources.append(f"vsrc_{line} src_{line} 0 {prbs.pwl_text(points)}")
    stimulus = "\n".join(sources) + f"\n.csparam tstop={stop:.6e}\n"
    _, folder = session.deck("pulse.sp", files={"stimulus.spice": stimulus},
                             placements=[("xth", "track_hold", "xlane.xth0"),
                                         ("xvtc", "vtc", "xlane.xvtc0")])
    time, columns = waveform.read_wrdata(folder / "pulse.txt", ["held", "far_v"])
    return cursors(time, columns["held"], starts, window=2.5e-9)


def cursors(time, held, starts, window):
    """Victim cursors around the pulse centre, and each aggressor's crosstalk at that phase."""
    def segment(start):
        base = np.interp(start - 0.05e-9, time, held)
        grid = start - 0.05e-9 + np.arange(0.0, window - 0.1e-9, 0.25e-12)
        return grid - start, np.interp(grid, time, held) - base

    offset, victim = segment(starts["v"])
    peak = int(np.argmax(victim))
    if victim[peak] <= 0.01:
        raise MeasurementError(f"victim pulse of {victim[peak] * 1e3:.1f} mV: nothing came through")
    half = victim[peak] / 2
    above = np.nonzero(victim >= half)[0]
    centre = 0.5 * (offset[above[0]] + offset[above[-1]])

    # cursors of a +-1 symbol: half the response to one bit of the full swing
    def at(time_offset):
        return 0.5 * float(np.interp(time_offset, offset, victim))

    result = {"pulse_centre_ps": centre * 1e12,
              "h0_mv": at(centre) * 1e3,
              "h1_mv": at(centre + UI) * 1e3,
              "h2_mv": at(centre + 2 * UI) * 1e3,
              "hm1_mv": at(centre - UI) * 1e3}
    worst = 0.0
    for line in ("a1", "a2"):
        offset_a, aggressor = segment(starts[line])
        taps = np.interp(centre + UI * np.arange(-8, 30), offset_a, aggressor)
        worst += 0.5 * float(np.sum(np.abs(taps)))
        result[f"xtalk_{line}_peak_mv"] = 0.5 * float(np.max(np.abs(aggressor))) * 1e3
    result["xtalk_sum_mv"] = worst * 1e3
    return result




LANE_BITS = 300
FILL_WORDS = 3
AGGRESSOR_SEEDS = {"a1": 0x5A17, "a2": 0x2E4B}


def code_bits(name, code, width):
    return [(f"{name}{width - 1 - index}", (code >> (width - 1 - index)) & 1) for index in range(width)]


def lane_stimulus(codes, bits=LANE_BITS):
    """Sources of the lane deck: PRBS7 on the victim, seeded aggressors, the strobe after a
    static preamble, en from the start, the gate opened during the preamble, and the codes."""
    data_start = 2.0e-9
    stop = data_start + (bits + 4) * UI
    lines = []

    victim = prbs.prbs7(bits)
    # dq released (at V_TT) until the burst, as on an idle terminated bus
    lines.append(f"vsrc_v src_v 0 {prbs.pwl_text(prbs.released_pwl(victim, UI, EDGE, 0.0, SWING, data_start, RELEASED))}")
    for line, seed in AGGRESSOR_SEEDS.items():
        pattern = prbs.seeded_bits(bits, seed)
        lines.append(f"vsrc_{line} src_{line} 0 "
                     f"{prbs.pwl_text(prbs.released_pwl(pattern, UI, EDGE, 0.0, SWING, data_start, RELEASED))}")

    lines += strobe_sources(bits, data_start)
    settings = []
    for slice_index in range(4):
        settings += code_bits(f"trim{slice_index}_", codes["trim"][slice_index], 5)
    settings += code_bits("dfe", codes["dfe"], 3)
    settings += code_bits("deskew", codes["deskew"], 6)
    for net, bit in settings:
        lines.append(f"vset_{net} {net} 0 {'pwl(0 0 100p {vdd})' if bit else '0'}")
    lines.append(f".csparam tburst={data_start + PIPELINE:.6e}")
    lines.append(f".csparam tstop={stop:.6e}")
    return "\n".join(lines) + "\n", victim, data_start


RELEASED = 0.35
STATIC_PREAMBLE = 0.5e-9
# released strobe legs rest 20 mV apart at the driver, so that the receiver's output is
# defined before the preamble
STROBE_BIAS = 0.01
TOGGLE_PREAMBLE = 8


def strobe_sources(bits, data_start):
    """The strobe released (both legs at V_TT) until a static preamble (p low, n high) in
    which the gate opens, then TOGGLE_PREAMBLE cycles of toggling before the first bit,
    edge-aligned with dq at the driver; en from the start."""
    toggle_start = data_start - TOGGLE_PREAMBLE * 2 * UI
    drive_at = toggle_start - STATIC_PREAMBLE
    gate_open = drive_at + STATIC_PREAMBLE / 2
    count = bits + 2 * TOGGLE_PREAMBLE + 4
    toggles = [index % 2 == 0 for index in range(count)]
    leg_p = prbs.released_pwl(toggles, UI, EDGE, 0.0, SWING, toggle_start,
                              RELEASED - STROBE_BIAS, drive_at, 0.0)
    leg_n = prbs.released_pwl([not t for t in toggles], UI, EDGE, 0.0, SWING, toggle_start,
                              RELEASED + STROBE_BIAS, drive_at, SWING)
    return [f"vsrc_p src_p 0 {prbs.pwl_text(leg_p)}",
            f"vsrc_n src_n 0 {prbs.pwl_text(leg_n)}",
            "ven en_src 0 pwl(0 0 150p 0 170p {vdd})",
            f"vgate gate_src 0 pwl(0 0 {gate_open:.4e} 0 {gate_open + EDGE:.4e} {{vdd}})"]


def lane_words(time, columns, threshold, after):
    """16-bit words sampled half a ck1g period after each rising ck1g edge past after, data0 first."""
    edges = waveform.crossings(time, columns["ck1g"], threshold, rising=True)
    if len(edges) < 3:
        raise MeasurementError(f"ck1g gave {len(edges)} rising edges")
    period = float(np.median(np.diff(edges)))
    if abs(period - 16 * UI) > 0.02 * 16 * UI:
        raise MeasurementError(f"ck1g period of {period * 1e12:.0f} ps")
    instants = edges + period / 2
    instants = instants[(instants > after) & (instants < time[-1])]
    words = [[int(waveform.sample(time, columns[f"data{index}"], instant) > threshold) for index in range(16)]
             for instant in instants]
    return words, period


# the first word compared: past the channel, the strobe path and the deserializer's pipeline
PIPELINE = 2.5e-9


def lane(session, blocks_results):
    codes = blocks_results.get("codes")
    if codes is None:
        raise MeasurementError("the block measurements gave no codes, so the lane was not run")
    stimulus, _, data_start = lane_stimulus(codes)
    figures, folder = session.deck("lane.sp", files={"stimulus.spice": stimulus},
                                   placements=[("xlane", "rx_lane", "xlane")])
    names = ["ck1g"] + [f"data{index}" for index in range(16)]
    time, columns = waveform.read_wrdata(folder / "lane.txt", names)
    supply = float(spicerun_vdd(folder))
    words, period = lane_words(time, columns, supply / 2, data_start + PIPELINE)
    stream = [bit for word in words for bit in word]
    errors, bits, offset = waveform.compare(stream, prbs.prbs7(prbs.PERIOD))
    return {"errors": errors, "bits": bits, "prbs_offset": offset,
            "energy_pj_per_bit": figures["energy_pj_per_bit"]}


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


def slice_schedule():
    """Evaluations of the slice deck: (dq level in mV, trim, dfe code, prev)."""
    schedule = [(level, 16, 0, 0) for level in CURVE_MV]
    schedule += [(0, code, 0, 0) for code in range(32)]
    schedule += [(0, 16, code, prev) for code in range(8) for prev in (0, 1)]
    return schedule


def staircase(values, change_at, edge, first_period=1):
    """PWL points that take values[e] from period first_period + e on, changed at change_at."""
    points = [(0.0, values[0])]
    level = values[0]
    for index, value in enumerate(values):
        if value != level:
            start = (first_period + index) * PERIOD + change_at - PERIOD
            points += [(start, level), (start + edge, value)]
            level = value
    return points


def slice_stimulus(schedule):
    lines = []
    levels = [0.35 + level * 1e-3 for level, _, _, _ in schedule]
    # dq moves during the hold before the evaluation's own track phase
    lines.append(f"vdq dqsrc 0 {prbs.pwl_text(staircase(levels, 150e-12, EDGE))}")
    for width, name, column in ((5, "trim", 1), (3, "dfe", 2)):
        for bit in range(width):
            values = [(entry[column] >> bit) & 1 for entry in schedule]
            lines.append(f"vset_{name}{bit} {name}{bit} 0 {logic_pwl(values)}")
    lines.append(f"vprev prevsrc 0 {logic_pwl([entry[3] for entry in schedule])}")
    stop = (len(schedule) + 2) * PERIOD
    lines.append(f".csparam tstop={stop:.6e}")
    return "\n".join(lines) + "\n"


def logic_pwl(values):
    """A control level per evaluation, changed early in the reset phase before it."""
    points = staircase([float(value) for value in values], PERIOD + 20e-12, EDGE)
    return prbs.pwl_text([(time, "{vdd}" if value else "0") for time, value in points])


def evaluation_gaps(time, phb, high, low, count, threshold, first_period=1):
    """t(low) - t(high) of the rising edges in each evaluation (phb high), one per entry;
    nan where an evaluation lacks one of its two edges."""
    gaps = []
    rising_phb = waveform.crossings(time, phb, threshold, rising=True)
    rising_phb = rising_phb[rising_phb > SUPPLY_RAMP]
    edges_h = waveform.crossings(time, high, threshold, rising=True)
    edges_l = waveform.crossings(time, low, threshold, rising=True)
    if len(rising_phb) < first_period + count:
        raise MeasurementError(f"{len(rising_phb)} clock edges for {count} evaluations")
    for index in range(count):
        start = rising_phb[first_period + index]
        stop = start + PERIOD / 2
        in_h = edges_h[(edges_h > start) & (edges_h < stop)]
        in_l = edges_l[(edges_l > start) & (edges_l < stop)]
        if len(in_h) > 1 or len(in_l) > 1:
            raise MeasurementError(f"evaluation {index}: {len(in_h)} high and {len(in_l)} low edges")
        gaps.append(float(in_l[0] - in_h[0]) if len(in_h) and len(in_l) else float("nan"))
    return np.array(gaps)


def slice_tables(session, index):
    """Transfer curve, threshold at every trim code and DFE shift at every code of slice
    index, each with the lane's draw on that slice's cells."""
    schedule = slice_schedule()
    placements = [(f"x{cell}", subckt, f"xlane.x{cell}{index}") for cell, subckt in
                  (("th", "track_hold"), ("vtc", "vtc"), ("dfe", "dfe_delay"),
                   ("pd", "phase_detector"), ("des", "deserializer"))]
    _, folder = session.deck("slice.sp", name=f"slice{index}",
                             files={"stimulus.spice": slice_stimulus(schedule)}, placements=placements)
    time, columns = waveform.read_wrdata(folder / "slice.txt", ["phb", "dh", "dl", "q"])
    supply = float(spicerun_vdd(folder))
    gaps = evaluation_gaps(time, columns["phb"], columns["dh"], columns["dl"], len(schedule), supply / 2)
    return slice_figures(schedule, gaps)


def slice_figures(schedule, gaps):
    """Gain, thresholds and DFE shifts from the gaps (s) of slice_schedule's evaluations."""
    curve_gaps = np.asarray(gaps[:len(CURVE_MV)])
    trim_gaps = np.asarray(gaps[len(CURVE_MV):len(CURVE_MV) + 32])
    shift_gaps = np.asarray(gaps[len(CURVE_MV) + 32:len(CURVE_MV) + 48]).reshape(8, 2)
    levels = np.array(CURVE_MV, dtype=float)
    central = np.abs(levels) <= 30
    if len(gaps) != len(schedule) or not np.all(np.isfinite(curve_gaps[central])):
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

    # a trim code moves the whole curve: with the code's own gap at 0 mV, its threshold
    # is where the shifted curve crosses zero
    at_zero = float(np.interp(0.0, levels, curve_gaps))
    thresholds = [float(np.interp(at_zero - trim_gap, curve_gaps, levels, left=np.nan, right=np.nan))
                  if np.isfinite(trim_gap) else float("nan") for trim_gap in trim_gaps]
    dfe_shift = (shift_gaps[:, 0] - shift_gaps[:, 1]) / 2
    return {"gain_ps_per_mv": gain * 1e12,
            "undecided_levels": undecided,
            "curve_mv": levels.tolist(),
            "curve_ps": (curve_gaps * 1e12).tolist(),
            "threshold_mv": thresholds,
            "dfe_shift_ps": (dfe_shift * 1e12).tolist()}


STROBE_BITS = 48


def strobe_path(session, deskew_code=0):
    """Sampling instants (falling edges of ph0..ph3) against the strobe's launch grid, duty
    and quadrature errors, from the strobe at the driver through channel and strobe path."""
    data_start = 2.0e-9
    lines = strobe_sources(STROBE_BITS, data_start)
    lines += [f"vset_{net} {net} 0 {{{'vdd' if bit else '0'}}}" for net, bit in code_bits("deskew", deskew_code, 6)]
    stop = data_start + STROBE_BITS * UI
    lines += [f".csparam tburst={data_start:.6e}", f".csparam tstop={stop:.6e}"]
    figures, folder = session.deck(
        "strobe_path.sp", name=f"strobe_path{deskew_code}", files={"stimulus.spice": "\n".join(lines) + "\n"},
        placements=[("xsrx", "strobe_receiver", "xlane.xsrx"), ("xdsk", "deskew_delay", "xlane.xdsk"),
                    ("xdiv", "phase_divider", "xlane.xdiv")] +
                   [(f"xth{index}", "track_hold", f"xlane.xth{index}") for index in range(4)])
    names = ["ph0", "ph1", "ph2", "ph3", "ck1g", "sclk_p", "dclk_p", "far_p", "far_n"]
    time, columns = waveform.read_wrdata(folder / "strobe.txt", names)
    supply = float(spicerun_vdd(folder))
    result = phase_timing(time, columns, supply / 2, data_start, settle=data_start)
    result.update(stage_delays(time, columns, supply / 2, settle=data_start))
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


def stage_delays(time, columns, threshold, settle):
    """Strobe pins to the receiver's output, and the deskew output to ph0, each shorter than
    the period that it is paired over; the ck1g edge against ph1."""
    strobe = waveform.crossings(time, columns["far_p"] - columns["far_n"], 0.0, rising=True)
    sclk = waveform.crossings(time, columns["sclk_p"], threshold, rising=True)
    dclk = waveform.crossings(time, columns["dclk_p"], threshold, rising=True)
    ph0 = waveform.crossings(time, columns["ph0"], threshold, rising=True)
    ph1 = waveform.crossings(time, columns["ph1"], threshold, rising=True)
    ck1g = waveform.crossings(time, columns["ck1g"], threshold, rising=True)
    return {"receiver_delay_ps": following_delay(strobe[strobe > settle], sclk, 2 * UI) * 1e12,
            "divider_delay_ps": following_delay(dclk[dclk > settle], ph0, 2 * UI) * 1e12
            if len(ph0) else float("nan"),
            "ck1g_after_ph1_ps": following_delay(ph1[ph1 > settle], ck1g, 4 * UI) * 1e12}


def phase_timing(time, columns, threshold, grid_start, settle):
    """Duty and quadrature errors of ph0..ph3, and the falling edges against the bit grid."""
    rising = [waveform.crossings(time, columns[f"ph{k}"], threshold, rising=True) for k in range(4)]
    falling = [waveform.crossings(time, columns[f"ph{k}"], threshold, rising=False) for k in range(4)]
    rising = [edges[edges > settle] for edges in rising]
    falling = [edges[edges > settle] for edges in falling]
    if any(len(edges) < 2 for edges in rising + falling):
        raise MeasurementError("the phases do not toggle after the gate opens")
    duty = []
    for k in range(4):
        highs = [fall - rise for rise in rising[k] for fall in falling[k] if 0 < fall - rise < PERIOD]
        duty += [high - PERIOD / 2 for high in highs]
    spacing = []
    for k in range(4):
        following = rising[(k + 1) % 4]
        for edge in rising[k]:
            later = following[following > edge]
            if len(later):
                spacing.append(later[0] - edge - UI)
    instants = np.concatenate(falling)
    phase = np.mod(instants - grid_start, UI)
    # keep the circular mean so that edges near the wrap do not split
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase / UI)))
    return {"duty_err_ps": float(np.max(np.abs(duty))) * 1e12,
            "quad_err_ps": float(np.max(np.abs(spacing))) * 1e12,
            "sample_phase_ps": float(np.mod(angle / (2 * np.pi) * UI, UI)) * 1e12,
            "sample_spread_ps": float(np.ptp(np.mod(phase - np.mod(angle / (2 * np.pi) * UI, UI) + UI / 2, UI))) * 1e12}


# shortest spacing of adjacent phases: one UI less the allowed duty-cycle and quadrature
# errors (2 ps each) and three sigma of the 1.5 ps rms jitter
LOOP_SPACING = UI - 4e-12 - 3 * 1.5e-12
LOOP_PATTERN = [(8, -80), (-8, 80), (80, -8), (-80, 8), (4, -80), (-4, 80), (20, -20), (-20, 20),
                (6, -60), (-6, 60)]


def dfe_loop(session, trims, dfe_code, slices=(0, 1)):
    """Slack of the DFE loop: from the first slice's decision to the edges on the loaded
    first nodes of the second slice's dfe_delay, at the shortest phase spacing, over large and
    small bits of either sign; dfe_loop_cases counts the evaluations in which the first
    slice's decision changed."""
    first, second = slices
    schedule = [(0, 0)] + LOOP_PATTERN
    levels_a = [0.35 + a * 1e-3 for a, _ in schedule]
    levels_b = [0.35 + b * 1e-3 for _, b in schedule]
    lines = [f"vdqa dqa_src 0 {prbs.pwl_text(staircase(levels_a, 150e-12, EDGE))}",
             f"vdqb dqb_src 0 {prbs.pwl_text(staircase(levels_b, 150e-12 + LOOP_SPACING, EDGE))}",
             "vpreva preva_src 0 0",
             f".param spacing={LOOP_SPACING:.6e}"]
    for tag, code in (("a", trims[first]), ("b", trims[second])):
        lines += [f"vset_trim{tag}{bit} trim{tag}{bit} 0 {{{'vdd' if (code >> bit) & 1 else '0'}}}" for bit in range(5)]
    lines += [f"vset_dfe{bit} dfe{bit} 0 {{{'vdd' if (dfe_code >> bit) & 1 else '0'}}}" for bit in range(3)]
    lines.append(f".csparam tstop={(len(schedule) + 2) * PERIOD:.6e}")
    placements = []
    for tag, index in (("a", first), ("b", second)):
        placements += [(f"x{cell}{tag}", subckt, f"xlane.x{cell}{index}") for cell, subckt in
                       (("th", "track_hold"), ("vtc", "vtc"), ("dfe", "dfe_delay"),
                        ("pd", "phase_detector"), ("des", "deserializer"))]
    _, folder = session.deck("dfe_loop.sp", files={"stimulus.spice": "\n".join(lines) + "\n"},
                             placements=placements)
    time, columns = waveform.read_wrdata(folder / "loop.txt", ["phba", "phbb", "qa", "first_h", "first_l", "qb"])
    supply = float(spicerun_vdd(folder))
    return loop_slack(time, columns, supply / 2, len(schedule))


def loop_slack(time, columns, threshold, count):
    """Smallest time from a change of the first slice's decision to the earlier edge on the
    loaded first nodes of the second slice's dfe_delay (falling) in the same evaluation."""
    start_a = waveform.crossings(time, columns["phba"], threshold, rising=True)
    start_b = waveform.crossings(time, columns["phbb"], threshold, rising=True)
    start_a = start_a[start_a > SUPPLY_RAMP]
    pairs = []
    for edge in start_a:
        later = start_b[(start_b > edge) & (start_b < edge + PERIOD / 2)]
        if len(later):
            pairs.append((edge, later[0]))
    changes = np.sort(np.concatenate([waveform.crossings(time, columns["qa"], threshold, rising=True),
                                      waveform.crossings(time, columns["qa"], threshold, rising=False)]))
    edges = np.sort(np.concatenate([waveform.crossings(time, columns["first_h"], threshold, rising=False),
                                    waveform.crossings(time, columns["first_l"], threshold, rising=False)]))
    slacks = []
    for begin_a, begin_b in pairs[:count]:
        window_a = changes[(changes > begin_a) & (changes < begin_a + PERIOD / 2)]
        window_b = edges[(edges > begin_b) & (edges < begin_b + PERIOD / 2)]
        if len(window_a) and len(window_b):
            slacks.append(window_b[0] - window_a[-1])
    if not slacks:
        raise MeasurementError("the first slice's decision never changed")
    return {"dfe_loop_slack_ps": float(min(slacks)) * 1e12, "dfe_loop_cases": len(slacks)}


def deskew_table(session):
    """Delay of deskew_delay at each of the 64 codes, stepped inside one transient, with the
    lane's draw on it. A code whose output lost its edges has no delay and is counted."""
    folder = session.folder / "deskew"
    try:
        figures, folder = session.deck("deskew_delay.sp", name="deskew",
                                       placements=[("xdut", "deskew_delay", "xlane.xdsk")])
    except spicerun.SimulationError:
        figures = None
    text = (folder / "deskew_delay.log").read_text(errors="replace") if folder.exists() else ""
    return deskew_figures(text, figures)


def deskew_figures(text, figures):
    """Figures from the deskew deck's log; figures is None when the deck reported an error,
    which is accepted only when every error is a code that lost its edges."""
    table = {}
    missing = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "code" and words[2] == "delay_ps":
            table[int(words[1])] = float(words[3])
        elif line.startswith("error: missing edge at code"):
            missing.add(int(words[-1]))
    # a lost edge also fails the deck's measures of that code
    other_errors = [line for line in text.splitlines()
                    if spicerun.FAILURE.search(line) and not line.lstrip().lower().startswith("warning:")
                    and "missing edge at code" not in line and "out of interval" not in line
                    and not re.match(r"\s*meas tran \w+ when .* failed!", line)]
    if sorted(table) != list(range(64)) or (figures is None and (other_errors or not missing)):
        raise MeasurementError(f"deskew deck gave {len(table)} of 64 codes"
                               + (f"; {other_errors[0]}" if other_errors else ""))
    delays = np.array([np.nan if code in missing else table[code] for code in range(64)])
    steps = np.diff(delays)
    finite = steps[np.isfinite(steps)]
    return {"deskew_range_ps": float(np.nanmax(delays) - delays[0]),
            "deskew_max_step_ps": float(np.max(finite)),
            "deskew_min_step_ps": float(np.min(finite)),
            "deskew_missing_codes": len(missing),
            "deskew_duty_err_ps": figures["duty_err_ps"] if figures else float("nan"),
            "deskew_delays_ps": delays.tolist()}


def choose_codes(pulse, slices, deskew, strobe):
    """Trim nearest zero threshold per converter, DFE code from h1 at the sampling phase
    times each converter's gain, deskew code that puts the sampling edges on the pulse centre."""
    trims = []
    for table in slices:
        thresholds = np.array(table["threshold_mv"])
        valid = np.nonzero(np.isfinite(thresholds))[0]
        if not len(valid):
            raise MeasurementError("no trim code puts the threshold inside the measured curve")
        trims.append(int(valid[np.argmin(np.abs(thresholds[valid]))]))
    targets = [table["gain_ps_per_mv"] * pulse["h1_mv"] for table in slices]
    costs = [sum(abs(table["dfe_shift_ps"][code] - target) for table, target in zip(slices, targets))
             for code in range(8)]
    dfe = int(np.argmin(costs))
    ui_ps = UI * 1e12
    wanted = np.mod(pulse["pulse_centre_ps"] - strobe["sample_phase_ps"], ui_ps)
    added = np.array(deskew["deskew_delays_ps"]) - deskew["deskew_delays_ps"][0]
    # the least added delay that reaches the centre, one UI later where the range allows no less
    for turns in range(3):
        target = wanted + turns * ui_ps
        if target <= np.nanmax(added) + 0.5 * float(np.nanmax(np.diff(added))):
            break
    deskew_code = int(np.nanargmin(np.abs(added - target)))
    return {"trim": trims, "dfe": dfe, "deskew": deskew_code,
            "deskew_miss_ps": float(abs(added[deskew_code] - target)), "dfe_targets_ps": targets}


def worst_of_slices(slices):
    """The worst of the four slices: least DFE range and step, least VTC gain, and the
    least shift of each DFE code."""
    shifts = np.array([table["dfe_shift_ps"] for table in slices])
    worst = {"vtc_undecided_levels": int(sum(table.get("undecided_levels", 0) for table in slices)),
             "dfe_range_ps": float(np.min(shifts[:, 7] - shifts[:, 0])),
             "dfe_min_step_ps": float(np.min(np.diff(shifts, axis=1))),
             "vtc_gain_ps_per_mv": float(np.min([table["gain_ps_per_mv"] for table in slices]))}
    for code in range(8):
        worst[f"dfe_shift_ps_{code}"] = float(np.min(shifts[:, code]))
    for level in (-60, 0, 60):
        gaps = [np.interp(level, table["curve_mv"], table["curve_ps"]) for table in slices if "curve_mv" in table]
        if gaps:
            worst[f"vtc_gap_ps_{'m' if level < 0 else 'p'}{abs(level)}"] = float(np.mean(gaps))
    return worst


def measured(function, *args):
    """The function's figures, or None with the reason on stderr when the circuit gave
    nothing to measure; a failed simulation still raises."""
    try:
        return function(*args)
    except MeasurementError as error:
        print(f"{function.__name__}: not measured: {error}", file=sys.stderr)
        return None


def blocks(session, loop=True):
    """Every block figure that the corner's circuits give. A part that gives nothing to
    measure leaves its figures out, so that their rows fail as not measured."""
    jobs = [(measured, (pulse_response, session))]
    jobs += [(measured, (slice_tables, session, index)) for index in range(4)]
    jobs += [(measured, (deskew_table, session)), (measured, (strobe_path, session, 0))]
    outcome = session.parallel(jobs)
    pulse, slices, deskew, strobe = outcome[0], outcome[1:5], outcome[5], outcome[6]

    results = dict(pulse or {})
    if all(slices):
        results.update(worst_of_slices(slices))
    if deskew:
        for key in ("deskew_range_ps", "deskew_max_step_ps", "deskew_min_step_ps", "deskew_missing_codes",
                    "deskew_duty_err_ps"):
            results[key] = deskew[key]
    if strobe:
        for key in ("duty_err_ps", "quad_err_ps", "sample_phase_ps", "strobe_path_uw",
                    "receiver_delay_ps", "divider_delay_ps", "ck1g_after_ph1_ps"):
            results[key] = strobe[key]
    if strobe and deskew:
        results["strobe_delay_ps"] = (strobe["receiver_delay_ps"] + deskew["deskew_delays_ps"][0]
                                      + strobe["divider_delay_ps"])
    if not (pulse and all(slices) and deskew and strobe):
        return results

    codes = measured(choose_codes, pulse, slices, deskew, strobe)
    if codes is None:
        return results
    if loop:
        results.update(measured(dfe_loop, session, codes["trim"], codes["dfe"]) or {})
    for index, table in enumerate(slices):
        results[f"trim_{index}"] = codes["trim"][index]
        results[f"offset_mv_{index}"] = table["threshold_mv"][codes["trim"][index]]
    results["dfe_code"] = codes["dfe"]
    results["deskew_code"] = codes["deskew"]
    results["codes"] = codes
    return results
