"""Plots for the datasheet from one blocks or lane run's corner table (work/blocks.json).

python3 scripts/plots.py TABLE LABEL writes doc/pulse_response.png and
doc/vtc_transfer.png; LABEL names the run in each title."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from maywake import measurements  # noqa: E402


def finish(figure, axis, xlabel, ylabel, title, out):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def pulse_plot(corner, label, out):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    pulse = corner.pulse
    window = pulse.time_ps < 1400
    for name, response, colour in (("victim", pulse.victim_mv, "C0"), ("aggressor 1", pulse.aggressor1_mv, "C1"),
                                   ("aggressor 2", pulse.aggressor2_mv, "C2")):
        axis.plot(pulse.time_ps[window], np.asarray(response)[window], colour, label=name)
    finish(figure, axis, "time after the bit leaves the driver (ps)", "track-and-hold output (mV)",
           f"single-bit pulse responses, schematic, {label}", out)


def vtc_plot(corner, label, out):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index, converter in enumerate(corner.converters):
        for number, branch in enumerate(converter.branches):
            inner = np.abs(branch.curve_mv) <= 60
            gain = np.polyfit(branch.curve_mv[inner], branch.curve_ps[inner], 1)[0]
            axis.plot(branch.curve_mv, branch.curve_ps, f"C{index}", linestyle=("-", "--")[number], marker="o",
                      markersize=3, label=f"slice {index} branch {number}, {gain:.2f} ps/mV")
    finish(figure, axis, "input above VREF at the pad (mV), trim code 16, DFE code 0, fine 0",
           "gap t(out_l) - t(out_h) at the phase detector (ps)",
           f"converter transfer with the lane's draw, schematic, {label}", out)


def main():
    corner = measurements.load(sys.argv[1])
    label = sys.argv[2]
    pulse_plot(corner, label, ROOT / "doc" / "pulse_response.png")
    vtc_plot(corner, label, ROOT / "doc" / "vtc_transfer.png")


if __name__ == "__main__":
    main()
