#!/usr/bin/env python3
"""model_plots -- the model's INL and its wake-up and full-scale steps against the transistors' at tt

Usage: python3 doc/model_plots.py RUNS OUTDIR   (make model-doc runs the model bench into RUNS first)
Reads RUNS/model_tt/spec/model/tt/inl_codes.csv, wake.txt (the wake block run: time, VOUT, ...)
and model_wake.txt (the model through the same sequence: time, VOUT); writes OUTDIR/model_inl.png
and OUTDIR/model_dynamics.png (the residual frequency error per channel is doc/plots.py's
isavo_fhss.png). Exits 1, writing nothing, when a file is missing or short. Imports matplotlib.
"""
import csv
import os
import sys

def rows(path, n):
    if not os.path.isfile(path):
        sys.exit(f"model_plots: {path} missing")
    with open(path) as f:
        r = list(csv.DictReader(f))
    if len(r) != n:
        sys.exit(f"model_plots: {path}: {len(r)} rows, not {n}")
    return r


def wave(path, ncols, t_end):
    """Rows of a wrdata-style file (time first), each of ncols numbers, reaching t_end."""
    if not os.path.isfile(path):
        sys.exit(f"model_plots: {path} missing")
    out = []
    with open(path) as f:
        for line in f:
            x = line.split()
            if not x or line.startswith("#"):
                continue
            if len(x) != ncols:
                sys.exit(f"model_plots: {path}: a row of {len(x)} columns, not {ncols}")
            out.append([float(v) for v in x])
    if not out or out[-1][0] < t_end:
        sys.exit(f"model_plots: {path}: short")
    return out


def endpoint_inl(v):
    lsb = (v[-1] - v[0]) / (len(v) - 1)
    return [x - v[0] - k * lsb for k, x in enumerate(v)], lsb


def main(runs, out):
    inl = rows(os.path.join(runs, "model_tt", "spec", "model", "tt", "inl_codes.csv"), 1024)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = list(range(1024))
    im, _ = endpoint_inl([float(r["vout_model_v"]) for r in inl])
    it, lsb = endpoint_inl([float(r["vout_tr_v"]) for r in inl])
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    a.plot(codes, [x * 1e3 for x in it], label="transistors (extracted ladder)", lw=2.2, color="0.6")
    a.plot(codes, [x * 1e3 for x in im], label="model", lw=0.9, color="C0")
    a.set_ylabel("INL (mV)")
    a.set_title("ISAVO at tt: the model's INL and the transistors'")
    a.legend(loc="upper right", fontsize=8)
    a.grid(alpha=0.3)
    b.plot(codes, [(x - y) / lsb for x, y in zip(im, it)], color="C3", lw=0.9)
    b.set_ylabel("model - transistors (LSB)")
    b.set_xlabel("code")
    b.grid(alpha=0.3)
    fig.tight_layout()
    # the wake-up and the full-scale steps: each window from its event, transistors and model
    run = os.path.join(runs, "model_tt", "spec", "model", "tt")
    tr = wave(os.path.join(run, "wake.txt"), 6, 33e-6)
    md = wave(os.path.join(run, "model_wake.txt"), 2, 31e-6)
    fig2, axs = plt.subplots(1, 3, figsize=(10, 3.4))
    for ax, (t0, name) in zip(axs, ((3e-6, "wake-up from out_en (code 1023)"),
                                    (19e-6, "full-scale step up (0 to 1023)"),
                                    (25e-6, "full-scale step down (1023 to 0)"))):
        for w, lab, kw in ((tr, "transistors (block run)", {"lw": 2.2, "color": "0.6"}),
                           (md, "model", {"lw": 0.9, "color": "C0"})):
            seg = [r for r in w if t0 <= r[0] <= t0 + 1.5e-6]
            ax.plot([(r[0] - t0) * 1e6 for r in seg], [r[1] for r in seg], label=lab, **kw)
        ax.set_title(name, fontsize=9)
        ax.set_xlabel("time (us)")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("VOUT (V)")
    axs[0].legend(loc="lower right", fontsize=8)
    fig2.suptitle("ISAVO at tt: the model's wake-up and full-scale steps and the transistors'", fontsize=10)
    fig2.tight_layout()
    fig.savefig(os.path.join(out, "model_inl.png"), dpi=90)
    fig2.savefig(os.path.join(out, "model_dynamics.png"), dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    main(sys.argv[1], sys.argv[2])
