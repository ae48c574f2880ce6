"""Tone gain measurement of the channel bench."""

import math
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tones.tcl"
TONES = [75e9, 78e9, 82e9, 86e9, 90e9]


def peak_for_gain(gain_db, source_dbm=-50.0, load=100.0):
    power = 1e-3 * 10 ** ((source_dbm + gain_db) / 10)
    return math.sqrt(2 * load * power)


def write_wave(path, gains, start=2e-9, step=0.37e-12, phase=0.7, header=True):
    """IF tones at |f - 65 GHz| with the given gains, on an uneven time grid."""
    lines = ["time v(if_p,if_n)"] if header else []
    time, index = 0.0, 0
    while time < start + 1.2e-9:
        value = sum(peak_for_gain(gain) * math.cos(2 * math.pi * abs(f - 65e9) * time + phase * k)
                    for k, (f, gain) in enumerate(zip(TONES, gains)))
        lines.append(f"{time:.15e} {value:.15e}")
        index += 1
        time += step * (1.0 + 0.3 * (index % 3))
    path.write_text("\n".join(lines) + "\n")


def run(path, start=2e-9, *extra):
    rf = " ".join(f"{f:g}" for f in TONES)
    return subprocess.run(["tclsh", str(SCRIPT), "-data", str(path), "-from", str(start), "-rf", rf, *extra],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_known_gains(tmp_path):
    print("five tones at known gains")
    gains = [21.0, 22.5, 23.0, 20.0, 18.5]
    write_wave(tmp_path / "wave.txt", gains)
    done = run(tmp_path / "wave.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for f, gain in zip(TONES, gains):
        assert found[f"gain_{round(f / 1e9)}_db"] == pytest.approx(gain, abs=0.02)
    assert found["gain_min_db"] == pytest.approx(18.5, abs=0.02)
    assert found["ripple_db"] == pytest.approx(4.5, abs=0.03)


def test_factor_of_two_in_amplitude_is_six_db(tmp_path):
    print("amplitude doubled gives 6.02 dB more")
    write_wave(tmp_path / "one.txt", [14.0] * 5)
    write_wave(tmp_path / "two.txt", [14.0 + 20 * math.log10(2)] * 5)
    one = figures(run(tmp_path / "one.txt").stdout)
    two = figures(run(tmp_path / "two.txt").stdout)
    assert two["gain_82_db"] - one["gain_82_db"] == pytest.approx(6.0206, abs=0.02)


def test_worst_in_either_order(tmp_path):
    print("lowest gain found rising and falling")
    for gains in ([16.0, 17.0, 18.0, 19.0, 20.0], [20.0, 19.0, 18.0, 17.0, 16.0]):
        write_wave(tmp_path / "wave.txt", gains)
        found = figures(run(tmp_path / "wave.txt").stdout)
        assert found["gain_min_db"] == pytest.approx(16.0, abs=0.02)
        assert found["ripple_db"] == pytest.approx(4.0, abs=0.03)


def test_each_tone_at_its_own_intermediate_frequency(tmp_path):
    print("one tone raised, only its IF moves")
    write_wave(tmp_path / "wave.txt", [10.0, 30.0, 10.0, 10.0, 10.0])
    found = figures(run(tmp_path / "wave.txt").stdout)
    assert found["gain_78_db"] == pytest.approx(30.0, abs=0.02)
    assert found["gain_75_db"] == pytest.approx(10.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    print("missing data file")
    done = run(tmp_path / "absent.txt")
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_garbled_line_fails(tmp_path):
    print("garbled data line")
    write_wave(tmp_path / "wave.txt", [20.0] * 5)
    text = (tmp_path / "wave.txt").read_text().split("\n")
    text[40] = "1.0e-10 oops"
    (tmp_path / "wave.txt").write_text("\n".join(text))
    done = run(tmp_path / "wave.txt")
    assert done.returncode != 0 and "line 41" in done.stderr


def test_short_record_fails(tmp_path):
    print("record ends before the window")
    write_wave(tmp_path / "wave.txt", [20.0] * 5)
    done = run(tmp_path / "wave.txt", 2.5e-9)
    assert done.returncode != 0 and "does not cover" in done.stderr


def test_missing_option_fails(tmp_path):
    print("no window start")
    write_wave(tmp_path / "wave.txt", [20.0] * 5)
    done = subprocess.run(["tclsh", str(SCRIPT), "-data", str(tmp_path / "wave.txt"), "-rf", "82e9"], capture_output=True, text=True)
    assert done.returncode != 0 and "-from" in done.stderr


def test_lowest_under_another_name(tmp_path):
    print("lowest gain printed under the name asked for")
    write_wave(tmp_path / "wave.txt", [19.0, 20.0, 21.0, 22.0, 23.0])
    found = figures(run(tmp_path / "wave.txt", 2e-9, "-lowest", "gain_min_schematic_db").stdout)
    assert "gain_min_db" not in found
    assert found["gain_min_schematic_db"] == pytest.approx(19.0, abs=0.02)


def write_carrier(path, peak, frequency=65e9, start=1.2e-9, span=0.2e-9, step=0.2e-12):
    """One tone read at its own frequency, as the LO pass-through gives it."""
    lines, time = [], 0.0
    while time <= start + span + 1e-13:
        lines.append(f"{time:.15e} {peak * math.sin(2 * math.pi * frequency * time + 0.4):.15e}")
        time += step
    path.write_text("\n".join(lines) + "\n")


def carrier_run(paths):
    return subprocess.run(["tclsh", str(SCRIPT), "-data", " ".join(map(str, paths)), "-from", "1.2e-9", "-span", "0.2e-9",
                           "-rf", "65e9", "-lo", "0", "-source", "-3", "-lowest", "gain_db"], capture_output=True, text=True)


def test_pass_through_worst_of_two_records(tmp_path):
    print("LO pass-through, 6 dB and 4 dB, in both orders")
    # -3 dBm available is 316 mV differential peak from a matched source
    write_carrier(tmp_path / "code0.txt", 0.3162 * 10 ** (6 / 20))
    write_carrier(tmp_path / "code31.txt", 0.3162 * 10 ** (4 / 20))
    for paths in ([tmp_path / "code0.txt", tmp_path / "code31.txt"], [tmp_path / "code31.txt", tmp_path / "code0.txt"]):
        done = carrier_run(paths)
        assert done.returncode == 0, done.stderr
        found = figures(done.stdout)
        assert found["code0_gain_65_db"] == pytest.approx(6.0, abs=0.02)
        assert found["code31_gain_65_db"] == pytest.approx(4.0, abs=0.02)
        assert found["gain_db"] == pytest.approx(4.0, abs=0.02)


def test_pass_through_missing_record_fails(tmp_path):
    print("second record missing")
    write_carrier(tmp_path / "code0.txt", 0.5)
    done = carrier_run([tmp_path / "code0.txt", tmp_path / "code31.txt"])
    assert done.returncode != 0 and "cannot read" in done.stderr
