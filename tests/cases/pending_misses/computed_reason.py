import pytest

ROW = "miss:demo:named"


@pytest.mark.xfail(strict=True, reason=f"{ROW}: the sum comes out one high")
def test_sum():
    assert 1 + 1 == 3
