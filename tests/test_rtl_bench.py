import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import frontend  # noqa: E402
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
