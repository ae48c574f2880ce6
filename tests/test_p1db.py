"""Input 1 dB compression measurement of the p1db bench."""

import math
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "p1db.tcl"
LEVELS = [-50, -40, -36, -33, -30, -27]
STEP = 1.5e-9


def write_steps(path, gains, levels=LEVELS, step=0.41e-12):
    """A 17 GHz IF whose amplitude gives the listed gain at each level."""
    lines = ["time v(if_p,if_n)"]
    time, index = 0.0, 0
    while time <= len(levels) * STEP + 1e-12:
        which = min(int(time / STEP), len(levels) - 1)
        power = 1e-3 * 10 ** ((levels[which] + gains[which]) / 10)
        lines.append(f"{time:.15e} {math.sqrt(200 * power) * math.sin(2 * math.pi * 17e9 * time + 0.3):.15e}")
        index += 1
        time += step * (1.0 + 0.2 * (index % 2))
    path.write_text("\n".join(lines) + "\n")


def run(path, levels=LEVELS):
    return subprocess.run(["tclsh", str(SCRIPT), "-data", str(path), "-levels", " ".join(map(str, levels))],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_known_compression_point(tmp_path):
    print("gain falls 0, 0, 0.2, 0.6, 1.4, 3 dB")
    write_steps(tmp_path / "wave.txt", [20.0, 20.0, 19.8, 19.4, 18.6, 17.0])
    done = run(tmp_path / "wave.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["gain_small_db"] == pytest.approx(20.0, abs=0.02)
    # 0.6 dB at -33 and 1.4 dB at -30, so 1 dB at -31.5
    assert found["input_p1db_dbm"] == pytest.approx(-31.5, abs=0.05)


def test_gain_is_per_level(tmp_path):
    print("a level off by 6 dB moves the gain by 6 dB")
    write_steps(tmp_path / "wave.txt", [20.0, 20.0, 20.0, 20.0, 18.0, 14.0])
    found = figures(run(tmp_path / "wave.txt").stdout)
    assert found["input_p1db_dbm"] == pytest.approx(-31.5, abs=0.05)
    shifted = [level + 6 for level in LEVELS]
    found = figures(run(tmp_path / "wave.txt", shifted).stdout)
    assert found["gain_small_db"] == pytest.approx(14.0, abs=0.02)


def test_first_crossing_taken(tmp_path):
    print("a later recovery does not move the point")
    write_steps(tmp_path / "wave.txt", [20.0, 20.0, 18.5, 19.5, 17.0, 16.0])
    found = figures(run(tmp_path / "wave.txt").stdout)
    # 0 dB at -40 and 1.5 dB at -36
    assert found["input_p1db_dbm"] == pytest.approx(-40 + 4 / 1.5, abs=0.05)


def test_no_compression_fails(tmp_path):
    print("a linear record cannot decide")
    write_steps(tmp_path / "wave.txt", [20.0] * 6)
    done = run(tmp_path / "wave.txt")
    assert done.returncode != 0 and "no 1 dB compression" in done.stderr


def test_falling_levels_fail(tmp_path):
    print("levels out of order")
    write_steps(tmp_path / "wave.txt", [20.0] * 6)
    done = run(tmp_path / "wave.txt", LEVELS[::-1])
    assert done.returncode != 0 and "rise" in done.stderr


def test_short_record_fails(tmp_path):
    print("record ends before the last step")
    write_steps(tmp_path / "wave.txt", [20.0] * 6)
    done = run(tmp_path / "wave.txt", LEVELS + [-24])
    assert done.returncode != 0 and "does not cover" in done.stderr


def test_garbled_record_fails(tmp_path):
    print("garbled record")
    (tmp_path / "wave.txt").write_text("time v\n0 1\n1e-12 x\n")
    done = run(tmp_path / "wave.txt")
    assert done.returncode != 0 and "line 3" in done.stderr
