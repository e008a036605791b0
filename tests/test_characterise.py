import numpy as np
import pytest

import characterise
from maywake import UI


def synthetic_held(starts, victim_taps, aggressor_taps):
    """A held waveform whose victim pulse rises linearly to its taps, one per UI after 300 ps."""
    time = np.arange(0.0, 9e-9, 0.25e-12)
    held = np.full_like(time, 0.2625)
    for line, start in starts.items():
        taps = victim_taps if line == "v" else aggressor_taps[line]
        knots = start + 300e-12 + UI * np.arange(len(taps))
        held += np.interp(time, np.concatenate([[knots[0] - UI], knots, [knots[-1] + UI]]),
                          np.concatenate([[0.0], taps, [0.0]]))
    return time, held


STARTS = {"v": 1e-9, "a1": 3.5e-9, "a2": 6e-9}


def test_cursors_known_answer():
    time, held = synthetic_held(STARTS, [0.03, 0.10, 0.03], {"a1": [0.004], "a2": [-0.002]})
    result = characterise.cursors(time, held, STARTS, window=2.5e-9)
    assert result["pulse_centre_ps"] == pytest.approx(362.5, abs=2.0)
    assert result["h0_mv"] == pytest.approx(50.0, abs=1.0)
    assert result["h1_mv"] == pytest.approx(15.0, abs=1.0)
    assert result["hm1_mv"] == pytest.approx(15.0, abs=1.0)
    assert result["h2_mv"] == pytest.approx(0.0, abs=0.5)
    assert result["xtalk_a1_peak_mv"] == pytest.approx(2.0, abs=0.1)
    assert result["xtalk_a2_peak_mv"] == pytest.approx(1.0, abs=0.1)
    assert result["xtalk_sum_mv"] == pytest.approx(3.0, abs=0.2)


def test_aggressors_in_either_order():
    time, held = synthetic_held(STARTS, [0.03, 0.10, 0.03], {"a1": [-0.002], "a2": [0.004]})
    result = characterise.cursors(time, held, STARTS, window=2.5e-9)
    assert result["xtalk_a1_peak_mv"] == pytest.approx(1.0, abs=0.1)
    assert result["xtalk_a2_peak_mv"] == pytest.approx(2.0, abs=0.1)


def test_no_pulse_fails():
    time = np.arange(0.0, 9e-9, 0.25e-12)
    held = np.full_like(time, 0.2625)
    with pytest.raises(characterise.MeasurementError):
        characterise.cursors(time, held, STARTS, window=2.5e-9)


def synthetic_gaps(gain_s_per_mv, offset_mv, trim_step_mv, dfe_step_s):
    """Gaps of an ideal slice: linear gain, a trim that moves the threshold by trim_step_mv
    a code about code 16, and a DFE shift of dfe_step_s a code."""
    gaps = []
    for level, trim, dfe, prev in characterise.slice_schedule():
        threshold = offset_mv + (trim - 16) * trim_step_mv
        gap = gain_s_per_mv * (level - threshold)
        gap += -dfe * dfe_step_s if prev else dfe * dfe_step_s
        gaps.append(gap)
    return gaps


def test_slice_figures_known_answer():
    gaps = synthetic_gaps(0.5e-12, 7.0, -4.0, 1.25e-12)
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps)
    assert figures["gain_ps_per_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["threshold_mv"][16] == pytest.approx(7.0, abs=1e-6)
    assert figures["threshold_mv"][18] == pytest.approx(-1.0, abs=1e-6)
    assert figures["threshold_mv"][0] == pytest.approx(71.0, abs=1e-6)
    assert figures["dfe_shift_ps"][7] == pytest.approx(8.75, abs=1e-6)
    assert figures["dfe_shift_ps"][0] == pytest.approx(0.0, abs=1e-9)


def test_slice_sign_of_dfe_shift():
    gaps = synthetic_gaps(0.5e-12, 0.0, -4.0, -1.25e-12)
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps)
    assert figures["dfe_shift_ps"][7] == pytest.approx(-8.75, abs=1e-6)


def test_slice_non_monotonic_curve_fails():
    gaps = synthetic_gaps(0.5e-12, 0.0, -4.0, 1e-12)
    gaps[3], gaps[4] = gaps[4], gaps[3]
    with pytest.raises(characterise.MeasurementError):
        characterise.slice_figures(characterise.slice_schedule(), gaps)


def test_evaluation_gaps_known_edges():
    period = characterise.PERIOD
    time = np.arange(0.0, 5 * period, 0.1e-12)
    phb = ((time % period) > period / 2).astype(float) * 0.7
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    for index, (lead_h, lead_l) in enumerate([(30e-12, 35e-12), (40e-12, 32e-12), (30e-12, 30.5e-12)]):
        start = (index + 1) * period + period / 2
        high += ((time > start + lead_h) & (time < start + period / 2)) * 0.7
        low += ((time > start + lead_l) & (time < start + period / 2)) * 0.7
    gaps = characterise.evaluation_gaps(time, phb, high, low, 3, 0.35)
    assert gaps * 1e12 == pytest.approx([5.0, -8.0, 0.5], abs=0.15)
    missing = characterise.evaluation_gaps(time, phb, high, np.zeros_like(time), 3, 0.35)
    assert np.all(np.isnan(missing))
    with pytest.raises(characterise.MeasurementError):
        characterise.evaluation_gaps(time, phb, high, low, 5, 0.35)


