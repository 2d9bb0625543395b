"""Every library cell: built from its netlist, kit DRC clean in its context (taps, itself
abutted and flipped, kit rows on its VSS edges: udsel.flow.checks.context_gds), kit LVS clean
against its hand-written netlist, and measured mirror symmetry for every declared pair and
matched group (groups of four as two mirrored pairs).

The DRC runs once over every context, stacked 50 um apart in one layout (the kit's deck has a
fixed cost of about 90 s per run, so 27 runs took about 3000 s and one takes about 700 s), and
each item of the result goes to the context it lies in (udsel.flow.checks.drc_cells): a copy
of one cell with a fault among clean ones fails that cell alone; an item the reader cannot
place fails every cell."""
import pytest

from udsel.cells import library
from udsel.cells.spec import load_spec
from udsel.flow.build import GDS_DIR, build_cells
from udsel.flow.build import BUILD
from udsel.flow.checks import attribute, drc_cells, lvs_cell
from udsel.verification.symmetry import check_symmetry

CML = library.CML


@pytest.fixture(scope="module")
def built(built_library):
    return built_library


@pytest.fixture(scope="module")
def drc_all(built):
    return drc_cells(library.ALL, BUILD / "drc" / "all")


@pytest.mark.parametrize("cell", library.ALL)
def test_drc(drc_all, cell):
    assert drc_all[cell] == {}


def test_one_faulty_cell_among_clean_ones(built, tmp_path):
    """udsel_mux2_x1 with a 0.1 um Metal1 square (below M1.a) between udsel_term50 and
    udsel_bias in one DRC run: the fault is mux2_x1's alone."""
    import klayout.db as db

    from udsel.technology.layers import L
    ly = db.Layout()
    ly.read(str(GDS_DIR / "udsel_mux2_x1.gds"))
    top = ly.cell("udsel_mux2_x1")
    top.shapes(ly.layer(*L("Metal1"))).insert(db.Box(40000, 3000, 40100, 3100))
    bad = tmp_path / "udsel_mux2_x1.gds"
    ly.write(str(bad))
    res = drc_cells(["udsel_term50", "udsel_mux2_x1", "udsel_bias"], tmp_path / "drc",
                    cell_gds={"udsel_mux2_x1": bad})
    assert res["udsel_term50"] == {} and res["udsel_bias"] == {}
    assert res["udsel_mux2_x1"].get("M1.a"), res


def test_items_go_to_their_contexts():
    """An item goes to every context it lies in; one without geometry, or outside every
    context, to every cell."""
    import klayout.db as db
    spans = {"a": (0.0, 38.0), "b": (88.0, 126.0), "c": (176.0, 214.0)}
    box = lambda y: db.DBox(10, y, 10.1, y + 0.1)
    got = attribute([("M1.a", [box(5)]), ("M2.b", [box(100), box(200)]), ("Cnt.a", []),
                     ("V1.c", [box(60)])], spans)
    assert got == {"a": {"M1.a": 1, "Cnt.a": 1, "V1.c": 1},
                   "b": {"M2.b": 1, "Cnt.a": 1, "V1.c": 1},
                   "c": {"M2.b": 1, "Cnt.a": 1, "V1.c": 1}}
    assert attribute([], spans) == {"a": {}, "b": {}, "c": {}}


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
