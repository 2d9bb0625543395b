"""Foundation: the template from the kit's rules, and the kit DRC/LVS checks failing on damaged
copies (a spacing cut below its rule; the only contacts of a node removed). DRC and LVS of the
tap, guard and decap cells themselves run with every cell in test_cells.py."""
from pathlib import Path

import klayout.db as db
import pytest

from udsel.flow.build import GDS_DIR, build_cells
from udsel.technology.layers import L
from udsel.technology.rules import load_rules
from udsel.technology.template import template

PHYS = ["udsel_tap", "udsel_guard", "udsel_decap"]


def test_template_from_kit_rules():
    t = template()
    assert t.height == pytest.approx(7.56) and t.site_w == 0.48
    assert t.check() == []
    assert t.m3_w == load_rules()["Mn.a"]


@pytest.mark.parametrize("cell", PHYS)
def test_width_on_site_grid(cell):
    b = build_cells([cell])[cell]
    assert round(b.width / 0.48, 6) == int(round(b.width / 0.48))


def _damaged(tmp_path: Path, cell: str, fn) -> Path:
    build_cells([cell])
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    fn(ly, ly.cell(cell))
    out = tmp_path / f"{cell}.gds"
    ly.write(str(out))
    return out


def test_drc_catches_spacing_cut(tmp_path):
    """A Metal1 shape M1.b - 0.05 um from the VCC rail: the kit DRC must report M1.b."""
    from udsel.verification.drc import run_drc

    r = load_rules()
    t = template()

    def cut(ly, c):
        y1 = t.vcc_rail[0] - (r["M1.b"] - 0.05)
        c.shapes(ly.layer(*L("Metal1"))).insert(db.DBox(1.5, y1 - 0.5, 2.5, y1).to_itype(ly.dbu))

    gds = _damaged(tmp_path, "udsel_tap", cut)
    res = run_drc(gds, "udsel_tap", tmp_path / "drc")
    assert res.errors.get("M1.b", 0) >= 1, res.errors


def test_lvs_catches_removed_contacts(tmp_path):
    """The ntap tie's contacts are its node's only contacts: without them LVS must mismatch."""
    from udsel.verification.lvs import run_lvs

    def strip(ly, c):
        nw = db.Region(c.begin_shapes_rec(ly.layer(*L("NWell"))))
        cont = ly.layer(*L("Cont"))
        for s in list(c.shapes(cont).each()):
            if not nw.interacting(db.Region(s.bbox())).is_empty():
                c.shapes(cont).erase(s)

    gds = _damaged(tmp_path, "udsel_tap", strip)
    res = run_lvs(gds, "udsel_tap", Path("netlists/udsel_tap.cdl").resolve(), tmp_path / "lvs")
    assert not res.match
