# Nodal small-signal model of the loop

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.linalg

from renlo.margins import tian_return_ratio, worst_margins
from renlo.netlist import NetlistError, flatten, lookup, read, wiring

ROOT = Path(__file__).absolute().parents[1]

# Same points as the loop bench's "ac dec 20 10 1g"
FREQ = np.logspace(1, 9, 161)

# Devices read from the operating point, by the cell that holds them and their schematic path in it.
# MZP shares every net with MZ, so the lookup folds both into mz.
DEVICES = {
    "m1": ("renlo_core", "xota.xm1"),
    "m2": ("renlo_core", "xota.xm2"),
    "mt": ("renlo_core", "xota.xmt"),
    "m3": ("renlo_core", "xota.xm3"),
    "m4": ("renlo_core", "xota.xm4"),
    "msb": ("renlo_core", "xota.xmsb"),
    "mz": ("renlo_core", "xota.xmz"),
    "mzd": ("renlo_core", "xota.xmzd"),
    "mzm": ("renlo_core", "xota.xmzm"),
    "mbd": ("renlo_core", "xota.xmbd"),
    "mbt": ("renlo_core", "xota.xmbt"),
    "mbx": ("renlo_core", "xota.xmbx"),
    "mbv": ("renlo_core", "xota.xmbv"),
    "mnf": ("renlo_core", "xgain2.xmnf"),
    "mnfs": ("renlo_core", "xgain2.xmnfs"),
    "m7": ("renlo_core", "xgain2.xm7"),
    "m8": ("renlo_core", "xgain2.xm8"),
    "m9": ("renlo_core", "xgain2.xm9"),
    "m10": ("renlo_core", "xgain2.xm10"),
    "mfix": ("renlo_core", "xgain2.xmfix"),
    "mpb": ("renlo_core", "xgain2.xmpb"),
    "mnb": ("renlo_core", "xgain2.xmnb"),
    "mgp5": ("renlo_core", "xgain2.xmgp5"),
    "mgu": ("renlo_core", "xgain2.xmgu"),
    "mgv": ("renlo_core", "xgain2.xmgv"),
    "mrazc": ("renlo_core", "xcomp.xmrazc"),
    "msen": ("renlo_core", "xcomp.xmsen"),
    "msd": ("renlo_core", "xcomp.xmsd"),
    "msm": ("renlo_core", "xcomp.xmsm"),
    "mi0": ("renlo_core", "xcomp.xmi0"),
    "mad": ("renlo_core", "xcomp.xmad"),
    "mam": ("renlo_core", "xcomp.xmam"),
    "mfl": ("renlo_core", "xcomp.xmfl"),
    "mr": ("renlo_core", "xcomp.xmr"),
    "mam2": ("renlo_core", "xcomp.xmam2"),
    "mfl2": ("renlo_core", "xcomp.xmfl2"),
    "mcpd": ("renlo_core", "xcomp.xmcpd"),
    "mcps": ("renlo_core", "xcomp.xmcps"),
    "mib": ("renlo_core", "xcomp.xmib"),
    "msb2": ("renlo_core", "xcomp.xmsb2"),
    "mbld": ("renlo_core", "xcomp.xmbld"),
    "mp": ("renlo_pass", "xmp"),
    "mblm": ("renlo_pass", "xmblm"),
}
INSTANCE = {"renlo_core": "xcore", "renlo_pass": "xpass"}
SCHEMATIC = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in INSTANCE]
PARAMETERS = ("gm", "gds", "gmbs", "cgso", "cgdo", "cgbo", "capbd", "capbs",
              "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
              "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb")

# Nets of renlo_core that the MIM capacitors join, as a flattened netlist names them, and the model's name
# for each group. The guard's capacitors are left out, since the model holds D and DB at AC ground.
MIM_GROUPS = {frozenset(("vsns", "v1")): "cm", frozenset(("cq", "vss")): "cq",
              frozenset(("xota_x", "vss")): "cff", frozenset(("xcomp_gf", "v1")): "cf",
              frozenset(("vin", "xgain2_d")): None, frozenset(("xgain2_db", "vss")): None,
              frozenset(("vss",)): None}

