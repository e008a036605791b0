"""Short benches on single blocks, one corner a run: python3 bench/short.py track_hold|cursor.

Under signoff the corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; outside
it the locked corner named by --corner is used with the netlists of $MAYWAKE_NETLISTS."""

import argparse
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import characterise  # noqa: E402
import pulse  # noqa: E402
import run  # noqa: E402
import spicerun  # noqa: E402
from maywake import UI, prbs, waveform  # noqa: E402
from maywake import pulse as pulses  # noqa: E402

LEVELS = ("low", "mid", "high")
TRACK_STEP_AT = 400e-12
TRACK_WINDOW = 300e-12
# the held node must lie within this fraction of the step from the input before it and at the end
SETTLED = 0.02

CURSOR_LAUNCH = 1e-9
CURSOR_AFTER = 1.2e-9


def track_bandwidth(session):
    """Track bandwidth of the track-and-hold at the input's low, middle and high levels,
    with the lane's draw on each copy."""
    placements = [(f"xth_{level}", "track_hold", "xlane.xth0") for level in LEVELS]
    placements += [(f"xvtc_{level}", "vtc", "xlane.xvtc0") for level in LEVELS]
    _, folder = session.deck("track_bandwidth.sp", files={"stimulus.spice": track_stimulus()},
                             placements=placements)
    return track_step_figures(folder / "track_step.txt")


def track_stimulus():
    return f".param tstep={TRACK_STEP_AT:.6e}\n.csparam tstop={TRACK_STEP_AT + TRACK_WINDOW:.6e}\n"


def track_step_figures(path):
    names = [f"{node}_{level}" for level in LEVELS for node in ("in", "held")]
    time, columns = waveform.read_wrdata(path, names)
    pairs = [(columns[f"in_{level}"], columns[f"held_{level}"]) for level in LEVELS]
    return bandwidth_figures(time, pairs, TRACK_STEP_AT)


def time_constant(time, source, held, start):
    """Elmore time constant from the input pin to the held node for a rising step that
    begins at start: the area between the two after start, less their difference at start,
    over the held node's rise. It does not depend on the input's edge."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    held = np.asarray(held, dtype=float)
    if not (time[0] < start < time[-1]):
        raise characterise.MeasurementError("the waveform does not cover the step")
    after = time > start
    span = np.concatenate([[start], time[after]])
    source_after = np.concatenate([[np.interp(start, time, source)], source[after]])
    held_after = np.concatenate([[np.interp(start, time, held)], held[after]])
    rise_source = source_after[-1] - source_after[0]
    rise_held = held_after[-1] - held_after[0]
    if rise_source <= 0:
        raise characterise.MeasurementError("the input does not step up")
    if abs(held_after[0] - source_after[0]) > SETTLED * rise_source:
        raise characterise.MeasurementError(
            f"the held node is {(held_after[0] - source_after[0]) * 1e3:.2f} mV from the input before the step")
    if abs(rise_held / rise_source - 1) > SETTLED:
        raise characterise.MeasurementError(
            f"the held node rose {rise_held / rise_source * 100:.1f} % of the input's step by the end")
    difference = (source_after - held_after) - (source_after[0] - held_after[0])
    area = float(np.sum(0.5 * (difference[1:] + difference[:-1]) * np.diff(span)))
    if area <= 0:
        raise characterise.MeasurementError("the held node leads the input")
    return area / rise_held


def bandwidth_figures(time, pairs, start):
    """Time constant and bandwidth, 1/(2 pi tau), at each level (input, held node), and the
    least bandwidth, in ps and GHz."""
    if len(pairs) != len(LEVELS):
        raise characterise.MeasurementError(f"{len(pairs)} responses for {len(LEVELS)} levels")
    figures = {}
    for level, (source, held) in zip(LEVELS, pairs):
        tau = time_constant(time, source, held, start)
        figures[f"tau_ps_{level}"] = tau * 1e12
        figures[f"bandwidth_ghz_{level}"] = 1 / (2 * np.pi * tau) / 1e9
    figures["bandwidth_ghz"] = min(figures[f"bandwidth_ghz_{level}"] for level in LEVELS)
    return figures


def cursor(session):
    """Main cursor at the held node for one victim bit, aggressors quiet."""
    points = prbs.pwl([1, 0], UI, characterise.EDGE, 0.0, characterise.SWING, start=CURSOR_LAUNCH)
    stimulus = "\n".join([f"vsrc_v src_v 0 {prbs.pwl_text(points)}",
                          "vsrc_a1 src_a1 0 0",
                          "vsrc_a2 src_a2 0 0",
                          f".csparam tstop={CURSOR_LAUNCH + CURSOR_AFTER:.6e}"]) + "\n"
    _, folder = session.deck("cursor.sp", files={"stimulus.spice": stimulus},
                             placements=[("xth", "track_hold", "xlane.xth0"), ("xvtc", "vtc", "xlane.xvtc0")])
    return pulse_file_figures(folder / "cursor.txt")


def pulse_file_figures(path):
    time, columns = waveform.read_wrdata(path, ["held", "far_v"])
    return cursor_figures(time, columns["held"], CURSOR_LAUNCH)


def cursor_figures(time, held, launch, after=CURSOR_AFTER):
    """h0 as the model takes it at the pulse centre: half the held node's response to one bit
    (less its value 50 ps before the launch) at the midpoint of its half-height crossings."""
    step = pulse.PULSE_STEP
    count = int(round((after + pulse.PULSE_BEFORE) / step))
    offsets = -pulse.PULSE_BEFORE + step * np.arange(count)
    grid = launch + offsets
    if len(time) < 2 or grid[0] < time[0] or grid[-1] > time[-1]:
        raise characterise.MeasurementError("the waveform does not cover the response to the bit")
    values = np.interp(grid, time, held)
    response = (values - values[0]) * 1e3
    time_ps = offsets * 1e12
    try:
        centre = pulses.centre_ps(time_ps, response)
    except pulses.PulseError as error:
        raise characterise.MeasurementError(str(error)) from error
    h0 = 0.5 * float(pulses.sample(time_ps, response, [centre])[0])
    return {"h0_mv": h0, "centre_ps": centre, "peak_mv": 0.5 * float(np.max(response))}


BENCHES = {"track_hold": track_bandwidth, "cursor": cursor}


def local_session(bench, corner, overrides, folder):
    folder = pathlib.Path(folder or spicerun.ROOT / "build" / "short" / f"{bench}-{corner}")
    session = run.Session(corner, folder, workers=1)
    spicerun.prepare(folder, header_text=spicerun.corner_header(corner, **overrides))
    return session


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="name=value, as vdd=0.665, outside signoff")
    parser.add_argument("--folder", help="run folder outside signoff")
    args = parser.parse_args()

    try:
        if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST"):
            session = run.session_from_environment(args.corner, 1)
        else:
            overrides = dict(item.split("=", 1) for item in args.at)
            session = local_session(args.bench, args.corner, overrides, args.folder)
        figures = BENCHES[args.bench](session)
    except (spicerun.SimulationError, characterise.MeasurementError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {run.children_cpu():.1f}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {run.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
