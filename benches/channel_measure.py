#!/usr/bin/env python3
"""Figures of the channel bench: calibration, trim code and residual offset on transistors.

Reads channel.dat (ngspice wrdata, columns found by name) from the run folder. The bench
(architecture, Benches: channel): reset, calibration, then from --ramp-start the input held
at -3 mV for --hold-cycles and ramped to +3 mV over --ramp-cycles. Logic levels are read at
VDD/2.

Prints
  cal_done            1 if DONE rose after reset release (the last rising edge of RST_N), else 0
  cal_cycles          rising CLK edges after reset release up to the last one before DONE rose
  trim_code           TRIM[5:0] one period after DONE rose (TRIM5 the MSB)
  decisions           the ramp decisions used
  residual_offset_mv  |input at the first ramp decision that differs from the first one|
                      (design review, R1), or a line 'residual_offset_mv not measured: why'
  reversed_decisions  ramp decisions in whose period (the deciding rising CLK edge to the next
                      one) OUT crosses VDD/2 twice or more: a decision overturned within its cycle
  undecided_decisions ramp decisions with OUTP and OUTN both under VDD/2 at the falling CLK edge
                      that reads them (the core has not decided when the logic samples)

Timing inside a cycle (architecture): the comparator decides at the rising CLK edge, and its
decision is on OUT by the next falling edge, where it is read (as the calibration logic does).
"""

import argparse

import numpy as np

from measure_io import MeasureError, crossings, main_guard, read_wrdata, run_dir, env_param, value_at

TRIM = ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]  # MSB first
COLUMNS = ["time", "v(clk)", "v(out)", "v(vin)", "v(done)", "v(rst_n)"] + TRIM + ["v(xdut.outp)", "v(xdut.outn)"]


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="run folder holding channel.dat (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="logic swing in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--period", type=float, default=5e-9, help="clock period in s (200 MHz)")
    parser.add_argument("--ramp-start", type=float, required=True,
                        help="time of the first rising CLK edge of the hold cycles, s")
    parser.add_argument("--hold-cycles", type=int, default=2, help="cycles at -3 mV before the ramp")
    parser.add_argument("--ramp-cycles", type=int, default=150, help="cycles of the -3 to +3 mV ramp")
    return parser.parse_args(argv)


def code_at(data, when, level):
    """TRIM[5:0] as an integer at time when."""
    code = 0
    for name in TRIM:
        code = 2 * code + (value_at(data["time"], data[name], when, name) > level)
    return code


def calibration_end(data, level, period):
    """(DONE's first rise after the last reset release, rising CLK edges from the release to it,
    TRIM one period after it); (None, None, None) when DONE does not rise."""
    t = data["time"]
    releases = crossings(t, data["v(rst_n)"], level, rising=True)
    if releases.size == 0:
        raise MeasureError("RST_N never rises: no reset release in the record")
    release = releases[-1]
    done_rise = crossings(t, data["v(done)"], level, rising=True)
    done_rise = done_rise[done_rise > release]
    if done_rise.size == 0:
        return None, None, None
    clk_rise = crossings(t, data["v(clk)"], level, rising=True)
    cycles = int(((clk_rise > release) & (clk_rise < done_rise[0])).sum())
    return done_rise[0], cycles, code_at(data, done_rise[0] + period, level)


def reversed_decisions(t, out, edges, clk_rise, level, period):
    """Rising CLK edges (of edges) in whose period OUT crosses level twice or more.

    The period runs from the edge to the next rising edge of clk_rise; for the last edge of the
    record, to the record's end, which must then lie at least three quarters of a period after
    the edge (past the falling edge, after which the core is precharged and OUT holds).
    """
    ups = crossings(t, out, level, rising=True)
    downs = crossings(t, out, level, rising=False)
    every = np.sort(np.concatenate((ups, downs)))
    found = []
    for edge in edges:
        later = clk_rise[clk_rise > edge]
        if later.size:
            end = later[0]
        elif t[-1] >= edge + 0.75 * period:
            end = t[-1]
        else:
            raise MeasureError(f"the record ends {t[-1] - edge:.3e} s after the CLK edge at {edge:.6e} s, "
                               "before three quarters of its period")
        if ((every >= edge) & (every < end)).sum() >= 2:
            found.append(edge)
    return found


