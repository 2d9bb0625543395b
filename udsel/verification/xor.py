"""Geometric XOR of Udsel cells against every cell of the IHP SG13G2 kit.

Proves that no Udsel cell is a copy of a kit cell: the standard cells
(libs.ref/sg13g2_stdcell), the IO cells (libs.ref/sg13g2_io), the fixed device
cells (libs.ref/sg13g2_pr) and, because they are found the same way, the SRAM
macros and all their sub-cells (libs.ref/sg13g2_sram). Every cell of every
libs.ref/*/gds/*.gds file takes part, sub-cells included.

Layers: Activ, GatPoly, Metal1 (drawing), numbers from the kit's layer file
(udsel.technology.layers.L). Each cell is flattened (klayout.db Region over the
hierarchy, merged) and normalised so that the lower-left corner of the bounding
box of those three layers is the origin. A kit cell is a candidate for a Udsel
cell when that bounding box has the same size, in one of the eight orientations
(r0/r90/r180/r270, mirrored or not: a rotated or mirrored copy is still a copy).
Candidates whose merged polygon counts or per-layer bounding boxes differ are
rejected without an XOR (an empty XOR implies both are equal);
the rest are XORed layer by layer.

A Udsel cell *equals* a kit cell when, in some orientation, the XOR is empty on
all three layers and the compared geometry is not empty. A Udsel cell with no
shape on any of the three layers cannot be proven different and raises.

Measured on this machine (2 cores): the 18 cells against the 2926 kit cells in ~1.3 s
(reading the 69 MB IO library is most of it), see tests/test_xor.py.
"""

from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import klayout.db as db

from udsel.technology.kit import kit_dir
from udsel.technology.layers import L
from udsel.verification._tools import VerificationError

__all__ = ["LAYERS", "CellGeom", "XorMatch", "XorReport", "kit_gds_files", "load_cells",
           "compare", "compare_with_kit"]

LAYERS = ("Activ", "GatPoly", "Metal1")
DBU = 0.001  # common database unit (um); every layout is scaled onto it

# the eight orientations, by name
ORIENTATIONS = {str(t).split()[0]: t for t in (db.Trans(a, m, 0, 0) for m in (False, True) for a in range(4))}


def kit_gds_files() -> list[Path]:
    """Every GDS of the kit's reference libraries (libs.ref/*/gds/*.gds)."""
    files = sorted((kit_dir() / "libs.ref").glob("*/gds/*.gds"))
    if not files:
        raise VerificationError(f"no GDS under {kit_dir() / 'libs.ref'}/*/gds")
    return files


@dataclass
class CellGeom:
    """One cell: where it comes from, its three-layer bbox, and its flattened layers on demand."""

    library: str
    name: str
    box: db.Box                        # union bbox of LAYERS, common dbu, not yet normalised
    _layout: db.Layout = field(repr=False)
    _cell_index: int = field(repr=False)
    _layers: tuple[int | None, ...] = field(repr=False)
    _scale: float = field(repr=False, default=1.0)
    _regions: tuple[db.Region, ...] | None = field(repr=False, default=None)
    _counts: tuple[int, ...] | None = field(repr=False, default=None)

    @property
    def size(self) -> tuple[int, int]:
        return self.box.width(), self.box.height()

    def regions(self) -> tuple[db.Region, ...]:
        """Merged, flattened regions of LAYERS, lower-left of the three-layer bbox at the origin."""
        if self._regions is None:
            cell = self._layout.cell(self._cell_index)
            move = db.ICplxTrans(1.0, 0, False, -self.box.left, -self.box.bottom)
            out = []
            for li in self._layers:
                r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
                if self._scale != 1.0:
                    r = r.transformed(db.ICplxTrans(self._scale))
                out.append(r.transformed(move).merged())
            self._regions = tuple(out)
        return self._regions

    def counts(self) -> tuple[int, ...]:
        if self._counts is None:
            self._counts = tuple(r.count() for r in self.regions())
        return self._counts


def _layer_indexes(ly: db.Layout) -> tuple[int | None, ...]:
    out = []
    for name in LAYERS:
        lay, dt = L(name)
        li = ly.find_layer(lay, dt)
        out.append(li)
    return tuple(out)


