"""Pulse responses read at the lane's four switching track-and-holds, against the blocks
bench's pulse, which holds one track-and-hold in track.

python3 bench/pulse_lane.py --run build/signoff/blocks_tt/spec/blocks/tt/work --corner tt
The run folder holds the corner's blocks.json and codes.json. Each slice's phase falls at
its sampling instant at the trained deskew code, and every line is launched four times, one
UI apart against the phases, so that the four slices read every cursor."""

import argparse
import json
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import run  # noqa: E402
import spicerun  # noqa: E402
from characterise import EDGE, SWING, MeasurementError, code_bits, spicerun_vdd  # noqa: E402
from maywake import UI, prbs, waveform  # noqa: E402
from maywake import link as links  # noqa: E402
from maywake import measurements  # noqa: E402
from pulse import PULSE_AFTER, PULSE_BEFORE  # noqa: E402

SLICES = 4
PERIOD = 4 * UI
LINES = ("v", "a1", "a2")
COLUMNS = {"v": "victim_mv", "a1": "aggressor1_mv", "a2": "aggressor2_mv"}
FIRST_LAUNCH = 1.0e-9
# 41 UI between launches: 40 UI of window and one more, so that the launches step through
# the four phases
LAUNCH_SPACING = 41
# the held node is read this long after its phase falls
READS = (5e-12, 10e-12, 20e-12)
# the phase drivers' delay, assumed when the sources are placed; the instants used are
# the measured falling edges
DRIVER_DELAY = 6.5e-12
DC_LEVELS = (0.25, 0.29, 0.33, 0.37)
DC_PERIODS = 6


def launches():
    """(line, launch time) for every launch, victim first."""
    order = [(line, repeat) for line in LINES for repeat in range(SLICES)]
    return [(line, FIRST_LAUNCH + index * LAUNCH_SPACING * UI) for index, (line, _) in enumerate(order)]


def phase_sources(instants_ps):
    """Sources whose buffered phase k falls at FIRST_LAUNCH + instant k + k UI, every
    period; the track phase is 125 ps long."""
    lines = []
    for k in range(SLICES):
        fall = FIRST_LAUNCH + instants_ps[k] * 1e-12 + k * UI - DRIVER_DELAY
        delay = float(np.mod(fall - 132.5e-12, PERIOD))
        lines.append(f"vph{k} phsrc{k} 0 pulse(0 {{vdd}} {delay:.6e} 15p 15p 110p 250p)")
        lines.append(f"vphb{k} phbsrc{k} 0 pulse({{vdd}} 0 {delay:.6e} 15p 15p 110p 250p)")
    return lines


def trim_sources(trims):
    lines = []
    for k in range(SLICES):
        for net, bit in code_bits(f"trim{k}_", trims[k], 5):
            lines.append(f"vset_{net} {net} 0 {'pwl(0 0 100p {vdd})' if bit else '0'}")
    return lines


def pulse_stimulus(instants_ps, trims):
    lines = []
    # one bit more after the last launch, so that the line returns low after it
    total = (len(launches()) - 1) * LAUNCH_SPACING + 2
    for line in LINES:
        pattern = [0] * total
        for index, (name, start) in enumerate(launches()):
            if name == line:
                pattern[index * LAUNCH_SPACING] = 1
        points = prbs.pwl(pattern, UI, EDGE, 0.0, SWING, start=FIRST_LAUNCH)
        lines.append(f"vsrc_{line} src_{line} 0 {prbs.pwl_text(points)}")
    lines += phase_sources(instants_ps) + trim_sources(trims)
    stop = launches()[-1][1] + PULSE_AFTER + PERIOD
    lines.append(f".csparam tstop={stop:.6e}")
    return "\n".join(lines) + "\n"


def dc_stimulus(instants_ps, trims):
    steps = []
    for index, level in enumerate(DC_LEVELS):
        steps += [(index * DC_PERIODS * PERIOD + (PERIOD if index else 0), level),
                  ((index + 1) * DC_PERIODS * PERIOD, level)]
    points = [(0.0, DC_LEVELS[0])] + [(FIRST_LAUNCH + time, level) for time, level in steps]
    lines = [f"vdq dqsrc 0 {prbs.pwl_text(points)}"]
    lines += phase_sources(instants_ps) + trim_sources(trims)
    lines.append(f".csparam tstop={FIRST_LAUNCH + len(DC_LEVELS) * DC_PERIODS * PERIOD:.6e}")
    return "\n".join(lines) + "\n"


