"""Tests of the LNA ladder synthesis"""

import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "synth", "ladder.py")
sys.path.insert(0, os.path.join(ROOT, "synth"))

import ladder  # noqa: E402

# Equal-ripple low-pass prototype, 0.5 dB, N = 3 and N = 2, from D. Pozar,
# Microwave Engineering, 3rd edition, section 8.3 (table of equal-ripple
# low-pass prototype element values, g0 = 1, wc = 1)
POZAR_N3 = [1.5963, 1.0967, 1.5963]
POZAR_N2 = [1.4029, 0.7071]
POZAR_N2_LOAD_CONDUCTANCE = 1.9841


def load_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)


def run_script(tmp_path, *arguments):
    out = tmp_path / "networks.spice"
    command = [sys.executable, SCRIPT, "--out", str(out), *arguments]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    return result, out


def reflection_error(spec, values, load):
    w = np.concatenate([np.linspace(0.05, 4.0, 400), [1.0]])
    rebuilt = ladder.ladder_reflection(spec["topology"], values, load, w)
    return np.max(np.abs(rebuilt - ladder.target_reflection(spec, w)))


@pytest.mark.parametrize("network", ladder.LNA_NETWORKS, ids=lambda n: n["name"])
def test_lna_reflection_rebuilt(network):
    print(f"rebuilding {network['name']} by ABCD cascade")
    result = ladder.synthesize(network)
    error = reflection_error(result["spec"], result["normalized"], result["load"])
    print(f"  worst |Gamma|^2 error {error:.2e}")
    assert error < 1e-6


def test_pozar_lowpass_known_answer():
    print("synthesizing the 0.5 dB N=3 prototype")
    result = ladder.synthesize(load_case("ladder_pozar_lowpass.json"))
    print(f"  g = {np.round(result['normalized'], 4)}, load {result['load']:.4f}")
    assert np.allclose(result["normalized"], POZAR_N3, atol=1e-3)
    assert result["load"] == pytest.approx(1.0, abs=1e-6)
    assert reflection_error(result["spec"], result["normalized"], result["load"]) < 1e-6


def test_pozar_even_order_unequal_terminations():
    print("synthesizing the 0.5 dB N=2 prototype")
    case = dict(load_case("ladder_pozar_lowpass.json"), order=2, topology=["shunt_C", "series_L"])
    result = ladder.synthesize(case)
    print(f"  g = {np.round(result['normalized'], 4)}, load {result['load']:.4f}")
    assert np.allclose(result["normalized"], POZAR_N2, atol=1e-3)
    assert 1.0 / result["load"] == pytest.approx(POZAR_N2_LOAD_CONDUCTANCE, abs=1e-3)


def test_wrong_values_do_not_rebuild():
    print("checking that a doubled, a halved and a sign-swapped element all fail the rebuild")
    spec = ladder.validate(load_case("ladder_pozar_lowpass.json"))
    for changed in ([1.5963, 2 * 1.0967, 1.5963], [1.5963, 0.5 * 1.0967, 1.5963],
                    [1.5963, -1.0967, 1.5963]):
        error = reflection_error(spec, changed, 1.0)
        print(f"  {changed}: error {error:.3f}")
        assert error > 1e-2


def test_swapped_reflection_sign_is_rejected():
    print("extracting a shunt-first ladder from -Gamma")
    spec = ladder.validate(load_case("ladder_pozar_lowpass.json"))
    n, d = ladder.reflection(spec)
    with pytest.raises(ladder.SynthesisError, match="no pole"):
        ladder.extract(spec, n, d, 1.0)


