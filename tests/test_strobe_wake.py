import pathlib

import numpy as np
import pytest

import strobe_wake
from maywake import UI

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "strobe_wake"


def test_settle_count_of_the_registers():
    assert strobe_wake.settle_cycles() == 16
    assert strobe_wake.settle_cycles(CASES / "regs_settle_24.sv") == 24


def test_settle_count_missing_fails():
    with pytest.raises(strobe_wake.WakeError):
        strobe_wake.settle_cycles(CASES / "regs_no_settle.sv")
    with pytest.raises(OSError):
        strobe_wake.settle_cycles(CASES / "absent.sv")


def exponential_wake(sign=-1.0, tau=0.3e-9, asleep=1e-6, awake=200e-6):
    """Supply current that steps at en = 1 ns from asleep towards awake with time constant tau."""
    time = np.arange(0.0, 10e-9, 1e-12)
    current = np.where(time < 1e-9, asleep, awake - (awake - asleep) * np.exp(-(time - 1e-9) / tau))
    return time, sign * current


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_startup_known_answer(sign):
    time, current = exponential_wake(sign)
    # within 2 % of 200 uA once 199 uA x exp(-t / 0.3 ns) falls to 4 uA: 0.3 ns x ln(49.75)
    expected = 0.3e-9 * np.log(199.0 / 4.0)
    assert strobe_wake.startup_time(time, current, 1e-9, 9e-9) == pytest.approx(expected, abs=5e-12)
    slower = strobe_wake.startup_time(*exponential_wake(sign, tau=0.6e-9), 1e-9, 9e-9)
    assert slower == pytest.approx(2 * expected, abs=10e-12)


def test_startup_that_never_wakes_fails():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(strobe_wake.WakeError):
        strobe_wake.startup_time(time, np.full_like(time, -150e-6), 1e-9, 9e-9)


def test_startup_short_waveform_fails():
    time, current = exponential_wake()
    with pytest.raises(strobe_wake.WakeError):
        strobe_wake.startup_time(time[:5000], current[:5000], 1e-9, 9e-9)


def square(time, first_rise, period, high):
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < high), 0.7, 0.0)


def test_boundary_known_answer():
    time = np.arange(0.0, 6e-9, 0.25e-12)
    data = 2e-9
    # ck1g rises 3.3 UI and falls 11.3 UI after the first bit; ph0 rises 1.2 UI after it
    ck1g = square(time, data + 3.3 * UI - 16 * UI, 16 * UI, 8 * UI)
    ph0 = square(time, data + 1.2 * UI - 4 * UI, 4 * UI, 2 * UI)
    ck, ph = strobe_wake.boundary(time, ck1g, ph0, data, 0.35)
    assert ck / UI == pytest.approx(3.3, abs=0.01)
    assert ph / UI == pytest.approx(1.2, abs=0.01)


def test_boundary_without_ck1g_fails():
    time = np.arange(0.0, 6e-9, 0.25e-12)
    ph0 = square(time, 0.5e-9, 4 * UI, 2 * UI)
    with pytest.raises(strobe_wake.WakeError):
        strobe_wake.boundary(time, np.zeros_like(time), ph0, 2e-9, 0.35)


def test_boundary_changes():
    first = (3.3 * UI, 1.2 * UI)
    same = (3.3 * UI + 0.4e-12, 1.2 * UI - 0.3e-12)
    cycle_later = (5.3 * UI, 3.2 * UI)
    assert strobe_wake.boundary_changes([first, same]) == 0
    assert strobe_wake.boundary_changes([first, cycle_later]) == 1
    assert strobe_wake.boundary_changes([cycle_later, first]) == 1
    assert strobe_wake.boundary_changes([first, same, cycle_later]) == 1
    # a ck1g edge just before the period wrap is the same boundary as one just after it
    assert strobe_wake.boundary_changes([(15.98 * UI, 1.2 * UI), (0.01 * UI, 1.2 * UI)]) == 0
    # ph0 moved by one strobe cycle with ck1g in place is a change
    assert strobe_wake.boundary_changes([first, (3.3 * UI, 3.2 * UI)]) == 1


def test_boundary_changes_needs_two_wakes():
    with pytest.raises(strobe_wake.WakeError):
        strobe_wake.boundary_changes([(3.3 * UI, 1.2 * UI)])


def result(startup, boundary=(3.3 * UI, 1.2 * UI)):
    return {"startup": startup, "boundary": boundary}


@pytest.mark.parametrize("order", [(1.2e-9, 0.3e-9), (0.3e-9, 1.2e-9)])
def test_summary_takes_the_longest_startup(order):
    outcome = {0: [result(order[0]), result(0.1e-9)], 63: [result(order[1]), result(0.2e-9, (5.3 * UI, 3.2 * UI))]}
    figures = strobe_wake.summary(16, outcome, 0.05e-9)
    assert figures["startup_ns"] == pytest.approx(1.2)
    assert figures["settle_margin_ns"] == pytest.approx(32.0 - 1.2)
    assert figures["boundary_changes"] == 1
    assert figures["wakes"] == 4
    assert strobe_wake.summary(16, outcome, 2.5e-9)["settle_margin_ns"] == pytest.approx(29.5)


@pytest.mark.parametrize("cycles", [1, 16])
def test_schedule_opens_the_gate_in_the_static_preamble(cycles):
    schedule = strobe_wake.wake_schedule(cycles)
    assert len(schedule) == 2
    phases = []
    for wake in schedule:
        assert wake["gate"] - wake["en"] == pytest.approx(cycles * 2e-9)
        # en, the gate, its closing and sleep all fall on edges of the 2 ns clk
        for key in ("gate", "sleep"):
            assert (wake[key] - wake["en"]) / 2e-9 == pytest.approx(round((wake[key] - wake["en"]) / 2e-9), abs=1e-6)
        assert wake["preamble"] < wake["gate"] < wake["toggle"]
        assert wake["data"] - wake["toggle"] == pytest.approx(8 * 2 * UI)
        assert wake["sleep"] > wake["release"]
        phases.append(wake["gate"] - wake["preamble"])
    assert phases[0] != pytest.approx(phases[1], abs=50e-12)
    assert schedule[1]["en"] > schedule[0]["sleep"]


def test_strobe_legs_toggle_from_the_preamble_on():
    schedule = strobe_wake.wake_schedule(1)
    points = strobe_wake.leg_pwl(schedule, True)
    times = [point[0] for point in points]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    time = np.arange(0.0, schedule[0]["release"], 0.5e-12)
    leg = np.interp(time, times, [point[1] for point in points])
    wake = schedule[0]
    assert np.all(leg[(time > wake["preamble"] + 30e-12) & (time < wake["toggle"])] == 0.0)
    rising = time[1:][(leg[:-1] <= 0.35) & (leg[1:] > 0.35)]
    rising = rising[rising > wake["toggle"]]
    assert rising[0] - wake["toggle"] == pytest.approx(10e-12, abs=1e-12)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, 2 * UI), abs=1e-12)


def test_breakpoints_cover_the_windows_only():
    points = strobe_wake.breakpoints([(0.0, 0.3e-9), (1e-9, 1.1e-9)])
    times = np.array([point[0] for point in points])
    assert np.count_nonzero(times < 0.31e-9) == 152
    assert np.count_nonzero((times > 0.31e-9) & (times < 0.99e-9)) == 0
    assert np.count_nonzero(times >= 1e-9) == 52
    with pytest.raises(strobe_wake.WakeError):
        strobe_wake.breakpoints([(0.0, 0.3e-9), (0.2e-9, 0.4e-9)])
