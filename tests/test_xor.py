"""No Udsel cell is a copy of a kit cell (specification §1.3), by a KLayout XOR of Activ, GatPoly, Metal1.

The mechanism is udsel/verification/xor.py: every cell of every libs.ref/*/gds/*.gds of the kit
(standard cells, IO cells, the fixed device cells of sg13g2_pr, SRAM macros and their sub-cells)
against every cell of udsel.cells.library.ALL, both normalised to the lower-left of their own
three-layer bbox, in all eight orientations.

The check can fail: copies of kit cells (a standard cell, a mirrored standard cell moved off the
origin with shapes on other layers added, a device cell, a rotated IO cell), written as
udsel_copy to tmp dirs, are reported equal to their kit original; a copy with one Metal1 polygon
moved by 10 nm survives the prefilter, is XORed and is reported different.
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db
import pytest

from udsel.cells import library
from udsel.flow.build import GDS_DIR
from udsel.technology.kit import kit_dir
from udsel.technology.layers import L
from udsel.verification.xor import compare, compare_with_kit, kit_gds_files, load_cells


@pytest.fixture(scope="module")
def kit_cells():
    t0 = time.perf_counter()
    cells = [c for f in kit_gds_files() for c in load_cells(f)]
    print(f"kit cells loaded: {len(cells)} in {time.perf_counter() - t0:.1f} s")
    return cells


def test_no_udsel_cell_equals_a_kit_cell(built_library):
    gds = [GDS_DIR / f"{n}.gds" for n in library.ALL]
    rep = compare_with_kit(gds)
    print(f"XOR: {rep.udsel_cells} Udsel x {rep.kit_cells} kit cells, {rep.candidates} same-size "
          f"candidates, {rep.xored} XORed, {rep.seconds:.1f} s")
    assert rep.udsel_cells == len(library.ALL) == 27
    for lib in ("sg13g2_stdcell", "sg13g2_io", "sg13g2_pr"):
        assert lib in rep.kit_libraries
    assert rep.kit_cells > 500
    assert rep.equal == [], rep.equal
    assert rep.seconds < 120


def _copy(tmp_path: Path, lib: str, cell: str, trans: db.Trans, extra: bool = False,
          nudge: bool = False) -> Path:
    """Kit cell `cell` of libs.ref/<lib>/gds/<lib>.gds copied as udsel_copy, flattened, placed with
    `trans`; extra: shapes on Metal2 and the boundary layer added; nudge: one interior Metal1
    polygon moved by 10 nm."""
    src = db.Layout()
    src.read(str(kit_dir() / "libs.ref" / lib / "gds" / f"{lib}.gds"))
    ly = db.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell("udsel_copy")
    tmp = ly.create_cell("tmp")
    tmp.copy_tree(src.cell(cell))
    top.insert(db.CellInstArray(tmp.cell_index(), trans))
    top.flatten(True)
    if extra:
        top.shapes(ly.layer(*L("Metal2"))).insert(db.Box(0, 0, 5000, 200))
        top.shapes(ly.layer(189, 4)).insert(top.bbox())
    if nudge:
        li = ly.layer(*L("Metal1"))
        region = db.Region(top.shapes(li)).merged()
        frame = region.bbox().enlarged(-100, -100)
        inner = [p for p in region.each() if p.bbox().inside(frame)]
        assert inner, f"{cell}: no interior Metal1 polygon"
        region -= db.Region(inner[0])
        region += db.Region(inner[0].moved(10, 0))
        top.shapes(li).clear()
        top.shapes(li).insert(region)
    out = tmp_path / "udsel_copy.gds"
    ly.write(str(out))
    return out


COPIES = [
    ("sg13g2_stdcell", "sg13g2_inv_1", db.Trans(0, False, 0, 0), False),
    ("sg13g2_stdcell", "sg13g2_mux2_1", db.Trans(2, True, 12345, -6780), True),
    ("sg13g2_pr", "npn13G2", db.Trans(0, False, 0, 0), False),
    ("sg13g2_io", "sg13g2_LevelUp", db.Trans(1, False, 500, 500), False),
]


@pytest.mark.parametrize("lib,cell,trans,extra", COPIES, ids=[c[1] for c in COPIES])
def test_copy_of_a_kit_cell_is_reported(kit_cells, tmp_path, lib, cell, trans, extra):
    gds = _copy(tmp_path, lib, cell, trans, extra=extra)
    rep = compare(load_cells(gds, ["udsel_copy"]), kit_cells)
    assert ("udsel_copy", cell) in rep.equal_pairs(), rep
    assert all(m.udsel_cell == "udsel_copy" for m in rep.equal)


def test_nudged_copy_is_xored_and_differs(kit_cells, tmp_path):
    gds = _copy(tmp_path, "sg13g2_stdcell", "sg13g2_inv_1", db.Trans(), nudge=True)
    rep = compare(load_cells(gds, ["udsel_copy"]), kit_cells)
    assert rep.xored >= 1          # same size, same polygon counts: only the XOR can tell
    assert rep.equal == [], rep.equal
