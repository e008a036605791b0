import copy
import json
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from maywake import eye, link, measurements, prbs, pulse

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
UI = 62.5
STEP = 0.25
SAMPLES = 1000
PEAK_PS = 80.0


def response(knots):
    """A single-bit response through (time, mV) knots, zero outside them."""
    time = -50.0 + STEP * np.arange(SAMPLES)
    times, values = zip(*knots)
    return np.interp(time, times, values, left=0.0, right=0.0).tolist()


def taps(values, first=0):
    """Knots one UI apart through values, the first at PEAK_PS + first UI."""
    knots = [(PEAK_PS + (first + index) * UI, value) for index, value in enumerate(values)]
    return [(knots[0][0] - UI, 0.0)] + knots + [(knots[-1][0] + UI, 0.0)]


def branch(gain=0.5, offset_mv=0.0, trim_step_mv=-3.0, dfe_step_ps=1.25, fine_step_ps=0.4, sign=1):
    """One branch with a straight curve; sign 1 moves the gap up with the DFE code (branch
    0) and -1 down (branch 1)."""
    levels = np.arange(-80.0, 81.0, 10.0)
    return {"curve_mv": levels.tolist(), "curve_ps": (gain * levels).tolist(),
            "threshold_mv": [offset_mv + (code - 16) * trim_step_mv for code in range(32)],
            "dfe_shift_ps": [sign * dfe_step_ps * code for code in range(8)],
            "fine_shift_ps": [-fine_step_ps * value for value in range(-15, 16)]}


def converter(gain=0.5, offset_mv=0.0, trim_step_mv=-3.0, dfe_step_ps=1.25, fine_step_ps=0.4, gains=None,
              offsets=None, fine_steps=None):
    gains = gains or (gain, gain)
    offsets = offsets or (offset_mv, offset_mv)
    fine_steps = fine_steps or (fine_step_ps, fine_step_ps)
    return {"branches": [branch(gains[b], offsets[b], trim_step_mv, dfe_step_ps, fine_steps[b], 1 - 2 * b)
                         for b in range(2)],
            "latest_edge_ps": 90.0, "undecided_levels": 0, "motion_before_ps": [30.0], "motion_fraction": [0.0]}


def table(victim, aggressor1=None, aggressor2=None, converters=None, slack=5.0, phase_ps=PEAK_PS % UI,
          delay_step_ps=2.0, lost=(), shrunk=(), spacing_ps=UI - 1.0):
    delays = [None if code in lost else 100.0 + delay_step_ps * code for code in range(64)]
    quiet = response([(0.0, 0.0)])
    return {"format": "maywake-blocks-2", "generator": "tests/test_model.py", "corner": "tt",
            "source": "schematic", "ui_ps": UI,
            "pulse": {"start_ps": -50.0, "step_ps": STEP, "victim_mv": response(victim),
                      "aggressor1_mv": response(aggressor1) if aggressor1 else quiet,
                      "aggressor2_mv": response(aggressor2) if aggressor2 else quiet},
            "converters": converters or [converter() for _ in range(4)],
            "deskew": {"delay_ps": delays, "lost": sorted(lost), "shrunk": sorted(shrunk), "duty_err_ps": 0.5},
            "strobe": {"sample_phase_ps": [phase_ps] * 4, "insertion_ps": 250.0, "duty_err_ps": 1.0,
                       "quad_err_ps": 1.0, "settle_cycles": 5},
            "loop": {"slack_ps": slack, "spacing_ps": None if slack is None else spacing_ps}}


def build(data):
    return link.Link(measurements.from_dict(data))


# triangle of 90 mV and 30 ps each side: h0 alone within 30 ps of the centre, 1.5 mV/ps
TRIANGLE = [(PEAK_PS - 30.0, 0.0), (PEAK_PS, 90.0), (PEAK_PS + 30.0, 0.0)]
# the same rise, a fall to 20 mV and a plateau that holds h1 at 10 mV within 30 ps of the peak
WITH_H1 = [(PEAK_PS - 30.0, 0.0), (PEAK_PS, 90.0), (PEAK_PS + 30.0, 20.0), (PEAK_PS + UI + 30.0, 20.0),
           (PEAK_PS + UI + 31.0, 0.0)]


# statistical eye

def test_single_cursor_eye_width():
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=3.0) for _ in range(4)], slack=None))
    # each flank is linear, so jitter adds 1.5 ps x 1.5 mV/ps in quadrature to the noise;
    # the edge is where half the ones' error rate, Q(z) / 2, reaches 1e-12 (z = 6.93718)
    sigma = math.hypot(1.0, 1.5 * 1.5)
    expected = 2 * (45.0 - 3.0 - 6.93718 * sigma) / 1.5
    assert expected == pytest.approx(33.226, abs=1e-3)
    assert lane.width_ps(0, 16, (0, 0), 0) == pytest.approx(expected, abs=0.1)
    assert lane.margin([16] * 4, (0, 0), 0)["margin_ui"] == pytest.approx(expected / UI, abs=0.002)


def test_offset_sign_splits_the_errors():
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=3.0) for _ in range(4)], slack=None))
    row = int(np.argmin(np.abs(lane.eye.time_ps - (PEAK_PS - 24.0))))
    assert lane.eye.h0[row] == pytest.approx(9.0, abs=1e-9)
    ones, zeros = lane.eye.error_split(*lane.dfe_thresholds(0, 16, (0, 0)))
    # a threshold 3 mV up: a one of 9 mV is 6 sigma from it and a zero 12 sigma
    assert ones[row] == pytest.approx(9.8659e-10, rel=0.01)
    assert zeros[row] < 1e-20


