"""Thick-oxide MOS (sg13_hv_nmos, sg13_hv_pmos) from ihp-gdsfactory, completed.

ihp-gdsfactory 2.0.1 (the layout engine of nmos_hv/pmos_hv, whose 10 um limit on the total W is
applied per finger here) draws the Activ, the gate fingers, the S/D contact columns
with their Metal1, HeatTrans, ThickGateOx (and pSD/NWell for the pmos). It has no gate contact, the
fingers are not strapped, and the pmos NWell has no tie. Kept from it: Activ, GatPoly, Cont,
Metal1, HeatTrans. Added here (all dimensions from the kit's rule table):

    D bus   (Metal1, full device width)             <- drain columns rise to it
    gate bar (GatPoly) with Metal1 islands + Cont   <- G pin, between the drain columns
    Activ with gate fingers                         S D S D ... S (sources outside)
    S bus   (Metal1, full device width)             <- source columns drop to it
  and for the pmos, right of the device, a vertical ntap strip (N+ Activ, Cont, Metal1) inside
  the NWell: pin B (NWell bulk).

ThickGateOx, pSD and NWell are redrawn from the rules (TGO.a/TGO.c, pSD.i1/pSD.c, NW.c1/NW.e) so
that the device keeps the footprint margins of _geom.margins. W is the total width: W/ng per
finger (nmos <= 3.2 um, pmos <= 2 um, so that the device fits the 5.31 um cell interior).
"""
from __future__ import annotations

from ..technology.rules import Rules
from . import _geom as g
from .base import Access, Device, DeviceError, Pin

MAX_WF = {"sg13_hv_nmos": 3.2, "sg13_hv_pmos": 2.0}


def nmos_hv(w: float, l: float, ng: int = 1, rules: Rules | None = None) -> Device:  # noqa: E741
    return _mos("sg13_hv_nmos", w, l, ng, rules)


def pmos_hv(w: float, l: float, ng: int = 1, rules: Rules | None = None) -> Device:  # noqa: E741
    return _mos("sg13_hv_pmos", w, l, ng, rules)


