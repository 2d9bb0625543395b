"""Per-cell benches: stimulus, power states and checks for every Udsel cell.

Every bench (template ``benches/cell.sp``) runs in one ngspice call, with VB
from a real ``udsel_bias`` (or from the cell under test itself):

* DC continuation sweeps over the *power states* (VS, inner loop) for every
  input *pattern* (VP, outer loop).  Each sweep starts in state 0 where every
  cell of the bench is on and only switches things off (PD asserted, upstream
  cells powered down, bias powered down ...), which keeps the operating point
  of circuits with floating nodes solvable.  The sweep is written to a table
  and evaluated here: output swing, supply current and Vce of every npn per
  state.
* A transient with the patterns toggling and every PD transition (assert and
  release, in several orders) with 0.1 ns edges -> max Vce during transitions.

Max/min Vce and max reverse Veb of every npn13G2 come from both.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..cells import record
from ..cells.netlist import Subckt, load_cell, to_ngspice
from .spice import (CORNERS, VCC, Corner, SpiceError, cached, fill, kit_vdd, load_template,
                    node_ref, result_key, run_deck, vce_probe_lines, vexpr)

SWING = 0.36          # single-ended CML swing (2 mA x 180 ohm) = differential amplitude
SEL_I = 2e-3          # bench emitter-follower current for select-level inputs
STATE_STEP = 0.05


# bench helpers: VB comes from a real bias cell, drivers drive a line terminated by a real
# termination cell, a bias cell is read out through the mux it biases
BIAS_SOURCE = "udsel_bias"
LINE_TERMINATION = "udsel_term50"
READOUT = "udsel_mux2_x1"


@dataclass
class BenchSpec:
    """A cell's bench as its record (netlists/CELL.toml) states it."""
    cell: str
    kind: str                                    # logic, driver, bias, term50, term100
    inputs: dict[str, str] = field(default_factory=dict)  # base name -> data | sel | cmos
    patterns: list[dict[str, int]] = field(default_factory=list)
    expect: list[int] = field(default_factory=list)   # expected output bit per pattern
    out: tuple[str, ...] = ("Z_P", "Z_N")         # or (Z,): a single-ended CMOS output
    swing: float = SWING                          # expected |V(out_P) - V(out_N)|
    standby_limit: float = 100e-9                 # A, at 125 C, every corner
    terms: int = 1                                # drivers: termination cells on the line
    out_level: str = "data"                       # data | cmos (0/VCC) | cmos12 (0/VDD)
    vdd: bool = False                             # the cell has the kit's 1.2 V supply VDD


def out_expr(out: tuple[str, ...], level: str, vcc: float, vdd: float) -> str:
    """The output as a differential voltage: V(out_P) - V(out_N), or for a single-ended CMOS
    output V(Z) - V(!Z) = 2 V(Z) - its supply (so 0 at mid-rail, +-supply at the rails)."""
    o = [x.lower() for x in out]
    if len(o) == 2:
        return f"v({o[0]}) - v({o[1]})"
    return f"2*v({o[0]}) - {vdd if level == 'cmos12' else vcc:g}"


def bench_spec(cell: str) -> BenchSpec:
    rec = record.load(cell)
    return BenchSpec(cell, rec.flavour, rec.inputs, rec.patterns(),
                     rec.expect() if rec.has_logic or rec.kind == "termination" else [],
                     rec.out_pins or ("Z_P", "Z_N"), rec.swing, rec.standby,
                     rec.terms, rec.out_level, rec.has_vdd)


SPECS = {c: bench_spec(c) for c in record.cells() if record.load(c).kind != "physical"}
CELLS = list(SPECS)


# --------------------------------------------------------------------------
# power-state schedules

@dataclass
class Schedule:
    """Named control signals as functions of the state index.

    State 0 has every cell of the bench on; the DC sweeps go from 0 up to the
    largest index and from 0 down to the smallest, each direction only
    switching things off.  ``active`` is the state whose outputs are checked,
    ``pd`` the power-down states of the cell under test.
    """
    signals: dict[str, dict[int, float]]
    tran: list[tuple[float, int]]       # (time ns, state) steps for the transient
    active: int
    pd: tuple[int, ...]
    names: dict[int, str]

    @property
    def states(self) -> list[int]:
        return sorted(self.names)


def _logic_schedule(vcc: float = VCC) -> Schedule:
    sig = dict(pd={0: 0, 1: vcc, 2: vcc, 3: vcc}, up={0: 1, 1: 1, 2: 0, 3: 0},
               pdbias={0: 0, 1: 0, 2: 0, 3: vcc})
    tran = [(0, 0), (12, 1), (20, 2), (28, 3), (36, 0), (48, 2), (56, 0), (66, 1),
            (74, 0), (84, 0)]
    names = {0: "active", 1: "PD, inputs driven", 2: "PD, upstream PD", 3: "PD, bias PD"}
    return Schedule(sig, tran, 0, (1, 2, 3), names)