def test_cursors_known_answer():
    victim = taps([10.0, 100.0, 30.0], first=-1)
    corner = measurements.from_dict(table(victim, taps([4.0]), taps([-2.0], first=1)))
    centre = pulse.centre_ps(corner.pulse.time_ps, corner.pulse.victim_mv)
    # half height at 4/9 of the UI before the peak's rise and 5/7 of the fall
    assert centre == pytest.approx(PEAK_PS + 4.96, abs=0.01)
    cursors = pulse.cursors(corner.pulse, PEAK_PS, UI)
    assert (cursors.h(-1), cursors.h(0), cursors.h(1), cursors.h(2)) == pytest.approx((5.0, 50.0, 15.0, 0.0))
    assert cursors.aggressor1[cursors.pre] == pytest.approx(2.0)
    assert cursors.aggressor2[cursors.pre + 1] == pytest.approx(-1.0)
    assert np.sum(np.abs(cursors.aggressor2)) == pytest.approx(1.0)


def test_no_pulse_fails():
    with pytest.raises(pulse.PulseError):
        build(table([(0.0, 0.0)]))


# branch thresholds

@pytest.mark.parametrize("gains", [(0.5, 0.25), (0.25, 0.5)])
def test_branch_threshold_moves_with_its_code_and_fine_value(gains):
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=2.0, gains=gains) for _ in range(4)]))
    for branch_index, gain in enumerate(gains):
        assert lane.branch_threshold_mv(1, branch_index, 16, 0, 0) == pytest.approx(2.0, abs=1e-9)
        # code 4 is 5 ps and fine value 5 is 2 ps, each taken back through the branch's own gain;
        # branch 0 goes down with its code and branch 1 up, and a positive value raises both
        sign = -1 if branch_index == 0 else 1
        assert lane.branch_threshold_mv(1, branch_index, 16, 4, 0) == pytest.approx(2.0 + sign * 5.0 / gain)
        assert lane.branch_threshold_mv(1, branch_index, 16, 4, 5) == pytest.approx(2.0 + (sign * 5.0 + 2.0) / gain)
        assert lane.branch_threshold_mv(1, branch_index, 16, 0, -5) == pytest.approx(2.0 - 2.0 / gain)
        # trim 18 is 6 mV lower on the trim's own thresholds
        assert lane.branch_threshold_mv(1, branch_index, 18, 0, 0) == pytest.approx(-4.0)
    assert lane.dfe_thresholds(1, 16, (4, 2), (5, -5)) == pytest.approx(
        (2.0 + (-5.0 + 2.0) / gains[0], 2.0 + (2.5 - 2.0) / gains[1]))


def test_fine_and_dfe_shifts_count_from_their_own_zero():
    item = converter(offset_mv=2.0)
    for cell in item["branches"]:
        cell["dfe_shift_ps"] = [value + 0.3 for value in cell["dfe_shift_ps"]]
        cell["fine_shift_ps"] = [value - 0.2 for value in cell["fine_shift_ps"]]
    lane = build(table(TRIANGLE, converters=[item] * 4))
    assert lane.dfe_thresholds(0, 16, (0, 0)) == pytest.approx((2.0, 2.0))
    assert lane.dfe_thresholds(0, 16, (4, 4), (1, 1)) == pytest.approx((-7.2, 12.8))


def bent(low_gain, high_gain, offset_mv=0.0):
    """A converter whose curves are low_gain below 0 mV and high_gain above it."""
    item = converter(offset_mv=offset_mv)
    for cell in item["branches"]:
        levels = np.array(cell["curve_mv"])
        cell["curve_ps"] = np.where(levels < 0, low_gain * levels, high_gain * levels).tolist()
    return item


def test_branch_threshold_inverts_the_bent_curve():
    lane = build(table(TRIANGLE, converters=[bent(0.25, 0.5)] * 4))
    # 5 ps is 20 mV on the flat side below and 10 mV on the steep side above
    assert lane.dfe_thresholds(0, 16, (4, 4)) == pytest.approx((-20.0, 10.0))
    # fine value -15 is 6 ps: from -20 mV down by 24 mV on the flat side
    assert lane.branch_threshold_mv(0, 0, 16, 4, -15) == pytest.approx(-44.0)


def placed(thresholds, trims=(16, 16, 16, 16), dfe=(4, 4), fine=((0, 0),) * 4):
    return {"trims": list(trims), "dfe": list(dfe), "fine": [list(pair) for pair in fine],
            "thresholds_mv": [list(pair) for pair in thresholds]}


