"""Tests of benches/balance_measure.py on synthetic records of the balance bench.

The bench's frame: a first decision at the rising CLK edge at 2.5 ns (at the trip point), then
81 decisions from the edge at 7.5 ns, the input ramped by 5 uV a decision from 200 uV below the
trip point to 200 uV above it; the clock reaches the channel's CLK pin 0.1 ns after the source.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from script_checks import failed, figures
from test_channel_measure import clean_env, logic_pwl, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "balance_measure.py"
PERIOD = 5e-9
PIN = 0.1e-9  # clock buffer
DECISIONS = 81
TRIP = 37e-6


def edge(n):
    """Rising CLK edge n at the pin (n = 0 the search's decision, 1 the ramp's first)."""
    return 2.5e-9 + PIN + n * PERIOD


def balance_record(folder, *, vdd=1.8, turn_uv=37.0, pulses=None, undecided=None, drop=None,
                   decisions=DECISIONS, seed=3):
    """Write balance.dat; decisions are 1 where the input exceeds the trip point by turn_uv.

    pulses {k: (on, off)}: ramp decision k's OUT leaves its held level and returns (k counts
    from 0, the ramp's first decision); undecided {k}: OUTP and OUTN rise only after the
    falling edge. Returns the ramp's inputs in V.
    """
    pulses, undecided = pulses or {}, set(undecided or ())
    cycles = decisions + 2
    clock = [(edge(n), 1) for n in range(cycles)] + [(edge(n) + PERIOD / 2, 0) for n in range(cycles)]
    vin = (np.array([0.0, 5.5e-9, 6e-9, 7.5e-9, 7.5e-9 + (decisions - 1) * PERIOD]),
           TRIP + np.array([0.0, 0.0, -200e-6, -200e-6, -200e-6 + 5e-6 * (decisions - 1)]))
    inputs = np.interp([edge(k + 1) for k in range(decisions)], *vin)
    ones = [int(value > TRIP + turn_uv * 1e-6) for value in inputs]
    out, outp, outn = [(edge(0) + 1e-9, 1)], [(edge(0) + 0.9e-9, 1), (edge(0) + 2.65e-9, 0)], []
    for k, one in enumerate(ones):
        at = edge(k + 1)
        held = ones[k - 1] if k else 1
        fall = at + PERIOD / 2
        if k in pulses:
            on, off = pulses[k]
            assert one == held
            out += [(at + on, 1 - held), (at + off, held)]
            wrong, right = (outp, outn) if held == 0 else (outn, outp)
            wrong += [(at + on - 0.1e-9, 1), (at + off - 0.05e-9, 0)]
            right += [(at + off - 0.05e-9, 1), (fall + 0.15e-9, 0)]
            continue
        out.append((at + 1e-9, one))
        start = fall + 0.3e-9 if k in undecided else at + 0.9e-9
        (outp if one else outn).extend([(start, 1), (max(fall, start) + 0.15e-9, 0)])
    signals = {
        "v(clk)": logic_pwl(0, clock, vdd),
        "v(out)": logic_pwl(0, out, vdd),
        "v(vin)": vin,
        "v(xdut.outp)": logic_pwl(0, outp, vdd),
        "v(xdut.outn)": logic_pwl(0, outn, vdd),
    }
    if drop:
        del signals[drop]
    write_wrdata(Path(folder) / "balance.dat", signals, 7.5e-9 + (decisions + 0.9) * PERIOD, seed)
    return inputs


def run(folder, *args, vdd="1.8", decisions=DECISIONS):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder), "--first-edge", "7.5e-9",
               "--decisions", str(decisions)] + [str(arg) for arg in args]
    if vdd is not None:
        command += ["--vdd", vdd]
    return subprocess.run(command, capture_output=True, text=True, env=clean_env(), cwd=ROOT)


# --- known answers ---

def test_two_reversed_three_undecided(tmp_path):
    """Reversed below and above the turn; undecided at three edges. Read at the rising edge,
    all 81 would be undecided; two crossings counted per period in the wrong window would
    miss the pulses that straddle 2 ns."""
    balance_record(tmp_path, pulses={10: (0.9e-9, 2.1e-9), 70: (1.2e-9, 2.4e-9)}, undecided={3, 40, 80})
    values = figures(run(tmp_path), must_pass=True)
    assert values["decisions"] == DECISIONS
    assert values["reversed_decisions"] == 2
    assert values["undecided_decisions"] == 3


def test_three_reversed_one_undecided(tmp_path):
    balance_record(tmp_path, pulses={1: (0.9e-9, 2.0e-9), 20: (1.0e-9, 1.5e-9), 60: (0.8e-9, 2.3e-9)},
                   undecided={50})
    values = figures(run(tmp_path), must_pass=True)
    assert values["reversed_decisions"] == 3
    assert values["undecided_decisions"] == 1


def test_the_search_decision_is_not_counted(tmp_path):
    """The decision at 2.5 ns (before the ramp) is left out: its OUTP falls after the falling edge only."""
    balance_record(tmp_path)
    values = figures(run(tmp_path), must_pass=True)
    assert values["reversed_decisions"] == 0
    assert values["undecided_decisions"] == 0


def test_turn_above_and_below_the_trip_point(tmp_path):
    """Inputs -200, -195, ... +200 uV about the trip point: the first above +37 uV is +40 uV, the
    first above -62 uV is -60 uV (a sign or a factor of 2 would show)."""
    balance_record(tmp_path, turn_uv=37.0)
    assert figures(run(tmp_path), must_pass=True)["turn_uv"] == pytest.approx(40.0, abs=0.05)
    balance_record(tmp_path, turn_uv=-62.0)
    assert figures(run(tmp_path), must_pass=True)["turn_uv"] == pytest.approx(-60.0, abs=0.05)


def test_no_one_in_the_ramp(tmp_path):
    balance_record(tmp_path, turn_uv=300.0)
    done = run(tmp_path)
    values = figures(done, must_pass=True)
    assert "turn_uv" not in values
    assert "turn_uv not measured: no decision of the ramp is 1" in done.stdout
    assert values["reversed_decisions"] == 0


# --- a frame or a record that can't be measured: non-zero exit, no figure ---

def test_fewer_decisions_than_told(tmp_path):
    balance_record(tmp_path, decisions=60)
    assert "does not hold the ramp" in failed(run(tmp_path))


def test_wrong_decision_count(tmp_path):
    balance_record(tmp_path)
    assert "not 40" in failed(run(tmp_path, "--period", 10e-9, decisions=40))


def test_missing_outn_column(tmp_path):
    balance_record(tmp_path, drop="v(xdut.outn)")
    assert "v(xdut.outn)" in failed(run(tmp_path))


def test_garbled_out_cell(tmp_path):
    balance_record(tmp_path)
    path = tmp_path / "balance.dat"
    lines = path.read_text().split("\n")
    at = lines[0].split().index("v(out)")
    cells = lines[900].split()
    cells[at] = "--"
    lines[900] = " ".join(cells)
    path.write_text("\n".join(lines))
    assert "not a number" in failed(run(tmp_path))


def test_missing_file_and_supply(tmp_path):
    assert "does not exist" in failed(run(tmp_path))
    balance_record(tmp_path)
    assert "SIGNOFF_VDD is not set" in failed(run(tmp_path, vdd=None))
