import pathlib

import numpy as np
import pytest

import short
from characterise import MeasurementError
from maywake import waveform

CASES = pathlib.Path(__file__).resolve().parent / "cases"
START = short.TRACK_STEP_AT


def first_order(time, source, tau):
    """Exact response of a single pole to a piecewise-linear source."""
    held = np.empty_like(source)
    held[0] = source[0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        slope = (source[index] - source[index - 1]) / step
        decay = np.exp(-step / tau)
        held[index] = source[index] - slope * tau + (held[index - 1] - source[index - 1] + slope * tau) * decay
    return held


def stepped(tau, level=0.35, edge=20e-12, height=0.02, stop=START + short.TRACK_WINDOW):
    time = np.arange(0.0, stop, 0.1e-12)
    source = level - height / 2 + height * np.clip((time - START) / edge, 0.0, 1.0)
    return time, source, first_order(time, source, tau)


def test_time_constant_known_answer():
    time, source, held = stepped(8e-12)
    assert short.time_constant(time, source, held, START) == pytest.approx(8e-12, rel=2e-3)


def test_time_constant_does_not_depend_on_edge_or_level():
    time, source, held = stepped(5e-12, level=0.45, edge=60e-12)
    assert short.time_constant(time, source, held, START) == pytest.approx(5e-12, rel=2e-3)


def test_swapped_input_and_held_fail():
    time, source, held = stepped(8e-12)
    with pytest.raises(MeasurementError):
        short.time_constant(time, held, source, START)


def test_falling_step_fails():
    time, source, held = stepped(8e-12, height=-0.02)
    with pytest.raises(MeasurementError):
        short.time_constant(time, source, held, START)


def test_unsettled_held_node_fails():
    time, source, held = stepped(120e-12)
    with pytest.raises(MeasurementError, match="rose"):
        short.time_constant(time, source, held, START)


def test_held_node_away_from_input_before_step_fails():
    time, source, held = stepped(8e-12)
    with pytest.raises(MeasurementError, match="before the step"):
        short.time_constant(time, source, held + 0.005 * (time < START + 50e-12), START)


def test_step_outside_waveform_fails():
    time, source, held = stepped(8e-12, stop=START - 10e-12)
    with pytest.raises(MeasurementError):
        short.time_constant(time, source, held, START)


def level_pairs(taus):
    pairs = []
    for tau in taus:
        time, source, held = stepped(tau)
        pairs.append((source, held))
    return time, pairs


@pytest.mark.parametrize("taus, worst", [((4e-12, 8e-12, 6e-12), "mid"), ((8e-12, 4e-12, 6e-12), "low"),
                                         ((4e-12, 6e-12, 8e-12), "high")])
def test_bandwidth_is_least_of_levels_in_any_order(taus, worst):
    time, pairs = level_pairs(taus)
    figures = short.bandwidth_figures(time, pairs, START)
    assert figures["bandwidth_ghz"] == pytest.approx(1 / (2 * np.pi * 8e-12) / 1e9, rel=2e-3)
    assert figures["bandwidth_ghz"] == figures[f"bandwidth_ghz_{worst}"]
    for level, tau in zip(short.LEVELS, taus):
        assert figures[f"tau_ps_{level}"] == pytest.approx(tau * 1e12, rel=2e-3)


def test_bandwidth_needs_every_level():
    time, pairs = level_pairs((4e-12, 8e-12))
    with pytest.raises(MeasurementError):
        short.bandwidth_figures(time, pairs, START)


def test_track_step_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        short.track_step_figures(tmp_path / "track_step.txt")
    with pytest.raises(waveform.WaveformError):
        short.track_step_figures(CASES / "wrdata_garbled.txt")


def test_track_step_file_known_answer(tmp_path):
    time, pairs = level_pairs((3e-12, 5e-12, 7e-12))
    columns = []
    for source, held in pairs:
        columns += [time, source, time, held]
    np.savetxt(tmp_path / "track_step.txt", np.column_stack(columns))
    figures = short.track_step_figures(tmp_path / "track_step.txt")
    assert figures["tau_ps_high"] == pytest.approx(7.0, rel=2e-3)
    assert figures["bandwidth_ghz"] == pytest.approx(22.74, rel=2e-3)


LAUNCH = short.CURSOR_LAUNCH


def held_pulse(peak_mv, rise_ps, fall_ps, peak_at_ps=300.0, base=0.2625):
    """A held node with a triangular response to the bit, peak_at_ps after the launch."""
    time = np.arange(0.0, LAUNCH + short.CURSOR_AFTER + 50e-12, 0.5e-12)
    offset = (time - LAUNCH) * 1e12 - peak_at_ps
    shape = np.where(offset < 0, 1 + offset / rise_ps, 1 - offset / fall_ps)
    return time, base + peak_mv * 1e-3 * np.clip(shape, 0.0, None)


def test_cursor_known_answer_symmetric():
    time, held = held_pulse(80.0, 100.0, 100.0)
    figures = short.cursor_figures(time, held, LAUNCH)
    assert figures["centre_ps"] == pytest.approx(300.0, abs=0.3)
    assert figures["h0_mv"] == pytest.approx(40.0, abs=0.05)


def test_cursor_is_taken_at_the_centre_not_the_peak():
    # half height at 250 and 400 ps: centre 325 ps, where the response is 70 mV
    time, held = held_pulse(80.0, 100.0, 200.0)
    figures = short.cursor_figures(time, held, LAUNCH)
    assert figures["centre_ps"] == pytest.approx(325.0, abs=0.3)
    assert figures["h0_mv"] == pytest.approx(35.0, abs=0.1)
    assert figures["peak_mv"] == pytest.approx(40.0, abs=0.05)


def test_cursor_baseline_is_removed():
    time, held = held_pulse(80.0, 100.0, 100.0, base=0.4375)
    assert short.cursor_figures(time, held, LAUNCH)["h0_mv"] == pytest.approx(40.0, abs=0.05)


def test_inverted_or_missing_pulse_fails():
    time, held = held_pulse(80.0, 100.0, 100.0)
    with pytest.raises(MeasurementError):
        short.cursor_figures(time, 0.7 - held, LAUNCH)
    with pytest.raises(MeasurementError):
        short.cursor_figures(time, np.full_like(time, 0.35), LAUNCH)


def test_cursor_short_waveform_fails():
    time, held = held_pulse(80.0, 100.0, 100.0)
    keep = time < LAUNCH + 0.8e-9
    with pytest.raises(MeasurementError):
        short.cursor_figures(time[keep], held[keep], LAUNCH)


def test_pulse_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        short.pulse_file_figures(tmp_path / "pulse.txt")
    with pytest.raises(waveform.WaveformError):
        short.pulse_file_figures(CASES / "wrdata_garbled.txt")
