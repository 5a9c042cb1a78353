# Corner crossings, outside CI

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
CONFIG = ROOT / "signoff" / "renlo.toml"
FOLDER = ROOT / "build" / "crossings"

# Crossings that the specification's ranges allow, beyond the three sign-off corners
CORNERS = [
    ("ss_cold_hi", "ss", 3.6, -40, "high", "slow and cold at the highest supply"),
    ("ff_hot_lo", "ff", 2.3, 105, "low", "fast and hot at the lowest supply"),
    ("tt_cold", "tt", 3.3, -40, "nom", "typical devices, cold"),
    ("tt_hot", "tt", 3.3, 105, "nom", "typical devices, hot"),
    ("ff_hot_rc_high", "ff", 3.6, 105, "high", "fast devices, slow passives"),
    ("ss_cold_rc_low", "ss", 2.3, -40, "low", "slow devices, fast passives"),
    ("ss_hot", "ss", 3.6, 105, "nom", "slow devices, hot"),
    ("tt_low", "tt", 2.3, 27, "nom", "typical devices at the lowest supply"),
]

# Each block's shortest benches, with the parameters of one run
RUNS = [
    ("bias", ["--at", "tramp=10u"]),
    ("operating", []),
    ("loop", ["--at", "iload=50u,10m"]),
    ("startup", ["--at", "iload=50u,10m", "--at", "tramp=10u"]),
    ("step", []),
    ("psrr", []),
    ("iq", []),
    ("dcreg", ["--samples", "0"]),
]


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Copy the configuration with the crossings as extra corners
def scratch_config():
    lines = [CONFIG.read_text(), "", "# Crossings, for make crossings only"]
    for name, process, vdd, temp, passives, _ in CORNERS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives != "nom":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "renlo.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(config, bench, corner, arguments):
    # Give the runs a folder of their own, so that a bench run by hand meanwhile does not collide
    out = str((FOLDER / "sim").relative_to(ROOT))
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--out", out] + arguments
    progress(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # Keep the figures and every row that the run missed; a run that printed no figures failed to run
    lines = [line for line in done.stdout.splitlines()
             if line.startswith(f"{bench} {corner}") or (line.startswith("row ") and " missed " in line)]
    if not any(line.startswith(f"{bench} {corner}") for line in lines):
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
        return [f"{bench} {corner}: FAILED TO RUN (exit {done.returncode}) {' '.join(errors)[:300]}"]
    return lines


def main():
    config = scratch_config()
    results = []
    for name, *_ in CORNERS:
        for bench, arguments in RUNS:
            for line in run(config, bench, name, arguments):
                progress(line)
                results.append(line)
    (FOLDER / "results.txt").write_text("\n".join(results) + "\n")
    print("\n".join(results))
    failed = [line for line in results if "FAILED TO RUN" in line]
    print(f"{len(results)} result lines, {len(failed)} runs that failed to run; figures in {FOLDER / 'results.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
