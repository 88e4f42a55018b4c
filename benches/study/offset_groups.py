#!/usr/bin/env python3
"""The untrimmed offset's contributors, one device group at a time (a study outside CI).

    offset_groups.py prepare --netlist CELLS --out DIR
    offset_groups.py table --samples N DIR/offset_all DIR/offset_GROUP ...

prepare: CELLS is a netlist that signoff wrote for a bench run with the core extracted (a run
folder's cells.spice); its subcircuit ristrim_core is the drawn core as signoff simulates it.
For each group below, DIR/GROUP/ holds a copy of the channel's four cells, the core from CELLS
and the other blocks from analog/, with `mult=1e6` on that group's devices, and DIR/GROUP.toml
a configuration that simulates those copies with the offset bench. The kit's mult enters only
the mismatch term (AGAUSS(0,1,1)/sqrt(l*w*mult)): the group's mismatch is scaled by 1e-3 while
every device still takes its draw, so the other devices keep theirs. Group `none` changes no
device: its runs must repeat the extracted core's.

table: each argument is the --out folder of one offset run, named offset_LABEL (offset_all:
every device's mismatch; offset_GROUP: that group's off), read as benches/mc_summary.py reads
it. Prints a Markdown table: the group, the sigma of offset_mv with its mismatch off, and its
share of the variance, sigma_all^2 - sigma_without^2 (mV^2 and % of sigma_all^2); then the sum
of the shares. Fails, printing nothing, on a missing or short run.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure_io import MeasureError, main_guard  # noqa: E402
import mc_summary  # noqa: E402

CELLS = ["ristrim_frontend", "ristrim_clkdrv", "ristrim_core", "ristrim_srlatch"]
SCALE = "mult=1e6"
# groups of the core, then whole blocks; dummies (every terminal on VSSA) belong to none
CORE_GROUPS = ["pair", "switches", "tail", "precharge", "control", "latch_mr", "latch_mlmp",
               "latch_tail", "trim"]
BLOCK_GROUPS = {"frontend": "ristrim_frontend", "clkdrv": "ristrim_clkdrv", "srlatch": "ristrim_srlatch"}
GROUPS = ["none"] + CORE_GROUPS + list(BLOCK_GROUPS)
NAMES = {"none": "none off (check)", "pair": "input pair", "switches": "switches under the pair",
         "tail": "tail", "precharge": "precharge PMOS", "control": "control PMOS",
         "latch_mr": "latch Mr", "latch_mlmp": "latch Mln/Mlp", "latch_tail": "latch tail",
         "trim": "trim units + drivers", "frontend": "front end", "clkdrv": "clock driver",
         "srlatch": "SR latch"}
TRIM_NET = re.compile(r"^(trim\d|sdn\d|sdp\d)$")


def statements(text):
    """The netlist's lines with continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt(text, name):
    """The statements of subcircuit name, .subckt and .ends lines included."""
    lines = statements(text)
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"the netlist holds {len(start)} subcircuits {name}; one is needed")
    for j in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[j], re.I):
            return lines[start[0]:j + 1]
        if re.match(r"\.subckt\b", lines[j], re.I):
            break
    raise MeasureError(f"the subcircuit {name} has no .ends")


def device(line):
    """(drain, gate, source, model) of a kit MOS instance line, or None for another line."""
    cells = line.split()
    if len(cells) < 6 or not cells[0].lower().startswith("x") or "fet" not in cells[5].lower():
        return None
    return cells[1].lower(), cells[2].lower(), cells[3].lower(), cells[5].lower()


def core_group(line):
    """The group of one device line of the extracted (or drawn-alike) core; None for a dummy."""
    d, g, s, model = device(line)
    nmos = "nfet" in model
    ends = {d, s}
    if {d, g, s} == {"vssa"}:
        return None
    rails = {"vdda", "vssa"}
    if g in ("cinp", "cinn") and nmos and ends <= {"fn", "fp", "sn", "sp"}:
        return "pair"
    if g in ("fn", "fp") and nmos and ends and all(TRIM_NET.match(n) for n in ends):
        return "trim"
    if TRIM_NET.match(g) and all(TRIM_NET.match(n) or n in rails for n in ends):
        return "trim"
    if g in ("fn", "fp") and nmos and ends <= {"sn", "sp", "tail"}:
        return "switches"
    if g in ("fn", "fp") and nmos and ends <= {"outp", "outn", "vssa"}:
        return "latch_mr"
    if g in ("fn", "fp") and not nmos and ends <= {"fn", "fp", "vdda"}:
        return "control"
    if g == "ck" and nmos and ends <= {"tail", "vssa"}:
        return "tail"
    if g == "ck" and not nmos and ends <= {"fn", "fp", "vdda"}:
        return "precharge"
    if g == "ckb" and not nmos and ends <= {"lt", "vdda"}:
        return "latch_tail"
    if g in ("outp", "outn") and ends <= {"outp", "outn", "lt", "vssa"}:
        return "latch_mlmp"
    raise MeasureError(f"the core's device is in no group: {line.strip()}")


