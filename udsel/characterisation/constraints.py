"""Timing checks of the latch-type cells on the EXTRACTED layout: setup, hold and minimum
pulse width of the enable (the record's ``latch`` input, CK), by bisection on ngspice runs.
Edge-triggered cells (the record's ``edge``: a master-slave flip-flop) are checked the same
way with CK inverted: the master latch is transparent while CK = 0 and closes when CK
rises, so setup and hold are against the rising CK edge and the delays of the push-out
criterion are CK-to-output (the output moves after the edge, not with the data), taken from
the start of the CK ramp (``EDGE_FROM``: from the CK crossing a slow CK edge gives a delay
near zero or below it, of which 10 % is no criterion: measured -0.8 ps at slow 125 C with a
0.16 ns CK transition); their
minimum pulse widths are both the CK low pulse (the master takes the new value) and the CK
high pulse (the slave passes it on). The state at t = 0 is stated (``.ic``, the old value).

A latch is transparent while CK = 1 and closes when CK falls, so every check is against
the falling CK edge (the differential zero crossing of CK). The bench is the one of
udsel.characterisation.timing (extracted cell, VB from an extracted udsel_bias, select-level
inputs shifted by a reference Vbe, load ``loads_for(cell)[1]`` on each output pin).

"Held": the differential output has the expected sign and at least ``HELD`` of the steady
swing (the swing of the same run at t = 0, an operating point with the latch transparent).

* setup of input X, edge r/f (X rising / falling to its new value): X is at its old value
  while the latch is transparent and moves to the new value (its differential crossing)
  ``s`` before the CK crossing. The setup time is the smallest ``s`` for which the new value is held from ``EVAL`` ns after
  the close to the end of the run (``WINDOW`` ns after it) AND the X-to-output delay
  (crossing to crossing) is at most ``PUSH_OUT`` times the delay of the earliest arrival
  tried (the usual 10 % push-out).
* hold of input X, edge r/f (X's own transition after the edge, as Liberty names a hold
  table: r is X rising): X has long been at the value the cell must keep (r: 0, f: 1; the
  latch shows it) and moves away ``h`` after the CK crossing (h < 0: before it). The hold
  time is the smallest ``h`` for which the output stays within 1 - ``HELD`` of the swing
  of the undisturbed run (X never moving away) over the whole run. The undisturbed run is the reference because
  the CK edge alone dips a CML latch's output (the tail current passes from the input pair
  to the latching pair): measured about 23 % on udsel_latch_x1 at typ.
* minimum pulse width (CK high): the latch holds the old value (CK = 0) while X has its new
  value; CK rises and falls again ``w`` later (crossing to crossing); the smallest ``w``
  for which the new value is held from ``EVAL`` ns after the close AND the CK-to-output
  delay is at most ``PUSH_OUT`` times that of the widest pulse tried, worst over rising and
  falling X. The delay starts at the opening CK crossing for a latch; for a flip-flop at
  the start of the ramp of the rising CK edge that moves its output (the pulse's opening
  edge for the high pulse, its closing edge for the low pulse), as its setup (EDGE_FROM).

X is every data and select input of the cell; the other inputs sit at the first assignment
(in port order) for which X decides the output (the record's function). The constrained
input ramps at the middle CML slew; each check is a table over the CK slews (1-D,
related_pin_transition). Bisection stops within ``RESOLUTION`` ns and reports the passing
end, so every value is on the safe side of the boundary by at most that much.
"""
from __future__ import annotations

import itertools
import math
import numpy as np

from ..cells import record
from .spice import run_deck
from .timing import (FRACTION, IC_SETTLE, SLEWS, CellTiming, Condition, TIMING, _level, _pwl,
                     _source, _subckts, deck, loads_for)

EVAL = 0.1          # ns after the closing CK crossing from which the value must be held
WINDOW = 0.3        # ns: the run ends this long after the closing CK crossing
HELD = 0.9          # fraction of the steady swing (specification §9.5, as the next three)
PUSH_OUT = 1.1      # setup: input-to-output delay at most this times the undisturbed one
RESOLUTION = 0.0005  # ns (0.5 ps)
T_CLOSE = 0.6       # ns: the closing CK crossing of the setup/hold runs
BRACKET = (-0.1, 0.2)  # ns: search range of setup and hold
PW_BRACKET = (0.0, 0.3)  # ns: search range of the pulse width
EDGE_FROM = "ramp start"  # flip-flops: CK-to-output delays from the start of the CK ramp


