# Margin extractor tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from conftest import run_deck  # noqa: E402
from renlo.loop import curves_from_raw  # noqa: E402
from renlo.margins import MarginError, curve_margins, tian_return_ratio, worst_margins  # noqa: E402

FREQ = np.logspace(1, 9, 161)


def poles(freq, gain, *corners):
    s = 2j * np.pi * freq
    ratio = gain * np.ones_like(s)
    for corner in corners:
        ratio = ratio / (1 + s / (2 * np.pi * corner))
    return ratio


# Solve |T| = 1 for two real poles and return the unity-gain frequency and phase margin
def two_pole_answer(gain, f1, f2):
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    x = (-b + np.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a)
    ugf = np.sqrt(x)
    return ugf, 180 - np.degrees(np.arctan(ugf / f1) + np.arctan(ugf / f2))


@pytest.fixture(scope="module")
def two_pole_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tian_two_pole")
    run_deck("tian_two_pole.sp", folder)
    return folder / "loop.raw"


def test_two_pole_deck(two_pole_raw):
    ugf, pm = two_pole_answer(1000, 1e3, 1e6)
    curves = curves_from_raw(two_pole_raw)
    assert len(curves) == 1
    result = worst_margins(curves)
    print(f"extracted pm {result.pm_deg:.3f} deg at {result.ugf_hz:.5g} Hz, analytic {pm:.3f} deg at {ugf:.5g} Hz")
    assert result.pm_deg == pytest.approx(pm, abs=1.0)
    assert result.ugf_hz == pytest.approx(ugf, rel=0.03)

    # Compare the whole return ratio with the circuit's
    freq, ratio, _ = curves[0]
    expected = poles(freq, 1000, 1e3, 1e6)
    assert np.allclose(ratio, expected, rtol=1e-3)


def test_two_pole_script(two_pole_raw):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(two_pole_raw.parent))
    run = subprocess.run([sys.executable, "-m", "renlo.loop"], cwd=ROOT, capture_output=True, text=True,
                         env=environment)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert sorted(figures) == ["gm_db", "pm_deg", "ugf_hz"]
    assert float(figures["pm_deg"]) == pytest.approx(two_pole_answer(1000, 1e3, 1e6)[1], abs=1.0)
    assert all(line.startswith("note:") for line in run.stdout.splitlines() if " = " not in line)


def test_two_pole_array():
    for f2, gain in ((1e6, 1000), (3e6, 1000), (1e6, 300)):
        ugf, pm = two_pole_answer(gain, 1e3, f2)
        result = curve_margins(FREQ, poles(FREQ, gain, 1e3, f2))
        print(f"f2 {f2:.0e}, gain {gain}: pm {result.pm_deg:.3f} (analytic {pm:.3f}), "
              f"ugf {result.ugf_hz:.5g} (analytic {ugf:.5g})")
        assert result.pm_deg == pytest.approx(pm, abs=1.0)
        assert result.ugf_hz == pytest.approx(ugf, rel=0.03)


def test_tian_counts_forward_and_reverse_loops():
    # Break a random bilateral two-port at the probe and compare with (y12 + y21) / (y11 + y22)
    generator = np.random.default_rng(1)
    for trial in range(5):
        y = generator.normal(size=(2, 2)) + 1j * generator.normal(size=(2, 2))

        # Solve pin, load and probe current for a series volt and for an amp into pin
        def probe(volts, amps):
            system = np.array([[y[0, 0], y[0, 1], 1], [y[1, 0], y[1, 1], -1], [1, -1, 0]])
            return np.linalg.solve(system, np.array([amps, 0, volts]))

        first, second = probe(1, 0), probe(0, 1)
        ratio = tian_return_ratio(first[0], first[1], first[2], second[0], second[2])
        expected = (y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1])
        print(f"trial {trial}: T {complex(ratio):.6f}, expected {expected:.6f}")
        assert abs(ratio - expected) < 1e-9 * abs(expected)


def test_three_pole_gain_margin():
    # Three equal poles at 1 MHz with a gain of 2 reach -180 deg at sqrt(3) MHz, where |T| is 1/4
    result = curve_margins(FREQ, poles(FREQ, 2.0, 1e6, 1e6, 1e6))
    x = np.sqrt(2 ** (2 / 3) - 1)
    print(f"pm {result.pm_deg:.3f}, gm {result.gm_db:.3f}, crossings {result.phase_crossings}")
    assert result.gm_db == pytest.approx(20 * np.log10(4), abs=0.3)
    assert result.pm_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=1.0)
    assert result.ugf_hz == pytest.approx(x * 1e6, rel=0.03)
    assert result.phase_crossings[0][0] == pytest.approx(np.sqrt(3) * 1e6, rel=0.03)
    assert result.notes == []


