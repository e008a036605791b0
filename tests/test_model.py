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


def converter(gain=0.5, offset_mv=0.0, trim_step_mv=-3.0, dfe_step_ps=1.25):
    levels = np.arange(-80.0, 81.0, 10.0)
    return {"curve_mv": levels.tolist(), "curve_ps": (gain * levels).tolist(),
            "threshold_mv": [offset_mv + (code - 16) * trim_step_mv for code in range(32)],
            "dfe_shift_ps": [dfe_step_ps * code for code in range(8)],
            "latest_edge_ps": 90.0, "undecided_levels": 0}


def table(victim, aggressor1=None, aggressor2=None, converters=None, slack=5.0, phase_ps=PEAK_PS % UI,
          delay_step_ps=2.0, lost=(), shrunk=()):
    delays = [None if code in lost else 100.0 + delay_step_ps * code for code in range(64)]
    quiet = response([(0.0, 0.0)])
    return {"format": "maywake-blocks-1", "generator": "tests/test_model.py", "corner": "tt",
            "source": "schematic", "ui_ps": UI,
            "pulse": {"start_ps": -50.0, "step_ps": STEP, "victim_mv": response(victim),
                      "aggressor1_mv": response(aggressor1) if aggressor1 else quiet,
                      "aggressor2_mv": response(aggressor2) if aggressor2 else quiet},
            "converters": converters or [converter() for _ in range(4)],
            "deskew": {"delay_ps": delays, "lost": sorted(lost), "shrunk": sorted(shrunk), "duty_err_ps": 0.5},
            "strobe": {"sample_phase_ps": [phase_ps] * 4, "insertion_ps": 250.0, "duty_err_ps": 1.0,
                       "quad_err_ps": 1.0, "settle_cycles": 5},
            "loop": {"slack_ps": slack, "trims": [16, 16, 16, 16], "dfe_code": 4}}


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
    assert lane.width_ps(0, 16, 0, 0) == pytest.approx(expected, abs=0.1)
    assert lane.margin([16] * 4, 0, 0)["margin_ui"] == pytest.approx(expected / UI, abs=0.002)


def test_offset_sign_splits_the_errors():
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=3.0) for _ in range(4)], slack=None))
    row = int(np.argmin(np.abs(lane.eye.time_ps - (PEAK_PS - 24.0))))
    assert lane.eye.h0[row] == pytest.approx(9.0, abs=1e-9)
    ones, zeros = lane.eye.error_split(*lane.dfe_thresholds(0, 16, 0))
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


# DFE code and worst-of picks

@pytest.mark.parametrize("steep", [0, 3])
def test_dfe_code_from_each_curve(steep):
    gains = [0.2] * 4
    gains[steep] = 0.8
    lane = build(table(WITH_H1, converters=[converter(gain=gain, dfe_step_ps=1.2) for gain in gains]))
    # needs of 2, 2, 2 and 8 ps against steps of 1.2 ps: code 2, where a mean gain of
    # 0.35 ps/mV would give code 3 and the steep converter alone code 7
    assert lane.dfe_need_ps(steep, 16, 10.0) == pytest.approx(8.0)
    assert lane.dfe_code([16] * 4, 0) == 2


@pytest.mark.parametrize("weak", [0, 3])
def test_dfe_code_minimises_the_worst_residual(weak):
    gains = [0.5] * 4
    gains[weak] = 0.2
    lane = build(table(WITH_H1, converters=[converter(gain=gain) for gain in gains]))
    # h1 of 10 mV, steps of 1.25 ps: the steep converters cancel 2.5 mV a code and the weak
    # one 6.25 mV, so code 2 leaves at most 5 mV, where the least summed error in ps
    # (needs of 5 and 2 ps) would give code 4 and 15 mV on the weak converter
    assert lane.dfe_cancel_mv(weak, 16, 2) == pytest.approx(12.5)
    assert lane.dfe_cancel_mv((weak + 1) % 4, 16, 2) == pytest.approx(5.0)
    assert lane.dfe_code([16] * 4, 0) == 2


@pytest.mark.parametrize("weak", [0, 3])
def test_margin_names_the_weak_converter(weak):
    gains = [0.5] * 4
    gains[weak] = 0.25
    lane = build(table(WITH_H1, converters=[converter(gain=gain) for gain in gains]))
    # code 4 cancels h1 on the three steep converters and over-cancels it by 10 mV on the weak one
    code = 4
    result = lane.margin([16] * 4, code, 0)
    assert result["worst_slice"] == weak
    assert result["margin_ui"] == min(result["width_ui"])
    assert result["width_ui"][weak] < 0.8 * max(result["width_ui"])


