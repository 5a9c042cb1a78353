# SPICE netlist reader and device lookup

import re
from dataclasses import dataclass, field
from pathlib import Path

# Kit devices by model, with their terminal order
MOS_MODELS = ("nfet_05v0_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
MOS_TERMINALS = ("d", "g", "s", "b")
KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: str          # instance path below the flattened cell, as ngspice names it (xota.xm1)
    model: str         # kit model without the sky130_fd_pr__ prefix
    nets: tuple        # terminal nets in the flattened cell's naming
    params: dict

    @property
    def terminals(self):
        return dict(zip(MOS_TERMINALS, self.nets))

    def value(self, name, default=None):
        text = self.params.get(name.lower())
        if text is None:
            if default is None:
                raise NetlistError(f"{self.path}: no parameter {name}")
            return default
        try:
            return float(text.strip("'{}"))
        except ValueError:
            raise NetlistError(f"{self.path}: parameter {name}={text} is not a number") from None

    @property
    def width(self):
        return self.value("w") * self.value("mult", 1.0) * self.value("m", 1.0)


# Join continuation lines, drop comments and inline $ comments, keep case of names
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open .subckt")
            subckts[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subckts


def read(paths):
    subckts = {}
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise NetlistError(f"{path}: no such netlist") from None
        for name, subckt in parse(text).items():
            subckts.setdefault(name, subckt)
    return subckts


def split_instance(line):
    # Join quoted parameter values that hold spaces before splitting
    text = re.sub(r"'[^']*'", lambda match: match.group(0).replace(" ", ""), line)
    text = re.sub(r"\s*=\s*", "=", text)
    words = text.split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1], params


# Flatten a cell into kit devices, naming inner nets as an extraction does (xota/X becomes xota_X)
def flatten(subckts, cell, prefix="", netmap=None):
    subckt = subckts.get(cell.lower())
    if subckt is None:
        raise NetlistError(f"no subcircuit {cell}")
    netmap = netmap if netmap is not None else {port: port for port in subckt.ports}

    def net(name):
        if name in netmap:
            return netmap[name]
        if name in ("0", "gnd"):
            return name
        return f"{prefix.replace('.', '_')}{name}" if prefix else name

    devices = []
    for line in subckt.lines:
        if line.startswith("."):
            continue
        if not line[0].lower() == "x":
            continue
        name, nodes, model, params = split_instance(line)
        path = f"{prefix}{name.lower()}"
        if model.lower() in subckts:
            child = subckts[model.lower()]
            if len(child.ports) != len(nodes):
                raise NetlistError(f"{path}: {len(nodes)} nets for {model}, which has {len(child.ports)} ports")
            inner = {port: net(node) for port, node in zip(child.ports, nodes)}
            devices += flatten(subckts, model, f"{path}.", inner)
        elif model.lower().startswith(KIT_PREFIX):
            devices.append(Device(path, model[len(KIT_PREFIX):].lower(), tuple(net(node) for node in nodes), params))
        else:
            raise NetlistError(f"{path}: model {model} is neither a subcircuit here nor a kit device")
    return devices


# Net names are compared without case, since an extraction writes them in lower case
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match or (match.group(2) and match.group(2)[0] not in SUFFIXES):
        raise NetlistError(f"{text} is not a number")
    return float(match.group(1)) * (SUFFIXES[match.group(2)[0]] if match.group(2) else 1.0)


# Plain capacitors at the top of a cell, as an extraction writes its wiring: (net, net, farads)
def wiring(subckts, cell):
    subckt = subckts.get(cell.lower())
    if subckt is None:
        raise NetlistError(f"no subcircuit {cell}")
    found = []
    for line in subckt.lines:
        words = line.split()
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise NetlistError(f"{cell}: capacitor line {line!r} has no value")
            found.append((words[1], words[2], number(words[3])))
    return found


def mos_key(device):
    terminals = {name: net.lower() for name, net in device.terminals.items()}
    return device.model, frozenset((terminals["d"], terminals["s"])), terminals["g"], terminals["b"]


@dataclass
class Match:
    name: str              # the schematic's instance path
    model: str
    nets: dict             # terminal nets of the schematic device
    paths: list            # instance paths of the fingers found
    width: float           # summed over the fingers
    schematic_width: float


# Find each schematic MOS device of a cell in another netlist of the same cell, by model and terminal nets.
# Fingers and parallel devices with the same nets are summed, so devices that share every net are matched
# as one group.
def lookup(schematic, other):
    groups, found = {}, {}
    for device in schematic:
        if device.model in MOS_MODELS:
            groups.setdefault(mos_key(device), []).append(device)
    for device in other:
        if device.model in MOS_MODELS:
            found.setdefault(mos_key(device), []).append(device)

    matches = []
    for key, members in groups.items():
        fingers = found.get(key)
        if not fingers:
            model, ends, gate, body = key
            raise NetlistError(f"no {model} with drain and source on {' and '.join(sorted(ends))}, gate on {gate} "
                               f"and body on {body} (schematic {', '.join(member.path for member in members)})")
        width = sum(finger.width for finger in fingers)
        schematic_width = sum(member.width for member in members)
        for member in members:
            share = member.width / schematic_width
            matches.append(Match(member.path, member.model, member.terminals, [finger.path for finger in fingers],
                                 width * share, member.width))
    return matches
