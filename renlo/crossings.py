# Corner crossings, outside CI

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
CONFIG = ROOT / "signoff" / "renlo.toml"
FOLDER = ROOT / "build" / "crossings"
WORKERS = 3

# Name a crossing by its process and its temperature and supply ends
def end_name(process, vdd, temp):
    return f"{process}_{'cold' if temp < 0 else 'hot'}_{str(vdd).replace('.', 'v')}"


# Every combination of process, temperature, supply and passives that the specification's ranges allow,
# beyond the three sign-off corners, typical at both ends of supply and temperature, and the typical corner
# moved one condition at a time
CORNERS = [
    (f"{end_name(process, vdd, temp)}_rc_{passives}", process, vdd, temp, passives)
    for process in ("ss", "ff") for temp in (-40, 105) for vdd in (2.3, 3.6) for passives in ("low", "high")
] + [
    (end_name("tt", vdd, temp), "tt", vdd, temp, "nom") for temp in (-40, 105) for vdd in (2.3, 3.6)
] + [
    ("tt_cold", "tt", 3.3, -40, "nom"),
    ("tt_hot", "tt", 3.3, 105, "nom"),
    ("tt_low", "tt", 2.3, 27, "nom"),
    ("tt_high", "tt", 3.6, 27, "nom"),
]

# The loop with mismatch at no load and at 50 uA, and the transient and operating benches once
RUNS = [
    ("loop", ["--at", "iload=0,50u", "--samples", "20"]),
    ("linestep", ["--at", "iload=50u", "--at", "tedge=5u", "--samples", "0"]),
    ("step", ["--samples", "0"]),
    ("operating", ["--samples", "0"]),
]


def progress(text):
    print(text, file=sys.stderr, flush=True)


# Copy the configuration with the crossings as extra corners
def scratch_config():
    lines = [CONFIG.read_text(), "", "# Crossings, for make crossings only"]
    for name, process, vdd, temp, passives in CORNERS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives != "nom":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / "renlo.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(config, bench, corner, arguments, schematic=False):
    # Give each crossing a run folder of its own, so that the workers never share one
    out = str((FOLDER / "sim" / corner).relative_to(ROOT))
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--out", out,
               "-j", "2", "--seed", "1"] + (["--schematic"] if schematic else []) + arguments
    progress(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # Keep the figures and every row that the run missed; a run that printed no figures failed to run
    lines = [line for line in done.stdout.splitlines()
             if line.startswith(f"{bench} {corner}") or line.startswith("row ")]
    if not any(line.startswith(f"{bench} {corner}") for line in lines):
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
        return [f"{bench} {corner}: FAILED TO RUN (exit {done.returncode}) {' '.join(errors)[:300]}"]
    return lines


def main():
    # --schematic simulates the core from its netlist instead of its extraction
    schematic = "--schematic" in sys.argv[1:]
    config = scratch_config()

    # Run the crossings three at a time, each bench after the other within a crossing
    def crossing(corner):
        name, process, vdd, temp, passives = corner
        lines = []
        for bench, arguments in RUNS:
            # Pin the step bench to the crossing's own supply and temperature, since the row
            # step_dip_hot_low would otherwise add a run at 2.3 V and 105 C to every crossing
            if bench == "step":
                arguments = arguments + ["--at", f"vdd={vdd}", "--at", f"temp={temp}"]
            for line in run(config, bench, name, arguments, schematic):
                progress(line)
                lines.append(line)
        return lines

    with ThreadPoolExecutor(WORKERS) as pool:
        results = [line for lines in pool.map(crossing, CORNERS) for line in lines]
    (FOLDER / "results.txt").write_text("\n".join(results) + "\n")
    write_table(results, ROOT / "doc" / "crossings-table.rst",
                "a run on the core's " + ("schematic" if schematic else "extraction"))
    print("\n".join(results))
    failed = [line for line in results if "FAILED TO RUN" in line]
    print(f"{len(results)} result lines, {len(failed)} runs that failed to run; figures in {FOLDER / 'results.txt'}")
    return 1 if failed else 0


# Take one figure from a result line
def figure(line, name):
    match = re.search(rf"\b{name}=([-+\d.e]+)", line)
    return float(match.group(1)) if match else None


# Write the crossings table for doc/crossings.rst from the result lines
def write_table(results, path, source):
    rows = []
    for name, process, vdd, temp, passives in CORNERS:
        mine = [line for line in results if f" {name} " in line or f" {name}:" in line or line.endswith(f" {name}")]
        cells = {}
        for line in mine:
            nominal = re.match(rf"loop {name} iload=(\S+): pm_deg=([-\d.e+]+)", line)
            if nominal:
                cells[f"pm_{nominal.group(1)}"] = float(nominal.group(2))
            spread = re.match(rf"row phase_margin_mismatch, \w+ [^:]*: ([-\d.e+]+) deg .* at {name} iload=(\S+), 3sigma", line)
            if spread:
                cells["pm3"] = float(spread.group(1))
            samples = re.match(rf"loop {name} iload=(\S+) mismatch: pm_deg=([-\d.e+]+)\.\.", line)
            if samples:
                cells[f"least_{samples.group(1)}"] = float(samples.group(2))
            if line.startswith((f"linestep {name} ", f"linestep {name}:")):
                cells["line"], cells["cq"] = figure(line, "dev_mv"), figure(line, "cq_forward_mv")
            if re.match(rf"step {name}( temp=\S+ vdd=\S+)?:", line):
                cells["dip"], cells["peak"] = figure(line, "dip_mv"), figure(line, "peak_mv")
                cells["recover"] = figure(line, "recover_down_us")
            if line.startswith(f"operating {name} vdd={vdd}:") or (line.startswith(f"operating {name}:") and "razc" not in cells):
                cells["razc"], cells["sat"] = figure(line, "razc_50u_kohm"), figure(line, "sat_margin_mv")
            if "FAILED TO RUN" in line:
                cells["failed"] = True
        rows.append((name, process, vdd, temp, passives, cells))

    def show(value, digits=1):
        return "missing" if value is None else f"{value:.{digits}f}"

    header = ["Crossing", "Process", "VIN (V)", "T (C)", "Passives", "PM no load", "PM 50 uA",
              "PM mean - 3 sigma, worse load", "Least sample, no load", "Least sample, 50 uA", "Line step 5 us (mV)", "Cq above V1 (mV)", "Step dip (mV)",
              "Step peak (mV)", "Release recovery (us)", "R_AZC 50 uA (kohm)", "Saturation margin (mV)"]
    lines = [f".. Generated by python3 -m renlo.crossings from {source}; rerun make crossings to refresh it.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for name, process, vdd, temp, passives, cells in rows:
        values = [name, process, f"{vdd}", f"{temp}", passives, show(cells.get("pm_0.0")), show(cells.get("pm_50u")),
                  show(cells.get("pm3")), show(cells.get("least_0.0")), show(cells.get("least_50u")),
                  show(cells.get("line")), show(cells.get("cq")),
                  show(cells.get("dip")), show(cells.get("peak")), show(cells.get("recover"), 2), show(cells.get("razc")),
                  show(cells.get("sat"))]
        lines.append("   * - " + "\n     - ".join(values))
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
