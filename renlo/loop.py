# Loop bench post script

import os
import sys
from pathlib import Path

import numpy as np

from renlo.margins import MarginError, tian_return_ratio, worst_margins
from renlo.rawfile import RawFileError, read_raw

PIN = "v(pin)"
LOAD = "v(load)"
PROBE = "i(vinj)"


class LoopBenchError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


# A voltage-injection plot has 1 V across the probe and a current-injection plot none.
def classify(plot, number, path):
    for name in (PIN, LOAD, PROBE):
        if not plot.has(name):
            raise LoopBenchError(f"{path}: plot {number} ({plot.name}) has no vector {name}; "
                                 f"it holds {', '.join(plot.names())}")
    if not plot.is_complex or plot.scale_name != "frequency":
        raise LoopBenchError(f"{path}: plot {number} ({plot.name}) is not an AC sweep")

    across = plot[PIN] - plot[LOAD]
    if np.allclose(across, 1.0, rtol=0, atol=1e-6):
        return "voltage"
    if np.all(np.abs(across) <= 1e-9 * np.maximum(1.0, np.abs(plot[PIN]))):
        return "current"
    raise LoopBenchError(f"{path}: plot {number} ({plot.name}) is neither a voltage-injection run "
                         "(1 V across the probe) nor a current-injection run (none)")


def curves_from_raw(path):
    plots = read_raw(path)
    progress(f"read {len(plots)} plots from {path}")

    runs = {"voltage": [], "current": []}
    for number, plot in enumerate(plots, start=1):
        runs[classify(plot, number, path)].append((number, plot))
    if not runs["voltage"] or len(runs["voltage"]) != len(runs["current"]):
        raise LoopBenchError(f"{path}: {len(runs['voltage'])} voltage-injection and {len(runs['current'])} "
                             "current-injection plots; the Tian probe needs one of each per curve")

    # Pair the runs in file order, one curve per pair
    curves = []
    for (first, voltage), (second, current) in zip(runs["voltage"], runs["current"]):
        label = f"curve {len(curves) + 1} (plots {first} and {second})"
        freq = voltage["frequency"].real
        if not np.array_equal(freq, current["frequency"].real):
            raise LoopBenchError(f"{path}: {label}: the two runs have different frequency points")
        ratio = tian_return_ratio(voltage[PIN], voltage[LOAD], voltage[PROBE], current[PIN], current[PROBE])
        curves.append((freq, ratio, label))
    return curves


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m renlo.loop [RAWFILE]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "loop.raw"
    else:
        print("error: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        curves = curves_from_raw(path)
        result = worst_margins(curves)
    except (RawFileError, MarginError, LoopBenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for curve in result.curves:
        progress(f"{curve.label}: ugf {curve.ugf_hz:.4g} Hz, pm {curve.pm_deg:.2f} deg, gm {curve.gm_db:.2f} dB")
    print(f"pm_deg = {result.pm_deg:.4f}")
    print(f"gm_db = {result.gm_db:.4f}")
    print(f"ugf_hz = {result.ugf_hz:.6g}")
    for note in result.notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
