# Deviation figures of the line-step bench

import pytest

from conftest import run_bench_with_stub

NAMES = ["up_peak_mv", "up_dip_mv", "down_peak_mv", "down_dip_mv", "dev_mv"]


# Run bench/linestep.sp with the stand-in regulator and the deviations given, in volts
def figures(tmp_path, a, b, c, d):
    parameters = {"vdd": 3.3, "a": a, "b": b, "c": c, "d": d}
    return run_bench_with_stub(tmp_path, "linestep.sp", "linestep_stub.sp", parameters, NAMES)


# Unequal deviations, the largest on either edge and of either sign
@pytest.mark.parametrize("a, b, c, d", [(0.2, 0.05, 0.1, 0.06), (0.06, 0.1, 0.05, 0.2)])
def test_each_deviation_against_its_own_level(tmp_path, a, b, c, d):
    found = figures(tmp_path, a, b, c, d)
    for name, value in zip(NAMES, (a, b, c, d, max(a, b, c, d))):
        assert found[name] == pytest.approx(1e3 * value, rel=1e-3, abs=0.05), name
