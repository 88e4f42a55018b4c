"""Tests of benches/noise_measure.py on synthetic .noise records with known answers.

An integrate-and-decide stage of integration time T weighs the output current density by
sinc^2(pi f T) (design review, R6). Known answers:
- white S: Integral_0^inf S sinc^2(pi f T) df = S / (2T);
- one pole S0 / (1 + (f/fp)^2), tau = 1/(2 pi fp): the variance of the mean over T of a
  process of autocorrelation (S0 fp pi/2) exp(-|t|/tau), that is
  S0 fp pi tau / T * (1 - (tau/T) (1 - exp(-T/tau)));
- two source resistors of R, white thermal noise: 8 k T_K R / (2T); 1 kOhm a leg at 85 C
  (358.15 K) with T = 60 ps gives 574 uV.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import script_checks
from script_checks import failed

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_measure.py"

TINT = 60e-12
G0 = 2.0e-3  # A/V
RT = 1.0e3  # ohm
S_WHITE = 4.0e-23  # A^2/Hz


def log_grid(f_lo, f_hi, per_decade):
    """A .noise dec sweep: per_decade points a decade from f_lo, up to f_hi."""
    count = int(math.floor(math.log10(f_hi / f_lo) * per_decade + 1e-9))
    grid = f_lo * 10 ** (np.arange(count + 1) / per_decade)
    return grid if grid[-1] >= f_hi * (1 - 1e-9) else np.append(grid, f_hi)


def write_case(folder, density, *, tint=TINT, g0=G0, rt=RT, rsrc=1.0e3, f_lo=1e3, f_hi=2e12,
               per_decade=20, log_lines=None, noise_text=None):
    """Write noise.dat (frequency, onoise_spectrum) and run.log as the noise deck would."""
    folder = Path(folder)
    f = log_grid(f_lo, f_hi, per_decade)
    onoise = np.sqrt(density(f)) * rt
    lines = [" frequency       onoise_spectrum"] + [f" {a:.8e}  {b:.8e} " for a, b in zip(f, onoise)]
    (folder / "noise.dat").write_text(noise_text if noise_text is not None else "\n".join(lines) + "\n")
    if log_lines is None:
        log_lines = [
            "noise_tint = 1e-9",  # an earlier value: the last one counts
            "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
            f"noise_g0            =  {g0:.6e}",
            f"noise_tint          =  {tint:.6e} targ=  {3e-9 + tint:.6e} trig=  3.000000e-09",
            f"noise_rt = {rt:g}",
            f"noise_rsrc = {rsrc:g}",
        ]
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")
    return f


def run(folder, *args, temp="85", env=None):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder)] + list(args)
    if temp is not None:
        command += ["--temp", temp]
    environment = env or {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(done):
    return script_checks.figures(done, must_pass=True)


def white(f):
    return np.full_like(f, S_WHITE)


def sigma2(values):
    return (values["noise_uv"] * 1e-6) ** 2


# --- known answers ---

def test_white_density(tmp_path):
    write_case(tmp_path, white)
    done = run(tmp_path)
    values = figures(done)
    assert sigma2(values) == pytest.approx(S_WHITE / (2 * TINT) / G0 ** 2, rel=0.01)
    assert "noise: estimate from .noise (ngspice has no periodic noise analysis" in done.stdout


def test_white_density_coarse_grid_at_least_stop(tmp_path):
    """5 points a decade, stopping at 20/T: the weight's lobes are not on the grid, and the
    tail bound is at its largest (about 1% of sigma^2)."""
    write_case(tmp_path, white, f_hi=20 / TINT, per_decade=5)
    values = figures(run(tmp_path))
    assert sigma2(values) == pytest.approx(S_WHITE / (2 * TINT) / G0 ** 2, rel=0.01)
    tail = S_WHITE / (math.pi ** 2 * TINT ** 2 * (20 / TINT))
    assert values["noise_tail_share"] == pytest.approx(tail / (G0 ** 2 * sigma2(values)), rel=0.01)
    assert 0.008 < values["noise_tail_share"] < 0.012


def one_pole_exact(s0, fp, tint):
    tau = 1 / (2 * math.pi * fp)
    return s0 * fp * math.pi * tau / tint * (1 - (tau / tint) * (1 - math.exp(-tint / tau)))


@pytest.mark.parametrize("fp", [2e9, 3e10])
def test_one_pole_density(tmp_path, fp):
    write_case(tmp_path, lambda f: 1e-22 / (1 + (f / fp) ** 2), f_hi=1e13)
    values = figures(run(tmp_path))
    assert sigma2(values) == pytest.approx(one_pole_exact(1e-22, fp, TINT) / G0 ** 2, rel=0.01)


def test_doubling_t_halves_sigma2(tmp_path):
    short, long = tmp_path / "short", tmp_path / "long"
    short.mkdir()
    long.mkdir()
    write_case(short, white, tint=TINT)
    write_case(long, white, tint=2 * TINT)
    ratio = sigma2(figures(run(long))) / sigma2(figures(run(short)))
    assert ratio == pytest.approx(0.5, rel=0.01)


def test_source_share(tmp_path):
    write_case(tmp_path, white, rsrc=1.0e3)
    values = figures(run(tmp_path, temp="85"))
    assert values["noise_source_uv"] == pytest.approx(574.15, abs=0.5)
    exact = math.sqrt(8 * 1.380649e-23 * 358.15 * 1e3 / (2 * TINT)) * 1e6
    assert values["noise_source_uv"] == pytest.approx(exact, rel=1e-4)


def test_source_share_from_signoff_temp(tmp_path):
    write_case(tmp_path, white, rsrc=1.0e3)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "-20"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    exact = math.sqrt(8 * 1.380649e-23 * 253.15 * 1e3 / (2 * TINT)) * 1e6
    assert figures(done)["noise_source_uv"] == pytest.approx(exact, rel=1e-4)


# --- missing or garbled input: non-zero exit, no figure ---

def test_garbled_noise_dat(tmp_path):
    f = write_case(tmp_path, white)
    text = (tmp_path / "noise.dat").read_text().replace(f"{f[7]:.8e}", "1.2345678e+O4", 1)
    write_case(tmp_path, white, noise_text=text)
    assert "not a number" in failed(run(tmp_path))


def test_nan_in_noise_dat(tmp_path):
    f = write_case(tmp_path, white)
    lines = (tmp_path / "noise.dat").read_text().split("\n")
    lines[5] = f" {f[4]:.8e}  nan"
    write_case(tmp_path, white, noise_text="\n".join(lines))
    assert "not a finite number" in failed(run(tmp_path))


def test_missing_column(tmp_path):
    f = write_case(tmp_path, white)
    text = " frequency       inoise_spectrum\n" + "".join(f" {a:.8e}  1.0e-9\n" for a in f)
    write_case(tmp_path, white, noise_text=text)
    assert "onoise_spectrum" in failed(run(tmp_path))


def test_frequency_not_rising(tmp_path):
    write_case(tmp_path, white)
    lines = (tmp_path / "noise.dat").read_text().split("\n")
    lines[10], lines[11] = lines[11], lines[10]
    write_case(tmp_path, white, noise_text="\n".join(lines))
    assert "does not rise" in failed(run(tmp_path))


def test_missing_noise_dat(tmp_path):
    write_case(tmp_path, white)
    (tmp_path / "noise.dat").unlink()
    assert "does not exist" in failed(run(tmp_path))


@pytest.mark.parametrize("name", ["noise_g0", "noise_tint", "noise_rt", "noise_rsrc"])
def test_missing_log_line(tmp_path, name):
    lines = [f"noise_g0 = {G0}", f"noise_tint = {TINT}", f"noise_rt = {RT}", "noise_rsrc = 1000"]
    write_case(tmp_path, white, log_lines=[line for line in lines if not line.startswith(name + " ")])
    assert f"no line '{name} = value'" in failed(run(tmp_path))


@pytest.mark.parametrize("bad", ["0", "-2e-3", "failed", "nan"])
def test_bad_log_value(tmp_path, bad):
    write_case(tmp_path, white, log_lines=[f"noise_g0 = {G0}", f"noise_g0 = {bad}", f"noise_tint = {TINT}",
                                           f"noise_rt = {RT}", "noise_rsrc = 1000"])
    failed(run(tmp_path))


def test_failed_measure_in_log(tmp_path):
    write_case(tmp_path, white, log_lines=[
        f"noise_g0 = {G0}", f"noise_tint = {TINT}", f"noise_rt = {RT}", "noise_rsrc = 1000",
        "Error: measure  noise_tint  trig(TRIG) : out of interval",
        " .meas tran noise_tint trig v(ck) val=0.9 rise=1 targ v(fn) val=1.2 fall=1 failed!"])
    assert "the measure noise_tint failed" in failed(run(tmp_path))


def test_stop_below_20_over_t(tmp_path):
    write_case(tmp_path, white, f_hi=15 / TINT)
    assert "below 20/T" in failed(run(tmp_path))


def test_missing_temperature(tmp_path):
    write_case(tmp_path, white)
    assert "SIGNOFF_TEMP is not set" in failed(run(tmp_path, temp=None))


def test_sweep_starts_too_high(tmp_path):
    write_case(tmp_path, white, f_lo=1e9)
    assert "start the .noise sweep lower" in failed(run(tmp_path))


def test_zero_density(tmp_path):
    write_case(tmp_path, lambda f: np.where(f > 1e6, S_WHITE, 0.0))
    assert "zero or negative onoise_spectrum" in failed(run(tmp_path))
