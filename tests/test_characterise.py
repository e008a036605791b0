import json
import shutil

import numpy as np
import pytest

import characterise
from maywake import UI

PERIOD = characterise.PERIOD
STARTS = characterise.PULSE_STARTS


def triangle(time, start, peak_at, width, height):
    return height * np.clip(1.0 - np.abs(time - start - peak_at) / width, 0.0, None)


def synthetic_held(victim_mv, aggressor1_mv, aggressor2_mv):
    """A held node at 0.2625 V with a triangular response 300 ps after each launch."""
    time = np.arange(0.0, 8.6e-9, 0.5e-12)
    held = np.full_like(time, 0.2625)
    for line, height in (("v", victim_mv), ("a1", aggressor1_mv), ("a2", aggressor2_mv)):
        held += triangle(time, STARTS[line], 300e-12, 100e-12, height * 1e-3)
    return time, held


def at_offset(table, column, offset_ps):
    return table[column][int(round((offset_ps - table["start_ps"]) / table["step_ps"]))]


def test_pulse_table_known_answer():
    time, held = synthetic_held(80.0, 4.0, -2.0)
    table = characterise.pulse_table(time, held, STARTS)
    assert table["start_ps"] == -50.0
    assert table["step_ps"] == 0.25
    assert len(table["victim_mv"]) == 9801
    assert table["victim_mv"][0] == 0.0
    assert at_offset(table, "victim_mv", 300.0) == pytest.approx(80.0, abs=1e-6)
    assert at_offset(table, "victim_mv", 250.0) == pytest.approx(40.0, abs=1e-6)
    assert int(np.argmax(table["victim_mv"])) == 1400
    assert at_offset(table, "aggressor1_mv", 300.0) == pytest.approx(4.0, abs=1e-6)
    assert at_offset(table, "aggressor2_mv", 300.0) == pytest.approx(-2.0, abs=1e-6)
    json.dumps(table)


def test_pulse_table_keeps_each_aggressor_apart():
    time, held = synthetic_held(80.0, -2.0, 4.0)
    table = characterise.pulse_table(time, held, STARTS)
    assert at_offset(table, "aggressor1_mv", 300.0) == pytest.approx(-2.0, abs=1e-6)
    assert at_offset(table, "aggressor2_mv", 300.0) == pytest.approx(4.0, abs=1e-6)


def test_pulse_table_baseline_is_removed():
    time, held = synthetic_held(80.0, 4.0, -2.0)
    table = characterise.pulse_table(time, held + 0.1, STARTS)
    assert at_offset(table, "victim_mv", 300.0) == pytest.approx(80.0, abs=1e-6)


def test_pulse_table_without_pulse_or_short_waveform_fails():
    time, held = synthetic_held(5.0, 4.0, -2.0)
    with pytest.raises(characterise.MeasurementError):
        characterise.pulse_table(time, held, STARTS)
    time, held = synthetic_held(80.0, 4.0, -2.0)
    short = time < 8.0e-9
    with pytest.raises(characterise.MeasurementError):
        characterise.pulse_table(time[short], held[short], STARTS)


def test_pulse_table_read_earlier_by_the_aperture():
    time, held = synthetic_held(80.0, 4.0, -2.0)
    table = characterise.pulse_table(time, held, STARTS, aperture=10e-12)
    # the switch stops tracking 10 ps early, so the table's 310 ps holds the tracked 300 ps
    assert at_offset(table, "victim_mv", 310.0) == pytest.approx(80.0, abs=1e-6)
    assert at_offset(table, "victim_mv", 300.0) == pytest.approx(72.0, abs=1e-6)
    assert table["aperture_shift_ps"] == pytest.approx(10.0)


def switched_deck(aperture, gain, ui=UI):
    """Tracked node with smooth pulses at the deck's launches, and four phases whose held
    nodes keep a pedestal plus gain times the tracked node aperture before each falling edge."""
    time = np.arange(0.0, characterise.PULSE_FIT_STOP, 0.5e-12)
    tracked = np.full_like(time, 0.35)
    launches = [(start, {"v": 60.0, "a1": 8.0, "a2": -5.0}[line]) for line, start in STARTS.items()]
    launches += [(at + fraction * ui, 60.0) for at, fraction in characterise.PULSE_FIT_LAUNCHES]
    for start, height in launches:
        tracked += height * 1e-3 * np.exp(-(((time - start - 300e-12) / 40e-12) ** 2))
    phases, helds = [], []
    for k in range(4):
        start = characterise.PULSE_PHASES_FROM + k * ui
        position = np.mod(time - start, 4 * ui)
        # 10 ps linear edges, which cross half the supply at the period's start and 2 UI on
        rising = np.clip(np.where(position < 3 * ui, position, position - 4 * ui) / 10e-12 + 0.5, 0.0, 1.0)
        falling = np.clip((2 * ui - position) / 10e-12 + 0.5, 0.0, 1.0)
        phases.append(np.where(time > start - 5e-12, 0.7 * np.minimum(rising, falling), 0.0))
        falls = start + 2 * ui + 4 * ui * np.arange(int(time[-1] / (4 * ui)) + 1)
        held = np.zeros_like(time)
        for fall in falls:
            held = np.where(time >= fall, 0.1 + gain * np.interp(fall - aperture, time, tracked), held)
        helds.append(held)
    return time, tracked, phases, helds


@pytest.mark.parametrize("aperture, gain", [(1.3e-12, 1.07), (-2.0e-12, 0.9)])
def test_aperture_fit_known_answer(aperture, gain):
    time, tracked, phases, helds = switched_deck(aperture, gain)
    for k in (0, 3):
        fit = characterise.aperture_fit(time, tracked, characterise.switched_samples(time, phases[k], helds[k], 0.35))
        assert fit["aperture_ps"] == pytest.approx(aperture * 1e12, abs=0.06)
        assert fit["gain"] == pytest.approx(gain, rel=0.005)
        assert fit["rms_mv"] < 0.1


def test_switched_samples_are_read_after_each_falling_edge():
    time, tracked, phases, helds = switched_deck(0.0, 1.0)
    falls, values = characterise.switched_samples(time, phases[1], helds[1], 0.35)
    assert falls[0] > characterise.PULSE_FIT_FROM
    assert np.diff(falls) == pytest.approx(4 * UI, abs=1e-15)
    periods = (falls[0] - characterise.PULSE_PHASES_FROM - UI - 2 * UI) / (4 * UI)
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert values == pytest.approx(0.1 + np.interp(falls, time, tracked), abs=1e-9)


def test_aperture_fit_without_samples_or_pulse_fails():
    time, tracked, phases, helds = switched_deck(1.3e-12, 1.07)
    falls, values = characterise.switched_samples(time, phases[0], helds[0], 0.35)
    with pytest.raises(characterise.MeasurementError):
        characterise.aperture_fit(time, tracked, (falls[:5], values[:5]))
    with pytest.raises(characterise.MeasurementError):
        characterise.aperture_fit(time, tracked, (falls, values * np.nan))
    # beyond the search's 6 ps
    late = characterise.switched_samples(time, phases[0], switched_deck(9e-12, 1.07)[3][0], 0.35)
    with pytest.raises(characterise.MeasurementError, match="do not follow"):
        characterise.aperture_fit(time, tracked, late)


def test_fit_bits_ride_on_the_victim_source():
    text = characterise.pulse_stimulus()
    assert "vsrc_v src_v fit_v pwl(" in text
    assert "vsrc_a1 src_a1 0 pwl(" in text
    assert "vfit fit_v 0 pwl(" in text
    assert f".csparam tstop={characterise.PULSE_FIT_STOP:.6e}" in text
    fit = text[text.index("vfit"):].split(".csparam")[0]
    words = fit.replace("\n+ ", " ").replace("pwl(", " ").replace(")", " ").split()[3:]
    times = [float(word) for word in words[::2]]
    assert times == sorted(times)
    assert f"{8.5e-9 + 0.25 * UI:.6e}" in fit


