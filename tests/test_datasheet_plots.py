"""Tests of the readers of doc/datasheet_plots.py on logs laid out as the benches leave them."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_plots as dp  # noqa: E402
from measure_io import MeasureError  # noqa: E402


def test_trips_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\ntrip_mv_code_32 = 0.0289917\ntrim_step_mv = 0.92\n"
                   "trip_mv_code_0 = -29.5029\n  alter x\ntrip_mv_code_63 = 28.569\n")
    assert dp.read_trips(log) == {0: -29.5029, 32: 0.0289917, 63: 28.569}


def test_trips_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        dp.read_trips(tmp_path / "none.log")
    log = tmp_path / "run.log"
    log.write_text("trip_mv_code_0 = -29.5\ntrip_mv_code_63 = nan\n")
    with pytest.raises(MeasureError):
        dp.read_trips(log)
    log.write_text("trip_mv_code_0 = -29.5\n")
    with pytest.raises(MeasureError):
        dp.read_trips(log)


def test_overdrive_known_answer_sorted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("overdrive: od_mv = 100 rise_ns = 0.936 fall_ns = 0.905\n"
                   "overdrive: od_mv = 3E-06 rise_ns = 1.86\n"
                   "overdrive: od_mv = 1 rise_ns = 1.364 fall_ns = 1.367\n")
    rows = dp.read_overdrive(log)
    assert rows == [(3e-6, 1.86, None), (1.0, 1.364, 1.367), (100.0, 0.936, 0.905)]


def test_overdrive_missing_garbled_or_negative(tmp_path):
    with pytest.raises(MeasureError):
        dp.read_overdrive(tmp_path / "none.log")
    log = tmp_path / "run.log"
    log.write_text("no figures\n")
    with pytest.raises(MeasureError):
        dp.read_overdrive(log)
    log.write_text("overdrive: od_mv = 1 rise_ns = 1.3x\n")
    with pytest.raises(MeasureError):
        dp.read_overdrive(log)
    log.write_text("overdrive: od_mv = 1 rise_ns = -1.3\n")
    with pytest.raises(MeasureError):
        dp.read_overdrive(log)


def test_residuals(tmp_path):
    f = tmp_path / "tt.txt"
    head = ("record tt runs 2 first_seed 1 offset_mean_mv 0 offset_sigma_mv 1 gap_mean_mv 0 "
            "gap_sigma_mv 0.1 noise_uv 178 delay_ns 1 w_mv 1 2 4 8 16 32\n")
    run = ("run {k} seed 5 offset_mv 1 gap_mv 0 code0 31 code 31 residual0_mv {r} residual_mv {r} "
           "excess0_mv 0 excess_mv 0 cycles 107\n")
    f.write_text(head + run.format(k=1, r=-0.25) + run.format(k=2, r=-0.75) + "record_runs = 2\n")
    assert dp.read_residuals(f) == [-0.25, -0.75]
    f.write_text(head + run.format(k=1, r="abc") + run.format(k=2, r=-0.75) + "record_runs = 2\n")
    with pytest.raises(MeasureError):
        dp.read_residuals(f)
    with pytest.raises(MeasureError):
        dp.read_residuals(tmp_path / "none.txt")
