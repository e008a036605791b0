import json
import shutil

import numpy as np
import pytest

import slice as slices
import spicerun
from characterise import PERIOD, MeasurementError
from maywake import UI

FINE = slices.FINE_LIMIT


class IdealSlice:
    """Both branches of an ideal slice: a linear gain, a threshold at trim 16 that each trim
    code moves by trim_step_mv, a DFE shift of dfe_step_s a code (up on branch 0, down on
    branch 1) and a fine shift of fine_step_s a value (down for a positive value)."""

    def __init__(self, gains=(0.5e-12, 0.45e-12), offsets=(7.0, 4.0), trim_step_mv=-4.0,
                 dfe_steps=(1.25e-12, 1.1e-12), fine_steps=(0.4e-12, 0.36e-12), late_s=60e-12,
                 missed=(0.0, 0.0, 0.0, 0.0), memory=0.0):
        self.gains = gains
        self.offsets = offsets
        self.trim_step_mv = trim_step_mv
        self.dfe_steps = dfe_steps
        self.fine_steps = fine_steps
        self.late_s = late_s
        self.missed = missed
        self.memory = memory

    def threshold_mv(self, branch, trim, dfe=0, fine=0):
        sign = 1.0 if branch == 0 else -1.0
        base = self.offsets[branch] + (trim - 16) * self.trim_step_mv
        return base + (-sign * dfe * self.dfe_steps[branch] + fine * self.fine_steps[branch]) / self.gains[branch]

    def gaps(self, schedule, moves=None):
        moves = moves or [None] * len(schedule)
        gaps = np.zeros((len(schedule), 2))
        latest = np.zeros((len(schedule), 2))
        for index, entry in enumerate(schedule):
            level = entry[0] + (self.memory * schedule[index - 1][0] if index else 0.0)
            if moves[index] is not None:
                level -= self.missed[slices.MOTION_BEFORE.index(moves[index])] * 2 * entry[0]
            for branch, (trim, dfe, _, fine) in enumerate(slices.cases_of(entry)):
                gaps[index, branch] = self.gains[branch] * (level - self.threshold_mv(branch, trim, dfe, fine))
                latest[index, branch] = self.late_s + 1e-12 * abs(entry[0]) / 10 + branch * 1e-12
        return gaps, latest


def characterised(ideal=None):
    ideal = ideal or IdealSlice()
    schedule = slices.slice_schedule()
    gaps, latest = ideal.gaps(schedule, slices.slice_moves())
    return schedule, gaps, latest


# schedule and stimulus

def test_slice_schedule_order():
    schedule = slices.slice_schedule()
    parts = slices.schedule_parts()
    assert len(schedule) == 17 + 2 + 8 + 11 + 3 + 8
    assert schedule[0] == (-80, 16, 0, 0, 0, 0) and schedule[16] == (80, 16, 0, 0, 0, 0)
    assert schedule[parts["anchor"]] == [(0, 8, 0, 0, 0, 0), (0, 24, 0, 0, 0, 0)]
    assert schedule[parts["dfe"]][0] == (0, 16, 0, 0, 0, 0) and schedule[parts["dfe"]][7] == (0, 16, 7, 7, 0, 0)
    fine = schedule[parts["fine"]]
    assert [entry[4] for entry in fine] == [-15, -8, -4, -2, -1, 0, 1, 2, 4, 8, 15]
    assert all(entry[:4] == (0, 16, 0, 0) and entry[5] == entry[4] for entry in fine)
    assert schedule[parts["settled"]] == [(-30, 16, 0, 0, 0, 0), (30, 16, 0, 0, 0, 0), (-30, 16, 0, 0, 0, 0)]
    moves = slices.slice_moves()
    assert len(moves) == len(schedule) and moves[parts["settled"].stop - 1] is None
    assert moves[parts["moving"]][:2] == [30e-12, 30e-12] and moves[-1] == 90e-12


def test_moving_steps_fall_before_their_own_phase():
    levels = [0.35, 0.32, 0.38, 0.32]
    points = slices.dq_points(levels, [None, None, 30e-12, 90e-12])
    # a settled step 150 ps into the period before; moving steps that long before the
    # buffered fall at 2 UI + 7.5 ps + 6.5 ps of their own period, at half the edge
    fall = 2 * UI + 14e-12
    assert points[1] == (pytest.approx(PERIOD + 150e-12), 0.35)
    assert points[3][0] == pytest.approx(3 * PERIOD + fall - 30e-12 - 10e-12)
    assert points[5][0] == pytest.approx(4 * PERIOD + fall - 90e-12 - 10e-12)
    assert points[4][1] == 0.38 and points[6][1] == 0.32
    with pytest.raises(MeasurementError):
        slices.dq_points([0.35, 0.32, 0.38], [None, None, 500e-12])


def source_levels(text, name):
    """Levels of a logic source by evaluation, read at the middle of each period."""
    line = text[text.index(f"vset_{name} "):].split(".csparam")[0].split("\nvset")[0]
    words = line.split("pwl(")[1].replace(")", " ").replace("\n+", " ").split()
    times = [float(word) for word in words[::2]]
    values = [1.0 if word == "{vdd}" else 0.0 for word in words[1::2]]
    return [np.interp((1 + index) * PERIOD + PERIOD / 2, times, values) for index in range(4)]


def test_fine_and_dfe_codes_of_each_branch():
    assert [slices.fine_code(value) for value in (0, 1, 15, -1, -15)] == [0, 1, 15, 17, 31]
    with pytest.raises(MeasurementError):
        slices.fine_code(16)
    schedule = [(0, 16, 5, 2, -3, 6), (0, 16, 0, 7, 15, -15), (0, 9, 1, 1, 0, 0), (0, 9, 1, 1, 0, 0)]
    text = slices.slice_stimulus(schedule)
    # branch 0's fine value -3 is sign 1 and magnitude 3; branch 1's +6 is 0 and 6
    assert source_levels(text, "fine0_4") == [1, 0, 0, 0] and source_levels(text, "fine0_1") == [1, 1, 0, 0]
    assert source_levels(text, "fine1_4") == [0, 1, 0, 0] and source_levels(text, "fine1_2") == [1, 1, 0, 0]
    assert source_levels(text, "fine1_0") == [0, 1, 0, 0]
    assert source_levels(text, "dfe0_2") == [1, 0, 0, 0] and source_levels(text, "dfe1_1") == [1, 1, 0, 0]
    assert source_levels(text, "trim4") == [1, 1, 0, 0] and source_levels(text, "trim3") == [0, 0, 1, 1]
    assert f".csparam tstop={6 * PERIOD:.6e}" in text


# the slice deck's waveform

def edge_columns(leads, count=None):
    """phb and both branches' outputs, whose rising edges come the given leads (lead_h0,
    lead_l0, lead_h1, lead_l1) after each evaluation edge, None for no edge."""
    count = count or len(leads) + 1
    time = np.arange(0.0, (count + 1) * PERIOD, 0.1e-12)
    phb = ((time % PERIOD) > PERIOD / 2).astype(float) * 0.7
    outputs = [np.zeros_like(time) for _ in range(4)]
    for index, evaluation in enumerate(leads):
        start = (index + 1) * PERIOD + PERIOD / 2
        for output, lead in zip(outputs, evaluation):
            if lead is not None:
                output += ((time > start + lead) & (time < start + PERIOD / 2)) * 0.7
    return time, phb, outputs


def write_slice_waveform(path, time, phb, outputs):
    columns = [phb] + list(outputs) + [np.zeros_like(time)]
    np.savetxt(path, np.column_stack([item for column in columns for item in (time, column)]))