def test_trim_code_without_decision_has_no_threshold():
    gaps = synthetic_gaps(0.5e-12, 0.0, -4.0, 1e-12)
    gaps[len(characterise.CURVE_MV)] = float("nan")
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps)
    assert np.isnan(figures["threshold_mv"][0])
    assert figures["threshold_mv"][16] == pytest.approx(0.0, abs=1e-6)
    gaps[0] = float("nan")
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps)
    assert figures["curve_mv"][0] == -70
    gaps[characterise.CURVE_MV.index(-60)] = float("nan")
    figures = characterise.slice_figures(characterise.slice_schedule(), gaps)
    assert figures["undecided_levels"] == 1
    gaps[characterise.CURVE_MV.index(-30)] = float("nan")
    with pytest.raises(characterise.MeasurementError):
        characterise.slice_figures(characterise.slice_schedule(), gaps)


def square(time, period, delay, high=0.7):
    return np.where(np.mod(time - delay, period) < period / 2, high, 0.0)


def test_lane_words_known_bits():
    time = np.arange(0.0, 6e-9, 1e-12)
    columns = {"ck1g": square(time, 1e-9, 0.3e-9)}
    words = [[(word + index) % 2 for index in range(16)] for word in range(6)]
    for index in range(16):
        level = np.zeros_like(time)
        for word in range(6):
            level[(time >= 0.3e-9 + word * 1e-9 + 50e-12)] = words[word][index] * 0.7
        columns[f"data{index}"] = level
    got, period = characterise.lane_words(time, columns, 0.35, after=1.0e-9)
    assert period == pytest.approx(1e-9, rel=1e-3)
    assert got == words[1:6]


def test_lane_words_wrong_clock_fails():
    time = np.arange(0.0, 6e-9, 1e-12)
    columns = {"ck1g": square(time, 0.5e-9, 0.3e-9)}
    columns.update({f"data{index}": np.zeros_like(time) for index in range(16)})
    with pytest.raises(characterise.MeasurementError):
        characterise.lane_words(time, columns, 0.35, after=0.0)


def test_phase_timing_known_skews():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    period = characterise.PERIOD
    delays = [10e-12, 10e-12 + UI + 3e-12, 10e-12 + 2 * UI, 10e-12 + 3 * UI]
    columns = {f"ph{k}": square(time, period, delays[k]) for k in range(4)}
    result = characterise.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
    assert result["quad_err_ps"] == pytest.approx(3.0, abs=0.2)
    assert result["duty_err_ps"] == pytest.approx(0.0, abs=0.1)
    # falling edges sit 10 ps (and 13 ps for ph1) after the grid, modulo one UI
    assert result["sample_phase_ps"] == pytest.approx(10.75, abs=0.3)


def test_loop_slack_takes_the_smallest():
    time = np.arange(0.0, 3e-9, 0.1e-12)
    period = characterise.PERIOD
    spacing = 54e-12
    columns = {"phba": square(time, period, period / 2), "phbb": square(time, period, period / 2 + spacing)}
    qa = np.zeros_like(time)
    thb = np.full_like(time, 0.7)
    tlb = np.full_like(time, 0.7)
    decisions = [0, 1, 0, 1, 1, 0]
    # the decision of evaluation n settles 40 ps (30 ps in evaluation 3) into it
    for n in range(1, 6):
        start = n * period + period / 2
        settle = start + (30e-12 if n == 3 else 40e-12)
        qa[time >= settle] = decisions[n] * 0.7
        edge = start + spacing + 20e-12
        window = (time >= edge) & (time < start + period / 2 + spacing)
        thb[window] = 0.0
        tlb[(time >= edge + 5e-12) & (time < start + period / 2 + spacing)] = 0.0
    columns.update({"qa": qa, "first_h": thb, "first_l": tlb, "qb": np.zeros_like(time)})
    result = characterise.loop_slack(time, columns, 0.35, 6)
    # 54 + 20 - 40 = 34 ps; evaluation 3 gives 44 ps; evaluation 4 has no change
    assert result["dfe_loop_slack_ps"] == pytest.approx(34.0, abs=0.3)
    assert result["dfe_loop_cases"] == 4


