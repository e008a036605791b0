#!/usr/bin/env python3
"""Coupled RLGC ladder of the DQ and strobe channel, and its scikit-rf reference."""

import argparse
import functools
import pathlib
import sys

import numpy as np
from scipy.optimize import nnls

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "lane" / "channel.spice"
AC_DECK = ROOT / "bench" / "channel_ac.sp"
PLOT = ROOT / "doc" / "channel_loss.png"
RUN_FOLDER = ROOT / "build" / "channel"

# line per metre, SKIN in ohm/(m sqrt(Hz)), C_SELF at F_REFERENCE
LENGTH = 0.05
R_DC = 60.0
SKIN = 0.0211
L_SELF = 311e-9
C_SELF = 140e-12
TAN_DELTA = 0.02
F_REFERENCE = 8e9

# neighbour coupling (k_L = 0.10, k_C = 0.09)
L_MUTUAL = 31.1e-9
C_MUTUAL = 12.6e-12

# ladder
SECTIONS = 120
# Skin and dielectric branches are lumped on every sixth section to keep the element count
# down. The lumps sit 16 ps apart, so their periodic loading shows only above about 12 GHz.
LOSS_SPACING = 6
SKIN_CORNERS = (14e6, 160e6, 1.2e9, 9.3e9, 110e9)
DEBYE_POLES = (175e6, 2.2e9, 27e9)
Z_PORT = 50.0

# test pulse and known figures
BIT = 62.5e-12
EDGE = 20e-12
SWING = 0.7
PULSE_START = 50e-12
DELAY = 350e-12


def series_impedance(freq):
    """Victim series impedance per metre. The skin term carries an equal reactance to stay causal."""
    freq = np.asarray(freq, dtype=float)
    return R_DC + SKIN * (1 + 1j) * np.sqrt(freq) + 2j * np.pi * freq * L_SELF


def shunt_admittance(freq):
    """Victim shunt admittance per metre, with a constant loss tangent (causal constant-Q form)."""
    freq = np.asarray(freq, dtype=float)
    angle = np.arctan(TAN_DELTA)
    capacitance = C_SELF * (1j * freq / F_REFERENCE) ** (-2 * angle / np.pi)
    return 2j * np.pi * freq * capacitance


@functools.cache
def skin_branches():
    """Parallel R-L branches per metre whose series sum follows the skin term."""
    freq = np.logspace(np.log10(30e6), np.log10(50e9), 200)
    target = SKIN * (1 + 1j) * np.sqrt(freq)
    basis = np.array([1j * freq / corner / (1 + 1j * freq / corner) for corner in SKIN_CORNERS]).T
    basis = basis / np.abs(target)[:, None]
    scaled = target / np.abs(target)
    resistance, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([scaled.real, scaled.imag]))
    return [(r, r / (2 * np.pi * corner)) for r, corner in zip(resistance, SKIN_CORNERS) if r > 0]


@functools.cache
def debye_branches():
    """High-frequency capacitance and series R-C branches per metre that follow the dielectric."""
    freq = np.logspace(np.log10(100e6), np.log10(50e9), 200)
    target = shunt_admittance(freq) / (2j * np.pi * freq)
    columns = [np.ones_like(freq, dtype=complex)] + [1 / (1 + 1j * freq / pole) for pole in DEBYE_POLES]
    basis = np.array(columns).T
    matrix = np.vstack([basis.real / C_SELF, basis.imag / (C_SELF * TAN_DELTA)])
    goal = np.concatenate([target.real / C_SELF, target.imag / (C_SELF * TAN_DELTA)])
    values, _ = nnls(matrix, goal)
    branches = [(1 / (2 * np.pi * pole * c), c) for c, pole in zip(values[1:], DEBYE_POLES) if c > 0]
    return values[0], branches


def ladder_series_impedance(freq):
    """Series impedance per metre that the ladder realises."""
    freq = np.asarray(freq, dtype=float)
    omega = 2j * np.pi * freq
    skin = sum(r * omega * l / (r + omega * l) for r, l in skin_branches())
    return R_DC + skin + omega * L_SELF


def ladder_shunt_admittance(freq):
    """Shunt admittance per metre that the ladder realises."""
    freq = np.asarray(freq, dtype=float)
    omega = 2j * np.pi * freq
    c_high, branches = debye_branches()
    return omega * c_high + sum(omega * c / (1 + omega * r * c) for r, c in branches)


def value(number):
    return f"{number:.6g}"


