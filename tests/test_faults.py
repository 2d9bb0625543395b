"""Planted faults: each on a copy in tmp_path, each caught by the check that should catch it.

| fault planted (copy in tmp_path)                                    | caught by                     |
|---------------------------------------------------------------------|-------------------------------|
| udsel_term100: the single Cont at one end of rppd R1 removed (GDS)  | kit LVS vs netlists/*.cdl     |
| udsel_mux2_x1: select S_P and data D0_P swapped on the devices (CDL)| kit LVS of the built GDS      |
| udsel_mux2_x1: S_P and D0_P Metal3 pin labels exchanged (GDS):      | kit LVS vs netlists/*.cdl     |
|   Q1's base now on pin S_P, Q5's on D0_P (select/data swapped)      |   (device mismatch Q1, Q5)    |
| udsel_mux2_x1: Via1 joining MPI2's gate Metal1 to the PD stub       | kit LVS vs netlists/*.cdl     |
|   removed (GDS): a floating PD-driven gate                          |   (net and device mismatch)   |
| udsel_mux2_x1: the outermost pair half moved 5 nm outwards (GDS);   | symmetry check only           |
|   DRC and LVS still pass on that copy                               |   (check_symmetry)            |
| udsel_mux2_x1: one W or L (le, we) one 5 nm grid step off (CDL),    | kit LVS of the built GDS      |
|   per parameter of npn13G2, rppd, sg13_hv_nmos, sg13_hv_pmos        |   (the deck compares exactly) |
| udsel_mux2_x1: D0_P and S_P swapped in the .SUBCKT line (CDL)       | kit LVS of a top cell placing |
|                                                                     |   it (connected by position)  |

The layout faults that the kit DRC must catch (a Metal2 stub moved to 0.16 um from another
net's Metal2, M2.b = 0.21 um; a 0.1 um Metal1 square, M1.a; the kit rows 0.02 um closer, Act.b)
and the moved pair half (DRC clean) are contexts of the one DRC run of tests/test_cells.py
(test_planted_layout_faults); their copies are built by tests/damage.py.

The undamaged cells are LVS clean (tests/test_cells.py::test_lvs, not repeated here). Faults planted
elsewhere: floating PD gate in the netlist, pin order, tail base only pulled low, cut tail
(tests/test_circuits.py); select/data swapped in the behavioural model (tests/test_verilog.py,
mutants.json); a kit cell copied as a Udsel cell (tests/test_xor.py); DRC/LVS harness faults
(tests/test_verification.py); LEF, Liberty and physical faults (tests/test_lef.py,
tests/test_liberty.py, tests/test_physical.py).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

import damage
from conftest import layout_nets
from udsel.cells.spec import load_spec
from udsel.flow.build import GDS_DIR
from udsel.technology.layers import L
from udsel.verification import run_lvs
from udsel.verification.symmetry import check_symmetry

ROOT = GDS_DIR.parents[1]
NETLISTS = ROOT / "netlists"


def test_lvs_catches_missing_termination_resistor_contact(built_library, tmp_path):
    cell, res = "udsel_term100", "udsel_term100_R1"
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    top = ly.cell(cell)
    rc = ly.cell(res)
    cont, poly = ly.layer(*L("Cont")), ly.layer(*L("GatPoly"))
    conts = sorted((s for s in rc.shapes(cont).each()), key=lambda s: s.bbox().bottom)
    assert len(conts) == 2, "rppd with one contact row per end expected"
    victim = conts[0]
    gone = victim.bbox()
    rc.shapes(cont).erase(victim)
    # the removed contact was the only one on that end of the resistor, in the whole cell
    [inst] = [i for i in top.each_inst() if i.cell_index == rc.cell_index()]
    end = db.Region(rc.shapes(poly)).interacting(db.Region(gone)).transformed(inst.trans)
    assert not end.is_empty()
    assert db.Region(top.begin_shapes_rec(cont)).interacting(end).is_empty()
    bad = tmp_path / f"{cell}.gds"
    ly.write(str(bad))
    r = run_lvs(bad, cell, NETLISTS / f"{cell}.cdl", tmp_path / "lvs")
    print(f"LVS of {cell} without one R1 contact: {r.seconds:.1f} s\n{r.summary}")
    assert not r.match, r.summary


def test_lvs_catches_mux_select_and_data_swapped(built_library, tmp_path):
    cell = "udsel_mux2_x1"
    text = (NETLISTS / f"{cell}.cdl").read_text()
    out, swapped = [], 0
    for line in text.splitlines():
        if line[:1].upper() in ("Q", "M", "R"):       # device lines only; the .SUBCKT pins stay
            new = re.sub(r"\b(S_P|D0_P)\b", lambda m: {"S_P": "D0_P", "D0_P": "S_P"}[m.group(1)], line)
            swapped += new != line
            line = new
        out.append(line)
    assert swapped == 2                                 # Q1 base <-> Q5 base
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text("\n".join(out) + "\n")
    r = run_lvs(GDS_DIR / f"{cell}.gds", cell, bad, tmp_path / "lvs")
    print(f"LVS of {cell} against the swapped netlist: {r.seconds:.1f} s\n{r.summary}")
    assert not r.match, r.summary


# ---- faults planted in the layout of udsel_mux2_x1 -------------------------------------------

MUX = damage.MUX


_load = damage.load
_shapes = damage.shapes


def _net_at(l2n, lay, circ, layer: str, box: db.Box) -> str:
    """Name of the one net with a shape on layer touching box."""
    hits = {n.expanded_name() for n in circ.each_net()
            if not l2n.shapes_of_net(n, lay[layer], True).interacting(db.Region(box)).is_empty()}
    assert len(hits) == 1, hits
    return hits.pop()


def _device_region(ly, top, dev: str, layer: str) -> db.Region:
    """Shapes on layer of the device sub-cell <cell>_<dev>, in top's coordinates."""
    sub = ly.cell(f"{top.name}_{dev}")
    [inst] = [i for i in top.each_inst() if i.cell_index == sub.cell_index()]
    return db.Region(sub.begin_shapes_rec(ly.layer(*L(layer)))).transformed(inst.cplx_trans)


