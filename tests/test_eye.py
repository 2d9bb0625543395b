"""PRBS7 eye of udsel_mux2_x1, pre-layout against extracted (udsel.characterisation.eye,
docs/eye.md; specification §8.1: the data-rate cost of layout).

* the PRBS7 generator has period 127 with 64 ones, and the eye measurement itself fails a
  waveform with one bit wrong (opening < 0, decoded bits differ) and a slower one;
* at a fixed rate (typ 27 C) both views decode to the PRBS7 bits and the extracted eye is
  smaller than the pre-layout eye;
* a copy of the extracted DUT with 50 fF more on Z_P gives a smaller eye than the undamaged
  extracted DUT: the bench sees layout parasitics;
* the full rate search at typ, pre and post, reproduces the typ row of the committed
  docs/eye.md (rates to its 0.1 Gb/s) and the post-layout rate is the lower; a doc copy with
  a changed rate is caught;
* the search entered at the documented rate (as the command runs it) gives the rate of the
  sweep from 20 Gb/s for any entry point (a synthetic opening).

Nothing here skips: a missing ngspice, kit, layout or extraction is an error.
"""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import listed_miss

from udsel.characterisation import eye as E

DOC = Path(__file__).resolve().parents[1] / "docs" / "eye.md"
RATE = E.FIXED_RATE


@pytest.fixture(scope="module")
def subs(built_library):
    if shutil.which("ngspice") is None:
        pytest.fail("required tool not on PATH: ngspice", pytrace=False)
    return {v: E.subckts(v) for v in E.VIEWS}


@pytest.fixture(scope="module")
def fixed(subs):
    return {v: E.simulate(v, "typ", RATE, subs[v]) for v in E.VIEWS}


def test_prbs7_and_measure_can_fail():
    p = E.prbs7(254)
    assert p[:127] == p[127:] and sum(p[:127]) == 64 and len(set(p)) == 2
    # a synthetic NRZ waveform (exponential settling, time constant tau) through measure()
    _, info = E.deck("typ", RATE)
    ui = info["ui"] * 1e-12
    bits = info["bits"]
    tt = np.arange(0, len(bits) * ui, ui / 50)

    def wave(bits, tau):
        v, out = -0.3, []
        for t in tt:
            n = min(int(t / ui), len(bits) - 1)
            v += (0.3 * (2 * bits[n] - 1) - v) * (1 - np.exp(-(ui / 50) / tau))
            out.append(v)
        return np.array(out)

    good = E.measure(tt, wave(bits, 0.2 * ui), info, 0.3)
    slow = E.measure(tt, wave(bits, 0.6 * ui), info, 0.3)
    assert good["decoded"] == good["sent"] and good["opening"] > 0.9
    assert 0 < slow["opening"] < good["opening"] - 0.1
    flipped = list(bits)
    n = info["first"] + 40
    flipped[n] = 1 - flipped[n]
    bad = E.measure(tt, wave(flipped, 0.2 * ui), info, 0.3)
    assert bad["opening"] < 0 and bad["decoded"] != bad["sent"] and bad["horizontal"] == 0


def test_hinted_search_equals_sweep(monkeypatch):
    """The search entered at a hint (as `python -m udsel.characterisation.eye` enters it at
    the documented rate) gives the very rate of the sweep from 20 Gb/s for any hint, with an
    opening that falls with the rate; an exact hint costs 2 coarse runs. A search that took
    the hint's step pair on trust (no run) is told apart."""
    import random
    rnd = random.Random(5)
    calls: list[float] = []

    def fake(view, cond, rate, subs=None, keep=None):
        calls.append(rate)
        opening = 1.0 - rate / limit                 # falls with the rate
        return E.Eye(view, cond, rate, 0.3, opening, 1.0, 0.0)
    monkeypatch.setattr(E, "simulate", fake)
    trusted_wrong = 0
    for _ in range(400):
        limit = rnd.uniform(30.0, 900.0)            # opening 70 % at limit * 0.3
        calls.clear()
        plain = E.search("post", "typ", {}, log=lambda s: None)
        n_plain = len(calls)
        for hint in (plain.rate, plain.rate + rnd.uniform(-50, 50), rnd.uniform(0, 500), None,
                     float("nan")):
            calls.clear()
            got = E.search("post", "typ", {}, log=lambda s: None, hint=hint)
            assert (got.rate == plain.rate) or (got.rate != got.rate and plain.rate != plain.rate)
            assert len(calls) == len(set(calls))
            if hint == plain.rate and plain.rate == plain.rate:
                assert len(calls) == 2 + E.BISECT <= n_plain
        if plain.rate == plain.rate:                 # a damaged doc rate, its pair not checked
            trusted_wrong += _trusting(plain.rate + 2 * E.RATE_STEP, fake) != plain.rate
    assert trusted_wrong > 0


