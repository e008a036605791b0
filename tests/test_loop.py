import pathlib

import numpy as np
import pytest

import loop
from characterise import MeasurementError
from maywake import UI, waveform

CASES = pathlib.Path(__file__).resolve().parent / "cases"
HIGH = 0.7
STEP = 0.25e-12
SPACING = loop.loop_spacing()
# buffered phases cross half supply this long after their sources start to move
DRIVER = 14e-12
DECIDE = 60e-12
THRESHOLDS = {"a": (-14.0, 14.0), "b": (-12.0, 16.0), "c": (-15.0, 13.0)}


class Deck:
    """Logic-level waveforms of the loop deck: each slice's en from its phase, branch
    decisions DECIDE after each evaluation starts, d the branch that the select input names
    delayed by select_delay, and q following d by dq_delay while en (delayed alike) is high."""

    def __init__(self, select_delay=20e-12, dq_delay=15e-12, cycles=loop.LOOP_CYCLES, late=loop.LATE_CYCLE, ui=UI):
        self.cycles = cycles
        self.ui = ui
        self.spacing = spacing = loop.loop_spacing(ui)
        levels, selects = loop.loop_schedule(THRESHOLDS)
        count = len(cycles)
        self.time = np.arange(0.0, loop.evaluation_start(2, count, spacing, ui) + 2 * ui, STEP)
        self.columns = {}
        times = [loop.select_change(n, spacing, n == late, ui) + DRIVER for n in range(count)]
        select = self.steps([(time, value) for time, value in zip(times, selects)], selects[0])
        self.columns["sela"] = select * HIGH
        delays = select_delay if isinstance(select_delay, dict) else dict.fromkeys(loop.TAGS, select_delay)
        for position, (tag, k) in enumerate(zip(loop.TAGS, loop.SLICES)):
            phase = self.time - DRIVER - loop.RELEASE - position * spacing
            en = np.mod(phase, 4 * ui) < 2 * ui
            en[phase < -2 * ui] = k in loop.RESET_HIGH
            self.columns[f"ph{tag}"] = en * HIGH
            self.columns[f"phb{tag}"] = (1 - en) * HIGH
            decisions = []
            for branch in range(2):
                events = [(loop.evaluation_start(position, n, spacing, ui) + DRIVER + DECIDE,
                           int(level > THRESHOLDS[tag][branch])) for n, level in enumerate(levels[tag][1:])]
                decisions.append(self.steps(events, 0))
                self.columns[f"b{branch}{tag}"] = decisions[-1] * HIGH
            shift = int(round(delays[tag] / STEP))
            chosen = np.where(select > 0.5, decisions[1], decisions[0])
            d = np.concatenate([np.full(shift, chosen[0]), chosen[:len(chosen) - shift]])
            self.columns[f"d{tag}"] = d * HIGH
            shift = int(round(dq_delay / STEP))
            q = np.zeros_like(d)
            for index in range(shift, len(d)):
                q[index] = d[index - shift] if en[index - shift] else q[index - 1]
            self.columns[f"q{tag}"] = q * HIGH
            for branch in range(2):
                self.columns[f"dh{tag}_{branch}"] = np.zeros_like(self.time)
                self.columns[f"dl{tag}_{branch}"] = np.zeros_like(self.time)
            select = q

    def steps(self, events, first):
        values = np.full(len(self.time), float(first))
        for moment, value in events:
            values[self.time >= moment] = value
        return values

    def figures(self):
        return loop.loop_figures(self.time, self.columns, HIGH / 2, self.spacing, cycles=self.cycles, ui=self.ui)


def test_slack_of_a_known_deck():
    # Ripple cycles: slice a's select input moves 30 ps after the latch before it opens, so
    # its d follows 20 ps later, 2 ps after its own latch has opened, and q_a 15 ps after
    # that; d_b follows 20 ps later still, and slice b's latch closes one spacing and 2 UI
    # after slice a's opened: 2 UI + spacing - 2 - 15 - 20 - 15 (the d-to-q delay as set-up).
    # Slice c's d moves 20 ps after q_b, which follows slice b's own opening by 15 ps.
    figures = Deck().figures()
    assert figures["dfe_loop_setup_ps"] == pytest.approx(15.0, abs=0.3)
    assert figures["dfe_loop_slack_ps_b"] == pytest.approx((2 * UI + SPACING) * 1e12 - 52.0, abs=0.5)
    assert figures["dfe_loop_slack_ps_c"] == pytest.approx((2 * UI + SPACING) * 1e12 - 50.0, abs=0.5)
    assert figures["dfe_loop_slack_ps"] == figures["dfe_loop_slack_ps_b"]
    # ten cycles less the late one; in slice c's first, q_b keeps the value it held
    assert figures["dfe_loop_cases_b"] == 9
    assert figures["dfe_loop_cases_c"] == 8


