"""Enable and disable (three-state) arcs of the line drivers on the EXTRACTED layout.

A driver's outputs are off (Hi-Z) while PD = 1; PD is the ``three_state`` pin of its Liberty
outputs. One ngspice run per PD slew x load point, on the bench of
udsel.characterisation.timing (extracted driver, extracted udsel_bias on VB, the line
terminated by extracted udsel_term50, ``load`` on each line pin), A static:

    A = 1: PD rises (disable, 1 -> Z), A falls while off, PD falls (enable, Z -> 0),
           PD rises (disable, 0 -> Z), A rises while off, PD falls (enable, Z -> 1).

Each power-down lasts ``OFF`` ns, so the enable starts from a settled power-down (nearly:
drv_x4 at slow, PD slew 0.05 ns and load 0.05 pF, enables in 404, 430, 443, 446 ps after
10, 12, 16, 20 ns off). A toggles ``A_SETTLE`` ns before the enable, not earlier: until the
disable has decayed the tail still carries current and A flips the sign of the line, a
step far faster than the decay (drv_x4 at slow, 125 C, still carries about 60 % of its tail
5 ns after PD rises; with A toggling then, mid-power-down, the run measured A's edge, not
the disable). The disable is measured only up to A's toggle, and by then the line must
have settled (below ``SETTLED`` of its driven value); a disable slower than that raises.

* delay: PD crossing VCC/2 to the differential line voltage crossing 50 % of its driven
  value (disable: of the value before the edge, decaying, before A toggles; enable: of the
  value at the end of the run's enable window, building up);
* transition: 20-80 % of that step (between the driven value and zero).
Rise/fall name the _P output: Z -> 1 is the enable with A = 1, 1 -> Z the disable from
A = 1.
"""
from __future__ import annotations

import math

import numpy as np

from .spice import VCC, run_deck
from .timing import (FRACTION, SLEWS, CellTiming, Condition, TIMING, _level, _pwl, _source,
                     _subckts, deck, loads_for)

OFF = 10.0      # ns in power-down before each enable (specification §9.7)
ON = 4.0        # ns after an enable before the next disable
A_SETTLE = 1.0  # ns from A's toggle (while off) to the enable
SETTLED = 0.02  # the line at A's toggle, a fraction of its driven value
STEP = 2.0      # ps, maximum time step


class TristateError(RuntimeError):
    pass


def pd_slews() -> tuple[float, ...]:
    return SLEWS["cmos"]


def _cross(tt, v, level: float, t0: float, t1: float) -> float:
    """First crossing of ``level`` by ``v`` in [t0, t1] ns (either direction)."""
    m = np.where((tt >= t0) & (tt <= t1))[0]
    for a, b in zip(m[:-1], m[1:]):
        if (v[a] - level) * (v[b] - level) <= 0 and v[a] != v[b]:
            return float(tt[a] + (tt[b] - tt[a]) * (level - v[a]) / (v[b] - v[a]))
    return math.nan


