"""Put a cell in context (next to taps, abutted to itself) for DRC/LVS.

A cell that is clean alone can still break rules at its edges once placed
beside its neighbours; these helpers build the small placements the
verification runs check. Placement uses the cell boundary: the prBoundary
shapes (189/4) when present, otherwise the bounding box, because the
boundary, not the drawn geometry, is the abutment contract.
"""

from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

__all__ = ["ContextLayout", "boundary_box", "between_taps", "abutment_array", "kit_row"]

PR_BOUNDARY = (189, 4)


@dataclass(frozen=True)
class ContextLayout:
    """Where the context layout was written and its top cell (for DRC/LVS)."""

    path: Path
    topcell: str
    width_um: float
    height_um: float


def boundary_box(cell: db.Cell) -> db.Box:
    """Boundary of cell in DB units: prBoundary (189/4) if drawn, else bbox."""
    layout = cell.layout()
    li = layout.find_layer(*PR_BOUNDARY)
    if li is not None:
        box = db.Box()
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            box += it.shape().bbox().transformed(it.trans())
            it.next()
        if not box.empty():
            return box
    box = cell.bbox()
    if box.empty():
        raise ValueError(f"cell {cell.name!r} is empty: no boundary to place by")
    return box


def _load(gds: str | Path, name: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"cell {name!r} not found in {gds}")
    return layout, cell


def _import(out: db.Layout, src: db.Cell, src_layout: db.Layout) -> db.Cell:
    """Copy src with its hierarchy into out under a fresh cell."""
    if abs(src_layout.dbu - out.dbu) > 1e-12:
        raise ValueError(
            f"database unit {src_layout.dbu} of {src.name!r} differs from {out.dbu}"
        )
    name = src.name
    if out.has_cell(name):
        name = out.unique_cell_name(name)
    new = out.create_cell(name)
    new.copy_tree(src)
    return new


def _write_atomic(layout: db.Layout, out_gds: str | Path) -> Path:
    """Write to a temp file beside out_gds, then rename: no half-written GDS."""
    out = Path(out_gds).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", prefix=f".{out.stem}.", dir=out.parent)
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return out


def between_taps(
    cell_gds: str | Path,
    cell_name: str,
    tap_gds: str | Path,
    tap_name: str,
    out_gds: str | Path,
    *,
    top_name: str | None = None,
) -> ContextLayout:
    """Write tap | cell | tap abutting in x, boundaries bottom-aligned at y=0.

    Checks the cell's left and right edges against the tap it will sit next
    to in a row.
    """
    cell_layout, cell = _load(cell_gds, cell_name)
    tap_layout, tap = _load(tap_gds, tap_name)
    out = db.Layout()
    out.dbu = cell_layout.dbu
    top = out.create_cell(top_name or f"{cell_name}_between_taps")
    tap_c = _import(out, tap, tap_layout)
    cell_c = _import(out, cell, cell_layout)
    tb, cb = boundary_box(tap_c), boundary_box(cell_c)
    x = 0
    for c, b in ((tap_c, tb), (cell_c, cb), (tap_c, tb)):
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x - b.left, -b.bottom)))
        x += b.width()
    path = _write_atomic(out, out_gds)
    height = max(tb.height(), cb.height())
    return ContextLayout(path, top.name, x * out.dbu, height * out.dbu)


def abutment_array(
    cell_gds: str | Path,
    cell_name: str,
    out_gds: str | Path,
    n: int = 3,
    *,
    top_name: str | None = None,
) -> ContextLayout:
    """Write n copies abutting in a row plus a second row mirrored about x.

    The second row is flipped (MX) and stacked so that its top rail lies on
    the first row's top rail at y = row height: the shared-rail placement of
    a standard-cell row pair. Row height and pitch come from the boundary.
    """
    if n < 1:
        raise ValueError("n must be >= 1")
    src_layout, src = _load(cell_gds, cell_name)
    out = db.Layout()
    out.dbu = src_layout.dbu
    top = out.create_cell(top_name or f"{cell_name}_abut{n}x2")
    c = _import(out, src, src_layout)
    b = boundary_box(c)
    w, h = b.width(), b.height()
    for i in range(n):
        x = i * w - b.left
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, -b.bottom)))
        # M0 maps y -> -y: boundary top goes to h, boundary bottom to 2h.
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Trans.M0, x, h + b.top)))
    path = _write_atomic(out, out_gds)
    return ContextLayout(path, top.name, n * w * out.dbu, 2 * h * out.dbu)


def kit_row(
    layout: db.Layout,
    top: db.Cell,
    width: int,
    y_vss: int,
    below: bool,
    start: int = 0,
) -> tuple[int, list[str]]:
    """Instantiate a row of the kit's standard cells (by reference, read into `layout` from the
    kit's GDS beforehand) whose VSS edge lies on y = y_vss, from x = 0 to `width` (DB units).

    below: the kit row lies below y_vss, flipped (MX), else above it as drawn. The kit's cells
    of its row height are taken in turn from index `start` (kit_edge().cells, wrapping round),
    alternately mirrored about y (MY), each followed by the narrowest kit filler; the rest of the
    row is closed with the kit's fillers, widest first. Returns the index to continue from and
    the names placed, in order."""
    from ..technology.kit_edge import fillers, kit_edge

    e = kit_edge()
    fills = fillers()
    logic = [c for c in e.cells if c not in fills]
    dbu = layout.dbu
    w_of = {c: round(e.widths[c] / dbu) for c in e.cells}
    placed: list[str] = []

    def put(name: str, x: int, mirror: bool) -> None:
        c = layout.cell(name)
        if c is None:
            raise ValueError(f"kit cell {name!r} not read into the context layout")
        b = boundary_box(c)
        w = w_of[name]
        if below:  # MX: the cell's VSS edge (its bottom) goes to y_vss, its body below
            t = db.Trans(db.Trans.R180, x + w + b.left, y_vss + b.bottom) if mirror else \
                db.Trans(db.Trans.M0, x - b.left, y_vss + b.bottom)
        else:
            t = db.Trans(db.Trans.M90, x + w + b.left, y_vss - b.bottom) if mirror else \
                db.Trans(x - b.left, y_vss - b.bottom)
        top.insert(db.CellInstArray(c.cell_index(), t))
        placed.append(name)

    x, k, mirror = 0, start, False
    narrow = fills[-1]
    tried = 0
    while tried < len(logic):
        name = logic[k % len(logic)]
        need = w_of[name] + w_of[narrow]
        if x + need > width:
            break
        put(name, x, mirror)
        x += w_of[name]
        put(narrow, x, False)
        x += w_of[narrow]
        mirror = not mirror
        k += 1
        tried += 1
    for f in fills:
        while x + w_of[f] <= width:
            put(f, x, False)
            x += w_of[f]
    if x != width:
        raise ValueError(f"kit row: {width * dbu} um is not a multiple of the kit's site")
    return k, placed
