"""Crossed-corner table."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings_table.tcl"
CASE = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case, out=None):
    out = out or case / "crossings.rst"
    return subprocess.run(["tclsh", str(SCRIPT), "-config", str(case / "config.toml"), "-runs", str(case / "spec"),
                           "-out", str(out)], capture_output=True, text=True)


def tables(text):
    """Each section's list-table as rows of cells, the header row first."""
    found, section, previous = {}, None, ""
    for line in text.splitlines():
        if line and set(line) <= set("=-") and previous:
            section = previous
        elif line.startswith("   * - "):
            found.setdefault(section, []).append([line[7:]])
        elif line.startswith("     - "):
            found[section][-1].append(line[7:])
        previous = line
    return found


def keyed(rows):
    header, *body = rows
    return [dict(zip(header, row)) for row in body]


def test_known_answer(case):
    print("two corners, known figures, sums and verdicts")
    done = run(case)
    assert done.returncode == 0, done.stderr
    found = tables((case / "crossings.rst").read_text())
    blocks = {(row["Figure"], row["Corner"]): row for row in keyed(found["Block figures"])}
    assert blocks["s11_max_db", "tt"]["Value"] == "-13.4"
    assert blocks["s11_max_db", "tt"]["Verdict"] == "met (schematic)"
    assert blocks["s11_max_db", "ff_hot_low"]["Verdict"] == "missed (schematic)"
    assert blocks["mu_min", "tt"]["Limit"] == "at least 1"
    assert blocks["mu_min", "ff_hot_low"]["Verdict"] == "missed (schematic)"
    sums = {row["Corner"]: row for row in keyed(found["Channel gain estimate"])}
    assert sums["tt"]["75 GHz (dB)"] == "27.00"
    assert sums["tt"]["82 GHz (dB)"] == "26.00"
    assert sums["tt"]["Lowest (dB)"] == "26.00 at 82 GHz"
    assert sums["tt"]["Ripple (dB)"] == "1.00"
    assert sums["tt"]["Verdict"] == "gain met, ripple met"
    assert sums["tt"]["Channel run"] == "no"
    assert sums["ff_hot_low"]["Lowest (dB)"] == "14.50 at 90 GHz"
    assert sums["ff_hot_low"]["Ripple (dB)"] == "5.50"
    assert sums["ff_hot_low"]["Verdict"] == "gain met, ripple missed"
    assert sums["ff_hot_low"]["Channel run"] == "yes (gain and ripple)"
    assert "asks for a channel run at ff_hot_low" in done.stdout


def test_channel_corners_written(case):
    print("corners that ask for a channel run, written for make")
    done = subprocess.run(["tclsh", str(SCRIPT), "-config", str(case / "config.toml"), "-runs", str(case / "spec"),
                           "-out", str(case / "crossings.rst"), "-wanted", str(case / "wanted.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (case / "wanted.txt").read_text().strip() == "ff_hot_low"


def swap_corners(case):
    path = case / "spec" / "values.csv"
    text = path.read_text().replace(",tt,", ",swap,").replace(",ff_hot_low,", ",tt,").replace(",swap,", ",ff_hot_low,")
    path.write_text(text)


def test_worst_in_either_order(case):
    print("worst corner of a lower and an upper limit, values in both orders")
    for expected in ("ff_hot_low", "tt"):
        done = run(case)
        assert done.returncode == 0, done.stderr
        worst = {row["Row"]: row for row in keyed(tables((case / "crossings.rst").read_text())["Worst corner of each row"])}
        assert worst["input_match"]["Worst"] == "-7.5" and worst["input_match"]["Corner"] == expected
        assert worst["lna_stability"]["Worst"] == "0.9" and worst["lna_stability"]["Corner"] == expected
        swap_corners(case)


def test_lowest_tone_in_either_order(case):
    print("lowest summed tone rising and falling")
    log = case / "spec" / "lna_ac" / "tt" / "run.log"
    for gains, lowest in (((10.0, 11.0, 12.0), "17.50 at 75 GHz"), ((12.0, 11.0, 10.0), "16.00 at 90 GHz")):
        log.write_text("".join(f"gain_{tone}_db = {gain}\n" for tone, gain in zip((75, 82, 90), gains)))
        done = run(case)
        assert done.returncode == 0, done.stderr
        sums = {row["Corner"]: row for row in keyed(tables((case / "crossings.rst").read_text())["Channel gain estimate"])}
        assert sums["tt"]["Lowest (dB)"] == lowest


def test_garbled_value_fails(case):
    print("a value that is not a number")
    path = case / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-13.4", "-13.4x"))
    done = run(case)
    assert done.returncode != 0 and "not a number" in done.stderr
    assert not (case / "crossings.rst").exists()


def test_garbled_header_fails(case):
    print("values table with another header")
    path = case / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where", "name,corner"))
    done = run(case)
    assert done.returncode != 0 and "header" in done.stderr


def test_missing_values_fail(case):
    print("no values table")
    (case / "spec" / "values.csv").unlink()
    done = run(case)
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_missing_mixer_gains_fail(case):
    print("mixer bench ran but left no gains")
    (case / "spec" / "mixer_if" / "tt" / "post.log").write_text("gain = oops\n")
    done = run(case)
    assert done.returncode != 0 and "no tone gain" in done.stderr


def test_missing_figure_fails_after_writing(case):
    print("a bench that ran without its figure")
    path = case / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("lna_stability,tt")) + "\n")
    done = run(case)
    assert done.returncode != 0 and "lna_stability has no figure at tt" in done.stderr
    blocks = {(row["Figure"], row["Corner"]): row for row in keyed(tables((case / "crossings.rst").read_text())["Block figures"])}
    assert blocks["mu_min", "tt"]["Verdict"] == "failed to run"


def test_garbled_limit_fails(case):
    print("a limit that is not a plain number")
    path = case / "config.toml"
    path.write_text(path.read_text().replace("max = -8", "max = -8 # dB"))
    done = run(case)
    assert done.returncode != 0 and "not a plain number" in done.stderr
