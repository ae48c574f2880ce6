#!/usr/bin/env python3
"""LNA ladder synthesis"""

import argparse
import json
import math
import os
import sys
import tempfile

import numpy as np
from numpy.polynomial import chebyshev
from numpy.polynomial import polynomial as poly

ELEMENTS = ("shunt_C", "shunt_L", "series_C", "series_L")
CAP_AREA = 1.5e-15  # F/um^2, cap_carea of cmim_core
CAP_PERIMETER = 40e-18  # F/um, CJSW of cmim_core
F0_INDUCTOR = 82e9
MIN_CAP = 2e-15


class SynthesisError(ValueError):
    pass


# Polynomials are numpy coefficient arrays, lowest power first.

def trim(p, tolerance=1e-12):
    p = np.array(p, dtype=float)
    scale = max(np.max(np.abs(p)), 1e-300)
    while len(p) > 1 and abs(p[-1]) <= tolerance * scale:
        p = p[:-1]
    return p


def pad(p, length):
    return np.concatenate([p, np.zeros(max(0, length - len(p)))])


def degree(p):
    return len(trim(p)) - 1


def in_s(p_w):
    """Rewrite an even polynomial in w as a polynomial in s, with w^2 = -s^2."""
    p_s = np.zeros(len(p_w))
    for k, c in enumerate(p_w):
        if k % 2:
            if c != 0.0:
                raise SynthesisError("insertion loss is not even in frequency")
            continue
        p_s[k] = c * (-1.0) ** (k // 2)
    return p_s


def from_roots(roots):
    p = np.array([1.0 + 0j])
    for r in roots:
        p = poly.polymul(p, [-r, 1.0])
    return np.real_if_close(p, tol=1e6).real


def half_roots(p, name):
    """Left-half-plane half of the roots of p(s) p(-s); axis roots come in pairs."""
    roots = poly.polyroots(trim(p))
    scale = max(1.0, np.max(np.abs(roots)))
    axis = [r for r in roots if abs(r.real) < 1e-5 * scale]
    left = [r for r in roots if r.real <= -1e-5 * scale]
    if len(axis) % 2:
        raise SynthesisError(f"{name} has an odd number of roots on the frequency axis")

    # Pair double roots on the axis and keep each pair once
    axis.sort(key=lambda r: (r.imag, r.real))
    for k in range(0, len(axis), 2):
        a, b = axis[k], axis[k + 1]
        if abs(a.imag - b.imag) > 1e-3 * scale:
            raise SynthesisError(f"{name} has a single root on the frequency axis")
        left.append(0.5j * (a.imag + b.imag))
    if 2 * len(left) != len(roots):
        raise SynthesisError(f"{name} does not split into mirrored halves")
    return left


# Insertion-loss function

def insertion_loss(spec):
    """Power loss ratio as numerator/denominator polynomials in normalized w."""
    order = spec["order"]
    kc = 10.0 ** (spec["ripple_db"] / 10.0) - 1.0
    k0 = spec["k0"]
    cheb = chebyshev.cheb2poly([0.0] * order + [1.0])

    # Map the prototype: Omega = A(w) / B(w)
    if spec["mapping"] == "lowpass":
        a, b = np.array([0.0, 1.0]), np.array([1.0])
    else:
        fbw = spec["fbw"]
        a, b = np.array([-1.0, 0.0, 1.0]) / fbw, np.array([0.0, 1.0])
    t_num = np.zeros(1)
    for k, c in enumerate(cheb):
        term = c * poly.polymul(poly.polypow(a, k), poly.polypow(b, order - k))
        t_num = poly.polyadd(t_num, term)
    b_power = poly.polypow(b, 2 * order)
    numerator = poly.polyadd(k0 * b_power, kc * poly.polymul(t_num, t_num))
    denominator = b_power

    # Tilt upward by 6 dB per octave per step, unity at w_tilt
    for _ in range(spec["tilt_steps"]):
        numerator = numerator * spec["w_tilt"] ** 2
        denominator = poly.polymul(denominator, [0.0, 0.0, 1.0])
    return trim(numerator), trim(denominator)


def target_reflection(spec, w):
    numerator, denominator = insertion_loss(spec)
    plr = poly.polyval(w, numerator) / poly.polyval(w, denominator)
    return 1.0 - 1.0 / plr


def check_realizable(spec):
    """The loss ratio must stay at or above 1 at every frequency."""
    numerator, denominator = insertion_loss(spec)
    excess = trim(poly.polysub(numerator, denominator))
    grid = np.concatenate([np.logspace(-3, 3, 6001), [1.0]])
    worst = np.min(poly.polyval(grid, excess) / poly.polyval(grid, numerator))
    # Look closely either side of every real root as well
    roots = poly.polyroots(excess) if degree(excess) > 0 else []
    near = np.concatenate([r.real * np.array([0.999, 1.001]) for r in roots
                           if abs(r.imag) < 1e-6 and r.real > 1e-6] or [[1.0]])
    worst = min(worst, np.min(poly.polyval(near, excess) / poly.polyval(near, numerator)))
    if worst < -1e-9:
        raise SynthesisError(
            f"{spec['name']}: unrealizable, insertion loss dips below 0 dB "
            f"(|S21|^2 reaches {1.0 / (1.0 - min(worst, 0.0)):.4f})")


# Darlington synthesis

def mirror_zeros(spec, roots):
    """Reflect the chosen zero pairs (lowest frequency first) into the right half plane."""
    chosen = spec.get("mirrored_zeros", [])
    if not chosen:
        return roots
    scale = max(1.0, max(abs(r) for r in roots))
    if any(abs(r.real) < 1e-5 * scale for r in roots):
        raise SynthesisError(f"{spec['name']}: a reflection zero on the frequency axis "
                             f"cannot be mirrored")
    upper = sorted((r for r in roots if r.imag > 1e-9 * scale), key=lambda r: r.imag)
    if 2 * len(upper) != len(roots):
        raise SynthesisError(f"{spec['name']}: reflection zeros do not come in complex pairs")
    if max(chosen) >= len(upper):
        raise SynthesisError(f"{spec['name']}: mirrored_zeros has index {max(chosen)}, "
                             f"but there are {len(upper)} pairs")
    mirrored = []
    for k, r in enumerate(upper):
        r = complex(-r.real, r.imag) if k in chosen else r
        mirrored += [r, r.conjugate()]
    return mirrored


def reflection(spec):
    """Gamma(s) = sign * N(s) / D(s), D in the left half plane and N as chosen by mirrored_zeros."""
    numerator, denominator = insertion_loss(spec)
    e_s = in_s(poly.polysub(numerator, denominator))
    f_s = in_s(numerator)
    d = from_roots(half_roots(f_s, "loss denominator"))
    n = from_roots(mirror_zeros(spec, half_roots(e_s, "reflection numerator")))

    # Scale N so that |Gamma|^2 fits the target in least squares
    w = np.linspace(0.3, 3.0, 61)
    target = target_reflection(spec, w)
    ratio = np.abs(poly.polyval(1j * w, n) / poly.polyval(1j * w, d)) ** 2
    n = n * math.sqrt(np.dot(target, ratio) / np.dot(ratio, ratio))

    # Make |Gamma| exactly 1 at infinity where the loss has zeros there
    if degree(numerator) > degree(denominator):
        if abs(abs(n[-1] / d[-1]) - 1.0) > 1e-4:
            raise SynthesisError(f"{spec['name']}: |Gamma| at infinity is not 1")
        n = n * abs(d[-1] / n[-1])
    return n, d


def extract(spec, n, d, sign):
    """Continued-fraction extraction from the source side into the given topology."""
    top = trim(pad(d, len(n)) + sign * pad(n, len(d)), 1e-9)
    bottom = trim(pad(d, len(n)) - sign * pad(n, len(d)), 1e-9)
    for p in (top, bottom):
        if abs(p[0]) < 1e-9 * np.max(np.abs(p)):
            p[0] = 0.0
    is_impedance = True
    values = []
    for element in spec["topology"]:
        placement, kind = element.split("_")
        want_impedance = placement == "series"
        if want_impedance != is_impedance:
            top, bottom = bottom, top
            is_impedance = want_impedance

        # Remove a pole at infinity (L in series, C in shunt)
        if kind == ("L" if want_impedance else "C"):
            if degree(top) != degree(bottom) + 1:
                raise SynthesisError(f"{spec['name']}: no pole at infinity for {element}")
            value = top[-1] / bottom[-1]
            shifted = np.concatenate([[0.0], bottom])
            top = trim((top - value * shifted)[:-1], 1e-9)

        # Remove a pole at zero (C in series, L in shunt)
        else:
            if abs(bottom[0]) > 1e-9 * np.max(np.abs(bottom)):
                raise SynthesisError(f"{spec['name']}: no pole at zero for {element}")
            reduced = bottom[1:]
            residue = top[0] / reduced[0]
            remainder = pad(top, len(reduced)) - residue * pad(reduced, len(top))
            if abs(remainder[0]) > 1e-9 * np.max(np.abs(remainder)):
                raise SynthesisError(f"{spec['name']}: residue at zero does not cancel")
            top = trim(remainder[1:], 1e-9)
            bottom = trim(reduced, 1e-9)
            value = 1.0 / residue
        if not np.isfinite(value) or value <= 0.0:
            raise SynthesisError(f"{spec['name']}: {element} comes out non-positive ({value:.4g})")
        values.append(value)

    # What is left must be the load resistance
    if degree(top) != 0 or degree(bottom) != 0:
        raise SynthesisError(f"{spec['name']}: topology leaves a reactive remainder")
    resistance = top[0] / bottom[0] if is_impedance else bottom[0] / top[0]
    if resistance <= 0.0:
        raise SynthesisError(f"{spec['name']}: load resistance comes out non-positive")
    return values, resistance


def synthesize_normalized(spec):
    """Element values normalized to a 1 ohm source and w0 = 1."""
    check_realizable(spec)
    n, d = reflection(spec)
    first_is_shunt = spec["topology"][0].startswith("shunt")
    sign = -1.0 if first_is_shunt else 1.0
    values, load = extract(spec, n, d, sign)
    return values, load, sign * n, d


# Ladder analysis

def ladder_reflection(topology, values, load, w):
    """|Gamma|^2 at the source of a 1 ohm-terminated ladder, by ABCD cascade."""
    s = 1j * np.asarray(w, dtype=float)
    a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)
    for element, value in zip(topology, values):
        placement, kind = element.split("_")
        if placement == "series":
            z = s * value if kind == "L" else 1.0 / (s * value)
            a, b, c, d = a, a * z + b, c, c * z + d
        else:
            y = s * value if kind == "C" else 1.0 / (s * value)
            a, b, c, d = a + b * y, b, c + d * y, d
    z_in = (a * load + b) / (c * load + d)
    gamma = (z_in - 1.0) / (z_in + 1.0)
    return np.abs(gamma) ** 2


