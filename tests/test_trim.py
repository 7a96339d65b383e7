import pytest

from romtau import trim


def test_nearest_zero_in_both_orders():
    gains = {0: -3.0, 1: -2.1, 2: -1.3, 3: -0.2, 4: 0.5, 5: 1.2, 6: 2.0, 7: 2.7}
    assert trim.choose(gains) == (3, pytest.approx(0.2))
    assert trim.choose(dict(reversed(list(gains.items())))) == (3, pytest.approx(0.2))


def test_positive_side_wins_when_nearer():
    gains = {0: -3.0, 1: -2.1, 2: -1.3, 3: -0.6, 4: 0.1, 5: 0.8, 6: 1.5, 7: 2.2}
    assert trim.choose(gains) == (4, pytest.approx(0.1))


def test_missing_code_fails():
    with pytest.raises(ValueError):
        trim.choose({0: -1.0, 1: 0.2})
