# Nodal model tests

from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from renlo import nodal  # noqa: E402
from renlo.margins import curve_margins  # noqa: E402
from renlo.nodal import FREQ, Network, NodalError  # noqa: E402
from renlo.netlist import flatten, lookup, read  # noqa: E402

S = 2j * np.pi * FREQ


# Two transconductors in a loop broken at the output, Cc across stage 2 if given
def two_stage(gm1, gm2, ga, ca, go, co, gl, cl, cc=0.0):
    network = Network()
    network.transconductance(None, "A", "LOAD", None, gm1, "stage 1")
    network.conductance("A", None, ga, "stage 1 load")
    network.capacitance("A", None, ca, "stage 1 capacitance")
    network.transconductance("PIN", None, "A", None, gm2, "stage 2")
    network.conductance("PIN", None, go, "stage 2 load")
    network.capacitance("PIN", None, co, "stage 2 capacitance")
    network.conductance("LOAD", None, gl, "load")
    network.capacitance("LOAD", None, cl, "load capacitance")
    if cc:
        network.capacitance("A", "PIN", cc, "Miller capacitor")
    return network


def test_integrator_loop():
    # Stage 1 into a bare capacitor integrates, so T = gm1 gm2 / (s Ca (go + gl)) at every frequency.
    # Tian's X / (1 - X) loses about eps |T| of precision, so gm1 keeps |T| under 1e5.
    network = two_stage(gm1=1e-7, gm2=1e-3, ga=0.0, ca=1e-12, go=1e-5, co=0.0, gl=1e-5, cl=0.0)
    ratio = network.return_ratio(FREQ, "PIN", "LOAD")
    expected = 1e-7 * 1e-3 / (S * 1e-12 * 2e-5)
    error = np.max(np.abs(ratio / expected - 1))
    print(f"integrator: largest relative error {error:.2e}")
    assert error < 1e-9


def test_two_pole_loop():
    # Capacitance on both sides of the probe adds into one output pole
    gm1, gm2, ga, ca, go, co, gl, cl = 1e-5, 1e-3, 1e-7, 1e-12, 1e-3, 2e-12, 1e-3, 300e-12
    network = two_stage(gm1, gm2, ga, ca, go, co, gl, cl)
    ratio = network.return_ratio(FREQ, "PIN", "LOAD")
    expected = gm1 * gm2 / ((ga + S * ca) * (go + gl + S * (co + cl)))
    assert np.max(np.abs(ratio / expected - 1)) < 1e-9

    # Compare the margins with the closed form for two real poles
    gain = gm1 * gm2 / (ga * (go + gl))
    f1, f2 = ga / (2 * np.pi * ca), (go + gl) / (2 * np.pi * (co + cl))
    x = (-(f1 ** -2 + f2 ** -2) + np.sqrt((f1 ** -2 + f2 ** -2) ** 2 + 4 * (gain ** 2 - 1) / (f1 * f2) ** 2)) \
        / (2 / (f1 * f2) ** 2)
    ugf = np.sqrt(x)
    pm = 180 - np.degrees(np.arctan(ugf / f1) + np.arctan(ugf / f2))
    result = nodal.margins(network, "two poles")
    print(f"two poles: pm {result.pm_deg:.3f} deg (analytic {pm:.3f}), ugf {result.ugf_hz:.5g} Hz "
          f"(analytic {ugf:.5g})")
    assert result.pm_deg == pytest.approx(pm, abs=0.2)
    assert result.ugf_hz == pytest.approx(ugf, rel=0.01)


