import pathlib

import numpy as np
import pytest

import mismatch
import offset

CASES = pathlib.Path(__file__).resolve().parent / "cases"
HIGH = 0.7


def toggling_at(code, first=0):
    """Decisions that leave their code-0 value from code on."""
    return [first] * code + [1 - first] * (offset.CODES - code)


def test_search_keeps_the_code_below_each_threshold():
    for code in range(1, offset.CODES):
        for first in (0, 1):
            assert offset.trim_search(toggling_at(code, first)) == (code - 1, False)


def test_search_threshold_between_two_codes():
    assert offset.trim_search(toggling_at(13)) == (12, False)
    assert offset.trim_search(toggling_at(13, first=1)) == (12, False)


def test_search_threshold_at_code_0():
    assert offset.trim_search([0] + [1] * 31) == (0, False)


def test_search_threshold_at_code_31():
    assert offset.trim_search([1] * 31 + [0]) == (30, False)


def test_search_never_toggles_times_out_at_code_16():
    assert offset.trim_search([0] * 32) == (16, True)
    assert offset.trim_search([1] * 32) == (16, True)


def test_search_non_monotonic_table():
    # the decision dips at codes 10 to 12 and comes back, so the search runs to the top
    assert offset.trim_search([1] * 10 + [0] * 3 + [1] * 19) == (16, True)
    # a lone toggle at code 15 is found before the real one at 21
    assert offset.trim_search([1] * 15 + [0] + [1] * 5 + [0] * 11) == (14, False)


def test_search_without_a_decision_where_it_looks_fails():
    decisions = toggling_at(13)
    decisions[15] = None
    with pytest.raises(offset.OffsetError):
        offset.trim_search(decisions)
    decisions = toggling_at(13)
    decisions[25] = None
    assert offset.trim_search(decisions) == (12, False)
    with pytest.raises(offset.OffsetError):
        offset.trim_search(toggling_at(13)[:31])


def test_kept_code_and_the_side_of_its_threshold():
    # dl first at V_TT up to code 12: the threshold at code 12 lies above V_TT
    assert offset.kept_code(toggling_at(13)) == (12, False, 1)
    assert offset.kept_code(toggling_at(13, first=1)) == (12, False, -1)
    assert offset.kept_code([1] * 32) == (16, True, -1)
    decisions = [0] * 32
    decisions[16] = None
    with pytest.raises(offset.OffsetError):
        offset.kept_code(decisions)


GAIN_PS_PER_MV = 0.4


def held_edges(threshold_mv, direction, gain=GAIN_PS_PER_MV, curve=None, swap=False,
               levels_mv=offset.FAR_LEVELS_MV):
    """dh and dl either side of 100 ps at the held levels, for a gap of gain * (level -
    threshold) ps, or curve(level) - curve(threshold)."""
    levels = direction * np.asarray(levels_mv, dtype=float)
    curve = curve or (lambda value: gain * value)
    gaps = (curve(levels) - curve(threshold_mv)) * 1e-12
    edges_h, edges_l = 100e-12 - gaps / 2, 100e-12 + gaps / 2
    return (edges_l, edges_h) if swap else (edges_h, edges_l)


def test_residual_known_answer():
    assert offset.residual_mv(1, *held_edges(7.3, 1)) == (pytest.approx(7.3, abs=1e-9), False)
    assert offset.residual_mv(1, *held_edges(13.4, 1)) == (pytest.approx(13.4, abs=1e-9), False)


def test_residual_does_not_depend_on_the_gain():
    assert offset.residual_mv(1, *held_edges(7.3, 1, gain=2 * GAIN_PS_PER_MV))[0] == pytest.approx(7.3, abs=1e-9)
    assert offset.residual_mv(1, *held_edges(7.3, 1, gain=0.5 * GAIN_PS_PER_MV))[0] == pytest.approx(7.3, abs=1e-9)


