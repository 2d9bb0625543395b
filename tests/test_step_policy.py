"""The table benches' two step policies (udsel.characterisation.timing: REFERENCE writes the
Liberty, TABLES is the faster candidate measured in docs/char_time.md).

* REFERENCE's deck is the table deck as it was before the policies existed, to the byte (so
  the Liberty and every cached result stay what they were).
* On one point of udsel_mux2_x1 at typ (the fastest input ramp, the smallest load: the
  sharpest edges) TABLES gives every edge's delay and transition within 0.2 ps or 1 % and its
  energy within 1e-4 pJ or 1 % of REFERENCE, with fewer time points.
* The comparison fails a deck whose steps are coarse enough to move an entry: TABLES with a
  200 ps largest step, the default tolerances and linear crossings.
"""
from __future__ import annotations

from dataclasses import replace

import pytest

from conftest import require
from udsel.characterisation import timing as T

CELL = "udsel_mux2_x1"


def _point(policy):
    t = T.TIMING[CELL]
    arc = t.arcs[0]
    w = T.simulate(t, T.CONDITIONS["typ"], T.slews_for(t, arc)[0], T.loads_for(t)[0],
                   policy=policy)
    return T.measure_edges(w), len(w["time"])


def _misses(ref, new) -> list[str]:
    out = []
    for a, b in zip(ref, new):
        for what, x, y, floor in (("delay", a.delay, b.delay, 0.2e-3),
                                  ("transition", a.transition, b.transition, 0.2e-3),
                                  ("energy", a.energy, b.energy, 1e-4)):
            if abs(y - x) > max(floor, 0.01 * abs(x)):
                out.append(f"{a.arc} {'rise' if a.out_rise else 'fall'} {what} {x:.6g} -> "
                           f"{y:.6g}")
    return out


def test_reference_deck_is_the_old_deck():
    t = T.TIMING[CELL]
    ramps = {b: 0.01 / T.FRACTION for b in t.inputs}
    sch = T.schedule(t, max(ramps.values()))
    step = max(0.2, min(2.0, 1000 * min(ramps.values()) / 20))
    src = T.input_sources(t, sch, ramps, vdd=T.kit_vdd("typ"))
    old = T.deck(t, T.CONDITIONS["typ"], 0.005, src, sch.tstop, step)
    assert T.deck(t, T.CONDITIONS["typ"], 0.005, src, sch.tstop, step,
                  policy=T.REFERENCE) == old
    assert f"tran {step}p {sch.tstop}n 0 {step}p" in old


@pytest.fixture(scope="module")
def reference(built_library):
    require("ngspice")
    return _point(T.REFERENCE)


def test_tables_policy_within_the_bound(reference):
    ref, n_ref = reference
    new, n_new = _point(T.TABLES)
    print(f"time points: reference {n_ref}, tables {n_new}")
    assert len(new) == len(ref) == 8
    assert n_new < n_ref / 4
    assert _misses(ref, new) == []


def test_coarse_steps_fail_the_bound(reference):
    ref, _ = reference
    coarse = replace(T.TABLES, name="coarse", tmax_ps=200.0, options="method=gear",
                     integrate=False, cubic=False)
    new, _ = _point(coarse)
    missed = _misses(ref, new)
    print(missed)
    assert missed