def _driver_schedule(vcc: float = VCC) -> Schedule:
    # 0 both drivers on (opposite data) | 1 DUT on, other PD | 2 both PD |
    # 3 all PD incl. bias and termination | -1 DUT PD (Hi-Z), other on |
    # -2 as -1 with the DUT inputs' upstream PD
    st = (-2, -1, 0, 1, 2, 3)

    def m(*vals: float) -> dict[int, float]:
        return dict(zip(st, vals))
    sig = dict(pd=m(vcc, vcc, 0, 0, vcc, vcc), pdo=m(0, 0, 0, vcc, vcc, vcc),
               up=m(0, 1, 1, 1, 1, 0), upo=m(1, 1, 1, 1, 1, 0),
               pdbias=m(0, 0, 0, 0, 0, vcc), pdterm=m(0, 0, 0, 0, 0, vcc))
    tran = [(0, 0), (3, 1), (14, 2), (22, -1), (34, -2), (46, 3), (54, 1), (66, -1),
            (78, 1), (90, 3), (98, -1), (110, 1), (120, 1)]
    names = {0: "both drivers on", 1: "active", 2: "PD", 3: "all PD",
             -1: "Hi-Z, line driven", -2: "Hi-Z, upstream PD"}
    return Schedule(sig, tran, 1, (2, 3, -1, -2), names)


def _bias_schedule(vcc: float = VCC) -> Schedule:
    # 0 active | 1 PD (the bias/replica and the mux it feeds).  On the way from 0
    # to 1 the mux goes down first, then the bias (the transient also has both
    # at once).
    sig = dict(pd={0: 0, 0.5: 0, 1: vcc}, pdm={0: 0, 0.5: vcc, 1: vcc}, up={0: 1, 0.5: 1, 1: 1})
    tran = [(0, 0), (15, 1), (30, 0), (60, 1), (75, 0), (100, 0)]
    return Schedule(sig, tran, 0, (1,), {0: "active", 1: "PD"})


def _term_schedule(vcc: float = VCC) -> Schedule:
    sig = dict(pd={0: 0, 1: vcc}, up={0: 1, 1: 0})
    tran = [(0, 0), (10, 1), (20, 0), (30, 0)]
    return Schedule(sig, tran, 0, (1,), {0: "active", 1: "PD"})


# --------------------------------------------------------------------------
# deck pieces

def _pwl_of(ctrl: str, points: dict[float, float] | list[float]) -> str:
    """B-source expression: piecewise-linear function of v(ctrl)."""
    if isinstance(points, list):
        points = dict(enumerate(points))
    if len(points) == 1:
        return f"{next(iter(points.values())):g}"
    pts = ", ".join(f"{k:g}, {v:g}" for k, v in sorted(points.items()))
    return f"pwl(v({ctrl}), {pts})"


def _vs_pwl(steps: list[tuple[float, int]], edge: float = 0.1) -> str:
    pts = [(0.0, steps[0][1])]
    for t, st in steps[1:]:
        pts.append((t, pts[-1][1]))
        pts.append((t + edge, st))
    return " ".join(f"{t:g}n {v}" for t, v in pts)


def _pattern_times(npat: int, windows: list[tuple[float, float]],
                   period: float = 2.0) -> list[tuple[float, int]]:
    """(time ns, pattern) changes: step through the patterns inside each active
    window, back to pattern 0 shortly before the window ends."""
    out: list[tuple[float, int]] = []
    for t0, t1 in windows:
        t, k = t0 + period, 1
        while t < t1 - 1.0:
            out.append((t, k % npat))
            k += 1
            t += period
        out.append((t1 - 0.5, 0))
    return out


def _vp_pwl(npat: int, windows: list[tuple[float, float]], edge: float = 0.2) -> str:
    """VP follows the pattern index in the transient (a label for waveforms)."""
    pts: list[tuple[float, float]] = [(0.0, 0.0)]
    for t, k in _pattern_times(npat, windows):
        pts.append((t, pts[-1][1]))
        pts.append((t + edge, k))
    return " ".join(f"{t:g}n {v:g}" for t, v in pts)


def _active_windows(sched: Schedule) -> list[tuple[float, float]]:
    steps = sched.tran
    wins = [(t, steps[i + 1][0]) for i, (t, st) in enumerate(steps)
            if st == sched.active and i + 1 < len(steps)]
    return wins or [(0.0, steps[-1][0])]


def _controls(sched: Schedule) -> str:
    return "\n".join(f"B{name} {name} 0 V={_pwl_of('vs', pts)}"
                     for name, pts in sched.signals.items())


