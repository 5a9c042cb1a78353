# Renlo symbol in a user schematic

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BLOCKS = ["renlo_bias", "renlo_core", "renlo_pass", "renlo_divider"]

from renlo.command import write_spiceinit  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


# Netlist a schematic with the project's xschemrc and return the netlist text
def netlist(schematic, folder):
    xschem = tool("xschem")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    print(f"netlisting {schematic.name} into {folder}")
    done = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                           "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)],
                          cwd=ROOT, capture_output=True, text=True)
    path = folder / f"{schematic.stem}.spice"
    assert path.is_file() and path.stat().st_size > 0, \
        f"xschem wrote no netlist for {schematic.name}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
    return done.returncode, path.read_text()


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.split() and line.split()[-1] == "renlo"]


def ports():
    text = (ROOT / "spice" / "renlo.spice").read_text()
    match = re.search(r"(?im)^\.subckt\s+renlo\s+(.*)$", text)
    assert match, "spice/renlo.spice has no .subckt renlo line"
    return match.group(1).split()


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    status, text = netlist(CASES / "renlo_example.sch", folder)
    assert status == 0, f"xschem exited with {status} on renlo_example.sch"
    return folder, text


# Example nets, in the order of the top level's ports
def test_instance_line_follows_the_top_level(example):
    _, text = example
    lines = instance_lines(text)
    print(lines)
    assert len(lines) == 1, f"expected one renlo instance, found {lines}"
    assert ports() == ["VIN", "VSS", "VREF", "VOUT", "VSNS"]
    assert lines[0] == ["xldo", "VIN", "GND", "VREF", "VOUT", "VOUT", "renlo"]


# The symbol brings in the SPICE top level once and never a schematic of its own
def test_top_level_is_included_not_descended(example):
    _, text = example
    top = (ROOT / "spice" / "renlo.spice").resolve()
    includes = re.findall(r"(?im)^\.include\s+(\S+)\s*$", text)
    print(includes)
    assert includes.count(str(top)) == 1
    assert not re.search(r"(?im)^\.subckt\s+renlo\b", text)
    assert "renlo.sch" not in text
    for block in BLOCKS:
        assert str(ROOT / "build" / "netlist" / f"{block}.spice") in includes


# Every pin on a net of its own, so that a swap of VOUT and VSNS shows
def test_every_pin_keeps_its_place(tmp_path):
    labels = {"VIN": (0, -80), "VSS": (0, 80), "VREF": (-100, 0), "VOUT": (100, -20), "VSNS": (100, 20)}
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {renlo.sym} 0 0 0 0 {name=xpins}"]
    for index, (pin, (x, y)) in enumerate(labels.items()):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} lab=NET_{pin}}}")
    schematic = tmp_path / "renlo_pins.sch"
    schematic.write_text("\n".join(lines) + "\n")

    # Open nets make xschem exit non-zero here, so only the netlist is judged
    _, text = netlist(schematic, tmp_path / "netlist")
    found = instance_lines(text)
    print(found)
    assert found == [["xpins"] + [f"NET_{port}" for port in ports()] + ["renlo"]]


# Start the example from its supply ramp and read the output at the end
def test_example_regulates(example):
    ngspice = tool("ngspice")
    folder, text = example
    for block in BLOCKS:
        path = ROOT / "build" / "netlist" / f"{block}.spice"
        assert path.is_file(), f"{path} is missing (make netlists)"

    lines = text.rstrip().splitlines()
    assert lines[-1].strip().lower() == ".end", "netlist does not end with .end"
    control = [".control", "save v(vout)", "tran 20n 60u 0 0.2u",
               "let vout_end = v(vout)[length(time) - 1]", "print vout_end", ".endc"]
    (folder / "example.spice").write_text("\n".join(lines[:-1] + control + [".end"]) + "\n")
    write_spiceinit(folder)

    print(f"running ngspice on the example in {folder}")
    done = subprocess.run([ngspice, "-b", "example.spice"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on the example:\n{log[-2000:]}"
    assert "error" not in log.lower(), f"ngspice reported an error on the example:\n{log[-2000:]}"
    printed = re.findall(r"(?m)^vout_end\s*=\s*(\S+)", done.stdout)
    assert printed, f"no vout_end printed:\n{log[-2000:]}"
    vout = float(printed[-1])
    print(f"VOUT = {vout:.4f} V at 1 mA, 3.3 V, tt")
    assert 1.746 <= vout <= 1.854
