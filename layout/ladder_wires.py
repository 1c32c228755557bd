#!/usr/bin/env python3
"""isavo_ladder's wire resistance, measured on the drawn layout (design review MR14).

Extraction is capacitance only (tool notes), so the ladder's wires carry no resistance in any
signoff run. This script measures them on the GDS of `make layout` and writes a copy of a netlist
holding the extracted ladder (a run folder's cells.spice) with them added as resistors:
  - each reference bus (metal4) from its pins along the points where the switches' sources join it;
  - each switch's source path: its via1 cuts and metal2 strap, via2, metal3 riser, via3 on the bus;
  - each channel track (metal2, vlad included) between the points where switches and units join it;
  - each switch's drain path: its via1 cuts and metal2 strap, via2, metal3 riser, via2 on the track;
  - each unit end's metal1 stub, from its mcon cuts to its via1 on the track.
Left out: the devices' own metal (the generators' fingers and straps inside a switch, the poly
heads of a unit, which the kit's resistor model holds), and the gate lines, which carry no current.
The capacitors stay on the net's first node (its pin, or its track's left end): the INL bench is a
chain of DC solves, where they play no part.

Usage: ladder_wires.py GDS PLACEMENT CELLS_IN CELLS_OUT [--only NET,...]
  GDS: build/layout/isavo_ladder.gds; PLACEMENT: build/layout/ladder-placement.md (nets and x of
  every unit and switch, track order, channel heights); CELLS_IN: a netlist with the extracted
  .subckt isavo_ladder. Prints every resistance added; exits 1 with "no figures" when the layout,
  the map and the netlist do not agree one to one. --only adds the resistance of those nets alone
  (VREFH,VREFL: the buses' share).
"""
import os
import re
import sys

import klayout.db as db

# Sheet and cut resistances at tt, read from the kit's own file below, which gives (ohm a square,
# ohm a cut): rm1 = 0.125 (met1), rm2 = 0.125 (met2), rm3 = 0.047 (met3), rm4 = 0.047 (met4),
# rcl1 = 9.3 (mcon), rcvia = 4.5 (via1), rcvia2 = 3.41 (via2), rcvia3 = 3.41 (via3). Magic's
# extraction section (libs.tech/magic/sky130A.tech) has the same, in milliohms.
KIT_RC = "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice"
KIT_NAMES = ("rm1", "rm2", "rm3", "rm4", "rcl1", "rcvia", "rcvia2", "rcvia3")
LAYERS = {"mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
          "m3": (70, 20), "via3": (70, 44), "m4": (71, 20)}
PIN_TEXT = {"m2": (69, 5), "m4": (71, 5)}


def refuse(why):
    print(f"ladder_wires: no figures: {why}")
    sys.exit(1)


def kit_values():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_RC)
    try:
        text = open(path).read()
    except OSError as error:
        refuse(f"cannot read the kit's {path}: {error}")
    found = dict(re.findall(r"\b(r\w+)\s*=\s*([0-9.eE+-]+)", text))
    missing = [n for n in KIT_NAMES if n not in found]
    if missing:
        refuse(f"{path} gives no {', '.join(missing)}")
    return {n: float(found[n]) for n in KIT_NAMES}


# ---- The placement map: units (slot, name, in, out, x), switches (slot, name, d, g, s, x),
# the track order and the channel's height band.
def read_map(path):
    units, switches, tracks, band = [], [], None, None
    for line in open(path):
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 5 and re.fullmatch(r"\d+", cells[0]):
            units.append((cells[1], cells[2], cells[3], float(cells[4])))
        elif len(cells) == 6 and re.fullmatch(r"\d+", cells[0]):
            switches.append((cells[1], cells[2], cells[3], cells[4], float(cells[5])))
        elif line.startswith("Metal2 channel tracks, bottom to top:"):
            tracks = [t.strip() for t in line.split(":", 1)[1].strip().rstrip(".").split(",")]
        m = re.search(r"channel tracks from ([\d.]+) to ([\d.]+)", line)
        if m:
            band = (float(m[1]), float(m[2]))
    if not units or not switches or not tracks or not band:
        refuse(f"{path} lacks the unit table, the switch table, the track list or the channel heights")
    return units, switches, tracks, band


