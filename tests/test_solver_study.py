"""Solver study against a reference (scripts/solver_study.tcl)."""

import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "solver_study.tcl"


def tcl(script):
    return subprocess.run(["tclsh"], input=f"source {SCRIPT}\n{script}\n", capture_output=True, text=True)


def output(script):
    done = tcl(script)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def fails(script):
    done = tcl(script)
    return done.returncode != 0


def write_run(folder, name, figures):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return run


def picked(folder, figure):
    return output(f"puts [lsort [lmap f [pick_runs [glob {folder}/*] {figure}] {{file tail $f}}]]").split()


def test_picks_the_sample_nearest_the_trip_in_either_order(tmp_path):
    print("per corner, the sample with the least near_trip_mv")
    write_run(tmp_path, "tt_sample_1", {"near_trip_mv": 3.5})
    write_run(tmp_path, "tt_sample_2", {"near_trip_mv": 0.4})
    write_run(tmp_path, "ss_hot_sample_1", {"near_trip_mv": 0.2})
    write_run(tmp_path, "ss_hot_sample_2", {"near_trip_mv": 2.0})
    assert picked(tmp_path, "near_trip_mv") == ["ss_hot_sample_1", "tt_sample_2"]


def test_picks_every_run_with_all(tmp_path):
    print("'all' keeps each run, samples or none")
    write_run(tmp_path, "tt", {"gain_db": 30})
    write_run(tmp_path, "ss_hot", {"gain_db": 24})
    assert picked(tmp_path, "all") == ["ss_hot", "tt"]


def test_pick_fails_on_a_missing_or_garbled_figure(tmp_path):
    print("a run without the figure, or with text in its place, fails")
    write_run(tmp_path, "tt_sample_1", {"near_trip_mv": 1.0})
    write_run(tmp_path, "tt_sample_2", {"swing_mv": 300})
    assert fails(f"pick_runs [glob {tmp_path}/*] near_trip_mv")
    (tmp_path / "tt_sample_2" / "run.log").write_text("near_trip_mv = abc\n")
    assert fails(f"pick_runs [glob {tmp_path}/*] near_trip_mv")


def test_reference_deck_replaces_the_one_solver_line():
    print("the control section's solver line becomes the reference's")
    deck = "title\\n.option seed=2 reltol=1e-4 method=gear\\n.control\\noption method=trap reltol=5e-4 trtol=0.5\\ntran 1p 1n\\n.endc"
    text = output(f'puts [reference_deck "{deck}" "method=gear reltol=1e-5"]')
    lines = text.splitlines()
    assert lines[3] == "option method=gear reltol=1e-5"
    assert lines[1] == ".option seed=2 reltol=1e-4 method=gear"
    assert "trap" not in text


def test_reference_deck_fails_without_or_with_two_solver_lines():
    print("no solver line, or two, fails")
    assert fails('reference_deck "title\\ntran 1p 1n" "method=gear reltol=1e-5"')
    assert fails('reference_deck "option method=trap\\noption method=gear" "method=gear reltol=1e-5"')


def test_compare_known_answers():
    print("1 % on a swing, 0.1 dB on a gain, sign kept")
    rows = [row.split("|") for row in output("foreach r [compare {swing_mv 303 gain_db 20.05 code 14} "
                                             "{swing_mv 300 gain_db 20.2 code 14}] {puts [join $r |]}").splitlines()]
    assert rows[0][0] == "code" and rows[0][-1] == "1"
    assert rows[1] == ["gain_db", "20.05", "20.2", "-0.150 dB", "0"]
    assert rows[2] == ["swing_mv", "303", "300", "+1.00 %", "1"]
    row = output("puts [join [lindex [compare {swing_mv 297} {swing_mv 300.0}] 0] |]").split("|")
    assert row[3] == "-1.00 %" and row[-1] == "1"
    row = output("puts [join [lindex [compare {swing_mv 296.9} {swing_mv 300.0}] 0] |]").split("|")
    assert row[-1] == "0"


def test_a_stopped_reference_is_reported(tmp_path):
    print("a solver stop or an error is named, a clean log is not")
    log = tmp_path / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.5e-08\n")
    assert "Timestep too small" in output(f"puts [run_failed {log}]")
    log.write_text("swing_mv = 300\n")
    assert output(f"puts \"<[run_failed {log}]>\"") == "<>"
    assert output(f"puts [run_failed {tmp_path}/none.log]") == "no log"


def test_cpu_seconds(tmp_path):
    print("user plus system, and a garbled file fails")
    path = tmp_path / "cpu.txt"
    path.write_text("812.40 3.60\n")
    assert float(output(f"puts [cpu_seconds {path}]")) == 816.0
    path.write_text("Command exited with non-zero status 1\n")
    assert fails(f"cpu_seconds {path}")
    assert fails(f"cpu_seconds {tmp_path}/none.txt")
