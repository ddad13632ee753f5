import pytest


@pytest.mark.xfail(strict=True, reason="miss:demo:named: the sum comes out one high")
def test_sum():
    assert 1 + 1 == 3


@pytest.mark.parametrize("value", [1, pytest.param(2, marks=pytest.mark.xfail(
    strict=True, reason="two is not odd (miss:demo:param)"))])
def test_odd(value):
    assert value % 2 == 1
