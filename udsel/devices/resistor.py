"""rppd (P+ poly resistor, salicide blocked) from ihp-gdsfactory, vertical: current along y.

ihp-gdsfactory 2.0.1 draws the body (PolyRes/HeatRes), the GatPoly heads with one contact bar
each, the Metal1 head pads, SalBlock over the body, and pSD/EXTBlock 0.18 um around the poly.
Changed here: the Metal1.pin shapes are dropped; pSD and EXTBlock (the cell draws EXTBlock as two
overlapping rectangles) are redrawn as one rectangle each, covering the poly by Rppd.b / Rppd.d
and the SalBlock; the Metal1 heads are checked against M1.d and against a Via1 landing; the
footprint keeps pSD/EXTBlock pSD.b / EXTB.c inside its edge (see _geom).

Pins: A = bottom head, B = top head (Metal1), with Access columns across the width.
"""
from __future__ import annotations

from ..technology.rules import Rules
from . import _geom as g
from .base import Access, Device, DeviceError, Pin


def rppd(w: float, l: float, rules: Rules | None = None) -> Device:  # noqa: E741
    r = g.rules_or_default(rules)
    if w < r["Rppd.a"] - 1e-9:
        raise DeviceError(f"rppd: w={w} um below Rppd.a={r['Rppd.a']} um")
    if abs(g.snap(w) - w) > 1e-9 or abs(g.snap(l) - l) > 1e-9:
        raise DeviceError(f"rppd: w={w}, l={l} um must be on the {g.GRID} um grid")
    from ._ihp import ihp_cells

    try:
        comp = ihp_cells().rppd(dx=w, dy=l)
    except ValueError as e:
        raise DeviceError(f"rppd: w={w}, l={l}: {e}") from None
    ly, cell = g.new_cell(f"rppd_w{w:g}_l{l:g}".replace(".", "p"))
    g.import_component(comp, ly, cell)
    g.drop_layers(ly, cell, ["pSD", "EXTBlock"])

    poly = g.dbox(g.region(ly, cell, "GatPoly").bbox())
    enc = g.up(max(r["Rppd.b"], r["Rppd.d"]))
    body = poly.enlarged(enc, enc)
    sal = g.region(ly, cell, "SalBlock")
    if not sal.is_empty():
        body += g.dbox(sal.bbox())
    for lname in ("pSD", "EXTBlock"):
        g.rect(ly, cell, lname, body.left, body.bottom, body.right, body.top)
    fp = g.footprint_of(ly, cell, r)
    g.translate(cell, -fp.left, -fp.bottom)
    fp = fp.moved(-fp.left, -fp.bottom)
    bad = g.off_grid(ly, cell)
    if bad:
        raise DeviceError(f"rppd w={w} l={l}: layers off grid: {bad}")

    heads = sorted(g.region(ly, cell, "Metal1").each(), key=lambda p: p.bbox().center().y)
    if len(heads) != 2:
        raise DeviceError(f"rppd w={w} l={l}: expected two Metal1 heads, found {len(heads)}")
    pins = {}
    for name, poly_ in zip(("A", "B"), heads):
        b = g.dbox(poly_.bbox())
        if poly_.area() * g.DBU**2 + 1e-9 < r["M1.d"]:
            raise DeviceError(f"rppd w={w} l={l}: Metal1 head {name} area below M1.d")
        xs = g.columns(b.left, b.right, b.bottom, b.top, r)
        if not xs:
            raise DeviceError(f"rppd w={w} l={l}: head {name} too small for a Via1")
        pins[name] = Pin(name, [Access(x, g.snap(b.bottom), g.snap(b.top)) for x in xs])
    return Device("rppd", {"w": w, "l": l}, ly, cell, fp, pins)