def test_pulse_phases_are_one_ui_apart():
    text = characterise.pulse_phase_sources()
    assert text.count("pulse(") == 8
    assert "vph0 phsrc0 0 pulse(0 {vdd} 200p" in text
    assert f"vph1 phsrc1 0 pulse(0 {{vdd}} {characterise.picoseconds(200e-12 + UI)}" in text
    assert "vphb3 phbsrc3 0 pulse({vdd} 0" in text


def evaluation_waveforms(leads, count=None):
    """phb and two outputs whose rising edges come lead_h and lead_l after each evaluation edge."""
    count = count or len(leads) + 1
    time = np.arange(0.0, (count + 1) * PERIOD, 0.1e-12)
    phb = ((time % PERIOD) > PERIOD / 2).astype(float) * 0.7
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    for index, (lead_h, lead_l) in enumerate(leads):
        start = (index + 1) * PERIOD + PERIOD / 2
        if lead_h is not None:
            high += ((time > start + lead_h) & (time < start + PERIOD / 2)) * 0.7
        if lead_l is not None:
            low += ((time > start + lead_l) & (time < start + PERIOD / 2)) * 0.7
    return time, phb, high, low


def test_evaluation_edges_known_answer():
    time, phb, high, low = evaluation_waveforms([(30e-12, 35e-12), (40e-12, 32e-12), (30e-12, None)])
    gaps, latest = characterise.evaluation_edges(time, phb, high, low, 3, 0.35)
    assert gaps[:2] * 1e12 == pytest.approx([5.0, -8.0], abs=0.15)
    assert latest[:2] * 1e12 == pytest.approx([35.0, 40.0], abs=0.15)
    assert np.isnan(gaps[2]) and np.isnan(latest[2])


def test_evaluation_edges_too_few_clocks_fails():
    time, phb, high, low = evaluation_waveforms([(30e-12, 35e-12)] * 3)
    with pytest.raises(characterise.MeasurementError):
        characterise.evaluation_edges(time, phb, high, low, 5, 0.35)


def test_evaluation_edges_double_edge_fails():
    time, phb, high, low = evaluation_waveforms([(30e-12, 35e-12)] * 3)
    start = PERIOD + PERIOD / 2
    high[(time > start + 60e-12) & (time < start + 70e-12)] = 0.0
    with pytest.raises(characterise.MeasurementError):
        characterise.evaluation_edges(time, phb, high, low, 3, 0.35)


def synthetic_gaps(gain_s_per_mv, offset_mv, trim_step_mv, dfe_step_s, late_s=60e-12,
                   schedule=None, missed=(0.0, 0.0, 0.0, 0.0), memory=0.0):
    """Gaps and latest edges of an ideal slice: linear gain, a trim that moves the threshold
    by trim_step_mv a code about code 16, a DFE shift of dfe_step_s a code, a converter
    that misses the given fraction of a step in its track at each of MOTION_BEFORE, and
    memory times the previous evaluation's level added to its input."""
    gaps, latest = [], []
    if schedule is None:
        schedule, moves = characterise.slice_schedule(), characterise.slice_moves()
    else:
        moves = [None] * len(schedule)
    for index, (level, trim, dfe, prev) in enumerate(schedule):
        threshold = offset_mv + (trim - 16) * trim_step_mv
        seen = level + memory * schedule[index - 1][0] if index else level
        if moves[index] is not None:
            seen -= missed[characterise.MOTION_BEFORE.index(moves[index])] * 2 * level
        gap = gain_s_per_mv * (seen - threshold)
        gap += -dfe * dfe_step_s if prev else dfe * dfe_step_s
        gaps.append(gap)
        latest.append(late_s + 1e-12 * abs(level) / 10)
    return np.array(gaps), np.array(latest)


def index_of(entry):
    return characterise.slice_schedule().index(entry)


def test_slice_schedule_order():
    schedule = characterise.slice_schedule()
    assert len(schedule) == 46
    assert schedule[0] == (-80, 16, 0, 0) and schedule[16] == (80, 16, 0, 0)
    assert schedule[17] == (0, 8, 0, 0) and schedule[18] == (0, 24, 0, 0)
    assert schedule[19] == (0, 16, 0, 0) and schedule[34] == (0, 16, 7, 1)
    assert schedule[35:38] == [(-30, 16, 0, 0), (30, 16, 0, 0), (-30, 16, 0, 0)]
    assert schedule[38] == (30, 16, 0, 0) and schedule[45] == (-30, 16, 0, 0)
    moves = characterise.slice_moves()
    assert len(moves) == 46 and moves[35] is None and moves[37] is None
    assert moves[38] == moves[39] == 30e-12 and moves[44] == moves[45] == 90e-12


def test_moving_steps_fall_before_their_own_phase():
    levels = [0.35, 0.32, 0.38, 0.32]
    points = characterise.dq_points(levels, [None, None, 30e-12, 90e-12])
    # a settled step 150 ps into the period before; moving steps that long before the
    # buffered fall at 2 UI + 7.5 ps + 6.5 ps of their own period, at half the edge
    fall = 2 * UI + 14e-12
    assert points[1] == (pytest.approx(PERIOD + 150e-12), 0.35)
    assert points[3][0] == pytest.approx(3 * PERIOD + fall - 30e-12 - 10e-12)
    assert points[5][0] == pytest.approx(4 * PERIOD + fall - 90e-12 - 10e-12)
    assert points[4][1] == 0.38 and points[6][1] == 0.32
    with pytest.raises(characterise.MeasurementError):
        characterise.dq_points([0.35, 0.32, 0.38], [None, None, 500e-12])


def test_slice_figures_known_answer():
    gaps, latest = synthetic_gaps(0.5e-12, 7.0, -4.0, 1.25e-12)
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps, latest)
    assert figures["gain_ps_per_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["curve_threshold_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["anchor_threshold_mv"][8] == pytest.approx(39.0, abs=1e-6)
    assert figures["anchor_threshold_mv"][24] == pytest.approx(-25.0, abs=1e-6)
    assert figures["dfe_shift_ps"][7] == pytest.approx(8.75, abs=1e-6)
    assert figures["dfe_shift_ps"][0] == pytest.approx(0.0, abs=1e-9)
    assert figures["curve_ps"][0] == pytest.approx(0.5 * (-80 - 7.0), abs=1e-6)
    assert figures["latest_edge_ps"] == pytest.approx(68.0, abs=1e-6)
    assert figures["undecided_levels"] == 0
    assert "threshold_mv" not in figures


def test_motion_fractions_known_answer():
    gaps, latest = synthetic_gaps(0.5e-12, 7.0, -4.0, 1.25e-12, missed=(0.02, 0.015, 0.01, 0.0))
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps, latest)
    assert figures["motion_before_ps"] == pytest.approx([30.0, 50.0, 70.0, 90.0])
    assert figures["motion_fraction"] == pytest.approx([0.02, 0.015, 0.01, 0.0], abs=1e-9)
    assert figures["gain_ps_per_mv"] == pytest.approx(0.5, rel=1e-6)
    # a converter that overshoots the step reads negative, not its magnitude. Memory of the
    # previous level, which the settled references share, adds no fraction of its own; the
    # staircase curve that refers the fraction to the input has 1.05 times the gain
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, 1.25e-12, missed=(-0.01, 0.0, 0.0, 0.0), memory=0.05)
    assert characterise.slice_figures(characterise.slice_schedule(), gaps, latest)["motion_fraction"] == \
        pytest.approx([-0.01 / 1.05, 0.0, 0.0, 0.0], abs=1e-9)
    gaps[-1] = np.nan
    with pytest.raises(characterise.MeasurementError, match="step in the track"):
        characterise.slice_figures(characterise.slice_schedule(), gaps, latest)
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, 1.25e-12)
    gaps[36] = np.nan
    with pytest.raises(characterise.MeasurementError, match="reference"):
        characterise.slice_figures(characterise.slice_schedule(), gaps, latest)


