#!/usr/bin/env python3
"""plots -- the datasheet's plots from the fresh runs of make plots.

Usage: python3 doc/plots.py RUNS OUTDIR [PLOT ...]   (PLOT: isavo_inl ...; default all six)
RUNS holds one signoff sim folder a bench and corner (inl_CORNER, settle_CORNER, wakeup_CORNER,
stability_tt, noise_tt, fhss), each with its NAME.ok beside it, written only when signoff sim ended
with status 0; the benches' plot-data lines left their readings in each run folder. Writes
isavo_inl.png, isavo_step.png, isavo_wakeup.png, isavo_loop.png, isavo_noise.png and
isavo_fhss.png to OUTDIR, each under 150 kB and footed with the commit and the runs. A plot whose runs are missing, failed or
disagree with the figures the run printed is not drawn, and the script ends with status 1 after
drawing the others.
"""
import csv
import glob
import os
import re
import subprocess
import sys

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
except ImportError:
    sys.exit("plots: python3 has no matplotlib (pip install matplotlib); no plots drawn")

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "fs_hot"]
COLOURS = dict(zip(CORNERS, ["k", "tab:blue", "tab:red", "tab:green", "tab:orange"]))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
MAX_BYTES = 150_000
FHSS_COLUMNS = ["channel", "f_target_mhz", "code", "f_reached_mhz", "err_khz"]


class Missing(Exception):
    pass


def commit():
    try:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return sha + (" with changes" if dirty else "")


def run_dir(runs, name, bench, where):
    """The folder where signoff sim ran BENCH at WHERE, checked to have ended with status 0."""
    top = os.path.join(runs, name)
    if not os.path.exists(top + ".ok"):
        raise Missing(f"run {top} missing or failed (no {name}.ok; log {top}.log)")
    d = os.path.join(top, "spec", bench, where)
    if not os.path.isdir(d):
        raise Missing(f"run {top} has no {bench} at {where}")
    return d


def run_log(d):
    """A deck's run prints into run.log, a command bench's into command.log."""
    log = os.path.join(d, "run.log")
    return log if os.path.exists(log) else os.path.join(d, "command.log")


def figures(d):
    figs = {}
    with open(run_log(d)) as f:
        for line in f:
            m = FIGURE.match(line)
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


def columns(path, n):
    """The whitespace-separated numbers of a wrdata file, n columns."""
    if not os.path.exists(path):
        raise Missing(f"no plot data {path}")
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != n:
                raise Missing(f"{path}: a line of {len(parts)} numbers, not {n}")
            rows.append([float(p) for p in parts])
    if not rows:
        raise Missing(f"{path}: empty")
    return list(zip(*rows))


def close(fig, out, foot, dpi=100):
    fig.text(0.01, 0.005, foot, fontsize=6, color="0.4", ha="left", va="bottom")
    fig.savefig(out, dpi=dpi)
    plt.close(fig)
    size = os.path.getsize(out)
    if size > MAX_BYTES:
        raise Missing(f"{out} is {size} bytes, over {MAX_BYTES}")
    print(f"plots: wrote {out} ({size // 1000} kB)")


