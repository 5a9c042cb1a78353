# Supply ripple paths to the output

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from renlo import model, nodal
from renlo.netlist import NetlistError
from renlo.nodal import Network, NodalError

SUPPLY = "VIN"
OUTPUT = "LOAD"

# Largest relative gap allowed between the summed paths and the solved response
TOLERANCE = 1e-6


@dataclass
class Paths:
    freq: np.ndarray
    total: np.ndarray
    contributions: dict


# Split v(output)/v(supply) of a network into one term per element that joins the supply to another node.
# With the supply node held at its ripple, the other nodes obey Y_nn v_n = -Y_ns v_s, so each element's
# share of -Y_ns v_s is a current that it injects, and the held network's transfer carries it to the output.
def split(network, freq, drive, supply=SUPPLY, output=OUTPUT):
    if set(drive) != {supply}:
        raise NodalError(f"the ripple must be driven into {supply} alone, not {', '.join(sorted(drive))}")
    names, conductance, capacitance = network.matrices()
    for node in (supply, output):
        if node not in names:
            raise NodalError(f"the node {node} is not in the network")
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * np.pi * freq

    # Solve the transfer from a current into each held node to the output, by the adjoint system
    held = [name for name in names if name != supply]
    rows = [names.index(name) for name in held]
    admittance = (conductance + s[:, None, None] * capacitance)[:, rows][:, :, rows]
    unit = np.zeros(len(held), dtype=complex)
    unit[held.index(output)] = 1
    try:
        transfer = np.linalg.solve(np.swapaxes(admittance, 1, 2),
                                   np.broadcast_to(unit, (len(s), len(held)))[..., None])[..., 0]
    except np.linalg.LinAlgError:
        raise NodalError("the held network is singular, so some node has no path to ground or supply") from None

    # Sum each element's injected current times its transfer
    contributions = {}
    for element in network.elements:
        local, element_g, element_c = Network([element]).matrices()
        if supply not in local or local == [supply]:
            continue
        column = local.index(supply)
        term = np.zeros(len(s), dtype=complex)
        for k, name in enumerate(local):
            if name != supply:
                injected = -(element_g[k, column] + s * element_c[k, column])
                term += transfer[:, held.index(name)] * injected
        contributions[element.label] = contributions.get(element.label, 0) + term

    # Check the sum against the solved response
    solved = network.response(freq, drive)
    total = solved[output] / solved[supply]
    summed = sum(contributions.values())
    gap = np.max(np.abs(summed - total) / np.maximum(np.abs(total), 1e-300))
    if gap > TOLERANCE:
        raise NodalError(f"the paths sum to within {gap:.2e} of the response, more than {TOLERANCE:g}")
    return Paths(freq, total, contributions)


# Device that an element belongs to, from its label
def device(label):
    words = label.split()
    if label == "mirror gates" or words[0].upper() in ("M3", "M4"):
        return "M3/M4"
    if words[0] in ("wire", "core"):
        return "wiring"
    if words[0] == "divider":
        return "divider"
    if words[-1] == "poly":
        return " ".join(words[:-1])
    return words[0].upper() if words[0][0] in "mM" else label


# Group a split by device, the pass device's gm and gds apart from its charge
def grouped(paths, network):
    kinds = {element.label: element.kind for element in network.elements}
    groups = {}
    for label, term in paths.contributions.items():
        name = device(label)
        if name == "MP":
            name = "MP gm/gds" if kinds[label] in ("g", "gm") else "MP capacitance"
        groups[name] = groups.get(name, 0) + term
    return Paths(paths.freq, paths.total, groups)


@dataclass
class Rank:
    name: str
    value: complex
    share: float


def point(paths, frequency):
    matches = np.flatnonzero(np.isclose(paths.freq, frequency, rtol=1e-6, atol=0))
    if not len(matches):
        raise NodalError(f"{frequency:g} Hz is not a frequency of the split")
    return matches[0]


# Rank the paths at one frequency of the split by size. The share is each term's projection on the
# total, so the shares sum to 1 and a path that cancels another reads negative.
def rank(paths, frequency):
    k = point(paths, frequency)
    total = paths.total[k]
    ranked = [Rank(name, term[k], float((term[k] * np.conj(total)).real / abs(total) ** 2))
              for name, term in paths.contributions.items()]
    return sorted(ranked, key=lambda entry: -abs(entry.value))


def db(value):
    return 20 * np.log10(np.abs(value))


def table(paths, frequency, rows):
    lines = [f"{frequency:.4g} Hz: PSRR {-db(paths.total[point(paths, frequency)]):.2f} dB",
             f"  {'path':<24} {'dB':>8} {'phase':>7} {'share':>8}"]
    for entry in rank(paths, frequency)[:rows]:
        lines.append(f"  {entry.name:<24} {db(entry.value):8.2f} {np.degrees(np.angle(entry.value)):7.1f} "
                     f"{entry.share:8.3f}")
    return "\n".join(lines)


# Tables from a model run's operating points

def frequencies(text):
    try:
        return np.array([float(value) for value in text.split(",")])
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of frequencies such as 1e4,1e6") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renlo.ripple",
                                     description="Rank the supply ripple paths to the output")
    parser.add_argument("run", type=Path, help="folder of a model run, holding header.spice and cells.spice")
    parser.add_argument("--out", type=Path, required=True, help="folder for the operating-point deck")
    parser.add_argument("--load", default="50u,1m")
    parser.add_argument("--freq", type=frequencies, default="1e4,1e5,3e5,6e5,1e6,1.8e6,3e6,6e6,1.1e7,2e7")
    parser.add_argument("--rows", type=int, default=8)
    arguments = parser.parse_args(argv)

    header, cells = (arguments.run / "header.spice").absolute(), (arguments.run / "cells.spice").absolute()
    loads = tuple(arguments.load.split(","))
    try:
        for path in (header, cells):
            if not path.is_file():
                raise NodalError(f"{path}: no such file")

        # Read the operating points into the output folder
        arguments.out.mkdir(parents=True, exist_ok=True)
        top = nodal.top_level([cells])
        points, _, _ = model.operating_points(arguments.out.absolute(), str(header), str(cells), top, loads, ())

        # Print each load's ranking, the pin joined to the load
        for load, op in points.items():
            network = nodal.build_network(op).joined(OUTPUT, "PIN")
            paths = grouped(split(network, arguments.freq, {SUPPLY: 1 / op.supply_resistance}), network)
            print(f"load {load}")
            for frequency in arguments.freq:
                print(table(paths, frequency, arguments.rows))
    except (NodalError, NetlistError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
