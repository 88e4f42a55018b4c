#!/usr/bin/env python3
"""The trim step at each crossing of the ranges, from the runs that `make trim-crossings` leaves in build/trim_crossings/.

Each argument is the --out folder of one `signoff sim signoff/ristrim.toml trim --corner C
--samples 0 --at vdd=V --at vddd=V --at temp=T --at vcm=X` run, named C_vddV_tempT_vcmX
(slow_cold_vdd1.62_temp-20_vcm0.9). Its run is DIR/spec/trim/WHERE/run.log, WHERE being the
corner and the conditions as signoff names them (slow_cold_temp_-20.0_vcm_0.9_vdd_1.62_vddd_1.62);
the one run folder whose corner and four conditions are the folder's (vddd = vdd) is read. Its log
holds four lines `trim_step_mv = value` (the average step over codes 0-63, then the 15->16,
31->32 and 47->48 carries), `fine_ratio = value` and `trim_decisions = value`, or, where the
bench's search failed, lines starting `trim:` and no trim step.

Prints one Markdown table row a crossing: its label (corner, supply, temperature, common mode),
the least and greatest of its four trim steps, the fine ratio and the decisions; then a last line
with the least and greatest step over all crossings, each with its crossing, and how many
crossings lie outside the window 0.6-1.4 mV. A crossing whose search failed is listed as a miss
with the bench's `trim:` line and counts as outside; the table is printed and the script then
exits 1. Fails, printing nothing, on a missing folder, run folder or log, a folder not named
C_vddV_tempT_vcmX, no run folder or two for the crossing, a value that is not a number, a
count of trim steps other than four, or a missing fine ratio or decision count.
"""

import argparse
import re
import sys
from pathlib import Path

from measure_io import NUMBER, MeasureError, main_guard, number

WINDOW = (0.6, 1.4)
STEPS = 4
LABEL = re.compile(rf"^(?P<corner>[A-Za-z]\w*?)_vdd(?P<vdd>{NUMBER.pattern})_temp(?P<temp>{NUMBER.pattern})"
                   rf"_vcm(?P<vcm>{NUMBER.pattern})$")


def options(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="--out folders of trim runs, named C_vddV_tempT_vcmX")
    return parser.parse_args(argv)


def crossing(folder):
    """(corner, {condition: value}) that the folder's name asks for."""
    match = LABEL.match(folder.name)
    if not match:
        raise MeasureError(f"the folder {folder.name} is not named CORNER_vddV_tempT_vcmX")
    vdd = number(match.group("vdd"), f"vdd in {folder.name}")
    wanted = {"temp": number(match.group("temp"), f"temp in {folder.name}"),
              "vcm": number(match.group("vcm"), f"vcm in {folder.name}"), "vdd": vdd, "vddd": vdd}
    return match.group("corner"), wanted


def conditions(name, corner):
    """{condition: value} of a run folder's name at this corner, or None for another name."""
    if not name.startswith(corner + "_"):
        return None
    words = name[len(corner) + 1:].split("_")
    if len(words) % 2:
        return None
    found = {}
    for key, text in zip(words[::2], words[1::2]):
        if key in found or not NUMBER.fullmatch(text):
            return None
        found[key] = float(text)
    return found


def run_log(folder, corner, wanted):
    """run.log of the one run folder of this crossing."""
    runs = folder / "spec" / "trim"
    if not runs.is_dir():
        raise MeasureError(f"{runs} does not exist")
    matches = sorted(run for run in runs.iterdir() if run.is_dir() and conditions(run.name, corner) == wanted)
    if len(matches) != 1:
        held = ", ".join(sorted(run.name for run in runs.iterdir())) or "nothing"
        raise MeasureError(f"{runs} holds {len(matches)} run folders of {corner} at "
                           f"{' '.join(f'{k}={v:g}' for k, v in wanted.items())}; one is needed (it holds {held})")
    log = matches[0] / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} does not exist")
    return log


def values(text, name, log):
    """Every value of the lines `name = value` in a log."""
    return [number(found, f"{name} in {log}") for found in re.findall(rf"^\s*{name}\s*=\s*(\S*)", text, re.M)]


