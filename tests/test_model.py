# Model tests

import numpy as np
import pytest

from renlo import budget, model, nodal
from renlo.budget import BudgetError
from renlo.model import ModelError
from renlo.nodal import FREQ, Network

S = 2j * np.pi * FREQ


# Two transconductors in a loop, stage 1 in group "pair", Cc across stage 2 if given
def two_stage(gm1, gm2, ga, ca, go, cl, cc=0.0):
    network = Network()
    network.transconductance(None, "A", "LOAD", None, gm1, "stage 1", group="pair")
    network.conductance("A", None, ga, "stage 1 load")
    network.capacitance("A", None, ca, "stage 1 capacitance")
    network.transconductance("PIN", None, "A", None, gm2, "stage 2")
    network.conductance("LOAD", None, go, "load")
    network.capacitance("LOAD", None, cl, "load capacitance")
    network.conductance("PIN", "LOAD", 1.0, "probe link")
    if cc:
        network.capacitance("A", "LOAD", cc, "Miller capacitor")
    return network


# Margins

def test_two_pole_margins_match_the_closed_form():
    gain, f1, f2 = 1e4, 100.0, 1e6
    ratio = gain / ((1 + S / (2 * np.pi * f1)) * (1 + S / (2 * np.pi * f2)))
    found = model.loop_margins(FREQ, ratio, "two poles")
    ugf = np.sqrt((-(f1 ** -2 + f2 ** -2) + np.sqrt((f1 ** -2 + f2 ** -2) ** 2 + 4 * (gain ** 2 - 1) / (f1 * f2) ** 2))
                  / (2 / (f1 * f2) ** 2))
    pm = 180 - np.degrees(np.arctan(ugf / f1) + np.arctan(ugf / f2))
    print(f"two poles: pm {found.pm_deg:.3f} deg (closed form {pm:.3f}), ugf {found.ugf_hz:.5g} Hz ({ugf:.5g})")
    assert found.pm_deg == pytest.approx(pm, abs=0.2)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert "closest approach" in found.note


def test_three_pole_gain_margin():
    # Three equal poles at 1 MHz cross -180 deg at sqrt(3) MHz, where |T| is gain / 8
    gain = 2.0
    ratio = gain / (1 + S / (2 * np.pi * 1e6)) ** 3
    found = model.loop_margins(FREQ, ratio, "three poles")
    print(f"three poles: gm {found.gm_db:.3f} dB")
    assert found.gm_db == pytest.approx(20 * np.log10(8 / gain), abs=0.1)


def test_loop_that_never_crosses_fails():
    with pytest.raises(ModelError, match="never crosses"):
        model.loop_margins(FREQ, 0.5 / (1 + S / (2 * np.pi * 1e3)), "low gain")


@pytest.mark.parametrize("first, second", [(50.0, 57.0), (57.0, 50.0)])
def test_error_is_a_magnitude(first, second):
    error = model.error_magnitude(first, second)
    print(f"model {first}, transistors {second}: error {error}")
    assert error == pytest.approx(7.0)
    assert error > 6


# Poles and zeros from the matrices

def test_poles_of_two_stage_loop():
    gm1, gm2, ga, ca, go, cl = 1e-5, 1e-3, 1e-7, 1e-12, 1e-3, 300e-12
    network = two_stage(gm1, gm2, ga, ca, go, cl)
    poles, shapes = network.poles("pair")
    print(f"poles {poles / (2 * np.pi)} Hz, expected {-ga / ca / (2 * np.pi):.4g} and {-go / cl / (2 * np.pi):.4g} Hz")
    assert len(poles) == 2
    assert poles[0].real == pytest.approx(-ga / ca, rel=1e-6)
    assert poles[1].real == pytest.approx(-go / cl, rel=1e-6)
    assert shapes[1]["LOAD"] == pytest.approx(1.0) and shapes[1]["A"] == pytest.approx(0.0, abs=1e-9)

    # The opened ratio is the same loop as the Tian break at the probe
    opened = network.opened_ratio(FREQ, "pair")
    analytic = gm1 * gm2 / ((ga + S * ca) * (go + S * cl))
    assert np.max(np.abs(opened / analytic - 1)) < 1e-9


def test_miller_zero_lies_in_the_right_half_plane():
    gm1, gm2, ga, ca, go, cl, cc = 1e-4, 1e-3, 1e-6, 1e-12, 1e-5, 50e-12, 3e-12
    network = two_stage(gm1, gm2, ga, ca, go, cl, cc)
    zeros, _ = network.zeros("pair")
    print(f"zeros {zeros / (2 * np.pi)} Hz")
    assert len(zeros) == 1
    assert zeros[0].real == pytest.approx(gm2 / cc, rel=1e-6)