def test_trim_figures_known_steps():
    thresholds = [60.0 - 4.0 * code for code in range(32)]
    thresholds[14] += 2.5
    figures = characterise.trim_figures(thresholds)
    # codes 13, 14, 15 at 8, 6.5, 0 mV: the largest step in the band is 6.5 mV
    assert figures["max_step_mv"] == pytest.approx(6.5)
    assert figures["reversals"] == 0
    assert figures["range_mv"] == pytest.approx(60.0)
    thresholds[20] = thresholds[19] + 1.0
    figures = characterise.trim_figures(thresholds)
    assert figures["reversals"] == 1
    steps_outside = [60.0 - 4.0 * code for code in range(32)]
    steps_outside[2] = 80.0
    assert characterise.trim_figures(steps_outside)["max_step_mv"] == pytest.approx(4.0)
    rising = [-value for value in thresholds]
    assert characterise.trim_figures(rising)["reversals"] == 1
    # code 20 moved to 15 mV, so code 21 at 24 mV is 9 mV on
    assert characterise.trim_figures(rising)["max_step_mv"] == pytest.approx(9.0)


def test_trim_figures_without_thresholds_are_nan():
    figures = characterise.trim_figures([float("nan")] * 31 + [0.0])
    assert all(np.isnan(value) for value in figures.values())
    wide = [90.0 - 50.0 * code for code in range(4)] + [float("nan")] * 28
    assert np.isnan(characterise.trim_figures(wide)["max_step_mv"])


def test_slice_sign_of_dfe_shift():
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, -1.25e-12)
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps, latest)
    assert figures["dfe_shift_ps"][7] == pytest.approx(-8.75, abs=1e-6)


def test_slice_non_monotonic_curve_fails():
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, 1e-12)
    first, second = index_of((-50, 16, 0, 0)), index_of((-40, 16, 0, 0))
    gaps[first], gaps[second] = gaps[second], gaps[first]
    with pytest.raises(characterise.MeasurementError):
        characterise.slice_figures(characterise.slice_schedule(), gaps, latest)


def test_slice_wrong_count_fails():
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, 1e-12)
    with pytest.raises(characterise.MeasurementError):
        characterise.slice_figures(characterise.slice_schedule(), gaps[:-1], latest[:-1])


def test_anchor_without_decision_and_undecided_levels():
    schedule = characterise.slice_schedule()
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, 1e-12)
    gaps[index_of((0, 8, 0, 0))] = np.nan
    figures = characterise.slice_figures(schedule, gaps, latest)
    assert np.isnan(figures["anchor_threshold_mv"][8])
    assert figures["anchor_threshold_mv"][24] == pytest.approx(-32.0, abs=1e-6)
    gaps[index_of((-80, 16, 0, 0))] = np.nan
    figures = characterise.slice_figures(schedule, gaps, latest)
    assert figures["curve_mv"][0] == -70
    assert figures["undecided_levels"] == 0
    gaps[index_of((-60, 16, 0, 0))] = np.nan
    figures = characterise.slice_figures(schedule, gaps, latest)
    assert figures["undecided_levels"] == 1
    gaps[index_of((-30, 16, 0, 0))] = np.nan
    with pytest.raises(characterise.MeasurementError):
        characterise.slice_figures(schedule, gaps, latest)


def test_slice_dfe_code_without_decision_fails():
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, 1e-12)
    gaps[index_of((0, 16, 5, 1))] = np.nan
    with pytest.raises(characterise.MeasurementError):
        characterise.slice_figures(characterise.slice_schedule(), gaps, latest)


def test_worst_of_slices_in_either_order():
    strong = {"dfe_shift_ps": [0.0, 1.5, 3.0, 4.5, 6.0, 7.5, 9.0, 10.5], "gain_ps_per_mv": 0.45,
              "latest_edge_ps": 70.0, "undecided_levels": 1, "curve_mv": [-60.0, 60.0], "curve_ps": [-30.0, 24.0],
              "trim_max_step_mv": 3.0, "trim_reversals": 0, "trim_range_mv": 70.0}
    weak = {"dfe_shift_ps": [0.1, 1.0, 1.8, 3.0, 4.0, 5.0, 6.0, 6.6], "gain_ps_per_mv": 0.30,
            "latest_edge_ps": 90.0, "undecided_levels": 2, "curve_mv": [-60.0, 60.0], "curve_ps": [-20.0, 16.0],
            "trim_max_step_mv": 5.0, "trim_reversals": 1, "trim_range_mv": 52.0}
    for order in ([strong, weak], [weak, strong]):
        worst = characterise.worst_of_slices(order)
        assert worst["dfe_range_ps"] == pytest.approx(6.5)
        assert worst["dfe_min_step_ps"] == pytest.approx(0.6)
        assert worst["vtc_gain_ps_per_mv"] == pytest.approx(0.30)
        assert worst["vtc_latest_edge_ps"] == pytest.approx(90.0)
        assert worst["vtc_undecided_levels"] == 3
        assert worst["dfe_shift_ps_7"] == pytest.approx(6.6)
        assert worst["vtc_gap_ps_m60"] == pytest.approx(-25.0)
        assert worst["vtc_gap_ps_p0"] == pytest.approx(-2.5)
        assert worst["vtc_trim_max_step_mv"] == pytest.approx(5.0)
        assert worst["vtc_trim_reversals"] == 1
        assert worst["vtc_trim_range_mv"] == pytest.approx(52.0)
    unmeasured = dict(strong, trim_max_step_mv=float("nan"))
    for order in ([unmeasured, weak], [weak, unmeasured]):
        assert np.isnan(characterise.worst_of_slices(order)["vtc_trim_max_step_mv"])


def square(time, period, delay, high=0.7, width=None):
    width = period / 2 if width is None else width
    return np.where(np.mod(time - delay, period) < width, high, 0.0)


def test_phase_timing_known_phases():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    delays = [10e-12, 10e-12 + UI + 3e-12, 10e-12 + 2 * UI, 10e-12 + 3 * UI]
    columns = {f"ph{k}": square(time, PERIOD, delays[k]) for k in range(4)}
    result = characterise.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
    assert result["quad_err_ps"] == pytest.approx(3.0, abs=0.2)
    assert result["duty_err_ps"] == pytest.approx(0.0, abs=0.1)
    # falling edges half a period after the rising ones: 135 ps, and 138 ps for ph1, modulo one UI
    assert result["sample_phase_ps"] == pytest.approx([10.0, 13.0, 10.0, 10.0], abs=0.1)


def test_phase_timing_against_the_grid_start():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    columns = {f"ph{k}": square(time, PERIOD, 10e-12 + k * UI) for k in range(4)}
    result = characterise.phase_timing(time, columns, 0.35, grid_start=20e-12, settle=1e-9)
    assert result["sample_phase_ps"] == pytest.approx([52.5] * 4, abs=0.1)


def test_phase_timing_worst_in_either_order():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    for late_1, late_3 in ((3e-12, -5e-12), (-5e-12, 3e-12)):
        delays = [10e-12, 10e-12 + UI + late_1, 10e-12 + 2 * UI, 10e-12 + 3 * UI + late_3]
        columns = {f"ph{k}": square(time, PERIOD, delays[k]) for k in range(4)}
        result = characterise.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
        assert result["quad_err_ps"] == pytest.approx(5.0, abs=0.2)
    for wide, narrow in ((0, 2), (2, 0)):
        widths = [PERIOD / 2] * 4
        widths[wide] += 1.5e-12
        widths[narrow] -= 2.5e-12
        columns = {f"ph{k}": square(time, PERIOD, 10e-12 + k * UI, width=widths[k]) for k in range(4)}
        result = characterise.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
        assert result["duty_err_ps"] == pytest.approx(2.5, abs=0.2)


def test_phase_timing_without_toggling_fails():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    columns = {f"ph{k}": np.zeros_like(time) for k in range(4)}
    with pytest.raises(characterise.MeasurementError):
        characterise.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)


