# Deviation figures of the line-step bench

import pytest

from conftest import run_bench_with_stub

NAMES = ["up_peak_mv", "up_dip_mv", "down_peak_mv", "down_dip_mv", "dev_mv"]
EXTREMES = ["vout_max", "vout_min", "cq_forward_mv"]


# Run bench/linestep.sp with the stand-in regulator and the deviations given, in volts
def figures(tmp_path, a, b, c, d):
    parameters = {"vdd": 3.3, "a": a, "b": b, "c": c, "d": d}
    return run_bench_with_stub(tmp_path, "linestep.sp", "linestep_stub.sp", parameters, NAMES + EXTREMES)


# Unequal deviations, the largest on either edge and of either sign
@pytest.mark.parametrize("a, b, c, d", [(0.2, 0.05, 0.1, 0.06), (0.06, 0.1, 0.05, 0.2)])
def test_each_deviation_against_its_own_level(tmp_path, a, b, c, d):
    found = figures(tmp_path, a, b, c, d)
    for name, value in zip(NAMES, (a, b, c, d, max(a, b, c, d))):
        assert found[name] == pytest.approx(1e3 * value, rel=1e-3, abs=0.05), name


# The output's extremes, and Cq's rise above V1 read from node voltages
def test_extremes_and_cq_rise(tmp_path):
    found = figures(tmp_path, 0.2, 0.05, 0.1, 0.06)
    assert found["vout_max"] == pytest.approx(1.802 + 0.2, abs=1e-4)
    assert found["vout_min"] == pytest.approx(1.8 - 0.06, abs=1e-4)
    assert found["cq_forward_mv"] == pytest.approx(150, abs=0.1)
