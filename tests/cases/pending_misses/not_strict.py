import pytest


@pytest.mark.xfail(reason="miss:demo:named: the sum comes out one high")
def test_sum():
    assert 1 + 1 == 3


@pytest.mark.xfail(strict=False, reason="miss:demo:named: the product comes out one high")
def test_product():
    assert 2 * 2 == 5


@pytest.mark.xfail
def test_difference():
    assert 2 - 1 == 0


def test_quotient():
    pytest.xfail("miss:demo:named: the quotient comes out one high")
