"""The engine: CP-SAT placement and z3 routing on a test cell with two stacked differential pairs,
a tail and matched loads; infeasible rule tables; measured symmetry from the GDS."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from udsel.cells.assemble import build_cell
from udsel.cells.spec import parse_cdl
from udsel.devices.factory import make_device
from udsel.placement import Item, PlacementError, place
from udsel.technology.template import template
from udsel.verification.symmetry import check_symmetry

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def stack(tmp_path_factory):
    spec = parse_cdl(CASES / "udsel_test_stack.cdl")
    devs = {d.name: make_device(d, cell=spec.name) for d in spec.devices.values()}
    b = build_cell(spec, devs, template())
    out = tmp_path_factory.mktemp("stack") / "udsel_test_stack.gds"
    b.layout.write(str(out))
    return spec, b, out


def test_stack_is_placed_symmetric_and_narrow(stack):
    spec, b, _ = stack
    assert b.stats["place_status"] == "optimal"
    # five npn13G2 of 6.7 um and two loads: the width is the sum, rounded to the site
    assert b.width <= 5 * 6.7 + 2 * 3.02 + 2 * 0.9 + 0.48


def test_stack_drc_clean(stack, tmp_path):
    from udsel.verification.drc import run_drc

    _, _, gds = stack
    res = run_drc(gds, "udsel_test_stack", tmp_path / "drc")
    assert res.clean, res.violations


def test_stack_lvs_match(stack, tmp_path):
    from udsel.verification.lvs import run_lvs

    _, _, gds = stack
    res = run_lvs(gds, "udsel_test_stack", CASES / "udsel_test_stack.cdl", tmp_path / "lvs")
    assert res.match, res.summary


def test_symmetry_measured_from_gds(stack):
    spec, _, gds = stack
    res = check_symmetry(str(gds), "udsel_test_stack", spec.pairs + [tuple(m) for m in spec.matches])
    assert res.ok, res.failures
    assert len(res.checked) == 3


def test_symmetry_fails_on_moved_device(stack, tmp_path):
    spec, _, gds = stack
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("udsel_test_stack")
    q2 = ly.cell("udsel_test_stack_Q2").cell_index()
    for inst in top.each_inst():
        if inst.cell_index == q2:
            inst.transform(db.Trans(5, 0))  # one 5 nm grid step
    moved = tmp_path / "moved.gds"
    ly.write(str(moved))
    res = check_symmetry(str(moved), "udsel_test_stack", spec.pairs)
    assert not res.ok
    assert any("Q1/Q2" in f for f in res.failures)
    assert not any("Q3/Q4" in f for f in res.failures)


def test_infeasible_rule_table_reported_and_nothing_written(tmp_path):
    gds = ROOT / "build" / "gds" / "udsel_test_x5.gds"
    env = dict(os.environ, PDK="ihp-sg13g2")
    cell = "udsel_ef_x1"
    target = ROOT / "build" / "gds" / f"{cell}.gds"
    before = target.stat().st_mtime_ns if target.exists() else None
    p = subprocess.run([sys.executable, "-m", "udsel.cli", "build", "--rules",
                        str(CASES / "rules_spacing_x5.json"), cell], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode != 0
    assert "infeasible" in p.stderr and "Mn.b" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr
    after = target.stat().st_mtime_ns if target.exists() else None
    assert after == before
    assert not gds.exists()


def test_placement_infeasible_names_the_device():
    t = template()
    with pytest.raises(PlacementError, match="too_tall.*interior band"):
        place([Item("too_tall", 2.0, 6.0, False)], t, cell="t")


def test_build_does_not_depend_on_what_was_built_before(stack):
    """The same cell built again after another cell in the same process gives the same shapes
    (z3's global context once made the route depend on the cells routed before)."""
    spec, first, _ = stack
    other = parse_cdl(ROOT / "netlists" / "udsel_term100.cdl")
    build_cell(other, {d.name: make_device(d, cell=other.name) for d in other.devices.values()},
               template())
    again = build_cell(spec, {d.name: make_device(d, cell=spec.name) for d in spec.devices.values()},
                       template())

    def shapes(b):
        return {(li.layer, li.datatype): sorted(str(p) for p in db.Region(b.cell.begin_shapes_rec(i)).each())
                for i, li in zip(b.layout.layer_indexes(), b.layout.layer_infos())}
    assert shapes(first) == shapes(again)


def test_net_classes_and_neighbour_levels():
    """Classes from the netlist alone; level 0 is the strictest, level 2 keeps nothing apart."""
    from udsel.cells.spec import SpecError, load_spec

    spec = load_spec("udsel_mux2l_x1")
    cls = spec.net_classes()
    assert cls["TB"] == "quiet" and cls["VB"] == "bias" and cls["PDS"] == "bias"
    assert cls["E0"] == "switch" and cls["TCL"] == "switch" and cls["Z_P"] == "diff"
    assert cls["VSS"] == "supply"
    assert load_spec("udsel_cmos2cml").net_classes()["AA"] == "switch"  # CMOS input, not bias
    a0, a1, a2 = (set(spec.apart(k)) for k in (0, 1, 2))
    assert ("E0", "TB") in a1 and ("S_P", "TB") in a1 and ("E0", "VB") in a0 - a1
    assert a1 < a0 and a2 == set()
    with pytest.raises(SpecError, match="level 7"):
        spec.apart(7)


def test_mux2l_routes_at_level_0_and_a_moved_trunk_is_caught():
    """udsel_mux2l_x1 (whose latch tail base TB once picked up its mux emitter E0's edges)
    routes at the strictest level, and its trunks keep the rule; the same trunks with TB's moved
    onto the track beside E0's are reported."""
    from udsel.cells import library
    from udsel.routing.route import neighbour_violations
    from udsel.technology.template import TRACK

    b = library.build("udsel_mux2l_x1", template(), log=lambda *a: None)
    assert b.stats["route_level"] == 0
    trunks, apart = b.stats["trunks"], b.stats["apart"]
    assert neighbour_violations(trunks, apart) == []
    e0 = next(t for t in trunks if t[4] == "E0")
    moved = [(e0[0], e0[1] + TRACK, e0[2], e0[3] + TRACK, "TB") if t[4] == "TB" else t
             for t in trunks]
    assert any("E0/TB" in v or "TB/E0" in v for v in neighbour_violations(moved, apart))
