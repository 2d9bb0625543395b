"""The electromigration check (udsel.verification.em, udsel em) on geometry drawn here, and its
inputs: the current tables of lib/currents (udsel.characterisation.currents).

* A Metal1 wire fed through four Cont cuts at one end, its pin at the other: 0.898 mA passes at
  0.900 um (limit 0.900 mA) and fails at 0.895 um, one 5 nm grid step narrower; the
  cross-section current equals the terminal current (KCL, an independent figure).
* A Metal1/Metal2 pad with two Via1 cuts placed symmetrically about the current: 0.78 mA
  (0.39 mA per cut) passes; one cut removed fails on Via1 alone (Metal1, Metal2 and Cont
  still pass); a third cut added passes.
* Over two states the worst is taken, in both orders of the states.
* A cell's current table missing, garbled (a value that is not a number, a column gone) stops
  the check with an error; the committed tables of a fixed list of cells (one DC, one
  transient) are measured again and agree; the table of udsel_mux2_x1 agrees with the bench's
  own supply current (udsel.characterisation.benches.run_cell) at its condition; docs/em.md
  rows of udsel_mux2_x1 equal a fresh check.
Every cell's check in the built library runs in tests/test_cells.py (after its LVS).
"""
from __future__ import annotations

import math
import shutil

import numpy as np
import pytest

from udsel.characterisation import currents
from udsel.characterisation.currents import CurrentsError
from udsel.verification.em import EmError, NetGeometry, solve_net

DBU = 0.001
I_WIRE = 0.898e-3
I_VIA = 0.78e-3


def _wire(width_nm: int) -> NetGeometry:
    """10 um of Metal1, width_nm wide; four Cont cuts at the left end, the pin at the right."""
    g = NetGeometry("W")
    g.metal["Metal1"] = [(0, 0, 10000, width_nm)]
    y0 = width_nm // 2 - 80
    g.sites["T"] = [("Cont", (x, y0, x + 160, y0 + 160)) for x in (100, 440, 780, 1120)]
    g.pins["Metal1"] = [(9500, 0, 10000, width_nm)]
    return g


def _solve(g, currents_by_state, states=None):
    inj = np.array([[c] for c in currents_by_state], dtype=float)
    states = states or [f"s{k}" for k in range(len(currents_by_state))]
    found, largest = solve_net(g, inj, ["T"], DBU, states)
    return {f.layer: f for f in found}, largest


def test_wire_at_its_limit_passes():
    f, largest = _solve(_wire(900), [I_WIRE])
    m1 = f["Metal1"]
    print(m1)
    assert m1.width == pytest.approx(0.900)
    assert m1.limit == pytest.approx(0.900e-3)
    assert m1.current == pytest.approx(I_WIRE, rel=1e-6)      # all of it crosses the wire
    assert largest == pytest.approx(I_WIRE)
    assert m1.ratio <= 1.0
    assert f["Cont"].width == 4 and f["Cont"].current == pytest.approx(I_WIRE / 4)
    assert f["Cont"].ratio <= 1.0


def test_wire_one_grid_step_narrower_fails():
    f, _ = _solve(_wire(895), [I_WIRE])
    print(f["Metal1"])
    assert f["Metal1"].width == pytest.approx(0.895)
    assert f["Metal1"].ratio > 1.0


def _pad(via_x: list[int]) -> NetGeometry:
    """A 2 x 2 um pad on Metal1 and Metal2, four Cont cuts around its centre, Via1 cuts at
    via_x (centre x, nm), the whole Metal2 pad the pin."""
    g = NetGeometry("P")
    g.metal["Metal1"] = [(-1000, -1000, 1000, 1000)]
    g.metal["Metal2"] = [(-1000, -1000, 1000, 1000)]
    g.sites["T"] = [("Cont", (x - 80, y - 80, x + 80, y + 80))
                    for x in (-170, 170) for y in (-170, 170)]
    g.cuts["Via1"] = [(x - 95, -95, x + 95, 95) for x in via_x]
    g.pins["Metal2"] = [(-1000, -1000, 1000, 1000)]
    return g


