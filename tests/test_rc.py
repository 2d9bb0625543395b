"""RC extraction (klayout-pex 2.5D --mode RC, udsel.extraction.kpex_rc) of an npn13G2 cell
(udsel_mux2_x1) and a resistor cell (udsel_term50).

* the devices of the RC extraction equal the hand-written netlist's (fingers merged), every
  npn13G2 emitter sits on a node of its net's resistor network, and kpex's own LVS verdict is
  read and its differences sorted as for the CC extraction (tests/test_extraction.py);
* every differential net X_P / X_N has resistors, one connected network, and the two sides'
  resistances (from the pin to each device terminal) agree within balance.TARGET_REL;
* the RC netlist simulates in ngspice with the kit's models on the Liberty benches, and the
  figures of docs/wires.md for udsel_mux2_x1 (typ) and the resistor tables reproduce;
* damaged copies: the wire of udsel_term50's Z_P with the most squares (Metal2 or Metal3)
  narrowed to an eighth of its width raises that side's resistance and fails the P/N comparison; the one Via1 joining a Metal2
  of udsel_mux2_x1's Z_P to the Metal1 below removed cuts a device off the net, which the
  device comparison and the resistor network both report.
* the DC point of every tail-biased cell (its Liberty bench held before the first edge) on
  kpex's resistor network (mode R: the RC netlist's DC point, compared on udsel_mux2_x1)
  against CC at typ: tail current and swing within 5 %, and each termination's wire from
  line pin to resistor within 2 % of it (specification §7.2; listed misses); the judges on
  points drawn here, one cell just past a bound among cells inside it, each side and term.
Nothing here skips: a missing kpex, ngspice or kit file is an error.
"""
from __future__ import annotations

import math
import re

import klayout.db as db
import pytest

from conftest import layout_nets, listed_miss
from udsel.characterisation.balance import TARGET_REL, pairs_of
from udsel.extraction import rc
from udsel.extraction.pex import compare_to_cdl, extract, kpex_lvs_differences, net_names, parse_pex
from udsel.flow.build import GDS_DIR
from udsel.technology.layers import L

CELLS = ("udsel_mux2_x1", "udsel_term50")


def _rc(cell: str, **kw):
    res = extract(cell, mode="RC", **kw)
    ext = parse_pex(res.spice)
    return res, ext, rc.wires(cell, ext, net_names(cell, ext))


@pytest.mark.parametrize("cell", CELLS)
def test_rc_extraction_keeps_devices(built_library, cell):
    res, ext, w = _rc(cell)
    cmp = compare_to_cdl(cell, ext)
    print(f"{cell}: kpex RC {res.seconds:.1f} s (cached {res.cached}), {len(ext.res)} resistors, "
          f"kpex-LVS match {res.lvs_match}, devices {cmp.ext_counts}")
    assert cmp.ok, (cmp.only_cdl, cmp.only_ext)
    assert ext.res and all(r.value > 0 for r in ext.res)
    nodes = {n for r in ext.res for n in (r.a, r.b)}
    for d in ext.devices:
        if d.kind == "npn":
            assert d.nodes[2] in nodes, f"{d.name}: emitter {d.nodes[2]} off the resistor network"
            assert d.nodes[2].endswith("Metal1"), d.nodes     # on the Metal1 over EmWind
    # kpex's own LVS step: read, and every difference from the MOS fingers it keeps apart
    diff = kpex_lvs_differences(res)
    assert res.lvs_match is not None
    assert diff.fingers_only, diff.other
    if cell == "udsel_mux2_x1":
        assert cmp.ext_counts["npn"] == 7


@pytest.mark.parametrize("cell", CELLS)
def test_differential_nets_have_balanced_resistance(built_library, cell):
    _, _, w = _rc(cell)
    for base in pairs_of(cell):
        p, n = w[f"{base}_P"], w[f"{base}_N"]
        print(f"{cell} {base}: P {rc.side_values(p)} N {rc.side_values(n)}")
        assert p.resistors > 0 and n.resistors > 0
        assert p.pieces == 1 and n.pieces == 1
        assert rc.pn_mismatch(p, n) <= TARGET_REL, (base, rc.side_values(p), rc.side_values(n))


