import pathlib
import sys

import numpy as np
import pytest

import characterise
import deskew
import lane
import loop
import slice as slices
import strobe_path
from characterise import MeasurementError
from maywake import UI

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import frontend  # noqa: E402
import software  # noqa: E402

UI18 = 1.0 / 18e9
PERIOD18 = 4 * UI18
HIGH = 0.7


def square(time, period, delay, width=None):
    width = period / 2 if width is None else width
    return np.where(np.mod(time - delay, period) < width, HIGH, 0.0)


# clock sources of the decks

def test_clock_sources_at_16g_and_18g():
    slice16 = characterise.phase_sources(UI) + characterise.word_clock_source(UI)
    assert slice16.splitlines() == ["vph phsrc 0 pulse(0 {vdd} 0 15p 15p 110p 250p)",
                                    "vphb phbsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)",
                                    "vck ck1gsrc 0 pulse(0 {vdd} 0 15p 15p 485p 1000p)"]
    loop18 = characterise.phase_sources(UI18, characterise.LOOP_PHASES).splitlines()
    assert loop18[0] == "vpha pha_src 0 pulse(0 {vdd} 0 15p 15p 96.111111p 222.222222p)"
    assert loop18[3] == "vphbb phbb_src 0 pulse({vdd} 0 {spacing} 15p 15p 96.111111p 222.222222p)"
    assert "429.444444p 888.888889p)" in characterise.word_clock_source(UI18)
    strobe16 = characterise.strobe_clock_sources(UI).splitlines()
    assert strobe16 == [".param tper=125p", "vclk_p src_p 0 pulse(0 {vdd} 40p 15p 15p 47.5p {tper})",
                        "vclk_n src_n 0 pulse({vdd} 0 40p 15p 15p 47.5p {tper})"]
    assert characterise.strobe_clock_sources(UI18).splitlines()[0] == ".param tper=111.111111p"


# lane burst and stimulus

def test_burst_bits_keep_the_words_after_the_pipeline():
    assert lane.burst_bits() == lane.LANE_BITS == 300
    assert lane.burst_bits(UI18) == 305
    for ui in (UI, UI18):
        words = ((lane.burst_bits(ui) + 4) * ui - lane.PIPELINE) / (16 * ui)
        assert words == pytest.approx(16.5, abs=0.05)


CODES = {"trim": [16] * 4, "dfe": [0, 0], "fine": [[0, 0]] * 4, "deskew": 0}


def test_stimulus_at_18g():
    text, record = lane.stimulus(CODES, bits=60, ui=UI18)
    lines = text.splitlines()
    assert f".csparam tstop={lane.first_bit(UI18) + 64 * UI18:.6e}" in lines
    assert lane.first_bit(UI18) == pytest.approx(2.0e-9 + (lane.TOGGLES - 8) * 2 * UI18)
    assert ".csparam bit_rate=1.800000e+10" in lines
    assert record["ui"] == UI18
    text16, record16 = lane.stimulus(CODES, bits=60)
    assert ".csparam bit_rate=1.600000e+10" in text16.splitlines()
    assert record16["ui"] == UI


def pwl_points(line):
    body = line.split("pwl(", 1)[1].rsplit(")", 1)[0]
    values = [float(word) for word in body.split() if word != "+"]
    return list(zip(values[::2], values[1::2]))


def test_strobe_toggles_at_the_bit_rate():
    for ui in (UI, UI18):
        lines = characterise.strobe_sources(20, 2e-9, ui)
        toggle_start = 2e-9 - characterise.TOGGLE_PREAMBLE * 2 * ui
        gate_open = toggle_start - characterise.STATIC_PREAMBLE / 2
        assert f"{gate_open:.4e}" in lines[3]
        points = pwl_points(lines[0])
        rises = [time for (time, value), (_, after) in zip(points, points[1:]) if after > value + 0.3]
        assert rises[0] == pytest.approx(toggle_start, abs=1e-15)
        assert np.diff(rises[:4]) == pytest.approx([2 * ui] * 3, rel=1e-5)


