#!/usr/bin/env python3
"""Figures of the balance bench: reversed and undecided decisions in a fine ramp about the trip point.

Reads balance.dat (ngspice wrdata, columns found by name) from the run folder: the decisions
of the rising CLK edges from --first-edge on, --decisions of them, the input ramped by a few
microvolts a decision about the trip point. Logic levels are read at VDD/2. The counting is
channel_measure's.

Prints
  decisions            the ramp decisions found (must equal --decisions)
  reversed_decisions   decisions in whose period OUT crosses VDD/2 twice or more
  undecided_decisions  decisions with OUTP and OUTN both under VDD/2 at the next falling CLK edge
  turn_uv              the input at the first decision read as 1 (at the falling edge), less the
                       ramp's mean input: where the ramp's decisions turn against the first
                       decision's trip point at the ramp's middle; or a line 'turn_uv not
                       measured: why'
"""

import argparse

import numpy as np

from channel_measure import reversed_decisions, undecided_decisions
from measure_io import MeasureError, crossings, env_param, main_guard, read_wrdata, run_dir, value_at

COLUMNS = ["time", "v(clk)", "v(out)", "v(vin)", "v(xdut.outp)", "v(xdut.outn)"]


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="run folder holding balance.dat (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="logic swing in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--period", type=float, default=5e-9, help="clock period in s (200 MHz)")
    parser.add_argument("--first-edge", type=float, required=True,
                        help="time of the ramp's first rising CLK edge at the clock source, s")
    parser.add_argument("--decisions", type=int, required=True, help="decisions in the ramp")
    return parser.parse_args(argv)


def measure(args):
    vdd = args.vdd if args.vdd is not None else env_param("vdd")
    if not vdd > 0:
        raise MeasureError(f"the supply {vdd} V is not positive")
    if not args.period > 0 or args.decisions < 1:
        raise MeasureError("the period and the number of decisions must be positive")
    data = read_wrdata(run_dir(args.dir) / "balance.dat", COLUMNS, "time")
    t = data["time"]
    level = vdd / 2
    period = args.period
    first = args.first_edge - period / 4
    last = args.first_edge + args.decisions * period - period / 4
    if first < t[0] or last > t[-1]:
        raise MeasureError(f"the record ({t[0]:.6e} to {t[-1]:.6e} s) does not hold the ramp "
                           f"({first:.6e} to {last:.6e} s)")
    clk_rise = crossings(t, data["v(clk)"], level, rising=True)
    clk_fall = crossings(t, data["v(clk)"], level, rising=False)
    edges = clk_rise[(clk_rise >= first) & (clk_rise < last)]
    if edges.size != args.decisions:
        raise MeasureError(f"{edges.size} rising CLK edges in the ramp, not {args.decisions} "
                           "(clock period or first edge?)")
    reversed_at = reversed_decisions(t, data["v(out)"], edges, clk_rise, level, period)
    undecided_at = undecided_decisions(t, data["v(xdut.outp)"], data["v(xdut.outn)"], edges, clk_fall, level)
    lines = [("decisions", int(edges.size)), ("reversed_decisions", len(reversed_at)),
             ("undecided_decisions", len(undecided_at))]

    inputs = np.array([value_at(t, data["v(vin)"], edge, "v(vin)") for edge in edges])
    reads = [clk_fall[np.searchsorted(clk_fall, edge, side="right")] for edge in edges]
    ones = [value_at(t, data["v(out)"], when, "v(out)") > level for when in reads]
    if any(ones):
        turn = inputs[ones.index(True)] - inputs.mean()
        lines.append(("turn_uv", turn * 1e6))
    else:
        lines.append("turn_uv not measured: no decision of the ramp is 1")
    return lines


if __name__ == "__main__":
    arguments = options()
    main_guard("balance_measure", lambda: measure(arguments))
