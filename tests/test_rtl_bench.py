import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import frontend  # noqa: E402
import software  # noqa: E402
import trace_plot  # noqa: E402


def as_int(bits):
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


def test_burst_opens_with_the_frame_after_a_quiet_line():
    bits = frontend.burst_bits(-4, 60)
    assert list(bits[:4]) == [0, 0, 0, 0]
    assert as_int(bits[4:36]) == frontend.FRAME
    assert "".join(map(str, bits[36:57])) == "111111100000010000011"


def test_prbs_stream_repeats_every_127_bits():
    assert np.array_equal(frontend.prbs_bits(5, 40), frontend.prbs_bits(132, 40))
    assert not np.array_equal(frontend.prbs_bits(5, 40), frontend.prbs_bits(6, 40))


@pytest.mark.parametrize("shift", [1, -1, 3, -5])
def test_boundary_shift_found_in_both_directions(shift):
    import test_logic
    received = as_int(frontend.burst_bits(shift, 64))
    assert test_logic.boundary_shift(received) == (shift, 0)


def test_decision_errors_do_not_move_the_boundary():
    import test_logic
    received = as_int(frontend.burst_bits(0, 64)) ^ (1 << 40) ^ (1 << 3)
    assert test_logic.boundary_shift(received) == (0, 2)


def test_trace_without_its_columns_is_refused(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("cycle,state\n1,2\n")
    with pytest.raises(ValueError):
        trace_plot.read(path)
    path.write_text(",".join(trace_plot.COLUMNS) + "\n")
    with pytest.raises(ValueError):
        trace_plot.read(path)


def test_trace_with_an_unknown_state_is_refused(tmp_path):
    path = tmp_path / "trace.csv"
    row = ["0"] * len(trace_plot.COLUMNS)
    path.write_text(",".join(trace_plot.COLUMNS) + "\n" + ",".join(row) + "\n")
    assert trace_plot.read(path)[0]["state"] == 0
    row[1] = "9"
    path.write_text(",".join(trace_plot.COLUMNS) + "\n" + ",".join(row) + "\n")
    with pytest.raises(ValueError):
        trace_plot.read(path)


def test_branch_flags_follow_the_fine_port_order():
    # bit 8 dq + 2 phase + branch, DQs 4 to 7 in the second word
    flags = software.branch_flags(1 << (8 * 3 + 2 * 2 + 1), 1 << (8 * 2 + 2 * 1))
    assert software.flagged(flags) == [(3, 2, 1), (6, 1, 0)]
    assert software.flagged(software.branch_flags(0, 0)) == []


@pytest.mark.parametrize("move, field", [(0, 0), (1, 1), (-1, 63), (31, 31), (-32, 32), (-5, 59)])
def test_move_fields_are_six_bit_twos_complement(move, field):
    assert software.move_field(move) == field


@pytest.mark.parametrize("move", [32, -33])
def test_move_outside_the_field_is_refused(move):
    with pytest.raises(ValueError):
        software.move_field(move)


def test_fine_fields_are_sign_and_magnitude():
    import test_logic
    value = (0b10011 << 5 * 3) | (0b00111 << 5 * 4) | (0b10000 << 5 * 63)
    assert [test_logic.fine_field(value, index) for index in (3, 4, 63, 0)] == [-3, 7, 0, 0]


def test_moves_file_of_dq_0(tmp_path):
    path = tmp_path / "moves.json"
    path.write_text('{"dfe": [5, 6], "move": [[2, -1], [0, 0], [-32, 31], [-3, 4]]}')
    assert software.load_moves(path) == ((5, 6), [[2, -1], [0, 0], [-32, 31], [-3, 4]])


@pytest.mark.parametrize("text", [
    '{"dfe": [5, 6], "move": [[2, -1], [0, 0], [1, 1]]}',
    '{"dfe": [5, 6], "move": [[2, -1], [0, 0], [1, 1], [3]]}',
    '{"dfe": [5, 8], "move": [[2, -1], [0, 0], [1, 1], [3, 3]]}',
    '{"dfe": [5], "move": [[2, -1], [0, 0], [1, 1], [3, 3]]}',
    '{"dfe": [5, 6], "move": [[2, -1], [0, 0], [1, 32], [3, 3]]}',
    '{"dfe": [5, 6], "move": [[2, -1], [0, 0], [1, 1.5], [3, 3]]}',
    '{"dfe": [5, true], "move": [[2, -1], [0, 0], [1, 1], [3, 3]]}',
    '{"dfe": [5, 6], "move": [[2, -1], [0, 0], [1, 1], [3, 3]], "fine": []}',
    '{"dfe": [5, 6]}',
    '[[5, 6]]',
    '{"dfe": [5, 6], "move": [[2, -1], [0, 0',
])
def test_garbled_moves_file_is_refused(tmp_path, text):
    path = tmp_path / "moves.json"
    path.write_text(text)
    with pytest.raises(software.MovesError):
        software.load_moves(path)


def test_missing_moves_file_is_refused(tmp_path):
    with pytest.raises(software.MovesError, match="cannot be read"):
        software.load_moves(tmp_path / "none.json")


@pytest.mark.parametrize("text", [None, '{"dfe": [5, 6], "move": [[2, -1]]}'])
def test_training_run_stops_on_a_missing_or_garbled_moves_file(tmp_path, text):
    import subprocess
    table = tmp_path / "table.json"
    table.write_text("{}")
    moves = tmp_path / "moves.json"
    if text is not None:
        moves.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "train.py"), "--table", str(table), "--folder",
                             str(tmp_path / "run"), "--moves", str(moves)], capture_output=True, text=True)
    assert result.returncode != 0 and "moves:" in result.stderr
    assert not (tmp_path / "run").exists()
