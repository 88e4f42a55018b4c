#!/usr/bin/env python3
"""Model bench: the real-number model against the transistors, one corner and mismatch sample.

Runs from signoff's command bench `model` (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_SEED, SIGNOFF_TEMP set). Writes and runs the decks of benches/model/ in the run folder,
each including signoff's header (kit models, corner, seed) and netlist (the blocks, the core
extracted), each with the analog top first (design review R5):
  trips    signal trip points at codes 32, 33, 34, 36, 40, 48 and 0
  gap      the code c that the noiseless search reaches with CAL = 1; at c, the trip point of
           the calibration path (a differential current into its legs) and of the signal path
  delay    CLK pin to OUT pin at 1 mV beyond the trip point at code 32, both edges
  noise    the noise bench's .noise estimate on this sample's analog top, its input at the
           first stage's own balance (FN and FP falling together); T ends when the common mode
           of FN and FP has fallen by |Vtp| (at zero input a die whose first stage decides early
           pulls its losing node back before that node alone has fallen by |Vtp|)
  channel  the channel from reset to DONE with the logic in d_cosim: the transistor code
then runs the model (build/model/ristrim_model_cal.vvp) with the parameters and the seed.

Parameters (mV unless named): offset_mv = trip(32); w_i = trip(bit i set) - trip(bit i clear)
from code 32 with bit i flipped; gap_mv = cal trip(c) - the model's trip(c), so that the
model's calibration decision (-gap - trip(TRIM) + noise) > 0 is the transistors' at c (the
measured gap between the paths, cal trip(c) - signal trip(c), is printed as path_gap_mv);
noise_uv (its T printed as noise_tint_ns); delay_ns, the worse of the two edges (the rising
edge's where the decision at trip + 1 mV fell back within its cycle, so that OUT had no
falling edge to make).

Prints those parameters, transistor_code, model_code, code_diff_lsb = |model - transistor|,
each deck's fingerprint of the mismatch draw (the input pair's threshold shift) and CPU time,
and the wall time. Exits 1, with no code_diff_lsb, when a deck fails, a figure is missing or
garbled, or two decks' fingerprints differ by more than FINGERPRINT_TOL_UV.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from measure_io import MeasureError, env_param, number, read_wrdata, run_dir

import channel_measure
import noise_measure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_IMAGE = ROOT / "build" / "model" / "ristrim_model_cal.vvp"
LOGIC_IMAGE = ROOT / "build" / "rtl" / "ristrim_cal_cosim.vvp"
PROG = "model_bench"

TRIP_CODES = [32, 33, 34, 36, 40, 48, 0]  # code 32, bits 0..4 set, bit 5 clear
RESET_CODE = 32
PERIOD = 5e-9  # s, 200 MHz
CHANNEL_STOP = "590n"  # DONE rises near 575 ns, at falling edge 113 after reset release
# the decks print the fingerprint to six digits (a few hundredths of a uV); seeds differ by
# hundreds of uV
FINGERPRINT_TOL_UV = 0.1
# ngspice's and d_cosim's words for a run that failed, whatever its exit code
FAILED = re.compile(
    r"error|abort|timestep too small|singular matrix|failed|no such vector|not found|"
    r"cannot|can't|mismatched xspice|already run", re.I)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
NAME_VALUE = r"^\s*{name}\s*=\s*(\S+)"


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", help="signoff's header (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="signoff's netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--seed", type=int, help="the model's noise seed (default: $SIGNOFF_SEED)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--ngspice", default="ngspice", help="ngspice command")
    parser.add_argument("--vvp", default="vvp", help="Icarus runtime command")
    parser.add_argument("--model-image", default=str(MODEL_IMAGE), help="the model's vvp image")
    return parser.parse_args(argv)


def env_path(given, key):
    text = given or os.environ.get(key)
    if not text:
        raise MeasureError(f"{key} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{key}: {path} does not exist")
    return path


# --- decks ----------------------------------------------------------------------------------

def input_pair(netlist_text):
    """{'CINP': [device probes], 'CINN': [...]}: the core's input-pair nfets, by their gate.

    The core may be extracted, its devices renumbered: they are found by the gate net in the
    ristrim_core subcircuit, each a kit nfet whose inner device is m<model>.
    """
    match = re.search(r"^\.subckt\s+ristrim_core\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("the netlist has no subcircuit ristrim_core")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    pair = {"CINP": [], "CINN": []}
    for line in lines:
        cells = line.split()
        if len(cells) < 6 or not cells[0].lower().startswith("x"):
            continue
        gate, model = cells[2].upper(), cells[5].lower()
        if gate in pair and "nfet" in model:
            pair[gate].append(f"@m.xdut.xco.{cells[0].lower()}.m{model}[delvto]")
    for gate, probes in pair.items():
        if not probes:
            raise MeasureError(f"ristrim_core has no nfet gated by {gate}")
    if len(pair["CINP"]) != len(pair["CINN"]):
        raise MeasureError(f"the input pair has {len(pair['CINP'])} devices on CINP and "
                           f"{len(pair['CINN'])} on CINN")
    return pair


def fingerprint_expression(pair):
    """ngspice expression, uV: mean threshold shift of the CINP devices less the CINN ones."""
    def mean(probes):
        return f"({' + '.join(probes)})/{len(probes)}"
    return f"1e6*({mean(pair['CINP'])} - {mean(pair['CINN'])})"


def render(template, fields):
    """The deck's text with every @KEY@ replaced; fails on a key left over."""
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z][A-Z0-9_]*)@", text)))
    if left:
        raise MeasureError(f"deck fields not given: {', '.join(left)}")
    return text