def test_evaluation_edges_known_answer():
    time, phb, (high, low, _, _) = edge_columns([(30e-12, 35e-12, 0, 0), (40e-12, 32e-12, 0, 0),
                                                  (30e-12, None, 0, 0)])
    gaps, latest = slices.evaluation_edges(time, phb, high, low, 3, 0.35)
    assert gaps[:2] * 1e12 == pytest.approx([5.0, -8.0], abs=0.15)
    assert latest[:2] * 1e12 == pytest.approx([35.0, 40.0], abs=0.15)
    assert np.isnan(gaps[2]) and np.isnan(latest[2])


def test_evaluation_edges_too_few_clocks_or_a_double_edge_fails():
    time, phb, (high, low, _, _) = edge_columns([(30e-12, 35e-12, 0, 0)] * 3)
    with pytest.raises(MeasurementError):
        slices.evaluation_edges(time, phb, high, low, 5, 0.35)
    start = PERIOD + PERIOD / 2
    high[(time > start + 60e-12) & (time < start + 70e-12)] = 0.0
    with pytest.raises(MeasurementError):
        slices.evaluation_edges(time, phb, high, low, 3, 0.35)


def test_branch_gaps_read_each_branch_on_its_own_outputs(tmp_path):
    # branch 0 decides a 1 by 5 ps and branch 1 a 0 by 3 ps, then the other way round
    time, phb, outputs = edge_columns([(30e-12, 35e-12, 33e-12, 30e-12), (35e-12, 30e-12, 30e-12, 33e-12)])
    write_slice_waveform(tmp_path / "slice.txt", time, phb, outputs)
    gaps, latest = slices.branch_gaps(tmp_path / "slice.txt", 2, 0.35)
    assert gaps * 1e12 == pytest.approx(np.array([[5.0, -3.0], [-5.0, 3.0]]), abs=0.15)
    assert latest * 1e12 == pytest.approx(np.array([[35.0, 33.0], [35.0, 33.0]]), abs=0.15)


def test_branch_gaps_missing_or_garbled_fail(tmp_path):
    with pytest.raises(slices.waveform.WaveformError):
        slices.branch_gaps(tmp_path / "none.txt", 2, 0.35)
    time, phb, outputs = edge_columns([(30e-12, 35e-12, 33e-12, 30e-12)] * 2)
    # a file written with five vectors, without q, is not the deck's
    np.savetxt(tmp_path / "short.txt", np.column_stack([item for column in [phb] + outputs
                                                         for item in (time, column)]))
    with pytest.raises(slices.waveform.WaveformError):
        slices.branch_gaps(tmp_path / "short.txt", 2, 0.35)
    (tmp_path / "garbled.txt").write_text("0 0.1 0 0 0 0 0 0 0 0 0 0\n1e-12 x 1e-12 0 1e-12 0 1e-12 0 1e-12 0 1e-12 0\n")
    with pytest.raises(slices.waveform.WaveformError):
        slices.branch_gaps(tmp_path / "garbled.txt", 2, 0.35)


class WaveformSession:
    """A session whose slice deck writes edges of known gaps into a folder under tmp_path:
    branch 0 1 ps more each evaluation, branch 1 2 ps less."""

    ui = UI

    def __init__(self, folder, garbled=False):
        self.folder = folder
        self.garbled = garbled
        self.placements = []

    def deck(self, deck, name=None, files=None, placements=()):
        self.placements = list(placements)
        folder = self.folder / name
        folder.mkdir()
        (folder / "header.spice").write_text(".param vdd=0.7\n")
        stop = float(files["stimulus.spice"].split("tstop=")[1].split()[0])
        time = np.arange(0.0, stop, 0.5e-12)
        phb = np.where(np.mod(time - PERIOD / 2, PERIOD) < PERIOD / 2, 0.7, 0.0)
        outputs = [np.zeros_like(time) for _ in range(4)]
        starts = np.arange(PERIOD / 2, stop, PERIOD)
        for count, start in enumerate(starts[starts > 120e-12][1:]):
            for output, lead in zip(outputs, (30e-12, 30e-12 + count * 1e-12, 40e-12, 40e-12 - 2 * count * 1e-12)):
                output[(time >= start + lead - 1e-16) & (time < start + PERIOD / 2)] = 0.7
        write_slice_waveform(folder / "slice.txt", time, phb, outputs)
        if self.garbled:
            (folder / "slice.txt").write_text("0 nan\n")
        return {}, folder


def test_slice_deck_drops_the_warm_up_evaluations(tmp_path):
    schedule = [(level, 16, 0, 0, 0, 0) for level in (-10, 0, 10, 20)]
    session = WaveformSession(tmp_path)
    gaps, latest = slices.slice_deck(session, 2, schedule, "slice2")
    assert gaps.shape == (4, 2) and latest.shape == (4, 2)
    # the deck's fourth evaluation is the schedule's first
    assert gaps[:, 0] * 1e12 == pytest.approx([3.0, 4.0, 5.0, 6.0], abs=0.05)
    assert gaps[:, 1] * 1e12 == pytest.approx([-6.0, -8.0, -10.0, -12.0], abs=0.05)
    assert latest[0] * 1e12 == pytest.approx([33.0, 40.0], abs=0.6)
    assert ("xdfe_1", "dfe_delay", "xlane.xdfe2_1") in session.placements
    assert ("xpd", "phase_detector", "xlane.xpd2") in session.placements


def test_slice_deck_with_a_garbled_waveform_fails(tmp_path):
    schedule = [(level, 16, 0, 0, 0, 0) for level in (-10, 0, 10)]
    with pytest.raises(MeasurementError):
        slices.slice_deck(WaveformSession(tmp_path, garbled=True), 0, schedule, "slice0")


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
            raise spicerun.SimulationError(f"slice.sp: ngspice failed (exit 1); {self.message}")
        shutil.rmtree(self.folder / name, ignore_errors=True)
        return super().deck(deck, name, files, placements)


def test_slice_deck_repeats_a_stopped_deck_at_1_ps(tmp_path):
    schedule = [(level, 16, 0, 0, 0, 0) for level in (-10, 0, 10, 20)]
    session = StoppingSession(tmp_path, step_ok=1.5e-12)
    gaps, _ = slices.slice_deck(session, 0, schedule, "branch0")
    assert session.steps == pytest.approx([2e-12, 1e-12])
    assert gaps[:, 0] * 1e12 == pytest.approx([3.0, 4.0, 5.0, 6.0], abs=0.05)


def test_placement_deck_runs_at_1_ps_only(tmp_path):
    schedule = [(level, 16, 0, 0, 0, 0) for level in (-10, 0, 10)]
    session = StoppingSession(tmp_path, step_ok=1.5e-12)
    slices.slice_deck(session, 0, schedule, "placed0", steps=slices.PLACEMENT_STEPS)
    assert session.steps == pytest.approx([1e-12])


def test_slice_deck_raises_other_errors_and_a_stop_at_1_ps(tmp_path):
    schedule = [(level, 16, 0, 0, 0, 0) for level in (-10, 0, 10)]
    (tmp_path / "a").mkdir()
    session = StoppingSession(tmp_path / "a", step_ok=0.5e-12)
    with pytest.raises(spicerun.SimulationError):
        slices.slice_deck(session, 0, schedule, "branch0")
    assert session.steps == pytest.approx([2e-12, 1e-12])
    (tmp_path / "b").mkdir()
    other = StoppingSession(tmp_path / "b", step_ok=1.5e-12, message="singular matrix")
    with pytest.raises(spicerun.SimulationError):
        slices.slice_deck(other, 0, schedule, "branch0")
    assert other.steps == pytest.approx([2e-12])


