#!/usr/bin/env python3
"""fhss -- residual frequency error of the one pre-distortion table at one corner (command bench "fhss")

The stretch row fhss_error (specification: one table from the typical varactor curve, applied with
each corner's INL after endpoint alignment, through a bench varactor-tank model).
1. The block runs of benches/model at this corner and the model's parameters from them, as in the
   model bench (benches/model/blocks.py); the model over all 1024 codes: this corner's transfer.
2. The table (benches/model/tank.py) applied to that transfer after the two-point endpoint
   alignment, through the tank model, for each of the 64 channels.
Figures: freq_err_khz (the largest |error| over the channels) and err_channel; quant_err_khz, the
same table on the ideal line (its own rounding, for scale); model_inl_mv, model_inl_code,
model_dnl_max_lsb and model_dnl_min_lsb, the model's own INL and DNL over 1024 codes, endpoint fit.
fhss_channels.csv in $SIGNOFF_DIR: channel, f_target_mhz, code, f_reached_mhz, err_khz.
Exit status 1, and no figure, when any simulation or reading fails.
"""
import os
import sys

sys.dont_write_bytecode = True   # no __pycache__ beside the sources

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks   # noqa: E402
import extract  # noqa: E402
import tank     # noqa: E402


def main():
    rundir, _, v, _ = blocks.model_at_corner("fhss")
    extract.check_transfer(v, "model")
    inl, lsb, dnl = extract.endpoint_inl(v)
    inl_max, inl_code = extract.worst(inl)
    codes = tank.table()
    rows, worst, ch = tank.residual(v, codes)
    _, quant, _ = tank.residual([tank.ideal_line(c) for c in range(tank.NCODE)], codes)
    with open(os.path.join(rundir, "fhss_channels.csv"), "w") as f:
        f.write("channel,f_target_mhz,code,f_reached_mhz,err_khz\n")
        for k, ft, c, fr, e in rows:
            f.write(f"{k},{ft:.6f},{c},{fr:.9f},{e:.6f}\n")
    blocks.print_figures({"freq_err_khz": worst, "err_channel": ch, "quant_err_khz": quant,
                          "model_inl_mv": inl_max * 1e3, "model_inl_code": inl_code,
                          "model_dnl_max_lsb": max(dnl), "model_dnl_min_lsb": min(dnl),
                          "model_lsb_mv": lsb * 1e3},
                         ["freq_err_khz", "err_channel", "quant_err_khz", "model_inl_mv",
                          "model_inl_code", "model_dnl_max_lsb", "model_dnl_min_lsb", "model_lsb_mv"])


if __name__ == "__main__":
    try:
        main()
    except extract.ModelError as e:
        print(f"fhss: {e}; no figures")
        sys.exit(1)