def test_placed_thresholds_take_over_where_the_codes_match():
    data = table(WITH_H1, converters=[converter(offset_mv=2.0) for _ in range(4)])
    data["placed"] = placed([[-9.5, 10.7], [-8.0, 13.1], [-10.0, 10.0], [-11.0, 9.0]],
                            fine=((0, 0), (0, 3), (0, 0), (0, 0)))
    lane = build(data)
    assert lane.dfe_thresholds(0, 16, (4, 4)) == pytest.approx((-9.5, 10.7))
    # slice 1's branch 1 was placed at fine value 3, so other values come from the curve
    assert lane.dfe_thresholds(1, 16, (4, 4), (0, 3)) == pytest.approx((-8.0, 13.1))
    assert lane.dfe_thresholds(1, 16, (4, 4)) == pytest.approx((-8.0, 12.0))
    assert lane.branch_threshold_mv(1, 1, 16, 4, 1) == pytest.approx(12.8)
    # other codes come from the curve
    assert lane.dfe_thresholds(0, 16, (4, 3)) == pytest.approx((-9.5, 9.5))
    assert lane.dfe_thresholds(0, 17, (4, 4)) == pytest.approx((-11.0, 9.0))
    assert lane.dfe_thresholds(0, 16, (4, 4), (1, 0)) == pytest.approx((-7.2, 10.7))
    result = lane.margin([16] * 4, (4, 4), 0, [[0, 0], [0, 3], [0, 0], [0, 0]])
    assert result["thresholds_mv"][0] == pytest.approx([-9.5, 10.7])
    assert result["offset_mv"][0] == pytest.approx(0.6)
    # a DQ derived with offsets carries them on the placed thresholds too
    moved = lane.derived([[1.0, -2.0], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]], 0.0)
    assert moved.dfe_thresholds(0, 16, (4, 4)) == pytest.approx((-8.5, 8.7))


def test_eye_takes_branch_0_after_a_0():
    right = table(WITH_H1)
    right["placed"] = placed([[-10.0, 10.0]] * 4)
    swapped = table(WITH_H1)
    swapped["placed"] = placed([[10.0, -10.0]] * 4)
    right, swapped = build(right), build(swapped)
    expected = eye.eye_width(right.eye.time_ps, eye.jitter_convolved(right.eye.ber(-10.0, 10.0)), PEAK_PS)
    assert right.width_ps(0, 16, (4, 4), 0) == pytest.approx(expected)
    assert expected > 20.0
    assert swapped.width_ps(0, 16, (4, 4), 0) < 0.5 * expected


def test_stale_code_forms_fail():
    lane = build(table(TRIANGLE))
    with pytest.raises(link.LinkError):
        lane.dfe_thresholds(0, 16, 4)
    with pytest.raises(link.LinkError):
        lane.ber(0, 0, 4, 16)
    with pytest.raises(link.LinkError):
        lane.margin([16] * 4, (4, 4), 0, [[0, 0]] * 3)
    with pytest.raises(link.LinkError):
        lane.branch_threshold_mv(0, 0, 16, 4, 16)
    with pytest.raises(link.LinkError):
        lane.branch_threshold_mv(0, 0, -1, 4, 0)


def test_fine_codes():
    assert measurements.fine_value(0b00101) == 5
    assert measurements.fine_value(0b10101) == -5
    assert measurements.fine_value(16) == measurements.fine_value(0) == 0
    assert measurements.fine_value(31) == -15
    assert measurements.fine_code(-5) == 0b10101
    assert measurements.fine_code(15) == 15
    assert measurements.fine_code(0) == 0
    assert all(measurements.fine_value(measurements.fine_code(value)) == value for value in range(-15, 16))
    for bad in (32, -1, 3.0, True):
        with pytest.raises(ValueError):
            measurements.fine_value(bad)
    for bad in (16, -16, 2.5):
        with pytest.raises(ValueError):
            measurements.fine_code(bad)


# software's DFE step

def offset_converters(gains, fine_steps):
    """Branch offsets that differ by slice and branch, so that each slice needs its own moves."""
    return [converter(gains=gains, offsets=pair, fine_steps=fine_steps) for pair in OFFSETS]


# none of them a whole number and a half of 0.4, 0.8 or 1.2 mV steps, so that no move ties
OFFSETS = [(0.7, -1.2), (-1.1, 0.9), (2.3, 1.7), (-0.4, -2.3)]


@pytest.mark.parametrize("gains, fine_steps, expected", [((0.25, 0.5), (0.3, 0.2), (2, 4)),
                                                         ((0.5, 0.25), (0.2, 0.3), (4, 2))])
@pytest.mark.parametrize("trained_at_zero", [True, False])
def test_branch_codes_place_each_threshold_within_half_a_step(gains, fine_steps, expected, trained_at_zero):
    lane = build(table(WITH_H1, converters=offset_converters(gains, fine_steps)))
    trims = [16] * 4
    if trained_at_zero:
        trained = [[0, 0]] * 4
    else:
        trained = [[lane.best_fine(k, b, 16) for b in range(2)] for k in range(4)]
        assert trained[2] != [0, 0]
    result = lane.branch_codes(trims, trained, 0)
    # h1 is 10 mV: 2.5 ps on a gain of 0.25 ps/mV (code 2) and 5 ps on 0.5 ps/mV (code 4)
    assert result["dfe"] == expected
    assert result["target_mv"] == [pytest.approx([-10.0, 10.0])] * 4
    for k in range(4):
        for b in range(2):
            step_mv = fine_steps[b] / gains[b]
            fine = trained[k][b] + result["move"][k][b]
            assert result["fine"][k][b] == fine
            assert not result["saturated"][k][b]
            threshold = lane.branch_threshold_mv(k, b, 16, result["dfe"][b], fine)
            assert threshold == pytest.approx(result["thresholds_mv"][k][b])
            assert abs(threshold - (-10.0 if b == 0 else 10.0)) <= 0.5 * step_mv + 1e-9
            # the code cancels h1 exactly, so the moves undo the offsets that training left
            expected_move = -round(OFFSETS[k][b] / step_mv) if trained_at_zero else 0
            assert result["move"][k][b] == expected_move


