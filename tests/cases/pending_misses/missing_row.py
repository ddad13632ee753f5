import pytest


@pytest.mark.xfail(strict=True, reason="miss:demo:absent: the sum comes out one high")
def test_sum():
    assert 1 + 1 == 3
