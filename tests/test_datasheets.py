"""Every datasheet states its standby limit and the value measured at 125 C at every corner
(typ, slow, fast), or says why a cell has none to measure; and each one came from the cell's
own record (its limit). The toggle-rate sweep, entered at the committed rate as `udsel
characterise` enters it, returns the rate of the full sweep."""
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


def test_toggle_sweep_entered_at_hint_equals_full_sweep(monkeypatch):
    """The toggle-rate sweep entered at a hint (`udsel characterise` gives the committed
    datasheet's rate) returns the rate, the same float, of the sweep from its lowest
    frequency, for any hint and a ratio that falls with the frequency (a synthetic output
    here, no ngspice): an exact hint costs 2 runs, "above the sweep" 1. A sweep that took
    the hint's pair on trust is told apart."""
    import math
    import random

    import numpy as np

    from udsel.characterisation import timing as T
    t = T.TIMING["udsel_mux2_x1"]
    cond = T.CONDITIONS["typ"]
    runs: list[float] = []
    state = {}

    def fake_run(deck, subs=None, collect=(), tables=None, timeout=0):
        f = float(re.search(r"SIN\(\S+ \S+ ([\d.e+-]+)g", deck).group(1))
        runs.append(f)
        amp = 0.3 * state["gain"](f)          # differential amplitude, DC swing 0.3 V
        tt = np.linspace(0, (0.5 + 8 / f) * 1e-9, 4000)
        tables["wave.txt"] = {"time": tt, "dout": amp * np.sin(2 * math.pi * f * 1e9 * tt)}
        return {}
    monkeypatch.setattr(T, "run_deck", fake_run)
    monkeypatch.setattr(T, "_subckts", lambda t: {})
    rnd = random.Random(3)
    trusted_wrong = 0
    for _ in range(60):
        fc = rnd.uniform(0.5, 120.0)
        state["gain"] = lambda f, fc=fc: 1 / math.sqrt(1 + (f / fc) ** 2)
        runs.clear()
        full = T.toggle_rate(t, cond, 0.02, dc_swing=0.3, log=lambda s: None)
        for hint in (full["fmax_ghz"] if not full["above"] else math.inf,
                     rnd.uniform(0.5, 80.0), math.inf, 0.1, None):
            runs.clear()
            got = T.toggle_rate(t, cond, 0.02, dc_swing=0.3, log=lambda s: None, hint=hint)
            assert got["above"] == full["above"]
            assert (got["fmax_ghz"] == full["fmax_ghz"]
                    or (math.isnan(got["fmax_ghz"]) and math.isnan(full["fmax_ghz"])))
            assert len(runs) == len(set(runs))
        exact = full["fmax_ghz"] if not full["above"] else math.inf
        runs.clear()
        T.toggle_rate(t, cond, 0.02, dc_swing=0.3, log=lambda s: None, hint=exact)
        assert len(runs) == (1 if full["above"] else 2)
        if not full["above"] and not math.isnan(full["fmax_ghz"]):
            freqs = (1.0, 2.0, 4.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0, 64.0)
            k = sum(1 for f in freqs if f <= full["fmax_ghz"] * 1.6)   # a damaged entry
            if 0 < k < len(freqs):                                  # its pair, not checked
                r0, r1 = (state["gain"](f) for f in freqs[k - 1:k + 1])
                lf0, lf1 = math.log(freqs[k - 1]), math.log(freqs[k])
                trusted = math.exp(lf0 + (lf1 - lf0) * (r0 - 0.7) / (r0 - r1))
                trusted_wrong += abs(trusted - full["fmax_ghz"]) > 0.05
    assert trusted_wrong > 0
