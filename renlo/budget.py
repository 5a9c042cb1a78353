# Offset and divider mismatch budgets

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Kit mismatch coefficient that each device model's threshold uses, per unit of sqrt(W L mult) in um
THRESHOLD_MODELS = ("nfet_05v0_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
RESISTOR_BODY = "sw_mm_sky130_fd_pr__res_high_po"
RESISTOR_HEAD = "sw_mm_sky130_fd_pr__res_generic_po_head"


class BudgetError(Exception):
    pass


@dataclass
class Coefficients:
    threshold: dict    # model -> V um
    body: float        # relative, um
    head: float        # relative, um^0.5


def included_files(header):
    files = []
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)", line, flags=re.IGNORECASE)
        if match:
            files.append(Path(match.group(1)))
    return files


def find_include(files, name):
    for path in files:
        if path.name == name:
            if not path.exists():
                raise BudgetError(f"{path}: the header includes it, but there is no such file")
            return path
    raise BudgetError(f"the header includes no {name}")


# Read the coefficients from the model files that the corner's header includes.
# Each device model names the global parameter of its threshold mismatch in its delvto expression.
def read_coefficients(header):
    files = included_files(header)
    globals_text = find_include(files, "models_global.spice").read_text()
    fets_text = find_include(files, "models_fet.spice").read_text()

    def global_value(name):
        match = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?\s*([-+0-9.eE]+)", globals_text)
        if not match:
            raise BudgetError(f"models_global.spice sets no {name}")
        return float(match.group(1))

    threshold = {}
    for model in THRESHOLD_MODELS:
        match = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s.*?(?=^\.ends)", fets_text,
                          flags=re.MULTILINE | re.DOTALL)
        if not match:
            raise BudgetError(f"models_fet.spice has no subcircuit sky130_fd_pr__{model}")
        delvto = re.search(r"delvto\s*=.*?(sw_mm_vth0_\w+)\s*\*\s*mismatch_factor.*?/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*mult\s*\)",
                           match.group(0), flags=re.DOTALL)
        if not delvto:
            raise BudgetError(f"sky130_fd_pr__{model}: no threshold mismatch of the form sw_mm_vth0_* / sqrt(l*w*mult)")
        threshold[model] = global_value(delvto.group(1))
    return Coefficients(threshold=threshold, body=global_value(RESISTOR_BODY), head=global_value(RESISTOR_HEAD))


def threshold_sigma(coefficients, model, width, length, mult=1.0):
    if model not in coefficients.threshold:
        raise BudgetError(f"no threshold mismatch coefficient for {model}")
    return coefficients.threshold[model] / np.sqrt(width * length * mult)


# Input-referred offset of the error amplifier, one sigma, with each term
@dataclass
class OffsetTerm:
    label: str
    sigma_v: float


def input_offset(pair, mirror, stage2, gain1, currents=None):
    """pair, mirror: two (gm, sigma_vth) each; stage2: (label, sigma_vth); gain1: stage 1's DC gain;
    currents: label -> a list of (gm, sigma_vth, gm_in), one for each device whose threshold moves a current
    at X or V1, referred to the input through the pair half gm_in that balances it."""
    (gm1, sigma1), (gm2, sigma2) = pair
    (gm3, sigma3), (gm4, sigma4) = mirror
    terms = [OffsetTerm("pair threshold", np.hypot(sigma1, sigma2)),
             OffsetTerm("mirror threshold", np.hypot(gm3 / gm1 * sigma3, gm4 / gm2 * sigma4)),
             OffsetTerm("stage 2 threshold", stage2 / gain1)]
    for label, sources in (currents or {}).items():
        variance = sum((gm * sigma / gm_in) ** 2 for gm, sigma, gm_in in sources)
        terms.append(OffsetTerm(label, np.sqrt(variance)))
    return np.sqrt(sum(term.sigma_v ** 2 for term in terms)), terms


# Divider tap ratio and its sensitivity to every unit, by a DC solve of the resistor network.
# units: (name, node, node, resistance, relative sigma); top and bottom are the driven ends, None is ground.
def tap_ratio(units, top, tap):
    nodes = sorted({node for unit in units for node in unit[1:3] if node not in (None, top)})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for _, first, second, resistance, _ in units:
        g = 1.0 / resistance
        for a, b in ((first, second), (second, first)):
            if a in index:
                conductance[index[a], index[a]] += g
                if b in index:
                    conductance[index[a], index[b]] -= g
                elif b == top:
                    current[index[a]] += g
    if tap not in index:
        raise BudgetError(f"the divider has no tap node {tap}")
    try:
        return np.linalg.solve(conductance, current)[index[tap]]
    except np.linalg.LinAlgError:
        raise BudgetError("the divider's resistor network is singular") from None


def divider_mismatch(units, top, tap):
    ratio = tap_ratio(units, top, tap)
    variance = 0.0
    for k, (name, first, second, resistance, sigma) in enumerate(units):
        step = resistance * 1e-6
        moved = list(units)
        moved[k] = (name, first, second, resistance + step, sigma)
        sensitivity = (tap_ratio(moved, top, tap) - ratio) / step * resistance
        variance += (sensitivity * sigma) ** 2
    return ratio, np.sqrt(variance) / ratio
