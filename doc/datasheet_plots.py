#!/usr/bin/env python3
"""The datasheet's curves (doc/*.png) from the benches' own outputs.

    python3 doc/datasheet_plots.py --signoff build/signoff/ristrim --overdrive build/datasheet
        [--mc build/mc] [--record build/record] [--out doc]

--signoff: a `signoff run signoff/ristrim.toml` folder; the trim bench's logs
  spec/trim/CORNER/run.log give trip_mv_code_N (trip point against code).
--overdrive: folder of `signoff sim signoff/ristrim.toml overdrive --corner C --samples 0
  --out DIR/overdrive_C` runs; DIR/overdrive_C/spec/overdrive/C/run.log has lines
  "overdrive: od_mv = X rise_ns = Y [fall_ns = Z]".
--mc: the `make mc` folder (offset_C and calgap_C runs, read as benches/mc_summary.py does).
--record: the `make record` folder; C.txt as benches/model_record.py reads it (residual_mv of
  each noisy calibration).
Each figure names the run that made it. Fails on a missing folder, log or line.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure_io import MeasureError, number  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
TRIP = re.compile(r"^trip_mv_code_(\d+)\s*=\s*(\S+)\s*$")
OVERDRIVE = re.compile(r"^overdrive: od_mv = (\S+) rise_ns = (\S+)(?: fall_ns = (\S+))?\s*$")


def read_trips(log):
    """{code: trip point in mV} from a trim bench log; at least two codes."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    trips = {}
    for line in log.read_text().splitlines():
        m = TRIP.match(line.strip())
        if m:
            trips[int(m.group(1))] = number(m.group(2), f"trip at code {m.group(1)} in {log}")
    if len(trips) < 2:
        raise MeasureError(f"{log}: fewer than two trip_mv_code_N lines")
    return dict(sorted(trips.items()))


def read_overdrive(log):
    """[(overdrive mV, rise ns, fall ns or None)] sorted by overdrive, from an overdrive log."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    rows = []
    for line in log.read_text().splitlines():
        m = OVERDRIVE.match(line.strip())
        if m:
            od = number(m.group(1), f"overdrive in {log}")
            rise = number(m.group(2), f"rise delay at {od} mV in {log}")
            fall = number(m.group(3), f"fall delay at {od} mV in {log}") if m.group(3) else None
            if not od > 0 or not rise > 0 or (fall is not None and not fall > 0):
                raise MeasureError(f"{log}: overdrive and delays must be positive ({line.strip()})")
            rows.append((od, rise, fall))
    if not rows:
        raise MeasureError(f"{log}: no overdrive lines")
    return sorted(rows)


def read_residuals(path):
    """Residual offsets in mV of the noisy calibrations in a make record file."""
    from model_record import read
    _, _, runs = read(path)
    return [run["residual_mv"] for run in runs]


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _caption(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6, color="0.35", ha="left", va="bottom")


def plot_trips(signoff_dir, out):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    for corner in CORNERS:
        trips = read_trips(Path(signoff_dir) / "spec" / "trim" / corner / "run.log")
        ax.plot(list(trips), list(trips.values()), "o-", ms=3, label=corner)
    ax.axhline(0, color="0.6", lw=0.6)
    ax.set_xlabel("trim code")
    ax.set_ylabel("trip point (mV)")
    ax.set_title("Trip point against code, no mismatch (extracted core)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    _caption(fig, "signoff run signoff/ristrim.toml, trim bench, at each corner")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_overdrive(od_dir, out):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    for corner in CORNERS:
        rows = read_overdrive(Path(od_dir) / f"overdrive_{corner}" / "spec" / "overdrive" / corner / "run.log")
        line, = ax.semilogx([r[0] for r in rows], [r[1] for r in rows], "o-", ms=3,
                            label=f"{corner}, OUT rising")
        falls = [(r[0], r[2]) for r in rows if r[2] is not None]
        if falls:
            ax.semilogx([f[0] for f in falls], [f[1] for f in falls], "s--", ms=3,
                        color=line.get_color(), label=f"{corner}, OUT falling")
    ax.axhline(1.5, color="r", lw=0.8, ls=":", label="limit at 1 mV")
    ax.axhline(2.5, color="0.4", lw=0.8, ls="-.", label="logic samples OUT")
    ax.set_xlabel("overdrive beyond the trip point (mV)")
    ax.set_ylabel("CLK pin to OUT (ns)")
    ax.set_title("Delay against overdrive, code 32, no mismatch (extracted core)", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3, which="both")
    _caption(fig, "signoff sim signoff/ristrim.toml overdrive --corner C --samples 0")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def _hist(values_by_corner, xlabel, title, caption, out, limits=None):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for corner, values in values_by_corner.items():
        ax.hist(values, bins=25, histtype="step", lw=1.2, label=f"{corner} ({len(values)})")
    for x in limits or []:
        ax.axvline(x, color="r", lw=0.8, ls=":")
    ax.set_xlabel(xlabel)
    ax.set_ylabel("count")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    _caption(fig, caption)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_mc(mc_dir, out_dir, samples):
    from mc_summary import record
    offsets, gaps = {}, {}
    for corner in CORNERS:
        _, _, offsets[corner] = record(Path(mc_dir) / f"offset_{corner}", samples)
        _, _, gaps[corner] = record(Path(mc_dir) / f"calgap_{corner}", samples)
    _hist(offsets, "untrimmed offset at code 32 (mV)",
          "Untrimmed offset, fixed-seed mismatch (extracted core)",
          f"make mc: offset bench, {samples} samples a corner", Path(out_dir) / "offset_hist.png")
    _hist(gaps, "signal trip point at the calibrated code (mV)",
          "Calibration-to-signal gap with quantisation (extracted core)",
          f"make mc: calgap bench, {samples} samples a corner", Path(out_dir) / "calgap_hist.png",
          limits=[-2, 2])


def plot_record(record_dir, out):
    values = {c: read_residuals(Path(record_dir) / f"{c}.txt") for c in CORNERS}
    _hist(values, "residual offset after calibration (mV)",
          "Residual offset over noisy calibrations (model)",
          "make record: the real-number model, parameters from make mc and the benches", out,
          limits=[-2, 2])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--signoff", required=True, help="signoff run folder (build/signoff/ristrim)")
    parser.add_argument("--overdrive", required=True, help="folder of the overdrive runs")
    parser.add_argument("--mc", help="make mc folder (build/mc)")
    parser.add_argument("--mc-samples", type=int, default=100)
    parser.add_argument("--record", help="make record folder")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not out.is_dir():
        raise MeasureError(f"output folder {out} does not exist")
    plot_trips(args.signoff, out / "trip_vs_code.png")
    plot_overdrive(args.overdrive, out / "delay_vs_overdrive.png")
    if args.mc:
        plot_mc(args.mc, out, args.mc_samples)
    if args.record:
        plot_record(args.record, out / "residual_hist.png")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        sys.exit(1)