# ---- Geometry, in um
class Layout:
    def __init__(self, path):
        self.ly = db.Layout()
        self.ly.read(path)
        self.top = self.ly.top_cell()
        self.dbu = self.ly.dbu
        self.shapes = {k: [p for p in self.region(*v).merged().each()] for k, v in LAYERS.items()}
        self.pins = {}
        for layer, (l, d) in PIN_TEXT.items():
            it = self.top.begin_shapes_rec(self.ly.layer(l, d))
            while not it.at_end():
                if it.shape().is_text():
                    t = it.shape().text.transformed(it.trans())
                    self.pins.setdefault(t.string, []).append((layer, t.x * self.dbu, t.y * self.dbu))
                it.next()

    def region(self, l, d):
        return db.Region(self.top.begin_shapes_rec(self.ly.layer(l, d)))

    def box(self, p):
        b = p.bbox()
        return b.left * self.dbu, b.bottom * self.dbu, b.right * self.dbu, b.top * self.dbu

    def centre(self, p):
        x0, y0, x1, y1 = self.box(p)
        return (x0 + x1) / 2, (y0 + y1) / 2

    def holding(self, layer, x, y):
        """The one polygon of a layer that holds the point."""
        pt = db.Point(round(x / self.dbu), round(y / self.dbu))
        found = [p for p in self.shapes[layer] if p.inside(pt)]
        if len(found) != 1:
            refuse(f"{len(found)} {layer} polygons at ({x:.3f}, {y:.3f}), not one")
        return found[0]

    def cuts_in(self, layer, poly):
        return [self.centre(c) for c in self.shapes[layer] if poly.inside(c.bbox().center())]

    def width_at(self, poly, x, y, vertical):
        """The polygon's width across a vertical (or horizontal) run at the point."""
        s = round(50 / self.dbu)
        px, py = round(x / self.dbu), round(y / self.dbu)
        line = db.Box(px - s, py - 1, px + s, py + 1) if vertical else db.Box(px - 1, py - s, px + 1, py + s)
        cut = (db.Region(poly) & db.Region(line)).merged()
        hit = [c for c in cut.each() if c.inside(db.Point(px, py)) or c.bbox().contains(db.Point(px, py))]
        if len(hit) != 1:
            refuse(f"no single run of metal across ({x:.3f}, {y:.3f})")
        b = hit[0].bbox()
        return (b.width() if vertical else b.height()) * self.dbu


def riser(lay, layer, sheet, cut_top, x, y):
    """A vertical run of `layer` from the cut at (x, y) to the other cut of kind `cut_top` in it:
    its length between the two cuts and its width halfway. Returns (ohm, the other cut)."""
    poly = lay.holding(layer, x, y)
    others = [c for c in lay.cuts_in(cut_top, poly) if abs(c[1] - y) > 0.5]
    if len(others) != 1:
        refuse(f"{layer} riser at ({x:.3f}, {y:.3f}) joins {len(others)} {cut_top} cuts, not one")
    ox, oy = others[0]
    w = lay.width_at(poly, x, (y + oy) / 2, vertical=True)
    return sheet * abs(oy - y) / w, (ox, oy)


def strap(lay, rc, x, y):
    """A switch's metal2 strap from its via2 at (x, y) to its via1 cuts, each cut with its own run
    along the strap, in parallel."""
    poly = lay.holding("m2", x, y)
    cuts = lay.cuts_in("via1", poly)
    if not cuts:
        refuse(f"the metal2 strap at ({x:.3f}, {y:.3f}) has no via1 cut")
    w = lay.width_at(poly, x, y, vertical=False)
    g = sum(1 / (rc["rcvia"] + rc["rm2"] * abs(cx - x) / w) for cx, _ in cuts)
    return 1 / g


def nearest(items, x):
    """The map's entry (unit or switch) nearest in x to a via."""
    return min(items, key=lambda it: abs(it[-1] - x))


# ---- The extracted ladder
def read_ladder(text):
    m = re.search(r"(?ms)^\.subckt isavo_ladder (.*?)\n(.*?)^\.ends\b.*?$", text)
    if not m:
        refuse("the netlist holds no .subckt isavo_ladder")
    if re.search(r"(?m)^\+", m[2]):
        refuse("the extracted ladder has continuation lines, which this script does not read")
    return m, [line.split() for line in m[2].splitlines() if line.strip()]


def is_segment(tok):
    return tok[0][0] in "Xx" and any(t.startswith("sky130_fd_pr__res_high_po") for t in tok)


