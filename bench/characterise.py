"""Sources, schedules and readings shared by the block decks."""

import sys

import numpy as np

from maywake import UI, prbs

EDGE = 20e-12
SWING = 0.7


class MeasurementError(RuntimeError):
    pass


# Largest internal step of the slice and loop decks, which time edges of the same converters
# against each other and hold within 0.25 ps at 2 ps. The decks through the channel and the
# clock path keep tran 1p, because at 3 ps their sampling phases moved by 2.5 ps.
MAX_STEP = {"slice": 2e-12, "dfe_loop": 2e-12}

PERIOD = 4 * UI
# the decks ramp vdd from zero over 100 ps; clock edges before the end are not counted
SUPPLY_RAMP = 120e-12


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


def loop_spacing(ui=UI):
    """Shortest spacing of adjacent phases at 1e-12: one UI less the allowed duty-cycle and
    quadrature errors (2 ps each) and 7.03 sigma of the 1.5 ps rms jitter, 48 ps at 16 Gb/s."""
    return ui - 4e-12 - 7.03 * 1.5e-12


RELEASED = 0.35
STATIC_PREAMBLE = 0.5e-9
# released strobe legs rest 20 mV apart at the driver, so that the receiver's output is
# defined before the preamble
STROBE_BIAS = 0.01
TOGGLE_PREAMBLE = 8


def strobe_sources(bits, data_start, ui=UI, toggles=TOGGLE_PREAMBLE):
    """The strobe released (both legs at V_TT) until a static preamble (p low, n high) in
    which the gate opens, then toggling for the given number of cycles before the first
    bit, edge-aligned with dq at the driver; en from the start."""
    toggle_start = data_start - toggles * 2 * ui
    drive_at = toggle_start - STATIC_PREAMBLE
    gate_open = drive_at + STATIC_PREAMBLE / 2
    count = bits + 2 * toggles + 4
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


# Control levels change this long into the period before their evaluation, early in the
# converter's reset phase.
LOGIC_CHANGE = 20e-12


def logic_pwl(values, period=PERIOD, change_at=LOGIC_CHANGE):
    """A control level per evaluation, changed change_at into the period before it."""
    points = staircase([float(value) for value in values], period + change_at, EDGE, period=period)
    return prbs.pwl_text([(time, "{vdd}" if value else "0") for time, value in points])


def measured(function, *args):
    """The function's result, or None with the reason on stderr when the circuit gave
    nothing to measure; a failed simulation still raises."""
    try:
        return function(*args)
    except MeasurementError as error:
        print(f"{function.__name__}: not measured: {error}", file=sys.stderr)
        return None


def finite_or_none(values):
    """A list for JSON, with None where a value is not a finite number."""
    return [float(value) if np.isfinite(value) else None for value in values]
