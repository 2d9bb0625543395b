"""The level converters between the kit's 1.2 V logic and Udsel, with the kit's own cells.

Two ngspice benches on the extracted layouts (klayout-pex, as every datasheet figure), each
with the kit's ``sg13g2_inv_1`` as its transistor netlist in the kit's standard-cell SPICE
(libs.ref/sg13g2_stdcell/spice, read at run time; its MOS models from the kit's
cornerMOSlv.lib section of the corner) on VDD, the kit's core supply at that corner (the
nom_voltage of its stdcell Liberty: typ 1.20, slow 1.08, fast 1.32 V):

* **up**: a bit sequence on the input of a kit inverter, whose output drives ``udsel_ls12``
  A; ls12's Z drives A of ``udsel_cmos2cml`` (VB from ``udsel_bias``). A second kit inverter
  drives a second ls12 whose Z is cmos2cml's PD: the kit's 1.2 V logic powers the CML cell
  down and up. Checked: at the end of every bit ls12's Z is within 10 % of a rail of VCC
  (0 .. VCC) and the CML output carries the bit (inverted by the kit inverter) with at least
  80 % of cmos2cml's stated swing, the limit of docs/supply.md; with PD asserted from the kit
  side (a DC operating point) cmos2cml's VCC current is below its stated standby and the
  ls12s draw below it too; released, cmos2cml draws its active current again.
* **down**: an ideal CML data sequence (VCC / VCC - 0.36 V) on ``udsel_cml2cmos12``, whose Z
  drives a kit ``sg13g2_inv_1``. Checked: at the end of every bit Z carries the bit and the
  kit inverter's output its complement, each within 10 % of a rail of VDD.

``damage`` variants feed the same checks a wrong circuit: the level shifter without its
cross-coupled PMOS pair, or with VDD and VCC swapped at its pins, and the same swap on
cml2cmos12 (hand-written netlists, so that a device can be removed by name).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..cells import record
from ..cells.netlist import load_cell, to_ngspice
from .benches import BIAS_SOURCE
from .leakage import kit_subckt, lv_section
from .spice import CORNERS, VCC, kit_vdd, run_deck

KIT_INV = "sg13g2_inv_1"


def _only(what: str, cells: list[str]) -> str:
    if len(cells) != 1:
        raise ValueError(f"{len(cells)} cells are {what} in the records: {cells}")
    return cells[0]


def _find() -> tuple[str, str, str]:
    """The cells as their records state them: the level shifter (a 1.2 V CMOS input, a
    0/VCC CMOS output), the CML-to-1.2 V converter (a 0/VDD output), and the CMOS-to-CML
    converter the shifter feeds (a 0/VCC CMOS data input, a CML output)."""
    recs = record.all_records()
    ls = _only("1.2 V -> 2.5 V CMOS", [c for c, r in recs.items() if r.has_logic
                and "cmos12" in r.inputs.values() and r.out_level == "cmos"])
    c2c = _only("CML -> 1.2 V CMOS", [c for c, r in recs.items() if r.has_logic
                 and r.out_level == "cmos12"])
    c2cml = _only("CMOS -> CML", [c for c, r in recs.items() if r.has_logic
                   and list(r.inputs.values()) == ["cmos"] and r.out_level == "data"])
    return ls, c2c, c2cml


LS, C2C, CMOS2CML = _find()
BITS = (1, 0, 1, 1, 0, 0, 1, 0)
BIT_NS = {"up": 8.0, "down": 6.0}   # ns per bit: > 2 x the slowest delay (ls12 at slow)
RAIL = 0.10                          # within 10 % of a rail (specification §4.3)
SWING_LO = 0.8                       # CML output >= 80 % of the stated swing (specification §4.2)
EDGE = 0.05                          # ns, the kit inverter's input edges
TEMPS = {"typ": 27.0, "slow": 125.0, "fast": -40.0}


@dataclass
class Outcome:
    """What one bench measured and which checks failed (empty: all passed)."""
    corner: str
    samples: dict[str, list[float]] = field(default_factory=dict)   # V at the end of each bit
    dc: dict[str, float] = field(default_factory=dict)
    failures: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.failures


def netlists(cells: list[str], source: str = "extracted") -> dict[str, str]:
    """ngspice subcircuits: the extracted layouts (default) or the hand-written netlists."""
    if source == "extracted":
        from .timing import dut_netlist
        return {c: dut_netlist(c) for c in cells}
    return {c: to_ngspice(load_cell(c), selft=0) for c in cells}


def _head(corner: str) -> list[str]:
    return [CORNERS[corner].libs().strip(), f".lib cornerMOSlv.lib {lv_section(corner)}",
            f".temp {TEMPS[corner]:g}", ".option gmin=1e-14 method=gear",
            *(f".include {c}.sp" for c in ("cells",))]


def _pwl(bits, bit_ns: float, lo: float, hi: float, t0: float = 1.0) -> str:
    pts = [(0.0, hi if bits[0] else lo)]
    for k in range(1, len(bits)):
        t = t0 + k * bit_ns
        pts += [(t, hi if bits[k - 1] else lo), (t + EDGE, hi if bits[k] else lo)]
    return " ".join(f"{t:.4g}n {v:.4g}" for t, v in pts)


def _samples(tt, v, bits, bit_ns: float, t0: float = 1.0) -> list[float]:
    """The voltage at the end of every bit (0.05 ns before the next edge)."""
    ends = [(t0 + (k + 1) * bit_ns - 0.05) * 1e-9 for k in range(len(bits))]
    return [float(np.interp(t, tt, v)) for t in ends]


def _rail(v: float, bit: int, top: float) -> bool:
    return (v >= (1 - RAIL) * top) if bit else (v <= RAIL * top)


def _kit_inv_text() -> str:
    sub = kit_subckt(KIT_INV)
    if sub.pins != ("Y", "A", "VDD", "VSS"):
        raise ValueError(f"{KIT_INV}: pins {sub.pins} in {sub.path}, expected Y A VDD VSS")
    return sub.text


def up(corner: str, nets: dict[str, str] | None = None, swap_supplies: bool = False,
       bits=BITS) -> Outcome:
    """The kit's inverter -> udsel_ls12 -> udsel_cmos2cml (A), and -> udsel_ls12 -> PD."""
    nets = nets or netlists([LS, CMOS2CML, BIAS_SOURCE])
    vdd = kit_vdd(corner)
    bit_ns = BIT_NS["up"]
    # the shifter's pins A Z PD VDD VCC VSS, on their own VCC source (vccl) so that their
    # current is seen; swapped: its VDD pin on VCC and its VCC pin on VDD
    sup = "vccl vdd" if swap_supplies else "vdd vccl"
    cells = "\n".join([nets[LS], nets[CMOS2CML], nets[BIAS_SOURCE], _kit_inv_text()])
    body = _head(corner) + [
        f"VCC vcc 0 {VCC}", f"VCCC vccc 0 {VCC}", f"VCCL vccl 0 {VCC}", f"VDD vdd 0 {vdd:g}",
        f"XB vb 0 vcc 0 {BIAS_SOURCE}",
        # data: the kit inverter's input carries the bits, its output drives ls12 A
        f"VIN in 0 PWL({_pwl(bits, bit_ns, 0.0, vdd)})",
        f"XI1 a in vdd 0 {KIT_INV}",
        f"XL1 a z 0 {sup} 0 {LS}",
        # power-down: the kit logic's PD request, inverted by a kit inverter, shifted up
        "VPDIN pdin 0 DC 0",
        f"XI2 pda pdin vdd 0 {KIT_INV}",
        f"XL2 pda pd 0 {sup} 0 {LS}",
        f"XC z zp zn vb pd vccc 0 {CMOS2CML}",
        "CZP zp 0 5f", "CZN zn 0 5f",
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
        # DC: PD released (pdin = VDD -> pd = 0) and asserted (pdin = 0 -> pd = VCC)
        f"alter vpdin dc = {vdd:g}", "op", "let icc_on = -i(vccc)", "echo RESULT icc_on $&icc_on",
        "let pd_on = v(pd)", "echo RESULT pd_on $&pd_on",
        "alter vpdin dc = 0", "op", "let icc_pd = -i(vccc)", "echo RESULT icc_pd $&icc_pd",
        # both shifters (VCC and VDD pins) and the kit inverters (VDD)
        "let ils_pd = -i(vccl) - i(vdd)", "echo RESULT ils_pd $&ils_pd",
        "let pd_pd = v(pd)", "echo RESULT pd_pd $&pd_pd",
        f"alter vpdin dc = {vdd:g}",
        f"tran 10p {1 + len(bits) * bit_ns:g}n",
        "let vd = v(zp) - v(zn)", "wrdata wave.txt v(in) v(a) v(z) vd",
        "echo RESULT done 1", ".endc", ".end"]
    tables: dict = {}
    raw = run_deck("\n".join(body) + "\n", {"cells.sp": cells}, collect=("wave.txt",),
                   tables=tables, timeout=1200)
    w = {k: np.asarray(v) for k, v in tables["wave.txt"].items()}
    out = Outcome(corner)
    out.dc = {k: raw[k] for k in ("icc_on", "icc_pd", "ils_pd", "pd_on", "pd_pd")}
    z = _samples(w["time"], w["v(z)"], bits, bit_ns)
    vd = _samples(w["time"], w["vd"], bits, bit_ns)
    out.samples = {"ls12 Z": z, "cmos2cml Z_P - Z_N": vd}
    swing = record.load(CMOS2CML).swing
    for k, b in enumerate(bits):
        a = 1 - b                                 # the kit inverter's output, ls12 A
        if not _rail(z[k], a, VCC):
            out.failures.append(f"{corner} bit {k} ({b}): ls12 Z {z[k]:.3f} V, want "
                                f"{'VCC' if a else '0'} within {RAIL:.0%} of {VCC} V")
        if not (vd[k] * (1 if a else -1) >= SWING_LO * swing):
            out.failures.append(f"{corner} bit {k} ({b}): cmos2cml Z_P - Z_N {vd[k]:+.3f} V, "
                                f"want {'+' if a else '-'}{SWING_LO * swing:.3f} V or beyond")
    limit = record.load(CMOS2CML).standby
    if not out.dc["icc_pd"] < limit:
        out.failures.append(f"{corner}: cmos2cml VCC current {out.dc['icc_pd']:.3g} A with PD "
                            f"asserted from the kit side (limit {limit:g} A)")
    if not out.dc["ils_pd"] < record.load(LS).standby:
        out.failures.append(f"{corner}: the ls12s and kit inverters draw {out.dc['ils_pd']:.3g} A "
                            f"in DC (limit {record.load(LS).standby:g} A)")
    if not out.dc["icc_on"] > 0.5e-3:
        out.failures.append(f"{corner}: cmos2cml draws {out.dc['icc_on']:.3g} A with PD released")
    return out