def plot_inl(runs, out, foot):
    fig, (ax_t, ax_i, ax_d) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for c in CORNERS:
        d = run_dir(runs, f"inl_{c}", "inl", c)
        t, v = columns(os.path.join(d, "inl_vout.txt"), 2)
        if len(v) < 1024:
            raise Missing(f"{d}: {len(v)} readings, not 1024")
        v = v[:1024]
        # the bench's endpoint fit: INL(k) = V(k) - V(0) - k LSB, DNL(k) = step / LSB - 1
        lsb = (v[1023] - v[0]) / 1023
        inl = [(v[k] - v[0] - k * lsb) * 1e3 for k in range(1024)]
        dnl = [(v[k] - v[k - 1]) / lsb - 1 for k in range(1, 1024)]
        printed = figures(d)
        if abs(max(map(abs, inl)) - printed.get("inl_mv", 1e9)) > 1e-3:
            raise Missing(f"{d}: INL from the readings {max(map(abs, inl)):.4f} mV, printed "
                          f"{printed.get('inl_mv')}")
        codes = range(1024)
        ax_t.plot(codes, v, color=COLOURS[c], lw=0.8, label=c)
        ax_i.plot(codes, inl, color=COLOURS[c], lw=0.7, label=f"{c} ({printed['inl_mv']:.3f} mV)")
        ax_d.plot(range(1, 1024), dnl, color=COLOURS[c], lw=0.5, label=c)
    ax_t.set_ylabel("VOUT (V)")
    ax_t.set_title("Transfer, INL and DNL at VOUT, extracted ladder, 20 pF")
    ax_t.legend(fontsize=7, ncol=5)
    ax_i.set_ylabel("INL (mV)")
    ax_i.axhline(1.5, color="0.5", ls="--", lw=0.8)
    ax_i.axhline(-1.5, color="0.5", ls="--", lw=0.8)
    ax_i.set_ylim(-0.4, 0.4)
    ax_i.legend(fontsize=7, ncol=3, title="largest |INL|; limit 1.5 mV off scale", title_fontsize=7)
    ax_d.set_ylabel("DNL (LSB)")
    ax_d.set_xlabel("code")
    ax_d.set_xlim(0, 1023)
    for ax in (ax_t, ax_i, ax_d):
        ax.grid(lw=0.3)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    # 1024 codes at five corners in three panels: 90 dpi keeps the file near 100 kB
    close(fig, out, foot + "; signoff sim inl --corner C --samples 0, build/plots/inl_C", dpi=90)


def plot_step(runs, out, foot):
    fig, (ax_u, ax_d) = plt.subplots(1, 2, figsize=(7.2, 3.6), sharey=False)
    for c in CORNERS:
        d = run_dir(runs, f"settle_{c}", "settle", c)
        t, v = columns(os.path.join(d, "settle_vout.txt"), 2)
        p = figures(d)
        for ax, t0 in ((ax_u, 10e-6), (ax_d, 20e-6)):
            sel = [(x - t0) * 1e6 for x in t if t0 - 0.2e-6 <= x <= t0 + 2.5e-6]
            vs = [y for x, y in zip(t, v) if t0 - 0.2e-6 <= x <= t0 + 2.5e-6]
            ax.plot(sel, vs, color=COLOURS[c], lw=0.8,
                    label=f"{c} ({p['t_settle_up_us' if t0 < 15e-6 else 't_settle_dn_us']:.2f} us)")
    ax_u.set_title("code 0 to 1023 (CLK edge at 0)", fontsize=9)
    ax_d.set_title("code 1023 to 0", fontsize=9)
    for ax in (ax_u, ax_d):
        ax.set_xlabel("time from the CLK edge (us)")
        ax.grid(lw=0.3)
        ax.legend(fontsize=7, title="to 1 LSB; limit 2 us", title_fontsize=7)
    ax_u.set_ylabel("VOUT (V), 20 pF")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    close(fig, out, foot + "; signoff sim settle --corner C --samples 0, build/plots/settle_C")


def plot_wakeup(runs, out, foot):
    fig, (ax_v, ax_l) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                     gridspec_kw={"height_ratios": [2.2, 1]})
    t_en = 2.052e-6
    for c in CORNERS:
        d = run_dir(runs, f"wakeup_{c}", "wakeup", c)
        t, vout, ready, en, bias, buf, oen = columns(os.path.join(d, "wakeup_wave.txt"), 7)
        p = figures(d)
        keep = [i for i, x in enumerate(t) if x <= 8e-6]
        ts = [(t[i] - t_en) * 1e6 for i in keep]
        ax_v.plot(ts, [vout[i] for i in keep], color=COLOURS[c], lw=0.8,
                  label=f"{c} (1 LSB at {p['t_wake_us']:.2f} us, READY {p['t_ready_us']:.2f} us)")
        if c == "tt":
            vdd_lv = max(en)
            for k, (name, w) in enumerate((("EN", en), ("bias_en", bias), ("buf_en", buf),
                                           ("out_en", oen), ("READY", ready))):
                ax_l.plot(ts, [4 - k + 0.7 * w[i] / vdd_lv for i in keep], color="k", lw=0.8)
                ax_l.text(-1.95, 4 - k + 0.15, name, fontsize=7)
    ax_v.axvline(5, color="0.5", ls="--", lw=0.8)
    ax_v.set_ylabel("VOUT (V), code 1023")
    ax_v.set_title("Wake-up from EN (2 ns after a CLK edge), 10 MHz clock, 20 pF", fontsize=9)
    ax_v.legend(fontsize=7, loc="upper left", title="limit 5 us (dashed)", title_fontsize=7)
    ax_v.grid(lw=0.3)
    ax_l.set_yticks([])
    ax_l.set_xlabel("time from EN rising (us)")
    ax_l.set_title("sequencer lines at tt (1.8 V)", fontsize=8)
    ax_l.set_xlim(-2, 6)
    ax_l.grid(lw=0.3, axis="x")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    close(fig, out, foot + "; signoff sim wakeup --corner C --samples 0, build/plots/wakeup_C")


