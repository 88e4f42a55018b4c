"""Tests of benches/trim_crossings.py on synthetic runs laid out as `signoff sim --out DIR` leaves them.

A crossing's run is DIR/spec/trim/WHERE/run.log, DIR named C_vddV_tempT_vcmX and WHERE as signoff
names it (C_temp_T.0_vcm_X_vdd_V_vddd_V), with the bench's lines among other ngspice output.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "trim_crossings.py"
sys.path.insert(0, str(ROOT / "benches"))
from script_checks import failed  # noqa: E402

# average, 15->16, 31->32, 47->48 (mV)
STEPS = [0.902043, 0.915766, 0.911467, 0.915552]
NOISE = "No. of Data Rows : 230\ntrim1                              6.13458e-09\ntrip_mv_code_32 = -0.00177002\n"
MISS = "trim: code 63 fine 16: no trip point within its window and 8 widenings"


def where(corner, vdd, temp, vcm):
    return f"{corner}_temp_{float(temp)}_vcm_{vcm}_vdd_{vdd}_vddd_{vdd}"


def write(root, corner, vdd, temp, vcm, steps=STEPS, ratio="0.498186", decisions="150", extra="",
          run=None, log=True):
    """The --out folder of one crossing's trim run."""
    folder = root / f"{corner}_vdd{vdd}_temp{temp}_vcm{vcm}"
    place = folder / "spec" / "trim" / (run or where(corner, vdd, temp, vcm))
    place.mkdir(parents=True)
    if log:
        lines = [NOISE, f"trim_decisions = {decisions}" if decisions is not None else ""]
        lines += [f"trim_step_mv = {s}" for s in steps]
        lines += ["fine_step_mv = 0.449385", f"fine_ratio = {ratio}" if ratio is not None else "", extra]
        (place / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def run(*args):
    command = [sys.executable, str(SCRIPT)] + [str(a) for a in args]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def table(done):
    """({label: cells}, last line) of the printed table."""
    rows = {}
    for line in done.stdout.splitlines()[2:]:
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            rows[cells[0]] = cells
    return rows, done.stdout.splitlines()[-1]


def test_known_crossing(tmp_path):
    folder = write(tmp_path, "tt", 1.62, -20, 1.1, steps=[0.95, 1.31, 0.62, 1.02], ratio="0.4971",
                   decisions=152)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    rows, last = table(done)
    cells = rows["tt, 1.62 V, -20 C, vcm 1.1 V"]
    assert float(cells[1]) == pytest.approx(0.62, abs=1e-3)
    assert float(cells[2]) == pytest.approx(1.31, abs=1e-3)
    assert float(cells[3]) == pytest.approx(0.4971, abs=1e-3)
    assert cells[4] == "152" and cells[5] == "within"
    assert "least step 0.620 mV at tt, 1.62 V, -20 C, vcm 1.1 V" in last
    assert "greatest 1.310 mV at tt, 1.62 V, -20 C, vcm 1.1 V" in last
    assert last.endswith("0 outside 0.6-1.4 mV")


@pytest.mark.parametrize("turn", range(5))
@pytest.mark.parametrize("backwards", [False, True])
def test_worst_crossings_wherever_they_sit(tmp_path, turn, backwards):
    # the least step's crossing has not the least greatest step, nor the greatest step's the
    # greatest least step
    folders = [write(tmp_path, "slow_cold", 1.62, -20, 0.9, steps=[0.58, 0.65, 0.63, 0.66]),
               write(tmp_path, "slow_cold", 1.98, -20, 1.1, steps=[0.61, 0.62, 0.61, 0.62]),
               write(tmp_path, "tt", 1.98, 85, 0.9, steps=[0.97, 0.99, 0.98, 0.98]),
               write(tmp_path, "fast_hot", 1.62, 85, 1.1, steps=[1.33, 1.29, 1.45, 1.30]),
               write(tmp_path, "fast_hot", 1.62, -20, 1.1, steps=[1.35, 1.38, 1.36, 1.37])]
    folders = folders[turn:] + folders[:turn]
    done = run(*(folders[::-1] if backwards else folders))
    assert done.returncode == 0, done.stderr
    rows, last = table(done)
    assert len(rows) == 5
    assert rows["slow_cold, 1.62 V, -20 C, vcm 0.9 V"][1:3] == ["0.580", "0.660"]
    assert rows["fast_hot, 1.62 V, 85 C, vcm 1.1 V"][1:3] == ["1.290", "1.450"]
    assert rows["slow_cold, 1.62 V, -20 C, vcm 0.9 V"][5] == "outside"
    assert rows["fast_hot, 1.62 V, 85 C, vcm 1.1 V"][5] == "outside"
    assert rows["slow_cold, 1.98 V, -20 C, vcm 1.1 V"][5] == "within"
    assert rows["tt, 1.98 V, 85 C, vcm 0.9 V"][5] == "within"
    assert "least step 0.580 mV at slow_cold, 1.62 V, -20 C, vcm 0.9 V" in last
    assert "greatest 1.450 mV at fast_hot, 1.62 V, 85 C, vcm 1.1 V" in last
    assert last.endswith("2 outside 0.6-1.4 mV")


@pytest.mark.parametrize("steps", [[0.7, 1.2, 0.9, 0.8], [1.2, 0.7, 0.8, 0.9]])
def test_least_and_greatest_in_either_order(tmp_path, steps):
    rows, _ = table(run(write(tmp_path, "tt", 1.98, -20, 1.1, steps=steps)))
    assert rows["tt, 1.98 V, -20 C, vcm 1.1 V"][1:3] == ["0.700", "1.200"]


def test_search_failed_is_a_listed_miss(tmp_path):
    good = write(tmp_path, "tt", 1.62, 85, 0.9)
    miss = write(tmp_path, "fast_hot", 1.98, -20, 0.9, steps=[], ratio=None, decisions=None,
                 extra=f"{MISS}\ntrim: no trim_step_mv, fine_step_mv or fine_ratio")
    done = run(miss, good)
    assert done.returncode == 1
    rows, last = table(done)
    cells = rows["fast_hot, 1.98 V, -20 C, vcm 0.9 V"]
    assert cells[1] == "none" and cells[2] == "none"
    assert cells[5].startswith("miss: " + MISS)
    assert float(rows["tt, 1.62 V, 85 C, vcm 0.9 V"][1]) == pytest.approx(STEPS[0], abs=1e-3)
    assert "1 outside 0.6-1.4 mV" in last and "(1 without a step)" in last
    assert "fast_hot, 1.98 V, -20 C, vcm 0.9 V" in done.stderr


def test_miss_keeps_its_decisions(tmp_path):
    miss = write(tmp_path, "slow_cold", 1.62, 85, 1.1, steps=[], ratio=None, decisions=37,
                 extra="trim: the transient ended before decision 37")
    done = run(miss)
    assert done.returncode == 1
    rows, last = table(done)
    assert rows["slow_cold, 1.62 V, 85 C, vcm 1.1 V"][4] == "37"
    assert "no trim step at any crossing" in last


def test_missing_folder(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9), tmp_path / "tt_vdd1.98_temp-20_vcm0.9"))


