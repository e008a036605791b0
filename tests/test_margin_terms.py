import sys

import numpy as np
import pytest

from test_model import PEAK_PS, TRIANGLE, WITH_H1, UI, bent, build, converter, table

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import margin_terms  # noqa: E402
import pulse_lane  # noqa: E402
import switched_pulse_gap  # noqa: E402
from characterise import MeasurementError  # noqa: E402

CODES = {"trims": [16] * 4, "dfe": [4, 4], "fine": [[0, 0]] * 4, "deskew": 0}


# effective offset

def test_symmetric_curve_keeps_the_trimmed_threshold():
    lane = build(table(WITH_H1, converters=[converter(offset_mv=2.0) for _ in range(4)]))
    row = margin_terms.terms(lane, CODES)[0]
    assert row["after_0_mv"] == pytest.approx(-8.0)
    assert row["effective_mv"] == pytest.approx(2.0, abs=1e-9)
    # 4 codes of 1.25 ps at 0.5 ps/mV cancel 10 mV each way
    assert row["cancelled_mv"] == pytest.approx(10.0, abs=1e-9)
    assert row["miss_0_mv"] == pytest.approx(2.0) and row["miss_1_mv"] == pytest.approx(2.0)
    assert row["trained_ui_zero"] > row["trained_ui"]


@pytest.mark.parametrize("steep_above", [True, False])
def test_bent_curve_pulls_the_midpoint_to_its_flat_side(steep_above):
    gains = (0.25, 0.5) if steep_above else (0.5, 0.25)
    lane = build(table(WITH_H1, converters=[bent(*gains) for _ in range(4)]))
    row = margin_terms.terms(lane, CODES)[0]
    # 5 ps is 10 mV on the steep side and 20 mV on the flat side: the midpoint is 5 mV
    # towards the flat side
    assert row["effective_mv"] == pytest.approx(-5.0 if steep_above else 5.0, abs=1e-9)
    assert row["after_1_mv"] - row["after_0_mv"] == pytest.approx(30.0, abs=1e-9)


def test_tap_in_time_without_loop_slack():
    lane = build(table(WITH_H1, converters=[bent(0.25, 0.5) for _ in range(4)], slack=-3.0))
    late = margin_terms.terms(lane, CODES)[0]
    assert late["after_0_mv"] == late["after_1_mv"] == pytest.approx(0.0, abs=1e-9)
    fixed = margin_terms.terms(lane, CODES, in_time=True)[0]
    assert fixed["effective_mv"] == pytest.approx(-5.0, abs=1e-9)


def test_moves_undo_each_branch_offset():
    lane = build(table(WITH_H1, converters=[converter(offsets=(1.7, -0.9)) for _ in range(4)]))
    row = margin_terms.terms(lane, CODES)[0]
    assert row["miss_0_mv"] == pytest.approx(1.7) and row["miss_1_mv"] == pytest.approx(-0.9)
    # steps of 0.8 mV: 2.1 steps down on branch 0 and 1.1 steps up on branch 1
    assert (row["move_0"], row["move_1"]) == (-2, 1)
    assert row["moved_ui"] > row["trained_ui"]


def test_widest_region_and_none():
    time = np.arange(10.0)
    ber = np.array([1, 1e-20, 1e-20, 1, 1, 1e-20, 1e-20, 1e-20, 1e-20, 1])
    width, start = margin_terms.widest_ps(time, ber)
    # log crossings 0.6 of a step from each 1: 4.6 to 8.4, against 0.6 to 2.4 for the first
    assert start == 5.0
    assert width == pytest.approx(3.8)
    assert margin_terms.widest_ps(time, np.ones(10)) == (0.0, None)


# switched pulse in the model's gap

def burst():
    bits = [1, 1, 0, 0, 1, 0, 1, 1]
    return bits, [[0] * len(bits), [0] * len(bits)], [(index, index % 4) for index in range(1, len(bits))]


def test_tracked_cursors_give_the_model_gap():
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=2.0) for _ in range(4)]))
    instants = [lane.sampling_ps(k, 0) for k in range(4)]
    cursors, placement = switched_pulse_gap.cursor_sets(lane, instants)
    assert placement is None
    bits, quiet, compared = burst()
    gaps = switched_pulse_gap.gaps(lane, CODES, cursors, bits, quiet, compared)
    assert gaps.min() == pytest.approx(lane.worst_gap_ps([16] * 4, (4, 4), 0, bits, quiet, compared), abs=1e-9)
    codes = dict(CODES, fine=[[3, -2]] * 4)
    gaps = switched_pulse_gap.gaps(lane, codes, cursors, bits, quiet, compared)
    assert gaps.min() == pytest.approx(lane.worst_gap_ps([16] * 4, (4, 4), 0, bits, quiet, compared, codes["fine"]),
                                       abs=1e-9)


