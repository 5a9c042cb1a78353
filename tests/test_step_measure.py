# Deviation figures of the load-step bench

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from renlo.nodal import library_text  # noqa: E402

TYPICAL = {"name": "tt", "process": "tt"}


# Run bench/step.sp with the stand-in regulator and the deviations given, in volts
def figures(tmp_path, dh, ph, pl, dl):
    deck = (ROOT / "bench/step.sp").read_text()
    stub = (ROOT / "tests/cases/step_stub.sp").resolve()
    deck = deck.replace('.include "../spice/renlo.spice"',
                        f'{library_text(TYPICAL)}\n.include "{stub}"\n'
                        f'.param vdd=3.3 dh={dh} ph={ph} pl={pl} dl={dl}')
    assert str(stub) in deck, "bench/step.sp no longer includes ../spice/renlo.spice"
    (tmp_path / "step.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "step.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {}
    for name in ("dip_mv", "peak_mv"):
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)
        assert values, f"no {name} printed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
        found[name] = float(values[-1])
    print(f"dh {dh}, ph {ph}, pl {pl}, dl {dl}: {found}")
    return found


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
