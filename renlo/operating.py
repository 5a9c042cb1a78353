# Operating-point bench: saturation margins, R_AZC and supply currents by block

import re
import sys
from pathlib import Path

from renlo.netlist import NetlistError, flatten, lookup, read
from renlo.command import CommandError, environment, progress, run_ngspice

ROOT = Path(__file__).absolute().parents[1]
LOADS = ("50u", "1m", "10m")
CELLS = ("renlo_core", "renlo_bias", "renlo_pass")
SCHEMATIC = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
INSTANCE = {"renlo_core": "xdut.xcore", "renlo_bias": "xdut.xbias", "renlo_pass": "xdut.xpass"}
R_AZC = "renlo_core:xcomp.xmrazc"
PASS = "renlo_pass:xmp"
SENSE = "renlo_core:xcomp.xmsen"
REPLICA = "renlo_core:xgain2.xm10"
FIXED = "renlo_core:xgain2.xmfix"

# Supply current by block, from the devices with a terminal on VIN, prefix of the schematic path
BLOCKS = {"bias": "renlo_bias:", "stage1": "renlo_core:xota.", "stage2": "renlo_core:xgain2.",
          "comp": "renlo_core:xcomp."}

# Devices not meant to be in saturation, by cell and schematic path
ASSIST = "falling-edge assist, at keep-alive current in regulation"
EXCEPTIONS = {
    "renlo_core:xota.xmsb": "assist's copy of M3, above MZ's reference in regulation, holds Z near VIN in triode",
    "renlo_core:xota.xmzd": "falling-edge assist, off in regulation with Z near VIN",
    "renlo_core:xota.xmzm": "falling-edge assist, off in regulation with Z near VIN",
    "renlo_core:xota.xmbd": ASSIST,
    "renlo_core:xota.xmbt": ASSIST,
    "renlo_core:xota.xmbx": ASSIST,
    "renlo_core:xota.xmbv": ASSIST,
    "renlo_core:xgain2.xmgp1": "power-on guard pull-up, a chain at near zero Vds once NB is up",
    "renlo_core:xgain2.xmgp2": "power-on guard pull-up",
    "renlo_core:xgain2.xmgp3": "power-on guard pull-up",
    "renlo_core:xgain2.xmgp4": "power-on guard pull-up",
    "renlo_core:xgain2.xmgp5": "power-on guard, holds DB at VIN in triode",
    "renlo_core:xgain2.xmgn": "power-on guard, holds D low in triode",
    "renlo_core:xgain2.xmgn2": "power-on guard, off once D is low",
    "renlo_core:xgain2.xmgu": "power-on guard switch, off in operation",
    "renlo_core:xgain2.xmgv": "power-on guard switch, off in operation",
    "renlo_core:xcomp.xmrazc": "R_AZC, a triode resistor",
    "renlo_bias:xmsp1": "start-up pull-up chain",
    "renlo_bias:xmsp2": "start-up pull-up chain",
    "renlo_bias:xmsp3": "start-up pull-up chain",
    "renlo_bias:xmsp4": "start-up pull-up chain",
    "renlo_bias:xmsp5": "start-up pull-up chain",
    "renlo_bias:xmsp6": "start-up pull-up chain",
    "renlo_bias:xmsp7": "start-up pull-up chain",
    "renlo_bias:xmsp8": "start-up pull-up chain",
    "renlo_bias:xmsn": "start-up, holds START low in triode",
    "renlo_bias:xmsu": "start-up injection, off once the bias is up",
    "renlo_bias:xmsd": "start-up injection mirror, off once the bias is up",
    "renlo_bias:xmsm": "start-up injection mirror, off once the bias is up",
    "renlo_bias:xmsuc": "start-up injection, off once the bias is up",
    "renlo_bias:xmnpc2": "lower half of the stacked PC sink, in triode under MNPC1 by design",
    "renlo_pass:xmp": "pass device, not judged here; it nears triode at low supply and full load",
}

# Devices that leave saturation on purpose at one load
COMPARATOR = "sensed copy above I0, so MSM leaves saturation and MAD turns off, which leaves R_AZC at its floor"
BLEEDER = "sensed copy above MIB's current once the load is a few tens of microamps, so MSB2 leaves saturation and the bleeder is off"
LOAD_EXCEPTIONS = {("renlo_core:xcomp.xmsm", "1m"): COMPARATOR, ("renlo_core:xcomp.xmsm", "10m"): COMPARATOR,
                   **{("renlo_core:xcomp.xmsb2", load): BLEEDER for load in LOADS}}

# A device carrying less than this is off, and has no saturation margin to keep
OFF_CURRENT = 1e-9


class OperatingError(Exception):
    pass


# Match every MOS device of the schematic to its fingers in the simulated netlist
def devices(netlist):
    schematic_cells, simulated_cells = read(SCHEMATIC), read([netlist])
    found = []
    for cell in CELLS:
        matches = lookup(flatten(schematic_cells, cell), flatten(simulated_cells, cell))
        for match in matches:
            key = f"{cell}:{match.name}"
            if abs(match.width / match.schematic_width - 1) > 0.01:
                raise OperatingError(f"{key}: width {match.width:.4g} um in the netlist against "
                                     f"{match.schematic_width:.4g} um in the schematic")
            found.append((key, match, [f"{INSTANCE[cell]}.{path}" for path in match.paths]))
    if not any(key == R_AZC for key, _, _ in found):
        raise OperatingError(f"no R_AZC device ({R_AZC}) was found")
    return found


