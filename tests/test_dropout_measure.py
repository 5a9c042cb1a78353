# Low-supply figure of the dropout bench

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from renlo.nodal import library_text  # noqa: E402

TYPICAL = {"name": "tt", "process": "tt"}


# Run bench/dropout.sp with the stand-in regulator and the two outputs given
def droop(tmp_path, v33, v23):
    deck = (ROOT / "bench/dropout.sp").read_text()
    stub = (ROOT / "tests/cases/dropout_stub.sp").resolve()
    deck = deck.replace('.include "../spice/renlo.spice"',
                        f'{library_text(TYPICAL)}\n.include "{stub}"\n.param v33={v33} v23={v23}')
    assert str(stub) in deck, "bench/dropout.sp no longer includes ../spice/renlo.spice"
    (tmp_path / "dropout.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "dropout.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^droop_pct\s*=\s*(\S+)", done.stdout)
    assert found, f"no droop_pct printed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    print(f"v33 {v33} V, v23 {v23} V: droop_pct {found[-1]}")
    return float(found[-1])


@pytest.mark.parametrize("v33, v23", [(1.79, 1.84), (1.84, 1.79)])
def test_droop_is_a_magnitude(tmp_path, v33, v23):
    expected = 100 * abs(v23 - v33) / v33
    assert droop(tmp_path, v33, v23) == pytest.approx(expected, rel=1e-4)
    assert expected > 2


def test_droop_small(tmp_path):
    assert droop(tmp_path, 1.8, 1.791) == pytest.approx(0.5, rel=1e-4)
