"""The strobe path deck: channel, strobe receiver, deskew delay and phase divider with the
lane's phase loads."""

import numpy as np

from characterise import (MeasurementError, STATIC_PREAMBLE, TOGGLE_PREAMBLE, code_bits, spicerun_vdd,
                          strobe_sources)
from maywake import UI, waveform

STROBE_FIGURES = ("duty_err_ps", "quad_err_ps", "strobe_path_uw", "insertion_ps", "settle_cycles", "phase_runts",
                  "receiver_delay_ps", "divider_delay_ps", "ck1g_after_ph1_ps")
# the corner table keeps these
STROBE_TABLE = ("sample_phase_ps", "insertion_ps", "duty_err_ps", "quad_err_ps", "settle_cycles")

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
