# Deviation figures of the load-step bench

import pytest

from conftest import run_bench_with_stub


# Run bench/step.sp with the stand-in regulator and the deviations given, in volts
def figures(tmp_path, dh, ph, pl, dl):
    parameters = {"vdd": 3.3, "dh": dh, "ph": ph, "pl": pl, "dl": dl}
    return run_bench_with_stub(tmp_path, "step.sp", "step_stub.sp", parameters, ["dip_mv", "peak_mv", "cq_forward_mv"])


# Unequal deviations, the larger one in either window
@pytest.mark.parametrize("dh, ph, pl, dl", [(0.2, 0.05, 0.1, 0.06), (0.06, 0.1, 0.05, 0.2)])
def test_largest_deviation_of_each_sign(tmp_path, dh, ph, pl, dl):
    found = figures(tmp_path, dh, ph, pl, dl)
    assert found["dip_mv"] == pytest.approx(1e3 * max(dh, dl), rel=1e-3)
    assert found["peak_mv"] == pytest.approx(1e3 * max(ph, pl), rel=1e-3)


# A rebound below the level after the load is released counts as a dip
def test_rebound_after_release_is_a_dip(tmp_path):
    found = figures(tmp_path, 0.01, 0.02, 0.03, 0.055)
    assert found["dip_mv"] == pytest.approx(55, rel=1e-3)
    assert found["peak_mv"] == pytest.approx(30, rel=1e-3)


# Cq's rise above V1 is read from node voltages in both regulators
def test_cq_rise(tmp_path):
    found = figures(tmp_path, 0.01, 0.02, 0.03, 0.055)
    assert found["cq_forward_mv"] == pytest.approx(50, abs=0.1)
