"""Every datasheet states its standby limit and the value measured at 125 C at every corner
(typ, slow, fast), or says why a cell has none to measure; and each one came from the cell's
own record (its limit)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from udsel.cells import record

ROOT = Path(__file__).resolve().parents[1]
AMPS = r"[\d.]+ [fpnum]?A"


def standby(cell: str, text: str) -> dict | None:
    """{'values': [typ, slow, fast], 'limit': str} from a datasheet text; None for tie cells."""
    rec = record.load(cell)
    if rec.has_logic:
        m = re.search(rf"\| standby current, 125 C \(VCC pin, PD = VCC\) \| ({AMPS}) \| ({AMPS}) \| "
                      rf"({AMPS}) \| limit ({AMPS}) at every corner: (pass|\*\*FAIL\*\*)", text)
        return m and {"values": m.groups()[:3], "limit": m.group(4), "verdict": m.group(5)}
    if "Standby: not simulated" in text or "Standby: nothing to simulate" in text:
        return None
    m = re.search(rf"\| VCC pin, [^|]+ \| ({AMPS}) \| ({AMPS}) \| ({AMPS}) \| limit ({AMPS}): "
                  r"(pass|\*\*FAIL\*\*) \|", text)
    return m and {"values": m.groups()[:3], "limit": m.group(4), "verdict": m.group(5)}


@pytest.mark.parametrize("cell", record.cells())
def test_datasheet_states_standby(cell):
    text = (ROOT / "datasheets" / f"{cell}.md").read_text()
    rec = record.load(cell)
    got = standby(cell, text)
    if rec.layout in ("tap", "guard", "fill"):
        assert got is None, "a tie cell or filler has nothing simulated to report"
        return
    assert got, f"{cell}: no standby row with typ/slow/fast values and a limit"
    assert got["limit"] == f"{rec.standby * 1e9:.3g} nA"
    assert got["verdict"] == "pass"


def test_damaged_datasheet_fails():
    cell = "udsel_mux2_x1"
    text = (ROOT / "datasheets" / f"{cell}.md").read_text()
    bad = re.sub(r"(\| standby current, 125 C \(VCC pin, PD = VCC\) \|( [^|]+ \|){2})[^|]+ \|",
                 r"\1", text)
    assert bad != text and standby(cell, bad) is None
    cell = "udsel_term50"
    text = (ROOT / "datasheets" / f"{cell}.md").read_text()
    bad = text.replace("limit 100 nA", "limit 100 nA ")
    assert bad != text and standby(cell, bad) is None