def rename_tracks(lines, units, tracks):
    ends = {}                                            # net -> segment ends on it
    for i, tok in enumerate(lines):
        if is_segment(tok):
            for j in (1, 2):
                ends.setdefault(tok[j], []).append((i, j))

    def across(i, j):
        """From segment i's end j, over the unit's middle and its other segment: (far net, its end)."""
        mid = lines[i][3 - j]
        partner = [e for e in ends.get(mid, []) if e[0] != i]
        if mid in tracks or len(partner) != 1:
            refuse(f"segment {lines[i][0]}: its other end {mid} is not one unit's middle")
        k, jj = partner[0]
        return lines[k][3 - jj], (k, 3 - jj)

    pairs = {frozenset((a, b)) for _, a, b, _ in units}
    rename = {}
    for p in sorted(n for n in ends if n in tracks):
        for i, j in ends[p]:
            t, end = across(i, j)
            if t in tracks or t == "VSS":
                continue
            rest = [e for e in ends[t] if e != end]
            if len(rest) != 1:
                refuse(f"net {t} of the extraction joins {len(ends[t])} segment ends, not two")
            q, _ = across(*rest[0])
            found = [n for n in tracks if frozenset((p, n)) in pairs and frozenset((n, q)) in pairs]
            if q not in tracks or len(found) != 1 or rename.get(t, found[0]) != found[0]:
                refuse(f"net {t} of the extraction, between {p} and {q}, is no single track of the map")
            rename[t] = found[0]
    return [[tok[0]] + [rename.get(t, t) for t in tok[1:]] for tok in lines]


