"""Statistical eye and bathtubs of one corner table at a set of codes.

python3 scripts/eye_plot.py TABLE CODES_JSON OUT.png, where CODES_JSON holds
{"trims": [t0, t1, t2, t3], "dfe": [branch 0, branch 1], "fine": [[v0, v1] x 4], "deskew": n}.
The eye is that of the slice with the least margin, as BER contours against the midpoint of
its two branch thresholds, both moved together, and the sampling instant."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from maywake import eye as eyes  # noqa: E402
from maywake import link, measurements  # noqa: E402

CONTOURS = [1e-15, 1e-12, 1e-9, 1e-6, 1e-3]
THRESHOLD_SPAN_MV = np.arange(-60.0, 60.25, 0.5)


def is_code(value, high):
    return isinstance(value, int) and not isinstance(value, bool) and 0 <= value <= high


def is_fine(value):
    return isinstance(value, int) and not isinstance(value, bool) and -15 <= value <= 15


def read_codes(path):
    """(trims, dfe, fines, deskew) of a codes file, each checked."""
    try:
        codes = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no codes ({error})") from error
    if not isinstance(codes, dict):
        raise ValueError(f"{path}: not an object")
    trims, dfe, fines, deskew = (codes.get(key) for key in ("trims", "dfe", "fine", "deskew"))
    if not (isinstance(trims, list) and len(trims) == 4 and all(is_code(code, 31) for code in trims)):
        raise ValueError(f"{path}: trims must be four codes in 0..31")
    if not (isinstance(dfe, list) and len(dfe) == 2 and all(is_code(code, 7) for code in dfe)):
        raise ValueError(f"{path}: dfe must be the two branch codes in 0..7")
    if not (isinstance(fines, list) and len(fines) == 4
            and all(isinstance(pair, list) and len(pair) == 2 and all(is_fine(value) for value in pair)
                    for pair in fines)):
        raise ValueError(f"{path}: fine must be four pairs of values in -15..15")
    if not is_code(deskew, 63):
        raise ValueError(f"{path}: deskew must be a code in 0..63")
    return trims, tuple(dfe), fines, deskew


def ber_map(lane, slice_index, trim, dfe, fine):
    """Jittered BER with both thresholds moved by each entry of THRESHOLD_SPAN_MV."""
    after_0, after_1 = lane.dfe_thresholds(slice_index, trim, dfe, fine)
    return np.array([eyes.jitter_convolved(lane.eye.ber(after_0 + move, after_1 + move), lane.eye.time_step_ps)
                     for move in THRESHOLD_SPAN_MV])


def plot(corner, trims, dfe, fines, deskew_code, out):
    lane = link.Link(corner)
    result = lane.margin(trims, dfe, deskew_code, fines)
    worst = result["worst_slice"]
    instant = lane.sampling_ps(worst, deskew_code)
    if instant is None:
        raise ValueError(f"deskew code {deskew_code} has no sampling instant")
    midpoint = result["offset_mv"][worst]

    figure, (eye_axis, tub_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)
    level = np.log10(np.maximum(ber_map(lane, worst, trims[worst], dfe, fines[worst]), 1e-30))
    time = lane.eye.time_ps - instant
    lines = eye_axis.contour(time, THRESHOLD_SPAN_MV + midpoint, level,
                             levels=np.log10(CONTOURS), colors=["C3", "C1", "C2", "C0", "C7"])
    eye_axis.clabel(lines, fmt=lambda value: f"1e{value:.0f}", fontsize=7)
    eye_axis.plot([0.0], [midpoint], "r+", markersize=10, label="trained")
    eye_axis.set_xlabel("time from the sampling instant (ps)")
    eye_axis.set_ylabel("midpoint of the branch thresholds (mV)")
    eye_axis.set_title(f"slice {worst}, BER contours", fontsize=9)
    eye_axis.legend(fontsize=7, loc="upper right")

    for index in range(4):
        offsets, ber = lane.bathtub(index, trims, dfe, deskew_code, fines)
        tub_axis.semilogy(offsets, np.maximum(ber, 1e-30),
                          label=f"slice {index}, {result['width_ui'][index]:.3f} UI")
    tub_axis.axhline(eyes.TARGET_BER, color="k", linewidth=0.8, linestyle="--")
    tub_axis.set_ylim(1e-30, 1.0)
    tub_axis.set_xlim(-lane.ui_ps / 2, lane.ui_ps / 2)
    tub_axis.set_xlabel("time from the sampling instant (ps)")
    tub_axis.set_ylabel("estimated BER")
    tub_axis.set_title(f"bathtubs, margin {result['margin_ui']:.3f} UI", fontsize=9)
    tub_axis.legend(fontsize=7, loc="lower right")
    for axis in (eye_axis, tub_axis):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"statistical eye, {corner.source}, {corner.name}: trims {trims}, DFE {list(dfe)}, "
                    f"deskew {deskew_code}; 1 mV rms noise, 1.5 ps rms jitter", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        print("usage: eye_plot.py TABLE CODES_JSON OUT.png", file=sys.stderr)
        return 2
    try:
        corner = measurements.load(sys.argv[1])
        trims, dfe, fines, deskew_code = read_codes(sys.argv[2])
        plot(corner, trims, dfe, fines, deskew_code, sys.argv[3])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
