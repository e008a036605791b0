import json

import numpy as np
import pytest

import deskew
import pulse
import run
import slice as slices
from characterise import MeasurementError
from test_slice import IdealSlice, characterised


class FakeSession:
    corner = "tt"
    workers = 1
    ui = 62.5e-12

    def __init__(self, folder=None):
        self.folder = folder

    def parallel(self, jobs):
        return [function(*args) for function, args in jobs]


def ideal_converter(ideal=None):
    ideal = ideal or IdealSlice()
    figures = slices.slice_figures(*characterised(ideal))
    for branch, table in enumerate(figures["branches"]):
        thresholds = [ideal.threshold_mv(branch, code) for code in range(32)]
        thresholds[0] = float("nan")
        table.update({"threshold_mv": thresholds, "trim_max_step_mv": 4.0, "trim_reversals": 0,
                      "trim_range_mv": 60.0, "unbracketed_codes": 1})
    figures["retried_cases"] = 2
    return figures


def deskew_log(delays):
    return "".join(f"code {code} delay_ps {delay} high_ps 62.5\n" for code, delay in enumerate(delays))


def held_node():
    time = np.arange(0.0, 8.6e-9, 0.5e-12)
    held = np.full_like(time, 0.2625)
    for line, height in (("v", 80.0), ("a1", 4.0), ("a2", -2.0)):
        start = pulse.PULSE_STARTS[line]
        held += height * 1e-3 * np.clip(1.0 - np.abs(time - start - 300e-12) / 100e-12, 0.0, None)
    return time, held


STROBE = {"sample_phase_ps": [10.0, 12.0, 11.0, 9.0], "insertion_ps": 220.0, "duty_err_ps": 1.0,
          "quad_err_ps": 1.5, "settle_cycles": 9, "phase_runts": 0, "strobe_path_uw": 500.0,
          "receiver_delay_ps": 25.0, "divider_delay_ps": 40.0, "ck1g_after_ph1_ps": 30.0}


def fake_parts(monkeypatch, slice_ok=True):
    converter = ideal_converter()
    delays = [100.0 + 2.0 * code for code in range(64)]

    def slice_tables(session, index):
        if not slice_ok and index == 2:
            raise MeasurementError("no decision")
        return converter

    monkeypatch.setattr(slices, "slice_tables", slice_tables)
    monkeypatch.setattr(deskew, "deskew_table", lambda session: deskew.deskew_figures(deskew_log(delays), False))
    monkeypatch.setattr(pulse, "pulse_response", lambda session: pulse.pulse_table(*held_node(), pulse.PULSE_STARTS))
    monkeypatch.setattr(run.strobe_path, "strobe_path", lambda session, code: STROBE)


def test_measure_blocks_builds_the_corner_table(monkeypatch):
    fake_parts(monkeypatch)
    figures, table = run.measure_blocks(FakeSession())
    assert table["format"] == "maywake-blocks-2"
    assert table["corner"] == "tt" and table["source"] == "schematic" and table["ui_ps"] == 62.5
    assert "loop" not in table and "placed" not in table
    assert table["notes"] == {"fine_shift_ps": slices.FINE_FILL_NOTE}
    converter = table["converters"][3]
    assert set(converter) == {"latest_edge_ps", "undecided_levels", "motion_before_ps", "motion_fraction", "branches"}
    assert len(converter["branches"]) == 2
    first, second = converter["branches"]
    assert first["threshold_mv"][0] is None and first["threshold_mv"][16] == pytest.approx(7.0)
    assert second["threshold_mv"][16] == pytest.approx(4.0)
    assert first["dfe_shift_ps"][7] == pytest.approx(8.75) and second["dfe_shift_ps"][7] == pytest.approx(-7.7)
    assert len(second["fine_shift_ps"]) == 31 and second["fine_shift_ps"][30] == pytest.approx(-5.4)
    assert table["strobe"] == {key: STROBE[key] for key in ("sample_phase_ps", "insertion_ps", "duty_err_ps",
                                                            "quad_err_ps", "settle_cycles")}
    assert table["deskew"]["delay_ps"][1] == pytest.approx(102.0)
    # branch 1's shift, 7.7 ps at code 7, is the least of the eight branches
    assert figures["dfe_range_ps"] == pytest.approx(7.7)
    assert figures["vtc_gain_ps_per_mv"] == pytest.approx(0.45)
    assert figures["vtc_unbracketed_codes"] == 8 and figures["direct_retried_cases"] == 8
    assert figures["deskew_range_ps"] == pytest.approx(126.0)
    assert figures["insertion_ps"] == 220.0
    json.loads(json.dumps(table, allow_nan=False))