# figures of the characterisation deck

def test_slice_figures_known_answer():
    figures = slices.slice_figures(*characterised())
    first, second = figures["branches"]
    assert first["gain_ps_per_mv"] == pytest.approx(0.5, rel=1e-6)
    assert second["gain_ps_per_mv"] == pytest.approx(0.45, rel=1e-6)
    assert figures["gain_ps_per_mv"] == pytest.approx(0.45, rel=1e-6)
    assert first["curve_threshold_mv"] == pytest.approx(7.0, abs=1e-6)
    assert second["curve_threshold_mv"] == pytest.approx(4.0, abs=1e-6)
    assert first["anchor_threshold_mv"][8] == pytest.approx(39.0, abs=1e-6)
    assert second["anchor_threshold_mv"][24] == pytest.approx(-28.0, abs=1e-6)
    # branch 0's loads raise the gap, branch 1's lower it
    assert first["dfe_shift_ps"][7] == pytest.approx(8.75, abs=1e-6)
    assert second["dfe_shift_ps"][7] == pytest.approx(-7.7, abs=1e-6)
    assert first["dfe_shift_ps"][0] == 0.0 and second["dfe_shift_ps"][0] == 0.0
    # a positive fine value lowers the gap; index 15 is value 0
    assert len(first["fine_shift_ps"]) == 31
    assert first["fine_shift_ps"][30] == pytest.approx(-6.0, abs=1e-6)
    assert first["fine_shift_ps"][0] == pytest.approx(6.0, abs=1e-6)
    assert second["fine_shift_ps"][16] == pytest.approx(-0.36, abs=1e-6)
    assert first["fine_shift_ps"][15] == 0.0
    assert first["curve_ps"][0] == pytest.approx(0.5 * (-80 - 7.0), abs=1e-6)
    assert figures["latest_edge_ps"] == pytest.approx(69.0, abs=1e-6)
    assert figures["undecided_levels"] == 0
    assert "threshold_mv" not in first


def test_slice_figures_keep_each_branch_on_its_own_column():
    schedule, gaps, latest = characterised()
    figures = slices.slice_figures(schedule, gaps[:, ::-1], latest[:, ::-1])
    assert figures["branches"][0]["dfe_shift_ps"][7] == pytest.approx(-7.7, abs=1e-6)
    assert figures["branches"][1]["curve_threshold_mv"] == pytest.approx(7.0, abs=1e-6)


def test_motion_fractions_known_answer():
    figures = slices.slice_figures(*characterised(IdealSlice(missed=(0.02, 0.015, 0.01, 0.0))))
    assert figures["motion_before_ps"] == pytest.approx([30.0, 50.0, 70.0, 90.0])
    assert figures["motion_fraction"] == pytest.approx([0.02, 0.015, 0.01, 0.0], abs=1e-9)
    # a converter that overshoots the step reads negative, not its magnitude. Memory of the
    # previous level, which the settled references share, adds no fraction of its own; the
    # staircase curve that refers the fraction to the input has 1.05 times the gain
    schedule, gaps, latest = characterised(IdealSlice(missed=(-0.01, 0.0, 0.0, 0.0), memory=0.05))
    assert slices.slice_figures(schedule, gaps, latest)["motion_fraction"] == \
        pytest.approx([-0.01 / 1.05, 0.0, 0.0, 0.0], abs=1e-9)
    gaps[-1, 1] = np.nan
    with pytest.raises(MeasurementError, match="step in the track"):
        slices.slice_figures(schedule, gaps, latest)


def weighted_shifts(weights_up, weights_down, end_up, end_down):
    """Measured fine shifts (ps) of a trim whose binary weights shift the gap unequally."""
    measured = {0: 0.0, 15: end_up, -15: end_down}
    for weight, up, down in zip(slices.FINE_WEIGHTS, weights_up, weights_down):
        measured[weight], measured[-weight] = up, down
    return measured


def test_filled_fine_shifts_add_the_weights_of_the_same_sign():
    measured = weighted_shifts((-0.3, -0.7, -1.5, -3.2), (0.4, 0.9, 1.6, 2.9), -5.5, 5.6)
    filled = slices.filled_fine_shifts(measured)
    assert len(filled) == 31
    # value 7 is 1 + 2 + 4 of the positive side and -11 is 8 + 2 + 1 of the negative side
    assert filled[FINE + 7] == pytest.approx(-0.3 - 0.7 - 1.5)
    assert filled[FINE - 11] == pytest.approx(2.9 + 0.9 + 0.4)
    assert filled[FINE + 8] == -3.2 and filled[FINE - 2] == 0.9 and filled[FINE] == 0.0
    # the end values stay as measured, not the sums of their weights
    assert filled[FINE + 15] == -5.5 and filled[FINE - 15] == 5.6
    assert filled[FINE + 14] == pytest.approx(-0.7 - 1.5 - 3.2)
    # sums of the weights: -5.7 up against -5.5 measured, 5.8 down against 5.6
    assert slices.fine_fill_error(measured) == pytest.approx(0.2)
    lopsided = weighted_shifts((-0.3, -0.7, -1.5, -3.2), (0.4, 0.9, 1.6, 2.9), -5.7, 5.0)
    assert slices.fine_fill_error(lopsided) == pytest.approx(0.8)
    del measured[-4]
    with pytest.raises(MeasurementError, match="-4"):
        slices.filled_fine_shifts(measured)


def test_slice_figures_fill_the_table_from_the_measured_weights():
    schedule, gaps, latest = characterised()
    parts = slices.schedule_parts()
    # branch 1's weight 4 reads 0.2 ps further than a straight line gives
    index = parts["fine"].start + slices.TABLE_FINE_VALUES.index(4)
    gaps[index, 1] -= 0.2e-12
    figures = slices.slice_figures(schedule, gaps, latest)
    second = figures["branches"][1]["fine_shift_ps"]
    assert second[FINE + 4] == pytest.approx(-4 * 0.36 - 0.2, abs=1e-6)
    assert second[FINE + 5] == pytest.approx(-5 * 0.36 - 0.2, abs=1e-6)
    assert second[FINE + 3] == pytest.approx(-3 * 0.36, abs=1e-6)
    assert second[FINE + 15] == pytest.approx(-15 * 0.36, abs=1e-6)
    assert figures["branches"][1]["fine_fill_error_ps"] == pytest.approx(0.2, abs=1e-6)
    assert figures["branches"][0]["fine_fill_error_ps"] == pytest.approx(0.0, abs=1e-6)


def test_slice_figures_undecided_levels_and_anchor_without_decision():
    schedule, gaps, latest = characterised()
    parts = slices.schedule_parts()
    gaps[parts["anchor"].start, 0] = np.nan
    figures = slices.slice_figures(schedule, gaps, latest)
    assert np.isnan(figures["branches"][0]["anchor_threshold_mv"][8])
    assert np.isfinite(figures["branches"][1]["anchor_threshold_mv"][8])
    gaps[0, 1] = np.nan
    figures = slices.slice_figures(schedule, gaps, latest)
    assert figures["branches"][1]["curve_mv"][0] == -70 and figures["branches"][0]["curve_mv"][0] == -80
    assert figures["undecided_levels"] == 0
    # a level within 60 mV that one branch leaves undecided counts once
    gaps[2, 0] = np.nan
    gaps[2, 1] = np.nan
    gaps[14, 1] = np.nan
    assert slices.slice_figures(schedule, gaps, latest)["undecided_levels"] == 2
    gaps[5, 0] = np.nan
    with pytest.raises(MeasurementError, match="30 mV"):
        slices.slice_figures(schedule, gaps, latest)