def test_two_cuts_share_and_pass():
    f, _ = _solve(_pad([-600, 600]), [I_VIA])
    print(f["Via1"])
    assert f["Via1"].current == pytest.approx(I_VIA / 2, rel=1e-6)
    assert all(x.ratio <= 1.0 for x in f.values())


def test_one_cut_removed_fails_on_via1_alone():
    f, _ = _solve(_pad([600]), [I_VIA])
    print({k: round(v.ratio, 3) for k, v in f.items()})
    assert f["Via1"].current == pytest.approx(I_VIA, rel=1e-6)
    assert [k for k, v in f.items() if v.ratio > 1.0] == ["Via1"]


def test_one_cut_more_passes():
    f, _ = _solve(_pad([-600, 0, 600]), [I_VIA])
    print(f["Via1"])
    assert I_VIA / 3 <= f["Via1"].current < I_VIA / 2         # the middle cut takes the most
    assert all(x.ratio <= 1.0 for x in f.values())


@pytest.mark.parametrize("order", [(0.2e-3, I_WIRE), (I_WIRE, 0.2e-3)])
def test_worst_state_in_either_order(order):
    f, _ = _solve(_wire(895), list(order), ["low", "high"] if order[0] < order[1] else
                  ["high", "low"])
    assert f["Metal1"].current == pytest.approx(I_WIRE, rel=1e-6)
    assert f["Metal1"].state == "high"
    assert f["Metal1"].ratio > 1.0
    assert f["Cont"].current == pytest.approx(I_WIRE / 4, rel=1e-6)


def test_site_without_metal_is_an_error():
    g = _wire(900)
    g.sites["T"].append(("Cont", (20000, 0, 20160, 160)))     # past the wire's end
    with pytest.raises(EmError, match="no Metal1"):
        _solve(g, [I_WIRE])


def test_via_off_its_metal_is_an_error():
    g = _pad([-600, 600])
    g.cuts["Via1"].append((5000, 5000, 5190, 5190))
    with pytest.raises(EmError, match="Via1"):
        _solve(g, [I_VIA])


# --------------------------------------------------------------------------
# the current tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(CurrentsError, match="no current table"):
        currents.read("udsel_mux2_x1", tmp_path / "none.csv")


@pytest.mark.parametrize("damage", ["value", "column", "condition", "short"])
def test_garbled_table_fails(tmp_path, damage):
    src = currents.path_of("udsel_mux2_x1").read_text().splitlines()
    head = next(k for k, ln in enumerate(src) if ln.startswith("state,"))
    if damage == "value":
        src[head + 1] = src[head + 1].rsplit(",", 1)[0] + ",1.2.3e-3"
    elif damage == "column":
        src = [",".join(ln.split(",")[:-1]) if not ln.startswith("#") else ln for ln in src]
    elif damage == "condition":
        src = [ln for ln in src if not ln.startswith("# condition")]
    else:
        src[head + 1] = ",".join(src[head + 1].split(",")[:-2])
    p = tmp_path / "udsel_mux2_x1.csv"
    p.write_text("\n".join(src) + "\n")
    with pytest.raises(CurrentsError):
        currents.read("udsel_mux2_x1", p)


@pytest.fixture(scope="module")
def mux_lvsdb(built_library, tmp_path_factory):
    """The kit's LVS database of udsel_mux2_x1 in a folder of this module's own (the LVS of
    tests/test_cells.py may run on another worker at the same time)."""
    from udsel.flow.build import GDS_DIR
    from udsel.cells.spec import NETLIST_DIR
    from udsel.verification.lvs import run_lvs
    res = run_lvs(GDS_DIR / "udsel_mux2_x1.gds", "udsel_mux2_x1",
                  NETLIST_DIR / "udsel_mux2_x1.cdl", tmp_path_factory.mktemp("lvs"), timeout=600)
    assert res.match and res.lvsdb_path
    return res.lvsdb_path