def test_two_stage_miller():
    # Return ratio of stage 1 with the Miller capacitor across an inverting stage 2
    gm1, gm2, ga, ca, go, co, gl, cl, cc = 1e-4, 1e-3, 1e-6, 1e-12, 1e-5, 2e-12, 2e-5, 50e-12, 3e-12
    network = two_stage(gm1, gm2, ga, ca, go, co, gl, cl, cc)
    ratio = network.return_ratio(FREQ, "PIN", "LOAD")
    ya, yo = ga + S * ca, go + gl + S * (co + cl)
    expected = gm1 * (gm2 - S * cc) / (ya * yo + S * cc * (ya + yo + gm2))
    error = np.max(np.abs(ratio / expected - 1))
    print(f"Miller: largest relative error {error:.2e}")
    assert error < 1e-9

    # The network's margins are those of the analytic curve
    found, analytic = nodal.margins(network, "network"), curve_margins(FREQ, expected, "analytic")
    print(f"Miller: pm {found.pm_deg:.4f} deg, analytic {analytic.pm_deg:.4f} deg")
    assert found.pm_deg == pytest.approx(analytic.pm_deg, abs=1e-6)
    assert found.gm_db == pytest.approx(analytic.gm_db, abs=1e-6)


def test_bridging_element_counts_as_a_loop():
    # A conductance across the probe alone gives T = (y12 + y21) / (y11 + y22)
    network = Network()
    network.conductance("PIN", "LOAD", 1e-4, "link")
    network.conductance("PIN", None, 1e-3, "pin load")
    network.conductance("LOAD", None, 3e-4, "load")
    ratio = network.return_ratio(FREQ[:3], "PIN", "LOAD")
    assert np.allclose(ratio, -2e-4 / (1e-3 + 3e-4 + 2e-4), rtol=1e-12, atol=0)


def test_floating_node_is_an_error():
    network = two_stage(1e-4, 1e-3, 1e-6, 1e-12, 1e-5, 2e-12, 2e-5, 50e-12)
    network.capacitance("A", "FLOAT", 1e-12, "capacitor to nowhere")
    network.capacitance("FLOAT", "LOAD", 1e-12, "capacitor to nowhere")
    with pytest.raises(NodalError, match="singular"):
        network.return_ratio(np.array([0.0, 1.0]), "PIN", "LOAD")


def test_values_must_be_finite():
    with pytest.raises(NodalError, match="not finite"):
        Network().conductance("A", None, float("nan"), "broken")


# Operating point of made-up but complete values for every probe

def fake_top_level():
    divider = [nodal.Resistor(f"xdiv.xr{k}", ends, f"divider XR{k}") for k, ends in
               enumerate(((None, "divider TAP1", None), ("divider TAP1", "FB", None), ("FB", "LOAD", None)), start=1)]
    link = nodal.Resistor("xlink", ("PIN", "LOAD", None), "xlink")
    filter_resistor = nodal.Resistor("xcore.xcomp.xrf", ("GF", "GR", None), "RF")
    fingers = {name: ("pfet_g5v0d10v5", [f"xcore.x{name}"]) for name in nodal.DEVICES}
    fingers["mp"] = ("pfet_g5v0d10v5", ["xpass.x1", "xpass.x2"])
    mims = [("xcm1", "cm"), ("xcm2", "cm"), ("xcq1", "cq"), ("xota.xcff1", "cff"), ("xota.xcff2", "cff"),
            ("xcomp.xcf", "cf")]
    return nodal.TopLevel(mims=mims, wires=[("cwvg", "VG"), ("cwsns", "LOAD")],
                          resistors=divider + [link, filter_resistor], fingers=fingers)


def fake_values(top):
    charge = {"gg": 20e-15, "gd": -2e-15, "gs": -14e-15, "gb": -4e-15,
              "dg": -8e-15, "dd": 3e-15, "ds": 6e-15, "db": -1e-15,
              "sg": -9e-15, "sd": -1e-15, "ss": 12e-15, "sb": -2e-15,
              "bg": -3e-15, "bd": 0.0, "bs": -4e-15, "bb": 7e-15}
    device = {"gm": 1e-4, "gds": 1e-6, "gmbs": 2e-5, "cgso": 1e-15, "cgdo": 1e-15, "cgbo": 0.0,
              "capbd": 2e-15, "capbs": 2e-15}
    device.update({f"c{pair}": value for pair, value in charge.items()})
    values = {}
    for key, _ in nodal.probes(top):
        owner, item = key
        if owner in nodal.DEVICES:
            values[key] = device[item] * len(top.fingers[owner][1])
        elif owner == "mim":
            values[key] = 1.25e-12
        elif owner == "wire":
            values[key] = 50e-15
        elif item in ("rhead", "rbody"):
            values[key] = 20e3
        elif item in ("xc0", "xc1"):
            values[key] = 10e-15
        else:
            values[key] = {("load", "c"): 300e-12, ("supply", "r"): 0.5, ("node", "load"): 1.8}[key]
    return values