class ConstraintError(RuntimeError):
    pass


def constrained_inputs(cell: str) -> list[str]:
    """Inputs checked against the enable: every data and select input of a latch cell."""
    rec = record.load(cell)
    enable = rec.latch or rec.edge
    if not enable:
        return []
    return [b for b in rec.inputs if b != enable and rec.inputs[b] != "cmos"]


def sensitising(cell: str, base: str) -> dict[str, int]:
    """Static bits of the other inputs for which ``base`` decides the output (port order)."""
    rec = record.load(cell)
    enable = rec.latch or rec.edge
    others = [b for b in rec.inputs if b not in (base, enable)]
    for bits in itertools.product((0, 1), repeat=len(others)):
        a = dict(zip(others, bits))
        a[enable] = 1
        lo, hi = rec.value({**a, base: 0}), rec.value({**a, base: 1})
        if lo != hi:
            return {**a, base: 0}
    raise ConstraintError(f"{cell}: no assignment of the other inputs lets {base} reach "
                          f"the output (function {rec.function!r})")


def _wire(t: CellTiming, base: str, bit_pts: list[tuple[float, int | float]],
          invert: bool = False) -> list[str]:
    """Sources of one input from a list of (time, bit) points (linear between them);
    ``invert``: the complement (CK of an edge-triggered cell, whose master opens at CK = 0)."""
    kind = t.inputs[base]
    if invert:
        bit_pts = [(tt, 1 - b) for tt, b in bit_pts]
    out = []
    for pol in ("P", "N"):
        pts = [(tt, _level(kind, 1, pol == "P") * b + _level(kind, 0, pol == "P") * (1 - b))
               for tt, b in bit_pts]
        out += _source(base, pol, kind, f"PWL({_pwl(pts)})")
    return out


def _wave(t: CellTiming, cond: Condition, sources: list[str], tstop: float,
          subs: dict[str, str], q0: int | None = None) -> tuple[np.ndarray, np.ndarray, float]:
    """(time ns, differential output V, steady swing V) of one run; ``q0``: the state of an
    edge-triggered cell at t = 0."""
    d = deck(t, cond, loads_for(t)[1], sources + ["Vpd pd 0 0"], tstop, 0.5, q0=q0)
    tables: dict = {}
    run_deck(d, subs, collect=("wave.txt",), tables=tables, timeout=600)
    tt = np.asarray(tables["wave.txt"]["time"]) * 1e9
    v = np.asarray(tables["wave.txt"]["dout"])
    # an .ic start (edge-triggered cells) clamps the outputs at t = 0: its own swing comes
    # back within IC_SETTLE, before any input moves (the first edge is at 0.067 ns)
    swing = abs(float(v[0] if q0 is None else np.interp(IC_SETTLE, tt, v)))
    if swing < 0.05:
        raise ConstraintError(f"{t.cell} {cond.name}: no steady output at t = 0 "
                              f"({swing * 1e3:.1f} mV)")
    return tt, v, swing


def _held(tt, v, swing: float, expect: int, t_from: float) -> bool:
    """The output has the expected sign and >= HELD of the swing from ``t_from`` on."""
    sign = 1 if expect else -1
    return bool(np.all(sign * v[tt >= t_from] >= HELD * swing))


def _crossing(tt, v, expect: int, t_from: float) -> float:
    """First time from ``t_from`` at which the output crosses zero towards ``expect``."""
    sign = 1 if expect else -1
    k = np.where((tt >= t_from) & (sign * v >= 0))[0]
    if not len(k) or k[0] == 0:
        return math.inf
    i = k[0]
    a, b = sign * v[i - 1], sign * v[i]
    return float(tt[i - 1] + (tt[i] - tt[i - 1]) * (-a) / (b - a)) if b != a else float(tt[i])


