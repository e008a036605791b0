import numpy as np
import pytest

import strobe_path
from characterise import PERIOD, MeasurementError
from maywake import UI


def square(time, period, delay, high=0.7, width=None):
    width = period / 2 if width is None else width
    return np.where(np.mod(time - delay, period) < width, high, 0.0)


def test_phase_timing_known_phases():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    delays = [10e-12, 10e-12 + UI + 3e-12, 10e-12 + 2 * UI, 10e-12 + 3 * UI]
    columns = {f"ph{k}": square(time, PERIOD, delays[k]) for k in range(4)}
    result = strobe_path.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
    assert result["quad_err_ps"] == pytest.approx(3.0, abs=0.2)
    assert result["duty_err_ps"] == pytest.approx(0.0, abs=0.1)
    # falling edges half a period after the rising ones: 135 ps, and 138 ps for ph1, modulo one UI
    assert result["sample_phase_ps"] == pytest.approx([10.0, 13.0, 10.0, 10.0], abs=0.1)


def test_phase_timing_against_the_grid_start():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    columns = {f"ph{k}": square(time, PERIOD, 10e-12 + k * UI) for k in range(4)}
    result = strobe_path.phase_timing(time, columns, 0.35, grid_start=20e-12, settle=1e-9)
    assert result["sample_phase_ps"] == pytest.approx([52.5] * 4, abs=0.1)


def test_phase_timing_worst_in_either_order():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    for late_1, late_3 in ((3e-12, -5e-12), (-5e-12, 3e-12)):
        delays = [10e-12, 10e-12 + UI + late_1, 10e-12 + 2 * UI, 10e-12 + 3 * UI + late_3]
        columns = {f"ph{k}": square(time, PERIOD, delays[k]) for k in range(4)}
        result = strobe_path.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
        assert result["quad_err_ps"] == pytest.approx(5.0, abs=0.2)
    for wide, narrow in ((0, 2), (2, 0)):
        widths = [PERIOD / 2] * 4
        widths[wide] += 1.5e-12
        widths[narrow] -= 2.5e-12
        columns = {f"ph{k}": square(time, PERIOD, 10e-12 + k * UI, width=widths[k]) for k in range(4)}
        result = strobe_path.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
        assert result["duty_err_ps"] == pytest.approx(2.5, abs=0.2)


def test_phase_timing_without_toggling_fails():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    columns = {f"ph{k}": np.zeros_like(time) for k in range(4)}
    with pytest.raises(MeasurementError):
        strobe_path.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)


def test_following_delay_pairs_each_start_with_the_next_end():
    starts = np.array([0.0, 125e-12, 250e-12])
    ends = np.array([40e-12, 165e-12, 290e-12, 300e-12])
    assert strobe_path.following_delay(starts, ends, 125e-12) == pytest.approx(40e-12)
    assert strobe_path.following_delay(ends[:1], starts, 125e-12) == pytest.approx(85e-12)
    with pytest.raises(MeasurementError):
        strobe_path.following_delay(starts, np.array([]), 125e-12)


def test_counted_delay_longer_than_a_period():
    starts = 1e-9 + 125e-12 * np.arange(10)
    ends = starts + 180e-12
    assert strobe_path.counted_delay(starts, ends, begin=0.9e-9, settle=1.2e-9) == pytest.approx(180e-12)
    # an edge lost on the line shifts the count, and the pairs no longer agree
    with pytest.raises(MeasurementError):
        strobe_path.counted_delay(starts, np.delete(ends, 5), begin=0.9e-9, settle=1.2e-9)
    with pytest.raises(MeasurementError):
        strobe_path.counted_delay(starts, np.array([]), begin=0.9e-9, settle=1.2e-9)


