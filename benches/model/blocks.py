"""blocks -- the model's block runs at one corner, its parameters, its run over 1024 codes and
its run through the wake block's sequence

Shared by benches/model/model.py and benches/model/fhss.py (each a command bench of
signoff/isavo.toml; benches share no results, so each runs the blocks itself). Works in
$SIGNOFF_DIR: corner.spice there includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the project's
load; .spiceinit there sets ngspice as signoff sets it for plain decks (HSPICE compatibility).
Any failed simulation or unreadable result raises extract.ModelError.
"""
import os
import re
import subprocess

import extract

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.join(ROOT, "benches", "model")
MODEL_SV = os.path.join(ROOT, "model", "isavo_model.sv")
CODES_SV = os.path.join(HERE, "isavo_model_codes.sv")
WAKE_SV = os.path.join(HERE, "isavo_model_wake.sv")
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
# a line of an ngspice log that voids the run
NG_ERROR = re.compile(r"error|failed!|not available|no such vector|singular matrix|"
                      r"timestep too small", re.IGNORECASE)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise extract.ModelError(f"${name} is not set (run under signoff)")
    return v


def prepare(rundir):
    """corner.spice and .spiceinit in the run folder."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise extract.ModelError(f"{f}: missing")
    with open(os.path.join(rundir, "corner.spice"), "w") as f:
        f.write("* corner.spice -- written by benches/model/blocks.py: the corner's header, the\n"
                "* cells of the bench (the extracted ladder) and the bench load\n")
        f.write(f".include {header}\n.include {netlist}\n")
        f.write(f".include {os.path.join(ROOT, 'benches', 'lib', 'varactor_load.spice')}\n")
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)


def ngspice(rundir, deck, outputs):
    """Runs one deck in the run folder; the log is NAME.log. Fails on a non-zero exit, an error
    line in the log, or a missing output file."""
    name = os.path.splitext(os.path.basename(deck))[0]
    for o in outputs:
        p = os.path.join(rundir, o)
        if os.path.exists(p):
            os.remove(p)   # wrdata appends: start clean
    log = os.path.join(rundir, name + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=rundir, stdout=f,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    with open(log, errors="replace") as f:
        bad = [l.strip() for l in f if NG_ERROR.search(l)]
    if rc != 0 or bad:
        raise extract.ModelError(f"ngspice {name}: exit {rc}" + (f", '{bad[0]}'" if bad else "")
                                 + f" (log {log})")
    for o in outputs:
        if not os.path.isfile(os.path.join(rundir, o)):
            raise extract.ModelError(f"ngspice {name}: wrote no {o} (log {log})")
    return log


def block_params(rundir):
    """Runs the four block decks; returns (parameters for the model, figures). The first stage's
    slew rate is fitted last, on the full-scale steps of the wake run, with the others known."""
    d = lambda n: os.path.join(HERE, n)
    ngspice(rundir, d("ladder_dc.sp"), ["ladder_dc.txt"])
    ngspice(rundir, d("buf_dc.sp"), ["buf_op.txt", "buf_ac.txt"])
    ngspice(rundir, d("buf_step.sp"), ["buf_step.txt"])
    ngspice(rundir, d("wake.sp"), ["wake.txt"])
    r = lambda n: os.path.join(rundir, n)
    params, figs = {}, {}
    wake_rows = extract.read_rows(r("wake.txt"), extract.WAKE_COLS)
    for p, f in (extract.ladder_params(extract.read_rows(r("ladder_dc.txt"), extract.LADDER_COLS, skip=1)),
                 extract.buffer_params(extract.read_rows(r("buf_op.txt"), 5, skip=1),
                                       extract.read_rows(r("buf_ac.txt"), 2, skip=1)),
                 extract.step_params(extract.read_rows(r("buf_step.txt"), 3)),
                 extract.wake_params(wake_rows)):
        params.update(p)
        figs.update(f)
    w, e = extract.WAKE, 10e-9
    v1023, v0 = extract.value_at(wake_rows, w["t_dn"] - e), extract.value_at(wake_rows, w["t_off"] - e)
    params["sr_int"], f = extract.fit_sr_int(params, v0, v1023, figs["tr_up_overshoot_mv"] / 1e3,
                                             figs["tr_dn_overshoot_mv"] / 1e3)
    figs.update(f)
    params["vov_close"], f = extract.fit_vov_close(wake_rows, params["sr_close"], params["t_close"],
                                                   params["t_full"])
    figs.update(f)
    params["r_ref_h"] = 10.0   # the bench's series resistors at the references
    params["r_ref_l"] = 10.0
    return params, figs


def write_params(path, params, note):
    with open(path, "w") as f:
        f.write(f"# isavo_model parameters -- written by benches/model/blocks.py; {note}\n")
        for k in sorted(params):
            f.write(f"{k} {params[k]!r}\n")


def icarus(rundir, name, sv, params_file, outp, log):
    """Compiles a bench of the model (sv, with model/isavo_model.sv) and runs it with the corner's
    supplies, writing outp; refuses on a failed build or run or any message of the model's."""
    vvp = os.path.join(rundir, name + ".vvp")
    if os.path.exists(outp):
        os.remove(outp)
    with open(log, "w") as f:
        rc = subprocess.run(["iverilog", "-g2012", "-o", vvp, sv, MODEL_SV], cwd=rundir,
                            stdout=f, stderr=subprocess.STDOUT).returncode
        if rc != 0:
            raise extract.ModelError(f"iverilog {name}: exit {rc} (log {log})")
        vdda, vddl = env("SIGNOFF_VDD"), env("SIGNOFF_VDD_LV")
        rc = subprocess.run(["vvp", "-n", vvp, f"+isavo_params={params_file}", f"+out={outp}",
                             f"+vdda={vdda}", f"+vddl={vddl}"], cwd=rundir, stdout=f,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    with open(log, errors="replace") as f:
        fatal = [l.strip() for l in f if "FATAL" in l or "isavo_model:" in l]
    if rc != 0 or fatal:
        raise extract.ModelError(f"vvp {name}: exit {rc}" + (f", '{fatal[0]}'" if fatal else "") + f" (log {log})")
    if not os.path.isfile(outp):
        raise extract.ModelError(f"vvp {name}: wrote no {outp} (log {log})")


def model_codes(rundir, params_file, out="model_codes.txt"):
    """Runs benches/model/isavo_model_codes.sv in Icarus; returns VOUT per code."""
    outp = os.path.join(rundir, out)
    icarus(rundir, "isavo_model_codes", CODES_SV, params_file, outp,
           os.path.join(rundir, "isavo_model_codes.log"))
    return extract.read_codes(outp)


def model_wake(rundir, params_file, out="model_wake.txt"):
    """Runs benches/model/isavo_model_wake.sv in Icarus (the wake block's sequence on the model);
    returns its rows (time, VOUT)."""
    outp = os.path.join(rundir, out)
    icarus(rundir, "isavo_model_wake", WAKE_SV, params_file, outp,
           os.path.join(rundir, "isavo_model_wake.log"))
    return extract.read_rows(outp, 2)


def model_at_corner(bench):
    """The part that the model and fhss benches share: the block runs at signoff's corner, the
    model's parameters from them (isavo_params.txt in $SIGNOFF_DIR) and the model over all codes.
    Returns (run folder, the block runs' figures, VOUT per code, the parameter file)."""
    rundir = env("SIGNOFF_DIR")
    corner = env("SIGNOFF_CORNER")
    prepare(rundir)
    params, figs = block_params(rundir)
    pfile = os.path.join(rundir, "isavo_params.txt")
    write_params(pfile, params, f"{bench} bench, corner {corner}")
    return rundir, figs, model_codes(rundir, pfile), pfile


def print_figures(figs, order=None):
    for k in (order or sorted(figs)):
        v = figs[k]
        print(f"{k} = {v:.10g}" if isinstance(v, float) else f"{k} = {v}")