def _bit_sources(spec: BenchSpec, sched: "Schedule", edge: float = 0.2) -> str:
    """One PWL source per input bit: pattern 0 as DC value, the pattern sequence of
    the transient (all bits switch together at the pattern boundaries)."""
    seq = _pattern_times(len(spec.patterns), _active_windows(sched))
    lines = []
    for base in spec.inputs:
        vals = [float(p.get(base, 0)) for p in spec.patterns]
        pts = [(0.0, vals[0])]
        for t, k in seq:
            pts.append((t, pts[-1][1]))
            pts.append((t + edge, vals[k]))
        pwl = " ".join(f"{t:g}n {v:g}" for t, v in pts)
        lines.append(f"Vbit_{base} bit_{base.lower()} 0 DC {vals[0]:g} PWL({pwl})")
    return "\n".join(lines)


def _bit_alters(spec: BenchSpec, k: int) -> list[str]:
    return [f"alter vbit_{base.lower()} dc = {float(spec.patterns[k].get(base, 0)):g}"
            for base in spec.inputs]


def _input_stimulus(spec: BenchSpec, up: str = "up", prefix: str = "",
                    invert: bool = False, vcc: float = VCC,
                    vdd: float | None = None) -> tuple[str, dict[str, str]]:
    """Sources for every input of the cell; returns (netlist, pin -> node).

    data: ideal sources at VCC / VCC-0.36 V; sel: the same followed by a bench
    emitter follower (2 mA sink, 0 when the upstream is powered down, so the
    output floats up like a real follower in PD); cmos: 0 / VCC; cmos12: 0 / VDD (the
    kit's 1.2 V logic, ``vdd``).
    """
    lines, conn = [], {}
    for base, kind in spec.inputs.items():
        b = f"v(bit_{base.lower()})"
        one, zero = (f"(1-{b})", b) if invert else (b, f"(1-{b})")
        if kind in ("cmos", "cmos12"):
            node = f"{prefix}{base.lower()}"
            lines.append(f"B{prefix}{base} {node} 0 V={vcc if kind == 'cmos' else vdd}*{one}")
            conn[base] = node
            continue
        p, n = f"{prefix}{base.lower()}_p", f"{prefix}{base.lower()}_n"
        if kind == "data":
            lines.append(f"B{prefix}{base}_P {p} 0 V={vcc}-{SWING}*v({up})*{zero}")
            lines.append(f"B{prefix}{base}_N {n} 0 V={vcc}-{SWING}*v({up})*{one}")
        elif kind == "sel":
            dp, dn = f"{p}_d", f"{n}_d"
            lines.append(f"B{prefix}{base}_PD {dp} 0 V={vcc}-{SWING}*v({up})*{zero}")
            lines.append(f"B{prefix}{base}_ND {dn} 0 V={vcc}-{SWING}*v({up})*{one}")
            lines.append(f"XEF{prefix}{base}_P vccb {dp} {p} 0 npn13G2 Nx=1 we=0.07u le=0.9u selft=0")
            lines.append(f"XEF{prefix}{base}_N vccb {dn} {n} 0 npn13G2 Nx=1 we=0.07u le=0.9u selft=0")
            # the sink fades out below 0.2 V (no pathological states for the solver)
            lines.append(f"BI{prefix}{base}_P {p} 0 I={SEL_I}*v({up})*min(max(5*v({p}), 0), 1)")
            lines.append(f"BI{prefix}{base}_N {n} 0 I={SEL_I}*v({up})*min(max(5*v({n}), 0), 1)")
            # wiring capacitance of the select lines
            lines.append(f"C{prefix}{base}_P {p} 0 50f\nC{prefix}{base}_N {n} 0 50f")
        else:
            raise ValueError(kind)
        conn[f"{base}_P"], conn[f"{base}_N"] = p, n
    return "\n".join(lines), conn


def _inst(sub: Subckt, name: str, conn: dict[str, str]) -> str:
    return f"{name} {' '.join(conn[p] for p in sub.pins)} {sub.name}"


def _dut_conn(sub: Subckt, conn: dict[str, str], outs: dict[str, str], pd: str,
              vcc: str) -> dict:
    c = dict(conn)
    c.update(outs)
    c.update(VB="vb", PD=pd, VCC=vcc, VSS="0", VDD="vdd")
    return {p: c[p] for p in sub.pins}


@dataclass
class Bench:
    deck: str
    files: dict[str, str]
    meta: dict


SELFT = 0   # npn13G2 self-heating in the benches, see docs/supply.md


