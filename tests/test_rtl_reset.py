import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import reset_test  # noqa: E402

UNRESET = "            word <= '0;\n"


def test_every_output_known_after_reset(tmp_path):
    assert reset_test.run(tmp_path) == 0


def test_an_unreset_output_is_counted(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    top = copy / "maywake_logic.sv"
    text = top.read_text()
    assert text.count(UNRESET) == 1
    top.write_text(text.replace(UNRESET, ""))
    assert reset_test.run(tmp_path / "run", rtl=copy) == 256


def test_no_rtl_cannot_pass(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(tmp_path, rtl=tmp_path)