@pytest.mark.parametrize("offset_slot", [1, 2])
def test_margin_names_the_offset_converter(offset_slot):
    offsets = [0.0] * 4
    offsets[offset_slot] = 6.0
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=offset) for offset in offsets]))
    result = lane.margin([16] * 4, 0, 0)
    assert result["worst_slice"] == offset_slot
    assert result["offset_mv"][offset_slot] == pytest.approx(6.0)


def test_best_trim_nearest_zero():
    lane = build(table(TRIANGLE, converters=[converter(offset_mv=offset) for offset in (7.0, -7.0, 1.0, -1.0)]))
    assert [lane.best_trim(index) for index in range(4)] == [18, 14, 16, 16]


# DFE against loop slack

def test_dfe_only_with_positive_slack():
    widths = {}
    for slack in (5.0, -1.0, None):
        lane = build(table(WITH_H1, slack=slack))
        widths[slack] = [lane.width_ps(0, 16, code, 0) for code in (0, 4)]
    # 4 codes of 1.25 ps at 0.5 ps/mV cancel exactly the 10 mV of h1 at the centre
    assert widths[5.0][1] > widths[5.0][0] + 5.0
    assert widths[-1.0][1] == widths[-1.0][0] == widths[None][1]
    assert widths[5.0][0] == widths[-1.0][0]


def test_worst_gap_known_answer():
    converters = [converter(offset_mv=2.0) for _ in range(4)]
    bits = [1, 1, 0, 0, 1, 0, 1, 1]
    quiet = [[0] * len(bits), [0] * len(bits)]
    compared = [(index, index % 4) for index in range(1, len(bits))]
    # held +-45 mV against 2 mV at 0.5 ps/mV: 21.5 ps for a one and 23.5 ps for a zero,
    # and the 5 ps of DFE code 4 taken off after a one and added after a zero
    without = build(table(TRIANGLE, converters=converters, slack=-1.0))
    assert without.worst_gap_ps([16] * 4, 4, 0, bits, quiet, compared) == pytest.approx(21.5, abs=1e-6)
    with_dfe = build(table(TRIANGLE, converters=converters, slack=5.0))
    assert with_dfe.worst_gap_ps([16] * 4, 4, 0, bits, quiet, compared) == pytest.approx(16.5, abs=1e-6)
    assert with_dfe.worst_gap_ps([16] * 4, 4, 0, bits, quiet, [(3, 3)]) == pytest.approx(18.5, abs=1e-6)
    with pytest.raises(link.LinkError):
        without.worst_gap_ps([16] * 4, 4, 0, bits, quiet, [(0, 0)])



def test_worst_gap_takes_the_dfe_at_the_burst_spacing():
    converters = [converter(offset_mv=2.0) for _ in range(4)]
    bits = [1, 1, 0, 0, 1, 0, 1, 1]
    quiet = [[0] * len(bits), [0] * len(bits)]
    compared = [(index, index % 4) for index in range(1, len(bits))]

    def lane(slack, spacing):
        data = table(TRIANGLE, converters=converters, slack=slack)
        if spacing is not None:
            data["loop"]["spacing_ps"] = spacing
        return build(data)

    # -4 ps at 48 ps is +9.5 ps at the burst's 62.5 - 1 ps: the DFE acts on the burst, while
    # the eye at the worst spacing still goes without it
    late = lane(-4.0, 48.0)
    assert late.dfe_in_time(61.5) and not late.dfe_in_time(51.0) and not late.dfe_active
    assert late.worst_gap_ps([16] * 4, 4, 0, bits, quiet, compared) == pytest.approx(16.5, abs=1e-6)
    # -14 ps at 48 ps stays late at 61.5 ps
    assert lane(-14.0, 48.0).worst_gap_ps([16] * 4, 4, 0, bits, quiet, compared) == pytest.approx(21.5, abs=1e-6)
    # a slack measured at the burst's own spacing is taken as it is, in both signs
    assert lane(-1.0, 61.5).worst_gap_ps([16] * 4, 4, 0, bits, quiet, compared) == pytest.approx(21.5, abs=1e-6)
    assert lane(1.0, 61.5).worst_gap_ps([16] * 4, 4, 0, bits, quiet, compared) == pytest.approx(16.5, abs=1e-6)
    # a table without the spacing, or without a slack, falls back on the slack's own sign
    assert lane(-4.0, None).worst_gap_ps([16] * 4, 4, 0, bits, quiet, compared) == pytest.approx(21.5, abs=1e-6)
    assert not lane(None, 48.0).dfe_in_time(61.5)
    bad = table(TRIANGLE, converters=converters)
    bad["loop"]["spacing_ps"] = "48"
    with pytest.raises(measurements.TableError):
        build(bad)
    bad["loop"]["spacing_ps"] = -48.0
    with pytest.raises(measurements.TableError):
        build(bad)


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
    assert whole.best_deskew(0, [16] * 4) == 40
    broken = build(table(TRIANGLE, phase_ps=phase, delay_step_ps=1.0, lost=[37], shrunk=[45]))
    assert whole.ber(0, 37, 0, 16) < 1e-12
    assert broken.ber(0, 37, 0, 16) == 0.5
    assert broken.ber(0, 45, 0, 16) == 0.5
    assert broken.margin([16] * 4, 0, 37)["margin_ui"] == 0.0
    assert broken.best_deskew(0, [16] * 4) == 29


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
    assert front.receive(bits, 0, 0, [16] * 4, rng) == bits
    assert front.pulses_lost(7)
    assert front.receive(bits, 7, 0, [16] * 4, rng) is None
    # trim 31 puts converter 2 at -45 mV, where a zero of -45 mV is decided at random
    received = front.receive(bits, 0, 0, [16, 16, 31, 16], rng)
    wrong = [index for index, (sent, got) in enumerate(zip(bits, received)) if sent != got]
    assert wrong and all(index % 4 == 2 for index in wrong)