def build_bench(cell: str | Subckt, corner: Corner | str = "typ", temp: float = 27.0,
                options: str = "gmin=1e-14", selft: int | None = None,
                vcc: float = VCC) -> Bench:
    """The ngspice deck (and subcircuit files) for one cell at one corner/temperature and
    supply (every level of the bench follows VCC: data VCC / VCC - 0.36 V, PD and CMOS 0 /
    VCC)."""
    sub = load_cell(cell) if isinstance(cell, str) else cell
    spec = SPECS[sub.name]
    tran_swing = ""
    if isinstance(corner, str):
        corner = CORNERS[corner]
    selft = SELFT if selft is None else selft
    files = {f"{sub.name}.sp": to_ngspice(sub, selft)}
    stim: list[str] = []
    vdd = kit_vdd(corner.name)
    if spec.vdd:            # the kit's 1.2 V supply at this corner (its stdcell Liberty)
        stim.append(f"VDD vdd 0 {vdd:g}")
    probes: list[tuple[Subckt, dict, str, str]] = []    # (sub, conn, instance, prefix)

    def use(name: str) -> Subckt:
        c = load_cell(name)
        files.setdefault(f"{name}.sp", to_ngspice(c, selft))
        return c

    if spec.kind in ("logic", "driver"):
        use(BIAS_SOURCE)
        sched = _logic_schedule(vcc) if spec.kind == "logic" else _driver_schedule(vcc)
        stim.append(_bit_sources(spec, sched))
        s_in, conn = _input_stimulus(spec, vcc=vcc, vdd=vdd)
        stim += [s_in, f"XBIAS vb pdbias vccb 0 {BIAS_SOURCE}"]
        if spec.kind == "logic":
            o = [x.lower() for x in spec.out]
            dconn = _dut_conn(sub, conn, dict(zip(spec.out, o)), "pd", "vcc")
            stim.append(_inst(sub, "XDUT", dconn))
            if record.load(sub.name).stateful:
                # no input sets a divider's state: its DC operating points sit on the
                # symmetric (metastable) solution, no swing, whatever the bench leans on its
                # outputs (a .nodeset, a 20 uA pull: measured), so its swing is read in the
                # transient, which starts from a stated state (.ic) at the end of the first
                # active window (``TRAN_SWING``)
                stim.append(f".ic v({o[0]})={vcc:g} v({o[1]})={vcc - SWING:g}")
                tran_swing = (f"let vdq = v({o[0]}) - v({o[1]})\nmeas tran vdtr find vdq at="
                              f"{_active_windows(sched)[0][1] - 0.5:g}n\n"
                              "echo RESULT vdtr $&vdtr")
            probes.append((sub, dconn, "xdut", ""))
        else:
            use(LINE_TERMINATION)
            # the DUT and a second driver of the same cell share one terminated
            # line; 0 V ammeters between the DUT outputs and the line
            stim.append("VAMP line_p z_p 0\nVAMN line_n z_n 0")
            dconn = _dut_conn(sub, conn, {"Z_P": "z_p", "Z_N": "z_n"}, "pd", "vcc")
            stim.append(_inst(sub, "XDUT", dconn))
            s_o, conn_o = _input_stimulus(spec, up="upo", prefix="o", invert=True, vcc=vcc)
            stim.append(s_o)
            oconn = _dut_conn(sub, conn_o, {"Z_P": "line_p", "Z_N": "line_n"}, "pdo", "vccb")
            stim.append(_inst(sub, "XOTH", oconn))
            for k in range(spec.terms):
                stim.append(f"XTERM{k} line_p line_n pdterm vccb 0 {LINE_TERMINATION}")
            # a short on-chip line: 0.5 pF per side
            stim.append("CLP line_p 0 0.5p\nCLN line_n 0 0.5p")
            probes += [(sub, dconn, "xdut", ""), (sub, oconn, "xoth", "o_")]
            o = ["line_p", "line_n"]
    elif spec.kind == "bias":
        sched = _bias_schedule(vcc)
        mux = use(READOUT)
        mspec = SPECS[READOUT]
        spec = BenchSpec(sub.name, "bias", mspec.inputs, mspec.patterns, mspec.expect)
        stim.append(_bit_sources(spec, sched))
        s_in, conn = _input_stimulus(spec, vcc=vcc)
        stim.append(s_in)
        dconn = {"VB": "vb", "PD": "pd", "VCC": "vcc", "VSS": "0"}
        stim.append(_inst(sub, "XDUT", dconn))
        mconn = _dut_conn(mux, conn, {"Z_P": "z_p", "Z_N": "z_n"}, "pdm", "vccb")
        stim.append(_inst(mux, "XMUX", mconn))
        probes += [(sub, dconn, "xdut", ""), (mux, mconn, "xmux", "mux_")]
        o = ["z_p", "z_n"]
    elif spec.kind in ("term50", "term100"):
        sched = _term_schedule(vcc)
        dconn = {"Z_P": "z_p", "Z_N": "z_n", "PD": "pd", "VCC": "vcc", "VSS": "0"}
        stim.append(_inst(sub, "XDUT", dconn))
        # line held weakly (10 kohm) at a common mode; test currents on top
        stim.append("RHP z_p cmp 10k\nRHN z_n cmn 10k")
        if spec.kind == "term50":
            stim.append(f"VCMP cmp 0 {vcc - 0.3}\nVCMN cmn 0 {vcc - 0.3}")
            # 4 mA sunk from Z_P (pattern 0) or Z_N (pattern 1), only while active
            stim.append("BIP z_p 0 I=4m*v(up)*(1-v(vp))\nBIN z_n 0 I=4m*v(up)*v(vp)")
        else:
            stim.append(f"VCMP cmp 0 {vcc - 0.2}\nVCMN cmn 0 {vcc - 0.4}")
            # 2 mA pushed through the termination, P -> N (pattern 0) or N -> P
            stim.append("BID z_n z_p I=2m*v(up)*(1-2*v(vp))")
        spec = BenchSpec(sub.name, spec.kind, {}, [{}, {}], spec.expect or [1, 0], swing=spec.swing)
        o = ["z_p", "z_n"]
    else:
        raise ValueError(spec.kind)

    npat = max(1, len(spec.patterns))
    states = sched.states
    # DC sweep table columns
    # vd: the output as a differential voltage; icc: the cell's supply current (VCC pin,
    # and the VDD pin of a cell on the kit's 1.2 V supply)
    cols = [("vs", "v(vs)"), ("vp", "v(vp)"), ("vd", out_expr(tuple(o), spec.out_level, vcc, vdd)),
            ("icc", "-i(vcc) - i(vdd)" if spec.vdd else "-i(vcc)")]
    if spec.kind == "driver":
        cols.append(("ileak", "abs(i(vamp)) + abs(i(vamn))"))
    if spec.kind == "bias":
        cols.append(("vb", "v(vb)"))
    if spec.kind == "term50":
        cols.append(("vt", "v(z_n)"))
    devs = []
    for sb, c, inst, pre in probes:
        for d in sb.by_kind("npn"):
            cn, bn, en = (node_ref(sb, n, c, inst) for n in d.nodes[:3])
            key = f"{pre}{d.name}".lower()
            devs.append(key)
            cols.append((f"vce_{key}", f"{vexpr(cn)} - {vexpr(en)}"))
            cols.append((f"veb_{key}", f"{vexpr(en)} - {vexpr(bn)}"))
    lets = [f"let {n} = {e}" for n, e in cols]
    wr = " ".join(n for n, _ in cols)
    dc = []
    tables = []
    for k in range(npat):
        dc.append(f"alter vp dc = {k}")
        dc += _bit_alters(spec, k)
        for name, stop, step in ((f"dc_up{k}.txt", max(states), STATE_STEP),
                                 (f"dc_dn{k}.txt", min(states), -STATE_STEP)):
            if stop == 0:
                continue
            dc.append(f"dc vs 0 {stop} {step}")
            dc += lets
            dc.append(f"wrdata {name} {wr}")
            tables.append(name)
    dc.append("alter vp dc = 0")
    dc += _bit_alters(spec, 0) if spec.inputs else []
    vce_tr = "\n".join(vce_probe_lines(s, c, inst, prefix=f"tr:{pre}") for s, c, inst, pre in probes)
    tstop = sched.tran[-1][0]
    values = dict(
        title=f"{sub.name} ({spec.kind})", corner=corner.name, temp=f"{temp:g}",
        corner_libs=corner.libs().strip(), options=options,
        includes="\n".join(f".include {f}" for f in files),
        vcc=vcc, vs_pwl=_vs_pwl(sched.tran),
        vp_pwl=_vp_pwl(npat, _active_windows(sched)) if npat > 1 else "0 0",
        controls=_controls(sched), stimulus="\n".join(x for x in stim if x),
        dc_block="\n".join(dc),
        # a divider runs by itself while its clock followers are off and CK_P = CK_N
        # (upstream PD): its transient stopped ('timestep too small', fast 125 C 2.75 V)
        # unless the step is held at 2 ps (measured)
        tran_cmd=f"tran 10p {tstop:g}n" + (" 0 2p" if tran_swing else ""),
        vce_tran=vce_tr + ("\n" + tran_swing if tran_swing else ""))
    deck = fill(load_template("cell"), values)
    meta = dict(cell=sub.name, kind=spec.kind, corner=corner.name, temp=temp, vcc=vcc,
                states=states, active=sched.active, pd_states=sched.pd,
                state_names=sched.names, npat=npat, expect=spec.expect,
                swing=spec.swing, tstop=tstop, devices=devs, tables=tables,
                tran_swing=bool(tran_swing))
    return Bench(deck, files, meta)