class Writer:
    """Netlist lines of one ladder, conductor by conductor."""

    def __init__(self, conductors, near_ports, far_ports):
        self.conductors = conductors
        self.near = dict(zip(conductors, near_ports))
        self.far = dict(zip(conductors, far_ports))
        self.lines = []

    def node(self, conductor, index):
        if index == 0:
            return self.near[conductor]
        if index == SECTIONS:
            return self.far[conductor]
        return f"{conductor}_{index}"

    def add(self, *fields):
        self.lines.append(" ".join(str(field) for field in fields))

    def series(self, conductor, index, loss):
        section = LENGTH / SECTIONS
        start = self.node(conductor, index)
        end = self.node(conductor, index + 1)
        name = f"{conductor}_{index}"
        if loss:
            group = section * LOSS_SPACING
            self.add(f"r{name}", start, f"{name}d", value(R_DC * group))
            previous = f"{name}d"
            for number, (r, l) in enumerate(skin_branches(), start=1):
                self.add(f"r{name}s{number}", previous, f"{name}s{number}", value(r * group))
                self.add(f"l{name}s{number}", previous, f"{name}s{number}", value(l * group))
                previous = f"{name}s{number}"
            start = previous
        self.add(f"l{name}", start, end, value(L_SELF * section))

    def shunt(self, conductor, index, capacitance, dielectric):
        section = LENGTH / SECTIONS
        weight = 0.5 if index in (0, SECTIONS) else 1.0
        node = self.node(conductor, index)
        name = f"{conductor}_{index}"
        self.add(f"c{name}", node, 0, value(capacitance * section * weight))
        if dielectric:
            group = section * LOSS_SPACING
            for number, (r, c) in enumerate(debye_branches()[1], start=1):
                self.add(f"r{name}e{number}", node, f"{name}e{number}", value(r / group))
                self.add(f"c{name}e{number}", f"{name}e{number}", 0, value(c * group))


def loss_section(index):
    return index % LOSS_SPACING == LOSS_SPACING // 2


def ladder(name, conductors, near_ports, far_ports, coupled):
    writer = Writer(conductors, near_ports, far_ports)
    section = LENGTH / SECTIONS
    c_high = debye_branches()[0]
    writer.add(f".subckt {name}", *near_ports, *far_ports)

    for index in range(SECTIONS):
        for conductor in conductors:
            writer.series(conductor, index, loss_section(index))
        if coupled:
            for first, second in zip(conductors, conductors[1:]):
                writer.add(f"k{first}{second}_{index}", f"l{first}_{index}", f"l{second}_{index}",
                           value(L_MUTUAL / L_SELF))

    # the dielectric branches carry the loss of the whole self capacitance, so mutual capacitors stay lossless
    for index in range(SECTIONS + 1):
        dielectric = index > 0 and loss_section(index - 1)
        for position, conductor in enumerate(conductors):
            neighbours = 0
            if coupled:
                neighbours = (position > 0) + (position < len(conductors) - 1)
            writer.shunt(conductor, index, c_high - neighbours * C_MUTUAL, dielectric)
        if coupled:
            weight = 0.5 if index in (0, SECTIONS) else 1.0
            for first, second in zip(conductors, conductors[1:]):
                writer.add(f"c{first}{second}_{index}", writer.node(first, index), writer.node(second, index),
                           value(C_MUTUAL * section * weight))

    writer.add(f".ends {name}")
    return writer.lines


def netlist_text():
    section_delay = np.sqrt(L_SELF * debye_branches()[0]) * LENGTH / SECTIONS
    head = [
        "* generated by scripts/channel.py from its per-metre line values, do not edit",
        "* regenerate with: python3 scripts/channel.py",
        f"* {LENGTH * 1e3:g} mm, {SECTIONS} sections of {section_delay * 1e12:.2f} ps, "
        f"skin and dielectric branches lumped every {LOSS_SPACING} sections",
        f"* neighbour coupling k_L = {L_MUTUAL / L_SELF:.2f}, k_C = {C_MUTUAL / C_SELF:.2f}, strobe legs uncoupled",
        "",
    ]
    dq = ladder("channel_dq", ["a1", "v", "a2"],
                ["a1_near", "v_near", "a2_near"], ["a1_far", "v_far", "a2_far"], coupled=True)
    strobe = ladder("channel_strobe", ["p", "n"], ["p_near", "n_near"], ["p_far", "n_far"], coupled=False)
    return "\n".join(head + dq + [""] + strobe) + "\n"


def element_count(text):
    return sum(1 for line in text.splitlines() if line[:1].isalpha())


def modal_line(freq, eigenvalue):
    """One propagation mode of the line as a scikit-rf network between 50 ohm ports.

    The inductance and Maxwell capacitance matrices are a I + b T, with T the neighbour
    adjacency, so the eigenvectors of T decouple the line and its equal terminations.
    """
    import skrf

    freq = np.asarray(freq, dtype=float)
    omega = 2j * np.pi * freq
    impedance = series_impedance(freq) + omega * eigenvalue * L_MUTUAL
    admittance = shunt_admittance(freq) - omega * eigenvalue * C_MUTUAL
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(freq, unit="hz"), z0_port=Z_PORT,
                                      z0=np.sqrt(impedance / admittance), gamma=np.sqrt(impedance * admittance))
    return media.line(LENGTH, unit="m")