def record(folder):
    """{label, steps, ratio, decisions, miss} of one crossing's run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    corner, wanted = crossing(folder)
    label = f"{corner}, {wanted['vdd']:g} V, {wanted['temp']:g} C, vcm {wanted['vcm']:g} V"
    log = run_log(folder, corner, wanted)
    text = log.read_text(errors="replace")
    steps = values(text, "trim_step_mv", log)
    ratios = values(text, "fine_ratio", log)
    decisions = values(text, "trim_decisions", log)
    misses = list(dict.fromkeys(re.findall(r"^\s*(trim:.*?)\s*$", text, re.M)))
    if len(decisions) > 1:
        raise MeasureError(f"{log} has {len(decisions)} lines 'trim_decisions = value'; one is needed")
    if decisions and (decisions[0] < 1 or decisions[0] != int(decisions[0])):
        raise MeasureError(f"trim_decisions in {log} is {decisions[0]:g}, not a count")
    decisions = [int(d) for d in decisions]
    if misses and not steps:
        return {"label": label, "steps": [], "ratio": None, "decisions": decisions[0] if decisions else None,
                "miss": "; ".join(misses)}
    if misses:
        raise MeasureError(f"{log} has {len(steps)} trim steps and the line {misses[0]!r}")
    if len(steps) != STEPS:
        raise MeasureError(f"{log} has {len(steps)} lines 'trim_step_mv = value'; {STEPS} are needed")
    if len(ratios) != 1:
        raise MeasureError(f"{log} has {len(ratios)} lines 'fine_ratio = value'; one is needed")
    if not decisions:
        raise MeasureError(f"{log} has no line 'trim_decisions = value'")
    return {"label": label, "steps": steps, "ratio": ratios[0], "decisions": decisions[0], "miss": ""}


def within(step):
    return WINDOW[0] <= step <= WINDOW[1]


def summary(args, missed):
    window = f"{WINDOW[0]:g}-{WINDOW[1]:g} mV"
    found = [record(folder) for folder in args.runs]
    labels = [one["label"] for one in found]
    if twice := sorted({label for label in labels if labels.count(label) > 1}):
        raise MeasureError(f"the crossing {twice[0]} is given twice")
    lines = [f"| Crossing | Least step, mV | Greatest step, mV | Fine ratio | Decisions | Window {window} |",
             "|---|---|---|---|---|---|"]
    outside = 0
    for one in found:
        decisions = "" if one["decisions"] is None else str(one["decisions"])
        if one["miss"]:
            outside += 1
            lines.append(f"| {one['label']} | none | none | none | {decisions} | miss: {one['miss'].replace('|', '/')} |")
            continue
        least, greatest = min(one["steps"]), max(one["steps"])
        inside = within(least) and within(greatest)
        outside += not inside
        lines.append(f"| {one['label']} | {least:.3f} | {greatest:.3f} | {one['ratio']:.3f} | {decisions} "
                     f"| {'within' if inside else 'outside'} |")
    measured = [one for one in found if not one["miss"]]
    if measured:
        low = min(measured, key=lambda one: min(one["steps"]))
        high = max(measured, key=lambda one: max(one["steps"]))
        extremes = (f"least step {min(low['steps']):.3f} mV at {low['label']}; "
                    f"greatest {max(high['steps']):.3f} mV at {high['label']}")
    else:
        extremes = "no trim step at any crossing"
    lines += ["", f"Over {len(found)} crossing{'s' * (len(found) != 1)}: {extremes}; {outside} outside {window}"
              + f" ({len(found) - len(measured)} without a step)" * (len(measured) < len(found))]
    missed.extend(one["label"] for one in found if one["miss"])
    return lines


def main(argv=None):
    missed = []
    try:
        main_guard("trim_crossings", lambda: summary(options(argv), missed))
    except SystemExit as done:
        if done.code == 0 and missed:
            print(f"trim_crossings: the bench's search failed at {len(missed)} crossing(s): {'; '.join(missed)}",
                  file=sys.stderr)
            sys.exit(1)
        raise


if __name__ == "__main__":
    main()