def main(argv):
    only = None
    if len(argv) == 7 and argv[5] == "--only":
        only, argv = set(argv[6].split(",")), argv[:5]
    if len(argv) != 5:
        print("usage: " + __doc__.split("Usage: ")[1].split("\n")[0])
        sys.exit(2)
    gds, placement, cells_in, cells_out = argv[1:]
    rc = kit_values()
    units, switches, tracks, band = read_map(placement)
    lay = Layout(gds)
    text = open(cells_in).read()
    sub, lines = read_ladder(text)

    # ---- Taps on each wire: (x, key, branch ohm), key naming the device terminal it feeds
    wires = {}   # net -> dict(width, sheet, taps=[(x, key, ohm)], pins=[x], span)
    m2 = sorted((p for p in lay.shapes["m2"]
                 if lay.box(p)[1] >= band[0] - 0.01 and lay.box(p)[3] <= band[1] + 0.01),
                key=lambda p: lay.centre(p)[1])
    if len(m2) != len(tracks):
        refuse(f"{len(m2)} metal2 tracks in the channel, the map lists {len(tracks)}")
    sw_by_name = {s[0]: s for s in switches}
    for net, poly in zip(tracks, m2):
        if not poly.is_box():
            refuse(f"track {net} is not a rectangle")
        x0, y0, x1, y1 = lay.box(poly)
        taps = []
        for cx, cy in lay.cuts_in("via1", poly):       # a unit's end
            name, a, b, ux = nearest(units, cx)
            side_net = a if cx < ux else b
            if side_net != net or abs(cx - ux) > 1.5:
                refuse(f"via1 at x {cx:.3f} on track {net} meets unit {name} ({a} -> {b})")
            stub = lay.holding("m1", cx, cy)
            mc = lay.cuts_in("mcon", stub)
            if not mc:
                refuse(f"the metal1 stub at ({cx:.3f}, {cy:.3f}) reaches no mcon cut")
            my = sum(c[1] for c in mc) / len(mc)
            w = lay.width_at(stub, cx, (cy + my) / 2, vertical=True)
            ohm = rc["rcvia"] + rc["rm1"] * abs(cy - my) / w + rc["rcl1"] / len(mc)
            taps.append((cx, (name, "in" if cx < ux else "out"), ohm))
        for cx, cy in lay.cuts_in("via2", poly):       # a switch's drain
            name, d, g, s, sx = nearest(switches, cx)
            if d != net or abs(cx - sx) > 2.0:
                refuse(f"via2 at x {cx:.3f} on track {net} meets switch {name} (drain {d})")
            r3, (ox, oy) = riser(lay, "m3", rc["rm3"], "via2", cx, cy)
            ohm = rc["rcvia2"] + r3 + rc["rcvia2"] + strap(lay, rc, ox, oy)
            taps.append((cx, (name, "d"), ohm))
        pins = [p[1] for p in lay.pins.get(net, []) if p[0] == "m2"]
        wires[net] = dict(width=y1 - y0, sheet=rc["rm2"], taps=taps, pins=pins, span=(x0, x1))
    for net in ("VREFH", "VREFL"):
        pins = [p for p in lay.pins.get(net, []) if p[0] == "m4"]
        if not pins:
            refuse(f"no {net} pin on metal4")
        poly = lay.holding("m4", pins[0][1], pins[0][2])
        if any(lay.holding("m4", p[1], p[2]) != poly for p in pins):
            refuse(f"the {net} pins lie on more than one metal4 polygon")
        x0, y0, x1, y1 = lay.box(poly)
        taps = []
        for cx, cy in lay.cuts_in("via3", poly):
            name, d, g, s, sx = nearest(switches, cx)
            if s != net or abs(cx - sx) > 2.0:
                refuse(f"via3 at x {cx:.3f} on {net} meets switch {name} (source {s})")
            r3, (ox, oy) = riser(lay, "m3", rc["rm3"], "via2", cx, cy)
            ohm = rc["rcvia3"] + r3 + rc["rcvia2"] + strap(lay, rc, ox, oy)
            taps.append((cx, (name, "s"), ohm))
        wires[net] = dict(width=y1 - y0, sheet=rc["rm4"], taps=taps, pins=[p[1] for p in pins], span=(x0, x1))

    # ---- The extracted devices, each terminal on a wire matched to its tap. The extraction names
    # a net after the schematic only where the match is one to one: a track inside a series
    # chain (mt*, mb*, mx, between two units of one leg) keeps Magic's own name, and takes the
    # map's here, from the named tracks at the chain's two ends.
    lines = rename_tracks(lines, units, set(tracks))
    nets_of = {}                                         # net -> [(line index, token index)]
    for i, tok in enumerate(lines):
        if tok[0][0] in "Xx":
            for j, net in enumerate(tok[1:5], 1):
                if net.startswith("sky130_fd_pr__"):
                    break
                nets_of.setdefault(net, []).append((i, j))
    unit_of = {frozenset((a, b)): name for name, a, b, _ in units if name != "D"}
    sw_of = {(g, frozenset((d, s))): name for name, d, g, s, _ in switches}
    where = {}                                           # tap key -> [(line, token)]
    for i, tok in enumerate(lines):
        if tok[0][0] not in "Xx":
            continue
        model = next((t for t in tok if t.startswith("sky130_fd_pr__")), "")
        if model.startswith("sky130_fd_pr__res_high_po"):
            for j, other in ((1, 2), (2, 1)):
                net, mid = tok[j], tok[other]
                if net not in wires:
                    continue
                partner = [(k, jj) for k, jj in nets_of.get(mid, []) if k != i]
                if len(partner) != 1 or partner[0][1] not in (1, 2):
                    refuse(f"segment {tok[0]} on {net}: its other end {mid} is not one unit's middle")
                far = lines[partner[0][0]][3 - partner[0][1]]
                name = unit_of.get(frozenset((net, far)))
                if not name:
                    refuse(f"segments {tok[0]} and {lines[partner[0][0]][0]} ({net}, {far}) are no unit of the map")
                a = next(u[1] for u in units if u[0] == name)
                key = (name, "in" if a == net else "out")
                if key in where:
                    refuse(f"two segments of the netlist for {key}")
                where[key] = [(i, j)]
        elif model.startswith("sky130_fd_pr__nfet"):
            d, g, s = tok[1:4]
            name = sw_of.get((g, frozenset((d, s))))
            if not name:
                refuse(f"switch {tok[0]} ({d}, {g}, {s}) is no switch of the map")
            md = sw_by_name[name][1]
            for j in (1, 3):                             # each of its fingers
                where.setdefault((name, "d" if tok[j] == md else "s"), []).append((i, j))
    keys = [t[1] for w in wires.values() for t in w["taps"]]
    if sorted(keys) != sorted(where) or len(set(keys)) != len(keys):
        refuse(f"layout taps and netlist terminals differ: {sorted(set(keys) ^ set(where))[:6]}")

    # ---- Resistors: each wire a chain of nodes at its taps' and pins' x; the net keeps its name
    # at its pins (joined by the level above, where there are two), or at its left end.
    if only and not only <= set(wires):
        refuse(f"--only names nets that are no wire: {sorted(only - set(wires))}")
    if len(wires["vlad"]["pins"]) != 1:
        refuse(f"vlad has {len(wires['vlad']['pins'])} pins on its track, not one")
    added, report = [], []
    for net, w in wires.items():
        homes = {round(x, 3) for x in w["pins"]}
        xs = sorted({round(t[0], 3) for t in w["taps"]} | homes)
        homes = homes or {xs[0]}
        node = {x: (net if x in homes else f"{net}__x{k}") for k, x in enumerate(xs)}
        segs = []
        for xa, xb in zip(xs, xs[1:]):
            ohm = w["sheet"] * (xb - xa) / w["width"]
            segs.append((xa, xb, ohm))
            if node[xa] != node[xb] and (not only or net in only):
                added.append(f"Rw{len(added)} {node[xa]} {node[xb]} {ohm:.6g}")
        for x, key, ohm in sorted(w["taps"]):
            if only and net not in only:
                continue
            term = f"{net}__{key[0]}_{key[1]}"
            for i, j in where[key]:
                lines[i][j] = term
            added.append(f"Rw{len(added)} {node[round(x, 3)]} {term} {ohm:.6g}")
        report.append((net, w, xs, sorted(homes), segs))

    out = text[:sub.start(2)] + "\n".join(" ".join(t) for t in lines) + "\n" + \
        f"* wire resistance from layout/ladder_wires.py, kit values of {KIT_RC}\n" + \
        "\n".join(added) + "\n" + text[sub.end(2):]
    open(cells_out, "w").write(out)

    # ---- The figures
    print(f"wire resistance of isavo_ladder ({gds}; kit {KIT_RC}: " +
          ", ".join(f"{n} {rc[n]:g}" for n in KIT_NAMES) + ")")
    print(f"{len(added)} resistors added, written to {cells_out}")

    def along(net, xa, xb):
        """Resistance along a wire between two of its points."""
        segs = next(r for r in report if r[0] == net)[4]
        lo, hi = sorted((round(xa, 3), round(xb, 3)))
        return sum(s[2] for s in segs if s[0] >= lo and s[1] <= hi)

    for net in ("VREFH", "VREFL"):
        _, w, xs, homes, segs = next(r for r in report if r[0] == net)
        far = max(1 / sum(1 / max(along(net, t[0], h), 1e-9) for h in homes) for t in w["taps"])
        print(f"{net} bus (metal4, {w['width']:.2f} um wide), pins at x {', '.join(f'{h:.2f}' for h in homes)}: "
              f"{w['sheet'] * (w['span'][1] - w['span'][0]) / w['width']:.3f} ohm end to end of its metal, "
              f"{far:.3f} ohm from its pins to the farthest switch")
        print(f"  segments, left to right (ohm): " + " ".join(f"{s[2]:.3f}" for s in segs))
        print(f"  switch source paths (ohm): " + " ".join(f"{t[1][0]} {t[2]:.2f}" for t in sorted(w["taps"])))
    # each switch to its unit, and each unit's out to vlad's pin, along the tracks
    print("tracks, switch to its unit (ohm: drain path + track + unit stub):")
    for net in tracks:
        if net.startswith("s"):
            taps = wires[net]["taps"]
            unit = [t for t in taps if t[1][1] in ("in", "out")]
            if len(unit) != 1:
                refuse(f"track {net} feeds {len(unit)} unit ends, not one")
            ux, _, uohm = unit[0]
            parts = [f"{t[1][0]} {t[2] + along(net, t[0], ux) + uohm:.2f}" for t in sorted(taps) if t[1][1] == "d"]
            print(f"  {net}: " + ", ".join(parts))
    print("tracks, unit ends to vlad's pin (ohm: stub + track):")
    vw = wires["vlad"]
    print("  " + ", ".join(f"{t[1][0]} {t[2] + along('vlad', t[0], vw['pins'][0]):.2f}" for t in sorted(vw["taps"])))
    print(f"  vlad track (metal2, {vw['width']:.2f} um wide): "
          f"{sum(s[2] for s in next(r for r in report if r[0] == 'vlad')[4]):.3f} ohm along its taps")
    print("tracks between units (ohm, stub + track + stub):")
    for net in tracks:
        if net.startswith(("m", "n")):
            taps = sorted(wires[net]["taps"])
            print(f"  {net}: " + ", ".join(f"{a[1][0]}-{b[1][0]} {a[2] + along(net, a[0], b[0]) + b[2]:.2f}"
                                           for a, b in zip(taps, taps[1:])))


if __name__ == "__main__":
    main(sys.argv)
