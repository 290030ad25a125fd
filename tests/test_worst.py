import pytest

from maltau import worst


def test_largest_in_both_orders():
    assert worst.largest([1.5, 4.2]) == 4.2
    assert worst.largest([4.2, 1.5]) == 4.2


def test_largest_magnitude_keeps_sign_in_both_orders():
    assert worst.largest_magnitude([-6.0, 2.0]) == -6.0
    assert worst.largest_magnitude([2.0, -6.0]) == -6.0
    assert worst.largest_magnitude([3.0, -1.0]) == 3.0


def test_nothing_to_pick_raises():
    with pytest.raises(ValueError):
        worst.largest([])
    with pytest.raises(ValueError):
        worst.largest_magnitude([])