def test_residual_of_the_opposite_sign():
    assert offset.residual_mv(-1, *held_edges(-7.3, -1))[0] == pytest.approx(-7.3, abs=1e-9)
    assert offset.residual_mv(-1, *held_edges(-44.0, -1))[0] == pytest.approx(-44.0, abs=1e-9)


def test_residual_with_swapped_edges_fails():
    # dh and dl swapped turn the curve over
    with pytest.raises(offset.OffsetError):
        offset.residual_mv(1, *held_edges(7.3, 1, swap=True))


def test_residual_on_a_curved_transfer():
    def curve(value):
        return 0.3 * value + 0.004 * value * np.abs(value)

    # read between levels 5 and 10 mV, where the slope changes by 15 %
    assert offset.residual_mv(1, *held_edges(8.0, 1, curve=curve))[0] == pytest.approx(8.0, abs=0.1)
    assert offset.residual_mv(-1, *held_edges(-8.0, -1, curve=curve))[0] == pytest.approx(-8.0, abs=0.1)


def test_marginal_decision_is_caught_by_the_near_level():
    assert offset.residual_mv(1, *held_edges(-1.5, 1))[0] == pytest.approx(-1.5, abs=1e-9)
    with pytest.raises(offset.OffsetError):
        offset.residual_mv(1, *held_edges(-5.0, 1))


def test_threshold_beyond_the_outermost_level_is_counted_there():
    assert offset.residual_mv(1, *held_edges(95.0, 1)) == (80.0, True)
    assert offset.residual_mv(-1, *held_edges(-95.0, -1)) == (-80.0, True)


def test_residual_where_the_levels_lost_their_edges_fails():
    edges_h, edges_l = held_edges(12.0, 1)
    edges_l[offset.FAR_LEVELS_MV.index(10):] = np.nan
    with pytest.raises(offset.OffsetError):
        offset.residual_mv(1, edges_h, edges_l)
    edges_h, edges_l = held_edges(95.0, 1)
    edges_h[-1] = np.nan
    with pytest.raises(offset.OffsetError):
        offset.residual_mv(1, edges_h, edges_l)
    # one missing edge away from the crossing does not matter
    edges_h, edges_l = held_edges(7.3, 1)
    edges_h[-1] = np.nan
    assert offset.residual_mv(1, edges_h, edges_l)[0] == pytest.approx(7.3, abs=1e-9)


def test_residual_on_a_folded_curve_or_short_table_fails():
    edges_h, edges_l = held_edges(7.3, 1)
    edges_h[[3, 4]] = edges_h[[4, 3]]
    edges_l[[3, 4]] = edges_l[[4, 3]]
    with pytest.raises(offset.OffsetError):
        offset.residual_mv(1, edges_h, edges_l)
    with pytest.raises(offset.OffsetError):
        offset.residual_mv(1, *(edges[:-1] for edges in held_edges(7.3, 1)))


def test_decision_from_the_first_edge():
    assert offset.decision(60e-12, 62e-12) == 1
    assert offset.decision(62e-12, 60e-12) == 0
    assert offset.decision(60e-12, np.nan) == 1
    assert offset.decision(np.nan, 60e-12) == 0
    assert offset.decision(np.nan, np.nan) is None


def entry(index, residual, timed_out=False, coarse=None, need=(1.0, 1.0), fine_timed_out=(False, False)):
    return {"converter": index, "residual_mv": list(residual), "timed_out": timed_out, "beyond_levels": False,
            "coarse_residual_mv": residual[0] if coarse is None else coarse, "fine_need": list(need),
            "fine_timed_out": list(fine_timed_out)}


