"""SAR flow figures."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "sar_flow.tcl"
CASE = ROOT / "tests" / "cases" / "sar_flow"

# Each report holds a different value in every slot, so a swapped corner, side or sign shows
KNOWN = ["route_violations = 3", "setup_slack_ns = -0.5864", "hold_slack_ns = 0.1239"]


@pytest.fixture
def reports(tmp_path):
    for name in ("route.json", "slow.rpt", "fast.rpt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def run(*arguments, env=None):
    return subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True, text=True, env=env)


def read(reports, route="route.json", slow="slow.rpt", fast="fast.rpt"):
    return run("-read", str(reports / route), str(reports / slow), str(reports / fast))


def edit(reports, name, old, new):
    path = reports / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer(reports):
    done = read(reports)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == KNOWN


def test_corners_swapped(reports):
    done = read(reports, slow="fast.rpt", fast="slow.rpt")
    assert done.returncode != 0 and "is not the slow corner's report" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name, message", [
    ("route.json", "no route metrics at"),
    ("slow.rpt", "no slow timing report at"),
    ("fast.rpt", "no fast timing report at"),
])
def test_missing_report(reports, name, message):
    (reports / name).unlink()
    done = read(reports)
    assert done.returncode != 0 and message in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name, old, new, message", [
    ("route.json", '"detailedroute__route__drc_errors": 3,', "", "no single detailed-route violation count"),
    ("route.json", '"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": "3",',
     "no single detailed-route violation count"),
    ("route.json", '"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": -3,',
     "no single detailed-route violation count"),
    ("route.json", '"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": 3.5,',
     "no single detailed-route violation count"),
    ("slow.rpt", "worst slack max -0.5864\n", "", "no single worst max slack"),
    ("slow.rpt", "worst slack max -0.5864", "worst slack max abc", "no single worst max slack"),
    ("slow.rpt", "worst slack max -0.5864", "worst slack max INF", "no single worst max slack"),
    ("slow.rpt", "worst slack max -0.5864", "worst slack max -0.5864 ns", "no single worst max slack"),
    ("fast.rpt", "worst slack min 0.1239\n", "", "no single worst min slack"),
    ("fast.rpt", "worst slack min 0.1239", "worst slack min nan", "no single worst min slack"),
    ("fast.rpt", "corner fast\n", "", "is not the fast corner's report"),
    ("slow.rpt", "corner slow", "corner typical", "is not the slow corner's report"),
], ids=["route count missing", "route count quoted", "route count negative", "route count fraction",
        "setup missing", "setup garbled", "setup infinite", "setup with unit", "hold missing", "hold garbled",
        "fast corner unnamed", "slow corner misnamed"])
def test_garbled_report(reports, name, old, new, message):
    edit(reports, name, old, new)
    done = read(reports)
    assert done.returncode != 0 and message in done.stderr
    assert done.stdout == ""


# A report with two values for one figure is refused whichever comes first, so no order can pass.
@pytest.mark.parametrize("name, line, other", [
    ("slow.rpt", "worst slack max -0.5864", "worst slack max 0.2000"),
    ("fast.rpt", "worst slack min 0.1239", "worst slack min -0.0500"),
    ("route.json", '"detailedroute__route__drc_errors": 3,', '"detailedroute__route__drc_errors": 0,'),
])
@pytest.mark.parametrize("order", ["first", "second"])
def test_two_values_refused(reports, name, line, other, order):
    pair = f"{other}\n{line}" if order == "first" else f"{line}\n{other}"
    edit(reports, name, line, pair)
    done = read(reports)
    assert done.returncode != 0 and "no single" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("arguments", [["-read"], ["-read", "a", "b"], ["-read", "a", "b", "c", "d"], ["extra"]])
def test_wrong_arguments(arguments):
    done = run(*arguments)
    assert done.returncode != 0 and "usage" in done.stderr
    assert done.stdout == ""


def test_no_flow_home():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = run(env=env)
    assert done.returncode != 0 and "FLOW_HOME is not set" in done.stderr
    assert done.stdout == ""
