#!/usr/bin/env python3
"""model -- the real-number model against the transistors at one corner (command bench "model")

1. The block runs of benches/model (ladder, buffer, small step, wake-up with full-scale steps) at
   this corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the ladder is its extraction); the
   model's parameters from them (benches/model/extract.py), written to isavo_params.txt in
   $SIGNOFF_DIR.
2. The model (model/isavo_model.sv) over all 1024 codes in Icarus, and through the wake block's
   sequence (benches/model/isavo_model_wake.sv).
3. The transistors' INL: benches/inl.sp and its measurement, run as they are with the corner's
   header and cells added; its own readings (inl_vout.txt, written by the bench).
4. Figures: inl_err_lsb, the largest difference at any code between the two INL curves (each
   with its own endpoint fit) in the transistors' endpoint LSB, and err_code, where; the model's
   and the transistors' INL; step_dt_settle_us, step_d_overshoot_mv, wake_dt_settle_us and
   wake_d_overshoot_mv, the largest differences between the model's wake-up and full-scale steps
   and the transistors' in the wake block run; the extracted parameters. Definitions: ISAVO
   measurements, section model.
Exit status 1, and no figure, when any simulation or reading fails.
"""
import os
import re
import sys

sys.dont_write_bytecode = True   # no __pycache__ beside the sources

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks   # noqa: E402
import extract  # noqa: E402

INL_DECK = os.path.join(blocks.ROOT, "benches", "inl.sp")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def inl_deck(rundir):
    """benches/inl.sp with its title replaced, its includes made absolute, the corner's header
    and cells after its own parameters (so that the corner's win, as under signoff). The bench
    writes VOUT on the grid that meas/inl.meas made (linearize, one point a code step) to
    inl_vout.txt: time, v(VOUT)."""
    with open(INL_DECK) as f:
        lines = f.read().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise extract.ModelError(f"{INL_DECK}: does not end with .end")
    out = ["ISAVO model inl_tr -- benches/inl.sp at this corner, readings written for the model bench"]
    base = os.path.dirname(INL_DECK)
    for line in lines[1:-1]:
        m = INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {os.path.normpath(os.path.join(base, m.group(1)))}"
        out.append(line)
    out += [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            ".end"]
    path = os.path.join(rundir, "inl_tr.sp")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return path


FIG = re.compile(r"^\s*inl_mv\s*=\s*([-+0-9.eE]+)\s*$")


def main():
    rundir, figs, v_model, pfile = blocks.model_at_corner("model")
    figs.update(extract.compare_dynamics(blocks.model_wake(rundir, pfile), figs))
    log = blocks.ngspice(rundir, inl_deck(rundir), ["inl_vout.txt"])
    v_tr = extract.staircase(extract.read_rows(os.path.join(rundir, "inl_vout.txt"), 2))
    cmp = extract.inl_compare(v_model, v_tr)
    # the inl bench's own figure from the same readings: the two endpoint fits must agree
    with open(log) as f:
        own = [float(m.group(1)) for m in map(FIG.match, f) if m]
    if len(own) != 1 or abs(own[0] - cmp["inl_tr_mv"]) > 1e-6:
        raise extract.ModelError(f"inl_tr: the bench's inl_mv {own} against {cmp['inl_tr_mv']} mV here")
    with open(os.path.join(rundir, "inl_codes.csv"), "w") as f:
        f.write("code,vout_model_v,vout_tr_v\n")
        for k in range(1024):
            f.write(f"{k},{v_model[k]:.12e},{v_tr[k]:.12e}\n")
    figs.update(cmp)
    order = ["inl_err_lsb", "err_code", "inl_mv", "inl_code", "inl_tr_mv", "inl_tr_code",
             "lsb_mv", "lsb_tr_mv", "dnl_max_lsb", "dnl_min_lsb", "step_dt_settle_us",
             "step_d_overshoot_mv", "wake_dt_settle_us", "wake_d_overshoot_mv"]
    blocks.print_figures(figs, order + sorted(k for k in figs if k not in order))


if __name__ == "__main__":
    try:
        main()
    except extract.ModelError as e:
        print(f"model: {e}; no figures")
        sys.exit(1)