def logic_image(folder):
    """The logic image's path from the channel deck's folder, relative: ngspice lowers the case
    of the d_cosim model's strings, so an absolute path with capitals would not be found."""
    return os.path.relpath(LOGIC_IMAGE, Path(folder).resolve() / "channel")


def run_deck(name, text, folder, ngspice):
    """Run one deck in folder/name; (its log, CPU seconds of ngspice and its co-simulator)."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(SPICEINIT)
    (where / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=where, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace")
    except OSError as error:
        raise MeasureError(f"{name}: cannot start {ngspice}: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (where / "run.log").write_text(done.stdout)
    check_log(name, done.stdout, done.returncode)
    return done.stdout, cpu


def check_log(name, log, returncode=0):
    """Fails on a non-zero exit or a line that says the run failed."""
    if returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {returncode}")
    for line in log.splitlines():
        if FAILED.search(line):
            raise MeasureError(f"{name}: {line.strip()}")


def value(log, name, deck):
    """The last value printed as 'name = number' in a deck's log."""
    found = re.findall(NAME_VALUE.format(name=re.escape(name)), log, re.M)
    if not found:
        raise MeasureError(f"{deck}: no line '{name} = number'")
    return number(found[-1], f"{deck}: {name}")


# --- parameters -----------------------------------------------------------------------------

def bit(code, i):
    return (code >> i) & 1


def weights(trips):
    """(offset, [w0..w5]) in mV from {code: trip mV} at TRIP_CODES."""
    missing = [code for code in TRIP_CODES if code not in trips]
    if missing:
        raise MeasureError(f"trips: no trip point at code(s) {missing}")
    offset = trips[RESET_CODE]
    w = []
    for i in range(6):
        flipped = RESET_CODE ^ (1 << i)
        if bit(RESET_CODE, i):
            w.append(trips[RESET_CODE] - trips[flipped])
        else:
            w.append(trips[flipped] - trips[RESET_CODE])
    for i, wi in enumerate(w):
        if not wi > 0:
            raise MeasureError(f"trips: weight w{i} = {wi:.6g} mV is not positive "
                               "(the trip point must rise with the code)")
    return offset, w


def model_trip(code, offset, w):
    """The model's trip point at code: offset + sum_i w_i (c_i - b_i(32))."""
    return offset + sum(w[i] * (bit(code, i) - bit(RESET_CODE, i)) for i in range(6))


def trips_of(log):
    """{code: trip mV} of the trips deck."""
    trips = {}
    for code in TRIP_CODES:
        trips[code] = value(log, f"trip_mv_code_{code}", "trips")
    return trips


def gap_of(log, offset, w):
    """{c_cal, cal_trip, signal_trip, gap, path_gap} in mV from the gap deck's log.

    gap = cal trip(c) - the model's trip(c): the model's calibration decision at c is then the
    transistors'. path_gap = cal trip(c) - signal trip(c), both measured: the two paths alone.
    """
    c_cal = value(log, "cal_code", "gap")
    if c_cal != int(c_cal) or not 0 <= c_cal <= 63:
        raise MeasureError(f"gap: cal_code {c_cal} is not a 6-bit code")
    c_cal = int(c_cal)
    cal = value(log, f"cal_trip_mv_code_{c_cal}", "gap")
    sig = value(log, f"trip_mv_code_{c_cal}", "gap")
    return {"c_cal": c_cal, "cal_trip": cal, "signal_trip": sig,
            "gap": cal - model_trip(c_cal, offset, w), "path_gap": cal - sig}


