"""tank -- the bench's varactor-tank model, the one pre-distortion table, and its residual error

Plan, section "Model and stretch row": L = 4.1 nH, C(V) = Cfix + Cj0 / sqrt(1 + V / 0.7 V),
Cfix = 7.0501 pF, Cj0 = 0.46170 pF (0.2 V gives 910.20 MHz, 1.6 V gives 919.65 MHz); f = 1 / (2 pi
sqrt(L C)). 64 channels 910.20 + 0.15 k MHz. The table maps each channel to the code nearest to its
voltage on the ideal line, V = 0.2 V + 1.4 V code / 1023 (codes 0 and 1023 at 0.2 and 1.6 V).
A die applies the table after a two-point endpoint alignment, which puts its own V(0) and V(1023)
on 0.2 and 1.6 V, so that only its INL is left: the voltage reached at code c is
0.2 V + 1.4 V (V(c) - V(0)) / (V(1023) - V(0)).
"""
import math

from extract import ModelError

L_TANK = 4.1e-9
C_FIX = 7.0501e-12
C_J0 = 0.46170e-12
V_J = 0.7
V_LO, V_HI = 0.2, 1.6
NCODE = 1024
F0_MHZ, DF_MHZ, NCH = 910.20, 0.15, 64


def capacitance(v):
    if v <= -V_J:
        raise ModelError(f"tank: {v} V is past the junction's built-in voltage")
    return C_FIX + C_J0 / math.sqrt(1.0 + v / V_J)


def frequency(v):
    """Tank frequency in Hz at control voltage v."""
    return 1.0 / (2.0 * math.pi * math.sqrt(L_TANK * capacitance(v)))


def voltage(f):
    """The control voltage that tunes the tank to f (Hz): the tank law solved for V."""
    c = 1.0 / ((2.0 * math.pi * f) ** 2 * L_TANK)
    if not c > C_FIX:
        raise ModelError(f"tank: {f / 1e6} MHz is above the tank's range")
    return V_J * ((C_J0 / (c - C_FIX)) ** 2 - 1.0)


def ideal_line(code):
    return V_LO + (V_HI - V_LO) * code / (NCODE - 1)


def channels():
    return [(F0_MHZ + DF_MHZ * k) * 1e6 for k in range(NCH)]


def table():
    """The pre-distortion table: for each channel, the nearest code on the ideal line."""
    codes = []
    for f in channels():
        c = round((voltage(f) - V_LO) / (V_HI - V_LO) * (NCODE - 1))
        if not 0 <= c < NCODE:
            raise ModelError(f"tank: channel {f / 1e6} MHz needs code {c}")
        codes.append(c)
    return codes


def aligned(v):
    """A die's transfer (1024 readings) after the two-point endpoint alignment."""
    if len(v) != NCODE:
        raise ModelError(f"fhss: {len(v)} readings, not {NCODE}")
    span = v[-1] - v[0]
    if not span > 0.0:
        raise ModelError(f"fhss: V(1023) - V(0) = {span} V is not positive")
    return [V_LO + (V_HI - V_LO) * (x - v[0]) / span for x in v]


def residual(v, codes=None):
    """Per channel (channel, f_target_mhz, code, f_reached_mhz, err_khz) with the table applied
    to the transfer v after alignment; and the largest |err| in kHz and its channel."""
    codes = table() if codes is None else codes
    va = aligned(v)
    rows = []
    for k, (f, c) in enumerate(zip(channels(), codes)):
        fr = frequency(va[c])
        rows.append((k, f / 1e6, c, fr / 1e6, (fr - f) / 1e3))
    errs = [abs(r[4]) for r in rows]
    worst = max(errs)
    return rows, worst, errs.index(worst)