# lane measurements at 18 Gb/s

def ck1g_columns(period, words=6):
    time = np.arange(0.0, (words + 1) * period, 1e-12)
    columns = {"ck1g": square(time, period, 0.3e-9)}
    columns.update({f"data{index}": np.zeros_like(time) for index in range(16)})
    return time, columns


def test_lane_words_take_the_rate():
    time, columns = ck1g_columns(16 * UI18)
    _, edges, period = lane.lane_words(time, columns, 0.35, after=0.0, ui=UI18)
    assert period == pytest.approx(16 * UI18, rel=1e-3)
    with pytest.raises(MeasurementError):
        lane.lane_words(time, columns, 0.35, after=0.0)
    time, columns = ck1g_columns(16 * UI)
    with pytest.raises(MeasurementError):
        lane.lane_words(time, columns, 0.35, after=0.0, ui=UI18)


def test_sent_indices_at_18g():
    offset = 9
    received = np.arange(48)
    starts = 1e-9 + (offset + received) * UI18 + 400e-12
    indices = lane.sent_indices(offset, starts, 1e-9, 200, ui=UI18)
    assert list(indices) == list(offset + received)
    # read on the 16 Gb/s grid the same evaluations drift by 7 ps a bit
    with pytest.raises(MeasurementError):
        lane.sent_indices(offset, starts, 1e-9, 200)


def test_decided_gaps_end_with_the_evaluation():
    time = np.arange(0.0, 2e-9, 0.1e-12)
    starts = np.array([0.5e-9, 0.5e-9 + PERIOD18])
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    # first evaluation: dh at 40 ps and dl at 46 ps; second: dl at 118 ps, past its 111 ps
    high[(time >= starts[0] + 40e-12) & (time < starts[0] + 150e-12)] = HIGH
    low[(time >= starts[0] + 46e-12) & (time < starts[0] + 150e-12)] = HIGH
    high[(time >= starts[1] + 40e-12) & (time < starts[1] + 150e-12)] = HIGH
    low[(time >= starts[1] + 118e-12) & (time < starts[1] + 150e-12)] = HIGH
    gaps = lane.decided_gaps(time, high, low, starts, 0.35, PERIOD18)
    assert gaps[0] == pytest.approx(6e-12, abs=0.2e-12)
    assert np.isnan(gaps[1])
    assert lane.decided_gaps(time, high, low, starts, 0.35)[1] == pytest.approx(78e-12, abs=0.2e-12)


# block measurements at 18 Gb/s

def test_phase_timing_at_18g():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    for late_1, late_3 in ((3e-12, -5e-12), (-5e-12, 3e-12)):
        delays = [10e-12, 10e-12 + UI18 + late_1, 10e-12 + 2 * UI18, 10e-12 + 3 * UI18 + late_3]
        columns = {f"ph{k}": square(time, PERIOD18, delays[k]) for k in range(4)}
        result = strobe_path.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9, ui=UI18)
        assert result["quad_err_ps"] == pytest.approx(5.0, abs=0.2)
        assert result["duty_err_ps"] == pytest.approx(0.0, abs=0.1)
    widths = [PERIOD18 / 2 + 2.5e-12] + [PERIOD18 / 2] * 3
    columns = {f"ph{k}": square(time, PERIOD18, 10e-12 + k * UI18, widths[k]) for k in range(4)}
    result = strobe_path.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9, ui=UI18)
    assert result["duty_err_ps"] == pytest.approx(2.5, abs=0.2)
    # falling edges modulo one UI: 10 ps, and 12.5 ps for the wide ph0
    assert result["sample_phase_ps"] == pytest.approx([12.5, 10.0, 10.0, 10.0], abs=0.1)


