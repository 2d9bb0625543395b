"""Physical-only cells: tap (substrate and NWell ties), guard (ptap ring spacer), decap.

They are drawn directly on the template: their whole content is ring, ties and one device.
"""
from __future__ import annotations

from ..technology.template import Template, snap
from .assemble import Built, contact_col, contact_row, frame, new_layout, shape


def build_guard(tpl: Template, name="udsel_guard", sites=4) -> Built:
    """A spacer that is nothing but the closed, contacted ptap ring: it isolates neighbours."""
    W = snap(sites * tpl.site_w)
    ly = new_layout()
    c = ly.create_cell(name)
    frame(ly, c, tpl, W)
    return Built(ly, c, W, {"width": W})


def build_tap(tpl: Template, name="udsel_tap", sites=8) -> Built:
    """Substrate tie (the ring, on VSS) and an NWell tie (ntap to VCC through a Metal2 strap).

    Spacings come from the rule table: NWell over the ntap's Activ (NW.e), NWell to the ring's
    P+ Activ substrate tie (NW.f), Cont size/space/enclosure (Cnt.a/b/c).
    """
    r = tpl.rules
    W = snap(sites * tpl.site_w)
    ly = new_layout()
    c = ly.create_cell(name)
    frame(ly, c, tpl, W)
    y_lo, y_hi = tpl.interior
    ring_in = tpl.psd_ext + tpl.ring_w  # ring Activ inner edge from the cell edge
    nw_space = r["NW.f"]  # NWell space to a substrate tie in P+ Activ
    nw_enc = r["NW.e"]  # NWell enclosure of an NWell tie in N+ Activ
    # NWell: stay nw_space from the ring Activ on every side
    nx0, nx1 = snap(ring_in + nw_space), snap(W - ring_in - nw_space)
    ny0 = snap(tpl.ring_bot[1] + nw_space)
    ny1 = snap(tpl.ring_top[0] - nw_space)
    shape(ly, c, "NWell", nx0, ny0, nx1, ny1)
    ax0, ax1 = snap(nx0 + nw_enc), snap(nx1 - nw_enc)
    ay0, ay1 = snap(ny0 + nw_enc), snap(ny1 - nw_enc)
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
