"""Tests of benches/channel_measure.py (and the reading functions it shares) on synthetic records.

Each record is written in the test's own folder as ngspice wrdata would write it: a header of
names, %e rows, a non-uniform time step, and piecewise-linear logic edges of 50 ps. The bench's
frame (architecture, Benches: channel): reset, calibration (DONE after about 102 cycles), then
the input held at -3 mV for two cycles and ramped to +3 mV over 150 cycles; decisions at the
rising CLK edge, on OUT by the falling edge.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "channel_measure.py"
sys.path.insert(0, str(ROOT / "benches"))
import measure_io  # noqa: E402
from script_checks import failed, figures  # noqa: E402

PERIOD = 5e-9
EDGE = 50e-12  # the benches' clock and logic edges
FIRST_EDGE = 3e-9  # 50% point of rising CLK edge 0
TRIM = ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
COLUMNS = ["time", "v(clk)", "v(out)", "v(vin)", "v(done)", "v(rst_n)"] + TRIM + ["v(xdut.outp)", "v(xdut.outn)"]


def rising(n):
    return FIRST_EDGE + n * PERIOD


def falling(n):
    return rising(n) + PERIOD / 2


def logic_pwl(start, changes, vdd):
    """PWL (times, volts) of a logic signal: level start, then (50% time, level) changes, 50 ps edges."""
    times, volts, level = [0.0], [start * vdd], start
    for when, new in sorted(changes):
        if new == level:
            continue
        times += [when - EDGE / 2, when + EDGE / 2]
        volts += [level * vdd, new * vdd]
        level = new
    return np.array(times), np.array(volts)


def clock_pwl(cycles, vdd):
    changes = [(rising(n), 1) for n in range(cycles)] + [(falling(n), 0) for n in range(cycles)]
    return logic_pwl(0, changes, vdd)


def write_wrdata(path, signals, t_end, seed=7, order=None):
    """Sample PWL signals on a non-uniform time grid (their breakpoints plus random steps of
    10 to 400 ps) and write them as ngspice wrdata with wr_singlescale and wr_vecnames."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(10e-12, 400e-12, int(t_end / 100e-12))
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    grid = grid[grid < t_end]
    for times, _ in signals.values():
        grid = np.concatenate((grid, times[times < t_end]))
    grid = np.unique(np.concatenate((grid, [t_end])))
    names = order or ["time"] + list(signals)
    table = {"time": grid} | {name: np.interp(grid, *pwl) for name, pwl in signals.items()}
    with open(path, "w") as out:
        out.write(" " + "".join(name.ljust(16) for name in names) + "\n")
        for row in range(grid.size):
            out.write("".join(f"{table[name][row]: .8e} " for name in names) + "\n")


