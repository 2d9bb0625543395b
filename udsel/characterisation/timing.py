"""Transient benches on EXTRACTED cells: NLDM delay/transition, swing, tail current,
toggle rate, standby current and wake-up time.

Bench (one ngspice run per input slew x load point):

* the cell under test is the kpex netlist with its parasitic capacitors
  (``udsel.extraction.sim_netlist``), npn13G2 self-heating off (as every Udsel bench);
* VCC = 2.5 V feeds the cell alone (``vccd``); its VSS pin goes through a 0 V source
  (``vssd``) whose current is the cell's tail current; bench helpers use ``vccb``;
* VB comes from a udsel_bias, extracted (its hand-written netlist only when its layout
  does not build);
* data inputs (and CK of nothing) are ideal differential ramps VCC / VCC - 0.36 V;
  select-level inputs (S, S0, S1, CK) are the same ramps shifted down by Vbe of a
  reference npn13G2 Nx=1 at 2 mA (the level udsel_ef_x1 makes), by ideal VCVS;
  CMOS inputs (A of udsel_cmos2cml) ramp 0 <-> VCC.  Every input goes through a
  0 V source whose current gives the pin capacitance;
* outputs: a capacitor ``load`` from each of Z_P and Z_N to VSS; drivers drive a
  line terminated by udsel_term50 (extracted; drv_x4: one at each end) plus ``load``.

Conventions (written into the Liberty header too):

* input transition = 20-80 % of the differential swing (CMOS: of 0..VCC); an ideal
  ramp of full length ``slew / 0.6``;
* delay = differential input zero crossing (CMOS: VCC/2) to differential output
  zero crossing;
* output transition = 20-80 % of the differential output step, between the steady
  levels before and after the edge;
* rise/fall refer to the _P pin (Z_P rising = differential output going positive).

Level converters (a VDD pin: the kit's 1.2 V supply, at the nom_voltage of the kit's stdcell
Liberty of the corner, ``spice.kit_vdd``): a 1.2 V CMOS input ramps 0 <-> VDD (delay from
VDD/2); a single-ended CMOS output Z is measured as 2 V(Z) - its supply (VCC or VDD), so the
crossing is Z at half its supply and transitions are 20-80 % of its rail-to-rail step; the
energy counts the VDD pin's charge x VDD beside the VCC pin's.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field


import numpy as np

from ..cells import record
from ..cells.netlist import load_cell, to_ngspice as cdl_to_ngspice
from ..extraction.pex import GDS_DIR, ensure_built, extract, parse_pex, to_ngspice
from .benches import BIAS_SOURCE, LINE_TERMINATION
from .spice import CORNERS, VCC, kit_vdd, run_deck

SWING = 0.36
DATA_HI, DATA_LO = VCC, VCC - SWING
FRACTION = 0.6                     # 20-80 %


@dataclass(frozen=True)
class StepPolicy:
    """How a table deck steps and is read. REFERENCE: the internal step forced to the print
    step (0.2 .. 2 ps), crossings interpolated linearly, energy and input charge summed over
    the printed points. TABLES: error-controlled steps up to `tmax_ps` with tighter
    tolerances, crossings on a monotone cubic through the points around them, and energy
    and input charge integrated by the simulator itself (a 1 fF capacitor charged by the
    supply's or input's current beyond its value at the operating point), which the
    sparse points then only sample. The Liberty is written with REFERENCE: TABLES was
    measured 3 to 4 times faster on udsel_mux2_x1, udsel_drv_x2 and udsel_latch_x1 but moved
    the drivers' near-zero energies by up to 1.4e-4 pJ and one 4.4 ps transition by 0.21 ps
    (docs/char_time.md), past the bound a change of benches must keep."""
    name: str
    tmax_ps: float | None           # None: the print step
    options: str
    integrate: bool                 # energy and input charge from the simulator's integrators
    cubic: bool                     # crossings on a monotone cubic


REFERENCE = StepPolicy("reference", None, "method=gear", False, False)
TABLES = StepPolicy("tables", 20.0, "method=gear trtol=1 reltol=1e-5", True, True)


@dataclass(frozen=True)
class Condition:
    name: str                      # typ, slow, fast
    corner: str                    # key of CORNERS
    temp: float


# the library's conditions (a Liberty file each): the corners of the kit's models at the
# temperature that makes each its name (slow: hottest, fast: coldest), VCC 2.5 V
CONDITIONS = {"typ": Condition("typ", "typ", 27.0), "slow": Condition("slow", "slow", 125.0),
              "fast": Condition("fast", "fast", -40.0)}


# --------------------------------------------------------------------------
# cells: inputs, outputs, experiments

@dataclass
class Toggle:
    base: str                      # input base name (D0, S, A, CK)
    bit: int
    measure: str | None = None     # arc name (related input base) or None (setup step)


@dataclass
class CellTiming:
    cell: str
    inputs: dict[str, str]                       # base -> data | sel | cmos
    out: str = "Z"                               # output base (Z, Q)
    initial: dict[str, int] = field(default_factory=dict)
    toggles: list[Toggle] = field(default_factory=list)
    kind: str = "logic"                          # logic | driver
    terms: int = 1                               # drivers: term50 cells on the line
    latch: str | None = None                     # enable input of a latch (CK)
    edge_arcs: tuple[str, ...] = ()              # arcs that are enable -> output (rising edge)
    settle: float = 0.8                          # ns after each input ramp
    # a single-ended CMOS output (Z) and the kit's 1.2 V supply VDD (udsel_ls12,
    # udsel_cml2cmos12); kept out of the repr, which keys the other cells' cached results
    out_pins: tuple[str, ...] = field(default=(), repr=False)
    out_level: str = field(default="data", repr=False)   # data | cmos | cmos12
    vdd: bool = field(default=False, repr=False)
    # clock of an edge-triggered cell (CK) and its state at t = 0 (a transient's .ic);
    # the CML input transitions of its tables when the record states them (default SLEWS);
    # out of the repr, which keys the other cells' cached results (udsel.flow.characterise)
    edge: str | None = field(default=None, repr=False)
    q0: int | None = field(default=None, repr=False)
    slews: tuple[float, ...] | None = field(default=None, repr=False)

    @property
    def arcs(self) -> list[str]:
        seen: list[str] = []
        for t in self.toggles:
            if t.measure and t.measure not in seen:
                seen.append(t.measure)
        return seen


def cell_timing(cell: str) -> CellTiming:
    """The cell's toggle sequence and inputs as its record (netlists/CELL.toml) states them."""
    rec = record.load(cell)
    toggles = [Toggle(t.base, t.bit, t.base if t.measure else None) for t in rec.sequence]
    enable = rec.latch or rec.edge
    return CellTiming(cell, rec.inputs, rec.out, rec.initial, toggles,
                      "driver" if rec.kind == "driver" else "logic", rec.terms, latch=rec.latch,
                      edge_arcs=(enable,) if enable else (), settle=rec.settle,
                      out_pins=rec.out_pins, out_level=rec.out_level, vdd=rec.has_vdd,
                      edge=rec.edge,
                      q0=initial_state(cell, rec.initial) if rec.edge else None,
                      slews=rec.slews)