def test_following_delay_pairs_each_start_with_the_next_end():
    starts = np.array([0.0, 125e-12, 250e-12])
    ends = np.array([40e-12, 165e-12, 290e-12, 300e-12])
    assert characterise.following_delay(starts, ends, 125e-12) == pytest.approx(40e-12)
    assert characterise.following_delay(ends[:1], starts, 125e-12) == pytest.approx(85e-12)
    with pytest.raises(characterise.MeasurementError):
        characterise.following_delay(starts, np.array([]), 125e-12)


def test_counted_delay_longer_than_a_period():
    starts = 1e-9 + 125e-12 * np.arange(10)
    ends = starts + 180e-12
    assert characterise.counted_delay(starts, ends, begin=0.9e-9, settle=1.2e-9) == pytest.approx(180e-12)
    # an edge lost on the line shifts the count, and the pairs no longer agree
    with pytest.raises(characterise.MeasurementError):
        characterise.counted_delay(starts, np.delete(ends, 5), begin=0.9e-9, settle=1.2e-9)
    with pytest.raises(characterise.MeasurementError):
        characterise.counted_delay(starts, np.array([]), begin=0.9e-9, settle=1.2e-9)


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
    result = characterise.stage_delays(time, columns, 0.35, begin - 50e-12, settle=2e-9)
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
    cycles, settled_at, runts = characterise.settling(time, columns, 0.35, gate_open=0.1e-9)
    assert cycles == 15
    assert settled_at == pytest.approx(1.9375e-9, abs=0.2e-12)
    assert runts == 12
    time, columns = settling_phases(0)
    assert characterise.settling(time, columns, 0.35, gate_open=0.1e-9)[0] == 9
    assert characterise.settling(time, columns, 0.35, gate_open=0.1e-9)[2] == 0


def test_settling_takes_the_latest_phase():
    time, columns = settling_phases(0)
    for late in (0, 2):
        shifted = dict(columns)
        rise = 1e-9 + late * UI + 4 * PERIOD
        phase = shifted[f"ph{late}"].copy()
        phase[(time >= rise + 40e-12) & (time < rise + PERIOD / 2 + 4e-12)] = 0.0
        shifted[f"ph{late}"] = phase
        cycles, _, runts = characterise.settling(time, shifted, 0.35, gate_open=0.1e-9)
        assert runts == 1
        assert cycles == int(np.ceil((rise + PERIOD - 0.1e-9) / (2 * UI)))


def test_settling_without_full_width_fails():
    time, columns = settling_phases(0)
    last = 1e-9 + UI + 15 * PERIOD
    columns["ph1"][(time > last + 40e-12) & (time < last + PERIOD / 2 + 1e-12)] = 0.0
    with pytest.raises(characterise.MeasurementError):
        characterise.settling(time, columns, 0.35, gate_open=0.1e-9)
    columns = {f"ph{k}": np.zeros_like(time) for k in range(4)}
    with pytest.raises(characterise.MeasurementError):
        characterise.settling(time, columns, 0.35, gate_open=0.1e-9)


def loop_columns(q_settle, qb_lag, gate_lags=None, spacing=54e-12, decisions=(0, 1, 0, 1, 1, 0)):
    """Loop waveforms in which the decision of evaluation n settles q_settle[n] into it on q
    and qb_lag[n] later on qb, the second slice's earlier edge comes 20 ps after its own
    start, and each switch gate of gate_lags crosses its lag[n] after q."""
    time = np.arange(0.0, 3e-9, 0.1e-12)
    columns = {"phba": square(time, PERIOD, PERIOD / 2), "phbb": square(time, PERIOD, PERIOD / 2 + spacing)}
    qa = np.zeros_like(time)
    qba = np.full_like(time, 0.7)
    thb = np.zeros_like(time)
    tlb = np.zeros_like(time)
    gates = {name: np.full_like(time, 0.7) for name in characterise.SELECT_GATES}
    for name in gate_lags or {}:
        gates[name][:] = (1 - decisions[0] if name.startswith("gate_h") else decisions[0]) * 0.7
    for n in range(1, len(decisions)):
        start = n * PERIOD + PERIOD / 2
        settle = start + q_settle[n]
        qa[time >= settle] = decisions[n] * 0.7
        qba[time >= settle + qb_lag[n]] = (1 - decisions[n]) * 0.7
        for name, lags in (gate_lags or {}).items():
            # the h gates follow qb and the l gates q, while their code bit is on
            level = 1 - decisions[n] if name.startswith("gate_h") else decisions[n]
            gates[name][time >= settle + lags[n]] = level * 0.7
        edge = start + spacing + 20e-12
        thb[(time >= edge) & (time < start + PERIOD / 2 + spacing)] = 0.7
        tlb[(time >= edge + 5e-12) & (time < start + PERIOD / 2 + spacing)] = 0.7
    columns.update({"qa": qa, "qba": qba, "thb": thb, "tlb": tlb, "qb": np.zeros_like(time)})
    columns.update(gates)
    return time, columns


def test_loop_slack_takes_the_smallest():
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0] * 6)
    result = characterise.loop_slack(time, columns, 0.35, 6)
    # 54 + 20 - 40 = 34 ps; evaluation 3 gives 44 ps; evaluation 4 has no change
    assert result["dfe_loop_slack_ps"] == pytest.approx(34.0, abs=0.3)
    assert result["dfe_loop_cases"] == 4


def test_loop_slack_reads_the_later_of_q_and_qb():
    # qb lags q by 3 ps in evaluation 2, which is then the worst: 54 + 20 - 43 = 31 ps
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0, 0, 3e-12, 0, 0, 0])
    assert characterise.loop_slack(time, columns, 0.35, 6)["dfe_loop_slack_ps"] == pytest.approx(31.0, abs=0.3)


def test_loop_slack_takes_the_worst_in_either_order():
    # q late in evaluation 1 (33 ps) against qb late in evaluation 5 (32 ps), then swapped
    early_q = [0, 41e-12, 35e-12, 30e-12, 40e-12, 38e-12]
    lags = [0, 0, 0, 0, 0, 4e-12]
    time, columns = loop_columns(early_q, lags)
    assert characterise.loop_slack(time, columns, 0.35, 6)["dfe_loop_slack_ps"] == pytest.approx(32.0, abs=0.3)
    early_q = [0, 38e-12, 35e-12, 30e-12, 40e-12, 41e-12]
    lags = [0, 4e-12, 0, 0, 0, 0]
    time, columns = loop_columns(early_q, lags)
    assert characterise.loop_slack(time, columns, 0.35, 6)["dfe_loop_slack_ps"] == pytest.approx(32.0, abs=0.3)


def test_loop_slack_measures_to_the_earlier_converter_edge():
    # tlb moved ahead of thb: the reference is now tlb, 3 ps before the thb edge
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0] * 6)
    columns["tlb"] = np.roll(columns["thb"], -80)
    assert characterise.loop_slack(time, columns, 0.35, 6)["dfe_loop_slack_ps"] == pytest.approx(26.0, abs=0.3)


def test_loop_slack_without_a_change_fails():
    time, columns = loop_columns([0] * 6, [0] * 6, decisions=(0,) * 6)
    with pytest.raises(characterise.MeasurementError):
        characterise.loop_slack(time, columns, 0.35, 6)


def test_loop_slack_without_qb_fails():
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0] * 6)
    del columns["qba"]
    with pytest.raises(characterise.MeasurementError):
        characterise.loop_slack(time, columns, 0.35, 6)


def test_loop_slack_counts_a_runt_on_one_output():
    # evaluation 4 keeps its decision, but qb pulses above half supply from 45 to 47 ps
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0] * 6)
    start = 4 * PERIOD + PERIOD / 2
    columns["qba"][(time >= start + 45e-12) & (time < start + 47e-12)] = 0.7
    result = characterise.loop_slack(time, columns, 0.35, 6)
    assert result["dfe_loop_slack_ps"] == pytest.approx(27.0, abs=0.3)
    assert result["dfe_loop_cases"] == 5


def select_lags(h2, l2):
    lags = {"gate_h2": h2, "gate_l2": l2, "gate_h1": [2e-12] * 6, "gate_l1": [2e-12] * 6}
    return lags