def halfstep_gap(c_cal, sig, offset, w):
    """The gap known to +-half a step from the code alone: -(trip(c) + trip(c+1))/2, the trip at
    the neighbour taken from the weights (c-1 and c when c = 63)."""
    if c_cal < 63:
        return -(sig + sig + model_trip(c_cal + 1, offset, w) - model_trip(c_cal, offset, w)) / 2
    return -(sig + sig - (model_trip(c_cal, offset, w) - model_trip(c_cal - 1, offset, w))) / 2


def delay_of(log):
    """{rise, fall, reversal, delay} in ns from the delay deck's log; delay is the worse edge.

    Where the decision at trip + 1 mV fell back within its cycle (the deck prints `reversal`,
    CLK to that fall), OUT is already low at the second edge and the falling edge has no delay
    of its own: fall is None and delay is the rising edge's.
    """
    def within(name):
        seconds = value(log, name, "delay")
        if not 0 < seconds < PERIOD:
            raise MeasureError(f"delay: {name} = {seconds:.6g} s is outside one clock period")
        return seconds * 1e9

    found = {"rise": within("delay_rise"), "fall": None, "reversal": None}
    if re.search(NAME_VALUE.format(name="reversal"), log, re.M):
        found["reversal"] = within("reversal")
    else:
        found["fall"] = within("delay_fall")
    found["delay"] = max(v for v in (found["rise"], found["fall"]) if v is not None)
    return found


def tint_of(log):
    """The noise deck's integration time T in s; it must end within CK's high half-period."""
    tint = value(log, "noise_tint", "noise")
    if not 0 < tint < PERIOD / 2:
        raise MeasureError(f"noise: T = {tint:.6g} s is outside CK's high half-period (0, {PERIOD / 2:.3g} s)")
    return tint


def channel_code(folder, vdd):
    """(transistor code one period after DONE rose, rising CLK edges from reset release to DONE)."""
    data = read_wrdata(Path(folder) / "channel.dat",
                       ["v(clk)", "v(done)", "v(rst_n)"] + channel_measure.TRIM, "time")
    try:
        done_at, cycles, code = channel_measure.calibration_end(data, vdd / 2, PERIOD)
    except MeasureError as error:
        raise MeasureError(f"channel: {error}") from error
    if done_at is None:
        raise MeasureError(f"channel: DONE did not rise by the end of the run ({data['time'][-1] * 1e9:.1f} ns)")
    return code, cycles


def fingerprints_agree(prints):
    """Fails unless every deck's fingerprint (uV) lies within FINGERPRINT_TOL_UV of the others."""
    if not prints:
        raise MeasureError("no fingerprint")
    low = min(prints, key=prints.get)
    high = max(prints, key=prints.get)
    if prints[high] - prints[low] > FINGERPRINT_TOL_UV:
        raise MeasureError(f"fingerprints differ: {low} {prints[low]:.6g} uV, {high} {prints[high]:.6g} uV "
                           "(the decks did not simulate one die: design review R5)")


def run_model(vvp, image, params, seed):
    """The model's printed figures: model_code, model_cycles, model_residual_mv."""
    image = Path(image)
    if not image.is_file():
        raise MeasureError(f"the model image {image} does not exist (make model)")
    args = [vvp, "-n", str(image)] + [f"+{k}={v:.9g}" for k, v in params.items()] + [f"+seed={seed}"]
    try:
        done = subprocess.run(args, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise MeasureError(f"model: cannot start {vvp}: {error}") from error
    if done.returncode != 0:
        raise MeasureError(f"model: {vvp} exited {done.returncode}: {done.stdout.strip()[-300:]}")
    found = {name: value(done.stdout, name, "model")
             for name in ("model_code", "model_cycles", "model_residual_mv")}
    code = found["model_code"]
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"model: model_code {code} is not a 6-bit code")
    return found


# --- the bench ------------------------------------------------------------------------------