def test_worst_branch_in_either_order():
    results = [entry(0, (0.3, -0.4), coarse=2.1), entry(1, (0.2, -0.9), coarse=-1.7, need=(3.0, 11.0)),
               entry(2, (0.85, 0.1), coarse=-2.3, need=(-12.0, 2.0))]
    for ordered in (results, results[::-1]):
        figures = offset.figures(ordered)
        assert figures["residual_mv"] == 0.9
        assert figures["residual_converter"] == 1
        assert figures["residual_branch"] == 1
        assert figures["coarse_residual_mv"] == 2.3
        assert figures["fine_move_max"] == 12.0
        assert figures["converters"] == 3
        assert figures["untrimmed"] == 0
        assert figures["fine_timeouts"] == 0
        assert "untrimmed_mv" not in figures
    with pytest.raises(offset.OffsetError):
        offset.figures([])


def test_worst_branch_on_branch_0_and_a_need_beyond_the_range():
    results = [entry(0, (-1.2, 0.4)), entry(1, (0.3, 21.5), need=(2.0, 22.4), fine_timed_out=(False, True))]
    for ordered in (results, results[::-1]):
        figures = offset.figures(ordered)
        assert figures["residual_mv"] == 21.5
        assert (figures["residual_converter"], figures["residual_branch"]) == (1, 1)
        assert figures["fine_move_max"] == 22.4
        assert figures["fine_timeouts"] == 1
    results = [entry(0, (-1.2, 0.4)), entry(1, (0.3, 0.1), need=(2.0, float("nan")), fine_timed_out=(False, True))]
    assert offset.figures(results)["fine_move_max"] == 2.0


def test_worst_untrimmed_offset_of_those_that_timed_out():
    results = [entry(0, (-41.0, 2.0)), entry(1, (35.0, 1.0), timed_out=True), entry(2, (-38.0, 3.0), timed_out=True)]
    for ordered in (results, results[::-1]):
        figures = offset.figures(ordered)
        assert figures["untrimmed"] == 2
        assert figures["untrimmed_mv"] == 38.0
        assert figures["residual_mv"] == 41.0


RISE = 10e-12
PHB_START = 130e-12


def write_wrdata(path, lines, stop, step=0.7e-12):
    """ngspice's wrdata layout: a time column before each line's values."""
    time = np.arange(0.0, stop, step)
    table = []
    for points in lines:
        table += [time, np.interp(time, *zip(*points))]
    np.savetxt(path, np.column_stack(table))


def pulses(spans):
    """Points of a line at 0 with a pulse of HIGH over each (rise, fall), 50 % times, RISE edges."""
    points = [(0.0, 0.0)]
    for rise, fall in spans:
        points += [(rise - RISE / 2, 0.0), (rise + RISE / 2, HIGH), (fall - RISE / 2, HIGH), (fall + RISE / 2, 0.0)]
    return points


def phb(count):
    return pulses([(PHB_START + index * offset.PERIOD, PHB_START + (index + 0.5) * offset.PERIOD)
                   for index in range(count)])


def output(delays):
    """dh or dl: a rise delays[k] after the start of evaluation k, low again at its end; nan
    leaves evaluation k without an edge."""
    spans = []
    for index, delay in enumerate(delays):
        begin = PHB_START + (1 + index) * offset.PERIOD
        if np.isfinite(delay):
            spans.append((begin + delay, begin + offset.PERIOD / 2))
    return pulses(spans)


def test_edges_from_a_waveform_file(tmp_path):
    path = tmp_path / "offset.txt"
    lines = [phb(5), output([60e-12, 70e-12, np.nan]), output([62.5e-12, 65e-12, 80e-12]),
             output([55e-12, np.nan, 74e-12]), output([50e-12, 72e-12, 75e-12])]
    write_wrdata(path, lines, stop=PHB_START + 5 * offset.PERIOD)
    time, starts, columns = offset.read_group(path, [5], HIGH / 2)
    edges_h, edges_l = offset.evaluation_edges(time, starts, *columns[5][0], HIGH / 2, 3)
    assert edges_h[:2] * 1e12 == pytest.approx([60.0, 70.0], abs=0.05)
    assert np.isnan(edges_h[2])
    assert edges_l * 1e12 == pytest.approx([62.5, 65.0, 80.0], abs=0.05)
    assert [offset.decision(high, low) for high, low in zip(edges_h, edges_l)] == [1, 0, 0]
    edges_h, edges_l = offset.evaluation_edges(time, starts, *columns[5][1], HIGH / 2, 3)
    assert [offset.decision(high, low) for high, low in zip(edges_h, edges_l)] == [0, 0, 1]
    with pytest.raises(offset.OffsetError):
        offset.evaluation_edges(time, starts, *columns[5][0], HIGH / 2, 5)