def test_switched_sample_moves_its_cursor_by_half_the_difference():
    lane = build(table(TRIANGLE))
    instants = [lane.sampling_ps(k, 0) for k in range(4)]
    tracked_h0 = 0.5 * float(np.interp(instants[0] + 0.5, lane.corner.pulse.time_ps, lane.corner.pulse.victim_mv))
    switched = {line: [[] for _ in range(4)] for line in ("v", "a1", "a2")}
    # slice 0 read 0.5 ps late, 4 mV above the tracked pulse there
    switched["v"][0] = [(instants[0] + 0.5, [2.0 * tracked_h0 + 4.0])]
    cursors, placement = switched_pulse_gap.cursor_sets(lane, instants, switched)
    assert placement[0] == pytest.approx(0.5)
    assert cursors[0]["v"][0] == pytest.approx(45.0 + 2.0, abs=1e-9)
    assert cursors[1]["v"][0] == pytest.approx(45.0, abs=1e-9)


# pulse_lane readings

def test_dc_gain_known_answer_and_missing_level():
    falls = pulse_lane.FIRST_LAUNCH + pulse_lane.PERIOD * (np.arange(4 * pulse_lane.DC_PERIODS) + 0.5)
    levels = np.repeat(pulse_lane.DC_LEVELS, pulse_lane.DC_PERIODS)
    values = np.vstack([1.05 * levels + 0.01, 0.95 * levels, 1.0 * levels])
    gains = pulse_lane.dc_gain([(falls, values)] * 4)
    assert gains[0] == pytest.approx([1.05, 0.95, 1.0])
    with pytest.raises(MeasurementError):
        pulse_lane.dc_gain([(falls[:pulse_lane.DC_PERIODS], values[:, :pulse_lane.DC_PERIODS])] * 4)


def test_switched_pulses_subtract_the_sample_before_the_launch():
    start = pulse_lane.launches()[0][1]
    falls = start + np.array([-200e-12, 10e-12, 260e-12])
    values = np.array([[0.30, 0.38, 0.31]] * len(pulse_lane.READS))
    samples = [(falls, values)] * 4
    result = pulse_lane.switched_pulses(samples, np.full((4, len(pulse_lane.READS)), 2.0))
    at, readings = result["v"][0][0]
    assert at == pytest.approx(10.0)
    assert readings[0] == pytest.approx(40.0)
    with pytest.raises(MeasurementError):
        pulse_lane.switched_pulses([(falls[1:], values[:, 1:])] * 4, np.ones((4, len(pulse_lane.READS))))


def test_phase_sources_fall_in_order():
    text = "\n".join(pulse_lane.phase_sources([PEAK_PS] * 4))
    delays = [float(line.split()[5]) for line in text.splitlines() if line.startswith("vph") and "phb" not in line]
    spacing = np.mod(np.diff(delays), pulse_lane.PERIOD)
    assert spacing == pytest.approx([UI * 1e-12] * 3)


def test_every_line_ends_low():
    text = pulse_lane.pulse_stimulus([PEAK_PS] * 4, [16] * 4)
    for line in pulse_lane.LINES:
        source = text[text.index(f"vsrc_{line}"):]
        source = source[:source.index(")")]
        assert float(source.split()[-1]) == 0.0


def test_dropped_launch_keeps_the_tracked_cursor():
    lane = build(table(TRIANGLE))
    instants = [lane.sampling_ps(k, 0) for k in range(4)]
    switched = {line: [[] for _ in range(4)] for line in ("v", "a1", "a2")}
    # launch 1 of the victim is read by slice 0 at cursors n = -1 (mod 4)
    switched["v"][0] = [(instants[0] - UI, [4.0]), (instants[0], [94.0])]
    kept, _ = switched_pulse_gap.cursor_sets(lane, instants, switched)
    dropped, _ = switched_pulse_gap.cursor_sets(lane, instants, switched, dropped=[1])
    assert kept[0]["v"][-1] == pytest.approx(2.0)
    assert dropped[0]["v"][-1] == pytest.approx(0.0)
    assert kept[0]["v"][0] == dropped[0]["v"][0] == pytest.approx(47.0)
