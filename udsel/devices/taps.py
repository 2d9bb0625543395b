"""Substrate/well ties and a guard ring, from ihp-gdsfactory, corrected.

- ptap1 / ntap1: the cells' Metal1 is the contact array grown by 0.06 um (0.28 x 0.28 um for one
  contact: 0.078 um^2, below M1.d). Here the Metal1 pad is redrawn to take a Via1 with V1.c1 all
  round and to meet M1.d. No Substrate marker / TEXT is added, so the LVS deck sees a plain tie
  (a connection), not a ptap1/ntap1 resistor device.
- guard_ring: the cell places its contacts along the ring's centre path at a fixed pitch, which at
  the corners puts two contacts closer than Cnt.b. Here the contacts are replaced: one row along
  the top and one along the bottom strip (corner to corner), one column along each side strip
  between them, each kept Cnt.b from the others.
Pin 'B' (the tie's net) with Access columns on the Metal1.
"""
from __future__ import annotations

import math

import klayout.db as db

from ..technology.rules import Rules
from . import _geom as g
from .base import Access, Device, DeviceError, Pin


def ptap1(w: float = 1.0, l: float = 1.0, rules: Rules | None = None) -> Device:  # noqa: E741
    return _tap("ptap1", w, l, rules)


def ntap1(w: float = 1.0, l: float = 1.0, rules: Rules | None = None) -> Device:  # noqa: E741
    return _tap("ntap1", w, l, rules)


def _tap(kind: str, w: float, l: float, rules: Rules | None) -> Device:  # noqa: E741
    r = g.rules_or_default(rules)
    from ._ihp import ihp_cells

    try:
        comp = getattr(ihp_cells(), kind)(width=w, length=l)
    except ValueError as e:
        raise DeviceError(f"{kind}: w={w}, l={l}: {e}") from None
    ly, cell = g.new_cell(f"{kind}_w{w:g}_l{l:g}".replace(".", "p"))
    g.import_component(comp, ly, cell)
    cont = g.dbox(g.region(ly, cell, "Cont").bbox())
    act = g.dbox(g.region(ly, cell, "Activ").bbox())
    side = max(g.up(r["V1.a"] + 2 * r["V1.c1"]), g.up(cont.width() + 2 * r["M1.c1"]))
    hw = max(side, g.up(cont.width() + 2 * r["M1.c1"]))
    hh = max(side, g.up(cont.height() + 2 * r["M1.c1"]))
    if hw * hh + 1e-9 < r["M1.d"]:
        hh = g.up(r["M1.d"] / hw)
    # keep the pad inside the Activ where it fits (centred on the contacts)
    cx, cy = cont.center().x, cont.center().y
    pad = db.DBox(g.snap(cx - hw / 2), g.snap(cy - hh / 2), g.snap(cx - hw / 2) + hw, g.snap(cy - hh / 2) + hh)
    g.drop_layers(ly, cell, ["Metal1"])
    g.rect(ly, cell, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
    if pad.area() + 1e-9 < r["M1.d"]:
        raise DeviceError(f"{kind}: Metal1 pad below M1.d")
    fp = g.footprint_of(ly, cell, r)
    g.translate(cell, -fp.left, -fp.bottom)
    ox, oy = -fp.left, -fp.bottom
    fp = fp.moved(ox, oy)
    pad = pad.moved(ox, oy)
    bad = g.off_grid(ly, cell)
    if bad:
        raise DeviceError(f"{kind}: layers off grid: {bad}")
    acc = [Access(x, g.snap(pad.bottom), g.snap(pad.top)) for x in g.columns(pad.left, pad.right, pad.bottom, pad.top, r)]
    if not acc:
        raise DeviceError(f"{kind}: pad takes no Via1")
    del act
    return Device(kind, {"w": w, "l": l}, ly, cell, fp, {"B": Pin("B", acc)})


def guard_ring(w: float, h: float, kind: str = "psub", width: float = 0.5, spacing: float = 0.14,
               rules: Rules | None = None) -> Device:
    """A closed guard ring around an inner box of w x h um (ihp guard_ring), contacts redrawn."""
    r = g.rules_or_default(rules)
    if kind not in ("psub", "nwell"):
        raise DeviceError(f"guard_ring: kind={kind!r} (psub or nwell)")
    from ._ihp import ihp_cells

    try:
        comp = ihp_cells().guard_ring(width=width, guardRingSpacing=spacing, guardRingType=kind,
                                      bbox=((0, 0), (w, h)))
    except (AssertionError, ValueError) as e:
        raise DeviceError(f"guard_ring: {e}") from None
    ly, cell = g.new_cell(f"guard_ring_{kind}_{w:g}x{h:g}".replace(".", "p"))
    g.import_component(comp, ly, cell)
    g.drop_layers(ly, cell, ["Cont"])
    act = g.region(ly, cell, "Activ")
    outer = g.dbox(act.bbox())
    holes = (db.Region(act.bbox()) - act).merged()
    inner = g.dbox(holes.bbox())
    sw = g.snap(inner.left - outer.left)  # strip width
    cont, cs = r["Cnt.a"], r["Cnt.b"]
    enc = r["Cnt.c"]
    if sw + 1e-9 < cont + 2 * enc:
        raise DeviceError(f"guard_ring: strip {sw} um too narrow for a Cont")
    pitch = g.up(cont + cs)

    def row(a0: float, a1: float) -> list[float]:
        """Contact lower edges along [a0, a1] (contact edges inside), spaced >= pitch."""
        n = int(math.floor((a1 - a0 - cont) / pitch + 1e-9)) + 1
        if n < 1:
            return []
        st = g.up((a0 + a1) / 2 - ((n - 1) * pitch + cont) / 2)
        return [g.snap(st + k * pitch) for k in range(n)]

    off = g.snap((sw - cont) / 2)
    xs = row(outer.left + enc, outer.right - enc)
    for y in (outer.bottom + off, outer.top - off - cont):
        for x in xs:
            g.rect(ly, cell, "Cont", x, g.snap(y), x + cont, g.snap(y) + cont)
    ys = row(outer.bottom + off + cont + cs, outer.top - off - cont - cs)
    for x in (outer.left + off, outer.right - off - cont):
        for y in ys:
            g.rect(ly, cell, "Cont", g.snap(x), y, g.snap(x) + cont, y + cont)
    fp = g.footprint_of(ly, cell, r)
    g.translate(cell, -fp.left, -fp.bottom)
    ox, oy = -fp.left, -fp.bottom
    fp = fp.moved(ox, oy)
    bad = g.off_grid(ly, cell)
    if bad:
        raise DeviceError(f"guard_ring: layers off grid: {bad}")
    m1 = g.region(ly, cell, "Metal1")
    mo = g.dbox(m1.bbox())
    mi = g.dbox((db.Region(m1.bbox()) - m1).merged().bbox())
    acc = [Access(x, g.snap(mo.bottom), g.snap(mi.bottom), "Metal1", False, True)
           for x in g.columns(mo.left, mo.right, mo.bottom, mi.bottom, r)]
    acc += [Access(x, g.snap(mi.top), g.snap(mo.top), "Metal1", True, False)
            for x in g.columns(mo.left, mo.right, mi.top, mo.top, r)]
    return Device("guard_ring", {"w": w, "h": h, "kind": kind, "width": width}, ly, cell, fp,
                  {"B": Pin("B", acc)}, own_ring=False)