# Specification checks

def validate(raw):
    if not isinstance(raw, dict):
        raise SynthesisError("a network must be given as a table of fields")
    spec = json.loads(json.dumps(raw))
    name = spec.get("name", "unnamed")
    spec["name"] = name
    for key in ("order", "ripple_db", "topology", "mapping", "source", "load"):
        if key not in spec:
            raise SynthesisError(f"{name}: missing '{key}'")
    numbers = [spec["order"], spec["ripple_db"], spec.get("tilt_db_per_octave", 0.0),
               spec.get("flat_loss_db", 0.0)]
    numbers += list(spec.get("band_hz", []))
    if spec.get("match_ratio") is not None:
        numbers.append(spec["match_ratio"])
    if not isinstance(spec.get("dc_block", False), bool):
        raise SynthesisError(f"{name}: dc_block must be true or false")
    mirrored = spec.get("mirrored_zeros", [])
    if not isinstance(mirrored, list) or \
            any(isinstance(k, bool) or not isinstance(k, int) or k < 0 for k in mirrored) or \
            len(set(mirrored)) != len(mirrored):
        raise SynthesisError(f"{name}: mirrored_zeros must be a list of distinct pair indices")
    for key in ("source", "load"):
        numbers += list(spec[key].values())
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
           for v in numbers):
        raise SynthesisError(f"{name}: a number is missing, NaN or infinite")
    if spec["ripple_db"] <= 0.0:
        raise SynthesisError(f"{name}: ripple must be positive, got {spec['ripple_db']} dB")
    if int(spec["order"]) != spec["order"] or not 1 <= spec["order"] <= 8:
        raise SynthesisError(f"{name}: order must be an integer from 1 to 8")
    spec["order"] = int(spec["order"])
    if any(e not in ELEMENTS for e in spec["topology"]):
        raise SynthesisError(f"{name}: unknown element in topology {spec['topology']}")
    for port in ("source", "load"):
        if spec[port].get("r", 1.0) <= 0.0:
            raise SynthesisError(f"{name}: {port} resistance must be positive")
    if "r" not in spec["source"] and "r" not in spec["load"]:
        raise SynthesisError(f"{name}: the source or the load needs a resistance")

    # Lowpass prototypes stay normalized, bandpass ones carry a band
    tilt = spec.get("tilt_db_per_octave", 0.0)
    steps = round(tilt / 6.0)
    if abs(tilt - 6.0 * steps) > 1e-9 or steps < 0:
        raise SynthesisError(f"{name}: tilt must be a whole number of 6 dB per octave steps")
    spec["tilt_steps"] = steps
    if spec["mapping"] == "lowpass":
        elements = spec["order"]
        spec["w0"], spec["fbw"], spec["w_tilt"] = 1.0, 1.0, 1.0
    elif spec["mapping"] == "bandpass":
        band = spec.get("band_hz", [])
        if len(band) != 2 or not 0.0 < band[0] < band[1]:
            raise SynthesisError(f"{name}: band_hz must be two rising positive frequencies")
        elements = 2 * spec["order"]
        spec["w0"] = 2.0 * math.pi * math.sqrt(band[0] * band[1])
        spec["fbw"] = (band[1] - band[0]) / math.sqrt(band[0] * band[1])
        spec["w_tilt"] = math.sqrt(band[1] / band[0])
    else:
        raise SynthesisError(f"{name}: mapping must be lowpass or bandpass")
    if steps and spec["mapping"] == "lowpass":
        raise SynthesisError(f"{name}: a tilt needs the bandpass mapping")
    if len(spec["topology"]) != elements:
        raise SynthesisError(f"{name}: topology has {len(spec['topology'])} elements, "
                             f"order {spec['order']} needs {elements}")

    # Take the flat loss from the terminations where both are fixed
    kc = 10.0 ** (spec["ripple_db"] / 10.0) - 1.0
    if spec.get("match_ratio") is not None:
        ratio = spec["match_ratio"]
        if not ratio > 0.0:
            raise SynthesisError(f"{name}: match_ratio must be positive")
        spec["k0"] = (1.0 + ratio) ** 2 / (4.0 * ratio) - (kc if spec["order"] % 2 == 0 else 0.0)
    else:
        spec["k0"] = 10.0 ** (spec.get("flat_loss_db", 0.0) / 10.0)
    if spec["k0"] < 1.0 - 1e-12:
        raise SynthesisError(
            f"{name}: unrealizable, insertion loss dips below 0 dB "
            f"(flat loss {10 * math.log10(spec['k0']):.4f} dB)")
    return spec