def test_measure_blocks_without_a_part_gives_no_table(monkeypatch):
    fake_parts(monkeypatch, slice_ok=False)
    figures, table = run.measure_blocks(FakeSession())
    assert table is None
    assert "dfe_range_ps" not in figures
    assert figures["deskew_range_ps"] == pytest.approx(126.0)


def training_record():
    def per_branch(value):
        return [[[value] * 2 for _ in range(4)] for _ in range(8)]

    record = {"training_ns": 1700.0, "wake_ns": 80.0, "dfe": [5, 6],
              "trims": [[15, 17, 16, 18]] + [[16] * 4] * 7, "deskew": [30] + [20] * 7, "slip": [2] * 8,
              "fine": per_branch(0), "fine_trained": per_branch(1), "fine_moves": per_branch(-1),
              "target_mv": [[[-13.5, 13.5]] * 4] * 8, "fine_timeout": per_branch(0),
              "fine_saturated": per_branch(0), "cal_timeout": [[0] * 4 for _ in range(8)],
              "deskew_timeout": [0] * 8}
    record["fine"][0] = [[2, -3], [0, 1], [-15, 15], [4, 4]]
    record["fine_moves"][0] = [[1, -4], [-1, 0], [-16, 14], [3, 3]]
    record["fine_saturated"][0][2] = [1, 1]
    record["fine_timeout"][5][1] = [0, 1]
    return record


def test_trained_codes_and_training_figures():
    record = training_record()
    codes = run.trained_codes(record)
    assert codes == {"trim": [15, 17, 16, 18], "dfe": [5, 6], "fine": [[2, -3], [0, 1], [-15, 15], [4, 4]],
                     "deskew": 30, "slip": 2, "fine_trained": [[1, 1]] * 4,
                     "move": [[1, -4], [-1, 0], [-16, 14], [3, 3]], "target_mv": [[-13.5, 13.5]] * 4}
    figures = run.training_figures(record, codes)
    assert figures["dfe_code_0"] == 5 and figures["dfe_code_1"] == 6
    assert figures["fine_2_0"] == -15 and figures["fine_0_1"] == -3 and figures["fine_trained_3_1"] == 1
    assert figures["fine_saturations"] == 2 and figures["fine_timeouts"] == 1
    assert figures["trim_3"] == 18 and figures["deskew_code"] == 30 and figures["cal_timeouts"] == 0


def test_replay_must_repeat_the_codes_up_to_the_hold():
    first = training_record()
    second = training_record()
    second["deskew"][0] = 31
    second["fine"][0][0] = [1, 1]
    run.replayed(first, second)
    for key, change in (("trims", lambda record: record["trims"][3].__setitem__(2, 17)),
                        ("fine_trained", lambda record: record["fine_trained"][6][1].__setitem__(0, 2)),
                        ("dfe", lambda record: record.__setitem__("dfe", [5, 5]))):
        changed = training_record()
        change(changed)
        with pytest.raises(MeasurementError, match=key):
            run.replayed(first, changed)


