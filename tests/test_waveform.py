import pathlib

import numpy as np
import pytest

from maywake import prbs, waveform


def test_clean_burst_has_no_errors():
    sequence = prbs.prbs7(127)
    received = (sequence * 3)[40:40 + 256]
    assert waveform.compare(received, sequence) == (0, 256, 40)


def test_one_flipped_bit_is_one_error():
    sequence = prbs.prbs7(127)
    received = (sequence * 3)[5:5 + 256]
    received[100] ^= 1
    errors, bits, offset = waveform.compare(received, sequence)
    assert (errors, bits, offset) == (1, 256, 5)


def test_inverted_burst_is_not_hidden():
    sequence = prbs.prbs7(127)
    received = [1 - bit for bit in (sequence * 3)[:256]]
    errors, _, _ = waveform.compare(received, sequence)
    assert errors > 100


def test_empty_or_non_binary_input_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.compare([], prbs.prbs7(127))
    with pytest.raises(waveform.WaveformError):
        waveform.compare([0, 1, 2], prbs.prbs7(127))


def test_crossings_known_edges():
    time = np.linspace(0, 100e-12, 101)
    value = np.where(time < 30e-12, 0.0, 0.7)
    value = np.interp(time, [0, 30e-12, 40e-12, 70e-12, 80e-12, 100e-12], [0, 0, 0.7, 0.7, 0, 0])
    rising = waveform.crossings(time, value, 0.35, rising=True)
    falling = waveform.crossings(time, value, 0.35, rising=False)
    assert rising == pytest.approx([35e-12], abs=1e-15)
    assert falling == pytest.approx([75e-12], abs=1e-15)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "none.txt", ["a"])
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / "wrdata_garbled.txt", ["a", "b"])
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(CASES / "wrdata_nan.txt", ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-12 2\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(short, ["a", "b"])


def test_wrdata_reads_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 5\n1e-12 2 1e-12 6\n")
    time, columns = waveform.read_wrdata(good, ["a", "b"])
    assert list(time) == [0, 1e-12]
    assert list(columns["b"]) == [5, 6]
