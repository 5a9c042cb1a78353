# Figures of the start-up-then-steps bench

import pytest

from conftest import run_bench_with_stub


# Each window is judged against the level that ends it, and Cq's rise only after the supply step
def test_windows_and_cq_rise(tmp_path):
    found = run_bench_with_stub(tmp_path, "sequence.sp", "sequence_stub.sp", {"vdd": 3.3},
                                ["line_dev_mv", "load_dev_mv", "cq_forward_mv"])
    assert found["line_dev_mv"] == pytest.approx(70, abs=0.5)
    assert found["load_dev_mv"] == pytest.approx(200, abs=0.5)
    assert found["cq_forward_mv"] == pytest.approx(60, abs=0.5)
