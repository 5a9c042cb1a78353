# Shared test set-up

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# Import the package from this work tree
sys.path.insert(0, str(ROOT))


# Run a deck from tests/cases in a scratch folder, failing on any ngspice error
def run_deck(name, folder):
    shutil.copy(CASES / name, folder / name)
    print(f"running ngspice on {name} in {folder}")
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed on {name}:\n{log[-2000:]}"
    assert "error" not in log.lower(), f"ngspice reported an error on {name}:\n{log[-2000:]}"


# Run a bench deck with a stand-in regulator from tests/cases in place of spice/renlo.spice, and return the
# figures named, as the deck printed them last
def run_bench_with_stub(folder, bench, stub, parameters, names):
    from renlo.command import write_spiceinit

    deck = (ROOT / "bench" / bench).read_text()
    stub_path = (CASES / stub).resolve()
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    deck = deck.replace('.include "../spice/renlo.spice"',
                        f'.lib "{LIBRARY}" tt\n.include "{stub_path}"\n.param {values}')
    assert str(stub_path) in deck, f"bench/{bench} no longer includes ../spice/renlo.spice"
    (folder / bench).write_text(deck)
    write_spiceinit(folder)
    print(f"running ngspice on bench/{bench} with {stub}, {values}")
    done = subprocess.run(["ngspice", "-b", bench], cwd=folder, capture_output=True, text=True, timeout=300)
    found = {}
    for name in names:
        printed = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", done.stdout)
        assert printed, f"no {name} printed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}"
        found[name] = float(printed[-1])
    print(found)
    return found
