#!/usr/bin/env python3
# Datasheet plots and characteristics table

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from renlo.loop import LoopBenchError, curves_from_raw  # noqa: E402
from renlo.margins import MarginError, curve_margins, unwrap_phase  # noqa: E402
from renlo.rawfile import RawFileError, read_raw  # noqa: E402

SCRIPT = "doc/figures/plot.py"
CORNER = "tt"
LOOP_LOADS = ("50u", "1m", "10m")
SIZE = (6.4, 4.0)
DPI = 100
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FigureError(Exception):
    pass


def progress(text):
    print(text, flush=True)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise FigureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def current_label(amps):
    if abs(amps) >= 1e-3:
        return f"{amps * 1e3:g} mA"
    return f"{amps * 1e6:g} uA"


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Configuration and rows

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise FigureError(f"missing input {shown(path)}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FigureError(f"cannot read {shown(path)}: {error}") from None


def read_config(path):
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [read_toml(ROOT / include) for include in includes] + [config]

    merged = {"spec": [], "bench": [], "cell": [], "library": {}}
    for part in parts:
        for key in ("spec", "bench", "cell"):
            merged[key] += part.get(key, [])
        merged["library"].update(part.get("library", {}))
    for row in merged["spec"]:
        if "name" not in row or "figure" not in row:
            raise FigureError(f"{shown(path)}: a [[spec]] row has no name or figure")
        if row.get("min") is None and row.get("max") is None:
            raise FigureError(f"{shown(path)}: row {row['name']} has neither min nor max")
    return merged


def deck_cells(deck, cells, seen=None):
    seen = set() if seen is None else seen
    deck = deck.resolve()
    if deck in seen:
        return set()
    seen.add(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError:
        raise FigureError(f"missing input {shown(deck)}") from None

    found = set()
    for line in lines[1:]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        include = re.match(r"(?i)\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", text)
        if include:
            found |= deck_cells(deck.parent / include.group(1), cells, seen)
            continue
        found |= {cell for cell in cells if re.search(rf"\b{re.escape(cell)}\b", text)}
    return found


# Name the netlist that each bench simulates, from the configuration's cells and layouts
def bench_source(config, bench):
    if bench == "model":
        return "model"
    entries = [entry for entry in config["bench"] if entry.get("name") == bench]
    if not entries:
        raise FigureError(f"bench {bench} is not in the configuration, so its source is unknown")
    entry = entries[0]
    library = config["library"].get("cells", [])
    if "deck" in entry:
        used = deck_cells(ROOT / entry["deck"], library)
    else:
        used = entry.get("cell", [])
        used = {used} if isinstance(used, str) else set(used)
    if not used:
        raise FigureError(f"bench {bench} simulates none of the cells {', '.join(library)}")

    drawn = {cell["name"]: cell.get("parasitics", "") for cell in config["cell"] if cell.get("layout")}
    extracted = [cell for cell in library if cell in used and cell in drawn]
    schematic = [cell for cell in library if cell in used and cell not in drawn]
    parts = [f"extracted {cell} ({drawn[cell].upper()})" if drawn[cell] else f"extracted {cell}"
             for cell in extracted]
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return " + ".join(parts)


def open_input(path):
    try:
        return open(path, newline="")
    except FileNotFoundError:
        raise FigureError(f"missing input {shown(path)}") from None
    except OSError as error:
        raise FigureError(f"cannot read {shown(path)}: {error.strerror}") from None


def read_values(path):
    handle = open_input(path)

    with handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise FigureError(f"{shown(path)}: header is not row,where,value,unit")
        values = {}
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{shown(path)}: line {number}: value {line['value']!r} is not a number") from None
            if not np.isfinite(value):
                raise FigureError(f"{shown(path)}: line {number}: value is {value}")
            values.setdefault(line["row"], []).append((value, line["where"], line["unit"]))
    return values


def corner_of(where):
    return where.replace(",", " ").split()[0] if where.strip() else ""


# Pick the figure nearest its limit: lowest for a min row, highest for a max row, least margin for both
def worst_figure(row, figures):
    if not figures:
        raise FigureError(f"row {row['name']} has no figures")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(figures, key=lambda figure: min(figure[0] - low, high - figure[0]))
    if low is not None:
        return min(figures, key=lambda figure: figure[0])
    if high is not None:
        return max(figures, key=lambda figure: figure[0])
    raise FigureError(f"row {row['name']} has neither min nor max")


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    return f"at most {high:g} {unit}".strip()


def figure_text(value, unit, digits=5):
    return f"{value:.{digits}g} {unit}".strip()


# The typical figure or span, and the worst figure with where it was found
def summary(row, figures, unit, digits):
    if not figures:
        return "not run", "not run"
    typical = [value for value, where, _ in figures if corner_of(where) == CORNER]

    # Keep the judged side of a mean -/+ 3 sigma pair
    if typical and row.get("statistic") == "3sigma" and ("min" in row) != ("max" in row):
        typical = [min(typical)] if "min" in row else [max(typical)]
    if not typical:
        typical_text = f"no {CORNER} figure"
    elif f"{min(typical):.{digits}g}" == f"{max(typical):.{digits}g}":
        typical_text = figure_text(typical[0], unit, digits)
    else:
        typical_text = f"{min(typical):.{digits}g} to {figure_text(max(typical), unit, digits)}"
    value, where, _ = worst_figure(row, figures)
    return typical_text, f"{figure_text(value, unit, digits)} ({where})"


def characteristics(config, values, run_label, values_label):
    names = {row["name"] for row in config["spec"]}
    unknown = sorted(set(values) - names)
    if unknown:
        raise FigureError(f"{values_label} holds rows that the configuration lacks: {', '.join(unknown)}")

    lines = [f"Generated by {SCRIPT} from the run folder {run_label}.",
             "",
             "| Row | About | Limit | Typical | Worst (where) | Stretch | Source |",
             "|---|---|---|---|---|---|---|"]
    for row in config["spec"]:
        name = row["name"]
        unit = row.get("unit", "")
        figures = values.get(name, [])
        for value, where, printed in figures:
            if unit and printed != unit:
                raise FigureError(f"{values_label}: row {name} is in {printed!r}, the configuration says {unit!r}")

        typical_text, worst_text = summary(row, figures, unit, 5)

        bench = row["figure"].split(".")[0]
        cells = [name, row.get("about", ""), limit_text(row), typical_text, worst_text,
                 "yes" if row.get("stretch") else "no", bench_source(config, bench)]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(lines) + "\n"


# The README's results table: every row with its limit, typical and worst figures, and the run
def results_table(config, values, project, run_id):
    lines = ["| Row | Limit | Typical | Worst (where) | Source | Run |", "|---|---|---|---|---|---|"]
    for row in config["spec"]:
        name = row["name"]
        unit = row.get("unit", "")
        figures = values.get(name, [])
        typical_text, worst_text = summary(row, figures, unit, 4)
        marks = [mark for mark, flag in (("project row", name in project), ("stretch", row.get("stretch"))) if flag]
        label = f"{name} ({', '.join(marks)})" if marks else name
        bench = row["figure"].split(".")[0]
        cells = [label, limit_text(row), typical_text, worst_text, bench_source(config, bench), run_id]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(lines) + "\n"


# Run folders and raw files

def folder_parameters(name):
    if name == CORNER:
        return {}
    if not name.startswith(CORNER + "_"):
        return None
    tokens = name[len(CORNER) + 1:].split("_")
    if len(tokens) % 2:
        return None
    parameters = dict(zip(tokens[0::2], tokens[1::2]))
    return None if "sample" in parameters else parameters


def bench_folder(run, bench, raw, want=None):
    want = want or {}
    base = Path(run) / "spec" / bench
    pattern = f"{shown(base)}/{CORNER}*/{raw}"
    matches = []
    if base.is_dir():
        for folder in sorted(base.iterdir()):
            parameters = folder_parameters(folder.name)
            if parameters is None or any(parameters.get(key) != value for key, value in want.items()):
                continue
            # Skip runs at another supply or temperature, such as a row's crossing of the corner
            if any(key in parameters and key not in want for key in ("vdd", "temp")):
                continue
            matches.append((folder, parameters))
    if not matches:
        asked = " ".join(f"{key}={value}" for key, value in want.items())
        raise FigureError(f"missing input {pattern}: no {CORNER} run of bench {bench} {asked}".rstrip())
    if len(matches) > 1:
        raise FigureError(f"{shown(base)}: several {CORNER} runs of bench {bench} "
                          f"({', '.join(folder.name for folder, _ in matches)}), expected one")
    folder, parameters = matches[0]
    path = folder / raw
    if not path.is_file():
        raise FigureError(f"missing input {shown(path)}")
    return path, parameters


def finite(name, vector, path):
    vector = np.asarray(vector)
    if np.iscomplexobj(vector):
        if np.any(np.abs(vector.imag) > 1e-12 * np.maximum(1.0, np.abs(vector.real))):
            raise FigureError(f"{shown(path)}: vector {name} is complex")
        vector = vector.real
    if len(vector) < 2:
        raise FigureError(f"{shown(path)}: vector {name} has fewer than two points")
    if not np.all(np.isfinite(vector)):
        raise FigureError(f"{shown(path)}: vector {name} is not finite everywhere")
    return vector.astype(float)


def raw_vectors(path, names, optional=()):
    try:
        plots = read_raw(path)
    except RawFileError as error:
        raise FigureError(str(error)) from None
    if len(plots) != 1:
        raise FigureError(f"{shown(path)}: {len(plots)} plots, expected one")
    plot = plots[0]

    # Take a vector by its name or as i(name), since ngspice writes a vector of type current so
    def stored(name):
        for spelling in (name, f"i({name})"):
            if plot.has(spelling):
                return plot[spelling]
        return None

    vectors = {}
    for name in names:
        vector = stored(name)
        if vector is None:
            raise FigureError(f"{shown(path)}: no vector {name}, it holds {', '.join(plot.names())}")
        vectors[name] = finite(name, vector, path)
    for name in optional:
        vector = stored(name)
        if vector is not None:
            vectors[name] = finite(name, vector, path)
    return vectors


# Records of the model

def read_records(path, columns):
    handle = open_input(path)

    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise FigureError(f"{shown(path)}: header lacks {', '.join(columns)}")
        table = {column: [] for column in columns}
        for number, line in enumerate(reader, start=2):
            for column in columns:
                try:
                    value = float(line[column])
                except (TypeError, ValueError):
                    raise FigureError(f"{shown(path)}: line {number}: {column} {line[column]!r} "
                                      "is not a number") from None
                if not np.isfinite(value):
                    raise FigureError(f"{shown(path)}: line {number}: {column} is {value}")
                table[column].append(value)
    if len(table[columns[0]]) < 2:
        raise FigureError(f"{shown(path)}: fewer than two records")
    return {column: np.array(values) for column, values in table.items()}


def by_load(table, scale):
    curves = []
    for load in np.unique(table["load_a"]):
        rows = table["load_a"] == load
        order = np.argsort(table[scale][rows])
        curve = {column: values[rows][order] for column, values in table.items()}
        if len(curve[scale]) < 2:
            raise FigureError(f"the model records hold fewer than two points at {current_label(load)}")
        curves.append((load, curve))
    return curves


# Load every input before anything is drawn, so that a missing one leaves no partial set
def load_inputs(run, records):
    inputs = {}

    values_path = Path(run) / "spec" / "values.csv"
    progress(f"reading {shown(values_path)}")
    inputs["values"] = (read_values(values_path), shown(values_path))

    if records is not None:
        records = Path(records)
        if not records.is_dir():
            raise FigureError(f"missing input {shown(records)}: no records folder")
        progress(f"reading the model records in {shown(records)}")
        inputs["pm_vs_load"] = read_records(records / "pm_vs_load.csv", ["load_a", "pm_deg", "gm_db", "ugf_hz"])
        inputs["pm_vs_cload"] = by_load(read_records(records / "pm_vs_cload.csv",
                                                     ["load_a", "cload_f", "pm_deg", "gm_db", "ugf_hz"]), "cload_f")
        inputs["model_psrr"] = by_load(read_records(records / "psrr.csv", ["load_a", "freq_hz", "psrr_db"]),
                                       "freq_hz")
    else:
        progress("no records folder given, so the model figures are left out")

    progress("reading loop.raw at " + ", ".join(LOOP_LOADS))
    inputs["loop"] = []
    for load in LOOP_LOADS:
        path, _ = bench_folder(run, "loop", "loop.raw", {"iload": load})
        try:
            curves = curves_from_raw(path)
            if len(curves) != 1:
                raise FigureError(f"{shown(path)}: {len(curves)} return-ratio curves, expected one")
            freq, ratio, label = curves[0]
            margins = curve_margins(freq, ratio, label)
        except (RawFileError, LoopBenchError, MarginError) as error:
            raise FigureError(str(error)) from None
        inputs["loop"].append((spice_number(load), freq, ratio, margins))

    progress("reading step.raw")
    path, _ = bench_folder(run, "step", "step.raw")
    inputs["step"] = raw_vectors(path, ["time", "v(vout)"], optional=["@isink[current]"])

    progress("reading linestep.raw")
    path, parameters = bench_folder(run, "linestep", "linestep.raw", {"iload": "50u", "tedge": "5u"})
    inputs["linestep"] = (raw_vectors(path, ["time", "v(vin)", "v(vout)"]), parameters)

    progress("reading psrr.raw")
    path, parameters = bench_folder(run, "psrr", "psrr.raw")
    inputs["psrr"] = (raw_vectors(path, ["frequency", "psrr_db"]), parameters)
    if "model_psrr" in inputs:
        if "iload" not in parameters:
            raise FigureError(f"{shown(path)}: the run names no iload, so no model curve can be matched to it")
        load = spice_number(parameters["iload"])
        curves = [curve for model_load, curve in inputs["model_psrr"] if np.isclose(model_load, load, rtol=1e-6)]
        if not curves:
            raise FigureError(f"the model's psrr.csv has no curve at {current_label(load)}, the load of the psrr run")
        inputs["model_psrr"] = curves[0]

    progress("reading startup.raw")
    path, parameters = bench_folder(run, "startup", "startup.raw", {"iload": "1m", "tramp": "10u"})
    inputs["startup"] = (raw_vectors(path, ["time", "v(vin)", "v(vout)", "v(vref)"]), parameters)

    progress("reading noise.raw")
    path, parameters = bench_folder(run, "noise", "noise.raw")
    inputs["noise"] = (raw_vectors(path, ["frequency", "onoise_spectrum"]), parameters)
    if np.any(inputs["noise"][0]["onoise_spectrum"] <= 0):
        raise FigureError(f"{shown(path)}: the noise density reaches zero or below")

    progress("reading ground.raw")
    path, parameters = bench_folder(run, "ground", "ground.raw")
    inputs["ground"] = (raw_vectors(path, ["load_current", "ground_current"]), parameters)

    return inputs


# Drawing

def row_limit(config, name, key):
    for row in config["spec"]:
        if row["name"] == name and row.get(key) is not None:
            return row[key]
    raise FigureError(f"the configuration has no {key} for row {name}")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(figure, path, note):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.022 * (note.count("\n") + 1), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    progress(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")


def run_note(run, source):
    return f"Generated by {SCRIPT} from the run folder {shown(run)}\nSource: {source}"


def model_note(records):
    return f"Generated by {SCRIPT} from the model records in {shown(records)}\nSource: model"


def draw_loop(inputs, out, note):
    figure, (magnitude, phase) = new_figure(2)
    for load, freq, ratio, margins in inputs["loop"]:
        label = f"{current_label(load)}, PM {margins.pm_deg:.1f} deg"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(ratio)), label=label)
        phase.semilogx(freq, unwrap_phase(ratio)[0])
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain (return ratio, Tian double injection)")
    magnitude.legend(fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    finish(figure, out / "loop_gain.png", note)


def draw_step(inputs, out, note):
    vectors = inputs["step"]
    figure, (axis,) = new_figure()
    time = vectors["time"] * 1e6
    axis.plot(time, vectors["v(vout)"], color="C0")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)", color="C0")
    axis.set_title("Load step")
    axis.grid(True, alpha=0.3)
    if "@isink[current]" in vectors:
        current = vectors["@isink[current]"]
        axis.set_title(f"Load step, {current_label(current.min())} to {current_label(current.max())} and back")
        load = axis.twinx()
        load.plot(time, current * 1e3, color="C1", linewidth=0.8)
        load.set_ylabel("load (mA)", color="C1")
    finish(figure, out / "load_step.png", note)


def draw_linestep(inputs, out, note):
    vectors, parameters = inputs["linestep"]
    figure, (axis,) = new_figure()
    time = vectors["time"] * 1e6
    axis.plot(time, vectors["v(vout)"], color="C0")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)", color="C0")
    title = "Line step"
    if "iload" in parameters:
        title += f", {current_label(spice_number(parameters['iload']))}"
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    supply = axis.twinx()
    supply.plot(time, vectors["v(vin)"], color="C1", linewidth=0.8)
    supply.set_ylabel("VIN (V)", color="C1")
    finish(figure, out / "line_step.png", note)