def test_complete_operating_point_builds_a_network():
    top = fake_top_level()
    op = nodal.operating_point(fake_values(top), top)
    network = nodal.build_network(op)
    print(f"network of {len(network.elements)} elements on {', '.join(network.nodes())}")
    assert op.cm == pytest.approx(2.5e-12) and op.cq == pytest.approx(1.25e-12)
    assert op.cff == pytest.approx(2.5e-12) and op.cf == pytest.approx(1.25e-12)
    assert {"FB", "X", "V1", "CQ", "N8", "VG", "PB", "PIN", "LOAD", "VIN"} <= set(network.nodes())
    assert {"Z", "BD", "V1B", "GF", "GR", "CP", "A", "SEN", "BL"} <= set(network.nodes())
    assert np.all(np.isfinite(network.return_ratio(FREQ, "PIN", "LOAD")))

    # Removing the Cq branch removes its node
    assert "CQ" not in network.without("cq").nodes()


# Nodes of each device's gm, by its label: out of, into, and the controlling pair
@pytest.mark.parametrize("label, nodes", [
    ("mnf gm", ("VIN", "V1B", "V1", "V1B")),
    ("m7 gm", ("N8", "VIN", "V1B", "VIN")),
    ("mrazc gm", ("CQ", "V1", "GF", "V1")),
    ("mr gm", ("GR", "V1", "GR", "V1")),
    ("mcps gm", ("V1", "VIN", "CP", "VIN")),
    ("msb2 gm", ("BL", None, "SEN", None)),
    ("mblm gm", ("PIN", None, "BL", None)),
    ("mbv gm", ("V1", None, "BD", None)),
])
def test_devices_sit_on_their_nodes(label, nodes):
    network = nodal.build_network(nodal.operating_point(fake_values(fake_top_level()), fake_top_level()))
    found = [element.nodes for element in network.elements if element.label == label]
    print(f"{label}: {found}")
    assert found == [nodes]


def test_filter_capacitor_returns_to_v1():
    network = nodal.build_network(nodal.operating_point(fake_values(fake_top_level()), fake_top_level()))
    capacitors = {element.label: element for element in network.elements if element.kind == "c"}
    assert capacitors["CF"].nodes == ("GF", "V1")
    assert capacitors["Cff"].nodes == ("X", None)
    assert [element.nodes for element in network.elements if element.label == "RF"] == [("GF", "GR")]


@pytest.mark.parametrize("key", [("mp", "gm"), ("m9", "cdg"), ("mrazc", "gds"), ("mnf", "gm"), ("mblm", "cgd"),
                                 ("xcm2", None), ("xota.xcff1", None), ("xcomp.xcf", None),
                                 ("xcore.xcomp.xrf", "rbody"),
                                 ("xdiv.xr2", "xc1"), ("xlink", "rbody"), ("supply", "r"), ("load", "c")])
def test_missing_value_is_an_error(key):
    top = fake_top_level()
    values = fake_values(top)
    if key[1] is None:
        key = ("mim", key[0])
    del values[key]
    with pytest.raises(NodalError) as error:
        nodal.operating_point(values, top)
    print(f"without {key}: {error.value}")


def test_unprinted_probe_is_reported_missing():
    listed = [(("mp", "gm"), "@m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]"),
              (("mp", "gds"), "@m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]")]
    text = ("@m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm] = 1.234e-02\n"
            "Error: no such device or model name m.xdut.xpass.xmp.msky130_fd_pr__pfet_g5v0d10v5\n")
    values, missing = nodal.parse_prints(text, listed)
    assert values == {("mp", "gm"): 1.234e-02}
    assert missing == [listed[1][1]]


