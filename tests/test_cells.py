"""Every library cell: built from its netlist, kit DRC clean in its context (taps, itself
abutted and flipped, kit rows on its VSS edges: udsel.flow.checks.context_gds), kit LVS clean
against its hand-written netlist, and measured mirror symmetry for every declared pair and
matched group (groups of four as two mirrored pairs).

The DRC runs once over every context, stacked 50 um apart in one layout (most of a run of the
kit's deck is a fixed cost: the 27 cells' runs took about 3000 s of one worker in `make test`,
one run over all 27 contexts 692 s on one core, 2026-12-17), and
each item of the result goes to the context it lies in (udsel.flow.checks.drc_cells). The
same run holds planted contexts (damaged copies of udsel_mux2_x1, tests/damage.py): each fails
alone among the clean ones; an item the reader cannot place fails every cell."""
import pytest

from udsel.cells import library
from udsel.cells.spec import load_spec
from udsel.flow.build import BUILD, GDS_DIR, build_cells
from udsel.flow.checks import attribute, drc_cells, lvs_cell
from udsel.flow.em import em_cell, quiet_reason
from conftest import listed_miss
from udsel.verification.symmetry import check_symmetry

CML = library.CML


@pytest.fixture(scope="module")
def built(built_library):
    return built_library


@pytest.fixture(scope="module")
def drc_all(built, tmp_path_factory):
    """One kit DRC run over every cell's context and four planted contexts of udsel_mux2_x1
    (tests/damage.py): a 0.1 um Metal1 square (M1.a), a Metal2 stub 0.16 um from another
    net's (M2.b), the kit rows 0.02 um closer to the Udsel rows (the kit's P+ tap strip within
    Act.b of the ring Activ), and a pair half moved 5 nm (DRC clean: only the symmetry check
    sees it, tests/test_faults.py)."""
    import damage
    d = tmp_path_factory.mktemp("planted")
    m2b, net, before, after = damage.metal2_spacing(d / "m2b.gds")
    print(f"Metal2 stub of {net}: {before} -> {after} nm from another net")
    variants = {"metal1_square": (damage.MUX, damage.metal1_square(d / "m1a.gds"), 0.0),
                "metal2_spacing": (damage.MUX, m2b, 0.0),
                "kit_rows_shifted": (damage.MUX, None, 0.02),
                "pair_moved": (damage.MUX, damage.pair_moved(d / "pair.gds")[0], 0.0)}
    return drc_cells(library.ALL, BUILD / "drc" / "all", variants=variants)


@pytest.mark.parametrize("cell", library.ALL)
def test_drc(drc_all, cell):
    assert drc_all[cell] == {}


@pytest.mark.parametrize("label, rule", [("metal1_square", "M1.a"), ("metal2_spacing", "M2.b"),
                                         ("kit_rows_shifted", "Act.b"), ("pair_moved", None)])
def test_planted_layout_faults(drc_all, label, rule):
    """Each planted context has its fault and only the built cells' contexts beside it are
    clean (test_drc): a fault in one context of the run fails that context alone."""
    got = drc_all[label]
    print(label, got)
    if rule is None:
        assert got == {}, got
    else:
        assert got.get(rule, 0) >= 1, got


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


EM = [c for c in library.ALL if not quiet_reason(c)]


def test_cells_without_current_are_physical():
    """Only the physical cells (taps, guard, fillers, decap: no DC path by design) go
    unchecked for electromigration."""
    from udsel.cells import record
    quiet = {c: quiet_reason(c) for c in library.ALL if quiet_reason(c)}
    print(quiet)
    assert quiet and all(record.load(c).kind == "physical" for c in quiet), quiet
    assert len(EM) + len(quiet) == len(library.ALL)


@pytest.mark.parametrize("cell", EM)
def test_electromigration(built, cell):
    """`udsel em` on the built cell (after its LVS above, whose database names the nets):
    every wire cross-section and cut within the process specification's limits
    (specification §7.1); a cell over them is a listed miss with its nets and ratios."""
    rep = em_cell(cell)
    assert rep.nets and rep.states >= 1
    worst: dict[str, float] = {}
    for f in rep.failing:
        worst[f.net] = max(worst.get(f.net, 0.0), f.ratio)
    value = (f"worst ratio {rep.ratio:.2f}; over: " +
             ", ".join(f"{n} {r:.1f}" for n, r in sorted(worst.items(), key=lambda x: -x[1])))
    listed_miss(f"electromigration of {cell}", rep.ok, value if worst else "met")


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