# tables

def test_table_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table(TRIANGLE)))
    corner = measurements.load(path)
    assert corner.name == "tt" and len(corner.converters) == 4
    assert corner.loop.slack_ps == 5.0


def test_missing_table_file(tmp_path):
    with pytest.raises(measurements.TableError, match="cannot be read"):
        measurements.load(tmp_path / "absent.json")


def test_garbled_table_file():
    with pytest.raises(measurements.TableError, match="not JSON"):
        measurements.load(CASES / "model_garbled.json")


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


@pytest.mark.parametrize("path", [("format",), ("pulse", "victim_mv"), ("converters", 2, "dfe_shift_ps"),
                                  ("deskew", "lost"), ("strobe", "settle_cycles"), ("loop", "slack_ps")])
def test_missing_field(path):
    data = table(TRIANGLE)
    remove(data, path)
    with pytest.raises(measurements.TableError, match=str(path[-1])):
        measurements.from_dict(data)


@pytest.mark.parametrize("path, value, message", [
    (("converters", 1, "threshold_mv"), [0.0] * 31, "31 entries"),
    (("strobe", "sample_phase_ps"), [1.0, 2.0, 3.0], "3 entries"),
    (("deskew", "delay_ps"), [1.0] * 65, "65 entries"),
    (("pulse", "aggressor2_mv"), [0.0] * (SAMPLES - 1), "aggressor2_mv"),
    (("converters",), [converter()] * 3, "converters"),
])
def test_wrong_length(path, value, message):
    data = table(TRIANGLE)
    replace(data, path, value)
    with pytest.raises(measurements.TableError, match=message):
        measurements.from_dict(data)


@pytest.mark.parametrize("path, value", [
    (("ui_ps",), "62.5"),
    (("pulse", "step_ps"), float("nan")),
    (("converters", 0, "curve_ps", 3), None),
    (("converters", 3, "dfe_shift_ps", 7), "fast"),
    (("converters", 2, "undecided_levels"), 1.5),
    (("deskew", "delay_ps", 9), None),
    (("strobe", "insertion_ps"), True),
    (("loop", "trims", 2), 40),
    (("converters", 1, "curve_ps", 5), 100.0),
])
def test_not_a_number(path, value):
    data = copy.deepcopy(table(TRIANGLE))
    replace(data, path, value)
    with pytest.raises(measurements.TableError):
        measurements.from_dict(data)


# plot

def test_eye_plot(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table(WITH_H1)))
    out = tmp_path / "eye.png"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "eye_plot.py"), str(path),
                    str(CASES / "model_codes.json"), str(out)], check=True, capture_output=True)
    assert 1000 < out.stat().st_size < 100_000


def test_eye_plot_without_codes(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(table(WITH_H1)))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "eye_plot.py"), str(path),
                             str(tmp_path / "absent.json"), str(tmp_path / "eye.png")], capture_output=True)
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


def test_link_takes_the_mean_missed_fraction_or_the_plain_pulse():
    plain = build(table(TRIANGLE))
    assert plain.pulse is plain.corner.pulse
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
    converters[3] = converter()
    assert build(table(TRIANGLE, converters=converters)).pulse.victim_mv is not moving.pulse.victim_mv


@pytest.mark.parametrize("before, fraction", [([30.0, 30.0], [0.01, 0.0]), ([30.0], [0.01, 0.0]),
                                              ([-30.0], [0.01]), ([30.0], ["x"]), (None, [0.01])])
def test_garbled_motion_fields_fail(before, fraction):
    item = converter()
    item["motion_fraction"] = fraction
    if before is not None:
        item["motion_before_ps"] = before
    with pytest.raises(measurements.TableError):
        build(table(TRIANGLE, converters=[item] + [converter() for _ in range(3)]))
