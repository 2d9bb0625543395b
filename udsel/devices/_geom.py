"""Shared geometry for the device generators: layouts, rectangles on the 5 nm grid, gdsfactory
import, footprint margins derived from the kit's rules.

Footprint contract (see Device.footprint): a device's footprint is the box that another device's
footprint, or the inner edge of the cell's ptap-ring pSD, may abut or come near (any gap >= 0).
Around the footprint a neighbour may have pSD right at the edge (the ring, an npn13G2's own ring)
and, `ring_psd_ext` beyond the edge, the P+ Activ / Metal1 strip of a ptap ring. So every layer
keeps from the edge half its same-layer spacing (two devices abutting) and what the cross-layer
rules need against what a neighbour may have at its edge; pSD and EXTBlock keep the full pSD.b /
EXTB.c from the edge (no merging with a neighbour's pSD, so no gap can leave a pSD notch);
NWell keeps half of NW.b1 (NWells of abutting devices may be on different nets).
"""
from __future__ import annotations

import math
from functools import lru_cache

import klayout.db as db

from ..technology.layers import L
from ..technology.rules import Rules, load_rules

DBU = 0.001
GRID_DBU = 5  # the kit's 5 nm manufacturing grid, in dbu
GRID = GRID_DBU * DBU

# layers that only carry markers/pins of the imported gdsfactory cells and are not wanted
PIN_PURPOSES = ("pin",)


def rules_or_default(rules: Rules | None) -> Rules:
    return rules if rules is not None else _default_rules()


@lru_cache(maxsize=1)
def _default_rules() -> Rules:
    return load_rules()


def up(v: float) -> float:
    """Round up to the 5 nm grid (a margin or an extent that must be at least v)."""
    return round(math.ceil(round(v / GRID, 6)) * GRID, 6)


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


def down(v: float) -> float:
    return round(math.floor(round(v / GRID, 6)) * GRID, 6)


