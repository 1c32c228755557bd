#!/usr/bin/env python3
"""datasheet_tables -- the datasheet's generated tables from signoff runs' values.

Usage: python3 doc/datasheet_tables.py [--datasheet FILE] RUN_LABEL [FOLDER ...]
FOLDER: a signoff run folder holding spec/values.csv: build/signoff/isavo, isavo_ladder, isavo_buf
and isavo_ls after signoff run (the default), or a folder made by signoff sim --out.
Each row's value comes from values.csv; the figures that no row judges (overshoots, the worst code,
READY's time, UGF, gain margin, the model's and the flow's figures) from the same runs' logs,
spec/BENCH/WHERE/run.log (a command bench's command.log), as printed ("name = number"); limits
from signoff/isavo.toml, the drawn leaves' configurations and what they include; the netlist from each
run's cells file; area, DRC and LVS from the drawn leaves' report.json. Rewrites each block of doc/datasheet.md between its marker
comments and names RUN_LABEL in it. A row value that its log contradicts, a block's marker missing,
or a bench run twice at one corner stops it with status 1; a figure absent from every folder is
written as "not run".
"""
import csv
import json
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import ROOT, load_rows, limit_text, holds, netlist_text  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "fs_hot"]
CONFIGS = ["signoff/isavo.toml", "signoff/isavo_ladder.toml", "signoff/isavo_buf.toml", "signoff/isavo_ls.toml"]
DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(" + NUM + r")\s*$")