def initial_state(cell: str, bits: dict[str, int]) -> int:
    """The state an edge-triggered cell is given at t = 0 with inputs ``bits``: the value its
    function gives them (a flip-flop: D, as if clocked in), a divider 0. No input sets a
    divider's state, and a held flip-flop's is set only by its off input pair's leakage, so
    the benches state it (``.ic`` on the outputs) instead of leaving it to the
    operating-point solver. The ``.ic`` holds the slave, which holds while CK is low: a
    divider's benches start with CK low (with CK high its master, which the ``.ic`` does not
    reach, leans towards its input, the complement, and the slave follows it; a ``.nodeset``
    on the outputs, only a guess, let a divider start in either state, measured)."""
    rec = record.load(cell)
    return 0 if rec.stateful else rec.value(bits)


def timing_specs() -> dict[str, CellTiming]:
    return {c: cell_timing(c) for c in record.cells()
            if record.load(c).kind in ("logic", "driver")}


TIMING = timing_specs()

# table indices (ns, pF)
SLEWS = {"cml": (0.01, 0.04, 0.16), "cmos": (0.05, 0.2, 0.8)}   # specification §9.3
LOADS = {"logic": (0.005, 0.02, 0.08), "driver": (0.05, 0.2, 0.8)}


CMOS = ("cmos", "cmos12")         # CMOS input kinds: 0 / VCC, 0 / VDD (the kit's 1.2 V logic)


def slews_for(t: CellTiming, arc: str) -> tuple[float, ...]:
    if t.inputs[arc] not in CMOS and t.slews:
        return t.slews
    return SLEWS["cmos" if t.inputs[arc] in CMOS else "cml"]


def single_ended(t: CellTiming) -> bool:
    return len(t.out_pins) == 1


def loads_for(t: CellTiming) -> tuple[float, ...]:
    return LOADS[t.kind]


# --------------------------------------------------------------------------
# netlists

def dut_netlist(cell: str) -> str:
    """ngspice text of the extracted cell (with parasitic capacitors), ports in CDL order."""
    ext = parse_pex(extract(cell).spice)
    return to_ngspice(ext, parasitics=True, pins=load_cell(cell).pins)


def _helper_available(cell: str) -> bool:
    """Build the helper cell's layout when it is missing (``udsel build``)."""
    if (GDS_DIR / f"{cell}.gds").exists():
        return True
    try:
        ensure_built(cell)
        return True
    except Exception:
        return False


def helper_netlists(cells: list[str]) -> str:
    """Bench helpers: extracted (built first when missing), hand-written only if the
    layout does not build."""
    out = []
    for c in cells:
        if _helper_available(c):
            out.append(dut_netlist(c))
        else:
            out.append(cdl_to_ngspice(load_cell(c), selft=0))
    return "\n".join(out)


def helper_source(cell: str) -> str:
    return "extracted" if _helper_available(cell) else "hand-written netlist"


# --------------------------------------------------------------------------
# deck

def _level(kind: str, bit: int, pol: int, vdd: float | None = None) -> float:
    """Voltage of the _P (pol=1) or _N (pol=0) wire before any level shift (a 1.2 V CMOS
    input: 0 / ``vdd``)."""
    v = bit if pol else 1 - bit
    if kind == "cmos":
        return VCC if v else 0.0
    if kind == "cmos12":
        return vdd if v else 0.0
    return DATA_HI if v else DATA_LO


@dataclass
class Schedule:
    slot: float                         # ns per toggle
    events: list[tuple[float, Toggle]]  # (start time ns, toggle)
    tstop: float


def schedule(t: CellTiming, ramp: float, slot: float | None = None) -> Schedule:
    slot = slot or (t.settle + 3 * ramp)
    ev = [(slot * (i + 1), tg) for i, tg in enumerate(t.toggles)]
    return Schedule(slot, ev, slot * (len(t.toggles) + 1))


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{tt:.6g}n {v:.6g}" for tt, v in points)