def simulate(t: CellTiming, cond: Condition, pd_slew: float, load: float,
             subs: dict[str, str] | None = None) -> dict:
    """One run: delays and transitions of the four edges (ns)."""
    if t.kind != "driver":
        raise TristateError(f"{t.cell}: not a three-state driver (kind {t.kind})")
    (base,) = [b for b, k in t.inputs.items() if k != "cmos"]
    r = pd_slew / FRACTION
    ra = SLEWS["cml"][1] / FRACTION
    t_dis1 = ON
    t_en1 = t_dis1 + OFF
    t_dis2 = t_en1 + ON
    t_en2 = t_dis2 + OFF
    tstop = t_en2 + ON
    pd = [(0, 0), (t_dis1, 0), (t_dis1 + r, VCC), (t_en1, VCC), (t_en1 + r, 0),
          (t_dis2, 0), (t_dis2 + r, VCC), (t_en2, VCC), (t_en2 + r, 0)]
    # A toggles late in the power-down, once the disable has decayed (see the docstring)
    a_fall, a_rise = t_en1 - A_SETTLE, t_en2 - A_SETTLE
    lines = []
    for pol in ("P", "N"):
        p = pol == "P"
        hi, lo = _level("data", 1, p), _level("data", 0, p)
        a = [(0, hi), (a_fall, hi), (a_fall + ra, lo), (a_rise, lo), (a_rise + ra, hi)]
        lines += _source(base, pol, t.inputs[base], f"PWL({_pwl(a)})")
    lines.append(f"Vpd pd 0 PWL({_pwl(pd)})")
    d = deck(t, cond, load, lines, tstop, STEP)
    tables: dict = {}
    run_deck(d, subs or _subckts(t), collect=("wave.txt",), tables=tables, timeout=1800)
    tt = np.asarray(tables["wave.txt"]["time"]) * 1e9
    v = np.asarray(tables["wave.txt"]["dout"])

    def at(x):
        return float(np.interp(x, tt, v))

    out = {}
    for name, t_edge, enable, t_tog in (("dis_1z", t_dis1, False, a_fall),
                                        ("en_z0", t_en1, True, None),
                                        ("dis_0z", t_dis2, False, a_rise),
                                        ("en_z1", t_en2, True, None)):
        tc = t_edge + r / 2                       # PD crosses VCC/2
        # a disable's window ends where A starts to toggle
        end = t_edge + ON - 0.05 if enable else t_tog
        driven = at(end) if enable else at(t_edge - 0.01)
        if abs(driven) < 0.05:
            raise TristateError(f"{t.cell} {cond.name}: no driven line around {name} "
                                f"({driven * 1e3:.1f} mV)")
        if not enable and abs(at(end)) > SETTLED * abs(driven):
            raise TristateError(f"{t.cell} {cond.name} PD slew {pd_slew} load {load}: {name} "
                                f"not settled when A toggles ({at(end) / driven:.1%} of "
                                f"the driven value {OFF - A_SETTLE:g} ns after PD)")
        t50 = _cross(tt, v, 0.5 * driven, tc - r, end)
        a, b = (0.2, 0.8) if enable else (0.8, 0.2)
        t_a = _cross(tt, v, a * driven, tc - r, end)
        t_b = _cross(tt, v, b * driven, t_a if not math.isnan(t_a) else tc, end)
        if any(math.isnan(x) for x in (t50, t_a, t_b)):
            raise TristateError(f"{t.cell} {cond.name} PD slew {pd_slew} load {load}: {name} "
                                "not measured (no crossing)")
        out[name] = {"delay": t50 - tc, "transition": t_b - t_a, "driven": driven}
    return out


def characterise(cell: str, cond: Condition, log=print) -> dict:
    """Tables (PD slew x load) of the enable and disable arcs of one driver."""
    t = TIMING[cell]
    subs = _subckts(t)
    slews, loads = pd_slews(), loads_for(t)
    grid = {}
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            grid[i, j] = simulate(t, cond, s, c, subs)
            log(f"    {cell} {cond.name} PD slew {s} ns load {c} pF: "
                + ", ".join(f"{k} {e['delay'] * 1e3:.0f}ps" for k, e in grid[i, j].items()))

    def tab(edge: str, field: str) -> list[list[float]]:
        return [[grid[i, j][edge][field] for j in range(len(loads))] for i in range(len(slews))]

    # _P output: enable Z -> 1 is cell_rise, Z -> 0 cell_fall; disable 0 -> Z cell_rise,
    # 1 -> Z cell_fall (Liberty's convention for three_state_disable)
    return {"slews": list(slews), "loads": list(loads),
            "enable": {"cell_rise": tab("en_z1", "delay"), "cell_fall": tab("en_z0", "delay"),
                       "rise_transition": tab("en_z1", "transition"),
                       "fall_transition": tab("en_z0", "transition")},
            "disable": {"cell_rise": tab("dis_0z", "delay"), "cell_fall": tab("dis_1z", "delay"),
                        "rise_transition": tab("dis_0z", "transition"),
                        "fall_transition": tab("dis_1z", "transition")},
            "off_ns": OFF, "on_ns": ON}