def _bisect(ok, lo: float, hi: float, what: str, hint: float | None = None) -> float:
    """Smallest x in [lo, hi] with ok(x), ok monotone (False below, True above), to within
    RESOLUTION: the high end of the last interval of a bisection of [lo, hi]. ``hi`` is
    tried first (a setup search takes its reference delay from it).

    With a ``hint`` (the value measured before: the committed Liberty's) the search starts from the final interval the bisection would reach if the
    boundary were at the hint, and widens it along the bisection's own nested intervals
    until ok is False at the low end and True at the high end; from there it bisects. For a
    monotone ok the bisection passes through exactly that interval (every midpoint above
    it passes, every one below fails), so the result is the same float, in two runs instead
    of ten when the hint holds. ok is never run twice at one point."""
    seen: dict[float, bool] = {}

    def test(x: float) -> bool:
        if x not in seen:
            seen[x] = ok(x)
        return seen[x]

    if not test(hi):
        raise ConstraintError(f"{what}: fails even at {hi * 1e3:.1f} ps")
    path = [(lo, hi)]                 # the bisection's intervals around the hint
    if hint is not None:
        a, b = lo, hi
        while b - a > RESOLUTION:
            mid = (a + b) / 2
            a, b = (a, mid) if hint <= mid + RESOLUTION / 4 else (mid, b)
            path.append((a, b))
    while len(path) > 1 and (test(path[-1][0]) or not test(path[-1][1])):
        path.pop()                    # the boundary is not in there: one level wider
    lo, hi = path[-1]
    if len(path) == 1 and test(lo):
        raise ConstraintError(f"{what}: passes already at {lo * 1e3:.1f} ps (search range too "
                              "narrow)")
    while hi - lo > RESOLUTION:
        mid = (lo + hi) / 2
        if test(mid):
            hi = mid
        else:
            lo = mid
    return hi


def captured(check: str, edge_rise: bool) -> int:
    """The input value the cell must take at the edge, for a check named by the constrained
    input's own transition (Liberty's rise_constraint / fall_constraint): setup rise is the
    input rising to 1 before the edge (1 is captured); hold rise is the input rising after
    the edge, so 0 is captured and must stay."""
    if check == "setup":
        return 1 if edge_rise else 0
    if check == "hold":
        return 0 if edge_rise else 1
    raise ConstraintError(f"unknown check {check!r}")


def _static(t: CellTiming, bits: dict[str, int], skip: tuple[str, ...]) -> list[str]:
    out = []
    for b in t.inputs:
        if b in skip:
            continue
        out += _wire(t, b, [(0.0, bits[b])])
    return out