# Poly resistors of renlo_core by the nets they join, and the model's label for each
CORE_RESISTORS = {frozenset(("xcomp_gf", "xcomp_gr")): "RF"}

# Nets of renlo_core that are model nodes, for the wiring capacitance of an extracted core. Other nets of the
# core are AC ground in the model.
CORE_NODES = {"vin": "VIN", "fb": "FB", "vsns": "LOAD", "vg": "VG", "v1": "V1", "pb": "PB", "cq": "CQ",
              "bl": "BL", "xota_x": "X", "xota_z": "Z", "xota_bd": "BD", "xgain2_v1b": "V1B",
              "xgain2_n8": "N8", "xcomp_gf": "GF", "xcomp_gr": "GR", "xcomp_cp": "CP", "xcomp_a": "A",
              "xcomp_sen": "SEN"}

# Nets of the top level and of renlo_divider that are model nodes. Other top-level nets are AC ground.
TOP_NODES = {"VOUT": "PIN", "VSNS": "LOAD", "FB": "FB", "VG": "VG", "BL": "BL", "V1": "V1", "CQ": "CQ"}
DIVIDER_PORTS = ["VSNS", "FB", "VSS"]


class NodalError(Exception):
    pass


# Network of conductances, capacitances and transconductances, ground is None

@dataclass
class Element:
    kind: str
    nodes: tuple
    value: float
    label: str
    group: str = ""