def test_select_slack_reads_the_later_gate():
    # code 6: weight-2 gates 2 ps after q, weight-4 gates 5 ps (h) and 6 ps (l) after q in
    # evaluation 1, so 54 + 20 - 40 - 6 = 28 ps; gates of bit 0 stay at vdd
    lags = select_lags([0, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12], [0, 6e-12, 5e-12, 5e-12, 5e-12, 5e-12])
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0] * 6, lags)
    result = characterise.select_slack(time, columns, 0.35, 6)
    assert result["dfe_loop_select_slack_ps"] == pytest.approx(28.0, abs=0.3)
    assert characterise.loop_slack(time, columns, 0.35, 6)["dfe_loop_slack_ps"] == pytest.approx(34.0, abs=0.3)


def test_select_slack_takes_the_worst_in_either_order():
    settle = [0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12]
    lags = select_lags([0, 7e-12, 4e-12, 4e-12, 4e-12, 4e-12], [0, 4e-12, 4e-12, 4e-12, 4e-12, 9e-12])
    time, columns = loop_columns(settle, [0] * 6, lags)
    assert characterise.select_slack(time, columns, 0.35, 6)["dfe_loop_select_slack_ps"] == pytest.approx(25.0, abs=0.3)
    lags = select_lags([0, 9e-12, 4e-12, 4e-12, 4e-12, 4e-12], [0, 4e-12, 4e-12, 4e-12, 4e-12, 7e-12])
    time, columns = loop_columns(settle, [0] * 6, lags)
    assert characterise.select_slack(time, columns, 0.35, 6)["dfe_loop_select_slack_ps"] == pytest.approx(25.0, abs=0.3)


def test_select_slack_without_a_moving_gate_fails():
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0] * 6)
    with pytest.raises(characterise.MeasurementError):
        characterise.select_slack(time, columns, 0.35, 6)


def test_select_slack_without_a_gate_column_fails():
    lags = select_lags([0] + [5e-12] * 5, [0] + [5e-12] * 5)
    time, columns = loop_columns([0, 40e-12, 40e-12, 30e-12, 40e-12, 40e-12], [0] * 6, lags)
    del columns["gate_l0"]
    with pytest.raises(characterise.MeasurementError):
        characterise.select_slack(time, columns, 0.35, 6)


def deskew_log(delays, highs=None, lost=()):
    lines = []
    for code, delay in enumerate(delays):
        if code in lost:
            lines.append(f"error: missing edge at code {code}")
        high = 62.5 if highs is None else highs[code]
        lines.append(f"code {code} delay_ps {delay} high_ps {high}")
    return "\n".join(lines) + "\n"


def test_deskew_figures_known_steps():
    delays = [100.0 + 2.0 * code for code in range(64)]
    delays[40] += 1.5
    highs = [62.5] * 64
    highs[10] = 63.5
    figures, table = characterise.deskew_figures(deskew_log(delays, highs), failed=False)
    assert figures["deskew_range_ps"] == pytest.approx(126.0)
    assert figures["deskew_max_step_ps"] == pytest.approx(3.5)
    assert figures["deskew_min_step_ps"] == pytest.approx(0.5)
    assert figures["deskew_missing_codes"] == 0
    assert figures["deskew_failing_codes"] == 0
    assert figures["deskew_duty_err_ps"] == pytest.approx(1.0)
    assert table["delay_ps"][40] == pytest.approx(181.5)
    assert table["lost"] == [] and table["shrunk"] == []
    json.dumps(table)


def test_deskew_lost_and_shrunk_codes_are_listed():
    delays = [100.0 + 2.0 * code for code in range(64)]
    delays[50] = 90.0
    highs = [62.5] * 64
    highs[48] = 49.9
    highs[49] = 50.1
    highs[60] = 75.0
    log = deskew_log(delays, highs, lost={62, 63})
    log += " meas tran tout when v(out_p)=3.325000e-01 rise=1 td=4.712500e-08 failed!\n"
    figures, table = characterise.deskew_figures(log, failed=True)
    assert figures["deskew_missing_codes"] == 2
    assert figures["deskew_shrunk_codes"] == 1
    assert figures["deskew_failing_codes"] == 3
    assert figures["deskew_min_step_ps"] < 0
    assert figures["deskew_duty_err_ps"] == pytest.approx(12.6)
    assert table["lost"] == [62, 63]
    assert table["shrunk"] == [48]
    assert table["delay_ps"][62] is None and table["delay_ps"][63] is None
    assert figures["deskew_range_ps"] == pytest.approx(222.0 - 100.0)


def test_deskew_garbled_log_fails():
    with pytest.raises(characterise.MeasurementError):
        characterise.deskew_figures("code 0 delay_ps 100 high_ps 62\n", failed=False)
    delays = [100.0 + 2.0 * code for code in range(64)]
    with pytest.raises(characterise.MeasurementError):
        characterise.deskew_figures(deskew_log(delays) + "Error: something else\n", failed=True)
    with pytest.raises(characterise.MeasurementError):
        characterise.deskew_figures(deskew_log(delays), failed=True)
    with pytest.raises(characterise.MeasurementError):
        characterise.deskew_figures(deskew_log(delays).replace("delay_ps 140.0", "delay_ps nan"), failed=False)


def test_measured_keeps_simulation_failures():
    def nothing_to_measure():
        raise characterise.MeasurementError("no edges")

    def simulator_failed():
        raise characterise.spicerun.SimulationError("ngspice failed")

    assert characterise.measured(nothing_to_measure) is None
    with pytest.raises(characterise.spicerun.SimulationError):
        characterise.measured(simulator_failed)


class FakeSession:
    corner = "tt"
    workers = 1

    def parallel(self, jobs):
        return [function(*args) for function, args in jobs]


def fake_parts(monkeypatch, slice_ok=True):
    gaps, latest = synthetic_gaps(0.5e-12, 7.0, -4.0, 1.25e-12)
    converter = characterise.slice_figures(characterise.slice_schedule(), gaps, latest)
    schedule = characterise.direct_schedule(characterise.direct_estimates(converter))
    direct_gaps_s, _ = synthetic_gaps(0.5e-12, 7.0, -4.0, 1.25e-12, schedule=schedule)
    direct_gaps_s[[0, 1]] = np.nan
    converter.update(characterise.direct_figures(schedule, direct_gaps_s))
    time, held = synthetic_held(80.0, 4.0, -2.0)
    delays = [100.0 + 2.0 * code for code in range(64)]
    strobe = {"sample_phase_ps": [10.0, 12.0, 11.0, 9.0], "insertion_ps": 220.0, "duty_err_ps": 1.0,
              "quad_err_ps": 1.5, "settle_cycles": 9, "phase_runts": 0, "strobe_path_uw": 500.0, "receiver_delay_ps": 25.0,
              "divider_delay_ps": 40.0, "ck1g_after_ph1_ps": 30.0}

    def slices(session, index):
        if not slice_ok and index == 2:
            raise characterise.MeasurementError("no decision")
        return converter

    monkeypatch.setattr(characterise, "slice_tables", slices)
    monkeypatch.setattr(characterise, "deskew_table",
                        lambda session: characterise.deskew_figures(deskew_log(delays), False))
    monkeypatch.setattr(characterise, "pulse_response", lambda session: characterise.pulse_table(time, held, STARTS))
    monkeypatch.setattr(characterise, "strobe_path", lambda session, code: strobe)


