#!/usr/bin/env python3
"""Residual offset over the model's seeded noisy calibrations, from what `make record` leaves.

Each argument is the output of one run of build/model/ristrim_model_record.vvp (a corner):
a header line `record LABEL runs N ... noise_uv X ... w_mv W0 ... W5`, N lines
`run K seed S offset_mv X gap_mv X code0 C code C residual0_mv X residual_mv X excess0_mv X
excess_mv X cycles N` (K = 1..N; code0 and residual0 from the noiseless search of the same die,
the excess the calibration trip point's distance beyond the quantisation's interval (-s, 0]),
and a last line `record_runs = N`.

Prints one Markdown table row a corner: runs, noise, step (w0), mean and sigma (n - 1) of the
residual (the signal trip point at the final code), its 99.9th percentile in magnitude
(nearest rank), the worst (largest magnitude, signed), the share above 2 mV, the share of codes
that differ from the noiseless search's, and the excess's 99.9th percentile and worst: the
vote errors' part of the residual, against the architecture's budget of 0.1 mV. Fails,
printing nothing, on a missing file, a missing or garbled line or value, a run count other than
the header's, or a noiseless search with an excess (a noiseless search ends in (-s, 0]).
"""

import argparse
import math
from pathlib import Path

from measure_io import MeasureError, main_guard, number

RUN_KEYS = ["seed", "offset_mv", "gap_mv", "code0", "code", "residual0_mv", "residual_mv",
            "excess0_mv", "excess_mv", "cycles"]
HEADER_KEYS = ["runs", "first_seed", "offset_mean_mv", "offset_sigma_mv", "gap_mean_mv",
               "gap_sigma_mv", "noise_uv", "delay_ns"]
LIMIT_MV = 2.0          # residual offset, specification (every corner)
VOTE_BUDGET_MV = 0.1    # architecture, Budgets: vote errors


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("records", nargs="+", help="outputs of ristrim_model_record.vvp")
    return parser.parse_args(argv)


def pairs(fields, keys, where):
    """{key: number} from alternating key value fields, each key once, all of keys there."""
    if len(fields) % 2:
        raise MeasureError(f"{where}: an odd number of fields")
    found = {}
    for key, text in zip(fields[0::2], fields[1::2]):
        if key in found:
            raise MeasureError(f"{where}: {key} twice")
        found[key] = text
    missing = [k for k in keys if k not in found]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return {k: number(found[k], f"{where}: {k}") for k in keys}


def read(path):
    """(label, header, [runs]) of one record file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    headers = [f for f in lines if f[0] == "record"]
    if len(headers) != 1:
        raise MeasureError(f"{path} has {len(headers)} 'record' header lines; one is needed")
    fields = headers[0]
    if len(fields) < 2 or "w_mv" not in fields:
        raise MeasureError(f"{path}: the header has no label or no w_mv")
    label = fields[1]
    at = fields.index("w_mv")
    weights = [number(t, f"{path}: w_mv") for t in fields[at + 1:at + 7]]
    if len(weights) != 6:
        raise MeasureError(f"{path}: the header has {len(weights)} weights; six are needed")
    header = pairs(fields[2:at], HEADER_KEYS, f"{path} header")
    header["w0_mv"] = weights[0]
    ends = [f for f in lines if f[0] == "record_runs"]
    if len(ends) != 1 or len(ends[0]) != 3 or ends[0][1] != "=":
        raise MeasureError(f"{path} has no single closing line 'record_runs = N' (cut short?)")
    n = header["runs"]
    if number(ends[0][2], f"{path}: record_runs") != n:
        raise MeasureError(f"{path}: record_runs {ends[0][2]} against the header's {n:g}")
    runs = []
    for fields in (f for f in lines if f[0] == "run"):
        if len(fields) < 2:
            raise MeasureError(f"{path}: a run line without its number")
        k = number(fields[1], f"{path}: run number")
        if k != len(runs) + 1:
            raise MeasureError(f"{path}: run {fields[1]} where run {len(runs) + 1} belongs")
        run = pairs(fields[2:], RUN_KEYS, f"{path} run {fields[1]}")
        if run["excess0_mv"] != 0.0:
            raise MeasureError(f"{path} run {fields[1]}: the noiseless search ended "
                               f"{run['excess0_mv']:g} mV beyond the quantisation's interval")
        runs.append(run)
    if len(runs) != n or n < 2:
        raise MeasureError(f"{path} holds {len(runs)} runs; the header says {n:g} (at least 2)")
    return label, header, runs


def worst(values):
    """The value of largest magnitude, signed (the first of equal magnitudes)."""
    return max(values, key=abs)


def percentile_abs(values, share):
    """Nearest-rank percentile of |values|: the ceil(share * n)-th smallest magnitude."""
    ordered = sorted(abs(v) for v in values)
    rank = max(1, math.ceil(share * len(ordered) - 1e-9))
    return ordered[rank - 1]


def stats(runs):
    res = [r["residual_mv"] for r in runs]
    n = len(res)
    mean = sum(res) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in res) / (n - 1))
    return {
        "mean": mean,
        "sigma": sigma,
        "p999": percentile_abs(res, 0.999),
        "worst": worst(res),
        "over": sum(abs(v) > LIMIT_MV for v in res) / n,
        "differ": sum(r["code"] != r["code0"] for r in runs) / n,
        "excess_p999": percentile_abs([r["excess_mv"] for r in runs], 0.999),
        "excess_worst": max(r["excess_mv"] for r in runs),
        "p999_0": percentile_abs([r["residual0_mv"] for r in runs], 0.999),
        "cycles": max(r["cycles"] for r in runs),
    }


def summary(args):
    lines = ["| Corner | Runs | Noise, uV | Step, mV | Mean, mV | Sigma, mV | 99.9 % of abs, mV "
             "| Worst, mV | Above 2 mV | Code differs | Excess 99.9 %, mV | Excess worst, mV "
             "| Noiseless 99.9 % of abs, mV | Cycles, most |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    verdicts = []
    for path in args.records:
        label, header, runs = read(path)
        s = stats(runs)
        lines.append(f"| {label} | {len(runs)} | {header['noise_uv']:g} | {header['w0_mv']:g} "
                     f"| {s['mean']:+.3f} | {s['sigma']:.3f} | {s['p999']:.3f} | {s['worst']:+.3f} "
                     f"| {100 * s['over']:.2f} % | {100 * s['differ']:.2f} % "
                     f"| {s['excess_p999']:.3f} | {s['excess_worst']:.3f} | {s['p999_0']:.3f} "
                     f"| {s['cycles']:g} |")
        within = "within" if s["excess_p999"] <= VOTE_BUDGET_MV else "over"
        verdicts.append(f"{label}: vote errors' part of the residual, 99.9 % of runs, "
                        f"{s['excess_p999']:.3f} mV: {within} the budget of {VOTE_BUDGET_MV:g} mV")
    return lines + [""] + verdicts


if __name__ == "__main__":
    main_guard("model_record", lambda: summary(options()))