def bench(args, say):
    """Runs the decks and the model; say(line) prints as it goes. Returns the figure lines."""
    start = time.monotonic()
    folder = run_dir(args.dir)
    header = env_path(args.header, "SIGNOFF_HEADER")
    netlist = env_path(args.netlist, "SIGNOFF_NETLIST")
    seed = args.seed if args.seed is not None else int(env_param("seed"))
    temp = args.temp if args.temp is not None else env_param("temp")
    vdd = env_param("vdd")
    fields = {"HEADER": header.resolve(), "NETLIST": netlist.resolve(), "ROOT": ROOT,
              "FINGERPRINT": fingerprint_expression(input_pair(netlist.read_text(errors="replace")))}
    prints, cpu = {}, {}

    def deck(name, extra=None):
        template = (DECKS / f"{name}.sp").read_text()
        log, seconds = run_deck(name, render(template, {**fields, **(extra or {})}), folder, args.ngspice)
        prints[name] = value(log, "fingerprint_uv", name)
        cpu[name] = seconds
        say(f"{PROG}: {name} deck: {seconds:.1f} s of CPU")
        return log

    trips = trips_of(deck("trips"))
    offset, w = weights(trips)
    volts = {"OFFSET": f"{offset / 1e3:.9g}"}
    volts.update({f"W{i}": f"{wi / 1e3:.9g}" for i, wi in enumerate(w)})
    gap = gap_of(deck("gap", volts), offset, w)
    delay = delay_of(deck("delay", {"VHI": f"{(offset + 1) / 2e3:.9g}",
                                    "VLO": f"{(offset - 1) / 2e3:.9g}"}))
    if delay["reversal"] is not None:
        say(f"{PROG}: the decision at trip + 1 mV fell back {delay['reversal']:.3f} ns after its clock "
            "edge: delay_ns is the rising edge's")
    tint = tint_of(deck("noise"))
    noise_lines = noise_measure.measure(argparse.Namespace(dir=str(Path(folder) / "noise"), temp=temp))
    noise = dict(line for line in noise_lines if isinstance(line, tuple))
    deck("channel", {"TSTOP": CHANNEL_STOP, "LOGIC": logic_image(folder)})
    transistor_code, transistor_cycles = channel_code(Path(folder) / "channel", vdd)
    fingerprints_agree(prints)

    params = {"offset_mv": offset}
    params.update({f"w{i}_mv": wi for i, wi in enumerate(w)})
    params.update({"gap_mv": gap["gap"], "noise_uv": noise["noise_uv"], "delay_ns": delay["delay"]})
    model = run_model(args.vvp, args.model_image, params, seed)
    model_code = int(model["model_code"])

    lines = [f"{PROG}: parameters from the transistors (extracted core where signoff supplies it); "
             "noise is an estimate from .noise"]
    lines += [(name, v) for name, v in params.items()]
    c_cal, sig_trip = gap["c_cal"], gap["signal_trip"]
    lines += [("cal_code", c_cal), ("cal_trip_mv", gap["cal_trip"]), ("cal_signal_trip_mv", sig_trip),
              ("path_gap_mv", gap["path_gap"]), ("gap_halfstep_mv", halfstep_gap(c_cal, sig_trip, offset, w)),
              ("additivity_mv", sig_trip - model_trip(c_cal, offset, w)),
              ("delay_rise_ns", delay["rise"])]
    lines += [(f"delay_{edge}_ns", delay[edge]) for edge in ("fall", "reversal") if delay[edge] is not None]
    lines += [("noise_source_uv", noise["noise_source_uv"]), ("noise_tint_ns", tint * 1e9)]
    lines += [(f"fingerprint_{name}_uv", v) for name, v in prints.items()]
    lines += [("transistor_code", transistor_code), ("transistor_cycles", transistor_cycles),
              ("model_code", model_code), ("model_cycles", int(model["model_cycles"])),
              ("model_residual_mv", model["model_residual_mv"]),
              ("code_diff_lsb", abs(model_code - transistor_code))]
    lines.append(f"{PROG}: CPU {sum(cpu.values()):.1f} s in the decks "
                 f"({', '.join(f'{k} {v:.1f}' for k, v in cpu.items())}); wall {time.monotonic() - start:.1f} s")
    return lines


def main(argv=None):
    args = options(argv)

    def say(line):
        print(line, flush=True)
    try:
        lines = bench(args, say)
    except MeasureError as error:
        print(f"{PROG}: cannot measure: {error}", file=sys.stderr)
        return 1
    for line in lines:
        if isinstance(line, tuple):
            name, v = line
            print(f"{name} = {int(v)}" if isinstance(v, int) else f"{name} = {float(v):.6g}")
        else:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
