"""Wake of the strobe path from sleep as the sequencer does it, at deskew codes 0 and 63.

python3 bench/strobe_wake.py, from the project root. Under signoff the corner comes from
$SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; outside it the locked corner named by
--corner is used with the netlists in build/netlists."""

import argparse
import os
import pathlib
import re
import sys
import time as clock

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import characterise  # noqa: E402
import run  # noqa: E402
import spicerun  # noqa: E402
from maywake import UI, prbs, waveform  # noqa: E402

ROOT = spicerun.ROOT
REGISTERS = ROOT / "rtl" / "maywake_regs.sv"
CLOCK_PERIOD = 2e-9
CODES = (0, 63)
STRIDE = 125e-12
EDGE = 20e-12
SWING = 0.7
WAKE_AT = 0.2e-9
SLEEP_CYCLES = 1
# where each burst run's gate opens within the static preamble, which sets the phase of clk
# to the strobe
GATE_INTO_PREAMBLE = (0.15e-9, 0.35e-9)
# strobe cycles after the first burst bit: ck1g rises at least once before the strobe stops
BURST_CYCLES = 10
# the phases run on after the strobe stops, for the ck1g edge that follows the last data
RUN_ON = 0.3e-9
# the receiver has started once its supply current stays within this fraction of its value
# at the end of the wait
CURRENT_BAND = 0.02
FINE_STEP = 2e-12
# the settle run is static after the wake, so its step may grow to SETTLE_TMAX; a source of
# breakpoints holds it to FINE_STEP over the supply ramp and the wake
SETTLE_TMAX = 100e-12
# a moved word boundary shifts ck1g or ph0 by whole strobe cycles, so half a UI separates
# a change from the picosecond spread between wakes
BOUNDARY_TOLERANCE = UI / 2


class WakeError(RuntimeError):
    pass


def settle_cycles(path=REGISTERS):
    """The reset value of the SETTLE register in the register block."""
    text = pathlib.Path(path).read_text()
    match = re.search(r"\bsettle\s*<=\s*8'd(\d+)\s*;", text)
    if not match:
        raise WakeError(f"{pathlib.Path(path).name}: no reset value of settle")
    return int(match.group(1))


def wake_schedule(wait_cycles, wakes=len(GATE_INTO_PREAMBLE)):
    """Times of each wake: en rises on a clk edge and the gate opens wait_cycles later in the
    static preamble, whose position against that edge differs between wakes; the first
    burst bit follows TOGGLE_PREAMBLE strobe cycles of toggling; the gate closes and en falls
    together on the clk edge after the burst, as on a sleep request, and the next wake
    follows SLEEP_CYCLES later."""
    schedule = []
    en = WAKE_AT
    for index in range(wakes):
        gate = en + wait_cycles * CLOCK_PERIOD
        preamble = gate - GATE_INTO_PREAMBLE[index]
        toggle = preamble + characterise.STATIC_PREAMBLE
        data = toggle + characterise.TOGGLE_PREAMBLE * STRIDE
        release = data + BURST_CYCLES * STRIDE
        sleep = float(en + np.ceil((release + RUN_ON - en) / CLOCK_PERIOD) * CLOCK_PERIOD)
        schedule.append({"en": en, "gate": gate, "preamble": preamble, "toggle": toggle, "data": data,
                         "release": release, "sleep": sleep})
        en = sleep + SLEEP_CYCLES * CLOCK_PERIOD
    return schedule


def leg_pwl(schedule, positive):
    """One strobe leg: released between bursts, low (p) or high (n) in the static preamble,
    then toggling, edge-aligned with the data at the driver."""
    bias = characterise.STROBE_BIAS if positive else -characterise.STROBE_BIAS
    released = characterise.RELEASED - bias
    points = [(0.0, released)]
    for wake in schedule:
        level = 0.0 if positive else SWING
        points += [(wake["preamble"], released), (wake["preamble"] + EDGE, level)]
        edge = wake["toggle"]
        while edge < wake["release"] - 1e-15:
            level = SWING - level
            points += [(edge, SWING - level), (edge + EDGE, level)]
            edge += STRIDE / 2
        points += [(wake["release"], level), (wake["release"] + EDGE, released)]
    return points


def logic_pwl(times):
    """A logic level from the sequencer, high over each (rise, fall) pair."""
    points = [(0.0, "0")]
    for rise, fall in times:
        points += [(rise, "0"), (rise + EDGE, "{vdd}")]
        if fall is not None:
            points += [(fall, "{vdd}"), (fall + EDGE, "0")]
    return points


