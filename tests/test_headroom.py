"""HBT headroom measurement of the operating-point bench."""

import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "headroom.tcl"


def block(devices):
    """One VBIC block of 'show q : vbe vbc' as ngspice prints it."""
    names = [name for name, _, _ in devices]
    lines = [" VBIC: Vertical Bipolar Inter-Company Model",
             "     device  " + "  ".join(f"q.{name}.qnpn13g2" for name in names),
             "      model  " + "  ".join(f"{name}:npn13g2_nx_vbic" for name in names),
             "        vbe  " + "  ".join(f"{vbe:g}" for _, vbe, _ in devices),
             "        vbc  " + "  ".join(f"{vbc:g}" for _, _, vbc in devices)]
    return "\n".join(lines)


def run(tmp_path, text, *extra):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\n" + text + "\nNote: Simulation executed from .control section\n")
    return subprocess.run(["tclsh", str(SCRIPT), "-log", str(log), "-table", str(tmp_path / "table.txt"), *extra],
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


DEVICES = [("xa", 0.85, -0.40), ("xb", 0.84, -0.75), ("xc", 0.83, 0.10), ("xd", 0.20, -1.80)]


def test_known_headroom(tmp_path):
    print("four devices in two blocks")
    done = run(tmp_path, block(DEVICES[:3]) + "\n" + block(DEVICES[3:]))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["hbt_count"] == 4
    assert found["hbt_conducting"] == 3
    assert found["vce_max_v"] == pytest.approx(2.0)
    assert found["vce_min_v"] == pytest.approx(0.73)
    table = (tmp_path / "table.txt").read_text().split("\n")
    assert table[1].split()[0] == "q.xd.qnpn13g2"


def test_worst_in_either_order(tmp_path):
    print("extremes found in both orders")
    for devices in (DEVICES[:3], DEVICES[2::-1]):
        found = figures(run(tmp_path, block(devices)).stdout)
        assert found["vce_max_v"] == pytest.approx(1.59)
        assert found["vce_min_v"] == pytest.approx(0.73)


def test_sign_of_vbc(tmp_path):
    print("V_CE is V_BE minus V_BC")
    found = figures(run(tmp_path, block([("xa", 0.9, -0.3)])).stdout)
    assert found["vce_max_v"] == pytest.approx(1.2)


def test_no_operating_point_fails(tmp_path):
    print("log without a VBIC block")
    done = run(tmp_path, "Error: no such vector")
    assert done.returncode != 0 and "no VBIC" in done.stderr


def test_garbled_value_fails(tmp_path):
    print("value that is not a number")
    done = run(tmp_path, block(DEVICES[:2]).replace("0.84", "?????"))
    assert done.returncode != 0 and "not a number" in done.stderr


def test_short_row_fails(tmp_path):
    print("row with a value missing")
    text = block(DEVICES[:3]).split("\n")
    text[3] = text[3].rsplit(None, 1)[0]
    done = run(tmp_path, "\n".join(text))
    assert done.returncode != 0 and "values for" in done.stderr


def test_missing_log_fails(tmp_path):
    print("missing log")
    done = subprocess.run(["tclsh", str(SCRIPT), "-log", str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_cut_names_kept_apart(tmp_path):
    print("two devices whose names were cut alike")
    done = run(tmp_path, block([("xlo_dac.xq", 0.8, -0.3), ("xlo_dac.xq", 0.8, -1.0)]))
    found = figures(done.stdout)
    assert found["hbt_count"] == 2
    assert found["vce_max_v"] == pytest.approx(1.8)
    assert found["vce_min_v"] == pytest.approx(1.1)