def test_bandpass_mapping_of_the_prototype():
    print("mapping the N=3 prototype to 72 to 93 GHz")
    case = dict(load_case("ladder_pozar_lowpass.json"), mapping="bandpass", band_hz=[72e9, 93e9],
                topology=["shunt_C", "shunt_L", "series_L", "series_C", "shunt_C", "shunt_L"])
    result = ladder.synthesize(case)
    fbw = (93.0 - 72.0) / np.sqrt(72.0 * 93.0)
    g1, g2, g3 = POZAR_N3
    expected = [g1 / fbw, fbw / g1, g2 / fbw, fbw / g2, g3 / fbw, fbw / g3]
    print(f"  got {np.round(result['normalized'], 4)}")
    assert np.allclose(result["normalized"], expected, rtol=1e-3)

    # Check the physical scaling at one element
    w0 = 2.0 * np.pi * np.sqrt(72e9 * 93e9)
    assert result["elements"][0][1] == pytest.approx(g1 / fbw / (1.0 * w0), rel=1e-3)


def tilted_case(**changes):
    case = {"name": "tilted", "order": 2, "ripple_db": 0.25, "tilt_db_per_octave": 6.0,
            "mapping": "bandpass", "band_hz": [60e9, 110e9],
            "topology": ["shunt_C", "shunt_L", "series_C", "shunt_L"],
            "source": {"r": 1.0}, "load": {}}
    case.update(changes)
    return case


def test_mirrored_zeros_reverse_the_ladder():
    print("mirroring every reflection zero and extracting the reversed topology")
    plain = ladder.synthesize(tilted_case())
    values, load = plain["normalized"], plain["load"]
    mirrored = ladder.synthesize(tilted_case(topology=["shunt_L", "series_C", "shunt_L", "shunt_C"],
                                             mirrored_zeros=[0, 1]))
    # Seen from the far end, the ladder is renormalized to its own load
    expected = [values[3] / load, values[2] * load, values[1] / load, values[0] * load]
    print(f"  forward {np.round(values, 4)}, load {load:.4f}")
    print(f"  mirrored {np.round(mirrored['normalized'], 4)}, load {mirrored['load']:.4f}")
    assert np.allclose(mirrored["normalized"], expected, rtol=1e-6)
    assert mirrored["load"] == pytest.approx(1.0 / load, rel=1e-6)


@pytest.mark.parametrize("pairs", [[0], [1], [0, 1]])
def test_mirrored_zeros_keep_the_target(pairs):
    print(f"mirroring pairs {pairs} of the tilted function")
    plain = ladder.synthesize(tilted_case())
    result = ladder.synthesize(tilted_case(mirrored_zeros=pairs))
    error = reflection_error(result["spec"], result["normalized"], result["load"])
    print(f"  load {result['load']:.4f} against {plain['load']:.4f}, worst error {error:.2e}")
    assert error < 1e-6
    assert abs(result["load"] / plain["load"] - 1.0) > 0.5


@pytest.mark.parametrize("case, message", [
    ("ladder_below_zero_db.json", "below 0 dB"),
    ("ladder_tilt_below_zero_db.json", "below 0 dB"),
    ("ladder_wrong_length.json", "needs 4"),
    ("ladder_nan.json", "NaN"),
    ("ladder_negative_ripple.json", "ripple must be positive"),
    ("ladder_mirror_on_axis.json", "cannot be mirrored"),
    ("ladder_mirror_out_of_range.json", "there are 2 pairs"),
    ("ladder_mirror_repeated.json", "distinct pair indices"),
    ("ladder_dc_block_lost.json", "block DC"),
])
def test_bad_functions_are_rejected(tmp_path, case, message):
    print(f"running the script on {case}")
    result, out = run_script(tmp_path, "--spec", os.path.join(CASES, case))
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_missing_spec_file_fails(tmp_path):
    print("running the script on a missing file")
    result, out = run_script(tmp_path, "--spec", os.path.join(CASES, "ladder_absent.json"))
    assert result.returncode != 0
    assert not out.exists()


def test_regenerates_committed_file(tmp_path):
    print("regenerating cells/lna_networks.spice")
    result, out = run_script(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    with open(os.path.join(ROOT, "cells", "lna_networks.spice"), "rb") as committed:
        assert out.read_bytes() == committed.read()
