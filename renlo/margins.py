# Return ratio and stability margins

# python-control has no Tian formula, and its stability_margins gives no gain margin where the phase never
# reaches -180 deg and reads a wrong-polarity loop on the wrapped phase, so the loop bench keeps this code.

from dataclasses import dataclass, field

import numpy as np


class MarginError(ValueError):
    pass


# Tian double injection with the probe between pin (the regulator's VOUT) and load.
# Run 1 drives 1 V in series (vinj from pin to load, v(pin) - v(load) = 1) and run 2
# drives 1 A into pin (iinj from ground to pin). With V = v(pin) and I = i(vinj), the
# current from pin through the source to load, of each run, T = X / (1 - X) where
# X = 2 (I1 V2 - V1 I2) + V1 + I2, positive at low frequency for negative feedback.
# For the two-port at the break, currents into each side, T = (y12 + y21) / (y11 + y22).
# It counts the reverse loop as well, so an element that bridges the probe adds to T.
def tian_return_ratio(v_pin_1, v_load_1, i_probe_1, v_pin_2, i_probe_2):
    v_pin_1, v_load_1, i_probe_1, v_pin_2, i_probe_2 = (
        np.asarray(vector, dtype=complex) for vector in (v_pin_1, v_load_1, i_probe_1, v_pin_2, i_probe_2))

    # Normalize run 1 to the voltage that was actually injected
    injected = v_pin_1 - v_load_1
    if np.any(injected == 0):
        raise MarginError("the voltage-injection run has no voltage across the probe")
    v1 = v_pin_1 / injected
    i1 = i_probe_1 / injected

    x = 2 * (i1 * v_pin_2 - v1 * i_probe_2) + v1 + i_probe_2
    if np.any(x == 1):
        raise MarginError("the return ratio is infinite at some frequency (X = 1)")
    return x / (1 - x)


@dataclass
class CurveMargins:
    label: str
    ugf_hz: float
    pm_deg: float
    gm_db: float
    gain_crossings: list = field(default_factory=list)
    phase_crossings: list = field(default_factory=list)
    notes: list = field(default_factory=list)


@dataclass
class Margins:
    pm_deg: float
    gm_db: float
    ugf_hz: float
    curves: list
    notes: list


def _interpolate(x0, x1, y0, y1, y):
    if y1 == y0:
        return x0
    return x0 + (x1 - x0) * (y - y0) / (y1 - y0)


def _crossings(values, level):
    above = values >= level
    return np.flatnonzero(above[:-1] != above[1:])


def _distance_to_minus_180(phase):
    return np.abs((phase % 360.0) - 180.0)


# Phase starts on the branch (-270, 90] at the lowest frequency, so that a loop
# of the wrong polarity (phase near +-180 there) reads as no margin, never as 360.
def unwrap_phase(ratio):
    first = np.degrees(np.angle(ratio[0]))
    if first > 90.0:
        first -= 360.0
    steps = np.degrees(np.angle(ratio[1:] / ratio[:-1]))
    return first + np.concatenate(([0.0], np.cumsum(steps))), steps


