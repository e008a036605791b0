import json

import numpy as np
import pytest

import pulse
from characterise import MeasurementError, picoseconds
from maywake import UI

STARTS = pulse.PULSE_STARTS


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
    table = pulse.pulse_table(time, held, STARTS)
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
    table = pulse.pulse_table(time, held, STARTS)
    assert at_offset(table, "aggressor1_mv", 300.0) == pytest.approx(-2.0, abs=1e-6)
    assert at_offset(table, "aggressor2_mv", 300.0) == pytest.approx(4.0, abs=1e-6)


def test_pulse_table_baseline_is_removed():
    time, held = synthetic_held(80.0, 4.0, -2.0)
    table = pulse.pulse_table(time, held + 0.1, STARTS)
    assert at_offset(table, "victim_mv", 300.0) == pytest.approx(80.0, abs=1e-6)


def test_pulse_table_without_pulse_or_short_waveform_fails():
    time, held = synthetic_held(5.0, 4.0, -2.0)
    with pytest.raises(MeasurementError):
        pulse.pulse_table(time, held, STARTS)
    time, held = synthetic_held(80.0, 4.0, -2.0)
    short = time < 8.0e-9
    with pytest.raises(MeasurementError):
        pulse.pulse_table(time[short], held[short], STARTS)


def test_pulse_table_read_earlier_by_the_aperture():
    time, held = synthetic_held(80.0, 4.0, -2.0)
    table = pulse.pulse_table(time, held, STARTS, aperture=10e-12)
    # the switch stops tracking 10 ps early, so the table's 310 ps holds the tracked 300 ps
    assert at_offset(table, "victim_mv", 310.0) == pytest.approx(80.0, abs=1e-6)
    assert at_offset(table, "victim_mv", 300.0) == pytest.approx(72.0, abs=1e-6)
    assert table["aperture_shift_ps"] == pytest.approx(10.0)


def switched_deck(aperture, gain, ui=UI):
    """Tracked node with smooth pulses at the deck's launches, and four phases whose held
    nodes keep a pedestal plus gain times the tracked node aperture before each falling edge."""
    time = np.arange(0.0, pulse.PULSE_FIT_STOP, 0.5e-12)
    tracked = np.full_like(time, 0.35)
    launches = [(start, {"v": 60.0, "a1": 8.0, "a2": -5.0}[line]) for line, start in STARTS.items()]
    launches += [(at + fraction * ui, 60.0) for at, fraction in pulse.PULSE_FIT_LAUNCHES]
    for start, height in launches:
        tracked += height * 1e-3 * np.exp(-(((time - start - 300e-12) / 40e-12) ** 2))
    phases, helds = [], []
    for k in range(4):
        start = pulse.PULSE_PHASES_FROM + k * ui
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
        fit = pulse.aperture_fit(time, tracked, pulse.switched_samples(time, phases[k], helds[k], 0.35))
        assert fit["aperture_ps"] == pytest.approx(aperture * 1e12, abs=0.06)
        assert fit["gain"] == pytest.approx(gain, rel=0.005)
        assert fit["rms_mv"] < 0.1


def test_switched_samples_are_read_after_each_falling_edge():
    time, tracked, phases, helds = switched_deck(0.0, 1.0)
    falls, values = pulse.switched_samples(time, phases[1], helds[1], 0.35)
    assert falls[0] > pulse.PULSE_FIT_FROM
    assert np.diff(falls) == pytest.approx(4 * UI, abs=1e-15)
    periods = (falls[0] - pulse.PULSE_PHASES_FROM - UI - 2 * UI) / (4 * UI)
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert values == pytest.approx(0.1 + np.interp(falls, time, tracked), abs=1e-9)


def test_aperture_fit_without_samples_or_pulse_fails():
    time, tracked, phases, helds = switched_deck(1.3e-12, 1.07)
    falls, values = pulse.switched_samples(time, phases[0], helds[0], 0.35)
    with pytest.raises(MeasurementError):
        pulse.aperture_fit(time, tracked, (falls[:5], values[:5]))
    with pytest.raises(MeasurementError):
        pulse.aperture_fit(time, tracked, (falls, values * np.nan))
    # beyond the search's 6 ps
    late = pulse.switched_samples(time, phases[0], switched_deck(9e-12, 1.07)[3][0], 0.35)
    with pytest.raises(MeasurementError, match="do not follow"):
        pulse.aperture_fit(time, tracked, late)


def test_fit_bits_ride_on_the_victim_source():
    text = pulse.pulse_stimulus()
    assert "vsrc_v src_v fit_v pwl(" in text
    assert "vsrc_a1 src_a1 0 pwl(" in text
    assert "vfit fit_v 0 pwl(" in text
    assert f".csparam tstop={pulse.PULSE_FIT_STOP:.6e}" in text
    fit = text[text.index("vfit"):].split(".csparam")[0]
    words = fit.replace("\n+ ", " ").replace("pwl(", " ").replace(")", " ").split()[3:]
    times = [float(word) for word in words[::2]]
    assert times == sorted(times)
    assert f"{8.5e-9 + 0.25 * UI:.6e}" in fit


def test_pulse_phases_are_one_ui_apart():
    text = pulse.pulse_phase_sources()
    assert text.count("pulse(") == 8
    assert "vph0 phsrc0 0 pulse(0 {vdd} 200p" in text
    assert f"vph1 phsrc1 0 pulse(0 {{vdd}} {picoseconds(200e-12 + UI)}" in text
    assert "vphb3 phbsrc3 0 pulse({vdd} 0" in text