def plot_loop(runs, out, foot):
    fig, (ax_m, ax_p) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    styles = {"0": "-", "512": "--", "1023": ":"}
    colours = {"5p": "tab:blue", "20p": "k", "50p": "tab:red"}
    for cl in ("5p", "20p", "50p"):
        d = run_dir(runs, "stability_tt", "stability", f"tt_cload_{cl}")
        p = figures(d)
        for code in ("0", "512", "1023"):
            f, tdb, tph = columns(os.path.join(d, f"loop_s1c{code}.txt"), 3)
            lab = f"{cl}, code {code} (PM {p[f'pm_deg_c{code}']:.1f} deg)"
            ax_m.semilogx(f, tdb, color=colours[cl], ls=styles[code], lw=0.8, label=lab)
            ax_p.semilogx(f, tph, color=colours[cl], ls=styles[code], lw=0.8)
    ax_m.axhline(0, color="0.5", lw=0.6)
    ax_m.set_ylabel("|T| (dB)")
    ax_m.set_ylim(-60, 130)
    ax_m.set_title("Buffer loop gain T at tt, switch closed (double injection at the divider tap)",
                   fontsize=9)
    ax_m.legend(fontsize=6, ncol=3)
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (Hz)")
    ax_p.set_xlim(0.1, 1e9)
    ax_p.set_ylim(-270, 30)
    ax_p.axhline(-180, color="0.5", lw=0.6)
    ax_p.axhline(-125, color="0.5", ls="--", lw=0.6)
    for ax in (ax_m, ax_p):
        ax.grid(lw=0.3, which="both")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    close(fig, out, foot + "; signoff sim stability --corner tt --samples 0, build/plots/stability_tt; "
                           "dashed: -125 deg, 55 deg margin")