def test_branch_codes_inverts_the_bent_curve():
    lane = build(table(WITH_H1, converters=[bent(0.25, 0.5)] * 4))
    result = lane.branch_codes([16] * 4, None, 0)
    # 10 mV below is 2.5 ps on the flat side and above 5 ps on the steep side; a mean gain
    # would give code 3 to both
    assert result["dfe"] == (2, 4)
    assert result["move"] == [[0, 0]] * 4


def test_branch_codes_prefer_a_code_that_saturates_nothing():
    items = [converter() for _ in range(4)]
    items[2] = converter(offsets=(0.0, 14.0))
    lane = build(table(WITH_H1, converters=items))
    trained = [[lane.best_fine(k, b, 16) for b in range(2)] for k in range(4)]
    # 15 steps of 0.8 mV reach 12 mV: slice 2's branch 1 rests at 2 mV on value -15
    assert trained[2][1] == -15
    result = lane.branch_codes([16] * 4, trained, 0)
    # code 4 would need 2.5 more steps down on slice 2; code 3 (7.5 mV) leaves it one step up
    # and the other slices three steps up, where code 2 would need six
    assert result["dfe"] == (4, 3)
    assert result["move"][2][1] == 1 and result["move"][0][1] == 3
    assert not any(any(pair) for pair in result["saturated"])


def test_branch_codes_flag_a_branch_beyond_its_range():
    items = [converter() for _ in range(4)]
    items[2] = converter(offsets=(0.0, 25.0))
    lane = build(table(WITH_H1, converters=items))
    trained = [[lane.best_fine(k, b, 16) for b in range(2)] for k in range(4)]
    assert trained[2][1] == -15
    result = lane.branch_codes([16] * 4, trained, 0)
    # every code saturates slice 2, and code 0 leaves it nearest (13 mV against 10) while the
    # other slices still reach 10 mV with 12 steps up
    assert result["dfe"] == (4, 0)
    assert result["saturated"] == [[False, False], [False, False], [False, True], [False, False]]
    assert result["fine"][2][1] == -15
    assert trained[2][1] + result["move"][2][1] < -15
    # 12.5 steps: 12 and 13 tie
    assert result["move"][0][1] in (12, 13)
    assert abs(result["move"][2][1]) <= link.MOVE_LIMIT
    # with the codes given, slice 2 is flagged at code 4 as well
    given = lane.branch_codes([16] * 4, trained, 0, dfe=(4, 4))
    assert given["saturated"][2][1] and given["move"][0][1] == 0


def test_branch_codes_with_given_codes_only_moves():
    lane = build(table(WITH_H1, converters=offset_converters((0.5, 0.5), (0.4, 0.4))))
    result = lane.branch_codes([16] * 4, None, 0, dfe=(3, 5))
    assert result["dfe"] == (3, 5)
    # code 3 leaves 2.5 mV to the fine trim, and code 5 over-cancels by as much: both need
    # (-2.5 mV - offset) in steps of 0.8 mV
    for k in range(4):
        for b in range(2):
            threshold = lane.branch_threshold_mv(k, b, 16, (3, 5)[b], result["fine"][k][b])
            assert abs(threshold - (-10.0 if b == 0 else 10.0)) <= 0.4 + 1e-9
            assert result["move"][k][b] == round((-2.5 - OFFSETS[k][b]) / 0.8)


# worst-of picks

@pytest.mark.parametrize("weak", [0, 3])
def test_margin_names_the_weak_converter(weak):
    gains = [0.5] * 4
    gains[weak] = 0.25
    lane = build(table(WITH_H1, converters=[converter(gain=gain) for gain in gains]))
    # code 4 cancels h1 on the three steep converters and over-cancels it by 10 mV on the weak one
    result = lane.margin([16] * 4, (4, 4), 0)
    assert result["worst_slice"] == weak
    assert result["margin_ui"] == min(result["width_ui"])
    assert result["width_ui"][weak] < 0.8 * max(result["width_ui"])
    assert result["thresholds_mv"][weak] == pytest.approx([-20.0, 20.0])


@pytest.mark.parametrize("offset_slot", [1, 2])
def test_margin_names_the_offset_converter(offset_slot):
    offsets = [0.0] * 4
    offsets[offset_slot] = 6.0
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=offset) for offset in offsets]))
    result = lane.margin([16] * 4, (0, 0), 0)
    assert result["worst_slice"] == offset_slot
    assert result["offset_mv"][offset_slot] == pytest.approx(6.0)


def test_best_trim_nearest_zero():
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=offset) for offset in (7.0, -7.0, 1.0, -1.0)]))
    assert [lane.best_trim(index) for index in range(4)] == [18, 14, 16, 16]


def test_best_fine_nearest_zero():
    lane = build(table(TRIANGLE, converters=[converter(offsets=(2.2, -1.0))] * 4))
    # steps of 0.8 mV: 2.2 mV down is 2.75 steps and 1 mV up 1.25 steps
    assert lane.best_fine(0, 0, 16) == -3
    assert lane.best_fine(0, 1, 16) == 1


# DFE against the select's slack

def test_dfe_only_with_positive_slack():
    widths = {}
    for slack in (5.0, -1.0, None):
        lane = build(table(WITH_H1, slack=slack))
        widths[slack] = [lane.width_ps(0, 16, codes, 0) for codes in ((0, 0), (4, 4))]
    # 4 codes of 1.25 ps at 0.5 ps/mV cancel exactly the 10 mV of h1 at the centre
    assert widths[5.0][1] > widths[5.0][0] + 5.0
    assert widths[-1.0][1] == widths[-1.0][0] == widths[None][1]
    assert widths[5.0][0] == widths[-1.0][0]