def channel_record(folder, *, vdd=1.8, release_cycle=3, cal_cycles=102, done=True, code=37,
                   ramp_gap=2, hold=2, ramp=150, trip_mv=-0.53, decisions=None, leftover=1,
                   delay=1.0e-9, code_change=None, early_release=False, seed=7, drop=None,
                   pulses=None, late=None, undecided=None, garble=None):
    """Write channel.dat for one synthetic run; returns (ramp_start, inputs of the ramp decisions in mV).

    rst_n rises 0.3 periods after rising edge release_cycle; DONE rises at the falling edge of
    the edge cal_cycles later. The calibration moves the code from 32 and sets `code` one period
    before DONE. OUT carries the votes, then holds `leftover` until the first ramp decision,
    then each decision (vin > trip_mv, or the list `decisions`) from `delay` after its edge.
    OUTP (a 1) or OUTN (a 0) is high from 0.1 ns before OUT changes to 0.15 ns after the falling
    edge. Ramp decision k may be drawn otherwise:
      pulses {k: (on, off)}  OUT leaves its held level `on` after the edge and returns `off`
                             after it (decision k equals decision k - 1); OUTP and OUTN swap at `off`
      late {k: when}         OUT (and OUTP or OUTN) changes `when` after the edge
      undecided {k}          OUTP and OUTN rise only 0.3 ns after the falling edge (OUT as usual)
    """
    pulses, late, undecided = pulses or {}, late or {}, set(undecided or ())
    last_cal = release_cycle + cal_cycles  # the last rising edge before DONE
    done_at = falling(last_cal)
    first = last_cal + ramp_gap  # the ramp's first rising edge
    edges = hold + ramp
    cycles = first + edges + 2
    t_end = rising(cycles - 1)
    ramp_start = rising(first)

    # Input: -3 mV, held for the hold cycles, then ramped to +3 mV over the ramp cycles.
    vin = (np.array([0.0, rising(first + hold), rising(first + hold + ramp)]), np.array([-3e-3, -3e-3, 3e-3]))
    inputs = np.interp([rising(first + k) for k in range(edges)], *vin) * 1e3
    if decisions is None:
        decisions = [int(value > trip_mv) for value in inputs]

    rng = np.random.default_rng(seed + 1)
    out_changes = [(rising(n) + delay, int(rng.integers(2))) for n in range(release_cycle + 3, last_cal)]
    out_changes.append((rising(last_cal) + delay, leftover))
    outp_changes, outn_changes = [], []
    for k, decision in enumerate(decisions):
        edge = rising(first + k)
        held = decisions[k - 1] if k else leftover
        when = edge + late.get(k, delay)
        sides = [(outp_changes, outn_changes)[1 - decision]]
        if k in pulses:
            on, off = pulses[k]
            assert decision == held and off < PERIOD / 2
            out_changes += [(edge + on, 1 - held), (edge + off, held)]
            sides = [(outp_changes, outn_changes)[held], sides[0]]
            starts = [edge + on - 0.1e-9, edge + off - 0.05e-9]
            ends = [edge + off - 0.05e-9, falling(first + k) + 0.15e-9]
        else:
            out_changes.append((when, decision))
            start = falling(first + k) + 0.3e-9 if k in undecided else when - 0.1e-9
            starts, ends = [start], [max(falling(first + k), start) + 0.15e-9]
        for side, start, end in zip(sides, starts, ends):
            side += [(start, 1), (end, 0)]

    codes = [(0.0, 32)] + [(falling(release_cycle + 3 + 16 * b), c) for b, c in enumerate([48, 40, 36, 38, 37 ^ 8])]
    codes.append((falling(last_cal - 1), code))
    if code_change is not None:
        codes.append((falling(first + code_change), code ^ 1))

    resets = [(rising(release_cycle) + 0.3 * PERIOD, 1)]
    if early_release:
        resets = [(0.4e-9, 1), (rising(0) + 0.3 * PERIOD, 0)] + resets
    signals = {
        "v(clk)": clock_pwl(cycles, vdd),
        "v(out)": logic_pwl(0, out_changes, vdd),
        "v(vin)": vin,
        "v(done)": logic_pwl(0, [(done_at, 1)] if done else [], vdd),
        "v(rst_n)": logic_pwl(0, resets, vdd),
        "v(xdut.outp)": logic_pwl(0, outp_changes, vdd),
        "v(xdut.outn)": logic_pwl(0, outn_changes, vdd),
    }
    for bit, name in enumerate(TRIM):
        weight = 1 << (5 - bit)
        signals[name] = logic_pwl((32 & weight) > 0, [(when, int((c & weight) > 0)) for when, c in codes], vdd)
    if drop:
        del signals[drop]
    order = ["time"] + [name for name in reversed(COLUMNS[1:]) if name in signals]  # not the usual order
    write_wrdata(Path(folder) / "channel.dat", signals, t_end, seed, order)
    return ramp_start, inputs


def clean_env(**extra):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return env | extra


def run(folder, *args, env=None, vdd="1.8"):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder)] + [str(arg) for arg in args]
    if vdd is not None:
        command += ["--vdd", vdd]
    return subprocess.run(command, capture_output=True, text=True, env=env or clean_env(), cwd=ROOT)


def measured(folder, ramp_start, *args, **kwargs):
    done = run(folder, "--ramp-start", ramp_start, *args, **kwargs)
    assert done.returncode == 0, done.stderr
    return figures(done), done.stdout


# --- known answers ---

def test_leftover_vote_then_trip_at_minus_0_52(tmp_path):
    """Design review, R1: OUT is 1 (the last calibration vote) before the ramp, 0 at its first
    decision, 1 from -0.52 mV; the residual is 0.52 mV, not the 3 mV of the first OUT change."""
    ramp_start, inputs = channel_record(tmp_path, trip_mv=-0.53, leftover=1)
    assert inputs[np.argmax(inputs > -0.53)] == pytest.approx(-0.52, abs=1e-9)
    values, _ = measured(tmp_path, ramp_start)
    assert values["residual_offset_mv"] == pytest.approx(0.52, abs=0.002)
    assert values["decisions"] == 152
    assert values["cal_done"] == 1