def core_groups(lines):
    """{group: [line indices]} of a ristrim_core subcircuit's statements; every group present."""
    found = {group: [] for group in CORE_GROUPS}
    for i, line in enumerate(lines):
        if device(line) is not None:
            group = core_group(line)
            if group is not None:
                found[group].append(i)
    empty = [group for group, where in found.items() if not where]
    if empty:
        raise MeasureError(f"no device of group(s) {', '.join(empty)} in ristrim_core")
    return found


def scaled(lines, which):
    """The statements with SCALE added to the lines at indices which."""
    which = set(which)
    return [f"{line} {SCALE}" if i in which else line for i, line in enumerate(lines)]


def cell_texts(core_lines, group):
    """{cell: netlist text} of the four cells with group's devices scaled."""
    texts = {}
    for cell in CELLS:
        lines = core_lines if cell == "ristrim_core" else subckt((ROOT / "analog" / f"{cell}.sp").read_text(), cell)
        which = []
        if cell == "ristrim_core" and group in CORE_GROUPS:
            which = core_groups(lines)[group]
        elif BLOCK_GROUPS.get(group) == cell:
            which = [i for i, line in enumerate(lines) if line.lower().startswith("x")]
        texts[cell] = "\n".join(scaled(lines, which)) + "\n"
    return texts


def config_text(folder):
    return (f"# study copy: the cells in {folder}/\n"
            'include = "signoff/ristrim.limits.toml"\n\n[library]\n'
            f"cells = [{', '.join(repr(c).replace(chr(39), chr(34)) for c in CELLS)}]\n"
            f'schematic = "{folder}/{{cell}}.sp"\n\n'
            '[[bench]]\nname = "offset"\ndeck = "benches/offset.sp"\n')


def prepare(args):
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist} does not exist")
    core = subckt(netlist.read_text(errors="replace"), "ristrim_core")
    counts = {group: len(where) for group, where in core_groups(core).items()}
    out = Path(args.out)
    for group in GROUPS:
        folder = out / group
        folder.mkdir(parents=True, exist_ok=True)
        for cell, text in cell_texts(core, group).items():
            (folder / f"{cell}.sp").write_text(text)
        (out / f"{group}.toml").write_text(config_text(folder.as_posix()))
    return [f"offset_groups: {len(GROUPS)} configurations in {out}; core devices a group: "
            + ", ".join(f"{g} {n}" for g, n in counts.items())]


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def table(args):
    runs = {}
    for folder in args.runs:
        bench, label, values = mc_summary.record(folder, args.samples)
        if bench != "offset":
            raise MeasureError(f"{folder} is a {bench} run, not an offset run")
        if label != "all" and label not in GROUPS:
            raise MeasureError(f"{folder}: {label} is neither all nor a group ({', '.join(GROUPS)})")
        if label in runs:
            raise MeasureError(f"two runs of {label}")
        runs[label] = values
    if "all" not in runs:
        raise MeasureError("no offset_all run: the shares need every device's mismatch")
    base = sigma(runs["all"])
    lines = [f"offset_groups: {args.samples} samples; sigma with every device's mismatch {base:.3f} mV",
             "| Group off | Sigma, mV | Share, mV^2 | Share, % |", "|---|---|---|---|"]
    total = 0.0
    for label in [g for g in GROUPS if g in runs]:
        without = sigma(runs[label])
        share = base ** 2 - without ** 2
        if label != "none":
            total += share
        lines.append(f"| {NAMES[label]} | {without:.3f} | {share:+.2f} | {100 * share / base ** 2:+.1f} |")
    lines.append(f"| sum of the groups' shares | | {total:+.2f} | {100 * total / base ** 2:+.1f} |")
    return lines


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="step", required=True)
    p = sub.add_parser("prepare", help="write each group's cells and configuration")
    p.add_argument("--netlist", required=True, help="signoff's cells.spice of a run with the core extracted")
    p.add_argument("--out", required=True, help="folder for the groups' copies and configurations")
    t = sub.add_parser("table", help="sigma and share of each group from offset runs")
    t.add_argument("runs", nargs="+", help="--out folders offset_all and offset_GROUP")
    t.add_argument("--samples", type=int, required=True, help="samples each run must hold")
    return parser.parse_args(argv)


if __name__ == "__main__":
    arguments = options()
    main_guard("offset_groups", lambda: (prepare if arguments.step == "prepare" else table)(arguments))