BITS = [1, 1, 0, 0, 1, 0, 1, 1]
QUIET = [[0] * len(BITS), [0] * len(BITS)]
COMPARED = [(index, index % 4) for index in range(1, len(BITS))]


def test_worst_gap_known_answer():
    converters = [converter(offset_mv=2.0) for _ in range(4)]
    # held +-45 mV against 2 mV at 0.5 ps/mV: 21.5 ps for a one and 23.5 ps for a zero;
    # after a one branch 1's threshold is 10 mV up (5 ps less for a one), after a zero
    # branch 0's is 10 mV down
    without = build(table(TRIANGLE, converters=converters, slack=-1.0))
    assert without.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, COMPARED) == pytest.approx(21.5, abs=1e-6)
    with_dfe = build(table(TRIANGLE, converters=converters, slack=5.0))
    assert with_dfe.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, COMPARED) == pytest.approx(16.5, abs=1e-6)
    assert with_dfe.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, [(3, 3)]) == pytest.approx(18.5, abs=1e-6)
    # a positive fine value of 5 on branch 0 raises its threshold by 4 mV: 2 ps more for the
    # zero after a zero, and 2 ps less for a one after a zero
    fines = [[5, 0]] * 4
    assert with_dfe.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, [(3, 3)], fines) == pytest.approx(20.5, abs=1e-6)
    assert with_dfe.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, [(4, 0)], fines) == pytest.approx(24.5, abs=1e-6)
    with pytest.raises(link.LinkError):
        without.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, [(0, 0)])


@pytest.mark.parametrize("gains", [(0.25, 0.5), (0.5, 0.25)])
def test_worst_gap_on_each_branch_own_curve(gains):
    lane = build(table(TRIANGLE, converters=[converter(gains=gains) for _ in range(4)]))
    # a one after a zero: branch 0, code 4 puts the threshold 5 ps / gain down
    after_0 = gains[0] * 45.0 + 5.0
    # a one after a one: branch 1, 5 ps less
    after_1 = gains[1] * 45.0 - 5.0
    assert lane.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, [(4, 0)]) == pytest.approx(after_0, abs=1e-6)
    assert lane.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, [(1, 1)]) == pytest.approx(after_1, abs=1e-6)


def test_worst_gap_takes_the_dfe_at_the_burst_spacing():
    converters = [converter(offset_mv=2.0) for _ in range(4)]

    def lane(slack, spacing):
        return build(table(TRIANGLE, converters=converters, slack=slack, spacing_ps=spacing))

    # -4 ps at 48 ps is +9.5 ps at the burst's 62.5 - 1 ps: the DFE acts on the burst, while
    # the eye at the worst spacing still goes without it
    late = lane(-4.0, 48.0)
    assert late.dfe_in_time(61.5) and not late.dfe_in_time(51.0) and not late.dfe_active
    assert late.worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, COMPARED) == pytest.approx(16.5, abs=1e-6)
    # -14 ps at 48 ps stays late at 61.5 ps
    assert lane(-14.0, 48.0).worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, COMPARED) == pytest.approx(21.5, abs=1e-6)
    # a slack measured at the burst's own spacing is taken as it is, in both signs
    assert lane(-1.0, 61.5).worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, COMPARED) == pytest.approx(21.5, abs=1e-6)
    assert lane(1.0, 61.5).worst_gap_ps([16] * 4, (4, 4), 0, BITS, QUIET, COMPARED) == pytest.approx(16.5, abs=1e-6)
    assert not lane(None, None).dfe_in_time(61.5)
    for spacing in ("48", -48.0, None):
        with pytest.raises(measurements.TableError, match="spacing_ps"):
            build(table(TRIANGLE, converters=converters, spacing_ps=spacing))


# deskew codes

def test_sampling_instant_and_word_boundary():
    lane = build(table(TRIANGLE, phase_ps=10.0))
    assert lane.sampling_ps(0, 0) == pytest.approx(72.5)
    assert lane.sampling_ps(2, 30) == pytest.approx(70.0)
    assert lane.boundary_bits(0) == 0
    assert lane.boundary_bits(30) == 1
    assert lane.boundary_bits(63) == 2


def test_lost_code_fails_and_is_never_best():
    # code c samples at centre + c - 40 ps, and the eye is open within 18.6 ps of the
    # centre (from the known answer above with no offset), so codes 22..58 pass
    phase = (PEAK_PS - 40.0) % UI
    whole = build(table(TRIANGLE, phase_ps=phase, delay_step_ps=1.0))
    assert whole.best_deskew((0, 0), [16] * 4) == 40
    broken = build(table(TRIANGLE, phase_ps=phase, delay_step_ps=1.0, lost=[37], shrunk=[45]))
    assert whole.ber(0, 37, (0, 0), 16) < 1e-12
    assert broken.ber(0, 37, (0, 0), 16) == 0.5
    assert broken.ber(0, 45, (0, 0), 16) == 0.5
    assert broken.margin([16] * 4, (0, 0), 37)["margin_ui"] == 0.0
    assert broken.best_deskew((0, 0), [16] * 4) == 29