def new_cell(name: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.dbu = DBU
    return ly, ly.create_cell(name)


def lay(ly: db.Layout, name: str) -> int:
    return ly.layer(*L(name))


def rect(ly: db.Layout, cell: db.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A rectangle on a kit layer; coordinates must be on the 5 nm grid."""
    b = db.Box(_i(min(x0, x1)), _i(min(y0, y1)), _i(max(x0, x1)), _i(max(y0, y1)))
    if b.empty() or b.width() == 0 or b.height() == 0:
        raise ValueError(f"empty {layer} rectangle {x0},{y0},{x1},{y1}")
    cell.shapes(lay(ly, layer)).insert(b)


def _i(v: float) -> int:
    n = int(round(v / DBU))
    if n % GRID_DBU:
        raise ValueError(f"coordinate {v} um is off the {GRID} um grid")
    return n


def region(ly: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(lay(ly, layer))).merged()


def set_region(ly: db.Layout, cell: db.Cell, layer: str, r: db.Region) -> None:
    li = lay(ly, layer)
    cell.shapes(li).clear()
    cell.shapes(li).insert(r.merged())


def dbox(b: db.Box) -> db.DBox:
    return b.to_dtype(DBU)


def import_component(comp, ly: db.Layout, cell: db.Cell, keep_texts: tuple[str, ...] = (),
                     keep_layers: tuple[str, ...] = ()) -> None:
    """Flatten a gdsfactory component into `cell`, snapping every layer to the 5 nm grid.

    Pin purposes are dropped unless named in keep_layers (the generators describe their pins as
    Access columns); of the texts, only those whose string is in keep_texts are kept (once each).
    """
    src_cell = comp.kdb_cell
    src = src_cell.layout()
    if abs(src.dbu - DBU) > 1e-12:
        raise ValueError(f"gdsfactory layout dbu {src.dbu}, expected {DBU}")
    pin_layers = {L(k) for k in _pin_layer_names()} - {L(k) for k in keep_layers}
    seen_text = set()
    for li in src.layer_indexes():
        info = src.get_info(li)
        key = (info.layer, info.datatype)
        it = src_cell.begin_shapes_rec(li)
        r = db.Region(it)
        dst = ly.layer(info.layer, info.datatype)
        if key not in pin_layers and not r.is_empty():
            cell.shapes(dst).insert(r.merged().snapped(GRID_DBU, GRID_DBU))
        for s in src_cell.begin_shapes_rec(li):
            sh = s.shape()
            if sh.is_text() and sh.text_string in keep_texts and sh.text_string not in seen_text:
                seen_text.add(sh.text_string)
                t = sh.text.transformed(s.trans())
                x = round(t.x / GRID_DBU) * GRID_DBU
                y = round(t.y / GRID_DBU) * GRID_DBU
                cell.shapes(dst).insert(db.Text(t.string, db.Trans(x, y)))


def _pin_layer_names() -> list[str]:
    from ..technology.layers import layer_table

    return [k for k in layer_table() if k.endswith(".pin")]


def drop_layers(ly: db.Layout, cell: db.Cell, names: list[str]) -> None:
    for n in names:
        cell.shapes(lay(ly, n)).clear()


def translate(cell: db.Cell, dx: float, dy: float) -> None:
    cell.transform(db.Trans(_i(dx), _i(dy)))


def off_grid(ly: db.Layout, cell: db.Cell) -> list[str]:
    """Layers holding a vertex or text off the 5 nm grid (empty list: all on grid)."""
    bad = []
    for li in ly.layer_indexes():
        for s in cell.begin_shapes_rec(li):
            sh = s.shape()
            if sh.is_text():
                t = sh.text.transformed(s.trans())
                pts = [db.Point(t.x, t.y)]
            else:
                poly = sh.polygon.transformed(s.trans())
                pts = list(poly.each_point_hull())
            if any(p.x % GRID_DBU or p.y % GRID_DBU for p in pts):
                bad.append(str(ly.get_info(li)))
                break
    return bad


# ----------------------------------------------------------------------------- footprint margins

def ring_psd_ext() -> float:
    """How far beyond a footprint edge a ptap ring's Activ/Metal1 may start (template psd_ext)."""
    from ..technology.template import template

    return template().psd_ext


def margins(rules: Rules | None = None) -> dict[str, float]:
    """Minimum distance from the footprint edge, per layer (or derived layer), from the rules.

    Keys are kit layer names plus derived names:
      'nplus'      N+ Activ outside NWell (S/D of an nmos): a neighbour's pSD may touch the edge.
      'nplus_tgo'  the same inside ThickGateOx (a neighbour's NWell keeps only NW margin).
      'ngate_tgo'  GatPoly over N+ Activ inside ThickGateOx (pSD.j1 to a neighbour's pSD).
      'ntap'       N+ Activ inside NWell (pSD.d1).
    """
    r = rules_or_default(rules)
    ext = ring_psd_ext()
    half = lambda v: up(v / 2)  # noqa: E731
    m_nw = max(half(r["NW.b"]), half(r["NW.b1"]), up(r["NW.f"] - ext), 0.0)
    m = {
        "Metal1": max(half(r["M1.b"]), half(r["M1.e"])),
        "Metal2": max(half(r["Mn.b"]), half(r["Mn.e"])),
        "Activ": half(r["Act.b"]),
        "Cont": half(r["Cnt.b"]),
        "GatPoly": max(half(r["Gat.b"]), up(r["Gat.d"] - ext)),
        "ThickGateOx": max(half(r["TGO.e"]), up(r["TGO.b"] - ext)),
        "NWell": m_nw,
        "SalBlock": max(half(r["Sal.b"]), up(r["Sal.d"] - ext)),
        "pSD": max(up(r["pSD.b"]), up(r["EXTB.c"])),
        "EXTBlock": max(up(r["EXTB.c"]), half(r["EXTB.b"]), up(r["pSD.b"])),
        "nplus": max(up(r["pSD.d"]), up(r["NW.d"] - m_nw)),
        "nplus_tgo": max(up(r["pSD.d"]), up(r["NW.d1"] - m_nw)),
        "ngate_tgo": max(up(r["pSD.j1"]), half(r["Gat.b1"])),
        "ntap": up(r["pSD.d1"]),
    }
    return m


def derived(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    act = region(ly, cell, "Activ")
    psd = region(ly, cell, "pSD")
    nw = region(ly, cell, "NWell")
    tgo = region(ly, cell, "ThickGateOx")
    poly = region(ly, cell, "GatPoly")
    nplus = act - psd
    return {
        "nplus": nplus - nw,
        "nplus_tgo": (nplus - nw) & tgo,
        "ngate_tgo": (poly & (nplus - nw)) & tgo,
        "ntap": nplus & nw,
    }


def footprint_of(ly: db.Layout, cell: db.Cell, rules: Rules | None = None) -> db.DBox:
    """The smallest box keeping every layer its margin from the edge."""
    m = margins(rules)
    fp = db.DBox()
    regs = {k: region(ly, cell, k) for k in m if k in ("Metal1", "Metal2", "Activ", "Cont", "GatPoly",
                                                         "ThickGateOx", "NWell", "SalBlock", "pSD",
                                                         "EXTBlock")}
    regs.update(derived(ly, cell))
    for k, reg in regs.items():
        if reg.is_empty():
            continue
        b = dbox(reg.bbox()).enlarged(m[k], m[k])
        fp += b
    for k in ("nSD", "PolyRes", "HeatRes", "HeatTrans", "Substrate"):
        reg = region(ly, cell, k)
        if not reg.is_empty():
            fp += dbox(reg.bbox())
    return db.DBox(down(fp.left), down(fp.bottom), up(fp.right), up(fp.top))


def via_landing(rules: Rules | None, layer: str) -> tuple[float, float, float]:
    """(via size, enclosure, endcap enclosure) that a pad on `layer` must give the via a router
    lands on it: Via1 on Metal1; on Metal2 the worse of Via1 (from below) and Via2 (from above)."""
    r = rules_or_default(rules)
    if layer == "Metal1":
        return r["V1.a"], r["V1.c"], r["V1.c1"]
    return max(r["V1.a"], r["Vn.a"]), max(r["V1.c"], r["Vn.c"]), max(r["V1.c1"], r["Vn.c1"])


def column_pitch(rules: Rules | None = None) -> float:
    """Centre distance of two Metal2 verticals: Mn.a + Mn.b (0.41 um with the kit's rules)."""
    r = rules_or_default(rules)
    return up(r["Mn.a"] + r["Mn.b"])


def columns(x0: float, x1: float, y0: float, y1: float, rules: Rules | None = None,
            layer: str = "Metal1") -> list[float]:
    """Column centres on a pad [x0,x1]x[y0,y1] where a via fits with its enclosures.

    The via gets the endcap enclosure along x and the plain one along y when the pad is too low for
    the endcap in y (a strip), else the endcap all round. Columns are spaced column_pitch() and
    centred in the usable span; [] when none fits.
    """
    v, c, c1 = via_landing(rules, layer)
    h = y1 - y0
    if h + 1e-9 < v + 2 * c:
        return []
    ex = c1  # endcap along x always (a strip along x has its ends in x)
    lo, hi = x0 + ex + v / 2, x1 - ex - v / 2
    if hi + 1e-9 < lo:
        return []
    p = column_pitch(rules)
    n = int(math.floor((hi - lo) / p + 1e-9)) + 1
    span = (n - 1) * p
    start = (lo + hi - span) / 2
    xs = [snap(start + i * p) for i in range(n)]
    # snapping may push an end column out by half a grid step: pull it back in
    xs = [min(max(x, up(lo)), down(hi)) for x in xs]
    return xs
