"""Every library cell: built from its netlist, kit DRC clean between taps and in an abutment
array, kit LVS clean against its hand-written netlist, and measured mirror symmetry for every
declared pair and matched group (groups of four as two mirrored pairs)."""
import pytest

from udsel.cells import library
from udsel.cells.spec import load_spec
from udsel.flow.build import GDS_DIR, build_cells
from udsel.flow.checks import drc_cell, lvs_cell
from udsel.verification.symmetry import check_symmetry

CML = library.CML


@pytest.fixture(scope="module")
def built(built_library):
    return built_library


@pytest.mark.parametrize("cell", library.ALL)
def test_drc(built, cell):
    assert drc_cell(cell)


@pytest.mark.parametrize("cell", library.ALL)
def test_lvs(built, cell):
    assert lvs_cell(cell)


def _groups(cell):
    """Declared pairs and matched groups, two by two (R1/R2, R3/R4 of a four-load group)."""
    return load_spec(cell).mirrored()


# cells that declare a pair or a matched pair (the others have nothing to mirror)
SYMMETRIC = [c for c in CML if _groups(c)]


def test_most_cells_declare_symmetry():
    assert len(SYMMETRIC) >= len(CML) - 4, SYMMETRIC


@pytest.mark.parametrize("cell", SYMMETRIC)
def test_symmetry(built, cell):
    groups = _groups(cell)
    res = check_symmetry(str(GDS_DIR / f"{cell}.gds"), cell, groups, axis=load_spec(cell).axis)
    assert res.ok, res.failures


@pytest.mark.parametrize("cell", library.ALL)
def test_width_on_site_grid(built, cell):
    w = built[cell].width
    assert abs(w / 0.48 - round(w / 0.48)) < 1e-6


def test_four_load_groups_are_measured():
    """The groups of four (term50, term100, mux2_x4 loads) are in the symmetry check, and a
    copy of mux2_x4 with one load moved by one grid step fails it."""
    for cell in ("udsel_term50", "udsel_term100", "udsel_mux2_x4"):
        assert ("R3", "R4") in _groups(cell), cell


def test_moved_matched_load_fails_symmetry(built, tmp_path):
    import klayout.db as db
    cell = "udsel_mux2_x4"
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    top, target = ly.cell(cell), ly.cell(f"{cell}_R3")
    moved = 0
    for inst in top.each_inst():
        if inst.cell_index == target.cell_index():
            inst.transform(db.Trans(5, 0))
            moved += 1
    assert moved == 1
    gds = tmp_path / f"{cell}.gds"
    ly.write(str(gds))
    res = check_symmetry(str(gds), cell, _groups(cell))
    assert not res.ok and all("R3/R4" in f for f in res.failures), res.failures


FILLERS = [c for c in library.PHYSICAL if load_spec(c).devices == {}]


def test_fillers_are_deviceless():
    assert len(FILLERS) == 4, FILLERS


def test_filler_short_fails_lvs(built, tmp_path):
    """A filler has no device, so its LVS runs abutted to the tap cell (udsel.flow.checks):
    a Metal1 bar drawn across it from the VSS to the VCC rail is caught there."""
    import klayout.db as db

    from udsel.flow.checks import beside_tap
    from udsel.technology.layers import L
    from udsel.verification.lvs import run_lvs

    cell = FILLERS[0]
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    c = ly.cell(cell)
    c.shapes(ly.layer(*L("Metal1"))).insert(db.DBox(0.1, 0.5, 0.38, 7.3).to_itype(ly.dbu))
    bad = tmp_path / f"{cell}.gds"
    ly.write(str(bad))
    gds, cdl, top = beside_tap(cell, tmp_path / "ok")
    assert run_lvs(gds, top, cdl, tmp_path / "lvs_ok", timeout=600).match
    gds, cdl, top = beside_tap(cell, tmp_path / "bad", cell_gds=bad)
    assert not run_lvs(gds, top, cdl, tmp_path / "lvs_bad", timeout=600).match