def test_slack_at_18g():
    ui = 1.0 / 18e9
    assert loop.loop_spacing(ui) * 1e12 == pytest.approx(41.01, abs=0.01)
    spacing = loop.loop_spacing(ui)
    figures = Deck(ui=ui).figures()
    # d_a moves 30 + 20 ps after the latch before opened, one spacing before slice a's latch
    late = loop.SELECT_DELAY + 20e-12 - spacing
    assert late * 1e12 == pytest.approx(8.99, abs=0.01)
    assert figures["dfe_loop_slack_ps_b"] == pytest.approx((2 * ui + spacing - late - 50e-12) * 1e12, abs=0.5)
    assert figures["dfe_loop_slack_ps"] < Deck().figures()["dfe_loop_slack_ps"] - 15.0


def test_slowest_select_is_the_worst_either_way():
    slow_b = Deck(select_delay={"a": 20e-12, "b": 35e-12, "c": 20e-12}).figures()
    slow_c = Deck(select_delay={"a": 20e-12, "b": 20e-12, "c": 45e-12}).figures()
    assert slow_b["dfe_loop_slack_ps"] == pytest.approx(slow_b["dfe_loop_slack_ps_b"])
    assert slow_c["dfe_loop_slack_ps"] == pytest.approx(slow_c["dfe_loop_slack_ps_c"])
    assert slow_b["dfe_loop_slack_ps_b"] == pytest.approx((2 * UI + SPACING) * 1e12 - 67.0, abs=0.5)
    assert slow_c["dfe_loop_slack_ps_c"] == pytest.approx((2 * UI + SPACING) * 1e12 - 75.0, abs=0.5)


def test_late_cycle_gives_the_d_to_q_delay():
    deck = Deck(dq_delay=22e-12)
    delays = loop.dq_delays(deck.time, deck.columns, HIGH / 2, "a")
    assert max(delays) == pytest.approx(22e-12, abs=0.3e-12)
    assert deck.figures()["dfe_loop_setup_ps"] == pytest.approx(22.0, abs=0.3)


def test_q_that_moves_while_en_is_low_fails():
    deck = Deck()
    _, falls = loop.enable_edges(deck.time, deck.columns, HIGH / 2, "b")
    window = (deck.time > falls[4] + 30e-12) & (deck.time < falls[4] + 38e-12)
    deck.columns["qb"][window] = HIGH - deck.columns["qb"][window]
    assert loop.latch_violations(deck.time, deck.columns, HIGH / 2)[0][0] == "b"
    with pytest.raises(MeasurementError, match="while its en is low"):
        deck.figures()


def test_q_settling_just_after_en_falls_is_kept():
    deck = Deck()
    _, falls = loop.enable_edges(deck.time, deck.columns, HIGH / 2, "c")
    q = deck.columns["qc"]
    window = (deck.time > falls[5] - 10e-12) & (deck.time < falls[5] + 3e-12)
    q[window] = HIGH - q[window]
    assert loop.latch_violations(deck.time, deck.columns, HIGH / 2) == []


def test_d_after_the_closing_gives_a_negative_slack():
    time = np.arange(0.0, 1.2e-9, STEP)
    en = (np.mod(time, 250e-12) >= 125e-12) * HIGH
    q_a = np.zeros_like(time)
    for moment, value in ((400e-12, 1), (650e-12, 0), (900e-12, 1)):
        q_a[time >= moment] = value * HIGH
    d_b = np.zeros_like(time)
    for moment, value in ((420e-12, 0), (760e-12, 1), (920e-12, 0)):
        d_b[time >= moment] = value * HIGH
    d_b[time < 420e-12] = HIGH
    columns = {"phb": en, "qa": q_a, "db": d_b, "b0b": np.full_like(time, HIGH), "b1b": np.zeros_like(time)}
    cases = loop.select_cases(time, columns, HIGH / 2, "b", "a", 15e-12, start=0.0)
    assert [round(closing * 1e12) for closing, _ in cases] == [500, 750, 1000]
    assert [slack * 1e12 for _, slack in cases] == pytest.approx([65.0, -25.0, 65.0], abs=0.3)
    # the late case left out
    cases = loop.select_cases(time, columns, HIGH / 2, "b", "a", 15e-12, excluded=[740e-12], start=0.0)
    assert [round(closing * 1e12) for closing, _ in cases] == [500, 1000]