def test_best_deskew_follows_the_fine_values():
    phase = (PEAK_PS - 40.0) % UI
    lane = build(table(TRIANGLE, phase_ps=phase, delay_step_ps=1.0))
    # fine value 15 on both branches of slice 1 puts it 12 mV up, which closes codes on
    # the eye's edges but leaves the centre
    fines = [[0, 0], [15, 15], [0, 0], [0, 0]]
    assert lane.best_deskew((0, 0), [16] * 4, fines) == 40
    assert lane.ber(1, 25, (0, 0), 16, (15, 15)) > lane.ber(1, 25, (0, 0), 16)
    assert lane.best_deskew((0, 0), [16] * 4, fines, target=1e-3) == 40


# front end of the byte

@pytest.mark.parametrize("stuck_dq", [0, 2])
def test_byte_draws_and_options(stuck_dq):
    lane = build(table(TRIANGLE))
    first = link.Byte(lane, seed=11)
    again = link.Byte(lane, seed=11)
    assert np.array_equal(first.offsets_mv, again.offsets_mv)
    assert np.all(first.offsets_mv[0] == 0.0) and first.skews_ps[0] == 0.0
    assert np.all(np.abs(first.skews_ps) <= 20.0)
    assert 3.0 < np.std(first.offsets_mv[1:]) < 14.0

    byte = link.Byte(lane, seed=11, stuck=(stuck_dq, 1), silent=5)
    rng = np.random.default_rng(3)
    decisions = np.array([byte.dq(stuck_dq).decide_at_vtt([code] * 4, rng) for code in range(32)])
    assert set(decisions[:, 1]) == {0}
    assert set(decisions[:, 0]) == {0, 1}
    assert byte.dq(5).decide_at_vtt([16] * 4, rng) is None
    assert byte.dq(5).pulses_lost(0) and not byte.dq(4).pulses_lost(0)


def test_byte_branch_offsets_move_one_branch():
    lane = build(table(TRIANGLE))
    plain = link.Byte(lane, seed=11)
    byte = link.Byte(lane, seed=11, branch_offsets={(2, 1, 1): 30.0, (0, 3, 0): -4.0})
    assert np.array_equal(plain.offsets_mv, byte.offsets_mv)
    for dq, k, b in [(2, 1, 1), (2, 1, 0), (0, 3, 0), (0, 3, 1), (4, 1, 1)]:
        extra = {(2, 1, 1): 30.0, (0, 3, 0): -4.0}.get((dq, k, b), 0.0)
        assert (byte.dq(dq).link.branch_threshold_mv(k, b, 16, 0, 0)
                == pytest.approx(plain.dq(dq).link.branch_threshold_mv(k, b, 16, 0, 0) + extra))
    with pytest.raises(link.LinkError):
        link.Byte(lane, seed=11, branch_offsets={(8, 0, 0): 1.0})


def test_force_selects_the_branch():
    # branch 0 sits 6 mV below V_TT and decides 1, branch 1 6 mV above and decides 0
    lane = build(table(TRIANGLE, converters=[converter(offsets=(-6.0, 6.0))] * 4))
    rng = np.random.default_rng(5)
    front = link.DqFrontEnd(lane)
    assert front.decide_at_vtt([16] * 4, rng, force=0) == [1, 1, 1, 1]
    assert front.decide_at_vtt([16] * 4, rng, force=1) == [0, 0, 0, 0]
    # free: each decision selects the next slice's branch, from a previous 0
    assert front.decide_at_vtt([16] * 4, rng) == [1, 0, 1, 0]
    # fine value -15 on branch 1 moves it 12 mV down, below V_TT
    assert front.decide_at_vtt([16] * 4, rng, fines=[[0, -15]] * 4, force=1) == [1, 1, 1, 1]
    # branch 1's DFE code 4 raises it 10 mV more, branch 0's lowers it
    assert front.decide_at_vtt([16] * 4, rng, dfe=(0, 4), fines=[[0, -15]] * 4, force=1) == [0, 0, 0, 0]
    with pytest.raises(link.LinkError):
        front.decide_at_vtt([16] * 4, rng, force=2)


def test_decisions_follow_the_offset_sign():
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=offset) for offset in (6.0, -6.0, 6.0, -6.0)]))
    rng = np.random.default_rng(5)
    counts = np.sum([link.DqFrontEnd(lane).decide_at_vtt([16] * 4, rng) for _ in range(200)], axis=0)
    assert counts[0] == counts[2] == 0
    assert counts[1] == counts[3] == 200


def test_receive():
    lane = build(table(TRIANGLE, lost=[7]))
    front = link.DqFrontEnd(lane)
    rng = np.random.default_rng(1)
    bits = prbs.prbs7(254)
    assert front.receive(bits, 0, (0, 0), [16] * 4, rng) == bits
    assert front.pulses_lost(7)
    assert front.receive(bits, 7, (0, 0), [16] * 4, rng) is None
    # trim 31 puts converter 2 at -45 mV, where a zero of -45 mV is decided at random
    received = front.receive(bits, 0, (0, 0), [16, 16, 31, 16], rng)
    wrong = [index for index, (sent, got) in enumerate(zip(bits, received)) if sent != got]
    assert wrong and all(index % 4 == 2 for index in wrong)
    # fine value 15 on both branches takes slice 1 from -45 mV at trim 31 up to -33 mV
    received = front.receive(bits, 0, (0, 0), [16, 31, 16, 16], rng)
    assert any(sent != got for sent, got in zip(bits, received))
    received = front.receive(bits, 0, (0, 0), [16, 31, 16, 16], rng, fines=[[0, 0], [15, 15], [0, 0], [0, 0]])
    assert received == bits