def held_samples(time, columns, threshold):
    """For each slice, the falling edges of its phase and the held node READS after each."""
    samples = []
    for k in range(SLICES):
        falls = waveform.crossings(time, columns[f"ph{k}"], threshold, rising=False)
        falls = falls[falls > 200e-12]
        falls = falls[falls + max(READS) < time[-1]]
        if len(falls) < 8:
            raise MeasurementError(f"ph{k} gives {len(falls)} falling edges")
        values = np.array([np.interp(falls + read, time, columns[f"held{k}"]) for read in READS])
        samples.append((falls, values))
    return samples


def dc_gain(samples):
    """Slope of the held level against the dc level at the pad, per slice and read, fitted
    over the last half of each level's periods."""
    gains = np.zeros((SLICES, len(READS)))
    for k, (falls, values) in enumerate(samples):
        levels, held = [], []
        for index, level in enumerate(DC_LEVELS):
            end = FIRST_LAUNCH + (index + 1) * DC_PERIODS * PERIOD
            keep = (falls > end - DC_PERIODS * PERIOD / 2) & (falls < end)
            if not np.any(keep):
                raise MeasurementError(f"slice {k} holds no sample at {level} V")
            levels.append(level)
            held.append(values[:, keep].mean(axis=1))
        held = np.array(held)
        for read in range(len(READS)):
            gains[k, read] = np.polyfit(levels, held[:, read], 1)[0]
    return gains


def switched_pulses(samples, gains):
    """Each slice's samples of each line's response: (instant after launch in ps, mV
    referred to the pad through the dc gain), per read."""
    result = {line: [[] for _ in range(SLICES)] for line in LINES}
    for line, start in launches():
        for k, (falls, values) in enumerate(samples):
            before = np.nonzero(falls < start - PULSE_BEFORE)[0]
            if not len(before):
                raise MeasurementError(f"slice {k} has no sample before the launch at {start * 1e9:.3f} ns")
            base = values[:, before[-1]]
            inside = np.nonzero((falls >= start - PULSE_BEFORE) & (falls <= start + PULSE_AFTER))[0]
            for index in inside:
                result[line][k].append(((falls[index] - start) * 1e12,
                                        ((values[:, index] - base) / gains[k] * 1e3).tolist()))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="folder with blocks.json and codes.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args()

    source = pathlib.Path(args.run)
    table = measurements.load(source / "blocks.json")
    codes = json.loads((source / "codes.json").read_text())
    link = links.Link(table)
    instants = [link.sampling_ps(k, codes["deskew"]) for k in range(SLICES)]

    folder = pathlib.Path(args.folder or spicerun.ROOT / "build" / "dev" / f"pulse_lane-{args.corner}")
    session = run.Session(args.corner, folder, workers=1)
    placements = ([(f"xth{k}", "track_hold", f"xlane.xth{k}") for k in range(SLICES)]
                  + [(f"xvtc{k}", "vtc", f"xlane.xvtc{k}") for k in range(SLICES)])
    names = [f"held{k}" for k in range(SLICES)] + [f"ph{k}" for k in range(SLICES)] + ["far_v"]

    cpu = {}
    outcome = {}
    for deck, text in (("pulse_dc.sp", dc_stimulus(instants, codes["trims"])),
                       ("pulse_lane.sp", pulse_stimulus(instants, codes["trims"]))):
        before = os.times()
        _, deck_folder = session.deck(deck, files={"stimulus.spice": text}, placements=placements)
        after = os.times()
        cpu[deck] = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        print(f"{deck}: cpu_s = {cpu[deck]:.1f}")
        time, columns = waveform.read_wrdata(deck_folder / pathlib.Path(deck).with_suffix(".txt").name, names)
        outcome[deck] = held_samples(time, columns, spicerun_vdd(deck_folder) / 2)

    gains = dc_gain(outcome["pulse_dc.sp"])
    result = {"corner": args.corner, "run": str(source), "codes": codes, "instants_ps": instants,
              "reads_ps": [read * 1e12 for read in READS], "dc_gain": gains.tolist(),
              "pulses": switched_pulses(outcome["pulse_lane.sp"], gains), "cpu_s": cpu}
    (folder / "pulse_lane.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"dc gain by slice and read: {np.round(gains, 4).tolist()}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    main()