def plot_noise(runs, out, foot):
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    d = run_dir(runs, "noise_tt", "noise", "tt")
    p = figures(d)
    colours = {"0": "k", "512": "tab:blue", "1023": "tab:red"}
    for code in ("0", "512", "1023"):
        f, vn = columns(os.path.join(d, f"noise_c{code}.txt"), 2)
        # the readings are the ones the bench printed at 1, 10 and 100 kHz
        for fx, name in ((1e3, "vn1k_nv"), (1e4, "vn10k_nv"), (1e5, "vn100k_nv")):
            at = [y for x, y in zip(f, vn) if abs(x / fx - 1) < 1e-6]
            printed = p[f"{name}_c{code}"]
            if len(at) != 1 or abs(at[0] / printed - 1) > 1e-4:
                raise Missing(f"{d}: code {code} reads {at} nV/rtHz at {fx:g} Hz, printed {printed}")
        ax.loglog(f, vn, color=colours[code], lw=0.9,
                  label=f"code {code}, VOUT {p[f'vout_c{code}']:.2f} V: {p[f'vn450k_nv_c{code}']:.1f} "
                        f"nV/rtHz at 450 kHz, L_dac {p[f'ldac_dbc_c{code}']:.1f} dBc/Hz")
        # the density at which L_dac reaches -110 dBc/Hz, at the code's tank slope
        vmax = 450e3 * (2 * 10 ** (-11.0)) ** 0.5 / (p[f"kv_khz_mv_c{code}"] * 1e6) * 1e9
        ax.plot([450e3], [vmax], marker="v", color=colours[code], ms=6, ls="none")
    ax.axvline(450e3, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise density at VOUT (nV/rtHz)")
    ax.set_title("Output noise at VOUT at tt, 20 pF (each MOS at rest taken as 4kT Ron)", fontsize=9)
    ax.set_xlim(1e3, 1e6)
    ax.set_ylim(80, 1000)
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_yticks([100, 200, 500, 1000])
    ax.grid(lw=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left",
              title="triangles: the density where L_dac reaches -110 dBc/Hz", title_fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    close(fig, out, foot + "; signoff sim noise --corner tt --samples 0, build/plots/noise_tt")


def plot_fhss(runs, out, foot):
    top = os.path.join(runs, "fhss")
    if not os.path.exists(top + ".ok"):
        raise Missing(f"run {top} missing or failed (no fhss.ok; log {top}.log)")
    found = 0
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for path in sorted(glob.glob(os.path.join(top, "spec", "fhss", "*", "**", "*.csv"), recursive=True)):
        with open(path) as f:
            reader = csv.DictReader(f)
            if reader.fieldnames is None or any(c not in reader.fieldnames for c in FHSS_COLUMNS):
                continue
            rows = list(reader)
        where = os.path.relpath(path, os.path.join(top, "spec", "fhss")).split(os.sep)[0]
        if len(rows) != 64:
            raise Missing(f"{path}: {len(rows)} channels, not 64")
        try:
            ch = [int(r["channel"]) for r in rows]
            err = [float(r["err_khz"]) for r in rows]
        except ValueError as e:
            raise Missing(f"{path}: {e}")
        wdir = os.path.join(top, "spec", "fhss", where)
        if not os.path.exists(run_log(wdir)):
            raise Missing(f"{wdir}: no run.log or command.log beside the channel table")
        printed = figures(wdir).get("freq_err_khz")
        if printed is None or abs(printed - max(map(abs, err))) > 0.01:
            raise Missing(f"{path}: largest |err_khz| {max(map(abs, err)):.3f}, printed freq_err_khz {printed}")
        corner = where.split("_sample")[0]
        ax.plot(ch, err, marker=".", ms=3, lw=0.7, color=COLOURS.get(corner, "0.5"),
                label=f"{where} (largest {max(map(abs, err)):.2f} kHz)")
        found += 1
    if not found:
        plt.close(fig)
        raise Missing(f"{top}: no per-channel CSV with columns {', '.join(FHSS_COLUMNS)}")
    for y in (25, -25):
        ax.axhline(y, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("channel (910.20 + 0.15 k MHz)")
    ax.set_ylabel("residual frequency error (kHz)")
    ax.set_title("FHSS residual error, one table from the typical curve, each corner's INL (model)",
                 fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(lw=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    close(fig, out, foot + "; signoff sim fhss --samples 0, build/plots/fhss; dashed: 25 kHz")


def main():
    plots = {"isavo_inl": plot_inl, "isavo_step": plot_step, "isavo_wakeup": plot_wakeup,
             "isavo_loop": plot_loop, "isavo_noise": plot_noise, "isavo_fhss": plot_fhss}
    if len(sys.argv) < 3 or any(p not in plots for p in sys.argv[3:]):
        sys.exit("usage: plots.py RUNS OUTDIR [" + " | ".join(plots) + " ...]")
    runs, outdir = sys.argv[1], sys.argv[2]
    foot = f"make plots on {commit()}"
    failed = []
    for name in sys.argv[3:] or plots:
        draw = plots[name]
        out = os.path.join(outdir, name + ".png")
        try:
            draw(runs, out, foot)
        except (Missing, KeyError) as e:
            plt.close("all")
            # an older plot is never left to stand for this run
            if os.path.exists(out):
                os.remove(out)
            print(f"plots: {name}.png not drawn: {e}")
            failed.append(name)
    if failed:
        sys.exit(f"plots: {len(failed)} plot(s) not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main()