def test_d_that_never_takes_the_selected_branch_fails():
    time = np.arange(0.0, 1.2e-9, STEP)
    en = (np.mod(time, 250e-12) >= 125e-12) * HIGH
    q_a = np.where(time >= 400e-12, HIGH, 0.0)
    columns = {"phb": en, "qa": q_a, "db": np.full_like(time, HIGH), "b0b": np.full_like(time, HIGH),
               "b1b": np.zeros_like(time)}
    with pytest.raises(MeasurementError, match="never took"):
        loop.select_cases(time, columns, HIGH / 2, "b", "a", 15e-12, start=0.0)


def test_small_decision_of_the_wrong_sign_fails():
    deck = Deck()
    cycles = list(loop.LOOP_CYCLES)
    cycles[1] = (0, ("t0", loop.SMALL_MV))
    with pytest.raises(MeasurementError, match="cycle 1"):
        loop.small_decisions(deck.time, deck.columns, HIGH / 2, cycles, SPACING)


def test_deck_without_a_transparent_d_move_fails():
    deck = Deck()
    deck.columns["da"] = deck.columns["db"] = deck.columns["dc"] = np.zeros_like(deck.time)
    with pytest.raises(MeasurementError):
        deck.figures()


def test_crossing_known_answers():
    def gaps(threshold, levels, gain=0.5e-12):
        return [gain * (level - threshold) for level in levels]

    levels = [10.0 + offset for offset in loop.CENTRE_OFFSETS_MV]
    assert loop.crossing_mv(levels, gaps(10.7, levels)) == (pytest.approx(10.7, abs=1e-9), None)
    assert loop.crossing_mv(levels, gaps(7.4, levels, gain=2e-12)) == (pytest.approx(7.4, abs=1e-9), None)
    # levels about an estimate that is no round number still lie close enough to read
    levels = [-14.907478975184647 + offset for offset in loop.CENTRE_OFFSETS_MV]
    assert loop.crossing_mv(levels, gaps(-10.27, levels)) == (pytest.approx(-10.27, abs=1e-9), None)
    levels = [10.0 + offset for offset in loop.CENTRE_OFFSETS_MV]
    # beyond the levels: no threshold, and a centre where a line through the nearest gaps points
    value, centre = loop.crossing_mv(levels, gaps(17.0, levels))
    assert np.isnan(value) and centre == pytest.approx(17.0, abs=1e-9)
    value, centre = loop.crossing_mv(levels, gaps(2.5, levels))
    assert np.isnan(value) and centre == pytest.approx(2.5, abs=1e-9)
    # two levels further apart than BRACKET_MV do not give the threshold
    value, centre = loop.crossing_mv([0.0, 4.0], gaps(1.0, [0.0, 4.0]))
    assert np.isnan(value) and centre == pytest.approx(1.0, abs=1e-9)
    value, centre = loop.crossing_mv([0.0, 10.0], gaps(4.0, [0.0, 10.0]))
    assert np.isnan(value) and centre == pytest.approx(4.0, abs=1e-9)


def test_crossing_of_garbled_gaps_fails():
    levels = [10.0 + offset for offset in loop.CENTRE_OFFSETS_MV]
    with pytest.raises(MeasurementError):
        loop.crossing_mv(levels, [1e-12, -1e-12, 2e-12, 3e-12])
    with pytest.raises(MeasurementError):
        loop.crossing_mv(levels, [np.nan, np.nan, np.nan, 1e-12])
    with pytest.raises(MeasurementError):
        loop.crossing_mv(levels, [-2e-12, -1e-12, 1e-12, -3e-12])


def test_schedule_from_thresholds():
    levels, selects = loop.loop_schedule(THRESHOLDS)
    assert selects == [0, 0, 1, 1, 0, 1, 0, 1, 0, 1]
    assert levels["a"][1:5] == pytest.approx([-14 + 7.03, -14 - 7.03, 14 + 7.03, 14 - 7.03])
    assert levels["a"][5] == pytest.approx(0.0)
    assert levels["b"] == pytest.approx([2.0] * 11)
    assert levels["c"] == pytest.approx([-1.0] * 11)