def test_slice_figures_refuse_a_fold_a_short_list_and_a_lost_shift():
    schedule, gaps, latest = characterised()
    folded = gaps.copy()
    folded[[3, 4], 1] = folded[[4, 3], 1]
    with pytest.raises(MeasurementError, match="monotonic"):
        slices.slice_figures(schedule, folded, latest)
    with pytest.raises(MeasurementError):
        slices.slice_figures(schedule, gaps[:-1], latest[:-1])
    with pytest.raises(MeasurementError):
        slices.slice_figures(schedule, gaps[:, 0], latest[:, 0])
    parts = slices.schedule_parts()
    for part, what in (("dfe", "DFE code"), ("fine", "fine value")):
        lost = gaps.copy()
        lost[parts[part].start + 5, 1] = np.nan
        with pytest.raises(MeasurementError, match=what):
            slices.slice_figures(schedule, lost, latest)


def test_trim_figures_known_steps():
    thresholds = [60.0 - 4.0 * code for code in range(32)]
    thresholds[14] += 2.5
    figures = slices.trim_figures(thresholds)
    # codes 13, 14, 15 at 8, 6.5, 0 mV: the largest step in the band is 6.5 mV
    assert figures["max_step_mv"] == pytest.approx(6.5)
    assert figures["reversals"] == 0
    assert figures["range_mv"] == pytest.approx(60.0)
    thresholds[20] = thresholds[19] + 1.0
    assert slices.trim_figures(thresholds)["reversals"] == 1
    rising = [-value for value in thresholds]
    assert slices.trim_figures(rising)["reversals"] == 1
    # code 20 moved to 15 mV, so code 21 at 24 mV is 9 mV on
    assert slices.trim_figures(rising)["max_step_mv"] == pytest.approx(9.0)


def test_trim_figures_without_thresholds_are_nan():
    figures = slices.trim_figures([float("nan")] * 31 + [0.0])
    assert all(np.isnan(value) for value in figures.values())
    wide = [90.0 - 50.0 * code for code in range(4)] + [float("nan")] * 28
    assert np.isnan(slices.trim_figures(wide)["max_step_mv"])


# cases found directly

def rows_of(schedule, truth, gains=(0.4e-12, 0.4e-12), bend=0.0):
    """Rows of a schedule on a slice whose case thresholds are truth[case] (mV)."""
    gaps = np.zeros((len(schedule), 2))
    for index, entry in enumerate(schedule):
        for branch, case in enumerate(slices.cases_of(entry)):
            distance = entry[0] - truth[case]
            gaps[index, branch] = distance * (gains[branch] + bend * abs(distance) * 1e-12)
    return gaps


def test_case_thresholds_of_both_branches_on_the_same_levels():
    schedule = [(-3.0, 18, 6, 0, 2, -1), (1.0, 18, 6, 0, 2, -1), (5.0, 18, 6, 0, 2, -1)]
    gaps = np.array([[-0.6e-12, -2.4e-12], [1.4e-12, -0.8e-12], [3.4e-12, 0.8e-12]])
    found = slices.case_thresholds(slices.case_rows(schedule, gaps))
    # branch 0 crosses 1.2 mV above -3 mV; branch 1 crosses between 1 and 5 mV at 3 mV
    assert found == pytest.approx({(18, 6, 0, 2): -1.8, (18, 0, 1, -1): 3.0}, abs=1e-9)
    swapped = slices.case_thresholds(slices.case_rows(schedule, gaps[:, ::-1]))
    assert swapped[(18, 6, 0, 2)] == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        slices.case_rows(schedule, gaps[:-1])
    with pytest.raises(MeasurementError, match="does not rise"):
        slices.case_thresholds(slices.case_rows(schedule, gaps[::-1].copy()))


def test_case_thresholds_fold_and_small_dip():
    schedule = [(-4.0, 30, 0, 0, 0, 0), (0.0, 30, 0, 0, 0, 0), (4.0, 30, 0, 0, 0, 0)]
    branch_1 = np.array([-1e-12, 0.5e-12, 2e-12])
    # a case whose gaps never cross zero has no threshold, even where they dip
    gaps = np.column_stack([[0.58e-12, 0.01e-12, 0.65e-12], branch_1])
    found = slices.case_thresholds(slices.case_rows(schedule, gaps))
    assert np.isnan(found[(30, 0, 0, 0)]) and found[(30, 0, 1, 0)] == pytest.approx(-4.0 + 4.0 / 1.5)
    # a dip under the deck's resolution is flat: the crossing lies between the last two
    gaps = np.column_stack([[-0.53e-12, -0.59e-12, 0.30e-12], branch_1])
    found = slices.case_thresholds(slices.case_rows(schedule, gaps))
    assert found[(30, 0, 0, 0)] == pytest.approx(4.0 * 0.59 / 0.89, abs=1e-9)
    # a dip of a whole picosecond across the crossing is a fold, which fails
    gaps = np.column_stack([[-0.2e-12, -1.4e-12, 0.5e-12], branch_1])
    with pytest.raises(MeasurementError, match="does not rise"):
        slices.case_thresholds(slices.case_rows(schedule, gaps))


def test_pair_cases_keeps_every_estimate_in_order():
    assert slices.pair_cases([0.0, 5.0, 10.0], [0.5, 5.5, 9.0]) == [(0, 0), (1, 1), (2, 2)]
    # the extra case on one side shares the nearest partner
    assert slices.pair_cases([-14.0, -1.0, 0.0, 1.0], [-1.2, 0.1, 1.1]) == [(0, 0), (1, 0), (2, 1), (3, 2)]
    assert slices.pair_cases([3.0], [-20.0, 2.0, 30.0]) == [(0, 0), (0, 1), (0, 2)]


def test_paired_schedule_shares_levels_between_close_branches():
    schedule = slices.paired_schedule({(12, 0, 0, 3): -1.0, (12, 0, 1, -2): 1.0}, (-2.0, 0.0, 2.0))
    # 2 mV apart: about the midpoint, 3 mV either side so that each keeps 2 mV beyond it
    assert schedule == [(-3.0, 12, 0, 0, 3, -2), (0.0, 12, 0, 0, 3, -2), (3.0, 12, 0, 0, 3, -2)]
    apart = slices.paired_schedule({(12, 5, 0, 0): -14.0, (12, 0, 1, -15): 9.0}, (-2.0, 0.0, 2.0))
    assert [entry[0] for entry in apart] == [-16.0, -14.0, -12.0, 7.0, 9.0, 11.0]
    assert all(entry[1:] == (12, 5, 0, 0, -15) for entry in apart)


def test_paired_schedule_fills_a_missing_branch_and_keeps_trims_apart():
    schedule = slices.paired_schedule({(3, 0, 1, 0): 40.0, (20, 0, 0, 0): -10.0, (20, 0, 1, 0): -11.0},
                                      (-4.0, 4.0))
    assert [entry[1] for entry in schedule] == [3, 3, 20, 20]
    # trim 3 has branch 1 only: branch 0 rides along at DFE code 0 and fine value 0
    assert schedule[:2] == [(36.0, 3, 0, 0, 0, 0), (44.0, 3, 0, 0, 0, 0)]
    assert [entry[0] for entry in schedule[2:]] == pytest.approx([-15.0, -6.0])


