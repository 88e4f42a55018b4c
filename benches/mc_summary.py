#!/usr/bin/env python3
"""Mean, sigma and worst of the fixed-seed mismatch records that `make mc` leaves in build/mc/.

Each argument is the --out folder of one `signoff sim signoff/ristrim.toml BENCH --corner C
--samples N` run of the offset or the calgap bench. Its sample runs are
DIR/spec/BENCH/C_sample_K/run.log (K = 1..N), each with the deck's line `offset_mv = value`
(untrimmed trip point at code 32) or `cal_trip_signed_mv = value` (signal trip point at the
code that the calibration's search finds). The run's label is the folder's name less the
bench's name and an underscore (calgap_slow_cold_vcm1.1 -> slow_cold_vcm1.1).

Prints one Markdown table row a run: label, bench, samples, mean, sigma (n - 1), worst (the
value of largest magnitude, signed), mean - 3 sigma and mean + 3 sigma, and for calgap the
gap's sigma: the record's variance less the quantisation's, step^2 / 12, for a residual spread
evenly over one trim step of the label's corner (--step LABEL=MV). Fails, printing nothing,
on a missing folder, sample, line or step, a value that is not a number, or a sample count
other than --samples.
"""

import argparse
import math
import re
from pathlib import Path

from measure_io import MeasureError, main_guard, number

FIGURES = {"offset": "offset_mv", "calgap": "cal_trip_signed_mv"}
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<k>\d+)$")


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="--out folders of offset or calgap runs")
    parser.add_argument("--samples", type=int, required=True, help="samples each run must hold")
    parser.add_argument("--step", action="append", default=[], metavar="LABEL=MV",
                        help="trim step of a calgap run's label in mV (repeat for each)")
    return parser.parse_args(argv)


def steps_of(pairs):
    """{label: step in mV} from LABEL=MV pairs."""
    steps = {}
    for pair in pairs:
        label, sep, text = pair.partition("=")
        if not sep or not label:
            raise MeasureError(f"--step {pair!r} is not LABEL=MV")
        step = number(text, f"the step of {label}")
        if not step > 0:
            raise MeasureError(f"the step of {label} is {text}; it must be positive")
        steps[label] = step
    return steps


def record(folder, samples):
    """(bench, label, [values by sample]) of one run folder."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{spec} does not exist")
    benches = [b for b in FIGURES if (spec / b).is_dir()]
    if len(benches) != 1:
        raise MeasureError(f"{spec} holds {len(benches)} of the benches {', '.join(FIGURES)}; one is needed")
    bench = benches[0]
    prefix = bench + "_"
    if not folder.name.startswith(prefix) or len(folder.name) == len(prefix):
        raise MeasureError(f"the folder {folder.name} is not named {prefix}LABEL")
    label = folder.name[len(prefix):]
    name = FIGURES[bench]
    runs = {}
    for run in sorted((spec / bench).iterdir()):
        match = SAMPLE.match(run.name)
        if not run.is_dir() or not match:
            raise MeasureError(f"{run} is not a sample run (CORNER_sample_K)")
        runs[int(match.group("k"))] = run
    if sorted(runs) != list(range(1, samples + 1)):
        raise MeasureError(f"{spec / bench} holds samples {sorted(runs)[:3]}..., not 1 to {samples}")
    values = []
    for k in range(1, samples + 1):
        log = runs[k] / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} does not exist")
        found = re.findall(rf"^\s*{name}\s*=\s*(\S*)", log.read_text(errors="replace"), re.M)
        if len(found) != 1:
            raise MeasureError(f"{log} has {len(found)} lines '{name} = value'; one is needed")
        values.append(number(found[0], f"{name} in {log}"))
    return bench, label, values


def stats(values):
    """(mean, sigma with n - 1, worst: the value of largest magnitude)."""
    n = len(values)
    if n < 2:
        raise MeasureError(f"{n} value(s); a sigma needs two")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    worst = max(values, key=abs)
    return mean, sigma, worst


def summary(args):
    if args.samples < 2:
        raise MeasureError(f"--samples {args.samples}: a sigma needs two")
    steps = steps_of(args.step)
    lines = ["| Run | Bench | Samples | Mean, mV | Sigma, mV | Worst, mV | Mean - 3 sigma | Mean + 3 sigma | Gap sigma, mV (step) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for folder in args.runs:
        bench, label, values = record(folder, args.samples)
        mean, sigma, worst = stats(values)
        gap = ""
        if bench == "calgap":
            if label not in steps:
                raise MeasureError(f"no --step for the calgap run {label}")
            step = steps[label]
            excess = sigma ** 2 - step ** 2 / 12
            gap = (f"{math.sqrt(excess):.3f} ({step:g} mV)" if excess > 0
                   else f"under the quantisation's {step / math.sqrt(12):.3f} ({step:g} mV)")
        lines.append(f"| {label} | {bench} | {len(values)} | {mean:+.3f} | {sigma:.3f} | {worst:+.3f} "
                     f"| {mean - 3 * sigma:+.3f} | {mean + 3 * sigma:+.3f} | {gap} |")
    return lines


if __name__ == "__main__":
    main_guard("mc_summary", lambda: summary(options()))
