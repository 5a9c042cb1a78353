# Figures of the no-load hold bench

import pytest

from conftest import run_bench_with_stub


# The ripple counts only the last 20 us, and the supply current is averaged there
def test_ripple_window_and_supply_current(tmp_path):
    found = run_bench_with_stub(tmp_path, "noload.sp", "noload_stub.sp", {"vdd": 3.3},
                                ["ripple_mv", "noload_ua"])
    assert found["ripple_mv"] == pytest.approx(1.5, abs=0.01)
    assert found["noload_ua"] == pytest.approx(50, rel=1e-3)
