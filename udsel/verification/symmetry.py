"""Measured symmetry: read the GDS, not the solver, and check every declared pair and matched
group mirrors about the cell's vertical axis with identical geometry, to the database unit.

Each device of a cell is a sub-cell named <cell>_<device> (the netlist's instance name), so the
check finds the two halves of a pair by name, flattens their shapes into cell coordinates, mirrors
one about x = W/2 and XORs it with the other on every layer. An empty XOR is the only pass.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db


@dataclass
class SymmetryResult:
    cell: str
    checked: list[tuple[str, str]] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.failures and bool(self.checked)


def _device_regions(ly: db.Layout, top: db.Cell, inst_cell: str) -> dict[int, db.Region]:
    out: dict[int, db.Region] = {}
    target = ly.cell(inst_cell)
    if target is None:
        return out
    for inst in top.each_inst():
        if inst.cell_index != target.cell_index():
            continue
        for li in ly.layer_indexes():
            r = db.Region(target.begin_shapes_rec(li)).transformed(inst.cplx_trans)
            if not r.is_empty():
                out.setdefault(li, db.Region()).insert(r)
    return out


def check_symmetry(gds: str, cell: str, groups: list[tuple[str, str]], axis: str = "cell") -> SymmetryResult:
    """axis 'cell': mirror about the cell's vertical centre line; 'local': about the centre of the
    pair's own two device cells (their instances' bounding box)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    res = SymmetryResult(cell)
    if top is None:
        res.failures.append(f"{cell}: no such cell in {gds}")
        return res
    bl = ly.layer(189, 4)
    bnd = db.Region(top.begin_shapes_rec(bl)).bbox()
    two_axis = bnd.left + bnd.right  # mirror: x -> two_axis - x
    mirror = db.ICplxTrans(1.0, 180.0, True, two_axis, 0)  # M90 then shift: x -> -x + 2a
    for a, b in groups:
        ra = _device_regions(ly, top, f"{cell}_{a}")
        rb = _device_regions(ly, top, f"{cell}_{b}")
        if not ra or not rb:
            res.failures.append(f"{cell}: pair {a}/{b}: device sub-cell not found in the GDS")
            continue
        res.checked.append((a, b))
        if axis == "local":
            bb = db.Box()
            for r in list(ra.values()) + list(rb.values()):
                bb += r.bbox()
            mirror = db.ICplxTrans(1.0, 180.0, True, bb.left + bb.right, 0)
        for li in sorted(set(ra) | set(rb)):
            ma = ra.get(li, db.Region()).transformed(mirror)
            x = ma ^ rb.get(li, db.Region())
            if not x.is_empty():
                info = ly.get_info(li)
                bb = x.bbox()
                res.failures.append(
                    f"{cell}: pair {a}/{b} not mirror images on layer {info.layer}/{info.datatype}: "
                    f"{x.count()} differing shapes around ({bb.center().x / 1000:.3f}, "
                    f"{bb.center().y / 1000:.3f}) um")
    return res
