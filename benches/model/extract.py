"""extract -- the model's parameters and the INL comparison, from the block runs' data files

Each function takes what a block deck of benches/model wrote (wrdata rows) and returns figures;
any missing, short or garbled input raises ModelError, and the caller prints no figure then.
Python standard library only. Definitions: ISAVO measurements, sections model and fhss.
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


# ---------------------------------------------------------------- the buffer's static transfer (buf_dc.sp)
NLG = 15   # buf_dc.sp's points: vin = 0.1 + 0.05 i V, vo = 0.2 + 0.1 i V
IREF = 7   # the reference point of the offset: mid-scale, vin 0.45 V, vo 0.9 V


def _lsq(cols, y, w):
    """Weighted least squares y ~ sum c_k cols[k] (weights w): the coefficients."""
    n = len(cols)
    a = [[sum(wi * ci * cj for wi, ci, cj in zip(w, cols[i], cols[j])) for j in range(n)] for i in range(n)]
    b = [sum(wi * ci * yi for wi, ci, yi in zip(w, cols[i], y)) for i in range(n)]
    return solve(a, b)


def inv_loop_gain_fit(vo, t):
    """The loop gain as a function of the output, 1/T(vo) = g0 + g1 vo + gk / (vo - vk): a level
    term, the output conductance growing with vo, and the driver's approach to triode below vk's
    knee. Least squares on the relative error for each vk (g0, g1, gk linear), vk searched under
    the lowest vo (golden section on log(min vo - vk)). Returns (g0, g1, gk, vk, worst |T fit / T - 1|)."""
    y = [1.0 / x for x in t]
    w = [1.0 / (x * x) for x in y]
    lo = min(vo)
    span = max(vo) - lo

    def fit(d):
        vk = lo - d
        g = _lsq([[1.0] * len(vo), vo, [1.0 / (v - vk) for v in vo]], y, w)
        err = max(abs((g[0] + g[1] * v + g[2] / (v - vk)) / yi - 1.0) for v, yi in zip(vo, y))
        return err, g, vk

    # a grid of knee distances 1 mV .. 10 spans, then golden section around the best
    grid = [1e-3 * (10.0 * span / 1e-3) ** (k / 60.0) for k in range(61)]
    errs = [fit(d)[0] for d in grid]
    k = errs.index(min(errs))
    a, b = math.log(grid[max(k - 1, 0)]), math.log(grid[min(k + 1, 60)])
    r = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(40):
        c, d = b - r * (b - a), a + r * (b - a)
        if fit(math.exp(c))[0] < fit(math.exp(d))[0]:
            b = d
        else:
            a = c
    err, g, vk = fit(math.exp((a + b) / 2.0))
    for v in vo:
        if not g[0] + g[1] * v + g[2] / (v - vk) > 0.0:
            raise ModelError(f"buffer: the loop-gain fit is not positive at vo = {v} V")
    return g[0], g[1], g[2], vk, err


def gain_error(p, vo):
    """The input error that the finite loop gain costs, from the reference output vo_ref:
    E(vo) = beta * integral from vo_ref to vo of du / T(u), with T(u) held at its fitted range's
    ends outside it (the same as the model's)."""
    g0, g1, gk, vk, vr = p["lg_g0"], p["lg_g1"], p["lg_gk"], p["lg_vk"], p["vo_ref"]
    a, b = p["lg_vlo"], p["lg_vhi"]

    def prim(v):   # the primitive of 1/T inside [a, b]
        return g0 * v + g1 * v * v / 2.0 + gk * math.log(v - vk)

    def inv_t(v):
        return g0 + g1 * v + gk / (v - vk)

    def cum(v):    # integral from a to v, linear beyond the ends
        if v < a:
            return (v - a) * inv_t(a)
        if v > b:
            return prim(b) - prim(a) + (v - b) * inv_t(b)
        return prim(v) - prim(a)
    return p["beta"] * (cum(vo) - cum(vr))


def buffer_params(op_rows, ac_rows):
    """The buffer's physical static parameters from buf_dc.sp's rows (op: i vin vo vfb vout;
    ac: i T): the divider ratio beta = v(fb)/v(vo) (mean); the loop gain T(vo) as the fitted
    function of inv_loop_gain_fit; the input offset vos, a constant: the mean over the points of
    the measured input difference vin - v(fb) less the loop gain's share E(vo) (gain_error).
    The common-mode dependence is fitted as its own term, vin - v(fb) - E(vo) = vos' + k_cm (vin -
    vin_ref), and printed (buf_cm_uv, its span over the input range; buf_vos_resid_uv, the largest
    distance of the points from the constant offset); the model leaves it out (ISAVO
    measurements, section model)."""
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
    vin = [q[0] for q in pts]
    vo = [q[1] for q in pts]
    tl = [q[3] for q in pts]
    ratios = [q[2] / q[1] for q in pts]
    beta = sum(ratios) / NLG
    g0, g1, gk, vk, fit_err = inv_loop_gain_fit(vo, tl)
    p = {"beta": beta, "lg_g0": g0, "lg_g1": g1, "lg_gk": gk, "lg_vk": vk,
         "lg_vlo": min(vo), "lg_vhi": max(vo), "vo_ref": vo[IREF]}
    rest = [q[0] - q[2] - gain_error(p, q[1]) for q in pts]   # vin - v(fb) - E(vo)
    p["vos"] = sum(rest) / NLG
    cm = _lsq([[1.0] * NLG, [x - vin[IREF] for x in vin]], rest, [1.0] * NLG)[1]
    fig = {"loop_gain_db": 20.0 * math.log10(min(tl)), "loop_gain_max_db": 20.0 * math.log10(max(tl)),
           "loop_gain_fit_pct": fit_err * 100.0, "buf_gain": 1.0 / beta,
           "beta_spread_ppm": (max(ratios) - min(ratios)) / beta * 1e6,
           "buf_vos_uv": p["vos"] * 1e6,
           "buf_vos_resid_uv": max(abs(x - p["vos"]) for x in rest) * 1e6,
           "buf_cm_uv": cm * (max(vin) - min(vin)) * 1e6,
           "buf_gain_err_uv": (gain_error(p, max(vo)) - gain_error(p, min(vo))) * 1e6}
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


def first_crossing(rows, t0, t1, level, rising, col=1):
    """The first time in [t0, t1] at which column col reaches level (from below when rising),
    interpolated."""
    seg = [r for r in rows if t0 <= r[0] <= t1]
    for a, b in zip(seg, seg[1:]):
        if (b[col] >= level) if rising else (b[col] <= level):
            if a[col] == b[col]:
                return b[0]
            return a[0] + (b[0] - a[0]) * (level - a[col]) / (b[col] - a[col])
    raise ModelError(f"never reaches {level:.6g} V between {t0} and {t1} s")


def max_slope(rows, t0, t1, v_from, v_to, col=1):
    """The steepest part of a transition from v_from to v_to within [t0, t1]: the largest slope of
    a chord spanning a tenth of the transition, its start at 10 % to 80 % (first crossings).
    Returns (slope in V/s, positive; the chord's start level as a fraction, and its start time)."""
    dv = v_to - v_from
    rising = dv > 0.0
    tc = {}

    def at(k):
        if k not in tc:
            tc[k] = first_crossing(rows, t0, t1, v_from + dv * k / 100.0, rising, col)
        return tc[k]
    best = None
    for k in range(10, 81):
        dt = at(k + 10) - at(k)
        if not dt > 0.0:
            raise ModelError(f"a transition with no time between {k} % and {k + 10} % at {at(k)} s")
        s = 0.1 * abs(dv) / dt
        if best is None or s > best[0]:
            best = (s, k / 100.0, at(k))
    return best


# ---------------------------------------------------------------- the closed loop's settling (buf_step.sp)
DT_SUB = 1e-9   # the model's dynamics step (model/isavo_model.sv: 10 ns ticks of 10 sub-steps)


def simplex(f, x0, step, iters=200):
    """Nelder-Mead minimum of f over a list of floats from x0 (initial simplex: step along each
    axis); stops after iters iterations or when the simplex's values agree to 1e-12 relative."""
    n = len(x0)
    pts = [list(x0)] + [[x0[j] + (step if j == i else 0.0) for j in range(n)] for i in range(n)]
    val = [f(x) for x in pts]
    for _ in range(iters):
        order = sorted(range(n + 1), key=lambda i: val[i])
        pts, val = [pts[i] for i in order], [val[i] for i in order]
        if abs(val[-1] - val[0]) <= 1e-12 * (abs(val[0]) + 1e-30):
            break
        c = [sum(x[j] for x in pts[:-1]) / n for j in range(n)]
        xr = [c[j] + (c[j] - pts[-1][j]) for j in range(n)]
        fr = f(xr)
        if fr < val[0]:
            xe = [c[j] + 2.0 * (c[j] - pts[-1][j]) for j in range(n)]
            fe = f(xe)
            pts[-1], val[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < val[-2]:
            pts[-1], val[-1] = xr, fr
        else:
            xc = [c[j] + 0.5 * (pts[-1][j] - c[j]) for j in range(n)]
            fc = f(xc)
            if fc < val[-1]:
                pts[-1], val[-1] = xc, fc
            else:
                pts = [pts[0]] + [[pts[0][j] + 0.5 * (x[j] - pts[0][j]) for j in range(n)] for x in pts[1:]]
                val = [val[0]] + [f(x) for x in pts[1:]]
    return pts[val.index(min(val))]


def second_order(wn, zeta, inp, dt):
    """The closed loop's response to the input samples inp (a uniform grid of step dt) from rest at
    inp[0]: the two-pole Miller loop, u' = (in - vo)/tau_d, vo' = (u - vo)/tau_2 with tau_d =
    2 zeta/wn, tau_2 = 1/(2 zeta wn), i.e. vo'' + 2 zeta wn vo' + wn^2 vo = wn^2 in; midpoint
    (second-order Runge-Kutta) steps of dt."""
    td, t2 = 2.0 * zeta / wn, 1.0 / (2.0 * zeta * wn)
    u = vo = inp[0]
    out = []
    for k, x in enumerate(inp):
        out.append(vo)
        xm = 0.5 * (x + inp[k + 1]) if k + 1 < len(inp) else x   # the input at the midpoint
        a1, b1 = (x - vo) / td, (u - vo) / t2
        vm = vo + 0.5 * dt * b1
        u, vo = u + dt * (xm - vm) / td, vo + dt * (u + 0.5 * dt * a1 - vm) / t2
    return out


def step_params(rows, t_step=8e-6, t_end=13e-6, dv_min=5e-3, dv_max=20e-3, t_fit=1e-6, dt=1e-9):
    """From buf_step.sp's rows (time, v(VOUT), v(vlad)): the ladder's time constant tau_lad (the
    area of vlad's normalised error after the code step: its Elmore delay, tau for one pole), and
    the closed loop's natural frequency wn and damping zeta: the least-squares fit over t_fit after
    the step of the second-order response driven by the measured vlad (both normalised by their
    steps). Also tau_settle_us, the pin's error area over the step (ladder and loop together)."""
    _check_time(rows, t_end, "step")
    v0, vf = value_at(rows, t_step), value_at(rows, t_end)
    x0, xf = value_at(rows, t_step, 2), value_at(rows, t_end, 2)
    dv = vf - v0
    if not dv_min <= dv <= dv_max:
        raise ModelError(f"step: step of {dv * 1e3:.3f} mV, not {dv_min * 1e3:g} to {dv_max * 1e3:g} mV")
    if not 0.3 * dv <= xf - x0 <= 0.7 * dv:
        raise ModelError(f"step: vlad steps {(xf - x0) * 1e3:.3f} mV for {dv * 1e3:.3f} mV at the pin")
    tail = [r[1] for r in rows if r[0] >= t_end - 1e-6]
    if max(abs(v - vf) for v in tail) > 0.01 * dv:
        raise ModelError("step: not settled in the last microsecond")
    tau_lad = area(rows, t_step, t_end, lambda v: (xf - v) / (xf - x0), col=2)
    tau_settle = area(rows, t_step, t_end, lambda v: vf - v) / dv
    if not tau_lad > 0.0 or not tau_settle > tau_lad:
        raise ModelError(f"step: tau_lad {tau_lad} s, tau_settle {tau_settle} s")
    n = int(round(t_fit / dt))
    ts = [t_step + k * dt for k in range(n)]
    xn = [(value_at(rows, t, 2) - x0) / (xf - x0) for t in ts]
    yn = [(value_at(rows, t) - v0) / dv for t in ts]

    def cost(wn, z):
        return sum((a - b) ** 2 for a, b in zip(second_order(wn, z, xn, dt), yn))
    # a coarse grid around the pin's own time scale, then the simplex in (log wn, log zeta)
    w0 = 1.0 / (tau_settle - tau_lad)
    _, wn, z = min((cost(w0 * f, z), w0 * f, z) for f in (0.5, 1.0, 2.0, 4.0) for z in (0.5, 0.8, 1.2, 2.0))
    wn, z = simplex(lambda x: cost(math.exp(x[0]), math.exp(x[1])), [math.log(wn), math.log(z)], 0.2)
    wn, z = math.exp(wn), math.exp(z)
    fit = second_order(wn, z, xn, dt)
    err = max(abs(a - b) for a, b in zip(fit, yn))
    p = {"tau_lad": tau_lad, "wn": wn, "zeta": z}
    fig = {"tau_lad_ns": tau_lad * 1e9, "fn_mhz": wn / (2.0 * math.pi) / 1e6, "zeta": z,
           "step_fit_err_pct": err * 100.0, "tau_settle_us": tau_settle * 1e6}
    return p, fig


# ---------------------------------------------------------------- the wake block (wake.sp)
# The sequencer's counts (100 ns clocks): bias_en at 1 us, buf_en 2 us, out_en 3 us; code 1023 to
# 13 us, 0 to 19 us, 1023 to 25 us, 0 to 31 us (the settle bench's full-scale steps, awake); out_en
# falls at 31 us, buf_en and bias_en one clock later; the run ends at 33 us.
WAKE = {"t_bias_en": 1e-6, "t_buf_en": 1.8e-6, "t_out_en": 2.8e-6, "t_code0": 13e-6, "t_up": 19e-6,
        "t_dn": 25e-6, "t_off": 31e-6, "t_end": 33e-6}
WAKE_COLS = 6   # time, v(VOUT), i(vmib), v(vo), v(xosw.gn), v(xosw.gp)


def dynamic_figures(rows, what, w=WAKE):
    """The wake-up and the full-scale steps of one waveform (time, v(VOUT) in column 1), as the
    wakeup and settle benches define them: finals at the end of each segment (10 ns before), LSB
    = (V(1023) - V(0))/1023 of the up and down steps' finals; t_wake from out_en to VOUT staying
    within 1 LSB of V(1023), the settling times from each code step to VOUT staying within 1 LSB
    of its final (each interpolated at the last crossing, each within its band over its segment's
    last microsecond); overshoots: the largest excursion past the final in the segment."""
    _check_time(rows, w["t_off"], what)
    e = 10e-9
    v_wake = value_at(rows, w["t_code0"] - e)
    v1023, v0 = value_at(rows, w["t_dn"] - e), value_at(rows, w["t_off"] - e)
    if abs(v1023 - 1.5986) > 0.05 or abs(v0 - 0.2) > 0.05 or abs(v_wake - v1023) > 0.01:
        raise ModelError(f"{what}: endpoints off, V(1023) = {v1023} and {v_wake} V, V(0) = {v0} V")
    lsb = (v1023 - v0) / 1023.0
    segs = {"wake": (w["t_out_en"], w["t_code0"] - e, v_wake, 1),
            "up": (w["t_up"], w["t_dn"] - e, v1023, 1), "dn": (w["t_dn"], w["t_off"] - e, v0, -1)}
    fig = {"lsb_mv": lsb * 1e3}
    for name, (t0, t1, vf, sign) in segs.items():
        if max(abs(r[1] - vf) for r in rows if t1 - 1e-6 <= r[0] <= t1) > lsb:
            raise ModelError(f"{what}: VOUT not within 1 LSB of final in the {name} segment's last microsecond")
        try:
            fig[f"{name}_settle_us"] = (last_outside(rows, t0, t1, vf, lsb) - t0) * 1e6
        except ModelError as err:
            raise ModelError(f"{what}: {name}: {err}")
        ext = max(sign * (r[1] - vf) for r in rows if t0 <= r[0] <= t1)
        fig[f"{name}_overshoot_mv"] = (ext if ext > 0.0 else 0.0) * 1e3
    return fig


def wake_params(rows, w=WAKE):
    """From wake.sp's rows (time, v(VOUT), i(vmib), v(vo), v(xosw.gn), v(xosw.gp)):
    - t_bias: bias_en to the bias current into the buffer staying within 5 % of its value before buf_en;
    - the output switch's soft close from out_en: sr_close, the pin's steepest rise (max_slope) while
      the NMOS half carries it up as a follower of its ramping gate; t_close, where the line of that
      slope leaves the pin's level at out_en; t_full, the gates at their rails (the last time gn or
      gp is more than 50 mV from its value at 13 us: the PMOS half closed, the switch fully on);
      dv_full, the pin's kick then (its largest excursion within 50 ns of t_full from its value 50 ns
      before), read only where the pin is within 1 LSB of V(1023) over the 50 ns before that, and
      otherwise none (it cannot be told from the pin's own settling; kick_read 0);
    - the output stage's slew rates sr_up and sr_dn: the steepest rise and fall (max_slope) of the
      full-scale steps at 19 and 25 us;
    - tau_pd: the pin's area after out_en falls over its value then (tau for one pole).
    Figures: those, and the transistors' dynamic_figures."""
    _check_time(rows, w["t_end"], "wake")
    tr = dynamic_figures(rows, "wake", w)
    e = 10e-9
    # the bias alone
    ib = [abs(r[2]) for r in rows if w["t_buf_en"] - 0.1e-6 <= r[0] <= w["t_buf_en"] - e]
    ib_final = sum(ib) / len(ib) if ib else 0.0
    if ib_final < 0.5e-6:
        raise ModelError(f"wake: bias current {ib_final * 1e6:.3f} uA, not started")
    absrows = [(r[0], abs(r[2])) for r in rows]
    t_bias = last_outside(absrows, w["t_bias_en"], w["t_buf_en"] - e, ib_final, 0.05 * ib_final) - w["t_bias_en"]
    # the switch's soft close
    v_pre, v_wake = value_at(rows, w["t_out_en"]), value_at(rows, w["t_code0"] - e)
    sr_close, lev, t_lev = max_slope(rows, w["t_out_en"], w["t_code0"] - e, v_pre, v_wake)
    t_close = t_lev - lev * (v_wake - v_pre) / sr_close - w["t_out_en"]
    rails = [value_at(rows, w["t_code0"] - e, c) for c in (4, 5)]
    last = []
    for c, rail in zip((4, 5), rails):
        seg = [r for r in rows if w["t_out_en"] <= r[0] <= w["t_code0"] - e]
        if not any(abs(r[c] - rail) > 0.05 for r in seg):
            raise ModelError(f"wake: the switch's gate (column {c}) never away from its rail after out_en")
        last.append(last_outside(rows, w["t_out_en"], w["t_code0"] - e, rail, 0.05, col=c))
    t_full_abs = max(last)
    # the kick, where the pin has settled within 1 LSB of V(1023) over the 50 ns before the window;
    # otherwise it cannot be told from the pin's own settling and is taken as none (kick_read 0)
    pre = [r[1] for r in rows if t_full_abs - 100e-9 <= r[0] <= t_full_abs - 50e-9]
    kick_read = bool(pre) and max(abs(v - v_wake) for v in pre) <= tr["lsb_mv"] * 1e-3
    dv_full = 0.0
    if kick_read:
        v_before = value_at(rows, t_full_abs - 50e-9)
        win = [r[1] - v_before for r in rows if t_full_abs - 50e-9 <= r[0] <= t_full_abs + 50e-9]
        dv_full = max(win, key=abs)
    # the output stage's slew rates on the full-scale steps
    v1023, v0 = value_at(rows, w["t_dn"] - e), value_at(rows, w["t_off"] - e)
    sr_up = max_slope(rows, w["t_up"], w["t_dn"] - e, value_at(rows, w["t_up"]), v1023)[0]
    sr_dn = max_slope(rows, w["t_dn"], w["t_off"] - e, value_at(rows, w["t_dn"]), v0)[0]
    # the pull-down from V(0)
    vpd = value_at(rows, w["t_off"])
    if value_at(rows, w["t_end"]) > 0.05 * vpd:
        raise ModelError("wake: the pin not pulled down within the run")
    tau_pd = area(rows, w["t_off"], w["t_end"], lambda v: v) / vpd
    for name, x in (("t_close", t_close), ("t_bias", t_bias), ("tau_pd", tau_pd)):
        if not x > 0.0:
            raise ModelError(f"wake: {name} = {x} s")
    p = {"t_bias": t_bias, "tau_pd": tau_pd, "sr_close": sr_close, "t_close": t_close,
         "t_full": t_full_abs - w["t_out_en"], "dv_full": dv_full, "sr_up": sr_up, "sr_dn": sr_dn}
    fig = {"t_bias_us": t_bias * 1e6, "tau_pd_ns": tau_pd * 1e9, "ibias_ua": ib_final * 1e6,
           "sr_close_v_us": sr_close / 1e6, "t_close_ns": t_close * 1e9,
           "t_full_us": (t_full_abs - w["t_out_en"]) * 1e6, "dv_full_mv": dv_full * 1e3,
           "kick_read": int(kick_read),
           "sr_up_v_us": sr_up / 1e6, "sr_dn_v_us": sr_dn / 1e6}
    fig.update({f"tr_{k}": v for k, v in tr.items()})
    return p, fig


# ---------------------------------------------------------------- the switch's taper into vo
def switch_rate(sr_close, vov, lvl, pin, vo):
    """The pin's rate through the output switch's NMOS half (model/isavo_model.sv, its header):
    a square-law follower of its ramping gate, Vgt = lvl + vov - pin, Vds = vo - pin;
    saturation (Vds >= Vgt): sr_close (Vgt/vov)^2; triode: sr_close (2 Vgt - Vds) Vds / vov^2."""
    vgt, vds = lvl + vov - pin, vo - pin
    if vgt <= 0.0:
        return 0.0
    if vds >= vgt:
        return sr_close * (vgt / vov) ** 2
    return sr_close * (2.0 * vgt - vds) * vds / (vov * vov)


def taper(rows, sr_close, t_close, vov, t_a, t_b, w=WAKE, dt=DT_SUB):
    """The pin from t_a (on its measured value) to t_b by switch_rate with the ramp's level
    lvl = v(out_en) + sr_close (t - t_out_en - t_close) and the run's own vo (column 3): the
    pin every dt, as (time, pin)."""
    v_pre = value_at(rows, w["t_out_en"])
    t, pin, out = t_a, value_at(rows, t_a), []
    while t < t_b - 1e-15:
        lvl = v_pre + sr_close * (t - w["t_out_en"] - t_close)
        pin += switch_rate(sr_close, vov, lvl, pin, value_at(rows, t, 3)) * dt
        t += dt
        out.append((t, pin))
    return out


def fit_vov_close(rows, sr_close, t_close, t_full, w=WAKE):
    """The switch's NMOS half's overdrive vov_close (at the ramp's current C sr_close): the value
    whose taper of the pin into vo (taper, driven by the run's vo) comes nearest the run's pin in
    least squares, from the pin at half its rise to 100 ns before the gates reach their rails
    (t_full: the PMOS half closing). A log grid from 1 mV to 2 V, then golden section; refused
    when the drop across the switch (vo - pin) at half the rise is under a tenth of the rise, or
    when the best is at the grid's end (no taper to read: the pin joins vo abruptly, or never)."""
    e = 10e-9
    v_pre, v_wake = value_at(rows, w["t_out_en"]), value_at(rows, w["t_code0"] - e)
    t_a = first_crossing(rows, w["t_out_en"], w["t_code0"] - e, v_pre + 0.5 * (v_wake - v_pre), True)
    t_b = w["t_out_en"] + t_full - 100e-9
    # the buffer's output is at its final while the switch carries the pin up: at half the rise
    # the drop across the switch is about the other half; under a tenth there is no taper to read
    drop = value_at(rows, t_a, 3) - value_at(rows, t_a)
    if not drop > 0.1 * (v_wake - v_pre):
        raise ModelError(f"wake: {drop * 1e3:.3f} mV across the switch at half the pin's rise: no taper to read")
    if not t_b > t_a + 100e-9:
        raise ModelError(f"wake: no window for the switch's taper ({t_a} to {t_b} s)")

    def cost(vov):
        return sum((pin - value_at(rows, t)) ** 2 for t, pin in taper(rows, sr_close, t_close, vov, t_a, t_b, w))
    n = 40
    grid = [1e-3 * 2000.0 ** (k / n) for k in range(n + 1)]
    c = [cost(x) for x in grid]
    k = c.index(min(c))
    if k in (0, n):
        raise ModelError(f"wake: the switch's taper fits best at the range's end (vov_close {grid[k]} V)")
    a, b = math.log(grid[k - 1]), math.log(grid[k + 1])
    r = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(25):
        x1, x2 = b - r * (b - a), a + r * (b - a)
        if cost(math.exp(x1)) < cost(math.exp(x2)):
            b = x2
        else:
            a = x1
    vov = math.exp((a + b) / 2.0)
    npts = len(taper(rows, sr_close, t_close, vov, t_a, t_b, w))
    return vov, {"vov_close_v": vov, "taper_fit_rms_mv": math.sqrt(cost(vov) / npts) * 1e3}


# ---------------------------------------------------------------- the first stage's slew (windup)
def merged_step(p, v_from, v_to, t_len=4e-6, dt=DT_SUB):
    """The model's buffer with the switch closed (model/isavo_model.sv, the same discrete
    equations): settled at v_from, its target stepped to v_to at t = 0 through the ladder's lag.
    u is the Miller integrator's output, vo the pin:
      vt += (v_to - vt)(1 - exp(-dt/tau_lad))
      u  += clamp((vt - vo)/tau_d, -sr_int, sr_int) dt
      vo += clamp((u - vo)(1 - exp(-dt/tau_2)), -sr_dn dt, sr_up dt)
    Returns the pin every dt from t = 0."""
    td, t2 = 2.0 * p["zeta"] / p["wn"], 1.0 / (2.0 * p["zeta"] * p["wn"])
    a_lad, a_2 = 1.0 - math.exp(-dt / p["tau_lad"]), 1.0 - math.exp(-dt / t2)
    lo, hi, si = -p["sr_dn"] * dt, p["sr_up"] * dt, p["sr_int"]
    vt = u = vo = v_from
    out = []
    for _ in range(int(round(t_len / dt))):
        out.append(vo)
        vt += (v_to - vt) * a_lad
        u += min(max((vt - vo) / td, -si), si) * dt
        vo += min(max((u - vo) * a_2, lo), hi)
    return out


def step_overshoot(p, v_from, v_to):
    """The overshoot of merged_step past v_to, V (0 when none)."""
    v = merged_step(p, v_from, v_to)
    return max(0.0, max(x - v_to for x in v) if v_to > v_from else max(v_to - x for x in v))


def fit_sr_int(p, v0, v1023, os_up, os_dn):
    """The first stage's slew rate sr_int (the Miller integrator's largest rate, its tail current
    over the Miller capacitor): while the output stage is at its current limit the integrator runs
    on (winds up) at sr_int less the limit, and the overshoot after a large step grows with it. The
    value whose full-scale up and down overshoots (merged_step from V(0) to V(1023) and back) come
    nearest the transistors' os_up and os_dn (least squares over the two; a log grid from the lower
    slew rate to ten times the higher, then golden section). Where the transistors' overshoots are
    within reach at more than one value (they do not overshoot), the lowest: a first stage faster
    than the output stage winds up and overshoots, so a buffer that does not overshoot slews at
    its first stage's rate (class-AB: its output stage sources more than the first stage slews the
    Miller capacitors), the slower measured slope."""
    lo, hi = min(p["sr_up"], p["sr_dn"]), 10.0 * max(p["sr_up"], p["sr_dn"])

    def cost(s):
        q = dict(p, sr_int=s)
        return (step_overshoot(q, v0, v1023) - os_up) ** 2 + (step_overshoot(q, v1023, v0) - os_dn) ** 2
    n = 40
    grid = [lo * (hi / lo) ** (k / n) for k in range(n + 1)]
    c = [cost(s) for s in grid]
    cmin = min(c)
    k = min(i for i in range(n + 1) if c[i] <= cmin + 1e-12)
    a, b = grid[max(k - 1, 0)], grid[min(k + 1, n)]
    r = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(30):
        x1, x2 = b - r * (b - a), a + r * (b - a)
        if cost(x1) < cost(x2):
            b = x2
        else:
            a = x1
    s = (a + b) / 2.0
    if cost(grid[k]) <= cost(s):
        s = grid[k]
    q = dict(p, sr_int=s)
    return s, {"sr_int_v_us": s / 1e6, "fit_overshoot_up_mv": step_overshoot(q, v0, v1023) * 1e3,
               "fit_overshoot_dn_mv": step_overshoot(q, v1023, v0) * 1e3}


def compare_dynamics(model_rows, tr_fig):
    """The model's wake-up and full-scale steps (its waveform from isavo_model_wake.sv: time,
    VOUT) against the transistors' (tr_fig: wake_params's tr_ figures): each figure of
    dynamic_figures for the model, and the largest differences: step_dt_settle_us (up and down),
    step_d_overshoot_mv, wake_dt_settle_us, wake_d_overshoot_mv (each |model - transistors|)."""
    m = dynamic_figures(model_rows, "model wake")
    for k in m:
        if f"tr_{k}" not in tr_fig:
            raise ModelError(f"compare: the transistors' {k} missing")
    d = {k: m[k] - tr_fig[f"tr_{k}"] for k in m}
    fig = {f"model_{k}": v for k, v in m.items() if k != "lsb_mv"}
    fig.update({"step_dt_settle_us": max(abs(d["up_settle_us"]), abs(d["dn_settle_us"])),
                "step_d_overshoot_mv": max(abs(d["up_overshoot_mv"]), abs(d["dn_overshoot_mv"])),
                "wake_dt_settle_us": abs(d["wake_settle_us"]),
                "wake_d_overshoot_mv": abs(d["wake_overshoot_mv"])})
    return fig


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
