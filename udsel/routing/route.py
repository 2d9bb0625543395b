"""Metal2/Metal3 routing inside a cell as an SMT model (z3).

The template gives 18 Metal3 tracks at 0.42 um; each signal net takes one track for its trunk
(and that trunk is the cell's pin for a port). Every device pin reaches its net's trunk with one
Metal2 vertical, from a Via1 on the pin's Metal1 pad (or from the pin's own Metal2 pad) to a Via2
on the trunk; supply pins run their vertical to the VSS or VCC rail and land with a Via1.

The model chooses, per pin, which access column to use, and per net, its track. Constraints are
the kit's rules, stated once per pair of objects that could meet: Metal2 verticals of different
nets closer than Mn.a+Mn.b in x must be Mn.b apart in y; trunks sharing a track must be Mn.b
apart; verticals keep Mn.b from any device Metal2 of another net (the npn13G2 emitter pad);
every Metal2 and Metal3 piece meets the minimum area Mn.d. So the result is rule-clean by
construction, and the DRC then checks it independently.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

import z3

from ..technology.template import GRID, N_TRACKS, TRACK, Template


class RoutingError(RuntimeError):
    """Routing is unsatisfiable or timed out; names the cell and the rule group."""


@dataclass
class PinReq:
    inst: str
    term: str
    net: str
    # candidate access points in cell coordinates: (x, y_via, layer, up, down, pad_y0, pad_y1)
    access: list[tuple[float, float, str, bool, bool, float, float]]
    # a bridge: a Metal2 vertical joining the trunk of `net` to the trunk of `bridge_to` (the same
    # electrical net split into an upper and a lower trunk), Via2 at both ends
    bridge_to: str | None = None


def base_net(n: str) -> str:
    """'Z_P~lo' -> 'Z_P': the lower trunk of a split net is the same electrical net."""
    return n.split("~")[0]


@dataclass
class Route:
    m2: list[tuple[float, float, float, float, str]] = field(default_factory=list)  # x0 y0 x1 y1 net
    m3: list[tuple[float, float, float, float, str]] = field(default_factory=list)
    via1: list[tuple[float, float, str]] = field(default_factory=list)
    via2: list[tuple[float, float, str]] = field(default_factory=list)
    tracks: dict[str, int] = field(default_factory=dict)
    solve_s: float = 0.0
    stats: dict = field(default_factory=dict)


def _u(v: float) -> int:
    return int(round(v / GRID))


def neighbour_violations(m3, apart) -> list[str]:
    """Trunks (x0, y0, x1, y1, net) of nets kept apart that lie on adjacent tracks and overlap in
    x: the neighbour rule, checked on a routed result (a check independent of the model)."""
    keep = {frozenset(p) for p in apart}
    out = []
    for i, (ax0, ay0, ax1, ay1, an) in enumerate(m3):
        for bx0, by0, bx1, by1, bn in m3[i + 1:]:
            if frozenset((base_net(an), base_net(bn))) not in keep:
                continue
            dy = abs((ay0 + ay1) / 2 - (by0 + by1) / 2)
            if abs(dy - TRACK) < GRID / 2 and min(ax1, bx1) > max(ax0, bx0) + GRID / 2:
                out.append(f"{base_net(an)}/{base_net(bn)} on adjacent tracks over "
                           f"x {max(ax0, bx0):.2f}..{min(ax1, bx1):.2f}")
    return out


def _rlimit_count(s) -> int:
    st = s.statistics()
    return int(st.get_key_value("rlimit count")) if "rlimit count" in st.keys() else 0


# z3's resource limit per routing attempt: deterministic (a count of solver steps, not seconds),
# so the same input gives the same answer on a loaded machine; an attempt that reaches it is
# reported as 'resource limit reached' and the caller may try a looser neighbour rule
RLIMIT = 40_000_000


def route(pins: list[PinReq], width: float, tpl: Template, obstacles=(), rails=("VSS", "VCC"),
          fixed: dict[str, int] | None = None, mirror_pins=(), mirror_nets=(), apart=(),
          rlimit: int = RLIMIT, cell: str = "?") -> Route:
    """apart: net pairs whose trunks may not lie on adjacent Metal3 tracks where they overlap in
    x (the neighbour rule, udsel.cells.spec.LEVELS); a split net's lower trunk counts as its net."""
    r = tpl.rules
    w2 = _u(r["Mn.a"])  # Metal2/3 width
    sp = _u(r["Mn.b"])  # Metal2/3 space
    v = _u(r["Vn.a"])  # via size (Via1 V1.a is the same 0.19)
    enc_end = _u(max(r["V1.c1"], r["Vn.c1"]))
    e = v // 2 + enc_end + (v % 2)  # metal beyond a via centre at a line end
    min_len = math.ceil(r["Mn.d"] / r["Mn.a"] / GRID)  # Mn.d area at width Mn.a
    W = _u(width)
    edge = _u(r["Mn.b"] / 2)
    fixed = fixed or {}
    vss_y = _u(tpl.rail_via_y("VSS"))
    vcc_y = _u(tpl.rail_via_y("VCC"))
    bad = tpl.check()
    if bad:
        raise RoutingError(f"{cell}: routing infeasible for this rule table: {'; '.join(bad)}")
    if w2 + sp > _u(TRACK):
        raise RoutingError(f"{cell}: routing infeasible: Metal3 pitch {TRACK} < Mn.a+Mn.b")

    # a fresh context per call: z3's global context keeps every term made before, and the model
    # it finds then depends on which cells were routed earlier in the same process (measured:
    # udsel_bias routed alone and after udsel_cmos2cml put its PD trunk on different tracks)
    ctx = z3.Context()
    s = z3.Solver(ctx=ctx)
    s.set("rlimit", int(rlimit))
    s.set("random_seed", 1)
    s.set("unsat_core", True)
    groups: dict[str, list] = {}

    def track(group: str, *cons):
        """Constraints are added under a named group, so an unsat core names the rule group."""
        groups.setdefault(group, []).extend(cons)
    nets = sorted({p.net for p in pins} | set(fixed))
    signal = [n for n in nets if n not in rails]
    K = {n: z3.Int(f"k_{n}", ctx) for n in signal}
    LO = {n: z3.Int(f"lo_{n}", ctx) for n in signal}
    HI = {n: z3.Int(f"hi_{n}", ctx) for n in signal}
    # a Via2 on a track needs Metal2 beyond it; rows flip and abut, so that Metal2 must stay
    # Mn.b/2 inside the row: the outermost tracks cannot take a via
    H = _u(tpl.height)
    landable = [k for k in range(N_TRACKS)
                if _u(TRACK / 2) + _u(TRACK) * k - e >= edge and _u(TRACK / 2) + _u(TRACK) * k + e <= H - edge]
    free_tracks = [k for k in landable if k not in fixed.values()]
    for n, k in fixed.items():
        if k not in landable:
            raise RoutingError(f"{cell}: routing: fixed track {k} of {n} cannot take a Via2 (Mn.b at the row edge)")
    for n in signal:
        if n in fixed:
            s.add(K[n] == fixed[n], LO[n] == 0, HI[n] == W)
        else:
            s.add(z3.Or([K[n] == k for k in free_tracks]))
            s.add(LO[n] >= edge, HI[n] <= W - edge)
            track(f"Mn.d min area of trunk {n}", HI[n] - LO[n] >= min_len)

    def track_y(n):
        if n == "VSS":
            return z3.IntVal(vss_y, ctx)
        if n == "VCC":
            return z3.IntVal(vcc_y, ctx)
        return _u(TRACK / 2) + _u(TRACK) * K[n]

    S, SPAN = {}, {}
    for pi, p in enumerate(pins):
        if not p.access:
            raise RoutingError(f"{cell}: routing: pin {p.inst}.{p.term} ({p.net}) has no access column")
        sel = [z3.Bool(f"s_{pi}_{i}", ctx) for i in range(len(p.access))]
        s.add(z3.PbEq([(b, 1) for b in sel], 1))
        ty = track_y(p.net)
        if p.bridge_to is not None:
            ty2 = track_y(p.bridge_to)
            s.add(ty - ty2 >= 2 * _u(TRACK))  # upper trunk at least two tracks above: Mn.d holds
        for i, (x, yv, layer, up, down, py0, py1) in enumerate(p.access):
            xu, yu = _u(x), _u(yv)
            if p.bridge_to is not None:
                SPAN[(pi, i)] = (xu, ty2 - e, ty + e)
                track(f"bridge {p.net}", z3.Implies(sel[i], z3.And(
                    LO[p.net] <= xu - e, HI[p.net] >= xu + e,
                    LO[p.bridge_to] <= xu - e, HI[p.bridge_to] >= xu + e)))
                continue
            if not up:
                track(f"pin {p.inst}.{p.term} leaves downwards only", z3.Implies(sel[i], ty <= yu))
            if not down:
                track(f"pin {p.inst}.{p.term} leaves upwards only", z3.Implies(sel[i], ty >= yu))
            lo0 = z3.If(ty < yu, ty, yu) - e
            hi0 = z3.If(ty > yu, ty, yu) + e
            if layer == "Metal2":
                # the pad itself is Metal2: the vertical only has to reach the track
                lo, hi = lo0, hi0
            else:
                # Mn.d: a short vertical grows beyond the track, away from the device pad
                short = (hi0 - lo0) < min_len
                deficit = min_len - (hi0 - lo0)
                below = ty <= yu
                lo = z3.If(z3.And(short, below), lo0 - deficit, lo0)
                hi = z3.If(z3.And(short, z3.Not(below)), hi0 + deficit, hi0)
            SPAN[(pi, i)] = (xu, lo, hi)
            if p.net in signal:
                s.add(z3.Implies(sel[i], z3.And(LO[p.net] <= xu - e, HI[p.net] >= xu + e)))
        S[pi] = sel
    # Metal2 verticals: different nets (or same net, different column) closer than Mn.a+Mn.b
    pairs = 0
    for a in range(len(pins)):
        for b in range(a + 1, len(pins)):
            for i in range(len(pins[a].access)):
                xa, la, ha = SPAN[(a, i)]
                for j in range(len(pins[b].access)):
                    xb, lb, hb = SPAN[(b, j)]
                    if abs(xa - xb) >= w2 + sp:
                        continue
                    if base_net(pins[a].net) == base_net(pins[b].net) and xa == xb:
                        continue
                    pairs += 1
                    track(f"Mn.b Metal2 verticals {pins[a].inst}.{pins[a].term}/{pins[b].inst}.{pins[b].term}",
                          z3.Implies(z3.And(S[a][i], S[b][j]), z3.Or(ha + sp <= lb, hb + sp <= la)))
    # device Metal2 of another net (npn13G2 emitter pads)
    for (ox0, oy0, ox1, oy1, onet) in obstacles:
        # wide Metal2 (wider than Mn.e_w, the npn13G2 emitter pad) keeps Mn.e from lines beside it
        wide = min(ox1 - ox0, oy1 - oy0) > r["Mn.e_w"]
        spx = _u(r["Mn.e"]) if wide else sp
        for pi, p in enumerate(pins):
            if base_net(p.net) == onet:
                continue
            for i in range(len(p.access)):
                x, lo, hi = SPAN[(pi, i)]
                if x + w2 // 2 + spx <= _u(ox0) or x - w2 // 2 - spx >= _u(ox1):
                    continue
                track(f"Mn.b to device Metal2 ({onet}) of pin {p.inst}.{p.term}",
                      z3.Implies(S[pi][i], z3.Or(hi + spx <= _u(oy0), lo >= _u(oy1) + spx)))
    # trunks sharing a track
    for i, n in enumerate(signal):
        for m in signal[i + 1:]:
            track("Mn.b Metal3 trunks sharing a track",
                  z3.Implies(K[n] == K[m], z3.Or(HI[n] + sp <= LO[m], HI[m] + sp <= LO[n])))
    # neighbour rule: trunks of nets kept apart never on adjacent tracks where they overlap in x.
    # Where two trunks surely overlap (each covers at least [min over its pins of the rightmost
    # column, max over its pins of the leftmost column]) the rule is stated on the tracks alone,
    # which the solver uses at once
    keep_apart = {frozenset(p) for p in apart}
    sure = {}
    for n in signal:
        if n in fixed:
            sure[n] = (0, W)
            continue
        cols = [[_u(a[0]) for a in p.access] for p in pins if p.net == n or p.bridge_to == n]
        if cols:
            lo, hi = min(max(c) for c in cols) - e, max(min(c) for c in cols) + e
            if lo < hi:
                sure[n] = (lo, hi)
    near = 0
    for i, n in enumerate(signal):
        for m in signal[i + 1:]:
            if frozenset((base_net(n), base_net(m))) not in keep_apart:
                continue
            near += 1
            adj = z3.Or(K[n] - K[m] == 1, K[m] - K[n] == 1)
            track(f"neighbours {base_net(n)}/{base_net(m)}",
                  z3.Implies(adj, z3.Or(HI[n] <= LO[m], HI[m] <= LO[n])))
            if n in sure and m in sure and sure[n][0] < sure[m][1] and sure[m][0] < sure[n][1]:
                track(f"neighbours {base_net(n)}/{base_net(m)}", z3.Not(adj))
    # mirror images: mirrored pins choose mirrored columns; mirrored nets share a track
    for (a, b, *ax) in mirror_pins:
        ia, ib = pins[a], pins[b]
        two_axis = _u(ax[0]) if ax else W
        for i, acc in enumerate(ia.access):
            xm = two_axis - _u(acc[0])
            j = next((j for j, bb in enumerate(ib.access) if _u(bb[0]) == xm and _u(bb[1]) == _u(acc[1])), None)
            if j is None:
                track(f"mirror {ia.inst}/{ib.inst}.{ia.term}", z3.Not(S[a][i]))
            else:
                track(f"mirror {ia.inst}/{ib.inst}.{ia.term}", S[a][i] == S[b][j])
    for (na, nb) in mirror_nets:
        if na in K and nb in K and na not in fixed and nb not in fixed:
            track(f"mirror nets {na}/{nb}", K[na] == K[nb], LO[na] + HI[nb] == W, LO[nb] + HI[na] == W)
    names = {}
    for gi, (g, cons) in enumerate(sorted(groups.items())):
        lit = z3.Bool(f"g{gi}", ctx)
        names[str(lit)] = g
        s.assert_and_track(z3.And(cons), lit)
    t0 = time.perf_counter()
    res = s.check()
    dt = time.perf_counter() - t0
    rl = _rlimit_count(s)
    if res != z3.sat:
        why = "resource limit reached" if res == z3.unknown else "unsatisfiable"
        core = sorted(names[str(c)] for c in s.unsat_core()) if res == z3.unsat else []
        raise RoutingError(
            f"{cell}: routing {why} after {dt:.1f} s (rlimit {rl} of {rlimit}): {len(signal)} signal nets on "
            f"{len(free_tracks)} Metal3 tracks (Mn.a {r['Mn.a']}, Mn.b {r['Mn.b']}, pitch {TRACK})"
            + (f"; conflicting groups: {'; '.join(core[:12])}" if core else ""))
    md = s.model()
    out = Route(solve_s=dt, stats={"pairs": pairs, "nets": len(signal), "apart": near, "rlimit": rl})
    ev = lambda ex: md.eval(ex, model_completion=True).as_long()  # noqa: E731
    need: dict[str, list[int]] = {}
    for pi, p in enumerate(pins):
        i = next(i for i, b in enumerate(S[pi]) if z3.is_true(md.eval(b, model_completion=True)))
        x, lo, hi = SPAN[(pi, i)]
        x, lo, hi = x, ev(lo), ev(hi)
        acc = p.access[i]
        ty = ev(track_y(p.net))
        if p.bridge_to is not None:
            ty2 = ev(track_y(p.bridge_to))
            out.m2.append(((x - w2 // 2) * GRID, lo * GRID, (x + w2 // 2 + w2 % 2) * GRID, hi * GRID, p.net))
            out.via2.append((x * GRID, ty * GRID, p.net))
            out.via2.append((x * GRID, ty2 * GRID, p.bridge_to))
            need.setdefault(p.net, []).append(x)
            need.setdefault(p.bridge_to, []).append(x)
            continue
        out.m2.append(((x - w2 // 2) * GRID, lo * GRID, (x + w2 // 2 + w2 % 2) * GRID, hi * GRID, p.net))
        if acc[2] == "Metal1":
            out.via1.append((x * GRID, acc[1], p.net))
        if p.net in rails:
            out.via1.append((x * GRID, ty * GRID, p.net))
        else:
            out.via2.append((x * GRID, ty * GRID, p.net))
            need.setdefault(p.net, []).append(x)
    for n in signal:
        k = ev(K[n])
        out.tracks[n] = k
        lo, hi = ev(LO[n]), ev(HI[n])
        if n in fixed:
            a, b = 0, W
        else:
            xs = need.get(n, [])
            a, b = (min(xs) - e, max(xs) + e) if xs else (lo, lo + min_len)
            if b - a < min_len:  # grow inside the solved extent, which is long enough
                grow = min_len - (b - a)
                a2 = max(lo, a - (grow + 1) // 2)
                b2 = a2 + max(min_len, b - a2)
                if b2 > hi:
                    b2, a2 = hi, hi - max(min_len, hi - a)
                a, b = a2, b2
        y = _u(TRACK / 2) + _u(TRACK) * k
        out.m3.append((a * GRID, (y - w2 // 2) * GRID, b * GRID, (y + w2 // 2 + w2 % 2) * GRID, n))
    return out
