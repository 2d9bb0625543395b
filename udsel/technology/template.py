"""The Udsel row template: 18 tracks of 0.42 um = 7.56 um, site UdselSite 0.48 x 7.56 um.

Why these numbers (docs/template.md has the picture):
- npn13G2 is 7.11 um tall (its pSD) for every Nx; its P+ substrate ring is contactless. Placing its
  pSD from y=0 puts its ring's Activ strips at y 0.2..0.7 and 6.41..6.91. The cell's own ptap ring
  uses exactly these strips, so device ring and cell ring merge: the bottom strip is contacted to
  the VSS rail, the top strip and the two side strips are contacted and strapped on Metal1 to VSS.
- VSS rail: Metal1 y 0..0.7 over the bottom strip; VCC rail: Metal1 y 7.16..7.56. Rows flip (MX), so
  the neighbour row's rail completes each rail to twice its width.
- Metal3 carries the trunks of every internal net on the horizontal tracks (centres 0.21 +
  0.42 k); tracks 0 and 17 take no via (the Metal2 below a Via2 there would come within Mn.b of
  the flipped neighbour row), so trunks use tracks 1..16. Track 1 is reserved for the tail bias
  VB, run through the whole cell width so that VB is continuous along a row of abutting cells.
- Metal2 carries verticals from device pins to trunks and rails.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from .rules import Rules, load_rules

GRID = 0.005  # the kit's manufacturing grid (sg13g2_tech.json 'grid')
TRACK = 0.42
N_TRACKS = 18
SITE_W = 0.48
HEIGHT = TRACK * N_TRACKS  # 7.56


def snap(v: float, g: float = GRID) -> float:
    return round(round(v / g) * g, 6)


@dataclass(frozen=True)
class Template:
    rules: Rules
    height: float = HEIGHT
    site_w: float = SITE_W
    # ptap ring (the npn13G2 device ring's outline, see module doc)
    ring_w: float = 0.5
    ring_bot: tuple[float, float] = (0.2, 0.7)
    ring_top: tuple[float, float] = (6.41, 6.91)
    psd_ext: float = 0.2  # pSD beyond ring Activ (npn13G2 device ring)
    vss_rail: tuple[float, float] = (0.0, 0.7)
    vcc_rail: tuple[float, float] = (7.16, 7.56)
    vb_track: int = 1

    @property
    def interior(self) -> tuple[float, float]:
        """y range free for non-npn devices: inside the ring's pSD."""
        return (self.ring_bot[1] + self.psd_ext, self.ring_top[0] - self.psd_ext)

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
        """Rule-table feasibility of the fixed template; an empty list means it fits."""
        r = self.rules
        bad = []
        if r["Mn.a"] + r["Mn.b"] > TRACK + 1e-9:
            bad.append(f"Metal3 track pitch {TRACK} um < Mn.a {r['Mn.a']} + Mn.b {r['Mn.b']}")
        if r["V1.a"] + 2 * r["V1.c1"] > self.vcc_rail[1] - self.vcc_rail[0] + 1e-9:
            bad.append(f"VCC rail {self.vcc_rail[1]-self.vcc_rail[0]:.2f} um < V1.a + 2*V1.c1")
        if self.vcc_rail[0] - self.ring_top[1] + 0.05 < r["M1.b"]:
            bad.append(f"ring Metal1 to VCC rail < M1.b {r['M1.b']}")
        if r["Cnt.a"] + 2 * r["Cnt.c"] > self.ring_w + 1e-9:
            bad.append(f"ring width {self.ring_w} < Cnt.a {r['Cnt.a']} + 2*Cnt.c {r['Cnt.c']}")
        return bad


@lru_cache(maxsize=4)
def _default() -> Template:
    return Template(load_rules())


def template(rules: Rules | None = None) -> Template:
    return _default() if rules is None else Template(rules)
