"""The kit's standard-cell VSS edge, measured on its own GDS and LEF (specification §11.1).

A Udsel row may sit directly on an sg13g2_stdcell row, the two sharing the VSS rail. What a
Udsel cell must keep from that edge depends on what the kit cells put near it: their P+ tap
strip (Activ and pSD reach past the edge into the neighbour row), their N+ Activ (kept inside),
their Metal1 rail, and the layers the npn13G2 rules (npnG2.d*, npnG2.e) measure to TRANS. Every
figure is the worst case over every cell of the kit's row height (the max reach, the min keep),
read here from libs.ref/sg13g2_stdcell; nothing of a kit cell is copied into a Udsel cell.

Sign convention: a reach is how far a layer crosses the VSS edge into the neighbouring row
(um, > 0 past the edge); a keep is how far inside its own cell the nearest shape stays (um;
negative when the shape crosses the edge).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache

from .kit import KitError, kit_file

STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
PREFIX = "sg13g2_"


@dataclass(frozen=True)
class KitEdge:
    """Worst-case geometry of the kit cells at their VSS edge (um), see the module doc."""

    row_h: float  # the kit's row height (CoreSite)
    site_w: float
    p_reach: float  # P+ Activ (Activ under pSD) past the VSS edge
    psd_reach: float  # pSD past the VSS edge
    m1_reach: float  # Metal1 (the VSS rail) past the VSS edge
    n_keep: float  # N+ Activ (Activ outside pSD) from the VSS edge, inside the kit cell
    keep: dict = field(default_factory=dict)  # layer -> nearest shape's keep (NWell, GatPoly, Cont)
    cells: tuple = ()  # the kit cells measured (every cell of row height row_h), by name
    widths: dict = field(default_factory=dict)  # name -> width (um)
    where: dict = field(default_factory=dict)  # figure -> the cells that set it

    def shifted(self, d: float) -> "KitEdge":
        """The same kit with every shape moved d um towards the neighbour row (a damaged edge)."""
        return KitEdge(self.row_h, self.site_w, self.p_reach + d, self.psd_reach + d,
                       self.m1_reach + d, self.n_keep - d,
                       {k: v - d for k, v in self.keep.items()}, self.cells, self.widths, self.where)


def _lef_sites() -> tuple[float, float]:
    """CoreSite's SIZE from the kit's LEF."""
    text = kit_file(STDCELL_LEF).read_text()
    m = re.search(r"SITE\s+CoreSite\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not m:
        raise KitError(f"no SITE CoreSite with a SIZE in {kit_file(STDCELL_LEF)}")
    return float(m.group(1)), float(m.group(2))


def _vss_at_bottom(text: str, name: str) -> bool:
    """The kit's LEF puts each cell's VSS pin on the lower boundary (RECT ... -0.22 ... 0.22)."""
    m = re.search(rf"MACRO {re.escape(name)}\n.*?PIN VSS\n(.*?)END VSS", text, re.S)
    if not m:
        return False
    ys = [float(v) for r in re.findall(r"RECT\s+(\S+\s+\S+\s+\S+\s+\S+)", m.group(1))
          for v in r.split()[1::2]]
    return bool(ys) and min(ys) < 0 < max(ys)


@lru_cache(maxsize=1)
def kit_edge() -> KitEdge:
    import klayout.db as db

    from .layers import L

    site_w, row_h = _lef_sites()
    lef = kit_file(STDCELL_LEF).read_text()
    ly = db.Layout()
    ly.read(str(kit_file(STDCELL_GDS)))
    dbu = ly.dbu
    bnd = ly.find_layer(*L("prBoundary.boundary"))

    def reg(c, name):
        return db.Region(c.begin_shapes_rec(ly.layer(*L(name)))).merged()

    worst: dict[str, tuple[float, list[str]]] = {}

    def note(key, value, cell, larger=True):
        v0, who = worst.get(key, (None, []))
        if v0 is None or (value > v0 + 1e-9 if larger else value < v0 - 1e-9):
            worst[key] = (value, [cell])
        elif abs(value - v0) < 1e-9:
            who.append(cell)

    cells, widths = [], {}
    for c in ly.each_cell():
        if not c.name.startswith(PREFIX) or bnd is None:
            continue
        b = c.bbox_per_layer(bnd)
        if b.empty() or abs(b.height() * dbu - row_h) > 1e-6:
            continue
        if not _vss_at_bottom(lef, c.name):
            raise KitError(f"kit cell {c.name}: VSS pin not on its lower edge in {kit_file(STDCELL_LEF)}")
        y0 = b.bottom  # the VSS edge
        cells.append(c.name)
        widths[c.name] = round(b.width() * dbu, 6)
        act, psd = reg(c, "Activ"), reg(c, "pSD")
        for key, r in (("p_reach", act & psd), ("psd_reach", psd), ("m1_reach", reg(c, "Metal1"))):
            if not r.is_empty():
                note(key, round((y0 - r.bbox().bottom) * dbu, 6), c.name)
        nact = act - psd
        if not nact.is_empty():
            note("n_keep", round((nact.bbox().bottom - y0) * dbu, 6), c.name, larger=False)
        for layer in ("NWell", "GatPoly", "Cont"):
            r = reg(c, layer)
            if not r.is_empty():
                note(layer, round((r.bbox().bottom - y0) * dbu, 6), c.name, larger=False)
    if not cells:
        raise KitError(f"no {PREFIX}* cell {row_h} um tall in {kit_file(STDCELL_GDS)}")
    for key in ("p_reach", "psd_reach", "m1_reach", "n_keep"):
        if key not in worst:
            raise KitError(f"kit cells in {kit_file(STDCELL_GDS)}: no shape measured for {key}")
    val = {k: v for k, (v, _) in worst.items()}
    return KitEdge(row_h, site_w, val["p_reach"], val["psd_reach"], val["m1_reach"], val["n_keep"],
                   {k: val[k] for k in ("NWell", "GatPoly", "Cont") if k in val},
                   tuple(sorted(cells)), widths, {k: tuple(w) for k, (_, w) in worst.items()})


def fillers() -> list[str]:
    """The kit's filler cells by width, widest first (they close a kit row in a test context)."""
    e = kit_edge()
    return sorted((c for c in e.cells if c.startswith(f"{PREFIX}fill_")), key=lambda c: -e.widths[c])
