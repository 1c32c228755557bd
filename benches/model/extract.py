"""extract -- the model's parameters and the INL comparison, from the block runs' data files

Each function takes what a block deck of benches/model wrote (wrdata rows) and returns figures;
any missing, short or garbled input raises ModelError, and the caller prints no figure then.
Python standard library only. Definitions: README, section Measurements (model, fhss).
"""
import math


class ModelError(Exception):
    """An input that cannot give a figure: missing, short, garbled or off its expected range."""


# ---------------------------------------------------------------- reading
def read_rows(path, ncols, skip=0):
    """Rows of floats from a wrdata file; each row must have exactly ncols columns after dropping
    the first `skip` (wrdata's scale column). Lines starting with # are comments."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ModelError(f"{path}: cannot read ({e.strerror})")
    rows = []
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise ModelError(f"{path} line {n}: not numbers: {line.strip()[:60]}")
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise ModelError(f"{path} line {n}: nan or inf")
        vals = vals[skip:]
        if len(vals) != ncols:
            raise ModelError(f"{path} line {n}: {len(vals)} columns, not {ncols}")
        rows.append(vals)
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


def lsq_ratio(pairs):
    """Least-squares R of V = R I over (V, I) pairs: sum(V I) / sum(I^2)."""
    den = sum(i * i for _, i in pairs)
    if den <= 0.0:
        raise ModelError("no current to divide by")
    return sum(v * i for v, i in pairs) / den


# ---------------------------------------------------------------- the ladder (ladder_dc.sp)
NLEG, NBIT = 15, 6
LADDER_COLS = 2 + 1 + 1 + NLEG + NBIT + NBIT + 1   # cfg, i(vrh), i(vrl), vlad, st, sb, n, sx


def _ladder_row(r):
    return {"cfg": int(round(r[0])), "ih": r[1], "il": r[2], "vlad": r[3],
            "st": r[4:4 + NLEG], "sb": r[4 + NLEG:4 + NLEG + NBIT],
            "n": r[4 + NLEG + NBIT:4 + NLEG + 2 * NBIT], "sx": r[4 + NLEG + 2 * NBIT]}


def solve(a, b):
    """Gaussian elimination with partial pivoting on lists (a square, b a vector)."""
    n = len(b)
    a = [row[:] for row in a]
    b = b[:]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(a[r][c]))
        if a[p][c] == 0.0:
            raise ModelError("ladder: singular system (a unit no configuration carries current through)")
        a[c], a[p] = a[p], a[c]
        b[c], b[p] = b[p], b[c]
        for r in range(c + 1, n):
            m = a[r][c] / a[c][c]
            if m:
                for q in range(c, n):
                    a[r][q] -= m * a[c][q]
                b[r] -= m * b[c]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (b[r] - sum(a[r][q] * x[q] for q in range(r + 1, n))) / a[r][r]
    return x


# unknowns of the KCL fit: the conductances of every unit pair and unit, leg 0's fixed at 1
UNITS = ([f"r_leg_{k}" for k in range(NLEG)] + [f"r_bit_{j}" for j in range(NBIT)] +
         [f"r_ser_{j}" for j in range(NBIT - 1)] + ["r_out", "r_term"])


def _kcl_rows(d):
    """KCL at vlad and at n0..n5 of one configuration, linear in the units' conductances: the
    currents into each node through its resistors sum to zero. Only resistors meet at these
    nodes (and the buffer's gate at vlad), so no switch leakage enters them."""
    col = {u: i for i, u in enumerate(UNITS)}
    n, sb, st, vl = d["n"], d["sb"], d["st"], d["vlad"]
    eqs = []
    e = [0.0] * len(UNITS)
    for k in range(NLEG):
        e[col[f"r_leg_{k}"]] += st[k] - vl
    e[col["r_out"]] += n[NBIT - 1] - vl
    eqs.append(e)
    for j in range(NBIT):
        e = [0.0] * len(UNITS)
        e[col[f"r_bit_{j}"]] += sb[j] - n[j]
        if j < NBIT - 1:
            e[col[f"r_ser_{j}"]] += n[j + 1] - n[j]
        if j > 0:
            e[col[f"r_ser_{j - 1}"]] += n[j - 1] - n[j]
        if j == NBIT - 1:
            e[col["r_out"]] += vl - n[j]
        if j == 0:
            e[col["r_term"]] += d["sx"] - n[j]
        eqs.append(e)
    return eqs


def ladder_params(rows, vrefh=0.8, vrefl=0.1):
    """Unit and switch resistances from the rows of ladder_dc.sp (cfg numbering there).

    The units' ratios come from KCL at vlad and along the R-2R chain (n0..n5) in every
    configuration, a least-squares fit with leg 0's conductance fixed: those nodes meet only
    resistors, so the switches' junction and channel leakage (nA at 125 C) does not enter. The
    scale comes from the VREFH current of each leg alone on VREFH, less the leakage read with
    every switch on VREFL (cfg 600). Each switch's resistance is its drop over its unit pair's
    current."""
    cfg = {}
    for r in rows:
        d = _ladder_row(r)
        if d["cfg"] in cfg:
            raise ModelError(f"ladder: configuration {d['cfg']} twice")
        cfg[d["cfg"]] = d
    need = ([100 + k for k in range(NLEG)] + [200 + k for k in range(NLEG)] +
            [300 + j for j in range(NBIT)] + [400 + j for j in range(NBIT)] + [500, 600])
    missing = [c for c in need if c not in cfg]
    if missing:
        raise ModelError(f"ladder: configurations missing: {missing[:5]}")
    # ratios: least squares of the KCL rows with g(leg 0) = 1 moved to the right-hand side
    m = len(UNITS) - 1
    ata = [[0.0] * m for _ in range(m)]
    atb = [0.0] * m
    for c in need:
        for e in _kcl_rows(cfg[c]):
            rhs, x = -e[0], e[1:]
            for i in range(m):
                if x[i]:
                    atb[i] += x[i] * rhs
                    for q in range(m):
                        ata[i][q] += x[i] * x[q]
    g = [1.0] + solve(ata, atb)
    if min(g) <= 0.0:
        raise ModelError("ladder: a unit with a conductance that is not positive")
    rel = {u: 1.0 / gi for u, gi in zip(UNITS, g)}      # in units of leg 0's resistance
    # scale: each leg alone on VREFH carries the VREFH current (less the leakage)
    base_h = cfg[600]["ih"]
    scale = []
    for k in range(NLEG):
        h = cfg[100 + k]
        ih = -(h["ih"] - base_h)
        if ih <= 0.0:
            raise ModelError(f"ladder: cfg {100 + k}: no current from VREFH")
        scale.append((h["st"][k] - h["vlad"]) / ih / rel[f"r_leg_{k}"])
    s = sum(scale) / len(scale)
    p = {u: s * rel[u] for u in UNITS}
    # switches: drop over the current of the unit pair in series with each
    ron_h, ron_l = [], []
    for k in range(NLEG):
        h, l = cfg[100 + k], cfg[200 + k]
        r = p[f"r_leg_{k}"]
        ron_h.append((vrefh - h["st"][k]) / ((h["st"][k] - h["vlad"]) / r))
        ron_l.append((l["st"][k] - vrefl) / ((l["vlad"] - l["st"][k]) / r))
    for j in range(NBIT):
        h, l = cfg[300 + j], cfg[400 + j]
        r = p[f"r_bit_{j}"]
        ron_h.append((vrefh - h["sb"][j]) / ((h["sb"][j] - h["n"][j]) / r))
        ron_l.append((l["sb"][j] - vrefl) / ((l["n"][j] - l["sb"][j]) / r))
    a = cfg[500]
    ron_x = (a["sx"] - vrefl) / ((a["n"][0] - a["sx"]) / p["r_term"])
    p["ron_h"] = sum(ron_h) / len(ron_h)
    p["ron_l"] = sum(ron_l) / len(ron_l)
    for name in p:
        if not p[name] > 0.0:
            raise ModelError(f"ladder: {name} = {p[name]} is not positive")
    legs = [p[f"r_leg_{k}"] for k in range(NLEG)]
    units = legs + [p[f"r_bit_{j}"] for j in range(NBIT)] + [p["r_term"]] + \
        [2.0 * p[f"r_ser_{j}"] for j in range(NBIT - 1)] + [2.0 * p["r_out"]]
    fig = {"r_leg_mean_kohm": sum(legs) / NLEG / 1e3,
           "r_leg_spread_ohm": max(legs) - min(legs),
           "r_pair_spread_ohm": max(units) - min(units),
           "ron_h_ohm": p["ron_h"], "ron_l_ohm": p["ron_l"],
           "ron_h_spread_ohm": max(ron_h) - min(ron_h),
           "ron_l_spread_ohm": max(ron_l) - min(ron_l),
           "ron_term_ohm": ron_x}
    return p, fig


# ---------------------------------------------------------------- the buffer (buf_dc.sp)
NLG = 15   # the model's buffer grid: vin = 0.1 + 0.05 i V, vo = 0.2 + 0.1 i V


def buffer_params(op_rows, ac_rows):
    """beta, the input offset at each vin and the loop gain at each vo from buf_dc.sp's rows
    (op: i vin vo vfb vout; ac: i T): vin - vos = vo beta (1 + 1/T) at each point."""
    if len(op_rows) != NLG or len(ac_rows) != NLG:
        raise ModelError(f"buffer: {len(op_rows)} and {len(ac_rows)} points, not {NLG}")
    pts = []
    for i, (o, a) in enumerate(zip(op_rows, ac_rows)):
        if int(round(o[0])) != i or int(round(a[0])) != i:
            raise ModelError(f"buffer: point {i} out of order")
        vin, vo, vfb, t = o[1], o[2], o[3], a[1]
        if abs(vin - (0.1 + 0.05 * i)) > 1e-6 or abs(vo - (0.2 + 0.1 * i)) > 0.02:
            raise ModelError(f"buffer: vin = {vin} V, vo = {vo} V at point {i}, not near "
                             f"{0.1 + 0.05 * i:.2f} V and {0.2 + 0.1 * i:.1f} V")
        if not t > 1.0:
            raise ModelError(f"buffer: loop gain {t} at point {i}")
        pts.append((vin, vo, vfb, t))
    beta = sum(vfb / vo for _, vo, vfb, _ in pts) / NLG
    off = [vin - vo * beta * (1.0 + 1.0 / t) for vin, vo, _, t in pts]
    p = {"beta": beta}
    for i, (_, _, _, t) in enumerate(pts):
        p[f"loop_gain_{i}"] = t
        p[f"vos_{i}"] = off[i]
    tl = [t for *_, t in pts]
    fig = {"loop_gain_db": 20.0 * math.log10(min(tl)), "loop_gain_max_db": 20.0 * math.log10(max(tl)),
           "buf_gain": 1.0 / beta, "buf_vos_uv": sum(off) / NLG * 1e6,
           "buf_vos_spread_uv": (max(off) - min(off)) * 1e6}
    return p, fig


# ---------------------------------------------------------------- waveforms
def _check_time(rows, t_end, what):
    if len(rows) < 10:
        raise ModelError(f"{what}: {len(rows)} samples")
    for a, b in zip(rows, rows[1:]):
        if not b[0] >= a[0]:
            raise ModelError(f"{what}: time not increasing at {b[0]}")
    if rows[0][0] > 0.0 or rows[-1][0] < t_end * (1 - 1e-9):
        raise ModelError(f"{what}: run ends at {rows[-1][0]} s, before {t_end} s")


def value_at(rows, t, col=1):
    """Linear interpolation of column col at time t (column 0)."""
    if t < rows[0][0] or t > rows[-1][0]:
        raise ModelError(f"no sample at {t} s")
    lo, hi = 0, len(rows) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if rows[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    t0, t1 = rows[lo][0], rows[hi][0]
    if t1 == t0:
        return rows[hi][col]
    return rows[lo][col] + (t - t0) / (t1 - t0) * (rows[hi][col] - rows[lo][col])


def area(rows, t0, t1, f, col=1):
    """Trapezoid integral of f(value) over [t0, t1], with the ends interpolated."""
    pts = [(t0, value_at(rows, t0, col))]
    pts += [(r[0], r[col]) for r in rows if t0 < r[0] < t1]
    pts.append((t1, value_at(rows, t1, col)))
    return sum((b[0] - a[0]) * (f(a[1]) + f(b[1])) / 2.0 for a, b in zip(pts, pts[1:]))


def settle_tau(rows, t_step=8e-6, t_end=13e-6, dv_min=5e-3, dv_max=20e-3):
    """tau of a small code step: the error's area over the step size (tau for one pole)."""
    _check_time(rows, t_end, "settle")
    v0, vf = value_at(rows, t_step), value_at(rows, t_end)
    dv = vf - v0
    if not dv_min <= dv <= dv_max:
        raise ModelError(f"settle: step of {dv * 1e3:.3f} mV, not {dv_min * 1e3:g} to {dv_max * 1e3:g} mV")
    # settled: the last microsecond within 1 % of the step
    tail = [r[1] for r in rows if r[0] >= t_end - 1e-6]
    if max(abs(v - vf) for v in tail) > 0.01 * dv:
        raise ModelError("settle: not settled in the last microsecond")
    tau = area(rows, t_step, t_end, lambda v: vf - v) / dv
    if not tau > 0.0:
        raise ModelError(f"settle: tau {tau} s")
    return {"tau_settle": tau}, {"tau_settle_us": tau * 1e6}


def last_outside(rows, t0, t1, vf, tol, col=1):
    """The time after which column col stays within tol of vf in [t0, t1], interpolated at the
    last crossing; t0 when it never leaves."""
    inside = [r for r in rows if t0 <= r[0] <= t1]
    last = None
    for n, r in enumerate(inside):
        if abs(r[col] - vf) > tol:
            last = n
    if last is None:
        return t0
    if last == len(inside) - 1:
        raise ModelError(f"still outside at {inside[-1][0]} s")
    a, b = inside[last], inside[last + 1]
    ea, eb = abs(a[col] - vf) - tol, abs(b[col] - vf) - tol
    return a[0] + (b[0] - a[0]) * ea / (ea - eb) if ea != eb else b[0]


def wake_params(rows, t_bias_en=1e-6, t_buf_en=1.8e-6, t_out_en=2.8e-6, t_code0=13e-6,
                t_off=23e-6, t_end=25e-6):
    """From wake.sp's rows (time, v(VOUT), i(vmib)): the bias start-up, the wake-up from out_en
    and the pull-down's time constant."""
    _check_time(rows, t_end, "wake")
    v1023 = value_at(rows, t_code0 - 10e-9)
    v0 = value_at(rows, t_off - 10e-9)
    if abs(v1023 - 1.5986) > 0.05 or abs(v0 - 0.2) > 0.05:
        raise ModelError(f"wake: endpoints off, V(1023) = {v1023} V, V(0) = {v0} V")
    lsb = (v1023 - v0) / 1023.0
    # within 1 LSB of final over the segment's last microsecond
    if max(abs(r[1] - v1023) for r in rows if t_code0 - 1e-6 <= r[0] <= t_code0 - 10e-9) > lsb:
        raise ModelError("wake: VOUT not within 1 LSB of V(1023) in the last microsecond")
    try:
        t_wake = last_outside(rows, t_out_en, t_code0 - 10e-9, v1023, lsb) - t_out_en
    except ModelError as e:
        raise ModelError(f"wake: {e}")
    # the bias alone: its current into the buffer within 5 % of its value before buf_en
    ib = [abs(r[2]) for r in rows if t_buf_en - 0.1e-6 <= r[0] <= t_buf_en - 10e-9]
    ib_final = sum(ib) / len(ib) if ib else 0.0
    if ib_final < 0.5e-6:
        raise ModelError(f"wake: bias current {ib_final * 1e6:.3f} uA, not started")
    absrows = [(r[0], abs(r[2])) for r in rows]
    t_bias = last_outside(absrows, t_bias_en, t_buf_en - 10e-9, ib_final, 0.05 * ib_final) - t_bias_en
    # the pull-down from V(0): the pin's area over its start value (tau for one pole)
    vpd = value_at(rows, t_off)
    if value_at(rows, t_end) > 0.05 * vpd:
        raise ModelError("wake: the pin not pulled down within the run")
    tau_pd = area(rows, t_off, t_end, lambda v: v) / vpd
    p = {"t_wake": t_wake, "t_bias": t_bias, "tau_pd": tau_pd}
    fig = {"t_wake_us": t_wake * 1e6, "t_bias_us": t_bias * 1e6, "tau_pd_ns": tau_pd * 1e9,
           "ibias_ua": ib_final * 1e6, "wake_lsb_mv": lsb * 1e3}
    return p, fig


# ---------------------------------------------------------------- INL
def endpoint_inl(v):
    """INL(k) = V(k) - V(0) - k LSB with LSB = (V(1023) - V(0))/1023; returns (inl list, lsb,
    DNL list for k = 1..1023)."""
    if len(v) != 1024:
        raise ModelError(f"{len(v)} readings, not 1024")
    lsb = (v[1023] - v[0]) / 1023.0
    if not lsb > 0.0:
        raise ModelError(f"LSB {lsb} V is not positive")
    inl = [v[k] - v[0] - k * lsb for k in range(1024)]
    dnl = [(v[k] - v[k - 1]) / lsb - 1.0 for k in range(1, 1024)]
    return inl, lsb, dnl


def check_transfer(v, what):
    """The endpoints near the ideal 0.2 V and 1.5986 V (within 50 mV), as the inl bench checks."""
    if len(v) != 1024:
        raise ModelError(f"{what}: {len(v)} readings, not 1024")
    if abs(v[0] - 0.2) > 0.05 or abs(v[1023] - 1.5986) > 0.05:
        raise ModelError(f"{what}: endpoints off, V(0) = {v[0]} V, V(1023) = {v[1023]} V")


def worst(values):
    """(largest |value|, first index where it is)."""
    a = [abs(x) for x in values]
    m = max(a)
    return m, a.index(m)


def inl_compare(v_model, v_tr):
    """The model's INL against the transistors', each with its own endpoint fit; the difference
    in the transistors' LSB at each code; figures of the model bench."""
    check_transfer(v_model, "model")
    check_transfer(v_tr, "transistors")
    inl_m, lsb_m, dnl_m = endpoint_inl(v_model)
    inl_t, lsb_t, _ = endpoint_inl(v_tr)
    err, code = worst([(a - b) / lsb_t for a, b in zip(inl_m, inl_t)])
    im, cm = worst(inl_m)
    it, ct = worst(inl_t)
    return {"inl_err_lsb": err, "err_code": code,
            "inl_mv": im * 1e3, "inl_code": cm, "inl_tr_mv": it * 1e3, "inl_tr_code": ct,
            "lsb_mv": lsb_m * 1e3, "lsb_tr_mv": lsb_t * 1e3,
            "dnl_max_lsb": max(dnl_m), "dnl_min_lsb": min(dnl_m)}


def staircase(rows):
    """The 1024 readings of the inl bench's staircase from its linearized VOUT (time, v): the
    first 1024 points of a uniform grid from 0."""
    if len(rows) < 1024:
        raise ModelError(f"staircase: {len(rows)} readings, not 1024")
    step = rows[1][0] - rows[0][0]
    if rows[0][0] != 0.0 or not step > 0.0:
        raise ModelError("staircase: the grid does not start at 0 with a positive step")
    for k in range(1024):
        if abs(rows[k][0] - k * step) > 1e-6 * step:
            raise ModelError(f"staircase: reading {k} at {rows[k][0]} s, off the grid of {step} s")
    return [r[1] for r in rows[:1024]]


def read_codes(path):
    """The model bench's output: 1024 lines 'code vout', codes 0..1023 in order."""
    rows = read_rows(path, 2)
    if len(rows) != 1024:
        raise ModelError(f"{path}: {len(rows)} codes, not 1024")
    for k, r in enumerate(rows):
        if int(round(r[0])) != k:
            raise ModelError(f"{path}: code {r[0]} where {k} was due")
    return [r[1] for r in rows]
