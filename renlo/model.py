# Regulator model from the transistors' operating points

import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import control
import numpy as np

from renlo import budget, nodal
from renlo.command import CommandError, environment, progress, run_ngspice
from renlo.budget import BudgetError
from renlo.loop import LoopBenchError, curves_from_raw
from renlo.margins import MarginError, curve_margins
from renlo.netlist import NetlistError, flatten, lookup, read
from renlo.nodal import FREQ, NodalError
from renlo.rawfile import RawFileError

ROOT = Path(__file__).absolute().parents[1]
LOADS = ("50u", "1m", "10m")
AGREEMENT_LOAD = "1m"
SUPPLY_RANGE = (2.3, 3.6)
WINDOW = 0.03
VOUT = 1.8
VREF = 0.6
REFERENCE_SOURCE = 20e3

# Long records, outside CI
RECORD_LOADS = ("0", "5u", "10u", "20u", "30u", "50u", "100u", "200u", "500u", "1m", "2m", "5m", "10m", "15m", "20m")
RECORD_CLOAD = np.geomspace(100e-12, 1e-9, 11)
RECORD_FREQ = np.logspace(1, 8, 141)

# Stage 1 and the stage 2 input, by the model's device names
PAIR, MIRROR, STAGE2_INPUT = ("m1", "m2"), ("m3", "m4"), "m7"

# Sinks whose currents MR takes from V1, and the sinks that MCPD and MCPS copy back
REPLICA_SINKS, RETURN_SINKS = ("mam", "mfl"), ("mam2", "mfl2")


class ModelError(Exception):
    pass


def current(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([munp]?)", text)
    if not match:
        raise ModelError(f"load {text!r} is not a current such as 50u or 1m")
    return float(match.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]


# Decks

# Take a bench's netlist, title and control section left out, with the load set
def bench_netlist(bench, load):
    path = ROOT / "bench" / bench
    try:
        lines = path.read_text().splitlines()[1:]
    except FileNotFoundError:
        raise ModelError(f"{path}: no such bench") from None
    netlist, control_lines, includes, loads, inside = [], [], 0, 0, False
    for line in lines:
        if line.strip().lower().startswith(".control"):
            inside = True
        if inside:
            control_lines.append(line)
            continue
        if re.match(r'\.include\s+"?\.\./spice/renlo\.spice"?\s*$', line.strip()):
            line = f".include {ROOT / 'spice' / 'renlo.spice'}"
            includes += 1
        elif re.match(r"\.param\s+iload\s*=", line.strip()):
            line = f".param iload={load}"
            loads += 1
        netlist.append(line)
    if includes != 1 or loads != 1:
        raise ModelError(f"{path}: expected one include of ../spice/renlo.spice and one .param iload, "
                         f"found {includes} and {loads}")
    return netlist, control_lines


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}"]


# Operating points of the loop bench's circuit: every load, then the supply ends at the agreement load
def operating_deck(folder, header, netlist, loads, listed, supplies):
    body, _ = bench_netlist("loop.sp", loads[0])
    lines = deck_head("Renlo model operating points", header, netlist) + body
    lines += ["", ".control", "set num_threads=1"]
    for load in loads:
        lines += [f"alter isink dc={current(load)}", "op", f"echo section load {load}",
                  "print v(load) v(vref)"]
        lines += [f"print {probe}" for _, probe in listed]
    if supplies:
        lines += [f"alter isink dc={current(AGREEMENT_LOAD)}"]
        for supply in supplies:
            lines += [f"alter vsupply dc={supply}", "op", f"echo section supply {supply}", "print v(load)"]
    lines += [".endc", ".end", ""]
    deck = folder / "operating.sp"
    deck.write_text("\n".join(lines))
    return deck


