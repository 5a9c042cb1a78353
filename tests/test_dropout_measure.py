# Low-supply figure of the dropout bench

import pytest

from conftest import run_bench_with_stub


# Run bench/dropout.sp with the stand-in regulator and the two outputs given
def droop(tmp_path, v33, v23):
    found = run_bench_with_stub(tmp_path, "dropout.sp", "dropout_stub.sp", {"v33": v33, "v23": v23}, ["droop_pct"])
    return found["droop_pct"]


@pytest.mark.parametrize("v33, v23", [(1.79, 1.84), (1.84, 1.79)])
def test_droop_is_a_magnitude(tmp_path, v33, v23):
    expected = 100 * abs(v23 - v33) / v33
    assert droop(tmp_path, v33, v23) == pytest.approx(expected, rel=1e-4)
    assert expected > 2


def test_droop_small(tmp_path):
    assert droop(tmp_path, 1.8, 1.791) == pytest.approx(0.5, rel=1e-4)