# Physical networks

def absorb(spec, elements, port, index):
    """Take a port's own capacitance out of the ladder element next to it."""
    model = spec[port]
    element, value = elements[index]
    if "c_series" in model:
        if element != "series_C":
            raise SynthesisError(f"{spec['name']}: a series {port} C needs a series C next to it")
        inverse = 1.0 / value - 1.0 / model["c_series"]
        if inverse > 0.0:
            elements[index][1] = 1.0 / inverse
        elif spec.get("dc_block"):
            raise SynthesisError(f"{spec['name']}: the {port} capacitance is below the series C, "
                                 f"which must stay a capacitor to block DC")
        else:
            # A device C below the ladder's takes a series L, exact at the band centre
            elements[index] = ["series_L", -inverse / spec["w0"] ** 2]
    elif "c_parallel" in model:
        if element == "shunt_C":
            elements[index][1] = value - model["c_parallel"]
        elif element == "shunt_L":
            # A shunt L can only take a parallel C at the band centre
            elements[index][1] = 1.0 / (1.0 / value + spec["w0"] ** 2 * model["c_parallel"])
        else:
            raise SynthesisError(f"{spec['name']}: a parallel {port} C needs a shunt element")
        if elements[index][1] <= 0.0:
            raise SynthesisError(f"{spec['name']}: {port} capacitance exceeds its element")