def test_measure_builds_the_corner_table(monkeypatch):
    fake_parts(monkeypatch)
    figures, table = characterise.measure(FakeSession())
    assert table["format"] == "maywake-blocks-1"
    assert table["corner"] == "tt" and table["source"] == "schematic" and table["ui_ps"] == 62.5
    assert "loop" not in table
    assert len(table["converters"]) == 4
    assert table["converters"][0]["threshold_mv"][0] is None
    assert table["converters"][0]["threshold_mv"][16] == pytest.approx(7.0)
    assert set(table["converters"][0]) == {"curve_mv", "curve_ps", "threshold_mv", "dfe_shift_ps",
                                           "latest_edge_ps", "undecided_levels", "motion_before_ps",
                                           "motion_fraction"}
    assert table["converters"][0]["motion_before_ps"] == [30.0, 50.0, 70.0, 90.0]
    assert table["strobe"]["sample_phase_ps"] == [10.0, 12.0, 11.0, 9.0]
    assert table["deskew"]["delay_ps"][1] == pytest.approx(102.0)
    assert figures["dfe_range_ps"] == pytest.approx(8.75)
    assert figures["deskew_range_ps"] == pytest.approx(126.0)
    assert figures["insertion_ps"] == 220.0
    json.loads(json.dumps(table, allow_nan=False))


def test_measure_without_a_part_gives_no_table(monkeypatch):
    fake_parts(monkeypatch, slice_ok=False)
    figures, table = characterise.measure(FakeSession())
    assert table is None
    assert "dfe_range_ps" not in figures
    assert figures["deskew_range_ps"] == pytest.approx(126.0)


def direct_gaps(schedule, thresholds_mv, gain_ps_per_mv, bend=0.0):
    """Gaps (s) of a converter whose case (trim, dfe code, prev), or trim code, has its
    threshold at thresholds_mv[case], with a gain that grows by bend per mV of distance from
    the threshold."""
    gaps = []
    for level, code, dfe, prev in schedule:
        threshold = thresholds_mv[(code, dfe, prev)] if isinstance(thresholds_mv, dict) else thresholds_mv[code]
        distance = level - threshold
        gaps.append(distance * (gain_ps_per_mv + bend * abs(distance)) * 1e-12)
    return np.array(gaps)


def slice_result(curve_threshold_mv=2.0, anchors=(30.0, -24.0)):
    return {"curve_threshold_mv": curve_threshold_mv, "anchor_threshold_mv": dict(zip((8, 24), anchors))}


def test_direct_estimates_follow_the_line_through_the_anchors():
    estimates = characterise.direct_estimates(slice_result())
    # slope of the fit through (8, 30), (16, 2), (24, -24) is -3.375 mV a code, kept at code 16
    assert len(estimates) == 32
    assert estimates[16] == pytest.approx(2.0)
    assert estimates[0] == pytest.approx(56.0)
    assert estimates[31] == pytest.approx(2.0 - 15 * 3.375)
    rising = characterise.direct_estimates(slice_result(anchors=(-30.0, 34.0)))
    assert rising[0] == pytest.approx(2.0 - 16 * 4.0) and rising[31] == pytest.approx(62.0)
    assert characterise.direct_estimates(slice_result(anchors=(float("nan"), -26.0)))[0] == pytest.approx(58.0)


def test_direct_estimates_need_code_16_and_an_anchor():
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_estimates(slice_result(curve_threshold_mv=float("nan")))
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_estimates(slice_result(anchors=(float("nan"), float("nan"))))


def test_direct_schedule_levels():
    schedule = characterise.direct_schedule([50.0, -1.0])
    assert [entry[0] for entry in schedule] == pytest.approx([46.0, 54.0, -5.0, 3.0])
    assert [entry[1:] for entry in schedule] == [(0, 0, 0), (0, 0, 0), (1, 0, 0), (1, 0, 0)]


def line_estimates():
    return [56.0 - 3.5 * code for code in range(32)]


def test_direct_figures_known_answer():
    estimates = line_estimates()
    thresholds = [estimate + 2.0 for estimate in estimates]
    thresholds[31] = estimates[31] - 3.0
    schedule = characterise.direct_schedule(estimates)
    assert len(schedule) == 64
    figures = characterise.direct_figures(schedule, direct_gaps(schedule, thresholds, 0.4))
    assert figures["threshold_mv"][16] == pytest.approx(2.0, abs=1e-9)
    assert figures["threshold_mv"][31] == pytest.approx(-55.5, abs=1e-9)
    assert figures["trim_max_step_mv"] == pytest.approx(3.5, abs=1e-9)
    assert figures["trim_range_mv"] == pytest.approx(55.5, abs=1e-9)
    assert figures["trim_reversals"] == 0
    assert figures["unbracketed_codes"] == 0


def test_direct_figures_interpolate_between_the_bracketing_levels():
    estimates = line_estimates()
    thresholds = [estimate - 1.0 for estimate in estimates]
    schedule = characterise.direct_schedule(estimates)
    figures = characterise.direct_figures(schedule, direct_gaps(schedule, thresholds, 0.4, bend=0.02))
    # gaps of -1.38 and +2.50 ps at 4 mV either side of the estimate put the crossing at
    # -1.155 mV, against the true -1 mV
    assert figures["threshold_mv"][16] == pytest.approx(-4.0 + 8.0 * 1.38 / 3.88, abs=1e-9)
    assert figures["threshold_mv"][0] == pytest.approx(56.0 - 4.0 + 8.0 * 1.38 / 3.88, abs=1e-9)


def test_direct_figures_leave_an_unbracketed_code_out():
    estimates = line_estimates()
    thresholds = list(estimates)
    thresholds[0] += 5.0
    thresholds[5] -= 4.5
    schedule = characterise.direct_schedule(estimates)
    figures = characterise.direct_figures(schedule, direct_gaps(schedule, thresholds, 0.4))
    assert np.isnan(figures["threshold_mv"][0]) and np.isnan(figures["threshold_mv"][5])
    assert figures["unbracketed_codes"] == 2
    assert figures["trim_range_mv"] == pytest.approx(52.5, abs=1e-9)


def test_direct_figures_refuse_a_falling_gap_a_short_list_and_missing_codes():
    estimates = line_estimates()
    schedule = characterise.direct_schedule(estimates)
    gaps = direct_gaps(schedule, estimates, 0.4)
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_figures(schedule, -gaps)
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_figures(schedule, gaps[:-1])
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_figures(schedule[:-2], gaps[:-2])


def test_direct_retry_aims_at_the_crossing_beyond_the_levels():
    estimates = line_estimates()
    thresholds = list(estimates)
    thresholds[28] += 6.0
    thresholds[2] -= 5.0
    schedule = characterise.direct_schedule(estimates)
    gaps = direct_gaps(schedule, thresholds, 0.4)
    retry = characterise.direct_retry(schedule, gaps, [(2, 0, 0), (28, 0, 0)])
    assert [entry[1:] for entry in retry] == [(2, 0, 0)] * 3 + [(28, 0, 0)] * 3
    assert [entry[0] for entry in retry] == pytest.approx(
        [thresholds[2] - 4.0, thresholds[2], thresholds[2] + 4.0,
         thresholds[28] - 4.0, thresholds[28], thresholds[28] + 4.0])
    gaps[2 * 28] = np.nan
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_retry(schedule, gaps, [(28, 0, 0)])


class DeckSession(FakeSession):
    """A session whose slice decks answer from thresholds per case, logging each deck."""

    def __init__(self, thresholds, gain_ps_per_mv=0.4):
        self.thresholds = thresholds
        self.gain = gain_ps_per_mv
        self.decks = []


def fake_decks(monkeypatch):
    def slice_deck(session, index, schedule, name):
        session.decks.append((index, name, len(schedule)))
        truth = session.thresholds[index] if isinstance(session.thresholds, list) else session.thresholds
        gaps = direct_gaps(schedule, truth, session.gain)
        return gaps, np.full(len(schedule), 70e-12)

    monkeypatch.setattr(characterise, "slice_deck", slice_deck)


def test_bracketed_deck_holds_a_missed_case_again(monkeypatch):
    fake_decks(monkeypatch)
    truth = {(code, 0, 0): 56.0 - 3.5 * code for code in range(32)}
    truth[(3, 0, 0)] += 9.0
    session = DeckSession(truth)
    schedule = characterise.direct_schedule(line_estimates())
    kept, gaps, latest, retried = characterise.bracketed_deck(session, 1, schedule, "direct1")
    assert retried == 1
    assert session.decks == [(1, "direct1", 64), (1, "direct1_retry", 3)]
    assert len(kept) == 65 and len(gaps) == 65 and len(latest) == 65
    found = characterise.case_thresholds(kept, gaps)
    assert found[(3, 0, 0)] == pytest.approx(56.0 - 10.5 + 9.0, abs=1e-9)