def test_two_edges_in_one_hold_fail(tmp_path):
    path = tmp_path / "offset.txt"
    begin = PHB_START + offset.PERIOD
    glitch = pulses([(begin + 40e-12, begin + 60e-12), (begin + 80e-12, begin + offset.PERIOD / 2)])
    write_wrdata(path, [phb(3), output([65e-12]), output([65e-12]), glitch, output([65e-12])],
                 stop=PHB_START + 3 * offset.PERIOD)
    time, starts, columns = offset.read_group(path, [0], HIGH / 2)
    offset.evaluation_edges(time, starts, *columns[0][0], HIGH / 2, 1)
    with pytest.raises(offset.OffsetError):
        offset.evaluation_edges(time, starts, *columns[0][1], HIGH / 2, 1)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.read_group(tmp_path / "offset.txt", [0], HIGH / 2)
    with pytest.raises(offset.OffsetError):
        offset.read_group(CASES / "offset_garbled.txt", [0], HIGH / 2)
    with pytest.raises(offset.OffsetError):
        offset.read_group(CASES / "offset_truncated.txt", [0], HIGH / 2)


CELLS = """
.subckt track_hold in clk clkb out vdd vss
N1 in clk out vss nmos_lvt l=20n nfin=12
.ends
.subckt vtc in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2
N2 out in vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt dfe_delay in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=2
.ends
.subckt phase_detector in out vdd vss
N1 out in vss vss nmos_lvt l=20n nfin=4
.ends
"""


def test_each_converter_has_its_own_draw_wherever_it_is_placed():
    subckts = mismatch.read_subckts([CELLS])
    alone = offset.draw_lines(subckts, [5])
    grouped = offset.draw_lines(subckts, list(range(8)))
    # one device in the track-and-hold, two in the vtc, one in each branch and the detector
    assert len(alone) == 6
    assert alone == [line for line in grouped if "xconv5." in line]
    assert alone[1].startswith("alter @n.xconv5.xvtc.n1[delvtrand] = ")
    assert alone[3].startswith("alter @n.xconv5.xdfe0.n1[delvtrand] = ")
    assert alone[4].startswith("alter @n.xconv5.xdfe1.n1[delvtrand] = ")
    value = float(alone[1].split("=")[-1])
    assert value == pytest.approx(mismatch.draw("xvtc.n1", "maywake-offset-5", 0.015), rel=1e-6)
    assert value != pytest.approx(mismatch.draw("xvtc.n1", "maywake-offset-6", 0.015), rel=1e-3)
    assert value != pytest.approx(mismatch.draw("xvtc.n1"), rel=1e-3)
    branches = [float(line.split("=")[-1]) for line in alone[3:5]]
    assert branches[0] != pytest.approx(branches[1], rel=1e-3)


def test_search_asks_for_the_codes_of_the_sequencer_in_turn():
    table = toggling_at(13)
    known = {}
    asked = []
    while (code := offset.next_code(known)) is not None:
        asked.append(code)
        known[code] = table[code]
    # code 0, then the middles of [0, 31], [15, 31], [7, 15], [11, 15] and [11, 13]
    assert asked == [0, 15, 7, 11, 13, 12]
    assert offset.search(known) == (12, False)
    # a threshold above code 30 leaves high at 31, which the search then asks for
    known = {}
    asked = []
    while (code := offset.next_code(known)) is not None:
        asked.append(code)
        known[code] = 0
    assert asked == [0, 15, 23, 27, 29, 30, 31, 16]
    assert offset.search(known) == (16, True)