def test_read_at_falling_edge_not_rising(tmp_path):
    """OUT changes 1 ns after the deciding edge: read at the rising edge, every decision is
    one cycle late and the answer would be 0.48 mV."""
    ramp_start, _ = channel_record(tmp_path, trip_mv=-0.53, leftover=0, delay=1.0e-9)
    values, _ = measured(tmp_path, ramp_start)
    assert values["residual_offset_mv"] == pytest.approx(0.52, abs=0.002)


def test_slow_output_still_before_falling_edge(tmp_path):
    """A decision that lands 2.2 ns after its edge (before the falling edge) still counts for that edge."""
    ramp_start, _ = channel_record(tmp_path, trip_mv=-1.01, leftover=0, delay=2.2e-9)
    values, _ = measured(tmp_path, ramp_start)
    assert values["residual_offset_mv"] == pytest.approx(1.00, abs=0.002)


def test_positive_trip_point(tmp_path):
    ramp_start, _ = channel_record(tmp_path, trip_mv=0.81, leftover=0)
    values, _ = measured(tmp_path, ramp_start)
    assert values["residual_offset_mv"] == pytest.approx(0.84, abs=0.002)


def test_first_decision_that_differs_counts(tmp_path):
    """Decisions that dither near the trip point: the first 1 sets the residual."""
    _, inputs = channel_record(tmp_path)
    dither = [int(value > -0.53) for value in inputs]
    k = dither.index(1)
    dither[k + 1] = 0
    dither[k + 3] = 0
    ramp_start, _ = channel_record(tmp_path, decisions=dither, leftover=0)
    values, _ = measured(tmp_path, ramp_start)
    assert values["residual_offset_mv"] == pytest.approx(0.52, abs=0.002)


def test_cal_cycles_and_trim_code(tmp_path):
    ramp_start, _ = channel_record(tmp_path, cal_cycles=102, code=37)
    values, _ = measured(tmp_path, ramp_start)
    assert values["cal_cycles"] == 102
    assert values["trim_code"] == 37  # 100101: a reversed bit order would read 41


def test_cal_cycles_counted_from_the_last_reset_release(tmp_path):
    ramp_start, _ = channel_record(tmp_path, cal_cycles=97, code=22, release_cycle=5, early_release=True)
    values, _ = measured(tmp_path, ramp_start)
    assert values["cal_cycles"] == 97
    assert values["trim_code"] == 22


def test_low_supply_threshold(tmp_path):
    ramp_start, _ = channel_record(tmp_path, vdd=1.62, trip_mv=-0.21, leftover=0)
    values, _ = measured(tmp_path, ramp_start, vdd="1.62")
    assert values["residual_offset_mv"] == pytest.approx(0.20, abs=0.002)


# --- reversed and undecided decisions ---

def ramp_index(inputs, trip_mv, above):
    """Index of a ramp decision 20 steps from the trip point, below it or above it."""
    k = int(np.argmax(inputs > trip_mv))
    return k + 20 if above else k - 20


def test_three_reversed_one_undecided(tmp_path):
    """OUT pulses away and back within three periods (two below the trip point, one above);
    at one edge OUTP and OUTN are both low at the falling edge. Read at the rising edge, every
    decision would be undecided (OUTP and OUTN are reset there)."""
    _, inputs = channel_record(tmp_path)
    below, above = ramp_index(inputs, -0.53, False), ramp_index(inputs, -0.53, True)
    pulses = {5: (0.9e-9, 2.0e-9), below: (1.0e-9, 2.3e-9), above: (0.8e-9, 1.9e-9)}
    ramp_start, _ = channel_record(tmp_path, pulses=pulses, undecided={below + 7}, leftover=0)
    values, _ = measured(tmp_path, ramp_start)
    assert values["reversed_decisions"] == 3
    assert values["undecided_decisions"] == 1
    assert values["residual_offset_mv"] == pytest.approx(0.52, abs=0.002)


