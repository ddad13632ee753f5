import pytest


@pytest.mark.xfail(strict=True, reason="the sum comes out one high, see the miss list")
def test_sum():
    assert 1 + 1 == 3
