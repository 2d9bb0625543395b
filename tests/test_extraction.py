"""Extraction (kpex 2.5D, CC) of udsel_mux2_x1 and udsel_ef_x1 against the hand-written CDL.

* device count and parameters equal the CDL's once MOS fingers are merged like the LVS does,
  and the connectivity (Weisfeiler-Lehman colouring seeded by pin names) is the same;
* kpex found parasitic capacitors, and the simulatable netlist carries them;
* the extracted netlist without parasitics has the CDL's DC operating point (active and PD)
  to 1e-6 relative, like for like (fingers merged, AS/AD/PS/PD dropped in both);
* a damaged copy (one MOS finger 5 % wider) fails both comparisons;
* kpex's own LVS step says "Netlists don't match" for the cells with multi-finger MOS: for
  every cell, each difference it reports is shown to involve the MOS (it keeps each finger a
  device: one extracted device per CDL finger; the kit's LVS, which merges fingers, matches
  in tests/test_cells.py) or devices its matcher left unpaired and that are found alike on
  both sides; a copy of udsel_mux2_x1 with the S_P and D0_P labels exchanged is reported
  with differences outside the MOS.
"""
import copy

import pytest

from udsel.cells import library
from udsel.extraction import compare_to_cdl, extract, parse_pex, sim_netlist
from udsel.extraction.pex import kpex_lvs_differences
from udsel.characterisation.compare import REL, compare_cell

CELLS = ["udsel_mux2_x1", "udsel_ef_x1"]


@pytest.fixture(scope="module", params=CELLS)
def extracted(request, built_library):
    cell = request.param
    res = extract(cell)
    return cell, res, parse_pex(res.spice)


def test_devices_match_cdl(extracted):
    cell, res, ext = extracted
    cmp = compare_to_cdl(cell, ext)
    print(f"{cell}: kpex {res.seconds:.1f} s (cached {res.cached}), kpex-LVS match "
          f"{res.lvs_match}, devices raw {cmp.ext_raw_counts} merged {cmp.ext_counts}")
    assert cmp.cdl_counts == cmp.ext_counts
    assert cmp.params_equal, (cmp.only_cdl, cmp.only_ext)
    assert cmp.topology_equal
    assert cmp.ok


def test_parasitic_caps_present(extracted):
    cell, _, ext = extracted
    assert len(ext.caps) > 20
    assert ext.total_cap() > 10e-15
    nets = {c.a for c in ext.caps} | {c.b for c in ext.caps}
    assert {"Z_P", "Z_N", "VCC"} <= nets
    text = sim_netlist(cell).read_text()
    assert text.count("\nCext_") == len([c for c in ext.caps if c.a != c.b])
    assert "$" not in text and "\\" not in text
    assert " npn13G2 " in text and " sg13_hv_nmos " in text and " rppd " in text


def test_extracted_simulates_like_cdl(extracted):
    cell, _, ext = extracted
    for pd, op in compare_cell(cell, ext=ext, merged=True).items():
        assert op.ok, (pd, op.failures)
        assert len(op.a) >= 7


def test_damaged_copy_fails(extracted):
    cell, _, ext = extracted
    bad = copy.deepcopy(ext)
    dev = next(d for d in bad.devices if d.kind == "mos")
    dev.params["w"] = f"{float(dev.params['w']) * 1.05:g}"
    cmp = compare_to_cdl(cell, bad)
    assert not cmp.params_equal and not cmp.ok
    ops = compare_cell(cell, ext=bad, merged=True, pd_states=(0.0,))
    op = ops[0.0]
    assert not op.ok and op.worst_rel > 100 * REL


@pytest.mark.parametrize("cell", library.ALL)
def test_kpex_lvs_differences_are_mos_fingers(built_library, cell):
    res = extract(cell)
    d = kpex_lvs_differences(res)
    print(cell, "kpex LVS match", res.lvs_match, d)
    assert d.fingers_only, d.other
    # kpex's verdict: a mismatch exactly where fingers are split or pairs left unpaired
    assert res.lvs_match == (d.mos_unresolved == 0 and d.unpaired_alike == 0)


def test_kpex_lvs_reports_swapped_labels(built_library, tmp_path):
    import klayout.db as db

    from udsel.flow.build import GDS_DIR
    from udsel.technology.layers import L
    cell = "udsel_mux2_x1"
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    top = ly.cell(cell)
    lab = {s.text_string: s for s in top.shapes(ly.layer(*L("Metal3.text"))).each()
           if s.text_string in ("S_P", "D0_P")}
    a, b = lab["S_P"].text_trans, lab["D0_P"].text_trans
    lab["S_P"].text_trans, lab["D0_P"].text_trans = b, a
    gds = tmp_path / f"{cell}.gds"
    ly.write(str(gds))
    res = extract(cell, gds=gds, out_dir=tmp_path / "pex")
    d = kpex_lvs_differences(res)
    print(d.other)
    assert not res.lvs_match and not d.fingers_only
    assert any("npn13g2" in o.lower() or "touches no MOS" in o for o in d.other), d.other
