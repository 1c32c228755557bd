#!/usr/bin/env python3
"""ISAVO crossings: each block's shortest bench at each crossing, and the table doc/crossings.md."""
import concurrent.futures
import datetime
import os
import re
import signal
import subprocess
import sys
import time
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = "signoff/crossings/isavo_crossings.toml"
TABLE = "doc/crossings.md"
RUNS = "build/crossings"
JOBS = 3                  # parallel signoff sim runs, one core each
TIMEOUT_S = 3600          # a run still going after an hour is stopped and marked as not finished

# Shortest bench of each block:
#   bias                          startup   (en step, 1 us and 1 ms ramps)
#   ladder and buffer linearity   inl       (1024-code staircase)
#   buffer loop                   stability (codes 0, 512, 1023; 5, 20, 50 pF; switch open)
#   buffer, switch, code shifters settle    (all 21 code lines flip both ways)
#   enable shifters, sequence     wakeup    (the sequencer through d_cosim)
#   power-down, output switch     supply    (active, then power-down after activity)
#   shifters with VDDL ramping    system    (VDDL off, then up; only on the VDDL grid)
#   supply monitor                monitor, monitor_tran (thresholds against the shifters and the
#                                 headroom; hold, joint ramps, noise, dips)
# Longest first, so the three job slots finish together.
BENCHES = ["inl", "stability", "monitor_tran", "wakeup", "settle", "monitor", "supply", "startup"]
VDDL_GRID = ["fs_cold", "x_fs_cold_3v0", "x_fs_cold_l198", "x_fs_cold_3v0_l198"]
ORDER = ["inl", "system", "stability", "monitor", "monitor_tran", "wakeup", "settle", "supply", "startup"]

# Rows that the configuration limits to some corners (`corners`) are printed at a crossing for the
# record, unless the crossing meets the condition that the row's reason states.
SCOPE = {
    "i_powerdown": lambda c: c.get("process") == "ff" and c.get("temp") == 125,  # fast and 125 C
}


def load(path, seen=()):
    """The configuration with its includes: (corners, rows, benches)."""
    if path in seen:
        raise SystemExit(f"crossings: {path} includes itself")
    with open(os.path.join(ROOT, path), "rb") as f:
        cfg = tomllib.load(f)
    corners, rows, benches = [], [], []
    inc = cfg.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        c, r, b = load(p, seen + (path,))
        corners += c
        rows += [dict(x, source=x.get("source", p)) for x in r]
        benches += b
    corners += cfg.get("corner", [])
    rows += [dict(x, source=path) for x in cfg.get("spec", [])]
    benches += cfg.get("bench", [])
    return corners, rows, benches


def git(*args):
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise SystemExit(f"crossings: git {' '.join(args)} failed: {r.stderr.strip()}")
    return r.stdout.strip()


ROW_RE = re.compile(r"^row (\S+), ([^:]+?)(?: on the (\S+))?: (.*)$")
NUM_RE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def run(corner, bench):
    """One signoff sim run in its own folder: (returncode or None, seconds, output)."""
    out = f"{RUNS}/{corner}/{bench}"
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
           "--out", out]
    os.makedirs(os.path.join(ROOT, RUNS, corner), exist_ok=True)
    log = os.path.join(ROOT, RUNS, corner, f"{bench}.log")
    t0 = time.time()
    try:
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, start_new_session=True)
    except OSError as e:
        return None, 0.0, f"could not start signoff: {e}"
    try:
        text, _ = p.communicate(timeout=TIMEOUT_S)
        rc = p.returncode
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGTERM)   # this run's own process group only
        text, _ = p.communicate()
        text += f"\ncrossings: stopped after {TIMEOUT_S} s\n"
        rc = None
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + text)
    return rc, time.time() - t0, text


