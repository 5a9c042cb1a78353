# Device lookup in schematic and extracted netlists

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

from renlo.netlist import NetlistError, flatten, lookup, parse, read, wiring  # noqa: E402


def matches():
    schematic = flatten(read([CASES / "lookup_schematic.spice"]), "cell")
    extracted = flatten(read([CASES / "lookup_extracted.spice"]), "cell")
    found = {match.name: match for match in lookup(schematic, extracted)}
    for name, match in sorted(found.items()):
        print(f"{name}: {match.width:g} um in {', '.join(match.paths)}")
    return found


def test_flattened_names_follow_the_extraction():
    devices = {device.path: device for device in flatten(read([CASES / "lookup_schematic.spice"]), "cell")}
    assert devices["xpair.xm1"].nets == ("xpair_X", "INN", "xpair_TAIL", "VSS")
    assert devices["xbuf.xmf"].nets == ("VIN", "MID", "OUT", "VSS")
    assert devices["xbuf.xc1"].model == "cap_mim_m3_1"


def test_every_device_is_found_with_its_fingers_summed():
    found = matches()
    assert set(found) == {"xpair.xm1", "xpair.xm2", "xpair.xm3", "xpair.xm4", "xpair.xmt", "xbuf.xmf", "xbuf.xms"}
    assert found["xpair.xm1"].paths == ["x0", "x2"]
    assert found["xpair.xm1"].width == pytest.approx(20)
    assert found["xpair.xm3"].width == pytest.approx(8)
    assert found["xbuf.xmf"].width == pytest.approx(12)
    assert found["xbuf.xms"].paths == ["x11"]


# The two sides of a pair share every net but their gate and drain, so each finds only its own fingers
def test_pair_sides_are_kept_apart():
    found = matches()
    assert found["xpair.xm2"].paths == ["x1", "x3"]
    assert found["xpair.xm4"].paths == ["x6"]


# An extraction writes its nets in lower case
def test_nets_match_without_case():
    found = matches()
    assert found["xpair.xmt"].paths == ["x7"]
    assert found["xbuf.xmf"].paths == ["x8", "x9", "x10"]


def test_missing_device_is_an_error():
    text = (CASES / "lookup_extracted.spice").read_text().replace("X7 xpair_tail nb", "X7 xpair_tail VSS")
    schematic = flatten(read([CASES / "lookup_schematic.spice"]), "cell")
    with pytest.raises(NetlistError, match="gate on nb") as error:
        lookup(schematic, flatten(parse(text), "cell"))
    print(error.value)


@pytest.mark.parametrize("text, message", [
    (".subckt cell A B\nX0 A B C sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n", "no .ends"),
    (".ends\n", "no open"),
    ("+ w=1\n", "continuation"),
])
def test_garbled_netlist_is_an_error(text, message):
    with pytest.raises(NetlistError, match=message):
        parse(text)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read([tmp_path / "none.spice"])


def test_wiring_capacitance_is_read():
    found = wiring(read([CASES / "lookup_extracted.spice"]), "cell")
    print(found)
    assert found == [("MID", "VSS", pytest.approx(2.1e-15)), ("xpair_X", "VSS", pytest.approx(1.3e-15))]


def test_garbled_capacitor_is_an_error():
    with pytest.raises(NetlistError, match="not a number"):
        wiring(parse(".subckt cell A B\nC0 A B 2.1q\n.ends\n"), "cell")