def test_one_reversed_two_undecided(tmp_path):
    """The other order of unequal counts: a swapped pair of figures would show."""
    _, inputs = channel_record(tmp_path)
    above = ramp_index(inputs, -0.53, True)
    ramp_start, _ = channel_record(tmp_path, pulses={above: (1.1e-9, 2.2e-9)}, undecided={3, above + 4},
                                   leftover=0)
    values, _ = measured(tmp_path, ramp_start)
    assert values["reversed_decisions"] == 1
    assert values["undecided_decisions"] == 2


def test_clean_ramp_counts_nothing(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    values, _ = measured(tmp_path, ramp_start)
    assert values["reversed_decisions"] == 0
    assert values["undecided_decisions"] == 0


def test_late_crossing_is_not_reversed(tmp_path):
    """The decision that turns the ramp lands 4.9 ns after its edge, just before the next
    rising edge: OUT crosses VDD/2 once in that period (and not at all in the next). It is not
    reversed; it is undecided at the falling edge."""
    _, inputs = channel_record(tmp_path)
    k = int(np.argmax(inputs > -0.53))
    ramp_start, _ = channel_record(tmp_path, late={k: 4.9e-9}, leftover=0)
    values, _ = measured(tmp_path, ramp_start)
    assert values["reversed_decisions"] == 0
    assert values["undecided_decisions"] == 1
    # read at the falling edge, that decision is 0: the ramp turns one step later
    assert values["residual_offset_mv"] == pytest.approx(0.48, abs=0.002)


def test_crossing_after_the_next_edge_belongs_to_the_next_period(tmp_path):
    """OUT of one decision changes 5.2 ns after its edge, and the next decision (the same)
    changes nothing: each period holds one crossing at most."""
    _, inputs = channel_record(tmp_path)
    k = int(np.argmax(inputs > -0.53))
    ramp_start, _ = channel_record(tmp_path, late={k: 5.2e-9}, leftover=0)
    values, _ = measured(tmp_path, ramp_start)
    assert values["reversed_decisions"] == 0


def test_missing_outp_column(tmp_path):
    ramp_start, _ = channel_record(tmp_path, drop="v(xdut.outp)")
    assert "v(xdut.outp)" in failed(run(tmp_path, "--ramp-start", ramp_start))


def test_garbled_outn_cell(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    path = tmp_path / "channel.dat"
    lines = path.read_text().split("\n")
    at = lines[0].split().index("v(xdut.outn)")
    cells = lines[700].split()
    cells[at] = "1.2.3"
    lines[700] = " ".join(cells)
    path.write_text("\n".join(lines))
    message = failed(run(tmp_path, "--ramp-start", ramp_start))
    assert "v(xdut.outn)" in message and "not a number" in message


# --- no residual value, other figures stand ---

def test_no_change_in_the_ramp(tmp_path):
    ramp_start, _ = channel_record(tmp_path, trip_mv=5.0, leftover=0)
    values, stdout = measured(tmp_path, ramp_start)
    assert "residual_offset_mv" not in values
    assert "residual_offset_mv not measured: the last ramp decision is 0" in stdout
    assert values["cal_done"] == 1 and values["cal_cycles"] == 102


def test_first_decision_is_one(tmp_path):
    ramp_start, _ = channel_record(tmp_path, trip_mv=-5.0, leftover=0)
    values, stdout = measured(tmp_path, ramp_start)
    assert "residual_offset_mv" not in values
    assert "the first ramp decision is 1" in stdout


def test_code_changes_during_the_ramp(tmp_path):
    ramp_start, _ = channel_record(tmp_path, code_change=60)
    values, stdout = measured(tmp_path, ramp_start)
    assert "residual_offset_mv" not in values
    assert "residual_offset_mv not measured: the code is not 37" in stdout
    assert values["trim_code"] == 37


def test_done_never_rises(tmp_path):
    ramp_start, _ = channel_record(tmp_path, done=False)
    values, stdout = measured(tmp_path, ramp_start)
    assert values["cal_done"] == 0
    assert "cal_cycles" not in values and "trim_code" not in values
    assert "residual_offset_mv" not in values
    assert "DONE never rose" in stdout


def test_wrong_period_is_caught(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    values, stdout = measured(tmp_path, ramp_start, "--period", 4e-9)
    assert "residual_offset_mv" not in values
    assert "not measured" in stdout


# --- missing or garbled input: non-zero exit, no figure ---

def test_missing_file(tmp_path):
    assert "does not exist" in failed(run(tmp_path, "--ramp-start", 1e-6))


def test_missing_column(tmp_path):
    ramp_start, _ = channel_record(tmp_path, drop="v(trim3)")
    assert "v(trim3)" in failed(run(tmp_path, "--ramp-start", ramp_start))


def edit_rows(folder, change):
    path = Path(folder) / "channel.dat"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(change(lines)))


def test_garbled_number(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    edit_rows(tmp_path, lambda lines: lines[:500] + [lines[500].replace("e-", "x-", 1)] + lines[501:])
    assert "not a number" in failed(run(tmp_path, "--ramp-start", ramp_start))


def test_nan_cell(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    edit_rows(tmp_path, lambda lines: lines[:500] + [" ".join(lines[500].split()[:-1] + ["nan"])] + lines[501:])
    assert "not a finite number" in failed(run(tmp_path, "--ramp-start", ramp_start))


def test_truncated_file(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    edit_rows(tmp_path, lambda lines: [line for line in lines if line][:-1] + [lines[-2][:40]])
    assert "truncated" in failed(run(tmp_path, "--ramp-start", ramp_start))


def test_record_ends_before_the_ramp(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    edit_rows(tmp_path, lambda lines: lines[: len(lines) * 3 // 4])
    assert "does not hold the ramp" in failed(run(tmp_path, "--ramp-start", ramp_start))


def test_time_falls(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    edit_rows(tmp_path, lambda lines: lines[:300] + [lines[301], lines[300]] + lines[302:])
    assert "falls" in failed(run(tmp_path, "--ramp-start", ramp_start))


def test_empty_and_one_row_files(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    edit_rows(tmp_path, lambda lines: lines[:2])
    assert "1 data row" in failed(run(tmp_path, "--ramp-start", ramp_start))
    edit_rows(tmp_path, lambda lines: [])
    assert "empty" in failed(run(tmp_path, "--ramp-start", ramp_start))


def test_no_reset_release(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    path = tmp_path / "channel.dat"
    lines = path.read_text().split("\n")
    at = lines[0].split().index("v(rst_n)")
    rows = [" ".join(cells[:at] + ["1.80000000e+00"] + cells[at + 1:]) for cells in map(str.split, lines[1:]) if cells]
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    assert "no reset release" in failed(run(tmp_path, "--ramp-start", ramp_start))


# --- the run's parameters from the environment ---

def test_supply_and_folder_from_the_environment(tmp_path):
    ramp_start, _ = channel_record(tmp_path, trip_mv=-0.53)
    env = clean_env(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(SCRIPT), "--ramp-start", str(ramp_start)],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert figures(done)["residual_offset_mv"] == pytest.approx(0.52, abs=0.002)


def test_missing_supply_fails(tmp_path):
    ramp_start, _ = channel_record(tmp_path)
    assert "SIGNOFF_VDD is not set" in failed(run(tmp_path, "--ramp-start", ramp_start, vdd=None))


@pytest.mark.parametrize("name, text, value", [
    ("vdd", "1.62", 1.62), ("temp", "-20", -20.0), ("vddd", "1.98", 1.98), ("vcm", "0.9", 0.9)])
def test_env_param_reads(monkeypatch, name, text, value):
    monkeypatch.setenv("SIGNOFF_" + name.upper(), text)
    assert measure_io.env_param(name) == value


def test_corner_params(monkeypatch):
    told = {"CORNER": "slow_cold", "VDD": "1.62", "TEMP": "-20", "VDDD": "1.62", "VCM": "0.9"}
    for key, text in told.items():
        monkeypatch.setenv("SIGNOFF_" + key, text)
    assert measure_io.corner_params() == {"corner": "slow_cold", "vdd": 1.62, "temp": -20.0, "vddd": 1.62, "vcm": 0.9}
    for key in told:
        monkeypatch.delenv("SIGNOFF_" + key)
        with pytest.raises(measure_io.MeasureError, match=f"SIGNOFF_{key} is not set"):
            measure_io.corner_params()
        monkeypatch.setenv("SIGNOFF_" + key, told[key])


def test_env_param_not_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VCM", "1.0V")
    with pytest.raises(measure_io.MeasureError, match="not a number"):
        measure_io.env_param("vcm")
