# Supply ripple path tests

import numpy as np
import pytest

from renlo import ripple
from renlo.nodal import Network, NodalError

FREQ = np.array([1e3, 1e6, 1e9])
S = 2j * np.pi * FREQ

# One-stage loop on the output, with a leak, a coupling capacitor and a source-referenced device from VIN
LOOP, OUTPUT_G, OUTPUT_C = 5e-3, 1e-5, 300e-12
LEAK, COUPLING, SOURCE = 2e-4, 1e-12, 1e-4
SUPPLY_R = 0.5


def one_stage(reverse=False):
    steps = [
        lambda n: n.transconductance("LOAD", None, "LOAD", None, LOOP, "loop"),
        lambda n: n.conductance("LOAD", None, OUTPUT_G, "output conductance"),
        lambda n: n.capacitance("LOAD", None, OUTPUT_C, "output capacitance"),
        lambda n: n.conductance("VIN", "LOAD", LEAK, "leak"),
        lambda n: n.capacitance("VIN", "LOAD", COUPLING, "coupling"),
        lambda n: n.transconductance("LOAD", "VIN", None, "VIN", SOURCE, "source"),
        lambda n: n.conductance("VIN", None, 1 / SUPPLY_R, "supply resistance"),
    ]
    network = Network()
    for step in reversed(steps) if reverse else steps:
        step(network)
    return network


def expected():
    held = LOOP + OUTPUT_G + LEAK + S * (OUTPUT_C + COUPLING)
    return {"leak": LEAK / held, "coupling": S * COUPLING / held, "source": SOURCE / held}


def test_paths_match_closed_form():
    paths = ripple.split(one_stage(), FREQ, {"VIN": 1 / SUPPLY_R})
    print(f"paths: {sorted(paths.contributions)}")
    assert sorted(paths.contributions) == ["coupling", "leak", "source"]
    for name, value in expected().items():
        error = np.max(np.abs(paths.contributions[name] / value - 1))
        print(f"{name}: largest relative error {error:.2e}")
        assert error < 1e-9
    total = sum(expected().values())
    assert np.max(np.abs(paths.total / total - 1)) < 1e-9
    assert np.max(np.abs(sum(paths.contributions.values()) / paths.total - 1)) < 1e-9


@pytest.mark.parametrize("reverse", [False, True])
def test_rank_picks_larger_path(reverse):
    paths = ripple.split(one_stage(reverse), FREQ, {"VIN": 1 / SUPPLY_R})

    # Leak beats the source device at 1 kHz, and the coupling capacitor leads at 1 GHz
    low, high = ripple.rank(paths, 1e3), ripple.rank(paths, 1e9)
    print(f"reverse {reverse}: 1 kHz {[entry.name for entry in low]}, 1 GHz {[entry.name for entry in high]}")
    assert [entry.name for entry in low] == ["leak", "source", "coupling"]
    assert high[0].name == "coupling"
    assert abs(low[0].value) == pytest.approx(2 * abs(low[1].value), rel=1e-6)
    for ranked in (low, high):
        assert sum(entry.share for entry in ranked) == pytest.approx(1, abs=1e-9)


def test_cancelling_path_has_negative_share():
    network = one_stage()
    network.transconductance(None, "LOAD", None, "VIN", 2 * SOURCE, "sink")
    entries = {entry.name: entry for entry in ripple.rank(ripple.split(network, FREQ, {"VIN": 1 / SUPPLY_R}), 1e3)}
    print({name: round(entry.share, 4) for name, entry in entries.items()})
    assert entries["sink"].share < 0 < entries["source"].share
    assert entries["sink"].value == pytest.approx(-2 * entries["source"].value, rel=1e-9)


def test_grouped_by_device():
    network = Network()
    network.conductance("LOAD", None, 1e-3, "load")
    network.transconductance("LOAD", "VIN", "G", "VIN", 2e-3, "mp gm")
    network.conductance("LOAD", "VIN", 1e-5, "mp gds")
    network.capacitance("G", "VIN", 1e-12, "mp Cgs overlap")
    network.conductance("G", None, 1e-4, "bias")
    network.conductance("G", "VIN", 3e-5, "M3 diode")
    network.conductance("G", "VIN", 1e-5, "M4 gds")
    network.conductance("VIN", None, 2.0, "supply resistance")
    paths = ripple.split(network, FREQ, {"VIN": 2.0})
    groups = ripple.grouped(paths, network).contributions
    print(f"groups: {sorted(groups)}")
    assert sorted(groups) == ["M3/M4", "MP capacitance", "MP gm/gds"]
    for label in ("mp gm", "mp gds"):
        assert label in paths.contributions
    assert np.allclose(groups["MP gm/gds"], paths.contributions["mp gm"] + paths.contributions["mp gds"], rtol=1e-12)
    assert np.allclose(sum(groups.values()), paths.total, rtol=1e-9)


@pytest.mark.parametrize("label, name", [("RF", "RF"), ("RF poly", "RF"), ("divider XR3 poly", "divider"),
                                         ("MBT through M1", "MBT"), ("MNF dQg/dVs", "MNF"), ("mirror gates", "M3/M4"),
                                         ("Cff", "Cff"), ("core wiring V1 to VG", "wiring")])
def test_labels_group_by_device(label, name):
    print(f"{label!r} groups as {ripple.device(label)!r}")
    assert ripple.device(label) == name


def test_missing_node_fails():
    network = one_stage()
    with pytest.raises(NodalError, match="OUT"):
        ripple.split(network, FREQ, {"VIN": 1}, output="OUT")
    with pytest.raises(NodalError, match="SUPPLY"):
        ripple.split(network, FREQ, {"SUPPLY": 1}, supply="SUPPLY")
    with pytest.raises(NodalError, match="alone"):
        ripple.split(network, FREQ, {"VIN": 1, "LOAD": 1})
    paths = ripple.split(network, FREQ, {"VIN": 1})
    with pytest.raises(NodalError, match="not a frequency"):
        ripple.rank(paths, 2e3)


def test_floating_node_fails():
    network = one_stage()
    network.transconductance("LOAD", None, "FLOAT", None, 1e-3, "unbiased gate")
    with pytest.raises(NodalError, match="singular"):
        ripple.split(network, FREQ, {"VIN": 1})


def test_sum_check_catches_a_wrong_response(monkeypatch):
    network = one_stage()
    solve = Network.response

    def doubled(self, freq, drive):
        solved = solve(self, freq, drive)
        return {**solved, "LOAD": 2 * solved["LOAD"]}

    monkeypatch.setattr(Network, "response", doubled)
    with pytest.raises(NodalError, match="sum"):
        ripple.split(network, FREQ, {"VIN": 1})


def test_command_fails_without_a_run(tmp_path):
    assert ripple.main([str(tmp_path / "missing"), "--out", str(tmp_path / "out")]) == 1