# Per-corner lines: (label, bench, where after the corner, figure or (figures, reducer), unit, rows)
STATIC = [
    ("INL at VOUT, endpoint fit, 1024 codes", "inl", "", "inl_mv", "mV", ["inl"]),
    ("code of the largest INL", "inl", "", "inl_code", "", []),
    ("DNL, greatest", "inl", "", "dnl_max_lsb", "LSB", ["dnl_max"]),
    ("DNL, least", "inl", "", "dnl_min_lsb", "LSB", ["dnl_min"]),
    ("endpoint LSB", "inl", "", "lsb_mv", "mV", []),
    ("INL at vlad, ladder alone", "ladder", "", "inl_mv", "mV", ["ladder_inl"]),
    ("buffer alone, vo against its endpoint line, vin 0.1-0.8 V", "buf", "", "inl_mv", "mV", ["buf_inl"]),
    ("mid-scale shift, VDDA 3.0 to 3.6 V", "supply", "", "midscale_shift_mv", "mV", ["midscale_shift"]),
]
DYNAMIC = [
    ("full-scale step to 1 LSB, worse direction", "settle", "", "t_settle_us", "us", ["settling"]),
    ("full-scale step up, overshoot", "settle", "", "overshoot_up_mv", "mV", ["overshoot_up"]),
    ("full-scale step down, undershoot", "settle", "", "overshoot_dn_mv", "mV", ["overshoot_dn"]),
    ("wake-up, EN to 1 LSB of final (code 1023)", "wakeup", "", "t_wake_us", "us", ["wakeup"]),
    ("READY after EN", "wakeup", "", "t_ready_us", "us", []),
    ("READY after VOUT within 1 LSB", "wakeup", "", "ready_margin_us", "us", ["ready_margin"]),
    ("wake-up overshoot", "wakeup", "", "overshoot_mv", "mV", ["wakeup_overshoot"]),
    ("output switch's gates at their rails, before READY", "wakeup", "", "gate_margin_us", "us",
     ["gates_before_ready"]),
    ("code step at READY's rise to 1 LSB, worse direction", "wakeup", "", "t_step_ready_us", "us",
     ["step_at_ready"]),
    ("bias start-up (worst of en step, 1 us and 1 ms ramps)", "startup", "", "t_start_us", "us", ["bias_startup"]),
    ("level shifter alone, in to out rising, VDDA 3.0 V, VDDL 1.62 V", "ls", "vdd=3.0 vdd_lv=1.62", "tpd_rise_ns",
     "ns", ["ls_delay_rise"]),
    ("level shifter alone, in to out rising, VDDA 3.6 V, VDDL 1.62 V", "ls", "vdd=3.6 vdd_lv=1.62", "tpd_rise_ns",
     "ns", ["ls_delay_rise"]),
    ("level shifter alone, in to out falling, VDDA 3.6 V, VDDL 1.62 V", "ls", "vdd=3.6 vdd_lv=1.62", "tpd_fall_ns",
     "ns", []),
]
LOOP = [
    ("phase margin, 5 pF (least of codes 0, 512, 1023)", "stability", "cload=5p", "pm_deg", "deg", ["phase_margin"]),
    ("phase margin, 20 pF", "stability", "cload=20p", "pm_deg", "deg", ["phase_margin"]),
    ("phase margin, 50 pF", "stability", "cload=50p", "pm_deg", "deg", ["phase_margin"]),
    ("phase margin, 1 pF", "stability", "cload=1p", "pm_deg", "deg", ["pm_wide"]),
    ("phase margin, 100 pF", "stability", "cload=100p", "pm_deg", "deg", ["pm_wide"]),
    ("phase margin, output switch open", "stability", "", "pm_open_deg", "deg", ["pm_open"]),
    ("unity-gain frequency, 5 pF (least)", "stability", "cload=5p", "ugf_mhz", "MHz", []),
    ("unity-gain frequency, 20 pF", "stability", "cload=20p", "ugf_mhz", "MHz", []),
    ("unity-gain frequency, 50 pF", "stability", "cload=50p", "ugf_mhz", "MHz", []),
    ("gain margin, 50 pF (least)", "stability", "cload=50p", "gm_db", "dB", []),
    ("loop gain at 0.1 Hz, 20 pF (least of the three codes)", "stability", "cload=20p",
     (["t0_db_c0", "t0_db_c512", "t0_db_c1023"], min), "dB", []),
    ("output noise at 450 kHz, code 0", "noise", "", "vn450k_nv_c0", "nV/rtHz", []),
    ("output noise, 1 kHz-1 MHz, code 0", "noise", "", "vn_int_uv_c0", "uV rms", []),
    ("DAC phase noise at 450 kHz (L_dac, worst of codes 0, 512, 1023)", "noise", "", "ldac_dbc", "dBc/Hz", ["noise_ldac"]),
]
SUPPLY = [
    ("VDDA current, enabled, code 512", "supply", "", "iactive_ua", "uA", ["i_active", "i_active_corners"]),
    ("bias current into the buffer (ib1), en step", "startup", "", "ibias_ua", "uA", []),
    ("VDDA current, power-down after activity", "supply", "", "ipd_ua", "uA", ["i_powerdown"]),
    ("VOUT in power-down, largest", "supply", "", "vout_pd_mv", "mV", ["vout_pd"]),
    ("VREFH current, VDDA up with VDDL at 0", "system", "", "iref_vddl_off_ua", "uA", ["vddl_off_iref"]),
    ("whole-macro checks missed (system bench)", "system", "", "misses", "", ["system", "system_tt"]),
    ("VOUT 10 us after VDDL falls through 0.8 V, worse of 1 us and 100 us falls", "vddl_loss", "",
     "vout_mv", "mV", ["vddl_loss_vout"]),
    ("VDDA current then (mean of the 0.5 us before)", "vddl_loss", "", "ivdda_ua", "uA", ["vddl_loss_ivdda"]),
    ("VDDA current, peak during the fall (about 1 ns wide)", "vddl_loss", "", "ipeak_ua", "uA", ["vddl_loss_ipeak"]),
    ("READY rises before VDDA is in range", "supply_order", "", "ready_early", "", ["order_ready_early"]),
    ("enables out of order after VDDA arrives or VDDL returns", "supply_order", "", "order_misses", "",
     ["order_misses"]),
    ("VOUT at READY from its final, after VDDA arrives or VDDL returns", "supply_order", "", "ready_lsb",
     "LSB", ["order_ready_lsb"]),
    ("pok held low after VDDL returns (from 1.6 V)", "supply_order", "", "pok_hold_us", "us", ["pok_hold"]),
]


def where_dir(where):
    """signoff's folder for a 'where': 'tt cload=5p' -> tt_cload_5p."""
    return where.replace(" ", "_").replace("=", "_")


def read_log(path):
    figs = {}
    with open(path) as f:
        for line in f:
            m = FIGURE.match(line)
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