def test_choose_codes_picks_nearest():
    pulse = {"h1_mv": 10.0, "pulse_centre_ps": 400.0}
    slices = [{"threshold_mv": [30.0 - 4 * code for code in range(32)], "gain_ps_per_mv": 0.5,
               "dfe_shift_ps": [1.2 * code for code in range(8)]},
              {"threshold_mv": [-20.0 + 3 * code for code in range(32)], "gain_ps_per_mv": 0.5,
               "dfe_shift_ps": [1.2 * code for code in range(8)]}]
    deskew = {"deskew_delays_ps": [100.0 + 2.0 * code for code in range(64)]}
    strobe = {"sample_phase_ps": 30.0}
    codes = characterise.choose_codes(pulse, slices, deskew, strobe)
    assert codes["trim"] == [7, 7]
    # 5 ps wanted: code 4 gives 4.8 ps
    assert codes["dfe"] == 4
    # the centre is 400 mod 62.5 = 25 ps, 5 ps before the edges: 57.5 ps more, code 29 (58 ps)
    assert codes["deskew"] == 29


def test_following_delay_pairs_each_start_with_the_next_end():
    starts = np.array([0.0, 125e-12, 250e-12])
    ends = np.array([40e-12, 165e-12, 290e-12, 300e-12])
    assert characterise.following_delay(starts, ends, 125e-12) == pytest.approx(40e-12)
    assert characterise.following_delay(ends[:1], starts, 125e-12) == pytest.approx(85e-12)
    with pytest.raises(characterise.MeasurementError):
        characterise.following_delay(starts, np.array([]), 125e-12)


def deskew_log(delays, missing=()):
    lines = []
    for code, delay in enumerate(delays):
        if code in missing:
            lines.append(f"error: missing edge at code {code}")
        lines.append(f"code {code} delay_ps {delay} high_ps 62.5")
    return "\n".join(lines) + "\n"


def test_deskew_figures_known_steps():
    delays = [100.0 + 2.0 * code for code in range(64)]
    delays[40] += 1.5
    figures = characterise.deskew_figures(deskew_log(delays), {"duty_err_ps": 0.5})
    assert figures["deskew_range_ps"] == pytest.approx(126.0)
    assert figures["deskew_max_step_ps"] == pytest.approx(3.5)
    assert figures["deskew_min_step_ps"] == pytest.approx(0.5)
    assert figures["deskew_missing_codes"] == 0


def test_deskew_missing_codes_are_counted_not_hidden():
    delays = [100.0 + 2.0 * code for code in range(64)]
    delays[50] = 90.0
    log = deskew_log(delays, missing={62, 63})
    log += " meas tran tout when v(out_p)=3.325000e-01 rise=1 td=4.712500e-08 failed!\n"
    figures = characterise.deskew_figures(log, None)
    assert figures["deskew_missing_codes"] == 2
    assert figures["deskew_min_step_ps"] < 0


def test_deskew_garbled_log_fails():
    with pytest.raises(characterise.MeasurementError):
        characterise.deskew_figures("code 0 delay_ps 100 high_ps 62\n", {"duty_err_ps": 0.5})
    delays = [100.0 + 2.0 * code for code in range(64)]
    with pytest.raises(characterise.MeasurementError):
        characterise.deskew_figures(deskew_log(delays) + "Error: something else\n", None)


def test_worst_of_slices_in_either_order():
    strong = {"dfe_shift_ps": [0.0, 1.5, 3.0, 4.5, 6.0, 7.5, 9.0, 10.5], "gain_ps_per_mv": 0.45}
    weak = {"dfe_shift_ps": [0.1, 1.0, 1.8, 3.0, 4.0, 5.0, 6.0, 6.6], "gain_ps_per_mv": 0.30}
    for order in ([strong, weak], [weak, strong]):
        worst = characterise.worst_of_slices(order)
        assert worst["dfe_range_ps"] == pytest.approx(6.5)
        assert worst["dfe_min_step_ps"] == pytest.approx(0.6)
        assert worst["vtc_gain_ps_per_mv"] == pytest.approx(0.30)
        assert worst["dfe_shift_ps_7"] == pytest.approx(6.6)


def test_phase_timing_worst_spacing_in_either_order():
    time = np.arange(0.0, 4e-9, 0.1e-12)
    period = characterise.PERIOD
    for late_1, late_3 in ((3e-12, -5e-12), (-5e-12, 3e-12)):
        delays = [10e-12, 10e-12 + UI + late_1, 10e-12 + 2 * UI, 10e-12 + 3 * UI + late_3]
        columns = {f"ph{k}": square(time, period, delays[k]) for k in range(4)}
        result = characterise.phase_timing(time, columns, 0.35, grid_start=0.0, settle=1e-9)
        assert result["quad_err_ps"] == pytest.approx(5.0, abs=0.2)


def test_measured_keeps_simulation_failures():
    def nothing_to_measure():
        raise characterise.MeasurementError("no edges")

    def simulator_failed():
        raise characterise.spicerun.SimulationError("ngspice failed")

    assert characterise.measured(nothing_to_measure) is None
    with pytest.raises(characterise.spicerun.SimulationError):
        characterise.measured(simulator_failed)
