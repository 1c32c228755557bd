#!/usr/bin/env python3
"""results_table -- the README's results table from a signoff run's values.

Usage: python3 doc/results_table.py RUN_LABEL [CONFIG ...]
Reads build/signoff/NAME/spec/values.csv of each configuration (default: signoff/isavo.toml,
isavo_ladder.toml, isavo_buf.toml and isavo_ls.toml) and the rows' limits from the configurations and
what they include; prints a markdown table: each row's limit, its figure at tt, its worst figure with
where, the netlists that made it (the extracted leaves, read from the run's cells file, or schematics) and met
or missed. A row with no value in the run
is printed as "not run". Nothing is cached; the run's own files are the only input.
"""
import csv
import os
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the drawn leaves, as the netlist column names them, and their cells
DRAWN = (("ladder", "isavo_ladder"), ("buffer", "isavo_buf"), ("level shifter", "isavo_ls"))


def load_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    path = os.path.join(ROOT, config)
    with open(path, "rb") as f:
        data = tomllib.load(f)
    rows = []
    inc = data.get("include")
    for i in ([inc] if isinstance(inc, str) else inc or []):
        rows += load_rows(i)[1]
    return data.get("name", os.path.splitext(os.path.basename(config))[0]), rows + data.get("spec", [])


def limit_text(row):
    parts = []
    unit = row.get("unit", "")
    if "min" in row:
        parts.append(f">= {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"<= {row['max']:g} {unit}".strip())
    text = ", ".join(parts)
    if "samples" in row:
        text += f", each of {row['samples']} samples"
    if "corners" in row:
        text += " at " + ", ".join(row["corners"])
    if "at" in row:
        text += " (" + ", ".join(f"{k} " + (", ".join(map(str, v)) if isinstance(v, list) else str(v))
                                  for k, v in row["at"].items()) + ")"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def badness(row, value):
    """Larger is worse: distance past the tighter side of the row's limits."""
    if "max" in row and "min" not in row:
        return value
    if "min" in row and "max" not in row:
        return -value
    return max(value - row["max"], row["min"] - value)


def netlist_text(name, bench, labels, spec_dir=None):
    """What the bench simulated: the run's cells file says whether the drawn ladder was in it.
    spec_dir: the run's spec folder (default build/signoff/NAME/spec of this project)."""
    runs = os.path.join(spec_dir or os.path.join(ROOT, "build", "signoff", name, "spec"), bench)
    cells = [os.path.join(runs, d, "cells.spice") for d in sorted(os.listdir(runs))] if os.path.isdir(runs) else []
    cells = [c for c in cells if os.path.exists(c)]
    if not cells:
        sys.exit(f"results_table: no cells file under {runs}")
    with open(cells[0]) as f:
        text = f.read()
    if ".subckt" not in text:
        return "no SPICE cells (logic)"
    drawn = [b for b, cell in DRAWN
             if f".subckt {cell} " in text
             and "Cw" in text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]]
    if "layout" in labels and not drawn:
        drawn = [dict((c, b) for b, c in DRAWN).get(name, "ladder")]
    if drawn:
        what = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
        return "extracted " + what + ", other leaves schematic"
    return "schematics"


def holds(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: results_table.py RUN_LABEL [CONFIG ...]")
    label = sys.argv[1]
    configs = sys.argv[2:] or ["signoff/isavo.toml", "signoff/isavo_ladder.toml", "signoff/isavo_buf.toml",
                               "signoff/isavo_ls.toml"]
    print(f"| row | figure | limit | at tt | worst (where) | netlist | state |")
    print("|---|---|---|---|---|---|---|")
    for config in configs:
        name, rows = load_rows(config)
        values = os.path.join(ROOT, "build", "signoff", name, "spec", "values.csv")
        if not os.path.exists(values):
            sys.exit(f"results_table: no values from a run of {config} ({values})")
        got = {}
        with open(values) as f:
            for r in csv.DictReader(f):
                got.setdefault(r["row"], []).append(r)
        for row in rows:
            vals = got.get(row["name"], [])
            if not vals:
                print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | - | not run | - | not run in {label} |")
                continue
            nums = [(float(v["value"]), v) for v in vals]
            unit = row.get("unit", "")
            at_tt = [x for x, v in nums if v["where"] == "tt" or v["where"].startswith("tt ")
                     and "sample" not in v["where"]]
            if "samples" in row:
                xs = [x for x, _ in nums]
                tt_text = (f"mean {statistics.mean(xs):.4g}, sigma {statistics.stdev(xs):.3g} "
                           f"over {len(xs)} samples")
            else:
                tt_text = ", ".join(f"{x:.4g}" for x in at_tt) or "-"
            worst_x, worst_v = max(nums, key=lambda n: badness(row, n[0]))
            nets = [netlist_text(name, row["figure"].split(".")[0], {v["netlist"] for _, v in nums})]
            met = all(holds(row, x) for x, _ in nums)
            state = ("met" if met else "missed") + (", printed only" if row.get("stretch") else "")
            tt_cell = f"{tt_text} {unit}".strip()
            worst_cell = f"{worst_x:.4g} {unit}".strip() + f" ({worst_v['where']})"
            print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {tt_cell} | {worst_cell} | "
                  f"{', '.join(nets)} | {state} |")


if __name__ == "__main__":
    main()
