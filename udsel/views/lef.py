"""LEF abstract of the library, written from the built GDS so that pins sit on their shapes.

Signal pins are the Metal3 trunks carrying Metal3.pin; supplies are the Metal1 rails. Everything
else on Metal1..Metal3 becomes OBS. Numbers are printed with fixed precision and cells sorted,
so regenerating gives the same bytes.
"""
from __future__ import annotations

import klayout.db as db

from ..technology.layers import L
from ..technology.template import HEIGHT, SITE_W

ROUTE_LAYERS = ("Metal1", "Metal2", "Metal3")


def _f(v: float) -> str:
    return f"{v:.3f}"


def _rects(region: db.Region, dbu: float):
    out = []
    for poly in region.each_merged():
        for b in db.Region(poly).decompose_trapezoids_to_region().each() if not poly.is_box() else [poly]:
            bb = b.bbox()
            out.append((bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu))
    return sorted(out)


def pin_direction(cell: str, pin: str) -> str:
    """Directions as the cell's record states them; every pin of a termination is INOUT (it
    sits on a line, with no logic a block tool may time or remove)."""
    from ..cells import record
    rec = record.load(cell)
    if rec.kind == "termination":
        return "INOUT"
    return rec.pin_direction(pin).upper()


def macro_class(cell: str) -> str:
    """CORE SPACER for the fillers (a placer's filler step and netlisters know them as
    physical-only; they are mirror-symmetric both ways, SYMMETRY X Y); CORE for every other
    cell."""
    from ..cells import record
    return "CORE SPACER" if record.load(cell).layout == "fill" else "CORE"


def macro_text(ly: db.Layout, cell: db.Cell) -> str:
    dbu = ly.dbu
    bnd = db.Region(cell.begin_shapes_rec(ly.layer(*L("prBoundary.boundary")))).bbox()
    W, H = bnd.width() * dbu, bnd.height() * dbu
    pins: dict[str, tuple[str, db.Region]] = {}
    for lay in ROUTE_LAYERS:
        pin_reg = db.Region(cell.begin_shapes_rec(ly.layer(*L(f"{lay}.pin"))))
        for it in cell.begin_shapes_rec(ly.layer(*L(f"{lay}.text"))):
            if not it.shape().is_text():
                continue
            t = it.shape().text
            pt = it.trans() * db.Point(t.x, t.y)
            hit = pin_reg.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
            if hit.is_empty():
                raise ValueError(f"{cell.name}: label {t.string!r} on {lay}.text is not on a {lay}.pin shape")
            prev = pins.get(t.string)
            reg = hit if prev is None else prev[1] + hit
            pins[t.string] = (lay, reg)
    cls = macro_class(cell.name)
    lines = [f"MACRO {cell.name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;", "  FOREIGN "
             f"{cell.name} 0 0 ;", f"  SIZE {_f(W)} BY {_f(H)} ;",
             f"  SYMMETRY {'X Y' if cls == 'CORE SPACER' else 'X'} ;", "  SITE UdselSite ;"]
    for name in sorted(pins):
        lay, reg = pins[name]
        use = {"VCC": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
        direction = pin_direction(cell.name, name)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {lay} ;"]
        for r in _rects(reg, dbu):
            lines.append("        RECT " + " ".join(_f(v) for v in r) + " ;")
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for lay in ROUTE_LAYERS:
        reg = db.Region(cell.begin_shapes_rec(ly.layer(*L(lay))))
        for _, (pl, preg) in pins.items():
            if pl == lay:
                reg -= preg
        rects = _rects(reg, dbu)
        if rects:
            lines.append(f"    LAYER {lay} ;")
            for r in rects:
                lines.append("      RECT " + " ".join(_f(v) for v in r) + " ;")
    lines += ["  END", f"END {cell.name}", ""]
    return "\n".join(lines)


def library_lef(macros: list[str]) -> str:
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            "SITE UdselSite", "  CLASS CORE ;", "  SYMMETRY X ;",
            f"  SIZE {_f(SITE_W)} BY {_f(HEIGHT)} ;", "END UdselSite", ""]
    return "\n".join(head) + "\n".join(macros) + "END LIBRARY\n"