def _mismatches(lvsdb: Path) -> tuple[list[tuple[str, str]], list[tuple[str, str]]]:
    """(nets, devices) that the deck's cross-reference does not match, as (layout, reference)
    names ('-' when one side has none). The deck's CDL reader drops the device letter: Q1 is '1'."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    x = lvs.xref()
    ok = db.NetlistCrossReference.Match
    nets, devs = [], []
    for cp in x.each_circuit_pair():
        for p in x.each_net_pair(cp):
            if p.status() != ok:
                nets.append((p.first().expanded_name() if p.first() else "-",
                             p.second().expanded_name() if p.second() else "-"))
        for p in x.each_device_pair(cp):
            if p.status() != ok:
                devs.append((p.first().expanded_name() if p.first() else "-",
                             p.second().expanded_name() if p.second() else "-"))
    return nets, devs


def _lvs(gds: Path, run_dir: Path, what: str):
    r = run_lvs(gds, MUX, NETLISTS / f"{MUX}.cdl", run_dir)
    nets, devs = _mismatches(r.lvsdb_path) if r.lvsdb_path else ([], [])
    print(f"LVS of {MUX} {what}: {r.seconds:.1f} s, match={r.match}\n{r.summary}\n"
          f"mismatched nets (layout, reference): {nets}\nmismatched devices: {devs}")
    return r, nets, devs


def test_lvs_catches_mux_select_and_data_swapped_in_layout(built_library, tmp_path):
    """Fault: select and data swapped in the layout of udsel_mux2_x1. Shape: the Metal3 pin
    labels (Metal3.text) S_P and D0_P exchange places, so the trunk that reaches the base of data
    transistor Q1 is now pin S_P and the one at select transistor Q5's base is pin D0_P.
    Check: kit LVS against the untouched netlists/udsel_mux2_x1.cdl (reports Q1 and Q5)."""
    ly, top = _load()
    text = ly.layer(*L("Metal3.text"))
    lab = {s.text_string: s for s in top.shapes(text).each() if s.text_string in ("S_P", "D0_P")}
    nets = layout_nets(ly, top)
    q1_base = _shapes(*nets, "D0_P", "Via1")                 # the base stubs' Via1, by net
    q5_base = _shapes(*nets, "S_P", "Via1")
    assert q1_base.count() == q5_base.count() == 1
    assert not q1_base.interacting(_device_region(ly, top, "Q1", "Metal1")).is_empty()
    assert not q5_base.interacting(_device_region(ly, top, "Q5", "Metal1")).is_empty()
    a, b = lab["S_P"].text_trans, lab["D0_P"].text_trans
    lab["S_P"].text_trans, lab["D0_P"].text_trans = b, a
    # the damage is real: the wire at Q1's base is now S_P, the one at Q5's base D0_P
    l2n, lay, circ = layout_nets(ly, top)
    assert _net_at(l2n, lay, circ, "Via1", q1_base.bbox()) == "S_P"
    assert _net_at(l2n, lay, circ, "Via1", q5_base.bbox()) == "D0_P"
    bad = tmp_path / f"{MUX}.gds"
    ly.write(str(bad))
    r, nets, devs = _lvs(bad, tmp_path / "lvs", "with S_P and D0_P labels exchanged")
    assert not r.match, r.summary
    assert sorted(ref for _, ref in devs) == ["1", "5"], devs   # Q1 and Q5, nothing else


def test_lvs_catches_floating_pd_gate_in_layout(built_library, tmp_path):
    """Fault: a floating PD gate in the layout of udsel_mux2_x1. Shape: the one Via1 that joins
    the gate contact Metal1 of MPI2 (the PD -> PDS inverter's pMOS) to its Metal2 stub up to the
    PD trunk is removed. Check: kit LVS against netlists/udsel_mux2_x1.cdl; the deck reports a
    net mismatch (the cut gate is a layout net with no reference net, and PD, PDS, VCC lose their
    match) and a device mismatch of MPI2."""
    ly, top = _load()
    l2n, lay, circ = layout_nets(ly, top)
    gate = _device_region(ly, top, "MPI2", "GatPoly")
    assert not gate.interacting(_shapes(l2n, lay, circ, "PD", "GatPoly")).is_empty()
    pd_gates = _shapes(l2n, lay, circ, "PD", "GatPoly").count()
    via1 = ly.layer(*L("Via1"))
    gate_m1 = _device_region(ly, top, "MPI2", "Metal1") & _shapes(l2n, lay, circ, "PD", "Metal1")
    victims = [s for s in top.shapes(via1).each()
               if not gate_m1.interacting(db.Region(s.bbox())).is_empty()]
    assert len(victims) == 1, victims
    n_via1 = top.shapes(via1).size()
    top.shapes(via1).erase(victims[0])
    # the damage is real: one Via1 fewer, and MPI2's gate is no longer on PD (two GatPoly less)
    assert top.shapes(via1).size() == n_via1 - 1
    l2n, lay, circ = layout_nets(ly, top)
    assert _shapes(l2n, lay, circ, "PD", "GatPoly").count() == pd_gates - gate.count()
    assert gate.interacting(_shapes(l2n, lay, circ, "PD", "GatPoly")).is_empty()
    bad = tmp_path / f"{MUX}.gds"
    ly.write(str(bad))
    r, nets, devs = _lvs(bad, tmp_path / "lvs", "with MPI2's gate cut from PD")
    assert not r.match, r.summary
    assert ("PD", "PD") in nets and any(ref == "-" for _, ref in nets), nets   # net mismatch
    assert [ref for _, ref in devs] == ["PI2"], devs                           # MPI2


def test_only_symmetry_catches_pair_moved_off_mirror(built_library, tmp_path):
    """Fault: a pair no longer mirrored in the layout of udsel_mux2_x1. Shape: the pair half
    nearest the cell's right edge moved 5 nm (one grid step) outwards (tests/damage.py
    pair_moved). Check: udsel.verification.symmetry.check_symmetry reports that pair (and no
    other), while kit LVS passes on the same damaged copy, and the kit DRC in context does too
    (tests/test_cells.py::test_planted_layout_faults, context 'pair_moved'): only the symmetry
    check catches it."""
    spec = load_spec(MUX)
    bad, half, (a, b) = damage.pair_moved(tmp_path / f"{MUX}.gds")
    good = check_symmetry(str(GDS_DIR / f"{MUX}.gds"), MUX, spec.pairs, axis=spec.axis)
    assert good.ok, good.failures                          # the undamaged cell is a mirror image
    res = check_symmetry(str(bad), MUX, spec.pairs, axis=spec.axis)
    print(f"symmetry of the damaged copy ({half} moved 5 nm):\n" + "\n".join(res.failures))
    assert not res.ok
    assert res.failures and all(f"pair {a}/{b}" in f for f in res.failures), res.failures
    r, nets, devs = _lvs(bad, tmp_path / "lvs", f"with {half} moved 5 nm")
    assert r.match, r.summary


# ---- one grid step and a port swap, each caught by the kit's LVS alone (its log's verdict) ----
# The kit's deck compares sg13_hv_nmos/pmos W and L, rppd w and l and npn13G2 le and we
# exactly (measured: a 5 nm change of any of them fails, the same value written as 2.000u
# passes), so one manufacturing-grid step is just past its tolerance and the only value
# inside it is the hand-written one.

STEP_CASES = {        # device kind -> (instance of udsel_mux2_x1, parameter, value, one step past)
    "npn13G2": [("Q1", "le", "0.9u", "0.905u"), ("Q1", "we", "0.07u", "0.075u")],
    "rppd": [("R1", "w", "2u", "2.005u"), ("R1", "l", "1.115u", "1.12u")],
    "sg13_hv_nmos": [("MNP", "w", "2u", "2.005u"), ("MNP", "l", "0.45u", "0.455u")],
    "sg13_hv_pmos": [("MPI1", "w", "1u", "1.005u"), ("MPI1", "l", "0.4u", "0.405u")],
}


def _cdl_with(tmp_path: Path, name: str, dev: str, param: str, old: str, new: str) -> Path:
    cell = damage.MUX
    lines = (NETLISTS / f"{cell}.cdl").read_text().splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [dev]]
    assert len(hits) == 1 and f" {param}={old} " in lines[hits[0]] + " ", (dev, param, old)
    lines[hits[0]] = (lines[hits[0]] + " ").replace(f" {param}={old} ", f" {param}={new} ").rstrip()
    out = tmp_path / name / f"{cell}.cdl"
    out.parent.mkdir(parents=True)
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.mark.parametrize("kind", list(STEP_CASES))
def test_lvs_catches_one_grid_step(built_library, tmp_path, kind):
    """A copy of udsel_mux2_x1's netlist with one device's W or L (le or we) one grid step
    past the value the layout was built from: the kit's LVS of the built GDS fails, for each
    parameter; the same value written apart (trailing zeros) still matches."""
    cell = damage.MUX
    for dev, param, old, new in STEP_CASES[kind]:
        line = next(ln for ln in (NETLISTS / f"{cell}.cdl").read_text().splitlines()
                    if ln.split()[:1] == [dev])
        assert kind in line.split(), line
        bad = _cdl_with(tmp_path, f"{dev}_{param}", dev, param, old, new)
        r = run_lvs(GDS_DIR / f"{cell}.gds", cell, bad, tmp_path / f"{dev}_{param}" / "lvs")
        print(f"{kind} {dev} {param} {old} -> {new}: match {r.match} ({r.seconds:.1f} s)")
        assert not r.match, r.summary
    dev, param, old, _ = STEP_CASES[kind][0]
    same = old.replace("u", "000u") if "." in old else old.replace("u", ".000u")
    ok = _cdl_with(tmp_path, "same", dev, param, old, same)
    assert run_lvs(GDS_DIR / f"{cell}.gds", cell, ok, tmp_path / "same" / "lvs").match


def _wrapped_mux(tmp_path: Path) -> Path:
    """A layout with udsel_mux2_x1 placed once in a top cell udsel_wrap whose pins are the
    cell's own labels (the smallest design that uses the cell, as a block does)."""
    cell = damage.MUX
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    mux = ly.cell(cell)
    top = ly.create_cell("udsel_wrap")
    top.insert(db.CellInstArray(mux.cell_index(), db.Trans()))
    labels = 0
    for li in ly.layer_indexes():
        for sh in mux.shapes(li).each():
            if sh.is_text():
                top.shapes(li).insert(sh.text)
                labels += 1
    assert labels >= 10, labels
    out = tmp_path / "udsel_wrap.gds"
    ly.write(str(out))
    return out


