"""Device placement as a CP-SAT model (OR-Tools).

Why a model and not a fixed order: pairs must mirror about the cell axis, matched loads must sit
symmetrically, and the width must be minimal; an ILP states these as constraints and proves the
width it finds is the least the constraints allow.

Geometry: npn13G2 instances are full-height (their pSD spans the row, y fixed); every other
device lives in the interior band and may stack vertically. Units inside the model are the kit's
5 nm grid.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..technology.template import GRID, SITE_W, Template


class PlacementError(RuntimeError):
    """Placement is infeasible or the input is inconsistent; names the constraint group."""


@dataclass
class Item:
    name: str
    w: float
    h: float
    full_height: bool  # npn13G2: spans the row, its ring is the cell ring
    flippable: bool = False  # may be mirrored about x (MX)
    top_nets: tuple[str, ...] = ()  # nets reached upwards in R0 (npn collector)
    bottom_nets: tuple[str, ...] = ()  # nets reached downwards in R0 (npn base)
    nets: tuple[str, ...] = ()


@dataclass
class Placement:
    width: float
    x: dict[str, float]
    y: dict[str, float]
    flipped: dict[str, bool]
    solve_s: float
    status: str
    stats: dict = field(default_factory=dict)


def _u(v: float) -> int:
    return int(round(v / GRID))


def place(items: list[Item], tpl: Template, pairs=(), matches=(), tails=(), axis: str = "cell",
          weights: dict[str, int] | None = None, time_limit: float | None = None, cell: str = "?") -> Placement:
    names = [i.name for i in items]
    by = {i.name: i for i in items}
    for group in list(pairs) + list(matches) + [[t] for t in tails]:
        for n in group:
            if n not in by:
                raise PlacementError(f"{cell}: placement: constraint names unknown instance {n!r}")
    bad = tpl.check()
    if bad:
        raise PlacementError(f"{cell}: placement infeasible for this rule table (template): "
                             + "; ".join(bad))
    # y in the model is measured from the ring's pSD bottom, where every npn13G2 starts (the
    # template's edge keep above the row edge): the model does not depend on the kit edge
    npn_y = _u(tpl.npn_y)
    y_lo, y_hi = (_u(v) - npn_y for v in tpl.interior)
    # an interior device's distance to the cell's side edge: the side strips' pSD
    ring = _u(tpl.psd_ext + tpl.ring_w + tpl.psd_ext)
    full_h = _u(tpl.psd_top) - npn_y
    for i in items:
        if not i.full_height and _u(i.h) > y_hi - y_lo:
            raise PlacementError(
                f"{cell}: placement infeasible: device {i.name} is {i.h:.3f} um tall, the template's "
                f"interior band is {(y_hi - y_lo) * GRID:.3f} um (ring rules pSD/Activ)")
        if i.full_height and _u(i.h) > full_h:
            raise PlacementError(f"{cell}: placement infeasible: {i.name} ({i.h:.3f} um) from "
                                 f"{tpl.npn_y} um ends above the ring's pSD top {tpl.psd_top} um")
    total = sum(_u(i.w) for i in items) + 2 * ring
    m = cp_model.CpModel()
    half = m.NewIntVar(0, total, "half")
    wc = m.NewIntVar(0, 2 * total, "wc")
    m.Add(wc == 2 * half)
    X, Y, F, xi, yi = {}, {}, {}, [], []
    for i in items:
        w, h = _u(i.w), _u(i.h)
        lo = 0 if i.full_height else ring
        x = m.NewIntVar(lo, 2 * total, f"x_{i.name}")
        m.Add(x + w + lo <= wc)
        if i.full_height:
            y = m.NewConstant(0)
        else:
            y = m.NewIntVar(y_lo, y_hi - h, f"y_{i.name}")
        X[i.name], Y[i.name] = x, y
        xi.append(m.NewIntervalVar(x, w, x + w, f"ix_{i.name}"))
        yi.append(m.NewFixedSizeIntervalVar(y, h if not i.full_height else full_h, f"iy_{i.name}"))
        F[i.name] = m.NewBoolVar(f"f_{i.name}") if i.flippable else m.NewConstant(0)
    m.AddNoOverlap2D(xi, yi)
    for a, b in pairs:
        ia, ib = by[a], by[b]
        if axis == "local":
            m.Add(X[b] == X[a] + _u(ia.w))  # the halves abut and mirror about their own centre
        else:
            m.Add(X[a] + X[b] + _u(ia.w) == wc)  # mirror about the cell axis
            m.Add(X[a] <= X[b])
        m.Add(Y[a] == Y[b])
        m.Add(F[a] == F[b])
    for grp in matches:
        # one row and orientation for the group; mirrored two by two (R1/R2, R3/R4)
        g = list(grp)
        for n in g[1:]:
            m.Add(Y[n] == Y[g[0]])
            m.Add(F[n] == F[g[0]])
        for a, b in zip(g[0::2], g[1::2]):
            if axis == "local":
                m.Add(X[b] == X[a] + _u(by[a].w))
            else:
                m.Add(X[a] + X[b] + _u(by[a].w) == wc)
    if len(tails) == 1 and axis == "cell":
        t = tails[0]
        m.Add(2 * X[t] + _u(by[t].w) == wc)
    # orientation: a net reached both from above and from below needs more tracks; penalise it
    side_pen = []
    nets = sorted({n for i in items for n in i.nets})
    for n in nets:
        if n in ("VCC", "VSS"):
            continue
        up, down = [], []
        for i in items:
            if n in i.top_nets:
                up.append(F[i.name].Not() if i.flippable else None)
                down.append(F[i.name] if i.flippable else None)
            if n in i.bottom_nets:
                down.append(F[i.name].Not() if i.flippable else None)
                up.append(F[i.name] if i.flippable else None)
        if not up or not down:
            continue

        def any_of(lits, tag):
            v = m.NewBoolVar(f"{tag}_{n}")
            real = [lt for lt in lits if lt is not None]
            if any(lt is None for lt in lits):
                m.Add(v == 1)
            elif real:
                m.AddMaxEquality(v, real)
            return v

        hu, hd = any_of(up, "up"), any_of(down, "dn")
        both = m.NewBoolVar(f"both_{n}")
        m.AddBoolAnd([hu, hd]).OnlyEnforceIf(both)
        m.AddBoolOr([hu.Not(), hd.Not()]).OnlyEnforceIf(both.Not())
        side_pen.append(both)
    # wirelength: half-perimeter in x of device centres, differential nets weighted
    wl = []
    weights = weights or {}
    for n in nets:
        pins = [i for i in items if n in i.nets]
        if len(pins) < 2:
            continue
        cs = []
        for i in pins:
            c = m.NewIntVar(0, 4 * total, f"c_{n}_{i.name}")
            m.Add(c == 2 * X[i.name] + _u(i.w))
            cs.append(c)
        hi = m.NewIntVar(0, 4 * total, f"hi_{n}")
        lo = m.NewIntVar(0, 4 * total, f"lo_{n}")
        m.AddMaxEquality(hi, cs)
        m.AddMinEquality(lo, cs)
        wl.append(weights.get(n, 1) * (hi - lo))
    # supplies: a VCC pin wants the top (the VCC rail), a VSS pin the bottom
    for i in items:
        if not i.flippable:
            continue
        for net, bad_if_flipped in (("VCC", "top"), ("VSS", "bottom")):
            if net in i.top_nets:
                side_pen.append(F[i.name] if bad_if_flipped == "top" else F[i.name].Not())
            if net in i.bottom_nets:
                side_pen.append(F[i.name].Not() if bad_if_flipped == "top" else F[i.name])
    if time_limit is None:
        time_limit = 1.0 + 0.25 * len(items)  # deterministic seconds, grows with the device count

    def solve(limit):
        solver = cp_model.CpSolver()
        # deterministic time, not wall time: the same input gives the same placement on any
        # machine, so the committed LEF regenerates to the same bytes
        # no wall-clock limit: on a loaded machine it would cut the search at a different point
        solver.parameters.max_deterministic_time = limit
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 1
        return solver, solver.Solve(m)

    t0 = time.perf_counter()
    # phase 1: the narrowest cell the constraints allow; phase 2: within that width, wirelength
    # and orientation, starting from phase 1's solution
    m.Minimize(wc)
    solver, st = solve(time_limit / 2)
    for more in (4, 16):
        # no placement found yet (mirrored groups can make the first solution hard to find):
        # search longer, still on deterministic time, before calling the cell unplaceable
        if st != cp_model.UNKNOWN:
            break
        solver, st = solve(more * time_limit / 2)
    if st in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        best = solver.Value(wc)
        m.ClearHints()
        # hint the positions only: a full-height item's y is the model's one cached constant,
        # and a hint naming a variable twice makes the model invalid (phase 2 then never ran:
        # measured, CP-SAT MODEL_INVALID 'duplicate variables' on every cell with two npn13G2)
        for v in list(X.values()) + [Y[i.name] for i in items if not i.full_height]:
            m.AddHint(v, solver.Value(v))
        m.Add(wc <= best)
        m.Minimize(sum(wl) + 2000 * sum(side_pen))
        solver2, st2 = solve(time_limit / 2)
        if st2 in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            solver, st = solver2, (cp_model.FEASIBLE if st == cp_model.FEASIBLE else st2)
    dt = time.perf_counter() - t0
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        what = "no solution within the time limit" if st == cp_model.UNKNOWN else "infeasible"
        raise PlacementError(
            f"{cell}: placement {what}: row height / interior band {tpl.interior} um with pairs "
            f"{list(pairs)} and matches {list(matches)} (no-overlap + mirror constraints)")
    wc_v = solver.Value(wc)
    site = _u(SITE_W)
    W = -(-wc_v // site) * site
    off = (W - wc_v) // 2
    return Placement(
        width=W * GRID,
        x={n: (solver.Value(X[n]) + off) * GRID for n in names},
        y={n: (solver.Value(Y[n]) + npn_y) * GRID for n in names},
        flipped={n: bool(solver.Value(F[n])) for n in names},
        solve_s=dt,
        status="optimal" if st == cp_model.OPTIMAL else "feasible",
        stats={"content": wc_v * GRID, "offset": off * GRID},
    )