def test_worst_is_independent_of_order():
    weak = (FREQ, poles(FREQ, 1000, 1e3, 0.5e6), "weak")
    strong = (FREQ, poles(FREQ, 1000, 1e3, 3e6), "strong")
    first = worst_margins([weak, strong])
    second = worst_margins([strong, weak])
    print(f"pm {first.pm_deg:.3f} deg, gm {first.gm_db:.3f} dB, ugf {first.ugf_hz:.5g} Hz")
    assert (first.pm_deg, first.gm_db, first.ugf_hz, first.notes) == \
        (second.pm_deg, second.gm_db, second.ugf_hz, second.notes)
    assert first.pm_deg == pytest.approx(two_pole_answer(1000, 1e3, 0.5e6)[1], abs=1.0)
    assert first.pm_deg < two_pole_answer(1000, 1e3, 3e6)[1] - 10
    assert first.ugf_hz == pytest.approx(two_pole_answer(1000, 1e3, 0.5e6)[0], rel=0.03)


def test_curve_that_never_crosses_0_db():
    with pytest.raises(MarginError, match="never crosses 0 dB") as error:
        curve_margins(FREQ, poles(FREQ, 0.5, 1e3))
    print(error.value)
    with pytest.raises(MarginError, match="misses the unity-gain frequency") as error:
        curve_margins(FREQ, poles(FREQ, 0.5, 1e10) * (1 + 2j * np.pi * FREQ / (2 * np.pi * 1e3)))
    print(error.value)
    with pytest.raises(MarginError):
        worst_margins([(FREQ, poles(FREQ, 1000, 1e3, 1e6), "good"), (FREQ, poles(FREQ, 0.5, 1e3), "flat")])


def test_phase_never_reaches_180():
    # A pole at 1 MHz and a zero at 10 MHz turn the phase back at sqrt(10) MHz, -144.9 deg
    s = 2j * np.pi * FREQ
    ratio = poles(FREQ, 1e5, 1.0, 1e6) * (1 + s / (2 * np.pi * 1e7))
    closest = np.sqrt(1e6 * 1e7)
    expected = -20 * np.log10(abs(1e5 / (1j * closest) / (1 + 1j * closest / 1e6) * (1 + 1j * closest / 1e7)))
    result = worst_margins([(FREQ, ratio, "lead")])
    print(f"gm {result.gm_db:.3f} dB (analytic {expected:.3f}), notes {result.notes}")
    assert result.gm_db == pytest.approx(expected, abs=0.2)
    assert len(result.notes) == 1
    note = result.notes[0]
    assert note.startswith("note: lead: phase never reaches -180 deg") and "closest approach" in note
    assert f"{closest:.4g} Hz" in note


def test_conditional_crossings_are_counted():
    # An integrator with a double pole at 1 kHz and a double zero at 30 kHz dips below -180 deg at high gain
    s = 2j * np.pi * FREQ
    ratio = (1 + s / (2 * np.pi * 3e4)) ** 2 / ((s / (2 * np.pi * 9e8)) * (1 + s / (2 * np.pi * 1e3)) ** 2)
    result = curve_margins(FREQ, ratio, "conditional")
    print(f"pm {result.pm_deg:.3f}, gm {result.gm_db:.3f}, notes {result.notes}")
    assert len([crossing for crossing in result.phase_crossings if crossing[2]]) == 2
    assert result.gm_db < -40
    assert sum("conditional stability" in note for note in result.notes) == 2
    assert result.pm_deg == pytest.approx(180 - 90 - 2 * np.degrees(np.arctan(result.ugf_hz / 1e3))
                                          + 2 * np.degrees(np.arctan(result.ugf_hz / 3e4)), abs=0.5)


def test_wrong_polarity_reads_as_no_margin():
    result = curve_margins(FREQ, -poles(FREQ, 1000, 1e3, 1e6), "inverted")
    print(f"pm {result.pm_deg:.3f}, notes {result.notes}")
    assert result.pm_deg < 0
    assert any("polarity" in note for note in result.notes)
