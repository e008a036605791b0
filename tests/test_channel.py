import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import channel  # noqa: E402
import spicerun  # noqa: E402

PEAK_TOLERANCE = 0.03
RMS_TOLERANCE = 0.01

PULSE_DECK = """channel pulse against the reference
.include lane/channel.spice
vsrc src 0 pulse(0 {swing} {start} {edge} {edge} {top} 100n)
rdq_src src dq_v_near 50
xdq dq_a1_near dq_v_near dq_a2_near dq_a1_far dq_v_far dq_a2_far channel_dq
rdq_a1n dq_a1_near 0 50
rdq_a2n dq_a2_near 0 50
rdq_a1f dq_a1_far 0 50
rdq_vf dq_v_far 0 50
rdq_a2f dq_a2_far 0 50
rst_src src st_p_near 50
xst st_p_near st_n_near st_p_far st_n_far channel_strobe
rst_nn st_n_near 0 50
rst_pf st_p_far 0 50
rst_nf st_n_far 0 50
.control
tran 0.25p 1.5n 0 0.25p
wrdata dq.txt v(dq_v_far)
wrdata strobe.txt v(st_p_far)
.endc
.end
"""


@pytest.fixture(scope="module")
def ac_figures(tmp_path_factory):
    figures, _ = channel.run_ac(tmp_path_factory.mktemp("channel_ac"))
    return figures


@pytest.fixture(scope="module")
def pulse_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    channel.spiceinit(folder)
    deck = folder / "pulse.sp"
    deck.write_text(PULSE_DECK.format(swing=channel.SWING, start=channel.PULSE_START, edge=channel.EDGE,
                                      top=channel.BIT - channel.EDGE))
    spicerun.run(folder, deck)
    return folder


def test_netlist_is_current():
    assert channel.NETLIST.read_text() == channel.netlist_text()


def test_subcircuits_and_sections():
    text = channel.NETLIST.read_text()
    assert ".subckt channel_dq a1_near v_near a2_near a1_far v_far a2_far\n" in text
    assert ".subckt channel_strobe p_near n_near p_far n_far\n" in text
    assert not re.search(r"rscale|cscale|^[vi]", text, re.M)
    section = np.sqrt(channel.L_SELF * channel.C_SELF) * channel.LENGTH / channel.SECTIONS
    assert section <= 3e-12
    assert len(re.findall(r"^lv_\d+ ", text, re.M)) == channel.SECTIONS


def test_branches_follow_the_line():
    freq = np.logspace(np.log10(0.3e9), np.log10(30e9), 60)
    series = channel.ladder_series_impedance(freq) / channel.series_impedance(freq)
    shunt = channel.ladder_shunt_admittance(freq) / channel.shunt_admittance(freq)
    resistance = channel.ladder_series_impedance(freq).real / channel.series_impedance(freq).real
    conductance = channel.ladder_shunt_admittance(freq).real / channel.shunt_admittance(freq).real
    assert np.abs(resistance - 1).max() < 0.03
    assert np.abs(conductance - 1).max() < 0.1
    assert np.abs(np.abs(series) - 1).max() < 0.01
    assert np.abs(np.abs(shunt) - 1).max() < 0.005


def test_reference_known_answers():
    dc = channel.reference([1e3], "strobe")["s21"][0]
    assert abs(dc) == pytest.approx(100 / (100 + channel.R_DC * channel.LENGTH), rel=1e-3)

    freq = np.linspace(10e6, 8e9, 800)
    s21 = channel.reference(freq)["s21"]
    assert -20 * np.log10(abs(s21[-1])) == pytest.approx(10, abs=0.5)
    delay = -np.unwrap(np.angle(s21))[-1] / (2 * np.pi * freq[-1])
    assert delay == pytest.approx(channel.DELAY, rel=0.05)


def test_ac_loss_delay_and_crosstalk(ac_figures):
    assert ac_figures["loss_db_8g"] == pytest.approx(10, abs=0.5)
    assert ac_figures["delay_ps"] == pytest.approx(channel.DELAY * 1e12, rel=0.05)
    assert ac_figures["strobe_loss_db_8g"] == pytest.approx(ac_figures["loss_db_8g"], abs=0.2)

    # saturated NEXT is (k_L + k_C) / 4 for a weak coupling
    coupling = (channel.L_MUTUAL / channel.L_SELF + channel.C_MUTUAL / channel.C_SELF) / 4
    assert ac_figures["next_db_8g"] == pytest.approx(20 * np.log10(coupling), abs=3)

    expected = channel.reference([8e9])
    assert ac_figures["fext_db_8g"] == pytest.approx(20 * np.log10(abs(expected["fext"][0])), abs=1)
    assert ac_figures["next_db_8g"] == pytest.approx(20 * np.log10(abs(expected["next"][0])), abs=1)


@pytest.mark.parametrize("line", ["dq", "strobe"])
def test_pulse_matches_reference(pulse_folder, line):
    time, volts = channel.read_wave(pulse_folder / f"{line}.txt")
    error = channel.pulse_error(time, volts, line)
    assert abs(error["peak"]) < PEAK_TOLERANCE
    assert error["rms"] < RMS_TOLERANCE


def test_comparison_catches_half_swing(pulse_folder):
    time, volts = channel.read_wave(pulse_folder / "dq.txt")
    assert channel.pulse_error(time, volts / 2)["rms"] > RMS_TOLERANCE
    late = np.interp(time - 2 * channel.EDGE, time, volts)
    assert channel.pulse_error(time, late)["rms"] > RMS_TOLERANCE


def test_missing_output_raises(tmp_path):
    with pytest.raises(OSError):
        channel.read_wave(tmp_path / "dq.txt")


@pytest.mark.parametrize("text", [
    "",
    "time v(dq_v_far)\n" + "".join(f"{k}e-12 0.1\n" for k in range(50)),
    "".join(f"{k}e-12 0.1\n" for k in range(200)) + "Error: simulation interrupted\n",
    "".join(f"{k}e-12 nan\n" for k in range(200)),
    "".join(f"{k % 100}e-12 0.1\n" for k in range(200)),
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "dq.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_wave(path)


def test_short_wave_raises(pulse_folder):
    time, volts = channel.read_wave(pulse_folder / "dq.txt")
    keep = time < 1e-9
    with pytest.raises(ValueError):
        channel.pulse_error(time[keep], volts[keep])
