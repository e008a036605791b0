"""Plots for the datasheet from one blocks or lane run folder (its work/ subfolder).

python3 scripts/plots.py RUN_FOLDER LABEL writes doc/pulse_response.png and
doc/vtc_transfer.png; LABEL names the run in each title."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "bench"), str(ROOT / "model")]

import characterise  # noqa: E402
from maywake import UI, waveform  # noqa: E402


def finish(figure, axis, xlabel, ylabel, title, out):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def pulse_plot(folder, label, out):
    time, columns = waveform.read_wrdata(folder / "pulse" / "pulse.txt", ["held", "far_v"])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for line, start, colour in (("victim", 1e-9, "C0"), ("aggressor 1", 3.5e-9, "C1"), ("aggressor 2", 6e-9, "C2")):
        window = (time > start - 0.1e-9) & (time < start + 1.4e-9)
        base = np.interp(start - 0.05e-9, time, columns["held"])
        axis.plot((time[window] - start) * 1e12, (columns["held"][window] - base) * 1e3, colour, label=line)
    finish(figure, axis, "time after the bit leaves the driver (ps)", "track-and-hold output (mV)",
           f"single-bit pulse responses, schematic, {label}", out)


def vtc_plot(folder, label, out):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    schedule = characterise.slice_schedule()
    half = characterise.spicerun_vdd(folder / "slice0") / 2
    for index in range(4):
        time, columns = waveform.read_wrdata(folder / f"slice{index}" / "slice.txt", ["phb", "dh", "dl", "q"])
        gaps = characterise.evaluation_gaps(time, columns["phb"], columns["dh"], columns["dl"], len(schedule), half)
        table = characterise.slice_figures(schedule, gaps)
        axis.plot(table["curve_mv"], table["curve_ps"], marker="o", markersize=3,
                  label=f"slice {index}, {table['gain_ps_per_mv']:.2f} ps/mV")
    finish(figure, axis, "input above VREF at the pad (mV), trim code 16",
           "gap t(out_l) - t(out_h) at the DFE output (ps)",
           f"converter transfer with the lane's draw, schematic, {label}", out)


def main():
    folder = pathlib.Path(sys.argv[1])
    label = sys.argv[2]
    pulse_plot(folder, label, ROOT / "doc" / "pulse_response.png")
    vtc_plot(folder, label, ROOT / "doc" / "vtc_transfer.png")


if __name__ == "__main__":
    main()
