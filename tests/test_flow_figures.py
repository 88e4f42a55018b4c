"""Tests of flow/flow_figures.py on short reports written as the stock OpenROAD flow writes them.

tests/cases/flow/ holds one recorded-style set: two violations left by the detailed router (its
log ends on the same count), one DRC violation, and the worst slack of each path group at the
slow and fast corners (setup -0.37 ns at slow, hold 0.12 ns at fast). The other cases are
copies of that set with one report changed.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASE = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tests"))
from script_checks import failed, figures  # noqa: E402

TABLE = """corner {corner} path_delay {delay}
Group                                  Slack
--------------------------------------------
asynchronous                            {a}
gated clock                             5.00
CLK                                     {clk}

"""


def run(folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--reports", str(folder / "reports"),
         "--logs", str(folder / "logs")],
        capture_output=True, text=True, check=False)


@pytest.fixture
def case(tmp_path):
    """A copy of the recorded set, to change one report in."""
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def write_corners(folder, blocks, finish_setup):
    """A corner table from (corner, delay, asynchronous, CLK) blocks in the given order."""
    text = "".join(TABLE.format(corner=c, delay=d, a=a, clk=k) for c, d, a, k in blocks)
    (folder / "reports" / "6_corner_slack.rpt").write_text(text)
    (folder / "reports" / "6_finish.rpt").write_text(
        f"finish report_worst_slack\n-----\nworst slack max {finish_setup:.2f}\n")


def test_recorded_set():
    got = figures(run(CASE), must_pass=True)
    assert got["route_violations"] == 3
    assert got["route_drt_violations"] == 2
    assert got["route_drc_violations"] == 1
    assert got["setup_slack_ns"] == pytest.approx(-0.37, abs=1e-9)
    assert got["hold_slack_ns"] == pytest.approx(0.12, abs=1e-9)
    assert got["setup_slack_slow_ns"] == pytest.approx(-0.37, abs=1e-9)
    assert got["setup_slack_fast_ns"] == pytest.approx(0.82, abs=1e-9)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.60, abs=1e-9)
    assert got["hold_slack_fast_ns"] == pytest.approx(0.12, abs=1e-9)


def test_clean_route(case):
    (case / "reports" / "5_route_drc.rpt").write_text("")
    (case / "logs" / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n")
    (case / "reports" / "6_drc_count.rpt").write_text("0\n")
    assert figures(run(case), must_pass=True)["route_violations"] == 0


@pytest.mark.parametrize("order", ["slow_first", "fast_first"])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_of_two_unequal_corners(case, order, worse):
    # the worse corner: setup -0.40 (CLK) and hold 0.05 (asynchronous); the other 0.30 and 0.20
    other = "fast" if worse == "slow" else "slow"
    blocks = [(worse, "max", "1.10", "-0.40"), (worse, "min", "0.05", "0.70"),
              (other, "max", "1.20", "0.30"), (other, "min", "0.20", "0.25")]
    if (order == "slow_first") != (worse == "slow"):
        blocks = blocks[2:] + blocks[:2]
    write_corners(case, blocks, -0.40)
    got = figures(run(case), must_pass=True)
    assert got["setup_slack_ns"] == pytest.approx(-0.40, abs=1e-9)
    assert got["hold_slack_ns"] == pytest.approx(0.05, abs=1e-9)
    assert got[f"setup_slack_{worse}_ns"] == pytest.approx(-0.40, abs=1e-9)
    assert got[f"setup_slack_{other}_ns"] == pytest.approx(0.30, abs=1e-9)
    assert got[f"hold_slack_{other}_ns"] == pytest.approx(0.20, abs=1e-9)


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "logs/5_2_route.log",
                                  "reports/6_drc_count.rpt", "reports/6_corner_slack.rpt",
                                  "reports/6_finish.rpt"])
def test_missing_report(case, name):
    (case / name).unlink()
    assert name.split("/")[1] in failed(run(case))


def test_missing_corner(case):
    write_corners(case, [("slow", "max", "1.10", "-0.40"), ("slow", "min", "0.05", "0.70"),
                         ("fast", "max", "1.20", "0.30")], -0.40)
    assert "no min slack at corner fast" in failed(run(case))


@pytest.mark.parametrize("text, reason", [
    ("CLK                                    -0.37\n", "before any corner"),
    ("corner slow path_delay max\nCLK                                    n/a\n", "not a number"),
    ("corner slow path_delay max\nCLK                                    nan\n", "not a number"),
    ("corner slow path_delay max\nCLK                                    INF\n", "not a number"),
    ("corner slow path_delay max\n-0.37\n", "unparsed"),
])
def test_garbled_corner_table(case, text, reason):
    (case / "reports" / "6_corner_slack.rpt").write_text(text)
    assert reason in failed(run(case))


def test_garbled_route_report(case):
    with (case / "reports" / "5_route_drc.rpt").open("a") as report:
        report.write("Segmentation fault (core dumped)\n")
    assert "unparsed" in failed(run(case))


def test_route_log_disagrees(case):
    (case / "logs" / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 5.\n")
    assert "ends on 5" in failed(run(case))


def test_route_log_without_count(case):
    (case / "logs" / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    assert "Number of violations" in failed(run(case))


@pytest.mark.parametrize("text", ["", "one\n", "1\n2\n", "-1\n", "1.5\n"])
def test_garbled_drc_count(case, text):
    (case / "reports" / "6_drc_count.rpt").write_text(text)
    failed(run(case))


def test_final_report_disagrees(case):
    # the corner table says -0.37 ns; a final report of -0.73 (digits swapped) must not pass
    (case / "reports" / "6_finish.rpt").write_text("worst slack max -0.73\n")
    assert "differs" in failed(run(case))