def line_estimates():
    return {(code, 0, branch, 0): 56.0 - 3.5 * code + 2.0 * branch for branch in (0, 1) for code in range(32)}


def test_direct_estimates_follow_each_branch_line():
    figures = {"branches": [{"curve_threshold_mv": 2.0, "anchor_threshold_mv": {8: 30.0, 24: -24.0}},
                            {"curve_threshold_mv": -1.0, "anchor_threshold_mv": {8: float("nan"), 24: -33.0}}]}
    estimates = slices.direct_estimates(figures)
    # slope of the fit through (8, 30), (16, 2), (24, -24) is -3.375 mV a code, kept at code 16
    assert len(estimates) == 64
    assert estimates[(16, 0, 0, 0)] == pytest.approx(2.0)
    assert estimates[(0, 0, 0, 0)] == pytest.approx(56.0)
    assert estimates[(31, 0, 1, 0)] == pytest.approx(-1.0 - 15 * 4.0)
    figures["branches"][1]["anchor_threshold_mv"][24] = float("nan")
    with pytest.raises(MeasurementError, match="branch 1"):
        slices.direct_estimates(figures)


def test_direct_figures_known_answer():
    estimates = line_estimates()
    truth = {case: value + (1.0 if case[2] == 0 else -1.5) for case, value in estimates.items()}
    truth[(31, 0, 0, 0)] = estimates[(31, 0, 0, 0)] - 3.0
    schedule = slices.direct_schedule(estimates)
    assert len(schedule) == 64
    branches = slices.direct_figures(slices.case_rows(schedule, rows_of(schedule, truth)))
    assert branches[0]["threshold_mv"][16] == pytest.approx(1.0, abs=1e-9)
    assert branches[1]["threshold_mv"][16] == pytest.approx(2.0 - 1.5, abs=1e-9)
    assert branches[0]["threshold_mv"][31] == pytest.approx(56.0 - 108.5 - 3.0, abs=1e-9)
    assert branches[0]["trim_max_step_mv"] == pytest.approx(3.5, abs=1e-9)
    assert branches[0]["trim_range_mv"] == pytest.approx(55.5, abs=1e-9)
    assert branches[1]["trim_range_mv"] == pytest.approx(52.0, abs=1e-9)
    assert branches[0]["unbracketed_codes"] == 0 and branches[0]["trim_reversals"] == 0


def test_direct_figures_leave_an_unbracketed_code_out_and_refuse_missing_codes():
    estimates = line_estimates()
    truth = dict(estimates)
    truth[(5, 0, 1, 0)] -= 9.0
    schedule = slices.direct_schedule(estimates)
    branches = slices.direct_figures(slices.case_rows(schedule, rows_of(schedule, truth)))
    assert np.isnan(branches[1]["threshold_mv"][5]) and branches[1]["unbracketed_codes"] == 1
    assert branches[0]["unbracketed_codes"] == 0
    short = [entry for entry in schedule if entry[1] != 7]
    with pytest.raises(MeasurementError):
        slices.direct_figures(slices.case_rows(short, rows_of(short, truth)))


def test_direct_retry_aims_at_the_crossing_beyond_the_levels():
    estimates = line_estimates()
    truth = dict(estimates)
    truth[(28, 0, 1, 0)] += 9.0
    truth[(2, 0, 0, 0)] -= 8.0
    schedule = slices.direct_schedule(estimates)
    rows = slices.case_rows(schedule, rows_of(schedule, truth))
    centres = slices.direct_retry(rows, [(2, 0, 0, 0), (28, 0, 1, 0)])
    assert centres == pytest.approx({(2, 0, 0, 0): truth[(2, 0, 0, 0)], (28, 0, 1, 0): truth[(28, 0, 1, 0)]})
    # a case whose gaps fall with the input gets no centre
    folded = [row._replace(gap=-row.gap) if row.case == (2, 0, 0, 0) else row for row in rows]
    assert list(slices.direct_retry(folded, [(2, 0, 0, 0)])) == []
    lost = [row._replace(gap=np.nan) if row.case == (28, 0, 1, 0) else row for row in rows]
    with pytest.raises(MeasurementError):
        slices.direct_retry(lost, [(28, 0, 1, 0)])


class DeckSession:
    """A session whose slice decks answer from thresholds per case, logging each deck."""

    corner = "tt"
    workers = 1

    def __init__(self, truths, gains=(0.4e-12, 0.4e-12)):
        self.truths = truths
        self.gains = gains
        self.decks = []
        self.steps = []

    def parallel(self, jobs):
        return [function(*args) for function, args in jobs]


def fake_decks(monkeypatch):
    def slice_deck(session, index, schedule, name, steps=None):
        session.decks.append((index, name, len(schedule)))
        session.steps.append(steps)
        truth = session.truths[index] if isinstance(session.truths, list) else session.truths
        return rows_of(schedule, truth, session.gains), np.full((len(schedule), 2), 70e-12)

    monkeypatch.setattr(slices, "slice_deck", slice_deck)


def test_bracketed_deck_holds_a_missed_case_again(monkeypatch):
    fake_decks(monkeypatch)
    estimates = line_estimates()
    truth = dict(estimates)
    truth[(3, 0, 1, 0)] += 9.0
    session = DeckSession(truth)
    kept, seen, retried = slices.bracketed_deck(session, 1, slices.direct_schedule(estimates), "direct1")
    assert retried == 1
    assert session.decks == [(1, "direct1", 64), (1, "direct1_retry", 3)]
    # the retry's branch 0 rides along at code 3 and is not kept
    assert len(kept) == 128 - 2 + 3 and len(seen) == 128 + 6
    found = slices.case_thresholds(kept)
    assert found[(3, 0, 1, 0)] == pytest.approx(truth[(3, 0, 1, 0)], abs=1e-9)
    assert found[(3, 0, 0, 0)] == pytest.approx(truth[(3, 0, 0, 0)], abs=1e-9)


def test_bracketed_deck_holds_both_branches_of_a_code_in_one_retry(monkeypatch):
    fake_decks(monkeypatch)
    estimates = line_estimates()
    truth = dict(estimates)
    truth[(9, 0, 0, 0)] += 8.0
    truth[(9, 0, 1, 0)] += 9.0
    session = DeckSession(truth)
    kept, _, retried = slices.bracketed_deck(session, 0, slices.direct_schedule(estimates), "direct0")
    assert retried == 2 and session.decks[1] == (0, "direct0_retry", 3)
    found = slices.case_thresholds(kept)
    assert found[(9, 0, 0, 0)] == pytest.approx(truth[(9, 0, 0, 0)], abs=1e-9)
    assert found[(9, 0, 1, 0)] == pytest.approx(truth[(9, 0, 1, 0)], abs=1e-9)


def test_bracketed_deck_holds_a_case_twice_where_its_first_retry_misses(monkeypatch):
    estimates = {case: value for case, value in line_estimates().items() if case[0] in (29, 30)}
    truth = dict(estimates)
    session = DeckSession(truth)
    # the first deck reads code 30's gaps 2 ps high on branch 0, so the first retry aims 5 mV low
    offsets = iter([2e-12, 0.0, 0.0])

    def slice_deck(session, index, schedule, name, steps=None):
        session.decks.append((index, name, len(schedule)))
        gaps = rows_of(schedule, truth)
        gaps[:, 0] += np.where([entry[1] == 30 for entry in schedule], next(offsets), 0.0)
        return gaps, np.full((len(schedule), 2), 70e-12)

    monkeypatch.setattr(slices, "slice_deck", slice_deck)
    kept, _, retried = slices.bracketed_deck(session, 2, slices.direct_schedule(estimates), "direct2")
    assert [name for _, name, _ in session.decks] == ["direct2", "direct2_retry", "direct2_retry2"]
    assert retried == 1
    found = slices.case_thresholds(kept)
    assert found[(30, 0, 0, 0)] == pytest.approx(truth[(30, 0, 0, 0)], abs=1e-6)
    assert found[(29, 0, 1, 0)] == pytest.approx(truth[(29, 0, 1, 0)], abs=1e-6)


