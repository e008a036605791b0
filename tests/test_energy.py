import shutil

import pytest

import spicerun

ROOT = spicerun.ROOT
TOLERANCE = 0.05
CLOAD = 200e-15
FREQUENCY = 500e6
BIT_RATE = 16e9


def within(measured, expected, tolerance=TOLERANCE):
    return abs(measured / expected - 1.0) <= tolerance


def test_tolerance_rejects_a_factor_of_two():
    assert within(1.04, 1.0)
    assert within(0.96, 1.0)
    assert not within(2.0, 1.0)
    assert not within(0.5, 1.0)


def supply_of(header):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0] == ".param" and words[1] == "vdd":
            return float(words[2])
    raise AssertionError("no vdd in the header")


def test_energy_of_a_known_switched_load(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = spicerun.corner_header("tt")
    folder = spicerun.prepare(tmp_path, header_text=header)
    shutil.copyfile(ROOT / "bench" / "energy_check.sp", folder / "energy_check.sp")
    figures = spicerun.run(folder, folder / "energy_check.sp")
    missing = {"energy_pj_per_bit", "supply_uw", "chain_uw", "expected_uw", "out_swing"} - set(figures)
    assert not missing, f"the energy check printed no {sorted(missing)}"

    vdd = supply_of(header)
    expected_uw = CLOAD * vdd**2 * FREQUENCY * 1e6
    assert figures["expected_uw"] == pytest.approx(expected_uw, rel=1e-6)
    # the load swings rail to rail, so it takes exactly C V^2 a cycle from vdd
    assert figures["out_swing"] > 0.99 * vdd
    # the chain's own draw (gate and drain charge, crowbar, leakage), measured on a twin
    # without the load, stays under 3 %
    assert figures["chain_uw"] < 0.03 * expected_uw
    assert within(figures["energy_pj_per_bit"], expected_uw * 1e-6 / BIT_RATE * 1e12)
    assert within(figures["supply_uw"], expected_uw)
    assert figures["supply_uw"] - figures["chain_uw"] == pytest.approx(expected_uw, rel=0.01)