def setup_hold(cell: str, cond: Condition, base: str, ck_slew: float, edge_rise: bool,
               check: str, subs: dict[str, str] | None = None,
               hint: float | None = None) -> float:
    """Setup or hold time (ns) of ``base`` for one CK slew and one edge of the input."""
    t = TIMING[cell]
    rec = record.load(cell)
    subs = subs or _subckts(t)
    bits = sensitising(cell, base)
    new_in = captured(check, edge_rise)
    old_in = 1 - new_in
    held = rec.value({**bits, base: new_in})
    r_ck = ck_slew / FRACTION
    r_d = SLEWS["cml"][1] / FRACTION
    ck = rec.latch or rec.edge
    inv = rec.edge is not None            # a flip-flop's master closes when CK rises
    q0 = rec.value({**bits, base: old_in}) if inv else None
    ck_pts = [(0.0, 1), (T_CLOSE - r_ck / 2, 1), (T_CLOSE + r_ck / 2, 0)]

    def run(x: float | None):
        if x is None:                 # the undisturbed run: the input never moves back
            tc = math.inf
            d_pts = [(0.0, new_in)]
        elif check == "setup":        # old -> new, x before the close
            tc = T_CLOSE - x
            d_pts = [(0.0, old_in), (tc - r_d / 2, old_in), (tc + r_d / 2, new_in)]
        else:                         # new -> old, x after the close
            tc = T_CLOSE + x
            d_pts = [(0.0, new_in), (tc - r_d / 2, new_in), (tc + r_d / 2, old_in)]
        if len(d_pts) > 1 and d_pts[1][0] < 0.02:
            raise ConstraintError(f"{cell}: {check} point {x * 1e3:.1f} ps leaves no settling "
                                  "before the input edge")
        src = _static(t, bits, (base, ck)) + _wire(t, ck, ck_pts, inv) + _wire(t, base, d_pts)
        return tc, _wave(t, cond, src, T_CLOSE + WINDOW, subs, q0)

    ref: dict = {}

    def ok(x: float) -> bool:
        tc, (tt, v, swing) = run(x)
        if check == "hold":
            # the output never further than 1 - HELD of the swing from the undisturbed run
            # (the CK edge itself dips a CML latch's output: that dip is not a violation)
            if "v" not in ref:
                _, (t0, v0, _) = run(None)
                ref["t"], ref["v"] = t0, v0
            return bool(np.all(np.abs(v - np.interp(tt, ref["t"], ref["v"]))
                               <= (1 - HELD) * swing))
        # a latch: input to output; a flip-flop: CK (from its ramp's start) to output
        delay = _crossing(tt, v, held, tc - r_d / 2) - (T_CLOSE - r_ck / 2 if inv else tc)
        if "d" not in ref:            # the earliest arrival sets the undisturbed delay
            ref["d"] = delay
        return _held(tt, v, swing, held, T_CLOSE + EVAL) and delay <= PUSH_OUT * ref["d"]

    what = (f"{cell} {cond.name} {check} of {base} ({'rise' if edge_rise else 'fall'}, "
            f"CK slew {ck_slew} ns)")
    return _bisect(ok, *BRACKET, what, hint)


def pulse_width(cell: str, cond: Condition, base: str, edge_rise: bool,
                subs: dict[str, str] | None = None, low: bool = False,
                hint: float | None = None) -> float:
    """Minimum CK high pulse (ns, crossing to crossing) that passes a new ``base`` value;
    ``low``: the CK low pulse of a flip-flop (its master takes the value while CK is low,
    the output moves at the closing rising edge, from which the delay is taken)."""
    t = TIMING[cell]
    rec = record.load(cell)
    subs = subs or _subckts(t)
    bits = sensitising(cell, base)
    new_in = 1 if edge_rise else 0
    held = rec.value({**bits, base: new_in})
    q0 = rec.value({**bits, base: 1 - new_in}) if rec.edge else None
    r_ck = SLEWS["cml"][1] / FRACTION
    ck = rec.latch or rec.edge
    # transparent at t = 0 (a defined operating point), closed on the old value at 0.1 ns,
    # the input moves to its new value at 0.2 ns, the pulse opens at 0.45 ns
    t_open = 0.45
    r_d = SLEWS["cml"][1] / FRACTION
    d_pts = [(0.0, 1 - new_in), (0.2 - r_d / 2, 1 - new_in), (0.2 + r_d / 2, new_in)]
    pre = [(0.0, 1), (0.1 - r_ck / 2, 1), (0.1 + r_ck / 2, 0)]

    ref: dict = {}

    def ok(w: float) -> bool:
        close = t_open + w
        if w >= r_ck:                 # a trapezoid: full CK level between the ramps
            ck_pts = pre + [(t_open - r_ck / 2, 0), (t_open + r_ck / 2, 1),
                            (close - r_ck / 2, 1), (close + r_ck / 2, 0)]
        else:                         # a triangle with the same slopes and crossings
            ck_pts = pre + [(t_open - r_ck / 2, 0), (t_open + w / 2, 0.5 + w / (2 * r_ck)),
                            (close + r_ck / 2, 0)]
        src = _static(t, bits, (base, ck)) + _wire(t, ck, ck_pts, low) + _wire(t, base, d_pts)
        tt, v, swing = _wave(t, cond, src, close + WINDOW, subs, q0)
        # a latch passes the value at the opening crossing; a flip-flop's output moves after
        # a rising CK edge (the opening one for its high pulse, the closing one for its low
        # pulse), timed from that ramp's start as in its setup (EDGE_FROM)
        origin = close if low else t_open
        if rec.edge:
            origin -= r_ck / 2
        delay = _crossing(tt, v, held, t_open - r_ck / 2) - origin
        if "d" not in ref:            # the widest pulse sets the undisturbed CK-to-output delay
            ref["d"] = delay
        return _held(tt, v, swing, held, close + EVAL) and delay <= PUSH_OUT * ref["d"]

    what = (f"{cell} {cond.name} minimum CK {'low' if low else 'high'} pulse "
            f"({base} {'rise' if edge_rise else 'fall'})")
    return _bisect(ok, *PW_BRACKET, what, hint)