# --------------------------------------------------------------------------
# results

def evaluate_dc(tabs: list[dict[str, list[float]]], meta: dict) -> dict[str, float]:
    """Turn the DC sweep tables into result keys (see CellResult)."""
    rows = []
    for t in tabs:
        keys = list(t)
        n = len(t["vs"])
        rows += [{k: t[k][i] for k in keys} for i in range(n)]

    def row(st: int, k: int = 0) -> dict[str, float]:
        for r in rows:
            if abs(r["vs"] - st) < 1e-6 and abs(r["vp"] - k) < 1e-6:
                return r
        raise KeyError(f"DC point state {st} pattern {k} missing (sweep did not finish)")

    out: dict[str, float] = {}
    for k in range(meta["npat"]):
        out[f"vdiff:{k}"] = row(meta["active"], k)["vd"]
    for st in meta["states"]:
        r = row(st)
        out[f"istate:{st}"] = r["icc"]
        out[f"vstate:{st}"] = r["vd"]
        for extra in ("ileak", "vb", "vt"):
            if extra in r:
                out[f"{extra}:{st}"] = max(row(st, k)[extra] for k in range(meta["npat"]))
    for d in meta["devices"]:
        vce = [r[f"vce_{d}"] for r in rows]
        veb = [r[f"veb_{d}"] for r in rows]
        out[f"vcemax:dc:{d}"] = max(vce)
        out[f"vcemin:dc:{d}"] = min(vce)
        out[f"vebmax:dc:{d}"] = max(veb)
        for st in meta["states"]:
            out[f"vceat:s{st}:dc:{d}"] = max(row(st, k)[f"vce_{d}"] for k in range(meta["npat"]))
    return out