def input_sources(t: CellTiming, sch: Schedule, ramps: dict[str, float],
                  pd_pwl: str | None = None, vdd: float | None = None) -> list[str]:
    lines = []
    for base, kind in t.inputs.items():
        bit = t.initial.get(base, 0)
        pts_p = [(0.0, _level(kind, bit, 1, vdd))]
        pts_n = [(0.0, _level(kind, bit, 0, vdd))]
        for t0, tg in sch.events:
            if tg.base != base or tg.bit == bit:
                continue
            r = ramps[base]
            pts_p += [(t0, _level(kind, bit, 1, vdd)), (t0 + r, _level(kind, tg.bit, 1, vdd))]
            pts_n += [(t0, _level(kind, bit, 0, vdd)), (t0 + r, _level(kind, tg.bit, 0, vdd))]
            bit = tg.bit
        if kind in CMOS:
            lines.append(f"Vsrc_{base} s_{base} 0 PWL({_pwl(pts_p)})")
            lines.append(f"Vm_{base} s_{base} {base.lower()} 0")
            continue
        for pol, pts in (("P", pts_p), ("N", pts_n)):
            pin = f"{base}_{pol}".lower()
            lines.append(f"Vsrc_{base}_{pol} s_{pin} 0 PWL({_pwl(pts)})")
            if kind == "sel":        # shifted down by Vbe(2 mA): E in series with the ramp
                lines.append(f"Esh_{base}_{pol} l_{pin} s_{pin} 0 vbe_ref 1")
                lines.append(f"Vm_{base}_{pol} l_{pin} {pin} 0")
            else:
                lines.append(f"Vm_{base}_{pol} s_{pin} {pin} 0")
    pd = f"PWL({pd_pwl})" if pd_pwl else "0"
    lines.append(f"Vpd pd 0 {pd}")
    return lines


def _loads(t: CellTiming, load: float) -> list[str]:
    o = t.out.lower()
    if single_ended(t):
        return [f"Cl {o} 0 {load}p"]
    lines = [f"Cl_p {o}_p 0 {load}p", f"Cl_n {o}_n 0 {load}p"]
    if t.kind == "driver":
        for k in range(t.terms):
            lines.append(f"Xterm{k} {o}_p {o}_n 0 vccb 0 {LINE_TERMINATION}")
    return lines


LEAKAGE_GMIN = 1e-16   # S
"""ngspice gmin of the DC continuation that gives every Liberty ``leakage_power`` (``when :
"PD"`` and ``"!PD"``) and the datasheets' standby currents. ngspice puts gmin across the
device junctions and the current through it is part of the number: at ngspice's default,
1e-12 S, the power-down current of the CML-to-1.2 V converter at fast -40 C was 3.78 pA, of
which 2.0 pA was gmin x the 2.0 V its npn13G2 collector holds over the substrate; the excess
falls in proportion to gmin. From 1e-16 S on every cell's leakage_power (typ, slow, fast)
moves by at most 0.13 % to 1e-18 S (1e-15 S is still 4.8 % off), and 1e-16 S is the smallest
gmin at which every one of these sweeps converges (at 1e-17 S four cells' fast sweeps abort)."""
LEAKAGE_ABSTOL = 1e-15   # A
"""ngspice abstol of the same DC continuation. The default, 1e-12 A, is the size of the
power-down current itself at fast and typ (fA to pA): points were taken as converged with
high-impedance nodes still moving, the current low by up to 20 %. At 1e-15 A the sweep ends
where a fresh operating point at PD = VCC lands (equal to 4 digits); at 1e-17 A sweeps abort
or fall back to a transient operating point with wrong results."""
LEAKAGE_OPTIONS = f"method=gear gmin={LEAKAGE_GMIN:g} abstol={LEAKAGE_ABSTOL:g}"


IC_SETTLE = 0.05   # ns: after it the outputs of an .ic start have their own swing again


def state_ic(t: CellTiming, q0: int | None) -> list[str]:
    """``.ic`` of an edge-triggered cell's outputs for its state at t = 0 (none for others).
    It clamps the outputs to the data levels (0.36 V apart) at t = 0 only; the cell's own
    swing (0.31 V at slow 125 C) returns within ``IC_SETTLE`` (output RC a few ps)."""
    if t.edge is None or q0 is None:
        return []
    o = t.out.lower()
    hi, lo = (DATA_HI, DATA_LO) if q0 else (DATA_LO, DATA_HI)
    return [f".ic v({o}_p)={hi:g} v({o}_n)={lo:g}"]


