"""Tests of benches/model_bench.py.

Recorded-style logs in tests/cases/model/ are trimmed from the model bench's decks at tt, seed 1
(extracted core): trips, gap, delay, noise (with noise.dat) and channel. delay_reordered.log is
the delay deck of the same seed with the fixture placed before the analog top (design review R5):
its fingerprint differs. delay_reversed.log is the delay deck at slow_cold, seed 4, whose decision
at trip + 1 mV fell back within its cycle. noise_early.log is the noise deck's earlier form at
slow_cold, seed 8: T from FN and FP each falling by |Vtp| at zero input, where the first stage
decided early and FN never got there; noise_balance.log (with noise_balance.dat) is the present
deck on the same die: T from the common mode of FN and FP at the first stage's balance. Made-up
records give the other known answers. The end-to-end tests run
the script with stand-ins for ngspice (replaying the recorded logs) and for the model's runner.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as mb  # noqa: E402
import noise_measure  # noqa: E402
from measure_io import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SCRIPT = ROOT / "benches" / "model_bench.py"

# the trips deck's record: trip point (mV) at each code
TRIPS = {32: 0.791016, 33: 1.72187, 34: 2.64416, 36: 4.45685, 40: 8.0866, 48: 15.4243, 0: -28.6632}
WEIGHTS = [1.72187 - 0.791016, 2.64416 - 0.791016, 4.45685 - 0.791016, 8.0866 - 0.791016,
           15.4243 - 0.791016, 0.791016 + 28.6632]
FINGERPRINT = 1533.47
REORDERED = 1470.83


def case(name):
    return (CASES / name).read_text()


# --- parameters -----------------------------------------------------------------------------

def test_weights_known_answer():
    offset, w = mb.weights(mb.trips_of(case("trips.log")))
    assert offset == pytest.approx(0.791016, abs=1e-9)
    assert w == pytest.approx(WEIGHTS, abs=1e-9)
    # bit 5 is set at code 32: its weight is trip(32) - trip(0), about 29.45 mV, not -29.45
    assert w[5] == pytest.approx(29.454216, abs=1e-6)


def test_weight_of_the_wrong_sign_fails():
    swapped = dict(TRIPS)
    swapped[0] = 30.0  # code 0 above code 32
    with pytest.raises(MeasureError, match="w5"):
        mb.weights(swapped)
    low = dict(TRIPS)
    low[33] = 0.5  # code 33 below code 32
    with pytest.raises(MeasureError, match="w0"):
        mb.weights(low)


def test_missing_trip_fails():
    text = case("trips.log").replace("trip_mv_code_40 = 8.0866\n", "")
    with pytest.raises(MeasureError, match="trip_mv_code_40"):
        mb.trips_of(text)
    with pytest.raises(MeasureError, match="not a number"):
        mb.trips_of(case("trips.log").replace("trip_mv_code_48 = 15.4243", "trip_mv_code_48 = 15.4x"))


def test_model_trip_known_answer():
    w = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    assert mb.model_trip(32, 0.5, w) == pytest.approx(0.5)
    assert mb.model_trip(31, 0.5, w) == pytest.approx(-0.5)
    assert mb.model_trip(0, 0.5, w) == pytest.approx(-31.5)
    assert mb.model_trip(63, 0.5, w) == pytest.approx(31.5)


def test_gap_known_answer():
    offset, w = mb.weights(TRIPS)
    gap = mb.gap_of(case("gap.log"), offset, w)
    assert gap["c_cal"] == 31
    assert gap["cal_trip"] == pytest.approx(-0.207115)
    assert gap["signal_trip"] == pytest.approx(-0.143875)
    model31 = offset - w[5] + sum(w[:5])
    assert model31 == pytest.approx(-0.284, abs=1e-3)
    # cal trip less the model's trip at c (not the reverse)
    assert gap["gap"] == pytest.approx(-0.207115 - model31, abs=1e-9)
    assert gap["gap"] == pytest.approx(0.0773, abs=1e-3)
    assert gap["path_gap"] == pytest.approx(-0.207115 + 0.143875, abs=1e-9)


def test_gap_needs_its_lines():
    offset, w = mb.weights(TRIPS)
    with pytest.raises(MeasureError, match="cal_trip_mv_code_31"):
        mb.gap_of(case("gap.log").replace("cal_trip_mv_code_31", "cal_trip_code_31"), offset, w)
    with pytest.raises(MeasureError, match="6-bit"):
        mb.gap_of(case("gap.log").replace("cal_code = 31", "cal_code = 64"), offset, w)


def test_halfstep_gap_known_answer():
    w = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    # trip(31) = -0.4, trip(32) = trip(31) + 1: the zero halfway, -(-0.4 + 0.6)/2
    assert mb.halfstep_gap(31, -0.4, 0.0, w) == pytest.approx(-0.1)
    # at 63, the codes 62 and 63
    assert mb.halfstep_gap(63, -2.0, 0.0, w) == pytest.approx(2.5)


def delay_log(rise, fall):
    return (f"delay_rise          =  {rise:.6e} targ=  3.5e-09 trig=  2.6e-09\n"
            f"delay_fall          =  {fall:.6e} targ=  9.4e-09 trig=  7.6e-09\n")


def test_delay_takes_the_worse_edge_in_both_orders():
    assert mb.delay_of(case("delay.log"))["delay"] == pytest.approx(1.756481)
    assert mb.delay_of(delay_log(0.8e-9, 1.3e-9))["delay"] == pytest.approx(1.3)
    assert mb.delay_of(delay_log(1.3e-9, 0.8e-9))["delay"] == pytest.approx(1.3)
    both = mb.delay_of(delay_log(0.8e-9, 1.3e-9))
    assert (both["rise"], both["fall"], both["reversal"]) == (pytest.approx(0.8), pytest.approx(1.3), None)


def test_delay_after_a_decision_that_fell_back():
    # slow_cold, seed 4: OUT rose 1.366 ns after the first edge and fell 2.824 ns after it
    found = mb.delay_of(case("delay_reversed.log"))
    assert found["rise"] == pytest.approx(1.366495)
    assert found["fall"] is None
    assert found["reversal"] == pytest.approx(2.823811)
    assert found["delay"] == pytest.approx(1.366495)


def test_delay_garbled_or_missing_fails():
    with pytest.raises(MeasureError, match="delay_fall"):
        mb.delay_of(delay_log(0.8e-9, 1.3e-9).splitlines()[0])
    with pytest.raises(MeasureError, match="delay_rise"):
        mb.delay_of(case("delay_reversed.log").replace("delay_rise", "delay_up"))
    with pytest.raises(MeasureError, match="outside one clock period"):
        mb.delay_of(delay_log(0.8e-9, 6e-9))
    with pytest.raises(MeasureError, match="outside one clock period"):
        mb.delay_of(delay_log(-0.8e-9, 1e-9))
    # the delay bench's fall measure where the first decision fell back: negative
    with pytest.raises(MeasureError, match="outside one clock period"):
        mb.delay_of(delay_log(1.366495e-9, -2.176123e-9))


# --- fingerprints (design review R5) --------------------------------------------------------

def recorded_prints(delay="delay.log"):
    logs = {"trips": "trips.log", "gap": "gap.log", "delay": delay, "noise": "noise.log",
            "channel": "channel.log"}
    return {deck: mb.value(case(name), "fingerprint_uv", deck) for deck, name in logs.items()}


def test_recorded_decks_of_one_seed_agree():
    prints = recorded_prints()
    assert set(prints.values()) == {FINGERPRINT}
    mb.fingerprints_agree(prints)


def test_a_reordered_deck_fails():
    prints = recorded_prints("delay_reordered.log")
    assert prints["delay"] == REORDERED
    with pytest.raises(MeasureError, match="fingerprints differ"):
        mb.fingerprints_agree(prints)


@pytest.mark.parametrize("odd", ["trips", "channel"])
def test_an_odd_fingerprint_fails_first_or_last(odd):
    prints = {deck: FINGERPRINT for deck in ("trips", "gap", "delay", "noise", "channel")}
    prints[odd] = FINGERPRINT + 0.2
    with pytest.raises(MeasureError, match=odd):
        mb.fingerprints_agree(prints)
    prints[odd] = FINGERPRINT - 0.2
    with pytest.raises(MeasureError, match=odd):
        mb.fingerprints_agree(prints)
    prints[odd] = FINGERPRINT + 0.05  # printing's last digits
    mb.fingerprints_agree(prints)


def test_no_fingerprint_fails():
    with pytest.raises(MeasureError):
        mb.fingerprints_agree({})
    with pytest.raises(MeasureError, match="fingerprint_uv"):
        mb.value(case("delay.log").replace("fingerprint_uv", "fingerprint"), "fingerprint_uv", "delay")


def test_input_pair_of_the_extracted_core():
    pair = mb.input_pair(case("core_extracted.spice"))
    assert pair["CINP"] == [f"@m.xdut.xco.x{n}.msky130_fd_pr__nfet_01v8[delvto]" for n in (2, 43, 161, 185)]
    assert pair["CINN"] == [f"@m.xdut.xco.x{n}.msky130_fd_pr__nfet_01v8[delvto]" for n in (1, 90, 126, 160)]
    expression = mb.fingerprint_expression(pair)
    assert expression.startswith("1e6*((@m.xdut.xco.x2.")
    assert ")/4 - (@m.xdut.xco.x1." in expression


def test_input_pair_of_the_schematic():
    text = (".subckt ristrim_core CINP CINN CK CKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDDA VSSA\n"
            "XM1 FN CINP SN VSSA sky130_fd_pr__nfet_01v8 w=32 l=0.2 nf=4\n"
            "XM2 FP CINN SP VSSA\n+ sky130_fd_pr__nfet_01v8 w=32 l=0.2 nf=4\n"
            "XMC1 FP FN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends ristrim_core\n")
    pair = mb.input_pair(text)
    assert pair == {"CINP": ["@m.xdut.xco.xm1.msky130_fd_pr__nfet_01v8[delvto]"],
                    "CINN": ["@m.xdut.xco.xm2.msky130_fd_pr__nfet_01v8[delvto]"]}


def test_input_pair_missing_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        mb.input_pair(".subckt ristrim_frontend A B\n.ends\n")
    text = case("core_extracted.spice")
    with pytest.raises(MeasureError, match="CINN"):
        mb.input_pair("\n".join(line for line in text.splitlines()
                                 if not (line.startswith("X") and line.split()[2] == "CINN")))


# --- decks and their logs -------------------------------------------------------------------

def test_render_fills_every_field():
    assert mb.render(".include @HEADER@\nlet x = @W0@\n", {"HEADER": "/a/h.spice", "W0": 0.001}) == \
        ".include /a/h.spice\nlet x = 0.001\n"
    with pytest.raises(MeasureError, match="W1"):
        mb.render("let x = @W0@ + @W1@\n", {"W0": 1})


def test_every_deck_has_its_fields():
    fields = {"HEADER": "h", "NETLIST": "n", "ROOT": "r", "FINGERPRINT": "0", "OFFSET": 0,
              "TSTOP": "590n", "LOGIC": "l", "VHI": 0, "VLO": 0, **{f"W{i}": 1 for i in range(6)}}
    for deck in ("trips", "gap", "delay", "noise", "channel"):
        text = mb.render((mb.DECKS / f"{deck}.sp").read_text(), fields)
        # the analog top first, before any bench cell (design review R5)
        instances = [line.split()[0] for line in text.splitlines() if line[:1] in "xX"]
        assert instances[0] == "xdut", deck
        assert "fingerprint_uv" in text


def test_logic_image_path_is_relative_and_lower_case():
    # a run folder under build/, as signoff makes it, with capitals in its name
    top = mb.ROOT / "build" / "pytest_logic_image"
    folder = top / "Run_A" / "tt_sample_1"
    (folder / "channel").mkdir(parents=True, exist_ok=True)
    try:
        path = mb.logic_image(folder)
        assert not path.startswith("/")
        assert path == path.lower()
        assert (folder / "channel" / path).resolve() == mb.LOGIC_IMAGE.resolve()
    finally:
        shutil.rmtree(top)


def test_recorded_logs_pass_the_log_check():
    for name in ("trips.log", "gap.log", "delay.log", "delay_reversed.log", "noise.log", "channel.log"):
        mb.check_log(name, case(name))


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 2.6e-09, timestep = 1.25e-20",
    "meas tran delay_fall when v(out)=0.9 fall=1 failed!",
    "Instance: acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
    "This VVP simulation has already run and can not be reused",
])
def test_a_failed_run_fails(line):
    with pytest.raises(MeasureError):
        mb.check_log("deck", case("delay.log") + line + "\n")


def test_a_non_zero_exit_fails():
    with pytest.raises(MeasureError, match="exited 1"):
        mb.check_log("deck", case("delay.log"), returncode=1)


# --- the noise deck's integration time ------------------------------------------------------

def noise_log(tint):
    return f"fingerprint_uv = 1533.47\nnoise_g0 = 0.00243254\nnoise_tint = {tint}\nnoise_rt = 1000\n"


def test_integration_time_known_answer():
    assert mb.tint_of(case("noise.log")) == pytest.approx(4.7313e-10)
    assert mb.tint_of(case("noise_balance.log")) == pytest.approx(1.01257e-9)


@pytest.mark.parametrize("tint", ["0", "-4.7e-10", "2.6e-09", "5e-09"])
def test_integration_time_outside_ck_high_fails(tint):
    with pytest.raises(MeasureError, match="half-period"):
        mb.tint_of(noise_log(tint))


def test_integration_time_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="noise_tint"):
        mb.tint_of(noise_log("1e-9").replace("noise_tint", "noise_t"))
    with pytest.raises(MeasureError, match="not a number"):
        mb.tint_of(noise_log("1.0x-9"))


def test_early_decision_at_zero_input_fails():
    # slow_cold, seed 8, the deck's earlier form: FN never fell by |Vtp|; T was left at 0
    log = case("noise_early.log")
    with pytest.raises(MeasureError, match="out of interval"):
        mb.check_log("noise", log)
    with pytest.raises(MeasureError, match="half-period"):
        mb.tint_of(log)


def test_the_same_die_at_its_balance(tmp_path):
    # the present deck on the same die (same fingerprint): T from the common mode, a figure
    early, balance = case("noise_early.log"), case("noise_balance.log")
    assert mb.value(balance, "fingerprint_uv", "noise") == mb.value(early, "fingerprint_uv", "noise") == 2905.47
    mb.check_log("noise", balance)
    assert "first-stage balance at 3.79883 mV" in balance
    (tmp_path / "run.log").write_text(balance)
    (tmp_path / "noise.dat").write_text(case("noise_balance.dat"))
    found = dict(line for line in noise_measure.measure(argparse.Namespace(dir=str(tmp_path), temp=-20.0))
                 if isinstance(line, tuple))
    assert found["noise_uv"] == pytest.approx(146.64, abs=0.01)


def test_noise_deck_takes_t_from_the_common_mode():
    deck = (mb.DECKS / "noise.sp").read_text()
    assert "meas tran tcm when fcm=" in deck
    assert "tfn" not in deck and "tfp" not in deck


# --- the channel record ---------------------------------------------------------------------

def write_channel(path, code=30, done_at=575.25e-9, stop=590e-9, vdd=1.8):
    """channel.dat as wrdata writes it: 200 MHz clock rising at 2.5 ns + 5k ns, RST_N released at
    11 ns, the code settling to `code` from 500 ns, DONE rising at done_at."""
    t = np.arange(0, stop + 1e-13, 0.05e-9)
    phase = np.mod(t - 2.5e-9, 5e-9)
    clk = np.where((t >= 2.5e-9) & (phase < 2.5e-9), vdd, 0.0)
    rst = np.where(t >= 11e-9, vdd, 0.0)
    done = np.where(t >= done_at, vdd, 0.0)
    codes = np.where(t >= 500e-9, code, 32)
    trims = [np.where((codes >> b) & 1, vdd, 0.0) for b in range(5, -1, -1)]
    names = ["time", "v(clk)", "v(done)", "v(rst_n)"] + [f"v(trim{b})" for b in range(5, -1, -1)]
    rows = np.column_stack([t, clk, done, rst] + trims)
    lines = [" ".join(f"{n:<15}" for n in names)] + [" ".join(f"{x: .8e}" for x in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def test_channel_code_known_answer(tmp_path):
    write_channel(tmp_path / "channel.dat", code=30)
    code, cycles = mb.channel_code(tmp_path, 1.8)
    assert code == 30
    # rising edges after 11 ns and before 575.25 ns: 12.5 ... 572.5 ns
    assert cycles == 113


def test_channel_without_done_fails(tmp_path):
    write_channel(tmp_path / "channel.dat", done_at=1e-6)
    with pytest.raises(MeasureError, match="DONE did not rise"):
        mb.channel_code(tmp_path, 1.8)
    with pytest.raises(MeasureError, match="does not exist"):
        mb.channel_code(tmp_path / "none", 1.8)


# --- the model's runner (a stand-in here) ---------------------------------------------------

def stand_in(path, body):
    path.write_text("#!/usr/bin/env python3\nimport os, sys\n" + body)
    path.chmod(0o755)
    return str(path)


def test_model_run_and_its_arguments(tmp_path):
    image = tmp_path / "model.vvp"
    image.write_text("")
    vvp = stand_in(tmp_path / "vvp", "open(os.environ['ARGS_OUT'], 'w').write(' '.join(sys.argv[1:]))\n"
                   "print('model_code = 31'); print('model_cycles = 107'); print('model_residual_mv = -0.2845')\n")
    os.environ["ARGS_OUT"] = str(tmp_path / "args")
    try:
        got = mb.run_model(vvp, image, {"offset_mv": 0.791016, "gap_mv": -0.25}, 7)
    finally:
        del os.environ["ARGS_OUT"]
    assert got == {"model_code": 31, "model_cycles": 107, "model_residual_mv": -0.2845}
    args = (tmp_path / "args").read_text().split()
    assert args == ["-n", str(image), "+offset_mv=0.791016", "+gap_mv=-0.25", "+seed=7"]


@pytest.mark.parametrize("body, why", [
    ("print('model_code = 31'); sys.exit(1)\n", "exited 1"),
    ("print('model_code = 31'); print('model_cycles = 107')\n", "model_residual_mv"),
    ("print('model_code = x'); print('model_cycles = 107'); print('model_residual_mv = 0')\n", "not a number"),
    ("print('model_code = 64'); print('model_cycles = 107'); print('model_residual_mv = 0')\n", "6-bit"),
])
def test_model_failures(tmp_path, body, why):
    image = tmp_path / "model.vvp"
    image.write_text("")
    with pytest.raises(MeasureError, match=why):
        mb.run_model(stand_in(tmp_path / "vvp", body), image, {"offset_mv": 0.0}, 1)


def test_model_image_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="make model"):
        mb.run_model("vvp", tmp_path / "none.vvp", {"offset_mv": 0.0}, 1)


# --- end to end, with stand-ins for ngspice and the model's runner --------------------------

FAKE_NGSPICE = f"""
deck = sys.argv[-1][:-3]
if deck == os.environ.get('FAIL_DECK'):
    print('Error: the deck failed'); sys.exit(1)