def parse(text):
    """Row verdicts printed by signoff sim: {row: (status, value or None, rest of the line)}."""
    rows = {}
    for line in text.splitlines():
        m = ROW_RE.match(line.strip())
        if not m:
            continue
        name, status, _, rest = m.groups()
        tok = rest.split()[0] if rest.split() else ""
        rows[name] = (status.strip(), float(tok) if NUM_RE.match(tok) else None, rest)
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def main():
    os.chdir(ROOT)
    corners, rows, benches = load(CONFIG)
    cdef = {c["name"]: c for c in corners}
    known = {b["name"] for b in benches}
    locked = {c["name"] for c in load("signoff/isavo.limits.toml")[0]}
    crossings = [c["name"] for c in corners if c["name"] not in locked]
    crossings.insert(crossings.index("x_fs_cold_3v0"), "fs_cold")
    plan = {x: BENCHES + (["system"] if x in VDDL_GRID else []) for x in crossings}
    for b in ORDER:
        if b not in known:
            raise SystemExit(f"crossings: no bench {b} in {CONFIG}")
    # rows judged by these benches without mismatch samples, in the order of the configuration
    judged = [r for r in rows if r["figure"].split(".")[0] in ORDER and not r.get("samples")
              and not r.get("stretch")]

    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", f":!{TABLE}")
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")

    jobs = [(x, b) for b in ORDER for x in crossings if b in plan[x]]
    results = {}
    t_all = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = {pool.submit(run, x, b): (x, b) for x, b in jobs}
        for fut in concurrent.futures.as_completed(futs):
            x, b = futs[fut]
            rc, secs, text = fut.result()
            results[(x, b)] = (rc, secs, text, parse(text))
            print(f"crossings: {b} at {x}: exit {rc}, {secs:.0f} s", flush=True)
    wall = time.time() - t_all

    # ---- judge
    cells = {}      # (crossing, row) -> text
    fails = []      # lines for the failure list
    n_miss = n_dnf = 0
    for x in crossings:
        c = cdef[x]
        for r in judged:
            bench = r["figure"].split(".")[0]
            if bench not in plan[x]:
                cells[(x, r["name"])] = "not run"
                continue
            rc, secs, text, got = results[(x, bench)]
            applies = "corners" not in r or x in r["corners"] or SCOPE.get(r["name"], lambda c: False)(c)
            log = f"{RUNS}/{x}/{bench}.log"
            if r["name"] in got:
                status, value, rest = got[r["name"]]
                shown = f"{value:.4g}" if value is not None else "?"
                if status == "met":
                    cells[(x, r["name"])] = shown if applies else f"({shown})"
                elif status == "missed" and not applies:
                    cells[(x, r["name"])] = f"({shown})"
                elif status == "missed":
                    n_miss += 1
                    cells[(x, r["name"])] = f"**{shown} MISSED**"
                    fails.append(f"- {x}, {r['name']}: missed, {rest} (log {log})")
                else:
                    n_dnf += 1
                    cells[(x, r["name"])] = f"**{status}**"
                    fails.append(f"- {x}, {r['name']}: {status}: {rest} (log {log})")
            else:
                n_dnf += 1
                why = "stopped at the time-out" if rc is None else f"no verdict printed, exit {rc}"
                cells[(x, r["name"])] = "**not finished**"
                tail = [l for l in text.strip().splitlines() if l.strip()][-1:] or [""]
                fails.append(f"- {x}, {r['name']}: {bench} did not finish ({why}): {tail[0]} (log {log})")

    # ---- write
    def cond(c):
        rc_ = f"res/cap {c['res']}" if "res" in c else "res/cap typical"
        lv = c.get("params", {}).get("vdd_lv")
        return (f"{c['process']} | {c['vdd']:.1f} V | "
                + (f"{lv:.2f} V" if lv is not None else "?") + f" | {c['temp']:g} C | {rc_}")

    L = []
    L.append(f"Generated by signoff/crossings/crossings.py (`make crossings`) on commit {commit}"
             + (" with uncommitted changes" if dirty else "") + f", {started}; do not edit.")
    L.append("")
    L.append("# ISAVO crossings")
    L.append("")
    L.append("Each block's shortest bench, run once by `signoff sim " + CONFIG + " BENCH --corner "
             "CROSSING --samples 0` at the crossings of process, resistors, supply and "
             "temperature that the five locked corners leave out; the extracted ladder with the "
             "other leaves as schematics, no mismatch. Each "
             "figure is held to its row's limit (the specification's locked rows and the "
             "project's own). A figure in brackets is for the record: its row names other corners "
             "(i_active: typical, 25 C, 3.3 V; i_powerdown: fast and 125 C; system_tt: typical). "
             "fs_cold is a locked corner, run here as the fourth point of the VDDL grid.")
    L.append("")
    L.append("| crossing | process | VDDA | VDDL | temp | resistors, capacitors |")
    L.append("|---|---|---|---|---|---|")
    for x in crossings:
        L.append(f"| {x} | {cond(cdef[x])} |")
    L.append("")
    L.append("| crossing | " + " | ".join(
        f"{r['name']} ({r['figure']}, {limit_text(r)} {r.get('unit', '')})".replace(" )", ")")
        for r in judged) + " |")
    L.append("|---|" + "---|" * len(judged))
    for x in crossings:
        L.append(f"| {x} | " + " | ".join(cells[(x, r['name'])] for r in judged) + " |")
    L.append("")
    L.append(f"Misses: {n_miss}. Runs or rows without a verdict: {n_dnf}.")
    L.append("")
    if fails:
        L.append("## Misses and runs that did not finish")
        L.append("")
        L.extend(fails)
        L.append("")
    L.append("## Runs")
    L.append("")
    L.append(f"{len(jobs)} runs, {JOBS} at a time, wall time {wall/60:.1f} min. Seconds per run:")
    L.append("")
    L.append("| crossing | " + " | ".join(ORDER) + " |")
    L.append("|---|" + "---|" * len(ORDER))
    for x in crossings:
        L.append(f"| {x} | " + " | ".join(
            (f"{results[(x, b)][1]:.0f}" if results[(x, b)][0] is not None else "time-out")
            if (x, b) in results else "-" for b in ORDER) + " |")
    L.append("")
    with open(TABLE, "w") as f:
        f.write("\n".join(L))
    print(f"crossings: {n_miss} misses, {n_dnf} without a verdict; table in {TABLE}")
    return 1 if n_miss or n_dnf else 0


if __name__ == "__main__":
    sys.exit(main())
