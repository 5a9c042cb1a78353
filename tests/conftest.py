# Shared test set-up

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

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
