"""Electromigration check of a built cell: DC current in every wire cross-section and every cut
against the SG13G2 Process Specification, section 2.15 (udsel.technology.em; specification §7.1).

The inputs are the GDS, the kit's LVS database of the same GDS (it names the net of the Metal1
over every Cont cut as the hand-written netlist names it) and the cell's table of terminal currents
(udsel.characterisation.currents: every data state at the worst active condition).

Each net is a resistor network on a grid: per metal layer a grid whose lines are every edge of
the net's shapes, of the cuts landing on them and of the current sites (a finer step where
an interval is longer than MAX_STEP), one node per grid rectangle inside the metal, sheet
resistance between neighbours, each Via a resistor between the rectangles above and below
its centre. A device terminal feeds its current into the Metal1 over it: through its Cont
cuts, shared equally (the diffusion and poly below are not modelled), or, for an npn13G2
emitter, which has no Cont, over the Metal1 on its emitter window (EmWind). The net's pin
shapes are held at one potential: there the block takes or gives the current (a rail's
current along the row is the block's power grid, not the cell). A net with no pin has one
node held instead; its currents sum to zero up to the simulator's rounding.

Solved for every state of the table; for each grid line across a wire the current through
the cross-section is the sum of |current| over the grid rectangles it cuts (never lower than
the net current through it), judged against the limit at the cross-section's width; each
cut's own current against the per-cut limit, reported per group of touching cuts.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..technology import em as lim
from ..technology.layers import L

MAX_STEP = 1.0           # um: longest grid interval
SITE_TOL = 1e-6          # A: a terminal below this in every state needs no current site
CONT = "Cont"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")          # VIAS[k] joins METALS[k] and METALS[k + 1]
PIN_LAYERS = {m: f"{m}.pin" for m in METALS}
TEXT_LAYERS = {m: f"{m}.text" for m in METALS}


class EmError(RuntimeError):
    """The check could not be made (a missing input, a terminal without a site, ...)."""


@dataclass
class Finding:
    net: str
    layer: str
    where: tuple[float, float, float, float]    # um box: the cross-section or the cut group
    width: float                                 # um (wires) or cuts (cut groups)
    current: float                               # A: the worst over the states
    limit: float                                 # A
    state: str

    @property
    def ratio(self) -> float:
        return self.current / self.limit


@dataclass
class NetReport:
    net: str
    current: float                       # A: largest terminal current on the net
    worst: list[Finding] = field(default_factory=list)    # the worst finding per layer

    @property
    def ratio(self) -> float:
        return max((f.ratio for f in self.worst), default=0.0)

    def worst_finding(self) -> Finding | None:
        return max(self.worst, key=lambda f: f.ratio, default=None)


@dataclass
class CellReport:
    cell: str
    condition: tuple[str, float, float]
    states: int
    nets: list[NetReport]
    failing: list[Finding]               # every cross-section or cut over its limit (worst per
                                         # net and layer, in order of ratio)

    @property
    def ok(self) -> bool:
        return not self.failing

    @property
    def ratio(self) -> float:
        return max((n.ratio for n in self.nets), default=0.0)


# --------------------------------------------------------------------------
# geometry

def _boxes(region) -> list[tuple[int, int, int, int]]:
    """The region as boxes (dbu): Manhattan trapezoids as they are, a slanted one by the box
    inside it (less metal: a narrower wire, never a wider one)."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(0):
            pts = list(t.each_point())
            xs_top, xs_bot = [], []
            ys = sorted({p.y for p in pts})
            y0, y1 = ys[0], ys[-1]
            for p in pts:
                (xs_bot if p.y == y0 else xs_top).append(p.x)
            if not xs_bot or not xs_top:
                continue
            x0 = max(min(xs_bot), min(xs_top))
            x1 = min(max(xs_bot), max(xs_top))
            if x1 > x0 and y1 > y0:
                out.append((x0, y0, x1, y1))
    return out