def test_garbled_table_stops_udsel_em(mux_lvsdb, tmp_path):
    """The check itself does not run past a broken table: `udsel em` gets the error."""
    from udsel.flow.em import em_cell
    p = tmp_path / "t.csv"
    text = currents.path_of("udsel_mux2_x1").read_text()
    p.write_text(text.replace("e-03", "e-0x", 1))
    with pytest.raises(CurrentsError):
        em_cell("udsel_mux2_x1", table=p, lvsdb=mux_lvsdb)
    shutil.copy(currents.path_of("udsel_mux2_x1"), p)
    assert em_cell("udsel_mux2_x1", table=p, lvsdb=mux_lvsdb).cell == "udsel_mux2_x1"


def test_every_cell_with_current_has_a_table():
    from udsel.cells import library
    from udsel.flow.em import quiet_reason
    for cell in library.ALL:
        if quiet_reason(cell):
            continue
        t = currents.read(cell)
        assert t.rows and max(t.largest().values()) >= 0


@pytest.mark.parametrize("flip", [False, True])
def test_worst_condition_is_the_largest(flip):
    totals = {("typ", 2.5, 27.0): 20e-3, ("fast", 2.75, -40.0): 27e-3, ("slow", 2.25, 125.0): 13e-3}
    if flip:
        totals = dict(reversed(list(totals.items())))
    assert currents.worst_condition(totals) == ("fast", 2.75, -40.0)


@pytest.mark.parametrize("flip", [False, True])
def test_largest_terminal_current_over_states(flip):
    rows = [[1e-3, -3e-3], [-2e-3, 0.5e-3]]
    t = currents.Table("x", ("typ", 2.5, 27.0), ["s0", "s1"], ["Q1.C", "Q1.E"],
                       rows[::-1] if flip else rows)
    assert t.largest() == {"Q1.C": 2e-3, "Q1.E": 3e-3}


REMEASURED = ("udsel_mux2_x1", "udsel_div2_x1")      # one DC table, one transient walk


@pytest.mark.parametrize("cell", REMEASURED)
def test_tables_measure_again(tools_ngspice, cell):
    committed = currents.read(cell)
    fresh = currents.measure(cell, jobs=1)
    assert fresh.condition == committed.condition
    assert fresh.states == committed.states
    a, b = np.array(fresh.rows), np.array(committed.rows)
    assert np.allclose(a, b, rtol=1e-4, atol=1e-9), np.max(np.abs(a - b))


def test_table_agrees_with_the_bench_supply_current(tools_ngspice):
    """udsel_mux2_x1 at its worst condition: the VCC-side terminals of the table (the loads'
    and the PD logic's supply ends) carry what the bench's own DC sweep reads at the VCC pin."""
    from udsel.cells.netlist import load_cell
    from udsel.characterisation.benches import run_cell
    cell = "udsel_mux2_x1"
    t = currents.read(cell)
    corner, vcc, temp = t.condition
    r = run_cell(cell, corner, temp, vcc=vcc)
    cols = [c for c, _, net in currents.terminals(load_cell(cell)) if net == "VCC"]
    first = dict(zip(t.columns, t.rows[0]))
    from_table = sum(first[c] for c in cols)          # into the VCC-side terminals
    print(f"table {from_table * 1e3:.4f} mA, bench VCC pin {r.iactive * 1e3:.4f} mA")
    assert from_table == pytest.approx(r.iactive, rel=0.01)


def test_doc_rows_equal_a_fresh_check(mux_lvsdb):
    from udsel.flow.em import DOC, em_cell
    from udsel.views.em import rows
    rep = em_cell("udsel_mux2_x1", lvsdb=mux_lvsdb)
    doc = DOC.read_text()
    for row in rows(rep):
        assert row in doc, row
    assert not math.isnan(rep.ratio)
