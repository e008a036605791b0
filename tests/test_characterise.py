import json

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


def synthetic_gaps(gain_s_per_mv, offset_mv, trim_step_mv, dfe_step_s, late_s=60e-12):
    """Gaps and latest edges of an ideal slice: linear gain, a trim that moves the threshold
    by trim_step_mv a code about code 16, and a DFE shift of dfe_step_s a code."""
    gaps, latest = [], []
    for level, trim, dfe, prev in characterise.slice_schedule():
        threshold = offset_mv + (trim - 16) * trim_step_mv
        gap = gain_s_per_mv * (level - threshold)
        gap += -dfe * dfe_step_s if prev else dfe * dfe_step_s
        gaps.append(gap)
        latest.append(late_s + 1e-12 * abs(level) / 10)
    return np.array(gaps), np.array(latest)


def index_of(entry):
    return characterise.slice_schedule().index(entry)


def test_slice_schedule_order():
    schedule = characterise.slice_schedule()
    assert len(schedule) == 65
    assert schedule[0] == (-80, 16, 0, 0) and schedule[16] == (80, 16, 0, 0)
    assert schedule[17] == (0, 0, 0, 0) and schedule[48] == (0, 31, 0, 0)
    assert schedule[49] == (0, 16, 0, 0) and schedule[64] == (0, 16, 7, 1)


