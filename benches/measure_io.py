"""Reading functions shared by the measurement scripts of the benches.

Inputs are what an ngspice deck leaves in its run folder:
- `wrdata` files written with `set wr_singlescale` and `set wr_vecnames`: one header line of
  vector names, then rows of numbers in %e format, the scale (time or frequency) first;
- run.log, the deck's own output, with lines `name = value` (meas, print, echo);
- the run's parameters, which signoff sets as SIGNOFF_ plus the parameter's name in capitals.

Every reading fails loudly (MeasureError) rather than guess: a script that measures from a
garbled record must print no figure.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# A number as ngspice prints it (%e, %g); 'nan' and 'inf' are caught apart, by name.
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)


class MeasureError(Exception):
    """A record that can't be measured: missing, garbled, or out of the bench's frame."""


def number(text, what):
    """The float that text spells, or MeasureError naming `what`."""
    if NOT_FINITE.fullmatch(text):
        raise MeasureError(f"{what} is {text} (not a finite number)")
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{what} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {text} (not a finite number)")
    return value


def run_dir(given):
    """The run folder: --dir if given, else $SIGNOFF_DIR."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def env_param(name, numeric=True):
    """A run parameter from the environment: SIGNOFF_<NAME> (e.g. VDD, TEMP, VDDD, VCM, CORNER)."""
    key = "SIGNOFF_" + name.upper()
    text = os.environ.get(key)
    if text is None or not text.strip():
        raise MeasureError(f"{key} is not set")
    return number(text.strip(), key) if numeric else text.strip()


def corner_params():
    """The corner's name and its supply, temperature, logic supply and common mode."""
    params = {"corner": env_param("corner", numeric=False)}
    for name in ("vdd", "temp", "vddd", "vcm"):
        params[name] = env_param(name)
    return params


def read_wrdata(path, columns, scale):
    """{name: array} of the named columns of a wrdata file, scale column included.

    scale is the name of the abscissa ("time" or "frequency"); it must rise: strictly for a
    frequency, and never fall for a time (a step shorter than the %e print resolution can
    repeat a printed time). Fails on a missing file or column, a short or non-numeric row,
    NaN, fewer than two rows, or a falling scale.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    wanted = [scale] + [name for name in columns if name != scale]
    for name in wanted:
        if name not in names:
            raise MeasureError(f"{path} has no column {name!r} (its columns: {' '.join(names)})")
        if names.count(name) > 1:
            raise MeasureError(f"{path} has the column {name!r} twice")
    index = {name: names.index(name) for name in wanted}
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path} has {len(rows)} data row(s); at least two are needed")
    data = {name: np.empty(len(rows)) for name in wanted}
    for number_of_row, line in enumerate(rows, start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise MeasureError(f"{path} line {number_of_row} has {len(cells)} cells, the header {len(names)} (truncated?)")
        for name, at in index.items():
            data[name][number_of_row - 2] = number(cells[at], f"{path} line {number_of_row}, column {name}")
    steps = np.diff(data[scale])
    if scale == "time":
        bad = np.flatnonzero(steps < 0)
        rule = "falls"
    else:
        bad = np.flatnonzero(steps <= 0)
        rule = "does not rise"
    if bad.size:
        raise MeasureError(f"{path}: the {scale} column {rule} at line {bad[0] + 3}")
    return data


def crossings(t, x, level, rising):
    """Times at which x crosses level upwards (rising) or downwards, by linear interpolation."""
    before, after = x[:-1], x[1:]
    if rising:
        at = np.flatnonzero((before < level) & (after >= level))
    else:
        at = np.flatnonzero((before > level) & (after <= level))
    t0, t1, x0, x1 = t[at], t[at + 1], x[at], x[at + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(x1 != x0, (level - x0) / (x1 - x0), 1.0)
    return t0 + share * (t1 - t0)


def value_at(t, x, when, what):
    """x at time when (linear interpolation); fails outside the record."""
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"{what} is asked at {when:.6e} s, outside the record ({t[0]:.6e} to {t[-1]:.6e} s)")
    return float(np.interp(when, t, x))


_LOG_FAILED = r"^\s*(?:error:\s*measure\s+{name}\b|\.?meas(?:ure)?\s+\w+\s+{name}\s.*failed!)"


def log_values(path, names):
    """{name: last value} of lines `name = value` in a log (meas, print or echo).

    Each name must be there, numeric, finite and positive, and no measure of that name may
    have failed (a failed meas keeps its old value).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        if re.search(_LOG_FAILED.format(name=re.escape(name)), text, re.I | re.M):
            raise MeasureError(f"{path}: the measure {name} failed")
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", text, re.M)
        if not values:
            raise MeasureError(f"{path} has no line '{name} = value'")
        value = number(values[-1], f"{name} in {path}")
        if value <= 0:
            raise MeasureError(f"{name} in {path} is {values[-1]}; it must be positive")
        found[name] = value
    return found


def figure(name, value):
    """Print one figure as `name = number`."""
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {float(value):.6g}")


def main_guard(prog, body):
    """Run body(); on MeasureError say why on stderr and exit 1, having printed no figure."""
    try:
        lines = body()
    except MeasureError as error:
        print(f"{prog}: cannot measure: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        if isinstance(line, tuple):
            figure(*line)
        else:
            print(line)
    sys.exit(0)