def undecided_decisions(t, outp, outn, edges, clk_fall, level):
    """Rising CLK edges (of edges) at whose next falling edge OUTP and OUTN are both under level."""
    found = []
    for edge in edges:
        read = np.searchsorted(clk_fall, edge, side="right")
        if read == clk_fall.size:
            raise MeasureError(f"the record ends before the falling CLK edge after {edge:.6e} s")
        when = clk_fall[read]
        if (value_at(t, outp, when, "OUTP") < level) and (value_at(t, outn, when, "OUTN") < level):
            found.append(edge)
    return found


def measure(args):
    vdd = args.vdd if args.vdd is not None else env_param("vdd")
    if not vdd > 0:
        raise MeasureError(f"the supply {vdd} V is not positive")
    if not args.period > 0 or args.hold_cycles < 0 or args.ramp_cycles < 1:
        raise MeasureError("period, hold and ramp cycles must be positive")
    data = read_wrdata(run_dir(args.dir) / "channel.dat", COLUMNS, "time")
    t = data["time"]
    level = vdd / 2
    period = args.period

    done_at, cycles, trim_code = calibration_end(data, level, period)
    clk_rise = crossings(t, data["v(clk)"], level, rising=True)
    clk_fall = crossings(t, data["v(clk)"], level, rising=False)

    lines = []
    if done_at is not None:
        lines += [("cal_done", 1), ("cal_cycles", cycles), ("trim_code", trim_code)]
    else:
        lines.append(("cal_done", 0))

    # Ramp decisions (design review, R1): rising edges from a quarter period before the ramp's
    # start, one per hold and ramp cycle; each read at the first falling edge after it.
    first = args.ramp_start - period / 4
    last = args.ramp_start + (args.hold_cycles + args.ramp_cycles) * period - period / 4
    if first < t[0] or last > t[-1]:
        raise MeasureError(f"the record ({t[0]:.6e} to {t[-1]:.6e} s) does not hold the ramp "
                           f"({first:.6e} to {last:.6e} s)")
    edges = clk_rise[(clk_rise >= first) & (clk_rise < last)]
    inputs, decisions, done_low, code_off = [], [], [], []
    for edge in edges:
        read = np.searchsorted(clk_fall, edge, side="right")  # the first falling edge after it
        if read == clk_fall.size:
            raise MeasureError(f"the record ends before the decision of the CLK edge at {edge:.6e} s is read")
        inputs.append(value_at(t, data["v(vin)"], edge, "v(vin)"))
        decisions.append(int(value_at(t, data["v(out)"], clk_fall[read], "v(out)") > level))
        if value_at(t, data["v(done)"], edge, "v(done)") <= level:
            done_low.append(edge)
        if trim_code is not None and code_at(data, edge, level) != trim_code:
            code_off.append((edge, code_at(data, edge, level)))
    lines.append(("decisions", len(decisions)))
    lines.append(("reversed_decisions", len(reversed_decisions(t, data["v(out)"], edges, clk_rise, level, period))))
    lines.append(("undecided_decisions", len(undecided_decisions(
        t, data["v(xdut.outp)"], data["v(xdut.outn)"], edges, clk_fall, level))))
    why = []
    wanted = args.hold_cycles + args.ramp_cycles
    if len(decisions) != wanted:
        why.append(f"{len(decisions)} rising CLK edges in the ramp, not {wanted} (clock period or ramp start?)")
    if trim_code is None:
        why.append("DONE never rose")
    elif done_low:
        why.append(f"DONE is 0 at {len(done_low)} ramp decision(s), the first at {done_low[0]:.6e} s")
    if code_off:
        why.append(f"the code is not {trim_code} at {len(code_off)} ramp decision(s), "
                   f"the first at {code_off[0][0]:.6e} s (code {code_off[0][1]})")
    if decisions and decisions[0] != 0:
        why.append("the first ramp decision is 1")
    if decisions and decisions[-1] != 1:
        why.append("the last ramp decision is 0")
    if why:
        lines.append("residual_offset_mv not measured: " + "; ".join(why))
    else:
        flip = next(k for k, decision in enumerate(decisions) if decision != decisions[0])
        lines.append(("residual_offset_mv", abs(inputs[flip]) * 1e3))
    return lines


if __name__ == "__main__":
    arguments = options()
    main_guard("channel_measure", lambda: measure(arguments))