def breakpoints(windows, step=FINE_STEP):
    """PWL points of a source that only sets time points: a 1 mV zigzag at step spacing
    inside the windows, flat between them."""
    points = []
    for begin, end in windows:
        count = int(np.ceil((end - begin) / step - 1e-6))
        points += [(begin + index * step, 1e-3 * (index % 2)) for index in range(count + 1)]
        points.append((begin + (count + 1) * step, 0.0))
    times = [time for time, _ in points]
    if not points or times[0] != 0.0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WakeError("the fine-step windows do not start at zero or overlap")
    return points


def code_lines(code):
    return [f"vset_{net} {net} 0 {{{'vdd' if bit else '0'}}}" for net, bit in characterise.code_bits("deskew", code, 6)]


def burst_stimulus(schedule, code):
    lines = [f"vsrc_p src_p 0 {prbs.pwl_text(leg_pwl(schedule, True))}",
             f"vsrc_n src_n 0 {prbs.pwl_text(leg_pwl(schedule, False))}",
             f"ven en_src 0 {prbs.pwl_text(logic_pwl([(wake['en'], wake['sleep']) for wake in schedule]))}",
             f"vgate gate_src 0 {prbs.pwl_text(logic_pwl([(wake['gate'], wake['sleep']) for wake in schedule]))}"]
    lines += code_lines(code)
    lines += [f".csparam tstop={schedule[-1]['sleep'] + EDGE:.6e}", f".csparam tmax={FINE_STEP:.6e}"]
    return "\n".join(lines) + "\n"


def settle_stimulus(en, stop):
    """The strobe released throughout, en rising at en, the gate closed, code 0."""
    windows = [(0.0, 0.3e-9), (en - 20e-12, en + 0.4e-9)]
    if windows[1][0] <= windows[0][1]:
        windows = [(0.0, en + 0.4e-9)]
    lines = [f"vstep step 0 {prbs.pwl_text(breakpoints(windows), per_line=8)}",
             "rstep step 0 1k",
             f"vsrc_p src_p 0 {characterise.RELEASED - characterise.STROBE_BIAS}",
             f"vsrc_n src_n 0 {characterise.RELEASED + characterise.STROBE_BIAS}",
             f"ven en_src 0 {prbs.pwl_text(logic_pwl([(en, None)]))}",
             "vgate gate_src 0 0"]
    lines += code_lines(0)
    lines += [f".csparam tstop={stop:.6e}", f".csparam tmax={SETTLE_TMAX:.6e}"]
    return "\n".join(lines) + "\n"


def startup_time(time, current, en, end, band=CURRENT_BAND):
    """Time from en rising until the current stays within band of its mean over the last
    0.5 ns before end. The current must change when en rises, or the receiver never woke."""
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if not len(time) or time[0] > en or time[-1] < end or not en < end - 0.5e-9:
        raise WakeError("the waveform does not cover the wake")
    final = float(np.mean(current[(time >= end - 0.5e-9) & (time <= end)]))
    before = current[time < en]
    if not len(before) or final <= 0:
        raise WakeError("no receiver current before en or at the end of the wait")
    limit = band * final
    if abs(float(before[-1]) - final) <= limit:
        raise WakeError("the receiver current does not change when en rises")
    window = (time >= en) & (time <= end)
    outside = np.nonzero(window & (np.abs(current - final) > limit))[0]
    if not len(outside):
        return 0.0
    return float(time[min(outside[-1] + 1, len(time) - 1)] - en)


def first_after(edges, start, name):
    later = edges[edges > start]
    if not len(later):
        raise WakeError(f"no {name} edge after the first burst bit")
    return float(later[0])


def boundary(time, ck1g, ph0, data, threshold):
    """Where ck1g and ph0 rise after the first burst bit, modulo their periods (s): the word
    boundary and the phase that takes each bit."""
    ck_edges = waveform.crossings(time, ck1g, threshold, rising=True)
    ph_edges = waveform.crossings(time, ph0, threshold, rising=True)
    return ((first_after(ck_edges, data, "ck1g") - data) % (16 * UI),
            (first_after(ph_edges, data, "ph0") - data) % (4 * UI))


def circular_gap(first, second, period):
    gap = abs(first - second) % period
    return min(gap, period - gap)