def test_bracketed_deck_holds_a_case_twice_where_its_first_retry_misses(monkeypatch):
    fake_decks(monkeypatch)
    truth = {(code, 0, 0): 56.0 - 3.5 * code for code in range(32)}
    session = DeckSession(truth)
    # the first deck reads code 30's gaps 2 ps high, so the first retry aims 5 mV low
    offsets = iter([2e-12, 0.0, 0.0])

    def slice_deck(session, index, schedule, name):
        session.decks.append((index, name, len(schedule)))
        offset = next(offsets)
        levels = np.array([entry[0] for entry in schedule])
        centres = np.array([truth[tuple(entry[1:])] for entry in schedule])
        extra = np.where([entry[1] == 30 for entry in schedule], offset, 0.0)
        return (levels - centres) * 0.4e-12 + extra, np.full(len(schedule), 70e-12)

    monkeypatch.setattr(characterise, "slice_deck", slice_deck)
    schedule = [entry for entry in characterise.direct_schedule(line_estimates()) if entry[1] in (29, 30)]
    kept, gaps, _, retried = characterise.bracketed_deck(session, 2, schedule, "direct2")
    assert [name for _, name, _ in session.decks] == ["direct2", "direct2_retry", "direct2_retry2"]
    assert retried == 1
    found = characterise.case_thresholds(kept, gaps)
    assert found[(30, 0, 0)] == pytest.approx(56.0 - 105.0, abs=1e-6)
    assert found[(29, 0, 0)] == pytest.approx(56.0 - 101.5, abs=1e-6)


def test_bracketed_deck_stops_after_its_rounds(monkeypatch):
    fake_decks(monkeypatch)
    truth = {(code, 0, 0): 56.0 - 3.5 * code for code in range(32)}
    session = DeckSession(truth)
    schedule = [(level, 5, 0, 0) for level in (30.0, 34.0)]
    kept, gaps, _, retried = characterise.bracketed_deck(session, 0, schedule, "direct0", rounds=0)
    assert session.decks == [(0, "direct0", 2)] and retried == 0
    assert not np.isfinite(characterise.case_thresholds(kept, gaps)[(5, 0, 0)])


def test_direct_thresholds_known_answer(monkeypatch):
    fake_decks(monkeypatch)
    truth = {(code, 0, 0): 50.0 - 3.2 * code for code in range(32)}
    session = DeckSession(truth)
    figures = characterise.direct_thresholds(session, 0, [50.0 - 3.5 * code for code in range(32)])
    assert figures["threshold_mv"][31] == pytest.approx(50.0 - 99.2, abs=1e-9)
    assert figures["trim_max_step_mv"] == pytest.approx(3.2, abs=1e-9)
    # the estimates drift 0.3 mV a code, so codes 14 to 31 miss their 4 mV levels and are held again
    assert figures["retried_codes"] == 18 and figures["latest_edge_ps"] == pytest.approx(70.0)


def skew_converter(gain=0.5, crossing_mv=3.0, shift_ps=7.0):
    curve_mv = list(range(-80, 81, 10))
    return {"curve_mv": curve_mv, "curve_ps": [gain * (level - crossing_mv) for level in curve_mv],
            "threshold_mv": [20.0 - 2.0 * code for code in range(32)],
            "dfe_shift_ps": [shift_ps * code / 6 for code in range(8)]}


def test_skew_estimates_move_along_the_curve():
    estimates = characterise.skew_estimates(skew_converter(), 11, 6)
    # code 11 sits at -2 mV; 7 ps at 0.5 ps/mV is 14 mV, lower after a 0
    assert estimates == pytest.approx({(11, 0, 0): -2.0, (11, 0, 1): -2.0, (11, 6, 0): -16.0, (11, 6, 1): 12.0})
    converter = skew_converter()
    converter["threshold_mv"][11] = None
    with pytest.raises(characterise.MeasurementError):
        characterise.skew_estimates(converter, 11, 6)


def test_loop_centre_is_the_threshold_after_a_0_found_directly(monkeypatch):
    fake_decks(monkeypatch)
    # the table puts code 11 after a 0 at -16 mV; the deck finds it at -22 mV, lower, not higher
    session = DeckSession({(11, 6, 0): -22.0, (11, 6, 1): 12.0})
    assert characterise.loop_centre_mv(session, 2, skew_converter(), 11, 6) == pytest.approx(-22.0, abs=1e-9)
    assert session.decks[0] == (2, "loop_centre2", 3)
    assert all(name.startswith("loop_centre2") for _, name, _ in session.decks)


def test_loop_centre_fails_without_a_threshold(monkeypatch):
    def slice_deck(session, index, schedule, name):
        return np.full(len(schedule), np.nan), np.full(len(schedule), np.nan)

    monkeypatch.setattr(characterise, "slice_deck", slice_deck)
    with pytest.raises(characterise.MeasurementError):
        characterise.loop_centre_mv(DeckSession({}), 0, skew_converter(), 11, 6)


def test_skew_schedule_levels():
    schedule = characterise.skew_schedule({(11, 0, 0): -2.0, (11, 6, 1): 12.0})
    assert schedule == [(-4.0, 11, 0, 0), (-2.0, 11, 0, 0), (0.0, 11, 0, 0),
                        (10.0, 11, 6, 1), (12.0, 11, 6, 1), (14.0, 11, 6, 1)]


def test_skew_figures_known_answer():
    thresholds = {(18, 0, 0): -0.4, (18, 0, 1): 0.6, (18, 6, 0): -15.5, (18, 6, 1): 12.9}
    figures = characterise.skew_figures(thresholds, 18, 6)
    assert figures["midpoint_0_mv"] == pytest.approx(0.1)
    assert figures["midpoint_mv"] == pytest.approx(-1.3)
    assert figures["skew_mv"] == pytest.approx(-1.4)
    swapped = dict(thresholds)
    swapped[(18, 6, 0)], swapped[(18, 6, 1)] = -12.9, 15.5
    assert characterise.skew_figures(swapped, 18, 6)["skew_mv"] == pytest.approx(1.2)
    del thresholds[(18, 6, 1)]
    with pytest.raises(characterise.MeasurementError):
        characterise.skew_figures(thresholds, 18, 6)
    with pytest.raises(characterise.MeasurementError):
        characterise.skew_figures(dict(swapped, **{}) | {(18, 0, 0): float("nan")}, 18, 6)


def test_skew_worst_in_either_order():
    small = {"skew_mv": -1.3, "after_0_mv": -15.5, "after_1_mv": 12.9, "after_0_code_0_mv": 0.0,
             "after_1_code_0_mv": 0.2}
    large = {"skew_mv": 2.5, "after_0_mv": -11.0, "after_1_mv": 16.0, "after_0_code_0_mv": -0.1,
             "after_1_code_0_mv": 0.1}
    for order, signed in (([small, large], (-1.3, 2.5)), ([large, small], (2.5, -1.3))):
        figures = characterise.skew_worst(order)
        assert figures["dfe_skew_mv"] == pytest.approx(2.5)
        assert (figures["dfe_skew_mv_0"], figures["dfe_skew_mv_1"]) == pytest.approx(signed)
    figures = characterise.skew_worst([dict(small, skew_mv=-3.0), large])
    assert figures["dfe_skew_mv"] == pytest.approx(3.0)
    assert figures["dfe_skew_after_0_mv_0"] == pytest.approx(-15.5)
    missing = characterise.skew_worst([large, None])
    assert "dfe_skew_mv" not in missing and missing["dfe_skew_mv_0"] == pytest.approx(2.5)
    assert "dfe_skew_mv" not in characterise.skew_worst([])