def test_settling_counts_strobe_cycles_at_18g():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    columns = {}
    for k in range(4):
        first = 1e-9 + k * UI18
        value = np.where(time >= first, square(time, PERIOD18, first), 0.0)
        # two short pulses first on ph2
        if k == 2:
            for pulse in range(2):
                rise = first + pulse * PERIOD18
                value[(time >= rise + 30e-12) & (time < rise + PERIOD18)] = 0.0
        columns[f"ph{k}"] = value
    cycles, settled_at, runts = strobe_path.settling(time, columns, 0.35, gate_open=0.1e-9, ui=UI18)
    assert settled_at == pytest.approx(1e-9 + 2 * UI18 + 2 * PERIOD18, abs=0.2e-12)
    assert cycles == int(np.ceil((settled_at - 0.1e-9) / (2 * UI18)))
    assert runts == 2


def test_deskew_duty_against_the_rate():
    delays = [100.0 + 2.0 * code for code in range(64)]
    half = UI18 * 1e12
    highs = [half] * 64
    highs[5] = half - 3.0
    highs[9] = half + 1.0
    log = "\n".join(f"code {code} delay_ps {delays[code]} high_ps {highs[code]}" for code in range(64)) + "\n"
    figures, table = deskew.deskew_figures(log, failed=False, ui=UI18)
    assert figures["deskew_duty_err_ps"] == pytest.approx(3.0)
    assert figures["deskew_shrunk_codes"] == 0
    # the same pulses read against the 16 Gb/s half period are 7 to 10 ps short
    assert deskew.deskew_figures(log, failed=False)[0]["deskew_duty_err_ps"] == pytest.approx(62.5 - half + 3.0)
    with pytest.raises(MeasurementError):
        deskew.deskew_figures(log.replace("code 7 ", "cod 7 "), failed=False, ui=UI18)


def test_loop_spacing_and_evaluations_at_18g():
    assert characterise.loop_spacing() * 1e12 == pytest.approx(47.95, abs=0.01)
    assert characterise.loop_spacing(UI18) * 1e12 == pytest.approx(41.01, abs=0.01)
    spacing = characterise.loop_spacing(UI18)
    # the next cycle of a slice starts four UIs later, the next slice one spacing later
    first = loop.evaluation_start(0, 0, spacing, UI18)
    assert loop.evaluation_start(0, 1, spacing, UI18) - first == pytest.approx(4 * UI18)
    assert loop.evaluation_start(1, 0, spacing, UI18) - first == pytest.approx(spacing)
    assert first == pytest.approx(loop.RELEASE + 2 * UI18)
    assert loop.evaluation_start(0, 0, spacing) - loop.evaluation_start(0, 0, spacing, UI18) == pytest.approx(
        2 * (UI - UI18))


def test_slice_stimulus_at_18g():
    schedule = slices.slice_schedule()
    lines = slices.slice_stimulus(schedule, UI18).splitlines()
    assert f".csparam tstop={(len(schedule) + 2) * PERIOD18:.6e}" in lines
    assert slices.slice_stimulus(schedule) == slices.slice_stimulus(schedule, UI)
    points = characterise.staircase([0.0, 1.0, 1.0, 0.0], 150e-12, 20e-12, period=PERIOD18)
    # evaluation e is held from period e + 1 on, so its level moves 150 ps into period e
    expected = [PERIOD18 + 150e-12, PERIOD18 + 170e-12, 3 * PERIOD18 + 150e-12, 3 * PERIOD18 + 170e-12]
    assert [time for time, _ in points[1:]] == pytest.approx(expected, abs=1e-18)


# word clocks of the training

def test_word_clocks_carry_the_rate(monkeypatch):
    assert frontend.ck1g_half_ps(62.5) == 500
    assert frontend.ck1g_half_ps(UI18 * 1e12) == 444
    assert frontend.strobe_period_ps(UI18 * 1e12) == pytest.approx(111.111, abs=0.001)

    class Link:
        ui_ps = 62.5

    monkeypatch.setattr(software, "lane_link", lambda: Link)
    assert software.clock_ps() == 2000
    Link.ui_ps = UI18 * 1e12
    # 32 bits a clk cycle at least as fast as ck1g writes 16
    assert software.clock_ps() == 1776
    assert 32 / (software.clock_ps() * 1e-12) >= 16 / (2 * frontend.ck1g_half_ps(Link.ui_ps) * 1e-12)