def test_front_end_reads_the_logic_ports():
    sys.path.insert(0, str(ROOT / "tb"))
    import frontend
    assert frontend.dfe_codes(0b101_011) == (3, 5)
    value = (measurements.fine_code(-6) << 5 * (8 * 3 + 2 * 2 + 1)) | (5 << 5 * (8 * 3 + 2 * 2))
    value |= measurements.fine_code(15) << 5 * (8 * 7 + 2 * 3 + 1)
    assert frontend.fine_values(value, 3) == ((0, 0), (0, 0), (5, -6), (0, 0))
    assert frontend.fine_values(value, 7)[3] == (0, 15)
    assert frontend.fine_values(value, 2) == ((0, 0),) * 4
    assert [frontend.forced_branch(value) for value in (0, 1, 2)] == [None, 0, 1]
    with pytest.raises(ValueError):
        frontend.forced_branch(3)


# tables

def test_table_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    data = table(TRIANGLE)
    data["placed"] = placed([[-9.5, 10.7]] * 4)
    path.write_text(json.dumps(data))
    corner = measurements.load(path)
    assert corner.name == "tt" and len(corner.converters) == 4
    assert len(corner.converters[1].branches) == 2
    assert corner.converters[1].branches[1].dfe_shift_ps[4] == pytest.approx(-5.0)
    assert corner.loop.slack_ps == 5.0 and corner.loop.spacing_ps == 61.5
    assert corner.placed.dfe == (4, 4) and corner.placed.thresholds_mv.shape == (4, 2)
    assert measurements.from_dict(table(TRIANGLE)).placed is None


def test_missing_table_file(tmp_path):
    with pytest.raises(measurements.TableError, match="cannot be read"):
        measurements.load(tmp_path / "absent.json")


def test_garbled_table_file():
    with pytest.raises(measurements.TableError, match="not JSON"):
        measurements.load(CASES / "model_garbled.json")


def test_first_format_fails():
    data = table(TRIANGLE)
    data["format"] = "maywake-blocks-1"
    with pytest.raises(measurements.TableError, match="maywake-blocks-2"):
        measurements.from_dict(data)


def remove(data, path):
    *parents, last = path
    for key in parents:
        data = data[key]
    del data[last]


def replace(data, path, value):
    *parents, last = path
    for key in parents:
        data = data[key]
    data[last] = value


def with_placed():
    data = table(TRIANGLE)
    data["placed"] = placed([[-9.5, 10.7]] * 4)
    return data


@pytest.mark.parametrize("path", [("format",), ("pulse", "victim_mv"), ("converters", 2, "branches"),
                                  ("converters", 2, "branches", 1, "dfe_shift_ps"),
                                  ("converters", 0, "branches", 0, "fine_shift_ps"),
                                  ("converters", 3, "branches", 1, "threshold_mv"),
                                  ("converters", 1, "motion_fraction"), ("deskew", "lost"),
                                  ("strobe", "settle_cycles"), ("loop", "slack_ps"), ("loop", "spacing_ps"),
                                  ("placed", "fine"), ("placed", "thresholds_mv"), ("placed", "dfe")])
def test_missing_field(path):
    data = with_placed()
    remove(data, path)
    with pytest.raises(measurements.TableError, match=str(path[-1])):
        measurements.from_dict(data)


@pytest.mark.parametrize("path, value, message", [
    (("converters", 1, "branches", 0, "threshold_mv"), [0.0] * 31, "31 entries"),
    (("converters", 1, "branches", 1, "fine_shift_ps"), [-0.4 * value for value in range(-15, 15)], "30 entries"),
    (("converters", 1, "branches", 1, "dfe_shift_ps"), [-1.0 * code for code in range(7)], "7 entries"),
    (("converters", 2, "branches"), [branch()], "branches"),
    (("strobe", "sample_phase_ps"), [1.0, 2.0, 3.0], "3 entries"),
    (("deskew", "delay_ps"), [1.0] * 65, "65 entries"),
    (("pulse", "aggressor2_mv"), [0.0] * (SAMPLES - 1), "aggressor2_mv"),
    (("converters",), [converter()] * 3, "converters"),
    (("placed", "fine", 2), [0, 0, 0], r"placed\.fine\[2\]"),
    (("placed", "thresholds_mv"), [[0.0, 0.0]] * 3, "thresholds_mv"),
    (("placed", "trims"), [16] * 5, "trims"),
])
def test_wrong_length(path, value, message):
    data = with_placed()
    replace(data, path, value)
    with pytest.raises(measurements.TableError, match=message):
        measurements.from_dict(data)


@pytest.mark.parametrize("path, value", [
    (("ui_ps",), "62.5"),
    (("pulse", "step_ps"), float("nan")),
    (("converters", 0, "branches", 0, "curve_ps", 3), None),
    (("converters", 3, "branches", 1, "dfe_shift_ps", 7), "fast"),
    (("converters", 3, "branches", 0, "fine_shift_ps", 4), None),
    (("converters", 2, "undecided_levels"), 1.5),
    (("deskew", "delay_ps", 9), None),
    (("strobe", "insertion_ps"), True),
    (("converters", 1, "branches", 1, "curve_ps", 5), 100.0),
    (("placed", "dfe", 1), 8),
    (("placed", "fine", 0, 1), 16),
    (("placed", "fine", 0, 1), 1.0),
    (("placed", "trims", 3), 32),
    (("placed", "thresholds_mv", 2, 0), None),
    (("placed", "thresholds_mv", 2), "x"),
])
def test_not_a_number(path, value):
    data = copy.deepcopy(with_placed())
    replace(data, path, value)
    with pytest.raises(measurements.TableError):
        measurements.from_dict(data)