def denormalize(spec, values, load):
    """Scale to the source resistance and band centre, and absorb the devices."""
    source = spec["source"].get("r") or spec["load"]["r"] / load
    spec["source"]["r"] = source
    w0 = spec["w0"]
    ladder = []
    for element, value in zip(spec["topology"], values):
        kind = element.split("_")[1]
        ladder.append([element, value * source / w0 if kind == "L" else value / (source * w0)])
    elements = [list(e) for e in ladder]
    absorb(spec, elements, "source", 0)
    absorb(spec, elements, "load", -1)
    return ladder, elements, load * source


def bode_fano(spec, n, d):
    """Integral of ln(1/|Gamma|)/w^2 against pi R C of the series R-C load."""
    w = np.logspace(-4, 4, 200001)
    gamma_sq = np.abs(poly.polyval(1j * w, n) / poly.polyval(1j * w, d)) ** 2
    integrand = -0.5 * np.log(np.clip(gamma_sq, 1e-300, 1.0)) / w ** 2
    integral = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(w)) / spec["w0"]
    bound = math.pi * spec["load"]["r"] * spec["load"]["c_series"]
    return integral, bound


def synthesize(raw):
    spec = validate(raw)
    values, load, n, d = synthesize_normalized(spec)
    result = {"spec": spec, "normalized": values, "load": load, "n": n, "d": d}
    if spec["mapping"] == "bandpass":
        ladder, elements, load_ohm = denormalize(spec, values, load)
        result.update(ladder=ladder, elements=elements, load_ohm=load_ohm)
        expected = spec["load"].get("r")
        if expected is not None and abs(load_ohm / expected - 1.0) > 0.02:
            raise SynthesisError(f"{spec['name']}: load comes out {load_ohm:.2f} ohm, "
                                 f"not {expected:.2f} ohm")
    return result