name = deck + '.log'
if deck == os.environ.get('REORDERED_DECK'):
    name = deck + '_reordered.log'
sys.stdout.write(open(os.path.join({str(CASES)!r}, name)).read())
if deck == 'noise':
    open('noise.dat', 'w').write(open(os.path.join({str(CASES)!r}, 'noise.dat')).read())
if deck == 'channel':
    sys.path.insert(0, {str(ROOT / 'tests')!r})
    import test_model_bench
    test_model_bench.write_channel('channel.dat', code=int(os.environ.get('CHANNEL_CODE', '30')))
"""

FAKE_VVP = "print('model_code = 31'); print('model_cycles = 107'); print('model_residual_mv = -0.2845')\n"


def run_bench(tmp_path, **env):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text(case("core_extracted.spice"))
    image = tmp_path / "model.vvp"
    image.write_text("")
    full = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_SEED="1", SIGNOFF_TEMP="27",
                SIGNOFF_VDD="1.8", **env)
    return subprocess.run([sys.executable, str(SCRIPT), "--ngspice", stand_in(tmp_path / "ngspice", FAKE_NGSPICE),
                           "--vvp", stand_in(tmp_path / "vvp", FAKE_VVP), "--model-image", str(image)],
                          cwd=ROOT, env=full, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, sep, text = line.partition(" = ")
        if sep:
            found[name] = float(text)
    return found


def test_end_to_end_known_answers(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["offset_mv"] == pytest.approx(0.791016, abs=1e-6)
    for i, wi in enumerate(WEIGHTS):
        assert got[f"w{i}_mv"] == pytest.approx(wi, rel=1e-5)
    assert got["gap_mv"] == pytest.approx(0.0773, abs=1e-3)
    assert got["path_gap_mv"] == pytest.approx(-0.06324, abs=1e-5)
    assert got["delay_ns"] == pytest.approx(1.75648, abs=1e-5)
    assert got["noise_uv"] == pytest.approx(184.28, abs=0.01)
    assert got["noise_tint_ns"] == pytest.approx(0.47313, abs=1e-5)
    assert got["transistor_code"] == 30
    assert got["model_code"] == 31
    assert got["code_diff_lsb"] == 1
    for deck in ("trips", "gap", "delay", "noise", "channel"):
        assert got[f"fingerprint_{deck}_uv"] == FINGERPRINT
    # the decks the script wrote: signoff's header and netlist included, the fingerprint filled in
    deck = (tmp_path / "run" / "trips" / "trips.sp").read_text()
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert "@m.xdut.xco.x185.msky130_fd_pr__nfet_01v8[delvto]" in deck
    assert "CPU" in done.stdout and "wall" in done.stdout


def test_end_to_end_code_difference_either_way(tmp_path):
    done = run_bench(tmp_path, CHANNEL_CODE="34")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["code_diff_lsb"] == 3


def test_end_to_end_reordered_deck_fails(tmp_path):
    done = run_bench(tmp_path, REORDERED_DECK="delay")
    assert done.returncode == 1
    assert "fingerprints differ" in done.stderr
    assert "code_diff_lsb" not in done.stdout


def test_end_to_end_failed_deck_fails(tmp_path):
    done = run_bench(tmp_path, FAIL_DECK="gap")
    assert done.returncode == 1
    assert "gap: ngspice exited 1" in done.stderr
    assert "code_diff_lsb" not in done.stdout


def test_end_to_end_without_signoff_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                          env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")})
    assert done.returncode == 1
    assert "cannot measure" in done.stderr
    assert done.stdout == ""