@pytest.mark.parametrize("branch_index, key, values, message", [
    (1, "dfe_shift_ps", [1.25 * code for code in range(8)], "branch 1 must move it down"),
    (0, "dfe_shift_ps", [-1.25 * code for code in range(8)], "branch 0 must move it up"),
    (0, "fine_shift_ps", [0.4 * value for value in range(-15, 16)], "does not fall"),
    (1, "fine_shift_ps", [0.4 * value for value in range(-15, 16)], "does not fall"),
])
def test_swapped_sign_fails(branch_index, key, values, message):
    data = table(TRIANGLE)
    data["converters"][2]["branches"][branch_index][key] = values
    with pytest.raises(measurements.TableError, match=message):
        measurements.from_dict(data)


# plot

def test_eye_plot(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table(WITH_H1)))
    out = tmp_path / "eye.png"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "eye_plot.py"), str(path),
                    str(CASES / "model_codes.json"), str(out)], check=True, capture_output=True)
    assert 1000 < out.stat().st_size < 100_000


@pytest.mark.parametrize("codes", [None, {"trims": [16] * 4, "dfe": 4, "fine": [[0, 0]] * 4, "deskew": 0},
                                   {"trims": [16] * 4, "dfe": [4, 4], "deskew": 0},
                                   {"trims": [16] * 4, "dfe": [4, 4], "fine": [[0, 16]] * 4, "deskew": 0}])
def test_eye_plot_without_codes(tmp_path, codes):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table(WITH_H1)))
    codes_path = tmp_path / "codes.json"
    if codes is not None:
        codes_path.write_text(json.dumps(codes))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "eye_plot.py"), str(path),
                             str(codes_path), str(tmp_path / "eye.png")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "eye.png").exists()


def test_centre_code_skips_lost_codes():
    lane = build(table(WITH_H1))
    code = lane.centre_code()
    assert abs(lane.sampling_ps(0, code) - lane.centre_ps) <= 1.0
    lost = build(table(WITH_H1, lost=(code,)))
    other = lost.centre_code()
    assert other != code
    assert abs(lost.sampling_ps(0, other) - lost.centre_ps) <= 3.0


# converter that misses part of a step in its track

def step_response(at_ps=100.0, height=1.0):
    time = -50.0 + STEP * np.arange(SAMPLES)
    return np.where(time >= at_ps, height, 0.0).tolist()


def test_moving_input_known_answer():
    corner = measurements.from_dict(table(TRIANGLE))
    seen = pulse.moving_input(corner.pulse, [30.0], [0.1])
    time = corner.pulse.time_ps
    # 0.9 of the response plus 0.1 of it 45 ps earlier
    assert np.interp(80.0, time, seen.victim_mv) == pytest.approx(81.0, abs=1e-9)
    assert np.interp(110.0, time, seen.victim_mv) == pytest.approx(4.5, abs=1e-9)
    data = table(TRIANGLE)
    data["pulse"]["victim_mv"] = step_response()
    steps = pulse.moving_input(measurements.from_dict(data).pulse, [30.0, 50.0, 70.0], [0.03, 0.02, 0.005])
    for after, missed in ((30.0, 0.03), (50.0, 0.02), (70.0, 0.005), (200.0, 0.0), (20.0, 0.03)):
        assert np.interp(100.0 + after, time, steps.victim_mv) == pytest.approx(1.0 - missed, abs=1e-9)
    with pytest.raises(pulse.PulseError):
        pulse.moving_input(corner.pulse, [30.0, 50.0], [0.1])


def test_link_takes_the_mean_missed_fraction():
    plain = build(table(TRIANGLE))
    assert np.array_equal(plain.pulse.victim_mv, plain.corner.pulse.victim_mv)
    converters = []
    for fraction in (0.04, 0.0, 0.02, 0.02):
        item = converter()
        item.update(motion_before_ps=[30.0], motion_fraction=[fraction])
        converters.append(item)
    moving = build(table(TRIANGLE, converters=converters))
    # mean 0.02 of a step: h0 of 45 mV less 0.02 of its value, the response 45 ps earlier being 0
    assert moving.cursors(0, PEAK_PS).h(0) == pytest.approx(0.98 * 45.0, abs=1e-9)
    with_h1 = build(table(WITH_H1, converters=converters))
    assert np.allclose(with_h1.eye.h1, eye.Eye(with_h1.pulse, UI).h1)
    assert not np.allclose(with_h1.eye.h1, eye.Eye(with_h1.corner.pulse, UI).h1)
    converters[3] = dict(converter(), motion_before_ps=[40.0])
    with pytest.raises(link.LinkError):
        build(table(TRIANGLE, converters=converters))


@pytest.mark.parametrize("before, fraction", [([30.0, 30.0], [0.01, 0.0]), ([30.0], [0.01, 0.0]),
                                              ([-30.0], [0.01]), ([30.0], ["x"]), (None, [0.01])])
def test_garbled_motion_fields_fail(before, fraction):
    item = converter()
    item["motion_fraction"] = fraction
    if before is None:
        del item["motion_before_ps"]
    else:
        item["motion_before_ps"] = before
    with pytest.raises(measurements.TableError):
        build(table(TRIANGLE, converters=[item] + [converter() for _ in range(3)]))
