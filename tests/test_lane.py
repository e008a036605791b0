import pathlib

import numpy as np
import pytest

import lane
from characterise import MeasurementError
from maywake import UI, prbs, waveform

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STEP = 0.1e-12
HIGH = 0.7


def square(time, period, delay, high=HIGH):
    return np.where(np.mod(time - delay, period) < period / 2, high, 0.0)


def test_lane_words_known_bits():
    time = np.arange(0.0, 6e-9, 1e-12)
    columns = {"ck1g": square(time, 1e-9, 0.3e-9)}
    words = [[(word + index) % 2 for index in range(16)] for word in range(6)]
    for index in range(16):
        level = np.zeros_like(time)
        for word in range(6):
            level[(time >= 0.3e-9 + word * 1e-9 + 50e-12)] = words[word][index] * HIGH
        columns[f"data{index}"] = level
    got, edges, period = lane.lane_words(time, columns, 0.35, after=1.0e-9)
    assert period == pytest.approx(1e-9, rel=1e-3)
    assert got == words[1:6]
    assert edges * 1e9 == pytest.approx([1.3, 2.3, 3.3, 4.3, 5.3], abs=1e-3)


def test_lane_words_wrong_clock_fails():
    time = np.arange(0.0, 6e-9, 1e-12)
    columns = {"ck1g": square(time, 0.5e-9, 0.3e-9)}
    columns.update({f"data{index}": np.zeros_like(time) for index in range(16)})
    with pytest.raises(MeasurementError):
        lane.lane_words(time, columns, 0.35, after=0.0)


