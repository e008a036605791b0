"""The model's gap at the phase detector over the lane's burst, from the blocks bench's
pulse (one track-and-hold held in track) and from the pulse read at the four switching
track-and-holds of bench/pulse_lane.py.

python3 scripts/switched_pulse_gap.py RUN_FOLDER PULSE_LANE_JSON [--lane LANE_JSON] [--read N]
Each switched sample is taken as the tracked pulse at the same instant plus the measured
difference, so that a phase edge placed a picosecond off the model's instant moves nothing
but that difference. Without the lane's own burst record (--lane, with its compared bits
and transistor gaps) the compared bits are those of a 272-bit window, with each of the four
possible assignments of bits to slices."""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import pulse_lane  # noqa: E402
from eye_plot import read_codes  # noqa: E402
from maywake import link as links  # noqa: E402
from maywake import measurements  # noqa: E402
from maywake import pulse as pulses  # noqa: E402

SLICES = 4
LINES = ("v", "a1", "a2")
FIELDS = {"v": "victim_mv", "a1": "aggressor1_mv", "a2": "aggressor2_mv"}
WINDOW = (24, 296)


def cursor_sets(link, instants, switched=None, read=0, dropped=()):
    """Per slice and line, cursors by bit offset n (mV, half the single-bit response), and
    the spread of the switched samples' instants about the model's. The launches named in
    dropped (indices into pulse_lane.launches()) keep the tracked cursors that they read."""
    pulse = link.corner.pulse
    time = pulse.time_ps
    ui = link.ui_ps
    sets = []
    misplaced = []
    for k in range(SLICES):
        lines = {}
        offsets = pulses.cursor_offsets(time, instants[k], ui)
        for line in LINES:
            response = getattr(pulse, FIELDS[line])
            values = {int(n): 0.5 * float(pulses.sample(time, response, instants[k] + n * ui)) for n in offsets}
            if switched is not None:
                for at, readings in switched[line][k]:
                    n = int(round((at - instants[k]) / ui))
                    if n not in values or any(pulse_lane.launches()[index][0] == line
                                              and (k - index - n) % SLICES == 0 for index in dropped):
                        continue
                    misplaced.append(at - instants[k] - n * ui)
                    tracked = float(pulses.sample(time, response, at))
                    values[n] += 0.5 * (readings[read] - tracked)
            lines[line] = values
        sets.append(lines)
    return sets, (float(np.mean(misplaced)), float(np.ptp(misplaced))) if misplaced else None


def gaps(link, codes, cursors, victim, aggressors, compared):
    """Signed model gap of every compared bit, as Link.worst_gap_ps takes it: on the
    branch that the previous sent bit selects, at that branch's codes."""
    in_time = link.dfe_in_time(link.ui_ps - link.corner.strobe.quad_err_ps)
    dfe = tuple(codes["dfe"]) if in_time else (0, 0)
    bits = {"v": np.asarray(victim), "a1": np.asarray(aggressors[0]), "a2": np.asarray(aggressors[1])}
    result = []
    for index, k in compared:
        held = 0.0
        for line in LINES:
            symbols = 2.0 * bits[line] - 1.0
            for n, value in cursors[k][line].items():
                if 0 <= index - n < len(symbols):
                    held += symbols[index - n] * value
        branch = 1 if victim[index - 1] else 0
        gap = link.branch_gap_ps(k, branch, held, codes["trims"][k], dfe[branch], codes["fine"][k][branch])
        result.append(gap if victim[index] else -gap)
    return np.array(result)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("pulse_lane")
    parser.add_argument("--lane")
    parser.add_argument("--read", type=int, default=0)
    parser.add_argument("--drop", type=int, action="append", default=[], help="launch index whose samples are left out")
    args = parser.parse_args()

    folder = pathlib.Path(args.run)
    link = links.Link(measurements.load(folder / "blocks.json"))
    try:
        trims, dfe, fines, deskew = read_codes(folder / "codes.json")
    except ValueError as error:
        sys.exit(f"error: {error}")
    codes = {"trims": trims, "dfe": list(dfe), "fine": fines, "deskew": deskew}
    measured = json.loads(pathlib.Path(args.pulse_lane).read_text())
    instants = [link.sampling_ps(k, codes["deskew"]) for k in range(SLICES)]

    tracked, _ = cursor_sets(link, instants)
    switched, placement = cursor_sets(link, instants, measured["pulses"], args.read, args.drop)
    print(f"read {measured['reads_ps'][args.read]:g} ps after the phase falls; switched instants "
          f"{placement[0]:+.2f} ps off the model's on average, spread {placement[1]:.2f} ps")
    print("slice  h0 tracked  h0 switched  h1 tracked  h1 switched  h2 tracked  h2 switched  h-1 tracked  h-1 switched")
    for k in range(SLICES):
        cells = [cursors[k]["v"].get(n, 0.0) for n in (0, 1, 2, -1) for cursors in (tracked, switched)]
        print(f"{k:5d} " + " ".join(f"{value:11.2f}" for value in cells))

    if args.lane:
        lane = json.loads(pathlib.Path(args.lane).read_text())
        records = [("lane", lane["victim_bits"], lane["aggressor_bits"], lane["compared"],
                    np.array(lane["gaps_ps"]))]
    else:
        from lane import stimulus
        _, record = stimulus({"trim": codes["trims"], "dfe": codes["dfe"], "fine": codes["fine"],
                              "deskew": codes["deskew"]})
        victim = record["victim_bits"]
        aggressors = [record["aggressor_bits"]["a1"], record["aggressor_bits"]["a2"]]
        records = [(f"rotation {rotation}", victim, aggressors,
                    [(index, (index + rotation) % SLICES) for index in range(*WINDOW)], None)
                   for rotation in range(SLICES)]
    for name, victim, aggressors, compared, transistor in records:
        if isinstance(aggressors, dict):
            aggressors = [aggressors["a1"], aggressors["a2"]]
        before = gaps(link, codes, tracked, victim, aggressors, compared)
        after = gaps(link, codes, switched, victim, aggressors, compared)
        line = (f"{name}: worst {before.min():.3f} -> {after.min():.3f} ps, mean {before.mean():.2f} -> "
                f"{after.mean():.2f} ps, mean change {np.mean(after - before):+.2f} ps")
        if transistor is not None:
            good = np.isfinite(transistor)
            line += (f"; transistors worst {transistor[good].min():.2f}, mean model less transistors "
                     f"{np.mean(before[good] - transistor[good]):+.2f} -> {np.mean(after[good] - transistor[good]):+.2f} ps")
        print(line)


if __name__ == "__main__":
    main()