class Runs:
    """The figures of every bench run in the folders, by (bench, where), and each row's values."""

    def __init__(self, folders, rows):
        self.logs, self.spec_dir, self.values, self.reports = {}, {}, {}, []
        for folder in folders:
            values = os.path.join(folder, "spec", "values.csv")
            if not os.path.exists(values):
                sys.exit(f"datasheet_tables: no values file {values}")
            spec = os.path.join(folder, "spec")
            for bench in sorted(os.listdir(spec)):
                bdir = os.path.join(spec, bench)
                if not os.path.isdir(bdir):
                    continue
                for w in sorted(os.listdir(bdir)):
                    # a deck's run prints into run.log, a command bench's into command.log
                    log = os.path.join(bdir, w, "run.log")
                    if not os.path.exists(log):
                        log = os.path.join(bdir, w, "command.log")
                    if not os.path.exists(log):
                        continue
                    if (bench, w) in self.logs:
                        sys.exit(f"datasheet_tables: bench {bench} at {w} in two folders")
                    self.logs[(bench, w)] = read_log(log)
                    self.spec_dir[bench] = spec
            with open(values) as f:
                for r in csv.DictReader(f):
                    key = (r["row"], r["where"])
                    if key in self.values:
                        sys.exit(f"datasheet_tables: row {key[0]} at {key[1]} in two folders")
                    self.values[key] = r
                    self.check(r, rows)
            report = os.path.join(folder, "report.json")
            if os.path.exists(report):
                with open(report) as f:
                    self.reports.append(json.load(f))

    def check(self, r, rows):
        """A row's value must be the figure its run printed."""
        row = rows.get(r["row"])
        if row is None:
            sys.exit(f"datasheet_tables: row {r['row']} of the values is in no configuration")
        bench, fig = row["figure"].split(".", 1)
        logged = self.logs.get((bench, where_dir(r["where"])), {}).get(fig)
        if logged is None:
            sys.exit(f"datasheet_tables: row {r['row']} at {r['where']}: {bench}'s log has no {fig}")
        value = float(r["value"])
        if abs(logged - value) > 1e-6 * max(abs(value), 1e-12) + 1e-15:
            sys.exit(f"datasheet_tables: row {r['row']} at {r['where']}: values.csv {value}, log {logged}")

    def figure(self, bench, corner, suffix, fig):
        w = where_dir(f"{corner} {suffix}" if suffix else corner)
        figs = self.logs.get((bench, w))
        if figs is None:
            return None
        if isinstance(fig, tuple):
            names, reduce = fig
            if any(n not in figs for n in names):
                sys.exit(f"datasheet_tables: {bench} at {w} printed no {', '.join(names)}")
            return reduce(figs[n] for n in names)
        if fig not in figs:
            sys.exit(f"datasheet_tables: {bench} at {w} printed no {fig}")
        return figs[fig]


def number(x):
    return f"{x:.4g}"


def state_text(rows, names, values_of):
    """Each row the line stands for: met or missed at the corners it judges."""
    parts = []
    for name in names:
        row = rows[name]
        judged = [(c, x) for c, x in values_of(row) if x is not None]
        if not judged:
            parts.append(f"{name}: not run")
            continue
        bad = [c for c, x in judged if not holds(row, x)]
        text = "met" if not bad else "missed at " + ", ".join(bad)
        if row.get("stretch"):
            text += " (goal, printed only)"
        parts.append(f"{name}: {text}")
    return "; ".join(parts) or "-"


def short_netlist(runs, bench):
    """The netlist label: netlist_text's words up to their first comma, so with three drawn leaves
    only the first ('extracted ladder', which the datasheet defines), and with fewer the whole list
    ('extracted buffer and level shifter', 'extracted level shifter'), or 'schematics'."""
    if bench not in runs.spec_dir:
        return "-"
    text = netlist_text("", bench, set(), runs.spec_dir[bench])
    return text.split(",")[0] if text.startswith("extracted") else text


def corner_table(runs, rows, lines):
    head = "| figure | unit | " + " | ".join(CORNERS) + " | limit | state | netlist |"
    out = [head, "|" + "---|" * (len(CORNERS) + 5)]
    for label, bench, suffix, fig, unit, names in lines:
        xs = [runs.figure(bench, c, suffix, fig) for c in CORNERS]
        cells = [number(x) if x is not None else "not run" for x in xs]

        def values_of(row, xs=xs):
            return [(c, x) for c, x in zip(CORNERS, xs) if c in row.get("corners", CORNERS)]

        limits = "; ".join(limit_text(rows[n]) for n in names) or "-"
        state = state_text(rows, names, values_of)
        net = short_netlist(runs, bench)
        out.append(f"| {label} | {unit} | " + " | ".join(cells) + f" | {limits} | {state} | {net} |")
    return out


