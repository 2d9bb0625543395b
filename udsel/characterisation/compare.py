"""DC operating-point comparison of two ngspice views of one cell.

Used to show that the extracted netlist with its parasitic capacitors removed is
the circuit of the hand-written CDL: both views get the same stimulus (every
pin driven or loaded the same way), the same corner and options, and every pin
voltage and source current of the operating point is compared.

Like for like: the CDL has no MOS junction geometry (AS/AD/PS/PD), so the
extracted view used here has it dropped too (the kit model then computes it
from W and ng in both).  Fingers are kept as the layout has them (``merged=False``)
or combined like the LVS does (``merged=True``).
"""
from __future__ import annotations

from dataclasses import dataclass

from . import benches
from ..cells.netlist import Subckt, load_cell, to_ngspice as cdl_to_ngspice
from .spice import CORNERS, VCC, run_deck
from ..extraction.pex import Extracted, extract, merge_mos, parse_pex, to_ngspice

DATA_HI, DATA_LO = VCC, VCC - 0.36
SEL_HI, SEL_LO = 1.61, 1.25          # select level (docs/supply.md, typ 27 C)
VB = 1.05
RLOAD = 1e3                          # output pins to VCC
REL = 1e-6                           # relative tolerance (two identical netlists)
ABS_I = 1e-15                        # A: 1e-12 of a mA supply current, the double-precision
#                                      noise of a KCL sum (two identical netlists differ by ~1e-17 A)
# simulator tolerances, the same for both views: tight, so that the solver's own
# convergence window stays far below the 1e-6 comparison
SIM_OPTIONS = "reltol=1e-7 abstol=1e-16 vntol=1e-10"
ABS_V = 1e-12                        # V, floor for voltages near zero


def _levels(cell: str, pd: float) -> dict[str, float]:
    """Pin -> forced voltage for the first input pattern of the cell's bench spec."""
    spec = benches.SPECS.get(cell)
    sub = load_cell(cell)
    out: dict[str, float] = {"VCC": VCC, "VSS": 0.0}
    pat = spec.patterns[0] if spec and spec.patterns else {}
    for base, kind in (spec.inputs.items() if spec else []):
        bit = pat.get(base, 1)
        if kind == "cmos":
            out[base] = VCC if bit else 0.0
            continue
        hi, lo = (DATA_HI, DATA_LO) if kind == "data" else (SEL_HI, SEL_LO)
        out[f"{base}_P"], out[f"{base}_N"] = (hi, lo) if bit else (lo, hi)
    if "VB" in sub.pins:
        out["VB"] = VB
    if "PD" in sub.pins:
        out["PD"] = pd
    return out


def op_deck(cell: str, subckt: str, pins: list[str], pd: float = 0.0,
            corner: str = "typ", temp: float = 27.0) -> str:
    lv = _levels(cell, pd)
    lines = [f"* DC operating point of {cell}", CORNERS[corner].libs(), f".temp {temp}",
             f".option {SIM_OPTIONS}", ".include dut.sp"]
    probes = []
    for p in pins:
        node = p.lower()
        if p == "VSS":
            node = "0"
        elif p in lv:
            lines.append(f"V_{p} {node} 0 {lv[p]}")
            probes.append(f"i(V_{p})")
        else:                               # outputs: load to VCC
            lines.append(f"R_{p} {node} vcc {RLOAD}")
            probes.append(f"v({node})")
    lines.append(f"Xdut {' '.join('0' if p == 'VSS' else p.lower() for p in pins)} {cell}")
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "op"]
    for i, pr in enumerate(probes):
        lines.append(f"let r{i} = {pr}")
    lines.append("wrdata op.txt " + " ".join(f"r{i}" for i in range(len(probes))))
    lines += ["echo RESULT done 1", ".endc", ".end"]
    lines.insert(1, "* probes: " + " ".join(pr.replace(" ", "") for pr in probes))
    return "\n".join(lines) + "\n"


def run_op(cell: str, subckt: str, pins: list[str], pd: float = 0.0,
           corner: str = "typ", temp: float = 27.0) -> dict[str, float]:
    """Every pin voltage / source current of the operating point, full precision."""
    deck = op_deck(cell, subckt, pins, pd, corner, temp)
    probes = deck.splitlines()[1].split()[2:]
    tables: dict = {}
    run_deck(deck, {"dut.sp": subckt}, collect=("op.txt",), tables=tables)
    col = tables["op.txt"]
    return {pr: col[f"r{i}"][0] for i, pr in enumerate(probes)}


def extracted_view(ext: Extracted, pins: list[str], merged: bool = False) -> str:
    """Extracted devices without parasitic capacitors and without AS/AD/PS/PD."""
    e = Extracted(ext.name, ext.pins, merge_mos(ext.devices) if merged else list(ext.devices))
    return to_ngspice(e, parasitics=False, junctions=False, pins=pins)


@dataclass
class OpComparison:
    a: dict[str, float]
    b: dict[str, float]
    worst_key: str
    worst_rel: float          # max |a-b| / max(|a|, |b|) over the compared values
    failures: list[str]

    @property
    def ok(self) -> bool:
        return not self.failures and set(self.a) == set(self.b) and bool(self.a)


def compare_ops(a: dict[str, float], b: dict[str, float], rel: float = REL) -> OpComparison:
    fails, worst, wkey = [], 0.0, ""
    for k in sorted(set(a) | set(b)):
        if k not in a or k not in b:
            fails.append(f"{k}: only in one view")
            continue
        x, y = a[k], b[k]
        floor = ABS_I if k.startswith("i(") else ABS_V
        diff = abs(x - y)
        scale = max(abs(x), abs(y))
        r = diff / scale if scale > 0 else 0.0
        if scale > floor and r > worst:
            worst, wkey = r, k
        if diff > max(rel * scale, floor):
            fails.append(f"{k}: {x:.9g} vs {y:.9g} (rel {r:.2e})")
    return OpComparison(a, b, wkey, worst, fails)


def compare_cell(cell: str, ext: Extracted | None = None, cdl: Subckt | None = None,
                 merged: bool = False, pd_states: tuple[float, ...] = (0.0, VCC),
                 corner: str = "typ", temp: float = 27.0) -> dict[float, OpComparison]:
    """Operating points of the CDL and of the extracted view (no parasitics) per PD level."""
    cdl = cdl or load_cell(cell)
    ext = ext or parse_pex(extract(cell).spice)
    a_text = cdl_to_ngspice(cdl, selft=0)
    b_text = extracted_view(ext, cdl.pins, merged)
    out = {}
    for pd in pd_states:
        a = run_op(cell, a_text, cdl.pins, pd, corner, temp)
        b = run_op(cell, b_text, cdl.pins, pd, corner, temp)
        out[pd] = compare_ops(a, b)
    return out
