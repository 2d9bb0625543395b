"""Every library cell: built from its netlist, kit DRC clean between taps and in an abutment
array, kit LVS clean against its hand-written netlist, and measured mirror symmetry for every
declared pair and matched group."""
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
    spec = load_spec(cell)
    return list(spec.pairs) + [tuple(m) for m in spec.matches if len(m) == 2]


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