# Networks of the LNA

# Stage 1 (Nx=8, 4 mA, 30 pH degeneration) sees its noise optimum through the input
# network. At 82 GHz conj(Z_opt) is about 50 ohm with 94 fF and the input impedance
# 37 ohm with 68 fF, so the model takes 42 ohm with 70 fF. The input band is mapped
# wider than 75 to 90 GHz, because the resonator Q falls with it and the Q = 12
# inductors then cost less noise. The series C is the base's DC block.
# The cascode collectors (several kohm with 14.7 fF, 5 fF of it wiring) drive the tilted
# networks as current sources. The inter-stage network is therefore extracted from
# stage 2's side and its first reflection zero is mirrored, which puts about 430 ohm on
# stage 1's collector with only its own shunt L there. Stage 2 (Nx=4, 5.75 mA) has an
# input of 31 ohm with 43 fF, taken in parallel form at the band centre (97.6 ohm with
# 29.1 fF).
# Both tilted bands sit below the 75 to 90 GHz band centre, because the slow corner's
# larger capacitances pull the response down by about 5 % and the fast one pushes it up
# by as much. With centred bands the LNA gain plus the mixer and IF chain's own slope
# varied by 4 to 5 dB across the band at ff_cold.
# The output network ends in the extracted mixer core with the channel's 8 fF of wiring
# to it, 5.56 ohm with 40.8 fF a side at 82 GHz and tt, which is within 4 % of the mean
# of ss_hot and ff_cold. The drawn core's pin and base capacitance and that wiring take
# the schematic core's 25 ohm with 20.2 fF down to this. Mirroring the first two zero pairs puts about 40 ohm on
# stage 2's collector with every L under 200 pH. The band reaches down to 50 GHz, which
# flattened the channel at ff_cold.
# This load's Q of 8.6 is more than the tilted band allows by Bode-Fano, and more than
# that of the last series C, which becomes a series L that is exact at the band centre.
# The built ladder therefore follows the target only near the band centre.
LNA_NETWORKS = [
    {
        "name": "lna_input",
        "order": 2,
        "ripple_db": 0.03,
        "mapping": "bandpass",
        "band_hz": [62e9, 104e9],
        "topology": ["shunt_C", "shunt_L", "series_L", "series_C"],
        "source": {"r": 50.0},
        "load": {"r": 42.0, "c_series": 70e-15},
        "match_ratio": 42.0 / 50.0,
        "dc_block": True,
        "pins": ["in", "out"],
    },
    {
        "name": "lna_interstage",
        "order": 2,
        "ripple_db": 0.5,
        "tilt_db_per_octave": 6.0,
        "mapping": "bandpass",
        "band_hz": [56e9, 116e9],
        "topology": ["shunt_C", "shunt_L", "series_C", "shunt_L"],
        "mirrored_zeros": [0],
        "source": {"r": 97.6, "c_parallel": 29.1e-15},
        "load": {"c_parallel": 14.7e-15},
        "pins": ["out", "in"],
    },
    {
        "name": "lna_output",
        "order": 3,
        "ripple_db": 0.1,
        "tilt_db_per_octave": 6.0,
        "mapping": "bandpass",
        "band_hz": [50e9, 100e9],
        "topology": ["shunt_C", "shunt_L", "series_C", "series_L", "shunt_L", "series_C"],
        "mirrored_zeros": [0, 1],
        "source": {"c_parallel": 14.7e-15},
        "load": {"r": 5.56, "c_series": 40.8e-15},
        "pins": ["in", "out"],
    },
]