def sections(text):
    found, name = {}, None
    for line in text.splitlines():
        heading = re.match(r"^section\s+(\S+\s+\S+)\s*$", line.strip())
        if heading:
            name = heading.group(1)
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def printed(text, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise ModelError(f"{name} = {match.group(1)} is not a number") from None


# Margins, from python-control's frequency-response data. renlo.margins keeps the gain margin at the
# closest approach to -180 deg, where python-control returns an infinite one.
@dataclass
class Margins:
    pm_deg: float
    gm_db: float
    ugf_hz: float
    note: str = ""


def loop_margins(freq, ratio, label):
    freq, ratio = np.asarray(freq, dtype=float), np.asarray(ratio, dtype=complex)
    if not np.all(np.isfinite(ratio)):
        raise ModelError(f"{label}: the return ratio is not finite")
    response = control.frd(ratio, 2 * np.pi * freq)
    gain_margins, phase_margins, _, _, crossovers, _ = control.stability_margins(response, returnall=True)
    if len(phase_margins) == 0:
        raise ModelError(f"{label}: |T| never crosses 0 dB between {freq[0]:.3g} and {freq[-1]:.3g} Hz")
    if abs(ratio[-1]) >= 1:
        raise ModelError(f"{label}: |T| is still above 0 dB at {freq[-1]:.3g} Hz")
    note = ""
    if len(gain_margins):
        gm_db = float(20 * np.log10(np.min(gain_margins)))
    else:
        gm_db = curve_margins(freq, ratio, label).gm_db
        note = f"{label}: the phase never reaches -180 deg, so the gain margin is taken at the closest approach"
    return Margins(pm_deg=float(np.min(phase_margins)), gm_db=gm_db, ugf_hz=float(np.max(crossovers) / (2 * np.pi)),
                   note=note)


def error_magnitude(model, transistors):
    return abs(model - transistors)


# Poles and zeros of the loop opened at the input pair, with the output pin joined to the load (Table II)
@dataclass
class PoleTable:
    dominant_hz: float
    mq_hz: float
    azc_hz: float
    pair_hz: float
    pair_q: float
    pair_complex: bool
    right_half_plane: int


# A pole within this share of a zero is a doublet
DOUBLET = 0.05


def pole_table(network):
    closed = network.joined("LOAD", "PIN")
    poles, pole_shapes = closed.poles("pair")
    zeros, zero_shapes = closed.zeros("pair")
    if len(poles) < 4:
        raise ModelError(f"the opened loop has only {len(poles)} finite poles")

    def cancelled(pole):
        return bool(np.any(np.abs(zeros - pole) < DOUBLET * abs(pole)))

    # Take the pole that moves CQ most as MQ's, and the slowest of the others that no zero cancels as dominant.
    # The assist's BD node, at keep-alive current, is an exact doublet of a few hundred hertz.
    mq = max(range(len(poles)), key=lambda k: pole_shapes[k].get("CQ", 0.0))
    candidates = [k for k in range(len(poles)) if k != mq and not cancelled(poles[k])]
    if not candidates:
        raise ModelError("every pole of the opened loop but MQ's is cancelled by a zero")
    dominant = candidates[0]
    azc = max(range(len(zeros)), key=lambda k: zero_shapes[k].get("CQ", 0.0)) if len(zeros) else None

    # Take the lowest complex pair of the rest, else the two lowest real poles that no zero cancels
    rest = [poles[k] for k in range(len(poles)) if k not in (dominant, mq)]
    complex_poles = [pole for pole in rest if abs(pole.imag) > 1e-6 * abs(pole)]
    if complex_poles:
        first = complex_poles[0]
        second = np.conj(first)
    else:
        uncancelled = [pole for pole in rest if not cancelled(pole)]
        if len(uncancelled) < 2:
            raise ModelError("fewer than two poles of the opened loop are left for the pair")
        first, second = uncancelled[:2]
    natural = np.sqrt(abs(first * second))
    damping = -(first + second).real
    return PoleTable(dominant_hz=abs(poles[dominant]) / (2 * np.pi), mq_hz=abs(poles[mq]) / (2 * np.pi),
                     azc_hz=abs(zeros[azc]) / (2 * np.pi) if azc is not None else float("nan"),
                     pair_hz=natural / (2 * np.pi), pair_q=natural / damping if damping > 0 else float("inf"),
                     pair_complex=bool(complex_poles), right_half_plane=int(np.sum(poles.real > 0)))


# DC figures of the closed loop, the pin joined to the load
def dc_response(network, drive):
    closed = network.joined("LOAD", "PIN")
    return closed.response([1e-3], drive)["LOAD"][0].real


def output_resistance(network):
    return dc_response(network, {"LOAD": 1.0})


def supply_gain(op, network):
    return dc_response(network, {"VIN": 1.0 / op.supply_resistance})


# Budgets

def offset_budget(op, coefficients, schematic):
    devices = {device.path: device for device in flatten(schematic, "renlo_core")}
    paths = {name: path for name, (cell, path) in nodal.DEVICES.items() if cell == "renlo_core"}

    def sigma(name):
        device = devices.get(paths[name])
        if device is None:
            raise ModelError(f"renlo_core: no device {paths[name]} in the schematic")
        return budget.threshold_sigma(coefficients, device.model, device.value("w"), device.value("l"),
                                      device.value("mult", 1.0) * device.value("m", 1.0))

    d = op.devices
    gain1 = d["m2"].gm / (d["m2"].gds + d["m4"].gds)
    gm_x, gm_v1 = d["m1"].gm, d["m2"].gm

    # Balance MR's current against MCPS's copy, each sink's error carried to V1 by its own path
    copy = d["mcps"].gm / d["mcpd"].gm
    replica = [(d[name].gm, sigma(name), gm_v1) for name in REPLICA_SINKS]
    replica += [(d[name].gm * copy, sigma(name), gm_v1) for name in RETURN_SINKS]
    replica += [(d["mcps"].gm, sigma(name), gm_v1) for name in ("mcpd", "mcps")]

    # Balance the assist's keep-alive sinks, MBX on X against MBV on V1
    assist = [(d["mbx"].gm, sigma("mbx"), gm_x), (d["mbv"].gm, sigma("mbv"), gm_v1)]

    total, terms = budget.input_offset(pair=[(d[name].gm, sigma(name)) for name in PAIR],
                                       mirror=[(d[name].gm, sigma(name)) for name in MIRROR],
                                       stage2=sigma(STAGE2_INPUT), gain1=gain1,
                                       currents={"replica current": replica, "assist current": assist})
    return total, terms


def divider_budget(op, coefficients, schematic):
    units = []
    widths = {}
    for device in flatten(schematic, "renlo_divider"):
        widths[device.path] = (device.value("w"), device.value("l"), device.value("mult", 1.0) * device.value("m", 1.0))
    for unit in op.resistors:
        if not unit.label.startswith("divider"):
            continue
        path = unit.path.split(".", 1)[1]
        if path not in widths:
            raise ModelError(f"renlo_divider: no unit {path} in the schematic")
        width, length, mult = widths[path]
        body = unit.resistance - unit.head
        sigma = np.hypot(body * coefficients.body / np.sqrt(width * length * mult),
                         unit.head * coefficients.head / np.sqrt(width * mult)) / unit.resistance
        units.append((path, unit.ends[0], unit.ends[1], unit.resistance, sigma))
    if not units:
        raise ModelError("no divider unit in the operating point")
    return budget.divider_mismatch(units, top="LOAD", tap="FB")


# Noise, from .noise on the transistors at the agreement load

def noise_deck(folder, header, netlist):
    body, _ = bench_netlist("noise.sp", AGREEMENT_LOAD)
    lines = deck_head("Renlo model output noise", header, netlist) + body
    lines += ["", ".control", "set num_threads=1", "op", "noise v(vout) vsup dec 20 10 100k 1", "print all",
              ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "noise.sp"
    deck.write_text("\n".join(lines))
    return deck


# Name each noise source by its schematic device, fingers of the extracted core summed in power
def noise_contributors(text, names):
    total = printed(text, "onoise_total")
    by_device = {}
    for line in text.splitlines():
        match = re.match(r"^\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        key = match.group(1).lower()
        device = re.fullmatch(r"m\.(\S+)\.msky130_fd_pr__\w+", key)
        resistor = re.fullmatch(r"r\.(\S+)\.(rbody|rhead)", key)
        plain = re.fullmatch(r"(r\w+)", key)
        path = device.group(1) if device else resistor.group(1) if resistor else plain.group(1) if plain else None
        if path is None:
            continue
        value = float(match.group(2))
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"noise of {key} is {value}")
        name = names.get(path, path)
        by_device[name] = by_device.get(name, 0.0) + value ** 2
    if not by_device or not total > 0:
        raise ModelError("the noise run printed no contributions")
    ranked = sorted(by_device.items(), key=lambda item: -item[1])
    return total, [(name, np.sqrt(power), power / total ** 2) for name, power in ranked]


def schematic_names(simulated):
    schematic = read(nodal.SCHEMATIC)
    names = {}
    for cell, instance in (("renlo_core", "xdut.xcore"), ("renlo_pass", "xdut.xpass")):
        for match in lookup(flatten(schematic, cell), flatten(simulated, cell)):
            for path in match.paths:
                names[f"{instance}.{path}"] = f"{instance}.{match.name}"
    return names


# Run

def operating_points(folder, header, netlist, top, loads, supplies):
    listed = nodal.probes(top)
    text = run_ngspice(operating_deck(folder, header, netlist, loads, listed, supplies), "operating.log")
    found = sections(text)
    points, vref, levels = {}, {}, {}
    for load in loads:
        section = found.get(f"load {load}")
        if section is None:
            raise ModelError(f"no operating point at load {load}")
        values, missing = nodal.parse_prints(section, listed)
        if missing:
            raise ModelError(f"load {load}: {len(missing)} operating-point values missing, first {missing[0]}")
        op = nodal.operating_point(values, top)
        if abs(op.vout - VOUT) > 0.1:
            raise ModelError(f"load {load}: the output sits at {op.vout:.4f} V, so this is not a regulating point")
        points[load] = op
        vref[load] = printed(section, "v(vref)")
    for supply in supplies:
        section = found.get(f"supply {supply}")
        if section is None:
            raise ModelError(f"no operating point at supply {supply} V")
        levels[supply] = printed(section, "v(load)")
    return points, vref, levels


def transistor_loop(folder, header, netlist):
    body, control_lines = bench_netlist("loop.sp", AGREEMENT_LOAD)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop.sp"
    deck.write_text("\n".join(deck_head("Renlo model transistor loop", header, netlist) + body + control_lines) + "\n")
    run_ngspice(deck, "loop.log")
    curves = curves_from_raw(folder / "loop.raw")
    if len(curves) != 1:
        raise ModelError(f"{folder / 'loop.raw'}: {len(curves)} loop curves, expected one")
    freq, ratio, label = curves[0]
    return loop_margins(freq, ratio, f"transistors {AGREEMENT_LOAD}")


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def loop_figures(points):
    results = {}
    for load, op in points.items():
        network = nodal.build_network(op)
        found = loop_margins(FREQ, network.return_ratio(FREQ, "PIN", "LOAD"), f"model {load}")
        results[load] = (found, pole_table(network), network)
        figure(f"pm_{load}_deg", found.pm_deg)
        figure(f"gm_{load}_db", found.gm_db)
        figure(f"ugf_{load}_hz", found.ugf_hz)
        if found.note:
            print(f"note: {found.note}")

    # Show what the light-load margin owes to the Cq branch
    light = nodal.build_network(points[LOADS[0]]).without("cq")
    figure(f"pm_{LOADS[0]}_without_cq_deg",
           loop_margins(FREQ, light.return_ratio(FREQ, "PIN", "LOAD"), f"model {LOADS[0]} without Cq").pm_deg)

    # Tabulate the poles and zero at each load
    print("load   P_don_Hz   P_MQ_Hz    Z_AZC_Hz   pair_Hz    pair_Q  pair     PM_deg  R_AZC_kohm")
    for load, (found, table, _) in results.items():
        razc = 1e-3 / points[load].devices["mrazc"].gds
        print(f"{load:<6} {table.dominant_hz:<10.4g} {table.mq_hz:<10.4g} {table.azc_hz:<10.4g} "
              f"{table.pair_hz:<10.4g} {table.pair_q:<7.3f} {'complex' if table.pair_complex else 'real':<8} "
              f"{found.pm_deg:<7.2f} {razc:.4g}")
        if table.right_half_plane:
            print(f"note: {table.right_half_plane} poles of the opened loop at {load} lie in the right half plane")
    return results


def budget_figures(points, vref, levels, results, header, vdd):
    coefficients = budget.read_coefficients(header)
    schematic = read(nodal.SCHEMATIC + [ROOT / "build" / "netlist" / "renlo_divider.spice"])
    op = points[AGREEMENT_LOAD]
    gain = VOUT / VREF

    # Input offset
    sigma, terms = offset_budget(op, coefficients, schematic)
    for term in terms:
        figure(f"offset_{term.label.replace(' ', '_')}_3sigma_mv", 3e3 * term.sigma_v, 4)
    figure("offset_3sigma_mv", 3e3 * sigma, 4)

    # Divider mismatch
    ratio, relative = divider_budget(op, coefficients, schematic)
    figure("divider_ratio", ratio, 6)
    figure("divider_3sigma_mv", 3e3 * relative * VOUT, 4)

    # Load regulation, from the closed loop's output resistance and from the operating points
    loads = [load for load in LOADS if load in points]
    resistance = {load: output_resistance(results[load][2]) for load in loads}
    for load in loads:
        figure(f"rout_{load}_ohm", resistance[load], 4)
    model_load = sum(0.5 * (resistance[a] + resistance[b]) * (current(b) - current(a))
                     for a, b in zip(loads, loads[1:]))
    figure("load_reg_model_mv", 1e3 * model_load, 4)
    figure("load_reg_mv", 1e3 * (points[loads[0]].vout - points[loads[-1]].vout), 4)

    # Line regulation, from the closed loop's supply gain and from the operating points
    line_gain = supply_gain(op, results[AGREEMENT_LOAD][2])
    figure("line_gain_model_db", 20 * np.log10(abs(line_gain)), 4)
    figure("line_reg_model_mv", 1e3 * line_gain * (SUPPLY_RANGE[1] - SUPPLY_RANGE[0]), 4)
    figure("line_reg_mv", 1e3 * (levels[SUPPLY_RANGE[1]] - levels[SUPPLY_RANGE[0]]), 4)

    # Reference pull-down through the reference's source resistance
    drop = VREF - vref[AGREEMENT_LOAD]
    figure("ref_pulldown_na", drop / REFERENCE_SOURCE * 1e9, 4)
    figure("ref_drop_mv", 1e3 * drop * gain, 4)

    # Total against the window: systematic at this corner, load and line spread about the 1 mA point, and
    # 3 sigma of offset and divider mismatch
    systematic = op.vout - VOUT
    line_spread = abs(line_gain) * max(vdd - SUPPLY_RANGE[0], SUPPLY_RANGE[1] - vdd)
    random = 3 * np.hypot(gain * sigma, relative * VOUT)
    spread = abs(model_load) + line_spread + random
    total = abs(systematic) + spread
    figure("systematic_mv", 1e3 * systematic, 4)
    figure("random_3sigma_mv", 1e3 * random, 4)
    figure("total_error_mv", 1e3 * total, 4)
    figure("total_error_pct", 100 * total / VOUT, 4)
    print(f"window: {100 * WINDOW:.0f} % of {VOUT} V is {1e3 * WINDOW * VOUT:.0f} mV; the model's output span is "
          f"{VOUT + systematic - spread:.4f} V to {VOUT + systematic + spread:.4f} V")


def noise_figures(folder, header, netlist, simulated):
    text = run_ngspice(noise_deck(folder, header, netlist), "noise.log")
    total, ranked = noise_contributors(text, schematic_names(simulated))
    figure("noise_uvrms", total * 1e6, 5)
    for rank, (name, value, share) in enumerate(ranked[:3], start=1):
        print(f"noise contributor {rank}: {name} {value * 1e6:.3f} uV rms, {100 * share:.1f} % of the power")


# Records: margin against load and output capacitance, and supply rejection against frequency
def records(folder, points):
    with open(folder / "pm_vs_load.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["load_a", "pm_deg", "gm_db", "ugf_hz"])
        for load, op in points.items():
            found = loop_margins(FREQ, nodal.build_network(op).return_ratio(FREQ, "PIN", "LOAD"), f"model {load}")
            writer.writerow([current(load), found.pm_deg, found.gm_db, found.ugf_hz])
            figure(f"record_pm_{load}_deg", found.pm_deg, 4)
    with open(folder / "pm_vs_cload.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["load_a", "cload_f", "pm_deg", "gm_db", "ugf_hz"])
        for load in LOADS:
            for cload in RECORD_CLOAD:
                op = points[load]
                changed = nodal.OperatingPoint(**{**op.__dict__, "load_capacitance": cload})
                found = loop_margins(FREQ, nodal.build_network(changed).return_ratio(FREQ, "PIN", "LOAD"),
                                     f"model {load} {cload:.3g} F")
                writer.writerow([current(load), cload, found.pm_deg, found.gm_db, found.ugf_hz])
    with open(folder / "psrr.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["load_a", "freq_hz", "psrr_db"])
        for load in LOADS:
            op = points[load]
            closed = nodal.build_network(op).joined("LOAD", "PIN")
            ripple = closed.response(RECORD_FREQ, {"VIN": 1.0 / op.supply_resistance})["LOAD"]
            for freq, value in zip(RECORD_FREQ, ripple):
                writer.writerow([current(load), freq, -20 * np.log10(abs(value))])
    progress(f"records written to {folder}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renlo.model", description="Renlo regulator model")
    parser.add_argument("--records", action="store_true",
                        help="write the long records (margin against load and capacitance, PSRR) instead")
    arguments = parser.parse_args(argv)

    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        simulated = read([netlist])
        top = nodal.top_level([Path(netlist)])
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, netlist {netlist}")

        if arguments.records:
            points, _, _ = operating_points(folder, header, netlist, top, RECORD_LOADS, ())
            records(folder, points)
            return 0

        points, vref, levels = operating_points(folder, header, netlist, top, LOADS, SUPPLY_RANGE)
        results = loop_figures(points)

        # Compare with the transistors' loop at the agreement load
        transistors = transistor_loop(folder / "loop", header, netlist)
        model_pm = results[AGREEMENT_LOAD][0].pm_deg
        figure("pm_model_deg", model_pm)
        figure("pm_transistor_deg", transistors.pm_deg)
        figure("pm_error_deg", error_magnitude(model_pm, transistors.pm_deg))

        budget_figures(points, vref, levels, results, header, vdd)
        noise_figures(folder / "noise", header, netlist, simulated)
    except (ModelError, CommandError, NodalError, NetlistError, MarginError, BudgetError, RawFileError, LoopBenchError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