def boundary_changes(boundaries, tolerance=BOUNDARY_TOLERANCE):
    """Wakes whose ck1g or ph0 position differs from the first wake's by more than tolerance."""
    if len(boundaries) < 2:
        raise WakeError(f"{len(boundaries)} wakes at one code, at least two are needed")
    ck_first, ph_first = boundaries[0]
    return sum(1 for ck, ph in boundaries[1:]
               if circular_gap(ck, ck_first, 16 * UI) > tolerance or circular_gap(ph, ph_first, 4 * UI) > tolerance)


PLACEMENTS = ([("xsrx", "strobe_receiver", "xlane.xsrx"), ("xdsk", "deskew_delay", "xlane.xdsk"),
               ("xdiv", "phase_divider", "xlane.xdiv")] +
              [(f"xth{index}", "track_hold", f"xlane.xth{index}") for index in range(4)])
COLUMNS = ["far_p", "far_n", "sclk_p", "ph0", "ck1g", "en", "gate", "irx"]


def settle_run(session, settle):
    """Start-up of the strobe path from sleep over the whole settle count (s), with the
    strobe released and the gate closed, at a step that grows where the circuit is static."""
    gate = WAKE_AT + settle * CLOCK_PERIOD
    _, folder = session.deck("strobe_wake.sp", name="strobe_settle",
                             files={"stimulus.spice": settle_stimulus(WAKE_AT, gate + SETTLE_TMAX)}, placements=PLACEMENTS)
    time, columns = waveform.read_wrdata(folder / "wake.txt", COLUMNS)
    return startup_time(time, columns["irx"], WAKE_AT, gate)


def burst_run(session, code):
    """Start-up and word boundary of each wake of a burst run at one deskew code."""
    # the burst runs open the gate one clk cycle after en: the settle run shows the receiver
    # started long before the settle count ends, and waiting the whole count at the fine
    # step would cost about eight CPU minutes a code
    schedule = wake_schedule(1)
    _, folder = session.deck("strobe_wake.sp", name=f"strobe_wake{code}",
                             files={"stimulus.spice": burst_stimulus(schedule, code)}, placements=PLACEMENTS)
    time, columns = waveform.read_wrdata(folder / "wake.txt", COLUMNS)
    threshold = characterise.spicerun_vdd(folder) / 2
    return [{"startup": startup_time(time, columns["irx"], wake["en"], wake["preamble"]),
             "boundary": boundary(time, columns["ck1g"], columns["ph0"], wake["data"], threshold)}
            for wake in schedule]


def summary(settle, outcome, settle_startup):
    """Figures from {code: [wake results]} and the settle run's start-up (s): boundary
    changes summed over the codes, the longest start-up and the settle count's margin over
    it, and the count of burst wakes."""
    changes = sum(boundary_changes([result["boundary"] for result in results]) for results in outcome.values())
    startups = [result["startup"] for results in outcome.values() for result in results]
    if not startups:
        raise WakeError("no wake was measured")
    startup = max(startups + [settle_startup])
    return {"boundary_changes": changes, "startup_ns": startup * 1e9,
            "settle_margin_ns": (settle * CLOCK_PERIOD - startup) * 1e9, "wakes": len(startups)}


def session_for(corner, workers):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header or netlist:
        if not (header and netlist and os.environ.get("SIGNOFF_DIR")):
            raise spicerun.SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR go together")
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        return run.Session(corner, pathlib.Path(os.environ["SIGNOFF_DIR"]) / "work", header, netlist, workers)
    return run.Session(corner, ROOT / "build" / "strobe_wake" / corner, workers=workers)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MAYWAKE_WORKERS", "1")))
    args = parser.parse_args()

    start = clock.monotonic()
    try:
        settle = settle_cycles()
        session = session_for(args.corner, max(1, args.workers))
        jobs = [(settle_run, (session, settle))] + [(burst_run, (session, code)) for code in CODES]
        results = session.parallel(jobs)
        outcome = dict(zip(CODES, results[1:]))
        figures = summary(settle, outcome, results[0])
    except (spicerun.SimulationError, characterise.MeasurementError, waveform.WaveformError, WakeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {run.children_cpu():.1f}")
        return 1

    print(f"settle run: start-up {results[0] * 1e9:.3f} ns over {settle} clk cycles")
    for code, wakes in outcome.items():
        for index, result in enumerate(wakes):
            ck, ph = result["boundary"]
            print(f"code {code} wake {index}: start-up {result['startup'] * 1e9:.3f} ns, "
                  f"ck1g {ck / UI:.2f} UI and ph0 {ph / UI:.2f} UI after the first burst bit")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {run.children_cpu():.1f}")
    print(f"wall_time_s = {clock.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