class Burst:
    """Synthetic slice waveforms: received bit j is sent bit first + j, evaluated by slice
    j % 4 from data_start + (first + j) UI + latency, with dh of both branches rising 40 ps
    into it and dl after it by that branch's gap (before it for a 0). The slice's latch
    shows the decided bit on q from 2 UI into the evaluation for one period. Words load
    half a UI after slice 3's shift edge."""

    def __init__(self, gaps, victim, first=9, latency=400e-12, data_start=1e-9, other=None, decided=None):
        self.count = len(gaps)
        self.first = first
        self.data_start = data_start
        self.latency = latency
        self.victim = list(victim)
        span = data_start + (first + self.count + 16) * UI + latency + lane.PERIOD
        self.time = np.arange(0.0, span, STEP)
        self.starts = data_start + (first + np.arange(self.count)) * UI + latency
        self.columns = {}
        for k in range(4):
            edges = data_start + (first + k + 4 * np.arange(-2, self.count // 4 + 4)) * UI + latency
            phb = np.zeros_like(self.time)
            for edge in edges:
                phb[(self.time >= edge) & (self.time < edge + lane.PERIOD / 2)] = HIGH
            self.columns[f"phb{k}"] = phb
            self.columns[f"q{k}"] = np.zeros_like(self.time)
            for branch in range(2):
                self.columns[f"dh{k}_{branch}"] = np.zeros_like(self.time)
                self.columns[f"dl{k}_{branch}"] = np.zeros_like(self.time)
        # the decided bits, sent bits unless given, from one bit before the first compared
        self.decided = list(self.victim) if decided is None else list(decided)
        for j in range(-1, self.count + 4):
            start = data_start + (first + j) * UI + latency
            window = (self.time >= start + 2 * UI + 10e-12) & (self.time < start + 6 * UI + 10e-12)
            self.columns[f"q{j % 4}"][window] = self.decided[first + j] * HIGH
        other = gaps if other is None else other
        for j in range(self.count):
            for branch in range(2):
                gap = gaps[j] if branch == self.branch(j) else other[j]
                raw = gap if self.victim[first + j] else -gap
                self.set_edge(j, "dh", 40e-12, branch)
                self.set_edge(j, "dl", 40e-12 + raw, branch)
        self.captures = np.array([data_start + (first + 16 * word + 19.5) * UI + latency
                                  for word in range(self.count // 16)])

    def branch(self, j):
        return self.decided[self.first + j - 1]

    def set_edge(self, j, node, delay, branch=None):
        branch = self.branch(j) if branch is None else branch
        start = self.starts[j]
        column = self.columns[f"{node}{j % 4}_{branch}"]
        window = (self.time >= start) & (self.time < start + lane.PERIOD / 2)
        column[window] = np.where(self.time[window] >= start + delay, HIGH, 0.0)

    def margin(self, offset=None, victim=None):
        offset = self.first % prbs.PERIOD if offset is None else offset
        return lane.sampling_margin(self.time, self.columns, HIGH / 2, self.captures, offset,
                                    self.victim if victim is None else victim, self.data_start)


VICTIM = prbs.prbs7(120)


def test_margin_known_gaps():
    gaps = np.full(64, 10e-12)
    gaps[21] = 3.5e-12
    burst = Burst(gaps, VICTIM)
    margin = burst.margin()
    assert margin["worst_gap_ps"] == pytest.approx(3.5, abs=0.2)
    assert margin["gap_failures"] == 0
    assert np.array(margin["gaps_ps"]) == pytest.approx(gaps * 1e12, abs=0.2)
    assert margin["compared"][0] == [9, 0]
    assert margin["compared"][21] == [30, 1]
    assert len(margin["compared"]) == 64


def test_margin_worst_at_either_end():
    for worst in (0, 63):
        gaps = np.full(64, 12e-12)
        gaps[worst] = 2.0e-12
        gaps[63 - worst] = 6.0e-12
        assert Burst(gaps, VICTIM).margin()["worst_gap_ps"] == pytest.approx(2.0, abs=0.2)


def test_margin_takes_the_branch_of_the_previous_bit():
    previous = np.array(VICTIM[8:72])
    for after_0, after_1 in ((10e-12, 4e-12), (4e-12, 10e-12)):
        branch_1 = np.full(64, after_1)
        branch_0 = np.full(64, after_0)
        burst = Burst(np.where(previous == 1, branch_1, branch_0), VICTIM, other=np.where(previous == 1, branch_0,
                                                                                          branch_1))
        margin = burst.margin()
        assert margin["branches"] == previous.tolist()
        expected = np.where(previous == 1, after_1, after_0) * 1e12
        assert np.array(margin["gaps_ps"]) == pytest.approx(expected, abs=0.2)
        assert margin["worst_gap_ps"] == pytest.approx(4.0, abs=0.2)


def test_branch_follows_the_decided_bit_not_the_sent_one():
    # sent bit 30 is decided wrongly, so bit 31 takes the branch of the wrong decision
    decided = list(VICTIM)
    decided[30] = 1 - decided[30]
    burst = Burst(np.full(64, 10e-12), VICTIM, other=np.full(64, 2e-12), decided=decided)
    margin = burst.margin()
    assert margin["branches"][22] == decided[30] != VICTIM[30]
    assert margin["gaps_ps"][22] == pytest.approx(10.0, abs=0.2)
    assert margin["worst_gap_ps"] == pytest.approx(10.0, abs=0.2)


def test_swapped_edges_give_a_negative_gap():
    for j in (28, 29):
        burst = Burst(np.full(64, 10e-12), VICTIM)
        raw = 10e-12 if VICTIM[9 + j] else -10e-12
        burst.set_edge(j, "dh", 40e-12 + raw)
        burst.set_edge(j, "dl", 40e-12)
        assert burst.margin()["worst_gap_ps"] == pytest.approx(-10.0, abs=0.2)


def test_wrong_sign_of_sent_bits_fails():
    burst = Burst(np.full(64, 10e-12), VICTIM)
    inverted = [1 - bit for bit in VICTIM]
    assert burst.margin(victim=inverted)["worst_gap_ps"] == pytest.approx(-10.0, abs=0.2)


def test_missing_and_stale_edges_are_failures():
    burst = Burst(np.full(64, 10e-12), VICTIM)
    column = burst.columns[f"dl2_{burst.branch(18)}"]
    start = burst.starts[18]
    column[(burst.time >= start) & (burst.time < start + lane.PERIOD / 2)] = 0.0
    # dh of bit 23 stays high from its slice's previous evaluation, so it has no rising edge
    column = burst.columns[f"dh3_{burst.branch(23)}"]
    column[(burst.time >= burst.starts[19] + 40e-12) & (burst.time < burst.starts[23] + lane.PERIOD / 2)] = HIGH
    margin = burst.margin()
    assert margin["gap_failures"] == 2
    assert np.isnan(margin["gaps_ps"][18]) and np.isnan(margin["gaps_ps"][23])
    assert margin["worst_gap_ps"] == pytest.approx(10.0, abs=0.2)


def test_missing_edge_on_the_other_branch_is_no_failure():
    burst = Burst(np.full(64, 10e-12), VICTIM)
    column = burst.columns[f"dl2_{1 - burst.branch(18)}"]
    start = burst.starts[18]
    column[(burst.time >= start) & (burst.time < start + lane.PERIOD / 2)] = 0.0
    assert burst.margin()["gap_failures"] == 0


def test_doubled_edge_is_a_failure():
    burst = Burst(np.full(64, 10e-12), VICTIM)
    column = burst.columns[f"dh1_{burst.branch(5)}"]
    start = burst.starts[5]
    column[(burst.time >= start + 60e-12) & (burst.time < start + 70e-12)] = 0.0
    assert burst.margin()["gap_failures"] == 1


def test_sent_index_past_one_prbs_period():
    # the offset alone says sent bit 9 or 136; a latency under one PRBS period says 136
    burst = Burst(np.full(64, 10e-12), prbs.prbs7(260), first=136, latency=20 * UI + 20e-12)
    margin = burst.margin(offset=9)
    assert margin["compared"][0] == [136, 0]
    assert margin["worst_gap_ps"] == pytest.approx(10.0, abs=0.2)


def test_slipped_evaluation_fails():
    burst = Burst(np.full(64, 10e-12), VICTIM)
    burst.captures[2] += lane.PERIOD
    with pytest.raises(MeasurementError):
        burst.margin()


def test_bits_outside_the_burst_fail():
    burst = Burst(np.full(64, 10e-12), VICTIM)
    with pytest.raises(MeasurementError):
        burst.margin(victim=VICTIM[:60])


def test_margin_without_a_latch_output_fails():
    burst = Burst(np.full(64, 10e-12), VICTIM)
    del burst.columns["q2"]
    with pytest.raises(KeyError):
        burst.margin()


def test_too_few_evaluations_fail():
    phb = [np.array([1e-9, 1.25e-9]) + k * UI for k in range(4)]
    with pytest.raises(MeasurementError):
        lane.evaluation_starts(np.array([1.5e-9]), phb)


def test_deck_writes_the_saved_columns():
    text = (pathlib.Path(lane.__file__).parent / "lane.sp").read_text()
    lines = text.split("wrdata lane.txt", 1)[1].split("\n.endc")[0]
    written = [word[2:-1] for word in lines.replace("\n+", " ").split()]
    assert written == list(lane.SAVED)
    assert {"xlane.q0", "xlane.dh3_1", "xlane.dl0_0"} <= set(written)


def test_window_power_needs_every_window():
    figures = {"static_closed_uw": 10.0, "static_open_uw": 12.0, "toggling_uw": 400.0, "burst_uw": 1200.0}
    assert lane.window_power(figures)["toggling_uw"] == 400.0
    del figures["static_open_uw"]
    with pytest.raises(MeasurementError):
        lane.window_power(figures)
    figures["static_open_uw"] = 0.0
    with pytest.raises(MeasurementError):
        lane.window_power(figures)


CODES = {"trim": [16] * 4, "dfe": [3, 5], "fine": [[0, 0]] * 4, "deskew": 0}


def test_stimulus_carries_codes_and_record():
    codes = {"trim": [10, 12, 18, 12], "dfe": [4, 6], "fine": [[3, -5], [0, 15], [-15, 1], [7, 0]], "deskew": 19}
    text, record = lane.stimulus(codes, bits=60)
    assert record["victim_bits"] == prbs.prbs7(60)
    assert record["aggressor_bits"]["a1"] == prbs.seeded_bits(60, lane.AGGRESSOR_SEEDS["a1"])
    lines = text.splitlines()
    high = "pwl(0 0 100p {vdd})"
    def level(net):
        found = [line for line in lines if line.startswith(f"vset_{net} {net} 0 ")]
        assert len(found) == 1, net
        return int(found[0].endswith(high))

    assert [level(f"trim2_{bit}") for bit in range(4, -1, -1)] == [1, 0, 0, 1, 0]
    assert [level(f"dfe0_{bit}") for bit in range(2, -1, -1)] == [1, 0, 0]
    assert [level(f"dfe1_{bit}") for bit in range(2, -1, -1)] == [1, 1, 0]
    # sign and magnitude: -5 is 10101, -15 is 11111, +15 is 01111
    assert [level(f"fine0_1_{bit}") for bit in range(4, -1, -1)] == [1, 0, 1, 0, 1]
    assert [level(f"fine0_0_{bit}") for bit in range(4, -1, -1)] == [0, 0, 0, 1, 1]
    assert [level(f"fine2_0_{bit}") for bit in range(4, -1, -1)] == [1, 1, 1, 1, 1]
    assert [level(f"fine1_1_{bit}") for bit in range(4, -1, -1)] == [0, 1, 1, 1, 1]
    assert [level(f"fine3_1_{bit}") for bit in range(4, -1, -1)] == [0, 0, 0, 0, 0]
    assert level("force1") == level("force0") == 0
    assert [level(f"deskew{bit}") for bit in range(5, -1, -1)] == [0, 1, 0, 0, 1, 1]
    assert f".csparam tstop={lane.first_bit() + 64 * UI:.6e}" in lines
    assert ".csparam static_open_from=9.000000e-10" in lines
    assert record["data_start"] == lane.first_bit()


def first_rise(line):
    body = line.split("pwl(", 1)[1].rsplit(")", 1)[0]
    values = [float(word) for word in body.split() if word != "+"]
    points = list(zip(values[::2], values[1::2]))
    return next(time for (time, value), (_, after) in zip(points, points[1:]) if after > value + 0.2)


def test_strobe_toggles_before_the_first_bit():
    for toggles in (8, 12):
        text, record = lane.stimulus(CODES, bits=60, toggles=toggles)
        lines = {line.split()[0]: line for line in text.replace("\n+", " ").splitlines() if line.startswith("v")}
        # the strobe starts at 1 ns whatever the count, and the victim's first 1 follows it
        assert first_rise(lines["vsrc_p"]) == pytest.approx(1.0e-9, abs=1e-15)
        assert record["data_start"] == pytest.approx(1.0e-9 + toggles * 2 * UI, abs=1e-15)
        first_one = prbs.prbs7(60).index(1)
        assert first_rise(lines["vsrc_v"]) == pytest.approx(record["data_start"] + first_one * UI, abs=1e-15)
    assert lane.first_bit(toggles=8) == pytest.approx(lane.DATA_START)


SENT = prbs.prbs7(80)


def evaluations(count, first, latency=300e-12, data_start=1e-9):
    return data_start + (first + np.arange(count)) * UI + latency


def test_first_bit_errors_known_answer():
    # five decisions before the burst, then sent bits 0 to 58 with bit 0 wrong
    first = -5
    stream = [1, 0, 1, 1, 0] + SENT[:59]
    stream[5] = 1 - stream[5]
    starts = evaluations(len(stream), first)
    assert lane.first_bit_errors(stream, starts, first, SENT, 1e-9, 300e-12) == (1, 59)
    stream[5] = SENT[0]
    assert lane.first_bit_errors(stream, starts, first, SENT, 1e-9, 300e-12) == (0, 59)
    # a wrong decision before the burst is no error
    stream[0] = 1 - stream[0]
    assert lane.first_bit_errors(stream, starts, first, SENT, 1e-9, 300e-12) == (0, 59)


def test_first_bits_without_an_evaluation_are_errors():
    first = -3
    stream = [0, 0, 0] + SENT[:40]
    starts = evaluations(len(stream), first)
    # sent bits 0 and 1 lie in the word but their slices had not yet evaluated
    starts[:5] = np.nan
    assert lane.first_bit_errors(stream, starts, first, SENT, 1e-9, 300e-12) == (2, 40)
    # the first word starts at sent bit 2: bits 0 and 1 reached no word
    stream = SENT[2:42]
    assert lane.first_bit_errors(stream, evaluations(40, 2), 2, SENT, 1e-9, 300e-12) == (2, 42)


def test_first_bit_errors_off_the_latency_fail():
    stream = SENT[:40]
    starts = evaluations(40, 0)
    starts[3] += 40e-12
    with pytest.raises(MeasurementError):
        lane.first_bit_errors(stream, starts, 0, SENT, 1e-9, 300e-12)
    # the same bits read one UI off in either direction
    for shift in (-UI, UI):
        with pytest.raises(MeasurementError):
            lane.first_bit_errors(stream, evaluations(40, 0), 0, SENT, 1e-9, 300e-12 + shift)


def test_first_bit_errors_with_garbled_input_fail():
    starts = evaluations(40, 0)
    with pytest.raises(MeasurementError):
        lane.first_bit_errors(SENT[:40], starts, 50, SENT, 1e-9, 300e-12)
    with pytest.raises(MeasurementError):
        lane.first_bit_errors(SENT[:40], starts[:39], 0, SENT, 1e-9, 300e-12)
    with pytest.raises(MeasurementError):
        lane.first_bit_errors([2] + SENT[1:40], starts, 0, SENT, 1e-9, 300e-12)
    with pytest.raises(MeasurementError):
        lane.first_bit_errors([], [], 0, SENT, 1e-9, 300e-12)


def test_evaluation_starts_as_the_phases_start():
    # slice k evaluates from 1 ns + k UI every period, and a word is loaded 19.5 UI after its
    # first bit's evaluation: the word of 0.5 ns holds the first eight evaluations as its
    # newest bits, and nothing before them
    phb = [1e-9 + k * UI + lane.PERIOD * np.arange(8) for k in range(4)]
    captures = np.array([0.5e-9, 1.5e-9]) + 19.5 * UI
    starts = lane.evaluation_starts(captures, phb, partial=True)
    assert np.isnan(starts[:8]).all()
    assert starts[8:16] * 1e9 == pytest.approx(1.0 + (np.arange(8)) * UI * 1e9)
    assert starts[16:] * 1e9 == pytest.approx(1.5 + np.arange(16) * UI * 1e9)
    with pytest.raises(MeasurementError):
        lane.evaluation_starts(captures, phb)


def test_stimulus_with_a_fine_value_out_of_range_or_missing_fails():
    codes = dict(CODES, fine=[[0, 0], [0, 16], [0, 0], [0, 0]])
    with pytest.raises(ValueError):
        lane.stimulus(codes, bits=60)
    with pytest.raises(ValueError):
        lane.stimulus(dict(CODES, fine=[[0, 0], [0, 1.5], [0, 0], [0, 0]]), bits=60)
    with pytest.raises(KeyError):
        lane.stimulus({key: value for key, value in CODES.items() if key != "fine"}, bits=60)
    with pytest.raises(TypeError):
        lane.stimulus(dict(CODES, dfe=4), bits=60)


FIGURES = {"energy_pj_per_bit": 0.076, "static_closed_uw": 200.0, "static_open_uw": 175.0,
           "toggling_uw": 500.0, "burst_uw": 1210.0}


def test_measure_without_waveform_fails(tmp_path):
    _, record = lane.stimulus(CODES, bits=60)
    with pytest.raises(waveform.WaveformError):
        lane.measure(tmp_path, FIGURES, record)


def test_measure_with_garbled_waveform_fails(tmp_path):
    _, record = lane.stimulus(CODES, bits=60)
    (tmp_path / "lane.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(waveform.WaveformError):
        lane.measure(tmp_path, FIGURES, record)


def test_measure_without_energy_fails(tmp_path):
    _, record = lane.stimulus(CODES, bits=60)
    figures = dict(FIGURES)
    figures["energy_pj_per_bit"] = 0.0
    with pytest.raises(MeasurementError):
        lane.measure(tmp_path, figures, record)
    del figures["energy_pj_per_bit"]
    with pytest.raises(MeasurementError):
        lane.measure(tmp_path, figures, record)


def test_burst_too_short_for_a_word_fails():
    with pytest.raises(MeasurementError):
        lane.stimulus(CODES, bits=20)


class Session:
    """Stands in for run.Session: fails each step listed in failures with that message."""

    def __init__(self, failures):
        self.failures = failures
        self.steps = []

    def deck(self, deck, name=None, files=None, placements=()):
        text = files["stimulus.spice"]
        step = float(text.split(".csparam tstep=")[1].split()[0])
        self.steps.append(step)
        if step in self.failures:
            raise lane.spicerun.SimulationError(self.failures[step])
        return dict(FIGURES), "folder"


TOO_SMALL = "lane.sp: ngspice failed (exit 1); doAnalyses: TRAN:  Timestep too small; time = 3.1e-09"


def fake_measure(folder, figures, record):
    return {"errors": 0}, {}


def test_run_repeats_at_the_finer_step(monkeypatch):
    monkeypatch.setattr(lane, "measure", fake_measure)
    session = Session({2e-12: TOO_SMALL})
    result, _ = lane.run(session, CODES, bits=60)
    assert session.steps == [2e-12, 1e-12]
    assert result["lane_step_ps"] == pytest.approx(1.0)
    session = Session({})
    assert lane.run(session, CODES, bits=60)[0]["lane_step_ps"] == pytest.approx(2.0)
    assert session.steps == [2e-12]


def test_run_keeps_other_failures(monkeypatch):
    monkeypatch.setattr(lane, "measure", fake_measure)
    session = Session({2e-12: "lane.sp: ngspice failed (exit 1); Error: no such vector"})
    with pytest.raises(lane.spicerun.SimulationError):
        lane.run(session, CODES, bits=60)
    assert session.steps == [2e-12]
    session = Session({2e-12: TOO_SMALL, 1e-12: TOO_SMALL})
    with pytest.raises(lane.spicerun.SimulationError):
        lane.run(session, CODES, bits=60)


PRE_BURST = [1, 0, 0, 1, 1, 0]


def lane_run(monkeypatch, tmp_path, wrong=(), phases_from=0):
    """A finished lane run on synthetic waveforms: four words of decisions from six before
    the first bit (decisions at V_TT, PRE_BURST), with the sent bits listed in wrong decided
    wrong. The phases run from received bit phases_from; before it the divider is in reset
    and phb0 and phb1 stay high from the supply ramp on."""
    _, record = lane.stimulus(CODES, bits=80)
    sent = PRE_BURST + list(record["victim_bits"])
    decided = list(sent)
    for index in wrong:
        decided[len(PRE_BURST) + index] ^= 1
    burst = Burst(np.full(64, 10e-12), sent, first=0, data_start=record["data_start"] - len(PRE_BURST) * UI,
                  decided=decided)
    columns = dict(burst.columns)
    for k in range(4):
        first = phases_from + (k - phases_from) % 4
        columns[f"phb{k}"][burst.time < burst.starts[first]] = 0.0
        if k < 2:
            columns[f"phb{k}"][(burst.time > 60e-12) & (burst.time < burst.starts[first] - 2 * UI)] = HIGH
    period = 16 * UI
    columns["ck1g"] = np.zeros_like(burst.time)
    for index in range(16):
        columns[f"data{index}"] = np.zeros_like(burst.time)
    for word, capture in enumerate(burst.captures):
        columns["ck1g"][(burst.time >= capture) & (burst.time < capture + period / 2)] = HIGH
        held = (burst.time >= capture + 10e-12) & (burst.time < capture + period + 10e-12)
        for index in range(16):
            columns[f"data{index}"][held] = decided[16 * word + index] * HIGH
    monkeypatch.setattr(waveform, "read_wrdata", lambda path, names: (burst.time, columns))
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    return lane.measure(tmp_path, FIGURES, record)


def test_measure_counts_from_the_first_bit(monkeypatch, tmp_path):
    result, burst = lane_run(monkeypatch, tmp_path)
    # 64 decisions less the six before the burst
    assert (result["errors"], result["bits"], result["errors_after_pipeline"]) == (0, 58, 0)
    # only the words after the pipeline carry gaps and the model's comparison
    assert burst["compared"][0] == [10, 0]
    assert result["worst_gap_ps"] == pytest.approx(10.0, abs=0.2)


def test_measure_finds_a_wrong_first_bit(monkeypatch, tmp_path):
    result, _ = lane_run(monkeypatch, tmp_path, wrong=[0])
    assert (result["errors"], result["bits"], result["errors_after_pipeline"]) == (1, 58, 0)
    result, _ = lane_run(monkeypatch, tmp_path, wrong=[1, 40])
    assert (result["errors"], result["errors_after_pipeline"]) == (2, 1)


def test_measure_counts_bits_before_the_phases_run(monkeypatch, tmp_path):
    # sent bits 0 to 3 reach the deserializer before any slice has evaluated
    result, _ = lane_run(monkeypatch, tmp_path, phases_from=len(PRE_BURST) + 4)
    assert (result["errors"], result["bits"], result["errors_after_pipeline"]) == (4, 58, 0)
    result, _ = lane_run(monkeypatch, tmp_path, phases_from=len(PRE_BURST))
    assert (result["errors"], result["bits"]) == (0, 58)
