"""From a cell spec to a laid-out cell: devices, placement, ring and rails, routing, pins.

The order is the path from spec to silicon: netlist -> devices -> CP-SAT placement -> template
(ring, rails, VB track) -> z3 routing -> klayout.db cell.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..devices import Device
from ..placement import Item, place
from ..routing import PinReq, route
from ..routing.route import RoutingError
from ..technology.layers import L
from ..technology.template import GRID, Template, snap
from .spec import LEVELS, CellSpec


@dataclass
class Built:
    layout: db.Layout
    cell: db.Cell
    width: float
    stats: dict


def _box(x0, y0, x1, y1) -> db.Box:
    return db.Box(round(x0 / GRID) * 5, round(y0 / GRID) * 5, round(x1 / GRID) * 5, round(y1 / GRID) * 5)


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def shape(ly: db.Layout, cell: db.Cell, layer: str, x0, y0, x1, y1):
    cell.shapes(ly.layer(*L(layer))).insert(_box(x0, y0, x1, y1))


def label(ly: db.Layout, cell: db.Cell, layer: str, text: str, x, y):
    cell.shapes(ly.layer(*L(layer))).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def contact_row(ly, cell, tpl: Template, x0, x1, yc):
    """A row of Cont along y=yc between x0 and x1, at the kit's Cnt.a size and Cnt.b space."""
    r = tpl.rules
    a, b = r["Cnt.a"], r["Cnt.b"]
    pitch = snap(a + b)
    n = int((x1 - x0 - a) / pitch + 1e-9) + 1
    if n < 1:
        return
    start = snap(x0 + (x1 - x0 - (n - 1) * pitch - a) / 2)
    for i in range(n):
        x = snap(start + i * pitch)
        shape(ly, cell, "Cont", x, snap(yc - a / 2), snap(x + a), snap(yc + a / 2))


def contact_col(ly, cell, tpl: Template, xc, y0, y1):
    r = tpl.rules
    a, b = r["Cnt.a"], r["Cnt.b"]
    pitch = snap(a + b)
    n = int((y1 - y0 - a) / pitch + 1e-9) + 1
    start = snap(y0 + (y1 - y0 - (n - 1) * pitch - a) / 2)
    for i in range(n):
        y = snap(start + i * pitch)
        shape(ly, cell, "Cont", snap(xc - a / 2), y, snap(xc + a / 2), snap(y + a))