def test_dominant_pole_skips_a_doublet():
    # Stage 1 with a Cq branch and a second stage node N, and a slow node BD that feeds A but is driven by
    # nothing, as the assist's keep-alive node is: its pole is also a zero of the opened loop
    network = Network()
    network.transconductance(None, "A", "LOAD", None, 1e-5, "stage 1", group="pair")
    network.conductance("A", None, 1e-7, "stage 1 load")
    network.capacitance("A", None, 1e-12, "stage 1 capacitance")
    network.conductance("A", "CQ", 1e-5, "R_AZC")
    network.capacitance("CQ", None, 5e-12, "Cq")
    network.transconductance("N", None, "A", None, 1e-4, "stage 2")
    network.conductance("N", None, 1e-4, "stage 2 load")
    network.capacitance("N", None, 1e-13, "stage 2 capacitance")
    network.transconductance("PIN", None, "N", None, 1e-3, "pass device")
    network.conductance("LOAD", None, 1e-3, "load")
    network.capacitance("LOAD", None, 300e-12, "load capacitance")
    network.conductance("PIN", "LOAD", 1.0, "probe link")
    network.conductance("BD", None, 1e-10, "BD diode")
    network.capacitance("BD", None, 1e-13, "BD capacitance")
    network.transconductance("A", None, "BD", None, 1e-12, "BD sink")
    poles, _ = network.joined("LOAD", "PIN").poles("pair")
    table = model.pole_table(network)
    print(f"poles {np.round(np.abs(poles) / (2 * np.pi), 1)} Hz, dominant {table.dominant_hz:.4g} Hz")
    assert np.min(np.abs(poles)) / (2 * np.pi) == pytest.approx(1e-10 / 1e-13 / (2 * np.pi), rel=1e-3)
    assert table.dominant_hz > 1e3


def test_opening_an_unknown_group_fails():
    with pytest.raises(nodal.NodalError, match="no transconductance"):
        two_stage(1e-5, 1e-3, 1e-7, 1e-12, 1e-3, 300e-12).poles("nothing")


# Operating-point parsing

def test_sections_split_by_load():
    text = "section load 50u\nv(load) = 1.80\nsection load 1m\nv(load) = 1.79\nsection supply 2.3\nv(load) = 1.78\n"
    found = model.sections(text)
    assert model.printed(found["load 50u"], "v(load)") == pytest.approx(1.80)
    assert model.printed(found["load 1m"], "v(load)") == pytest.approx(1.79)
    assert model.printed(found["supply 2.3"], "v(load)") == pytest.approx(1.78)


@pytest.mark.parametrize("text", ["v(vref) = 0.599\n", "v(load) = nan-ish\n", ""])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(ModelError):
        model.printed(text, "v(load)")


# Noise contributors

NOISE = """onoise_total = 5.0e-05
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_05v0_nvt = 3.0e-05
onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_05v0_nvt.1overf = 2.9e-05
onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_05v0_nvt = 3.0e-05
onoise_total.m.xdut.xcore.x7.msky130_fd_pr__nfet_05v0_nvt = 2.0e-05
onoise_total_r.xdut.xdiv.xr1.rbody = 1.0e-05
onoise_total_r.xdut.xdiv.xr1.rbody_thermal = 1.0e-05
onoise_total_rref = 1.5e-05
"""


def test_fingers_add_in_power():
    names = {"xdut.xcore.x1": "xdut.xcore.xota.xm1", "xdut.xcore.x2": "xdut.xcore.xota.xm1",
             "xdut.xcore.x7": "xdut.xcore.xota.xm2"}
    total, ranked = model.noise_contributors(NOISE, names)
    print(ranked)
    assert total == pytest.approx(5e-5)
    assert ranked[0][0] == "xdut.xcore.xota.xm1"
    assert ranked[0][1] == pytest.approx(np.hypot(3e-5, 3e-5))
    assert [name for name, _, _ in ranked[1:]] == ["xdut.xcore.xota.xm2", "rref", "xdut.xdiv.xr1"]


def test_noise_without_total_fails():
    with pytest.raises(ModelError, match="onoise_total"):
        model.noise_contributors(NOISE.replace("onoise_total = 5.0e-05\n", ""), {})


# Budgets

