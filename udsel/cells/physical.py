"""Physical-only cells: tap (substrate and NWell ties), guard (ptap ring spacer), fillers, decap.

They are drawn directly on the template: their whole content is ring, ties and one device.
"""
from __future__ import annotations

from ..technology.template import Template, snap
from .assemble import Built, contact_col, frame, label, new_layout, shape

# Tie devices as the LVS deck recognises them (Substrate marker + 'sub!' text for ptap1, an NWell
# labelled 'well' for ntap1); their sizes are design values, written in netlists/ by hand.
NTAP_W, NTAP_L = 1.0, 2.5  # ntap1 tie in the tap cell, um


def ring_tie(ly, c, tpl: Template, W: float) -> None:
    """Make the cell's ptap ring one ptap1 tie device (VSS to the substrate 'sub!').

    The deck extracts ptap1 only where its Substrate marker covers the whole tie (a partly marked
    ring would short the device through the unmarked part), so the marker covers the cell.
    The tie is then the ring's P+ Activ: A = (W-0.4) + 5.71 um2, P = 2(W-0.4+6.71) + 2(W-1.4+5.71)
    um for the template's 0.5 um ring (netlists/ states the numbers per cell).
    """
    shape(ly, c, "Substrate", 0, 0, W, tpl.psd_top)
    label(ly, c, "TEXT", "sub!", snap(W / 2), snap(sum(tpl.ring_bot) / 2))


def build_guard(tpl: Template, name: str, sites=8) -> Built:
    """A spacer that is nothing but the closed, contacted ptap ring: it isolates neighbours."""
    W = snap(sites * tpl.site_w)
    ly = new_layout()
    c = ly.create_cell(name)
    frame(ly, c, tpl, W)
    ring_tie(ly, c, tpl, W)
    return Built(ly, c, W, {"width": W})


def build_tap(tpl: Template, name: str, sites=8) -> Built:
    """Substrate tie (the ring, on VSS) and an NWell tie (ntap to VCC through a Metal2 strap).

    Spacings come from the rule table: NWell over the ntap's Activ (NW.e), NWell to the ring's
    P+ Activ substrate tie (NW.f), Cont size/space/enclosure (Cnt.a/b/c).
    """
    r = tpl.rules
    W = snap(sites * tpl.site_w)
    ly = new_layout()
    c = ly.create_cell(name)
    frame(ly, c, tpl, W)
    ring_tie(ly, c, tpl, W)
    ring_in = tpl.psd_ext + tpl.ring_w  # ring Activ inner edge from the cell edge
    nw_space = r["NW.f"]  # NWell space to a substrate tie in P+ Activ
    nw_enc = r["NW.e"]  # NWell enclosure of an NWell tie in N+ Activ
    ax0, ax1 = snap(W / 2 - NTAP_W / 2), snap(W / 2 + NTAP_W / 2)
    yc = snap(tpl.height / 2 + 0.5)
    ay0, ay1 = snap(yc - NTAP_L / 2), snap(yc + NTAP_L / 2)
    nx0, nx1, ny0, ny1 = ax0 - nw_enc, ax1 + nw_enc, ay0 - nw_enc, ay1 + nw_enc
    if nx0 < ring_in + nw_space or ny0 < tpl.ring_bot[1] + nw_space or ny1 > tpl.ring_top[0] - nw_space:
        raise ValueError(f"{name}: ntap1 {NTAP_W}x{NTAP_L} um with NW.e {nw_enc} does not fit "
                         f"{W} um at NW.f {nw_space} from the ring")
    shape(ly, c, "NWell", nx0, ny0, nx1, ny1)
    label(ly, c, "TEXT", "well", snap(W / 2), snap(yc))
    shape(ly, c, "Activ", ax0, ay0, ax1, ay1)
    xc = snap((ax0 + ax1) / 2)
    ce = r["Cnt.c"]
    contact_col(ly, c, tpl, xc, ay0 + ce, ay1 - ce)
    shape(ly, c, "Metal1", snap(xc - 0.15), ay0, snap(xc + 0.15), ay1)
    # strap to VCC: Via1 at the tie's top, Metal2 up to the rail, Via1 on the rail
    v = r["V1.a"]
    yv1 = snap(ay1 - 0.2)
    yv2 = tpl.rail_via_y("VCC")
    e = v / 2 + r["V1.c1"]
    for y in (yv1, yv2):
        shape(ly, c, "Via1", snap(xc - v / 2), snap(y - v / 2), snap(xc + v / 2), snap(y + v / 2))
    shape(ly, c, "Metal2", snap(xc - r["Mn.a"] / 2), snap(yv1 - e), snap(xc + r["Mn.a"] / 2), snap(yv2 + e))
    return Built(ly, c, W, {"width": W})


def build_fill(tpl: Template, name: str, sites=1) -> Built:
    """A filler: it closes a gap in a row so the rails and the pSD of the ring strips run on.

    Rails (Metal1, pins) and pSD only: no Activ, so no substrate contact of its own. A
    contacted ring without the Substrate marker (as the logic cells have) would tie VSS to
    the substrate beside a tap cell and short the tap's ptap1 in LVS (measured on a 4-site
    filler); the taps and the cells' rings tie the substrate.
    """
    W = snap(sites * tpl.site_w)
    ly = new_layout()
    c = ly.create_cell(name)
    pe = tpl.psd_ext
    shape(ly, c, "pSD", 0, 0, W, tpl.ring_bot[1] + pe)
    shape(ly, c, "pSD", 0, tpl.ring_top[0] - pe, W, tpl.psd_top)
    for net, (y0, y1) in (("VSS", tpl.vss_rail), ("VCC", tpl.vcc_rail)):
        shape(ly, c, "Metal1", 0, y0, W, y1)
        shape(ly, c, "Metal1.pin", 0, y0, W, y1)
        label(ly, c, "Metal1.text", net, snap(W / 2), snap((y0 + y1) / 2))
    shape(ly, c, "prBoundary.boundary", 0, 0, W, tpl.height)
    return Built(ly, c, W, {"width": W})
