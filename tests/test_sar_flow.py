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
RECORD = [
    "corner t_code_ns L_early_ns L_late_ns t_in_ns cmp_pins",
    "slow 0.6912 0.3301 0.3650 0.4412 7",
    "typical 0.4503 0.2105 0.2327 0.2810 8",
    "fast 0.3004 0.1402 0.1551 0.1899 6",
]


@pytest.fixture
def reports(tmp_path):
    for name in ("route.json", "slow.rpt", "typical.rpt", "fast.rpt"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def run(*arguments, env=None):
    return subprocess.run(["tclsh", str(SCRIPT), *arguments], capture_output=True, text=True, env=env)


def read(reports, route="route.json", slow="slow.rpt", fast="fast.rpt"):
    return run("-read", str(reports / route), str(reports / slow), str(reports / fast))


def record(reports, slow="slow.rpt", typical="typical.rpt", fast="fast.rpt"):
    return run("-record", str(reports / slow), str(reports / typical), str(reports / fast))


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


def test_record_known_answer(reports):
    done = record(reports)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == RECORD


@pytest.mark.parametrize("slow, typical, fast, message", [
    ("typical.rpt", "slow.rpt", "fast.rpt", "is not the slow corner's report"),
    ("slow.rpt", "fast.rpt", "typical.rpt", "is not the typical corner's report"),
    ("slow.rpt", "typical.rpt", "slow.rpt", "is not the fast corner's report"),
], ids=["slow and typical swapped", "typical and fast swapped", "slow given as fast"])
def test_record_corners_swapped(reports, slow, typical, fast, message):
    done = record(reports, slow, typical, fast)
    assert done.returncode != 0 and message in done.stderr
    assert done.stdout == ""


def test_record_missing_report(reports):
    (reports / "typical.rpt").unlink()
    done = record(reports)
    assert done.returncode != 0 and "no typical timing report at" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name, old, new, message", [
    ("slow.rpt", "code delay late 0.6912\n", "", "no single code delay late"),
    ("typical.rpt", "clock latency early 0.2105", "clock latency early 0.2105 ns", "no single clock latency early"),
    ("fast.rpt", "clock latency late 0.1551", "clock latency late nan", "no single clock latency late"),
    ("slow.rpt", "cmp path late 0.4412", "cmp path late 0.4412\ncmp path late 0.3000", "no single cmp path late"),
    ("typical.rpt", "cmp pins 8", "cmp pins 7.5", "no single cmp pins"),
    ("fast.rpt", "cmp pins 6\n", "", "no single cmp pins"),
], ids=["code delay missing", "latency with unit", "latency garbled", "cmp path twice", "pins fraction",
        "pins missing"])
def test_record_garbled(reports, name, old, new, message):
    edit(reports, name, old, new)
    done = record(reports)
    assert done.returncode != 0 and message in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("arguments", [["-read"], ["-read", "a", "b"], ["-read", "a", "b", "c", "d"], ["extra"],
                                       ["-record", "a", "b"], ["-record", "a", "b", "c", "d"]])
def test_wrong_arguments(arguments):
    done = run(*arguments)
    assert done.returncode != 0 and "usage" in done.stderr
    assert done.stdout == ""


def test_no_flow_home():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = run(env=env)
    assert done.returncode != 0 and "FLOW_HOME is not set" in done.stderr
    assert done.stdout == ""