def _nets(ly: db.Layout, top: db.Cell):
    """The shapes of a labelled net on one layer (conftest.layout_nets)."""
    l2n, lay, circ = layout_nets(ly, top)
    return lambda net, layer: l2n.shapes_of_net(circ.net_by_name(net), lay[layer], True)


def test_narrowed_wire_raises_resistance(built_library, tmp_path):
    """The wire of Z_P with the most squares (Metal2 or Metal3; on the kit-edge layout the
    Metal3 trunk between the two resistor heads) narrowed to an eighth of its width. Most of a
    side's 19.8 ohm lies in the resistor heads' contacts, so a quarter of the width (1.0 ohm
    more, 4.8 %) stayed inside the 5 % target on this layout (measured 2026-12-17)."""
    cell = "udsel_term50"
    _, _, good = _rc(cell)
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    top = ly.cell(cell)
    shapes = _nets(ly, top)
    wires = [(metal, p) for metal in ("Metal2", "Metal3") for p in shapes("Z_P", metal).each()]
    assert wires
    squares = lambda b: max(b.width(), b.height()) / min(b.width(), b.height())
    metal, wire = max(wires, key=lambda mp: squares(mp[1].bbox()))
    count = shapes("Z_P", metal).count()
    box = wire.bbox()
    vertical = box.height() > box.width()
    width = box.width() if vertical else box.height()
    narrow = width // 8
    new = (db.Box(box.center().x - narrow // 2, box.bottom, box.center().x - narrow // 2 + narrow,
                  box.top) if vertical else
           db.Box(box.left, box.center().y - narrow // 2, box.right,
                  box.center().y - narrow // 2 + narrow))
    layer = ly.layer(*L(metal))
    hits = [s for s in top.shapes(layer).each() if s.polygon == wire]
    assert len(hits) == 1, f"the {metal} wire is not one shape of the top cell"
    top.shapes(layer).erase(hits[0])
    top.shapes(layer).insert(new)
    # the damage is real: still one net (the vias overlap the narrowed wire), narrower
    assert shapes("Z_P", metal).count() == count
    gds = tmp_path / f"{cell}.gds"
    ly.write(str(gds))
    _, ext, bad = _rc(cell, gds=gds, out_dir=tmp_path / "pex_rc")
    assert compare_to_cdl(cell, ext).ok           # the devices are unchanged
    before, after = rc.side_values(good["Z_P"]), rc.side_values(bad["Z_P"])
    print(f"Z_P {metal} {width} nm -> {narrow} nm: {before} -> {after}; "
          f"Z_N {rc.side_values(bad['Z_N'])}")
    assert max(after) > max(before) and sum(after) > sum(before)
    assert rc.side_values(bad["Z_N"]) == pytest.approx(rc.side_values(good["Z_N"]), rel=1e-6)
    assert rc.pn_mismatch(bad["Z_P"], bad["Z_N"]) > TARGET_REL


def test_removed_via_breaks_the_net(built_library, tmp_path):
    cell = "udsel_mux2_x1"
    _, _, good = _rc(cell)
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    top = ly.cell(cell)
    shapes = _nets(ly, top)
    m1_before = shapes("Z_P", "Metal1").count()
    layer = ly.layer(*L("Via1"))
    victim = None
    for via in shapes("Z_P", "Via1").each():       # the first Via1 whose removal cuts Z_P
        hits = [s for s in top.shapes(layer).each() if s.polygon == via]
        assert len(hits) == 1
        top.shapes(layer).erase(hits[0])
        shapes = _nets(ly, top)
        if shapes("Z_P", "Metal1").count() < m1_before:
            victim = via
            break
        top.shapes(layer).insert(via)
        shapes = _nets(ly, top)
    assert victim is not None, "no single Via1 of Z_P joins Metal1 to it alone"
    gds = tmp_path / f"{cell}.gds"
    ly.write(str(gds))
    res, ext, bad = _rc(cell, gds=gds, out_dir=tmp_path / "pex_rc")
    cmp = compare_to_cdl(cell, ext)
    print(f"Via1 at {victim.bbox()} removed: kpex-LVS match {res.lvs_match}, compare ok {cmp.ok}; "
          f"Z_P ports {len(good['Z_P'].ports)} -> {len(bad['Z_P'].ports)}")
    assert not cmp.ok
    assert len(bad["Z_P"].ports) < len(good["Z_P"].ports)
    assert rc.pn_mismatch(bad["Z_P"], bad["Z_N"]) == math.inf
    assert not res.lvs_match


# --------------------------------------------------------------------------
# docs/wires.md reproduces

def _doc():
    from udsel.characterisation.wires import DOC
    return DOC.read_text()


def _doc_pairs(text: str) -> dict[tuple[str, str], tuple[float, float]]:
    """(cell, pair base) -> (R of _P, R of _N) from the per-cell table of docs/wires.md."""
    out, cell = {}, None
    for line in text.splitlines():
        cols = [c.strip() for c in line.split("|")[1:-1]]
        if len(cols) == 11 and cols[4].endswith("_P/_N"):
            cell = cols[0] or cell
            out[cell, cols[4][:-5]] = (float(cols[5]), float(cols[6]))
    return out


def test_wires_doc_resistances_reproduce(built_library):
    from udsel.characterisation.wires import cell_row
    doc = _doc_pairs(_doc())
    for cell in CELLS:
        for p in cell_row(cell).pairs:
            assert (cell, p.base) in doc, f"{cell} {p.base}: no row in docs/wires.md"
            assert doc[cell, p.base] == pytest.approx((p.r_p, p.r_n), abs=0.006)


def test_rc_netlist_simulates_and_matches_doc(built_library, tools_ngspice):
    """The RC-extracted udsel_mux2_x1 (and the RC-extracted udsel_bias of its bench) runs the
    Liberty bench at typ; the delays equal docs/wires.md's, and the wires add delay: rise and
    fall together (on the kit-edge layout the rise grows 5.8 -> 9.2 ps and the fall stays at
    5.8 ps, 1 % shorter: the wires also lower the tail current and raise the swing)."""
    from udsel.characterisation.wires import point, subckts
    cell = "udsel_mux2_x1"
    pts = {m: point(cell, "typ", m, subckts(cell, m)) for m in ("CC", "RC")}
    assert "extracted by kpex 2.5D (RC)" in subckts(cell, "RC")["dut.sp"]
    assert "extracted by kpex 2.5D (RC)" in subckts(cell, "RC")["helpers.sp"]
    print({m: (p.rise, p.fall, p.swing, p.seconds) for m, p in pts.items()})
    assert pts["RC"].rise + pts["RC"].fall > pts["CC"].rise + pts["CC"].fall
    m = re.search(rf"\| {cell} \| typ \| \S+ \| [^|]+\| ([\d.]+) / ([\d.]+) \([^)]*\) \| "
                  rf"([\d.]+) / ([\d.]+) ", _doc())
    assert m, "no typ bench row of udsel_mux2_x1 in docs/wires.md"
    cc_r, rc_r, cc_f, rc_f = (float(x) for x in m.groups())
    assert pts["CC"].rise * 1e3 == pytest.approx(cc_r, abs=0.06)
    assert pts["RC"].rise * 1e3 == pytest.approx(rc_r, abs=0.06)
    assert pts["CC"].fall * 1e3 == pytest.approx(cc_f, abs=0.06)
    assert pts["RC"].fall * 1e3 == pytest.approx(rc_f, abs=0.06)


def test_characterise_refuses_rc(monkeypatch):
    """The Liberty files and datasheets say CC: `udsel characterise` with UDSEL_EXTRACTION=RC
    stops with an error naming the variable, before it writes anything."""
    from udsel.flow import characterise
    monkeypatch.setenv("UDSEL_EXTRACTION", "RC")
    with pytest.raises(characterise.CharacteriseError, match="UDSEL_EXTRACTION=RC"):
        characterise.run(["udsel_mux2_x1"], jobs=1)


# --------------------------------------------------------------------------
# the DC point on wire resistance (specification §7.2)

def test_dc_point_on_r_equals_rc(built_library, tools_ngspice):
    """No capacitor carries DC: the resistor network alone (kpex --mode R) gives the RC
    netlist's DC swing and supply current."""
    from udsel.characterisation.wires import dc_point
    r, rc_ = dc_point("udsel_mux2_x1", "typ", "R"), dc_point("udsel_mux2_x1", "typ", "RC")
    print(r, rc_)
    assert r.current == pytest.approx(rc_.current, rel=1e-5)
    assert r.swing == pytest.approx(rc_.swing, rel=1e-5)


def _pt(cell, current, swing, mode="R"):
    from udsel.characterisation.wires import DcPoint
    return DcPoint(cell, "typ", mode, swing, current)


@pytest.mark.parametrize("order", [0, 1])
def test_tail_judge_one_cell_past_among_inside(order):
    """Three cells: one 4.9 % off (inside), one exactly on CC, one just past 5 % in one term;
    for each side and term in turn, and with the cells in either order."""
    from udsel.characterisation.wires import tail_misses
    cc = [_pt("a", 2e-3, 0.36, "CC"), _pt("b", 2e-3, 0.36, "CC"), _pt("c", 2e-3, 0.36, "CC")]
    for term, sign in (("current", 1), ("current", -1), ("swing", 1), ("swing", -1)):
        past = 1 + sign * 0.0501
        c = _pt("c", 2e-3 * (past if term == "current" else 1),
                0.36 * (past if term == "swing" else 1))
        rc_ = [_pt("a", 2e-3 * 1.049, 0.36 * 0.951), _pt("b", 2e-3, 0.36), c]
        if order:
            rc_ = rc_[::-1]
        got = tail_misses(cc, rc_)
        assert len(got) == 1 and got[0].startswith(f"c {term} {'+' if sign > 0 else '-'}5.0"), got
    assert tail_misses(cc, [_pt("a", 2e-3 * 1.0499, 0.36 * 0.9501)]) == []


def test_termination_judge():
    from udsel.characterisation.wires import TermRow, termination_misses
    rows = [TermRow("t", "Z_P", "R1", 100.0, 2.0), TermRow("t", "Z_N", "R2", 100.0, 2.01),
            TermRow("t", "Z_N", "R3", 100.0, 1.99)]
    assert termination_misses(rows) == ["t Z_N-R2 2.0 ohm (2.0 %)"]
    assert termination_misses(rows[::-1]) == ["t Z_N-R2 2.0 ohm (2.0 %)"]


def test_tail_current_on_wire_resistance(built_library, tools_ngspice):
    from udsel.characterisation.wires import dc_point, tail_cells, tail_misses
    cells = tail_cells()
    assert len(cells) >= 15, cells
    cc = [dc_point(c, "typ", "CC") for c in cells]
    r = [dc_point(c, "typ", "R") for c in cells]
    for a, b in zip(cc, r):
        print(f"{a.cell}: current {a.current * 1e3:.3f} -> {b.current * 1e3:.3f} mA, "
              f"swing {a.swing * 1e3:.1f} -> {b.swing * 1e3:.1f} mV")
    missed = tail_misses(cc, r)
    listed_miss("tail current with wire resistance", not missed, "; ".join(missed) or "met")


def test_termination_wire_resistance(built_library):
    from udsel.characterisation.wires import termination_misses, termination_rows
    rows = termination_rows("R")
    assert {r.cell for r in rows} == {"udsel_term50", "udsel_term100"}
    assert len(rows) == 8
    missed = termination_misses(rows)
    listed_miss("termination wire resistance", not missed, "; ".join(missed) or "met")
