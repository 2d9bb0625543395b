"""The kit's 1.2 V logic into Udsel and back, with the kit's own cells (ngspice).

udsel.characterisation.converters: the kit's sg13g2_inv_1 (its transistor netlist from
libs.ref/sg13g2_stdcell/spice, on the kit's VDD of the corner) drives udsel_ls12, whose Z
drives udsel_cmos2cml's A; a second ls12 takes cmos2cml's PD from a second kit inverter; and
udsel_cml2cmos12 drives a kit sg13g2_inv_1 as its load. Extracted layouts, at typ, slow and
fast. Damaged circuits (ls12 without its cross-coupled pair, VDD and VCC swapped at ls12 or
cml2cmos12) must fail the same checks.
"""
from __future__ import annotations

import pytest

from udsel.characterisation import converters as C
from udsel.characterisation.benches import BIAS_SOURCE

CORNERS = ("typ", "slow", "fast")
needs_ngspice = pytest.mark.usefixtures("tools_ngspice")


@pytest.fixture(scope="module")
def extracted(built_library):
    return C.netlists([C.LS, C.CMOS2CML, C.C2C, BIAS_SOURCE])


@needs_ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_kit_logic_drives_cmos2cml_and_pd_through_ls12(extracted, corner):
    r = C.up(corner, extracted)
    print(corner, r.samples, r.dc)
    assert r.ok, "\n".join(r.failures)


@needs_ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_cml2cmos12_drives_a_kit_inverter(extracted, corner):
    r = C.down(corner, extracted)
    print(corner, r.samples, r.dc)
    assert r.ok, "\n".join(r.failures)


# ---------------------------------------------------------------- the checks can fail

@pytest.fixture(scope="module")
def handwritten():
    return C.netlists([C.LS, C.CMOS2CML, C.C2C, BIAS_SOURCE], source="netlist")


@needs_ngspice
def test_handwritten_netlists_pass(handwritten):
    """The damaged runs below start from these netlists: intact, they pass."""
    assert C.up("typ", handwritten).ok
    assert C.down("typ", handwritten).ok


@needs_ngspice
def test_ls12_without_cross_coupled_pair_is_caught(handwritten):
    bad = dict(handwritten, **{C.LS: C.damaged_ls12(("MP1", "MP2"))})
    r = C.up("typ", bad)
    assert not r.ok
    assert any("ls12 Z" in f for f in r.failures), r.failures


@needs_ngspice
def test_ls12_with_vdd_and_vcc_swapped_is_caught(handwritten):
    r = C.up("typ", handwritten, swap_supplies=True)
    assert not r.ok
    assert any("ls12 Z" in f for f in r.failures), r.failures


@needs_ngspice
def test_cml2cmos12_with_vdd_and_vcc_swapped_is_caught(handwritten):
    r = C.down("typ", handwritten, swap_supplies=True)
    assert not r.ok, r.samples


# ---------------------------------------------------------------- ls12 input levels

def _documented_levels(text: str, key: str = "udsel_ls12 A") -> dict[tuple[str, float], tuple]:
    """(corner, temp) -> (vil, vih) from docs/supply.md's CMOS input level table."""
    import re
    head = re.search(r"^\| input \| (.*) \|$", text, re.M).group(1).split(" | ")
    row = re.search(rf"^\| {key} \| (.*) \|$", text, re.M).group(1).split(" | ")
    out = {}
    for h, v in zip(head, row):
        c, t, _ = h.split()
        out[(c, float(t))] = tuple(float(x) for x in v.split(" / "))
    return out


def _outside_spec(levels: dict) -> list[str]:
    """ls12's A is specified VIL <= 0.3 VDD, VIH >= 0.7 VDD (docs/supply.md): every measured
    switching point must lie between those, at the kit's VDD of the corner."""
    from udsel.characterisation.spice import kit_vdd
    bad = []
    for (c, t), (vil, vih) in levels.items():
        vdd = kit_vdd(c)
        if not (0.3 * vdd < vil <= vih < 0.7 * vdd):
            bad.append(f"{c} {t:g} C: {vil} / {vih} V outside {0.3 * vdd:.3f} .. {0.7 * vdd:.3f}")
    return bad


