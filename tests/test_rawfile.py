# Raw reader tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from conftest import run_deck  # noqa: E402
from renlo.rawfile import RawFileError, read_raw  # noqa: E402


def run_loop(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "renlo.loop", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_formats")
    run_deck("raw_formats.sp", folder)
    return folder / "binary.raw", folder / "ascii.raw"


def test_binary_and_ascii_agree(raw_files):
    binary, ascii = (read_raw(path) for path in raw_files)
    print("plots:", [plot.name for plot in binary])
    assert [plot.name for plot in binary] == ["Operating Point", "Transient Analysis", "AC Analysis"]
    assert [plot.name for plot in ascii] == [plot.name for plot in binary]

    for left, right in zip(binary, ascii):
        assert left.names() == right.names()
        assert left.is_complex == right.is_complex
        assert left.points == right.points
        for name in left.names():
            assert np.allclose(left[name], right[name], rtol=1e-12, atol=1e-300), f"{left.name}: {name}"


def test_values_are_the_circuits(raw_files):
    for path in raw_files:
        operating, transient, ac = read_raw(path)
        print(f"checking {path.name}")
        assert not operating.is_complex and not transient.is_complex and ac.is_complex
        assert operating.points == 1
        assert operating["v(out)"][0] == pytest.approx(1.0, rel=1e-9)

        # Compare the RC response, real and imaginary parts in their places
        freq = ac["frequency"].real
        expected = 1.0 / (1.0 + 2j * np.pi * freq * 1e3 * 1e-9)
        assert len(freq) == 41
        assert np.allclose(ac["v(out)"], expected, rtol=1e-6)
        assert np.all(np.diff(transient["time"]) > 0)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match="absent.raw: no such raw file"):
        read_raw(path)


def test_truncated_binary(raw_files, tmp_path):
    blob = raw_files[0].read_bytes()
    for keep in (len(blob) - 1, len(blob) - 700, len(blob) // 2, 60):
        path = tmp_path / "truncated.raw"
        path.write_bytes(blob[:keep])
        with pytest.raises(RawFileError) as error:
            read_raw(path)
        print(f"kept {keep} bytes: {error.value}")
        assert "truncated.raw" in str(error.value)


def test_garbled_headers(raw_files, tmp_path):
    text = raw_files[1].read_text()
    cases = {
        "points": (text.replace("No. Points: 41", "No. Points: 4x1"), "not a whole number"),
        "flags": (text.replace("Flags: complex", "Flags: cmplx"), "neither real nor complex"),
        "keyword": (text.replace("Plotname: AC Analysis", "Plotnme: AC Analysis"), "unexpected header line"),
        "variable": (text.replace("\t2\tv(out)\tvoltage", "\t2 v(out)"), "variable 2 line is garbled"),
        "value": (text.replace("1.000000000000000e+04,0.000000000000000e+00",
                               "1.000000000000000e+04;0.000000000000000e+00", 1), "not a complex number"),
        "no points": (text.replace("No. Points: 41", "No. Points: 0"), "plot has no points"),
        "tail": (text + "garbage after the last plot\n", "unexpected header line"),
    }
    for name, (garbled, message) in cases.items():
        assert garbled != text, name
        path = tmp_path / f"{name.replace(' ', '_')}.raw"
        path.write_text(garbled)
        with pytest.raises(RawFileError, match=message) as error:
            read_raw(path)
        print(f"{name}: {error.value}")


def test_binary_count_mismatch(raw_files, tmp_path):
    blob = raw_files[0].read_bytes()
    path = tmp_path / "count.raw"
    path.write_bytes(blob.replace(b"No. Points: 41", b"No. Points: 40"))
    with pytest.raises(RawFileError, match="not a plot header") as error:
        read_raw(path)
    print(error.value)


def test_loop_script_fails_on_bad_files(raw_files, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(raw_files[0].read_bytes()[:-100])
    for path in (tmp_path / "absent.raw", garbled):
        run = run_loop(path)
        print(f"{path.name}: exit {run.returncode}, {run.stderr.strip()}")
        assert run.returncode != 0
        assert path.name in run.stderr
        assert " = " not in run.stdout

    # Run with no argument and no SIGNOFF_DIR
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    run = subprocess.run([sys.executable, "-m", "renlo.loop"], cwd=ROOT, capture_output=True, text=True,
                         env=environment)
    assert run.returncode != 0 and "SIGNOFF_DIR" in run.stderr


def test_loop_script_rejects_plots_without_the_probe(raw_files):
    run = run_loop(raw_files[0])
    print(run.stderr.strip())
    assert run.returncode != 0
    assert "no vector v(pin)" in run.stderr
