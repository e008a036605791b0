import pytest

from maywake import prbs


def test_first_bits_of_all_ones_seed():
    assert "".join(map(str, prbs.prbs7(21))) == "111111100000010000011"


def test_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127]


def test_bad_seed_is_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_pwl_edges_sit_on_bit_boundaries():
    points = prbs.pwl([0, 1, 1, 0], ui=62.5e-12, edge=20e-12, low=0.0, high=0.7, start=1e-9)
    assert points[1] == (1e-9 + 62.5e-12, 0.0)
    assert points[2] == pytest.approx((1e-9 + 62.5e-12 + 20e-12, 0.7))
    assert points[3] == pytest.approx((1e-9 + 3 * 62.5e-12, 0.7))
    assert points[4] == pytest.approx((1e-9 + 3 * 62.5e-12 + 20e-12, 0.0))
