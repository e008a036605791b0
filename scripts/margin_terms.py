"""Terms of the model's timing margin at the trained codes, per slice.

python3 scripts/margin_terms.py RUN_FOLDER [--json OUT] [--tap-in-time]
RUN_FOLDER holds a corner's blocks.json and codes.json (trims, dfe as the two branch
codes, fine as [4][2] signed values, deskew). With --tap-in-time the DFE codes are taken
at every corner, as for a select with slack; without it, only where the table's loop
slack is positive. For each slice the width at an estimated 1e-12 (1 mV rms noise, 1.5 ps
rms jitter) is read around the trained sampling instant as the blocks bench reads it and
at the widest open region of the grid (the instant re-optimised for that slice alone),
both again with the slice's effective offset removed, with an ideal tap (thresholds at
-h1 and +h1 of the instant), and after software's fine moves at the trained DFE codes.
The tap stays at its code, so its thresholds do not follow the jittered instant. The
effective offset is the midpoint of the thresholds of branch 0 (after a 0) and branch 1
(after a 1), each from that branch's own curve and codes."""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from eye_plot import read_codes  # noqa: E402
from maywake import eye as eyes  # noqa: E402
from maywake import link as links  # noqa: E402
from maywake import measurements  # noqa: E402

SLICES = 4


def widest_ps(time_ps, ber, target=eyes.TARGET_BER):
    """Width of the widest region below target on the grid and its first grid point;
    (0, None) where none is below."""
    best = (0.0, None)
    below = np.nonzero(ber < target)[0]
    for index in below:
        if index > 0 and ber[index - 1] < target:
            continue
        width = eyes.eye_width(time_ps, ber, time_ps[index], target)
        if width > best[0]:
            best = (width, float(time_ps[index]))
    return best


def width_ui(link, instant, after_0, after_1):
    ber = eyes.jitter_convolved(link.eye.ber(after_0, after_1), link.eye.time_step_ps)
    return eyes.eye_width(link.eye.time_ps, ber, instant) / link.ui_ps


def terms(link, codes, in_time=None):
    trims, dfe, deskew, fines = codes["trims"], tuple(codes["dfe"]), codes["deskew"], codes["fine"]
    in_time = link.dfe_active if in_time is None else in_time
    placement = link.branch_codes(trims, fines, deskew, dfe=dfe)
    rows = []
    for k in range(SLICES):
        instant = link.sampling_ps(k, deskew)
        after_0, after_1 = link.dfe_thresholds(k, trims[k], dfe, fines[k], in_time=in_time)
        effective = 0.5 * (after_0 + after_1)
        cursors = link.cursors(k, instant)
        h1 = cursors.h(1)
        row = {"slice": k, "trim": trims[k], "fine_0": fines[k][0], "fine_1": fines[k][1], "instant_ps": instant,
               "h0_mv": cursors.h(0), "h1_mv": h1, "after_0_mv": after_0, "after_1_mv": after_1,
               "miss_0_mv": after_0 + h1, "miss_1_mv": after_1 - h1, "effective_mv": effective,
               "cancelled_mv": 0.5 * (after_1 - after_0)}
        for label, shift in (("", 0.0), ("_zero", effective)):
            ber = eyes.jitter_convolved(link.eye.ber(after_0 - shift, after_1 - shift), link.eye.time_step_ps)
            row[f"trained_ui{label}"] = eyes.eye_width(link.eye.time_ps, ber, instant) / link.ui_ps
            row[f"best_ui{label}"] = widest_ps(link.eye.time_ps, ber)[0] / link.ui_ps
        row["ideal_ui"], row["ideal_best_ui"], row["ideal_best_shift_ps"] = ideal_tap(link, instant)
        moved = link.dfe_thresholds(k, trims[k], dfe, placement["fine"][k], in_time=in_time)
        row.update({"move_0": placement["move"][k][0], "move_1": placement["move"][k][1],
                    "moved_ui": width_ui(link, instant, *moved)})
        rows.append(row)
    return rows


def ideal_tap(link, instant, step_ps=0.5):
    """Width with no offset and the tap set to h1 at the instant, fixed while the instant
    jitters: at the trained instant, and at the best instant of the grid."""
    def width(at):
        h1 = float(np.interp(at, link.eye.time_ps, link.eye.h1))
        ber = eyes.jitter_convolved(link.eye.ber(-h1, h1), link.eye.time_step_ps)
        return eyes.eye_width(link.eye.time_ps, ber, at) / link.ui_ps
    grid = link.eye.time_ps
    best = max((width(at), at) for at in np.arange(grid[0] + eyes.SPAN_MARGIN_PS / 2, grid[-1] - eyes.SPAN_MARGIN_PS / 2,
                                                   step_ps))
    return width(instant), best[0], best[1] - instant


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--json")
    parser.add_argument("--tap-in-time", action="store_true")
    args = parser.parse_args()
    folder = pathlib.Path(args.run)
    link = links.Link(measurements.load(folder / "blocks.json"))
    try:
        trims, dfe, fines, deskew = read_codes(folder / "codes.json")
    except ValueError as error:
        sys.exit(f"error: {error}")
    codes = {"trims": trims, "dfe": list(dfe), "fine": fines, "deskew": deskew}
    rows = terms(link, codes, in_time=True if args.tap_in_time else None)
    margin = link.margin(codes["trims"], codes["dfe"], codes["deskew"], codes["fine"])
    summary = {"corner": link.corner.name, "codes": codes, "dfe_active": link.dfe_active,
               "tap_in_time": args.tap_in_time or link.dfe_active,
               "margin_ui": margin["margin_ui"], "converters": rows}
    print(f"{link.corner.name}: margin {margin['margin_ui']:.3f} UI, DFE in the eye {link.dfe_active}, "
          f"tap taken {summary['tap_in_time']}")
    keys = ("fine_0", "fine_1", "after_0_mv", "after_1_mv", "miss_0_mv", "miss_1_mv", "effective_mv",
            "cancelled_mv", "h1_mv", "trained_ui", "best_ui", "trained_ui_zero", "best_ui_zero", "ideal_ui",
            "ideal_best_ui", "ideal_best_shift_ps", "move_0", "move_1", "moved_ui")
    print("slice " + " ".join(f"{key[:12]:>12}" for key in keys))
    for row in rows:
        print(f"{row['slice']:5d} " + " ".join(f"{row[key]:12.3f}" for key in keys))
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    main()
