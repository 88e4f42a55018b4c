"""Known answers of the real-number model (model/ristrim_model.sv) through its runner.

Noiseless, weights w_i = 2^i mV: trip(c) = offset + (c - 32) mV, and the calibration decides 1
while -gap - trip(c) > 0. The search ends on the largest code whose calibration trip point lies
below zero (architecture, Trim array: Residual).
- offset +5, gap 0: trip(c) = c - 27; trip(27) = 0 is not below zero, so code 26, trip -1 mV.
  By steps: 32 (+5, clear), 16 (-11, keep), 24 (-3, keep), 28 (+1, clear), 26 (-1, keep),
  27 (0, clear).
- offset -5.3, gap 0: trip(c) = c - 37.3: code 37, trip -0.3 mV.
- offset +5.5, gap +2: calibration trip c - 24.5: code 24, signal trip 24 - 26.5 = -2.5 mV.
- offset +40 and -40: the range's ends, codes 0 and 63.
"""

import subprocess
from pathlib import Path

import pytest

from script_checks import figures

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "model" / "ristrim_model_cal.vvp"
BINARY = ["+w0_mv=1", "+w1_mv=2", "+w2_mv=4", "+w3_mv=8", "+w4_mv=16", "+w5_mv=32"]


@pytest.fixture(scope="module")
def runner():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return VVP


def calibrate(vvp, *args):
    done = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True, cwd=ROOT)
    return figures(done, must_pass=True)


@pytest.mark.parametrize("offset, gap, code, residual", [
    (5.0, 0.0, 26, -1.0),
    (-5.3, 0.0, 37, -0.3),
    (5.5, 2.0, 24, -2.5),
    (40.0, 0.0, 0, 8.0),
    (-40.0, 0.0, 63, -9.0),
])
def test_noiseless_search(runner, offset, gap, code, residual):
    out = calibrate(runner, f"+offset_mv={offset}", f"+gap_mv={gap}", "+noise_uv=0", *BINARY)
    assert out["model_code"] == code
    assert out["model_residual_mv"] == pytest.approx(residual, abs=1e-6)
    assert out["model_cycles"] == 113


def test_same_seed_same_run(runner):
    args = ["+offset_mv=-12", "+noise_uv=600", "+seed=5"]
    assert calibrate(runner, *args) == calibrate(runner, *args)