def test_dfe_skew_figures_known_answer(monkeypatch):
    fake_decks(monkeypatch)
    converter = skew_converter()
    truths = []
    for skew in (0.3, -0.8, 0.0, 1.1):
        truths.append({(11, 0, 0): -2.5, (11, 0, 1): -1.5, (11, 5, 0): -13.5 + skew, (11, 5, 1): 9.5 + skew})
    session = DeckSession(truths)
    table = {"converters": [converter] * 4}
    figures = characterise.dfe_skew_figures(session, table, [11] * 4, 5)
    assert figures["dfe_skew_mv"] == pytest.approx(1.1, abs=1e-9)
    assert figures["dfe_skew_mv_1"] == pytest.approx(-0.8, abs=1e-9)
    assert figures["dfe_skew_after_0_mv_3"] == pytest.approx(-12.4, abs=1e-9)
    # a slice whose trained trim has no threshold gives no skew, so the worst is left out
    broken = dict(converter, threshold_mv=[None] * 32)
    figures = characterise.dfe_skew_figures(DeckSession(truths), {"converters": [converter, broken] * 2}, [11] * 4, 5)
    assert "dfe_skew_mv" not in figures and "dfe_skew_mv_1" not in figures
    assert figures["dfe_skew_mv_2"] == pytest.approx(0.0, abs=1e-9)


class WaveformSession:
    """A session whose slice deck writes edges of a known gap, 1 ps more each evaluation,
    into a folder under tmp_path."""

    ui = UI

    def __init__(self, folder):
        self.folder = folder

    def deck(self, deck, name=None, files=None, placements=()):
        folder = self.folder / name
        folder.mkdir()
        (folder / "header.spice").write_text(".param vdd=0.7\n")
        stop = float(files["stimulus.spice"].split("tstop=")[1].split()[0])
        time = np.arange(0.0, stop, 0.5e-12)
        phb = square(time, PERIOD, PERIOD / 2)
        high = np.zeros_like(time)
        low = np.zeros_like(time)
        starts = np.arange(PERIOD / 2, stop, PERIOD)
        for count, start in enumerate(starts[starts > characterise.SUPPLY_RAMP][1:]):
            high[(time >= start + 30e-12) & (time < start + PERIOD / 2)] = 0.7
            low[(time >= start + 30e-12 + count * 1e-12) & (time < start + PERIOD / 2)] = 0.7
        columns = [time, phb, time, high, time, low, time, np.zeros_like(time)]
        np.savetxt(folder / "slice.txt", np.column_stack(columns))
        return {}, folder


def test_slice_deck_drops_the_warm_up_evaluations(tmp_path):
    schedule = [(level, 16, 0, 0) for level in (-10, 0, 10, 20)]
    gaps, latest = characterise.slice_deck(WaveformSession(tmp_path), 0, schedule, "slice0")
    assert len(gaps) == 4 and len(latest) == 4
    # the deck's fourth evaluation is the schedule's first
    assert gaps * 1e12 == pytest.approx([3.0, 4.0, 5.0, 6.0], abs=0.05)
    assert latest[0] * 1e12 == pytest.approx(33.0, abs=0.05)


class StoppingSession(WaveformSession):
    """A WaveformSession whose decks stop with an error until the step reaches step_ok."""

    def __init__(self, folder, step_ok, message="doAnalyses: TRAN:  Timestep too small"):
        super().__init__(folder)
        self.step_ok = step_ok
        self.message = message
        self.steps = []

    def deck(self, deck, name=None, files=None, placements=()):
        step = float(files["stimulus.spice"].split("tmax=")[1].split()[0])
        self.steps.append(step)
        if step > self.step_ok:
            raise characterise.spicerun.SimulationError(f"slice.sp: ngspice failed (exit 1); {self.message}")
        shutil.rmtree(self.folder / name, ignore_errors=True)
        return super().deck(deck, name, files, placements)


def test_slice_deck_repeats_a_stopped_deck_at_1_ps(tmp_path):
    schedule = [(level, 16, 0, 0) for level in (-10, 0, 10, 20)]
    session = StoppingSession(tmp_path, step_ok=1.5e-12)
    gaps, _ = characterise.slice_deck(session, 0, schedule, "skew0")
    assert session.steps == pytest.approx([2e-12, 1e-12])
    assert gaps * 1e12 == pytest.approx([3.0, 4.0, 5.0, 6.0], abs=0.05)


def test_slice_deck_raises_other_errors_and_a_stop_at_1_ps(tmp_path):
    schedule = [(level, 16, 0, 0) for level in (-10, 0, 10)]
    session = StoppingSession(tmp_path / "a", step_ok=0.5e-12)
    (tmp_path / "a").mkdir()
    with pytest.raises(characterise.spicerun.SimulationError):
        characterise.slice_deck(session, 0, schedule, "skew0")
    assert session.steps == pytest.approx([2e-12, 1e-12])
    other = StoppingSession(tmp_path / "b", step_ok=1.5e-12, message="singular matrix")
    (tmp_path / "b").mkdir()
    with pytest.raises(characterise.spicerun.SimulationError):
        characterise.slice_deck(other, 0, schedule, "skew0")
    assert other.steps == pytest.approx([2e-12])


def test_case_thresholds_known_answer_and_garbled_input():
    schedule = [(-3.0, 18, 6, 0), (1.0, 18, 6, 0), (9.0, 18, 6, 1), (11.0, 18, 6, 1), (20.0, 18, 0, 0)]
    gaps = np.array([-0.6e-12, 1.4e-12, 0.2e-12, 1.0e-12, 0.5e-12])
    found = characterise.case_thresholds(schedule, gaps)
    # -0.6 and +1.4 ps over 4 mV cross at 1.2 mV above -3 mV; the prev-1 case never crosses
    assert found[(18, 6, 0)] == pytest.approx(-1.8, abs=1e-9)
    assert np.isnan(found[(18, 6, 1)]) and np.isnan(found[(18, 0, 0)])
    assert list(found) == [(18, 0, 0), (18, 6, 0), (18, 6, 1)]
    with pytest.raises(characterise.MeasurementError):
        characterise.case_thresholds(schedule, gaps[:-1])
    with pytest.raises(characterise.MeasurementError):
        characterise.case_thresholds(schedule, gaps[[1, 0, 2, 3, 4]])


def test_case_thresholds_fold_and_small_dip():
    # a case whose gaps never cross zero has no threshold, even where they dip
    schedule = [(-4.0, 30, 0, 0), (0.0, 30, 0, 0), (4.0, 30, 0, 0)]
    found = characterise.case_thresholds(schedule, np.array([0.58e-12, 0.01e-12, 0.65e-12]))
    assert np.isnan(found[(30, 0, 0)])
    # a dip under the deck's resolution is flat: the crossing lies between the last two
    gaps = np.array([-0.53e-12, -0.59e-12, 0.30e-12])
    found = characterise.case_thresholds(schedule, gaps)
    assert found[(30, 0, 0)] == pytest.approx(0.0 + 4.0 * 0.59 / 0.89, abs=1e-9)
    # in the other order the gaps fall, which fails
    with pytest.raises(characterise.MeasurementError, match="does not rise"):
        characterise.case_thresholds(schedule, gaps[::-1].copy())
    # a dip of a whole picosecond across the crossing is a fold, which fails
    with pytest.raises(characterise.MeasurementError, match="does not rise"):
        characterise.case_thresholds(schedule, np.array([-0.2e-12, -1.4e-12, 0.5e-12]))


def test_direct_retry_skips_a_folded_case():
    schedule = [(-4.0, 31, 0, 0), (4.0, 31, 0, 0), (-4.0, 20, 0, 0), (4.0, 20, 0, 0)]
    gaps = np.array([0.9e-12, 0.6e-12, 1.0e-12, 3.0e-12])
    retry = characterise.direct_retry(schedule, gaps, [(31, 0, 0), (20, 0, 0)])
    # code 31's gaps fall with the input, so only code 20 is held again, below -4 mV
    assert {entry[1] for entry in retry} == {20}
    assert retry[1][0] == pytest.approx(-4.0 - 1.0 / 0.25, abs=1e-9)
