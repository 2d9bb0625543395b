"""Planted faults: each on a copy in tmp_path, each caught by the check that should catch it.

| fault planted (copy in tmp_path)                                    | caught by                     |
|---------------------------------------------------------------------|-------------------------------|
| udsel_term100: the single Cont at one end of rppd R1 removed (GDS)  | kit LVS vs netlists/*.cdl     |
| udsel_mux2_x1: select S_P and data D0_P swapped on the devices (CDL)| kit LVS of the built GDS      |

The undamaged cells are LVS clean (tests/test_cells.py::test_lvs, not repeated here). Faults planted
elsewhere: floating PD gate, pin order, tail base only pulled low, cut tail (tests/test_circuits.py);
select/data swapped in the behavioural model (tests/test_verilog.py, mutants.json); a kit cell
copied as a Udsel cell (tests/test_xor.py); DRC/LVS harness faults (tests/test_verification.py);
LEF, Liberty and physical faults (tests/test_lef.py, tests/test_liberty.py, tests/test_physical.py).
"""
from __future__ import annotations

import re

import klayout.db as db

from udsel.flow.build import GDS_DIR
from udsel.technology.layers import L
from udsel.verification import run_lvs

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
