"""npn13G2 from ihp-gdsfactory, corrected.

What ihp-gdsfactory 2.0.1 gives and what is changed here:
- emitter_width=0.07 (the LVS deck only extracts a 0.07 x 0.9 emitter; the cell's default 0.7
  gives a layout in which no transistor is extracted);
- the emitter Metal1/Metal2 top edge sits 1 nm off the 5 nm grid: every layer is snapped;
- the Metal1.pin shapes and the C/B/Ae texts are dropped; what the DRC deck uses to recognise
  the device stays: the TEXT 'npn13G2' label (kept once, the cell repeats it per finger, and moved
  to the device's centre line), the Metal2.pin over the emitter and its TEXT 'E' label;
- the collector Metal1 strip is drawn the same for every Nx (the cell makes it 0.24 um tall for
  Nx=1 and 0.44 um for Nx>1): the union of both, so that pins sit at the same place for all Nx.
The device keeps its contactless P+ substrate ring: its pSD outline is the footprint
(6.7 x 7.11 um for Nx=1, +1.85 um per extra finger) and coincides with the cell's ptap ring.
"""
from __future__ import annotations

import klayout.db as db

from ..technology.rules import Rules
from . import _geom as g
from .base import Access, Device, DeviceError, Pin

NX_ALLOWED = (1, 2, 4)
STEP_X = 1.85  # finger pitch of the ihp cell


def _check_ring(ly, cell, fp: db.DBox, nx: int) -> None:
    """The template places every npn13G2 by these facts of the device (its ring is the cell's):
    measured here on each device, so a different ihp-gdsfactory fails with the figure named."""
    from ..technology import template as t

    trans = g.dbox(g.region(ly, cell, "TRANS").bbox())
    act = g.region(ly, cell, "Activ")
    ring = g.dbox(max(act.each(), key=lambda p: p.bbox().area()).bbox())  # the ring's outline
    hole = db.Region(db.Box(*(round(v / g.DBU) for v in (ring.left, ring.bottom, ring.right, ring.top)))) - act
    measured = {"NPN_H": fp.height(), "NPN_TRANS_IN": trans.bottom - fp.bottom,
                "NPN_RING_IN": ring.bottom - fp.bottom,
                "NPN_RING_W": (g.dbox(hole.bbox()).bottom - ring.bottom) if not hole.is_empty() else 0.0}
    for k, v in measured.items():
        if abs(v - getattr(t, k)) > 1e-6:
            raise DeviceError(f"npn13G2 nx={nx}: {k} is {v:.3f} um on the device, the template "
                              f"assumes {getattr(t, k)} um (udsel/technology/template.py)")


def npn13G2(nx: int = 1, emitter_width: float = 0.07, emitter_length: float = 0.9,
            rules: Rules | None = None) -> Device:
    if nx not in NX_ALLOWED:
        raise DeviceError(f"npn13G2: nx={nx!r} not supported (allowed: {NX_ALLOWED})")
    from ._ihp import ihp_cells

    comp = ihp_cells().npn13G2(emitter_width=emitter_width, emitter_length=emitter_length, Nx=nx)
    ly, cell = g.new_cell(f"npn13G2_nx{nx}")
    # the DRC deck recognises the device by TRANS interacting with TEXT 'npn13G2' and covering a
    # Metal2.pin shape that a TEXT 'E' interacts with: those three are kept
    g.import_component(comp, ly, cell, keep_texts=("npn13G2", "E"), keep_layers=("Metal2.pin",))
    s = STEP_X * (nx - 1)

    # the label: one, on the centre line
    ti = g.lay(ly, "TEXT")
    texts = [sh for sh in cell.shapes(ti).each() if sh.is_text() and sh.text_string == "npn13G2"]
    for t in texts:
        y = t.text.y
        cell.shapes(ti).erase(t)
        cell.shapes(ti).insert(db.Text("npn13G2", db.Trans(int(round(g.snap(s / 2) / g.DBU)), y)))

    m1 = g.region(ly, cell, "Metal1")
    # collector strip: the Metal1 polygon above the emitter; base strip: the one below
    polys = sorted(m1.each(), key=lambda p: p.bbox().center().y)
    b_strip, c_strip = polys[0].bbox(), polys[-1].bbox()
    c_y0, c_y1 = 1.01, 1.46  # union of the cell's Nx=1 and Nx>1 collector strips (see module doc)
    c_y0 = min(c_y0, g.dbox(c_strip).bottom)
    g.rect(ly, cell, "Metal1", g.dbox(c_strip).left, c_y0, g.dbox(c_strip).right, c_y1)
    g.set_region(ly, cell, "Metal1", g.region(ly, cell, "Metal1"))

    psd = g.region(ly, cell, "pSD")
    fp = g.dbox(psd.bbox())
    dx, dy = -fp.left, -fp.bottom
    g.translate(cell, dx, dy)
    fp = fp.moved(dx, dy)
    fp = db.DBox(g.snap(fp.left), g.snap(fp.bottom), g.snap(fp.right), g.snap(fp.top))

    _check_ring(ly, cell, fp, nx)

    bad = g.off_grid(ly, cell)
    if bad:
        raise DeviceError(f"npn13G2 nx={nx}: layers off the 5 nm grid after snapping: {bad}")

    m1 = g.region(ly, cell, "Metal1")
    polys = sorted(m1.each(), key=lambda p: p.bbox().center().y)
    bb = g.dbox(polys[0].bbox())
    cb = g.dbox(polys[-1].bbox())
    m2 = g.dbox(g.region(ly, cell, "Metal2").bbox())

    def acc(b: db.DBox, layer: str, up: bool, down: bool) -> list[Access]:
        return [Access(x, g.snap(b.bottom), g.snap(b.top), layer, up, down)
                for x in g.columns(b.left, b.right, b.bottom, b.top, rules, layer)]

    # The emitter's Metal2 pad sits between the strips, so a base vertical can only leave
    # downwards and a collector vertical only upwards. One Metal1 tab per strip, past the pad's
    # end by Mn.e + half a Metal2 width (base to the left, collector to the right), gives each pin
    # a column that may leave either way: a net joining a collector and a base needs no bridge.
    r = g.rules_or_default(rules)
    v, c1 = r["V1.a"], r["V1.c1"]
    # the emitter pad is wide Metal2 (over Mn.e_w): a vertical running beside it keeps Mn.e
    xb = g.down(m2.left - r["Mn.e"] - r["Mn.a"] / 2 - g.GRID)
    xc = g.up(m2.right + r["Mn.e"] + r["Mn.a"] / 2 + g.GRID)
    g.rect(ly, cell, "Metal1", g.down(xb - v / 2 - c1), bb.bottom, bb.left, bb.top)
    g.rect(ly, cell, "Metal1", cb.right, cb.bottom, g.up(xc + v / 2 + c1), cb.top)
    pins = {
        "C": Pin("C", acc(cb, "Metal1", True, False) + [Access(xc, g.snap(cb.bottom), g.snap(cb.top), "Metal1", True, True)]),
        "B": Pin("B", acc(bb, "Metal1", False, True) + [Access(xb, g.snap(bb.bottom), g.snap(bb.top), "Metal1", True, True)]),
        "E": Pin("E", acc(m2, "Metal2", True, True)),
    }
    for p in pins.values():
        if not p.access:
            raise DeviceError(f"npn13G2 nx={nx}: pin {p.name} has no access column")
    return Device("npn13G2", {"nx": nx, "we": emitter_width, "le": emitter_length}, ly, cell, fp,
                  pins, own_ring=True)