def draw_psrr(inputs, out, note):
    vectors, parameters = inputs["psrr"]
    figure, (axis,) = new_figure()
    axis.semilogx(vectors["frequency"], vectors["psrr_db"], label="transistors")
    title = "Supply rejection"
    if "iload" in parameters:
        title += f", {current_label(spice_number(parameters['iload']))}"
    if "model_psrr" in inputs:
        model = inputs["model_psrr"]
        axis.semilogx(model["freq_hz"], model["psrr_db"], "--", label="model")
        axis.legend(fontsize=7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, out / "psrr.png", note)


def draw_startup(inputs, out, note):
    vectors, parameters = inputs["startup"]
    figure, (axis,) = new_figure()
    time = vectors["time"] * 1e6
    for name, label in (("v(vin)", "VIN"), ("v(vout)", "VOUT"), ("v(vref)", "VREF")):
        axis.plot(time, vectors[name], label=label)
    ramp = spice_number(parameters["tramp"]) * 1e6
    axis.set_title(f"Start-up, {current_label(spice_number(parameters['iload']))}, {ramp:g} us supply ramp")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    finish(figure, out / "startup.png", note)


def draw_noise(inputs, out, note):
    vectors, _ = inputs["noise"]
    figure, (axis,) = new_figure()
    axis.loglog(vectors["frequency"], vectors["onoise_spectrum"] * 1e9)
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density (.noise estimate)")
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, out / "noise.png", note)