def _grid(coords: set[int], step: int) -> np.ndarray:
    xs = sorted(coords)
    out = [xs[0]]
    for a, b in zip(xs, xs[1:]):
        n = max(1, math.ceil((b - a) / step))
        out += [a + (b - a) * k // n for k in range(1, n)] + [b]
    return np.array(out, dtype=np.int64)


@dataclass
class _Layer:
    name: str
    xs: np.ndarray
    ys: np.ndarray
    mask: np.ndarray          # (nx, ny) bool: rectangle inside the metal
    ids: np.ndarray           # (nx, ny) node id or -1

    def cell_at(self, x: int, y: int) -> tuple[int, int]:
        i = int(np.searchsorted(self.xs, x, side="right")) - 1
        j = int(np.searchsorted(self.ys, y, side="right")) - 1
        return i, j

    def node_at(self, x: int, y: int) -> int:
        i, j = self.cell_at(x, y)
        if 0 <= i < self.mask.shape[0] and 0 <= j < self.mask.shape[1] and self.mask[i, j]:
            return int(self.ids[i, j])
        return -1

    def nodes_in(self, box) -> list[int]:
        x0, y0, x1, y1 = box
        i0 = int(np.searchsorted(self.xs, x0, side="right")) - 1
        i1 = int(np.searchsorted(self.xs, x1, side="left"))
        j0 = int(np.searchsorted(self.ys, y0, side="right")) - 1
        j1 = int(np.searchsorted(self.ys, y1, side="left"))
        i0, j0 = max(i0, 0), max(j0, 0)
        sub = self.ids[i0:i1, j0:j1]
        return [int(n) for n in sub[sub >= 0]]


def _make_layer(name: str, boxes, extra_boxes, step: int, first_id: int) -> _Layer:
    xs, ys = set(), set()
    for x0, y0, x1, y1 in list(boxes) + list(extra_boxes):
        xs.update((x0, x1))
        ys.update((y0, y1))
    gx, gy = _grid(xs, step), _grid(ys, step)
    mask = np.zeros((len(gx) - 1, len(gy) - 1), dtype=bool)
    for x0, y0, x1, y1 in boxes:
        mask[np.searchsorted(gx, x0):np.searchsorted(gx, x1),
             np.searchsorted(gy, y0):np.searchsorted(gy, y1)] = True
    ids = np.full(mask.shape, -1, dtype=np.int64)
    ids[mask] = np.arange(first_id, first_id + int(mask.sum()))
    return _Layer(name, gx, gy, mask, ids)


# --------------------------------------------------------------------------
# one net

@dataclass
class NetGeometry:
    """A net's metal (boxes in dbu per layer), its cuts (boxes per via layer), its current
    sites (site -> list of (layer, box) the current enters through) and its pin boxes."""
    name: str
    metal: dict[str, list] = field(default_factory=dict)
    cuts: dict[str, list] = field(default_factory=dict)
    sites: dict[str, list] = field(default_factory=dict)       # terminal -> [(kind, box)]:
                                                               # kind Cont or EmWind
    pins: dict[str, list] = field(default_factory=dict)        # layer -> boxes


def solve_net(g: NetGeometry, injections: np.ndarray, terms: list[str], dbu: float,
              state_names: list[str]) -> tuple[list[Finding], float]:
    """Every cross-section and cut of one net against its limit over all states.

    injections: (states, terminals) current into each terminal (A); terms names the columns,
    each a key of g.sites. Returns the worst finding per layer (wires) and per cut layer,
    and the net's largest terminal current."""
    from scipy import sparse
    from scipy.sparse.linalg import splu

    res = lim.resistances()
    step = int(round(MAX_STEP / dbu))
    layers: dict[str, _Layer] = {}
    n = 0
    for k, m in enumerate(METALS):
        boxes = g.metal.get(m, [])
        if not boxes:
            continue
        extra = [b for v in (VIAS[k - 1] if k else None, VIAS[k] if k < len(VIAS) else None)
                 if v for b in g.cuts.get(v, [])]
        if m == "Metal1":
            extra += [b for s in g.sites.values() for _, b in s]
        extra += g.pins.get(m, [])
        layers[m] = _make_layer(m, boxes, extra, step, n)
        n += int(layers[m].mask.sum())
    if n == 0:
        raise EmError(f"net {g.name}: no metal")
    rows, cols, vals = [], [], []

    def add(a, b, gval):
        """Conductance(s) gval between node(s) a and b (scalars or arrays of edges)."""
        rows.extend((a, b, a, b))
        cols.extend((a, b, b, a))
        vals.extend((gval, gval, -gval, -gval))

    edges = []        # (layer, axis, arrays) for the cross-sections
    for m, lay in layers.items():
        rs = res[m]
        dx = np.diff(lay.xs).astype(float) * dbu
        dy = np.diff(lay.ys).astype(float) * dbu
        # x-neighbours: (i, j) - (i + 1, j)
        both = lay.mask[:-1, :] & lay.mask[1:, :]
        ii, jj = np.nonzero(both)
        gx = dy[jj] / rs / ((dx[ii] + dx[ii + 1]) / 2)
        a, b = lay.ids[ii, jj], lay.ids[ii + 1, jj]
        add(a, b, gx)
        edges.append((m, 0, ii, jj, a, b, gx))
        both = lay.mask[:, :-1] & lay.mask[:, 1:]
        ii, jj = np.nonzero(both)
        gy = dx[ii] / rs / ((dy[jj] + dy[jj + 1]) / 2)
        a, b = lay.ids[ii, jj], lay.ids[ii, jj + 1]
        add(a, b, gy)
        edges.append((m, 1, ii, jj, a, b, gy))
    cut_links = []     # (via layer, box, node below, node above, conductance)
    for k, v in enumerate(VIAS):
        for box in g.cuts.get(v, []):
            lo, hi = layers.get(METALS[k]), layers.get(METALS[k + 1])
            if lo is None or hi is None:
                raise EmError(f"net {g.name}: a {v} cut at {_um(box, dbu)} lands on no metal")
            cx, cy = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
            na, nb = lo.node_at(cx, cy), hi.node_at(cx, cy)
            if na < 0:
                na = next(iter(lo.nodes_in(box)), -1)
            if nb < 0:
                nb = next(iter(hi.nodes_in(box)), -1)
            if na < 0 or nb < 0:
                raise EmError(f"net {g.name}: the {v} cut at {_um(box, dbu)} misses its metal")
            cut_links.append((v, box, na, nb, 1.0 / res[v]))
    for v, box, a, b, gv in cut_links:
        add(a, b, gv)
    G = sparse.coo_matrix((np.concatenate([np.atleast_1d(np.asarray(x, float)) for x in vals]),
                           (np.concatenate([np.atleast_1d(np.asarray(x)) for x in rows]),
                            np.concatenate([np.atleast_1d(np.asarray(x)) for x in cols]))),
                          shape=(n, n)).tocsc()
    # right-hand side: each site's share of its terminal's current, out of the net
    S = injections.shape[0]
    rhs = np.zeros((n, S))
    for t_idx, term in enumerate(terms):
        sites = g.sites.get(term, [])
        m1 = layers.get("Metal1")
        nodes = [ns for ns in (m1.nodes_in(box) for _, box in sites) if ns] if m1 else []
        if len(nodes) != len(sites):
            raise EmError(f"net {g.name}: {len(sites) - len(nodes)} site(s) of terminal {term} "
                          "have no Metal1 over them")
        if not nodes:
            if np.max(np.abs(injections[:, t_idx])) > SITE_TOL:
                raise EmError(f"net {g.name}: terminal {term} has no site on the net's Metal1")
            continue
        share = -injections[:, t_idx] / len(nodes)          # into the net
        for ns in nodes:
            for nd in ns:
                rhs[nd, :] += share / len(ns)
    # the held nodes: the pins, or one node
    held = sorted({nd for m, boxes in g.pins.items() if m in layers
                   for b in boxes for nd in layers[m].nodes_in(b)})
    if not held:
        held = [0]
    free = np.ones(n, dtype=bool)
    free[held] = False
    idx = np.nonzero(free)[0]
    V = np.zeros((n, S))
    if idx.size:
        Gff = G[idx][:, idx].tocsc()
        # a piece of metal with no path to a held node has a singular block: it only exists if
        # the net's metal is not connected, which the LVS would have found
        try:
            lu = splu(Gff)
        except RuntimeError as e:
            raise EmError(f"net {g.name}: its metal is not one connected piece ({e})") from None
        V[idx] = lu.solve(rhs[idx])
    findings: list[Finding] = []
    # wires: cross-sections along each grid line
    for m, axis, ii, jj, a, b, gval in edges:
        if ii.size == 0:
            continue
        lay = layers[m]
        cur = np.abs(gval[:, None] * (V[a] - V[b]))          # (edges, states)
        # a cross-section: edges on one grid line (same ii for axis 0 / same jj for axis 1),
        # contiguous along it
        line = ii if axis == 0 else jj
        along = jj if axis == 0 else ii
        order = np.lexsort((along, line))
        line, along, cur_o = line[order], along[order], cur[order]
        brk = np.nonzero((np.diff(line) != 0) | (np.diff(along) != 1))[0] + 1
        starts = np.concatenate([[0], brk])
        ends = np.concatenate([brk, [line.size]])
        sums = np.add.reduceat(cur_o, starts, axis=0)        # (runs, states)
        widths_d = (np.diff(lay.ys) if axis == 0 else np.diff(lay.xs)).astype(float) * dbu
        w_el = widths_d[along]
        widths = np.add.reduceat(w_el, starts)
        limits = np.array([lim.limit_of(m, float(w)) for w in widths])
        worst_state = np.argmax(sums, axis=1)
        worst = sums[np.arange(sums.shape[0]), worst_state]
        r = worst / limits
        k = int(np.argmax(r))
        s0, s1 = starts[k], ends[k] - 1
        if axis == 0:
            x = lay.xs[line[s0] + 1]
            box = (x, lay.ys[along[s0]], x, lay.ys[along[s1] + 1])
        else:
            y = lay.ys[line[s0] + 1]
            box = (lay.xs[along[s0]], y, lay.xs[along[s1] + 1], y)
        findings.append(Finding(g.name, m, _um(box, dbu), float(widths[k]), float(worst[k]),
                                float(limits[k]), state_names[int(worst_state[k])]))
    findings = _worst_per_layer(findings)
    # cuts: each via's own current; Cont: each cut's share of its terminal
    by_layer: dict[str, list] = {}
    for v, box, a, b, gv in cut_links:
        by_layer.setdefault(v, []).append((box, np.abs(gv * (V[a] - V[b]))))
    for t_idx, term in enumerate(terms):
        sites = g.sites.get(term, [])
        share = np.abs(injections[:, t_idx]) / max(1, len(sites))
        for kind, b in sites:
            if kind == CONT:
                by_layer.setdefault(CONT, []).append((b, share))
    for v, items in by_layer.items():
        best = None
        for group in _groups([b for b, _ in items], dbu):
            # each cut's current over what it may carry (a bar counts as several cuts);
            # the group's finding is its worst cut, per state
            per = np.stack([items[i][1] / _cut_count(v, items[i][0], dbu) for i in group])
            worst_cut = np.max(per, axis=0)
            s = int(np.argmax(worst_cut))
            f = Finding(g.name, v, _um(_bbox([items[i][0] for i in group]), dbu),
                        sum(_cut_count(v, items[i][0], dbu) for i in group),
                        float(worst_cut[s]), lim.limit_of(v), state_names[s])
            if best is None or f.ratio > best.ratio:
                best = f
        if best:
            findings.append(best)
    largest = float(np.max(np.abs(injections))) if injections.size else 0.0
    return findings, largest


def _cut_count(layer: str, box, dbu: float) -> int:
    return lim.cuts_in(layer, (box[2] - box[0]) * dbu, (box[3] - box[1]) * dbu)


def _worst_per_layer(fs: list[Finding]) -> list[Finding]:
    out: dict[str, Finding] = {}
    for f in fs:
        if f.layer not in out or f.ratio > out[f.layer].ratio:
            out[f.layer] = f
    return list(out.values())


def _groups(boxes, dbu: float, gap_um: float = 0.3) -> list[list[int]]:
    """Cuts closer than gap_um to each other form one group (an array of cuts)."""
    gap = int(round(gap_um / dbu))
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, a in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            b = boxes[j]
            if (a[0] - gap <= b[2] and b[0] - gap <= a[2] and a[1] - gap <= b[3]
                    and b[1] - gap <= a[3]):
                parent[find(i)] = find(j)
    out: dict[int, list[int]] = {}
    for i in range(len(boxes)):
        out.setdefault(find(i), []).append(i)
    return list(out.values())


def _bbox(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
            max(b[3] for b in boxes))


def _um(box, dbu: float) -> tuple[float, float, float, float]:
    return tuple(round(float(v) * dbu, 4) for v in box)


# --------------------------------------------------------------------------
# a built cell

def _kit_namer(lvsdb: Path, metal1):
    """A function (x, y dbu) -> the hand-written netlist's name of the net of the Metal1 there,
    from the kit's LVS database. The deck's layers have no names in the database, so its
    Metal1 is found by geometry: a layer that lies within the GDS's Metal1, covers at least
    90 % of it and on which the database finds the nets. (The deck's Cont layer will not do:
    it leaves out some rppd head contacts, measured on udsel_bias and udsel_replica.)"""
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    want = metal1.merged()
    probe = [db.Point((b[0] + b[2]) // 2, (b[1] + b[3]) // 2) for b in _boxes(want)[:50]]
    xref = lvs.xref()
    for name in lvs.layer_names():
        r = lvs.layer_by_name(name)
        if not r.count() or not (r.merged() - want).is_empty() or \
                (want & r.merged()).area() < 0.9 * want.area():
            continue
        if sum(lvs.probe_net(r, pt) is not None for pt in probe) >= 0.9 * len(probe):
            layer = r
            break
    else:
        raise EmError(f"{lvsdb}: no layer holds the nets of the layout's Metal1")

    def name(x: int, y: int) -> str | None:
        net = lvs.probe_net(layer, db.Point(x, y))
        if net is None:
            return None
        other = xref.other_net_for(net)
        return other.name if other is not None else None
    return name


def check_cell(cell: str, gds: Path, lvsdb: Path, table) -> CellReport:
    """The electromigration check of one built cell (see the module's docstring)."""
    import klayout.db as db

    from ..cells.netlist import load_cell
    from ..characterisation.currents import terminals

    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise EmError(f"{gds}: no cell {cell}")
    dbu = ly.dbu
    li = {n: ly.layer(*L(n)) for n in (CONT, "EmWind", *METALS, *VIAS,
                                         *PIN_LAYERS.values(), *TEXT_LAYERS.values())}
    namer = _kit_namer(lvsdb, db.Region(top.begin_shapes_rec(li["Metal1"])))
    # the layout's own connectivity, Metal1 upwards, with the pin labels, on a flat copy (one
    # circuit: a net found at a point is the cell's net, not a device cell's piece of it)
    flat = db.Layout()
    flat.read(str(gds))
    ftop = flat.cell(cell)
    ftop.flatten(-1, True)
    fli = {n: flat.layer(*L(n)) for n in li}
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, ftop, []))
    lay = {n: l2n.make_layer(fli[n], n) for n in (*METALS, *VIAS)}
    order = [x for pair in zip(METALS, VIAS + ("",)) for x in pair if x]
    for n in order:
        l2n.connect(lay[n])
    for a, b in zip(order, order[1:]):
        l2n.connect(lay[a], lay[b])
    for m in METALS:
        t = l2n.make_text_layer(fli[TEXT_LAYERS[m]], TEXT_LAYERS[m])
        l2n.connect(lay[m], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)

    sub = load_cell(cell)
    cols = [c for c, _, _ in terminals(sub)]
    if table.columns != cols:
        raise EmError(f"{cell}: the current table's columns are not the netlist's terminals")
    inj = np.array(table.rows, dtype=float)                  # (states, terminals)
    peak = np.max(np.abs(inj), axis=0)
    col_of = {c: k for k, c in enumerate(cols)}
    node_of = {c: net for c, _, net in terminals(sub)}
    # every Cont cut of every device instance, on its layout net (Metal1 over it)
    m1 = lay["Metal1"]
    insts = {i.cell.name: i for i in top.each_inst()}
    cuts_of: dict[str, list] = {}          # device -> [(layout net id, box)]
    nets = {}
    named: dict[int, set] = {}             # layout net id -> netlist names the kit gives it
    for d in sub.devices:
        if not any(c.split(".")[0] == d.name for c in cols):
            continue
        inst = insts.get(f"{cell}_{d.name}")
        if inst is None:
            raise EmError(f"{cell}: no instance {cell}_{d.name} for device {d.name}")
        cuts_of[d.name] = []
        for sh in _shapes(ly, inst.cell, li[CONT], inst.cplx_trans):
            net = l2n.probe_net(m1, sh.center())
            if net is None:
                continue                   # a cut under no Metal1 (none in a built cell)
            nets[net.cluster_id] = net
            cuts_of[d.name].append((net.cluster_id, (sh.left, sh.bottom, sh.right, sh.top)))
            sch = namer(sh.center().x, sh.center().y)
            named.setdefault(net.cluster_id, set())
            if sch is not None:
                named[net.cluster_id].add(sch)
    name_of = {}
    for nid, ns in named.items():
        if len(ns) > 1:
            raise EmError(f"{cell}: one layout net carries the netlist nets {sorted(ns)}")
        if ns:
            name_of[nid] = ns.pop()
    # a net the kit's LVS merged away (series resistors become one): the netlist net that
    # every device with a cut on it has a terminal on, unique and not yet taken
    devs = {d.name: d for d in sub.devices}
    progress = True
    while progress:
        progress = False
        for nid in named:
            if nid in name_of:
                continue
            on = [dn for dn, cs in cuts_of.items() if any(n == nid for n, _ in cs)]
            cand = set.intersection(*({node_of[c] for c in cols if c.split(".")[0] == dn}
                                      for dn in on))
            cand -= set(name_of.values())
            if len(cand) == 1:
                name_of[nid] = cand.pop()
                progress = True
    sites: dict[str, list] = {c: [] for c in cols}
    for c in cols:
        dn = c.split(".")[0]
        sites[c] = [(CONT, box) for nid, box in cuts_of.get(dn, [])
                    if name_of.get(nid) == node_of[c]]
    for d in sub.devices:
        if d.kind == "npn" and d.name in cuts_of:
            inst = insts[f"{cell}_{d.name}"]
            for w in _shapes(ly, inst.cell, li["EmWind"], inst.cplx_trans):
                sites[f"{d.name}.E"].append(("EmWind", (w.left, w.bottom, w.right, w.top)))
    for c in cols:
        if not sites[c] and peak[col_of[c]] > SITE_TOL:
            raise EmError(f"{cell}: terminal {c} ({node_of[c]}, up to "
                          f"{peak[col_of[c]] * 1e3:.3f} mA) has no Cont or emitter window")
    # group the terminals by the layout net their sites land on
    by_net: dict[int, list[str]] = {}
    nets = {}
    for c in cols:
        ids = set()
        for kind, b in sites[c]:
            net = l2n.probe_net(m1, db.Point((b[0] + b[2]) // 2, (b[1] + b[3]) // 2))
            if net is None:
                raise EmError(f"{cell}: a site of {c} at {_um(b, dbu)} has no Metal1 over it")
            ids.add(net.cluster_id)
            nets[net.cluster_id] = net
        if len(ids) > 1:
            raise EmError(f"{cell}: the sites of {c} lie on {len(ids)} layout nets")
        for i in ids:
            by_net.setdefault(i, []).append(c)
    pin_regions = {m: db.Region(top.begin_shapes_rec(li[PIN_LAYERS[m]])) for m in METALS}
    reports: list[NetReport] = []
    failing: list[Finding] = []
    for cid, terms in by_net.items():
        net = nets[cid]
        names = {node_of[c] for c in terms}
        if len(names) != 1:
            raise EmError(f"{cell}: one layout net holds the terminals of nets {sorted(names)}")
        name = names.pop()
        label = net.name or ""
        if label and label != name:
            raise EmError(f"{cell}: the layout net labelled {label} holds terminals of {name}")
        g = NetGeometry(name)
        for m in METALS:
            g.metal[m] = _boxes(l2n.shapes_of_net(net, lay[m], True))
        for v in VIAS:
            g.cuts[v] = [(b.left, b.bottom, b.right, b.top)
                         for b in (p.bbox() for p in l2n.shapes_of_net(net, lay[v], True).each())]
        for m in METALS:
            metal = l2n.shapes_of_net(net, lay[m], True)
            g.pins[m] = _boxes(pin_regions[m] & metal) if label else []
        g.sites = {c: sites[c] for c in terms}
        found, largest = solve_net(g, inj[:, [col_of[c] for c in terms]], terms, dbu,
                                   table.states)
        rep = NetReport(name, float(max(peak[col_of[c]] for c in terms)), found)
        reports.append(rep)
        failing += [f for f in found if f.ratio > 1.0]
    reports.sort(key=lambda r: -r.ratio)
    failing.sort(key=lambda f: -f.ratio)
    return CellReport(cell, table.condition, len(table.states), reports, failing)


def _shapes(ly, cell, layer: int, trans) -> list:
    """Boxes (dbu, top coordinates) of one layer of an instance's cell, hierarchy flattened."""
    import klayout.db as db
    out = []
    it = db.RecursiveShapeIterator(ly, cell, layer)
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans()).transformed(trans)
        out.append(db.Box(b))
        it.next()
    return out
