"""The Udsel row template: 18 tracks of 0.42 um = 7.56 um, site UdselSite 0.48 x 7.56 um.

Why these numbers (docs/template.md has the picture and the edge table):
- npn13G2 is 7.11 um tall (its pSD) for every Nx; its P+ substrate ring is contactless, its ring
  Activ 0.5 um wide and 0.2 um inside its pSD (npnG2.c), its TRANS 0.9 um inside (device facts,
  checked on the device in udsel.devices.npn). The cell's own ptap ring uses exactly the device
  ring's strips, so device ring and cell ring merge: the bottom strip is contacted to the VSS
  rail, the top strip and the two side strips are contacted and strapped on Metal1 to VSS.
- The VSS edge is shared with the kit's sg13g2_stdcell rows (specification §11.1): every npn13G2 sits
  `edge_keep` above the row edge, the least that keeps its ring Activ Act.b from the kit's P+ tap
  strip and its TRANS npnG2.d*/npnG2.e from the kit's N+ Activ, NWell, GatPoly and Cont, as
  measured on the kit's GDS (udsel.technology.kit_edge). Every other y of the template follows:
  VSS rail from the edge over the bottom strip, the top strap narrowed to its contact row, the
  VCC rail M1.e above it.
- Rows flip (MX), so the neighbour row's rail completes each rail to twice its width.
- Metal3 carries the trunks of every internal net on the horizontal tracks (centres 0.21 +
  0.42 k); tracks 0 and 17 take no via (the Metal2 below a Via2 there would come within Mn.b of
  the flipped neighbour row), so trunks use tracks 1..16. Track 1 is reserved for the tail bias
  VB, run through the whole cell width so that VB is continuous along a row of abutting cells.
- Metal2 carries verticals from device pins to trunks and rails.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from .kit_edge import KitEdge, kit_edge
from .rules import Rules, load_rules

GRID = 0.005  # the kit's manufacturing grid (sg13g2_tech.json 'grid')
TRACK = 0.42
N_TRACKS = 18
SITE_W = 0.48
HEIGHT = TRACK * N_TRACKS  # 7.56


def snap(v: float, g: float = GRID) -> float:
    return round(round(v / g) * g, 6)


def up(v: float, g: float = GRID) -> float:
    """Round up to the grid (an extent that must be at least v)."""
    return round(math.ceil(round(v / g, 6)) * g, 6)


# the npn13G2 as ihp-gdsfactory draws it (udsel.devices.npn checks every device against these)
NPN_H = 7.11  # pSD height, every Nx
NPN_RING_W = 0.5  # ring Activ width
NPN_RING_IN = 0.2  # ring Activ inside the pSD edge
NPN_TRANS_IN = 0.9  # TRANS inside the pSD edge


@dataclass(frozen=True)
class Template:
    rules: Rules
    edge: KitEdge | None = None  # the kit's VSS edge; None: no kit row beside (edge_keep 0)
    height: float = HEIGHT
    site_w: float = SITE_W
    ring_w: float = NPN_RING_W
    psd_ext: float = NPN_RING_IN  # pSD beyond ring Activ (npn13G2 device ring)
    npn_h: float = NPN_H
    trans_in: float = NPN_TRANS_IN
    vb_track: int = 1

    def edge_terms(self) -> dict[str, float]:
        """What each rule asks of the distance from the row edge to the npn13G2's pSD (um)."""
        e, r = self.edge, self.rules
        if e is None:
            return {}
        terms = {"Act.b": e.p_reach + r["Act.b"] - self.psd_ext,
                 "npnG2.d.N_Activ": r["npnG2.d.N_Activ"] - self.trans_in - e.n_keep}
        for layer, rule in (("NWell", "npnG2.d.NWell"), ("GatPoly", "npnG2.d1"), ("Cont", "npnG2.e")):
            if layer in e.keep:
                terms[rule] = r[rule] - self.trans_in - e.keep[layer]
        return terms

    @property
    def edge_keep(self) -> float:
        """Where every npn13G2's pSD starts above the VSS edge: the largest rule term (>= 0)."""
        return up(max([0.0, *self.edge_terms().values()]))

    @property
    def npn_y(self) -> float:
        return self.edge_keep

    @property
    def ring_bot(self) -> tuple[float, float]:
        y0 = snap(self.edge_keep + self.psd_ext)
        return (y0, snap(y0 + self.ring_w))

    @property
    def ring_top(self) -> tuple[float, float]:
        y1 = snap(self.edge_keep + self.npn_h - self.psd_ext)
        return (snap(y1 - self.ring_w), y1)

    @property
    def psd_top(self) -> float:
        """Top of the ring's pSD (the npn13G2's pSD top)."""
        return snap(self.ring_top[1] + self.psd_ext)

    @property
    def strap(self) -> tuple[float, float]:
        """Metal1 over the top strip's contact row only: Cnt.a + 2 M1.c1, centred on the strip."""
        r = self.rules
        yc = (self.ring_top[0] + self.ring_top[1]) / 2
        h = r["Cnt.a"] / 2 + r["M1.c1"]
        return (snap(yc - h), up(yc + h))

    @property
    def vss_rail(self) -> tuple[float, float]:
        """From the row edge over the bottom strip (its contacts land on it)."""
        return (0.0, self.ring_bot[1])

    @property
    def vcc_rail(self) -> tuple[float, float]:
        """From M1.e (the rail is wider than M1.e_w) above the strap to the row edge."""
        return (up(self.strap[1] + self.rules["M1.e"]), self.height)

    @property
    def interior(self) -> tuple[float, float]:
        """y range free for non-npn devices: inside the ring's pSD."""
        return (snap(self.ring_bot[1] + self.psd_ext), snap(self.ring_top[0] - self.psd_ext))

    def rail_via_y(self, net: str) -> float:
        """Via1 row on a rail, kept Mn.b/2 of Metal2 away from the row edge (rows flip and abut)."""
        r = self.rules
        keep = r["V1.a"] / 2 + r["V1.c1"] + r["Mn.b"] / 2
        return snap(keep) if net == "VSS" else snap(self.height - keep)

    def track_y(self, k: int) -> float:
        return snap(TRACK / 2 + TRACK * k)

    @property
    def m3_w(self) -> float:
        return self.rules["Mn.a"]

    @property
    def m2_w(self) -> float:
        return self.rules["Mn.a"]

    def check(self) -> list[str]:
        """Rule-table feasibility of the template; an empty list means it fits. Each entry names
        the rules that a different table (or a different kit edge) would break."""
        r = self.rules
        bad = []
        if r["Mn.a"] + r["Mn.b"] > TRACK + 1e-9:
            bad.append(f"Metal3 track pitch {TRACK} um < Mn.a {r['Mn.a']} + Mn.b {r['Mn.b']}")
        if r["Cnt.a"] + 2 * r["Cnt.c"] > self.ring_w + 1e-9:
            bad.append(f"ring width {self.ring_w} < Cnt.a {r['Cnt.a']} + 2*Cnt.c {r['Cnt.c']}")
        if self.psd_ext < r["npnG2.c"] - 1e-9:
            bad.append(f"npn13G2 ring pSD enclosure {self.psd_ext} < npnG2.c {r['npnG2.c']}")
        terms = self.edge_terms()
        if self.psd_top > self.height - r["pSD.b"] / 2 + 1e-9:
            why = ", ".join(f"{k} {v:.3f}" for k, v in terms.items())
            bad.append(f"npn13G2 ({self.npn_h} um) from {self.edge_keep:.3f} um above the kit edge "
                       f"({why or 'no kit edge'}) ends at {self.psd_top:.3f} um: the row is "
                       f"{self.height} um and flipped rows' pSD need pSD.b {r['pSD.b']}")
        if self.height - self.ring_top[1] < r["Act.b"] / 2 - 1e-9:
            bad.append(f"ring Activ top {self.ring_top[1]} within Act.b/2 {r['Act.b'] / 2} of the row edge")
        if self.edge is not None and self.edge.n_keep < r["pSD.d"] - 1e-9:
            bad.append(f"kit N+ Activ {self.edge.n_keep} um from the VSS edge < pSD.d {r['pSD.d']} "
                       "(the ring's pSD starts at the edge)")
        if self.strap[1] - self.strap[0] < r["M1.a"] - 1e-9:
            bad.append(f"top strap {self.strap} narrower than M1.a {r['M1.a']}")
        v_lo = self.rail_via_y("VCC") - r["V1.a"] / 2 - r["V1.c"]
        if self.vcc_rail[0] > v_lo + 1e-9 or self.height - self.vcc_rail[0] < r["V1.a"] + 2 * r["V1.c1"] - 1e-9:
            bad.append(f"VCC rail {self.vcc_rail} (M1.e {r['M1.e']} above the strap) does not hold "
                       f"its Via1 row at {self.rail_via_y('VCC')} (V1.a {r['V1.a']}, V1.c {r['V1.c']}, "
                       f"V1.c1 {r['V1.c1']})")
        if self.vss_rail[1] < self.rail_via_y("VSS") + r["V1.a"] / 2 + r["V1.c"] - 1e-9:
            bad.append(f"VSS rail {self.vss_rail} does not hold its Via1 row (V1.a, V1.c)")
        lo, hi = self.interior
        if hi - lo < 2.0:
            bad.append(f"interior band {lo:.2f}..{hi:.2f} um: no room for a device (ring rules)")
        return bad


@lru_cache(maxsize=4)
def _default() -> Template:
    return Template(load_rules(), kit_edge())


def template(rules: Rules | None = None, edge: KitEdge | None = None) -> Template:
    """The template for a rule table (default: the kit's) against the kit's VSS edge (default:
    measured on the kit's GDS)."""
    if rules is None and edge is None:
        return _default()
    return Template(rules if rules is not None else load_rules(), edge if edge is not None else kit_edge())
