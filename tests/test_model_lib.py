"""Parameter extraction of the channel model (benches/model_lib.tcl)."""

import math
import os
import subprocess
from pathlib import Path

import pytest

LIBRARY = Path(__file__).resolve().parents[1] / "benches" / "model_lib.tcl"


def tcl(script, env=None):
    return subprocess.run(["tclsh"], input=f"source {LIBRARY}\n{script}\n", capture_output=True, text=True,
                          env=env)


def value(script):
    done = tcl(f"puts [{script}]")
    assert done.returncode == 0, done.stderr
    return [float(word) for word in done.stdout.split()]


def fails(script):
    done = tcl(f"puts [{script}]")
    return done.returncode != 0 and "model_lib" not in done.stdout


def test_line_fit_exact():
    print("line through three points on 100 + 10 code")
    assert value("line_fit {0 16 31} {100 260 410}") == pytest.approx([100.0, 10.0], abs=1e-9)


def test_line_fit_falling_and_least_squares():
    print("falling line, and a middle point off the line")
    assert value("line_fit {0 16 31} {200 120 45}") == pytest.approx([200.0, -5.0], abs=1e-9)
    intercept, slope = value("line_fit {0 16 31} {167.345 343.242 487.295}")
    assert slope == pytest.approx(10.33, abs=0.01)
    assert intercept + 31 * slope == pytest.approx(491.0, abs=0.2)


def test_line_fit_rejects_bad_points():
    print("one point, unequal lists and equal codes fail")
    assert fails("line_fit {0} {100}")
    assert fails("line_fit {0 16} {100}")
    assert fails("line_fit {5 5} {100 200}")


def test_line_error():
    print("largest distance from the line in steps, from either end")
    assert value("line_error {0 16 31} {100 275 410} 100 10") == pytest.approx([1.5])
    assert value("line_error {0 16 31} {107 260 410} 100 10") == pytest.approx([0.7])
    assert value("line_error {0 16 31} {100 260 410} 100 -10") == pytest.approx([62.0])
    assert fails("line_error {0 16 31} {100 260 410} 100 0")


def test_trip_eta_known_answer():
    print("threshold 55 mV reached at 250 mV between 200 and 300 mV")
    assert value("trip_eta {200 300 400} {40 70 100} 55") == pytest.approx([55 / 125], rel=1e-9)
    assert value("trip_eta {200 300} {40 73} 41") == pytest.approx([41 / ((200 + 100 / 33) / 2)], rel=1e-9)


def test_trip_eta_any_order():
    print("codes given high to low give the same eta")
    assert value("trip_eta {400 300 200} {100 70 40} 85") == pytest.approx([85 / 175], rel=1e-9)
    assert value("trip_eta {300 200 400} {70 40 100} 85") == pytest.approx([85 / 175], rel=1e-9)


def test_trip_eta_rejects():
    print("threshold outside the rises, a falling rise and unequal lists fail")
    assert fails("trip_eta {200 300 400} {40 70 100} 120")
    assert fails("trip_eta {200 300 400} {40 70 100} 30")
    assert fails("trip_eta {200 300 400} {70 40 100} 55")
    assert fails("trip_eta {200 300} {40 70 100} 55")


def test_settle_tau():
    print("a residue of exp(-3) of the step after 0.9 ns is 0.3 ns")
    assert value(f"settle_tau 0.9 50 {50 * math.exp(-3)}") == pytest.approx([0.3], rel=1e-9)
    print("a residue under a thousandth of the step is read as a thousandth")
    assert value("settle_tau 0.9 50 0.0001") == pytest.approx([0.9 / math.log(1000)], rel=1e-9)
    print("no step, a residue as large as the step and a negative time fail")
    assert fails("settle_tau 0.9 0 0.1")
    assert fails("settle_tau 0.9 50 50")
    assert fails("settle_tau -0.9 50 1")


def test_settle_window():
    print("code at 0.686 ns, strobe 0.5 ns after the falling edge: 0.814 ns to settle")
    assert value("settle_window 0.5 0.686") == pytest.approx([0.814], abs=1e-9)
    assert value("settle_window 0.06 0.288") == pytest.approx([0.772], abs=1e-9)
    print("a code after the strobe, and a window past the deck's settled read, fail")
    assert fails("settle_window 0.1 1.2")
    assert fails("settle_window 0.5 0.2")


