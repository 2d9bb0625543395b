"""Damaged copies of udsel_mux2_x1's layout that several test files plant (each builder checks
that its damage is real and writes the copy). The kit DRC verdicts of the layout faults come
from the one DRC run of tests/test_cells.py; their symmetry and LVS verdicts from
tests/test_faults.py."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from conftest import layout_nets
from udsel.cells.spec import load_spec
from udsel.flow.build import GDS_DIR
from udsel.technology.layers import L
from udsel.technology.rules import load_rules

MUX = "udsel_mux2_x1"


def load(cell: str = MUX) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    return ly, ly.cell(cell)


def shapes(l2n, lay, circ, net: str, layer: str) -> db.Region:
    return l2n.shapes_of_net(circ.net_by_name(net), lay[layer], True)


def beside(stub: db.Polygon, others: db.Region, near_nm: int) -> int | None:
    """Signed x distance (nm) from a Metal2 shape to the nearest Metal2 of another net beside it
    (overlapping it in y) within near_nm: + to the right, - to the left; None if there is none."""
    b = stub.bbox()
    near = others.interacting(db.Region(b.enlarged(near_nm, 0)))
    cand = [p.bbox().left - b.right for p in near.each() if p.bbox().left >= b.right]
    cand += [-(b.left - p.bbox().right) for p in near.each() if p.bbox().right <= b.left]
    cand = [c for c in cand if abs(c) <= near_nm]
    return min(cand, key=abs) if cand else None


def metal1_square(out: Path) -> Path:
    """A 0.1 um Metal1 square (below M1.a, 0.16 um) inside the cell, away from its edges."""
    ly, top = load()
    top.shapes(ly.layer(*L("Metal1"))).insert(db.Box(40000, 3000, 40100, 3100))
    ly.write(str(out))
    return out


def metal2_spacing(out: Path) -> tuple[Path, str, int, int]:
    """The Metal2 stub of a signal net (the first of D0_P, D0_N, D1_P ... whose stub has a
    Metal2 of another net beside it within 1 um; its Via1 and Via2 move with it, so nothing
    else changes) moved in x towards that neighbour until they are M2.b - 0.05 um apart.
    Returns the copy, the net and its gap before and after (nm)."""
    rule = round(load_rules()["Mn.b"] * 1000)              # M2.b = Mn.b, in nm
    target = rule - 50
    near_nm = 1000
    ly, top = load()
    l2n, lay, circ = layout_nets(ly, top)

    def others_of(net: str) -> db.Region:
        o = db.Region()
        for n in circ.each_net():
            if n.expanded_name() != net:
                o += l2n.shapes_of_net(n, lay["Metal2"], True)
        return o

    pick = None
    for net in ("D0_P", "D0_N", "D1_P", "D1_N", "S_P", "S_N", "Z_P", "Z_N"):
        stubs = list(shapes(l2n, lay, circ, net, "Metal2").each())
        if len(stubs) != 1:
            continue
        others = others_of(net)
        d = beside(stubs[0], others, near_nm)
        if d is not None and abs(d) >= rule:
            pick = (net, stubs[0], d, others)
            break
    assert pick, "no signal stub of udsel_mux2_x1 has another net's Metal2 beside it"
    net, stub, d, others = pick

    def gap() -> int:
        s = shapes(l2n, lay, circ, net, "Metal2")
        return min(ep.distance() for ep in s.separation_check(others, near_nm).each())

    before = gap()
    assert before >= rule
    dx = d - target if d > 0 else d + target
    moved = 0
    for name in ("Metal2", "Via1", "Via2"):
        li = ly.layer(*L(name))
        for s in list(top.shapes(li).each()):
            hit = s.bbox() == stub.bbox() if name == "Metal2" else s.bbox().inside(stub.bbox())
            if hit:
                s.transform(db.Trans(dx, 0))
                moved += 1
    assert moved == 3, moved                               # the stub and its two vias
    # the damage is real: the net is still one net from its device to its pin, now target away
    l2n, lay, circ = layout_nets(ly, top)
    assert shapes(l2n, lay, circ, net, "Metal2").count() == 1
    assert gap() == target < rule, (net, before, gap())
    ly.write(str(out))
    return out, net, before, target


def pair_moved(out: Path) -> tuple[Path, str, tuple[str, str]]:
    """The pair half nearest the cell's right edge moved 5 nm (one grid step) outwards,
    towards the cell's own side ring (a half moved the other way, or an inner half, cuts or
    overlaps a neighbour's pSD or its routing vias: measured, the DRC then reports pSD.b/pSD.l
    or V1.c1). Returns the copy, the moved half and its pair."""
    spec = load_spec(MUX)
    ly, top = load()
    x_of = {i.cell.name.removeprefix(f"{MUX}_"): i.bbox().right for i in top.each_inst()}
    a, b = max(spec.pairs, key=lambda p: max(x_of[p[0]], x_of[p[1]]))
    half = a if x_of[a] > x_of[b] else b
    q = ly.cell(f"{MUX}_{half}").cell_index()
    [inst] = [i for i in top.each_inst() if i.cell_index == q]
    before = inst.trans
    inst.transform(db.Trans(5, 0))
    assert inst.trans != before and inst.trans.disp.x == before.disp.x + 5
    ly.write(str(out))
    return out, half, (a, b)