class FakeLink:
    def __init__(self, table):
        self.table = table

    def margin(self, trims, dfe, deskew_code, fines):
        self.margin_codes = (trims, dfe, deskew_code, fines)
        return {"margin_ui": 0.15, "worst_slice": 2, "width_ui": [0.16, 0.17, 0.15, 0.18],
                "offset_mv": [0.1, -0.2, 0.3, 0.0]}

    def sampling_ps(self, index, code):
        return 30.0

    def cursors(self, index, sample):
        class Cursors:
            def h(self, index):
                return {0: 42.0, 1: 13.5}[index]
        return Cursors()

    def best_deskew(self, dfe, trims, fines):
        return 31


def line(step):
    return [step * value for value in slices.FINE_VALUES]


def first_placements(record):
    """Placement results at the record's codes: slice 0's branch 0 1.1 mV above its target
    of -13.5 mV, every other branch on its target."""
    results = []
    for index in range(4):
        placed = [-12.4 if index == 0 else -13.5, 13.5]
        results.append({"trim": record["trims"][0][index], "dfe": list(record["dfe"]),
                        "fine": list(record["fine"][0][index]), "placed_mv": placed,
                        "midpoint_mv": sum(placed) / 2, "retried_cases": 0})
    return results


class Bench:
    """Fakes of the block bench's parts that log their order: trainings that apply the
    moves of a moves file to the record's trained values, fine decks whose branches step
    0.6 and 0.9 mV, and final placements 0.1 mV above the corrected targets."""

    def __init__(self, monkeypatch, replay=True):
        self.order = []
        self.moves = None
        fake_parts(monkeypatch)
        monkeypatch.setattr(run.loop, "select_slack", self.select_slack)
        monkeypatch.setattr(run, "train", self.train)
        monkeypatch.setattr(slices, "trained_decks", self.trained_decks)
        monkeypatch.setattr(slices, "final_decks", self.final_decks)
        monkeypatch.setattr(run.measurements, "load", self.load)
        monkeypatch.setattr(run.links, "Link", FakeLink)
        self.replay = replay

    def select_slack(self, session, table):
        self.order.append("loop")
        return {"dfe_loop_slack_ps": 4.5, "dfe_loop_spacing_ps": 47.955}

    def train(self, session, path, moves_path=None, name="training"):
        assert "placed" not in json.loads(path.read_text())
        record = training_record()
        if moves_path is None:
            self.order.append("train")
            return record
        self.order.append(name)
        self.moves = json.loads(moves_path.read_text())
        record["fine_moves"][0] = self.moves["move"]
        record["fine"][0] = [[max(-15, min(15, trained + move)) for trained, move in zip(pair, moves)]
                             for pair, moves in zip(record["fine_trained"][0], self.moves["move"])]
        record["deskew"][0] = 31
        if not self.replay:
            record["trims"][2][1] = 20
        return record

    def trained_decks(self, session, table, trims, dfe, fines, fine_rows=True):
        self.order.append("decks" if fine_rows else "placement decks")
        assert (trims, dfe, fines) == ([15, 17, 16, 18], [5, 6], [[2, -3], [0, 1], [-15, 15], [4, 4]])
        fine = [{"trim": trim, "retried_cases": 0,
                 "branches": [dict(slices.fine_figures(line(step)), fine_thresholds_mv=line(step))
                              for step in (0.6, 0.9)]} for trim in trims]
        return (fine if fine_rows else None), first_placements(training_record())

    def final_decks(self, session, first, rows):
        self.order.append("final")
        self.rows = rows
        return [{"trim": result["trim"], "dfe": result["dfe"], "fine": [item["fine"] for item in row],
                 "placed_mv": [-13.4, 13.6], "midpoint_mv": 0.1, "retried_cases": 0}
                for result, row in zip(first, rows)]

    def load(self, path):
        self.order.append("model")
        return json.loads(path.read_text())


