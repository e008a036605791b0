"""Terms of the model's timing margin at the trained codes, per converter.

python3 scripts/margin_terms.py RUN_FOLDER [--json OUT] [--tap-in-time]
RUN_FOLDER holds a corner's blocks.json and codes.json. With --tap-in-time the DFE shift is
taken at every corner, as for a loop with slack; without it, only where the table's loop
slack is positive. For each converter the width at
an estimated 1e-12 (1 mV rms noise, 1.5 ps rms jitter) is read around the trained
sampling instant as the blocks bench reads it and at the widest open region of the grid
(the instant re-optimised for that converter alone), both again with the converter's
effective offset removed, at the trim whose effective offset lies nearest zero, and with
an ideal tap (h1 of the instant, no offset). The DFE tap stays at its code, so its
thresholds do not follow the jittered instant. The effective offset is the midpoint of the
thresholds after a 0 and after a 1, which the converter's own curve pulls off the trimmed
threshold when the DFE shift is taken back to the input."""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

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


def terms(link, codes, in_time=None):
    trims, dfe, deskew = codes["trims"], codes["dfe"], codes["deskew"]
    in_time = link.dfe_active if in_time is None else in_time
    rows = []
    for k in range(SLICES):
        instant = link.sampling_ps(k, deskew)
        trimmed = link.threshold_mv(k, trims[k])
        low, high = link.dfe_thresholds(k, trims[k], dfe, in_time=in_time)
        effective = 0.5 * (low + high)
        cursors = link.cursors(k, instant)
        row = {"slice": k, "trim": trims[k], "instant_ps": instant, "h0_mv": cursors.h(0), "h1_mv": cursors.h(1),
               "trimmed_mv": trimmed, "after_0_mv": low, "after_1_mv": high, "effective_mv": effective,
               "skew_mv": effective - trimmed,
               "cancelled_mv": 0.5 * (high - low)}
        for label, shift in (("", 0.0), ("_zero", effective)):
            ber = eyes.jitter_convolved(link.eye.ber(low - shift, high - shift), link.eye.time_step_ps)
            row[f"trained_ui{label}"] = eyes.eye_width(link.eye.time_ps, ber, instant) / link.ui_ps
            row[f"best_ui{label}"] = widest_ps(link.eye.time_ps, ber)[0] / link.ui_ps
        row["ideal_ui"], row["ideal_best_ui"], row["ideal_best_shift_ps"] = ideal_tap(link, instant)
        row.update(midpoint_trim(link, k, dfe, instant, in_time))
        rows.append(row)
    return rows


def midpoint_trim(link, k, dfe, instant, in_time):
    """The trim whose DFE midpoint at the trained code lies nearest zero, and its width."""
    best = None
    for trim in range(measurements.TRIM_CODES):
        low, high = link.dfe_thresholds(k, trim, dfe, in_time=in_time)
        if abs(low) >= links.BEYOND_MV or abs(high) >= links.BEYOND_MV:
            continue
        effective = 0.5 * (low + high)
        if best is None or abs(effective) < abs(best[1]):
            best = (trim, effective, low, high)
    if best is None:
        raise links.LinkError(f"converter {k}: no trim code has both DFE thresholds on the curve")
    trim, effective, low, high = best
    ber = eyes.jitter_convolved(link.eye.ber(low, high), link.eye.time_step_ps)
    return {"midpoint_trim": trim, "midpoint_effective_mv": effective,
            "midpoint_ui": eyes.eye_width(link.eye.time_ps, ber, instant) / link.ui_ps}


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
    codes = json.loads((folder / "codes.json").read_text())
    rows = terms(link, codes, in_time=True if args.tap_in_time else None)
    margin = link.margin(codes["trims"], codes["dfe"], codes["deskew"])
    summary = {"corner": link.corner.name, "codes": codes, "dfe_active": link.dfe_active,
               "tap_in_time": args.tap_in_time or link.dfe_active,
               "margin_ui": margin["margin_ui"], "converters": rows}
    print(f"{link.corner.name}: margin {margin['margin_ui']:.3f} UI, DFE in the eye {link.dfe_active}, "
          f"tap taken {summary['tap_in_time']}")
    keys = ("trimmed_mv", "after_0_mv", "after_1_mv", "skew_mv", "effective_mv", "cancelled_mv", "h1_mv",
            "trained_ui", "best_ui", "trained_ui_zero", "best_ui_zero", "ideal_ui", "ideal_best_ui",
            "ideal_best_shift_ps", "midpoint_trim", "midpoint_effective_mv", "midpoint_ui")
    print("slice " + " ".join(f"{key[:12]:>12}" for key in keys))
    for row in rows:
        print(f"{row['slice']:5d} " + " ".join(f"{row[key]:12.3f}" for key in keys))
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    main()