def test_missing_run_log(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, log=False)))


def test_missing_run_folder(tmp_path):
    # a run at another crossing under this crossing's name
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, run=where("tt", 1.62, -20, 1.1))))


def test_two_run_folders_for_one_crossing(tmp_path):
    folder = write(tmp_path, "tt", 1.62, -20, 0.9)
    other = folder / "spec" / "trim" / "tt_temp_-20_vcm_0.9_vdd_1.62_vddd_1.62"
    other.mkdir()
    (other / "run.log").write_text((folder / "spec" / "trim" / where("tt", 1.62, -20, 0.9) / "run.log").read_text())
    assert "2 run folders" in failed(run(folder))


def test_folder_not_named_for_a_crossing(tmp_path):
    folder = write(tmp_path, "tt", 1.62, -20, 0.9)
    failed(run(folder.rename(tmp_path / "trim_tt")))


def test_garbled_step(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, steps=[0.9, "0.9.1", 0.9, 0.9])))


def test_nan_step(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, steps=[0.9, 0.9, "nan", 0.9])))


def test_garbled_ratio(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, ratio="0.49x")))


@pytest.mark.parametrize("steps", [STEPS[:3], [], STEPS + [0.91]])
def test_count_of_steps_other_than_four(tmp_path, steps):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, steps=steps)))


def test_missing_fine_ratio(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, ratio=None)))


def test_decisions_not_a_count(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, decisions="150.5")))


def test_missing_decisions(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, decisions=None)))


def test_miss_line_beside_steps(tmp_path):
    failed(run(write(tmp_path, "tt", 1.62, -20, 0.9, extra=MISS)))


def test_one_good_and_one_broken_prints_nothing(tmp_path):
    good = write(tmp_path, "tt", 1.62, -20, 0.9)
    broken = write(tmp_path, "tt", 1.98, -20, 0.9, steps=STEPS[:2])
    failed(run(good, broken))