def reference(freq, line="dq"):
    """Victim S21, FEXT and NEXT from one neighbour, between 50 ohm ports.

    For the DQ line the victim carries half of each of the modes (1, +-sqrt2, 1) / 2.
    A strobe leg is a single uncoupled line.
    """
    if line == "strobe":
        single = modal_line(freq, 0.0).s
        zero = np.zeros(len(single), dtype=complex)
        return {"s21": single[:, 1, 0], "fext": zero, "next": zero}
    even = modal_line(freq, np.sqrt(2)).s
    odd = modal_line(freq, -np.sqrt(2)).s
    return {
        "s21": (even[:, 1, 0] + odd[:, 1, 0]) / 2,
        "fext": (even[:, 1, 0] - odd[:, 1, 0]) / (2 * np.sqrt(2)),
        "next": (even[:, 0, 0] - odd[:, 0, 0]) / (2 * np.sqrt(2)),
    }


def test_source(time):
    """One bit, 0 to 0.7 V with 20 ps edges, from PULSE_START."""
    rise = (time - PULSE_START) / EDGE
    fall = (PULSE_START + EDGE + BIT - time) / EDGE
    return SWING * np.clip(np.minimum(rise, fall), 0, 1)


def reference_pulse(time, line="dq"):
    """Far-end voltage of the victim for test_source, by inverse FFT of the reference S21."""
    step = time[1] - time[0]
    freq = np.fft.rfftfreq(len(time), step)
    s21 = np.empty(len(freq), dtype=complex)
    s21[0] = 2 * Z_PORT / (2 * Z_PORT + R_DC * LENGTH)
    s21[1:] = reference(freq[1:], line)["s21"]
    return np.fft.irfft(np.fft.rfft(test_source(time)) * s21 / 2, len(time))


def read_wave(path):
    """Time and voltage columns of an ngspice wrdata file."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows:
                raise ValueError(f"{path}: text in the data: {line!r}")
            continue
    if len(rows) < 100 or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: expected two columns of at least 100 rows")
    wave = np.array(rows)
    if not np.all(np.isfinite(wave)) or np.any(np.diff(wave[:, 0]) <= 0):
        raise ValueError(f"{path}: time not increasing or values not finite")
    return wave[:, 0], wave[:, 1]


def pulse_error(time, volts, line="dq", step=0.25e-12, points=2 ** 15):
    """Peak error and RMS error of a received pulse against the reference, both relative to its peak.

    The window runs from 2 UI before to 14 UI after the known delay, with no shift of either wave.
    """
    start = PULSE_START + DELAY - 2 * BIT
    stop = PULSE_START + DELAY + 14 * BIT
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"wave covers {time[0]:.3g} to {time[-1]:.3g} s, not the window {start:.3g} to {stop:.3g} s")
    grid = np.arange(points) * step
    expected = reference_pulse(grid, line)
    window = (grid >= start) & (grid <= stop)
    received = np.interp(grid[window], time, volts)
    peak = expected[window].max()
    return {
        "peak": received.max() / peak - 1,
        "rms": np.sqrt(np.mean((received - expected[window]) ** 2)) / peak,
        "reference_peak": peak,
    }


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def run_ac(folder):
    """Run the .ac deck in folder; return its figures and the swept table."""
    sys.path.insert(0, str(ROOT / "bench"))
    import spicerun

    spiceinit(folder)
    deck = folder / AC_DECK.name
    deck.write_text(AC_DECK.read_text())
    figures = spicerun.run(folder, deck)
    table = np.loadtxt(folder / "channel_ac.txt", skiprows=1)
    return figures, table


def plot(folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures, table = run_ac(folder)
    freq = table[:, 0]
    expected = {name: 20 * np.log10(np.abs(wave)) for name, wave in reference(freq).items()}
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for column, (name, label) in enumerate([("s21", "S21"), ("fext", "FEXT"), ("next", "NEXT")], start=1):
        line, = axes.plot(freq / 1e9, table[:, column], label=f"{label}, ladder (.ac)")
        axes.plot(freq / 1e9, expected[name], ":", color=line.get_color(), linewidth=2,
                  label=f"{label}, scikit-rf reference")
    axes.axvline(8, color="grey", linewidth=0.5)
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title(f"DQ channel model, {figures['loss_db_8g']:.2f} dB at 8 GHz\n"
                   "python3 scripts/channel.py --plot", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(PLOT)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true", help="also run the .ac deck and draw doc/channel_loss.png")
    args = parser.parse_args()

    text = netlist_text()
    NETLIST.write_text(text)
    print(f"{NETLIST.relative_to(ROOT)}: {element_count(text)} elements")

    if args.plot:
        for name, number in plot(RUN_FOLDER).items():
            print(f"{name} = {number:.6g}")
        print(f"{PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
