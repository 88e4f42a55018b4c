"""Tests of benches/study/offset_groups.py.

tests/cases/study/core_devices.spice is the drawn core's extraction as signoff simulates it
(slow_cold run of the model bench), its wiring capacitors left out: 195 devices. The offset
runs of the table are made up, with known sigmas.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "study"))
sys.path.insert(0, str(ROOT / "benches"))

import offset_groups as og  # noqa: E402
from measure_io import MeasureError  # noqa: E402

CORE = ROOT / "tests" / "cases" / "study" / "core_devices.spice"
SCRIPT = ROOT / "benches" / "study" / "offset_groups.py"
COUNTS = {"pair": 8, "switches": 8, "tail": 1, "precharge": 2, "control": 2, "latch_mr": 2,
          "latch_mlmp": 4, "latch_tail": 2, "trim": 154}


def core_lines():
    return og.subckt(CORE.read_text(), "ristrim_core")


# --- groups ---------------------------------------------------------------------------------

def test_groups_of_the_extracted_core():
    lines = core_lines()
    groups = og.core_groups(lines)
    assert {g: len(where) for g, where in groups.items()} == COUNTS
    # 12 dummies (every terminal on VSSA) in no group
    devices = [i for i, line in enumerate(lines) if og.device(line)]
    assert len(devices) == 195
    grouped = sorted(i for where in groups.values() for i in where)
    assert len(grouped) == len(set(grouped)) == 183
    assert all({og.device(lines[i])[k] for k in range(3)} == {"vssa"} for i in set(devices) - set(grouped))


@pytest.mark.parametrize("line, group", [
    ("X3 OUTP fn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15", "latch_mr"),
    ("X9 sn fp tail VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15", "switches"),
    ("X9 fp fn VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15", "control"),
    ("X9 fp CK VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15", "precharge"),
    ("X9 tail CK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=0.3", "tail"),
    ("X9 lt CKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15", "latch_tail"),
    ("X9 OUTN OUTP lt VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15", "latch_mlmp"),
    ("X9 OUTN OUTP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15", "latch_mlmp"),
    ("X9 sdp4 fp sdp4 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.22", "trim"),
    ("X9 sdn2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15", "trim"),
    ("X9 fn CINP sn VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.2", "pair"),
])
def test_each_group_by_its_nets(line, group):
    assert og.core_group(line) == group


def test_a_device_in_no_group_fails():
    with pytest.raises(MeasureError, match="no group"):
        og.core_group("X9 fn OUTP sn VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    lines = core_lines()
    lines.insert(5, "X999 foo bar baz VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    with pytest.raises(MeasureError, match="X999"):
        og.core_groups(lines)


def test_a_missing_group_fails():
    lines = [line for line in core_lines() if not (og.device(line) and og.device(line)[1] == "ck"
                                                   and "nfet" in og.device(line)[3])]
    with pytest.raises(MeasureError, match="tail"):
        og.core_groups(lines)
    with pytest.raises(MeasureError, match="subcircuits ristrim_core"):
        og.subckt(".subckt ristrim_frontend A B\n.ends\n", "ristrim_core")
    with pytest.raises(MeasureError, match="no .ends"):
        og.subckt(".subckt ristrim_core A B\nX1 a b c d sky130_fd_pr__nfet_01v8\n", "ristrim_core")


# --- the scaled copies ----------------------------------------------------------------------

def test_continuation_joined_and_scaled():
    lines = og.subckt(".subckt ristrim_core A\nX1 fn CINP sn VSSA\n+ sky130_fd_pr__nfet_01v8 w=8 l=0.2\n"
                      "C1 fn 0 1f\n.ends\n", "ristrim_core")
    assert lines[1] == "X1 fn CINP sn VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.2"
    assert og.scaled(lines, [1])[1] == "X1 fn CINP sn VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.2 mult=1e6"
    assert og.scaled(lines, [1])[2] == "C1 fn 0 1f"


def scaled_lines(texts):
    return {cell: [line for line in text.splitlines() if line.endswith(og.SCALE)] for cell, text in texts.items()}


def test_only_the_group_is_scaled():
    core = core_lines()
    none = scaled_lines(og.cell_texts(core, "none"))
    assert all(not lines for lines in none.values())
    pair = scaled_lines(og.cell_texts(core, "pair"))
    assert len(pair["ristrim_core"]) == 8
    assert all(og.device(line)[1] in ("cinp", "cinn") for line in pair["ristrim_core"])
    assert not pair["ristrim_frontend"] and not pair["ristrim_clkdrv"] and not pair["ristrim_srlatch"]
    front = scaled_lines(og.cell_texts(core, "frontend"))
    assert not front["ristrim_core"] and not front["ristrim_clkdrv"]
    assert len(front["ristrim_frontend"]) == sum(
        1 for line in og.subckt((ROOT / "analog" / "ristrim_frontend.sp").read_text(), "ristrim_frontend")
        if line.lower().startswith("x"))
    # every other line of the core as it was
    texts = og.cell_texts(core, "latch_mr")
    assert texts["ristrim_core"].replace(" " + og.SCALE, "") == "\n".join(core) + "\n"


def test_prepare_writes_every_group(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "prepare", "--netlist", str(CORE), "--out",
                           str(tmp_path / "cells")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "pair 8" in done.stdout and "trim 154" in done.stdout
    for group in og.GROUPS:
        config = (tmp_path / "cells" / f"{group}.toml").read_text()
        assert 'include = "signoff/ristrim.limits.toml"' in config
        assert f'schematic = "{(tmp_path / "cells" / group).as_posix()}/{{cell}}.sp"' in config
        assert 'deck = "benches/offset.sp"' in config
        assert sorted(p.name for p in (tmp_path / "cells" / group).iterdir()) == sorted(f"{c}.sp" for c in og.CELLS)


def test_prepare_without_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "prepare", "--netlist", str(tmp_path / "none.spice"),
                           "--out", str(tmp_path / "cells")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "does not exist" in done.stderr and done.stdout == ""


# --- the table ------------------------------------------------------------------------------

def write_run(base, label, values, corner="slow_cold"):
    folder = base / f"offset_{label}"
    for k, v in enumerate(values, start=1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: ristrim offset bench\noffset_mv = {v}\n")
    return str(folder)


def table(runs, samples=4):
    return og.table(og.options(["table", "--samples", str(samples)] + runs))


def row(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1, lines
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_table_known_answer_in_both_orders(tmp_path):
    # all: sigma 5 (values +-5 about 0 ... n - 1: sqrt(100/3)); pair off: half of it; tail off: all
    all_ = write_run(tmp_path, "all", [5, -5, 5, -5])
    pair = write_run(tmp_path, "pair", [2.5, -2.5, 2.5, -2.5])
    tail = write_run(tmp_path, "tail", [5, -5, 5, -5])
    s_all = math.sqrt(100 / 3)
    for runs in ([all_, pair, tail], [tail, pair, all_]):
        lines = table(runs)
        assert f"{s_all:.3f} mV" in lines[0]
        got = row(lines, "input pair")
        assert float(got[1]) == pytest.approx(s_all / 2, abs=1e-3)
        assert float(got[2]) == pytest.approx(0.75 * s_all ** 2, abs=0.01)
        assert float(got[3]) == pytest.approx(75.0, abs=0.05)
        assert float(row(lines, "tail")[2]) == pytest.approx(0.0, abs=0.01)
        assert float(row(lines, "sum of the groups' shares")[3]) == pytest.approx(75.0, abs=0.05)


def test_table_share_of_a_group_that_adds_spread(tmp_path):
    # a group whose removal raises sigma has a negative share, not an absolute value
    lines = table([write_run(tmp_path, "all", [1, -1, 1, -1]), write_run(tmp_path, "control", [2, -2, 2, -2])])
    assert float(row(lines, "control PMOS")[2]) < 0


def test_table_failures(tmp_path):
    all_ = write_run(tmp_path, "all", [5, -5, 5, -5])
    with pytest.raises(MeasureError, match="offset_all"):
        table([write_run(tmp_path, "pair", [1, 2, 3, 4])])
    with pytest.raises(MeasureError, match="samples"):
        table([all_, write_run(tmp_path, "trim", [1, 2, 3])])
    with pytest.raises(MeasureError, match="neither all nor a group"):
        table([all_, write_run(tmp_path, "mystery", [1, 2, 3, 4])])
    garbled = write_run(tmp_path, "switches", [1, 2, 3, 4])
    (Path(garbled) / "spec" / "offset" / "slow_cold_sample_2" / "run.log").write_text("offset_mv = 1.2x\n")
    with pytest.raises(MeasureError, match="not a number"):
        table([all_, garbled])
