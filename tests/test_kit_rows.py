"""Udsel rows on the kit's sg13g2_stdcell rows, sharing VSS.

The kit cells' VSS edge is measured on the kit's GDS (udsel.technology.kit_edge); the template
keeps every npn13G2 that far above the row edge that the kit's P+ tap strip keeps Act.b from the
ring Activ and the kit's N+ Activ keeps npnG2.d.N_Activ from TRANS. The DRC context of every cell
(udsel.flow.checks.context_gds, run by `udsel drc` and tests/test_cells.py) holds a row of kit
cells, placed by reference, on the VSS edge in both orientations. Here: the measured figures,
the template derived from them and the context's content. The context with the kit rows moved
0.02 um towards the Udsel rows is a planted context of tests/test_cells.py's DRC run (Act.b).
"""
from collections import Counter

import klayout.db as db
import pytest

from udsel.flow.build import GDS_DIR
from udsel.flow.checks import context_gds
from udsel.placement import Item, place
from udsel.placement.place import PlacementError
from udsel.technology.kit_edge import fillers, kit_edge
from udsel.technology.layers import L
from udsel.technology.rules import load_rules
from udsel.technology.template import Template, template, up

CELL = "udsel_mux2_x1"


def test_kit_edge_measured_on_every_kit_cell():
    e = kit_edge()
    assert len(e.cells) == 84 and e.row_h == pytest.approx(3.78) and e.site_w == pytest.approx(0.48)
    # the figures as measured on the kit's GDS (docs/template.md, edge table)
    assert (e.p_reach, e.psd_reach, e.m1_reach, e.n_keep) == (0.15, 0.18, 0.22, 0.18)
    # the N+ Activ keep is set by the sequential cells and the fillers, not by the simple gates
    assert "sg13g2_dfrbp_1" in e.where["n_keep"] and "sg13g2_fill_1" in e.where["n_keep"]
    assert "sg13g2_inv_1" not in e.where["n_keep"]
    assert fillers() == ["sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1"]


def test_template_derived_from_rules_and_kit_edge():
    r, e, t = load_rules(), kit_edge(), template()
    assert r["npnG2.d.N_Activ"] == 1.21  # read from the kit's sg13g2_maximal.drc
    keep = up(max(e.p_reach + r["Act.b"] - t.psd_ext,
                  r["npnG2.d.N_Activ"] - t.trans_in - e.n_keep))
    assert t.edge_keep == keep == pytest.approx(0.16)
    # ring Activ Act.b from the kit's P+ strip, TRANS npnG2.d.N_Activ from its N+ Activ
    assert t.ring_bot[0] + e.p_reach >= r["Act.b"] - 1e-9
    assert t.npn_y + t.trans_in + e.n_keep >= r["npnG2.d.N_Activ"] - 1e-9
    assert (t.ring_bot, t.ring_top, t.vss_rail, t.strap, t.vcc_rail) == (
        (0.36, 0.86), (6.57, 7.07), (0.0, 0.86), (6.69, 6.95), (7.17, 7.56))
    assert t.vcc_rail[0] - t.strap[1] >= r["M1.e"] - 1e-9
    assert t.check() == []


def test_template_that_does_not_fit_is_refused_naming_the_rules():
    """A kit edge reaching 1 um further: the npn13G2 no longer fits the row; the check names the
    rules and the placer refuses the template."""
    t = Template(load_rules(), kit_edge().shifted(1.0))
    bad = t.check()
    assert bad and any("Act.b" in b and "npnG2.d.N_Activ" in b and "pSD.b" in b for b in bad), bad
    with pytest.raises(PlacementError, match="template.*Act.b"):
        place([Item("Q1", 6.7, 7.11, True)], t, cell="udsel_t")


@pytest.fixture(scope="module")
def context(built_library, tmp_path_factory):
    d = tmp_path_factory.mktemp("kitrows")
    return context_gds(CELL, d / "context.gds"), d


def test_context_places_every_kit_cell_by_reference(context):
    (gds, top_name), _ = context
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    e = kit_edge()
    h = round(7.56 / ly.dbu)
    kit_h = round(e.row_h / ly.dbu)
    rows, seen = Counter(), Counter()
    for inst in top.each_inst():
        name = ly.cell(inst.cell_index).name
        if not name.startswith("sg13g2_"):
            continue
        box = inst.bbox_per_layer(ly.find_layer(*L("prBoundary.boundary")))
        # every kit cell lies on one of the two kit rows, its VSS edge on a Udsel VSS edge
        rows[(box.bottom, box.top)] += 1
        seen[(name, str(inst.trans).split()[0])] += 1
    assert set(rows) == {(-kit_h, 0), (4 * h, 4 * h + kit_h)}, rows
    names = {n for n, _ in seen}
    assert set(e.cells) - set(fillers()) <= names  # every kit cell of the row height, in turn
    # flipped below (M0 / R180), as drawn above (R0 / M90), alternately mirrored about y
    assert {o for _, o in seen} == {"m0", "r180", "r0", "m90"}
    # by reference: the Udsel cell itself holds no kit cell
    cell = db.Layout()
    cell.read(str(GDS_DIR / f"{CELL}.gds"))
    assert not any(c.name.startswith("sg13g2_") for c in cell.each_cell())


def test_npn_figures_the_template_assumes_are_checked_on_the_device(monkeypatch):
    """The edge keep adds the npn13G2's own figures (TRANS 0.90 um inside its pSD, ring 0.20 um
    inside, 0.5 um wide, 7.11 um tall); the device generator measures them on every device, and
    a template that assumed another TRANS offset is refused by name."""
    from udsel.devices.base import DeviceError
    from udsel.devices.npn import npn13G2
    from udsel.technology import template as tmod

    npn13G2(1)
    monkeypatch.setattr(tmod, "NPN_TRANS_IN", 0.95)
    with pytest.raises(DeviceError, match="NPN_TRANS_IN is 0.900"):
        npn13G2(1)