def test_blocks_trains_again_with_the_moves_of_the_placed_thresholds(monkeypatch, tmp_path):
    bench = Bench(monkeypatch)
    figures, (link, codes) = run.blocks(FakeSession(tmp_path))
    assert bench.order == ["loop", "train", "decks", "retraining", "final", "model"]
    # slice 0's branch 0 is 1.1 mV above its target, 1.83 steps of 0.6 mV: two steps down
    assert bench.moves == {"dfe": [5, 6], "move": [[-1, -4], [-1, 0], [-16, 14], [3, 3]]}
    assert figures["fine_correction_0_0"] == -2 and figures["fine_correction_0_1"] == 0
    assert figures["fine_correction_2_0"] == 0
    # 1.38 steps of the table's 0.8 mV would have made one step
    assert figures["fine_correction_table_differs"] == 1
    assert figures["dfe_skew_first_mv"] == pytest.approx(0.55) and figures["dfe_skew_first_mv_1"] == 0.0
    assert figures["dfe_skew_mv"] == pytest.approx(0.1) and figures["placed_mv_3_1"] == 13.6
    assert figures["fine_max_step_mv"] == pytest.approx(0.9)
    assert bench.rows[0][0]["expected_mv"] == pytest.approx(-12.4 - 1.2)
    final = [[0, -3], [0, 1], [-15, 15], [4, 4]]
    assert codes["fine"] == final and codes["deskew"] == 31 and figures["fine_0_0"] == 0
    assert link.table["placed"]["fine"] == final and link.table["placed"]["thresholds_mv"][0] == [-13.4, 13.6]
    assert link.margin_codes == ([15, 17, 16, 18], [5, 6], 31, final)
    assert figures["margin_ui"] == 0.15 and figures["model_deskew_code"] == 31 and figures["h1_mv"] == 13.5
    written = json.loads((tmp_path / "codes.json").read_text())
    assert written == {"trims": [15, 17, 16, 18], "dfe": [5, 6], "fine": final, "deskew": 31, "slip": 2}
    table = json.loads((tmp_path / "blocks.json").read_text())
    assert table["notes"]["fine_shift_ps"] == slices.FINE_FILL_NOTE
    assert table["loop"] == {"slack_ps": 4.5, "spacing_ps": 47.955}


def test_lane_bench_takes_the_step_from_the_table_without_fine_decks(monkeypatch, tmp_path):
    bench = Bench(monkeypatch)
    figures, (_, codes) = run.blocks(FakeSession(tmp_path), fine_rows=False)
    assert bench.order == ["loop", "train", "placement decks", "retraining", "final", "model"]
    # the ideal table steps 0.8 mV on both branches: 1.1 mV is one step
    assert bench.moves["move"][0] == [0, -4] and codes["fine"][0] == [1, -3]
    assert "fine_max_step_mv" not in figures and "fine_correction_table_differs" not in figures
    assert figures["dfe_skew_mv"] == pytest.approx(0.1)


def test_blocks_fails_when_the_second_training_does_not_replay_the_first(monkeypatch, tmp_path):
    Bench(monkeypatch, replay=False)
    figures = {}
    with pytest.raises(MeasurementError, match="trims"):
        run.blocks(FakeSession(tmp_path), figures=figures)
    assert figures["dfe_skew_first_mv"] == pytest.approx(0.55) and "dfe_skew_mv" not in figures


def test_blocks_without_a_first_placement_keeps_the_first_codes_unplaced(monkeypatch, tmp_path):
    bench = Bench(monkeypatch)

    def trained_decks(session, table, trims, dfe, fines, fine_rows=True):
        bench.order.append("decks")
        first = first_placements(training_record())
        first[1] = None
        return None, first

    monkeypatch.setattr(slices, "trained_decks", trained_decks)
    monkeypatch.setattr(run.loop, "select_slack", lambda session, table: {})
    figures, (link, codes) = run.blocks(FakeSession(tmp_path))
    assert bench.order == ["train", "decks", "model"]
    assert "placed" not in link.table and link.table["loop"]["slack_ps"] is None
    assert "dfe_skew_mv" not in figures and "dfe_skew_first_mv" not in figures and "dfe_loop_slack_ps" not in figures
    assert figures["dfe_skew_first_mv_0"] == pytest.approx(0.55)
    assert codes["fine"] == [[2, -3], [0, 1], [-15, 15], [4, 4]] and not (tmp_path / "moves.json").exists()