@dataclass
class CellResult:
    cell: str
    corner: str
    temp: float
    raw: dict[str, float]
    meta: dict

    @property
    def vdiff(self) -> list[float]:
        if self.meta.get("tran_swing"):      # a divider: read in the transient
            return [self.raw["vdtr"]]
        return [self.raw[f"vdiff:{k}"] for k in range(self.meta["npat"])]

    def istate(self, st: int) -> float:
        return self.raw[f"istate:{st}"]

    @property
    def standby(self) -> float:
        """Largest supply current (VCC pin of the cell) over its power-down states."""
        return max(self.istate(k) for k in self.meta["pd_states"])

    @property
    def iactive(self) -> float:
        return self.istate(self.meta["active"])

    def vce(self, analysis: str | None = None, own_only: bool = True) -> dict[str, float]:
        """Max Vce per device ('dc:q1', 'tr:q1'); helper cells (mux_*) excluded."""
        out = {}
        for k, v in self.raw.items():
            if not k.startswith("vcemax:"):
                continue
            _, an, dev = k.split(":", 2)
            if analysis and an != analysis:
                continue
            if own_only and dev.startswith("mux_"):
                continue
            out[f"{an}:{dev}"] = v
        return out

    @property
    def vce_max(self) -> float:
        v = self.vce()
        return max(v.values()) if v else float("nan")

    def vce_max_in(self, analysis: str) -> float:
        v = self.vce(analysis)
        return max(v.values()) if v else float("nan")

    def vce_state(self, state: int, own_only: bool = True) -> dict[str, float]:
        """Vce of every npn at the steady DC point of one power state (max over patterns)."""
        out = {}
        pre = f"vceat:s{state}:dc:"
        for k, v in self.raw.items():
            if k.startswith(pre):
                dev = k[len(pre):]
                if own_only and dev.startswith("mux_"):
                    continue
                out[dev] = v
        return out

    @property
    def veb_max(self) -> float:
        v = [x for k, x in self.raw.items() if k.startswith("vebmax:") and ":mux_" not in k]
        return max(v) if v else float("nan")

    def worst_device(self) -> str:
        v = self.vce()
        return max(v, key=v.get) if v else ""


OPTION_SETS = ("gmin=1e-14",
               "gmin=1e-14 chgtol=1e-16 abstol=1e-13",
               "gmin=1e-14 klu",
               "gmin=1e-13 reltol=1e-4 chgtol=1e-16 abstol=1e-13",
               "gmin=1e-14 method=gear maxord=2")


def run_cell(cell: str | Subckt, corner: str = "typ", temp: float = 27.0, keep=None,
             timeout: float = 600, vcc: float = VCC) -> CellResult:
    """Run the bench of a cell; retry with other solver options if an analysis fails.
    A result (or the failure) is kept by the content of the first deck (spice.cached): the
    supply range, the SOA and leakage reports and their tests ask for the same benches."""
    if keep is not None:
        return _run_cell(cell, corner, temp, keep, timeout, vcc)
    b = build_bench(cell, corner, temp, options=OPTION_SETS[0], vcc=vcc)
    key = result_key(b.deck, b.files) + "-cell1"

    def compute():
        try:
            return _run_cell(cell, corner, temp, keep, timeout, vcc)
        except SpiceError as e:
            return e
    out = cached(key, compute)
    if isinstance(out, Exception):
        raise out
    return out


