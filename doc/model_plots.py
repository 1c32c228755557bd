#!/usr/bin/env python3
"""model_plots -- the model's INL against the transistors' at tt

Usage: python3 doc/model_plots.py RUNS OUTDIR   (make model-doc runs the model bench into RUNS first)
Reads RUNS/model_tt/spec/model/tt/inl_codes.csv; writes OUTDIR/model_inl.png (the residual frequency
error per channel is doc/plots.py's isavo_fhss.png). Exits 1, writing nothing, when the file is
missing or short. Imports matplotlib.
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
    fig.savefig(os.path.join(out, "model_inl.png"), dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    main(sys.argv[1], sys.argv[2])
