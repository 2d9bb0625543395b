"""Electromigration limits and the resistances the current-flow solve spreads current with.

The limits are facts of the SG13G2 Process Specification, section 2.15 (Maximum Current
Densities, DC, 11 years at 105 C); the kit ships them in no rule file, so they are stated here
(and in docs/specification.md §7.1). A wire's limit depends on its width: up to a layer's
narrow width the limit is a fixed current, above it a current per um of width. A cut's limit
is per cut.

The sheet and cut resistances only share current between parallel paths; they are read at run
time from klayout-pex's own tech info for ihp-sg13g2 (process_parasitics.resistance, in
milliohm per square and per cut), the same numbers its RC extraction uses.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from functools import lru_cache

SOURCE = "SG13G2 Process Specification, section 2.15 (Maximum Current Densities)"


@dataclass(frozen=True)
class WireLimit:
    narrow: float        # um: up to this width the limit is `fixed`
    fixed: float         # A
    per_um: float        # A per um of width above `narrow`

    def at(self, width_um: float) -> float:
        """The largest DC current a cross-section of this width may carry (A)."""
        if width_um <= self.narrow:
            return self.fixed
        return self.per_um * width_um


METAL = {
    "Metal1": WireLimit(0.36, 0.36e-3, 1e-3),
    **{f"Metal{k}": WireLimit(0.30, 0.6e-3, 2e-3) for k in (2, 3, 4, 5)},
}
CUT = {"Cont": 0.3e-3, **{f"Via{k}": 0.4e-3 for k in (1, 2, 3, 4)}}   # A per cut

# a cut's size and space in the layout rules (Cnt.a/b, V1.a/b, Vn.a/b): a cut drawn longer than
# the square (a kit device's contact bar) counts as the squares that fit in it at that pitch
CUT_RULES = {"Cont": ("Cnt.a", "Cnt.b"), "Via1": ("V1.a", "V1.b"),
             **{f"Via{k}": ("Vn.a", "Vn.b") for k in (2, 3, 4)}}

# bottom to top: the conductors and the cuts between them that a cell's wiring uses
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def limit_of(layer: str, width_um: float | None = None, cuts: int = 1) -> float:
    """The limit of a wire cross-section (width in um) or of a group of `cuts` cuts (A)."""
    if layer in METAL:
        if width_um is None:
            raise ValueError(f"{layer}: a wire's limit needs its width")
        return METAL[layer].at(width_um)
    if layer in CUT:
        return CUT[layer] * cuts
    raise KeyError(f"{layer}: no current limit in the {SOURCE}")


def cuts_in(layer: str, w_um: float, h_um: float) -> int:
    """How many cuts a drawn cut of w x h um counts as: the rule-size squares that fit in it
    at the rule pitch along each side, at least one (section 2.15 rates a cut, not an area)."""
    from .rules import kit_rules
    r = kit_rules()
    a, b = (r[k] for k in CUT_RULES[layer])
    fit = lambda x: max(1, int((x + b + 1e-6) // (a + b)))
    return fit(w_um) * fit(h_um)


@lru_cache(maxsize=1)
def resistances() -> dict[str, float]:
    """Ohm per square of each metal and ohm per cut of Cont and each via, from kpex's tech
    info (the three Cont kinds there are one cut layer here: the largest value is taken)."""
    from klayout_pex.pdk_config import PDK

    pp = json.loads(open(PDK.IHP_SG13G2.config.tech_pb_json_path).read())
    res = pp["process_parasitics"]["resistance"]
    out = {e["layer_name"]: e["resistance"] / 1000 for e in res["layers"]
           if e["layer_name"] in METAL}
    out.update({e["via_name"]: e["resistance"] / 1000 for e in res["vias"]
                if e["via_name"] in CUT})
    out["Cont"] = max(e["resistance"] for e in res["contacts"]) / 1000
    missing = [n for n in STACK + ("Cont",) if n not in out]
    if missing:
        raise KeyError(f"kpex's tech info has no resistance for {missing}")
    return out