def down(corner: str, nets: dict[str, str] | None = None, swap_supplies: bool = False,
         bits=BITS) -> Outcome:
    """CML data -> udsel_cml2cmos12 -> the kit's inverter (its load)."""
    nets = nets or netlists([C2C, BIAS_SOURCE])
    vdd = kit_vdd(corner)
    bit_ns = BIT_NS["down"]
    sup = "vcc vdd" if swap_supplies else "vdd vcc"    # cml2cmos12 pins ... VDD VCC VSS
    cells = "\n".join([nets[C2C], nets[BIAS_SOURCE], _kit_inv_text()])
    hi, lo = VCC, VCC - 0.36
    body = _head(corner) + [
        f"VCC vcc 0 {VCC}", f"VDD vdd 0 {vdd:g}", f"XB vb 0 vcc 0 {BIAS_SOURCE}",
        f"VAP ap 0 PWL({_pwl(bits, bit_ns, lo, hi)})",
        f"VAN an 0 PWL({_pwl([1 - b for b in bits], bit_ns, lo, hi)})",
        f"XD ap an z vb 0 {sup} 0 {C2C}",
        f"XI y z vdd 0 {KIT_INV}", "CY y 0 5f",
        ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {1 + len(bits) * bit_ns:g}n",
        "wrdata wave.txt v(z) v(y)", "echo RESULT done 1", ".endc", ".end"]
    tables: dict = {}
    run_deck("\n".join(body) + "\n", {"cells.sp": cells}, collect=("wave.txt",), tables=tables,
             timeout=1200)
    w = {k: np.asarray(v) for k, v in tables["wave.txt"].items()}
    out = Outcome(corner)
    z = _samples(w["time"], w["v(z)"], bits, bit_ns)
    y = _samples(w["time"], w["v(y)"], bits, bit_ns)
    out.samples = {"cml2cmos12 Z": z, "kit inverter Y": y}
    out.dc = {"z_max": float(w["v(z)"].max()), "z_min": float(w["v(z)"].min())}
    for k, b in enumerate(bits):
        if not _rail(z[k], b, vdd):
            out.failures.append(f"{corner} bit {k} ({b}): cml2cmos12 Z {z[k]:.3f} V, want "
                                f"{'VDD' if b else '0'} within {RAIL:.0%} of {vdd:g} V")
        if not _rail(y[k], 1 - b, vdd):
            out.failures.append(f"{corner} bit {k} ({b}): kit inverter Y {y[k]:.3f} V, want "
                                f"{'0' if b else 'VDD'} within {RAIL:.0%} of {vdd:g} V")
    return out


def damaged_ls12(remove: tuple[str, ...] = ("MP1", "MP2")) -> str:
    """udsel_ls12's hand-written netlist (ngspice) with devices removed (default: the
    cross-coupled PMOS pair)."""
    sub = load_cell(LS)
    missing = [d for d in remove if d not in {x.name for x in sub.devices}]
    if missing:
        raise ValueError(f"{LS}: no device {missing}")
    sub.devices = [d for d in sub.devices if d.name not in remove]
    return to_ngspice(sub, selft=0)


if __name__ == "__main__":      # python -m udsel.characterisation.converters [corner ...]
    import sys
    for cn in sys.argv[1:] or ("typ", "slow", "fast"):
        for f in (up, down):
            r = f(cn)
            print(cn, f.__name__, "ok" if r.ok else r.failures,
                  {k: [round(x, 3) for x in v] for k, v in r.samples.items()},
                  {k: f"{v:.3g}" for k, v in r.dc.items()})