def _trusting(hint: float, sim) -> float:
    """A damaged search: bisects the sweep pair around the hint without checking it."""
    k = int(hint // E.RATE_STEP)
    good, bad = sim("post", "typ", k * E.RATE_STEP), sim("post", "typ", (k + 1) * E.RATE_STEP)
    for _ in range(E.BISECT):
        e = sim("post", "typ", (good.rate + bad.rate) / 2)
        good, bad = (e, bad) if e.opening >= E.THRESHOLD else (good, e)
    return E.interpolate(good, bad)


def test_fixed_rate_post_below_pre(fixed, subs):
    pre, post = fixed["pre"], fixed["post"]
    print(f"{RATE:g} Gb/s typ: pre {pre.opening:.3f} ({pre.horizontal:.2f} UI), "
          f"post {post.opening:.3f} ({post.horizontal:.2f} UI)")
    assert "extracted by kpex" in subs["post"]["dut.sp"]
    assert "extracted by kpex" in subs["post"]["helpers.sp"]
    assert "generated from CDL" in subs["pre"]["dut.sp"]
    for e in (pre, post):
        assert e.sent == E.prbs7() and e.decodes, e.view
        assert e.vdc > 0.3
    assert post.opening < pre.opening - 0.05


def test_damaged_extraction_lowers_eye(fixed, subs):
    s = dict(subs["post"])
    s["dut.sp"] = E.add_cap(s["dut.sp"], "Z_P", 50e-15)
    assert s["dut.sp"] != subs["post"]["dut.sp"] and "Ceye_damage Z_P VSS 5e-14" in s["dut.sp"]
    dmg = E.simulate("post", "typ", RATE, s)
    print(f"damaged (+50 fF on Z_P): {dmg.opening:.3f}, undamaged {fixed['post'].opening:.3f}")
    assert dmg.opening < fixed["post"].opening - 0.05


def _doc_rates(text: str) -> tuple[float, float]:
    m = re.search(r"^\| typ 27 C \| ([\d.]+) \| ([\d.]+) \|", text, re.M)
    assert m, "docs/eye.md has no typ row"
    return float(m.group(1)), float(m.group(2))


def test_rate_search_typ_matches_doc(subs):
    text = DOC.read_text()
    pre = E.search("pre", "typ", subs["pre"])
    post = E.search("post", "typ", subs["post"])
    print(f"typ: pre {pre.rate:.1f} Gb/s ({pre.seconds:.0f} s), post {post.rate:.1f} Gb/s "
          f"({post.seconds:.0f} s), post/pre {post.rate / pre.rate:.2f}")
    assert post.rate < pre.rate
    now = (round(pre.rate, 1), round(post.rate, 1))
    assert _doc_rates(text) == now, f"docs/eye.md {_doc_rates(text)} != measured {now}"
    damaged = re.sub(r"^(\| typ 27 C \| )[\d.]+", r"\g<1>999.9", text, flags=re.M)
    assert _doc_rates(damaged) != now


RATE_MIN = {"typ 27 C": 120.0, "slow 125 C": 100.0}    # Gb/s, specification §8.1
COST_MAX = 0.15                                         # of the pre-layout rate, §8.1


def _targets_missed(text: str) -> list[str]:
    """Rows of docs/eye.md (typ measured again above; slow from the same search) against the
    specification: the extracted rate at least RATE_MIN, the layout cost at most COST_MAX."""
    out = []
    for cond, least in RATE_MIN.items():
        m = re.search(rf"^\| {cond} \| ([\d.]+) \| ([\d.]+) \|", text, re.M)
        assert m, f"docs/eye.md has no {cond} row"
        pre, post = float(m.group(1)), float(m.group(2))
        if post < least:
            out.append(f"{cond}: {post} Gb/s extracted < {least}")
        if 1 - post / pre > COST_MAX:
            out.append(f"{cond}: layout cost {1 - post / pre:.1%} > {COST_MAX:.0%}")
    return out


def test_rate_targets():
    """Specification §8.1, judged on docs/eye.md (a listed shortfall while missed); a table
    just inside every limit passes and one 0.1 Gb/s short of a rate fails."""
    text = DOC.read_text()
    missed = _targets_missed(text)
    listed_miss("layout cost of udsel_mux2_x1", not missed, "; ".join(missed) or "met")
    inside = re.sub(r"^\| typ 27 C \| [\d.]+ \| [\d.]+ \|", "| typ 27 C | 141.0 | 120.0 |", text,
                    flags=re.M)
    inside = re.sub(r"^\| slow 125 C \| [\d.]+ \| [\d.]+ \|", "| slow 125 C | 117.0 | 100.0 |",
                    inside, flags=re.M)
    assert _targets_missed(inside) == []
    short = inside.replace("| slow 125 C | 117.0 | 100.0 |", "| slow 125 C | 117.0 | 99.9 |")
    assert _targets_missed(short) == ["slow 125 C: 99.9 Gb/s extracted < 100.0"]
    costly = inside.replace("| typ 27 C | 141.0 | 120.0 |", "| typ 27 C | 141.3 | 120.0 |")
    assert len(_targets_missed(costly)) == 1