def frame(ly: db.Layout, cell: db.Cell, tpl: Template, W: float, left_edge: float | None = None,
          right_edge: float | None = None, vb: bool = True):
    """Rails, the closed and contacted ptap ring, the VB track and the boundary.

    left_edge/right_edge: where the content's own ring-compatible edge is (the inner edge of the
    side strip's pSD); by default the plain ring width.
    """
    H = tpl.height
    rw, pe = tpl.ring_w, tpl.psd_ext
    a0 = pe  # ring Activ starts pSD_ext inside the pSD edge
    le = left_edge if left_edge is not None else a0 + rw + pe
    re_ = right_edge if right_edge is not None else W - (a0 + rw + pe)
    rb, rt = tpl.ring_bot, tpl.ring_top
    # Activ ring (bottom and top strips over the full width, side strips up to the content)
    for y0, y1 in (rb, rt):
        shape(ly, cell, "Activ", a0, y0, W - a0, y1)
    shape(ly, cell, "Activ", a0, rb[0], le - pe, rt[1])
    shape(ly, cell, "Activ", re_ + pe, rb[0], W - a0, rt[1])
    # pSD over the ring, from the row edge: it merges with the kit's tap strip pSD and the
    # flipped Udsel row's at the VSS edge
    shape(ly, cell, "pSD", 0, 0, W, rb[1] + pe)
    shape(ly, cell, "pSD", 0, rt[0] - pe, W, tpl.psd_top)
    shape(ly, cell, "pSD", 0, 0, le, tpl.psd_top)
    shape(ly, cell, "pSD", re_, 0, W, tpl.psd_top)
    if re_ - le < tpl.rules["pSD.b"]:  # too narrow to leave a pSD notch between the sides
        shape(ly, cell, "pSD", 0, 0, W, tpl.psd_top)
    # contacts: bottom strip under the VSS rail, top strip and side strips strapped on Metal1
    ym = (rb[0] + rb[1]) / 2
    contact_row(ly, cell, tpl, a0 + 0.1, W - a0 - 0.1, ym)
    yt = (rt[0] + rt[1]) / 2
    contact_row(ly, cell, tpl, a0 + 0.1, W - a0 - 0.1, yt)
    xl, xr = a0 + rw / 2, W - a0 - rw / 2
    contact_col(ly, cell, tpl, xl, rb[1] + 0.2, rt[0] - 0.2)
    contact_col(ly, cell, tpl, xr, rb[1] + 0.2, rt[0] - 0.2)
    # Metal1: VSS rail (covers the bottom strip), the top strip's strap (its contact row only, so
    # the VCC rail keeps M1.e), side straps from the rail to the top strap, VCC rail
    st = tpl.strap
    shape(ly, cell, "Metal1", 0, tpl.vss_rail[0], W, tpl.vss_rail[1])
    shape(ly, cell, "Metal1", a0, st[0], W - a0, st[1])
    shape(ly, cell, "Metal1", a0, rb[0], a0 + rw, st[1])
    shape(ly, cell, "Metal1", W - a0 - rw, rb[0], W - a0, st[1])
    shape(ly, cell, "Metal1", 0, tpl.vcc_rail[0], W, tpl.vcc_rail[1])
    for net, (y0, y1) in (("VSS", tpl.vss_rail), ("VCC", tpl.vcc_rail)):
        shape(ly, cell, "Metal1.pin", 0, y0, W, y1)
        label(ly, cell, "Metal1.text", net, W / 2, (y0 + y1) / 2)
    shape(ly, cell, "prBoundary.boundary", 0, 0, W, H)


def _xform(dev: Device, x: float, y: float, flip: bool, mirror: bool = False) -> db.DTrans:
    """flip: MX (about the device's horizontal centre line); mirror: MY, for the right half of a
    pair, so that the two halves are exact mirror images about the cell axis."""
    h, w = dev.footprint.height(), dev.footprint.width()
    if flip and mirror:
        return db.DTrans(db.DTrans.R180, db.DVector(x + w, y + h))
    if flip:
        return db.DTrans(db.DTrans.M0, db.DVector(x, y + h))
    if mirror:
        return db.DTrans(db.DTrans.M90, db.DVector(x + w, y))
    return db.DTrans(db.DVector(x, y))