def test_slice_figures_known_answer():
    gaps, latest = synthetic_gaps(0.5e-12, 7.0, -4.0, 1.25e-12)
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps, latest)
    assert figures["gain_ps_per_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["threshold_mv"][16] == pytest.approx(7.0, abs=1e-6)
    assert figures["threshold_mv"][18] == pytest.approx(-1.0, abs=1e-6)
    assert figures["threshold_mv"][0] == pytest.approx(71.0, abs=1e-6)
    assert figures["dfe_shift_ps"][7] == pytest.approx(8.75, abs=1e-6)
    assert figures["dfe_shift_ps"][0] == pytest.approx(0.0, abs=1e-9)
    assert figures["curve_ps"][0] == pytest.approx(0.5 * (-80 - 7.0), abs=1e-6)
    assert figures["latest_edge_ps"] == pytest.approx(68.0, abs=1e-6)
    assert figures["undecided_levels"] == 0
    assert figures["trim_max_step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["trim_reversals"] == 0
    # code 0 at +71 mV, code 31 at -53 mV
    assert figures["trim_range_mv"] == pytest.approx(53.0, abs=1e-6)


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


def test_trim_code_without_decision_has_no_threshold():
    schedule = characterise.slice_schedule()
    gaps, latest = synthetic_gaps(0.5e-12, 0.0, -4.0, 1e-12)
    gaps[index_of((0, 0, 0, 0))] = np.nan
    figures = characterise.slice_figures(schedule, gaps, latest)
    assert np.isnan(figures["threshold_mv"][0])
    assert figures["threshold_mv"][16] == pytest.approx(0.0, abs=1e-6)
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
    gaps[index_of((0, 0, 0, 0))] = np.nan
    converter = characterise.slice_figures(characterise.slice_schedule(), gaps, latest)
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
                                           "latest_edge_ps", "undecided_levels"}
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
    """Gaps (s) of a converter whose code c has its threshold at thresholds_mv[c], with a
    gain that grows by bend per mV of distance from the threshold."""
    gaps = []
    for level, code, _, _ in schedule:
        distance = level - thresholds_mv[code]
        gaps.append(distance * (gain_ps_per_mv + bend * abs(distance)) * 1e-12)
    return np.array(gaps)


def line_estimates():
    return characterise.direct_estimates([56.0 - 3.5 * code for code in range(32)])


def test_direct_estimates_span_the_rule_and_the_line():
    rule = [56.0 - 3.5 * code for code in range(32)]
    rule[0], rule[31] = 50.0, -60.0
    estimates = characterise.direct_estimates(rule)
    assert estimates[16] == pytest.approx((0.0, 0.0))
    assert estimates[0] == pytest.approx((50.0, 56.0))
    assert estimates[31] == pytest.approx((-60.0, -52.5))
    rule[2] = float("nan")
    assert characterise.direct_estimates(rule)[2] == pytest.approx((49.0, 49.0))


def test_direct_estimates_need_code_16():
    rule = [56.0 - 3.5 * code for code in range(32)]
    rule[16] = float("nan")
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_estimates(rule)


def test_direct_schedule_levels():
    schedule = characterise.direct_schedule([(50.0, 56.0), (-1.0, -1.0)])
    assert [entry[0] for entry in schedule] == pytest.approx([47.0, 53.0, 59.0, -4.0, -1.0, 2.0])
    assert [entry[1] for entry in schedule] == [0, 0, 0, 1, 1, 1]


def test_direct_figures_known_answer():
    estimates = line_estimates()
    thresholds = [high + 2.0 for _, high in estimates]
    thresholds[31] = estimates[31][0] - 2.5
    schedule = characterise.direct_schedule(estimates)
    assert len(schedule) == 96
    figures = characterise.direct_figures(schedule, direct_gaps(schedule, thresholds, 0.4))
    assert figures["threshold_mv"][16] == pytest.approx(2.0, abs=1e-9)
    assert figures["threshold_mv"][31] == pytest.approx(-55.0, abs=1e-9)
    assert figures["trim_max_step_mv"] == pytest.approx(3.5, abs=1e-9)
    assert figures["trim_range_mv"] == pytest.approx(55.0, abs=1e-9)
    assert figures["trim_reversals"] == 0
    assert figures["unbracketed_codes"] == 0


def test_direct_figures_interpolate_between_the_bracketing_levels():
    estimates = line_estimates()
    thresholds = [high - 1.0 for _, high in estimates]
    schedule = characterise.direct_schedule(estimates)
    figures = characterise.direct_figures(schedule, direct_gaps(schedule, thresholds, 0.4, bend=0.02))
    # gaps of -0.88 and +0.42 ps at 3 mV below the estimate and at it put the crossing at
    # -0.969 mV, against the true -1 mV
    assert figures["threshold_mv"][16] == pytest.approx(-3.0 + 3.0 * 0.88 / 1.30, abs=1e-9)
    assert figures["threshold_mv"][0] == pytest.approx(56.0 - 3.0 + 3.0 * 0.88 / 1.30, abs=1e-9)


def test_direct_figures_leave_an_unbracketed_code_out():
    estimates = line_estimates()
    thresholds = [high for _, high in estimates]
    thresholds[0] += 4.0
    thresholds[5] -= 3.5
    schedule = characterise.direct_schedule(estimates)
    figures = characterise.direct_figures(schedule, direct_gaps(schedule, thresholds, 0.4))
    assert np.isnan(figures["threshold_mv"][0]) and np.isnan(figures["threshold_mv"][5])
    assert figures["unbracketed_codes"] == 2
    assert figures["trim_range_mv"] == pytest.approx(52.5, abs=1e-9)


def test_direct_figures_refuse_a_falling_gap_and_a_short_list():
    estimates = line_estimates()
    schedule = characterise.direct_schedule(estimates)
    gaps = direct_gaps(schedule, [high for _, high in estimates], 0.4)
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_figures(schedule, -gaps)
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_figures(schedule, gaps[:-1])


def test_direct_retry_aims_at_the_crossing_beyond_the_levels():
    estimates = line_estimates()
    thresholds = [high for _, high in estimates]
    thresholds[28] += 6.0
    thresholds[2] -= 5.0
    schedule = characterise.direct_schedule(estimates)
    gaps = direct_gaps(schedule, thresholds, 0.4)
    retry = characterise.direct_retry(schedule, gaps, [2, 28])
    assert [entry[1] for entry in retry] == [2, 2, 2, 28, 28, 28]
    assert [entry[0] for entry in retry] == pytest.approx(
        [thresholds[2] - 4.0, thresholds[2], thresholds[2] + 4.0,
         thresholds[28] - 4.0, thresholds[28], thresholds[28] + 4.0])
    gaps[[3 * 28, 3 * 28 + 1]] = np.nan
    with pytest.raises(characterise.MeasurementError):
        characterise.direct_retry(schedule, gaps, [28])
