"""The Metal3 tracks a cell draws: horizontal Metal3 wires by centre line (um), on the GDS.

The template reserves track 1 for VB; every other track in use is a trunk a block router has
to step over on Metal4 (the LEF's Metal3 OBS), so the count beside VB is what a row costs the
block above it."""
from __future__ import annotations

from pathlib import Path

from ..technology.layers import L
from ..technology.template import template


def metal3_tracks(gds: Path, cell: str) -> list[float]:
    """Centre lines (um) of the horizontal Metal3 wires of ``cell``, sorted."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    li = ly.find_layer(*L("Metal3"))
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    if li is None:
        return []
    ys = set()
    for poly in db.Region(top.begin_shapes_rec(li)).merged().each():
        b = poly.bbox()
        if b.width() > b.height():
            ys.add(round((b.top + b.bottom) / 2 * ly.dbu, 3))
    return sorted(ys)


def beside_vb(tracks: list[float]) -> list[float]:
    """The tracks other than the VB track (track 1)."""
    vb = template().track_y(1)
    return [y for y in tracks if abs(y - vb) > 1e-6]