def _run_cell(cell: str | Subckt, corner: str, temp: float, keep, timeout: float,
              vcc: float) -> CellResult:
    last: Exception | None = None
    name = cell if isinstance(cell, str) else cell.name
    for opts in OPTION_SETS:
        b = build_bench(cell, corner, temp, options=opts, vcc=vcc)
        tables: dict = {}
        try:
            raw = run_deck(b.deck, b.files, keep=keep, timeout=timeout,
                           collect=tuple(b.meta["tables"]), tables=tables)
            missing = [t for t in b.meta["tables"] if t not in tables]
            if missing:
                raise SpiceError(f"{name} {corner} {temp}: DC sweep(s) failed: {missing}")
            raw.update(evaluate_dc([tables[t] for t in b.meta["tables"]], b.meta))
        except (SpiceError, KeyError) as e:
            last = e if isinstance(e, SpiceError) else SpiceError(f"{name} {corner} {temp}: {e}")
            continue
        if raw.get("tend", 0.0) < 0.999 * b.meta["tstop"] * 1e-9:
            last = SpiceError(f"{name} {corner} {temp}: transient stopped at {raw.get('tend')}")
            continue
        raw["options_set"] = float(OPTION_SETS.index(opts))
        return CellResult(b.meta["cell"], corner, temp, raw, b.meta)
    raise last if last else SpiceError("no run")


def swing_ok(res: CellResult, lo: float = 0.8, hi: float = 1.3) -> tuple[bool, str]:
    """Every active pattern gives the expected sign and lo..hi x the nominal swing (a pattern
    that sets no value, a divider's stored state: either sign); 0.8 .. 1.3: specification §4.2."""
    sw = res.meta["swing"]
    msgs, ok = [], True
    for k, (vd, e) in enumerate(zip(res.vdiff, res.meta["expect"])):
        want = sw if e else -sw
        if e is None:
            want = sw if vd >= 0 else -sw
        good = (vd * want > 0) and lo * sw <= abs(vd) <= hi * sw
        ok &= good
        msgs.append(f"p{k}: {vd:+.3f} V (want {want:+.3f})")
    return ok, "; ".join(msgs)


if __name__ == "__main__":   # python -m udsel.characterisation.benches CELL [corner] [temp]
    import sys
    cell = sys.argv[1]
    corner = sys.argv[2] if len(sys.argv) > 2 else "typ"
    temp = float(sys.argv[3]) if len(sys.argv) > 3 else 27.0
    if "--deck" in sys.argv:
        print(build_bench(cell, corner, temp).deck)
        raise SystemExit
    r = run_cell(cell, corner, temp)
    print("swing", swing_ok(r))
    for st in r.meta["states"]:
        v = r.vce_state(st)
        top = sorted(v.items(), key=lambda kv: -kv[1])[:4]
        print(f"state {st:2d} {r.meta['state_names'][st]:22s} I={r.istate(st):.3e} A "
              f"vd={r.raw[f'vstate:{st}']:+.3f} top Vce {[(k, round(x, 3)) for k, x in top]}")
    print("vce max dc %.3f tran %.3f worst %s, max reverse Veb %.3f" % (
        r.vce_max_in("dc"), r.vce_max_in("tr"), r.worst_device(), r.veb_max))


# --------------------------------------------------------------------------
# CMOS input levels (PD of a logic cell, A of udsel_cmos2cml)