def test_clock_plan_needs_the_comparator_deck(tmp_path):
    print("with no comparator timing deck the clock plan fails and names it")
    done = subprocess.run(["tclsh"], input=f"source {LIBRARY}\nclock_plan {tmp_path / 'work'}\n",
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "comparator_timing.sp is missing" in done.stderr


@pytest.mark.parametrize("supply, delay", [(1.14, 0.700), (1.2, 0.441), (1.26, 0.294)])
def test_sar_timing_follows_the_logic_supply(tmp_path, supply, delay):
    print(f"sar_timing.sp at vdd_logic {supply} V gives the code {delay} ns after the edge")
    header = tmp_path / "header.sp"
    header.write_text(f"* corner with vdd_logic at {supply} V\n.param vdd=3.3\n.param vdd_logic={supply}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    script = (f"source {LIBRARY}\nset found [run_deck benches/sar_timing.sp {tmp_path / 'run'}]\n"
              "puts \"[figure $found code_delay_ns] [figure $found vdd_logic_v]\"\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=LIBRARY.parents[1], env=env)
    assert done.returncode == 0, done.stdout + done.stderr
    code_delay, logic_supply = (float(word) for word in done.stdout.splitlines()[-1].split())
    assert code_delay == pytest.approx(delay, abs=1e-6)
    assert logic_supply == pytest.approx(supply, abs=1e-9)


def test_lo_scale():
    print("half the swing is a scale of 0.5; none or more than the reference fails")
    assert value("lo_scale 150 300") == pytest.approx([0.5])
    assert fails("lo_scale 0 300")
    assert fails("lo_scale 150 0")
    assert fails("lo_scale 400 300")


def write_record(path, function, start=0.0, stop=3e-9):
    lines = ["time value"]
    time, index = start, 0
    while time <= stop:
        lines.append(f"{time:.15e} {function(time):.15e}")
        index += 1
        time += 0.31e-12 * (1.0 + 0.5 * (index % 4))
    path.write_text("\n".join(lines) + "\n")


def test_phasor_known_answer_and_sign(tmp_path):
    print("phasor of 2 cos(wt + 30 deg) on an uneven grid")
    omega = 2 * math.pi * 82e9
    write_record(tmp_path / "wave.txt", lambda t: 2.0 * math.cos(omega * t + math.radians(30)))
    done = tcl(f"lassign [read_record {tmp_path / 'wave.txt'}] t v\nputs [phasor 82e9 $t $v 2e-9 3e-9]")
    assert done.returncode == 0, done.stderr
    real, imaginary = (float(word) for word in done.stdout.split())
    assert real == pytest.approx(2 * math.cos(math.radians(30)), abs=6e-3)
    assert imaginary == pytest.approx(2 * math.sin(math.radians(30)), abs=6e-3)


def test_port_power():
    print("1 V peak and 10 mA peak in phase on each side is 10 mW")
    assert value("port_power {1 0} {0.01 0} {-1 0} {-0.01 0}") == pytest.approx([0.01])
    print("current in quadrature carries no power, reversed current is negative")
    assert value("port_power {1 0} {0 0.01} {-1 0} {0 -0.01}") == pytest.approx([0.0], abs=1e-15)
    assert value("port_power {1 0} {-0.01 0} {-1 0} {0.01 0}") == pytest.approx([-0.01])
    print("common mode carries no differential power, and a common mode on top leaves it alone")
    assert value("port_power {1 0} {0.01 0} {1 0} {0.01 0}") == pytest.approx([0.0], abs=1e-15)
    assert value("port_power {1.5 0.2} {0.013 0.001} {-0.5 0.2} {-0.007 0.001}") == pytest.approx([0.01])


def test_chain_gain():
    print("1 V peak into 100 ohm over 1 mW in is 6.99 dB, and 2 V is 6.02 dB more")
    assert value("chain_gain_db 1 100 1e-3") == pytest.approx([10 * math.log10(5)], abs=1e-9)
    assert value("chain_gain_db 2 100 1e-3")[0] - value("chain_gain_db 1 100 1e-3")[0] == pytest.approx(6.0206, abs=1e-3)
    assert fails("chain_gain_db 1 100 0")
    assert fails("chain_gain_db 1 100 -1e-3")


def test_figures(tmp_path):
    print("a printed figure is read; missing, nan and garbled ones fail")
    log = tmp_path / "run.log"
    log.write_text("noise\nswing_mv = 301.5\nmax16 = 3.4e-01 at= 2e-9\nbad_mv = nan\ntext_mv = abc\n")
    assert value(f"figure [read_figures {log}] swing_mv") == [301.5]
    assert fails(f"figure [read_figures {log}] max16")
    assert fails(f"figure [read_figures {log}] bad_mv")
    assert fails(f"figure [read_figures {log}] text_mv")
    assert fails(f"figure [read_figures {log}] other_mv")
    assert fails(f"read_figures {tmp_path / 'missing.log'}")


def test_write_params(tmp_path):
    print("parameters are written one a line, and a non-finite one fails")
    path = tmp_path / "out.params"
    done = tcl(f"write_params {path} [dict create swing_lsb_mv 10.25 lo_hz 65e9] [list {{made here}}]")
    assert done.returncode == 0, done.stderr
    assert path.read_text() == "# made here\nswing_lsb_mv 10.25\nlo_hz 6.5e+10\n"
    assert tcl(f"write_params {path} [dict create swing_lsb_mv nan] {{}}").returncode != 0
    assert tcl(f"write_params {path} [dict create swing_lsb_mv Inf] {{}}").returncode != 0


def test_run_deck_needs_the_corner(tmp_path):
    print("a deck run with no header or netlist fails")
    env = {"PATH": "/usr/bin:/bin"}
    done = tcl(f"run_deck benches/model_lo.sp {tmp_path / 'lo'}", env=env)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