def test_deck_holds_each_converter_on_its_own_schedule():
    text, count = offset.schedule_lines({3: offset.warmed([(12, 0, 0, 0)]),
                                         9: offset.warmed(offset.level_schedule(5, -1, offset.FAR_LEVELS_MV)),
                                         4: offset.warmed([(20, -3, 7, 0), (20, 15, -15, 0)])})
    assert count == offset.WARM_UP + len(offset.FAR_LEVELS_MV)
    assert text.count("vdq") == 3
    def level(name):
        return text.split(f"{name} 0 pwl(\n+ 0.000000e+00 ")[1].split()[0]

    def levels(name):
        source = text.split(f"{name} 0 pwl(", 1)[1].split(")", 1)[0]
        return [word for word in source.split() if word != "+"][1::2]

    # code 12 on converter 3, code 5 on converter 9, held from the start
    assert [level(f"vset3_trim{bit} trim3_{bit}") for bit in range(5)] == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert [level(f"vset9_trim{bit} trim9_{bit}") for bit in range(5)] == ["{vdd}", "0", "{vdd}", "0", "0"]
    # converter 4: -3 (10011) then +15 (01111) on branch 0, +7 (00111) then -15 (11111) on branch 1
    assert [levels(f"vset4_fine0_{bit} fine4_0_{bit}") for bit in range(5)] == [
        ["{vdd}"], ["{vdd}"], ["0", "0", "{vdd}"], ["0", "0", "{vdd}"], ["{vdd}", "{vdd}", "0"]]
    assert [levels(f"vset4_fine1_{bit} fine4_1_{bit}") for bit in range(5)] == [
        ["{vdd}"], ["{vdd}"], ["{vdd}"], ["0", "0", "{vdd}"], ["0", "0", "{vdd}"]]
    # converter 9 steps down from V_TT + 3 mV to V_TT - 80 mV; converter 3 stays at V_TT
    assert "0.353" in text.split("vdq9")[1] and "0.27 " in text.split("vdq9")[1]
    assert text.split("vdq3 dqsrc3 0 ")[1].split("vset")[0] == "pwl(\n+ 0.000000e+00 0.35 )\n"
    assert "0.353" not in text.split("vdq9")[0]
    assert f"tstop={(count + offset.TAIL_PERIODS) * offset.PERIOD:.6e}" in text
    lines = offset.converter_lines([3, 9]).splitlines()
    assert lines[1] == ("xconv9 dqsrc9 vref phsrc phbsrc trim9_4 trim9_3 trim9_2 trim9_1 trim9_0 "
                        "fine9_0_4 fine9_0_3 fine9_0_2 fine9_0_1 fine9_0_0 "
                        "fine9_1_4 fine9_1_3 fine9_1_2 fine9_1_1 fine9_1_0 vdd 0 converter")


def test_trim_changes_after_the_reference_is_sampled():
    text, _ = offset.schedule_lines({1: [(0, 0, 0, 0), (1, 0, 0, 0)]})
    source = text.split("vset1_trim0 trim1_0 0 pwl(", 1)[1].split(")", 1)[0]
    times = [float(word) for word in [word for word in source.split() if word != "+"][::2]]
    # evaluation 1 starts at 2.5 periods; its trim moves 80 ps into the track phase before it,
    # as in the slice deck, and the fine values stay at 0
    assert times[1] == pytest.approx(2 * offset.PERIOD + offset.TRIM_CHANGE, abs=1e-15)
    source = text.split("vset1_fine0_0 fine1_0_0 0 pwl(", 1)[1].split(")", 1)[0]
    assert source.split() == ["+", "0.000000e+00", "0"]


# fine searches