def _check_curve(freq, ratio, label):
    freq = np.asarray(freq)
    ratio = np.asarray(ratio, dtype=complex)
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise MarginError(f"{label}: frequency vector is not real")
        freq = freq.real
    freq = freq.astype(float)
    if freq.ndim != 1 or ratio.shape != freq.shape:
        raise MarginError(f"{label}: frequency and return ratio differ in shape ({freq.shape} and {ratio.shape})")
    if len(freq) < 2:
        raise MarginError(f"{label}: fewer than two frequency points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MarginError(f"{label}: frequencies are not positive, finite and rising")
    if not np.all(np.isfinite(ratio)):
        bad = freq[~np.isfinite(ratio)][0]
        raise MarginError(f"{label}: return ratio is not finite at {bad:.4g} Hz")
    if np.any(ratio == 0):
        raise MarginError(f"{label}: return ratio is zero at {freq[ratio == 0][0]:.4g} Hz")
    return freq, ratio


def curve_margins(freq, ratio, label="curve"):
    freq, ratio = _check_curve(freq, ratio, label)
    logf = np.log10(freq)
    gain = 20.0 * np.log10(np.abs(ratio))
    phase, steps = unwrap_phase(ratio)
    notes = []

    # Find every 0 dB crossing
    gain_crossings = []
    for k in _crossings(gain, 0.0):
        at = _interpolate(logf[k], logf[k + 1], gain[k], gain[k + 1], 0.0)
        crossing_phase = np.interp(at, logf[k:k + 2], phase[k:k + 2])
        gain_crossings.append((float(10.0 ** at), float(180.0 + crossing_phase)))
    if not gain_crossings:
        raise MarginError(f"{label}: |T| never crosses 0 dB (it runs from {gain[0]:+.1f} dB at {freq[0]:.4g} Hz "
                          f"to {gain[-1]:+.1f} dB at {freq[-1]:.4g} Hz)")
    if gain[-1] >= 0.0:
        raise MarginError(f"{label}: |T| is still {gain[-1]:+.1f} dB at the highest frequency, {freq[-1]:.4g} Hz, "
                          "so the sweep misses the unity-gain frequency")
    ugf = max(f for f, _ in gain_crossings)
    pm = min(margin for _, margin in gain_crossings)

    # Warn where the sweep is too coarse to unwrap the phase with confidence
    coarse = np.flatnonzero(np.abs(steps) > 120.0)
    for k in coarse[:3]:
        notes.append(f"{label}: phase moves {steps[k]:+.0f} deg between {freq[k]:.4g} and {freq[k + 1]:.4g} Hz; "
                     "the sweep may be too coarse to unwrap it")
    if phase[0] < -150.0:
        notes.append(f"{label}: phase of T is {phase[0]:.0f} deg at {freq[0]:.4g} Hz; "
                     "check the loop polarity and the probe orientation")

    # Find every crossing of the negative real axis (-180 deg plus whole turns)
    phase_crossings = []
    low = int(np.floor((phase.min() + 180.0) / 360.0))
    high = int(np.ceil((phase.max() + 180.0) / 360.0))
    for turn in range(low, high + 1):
        level = -180.0 + 360.0 * turn
        for k in _crossings(phase, level):
            at = _interpolate(logf[k], logf[k + 1], phase[k], phase[k + 1], level)
            crossing_gain = np.interp(at, logf[k:k + 2], gain[k:k + 2])
            f = 10.0 ** at
            conditional = f < ugf and crossing_gain > 0.0
            phase_crossings.append((float(f), float(-crossing_gain), bool(conditional)))
            if conditional:
                notes.append(f"{label}: conditional stability: phase reaches {level:.0f} deg at {f:.4g} Hz, "
                             f"below the unity-gain frequency, with |T| of {crossing_gain:+.1f} dB")
    phase_crossings.sort()
    margins = [margin for _, margin, _ in phase_crossings]

    # Take the closest approach to -180 deg above the unity-gain frequency when the phase never gets there
    if not any(f > ugf for f, _, _ in phase_crossings):
        above = np.flatnonzero(freq > ugf)
        if len(above) == 0:
            above = np.array([len(freq) - 1])
        k = above[np.argmin(_distance_to_minus_180(phase[above]))]
        margins.append(-gain[k])
        where = " (the highest frequency in the data)" if k == len(freq) - 1 else ""
        notes.append(f"{label}: phase never reaches -180 deg above the unity-gain frequency; gain margin taken at "
                     f"closest approach, {phase[k]:.1f} deg at {freq[k]:.4g} Hz{where}")

    return CurveMargins(label=label, ugf_hz=float(ugf), pm_deg=float(pm), gm_db=float(min(margins)),
                        gain_crossings=gain_crossings, phase_crossings=phase_crossings, notes=notes)


# The worst of several curves is the smallest margin and the lowest unity-gain
# frequency, the last being the worst case for supply rejection.
def worst_margins(curves):
    results = [curve_margins(freq, ratio, label) for freq, ratio, label in curves]
    if not results:
        raise MarginError("no curves given")
    results.sort(key=lambda result: (result.label, result.pm_deg, result.gm_db, result.ugf_hz))

    notes = [f"note: {note}" for result in results for note in result.notes]

    return Margins(pm_deg=min(result.pm_deg for result in results),
                   gm_db=min(result.gm_db for result in results),
                   ugf_hz=min(result.ugf_hz for result in results),
                   curves=results, notes=notes)
