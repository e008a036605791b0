import statistics

import pytest

import mismatch

CELLS = """
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=2
N2 y a vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends
"""


def test_paths_follow_the_hierarchy():
    subckts = mismatch.read_subckts([CELLS])
    paths = [path for path, _ in mismatch.devices(subckts, "pair", "xlane.xp0")]
    assert paths == ["xlane.xp0.x1.n1", "xlane.xp0.x1.n2", "xlane.xp0.x2.n1", "xlane.xp0.x2.n2"]


def test_block_deck_gets_the_lane_values():
    subckts = mismatch.read_subckts([CELLS])
    lines = mismatch.alter_lines(subckts, [("xdut", "pair", "xlane.xp0")])
    assert lines[0].startswith("alter @n.xdut.x1.n1[delvtrand] = ")
    value = float(lines[0].split("=")[-1])
    assert value == pytest.approx(mismatch.draw("xlane.xp0.x1.n1"), rel=1e-6)
    assert value != mismatch.draw("xlane.xp1.x1.n1")


def test_draw_has_the_stated_sigma():
    values = [mismatch.draw(f"xlane.n{index}") for index in range(4000)]
    assert abs(statistics.mean(values)) < 0.0015
    assert 0.0135 < statistics.pstdev(values) < 0.0165
    assert mismatch.draw("xlane.n1", seed_name="another") != mismatch.draw("xlane.n1")