def test_bracketed_deck_stops_after_its_rounds(monkeypatch):
    fake_decks(monkeypatch)
    truth = {(5, 0, 0, 0): 38.5, (5, 0, 1, 0): 40.5}
    session = DeckSession(truth)
    schedule = [(level, 5, 0, 0, 0, 0) for level in (30.0, 34.0)]
    kept, _, retried = slices.bracketed_deck(session, 0, schedule, "direct0", rounds=0)
    assert session.decks == [(0, "direct0", 2)] and retried == 0
    assert not np.isfinite(slices.case_thresholds(kept)[(5, 0, 0, 0)])


def test_slice_tables_known_answer(monkeypatch):
    ideal = IdealSlice()

    def slice_deck(session, index, schedule, name, moves=None, steps=None):
        session.decks.append((index, name, len(schedule)))
        return ideal.gaps(schedule, moves)

    monkeypatch.setattr(slices, "slice_deck", slice_deck)
    session = DeckSession({})
    figures = slices.slice_tables(session, 3)
    assert [name for _, name, _ in session.decks] == ["slice3", "direct3"]
    assert figures["branches"][0]["threshold_mv"][20] == pytest.approx(7.0 - 16.0, abs=1e-9)
    assert figures["branches"][1]["threshold_mv"][0] == pytest.approx(4.0 + 64.0, abs=1e-9)
    assert figures["branches"][1]["trim_max_step_mv"] == pytest.approx(4.0, abs=1e-9)
    assert figures["retried_cases"] == 0
    entry = slices.table_entry(figures)
    assert set(entry) == {"latest_edge_ps", "undecided_levels", "motion_before_ps", "motion_fraction", "branches"}
    assert set(entry["branches"][1]) == {"curve_mv", "curve_ps", "threshold_mv", "dfe_shift_ps", "fine_shift_ps"}
    assert entry["branches"][1]["dfe_shift_ps"][7] == pytest.approx(-7.7, abs=1e-6)
    json.loads(json.dumps(entry, allow_nan=False))


def branch_table(shift_0=(0.0, 1.5, 3.0, 4.5, 6.0, 7.5, 9.0, 10.5), shift_1=None, gain=0.45, reversals=0,
                 step=3.0, reach=70.0, latest=70.0, undecided=0):
    shift_1 = [-value for value in shift_0] if shift_1 is None else shift_1
    branches = [{"dfe_shift_ps": list(shifts), "gain_ps_per_mv": gain, "curve_mv": [-60.0, 60.0],
                 "curve_ps": [-30.0, 24.0], "trim_max_step_mv": step, "trim_reversals": reversals,
                 "trim_range_mv": reach, "unbracketed_codes": 0} for shifts in (shift_0, shift_1)]
    return {"latest_edge_ps": latest, "undecided_levels": undecided, "branches": branches}


def test_worst_of_slices_over_eight_branches_in_either_order():
    strong = branch_table()
    weak = branch_table(shift_1=[-0.1, -1.0, -1.8, -3.0, -4.0, -5.0, -6.0, -6.6], gain=0.30, reversals=1,
                        step=5.0, reach=52.0, latest=90.0, undecided=2)
    for order in ([strong, weak, strong, strong], [strong, strong, strong, weak]):
        worst = slices.worst_of_slices(order)
        assert worst["dfe_range_ps"] == pytest.approx(6.5)
        assert worst["dfe_min_step_ps"] == pytest.approx(0.6)
        assert worst["dfe_shift_ps_7"] == pytest.approx(6.6)
        assert worst["vtc_gain_ps_per_mv"] == pytest.approx(0.30)
        assert worst["vtc_latest_edge_ps"] == pytest.approx(90.0)
        assert worst["vtc_undecided_levels"] == 2
        assert worst["vtc_trim_max_step_mv"] == pytest.approx(5.0)
        assert worst["vtc_trim_reversals"] == 2
        assert worst["vtc_trim_range_mv"] == pytest.approx(52.0)
        assert worst["vtc_gap_ps_p0"] == pytest.approx(-3.0)
    unmeasured = branch_table(step=float("nan"))
    assert np.isnan(slices.worst_of_slices([strong, unmeasured, strong, strong])["vtc_trim_max_step_mv"])


def test_worst_of_slices_reads_a_branch_wired_the_wrong_way_as_negative():
    # branch 1's loads raise the gap as branch 0's do: its range is -10.5 ps, not +10.5
    swapped = branch_table(shift_1=[0.0, 1.5, 3.0, 4.5, 6.0, 7.5, 9.0, 10.5])
    worst = slices.worst_of_slices([branch_table(), swapped, branch_table(), branch_table()])
    assert worst["dfe_range_ps"] == pytest.approx(-10.5)
    assert worst["dfe_min_step_ps"] == pytest.approx(-1.5)


# fine and placement decks at the trained codes

def converter_entry(ideal=None):
    schedule, gaps, latest = characterised(ideal)
    figures = slices.slice_figures(schedule, gaps, latest)
    ideal = ideal or IdealSlice()
    for branch, table in enumerate(figures["branches"]):
        table["threshold_mv"] = [ideal.threshold_mv(branch, code) for code in range(32)]
    return slices.table_entry(figures)


def test_fine_and_placement_estimates_move_along_the_curve():
    ideal = IdealSlice()
    estimates = slices.fine_estimates(converter_entry(), 18)
    assert len(estimates) == 2 * 31
    estimates.update(slices.placement_estimates(converter_entry(), 18, (5, 3), (2, -4)))
    assert len(estimates) == 2 * 31 + 2
    for (trim, dfe, branch, fine), value in estimates.items():
        assert value == pytest.approx(ideal.threshold_mv(branch, trim, dfe, fine), abs=1e-9)
    # trim 18 sits at -1 mV on branch 0; 5 codes of 1.25 ps at 0.5 ps/mV lower it by 12.5
    # mV and fine value 2 of 0.4 ps raises it by 1.6 mV
    assert estimates[(18, 5, 0, 2)] == pytest.approx(-1.0 - 12.5 + 1.6)
    entry = converter_entry()
    entry["branches"][1]["threshold_mv"][18] = None
    with pytest.raises(MeasurementError, match="branch 1"):
        slices.fine_estimates(entry, 18)
    with pytest.raises(MeasurementError, match="branch 1"):
        slices.placement_estimates(entry, 18, (5, 3), (2, -4))


def test_fine_figures_known_answer():
    values = [0.9 * value for value in slices.FINE_VALUES]
    values[20] += 0.3
    figures = slices.fine_figures(values)
    # value 5 moved up 0.3 mV: its step from 4 is 1.2 mV and to 6 is 0.6 mV
    assert figures["max_step_mv"] == pytest.approx(1.2)
    assert figures["reversals"] == 0
    assert figures["range_mv"] == pytest.approx(13.5)
    values[21] = values[20] - 0.1
    assert slices.fine_figures(values)["reversals"] == 1
    # a trim whose positive values lower the threshold has every step reversed and no range
    falling = slices.fine_figures([-value for value in slices.FINE_VALUES])
    assert falling["reversals"] == 30 and falling["range_mv"] == pytest.approx(-15.0)
    lopsided = [value * (1.0 if value > 0 else 0.7) for value in slices.FINE_VALUES]
    assert slices.fine_figures(lopsided)["range_mv"] == pytest.approx(10.5)
    assert slices.fine_figures(lopsided[::-1])["range_mv"] == pytest.approx(-15.0)