def build_cell(spec: CellSpec, devices: dict[str, Device], tpl: Template, log=print) -> Built:
    """Place and route `devices` (one per spec device) into the template; return the flat cell."""
    nets_of = {d.name: d.nets for d in spec.devices.values()}
    items = []
    for name, dev in devices.items():
        top, bot = [], []
        yc = dev.footprint.center().y
        for t, pin in dev.pins.items():
            net = nets_of[name].get(t)
            if net is None or not pin.access:
                continue
            # which side of the device the pin's pads are on (in R0); flipping swaps sides
            ys = [(a.y0 + a.y1) / 2 for a in pin.access]
            if all(not a.down for a in pin.access) or (all(a.up and a.down for a in pin.access)
                                                       and sum(ys) / len(ys) > yc):
                top.append(net)
            else:
                bot.append(net)
        items.append(Item(name, dev.footprint.width(), dev.footprint.height(), dev.own_ring,
                          flippable=True, top_nets=tuple(top), bottom_nets=tuple(bot),
                          nets=tuple(n for t, n in nets_of[name].items() if n not in ("VSS", "VCC"))))
    weights = {n: (4 if n.endswith(("_P", "_N")) else 1) for n in spec.nets()}
    pl = place(items, tpl, pairs=spec.pairs, matches=spec.matches, tails=spec.tails, axis=spec.axis,
               weights=weights, cell=spec.name)
    log(f"  {spec.name}: placed {len(items)} devices, width {pl.width:.2f} um "
        f"({pl.status}, {pl.solve_s:.2f} s)")
    W = pl.width
    ly = new_layout()
    top = ly.create_cell(spec.name)
    pins: list[PinReq] = []
    obstacles = []
    index = {}
    right_half = set()
    for a, b in spec.mirrored():
        right_half.add(b if pl.x[b] > pl.x[a] else a)
    for name, dev in devices.items():
        tr = _xform(dev, pl.x[name], pl.y[name], pl.flipped[name], name in right_half)
        sub = ly.create_cell(f"{spec.name}_{name}")
        sub.copy_shapes(dev.cell)
        top.insert(db.DCellInstArray(sub.cell_index(), tr))
        for t, pin in dev.pins.items():
            net = nets_of[name].get(t)
            if net is None:
                continue
            acc = []
            for a in pin.access:
                p = tr * db.DPoint(a.x, (a.y0 + a.y1) / 2)
                y0, y1 = sorted(((tr * db.DPoint(a.x, a.y0)).y, (tr * db.DPoint(a.x, a.y1)).y))
                up, down = (a.down, a.up) if pl.flipped[name] else (a.up, a.down)
                acc.append((snap(p.x), snap(p.y), a.layer, up, down, y0, y1))
                if a.layer == "Metal2":
                    pass
            index[(name, t)] = len(pins)
            pins.append(PinReq(name, t, net, acc))
        m2 = db.Region(dev.cell.begin_shapes_rec(dev.layout.layer(*L("Metal2"))))
        for poly in m2.each_merged():
            bb = poly.bbox().to_dtype(dev.layout.dbu).transformed(tr)
            owner = None
            for t, pin in dev.pins.items():
                for a in pin.access:
                    if a.layer == "Metal2" and poly.bbox().to_dtype(dev.layout.dbu).contains(db.DPoint(a.x, (a.y0 + a.y1) / 2)):
                        owner = nets_of[name].get(t)
            obstacles.append((bb.left, bb.bottom, bb.right, bb.top, owner))
    partner = {}
    for a, b in spec.mirrored():
        partner[a], partner[b] = b, a
    for t in spec.tails:
        partner.setdefault(t, t)
    mirror_pins = []
    for a, b in spec.mirrored():
        # the mirror line: the cell axis, or the pair's own centre for local symmetry
        two_axis = W if spec.axis == "cell" else (min(pl.x[a], pl.x[b]) + max(
            pl.x[a] + devices[a].footprint.width(), pl.x[b] + devices[b].footprint.width()))
        for t in devices[a].pins:
            if (a, t) in index and (b, t) in index:
                mirror_pins.append((index[(a, t)], index[(b, t)], two_axis))
    mirror_nets = []
    net_pins = spec.nets()
    for na, plist in net_pins.items():
        img = set()
        ok = True
        for d, t in plist:
            if d not in partner:
                ok = False
                break
            img.add((partner[d], t))
        if not ok:
            continue
        for nb, qlist in net_pins.items():
            if nb > na and set(qlist) == img and spec.axis == "cell":
                mirror_nets.append((na, nb))
    fixed = {"VB": tpl.vb_track} if "VB" in spec.ports else {}
    # a net reached only upwards from one pin and only downwards from another gets two trunks,
    # joined by a Metal2 bridge where the router finds room
    mid = tpl.height / 2
    by_net: dict[str, list[int]] = {}
    for k, p in enumerate(pins):
        by_net.setdefault(p.net, []).append(k)
    for net, ks in sorted(by_net.items()):
        if net in ("VSS", "VCC") or net in fixed:
            continue
        ups = [k for k in ks if all(a[3] and not a[4] for a in pins[k].access)]
        downs = [k for k in ks if all(a[4] and not a[3] for a in pins[k].access)]
        if not ups or not downs:
            continue
        lo_net = f"{net}~lo"
        for k in ks:
            acc = pins[k].access
            if k in downs or (k not in ups and sum(a[1] for a in acc) / len(acc) < mid):
                pins[k].net = lo_net
        xs = [a[0] for k in ks for a in pins[k].access]
        pitch = snap(tpl.rules["Mn.a"] + tpl.rules["Mn.b"])
        x0, x1 = max(0.6, min(xs) - 3.0), min(W - 0.6, max(xs) + 3.0)
        cols = [snap(x0 + i * pitch) for i in range(int((x1 - x0) / pitch) + 1)]
        pins.append(PinReq("bridge", net, net, [(c, 0.0, "Metal2", True, True, 0.0, 0.0) for c in cols],
                           bridge_to=lo_net))
    axis = W / 2
    def one_side(n):
        xs = [a[0] for p in pins if p.net == n for a in p.access]
        return bool(xs) and (max(xs) < axis or min(xs) > axis)
    mirror_nets = [(a, b) for a, b in mirror_nets if one_side(a) and one_side(b)]
    # the strictest neighbour rule that routes (LEVELS: 0 keeps switching and differential
    # trunks off the tracks beside tail bases and the bias, 2 is no rule)
    failed = []
    for level in sorted(LEVELS):
        try:
            rt = route(pins, W, tpl, obstacles=obstacles, fixed=fixed, mirror_pins=mirror_pins,
                       mirror_nets=mirror_nets, apart=spec.apart(level), cell=spec.name)
            break
        except RoutingError as e:
            failed.append(f"level {level}: {e}")
            log(f"  {spec.name}: neighbour level {level} does not route: {e}")
    else:
        raise RoutingError(" / ".join(failed))
    rt.stats["level"] = level
    log(f"  {spec.name}: routed {rt.stats['nets']} nets at neighbour level {level} "
        f"({rt.solve_s:.2f} s, rlimit {rt.stats['rlimit']})")
    # ring edges: where the content's ring-compatible edge lies on each side
    lefts, rights = [], []
    for name, dev in devices.items():
        x0, x1 = pl.x[name], pl.x[name] + dev.footprint.width()
        inner = tpl.psd_ext + tpl.ring_w + tpl.psd_ext
        lefts.append(x0 + inner if dev.own_ring else x0)
        rights.append(x1 - inner if dev.own_ring else x1)
    frame(ly, top, tpl, W, left_edge=min(lefts), right_edge=max(rights))
    # pSD between npn13G2 rings that do not abut: close the gap so no pSD notch remains
    rings = sorted((pl.x[n], pl.x[n] + d.footprint.width()) for n, d in devices.items() if d.own_ring)
    interior = [(pl.x[n], pl.x[n] + d.footprint.width()) for n, d in devices.items() if not d.own_ring]
    for (a0, a1), (b0, b1) in zip(rings, rings[1:]):
        if b0 > a1 and not any(i0 < b0 and i1 > a1 for i0, i1 in interior):
            shape(ly, top, "pSD", a1, 0, b0, tpl.psd_top)
    v = tpl.rules["V1.a"]
    for x0, y0, x1, y1, n in rt.m2:
        shape(ly, top, "Metal2", x0, y0, x1, y1)
    for x0, y0, x1, y1, n in rt.m3:
        shape(ly, top, "Metal3", x0, y0, x1, y1)
        if n in spec.ports:
            shape(ly, top, "Metal3.pin", x0, y0, x1, y1)
            label(ly, top, "Metal3.text", n, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
    for x, y, n in rt.via1:
        shape(ly, top, "Via1", snap(x - v / 2), snap(y - v / 2), snap(x + v / 2), snap(y + v / 2))
    for x, y, n in rt.via2:
        shape(ly, top, "Via2", snap(x - v / 2), snap(y - v / 2), snap(x + v / 2), snap(y + v / 2))

    stats = {"width": W, "place_s": pl.solve_s, "route_s": rt.solve_s, "devices": len(devices),
             "tracks": rt.tracks, "place_status": pl.status, "route_level": level,
             "trunks": list(rt.m3), "apart": spec.apart(level)}
    return Built(ly, top, W, stats)
