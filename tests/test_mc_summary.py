"""Tests of benches/mc_summary.py on synthetic records laid out as `signoff sim --out DIR` leaves them.

A record is DIR/spec/BENCH/CORNER_sample_K/run.log with the deck's figure line among other
ngspice output. The values are known: a fixed zero-mean, unit-sigma pattern scaled and shifted,
so mean, sigma and worst are exact.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "mc_summary.py"
sys.path.insert(0, str(ROOT / "benches"))
from script_checks import failed  # noqa: E402

# zero mean, unit sample sigma (n - 1), one value of largest magnitude (-2.1 before scaling)
BASE = [-2.1, -1.0, -0.5, 0.0, 0.3, 0.6, 0.9, 1.8]
_M = sum(BASE) / len(BASE)
_S = math.sqrt(sum((b - _M) ** 2 for b in BASE) / (len(BASE) - 1))
PATTERN = [(b - _M) / _S for b in BASE]


def write(folder, bench, corner, values, name=None, text=None):
    """A run folder of `bench` with one sample run a value."""
    figure = name or {"offset": "offset_mv", "calgap": "cal_trip_signed_mv"}[bench]
    for k, value in enumerate(values, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        line = text if text is not None else f"{figure} = {value:.6g}"
        (run / "run.log").write_text(f"No. of Data Rows : 230\ncal_code = 31\n{line}\ncal_trip_mv = 1\n")
    return folder


def run(*args):
    command = [sys.executable, str(SCRIPT)] + [str(a) for a in args]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def rows(done):
    """{label: cells} of the printed table."""
    assert done.returncode == 0, done.stderr
    table = {}
    for line in done.stdout.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        table[cells[0]] = cells
    return table


def test_known_calgap_record(tmp_path):
    # mean -0.365, sigma 0.5: gap sigma sqrt(0.25 - 0.73^2/12) = 0.4534
    values = [-0.365 + 0.5 * p for p in PATTERN]
    folder = write(tmp_path / "calgap_slow_cold", "calgap", "slow_cold", values)
    cells = rows(run("--samples", 8, "--step", "slow_cold=0.73", folder))["slow_cold"]
    assert cells[1] == "calgap" and cells[2] == "8"
    assert float(cells[3]) == pytest.approx(-0.365, abs=1e-3)
    assert float(cells[4]) == pytest.approx(0.5, abs=1e-3)
    assert float(cells[5]) == pytest.approx(-0.365 + 0.5 * PATTERN[0], abs=1e-3)
    assert float(cells[5]) < 0  # the worst keeps its sign
    assert float(cells[6]) == pytest.approx(-1.865, abs=1e-3)
    assert float(cells[7]) == pytest.approx(1.135, abs=1e-3)
    assert float(cells[8].split()[0]) == pytest.approx(math.sqrt(0.25 - 0.73 ** 2 / 12), abs=1e-3)


def test_known_offset_record_and_worst_in_both_orders(tmp_path):
    values = [3.0 * p for p in PATTERN]
    a = write(tmp_path / "offset_tt", "offset", "tt", values)
    b = write(tmp_path / "x" / "offset_fast_hot", "offset", "fast_hot", [-v for v in reversed(values)])
    table = rows(run("--samples", 8, a, b))
    assert float(table["tt"][4]) == pytest.approx(3.0, abs=1e-3)
    assert float(table["tt"][5]) == pytest.approx(3.0 * PATTERN[0], abs=1e-3)
    assert float(table["fast_hot"][5]) == pytest.approx(-3.0 * PATTERN[0], abs=1e-3)
    assert table["tt"][8] == ""  # no gap for the offset bench


def test_gap_under_the_quantisation(tmp_path):
    values = [-0.6 + 0.1 * p for p in PATTERN]
    folder = write(tmp_path / "calgap_fast_hot", "calgap", "fast_hot", values)
    assert rows(run("--samples", 8, "--step", "fast_hot=1.2", folder))["fast_hot"][8].startswith("under")


def test_label_with_a_crossing(tmp_path):
    folder = write(tmp_path / "calgap_slow_cold_vcm1.1", "calgap", "slow_cold", [0.2 * p for p in PATTERN])
    assert "slow_cold_vcm1.1" in rows(run("--samples", 8, "--step", "slow_cold_vcm1.1=1.12", folder))


def test_missing_sample(tmp_path):
    folder = write(tmp_path / "offset_tt", "offset", "tt", PATTERN)
    failed(run("--samples", 9, folder))


def test_missing_figure_line(tmp_path):
    folder = write(tmp_path / "calgap_tt", "calgap", "tt", PATTERN,
                   text="calgap: trip point outside +-40 mV (OUT 0 V at -40 mV, 0 V at +40 mV): no value")
    failed(run("--samples", 8, "--step", "tt=0.96", folder))


def test_garbled_value(tmp_path):
    folder = write(tmp_path / "offset_tt", "offset", "tt", PATTERN, text="offset_mv = 1.2.3")
    failed(run("--samples", 8, folder))


def test_nan_value(tmp_path):
    folder = write(tmp_path / "offset_tt", "offset", "tt", PATTERN, text="offset_mv = nan")
    failed(run("--samples", 8, folder))


def test_missing_folder(tmp_path):
    failed(run("--samples", 8, tmp_path / "offset_tt"))


def test_calgap_without_step(tmp_path):
    folder = write(tmp_path / "calgap_tt", "calgap", "tt", PATTERN)
    failed(run("--samples", 8, "--step", "slow_cold=0.73", folder))


def test_folder_not_named_for_its_bench(tmp_path):
    folder = write(tmp_path / "offset_tt", "calgap", "tt", PATTERN)
    failed(run("--samples", 8, "--step", "tt=0.96", folder))