def load_cells(gds: str | Path, names: Iterable[str] | None = None) -> list[CellGeom]:
    """Cells of one GDS (all of them, or the named ones) with a non-empty three-layer bbox."""
    gds = Path(gds)
    ly = db.Layout()
    ly.read(str(gds))
    scale = ly.dbu / DBU
    layers = _layer_indexes(ly)
    wanted = None if names is None else set(names)
    out = []
    for cell in ly.each_cell():
        if wanted is not None and cell.name not in wanted:
            continue
        box = db.Box()
        for li in layers:
            if li is not None:
                box += cell.bbox(li)
        if box.empty():
            continue
        if scale != 1.0:
            box = box.transformed(db.ICplxTrans(scale))
        out.append(CellGeom(gds.stem, cell.name, box, ly, cell.cell_index(), layers, scale))
    if wanted is not None:
        missing = wanted - {c.name for c in out}
        if missing:
            raise VerificationError(
                f"{gds}: no cell or no {'/'.join(LAYERS)} shape for {', '.join(sorted(missing))}")
    return out


@dataclass(frozen=True)
class XorMatch:
    udsel_cell: str
    kit_library: str
    kit_cell: str
    orientation: str


@dataclass
class XorReport:
    equal: list[XorMatch]
    udsel_cells: int
    kit_cells: int
    kit_libraries: tuple[str, ...]
    candidates: int      # (udsel cell, kit cell, orientation) with the same bbox size
    xored: int           # of those, XORed after the count / per-layer bbox prefilter
    seconds: float

    def equal_pairs(self) -> set[tuple[str, str]]:
        return {(m.udsel_cell, m.kit_cell) for m in self.equal}


def _oriented(k: CellGeom, tname: str, cache: dict) -> tuple[db.Region, ...]:
    key = (id(k), tname)
    if key not in cache:
        t = ORIENTATIONS[tname]
        rs = [r.transformed(t) for r in k.regions()]
        box = db.Box()
        for r in rs:
            box += r.bbox()
        back = db.Trans(-box.left, -box.bottom)
        cache[key] = tuple(r.transformed(back) for r in rs)
    return cache[key]


def _same(u: CellGeom, k: CellGeom, tname: str, cache: dict) -> bool:
    ur = u.regions()
    if sum(u.counts()) == 0:
        return False
    if u.counts() != k.counts():
        return False
    kr = _oriented(k, tname, cache)
    if any(a.bbox() != b.bbox() for a, b in zip(ur, kr)):
        return False
    return all((a ^ b).is_empty() for a, b in zip(ur, kr))


def compare(udsel: list[CellGeom], kit: list[CellGeom]) -> XorReport:
    """Every Udsel cell against every kit cell; see the module docstring for 'equal'."""
    t0 = time.perf_counter()
    by_size: dict[tuple[int, int], list[CellGeom]] = {}
    for k in kit:
        by_size.setdefault(k.size, []).append(k)
    equal: list[XorMatch] = []
    candidates = xored = 0
    cache: dict = {}
    for u in udsel:
        if sum(u.counts()) == 0:
            raise VerificationError(f"{u.name}: nothing on {'/'.join(LAYERS)}, cannot be compared")
        w, h = u.size
        for tname, t in ORIENTATIONS.items():
            # orientations that swap the axes need the kit cell h x w
            size = (h, w) if t.angle % 2 else (w, h)
            for k in by_size.get(size, ()):
                candidates += 1
                if u.counts() != k.counts():
                    continue
                xored += 1
                if _same(u, k, tname, cache):
                    equal.append(XorMatch(u.name, k.library, k.name, tname))
    libs = tuple(sorted({k.library for k in kit}))
    return XorReport(equal, len(udsel), len(kit), libs, candidates, xored, time.perf_counter() - t0)


def compare_with_kit(udsel_gds: Iterable[str | Path], kit_files: Iterable[str | Path] | None = None
                     ) -> XorReport:
    """Top cell of each Udsel GDS against every cell of the kit's libs.ref GDS files."""
    t0 = time.perf_counter()
    udsel: list[CellGeom] = []
    for p in udsel_gds:
        ly = db.Layout()
        ly.read(str(p))
        tops = [c.name for c in ly.top_cells()]
        if len(tops) != 1:
            raise VerificationError(f"{p}: expected one top cell, found {tops}")
        udsel += load_cells(p, tops)
    kit: list[CellGeom] = []
    for f in (kit_gds_files() if kit_files is None else kit_files):
        kit += load_cells(f)
    rep = compare(udsel, kit)
    rep.seconds = time.perf_counter() - t0
    return rep