def test_fine_figures_without_a_value_are_nan_and_a_short_list_fails():
    values = [float(value) for value in slices.FINE_VALUES]
    values[3] = float("nan")
    assert all(np.isnan(value) for value in slices.fine_figures(values).values())
    with pytest.raises(MeasurementError):
        slices.fine_figures(values[:-1])


def fine_truth(ideal, trim):
    return {(trim, 0, branch, value): ideal.threshold_mv(branch, trim, 0, value)
            for branch in (0, 1) for value in slices.FINE_VALUES}


def placed_truth(ideal, trim, dfe, fine, extra=(0.0, 0.0)):
    return {(trim, dfe[branch], branch, fine[branch]): ideal.threshold_mv(branch, trim, dfe[branch], fine[branch])
            + extra[branch] for branch in (0, 1)}


def test_fine_deck_holds_each_pair_of_values_on_shared_levels(monkeypatch):
    fake_decks(monkeypatch)
    session = DeckSession(fine_truth(IdealSlice(), 18))
    slices.fine_deck(session, 1, converter_entry(), 18)
    # each value of branch 0 shares its three levels with the same value of branch 1, 3 mV away
    assert session.decks == [(1, "fine1", 93)] and session.steps == [None]
    ideal = IdealSlice(fine_steps=(0.4e-12, 0.54e-12))
    result = slices.fine_deck(DeckSession(fine_truth(ideal, 18)), 1, converter_entry(ideal), 18)
    first, second = result["branches"]
    assert first["fine_thresholds_mv"][FINE + 3] == pytest.approx(ideal.threshold_mv(0, 18, 0, 3), abs=1e-9)
    assert first["max_step_mv"] == pytest.approx(0.8, abs=1e-9)
    assert second["max_step_mv"] == pytest.approx(1.2, abs=1e-9)
    assert second["range_mv"] == pytest.approx(18.0, abs=1e-9)
    assert result["trim"] == 18 and result["retried_cases"] == 0


def test_placement_deck_known_answer(monkeypatch):
    fake_decks(monkeypatch)
    ideal = IdealSlice()
    # the placed thresholds lie 0.6 mV and 0.2 mV above what the table's shifts give
    session = DeckSession(placed_truth(ideal, 18, (5, 6), (2, -4), extra=(0.6, 0.2)))
    result = slices.table_placement(session, 1, converter_entry(), 18, (5, 6), (2, -4), "first1")
    # 27 mV apart, the two branches take a set of three levels each
    assert session.decks == [(1, "first1", 6)] and session.steps == [slices.PLACEMENT_STEPS]
    first, second = result["placed_mv"]
    assert first == pytest.approx(-1.0 - 12.5 + 1.6 + 0.6, abs=1e-9)
    assert second == pytest.approx(-4.0 + 6 * 1.1 / 0.45 - 4 * 0.36 / 0.45 + 0.2, abs=1e-9)
    assert result["midpoint_mv"] == pytest.approx((first + second) / 2)
    assert result["dfe"] == [5, 6] and result["fine"] == [2, -4] and result["trim"] == 18
    with pytest.raises(ValueError):
        slices.placement_deck(session, 1, {(18, 5, 0, 2): -12.0, (18, 5, 0, 3): -11.0}, "first1")


def test_trained_decks_with_and_without_the_fine_rows(monkeypatch):
    fake_decks(monkeypatch)
    ideal = IdealSlice()
    trims, dfe, fines = [18, 16, 17, 18], (5, 6), [(2, -4), (0, 0), (-3, 1), (15, -15)]
    truths = [fine_truth(ideal, trim) | placed_truth(ideal, trim, dfe, fine) for trim, fine in zip(trims, fines)]
    table = {"converters": [converter_entry()] * 4}
    session = DeckSession(truths)
    fine, first = slices.trained_decks(session, table, trims, list(dfe), [list(pair) for pair in fines])
    assert [name for _, name, _ in session.decks] == ["fine0", "fine1", "fine2", "fine3",
                                                      "first0", "first1", "first2", "first3"]
    assert [result["trim"] for result in fine] == trims
    assert first[3]["fine"] == [15, -15]
    assert first[2]["placed_mv"][1] == pytest.approx(ideal.threshold_mv(1, 17, 6, 1), abs=1e-9)
    session = DeckSession(truths)
    fine, first = slices.trained_decks(session, table, trims, list(dfe), [list(pair) for pair in fines], False)
    assert fine is None and [name for _, name, _ in session.decks] == ["first0", "first1", "first2", "first3"]
    # a slice whose trained trim has no threshold gives nothing
    broken = converter_entry()
    broken["branches"][0]["threshold_mv"][16] = None
    table = {"converters": [converter_entry(), broken, converter_entry(), converter_entry()]}
    fine, first = slices.trained_decks(DeckSession(truths), table, trims, list(dfe), [list(f) for f in fines])
    assert fine[1] is None and first[1] is None and first[0] is not None


def fine_result(steps=(0.8, 0.9), ranges=(13.0, 12.5), reversals=(0, 0)):
    return {"trim": 17, "retried_cases": 0,
            "branches": [{"max_step_mv": steps[branch], "range_mv": ranges[branch], "reversals": reversals[branch],
                          "fine_thresholds_mv": []} for branch in (0, 1)]}


def placement_result(midpoint, fine=(1, -2)):
    return {"trim": 17, "dfe": [5, 5], "fine": list(fine), "placed_mv": [midpoint - 12.0, midpoint + 12.0],
            "midpoint_mv": midpoint, "retried_cases": 0}


def test_fine_worst_in_either_order():
    plain = fine_result()
    rough = fine_result(steps=(0.8, 1.3), ranges=(11.0, 13.0), reversals=(0, 1))
    for order in ([plain, rough, plain, plain], [plain, plain, plain, rough]):
        figures = slices.fine_worst(order)
        assert figures["fine_max_step_mv"] == pytest.approx(1.3)
        assert figures["fine_min_range_mv"] == pytest.approx(11.0)
        assert figures["fine_reversals"] == 1
        assert figures[f"fine_max_step_mv_{order.index(rough)}_1"] == pytest.approx(1.3)
    figures = slices.fine_worst([plain, None, plain, plain])
    assert "fine_max_step_mv" not in figures and figures["fine_range_mv_2_1"] == pytest.approx(12.5)
    gapped = fine_result(steps=(float("nan"), 0.9))
    figures = slices.fine_worst([plain, gapped, plain, plain])
    assert "fine_max_step_mv" not in figures and "fine_max_step_mv_1_0" not in figures
    assert figures["fine_max_step_mv_1_1"] == pytest.approx(0.9)