def mismatch_table(runs, rows):
    out = ["| row | figure | samples | mean | sigma | least | largest (where) | limit | state | netlist |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for name in ("inl_mismatch", "vddl_off_mismatch", "ready_margin_mismatch", "gates_before_ready_mismatch"):
        row = rows[name]
        vals = [(float(r["value"]), w) for (n, w), r in runs.values.items() if n == name]
        bench = row["figure"].split(".")[0]
        if len(vals) < 2:
            out.append(f"| {name} | {row['figure']} | not run | | | | | {limit_text(row)} | not run | - |")
            continue
        xs = [x for x, _ in vals]
        worst_x, worst_w = max(vals)
        state = "met" if all(holds(row, x) for x in xs) else "missed"
        net = short_netlist(runs, bench)
        out.append(f"| {name} | {row['figure']} | {len(xs)} | {number(statistics.mean(xs))} | "
                   f"{statistics.stdev(xs):.3g} | {number(min(xs))} | {number(worst_x)} ({worst_w}) | "
                   f"{limit_text(row)} | {state} | {net} |")
    return out


def bench_figures(runs, benches, what):
    """Every figure that the benches printed, at each corner they ran; for the model and the logic."""
    out = []
    for bench in benches:
        ws = sorted(w for b, w in runs.logs if b == bench)
        if not ws:
            out.append(f"- {bench}: not run ({what}).")
            continue
        names = sorted({n for w in ws for n in runs.logs[(bench, w)]})
        out += ["", f"| {bench} | " + " | ".join(ws) + " |", "|---|" + "---|" * len(ws)]
        for n in names:
            out.append(f"| {bench}.{n} | " + " | ".join(
                number(runs.logs[(bench, w)][n]) if n in runs.logs[(bench, w)] else "-" for w in ws) + " |")
        out.append("")
    return out


def layout_block(runs):
    out = []
    for cell, what in (("isavo_ladder", "ladder"), ("isavo_buf", "buffer"), ("isavo_ls", "level shifter")):
        rep = next((r for r in runs.reports if r.get("name") == cell), None)
        if rep is None:
            out += [f"- the {what}'s configuration ({cell} report.json): not run.", ""]
            continue
        figs = rep.get("figures", {})
        checks = rep.get("checks", {})

        def item(check):
            c = checks.get(check)
            if not c:
                return "not run"
            return c["status"] + ": " + "; ".join(i["text"] for i in c.get("items", []))
        out += ["| figure | value |", "|---|---|",
                f"| {cell}.area_um2 | {format(figs[cell + '.area_um2'], ',.0f') if cell + '.area_um2' in figs else 'not run'} um2 |",
                f"| {cell}.wiring_fF (capacitance extracted) | {number(figs[cell + '.wiring_fF']) if cell + '.wiring_fF' in figs else 'not run'} fF |",
                f"| DRC | {item('drc')} |", f"| LVS | {item('lvs')} |",
                f"| verdict of the {what}'s configuration | {rep.get('verdict', 'not run')} |", ""]
    return out[:-1]


def replace_block(text, name, lines, label):
    begin = f"<!-- begin generated: {name} -->"
    end = f"<!-- end generated: {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        sys.exit(f"datasheet_tables: the datasheet lacks one pair of markers for {name}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    body = [f"Generated by `python3 doc/datasheet_tables.py` from {label}; do not edit.", ""] + lines
    return head + begin + "\n" + "\n".join(body) + "\n" + end + tail


def main():
    args = sys.argv[1:]
    datasheet = DATASHEET
    if args[:1] == ["--datasheet"] and len(args) > 1:
        datasheet, args = args[1], args[2:]
    if not args:
        sys.exit("usage: datasheet_tables.py [--datasheet FILE] RUN_LABEL [FOLDER ...]")
    label = args[0]
    folders = args[1:] or [os.path.join(ROOT, "build", "signoff", n)
                           for n in ("isavo", "isavo_ladder", "isavo_buf", "isavo_ls")]
    rows = {}
    for config in CONFIGS:
        for row in load_rows(config)[1]:
            rows[row["name"]] = row
    runs = Runs(folders, rows)
    with open(datasheet) as f:
        text = f.read()
    blocks = {
        "static": corner_table(runs, rows, STATIC),
        "dynamic": corner_table(runs, rows, DYNAMIC),
        "loop": corner_table(runs, rows, LOOP),
        "supply": corner_table(runs, rows, SUPPLY),
        "mismatch": mismatch_table(runs, rows),
        "layout": layout_block(runs),
        "model": bench_figures(runs, ["model", "fhss"], "the model's command benches"),
        "logic": bench_figures(runs, ["ctrl_bench", "ctrl_reset", "ctrl_flow"], "the logic's command benches"),
    }
    for name, lines in blocks.items():
        text = replace_block(text, name, lines, label)
    with open(datasheet, "w") as f:
        f.write(text)
    print(f"datasheet_tables: {len(blocks)} blocks of {os.path.relpath(datasheet)} from {label}")


if __name__ == "__main__":
    main()