def test_fingers_are_summed():
    listed = [(("mp", "gm"), "@m.xdut.xpass.x1.msky130_fd_pr__pfet_g5v0d10v5[gm]"),
              (("mp", "gm"), "@m.xdut.xpass.x2.msky130_fd_pr__pfet_g5v0d10v5[gm]")]
    text = ("@m.xdut.xpass.x1.msky130_fd_pr__pfet_g5v0d10v5[gm] = 1.0e-03\n"
            "@m.xdut.xpass.x2.msky130_fd_pr__pfet_g5v0d10v5[gm] = 3.0e-03\n")
    values, missing = nodal.parse_prints(text, listed)
    assert values == {("mp", "gm"): pytest.approx(4.0e-03)}
    assert missing == []


# The hand-written core against the model's lists

SPICE = [ROOT / "spice" / f"{cell}.spice" for cell in ("renlo_core", "renlo_ota", "renlo_gain2", "renlo_comp",
                                                        "renlo_pass")]


def test_core_capacitors_and_resistors_are_known():
    cells = read(SPICE)
    units = nodal.mim_units(cells)
    counts = {group: sum(1 for _, found in units if found == group) for group in ("cm", "cq", "cff", "cf")}
    resistors = nodal.core_resistors(cells)
    print(f"MIM units by group {counts}, resistors {[(unit.path, unit.ends) for unit in resistors]}")
    assert counts == {"cm": 4, "cq": 4, "cff": 8, "cf": 1}
    assert [(unit.label, unit.ends) for unit in resistors] == [("RF", ("GF", "GR", None))]


@pytest.mark.parametrize("cell", ["renlo_core", "renlo_pass"])
def test_every_model_device_is_in_the_core(cell):
    devices = flatten(read(SPICE), cell)
    matches = {match.name: match for match in lookup(devices, devices)}
    wanted = {name: path for name, (owner, path) in nodal.DEVICES.items() if owner == cell}
    print(f"{cell}: {len(wanted)} model devices of {len(matches)}")
    assert set(wanted.values()) <= set(matches)

    # The model's nets are the schematic's
    for net in {net.lower() for device in devices for net in device.nets} & set(nodal.CORE_NODES):
        assert nodal.CORE_NODES[net]


def test_parallel_sinks_fold_into_one_device():
    devices = flatten(read(SPICE), "renlo_core")
    matches = {match.name: match for match in lookup(devices, devices)}
    assert sorted(matches["xota.xmz"].paths) == ["xota.xmz", "xota.xmzp"]
    assert "mzp" not in nodal.DEVICES


def test_unknown_core_capacitor_is_an_error(tmp_path):
    text = (ROOT / "spice" / "renlo_comp.spice").read_text().replace("XCF GF V1", "XCF GF VSS")
    (tmp_path / "renlo_comp.spice").write_text(text)
    paths = [tmp_path / "renlo_comp.spice" if path.name == "renlo_comp.spice" else path for path in SPICE]
    with pytest.raises(NodalError, match="xcomp.xcf"):
        nodal.mim_units(read(paths))


# An extraction splits RF into a chain of segments, each a unit with the kit cell's inner x0
def test_extracted_rf_chain_becomes_segments():
    resistors = nodal.core_resistors(read([ROOT / "tests" / "cases" / "rf_segments.spice"]))
    assert [unit.path for unit in resistors] == ["xcore.x1.x0", "xcore.x2.x0", "xcore.x3.x0"]
    assert [unit.ends for unit in resistors] == [("GR", "RF_net_a", None), ("RF_net_b", "RF_net_a", None),
                                                 ("RF_net_b", "GF", None)]


# A chain with a branch is not RF
def test_branched_rf_is_an_error(tmp_path):
    text = (ROOT / "tests" / "cases" / "rf_segments.spice").read_text()
    text = text.replace(".ends", "X4 net_a net_c VSS sky130_fd_pr__res_high_po_0p35 l=100\n.ends")
    (tmp_path / "rf.spice").write_text(text)
    with pytest.raises(NodalError, match="one chain"):
        nodal.core_resistors(read([tmp_path / "rf.spice"]))