def test_placement_worst_in_either_order():
    plain, off = placement_result(0.2), placement_result(-0.7)
    for order in ([plain, off, plain, plain], [plain, plain, plain, off]):
        figures, placed = slices.placement_worst(order)
        assert figures["dfe_skew_mv"] == pytest.approx(0.7)
        assert figures[f"dfe_skew_mv_{order.index(off)}"] == pytest.approx(-0.7)
        assert placed["thresholds_mv"][order.index(off)] == pytest.approx([-12.7, 11.3])
        assert placed["dfe"] == [5, 5] and placed["trims"] == [17] * 4 and placed["fine"][0] == [1, -2]
    figures, _ = slices.placement_worst([placement_result(0.3), placement_result(-0.6), placement_result(0.1),
                                         placement_result(0.45)], "_first")
    assert figures["dfe_skew_first_mv"] == pytest.approx(0.6) and "dfe_skew_mv" not in figures
    assert figures["dfe_skew_first_mv_1"] == pytest.approx(-0.6)
    assert figures["placed_first_mv_3_1"] == pytest.approx(12.45)
    json.loads(json.dumps(placed, allow_nan=False))


def test_placement_worst_without_a_slice_or_a_value_leaves_the_worst_out():
    figures, placed = slices.placement_worst([placement_result(0.2), None, placement_result(0.1),
                                              placement_result(0.3)])
    assert placed is None and "dfe_skew_mv" not in figures and figures["dfe_skew_mv_2"] == pytest.approx(0.1)
    gapped = placement_result(0.2)
    gapped["placed_mv"][1] = float("nan")
    gapped["midpoint_mv"] = float("nan")
    figures, placed = slices.placement_worst([placement_result(0.2), gapped, placement_result(0.1),
                                              placement_result(0.3)])
    assert placed is None and "dfe_skew_mv" not in figures and "dfe_skew_mv_1" not in figures
    assert figures["placed_mv_1_0"] == pytest.approx(-11.8) and "placed_mv_1_1" not in figures


# moves from the placed thresholds

def line(step, at_zero=0.0):
    return [at_zero + step * value for value in slices.FINE_VALUES]


def test_fine_step_about_the_trained_value():
    thresholds = line(0.7)
    # values 3 to 5 step 1.0 mV: the window about 2 takes them, the one about -6 does not
    for value in (3, 4, 5):
        thresholds[FINE + value] += 0.3 * (value - 2)
    assert slices.fine_step_mv(thresholds, -6) == pytest.approx(0.7)
    assert slices.fine_step_mv(thresholds, 2) > 0.8
    # near the end the window stays inside the range: 9..15 about 14
    assert slices.fine_step_mv(line(0.6), 14) == pytest.approx(0.6)
    assert slices.fine_step_mv(line(0.6), -15) == pytest.approx(0.6)
    gapped = line(0.9)
    gapped[FINE + 1] = float("nan")
    assert slices.fine_step_mv(gapped, 0) == pytest.approx(0.9)


def test_fine_step_refuses_a_falling_trim_too_few_values_and_a_short_list():
    with pytest.raises(MeasurementError, match="-0.5"):
        slices.fine_step_mv(line(-0.5), 0)
    empty = [float("nan")] * 31
    empty[FINE] = 0.0
    with pytest.raises(MeasurementError, match="fewer than two"):
        slices.fine_step_mv(empty, 0)
    with pytest.raises(MeasurementError):
        slices.fine_step_mv(line(0.7)[:-1], 0)


def test_corrected_move_with_unequal_steps_in_both_orders():
    # branch 0 1.49 mV above its target, branch 1 0.31 mV above its own
    placed, targets = (-12.1, 13.9), (-13.59, 13.59)
    for steps, wanted in (((0.6, 1.2), (-2, 0)), ((1.2, 0.6), (-1, -1))):
        found = [slices.corrected_move(placed[branch], targets[branch], steps[branch], trained=1, move=2)
                 for branch in (0, 1)]
        assert [item["steps"] for item in found] == list(wanted)
        assert [item["move"] for item in found] == [2 + step for step in wanted]
        assert [item["fine"] for item in found] == [3 + step for step in wanted]
        assert not any(item["saturated"] for item in found)
        assert found[0]["expected_mv"] == pytest.approx(-12.1 + wanted[0] * steps[0])
    # a threshold below its target moves up
    assert slices.corrected_move(-14.5, -13.6, 0.6, trained=-2, move=-3)["move"] == -3 + 2


def test_corrected_move_saturates_as_the_sequencer_does():
    up = slices.corrected_move(10.0, 12.0, 0.7, trained=13, move=1)
    assert (up["steps"], up["move"], up["fine"], up["saturated"]) == (3, 4, 15, True)
    assert up["expected_mv"] == pytest.approx(10.7)
    # a first move that saturated is counted from the fine value it left: 15, not 18
    back = slices.corrected_move(-11.0, -11.7, 0.7, trained=10, move=8)
    assert (back["move"], back["fine"], back["saturated"]) == (4, 14, False)
    down = slices.corrected_move(-12.0, -13.4, 0.7, trained=-14, move=-5)
    assert (down["move"], down["fine"], down["saturated"]) == (-3, -15, True)
    # the sum stays inside the move register, -32..31
    wide = slices.corrected_move(0.0, 20.0, 0.5, trained=-15, move=31)
    assert (wide["move"], wide["fine"], wide["saturated"]) == (31, 15, True)
    with pytest.raises(MeasurementError):
        slices.corrected_move(float("nan"), -13.0, 0.7, trained=0, move=0)


def test_corrected_moves_take_each_branch_own_step():
    placements = [placement_result(0.0, fine=(3, 1))] * 4
    placements[2] = dict(placement_result(0.0, fine=(3, 1)), placed_mv=[-12.1, 13.9])
    targets = [[-12.0, 12.0]] * 2 + [[-13.59, 13.59]] + [[-12.0, 12.0]]
    trained, moves = [[1, 0]] * 4, [[2, 1]] * 4
    for steps, wanted in (((0.6, 1.2), [2 - 2, 1 + 0]), ((1.2, 0.6), [2 - 1, 1 - 1])):
        thresholds = [[line(steps[0]), line(steps[1])]] * 4
        rows = slices.corrected_moves(placements, targets, thresholds, trained, moves)
        assert [item["move"] for item in rows[2]] == wanted
        assert [item["move"] for item in rows[0]] == [2, 1]
        assert rows[2][1]["step_mv"] == pytest.approx(steps[1])
    # a placement measured at other fine values than the training's is refused
    with pytest.raises(MeasurementError, match="slice 1 branch 0"):
        slices.corrected_moves(placements, targets, [[line(0.6), line(0.6)]] * 4, trained, [[2, 1], [3, 1], [2, 1],
                                                                                         [2, 1]])


def test_final_decks_aim_at_the_expected_thresholds(monkeypatch):
    fake_decks(monkeypatch)
    first = [dict(placement_result(0.0, fine=(3, 1)), trim=trim) for trim in (18, 16, 17, 18)]
    rows = [[{"fine": 5, "expected_mv": -13.1}, {"fine": 0, "expected_mv": 13.4}]] * 4
    assert slices.final_estimates(first[1], rows[1]) == {(16, 5, 0, 5): -13.1, (16, 5, 1, 0): 13.4}
    truths = [{(trim, 5, 0, 5): -13.3, (trim, 5, 1, 0): 13.2} for trim in (18, 16, 17, 18)]
    session = DeckSession(truths)
    results = slices.final_decks(session, first, rows)
    assert [name for _, name, _ in session.decks] == ["placed0", "placed1", "placed2", "placed3"]
    assert session.steps == [slices.PLACEMENT_STEPS] * 4
    assert results[3]["placed_mv"] == pytest.approx([-13.3, 13.2], abs=1e-9)
    assert results[3]["midpoint_mv"] == pytest.approx(-0.05, abs=1e-9)