def _mos(kind: str, w: float, l: float, ng: int, rules: Rules | None) -> Device:  # noqa: E741
    r = g.rules_or_default(rules)
    pmos = kind == "sg13_hv_pmos"
    if not isinstance(ng, int) or ng < 1:
        raise DeviceError(f"{kind}: ng={ng!r} must be an integer >= 1")
    wf = w / ng
    if abs(g.snap(wf) - wf) > 1e-9:
        raise DeviceError(f"{kind}: w={w} um / ng={ng} = {wf} um per finger is off the {g.GRID} um grid")
    wf = g.snap(wf)
    if wf > MAX_WF[kind] + 1e-9:
        raise DeviceError(f"{kind}: w/ng={wf} um per finger above {MAX_WF[kind]} um (use more fingers)")
    contact_min = g.up(r["Cnt.a"] + 2 * r["Cnt.c"])
    if wf < contact_min - 1e-9:
        raise DeviceError(f"{kind}: w/ng={wf} um below {contact_min} um (one contact with Cnt.c)")
    lmin = r["Gat.a4"] if pmos else r["Gat.a3"]
    if l < lmin - 1e-9 or abs(g.snap(l) - l) > 1e-9:
        raise DeviceError(f"{kind}: l={l} um must be >= {lmin} um and on the {g.GRID} um grid")
    from ._ihp import ihp_cells

    ihp_cells()
    from ihp.cells import fet_transistors as fet
    from ihp.tech import TECH

    # ihp-gdsfactory's nmos_hv/pmos_hv refuse a total W above 10 um (their range check on the
    # PCell's per-device W); the layout engine behind them draws any ng: its range checks are
    # applied here to the finger width, and the engine is called directly.
    pre = "pmos_hv" if pmos else "nmos_hv"
    if not (getattr(TECH, f"{pre}_min_width") - 1e-9 <= wf <= getattr(TECH, f"{pre}_max_width") + 1e-9):
        raise DeviceError(f"{kind}: w/ng={wf} um outside the ihp range")
    if ng > getattr(TECH, f"{pre}_max_nf") or l > getattr(TECH, f"{pre}_max_length") + 1e-9:
        raise DeviceError(f"{kind}: ng={ng} or l={l} outside the ihp range")
    comp = fet._mos_core(w, l, ng, is_pmos=pmos, is_hv=True)
    name = f"{'p' if pmos else 'n'}moshv_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    ly, cell = g.new_cell(name)
    g.import_component(comp, ly, cell)
    g.drop_layers(ly, cell, ["ThickGateOx", "pSD", "NWell", "Substrate"])

    act = g.dbox(g.region(ly, cell, "Activ").bbox())
    if abs(act.height() - wf) > 1e-6:
        raise DeviceError(f"{kind}: unexpected Activ height {act.height()} for w/ng={wf}")
    cols = sorted((g.dbox(p.bbox()) for p in g.region(ly, cell, "Metal1").each()), key=lambda b: b.left)
    gates = sorted((g.dbox(p.bbox()) for p in g.region(ly, cell, "GatPoly").each()), key=lambda b: b.left)
    if len(cols) != ng + 1 or len(gates) != ng:
        raise DeviceError(f"{kind}: ihp cell has {len(cols)} S/D columns, {len(gates)} gates for ng={ng}")
    s_cols, d_cols = cols[0::2], cols[1::2]

    m1b = r["M1.b"]
    bus_h = g.up(r["V1.a"] + 2 * r["V1.c1"])  # a bus takes a Via1 with the endcap all round
    # the S and D buses run three Metal2 column pitches past the left Activ edge: a vertical from
    # S or D there clears every gate column, so each pin can leave up or down past the others
    bus_x0 = g.snap(cols[0].left - 3 * g.column_pitch(r))
    cont = r["Cnt.a"]
    # ---- S bus below, its columns dropping to it
    s_y1 = g.snap(act.bottom - m1b)
    s_y0 = g.snap(s_y1 - bus_h)
    g.rect(ly, cell, "Metal1", bus_x0, s_y0, cols[-1].right, s_y1)
    for c in s_cols:
        g.rect(ly, cell, "Metal1", c.left, s_y1, c.right, c.bottom)
    # ---- gate bar: from the gate end caps up, tall enough for a Cont with Cnt.d
    bar_y0 = g.snap(max(gt.top for gt in gates))
    bar_h = g.up(cont + 2 * r["Cnt.d"])
    bar_y1 = g.snap(bar_y0 + bar_h)
    if bar_y0 - act.top + 1e-9 < r["Gat.c"]:
        raise DeviceError(f"{kind}: gate end cap below Gat.c")
    # G islands: Metal1 pads on the bar between the drain columns (over the source columns)
    islands = []
    for i in range(0, len(cols), 2):  # one island over each source column
        x0 = cols[i - 1].right + m1b if i > 0 else cols[0].left
        x1 = cols[i + 1].left - m1b if i + 1 < len(cols) else cols[-1].right
        x0, x1 = g.snap(x0), g.snap(x1)
        if x1 - x0 + 1e-9 < cont + 2 * max(r["M1.c1"], r["Cnt.d"]):
            raise DeviceError(f"{kind}: l={l}: no room for a gate contact between drain columns")
        islands.append((x0, x1))
    g.rect(ly, cell, "GatPoly", min(gates[0].left, islands[0][0]), bar_y0,
           max(gates[-1].right, islands[-1][1]), bar_y1)
    cy0 = g.snap((bar_y0 + bar_y1 - cont) / 2)
    pitch = g.up(cont + r["Cnt.b"])
    for x0, x1 in islands:
        g.rect(ly, cell, "Metal1", x0, bar_y0, x1, bar_y1)
        if (x1 - x0) * (bar_y1 - bar_y0) + 1e-9 < r["M1.d"]:
            raise DeviceError(f"{kind}: gate pad below M1.d")
        n = int((x1 - x0 - 2 * max(r["M1.c1"], r["Cnt.d"]) - cont) // pitch) + 1
        cx = g.snap((x0 + x1) / 2 - ((n - 1) * pitch + cont) / 2)
        for k in range(n):
            g.rect(ly, cell, "Cont", g.snap(cx + k * pitch), cy0, g.snap(cx + k * pitch + cont), cy0 + cont)
    # ---- D bus above the gate bar, drain columns rising to it
    d_y0 = g.snap(bar_y1 + m1b)
    d_y1 = g.snap(d_y0 + bus_h)
    g.rect(ly, cell, "Metal1", bus_x0, d_y0, cols[-1].right, d_y1)
    for c in d_cols:
        g.rect(ly, cell, "Metal1", c.left, c.top, c.right, d_y0)
    # ---- thick gate oxide around the Activ
    tx, ty = g.up(r["TGO.a"]), g.up(max(r["TGO.a"], r["TGO.c"]))
    tgo = act.enlarged(tx, ty)
    pins_extra = {}
    if pmos:
        # pSD around the gates and the P+ Activ; NWell around the P+ Activ in ThickGateOx
        pe = g.up(max(r["pSD.i1"], r["pSD.c"]))
        g.rect(ly, cell, "pSD", act.left - pe, act.bottom - pe, act.right + pe, act.top + pe)
        # ntap: a vertical N+ strip right of the device, outside ThickGateOx (TGO.b), off the
        # pSD (pSD.d1), clear of the buses (M1.b); the NWell encloses it by NW.e and the P+ Activ
        # by NW.c1, so the strip is NW.c1 - NW.e longer than the Activ at each end
        tx0 = g.up(max(tgo.right + r["TGO.b"], act.right + pe + r["pSD.d1"], act.right + r["Act.b"],
                       cols[-1].right + m1b))
        tx1 = g.snap(tx0 + max(bus_h, g.up(cont + 2 * r["Cnt.c"])))
        over = g.snap(r["NW.c1"] - r["NW.e"])
        t_y0, t_y1 = g.snap(act.bottom - over), g.snap(act.top + over)
        g.rect(ly, cell, "Activ", tx0, t_y0, tx1, t_y1)
        g.rect(ly, cell, "Metal1", tx0, t_y0, tx1, t_y1)
        n = int((t_y1 - t_y0 - 2 * r["Cnt.c"] - cont) // pitch) + 1
        cy = g.snap((t_y0 + t_y1) / 2 - ((n - 1) * pitch + cont) / 2)
        tcx = g.snap((tx0 + tx1 - cont) / 2)
        for k in range(n):
            g.rect(ly, cell, "Cont", tcx, g.snap(cy + k * pitch), tcx + cont, g.snap(cy + k * pitch + cont))
        nw = act.enlarged(g.up(r["NW.c1"]), g.up(r["NW.c1"]))
        e = g.up(r["NW.e"])
        g.rect(ly, cell, "NWell", nw.left, min(nw.bottom, t_y0 - e), max(nw.right, tx1 + e),
               max(nw.top, t_y1 + e))
        pins_extra["B"] = (tx0, t_y0, tx1, t_y1)
    g.rect(ly, cell, "ThickGateOx", tgo.left, tgo.bottom, tgo.right, tgo.top)

    fp = g.footprint_of(ly, cell, r)
    g.translate(cell, -fp.left, -fp.bottom)
    ox, oy = -fp.left, -fp.bottom
    fp = fp.moved(ox, oy)
    bad = g.off_grid(ly, cell)
    if bad:
        raise DeviceError(f"{kind}: layers off grid: {bad}")

    def pads(boxes) -> list[Access]:
        out = []
        for x0, y0, x1, y1 in boxes:
            x0, y0, x1, y1 = g.snap(x0 + ox), g.snap(y0 + oy), g.snap(x1 + ox), g.snap(y1 + oy)
            out += [Access(x, y0, y1) for x in g.columns(x0, x1, y0, y1, r)]
        return out

    pins = {
        "D": Pin("D", pads([(bus_x0, d_y0, cols[-1].right, d_y1)])),
        "G": Pin("G", pads([(x0, bar_y0, x1, bar_y1) for x0, x1 in islands])),
        "S": Pin("S", pads([(bus_x0, s_y0, cols[-1].right, s_y1)])),
    }
    if pmos:
        pins["B"] = Pin("B", pads([pins_extra["B"]]))
    for p in pins.values():
        if not p.access:
            raise DeviceError(f"{kind} w={w} l={l} ng={ng}: pin {p.name} has no access column")
    return Device(kind, {"w": w, "l": l, "ng": ng}, ly, cell, fp, pins)