def strobe_columns(receiver, line, divider):
    """Waveforms of the strobe path with known stage delays, toggling from 1 ns on."""
    time = np.arange(0.0, 4e-9, 0.1e-12)
    begin = 1e-9
    period = 2 * UI
    toggling = time >= begin
    strobe = np.where(toggling, square(time, period, begin), 0.0)
    columns = {"far_p": strobe * 0.3 / 0.7 + 0.2, "far_n": 0.35 - (strobe * 0.3 / 0.7 - 0.15)}
    columns["sclk_p"] = np.where(time >= begin + receiver, square(time, period, begin + receiver), 0.0)
    columns["dclk_p"] = np.where(time >= begin + receiver + line, square(time, period, begin + receiver + line), 0.0)
    first = begin + receiver + line + divider
    for k in range(4):
        columns[f"ph{k}"] = np.where(time >= first, square(time, PERIOD, first + k * UI), 0.0)
    columns["ck1g"] = np.where(time >= first, square(time, 16 * UI, first + UI + 30e-12), 0.0)
    return time, columns, begin


def test_stage_delays_known_answer():
    time, columns, begin = strobe_columns(25e-12, 160e-12, 40e-12)
    result = strobe_path.stage_delays(time, columns, 0.35, begin - 50e-12, settle=2e-9)
    assert result["receiver_delay_ps"] == pytest.approx(25.0, abs=0.2)
    assert result["deskew_delay_ps"] == pytest.approx(160.0, abs=0.2)
    assert result["divider_delay_ps"] == pytest.approx(40.0, abs=0.2)
    assert result["insertion_ps"] == pytest.approx(225.0, abs=0.4)
    assert result["ck1g_after_ph1_ps"] == pytest.approx(30.0, abs=0.2)


def settling_phases(runts):
    """Phases that toggle from 1 ns on, each with `runts` short pulses of 40 ps first and
    an alternation of 124 and 127 ps after them."""
    time = np.arange(0.0, 5e-9, 0.1e-12)
    columns = {}
    for k in range(4):
        first = 1e-9 + k * UI
        value = np.where(time >= first, square(time, PERIOD, first), 0.0)
        for pulse in range(16):
            rise = first + pulse * PERIOD
            width = 40e-12 if pulse < runts else (124e-12 if pulse % 2 else 127e-12)
            value[(time >= rise) & (time < rise + width)] = 0.7
            value[(time >= rise + width) & (time < rise + PERIOD - 1e-12)] = 0.0
        columns[f"ph{k}"] = value
    return time, columns


def test_settling_known_answer():
    time, columns = settling_phases(3)
    # ph3's first full pulse rises at 1 ns + 3 UI + 3 periods = 1.9375 ns, 14.7 cycles after 0.1 ns
    cycles, settled_at, runts = strobe_path.settling(time, columns, 0.35, gate_open=0.1e-9)
    assert cycles == 15
    assert settled_at == pytest.approx(1.9375e-9, abs=0.2e-12)
    assert runts == 12
    time, columns = settling_phases(0)
    assert strobe_path.settling(time, columns, 0.35, gate_open=0.1e-9)[0] == 9
    assert strobe_path.settling(time, columns, 0.35, gate_open=0.1e-9)[2] == 0


def test_settling_takes_the_latest_phase():
    time, columns = settling_phases(0)
    for late in (0, 2):
        shifted = dict(columns)
        rise = 1e-9 + late * UI + 4 * PERIOD
        phase = shifted[f"ph{late}"].copy()
        phase[(time >= rise + 40e-12) & (time < rise + PERIOD / 2 + 4e-12)] = 0.0
        shifted[f"ph{late}"] = phase
        cycles, _, runts = strobe_path.settling(time, shifted, 0.35, gate_open=0.1e-9)
        assert runts == 1
        assert cycles == int(np.ceil((rise + PERIOD - 0.1e-9) / (2 * UI)))


def test_settling_without_full_width_fails():
    time, columns = settling_phases(0)
    last = 1e-9 + UI + 15 * PERIOD
    columns["ph1"][(time > last + 40e-12) & (time < last + PERIOD / 2 + 1e-12)] = 0.0
    with pytest.raises(MeasurementError):
        strobe_path.settling(time, columns, 0.35, gate_open=0.1e-9)
    columns = {f"ph{k}": np.zeros_like(time) for k in range(4)}
    with pytest.raises(MeasurementError):
        strobe_path.settling(time, columns, 0.35, gate_open=0.1e-9)
