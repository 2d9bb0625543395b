"""P/N balance of the differential wiring, measured on the extracted cells (docs/balance.md):
the committed report is what the layouts give, the extracted nets carry the netlist's names,
and the measure sees a one-sided aggressor."""
from __future__ import annotations

from udsel.characterisation import balance as B
from udsel.extraction.pex import Cap, extract, net_names, parse_pex


def test_report_is_the_measurement(built_library):
    rows = [r for c in B.cells() for r in B.measure(c)]
    assert len(rows) >= 40
    assert B.DOC.read_text() == B.markdown(rows)


def test_extracted_nets_are_named(built_library):
    cell = "udsel_mux2_x1"
    ext = parse_pex(extract(cell).spice)
    names = net_names(cell, ext)
    assert {"E0", "E1", "TC", "TB", "TE", "PDS", "PDB", "Z_P", "Z_N"} <= set(names.values())


def test_one_sided_coupling_is_seen(built_library):
    cell = "udsel_mux2_x1"
    ext = parse_pex(extract(cell).spice)
    names = net_names(cell, ext)
    before = {r.base: r for r in B.balance(cell, ext.caps, names)}
    pd = next(k for k, v in names.items() if v == "PD")
    zp = next(k for k, v in names.items() if v == "Z_P")
    after = {r.base: r for r in B.balance(cell, ext.caps + [Cap("Cx", zp, pd, 5e-15)], names)}
    z0, z1 = before["Z"], after["Z"]
    assert abs((z1.c_p - z0.c_p) - 5e-15) < 1e-21 and z1.c_n == z0.c_n
    assert z1.worst_net in ("PD", z0.worst_net) and abs(z1.worst_diff) >= 5e-15 - abs(
        z0.worst_diff if z0.worst_net == "PD" else 0)
    assert not z1.ok
    # the D0 pair, untouched, reads the same
    assert after["D0"] == before["D0"]


def test_mirror_of_nets():
    assert B.mirror("D0_P") == "D0_N" and B.mirror("Z_N") == "Z_P"
    assert B.images_of("udsel_term100")["M1"] == "M2"
    assert "E0" not in B.images_of("udsel_mux2_x1")    # E0 maps to E0 (Q1/Q2) and E1 (Q5/Q6)