def cap_side_um(capacitance):
    """Side of a square cap_cmim for a capacitance in farads."""
    a, b = CAP_AREA, 4.0 * CAP_PERIMETER
    return (-b + math.sqrt(b * b + 4.0 * a * capacitance)) / (2.0 * a)


def write_network(spec, elements, load_ohm, lines):
    """One subcircuit from the synthesis source pin on, with the shunt L on their own returns."""
    first, last = spec["pins"]
    series_count = sum(1 for element, _ in elements if element.startswith("series"))
    nodes = [first] + [f"n{k}" for k in range(1, series_count)] + [last]
    lines.append(f".subckt {spec['name']} in out ret_in ret_out gnd")
    position = 0
    counts = {}
    for element, value in elements:
        placement, kind = element.split("_")
        counts[element] = counts.get(element, 0) + 1
        name = f"{kind.lower()}{'s' if placement == 'series' else 'p'}{counts[element]}"
        if placement == "series":
            a, b = nodes[position], nodes[position + 1]
            position += 1
        else:
            a = nodes[position]
            # An inner shunt L returns through ret_out, where the LNA damps the common mode.
            b = "gnd" if kind == "C" else {"in": "ret_in"}.get(a, "ret_out")
        if kind == "L":
            lines.append(f"x{name} {a} {b} ind_q12 l={value * 1e12:.2f}p f0=82g")
        elif value >= MIN_CAP:
            side = cap_side_um(value)
            lines.append(f"x{name} {a} {b} cap_cmim w={side:.2f}u l={side:.2f}u")
        else:
            lines.append(f"* {name} of {value * 1e15:.2f} fF is left to the device")
    lines.append(f".ends {spec['name']}")
    lines.append("")