CODES = {"trim": [3, 9, 17, 30], "dfe": [2, 6], "fine": [[0, 0], [-3, 5], [0, 15], [-15, 1]]}


def test_stimulus_carries_phases_levels_and_codes():
    levels, selects = loop.loop_schedule(THRESHOLDS)
    text = loop.stimulus(CODES, levels, selects, (loop.LATE_CYCLE,), SPACING, 2e-12)
    lines = text.splitlines()
    # slice 1 starts low, slices 2 and 3 high as the divider holds them in reset
    assert "vpha pha_src 0 pulse(0 {vdd} 400p 15p 15p 110p 250p)" in lines
    assert "vphba phba_src 0 pulse({vdd} 0 400p 15p 15p 110p 250p)" in lines
    # slice b's phase first falls 2 UI before its first evaluation, one spacing after slice a's
    assert loop.evaluation_start(1, -1, SPACING) == pytest.approx(400e-12 + SPACING - 125e-12)
    assert "vphb phb_src 0 pulse({vdd} 0 322.955p 15p 15p 110p 250p)" in lines
    assert "vphbb phbb_src 0 pulse(0 {vdd} 322.955p 15p 15p 110p 250p)" in lines
    def level(net):
        found = [line for line in lines if line.startswith(f"vset_{net} {net} 0 ")]
        assert len(found) == 1, net
        return int(found[0].endswith("{vdd}"))

    # slice a is lane slice 1: trim 9, fine -3 (10011) and +5 (00101)
    assert [level(f"trima{bit}") for bit in range(4, -1, -1)] == [0, 1, 0, 0, 1]
    assert [level(f"finea_0_{bit}") for bit in range(4, -1, -1)] == [1, 0, 0, 1, 1]
    assert [level(f"finea_1_{bit}") for bit in range(4, -1, -1)] == [0, 0, 1, 0, 1]
    assert [level(f"finec_0_{bit}") for bit in range(4, -1, -1)] == [1, 1, 1, 1, 1]
    assert [level(f"dfe1_{bit}") for bit in range(2, -1, -1)] == [1, 1, 0]
    assert f".csparam tstop={loop.evaluation_start(2, 10, SPACING) + 2 * UI:.6e}" in lines


def test_select_input_moves_before_the_latch_opens_and_late_inside_it():
    normal = loop.select_change(3, SPACING)
    late = loop.select_change(3, SPACING, late=True)
    opens = loop.evaluation_start(0, 3, SPACING) + 2 * UI
    assert normal == pytest.approx(opens - SPACING + loop.SELECT_DELAY)
    assert normal < opens < late < opens + 2 * UI
    levels, selects = loop.loop_schedule(THRESHOLDS)
    text = loop.stimulus(CODES, levels, selects, (loop.LATE_CYCLE,), SPACING, 2e-12)
    source = text.split("vsela sela_src 0 pwl(", 1)[1].split(")", 1)[0]
    words = [word for word in source.split() if word != "+"]
    changes = [float(time) for time in words[::2][1::2]]
    expected = [loop.select_change(n, SPACING, n == loop.LATE_CYCLE) for n in (2, 4, 5, 6, 7, 8, 9)]
    assert changes == pytest.approx(expected, abs=1e-15)


def test_schedules_of_unequal_length_fail():
    levels, selects = loop.loop_schedule(THRESHOLDS)
    with pytest.raises(MeasurementError):
        loop.stimulus(CODES, levels, selects[:-1], (), SPACING, 2e-12)
    with pytest.raises(ValueError):
        loop.stimulus(dict(CODES, fine=[[0, 0], [0, 16], [0, 0], [0, 0]]), levels, selects, (), SPACING, 2e-12)


def test_deck_writes_the_columns_read():
    text = (pathlib.Path(loop.__file__).parent / "dfe_loop.sp").read_text()
    body = text.split("wrdata loop.txt", 1)[1].split("\n.endc")[0]
    written = [word[2:-1] for word in body.replace("\n+", " ").split()]
    names = {"xpda.d": "da", "xpdb.d": "db", "xpdc.d": "dc"}
    names.update({f"xpd{tag}.b{branch}": f"b{branch}{tag}" for tag in loop.TAGS for branch in range(2)})
    assert [names.get(vector, vector) for vector in written] == loop.COLUMNS


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "loop.txt", loop.COLUMNS)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / "wrdata_garbled.txt", loop.COLUMNS)