def probe(path, model, parameter):
    return f"@m.{path}.msky130_fd_pr__{model}[{parameter}]"


def write_deck(folder, header, netlist, found):
    lines = ["Renlo operating points",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'spice' / 'renlo.spice'}",
             "vsup sup 0 dc {vdd}",
             "rsup sup vin 0.5",
             "vrefsrc refsrc 0 dc 0.6",
             "rref refsrc vref 20k",
             "xdut vin 0 vref vout vout renlo",
             "xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=165 m=165",
             f"isink vout 0 dc {LOADS[0]}",
             ".control",
             "set num_threads=1"]
    for load in LOADS:
        lines += [f"alter isink dc={load}", "op", f"echo load {load}", "print v(vout) i(vsup) v(vref)"]
        for key, match, paths in found:
            first = paths[0]
            lines += [f"print {probe(first, match.model, 'vds')}", f"print {probe(first, match.model, 'vdsat')}"]
            for path in paths:
                lines += [f"print {probe(path, match.model, 'id')}"]
                if key == R_AZC:
                    lines += [f"print {probe(path, match.model, 'gds')}"]
    lines += [".endc", ".end", ""]
    deck = folder / "operating.sp"
    deck.write_text("\n".join(lines))
    return deck


# Split the printed values by the load that each op ran at
def parse(text):
    sections, current = {}, None
    for line in text.splitlines():
        heading = re.match(r"^load\s+(\S+)\s*$", line.strip())
        if heading:
            current = sections.setdefault(heading.group(1), {})
            continue
        value = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if value and current is not None:
            try:
                current[value.group(1).lower()] = float(value.group(2))
            except ValueError:
                raise OperatingError(f"unparsed value in line {line!r}") from None
    return sections


def value(values, name, load):
    name = name.lower()
    if name not in values:
        raise OperatingError(f"load {load}: ngspice printed no {name}")
    return values[name]


def figures(sections, found):
    least, results = None, []
    for load in LOADS:
        if load not in sections:
            raise OperatingError(f"no operating point for load {load}")
        values = sections[load]
        vout = value(values, "v(vout)", load)
        if abs(vout - 1.8) > 0.1:
            raise OperatingError(f"load {load}: the output sits at {vout:.4f} V, so this is not a regulating point")
        progress(f"load {load}: output {vout:.4f} V, supply current {-value(values, 'i(vsup)', load) * 1e6:.2f} uA")

        for key, match, paths in found:
            first = paths[0]
            vds = abs(value(values, probe(first, match.model, "vds"), load))
            vdsat = abs(value(values, probe(first, match.model, "vdsat"), load))
            current = sum(value(values, probe(path, match.model, "id"), load) for path in paths)
            margin = vds - vdsat
            note = EXCEPTIONS.get(key) or LOAD_EXCEPTIONS.get((key, load)) or ""
            if not note and abs(current) < OFF_CURRENT:
                note = "off"
            results.append((load, key, vds, vdsat, current, margin, note, match.nets))
            if note:
                continue
            if least is None or margin < least[0]:
                least = (margin, key, load)
        gds = sum(value(values, probe(path, "pfet_g5v0d10v5", "gds"), load)
                  for key, _, paths in found if key == R_AZC for path in paths)
        razc = 1e-3 / gds if gds > 0 else float("inf")
        print(f"razc_{load}_kohm = {razc:.6g}")

        # Print the sense ratio, stage 2's gain and the supply current of each block
        currents = {key: abs(current) for row_load, key, _, _, current, *_ in results if row_load == load}
        print(f"sense_ratio_{load} = {currents[PASS] / currents[SENSE]:.5g}")
        print(f"stage2_gain_{load} = {(currents[REPLICA] + currents[FIXED]) / currents[REPLICA]:.5g}")
        print(f"ref_pulldown_{load}_na = {(0.6 - value(values, 'v(vref)', load)) / 20e3 * 1e9:.4g}")
        for block, prefix in BLOCKS.items():
            total = sum(abs(current) for row_load, key, _, _, current, _, _, nets in results
                        if row_load == load and key.startswith(prefix) and "VIN" in (nets["d"], nets["s"]))
            print(f"iq_{block}_{load}_ua = {total * 1e6:.4g}")
    return least, results


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        found = devices(netlist)
        progress(f"found {len(found)} devices in {netlist}")
        deck = write_deck(folder, header, netlist, found)
        least, results = figures(parse(run_ngspice(deck, "operating.log")), found)
    except (NetlistError, OperatingError, CommandError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Tabulate every device, then the least margin
    table = ["load  device  vds  vdsat  id_uA  margin_mV  note"]
    for load, key, vds, vdsat, current, margin, note, _ in results:
        table.append(f"{load} {key} {vds:.4f} {vdsat:.4f} {current * 1e6:.4g} {margin * 1e3:.1f} {note}")
    (folder / "margins.txt").write_text("\n".join(table) + "\n")
    margin, key, load = least
    print(f"least saturation margin: {key} at {load}")
    print(f"sat_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