def test_divider_mismatch_of_equal_units():
    # Six units above the tap and three below: sigma(k)/k = sigma sqrt(top / (all bottom))
    sigma = 0.01
    chain = ["LOAD", "T1", "T2", "T3", "T4", "T5", "FB", "T6", "T7", None]
    units = [(f"r{k}", chain[k], chain[k + 1], 1e5, sigma) for k in range(9)]
    ratio, relative = budget.divider_mismatch(units, top="LOAD", tap="FB")
    print(f"ratio {ratio:.6f}, relative sigma {relative:.6f}")
    assert ratio == pytest.approx(1 / 3)
    assert relative == pytest.approx(sigma * np.sqrt(6 / (9 * 3)), rel=1e-4)


def test_divider_without_tap_fails():
    with pytest.raises(BudgetError, match="no tap"):
        budget.tap_ratio([("r1", "LOAD", None, 1e5, 0.01)], top="LOAD", tap="FB")


@pytest.mark.parametrize("order", [0, 1])
def test_offset_terms_add_in_power(order):
    pair = [(100e-6, 1e-3), (100e-6, 2e-3)]
    mirror = [(30e-6, 3e-3), (30e-6, 3e-3)]
    if order:
        pair, mirror = pair[::-1], mirror[::-1]
    total, terms = budget.input_offset(pair=pair, mirror=mirror, stage2=5e-3, gain1=100)
    expected = np.sqrt(1e-6 + 4e-6 + 2 * (0.3 * 3e-3) ** 2 + (5e-5) ** 2)
    print(f"offset sigma {total * 1e3:.4f} mV")
    assert total == pytest.approx(expected)
    assert [term.label for term in terms] == ["pair threshold", "mirror threshold", "stage 2 threshold"]


def test_current_terms_follow_the_threshold_terms():
    pair = [(100e-6, 1e-3), (100e-6, 1e-3)]
    mirror = [(30e-6, 3e-3), (30e-6, 3e-3)]
    replica = [(2e-6, 4e-3, 100e-6), (2e-6, 3e-3, 100e-6)]
    assist = [(1e-10, 5e-3, 100e-6), (1e-10, 5e-3, 100e-6)]
    total, terms = budget.input_offset(pair=pair, mirror=mirror, stage2=5e-3, gain1=100,
                                       currents={"replica current": replica, "assist current": assist})
    print([(term.label, term.sigma_v) for term in terms])
    assert [term.label for term in terms] == ["pair threshold", "mirror threshold", "stage 2 threshold",
                                              "replica current", "assist current"]
    assert terms[3].sigma_v == pytest.approx(2e-6 * 5e-3 / 100e-6)
    assert terms[4].sigma_v < 1e-8
    base, _ = budget.input_offset(pair=pair, mirror=mirror, stage2=5e-3, gain1=100)
    assert total == pytest.approx(np.sqrt(base ** 2 + terms[3].sigma_v ** 2 + terms[4].sigma_v ** 2))


def write_kit(folder, slope="6.000e-03"):
    (folder / "models_global.spice").write_text(
        f".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat = {slope} ;  native\n"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03\n"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02\n"
        "+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02\n"
        "+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02\n")
    fets = []
    for model_name, slope_name in (("nfet_05v0_nvt", "nfet_01v8_nat"), ("nfet_g5v0d10v5", "nfet_g5v0d10v5"),
                                   ("pfet_g5v0d10v5", "pfet_g5v0d10v5")):
        fets += [f".subckt sky130_fd_pr__{model_name} d g s b mult=1",
                 f"+ delvto = {{sw_vth0*2+sw_mm_vth0_sky130_fd_pr__{slope_name}*mismatch_factor*MC_MM_SWITCH"
                 "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", ".ends"]
    (folder / "models_fet.spice").write_text("\n".join(fets) + "\n")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {folder / 'models_global.spice'}\n.include {folder / 'models_fet.spice'}\n")
    return header


def test_coefficients_come_from_the_header(tmp_path):
    coefficients = budget.read_coefficients(write_kit(tmp_path))
    print(coefficients)
    assert coefficients.threshold["nfet_05v0_nvt"] == pytest.approx(6e-3)
    assert coefficients.threshold["pfet_g5v0d10v5"] == pytest.approx(12e-3)
    assert budget.threshold_sigma(coefficients, "nfet_05v0_nvt", 20, 2) == pytest.approx(6e-3 / np.sqrt(40))


def test_header_without_models_fails(tmp_path):
    header = write_kit(tmp_path)
    header.write_text(f"* tt\n.include {tmp_path / 'models_global.spice'}\n")
    with pytest.raises(BudgetError, match="models_fet.spice"):
        budget.read_coefficients(header)


def test_model_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