def criterion() -> dict:
    """The measurement's parameters (written beside the results and into the cache key)."""
    return {"eval_ns": EVAL, "window_ns": WINDOW, "held": HELD, "push_out": PUSH_OUT,
            "resolution_ns": RESOLUTION, "ck_slews": list(SLEWS["cml"]),
            "data_slew": SLEWS["cml"][1], "hold_named_by": "input transition after the edge",
            "edge_pulse_delay_from": EDGE_FROM}


def criterion_for(cell: str) -> dict:
    """``criterion`` and, for a flip-flop, where its CK-to-output delays start (the cache key
    of a cell's checks)."""
    return {**criterion(), **({"edge_delay_from": EDGE_FROM} if record.load(cell).edge else {})}


def input_checks(cell: str, cond: Condition, base: str, log=print,
                 hints: dict | None = None) -> dict:
    """Setup and hold tables (over the CK slews) of one input, rise and fall; for the first
    constrained input also the minimum CK pulse width. ``hints``: values measured before
    (the committed Liberty's, same keys as the result) to start each search from (see
    ``_bisect``: the results are those of a plain bisection). Without them each search is
    the plain bisection (a neighbouring slew's value is no help: the setup moves by up to
    25 ps from 0.04 to 0.16 ns, where a hint costs more runs than none)."""
    t = TIMING[cell]
    subs = _subckts(t)
    hints = hints or {}
    out: dict = {}
    for check in ("setup", "hold"):
        for rise in (True, False):
            key = f"{check}_{'rise' if rise else 'fall'}"
            given = hints.get(key) or []
            row: list[float] = []
            for k, s in enumerate(SLEWS["cml"]):
                h = given[k] if k < len(given) else None
                row.append(setup_hold(cell, cond, base, s, rise, check, subs, h))
            out[key] = row
            log(f"    {cell} {cond.name} {check} {base} {'rise' if rise else 'fall'}: "
                + ", ".join(f"{v * 1e3:.1f}ps" for v in row))
    if base == constrained_inputs(cell)[0]:
        h = hints.get("min_pulse_width_high")
        out["min_pulse_width_high"] = max(pulse_width(cell, cond, base, r, subs, hint=h)
                                          for r in (True, False))
        log(f"    {cell} {cond.name} min CK pulse width: "
            f"{out['min_pulse_width_high'] * 1e3:.1f}ps")
        if record.load(cell).edge:
            h = hints.get("min_pulse_width_low")
            out["min_pulse_width_low"] = max(pulse_width(cell, cond, base, r, subs, low=True,
                                                         hint=h)
                                             for r in (True, False))
            log(f"    {cell} {cond.name} min CK low pulse width: "
                f"{out['min_pulse_width_low'] * 1e3:.1f}ps")
    return out


def cell_checks(per_input: dict[str, dict]) -> dict:
    """The checks of a cell from its inputs' results (``input_checks``), for the writers."""
    pw = [d["min_pulse_width_high"] for d in per_input.values() if "min_pulse_width_high" in d]
    if len(pw) != 1:
        raise ConstraintError(f"expected one pulse-width result, got {len(pw)}")
    low = [d["min_pulse_width_low"] for d in per_input.values() if "min_pulse_width_low" in d]
    widths = ("min_pulse_width_high", "min_pulse_width_low")
    return {**criterion(), "inputs": {b: {k: v for k, v in d.items() if k not in widths}
                                      for b, d in per_input.items()},
            "min_pulse_width_high": pw[0], **({"min_pulse_width_low": low[0]} if low else {})}