def test_fine_search_keeps_the_value_below_each_crossing():
    for index in range(1, offset.FINE_TOP + 1):
        decisions = [1] * index + [0] * (offset.FINE_TOP + 1 - index)
        assert offset.fine_search(dict(enumerate(decisions))) == (index - 1 - 15, False)
    # a threshold that rises through V_TT between values +4 and +5
    decisions = [1] * 20 + [0] * 11
    assert offset.fine_search(dict(enumerate(decisions))) == (4, False)


def test_fine_search_beyond_the_range_keeps_0():
    assert offset.fine_search(dict(enumerate([1] * 31))) == (0, True)
    assert offset.fine_search(dict(enumerate([0] * 31))) == (0, True)


def test_decks_hold_the_next_rounds_whatever_the_decisions():
    assert offset.upcoming({}, 2) == [0, 15]
    assert offset.upcoming({0: 1}, 2) == [15, 7, 23]
    assert offset.upcoming({0: 1, 15: 0}, 2) == [7, 3, 11]
    assert offset.upcoming({0: 1, 15: 0}, offset.TRIM_DEPTH) == [7]
    # the fine search knows value 0 (index 15) from the trim search
    assert offset.upcoming({15: 1}, offset.FINE_DEPTH, offset.FINE_TOP, offset.FINE_LIMIT) == [0, 7, 22]
    assert offset.upcoming(dict(enumerate([1] * 12 + [0] * 20)), 2) == []


def reproduced(table, depth, top=offset.CODES - 1, start=offset.START_CODE, known=None):
    """The search run deck by deck on the codes upcoming gives, and the count of decks."""
    known = dict(known or {})
    decks = 0
    while codes := offset.upcoming(known, depth, top, start):
        decks += 1
        for code in codes:
            known[code] = table[code]
    return offset.search(known, top, start), decks


def test_speculative_decks_reproduce_the_search():
    rng = np.random.default_rng(5)
    for trial in range(300):
        crossing = int(rng.integers(0, 33))
        first = int(rng.integers(0, 2))
        table = [first] * crossing + [1 - first] * (32 - crossing)
        if trial % 5 == 0:
            table = [int(value) for value in rng.integers(0, 2, 32)]
        for depth in (1, 2, 3):
            result, decks = reproduced(table, depth)
            assert result == offset.trim_search(table)
            assert decks <= 9 - depth
        fine = table[:31]
        result, _ = reproduced(fine, offset.FINE_DEPTH, offset.FINE_TOP, offset.FINE_LIMIT, {15: fine[15]})
        assert result == offset.search(dict(enumerate(fine)), offset.FINE_TOP, offset.FINE_LIMIT)


# branch thresholds after the fine step

class Branch:
    """A branch whose threshold at trim code c and fine value v is base + 4 (c - 16) + step v
    mV, and whose gap is gain (level - threshold)."""

    def __init__(self, base, step=0.9, gain=0.5):
        self.base, self.step, self.gain = base, step, gain

    def threshold(self, code, value):
        return self.base + 4.0 * (code - 16) + self.step * value

    def edges(self, code, value, level):
        gap = self.gain * (level - self.threshold(code, value)) * 1e-12
        return 100e-12 - gap / 2, 100e-12 + gap / 2


def observe(branches, entries):
    observed = offset.Observed()
    for entry in entries:
        code, fine_0, fine_1, level = entry
        observed.add(entry, [branches[0].edges(code, fine_0, level), branches[1].edges(code, fine_1, level)])
    return observed