def draw_ground(inputs, out, note):
    vectors, _ = inputs["ground"]
    load = vectors["load_current"]
    order = np.argsort(load)
    figure, (axis,) = new_figure()
    axis.plot(load[order] * 1e3, vectors["ground_current"][order] * 1e6)
    if load.min() > 0:
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("ground current (uA)")
    axis.set_title("Ground current against load")
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, out / "ground_current.png", note)


def draw_pm_vs_load(inputs, out, note, limit):
    table = inputs["pm_vs_load"]
    order = np.argsort(table["load_a"])
    figure, (axis,) = new_figure()
    axis.plot(table["load_a"][order] * 1e3, table["pm_deg"][order])
    axis.axhline(limit, color="C3", linestyle="--", linewidth=0.8, label=f"limit, {limit:g} deg")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Phase margin against load (model)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    finish(figure, out / "pm_vs_load.png", note)


def draw_pm_vs_cload(inputs, out, note, limit):
    figure, (axis,) = new_figure()
    for load, curve in inputs["pm_vs_cload"]:
        axis.plot(curve["cload_f"] * 1e12, curve["pm_deg"], label=current_label(load))
    axis.axhline(limit, color="C3", linestyle="--", linewidth=0.8, label=f"limit, {limit:g} deg")
    axis.set_xlabel("output capacitance (pF)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_title("Phase margin against output capacitance (model)")
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    finish(figure, out / "pm_vs_cload.png", note)


# Put the table between the datasheet's markers
BEGIN = "<!-- characteristics: generated by doc/figures/plot.py -->"
END = "<!-- end of characteristics -->"


RESULTS_BEGIN = "<!-- results: generated by doc/figures/plot.py -->"
RESULTS_END = "<!-- end of results -->"


def splice(text, table, label, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise FigureError(f"{label}: no single pair of markers {begin} and {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{table}{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots and the characteristics table")
    parser.add_argument("--run", required=True, help="sign-off run folder, holding spec/values.csv")
    parser.add_argument("--records", help="folder of the model's CSV records")
    parser.add_argument("--out", required=True, help="folder for the PNG files and characteristics.md")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "renlo.toml"))
    parser.add_argument("--datasheet", help="Markdown file whose characteristics markers take the table")
    parser.add_argument("--readme", help="Markdown file whose results markers take the results table")
    parser.add_argument("--run-id", default="T", help="the run's name in the documents")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    out = Path(arguments.out)
    try:
        if not (run / "spec").is_dir():
            raise FigureError(f"missing input {shown(run / 'spec')}: not a sign-off run folder")
        progress(f"reading {shown(arguments.config)}")
        config = read_config(Path(arguments.config))
        inputs = load_inputs(run, arguments.records)

        # Build the table before drawing, since it can still fail
        values, values_label = inputs["values"]
        table = characteristics(config, values, shown(run), values_label)
        notes = {bench: run_note(run, bench_source(config, bench))
                 for bench in ("loop", "step", "linestep", "psrr", "startup", "noise", "ground")}
        limit = row_limit(config, "phase_margin", "min")
        datasheet = None
        if arguments.datasheet:
            source = Path(arguments.datasheet)
            if not source.is_file():
                raise FigureError(f"missing input {shown(source)}")
            datasheet = splice(source.read_text(), table, shown(source))
        readme = None
        if arguments.readme:
            source = Path(arguments.readme)
            if not source.is_file():
                raise FigureError(f"missing input {shown(source)}")
            own = read_toml(Path(arguments.config))
            project = {row["name"] for row in own.get("spec", [])}
            results = results_table(config, values, project, arguments.run_id)
            readme = splice(source.read_text(), results, shown(source), RESULTS_BEGIN, RESULTS_END)

        out.mkdir(parents=True, exist_ok=True)
        draw_loop(inputs, out, notes["loop"])
        draw_step(inputs, out, notes["step"])
        draw_linestep(inputs, out, notes["linestep"])
        psrr_note = notes["psrr"]
        if "model_psrr" in inputs:
            psrr_note += f"\nModel curve from the records in {shown(arguments.records)}"
        draw_psrr(inputs, out, psrr_note)
        draw_startup(inputs, out, notes["startup"])
        draw_noise(inputs, out, notes["noise"])
        draw_ground(inputs, out, notes["ground"])
        if arguments.records is not None:
            draw_pm_vs_load(inputs, out, model_note(arguments.records), limit)
            draw_pm_vs_cload(inputs, out, model_note(arguments.records), limit)

        path = out / "characteristics.md"
        path.write_text(table)
        progress(f"wrote {shown(path)} ({table.count(chr(10)) - 4} rows)")
        if datasheet is not None:
            Path(arguments.datasheet).write_text(datasheet)
            progress(f"wrote the table into {shown(arguments.datasheet)}")
        if readme is not None:
            Path(arguments.readme).write_text(readme)
            progress(f"wrote the results table into {shown(arguments.readme)}")
    except FigureError as error:
        print(f"{SCRIPT}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
