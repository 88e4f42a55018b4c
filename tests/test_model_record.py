"""Tests of benches/model_record.py on synthetic records laid out as ristrim_model_record.vvp prints them.

Known answers: residuals whose mean, sigma, 99.9th percentile (nearest rank) and worst are
exact; the worst picked from unequal values in both orders; missing, cut-short and garbled
records, which must fail.
"""

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model_record.py"
sys.path.insert(0, str(ROOT / "benches"))
from script_checks import failed  # noqa: E402

HEADER = ("record {label} runs {n} first_seed 100000 offset_mean_mv 0.3720 offset_sigma_mv 2.5110 "
          "gap_mean_mv 0.0310 gap_sigma_mv 0.1170 noise_uv 178.00 delay_ns 0.976 "
          "w_mv 0.9270 1.8540 3.7080 7.4160 14.8320 29.6640")


def run_line(k, residual, code=30, code0=30, excess=0.0, residual0=None, excess0=0.0):
    r0 = residual if residual0 is None else residual0
    return (f"run {k} seed {1000 + k} offset_mv 1.2000 gap_mv -0.0500 code0 {code0} code {code} "
            f"residual0_mv {r0:.4f} residual_mv {residual:.4f} excess0_mv {excess0:.4f} "
            f"excess_mv {excess:.4f} cycles 107")


def write(folder, name, lines, label="tt", n=None, close=True):
    n = len(lines) if n is None else n
    text = [HEADER.format(label=label, n=n)] + lines
    if close:
        text.append(f"record_runs = {n}")
    path = folder / name
    path.write_text("\n".join(text) + "\n")
    return path


def run(*args):
    command = [sys.executable, str(SCRIPT)] + [str(a) for a in args]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def row(done, label):
    assert done.returncode == 0, done.stderr
    for line in done.stdout.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0] == label:
            return cells
    raise AssertionError(f"no row {label} in {done.stdout}")


def test_known_answer(tmp_path):
    # 1997 runs at -0.5 mV, then -1.0, -1.2 and +2.5 mV: the 1998th smallest magnitude is 1.0
    residuals = [-0.5] * 1997 + [-1.0, -1.2, 2.5]
    lines = [run_line(k + 1, r) for k, r in enumerate(residuals)]
    # three codes differ, with excesses of 0.04, 0.06 and 0.25 mV: the 1998th smallest is 0.04
    lines[10] = run_line(11, -0.5, code=29, code0=30, excess=0.04, residual0=-0.4)
    lines[11] = run_line(12, -0.5, code=31, code0=30, excess=0.25, residual0=-0.6)
    lines[12] = run_line(13, -0.5, code=31, code0=30, excess=0.06, residual0=-0.6)
    lines[13] = lines[13].replace("cycles 107", "cycles 115")
    done = run(write(tmp_path, "tt.txt", lines))
    cells = row(done, "tt")
    n = len(residuals)
    mean = sum(residuals) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in residuals) / (n - 1))
    assert cells[1] == "2000" and cells[2] == "178" and cells[3] == "0.927"
    assert float(cells[4]) == round(mean, 3)
    assert float(cells[5]) == round(sigma, 3)
    assert float(cells[6]) == 1.0            # 99.9 % of |residual|, nearest rank
    assert float(cells[7]) == 2.5            # worst, signed
    assert cells[8] == "0.05 %"              # one run in 2000 above 2 mV
    assert cells[9] == "0.15 %"              # three codes differ
    assert float(cells[10]) == 0.04          # the 1998th smallest excess
    assert float(cells[11]) == 0.25
    assert float(cells[12]) == 1.0
    assert cells[13] == "115"
    assert "tt: vote errors' part of the residual, 99.9 % of runs, 0.040 mV: within the budget of 0.1 mV" in done.stdout


def test_over_budget(tmp_path):
    lines = [run_line(k + 1, -0.5, code=29, code0=30, excess=0.3) for k in range(10)]
    done = run(write(tmp_path, "fh.txt", lines, label="fast_hot"))
    assert "fast_hot: vote errors' part of the residual, 99.9 % of runs, 0.300 mV: over the budget" in done.stdout


def test_worst_in_both_orders(tmp_path):
    for values, expect in (([1.5, -2.5], -2.5), ([-2.5, 1.5], -2.5),
                           ([2.5, -1.5], 2.5), ([-1.5, 2.5], 2.5)):
        folder = tmp_path / f"{values[0]}_{values[1]}"
        folder.mkdir()
        done = run(write(folder, "r.txt", [run_line(k + 1, v) for k, v in enumerate(values)]))
        assert float(row(done, "tt")[7]) == expect


def test_corners_in_their_rows(tmp_path):
    a = write(tmp_path, "a.txt", [run_line(1, -0.2), run_line(2, -0.4)], label="slow_cold")
    b = write(tmp_path, "b.txt", [run_line(1, -1.2), run_line(2, -0.8)], label="fast_hot")
    done = run(a, b)
    assert float(row(done, "slow_cold")[7]) == -0.4
    assert float(row(done, "fast_hot")[7]) == -1.2


def test_missing_file(tmp_path):
    failed(run(tmp_path / "none.txt"))


def test_cut_short(tmp_path):
    lines = [run_line(k + 1, -0.5) for k in range(5)]
    failed(run(write(tmp_path, "a.txt", lines, close=False)))
    failed(run(write(tmp_path, "b.txt", lines[:4], n=5)))


def test_garbled_value(tmp_path):
    lines = [run_line(k + 1, -0.5) for k in range(3)]
    lines[1] = lines[1].replace("residual_mv -0.5000", "residual_mv nan")
    failed(run(write(tmp_path, "a.txt", lines)))
    lines[1] = run_line(2, -0.5).replace(" cycles 107", "")
    failed(run(write(tmp_path, "b.txt", lines)))


def test_runs_out_of_order(tmp_path):
    lines = [run_line(1, -0.5), run_line(3, -0.5), run_line(2, -0.5)]
    failed(run(write(tmp_path, "a.txt", lines)))


def test_noiseless_beyond_the_interval(tmp_path):
    lines = [run_line(1, -0.5), run_line(2, -0.5, excess0=0.2)]
    failed(run(write(tmp_path, "a.txt", lines)))