def searched(branches):
    """Every evaluation that the trim search, both fine searches and the levels ask for."""
    entries = []
    known = {}
    while codes := offset.upcoming(known, offset.TRIM_DEPTH):
        for code in codes:
            entries.append((code, 0, 0, 0))
            known[code] = offset.decision(*branches[0].edges(code, 0, 0))
    code, timed_out = offset.search(known)
    direction = 1 if known[code] == 0 else -1
    fine_known = [{15: offset.decision(*branches[b].edges(code, 0, 0))} for b in range(2)]
    while True:
        asks = [offset.upcoming(fine_known[b], offset.FINE_DEPTH, offset.FINE_TOP, offset.FINE_LIMIT) for b in range(2)]
        if not any(asks):
            break
        for position in range(max(map(len, asks))):
            values = [ask[min(position, len(ask) - 1)] - 15 if ask else offset.fine_search(fine_known[b])[0]
                      for b, ask in enumerate(asks)]
            entries.append((code, values[0], values[1], 0))
            for b in range(2):
                fine_known[b].setdefault(values[b] + 15, offset.decision(*branches[b].edges(code, values[b], 0)))
    entries += offset.level_schedule(code, direction, offset.GAIN_LEVELS_MV)
    return observe(branches, entries), known, (code, timed_out, direction, offset.GAIN_LEVELS_MV), fine_known


def test_residual_after_the_fine_step_known_answer():
    branches = [Branch(2.3), Branch(-6.1, step=0.7, gain=0.8)]
    observed, known, kept, fine_known = searched(branches)
    result = offset.converter_result(7, observed, known, kept, fine_known, {})
    # the trim search keeps code 15, the last whose threshold (-1.7 mV) lies below V_TT
    assert kept[:3] == (15, False, -1)
    assert result["coarse_residual_mv"] == pytest.approx(-1.7, abs=1e-6)
    # each fine search keeps the last value whose threshold lies below V_TT
    assert result["fine"] == [1, 14]
    assert result["residual_mv"] == pytest.approx([-1.7 + 0.9, -10.1 + 9.8], abs=1e-6)
    assert result["fine_need"] == [1.0, 14.0]
    assert result["gain_ps_per_mv"] == pytest.approx([0.5, 0.8])
    assert result["fine_timed_out"] == [False, False]


def test_branch_beyond_the_fine_range_is_held_over_far_levels():
    branches = [Branch(-1.0), Branch(19.0)]
    observed, known, kept, fine_known = searched(branches)
    assert kept[2] == -1
    with pytest.raises(offset.Unread):
        offset.converter_result(2, observed, known, kept, fine_known, {})
    for entry in offset.level_schedule(kept[0], 1, offset.FAR_LEVELS_MV):
        observed.add(entry, [branches[0].edges(kept[0], 0, entry[3]), branches[1].edges(kept[0], 0, entry[3])])
    result = offset.converter_result(2, observed, known, kept, fine_known, {1: (1, offset.FAR_LEVELS_MV)})
    assert result["fine_timed_out"] == [False, True]
    assert result["fine"][1] == 0
    assert result["residual_mv"][1] == pytest.approx(19.0, abs=1e-6)
    assert result["fine_need"][1] == pytest.approx(19.0 / 0.9, abs=1e-6)


def test_missing_evaluation_or_a_flat_gain_fails():
    branches = [Branch(2.3), Branch(-6.1)]
    observed, known, kept, fine_known = searched(branches)
    with pytest.raises(offset.OffsetError):
        observed.find(0, trim=kept[0], fines=(0, 0), level=99)
    with pytest.raises(offset.OffsetError):
        offset.gain_ps_per_mv([-2, 0, 3], [1e-12, 1e-12, 1e-12])
    with pytest.raises(offset.OffsetError):
        offset.gain_ps_per_mv([-2, 0, 3], [np.nan, 1e-12, np.nan])
    assert offset.gain_ps_per_mv([0, -2, 3], [0.2e-12, -0.8e-12, 1.7e-12]) == pytest.approx(0.5)
    broken = offset.Observed()
    for entry, edges in observed.edges.items():
        if entry[3] != 0 or entry[1:3] == (0, 0):
            broken.add(entry, edges)
    with pytest.raises(offset.OffsetError):
        offset.converter_result(7, broken, known, kept, fine_known, {})