def test_lvs_catches_two_ports_swapped_in_subckt_line(built_library, tmp_path):
    """A copy of udsel_mux2_x1's netlist whose .SUBCKT line names S_P where D0_P was and D0_P
    where S_P was (device lines untouched). The kit's LVS of the cell alone pairs ports by
    name, so there the copy still matches (measured; asserted below); wherever the cell is
    used, its instance connects by position, as a block's netlist does. The kit's LVS of a
    top cell that places the cell once and connects every port by position (udsel_wrap)
    matches with the hand-written netlist and fails with the swapped copy."""
    cell = damage.MUX
    text = (NETLISTS / f"{cell}.cdl").read_text()
    head = next(ln for ln in text.splitlines() if ln.upper().startswith(".SUBCKT"))
    pins = head.split()[2:]
    i, j = pins.index("D0_P"), pins.index("S_P")
    swapped = list(pins)
    swapped[i], swapped[j] = swapped[j], swapped[i]
    bad_text = text.replace(head, " ".join(head.split()[:2] + swapped), 1)
    assert bad_text != text
    wrap = (f".SUBCKT udsel_wrap {' '.join(pins)}\nX1 {' '.join(pins)} {cell}\n"
            ".ENDS udsel_wrap\n")
    gds = _wrapped_mux(tmp_path)
    verdict = {}
    for name, lib in (("hand-written", text), ("swapped", bad_text)):
        cdl = tmp_path / name / "udsel_wrap.cdl"
        cdl.parent.mkdir()
        cdl.write_text(lib + wrap)
        r = run_lvs(gds, "udsel_wrap", cdl, tmp_path / name / "lvs")
        print(f"LVS of udsel_wrap with the {name} {cell}: match {r.match} ({r.seconds:.1f} s)")
        verdict[name] = r.match
    assert verdict == {"hand-written": True, "swapped": False}, verdict
    alone = tmp_path / "alone" / f"{cell}.cdl"
    alone.parent.mkdir()
    alone.write_text(bad_text)
    assert run_lvs(GDS_DIR / f"{cell}.gds", cell, alone, tmp_path / "alone" / "lvs").match