@dataclass
class Network:
    elements: list = field(default_factory=list)

    def _add(self, kind, nodes, value, label, group):
        value = float(value)
        if not np.isfinite(value):
            raise NodalError(f"{label}: value {value} is not finite")
        if all(node is None for node in nodes[:2]) or (len(nodes) == 4 and nodes[2] is None and nodes[3] is None):
            return
        self.elements.append(Element(kind, tuple(nodes), value, label, group))

    def conductance(self, a, b, value, label, group=""):
        self._add("g", (a, b), value, label, group)

    def capacitance(self, a, b, value, label, group=""):
        self._add("c", (a, b), value, label, group)

    # Current value * (v(plus) - v(minus)) leaves node out_of and enters node into
    def transconductance(self, out_of, into, plus, minus, value, label, group=""):
        self._add("gm", (out_of, into, plus, minus), value, label, group)

    # Charge value * d(v(plus) - v(minus))/dt leaves node out_of and enters node into
    def transcapacitance(self, out_of, into, plus, minus, value, label, group=""):
        self._add("cx", (out_of, into, plus, minus), value, label, group)

    def without(self, group):
        return Network([element for element in self.elements if element.group != group])

    def nodes(self):
        names = []
        for element in self.elements:
            for node in element.nodes:
                if node is not None and node not in names:
                    names.append(node)
        return names

    def matrices(self):
        names = self.nodes()
        index = {name: k for k, name in enumerate(names)}
        conductance = np.zeros((len(names), len(names)))
        capacitance = np.zeros((len(names), len(names)))

        def stamp(matrix, rows, columns, value):
            for row, row_sign in rows:
                for column, column_sign in columns:
                    if row is not None and column is not None:
                        matrix[index[row], index[column]] += row_sign * column_sign * value

        for element in self.elements:
            if element.kind in ("gm", "cx"):
                out_of, into, plus, minus = element.nodes
                matrix = conductance if element.kind == "gm" else capacitance
                stamp(matrix, ((out_of, 1), (into, -1)), ((plus, 1), (minus, -1)), element.value)
            else:
                a, b = element.nodes
                matrix = conductance if element.kind == "g" else capacitance
                stamp(matrix, ((a, 1), (b, -1)), ((a, 1), (b, -1)), element.value)
        return names, conductance, capacitance

    # Merge node drop into node keep, as a short between them
    def joined(self, keep, drop):
        def rename(node):
            return keep if node == drop else node

        joined = Network()
        for element in self.elements:
            joined.elements.append(Element(element.kind, tuple(rename(node) for node in element.nodes),
                                           element.value, element.label, element.group))
        return joined

    # Solve for node voltages with a current injected into each node of drive, at every frequency
    def response(self, freq, drive):
        names, conductance, capacitance = self.matrices()
        injection = np.zeros(len(names), dtype=complex)
        for node, current in drive.items():
            if node not in names:
                raise NodalError(f"the driven node {node} is not in the network")
            injection[names.index(node)] += current
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        try:
            voltages = np.linalg.solve(conductance + s[:, None, None] * capacitance,
                                       np.broadcast_to(injection, (len(s), len(names)))[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise NodalError("the nodal matrix is singular, so some node has no path to ground") from None
        return {name: voltages[:, k] for k, name in enumerate(names)}

    # Open the loop at the transconductances of one group, which must share their controlling nodes.
    # The group's current becomes an input b u and its controlling voltage the output c x.
    def opened(self, group):
        controlled = [element for element in self.elements if element.group == group]
        if not controlled or any(element.kind != "gm" for element in controlled):
            raise NodalError(f"group {group!r} holds no transconductance to open the loop at")
        controls = {element.nodes[2:] for element in controlled}
        if len(controls) != 1:
            raise NodalError(f"the transconductances of group {group!r} have different controlling nodes")
        names, conductance, capacitance = self.without(group).matrices()
        index = {name: k for k, name in enumerate(names)}
        b, c = np.zeros(len(names)), np.zeros(len(names))
        for element in controlled:
            out_of, into = element.nodes[:2]
            if out_of is not None:
                b[index[out_of]] -= element.value
            if into is not None:
                b[index[into]] += element.value
        plus, minus = controls.pop()
        for node, sign in ((plus, 1), (minus, -1)):
            if node is not None:
                if node not in index:
                    raise NodalError(f"the controlling node {node} of group {group!r} is not in the network")
                c[index[node]] = sign
        return names, conductance, capacitance, b, c

    # Poles of the opened loop, the generalized eigenvalues of G + sC, with each mode's node voltages
    def poles(self, group):
        names, conductance, capacitance, _, _ = self.opened(group)
        values, vectors = scipy.linalg.eig(-conductance, capacitance)
        return finite_roots(values, vectors, names)

    # Zeros of the opened loop's transfer from b to c, from the Rosenbrock pencil
    def zeros(self, group):
        names, conductance, capacitance, b, c = self.opened(group)
        size = len(names)
        system = np.zeros((size + 1, size + 1))
        system[:size, :size], system[:size, size], system[size, :size] = conductance, -b, c
        storage = np.zeros((size + 1, size + 1))
        storage[:size, :size] = capacitance
        values, vectors = scipy.linalg.eig(-system, storage)
        return finite_roots(values, vectors[:size], names)

    # Return ratio of the opened loop, T = -c (G + sC)^-1 b
    def opened_ratio(self, freq, group):
        names, conductance, capacitance, b, c = self.opened(group)
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        solved = np.linalg.solve(conductance + s[:, None, None] * capacitance,
                                 np.broadcast_to(b, (len(s), len(names)))[..., None].astype(complex))[..., 0]
        return -solved @ c

    # Break the network with a series source from pin to load and solve both Tian runs
    def return_ratio(self, freq, pin, load):
        names, conductance, capacitance = self.matrices()
        for node in (pin, load):
            if node not in names:
                raise NodalError(f"the probe node {node} is not in the network")
        size = len(names)
        p, q = names.index(pin), names.index(load)

        s = 2j * np.pi * np.asarray(freq, dtype=float)
        system = np.zeros((len(s), size + 1, size + 1), dtype=complex)
        system[:, :size, :size] = conductance + s[:, None, None] * capacitance
        system[:, p, size] = system[:, size, p] = 1
        system[:, q, size] = system[:, size, q] = -1

        # Put 1 V across the probe in run 1 and drive 1 A into pin in run 2
        drive = np.zeros((len(s), size + 1, 2), dtype=complex)
        drive[:, size, 0] = 1
        drive[:, p, 1] = 1
        try:
            solution = np.linalg.solve(system, drive)
        except np.linalg.LinAlgError:
            raise NodalError("the nodal matrix is singular, so some node has no path to ground") from None
        voltage_run, current_run = solution[..., 0], solution[..., 1]
        return tian_return_ratio(voltage_run[:, p], voltage_run[:, q], voltage_run[:, size],
                                 current_run[:, p], current_run[:, size])


# Keep the finite roots below 100 GHz, sorted by magnitude, with each root's node voltages
LIMIT = 2 * np.pi * 1e11


def finite_roots(values, vectors, names):
    keep = np.isfinite(values) & (np.abs(values) < LIMIT)
    values, vectors = values[keep], vectors[:, keep]
    order = np.argsort(np.abs(values))
    shapes = [dict(zip(names, np.abs(vectors[:, k]) / np.max(np.abs(vectors[:, k])))) for k in order]
    return values[order], shapes


# Small-signal MOS

TERMINALS = "gdsb"


@dataclass
class Mos:
    name: str
    gm: float
    gds: float
    gmbs: float
    overlap: dict
    junction: dict
    intrinsic: dict

    @classmethod
    def from_op(cls, name, values):
        def value(parameter):
            key = (name, parameter)
            if key not in values:
                raise NodalError(f"the operating point has no {parameter} for {name}")
            return values[key]

        return cls(name=name, gm=value("gm"), gds=value("gds"), gmbs=value("gmbs"),
                   overlap={pair: value(f"c{pair}o") for pair in ("gs", "gd", "gb")},
                   junction={pair: value(f"capb{pair[0]}") for pair in ("db", "sb")},
                   intrinsic={(i, j): value(f"c{i}{j}") for i in TERMINALS for j in TERMINALS})

    # Two-terminal capacitance between a pair, for the macro elements of stage 1.
    # ngspice reports BSIM4's intrinsic terms as dQi/dVj, so a branch is the overlap less that term.
    def branch(self, pair):
        first, second = pair
        if pair in self.junction:
            return self.junction[pair]
        return self.overlap[pair] - self.intrinsic[(first, second)]

    # Stamp the intrinsic charge derivatives as a full matrix, not as branches. In saturation the pass
    # device's dQd/dVg is tens of times its dQg/dVd, and reciprocal branches read the gain margin 1 to 2 dB high.
    def stamp(self, network, drain, gate, source, body, group=""):
        node = dict(zip(TERMINALS, (gate, drain, source, body)))
        network.transconductance(drain, source, gate, source, self.gm, f"{self.name} gm", group)
        network.conductance(drain, source, self.gds, f"{self.name} gds", group)
        network.transconductance(drain, source, body, source, self.gmbs, f"{self.name} gmbs", group)
        for pair, value in self.overlap.items():
            network.capacitance(node[pair[0]], node[pair[1]], value, f"{self.name} C{pair} overlap", group)
        for pair, value in self.junction.items():
            network.capacitance(node[pair[0]], node[pair[1]], value, f"{self.name} C{pair} junction", group)
        for (first, second), value in self.intrinsic.items():
            network.transcapacitance(node[first], None, node[second], None, value,
                                     f"{self.name} dQ{first}/dV{second}", group)


# Operating point values

@dataclass
class Resistor:
    path: str
    ends: tuple
    label: str
    resistance: float = 0.0
    end_capacitance: tuple = (0.0, 0.0)
    head: float = 0.0


@dataclass
class OperatingPoint:
    devices: dict
    core_wiring: list
    cm: float
    cq: float
    cff: float
    cf: float
    load_capacitance: float
    wires: dict
    resistors: list
    supply_resistance: float
    vout: float


def require(values, key, what):
    if key not in values:
        raise NodalError(f"the operating point has no {what} ({key})")
    return values[key]


def operating_point(values, top):
    devices = {name: Mos.from_op(name, values) for name in DEVICES}

    groups = {"cm": 0.0, "cq": 0.0, "cff": 0.0, "cf": 0.0}
    for name, group in top.mims:
        groups[group] += require(values, ("mim", name), f"capacitance of {name}")
    for group, total in groups.items():
        if total <= 0:
            raise NodalError(f"no {group} capacitor was found in renlo_core")

    wires = {}
    for name, node in top.wires:
        wires[node] = wires.get(node, 0.0) + require(values, ("wire", name), f"wire load {name}")

    resistors = []
    for unit in top.resistors:
        resistance = sum(require(values, (unit.path, part), f"{part} of {unit.path}") for part in ("rhead", "rbody"))
        if resistance <= 0:
            raise NodalError(f"{unit.path}: resistance {resistance:.4g} ohm")
        ends = tuple(require(values, (unit.path, end), f"{end} capacitance of {unit.path}") for end in ("xc0", "xc1"))
        head = require(values, (unit.path, "rhead"), f"rhead of {unit.path}")
        resistors.append(Resistor(unit.path, unit.ends, unit.label, resistance, ends, head))

    return OperatingPoint(devices=devices, core_wiring=top.core_wiring, cm=groups["cm"], cq=groups["cq"],
                          cff=groups["cff"], cf=groups["cf"],
                          load_capacitance=require(values, ("load", "c"), "load capacitance"),
                          wires=wires, resistors=resistors,
                          supply_resistance=require(values, ("supply", "r"), "supply resistance"),
                          vout=require(values, ("node", "load"), "output voltage"))


# Nodal network of the loop

def build_network(op):
    d = op.devices
    network = Network()
    m1, m2, mt, mbt = d["m1"], d["m2"], d["mt"], d["mbt"]

    # Split the pair's current with the tail moving as a source follower of FB
    follower = m1.gm + m1.gmbs + m2.gm + m2.gmbs + mt.gds + mbt.gds
    tail_gain = m1.gm / follower
    network.transconductance("X", None, "FB", None, m1.gm * (1 - (m1.gm + m1.gmbs) / follower), "M1 pair half",
                             group="pair")
    network.transconductance("V1", None, "FB", None, -(m2.gm + m2.gmbs) * tail_gain, "M2 pair half",
                             group="pair")
    network.capacitance("FB", None, m1.branch("gs") * (1 - tail_gain), "M1 Cgs against the tail")
    network.capacitance("FB", None, m1.branch("gb"), "M1 Cgb")
    network.capacitance("FB", "X", m1.branch("gd"), "M1 Cgd")
    network.capacitance("X", None, m1.branch("db"), "M1 Cdb")
    network.conductance("X", None, m1.gds, "M1 gds")

    # Share the assist's tail sink MBT between the pair halves the same way
    network.transconductance("X", None, "BD", None, (m1.gm + m1.gmbs) * mbt.gm / follower, "MBT through M1")
    network.transconductance("V1", None, "BD", None, (m2.gm + m2.gmbs) * mbt.gm / follower, "MBT through M2")
    network.capacitance("BD", None, sum(mbt.branch(pair) for pair in ("gs", "gb", "gd")), "MBT gate")

    # Mirror M3 to M4, sources on VIN
    m3, m4 = d["m3"], d["m4"]
    network.conductance("X", "VIN", m3.gm + m3.gds, "M3 diode")
    network.transconductance("V1", "VIN", "X", "VIN", m4.gm, "M4 mirror")
    gates = sum(device.branch(pair) for device in (m3, m4) for pair in ("gs", "gb"))
    network.capacitance("X", "VIN", gates, "mirror gates")
    network.capacitance("X", "VIN", m3.branch("db"), "M3 Cdb")
    network.capacitance("X", "V1", m4.branch("gd"), "M4 Cgd")
    network.capacitance("X", None, op.cff, "Cff")

    # Add stage 1's output conductance, M2's and M4's
    network.conductance("V1", None, m2.gds, "M2 gds")
    network.conductance("V1", "VIN", m4.gds, "M4 gds")
    network.capacitance("V1", None, m2.branch("db") + m2.branch("gd"), "M2 drain")
    network.capacitance("V1", "VIN", m4.branch("db"), "M4 Cdb")

    # Stamp the falling-edge assist, MSB's copy of X into Z and the BD sinks on X and V1
    d["msb"].stamp(network, "Z", "X", "VIN", "VIN")
    d["mz"].stamp(network, "Z", None, None, None)
    d["mzd"].stamp(network, "Z", "Z", "VIN", "VIN")
    d["mzm"].stamp(network, "BD", "Z", "VIN", "VIN")
    d["mbd"].stamp(network, "BD", "BD", None, None)
    d["mbx"].stamp(network, "X", "BD", None, None)
    d["mbv"].stamp(network, "V1", "BD", None, None)

    # Stamp the native follower from V1 to V1B, then stage 2, M7 into the M8 diode and M9 into VG
    d["mnf"].stamp(network, "VIN", "V1", "V1B", None)
    d["mnfs"].stamp(network, "V1B", None, None, None)
    d["m7"].stamp(network, "N8", "V1B", "VIN", "VIN")
    d["m8"].stamp(network, "N8", "N8", None, None)
    d["m9"].stamp(network, "VG", "N8", None, None)

    # Load VG with the replica diode M10 and the fixed source MFIX.
    # MFIX's gate PB is a node of its own. MFIX's Cgd carries a few percent of VG onto PB and MFIX returns
    # it to VG as a leading conductance, which moves the margin at 50 uA by about a degree.
    d["m10"].stamp(network, "VG", "VG", "VIN", "VIN")
    d["mfix"].stamp(network, "VG", "PB", "VIN", "VIN")
    d["mpb"].stamp(network, "PB", "PB", "VIN", "VIN")
    d["mnb"].stamp(network, "PB", None, None, None)

    # Add the guard's switches on V1 and VG, off in regulation, and its PB load
    d["mgu"].stamp(network, "V1", None, "VIN", "VIN")
    d["mgv"].stamp(network, "VG", None, "VIN", "VIN")
    d["mgp5"].stamp(network, None, "PB", "VIN", "VIN")

    # Stamp the pass device and the load-current sense copy on VG
    d["mp"].stamp(network, "PIN", "VG", "VIN", "VIN")
    d["msen"].stamp(network, "SEN", "VG", "VIN", "VIN")
    d["msd"].stamp(network, "SEN", "SEN", None, None)

    # Set I_R on A, the fixed MI0 less MSM's sensed copy
    d["mi0"].stamp(network, "A", "PB", "VIN", "VIN")
    d["mad"].stamp(network, "A", "A", None, None)
    d["msm"].stamp(network, "A", "SEN", None, None)

    # Add Cm from VSNS to V1, and R_AZC with Cq to VSS
    network.capacitance("LOAD", "V1", op.cm, "Cm")
    d["mrazc"].stamp(network, "CQ", "GF", "V1", "V1", group="cq")
    network.capacitance("CQ", None, op.cq, "Cq", group="cq")

    # Add the replica MR on V1, fed by MAM and MFL, and CF from GF back to V1. RF is one of op.resistors.
    d["mr"].stamp(network, "GR", "GR", "V1", "V1")
    d["mam"].stamp(network, "GR", "A", None, None)
    d["mfl"].stamp(network, "GR", None, None, None)
    network.capacitance("GF", "V1", op.cf, "CF")

    # Return MR's current to V1 through MCPD and MCPS
    d["mam2"].stamp(network, "CP", "A", None, None)
    d["mfl2"].stamp(network, "CP", None, None, None)
    d["mcpd"].stamp(network, "CP", "CP", "VIN", "VIN")
    d["mcps"].stamp(network, "V1", "CP", "VIN", "VIN")

    # Drive the bleeder on the pin side of the probe, from SEN through BL
    d["mib"].stamp(network, "BL", "PB", "VIN", "VIN")
    d["msb2"].stamp(network, "BL", "SEN", None, None)
    d["mbld"].stamp(network, "BL", "BL", None, None)
    d["mblm"].stamp(network, "PIN", "BL", None, None)

    # Add the poly resistors with their capacitance, the wire loads and the load capacitor
    for unit in op.resistors:
        (r0, r1, body), (c0, c1) = unit.ends, unit.end_capacitance
        network.conductance(r0, r1, 1 / unit.resistance, unit.label)
        network.capacitance(r0, body, c0, f"{unit.label} poly")
        network.capacitance(r1, body, c1, f"{unit.label} poly")
    for node, value in op.wires.items():
        network.capacitance(node, None, value, f"wire load on {node}")
    for first, second, value in op.core_wiring:
        network.capacitance(first, second, value, f"core wiring {first} to {second}")
    network.capacitance("LOAD", None, op.load_capacitance, "load capacitor")
    network.conductance("VIN", None, 1 / op.supply_resistance, "supply resistance")
    return network


def margins(network, label):
    ratio = network.return_ratio(FREQ, "PIN", "LOAD")
    return worst_margins([(FREQ, ratio, label)])



# Netlists and decks

def subckt_lines(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            lines.append(line)
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise NodalError(f"{path}: no subcircuit {name}")


def defining(netlists, name):
    for path in netlists:
        if path.exists() and any(line.split()[:2] == [".subckt", name] for line in path.read_text().splitlines()):
            return path
    raise NodalError(f"no block netlist defines {name} (run make netlists)")


@dataclass
class TopLevel:
    mims: list
    wires: list
    resistors: list
    fingers: dict
    core_wiring: list = field(default_factory=list)


# Find the Cm and Cq units in the simulated core by the nets that each MIM capacitor joins
def mim_units(simulated):
    units = []
    for device in flatten(simulated, "renlo_core"):
        if device.model != "cap_mim_m3_1":
            continue
        nets = frozenset(net.lower() for net in device.nets[:2])
        if nets not in MIM_GROUPS:
            raise NodalError(f"renlo_core: MIM capacitor {device.path} joins {' and '.join(sorted(nets))}, "
                             "which the model does not know")
        if MIM_GROUPS[nets]:
            units.append((device.path, MIM_GROUPS[nets]))
    return units


# Find the core's poly resistors in the simulated core by the nets that each joins
# An extraction splits RF into the segments of its snake, joined by unnamed nets, so every segment
# becomes a unit and the nets between them become nodes of the network.
def core_resistors(simulated):
    segments = []
    for device in flatten(simulated, "renlo_core"):
        if not device.model.startswith("res_"):
            continue
        nets = [net.lower() for net in device.nets[:3]]
        if nets[2] != "vss":
            raise NodalError(f"renlo_core: resistor {device.path} has its body on {nets[2]}, not on vss")
        segments.append((device.path, nets[0], nets[1], device.model == "res_high_po_0p35"))

    units = []
    for ends, label in CORE_RESISTORS.items():
        count = {}
        for _, first, second, _ in segments:
            for net in (first, second):
                count[net] = count.get(net, 0) + 1
        inner = [net for net in count if net not in ends]
        if any(count.get(end) != 1 for end in ends) or any(count[net] != 2 for net in inner) \
                or any(net in CORE_NODES for net in inner):
            raise NodalError(f"renlo_core: the poly resistors do not form one chain from "
                             f"{' to '.join(sorted(ends))}: {', '.join(f'{p} ({a}, {b})' for p, a, b, _ in segments)}")

        def node(net):
            return CORE_NODES[net] if net in CORE_NODES else f"{label}_{net}"
        for path, first, second, segment in segments:
            # The kit's fixed-width cell wraps a res_high_po instance, x0
            inner = f"xcore.{path}.x0" if segment else f"xcore.{path}"
            units.append(Resistor(inner, (node(first), node(second), None), label))
    if not units:
        raise NodalError("renlo_core: no RF resistor")
    return units


# Find each device's fingers in the simulated netlists, by model and terminal nets
def device_fingers(simulated):
    schematic = read(SCHEMATIC)
    fingers = {}
    for cell in sorted({cell for cell, _ in DEVICES.values()}):
        matches = {match.name: match for match in lookup(flatten(schematic, cell), flatten(simulated, cell))}
        for name, (owner, path) in DEVICES.items():
            if owner != cell:
                continue
            if path not in matches:
                raise NodalError(f"{cell}: the schematic has no MOS device {path}")
            match = matches[path]
            fingers[name] = (match.model, [f"{INSTANCE[cell]}.{finger}" for finger in match.paths])
    return fingers


# Read the wire loads, the link and the divider's poly units from the top level, and RF from the core
def top_level(netlists):
    path = ROOT / "spice" / "renlo.spice"
    wires, resistors = [], []
    for line in subckt_lines(path, "renlo")[1:]:
        words = line.split()
        if len(words) < 4 or line.startswith(("*", "+")):
            continue
        name = words[0].lower()
        if name.startswith("c") and words[1] in TOP_NODES:
            if words[2] != "VSS":
                raise NodalError(f"{path}: wire load {words[0]} does not return to VSS")
            wires.append((name, TOP_NODES[words[1]]))
        elif words[4:5] == ["sky130_fd_pr__res_high_po"]:
            ends = tuple(TOP_NODES.get(net) if net != "VSS" else None for net in words[1:4])
            if ends[0] is None or ends[1] is None or ends[2] is not None:
                raise NodalError(f"{path}: resistor {words[0]} joins {' '.join(words[1:4])}, "
                                 "which the model does not know")
            resistors.append(Resistor(name, ends, name))
        elif words[4:5] == ["renlo_divider"]:
            resistors += divider_units(netlists, name, words[1:4])
    if not any(unit.label.startswith("divider") for unit in resistors):
        raise NodalError(f"{path}: no renlo_divider instance")
    simulated = read(netlists)
    resistors += core_resistors(simulated)
    core_wiring = [(CORE_NODES.get(a.lower()), CORE_NODES.get(b.lower()), value)
                   for a, b, value in wiring(simulated, "renlo_core")]
    return TopLevel(mims=mim_units(simulated), wires=wires, resistors=resistors, fingers=device_fingers(simulated),
                    core_wiring=core_wiring)


def divider_units(netlists, instance, connections):
    path = defining(netlists, "renlo_divider")
    lines = subckt_lines(path, "renlo_divider")
    ports = lines[0].split()[2:]
    if ports != DIVIDER_PORTS or connections != DIVIDER_PORTS:
        raise NodalError(f"{path}: renlo_divider has ports {' '.join(ports)} and is joined to "
                         f"{' '.join(connections)}, but the model expects {' '.join(DIVIDER_PORTS)}")
    units = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[4:5] != ["sky130_fd_pr__res_high_po"]:
            raise NodalError(f"{path}: the model does not know {words[0]} in renlo_divider")

        # Give each internal net a model node of its own
        ends = tuple(None if net == "VSS" else TOP_NODES[net] if net in ports else f"divider {net}"
                     for net in words[1:4])
        units.append(Resistor(f"{instance}.{words[0].lower()}", ends, f"divider {words[0]}"))
    if not units:
        raise NodalError(f"{path}: renlo_divider holds no resistor")
    return units


def probes(top):
    listed = []
    for name, (model, paths) in top.fingers.items():
        for parameter in PARAMETERS:
            for path in paths:
                listed.append(((name, parameter), f"@m.xdut.{path}.msky130_fd_pr__{model}[{parameter}]"))
    for name, _ in top.mims:
        listed.append((("mim", name), f"@c.xdut.xcore.{name}.c1[capacitance]"))
    for name, _ in top.wires:
        listed.append((("wire", name), f"@c.xdut.{name}[capacitance]"))
    for unit in top.resistors:
        for part in ("rhead", "rbody"):
            listed.append(((unit.path, part), f"@r.xdut.{unit.path}.{part}[resistance]"))
        for end in ("xc0", "xc1"):
            listed.append(((unit.path, end), f"@c.xdut.{unit.path}.{end}.c0[capacitance]"))
    listed.append((("load", "c"), "@c.xcload.c1[capacitance]"))
    listed.append((("supply", "r"), "@rsupply[resistance]"))
    listed.append((("node", "load"), "v(load)"))
    return listed


def parse_prints(text, listed):
    printed = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                printed[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    values = {}
    for key, probe in listed:
        if probe.lower() in printed:
            values[key] = values.get(key, 0.0) + printed[probe.lower()]
    missing = [probe for key, probe in listed if probe.lower() not in printed]
    return values, missing