def deck(t: CellTiming, cond: Condition, load: float, sources: list[str], tstop: float,
         tstep: float, extra_ctrl: str = "", analysis: str | None = None,
         q0: int | None = None, saves: tuple[str, ...] = (),
         options: str = "method=gear", policy: StepPolicy | None = None) -> str:
    """The bench around the extracted cell; ``q0`` overrides an edge-triggered cell's state
    at t = 0 (default ``t.q0``); ``options``: its ``.option`` line (``LEAKAGE_OPTIONS`` for
    the standby continuation). ngspice keeps only the vectors the bench reads (``save``;
    ``saves`` names further ones a caller's extra control lines read): the waveforms it
    writes are the same to the byte, and it no longer stores every node of the extracted
    netlist at every time point (docs/char_time.md)."""
    sub = load_cell(t.cell)
    conn = []
    for p in sub.pins:
        conn.append({"VCC": "vccd", "VSS": "vssd", "VB": "vb", "PD": "pd",
                     "VDD": "vddd"}.get(p, p.lower()))
    o = t.out.lower()
    vdd = kit_vdd(cond.corner)
    if single_ended(t):        # V(Z) - V(!Z): zero at mid-rail, +-supply at the rails
        dout = f"2*v({o})-{vdd if t.out_level == 'cmos12' else VCC:g}"
    else:
        dout = f"v({o}_p)-v({o}_n)"
    lines = [f"* udsel.characterisation.timing: {t.cell} {cond.name}", CORNERS[cond.corner].libs(),
             f".temp {cond.temp}", ".include dut.sp", ".include helpers.sp",
             f"Vccd vccd 0 {VCC}", f"Vccb vccb 0 {VCC}", "Vssd vssd 0 0",
             *([f"Vddd vddd 0 {vdd:g}"] if t.vdd else []),
             f"Xbias vb 0 vccb 0 {BIAS_SOURCE}",
             "Iref vccb vbe_ref 2m", "Xqref vbe_ref vbe_ref 0 0 npn13G2 Nx=1 we=0.07u le=0.9u selft=0",
             *sources, *_loads(t, load),
             f"Xdut {' '.join(conn)} {t.cell}",
             *state_ic(t, t.q0 if q0 is None else q0),
             f"Bdo dout 0 V={dout}"]
    for base, kind in t.inputs.items():
        if kind in CMOS:
            mid = (VCC if kind == "cmos" else vdd) / 2
            lines.append(f"Bdi_{base} din_{base} 0 V=v({base.lower()})-{mid:g}")
        else:
            lines.append(f"Bdi_{base} din_{base} 0 V=v({base.lower()}_p)-v({base.lower()}_n)")
    vecs = ["dout", "ivss", "ivcc", "vpd", "ipd"]
    lets = ["let ivss = i(vssd)", "let ivcc = -i(vccd)", "let vpd = v(pd)", "let ipd = i(vpd)"]
    save = ["dout", "i(vssd)", "i(vccd)", "pd", "i(vpd)"]
    if t.vdd:
        # the VDD pin's current, and the supplies' power as a VCC current (energy = VCC x it)
        lets += ["let ivdd = -i(vddd)", f"let isup = -i(vccd) - i(vddd)*{vdd / VCC:.6g}"]
        vecs += ["ivdd", "isup"]
        save.append("i(vddd)")
    for base, kind in t.inputs.items():
        lets.append(f"let di_{base} = v(din_{base})")
        vecs.append(f"di_{base}")
        src = f"vm_{base}" if kind in CMOS else f"vm_{base}_p"
        lets.append(f"let ii_{base} = i({src})")
        vecs.append(f"ii_{base}")
        save += [f"din_{base}", f"i({src})"]
    pre = []
    if policy is not None:
        options = policy.options
        tmax = f"{policy.tmax_ps:g}" if policy.tmax_ps else f"{tstep}"
        an = analysis or f"tran {tstep}p {tstop}n 0 {tmax}p"
        if policy.integrate:
            # q_X: 1 fF charged by current X beyond its operating-point value (volts = fC)
            flows = {"sup": _SUPPLY_EXPR[supply_vector(t)](vdd)}
            for base, kind in t.inputs.items():
                flows[base] = f"i({f'vm_{base}' if kind in CMOS else f'vm_{base}_p'})"
            for k, e in flows.items():
                lines += [f"Vq0_{k} q0_{k} 0 0", f"Bq_{k} 0 q_{k} I={e}-v(q0_{k})",
                          f"Cq_{k} q_{k} 0 1f", f"Rq_{k} q_{k} 0 1e12"]
                pre += [f"let i0_{k} = {e}", f"alter vq0_{k} dc = $&i0_{k}"]
                save.append(f"q_{k}")
                lets.append(f"let q_{k} = v(q_{k})")
                vecs.append(f"q_{k}")
            pre = ["op", *pre, *(f"echo RESULT i0_{k} $&i0_{k}" for k in flows)]
    else:
        an = analysis or f"tran {tstep}p {tstop}n 0 {tstep}p"
    lines += [f".option {options}", ".control", "set noaskquit", "set wr_singlescale",
              "set wr_vecnames", f"save {' '.join(save + list(saves))}", *pre, an, *lets,
              f"wrdata wave.txt {' '.join(vecs)}", extra_ctrl, "echo RESULT done 1", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# the supply current of supply_vector(t) as an ngspice expression (vdd: the VDD supply)
_SUPPLY_EXPR = {"ivss": lambda vdd: "i(vssd)", "ivcc": lambda vdd: "-i(vccd)",
                "isup": lambda vdd: f"-i(vccd)-i(vddd)*{vdd / VCC:.6g}"}


def _subckts(t: CellTiming) -> dict[str, str]:
    helpers = [BIAS_SOURCE] + ([LINE_TERMINATION] if t.kind == "driver" else [])
    return {"dut.sp": dut_netlist(t.cell), "helpers.sp": helper_netlists(helpers)}


def simulate(t: CellTiming, cond: Condition, slew: float, load: float,
             subckts: dict[str, str] | None = None,
             cmos_slew: float | None = None,
             policy: StepPolicy = REFERENCE) -> dict[str, np.ndarray]:
    """One transient over the cell's toggle sequence; returns the waveforms."""
    ramps = {}
    for base, kind in t.inputs.items():
        s = cmos_slew if (kind in CMOS and cmos_slew) else slew
        ramps[base] = s / FRACTION
    sch = schedule(t, max(ramps.values()))
    step = max(0.2, min(2.0, 1000 * min(ramps.values()) / 20))
    vdd = kit_vdd(cond.corner)
    d = deck(t, cond, load, input_sources(t, sch, ramps, vdd=vdd), sch.tstop, step,
             policy=policy)
    tables: dict = {}
    res = run_deck(d, subckts or _subckts(t), collect=("wave.txt",), tables=tables,
                   timeout=1200)
    w = {k: np.asarray(v) for k, v in tables["wave.txt"].items()}
    w["_policy"] = policy
    w["_i0"] = {k[3:]: v for k, v in res.items() if k.startswith("i0_")}
    w["_events"] = sch.events
    w["_slot"] = sch.slot
    w["_ramps"] = ramps
    w["_supply"] = supply_vector(t)
    w["_vdd"] = vdd
    return w


def supply_vector(t: CellTiming) -> str:
    """The waveform of the pin the cell's supply current flows through: VCC, or for a driver
    the VSS pin (its tail current enters through the line, from the termination); a cell on
    the kit's 1.2 V supply too: VCC plus VDD x its current / VCC."""
    return "ivss" if t.kind == "driver" else ("isup" if t.vdd else "ivcc")


# --------------------------------------------------------------------------
# measurements on waveforms (times in ns)

def _at(w, name: str, tns: float) -> float:
    return float(np.interp(tns * 1e-9, w["time"], w[name]))


def _cross(w, name: str, level: float, t0: float, t1: float, rising: bool) -> float:
    """First crossing of ``level`` in [t0, t1] ns; nan if none. Linear between the two points
    around it, or (waveforms of the TABLES policy, whose points are sparse) on a monotone
    cubic through the three points either side of it."""
    tt, v = w["time"], w[name]
    i0, i1 = np.searchsorted(tt, t0 * 1e-9), np.searchsorted(tt, t1 * 1e-9)
    lo = max(i0 - 1, 0)
    seg_t, seg_v = tt[lo:i1 + 1], v[lo:i1 + 1] - level
    for k in range(len(seg_v) - 1):
        a, b = seg_v[k], seg_v[k + 1]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            if not w.get("_policy", REFERENCE).cubic:
                return float((seg_t[k] + (seg_t[k + 1] - seg_t[k]) * (-a) / (b - a)) * 1e9)
            return _cubic_root(tt, v - level, lo + k, rising) * 1e9
    return float("nan")


def _cubic_root(tt: np.ndarray, y: np.ndarray, k: int, rising: bool) -> float:
    """The root of y between points k and k + 1 (s) on a PCHIP through points k-2 .. k+3
    (monotone between the two, so one root; bisected to the float)."""
    from scipy.interpolate import PchipInterpolator
    j0, j1 = max(k - 2, 0), min(k + 4, len(tt))
    f = PchipInterpolator(tt[j0:j1], y[j0:j1])
    a, b = float(tt[k]), float(tt[k + 1])
    for _ in range(60):
        m = 0.5 * (a + b)
        if (float(f(m)) < 0) == rising:
            a = m
        else:
            b = m
    return 0.5 * (a + b)


@dataclass
class Edge:
    arc: str
    in_rise: bool
    out_rise: bool
    delay: float        # ns
    transition: float   # ns, 20-80 %
    v_before: float
    v_after: float
    t_in: float
    energy: float = float("nan")   # pJ drawn from the supply beyond the static current


def measure_edges(w) -> list[Edge]:
    out = []
    slot = w["_slot"]
    for t0, tg in w["_events"]:
        if not tg.measure:
            continue
        r = w["_ramps"][tg.base]
        din = f"di_{tg.base}"
        in_rise = tg.bit == 1
        t_in = _cross(w, din, 0.0, t0 - 0.01, t0 + r + 0.01, in_rise)
        vb = _at(w, "dout", t0 - 0.005)
        va = _at(w, "dout", t0 + slot - 0.005)
        out_rise = va > vb
        t_out = _cross(w, "dout", 0.0, t0, t0 + slot, out_rise)
        lo, hi = (vb, va) if out_rise else (va, vb)
        l20, l80 = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
        a = _cross(w, "dout", l20 if out_rise else l80, t0, t0 + slot, out_rise)
        b = _cross(w, "dout", l80 if out_rise else l20, t0, t0 + slot, out_rise)
        out.append(Edge(tg.measure, in_rise, out_rise, t_out - t_in, b - a, vb, va, t_in,
                        switching_energy(w, w["_supply"], t0 - 0.005, t_out,
                                         t0 + slot - 0.005)))
    return out


def switching_energy(w, vec: str, t_a: float, t_x: float, t_b: float) -> float:
    """pJ: VCC x the charge through the supply pin over [t_a, t_b] ns beyond the static
    current, which is the value at t_a until the output crossing t_x and the value at t_b
    after it (a cell's static current may differ between its two states)."""
    if w.get("_policy", REFERENCE).integrate:
        i0 = w["_i0"]["sup"]
        dq = (_at(w, "q_sup", t_b) - _at(w, "q_sup", t_a)) * 1e-15
        base = ((_at(w, vec, t_a) - i0) * (t_x - t_a) + (_at(w, vec, t_b) - i0) * (t_b - t_x))
        return (dq - base * 1e-9) * VCC * 1e12
    tt, ii = w["time"], w[vec]
    m = (tt >= t_a * 1e-9) & (tt <= t_b * 1e-9)
    base = np.where(tt[m] < t_x * 1e-9, _at(w, vec, t_a), _at(w, vec, t_b))
    return float(np.trapezoid(ii[m] - base, tt[m])) * VCC * 1e12


def input_cap(w, base: str, kind: str) -> float:
    """pF: charge into the _P pin (CMOS: the pin) over its first edge / its voltage step,
    the static (base) current before and after the edge subtracted."""
    for t0, tg in w["_events"]:
        if tg.base != base:
            continue
        r = w["_ramps"][base]
        t_a, t_b = t0 - 0.002, t0 + r + 0.2
        i0 = _at(w, f"ii_{base}", t_a)
        i1 = _at(w, f"ii_{base}", t_b)
        if w.get("_policy", REFERENCE).integrate:
            # the simulator's charge beyond the operating point's current, less the base line's
            # (its current at either end, linear between them) beyond that same current
            ref = w["_i0"][base]
            dq = (_at(w, f"q_{base}", t_b) - _at(w, f"q_{base}", t_a)) * 1e-15
            q = abs(dq - ((i0 + i1) / 2 - ref) * (t_b - t_a) * 1e-9)
        else:
            tt, ii = w["time"], w[f"ii_{base}"]
            m = (tt >= t_a * 1e-9) & (tt <= t_b * 1e-9)
            base_line = i0 + (i1 - i0) * (tt[m] - t_a * 1e-9) / ((t_b - t_a) * 1e-9)
            q = abs(float(np.trapezoid(ii[m] - base_line, tt[m])))
        dv = VCC if kind == "cmos" else (w["_vdd"] if kind == "cmos12" else SWING)
        return q / dv * 1e12
    return float("nan")


# --------------------------------------------------------------------------
# tables

@dataclass
class ArcTable:
    arc: str
    sense: str                          # positive_unate | negative_unate | non_unate
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    cell_rise: list[list[float]]
    cell_fall: list[list[float]]
    rise_transition: list[list[float]]
    fall_transition: list[list[float]]
    edge: bool = False                  # rising_edge of the enable (latches)
    rise_power: list[list[float]] = field(default_factory=list)   # pJ per output edge
    fall_power: list[list[float]] = field(default_factory=list)


@dataclass
class CellResult:
    cell: str
    cond: str
    arcs: dict[str, ArcTable]
    pin_cap: dict[str, float]           # base -> pF
    swing: float                        # V, |dout| steady, smallest load, middle slew
    tail: float                         # A, DUT VSS current, active
    icc: float                          # A, DUT VCC current, active
    seconds: float = 0.0


def _sense(edges: list[Edge]) -> str:
    same = {e.in_rise == e.out_rise for e in edges}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def characterise(t: CellTiming, cond: Condition, log=print,
                 slews: dict[str, tuple[float, ...]] | None = None,
                 loads: tuple[float, ...] | None = None,
                 policy: StepPolicy = REFERENCE) -> CellResult:
    """3x3 (slew x load) tables of every arc of the cell at one condition."""
    import time
    t_start = time.monotonic()
    subs = _subckts(t)
    loads = loads or loads_for(t)
    kinds = set(t.inputs.values())
    cml_slews = (slews or {}).get("cml", t.slews or SLEWS["cml"])
    cmos_slews = (slews or {}).get("cmos", SLEWS["cmos"])
    only_cmos = kinds <= set(CMOS)
    idx = cmos_slews if only_cmos else cml_slews
    grid: dict[tuple[int, int], list[Edge]] = {}
    caps: dict[str, float] = {}
    swing = tail = icc = float("nan")
    for i, s in enumerate(idx):
        for j, c in enumerate(loads):
            cs = cmos_slews[i]
            w = simulate(t, cond, cml_slews[i] if not only_cmos else cs, c, subs, cmos_slew=cs,
                         policy=policy)
            grid[i, j] = measure_edges(w)
            if i == 1 and j == 0:
                for base, kind in t.inputs.items():
                    caps[base] = input_cap(w, base, kind)
                e0 = grid[i, j][0]
                swing = abs(e0.v_after)
                tq = w["_events"][0][0] - 0.01        # before the first input ramp
                tail = _at(w, "ivss", tq)
                icc = _at(w, "ivcc", tq)
            log(f"    {t.cell} {cond.name} slew {s} ns load {c} pF: "
                + ", ".join(f"{e.arc}{'r' if e.out_rise else 'f'} {e.delay * 1e3:.1f}ps"
                            for e in grid[i, j]))
    arcs = {}
    for arc in t.arcs:
        def tab(sel_rise: bool, field_: str) -> list[list[float]]:
            rows = []
            for i in range(len(idx)):
                row = []
                for j in range(len(loads)):
                    vals = [getattr(e, field_) for e in grid[i, j]
                            if e.arc == arc and e.out_rise == sel_rise]
                    if not vals or any(math.isnan(v) for v in vals):
                        raise RuntimeError(f"{t.cell} {cond.name} {arc}: no "
                                           f"{'rise' if sel_rise else 'fall'} edge measured "
                                           f"at slew {idx[i]} load {loads[j]}")
                    row.append(max(vals))
                rows.append(row)
            return rows
        edges = [e for e in grid[0, 0] if e.arc == arc]
        arcs[arc] = ArcTable(arc, "non_unate" if arc in t.edge_arcs else _sense(edges),
                             tuple(idx), tuple(loads),
                             tab(True, "delay"), tab(False, "delay"),
                             tab(True, "transition"), tab(False, "transition"),
                             edge=arc in t.edge_arcs,
                             rise_power=tab(True, "energy"), fall_power=tab(False, "energy"))
    return CellResult(t.cell, cond.name, arcs, caps, swing, tail, icc,
                      time.monotonic() - t_start)


def resimulate_point(cell: str, cond_name: str, arc: str, i: int, j: int,
                     slews: tuple[float, ...], loads: tuple[float, ...]) -> dict[str, float]:
    """Delays of one arc at one table point (for checking a Liberty table against ngspice)."""
    t = TIMING[cell]
    cond = CONDITIONS[cond_name]
    only_cmos = set(t.inputs.values()) <= set(CMOS)
    cml = slews[i] if not only_cmos else SLEWS["cml"][i]
    cmos = slews[i] if only_cmos else SLEWS["cmos"][i]
    w = simulate(t, cond, cml, loads[j], cmos_slew=cmos)
    edges = [e for e in measure_edges(w) if e.arc == arc]
    return {"cell_rise": max(e.delay for e in edges if e.out_rise),
            "cell_fall": max(e.delay for e in edges if not e.out_rise),
            "rise_power": max(e.energy for e in edges if e.out_rise),
            "fall_power": max(e.energy for e in edges if not e.out_rise)}


# --------------------------------------------------------------------------
# datasheet benches: toggle rate, standby, wake-up

def _source(base: str, pol: str, kind: str, value: str) -> list[str]:
    """One input wire: its source, the select-level shift (sel), the 0 V ammeter."""
    if not pol:                                  # a CMOS input: one wire
        return [f"Vsrc_{base} s_{base} 0 {value}", f"Vm_{base} s_{base} {base.lower()} 0"]
    pin = f"{base}_{pol}".lower()
    out = [f"Vsrc_{base}_{pol} s_{pin} 0 {value}"]
    if kind == "sel":
        return out + [f"Esh_{base}_{pol} l_{pin} s_{pin} 0 vbe_ref 1", f"Vm_{base}_{pol} l_{pin} {pin} 0"]
    return out + [f"Vm_{base}_{pol} s_{pin} {pin} 0"]


def toggle_rate(t: CellTiming, cond: Condition, load: float, arc: str | None = None,
                dc_swing: float | None = None, freqs: tuple[float, ...] | None = None,
                log=print, hint: float | None = None) -> dict[str, object]:
    """Highest input toggle frequency (GHz, sine input of full swing on one arc's input)
    at which the output peak-to-peak differential swing is still >= 70 % of its DC value.
    Interpolated on a log-frequency sweep.  Returns the sweep too.

    The sweep runs upward and stops below 50 %; the rate is interpolated between the first
    pair of sweep frequencies that crosses 70 %. With a ``hint`` (the rate measured before,
    the committed datasheet's; inf for "above the sweep") and ``dc_swing``, the pair around
    the hint is run first and moved a frequency at a time until the lower passes and the
    upper fails: where the ratio crosses 70 % once (it falls with the frequency), that is
    the sweep's pair, so the same rate (the same floats) in 2 runs instead of up to 10."""
    arc = arc or t.arcs[0]
    subs = _subckts(t)
    kind = t.inputs[arc]
    vdd = kit_vdd(cond.corner)
    slow = kind in CMOS or single_ended(t)     # a CMOS input or a CMOS output: the slow sweep
    if freqs is None:
        freqs = ((0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0) if slow else
                 (1.0, 2.0, 4.0, 8.0, 12.0, 16.0, 24.0, 32.0, 48.0, 64.0))
    # static inputs as after the arc's first measured toggle setup: replay the setup
    # toggles before the first measured one
    state = dict(t.initial)
    for tg in t.toggles:
        if tg.measure == arc:
            break
        state[tg.base] = tg.bit
    ref = 2 * dc_swing if dc_swing else None
    seen: dict[float, float] = {}

    def ratio(f: float) -> float:
        if f in seen:
            return seen[f]
        period = 1.0 / f                         # ns
        ncyc = 8 if not slow else 5
        tstop = 0.5 + ncyc * period
        lines = []
        for base, k in t.inputs.items():
            if base == arc:
                continue
            b = state.get(base, 0)
            if k in CMOS:
                lines += _source(base, "", k, f"{_level(k, b, 1, vdd)}")
                continue
            for pol in ("P", "N"):
                lines += _source(base, pol, k, f"{_level(k, b, pol == 'P')}")
        if kind in CMOS:
            top = VCC if kind == "cmos" else vdd
            lines += _source(arc, "", kind, f"SIN({top / 2:g} {top / 2:g} {f}g 0.5n)")
        else:
            mid = DATA_HI - SWING / 2
            for pol, sgn in (("P", 1), ("N", -1)):
                lines += _source(arc, pol, kind, f"SIN({mid} {sgn * SWING / 2} {f}g 0.5n)")
        if t.edge:
            # a flip-flop's data: a sine at f/2 crossing zero at the falling CK crossings, so
            # every rising edge samples it at a peak and Q toggles; a divider toggles by itself
            lines = [ln for ln in lines
                     if not any(ln.split()[0].endswith(f"_{b}_{pol}") for b in t.inputs
                                if b != arc for pol in ("P", "N"))]
            mid = DATA_HI - SWING / 2
            for b in t.inputs:
                if b == arc:
                    continue
                for pol, sgn in (("P", 1), ("N", -1)):
                    lines += _source(b, pol, t.inputs[b],
                                     f"SIN({mid} {sgn * SWING / 2} {f / 2}g {0.5 + 0.5 * period}n)")
        lines.append("Vpd pd 0 0")
        step = max(0.1, min(2.0, 1000 * period / 200))
        d = deck(t, cond, load, lines, tstop, step)
        tables: dict = {}
        run_deck(d, subs, collect=("wave.txt",), tables=tables, timeout=1200)
        tt = np.asarray(tables["wave.txt"]["time"])
        v = np.asarray(tables["wave.txt"]["dout"])
        m = tt >= (0.5 + 3 * period) * 1e-9
        pp = float(v[m].max() - v[m].min())
        if t.edge:
            # an edge-triggered output toggles once per CK period (f/2): a swing at any other
            # rate (a divider running free) is no toggling
            n_x = int(np.count_nonzero(np.diff(np.sign(v[m])) != 0))
            n_want = round((tt[-1] - tt[m][0]) * 1e9 / period)
            if abs(n_x - n_want) > 1:
                pp = 0.0
        seen[f] = pp / ref if ref else pp
        log(f"    {t.cell} {cond.name} toggle {f:g} GHz: pp {pp * 1e3:.0f} mV"
            + (f" ({pp / ref * 100:.0f} %)" if ref else ""))
        return seen[f]

    def rate(f0: float, r0: float, f1: float, r1: float) -> float:
        lf0, lf1 = math.log(f0), math.log(f1)
        return math.exp(lf0 + (lf1 - lf0) * (r0 - 0.7) / (r0 - r1))

    if ref and hint is not None and hint == hint:
        k = sum(1 for f in freqs if f <= hint)   # the pair (k - 1, k) around the hint
        while True:
            if k < len(freqs) and ratio(freqs[k]) >= 0.7:
                k += 1
            elif k > 0 and ratio(freqs[k - 1]) < 0.7:
                k -= 1
            else:
                break
        done = sorted(seen)
        fmax = (rate(freqs[k - 1], seen[freqs[k - 1]], freqs[k], seen[freqs[k]])
                if 0 < k < len(freqs) else float("nan"))
        return {"fmax_ghz": fmax, "freqs": done, "ratios": [seen[f] for f in done],
                "above": k == len(freqs), "arc": arc}
    ratios = []
    for f in freqs:
        ratios.append(ratio(f))
        if ref and ratios[-1] < 0.5:
            break
    fmax = float("nan")
    done = freqs[:len(ratios)]
    for k in range(1, len(ratios)):
        if ratios[k - 1] >= 0.7 > ratios[k]:
            fmax = rate(done[k - 1], ratios[k - 1], done[k], ratios[k])
            break
    return {"fmax_ghz": fmax, "freqs": list(done), "ratios": ratios,
            "above": bool(ratios and min(ratios) >= 0.7), "arc": arc}


def standby_and_wakeup(t: CellTiming, cond: Condition, log=print,
                       wakeup: bool = True) -> dict[str, float]:
    """Standby current (DUT VCC pin, PD = VCC, inputs driven) by a DC continuation
    from the active state (at ``LEAKAGE_OPTIONS``), and the wake-up time: PD falls (0.1 ns)
    after 50 ns in PD, time from PD = VCC/2 to the differential output within 10 % of its
    active value.
    A cell on the kit's 1.2 V supply: the VDD pin's currents too (``standby_vdd``,
    ``active_idd``). ``wakeup=False``: the DC continuation only (the conditions where a
    datasheet states the standby alone; the wake-up transient is the bench's longest run)."""
    subs = _subckts(t)
    state = dict(t.initial)
    for tg in t.toggles:
        if tg.measure:
            break
        state[tg.base] = tg.bit
    static = CellTiming(t.cell, t.inputs, t.out, state, [], t.kind, t.terms, settle=t.settle,
                        out_pins=t.out_pins, out_level=t.out_level, vdd=t.vdd,
                        edge=t.edge, q0=initial_state(t.cell, state) if t.edge else None)
    sch = Schedule(1.0, [], 1.0)
    ramps = {b: 0.1 for b in t.inputs}
    # DC continuation: PD 0 -> VCC
    vdd = kit_vdd(cond.corner)
    src = input_sources(static, sch, ramps, vdd=vdd)
    d = deck(static, cond, loads_for(t)[0], src, 1, 1,
             analysis=f"dc vpd 0 {VCC} 0.05", options=LEAKAGE_OPTIONS)
    d = d.replace("let vpd = v(pd)", "let vpd = v(pd)").replace("wrdata wave.txt dout",
                                                               "wrdata wave.txt dout")
    tables: dict = {}
    run_deck(d, subs, collect=("wave.txt",), tables=tables, timeout=1200)
    tab = {k: np.asarray(v) for k, v in tables["wave.txt"].items()}
    i_standby = float(abs(tab["ivcc"][-1]))
    i_active = float(abs(tab["ivcc"][0]))
    tail_active = float(abs(tab["ivss"][0]))
    tail_standby = float(abs(tab["ivss"][-1]))
    v_active = float(tab["dout"][0])
    vdd_pin = ({"standby_vdd": float(abs(tab["ivdd"][-1])), "active_idd": float(abs(tab["ivdd"][0]))}
               if t.vdd else {})
    log(f"    {t.cell} {cond.name}: standby Ivcc {i_standby * 1e9:.3g} nA, "
        f"I(VSS) {tail_standby * 1e9:.3g} nA (active {i_active * 1e3:.3g} / {tail_active * 1e3:.3g} mA)")
    static_part = {"standby": i_standby, "standby_vss": tail_standby, "active_icc": i_active,
                   "active_tail": tail_active, "v_active": v_active, **vdd_pin}
    if not wakeup:
        return static_part
    # wake-up: active -> PD at 1 ns -> 50 ns in PD -> release at 51 ns
    t_rel = 51.0
    pd_pwl = f"0n 0 1n 0 1.1n {VCC} {t_rel}n {VCC} {t_rel + 0.1}n 0"
    src = input_sources(static, sch, ramps, pd_pwl=pd_pwl, vdd=vdd)
    d = deck(static, cond, loads_for(t)[0], src, t_rel + 30, 5.0)
    tables = {}
    run_deck(d, subs, collect=("wave.txt",), tables=tables, timeout=1200)
    w = {k: np.asarray(v) for k, v in tables["wave.txt"].items()}
    t_half = t_rel + 0.05
    vfin = float(w["dout"][-1])
    vpd_end = _at(w, "dout", t_rel - 0.01)
    tt = w["time"] * 1e9
    ok = np.abs(w["dout"] - vfin) <= 0.1 * abs(vfin)
    after = tt >= t_half
    wake = float("nan")
    idx = np.where(after)[0]
    for k in range(len(idx) - 1, -1, -1):
        if not ok[idx[k]]:
            if k + 1 < len(idx):
                wake = float(tt[idx[k + 1]] - t_half)
            break
    else:
        wake = 0.0
    # PD pin capacitance: charge of the PD source over its falling edge
    m = (tt >= t_rel - 0.01) & (tt <= t_rel + 1.0)
    q = abs(float(np.trapezoid(w["ipd"][m], w["time"][m])))
    log(f"    {t.cell} {cond.name}: wake-up {wake:.3g} ns (out {vpd_end * 1e3:.0f} -> "
        f"{vfin * 1e3:.0f} mV), PD cap {q / VCC * 1e12 * 1e3:.2f} fF")
    return {**static_part, "wake_ns": wake, "v_final": vfin, "pd_cap_pf": q / VCC * 1e12}


def standby_static(cell: str, cond: Condition, log=print) -> dict[str, float]:
    """Standby of a cell without logic on its extracted layout: DC operating point with
    PD = VCC, VCC pin current.

    Bias cells: VB loaded by 1 Gohm to VSS (in power-down the cell pulls VB low itself).
    Terminations: each line pin held at VCC - 0.3 V through 10 kohm (the line common mode
    of the pre-layout bench), so the current the power-down leaves is seen at VCC.
    Cells without PD (decap): the VCC-VSS leakage. Tie cells (tap, guard) hold no simulated
    device: the caller reports them as such.
    """
    rec = record.load(cell)
    sub = load_cell(cell)
    conn, extra = [], []
    for p in sub.pins:
        if p == "VCC":
            conn.append("vccd")
        elif p == "VSS":
            conn.append("0")
        elif p == "PD":
            conn.append("pd")
        else:
            node = p.lower()
            conn.append(node)
            if rec.pin_direction(p) == "output":
                extra.append(f"Rl_{node} {node} 0 1G")
            else:
                extra.append(f"Rh_{node} {node} cm_{node} 10k")
                extra.append(f"Vcm_{node} cm_{node} 0 {VCC - 0.3}")
    lines = [f"* udsel.characterisation.timing standby: {cell} {cond.name}",
             CORNERS[cond.corner].libs(), f".temp {cond.temp}", ".include dut.sp",
             f"Vccd vccd 0 {VCC}", f"Vpd pd 0 {VCC}", *extra,
             f"Xdut {' '.join(conn)} {cell}",
             ".option gmin=1e-14", ".control", "set noaskquit", "op",
             "let icc = i(vccd)", "echo RESULT icc $&icc", "echo RESULT done 1", ".endc", ".end"]
    raw = run_deck("\n".join(lines) + "\n", {"dut.sp": dut_netlist(cell)}, timeout=600)
    i = abs(float(raw["icc"]))
    log(f"    {cell} {cond.name}: standby Ivcc {i * 1e9:.3g} nA (extracted, PD = VCC)")
    return {"standby": i}