@needs_ngspice
def test_ls12_levels_meet_their_specification():
    from pathlib import Path

    from udsel.characterisation.benches import input_levels
    text = (Path(__file__).resolve().parents[1] / "docs" / "supply.md").read_text()
    doc = _documented_levels(text)
    assert {c for c, _ in doc} == set(CORNERS) and len(doc) == 6
    assert _outside_spec(doc) == []
    # the table is the measurement (one condition measured again)
    got = input_levels(C.LS, "A", "slow", 125.0)
    assert (round(got["vil"], 2), round(got["vih"], 2)) == doc[("slow", 125.0)]
    # a damaged table (one VIH above 0.7 VDD) is caught
    bad = dict(doc)
    bad[("fast", 27.0)] = (doc[("fast", 27.0)][0], 0.95)
    assert _outside_spec(bad)


# ------------------------------------------- 2.5 V CMOS input levels (PD, udsel_cmos2cml A)

VIL_MAX, VIH_MIN = 0.8, 1.9      # V, specification §4.3: PD of every cell and A of cmos2cml


def _vcc_rows(text: str) -> dict[str, dict[tuple[str, float], tuple]]:
    """Every 0 / VCC CMOS input of docs/supply.md's level table (all but ls12's A, which
    swings 0 .. VDD): 'cell pin' -> (corner, temp) -> (vil, vih)."""
    import re
    keys = re.findall(r"^\| (udsel_\w+ \w+) \| [0-9]", text, re.M)
    return {k: _documented_levels(text, k) for k in keys if k != "udsel_ls12 A"}


def _outside_vcc_spec(rows: dict) -> list[str]:
    """Each measured switching point must lie strictly inside (VIL_MAX, VIH_MIN): a cell that
    switched at or below 0.8 V, or needed 1.9 V or more, fails."""
    return [f"{k} {c} {t:g} C: {vil} / {vih} V" for k, levels in rows.items()
            for (c, t), (vil, vih) in levels.items()
            if not (VIL_MAX < vil <= vih < VIH_MIN)]


@needs_ngspice
def test_pd_and_a_levels_meet_their_specification():
    """PD of every measured cell and udsel_cmos2cml's A switch between VIL 0.8 V and VIH 1.9 V
    at every corner and temperature of the table; the table is the measurement (udsel_ef_x2
    PD, the highest VIH, measured again at fast 125 C), and a table one point past either
    limit, in one row among the others, fails."""
    from pathlib import Path

    from udsel.characterisation.benches import input_levels
    text = (Path(__file__).resolve().parents[1] / "docs" / "supply.md").read_text()
    rows = _vcc_rows(text)
    assert "udsel_cmos2cml A" in rows and "udsel_mux2_x1 PD" in rows and len(rows) >= 10
    assert all(len(v) == 6 for v in rows.values())
    assert _outside_vcc_spec(rows) == []
    got = input_levels("udsel_ef_x2", "PD", "fast", 125.0)
    assert (round(got["vil"], 2), round(got["vih"], 2)) == rows["udsel_ef_x2 PD"][("fast", 125.0)]
    for key, cond, pt, want_fail in (
            ("udsel_ef_x2 PD", ("fast", 125.0), (1.66, VIH_MIN), True),         # VIH at the limit
            ("udsel_ef_x2 PD", ("fast", 125.0), (1.66, VIH_MIN - 0.01), False),
            ("udsel_cmos2cml A", ("typ", 27.0), (VIL_MAX, 1.18), True),         # VIL at the limit
            ("udsel_cmos2cml A", ("typ", 27.0), (VIL_MAX + 0.01, 1.18), False)):
        bad = {k: dict(v) for k, v in rows.items()}
        bad[key][cond] = pt
        assert bool(_outside_vcc_spec(bad)) is want_fail, (key, cond, pt)