def generate(networks):
    """Synthesize every network and return the netlist text."""
    lines = ["* LNA ladder networks",
             "* Generated by synth/ladder.py. Do not edit: regenerate with",
             "*   python3 synth/ladder.py --out cells/lna_networks.spice",
             ""]
    for raw in networks:
        print(f"synthesizing {raw['name']}")
        result = synthesize(raw)
        spec = result["spec"]
        values = ", ".join(f"{v:.4f}" for v in result["normalized"])
        print(f"  normalized {values}, termination ratio {result['load']:.4f}")
        lines.append(f"* {spec['name']}: order {spec['order']}, {spec['ripple_db']} dB ripple, "
                     f"{spec['band_hz'][0] / 1e9:.0f} to {spec['band_hz'][1] / 1e9:.0f} GHz, "
                     f"tilt {spec.get('tilt_db_per_octave', 0.0):.0f} dB per octave")
        if spec.get("mirrored_zeros"):
            pairs = ", ".join(str(k) for k in spec["mirrored_zeros"])
            lines.append(f"* reflection zero pairs {pairs} mirrored (counted from the lowest), "
                         f"elements listed from the {spec['pins'][0]} pin")
            print(f"  mirrored zero pairs {pairs}, extracted from the {spec['pins'][0]} pin")
        for (element, ideal), (kind, built) in zip(result["ladder"], result["elements"]):
            unit, scale = ("pH", 1e12) if element.endswith("L") else ("fF", 1e15)
            built_unit, built_scale = ("pH", 1e12) if kind.endswith("L") else ("fF", 1e15)
            note = "" if kind == element and abs(built - ideal) < 1e-18 else \
                f" ({kind} {built * built_scale:.2f} {built_unit} after absorption)"
            print(f"  {element:9s} {ideal * scale:9.2f} {unit}{note}")
            lines.append(f"* {element} {ideal * scale:.2f} {unit}{note}")
        print(f"  terminations {spec['source']['r']:.2f} and {result['load_ohm']:.2f} ohm")
        if "c_series" in spec["load"] and "r" in spec["load"]:
            integral, bound = bode_fano(spec, result["n"], result["d"])
            margin = 10.0 * math.log10(bound / integral)
            print(f"  Bode-Fano: integral {integral:.4e} of bound {bound:.4e}, "
                  f"margin {margin:.2f} dB ({100.0 * integral / bound:.1f}% used)")
            lines.append(f"* Bode-Fano integral {100.0 * integral / bound:.1f}% of pi R C")
        write_network(spec, result["elements"], result["load_ohm"], lines)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesize the LNA ladder networks.")
    parser.add_argument("--out", help="netlist to write")
    parser.add_argument("--spec", action="append",
                        help="JSON file with one network, or a list of them, in place of the LNA's")
    args = parser.parse_args(argv)

    networks = LNA_NETWORKS
    if args.spec:
        networks = []
        for path in args.spec:
            try:
                with open(path) as handle:
                    loaded = json.load(handle)
            except (OSError, ValueError) as error:
                print(f"error: cannot read {path}: {error}", file=sys.stderr)
                return 1
            networks += loaded if isinstance(loaded, list) else [loaded]
    try:
        text = generate(networks)
    except SynthesisError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write only after every network has come out
    if args.out:
        folder = os.path.dirname(os.path.abspath(args.out))
        handle, temporary = tempfile.mkstemp(dir=folder, suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, args.out)
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