def build_level_bench(cell: str, pin: str, corner: str = "typ", temp: float = 27.0,
                      options: str = "gmin=1e-14", pattern: int = 0) -> Bench:
    """Sweep one CMOS input (PD, or A of the converter) from 0 to VCC (a 1.2 V input: to
    VDD) and back, record the differential output and the supply current; the other inputs
    as in bench pattern ``pattern``."""
    sub = load_cell(cell)
    spec = SPECS[cell]
    if pattern:
        pats = spec.patterns[pattern:] + spec.patterns[:pattern]
        spec = BenchSpec(spec.cell, spec.kind, spec.inputs, pats, spec.expect, spec.out,
                         spec.swing, spec.standby_limit, spec.terms, spec.out_level, spec.vdd)
    files = {f"{cell}.sp": to_ngspice(sub, SELFT),
             f"{BIAS_SOURCE}.sp": to_ngspice(load_cell(BIAS_SOURCE), SELFT)}
    sched = _logic_schedule()
    vdd = kit_vdd(corner)
    stim = [_bit_sources(spec, sched)] + ([f"VDD vdd 0 {vdd:g}"] if spec.vdd else [])
    s_in, conn = _input_stimulus(spec, vdd=vdd)
    stim += [s_in, f"XBIAS vb pdbias vccb 0 {BIAS_SOURCE}"]
    o = [x.lower() for x in spec.out]
    conn = dict(conn)
    pd = "vin" if pin == "PD" else "0"
    if pin != "PD":
        conn[pin] = "vin"
        stim = [x.replace(f"B{pin} {pin.lower()} 0 V=", f"* {pin} swept: ") for x in stim]
    dconn = _dut_conn(sub, conn, dict(zip(spec.out, o)), pd, "vcc")
    stim.append(_inst(sub, "XDUT", dconn))
    values = dict(title=f"{cell} {pin}", corner=corner, temp=f"{temp:g}",
                  corner_libs=CORNERS[corner].libs().strip(), options=options,
                  includes="\n".join(f".include {f}" for f in files), vcc=VCC,
                  stimulus="\n".join(stim), vdiff=out_expr(tuple(o), spec.out_level, VCC, vdd),
                  vin_max=f"{vdd:g}" if spec.inputs.get(pin) == "cmos12" else VCC,
                  icc="-i(vcc) - i(vdd)" if spec.vdd else "-i(vcc)")
    # a logic input is swept back down too: an input stage with feedback (a latch, as in the
    # 1.2 V level shifter) switches lower on the way down; PD is read on the rising sweep
    values["falling"] = "" if pin == "PD" else "\n".join([
        "* falling sweep", f"dc vin {values['vin_max']} 0 -0.01", "let vinv = v(vin)",
        f"let vd = {values['vdiff']}", f"let icc = {values['icc']}",
        "wrdata levels_dn.txt vinv vd icc"])
    return Bench(fill(load_template("levels"), values), files,
                 dict(cell=cell, pin=pin, corner=corner, temp=temp))


def input_levels(cell: str, pin: str, corner: str = "typ", temp: float = 27.0) -> dict[str, float]:
    """Measured CMOS levels of one input.

    PD: ``vil`` = highest PD at which the cell still draws >= 95 % of its active
    current, ``vih`` = lowest PD at which it draws <= 1 % of it (rising sweep from the
    active state; the input stages have no feedback, so no hysteresis).  A CMOS cell draws
    no active current (udsel_ls12): there PD is read like A, from its output.
    A: ``vil``/``vih`` = the input levels beyond which the output
    is >= 90 % of its value at A = 0 / A = VCC (VDD for a 1.2 V input), over the rising and
    the falling sweep (udsel_ls12's latch switches lower on the way down).
    """
    def sweep(pattern: int = 0) -> tuple[dict, dict]:
        b = build_level_bench(cell, pin, corner, temp, pattern=pattern)
        tabs: dict = {}
        run_deck(b.deck, b.files, collect=("levels_up.txt", "levels_dn.txt"), tables=tabs)
        return tabs["levels_up.txt"], tabs.get("levels_dn.txt")
    up, dn = sweep()                    # rising sweep (starting from the on state), falling
    if pin == "PD":
        dn = up
    out: dict[str, float] = {}
    if pin == "PD" and up["icc"][0] < 1e-6:
        # no active current to lose: the pattern whose output PD changes (udsel_ls12: A = 0)
        for k in range(1, len(SPECS[cell].patterns)):
            if abs(up["vd"][-1] - up["vd"][0]) > 0.5 * SPECS[cell].swing:
                break
            up, _ = sweep(k)
        lo_ref, hi_ref = up["vd"][0], up["vd"][-1]      # outputs active and in PD
        out["vil"] = min(v for v, d in zip(up["vinv"], up["vd"]) if abs(d - lo_ref) > 0.1 * abs(hi_ref - lo_ref)) - 0.01
        out["vih"] = max(v for v, d in zip(up["vinv"], up["vd"]) if abs(d - hi_ref) > 0.1 * abs(hi_ref - lo_ref)) + 0.01
        out["iactive"] = up["icc"][0]
    elif pin == "PD":
        i0 = up["icc"][0]
        # the first PD level (from 0) where the current is no more the active one
        out["vil"] = min(v for v, i in zip(up["vinv"], up["icc"]) if i < 0.95 * i0) - 0.01
        out["vih"] = max(v for v, i in zip(dn["vinv"], dn["icc"]) if i > 0.01 * i0) + 0.01
        out["iactive"] = i0
    else:
        lo_ref, hi_ref = up["vd"][0], up["vd"][-1]      # outputs at A = 0 and A = VCC
        lo = [v for t in (up, dn) for v, d in zip(t["vinv"], t["vd"]) if d > 0.9 * lo_ref]
        hi = [v for t in (up, dn) for v, d in zip(t["vinv"], t["vd"]) if d < 0.9 * hi_ref]
        out["vil"] = min(lo) - 0.01
        out["vih"] = max(hi) + 0.01
    return out
