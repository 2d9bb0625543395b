"""Functional match: the extracted cells (ngspice) against the Verilog models (iverilog).

Both sides get the same short sequence of input vectors and are sampled in the middle of
every vector; the two sequences of output values must be equal bit for bit.

Stimulus (``vectors``):

* every input combination of the cell, in Gray-code order (one input changes per vector,
  so latches see no simultaneous data/clock change); sequential cells (latches) start with
  CK = 1 (the Verilog latch is X until loaded) and run the Gray cycle forward, back to
  its start and backward, so that the latch holds both 0 and 1 against the other data
  value;
* then power-down: PD = 1 for two vectors of ``PD_HOLD`` ns each, the first input
  changing in PD (outputs must stay Z), then PD = 0 again with the first vector held
  ``RELEASE`` ns (longer than the datasheet wake-up time, 1.66 ns at most) and one more
  vector.  PD vectors are long because switching a tail off is slow: measured on the
  extracted cells (slow corner), the tail current is still 1.3 mA 0.5 ns after PD rises
  (mux2_x1) and the drv_x2 tail stays near 3 mA for 2 ns; the residue then decays
  roughly as 1/t (mux2_x4 slow: 0.1 % of its active current 10 ns after PD);
* vector period ``PERIOD`` ns; udsel_cmos2cml twice its settle time of ``TIMING`` (4 ns),
  as its CMOS inverters switch the steering MOS slowly (delay + transition ~2.5 ns slow).
* bias cells: PD = 0, 1, 0 (bias PD acts through a delay of a few ns).
* edge-triggered cells (record ``edge``: flip-flop, divider) instead of the Gray cycle:
  CK high, low, then rising edges that load 0 and 1 (the flip-flop: D set while CK is low,
  changed back while CK is high and again while it is low, both held; ``edge_codes``), the
  divider four rising edges; then the same power-down vectors.  Their state is unknown
  before the first rising edge and after a power-down: the Verilog says X there, and such
  a vector matches a defined ngspice value (10 or 01), never Z.  No input sets a divider's
  phase: the model starts from 0 at t = 0 (the ngspice run is given that state, ``.ic``)
  and after PD, where the cell starts as its mismatch decides, so after a power-down the
  ngspice values must equal the Verilog ones or all be their complement.

ngspice side: the extracted netlist with parasitic capacitors, the bench of
``udsel.characterisation.timing`` (VB from an extracted udsel_bias, ideal data ramps, select
inputs shifted by Vbe(2 mA), CMOS 0/VCC, loads of ``loads_for`` middle value, drivers on a
line with udsel_term50).  Decoding at the sample time:

* value: sign of V(Z_P) - V(Z_N), and |V(Z_P) - V(Z_N)| must be within
  ``SWING_LO``..``SWING_HI`` of the stated swing (``benches.SPECS[cell].swing``:
  0.36 V logic, 0.2 V line for the drivers; the limit ">= 80 % of nominal" of
  docs/supply.md, the same window as ``benches.swing_ok``);
* Z: the cell draws no current - its VSS pin current (the tail current: every static
  path of a cell ends there) below ``I_OFF`` (1 %) of its largest value in the PD = 0
  vectors of the same run, and for the drivers the current of each output pin too (the
  driver is off the line); 1 % of the current is 1 % of a swing at the outputs;
* anything else is 'x' (never matches the Verilog, which has no X on these vectors).

Level converters (udsel_ls12, udsel_cml2cmos12): a single-ended CMOS output Z with a defined
value in power-down (Verilog 1 / 0, never Z): decoded from its voltage alone, '1' / '0' when
|2 V(Z) - supply| is within the same window of the supply (VCC, or the kit's VDD).

udsel_bias / udsel_replica (output VB, Verilog 1 active, Z in PD): VB feeds an extracted
udsel_mux2_x1 with D0 = 1, S = 0, PD = 0; VB is '1' when that mux swings (the same swing
window, +0.36 V), 'z' when the mux tail current and the cell's own VCC current are both
below ``I_OFF`` of their active values (bias off).

Verilog side: a generated testbench (``iverilog -g2012``) with the same vectors, same
times, printing ``%b%b`` of the two outputs (``%b`` of VB) at the sample times.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import record
from . import timing as T
from .benches import BIAS_SOURCE, READOUT, SPECS
from .spice import VCC, run_deck

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "verilog" / "udsel.v"

PERIOD = 1.0             # ns per vector
RELEASE = 4.0            # ns, the first vector after PD falls (wake-up <= 1.66 ns)
PD_HOLD = 20.0           # ns, each vector with PD = 1 (disable takes up to ~4 ns)
SWING_LO, SWING_HI = 0.8, 1.3     # x stated swing (specification §4.2; benches.swing_ok)
I_OFF = 0.01             # 'no current': below 1 % of the same current in the active vectors (specification §5.2)
PD_EDGE = 0.1            # ns
TSTEP = 10               # ps, largest time step
BIAS_CELLS = tuple(c for c in record.cells() if record.load(c).kind == "bias")
SEQUENTIAL = tuple(c for c in record.cells() if record.load(c).latch)
EDGE = tuple(c for c in record.cells() if record.load(c).edge)
CONDITIONS = T.CONDITIONS


def logic_cells() -> list[str]:
    """Cells whose Verilog model has outputs (library order)."""
    text = MODEL.read_text()
    out = []
    for c in record.cells():
        m = re.search(rf"module {c} \((.*?)\);", text, re.S)
        if m and re.search(r"\boutput\b", m.group(1)):
            out.append(c)
    return out


# --------------------------------------------------------------------------
# stimulus

@dataclass
class Vector:
    bits: dict[str, int]           # input base -> bit
    pd: int = 0
    length: float = 1.0            # ns


@dataclass
class Stimulus:
    cell: str
    inputs: list[str]              # bases
    kinds: dict[str, str]          # base -> data | sel | cmos
    vectors: list[Vector]
    period: float                  # ns

    def starts(self) -> list[float]:
        t, out = 0.0, []
        for v in self.vectors:
            out.append(t)
            t += v.length
        return out

    def samples(self) -> list[float]:
        return [t + v.length / 2 for t, v in zip(self.starts(), self.vectors)]

    @property
    def tstop(self) -> float:
        return sum(v.length for v in self.vectors)


def _gray(n: int, mask: int) -> list[int]:
    return [(i ^ (i >> 1)) ^ mask for i in range(1 << n)]


def edge_codes(cell: str) -> list[dict[str, int]]:
    """Input bits per vector of an edge-triggered cell (see the module docstring)."""
    rec = record.load(cell)
    ck = rec.edge
    data = [b for b in rec.inputs if b != ck]
    if not data:
        # a divider: four rising edges, from CK low (its state at t = 0 is stated on the
        # slave, which holds while CK is low: timing.initial_state)
        return [{ck: b} for b in (0, 1, 0, 1, 0, 1, 0, 1, 0)]
    if len(data) != 1:
        raise ValueError(f"{cell}: edge_codes knows one data input, not {data}")
    d = data[0]
    # (CK, D), one input changing per vector: load 0, D up while CK is high, CK low, D down
    # and up while low, load 1, D down while high, CK low, D up and down while low, load 0
    seq = [(1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0),
           (0, 1), (0, 0), (1, 0)]
    return [{ck: c, d: b} for c, b in seq]


def stimulus(cell: str) -> Stimulus:
    if cell in BIAS_CELLS:
        vecs = [Vector({}, 0, RELEASE), Vector({}, 1, PD_HOLD), Vector({}, 0, RELEASE)]
        return Stimulus(cell, [], {}, vecs, RELEASE)
    t = T.TIMING[cell]
    bases = list(t.inputs)
    n = len(bases)
    # bit i of a code = input order[i]; CK (if any) is bit 0, the fastest in the Gray
    # code, so a latch alternates transparent / hold; it starts at 1
    order = sorted(bases, key=lambda b: b != "CK")
    mask = 1 if "CK" in bases else 0
    codes = _gray(n, mask)
    if cell in SEQUENTIAL:       # the cycle forward, back to its start, then backward
        codes = codes + codes[:1] + codes[:0:-1]
    # a cell that needs longer than a period to settle (udsel_cmos2cml, 4 ns) gets vectors
    # of twice its settle time: sampled once it has settled
    period = PERIOD if t.settle <= PERIOD else 2 * t.settle
    vecs = [Vector({b: (c >> order.index(b)) & 1 for b in bases}, 0, period) for c in codes]
    if cell in EDGE:
        vecs = [Vector(bits, 0, period) for bits in edge_codes(cell)]
    first, last = vecs[0].bits, vecs[-1].bits
    # PD rises with the inputs of the last active vector; an input changes in PD
    vecs += [Vector(dict(last), 1, PD_HOLD),
             Vector(dict(last, **{bases[0]: 1 - last[bases[0]]}), 1, PD_HOLD)]
    if cell in EDGE:
        # released with the inputs unchanged (no clock edge at the release), then clocked
        # again: a divider twice; a flip-flop loads the value D has and then its complement
        held = dict(vecs[-1].bits)
        ck = record.load(cell).edge
        data = [b for b in bases if b != ck]
        vecs.append(Vector(dict(held), 0, max(RELEASE, period)))
        steps = [{ck: 1}, {ck: 0}, {ck: 1}]
        if data:
            d = held[data[0]]
            steps = [{ck: 0}, {ck: 1}, {data[0]: 1 - d}, {ck: 0}, {ck: 1}]
        if held[ck] == 1:
            steps = [{ck: 0}] + steps if not data else steps
        for s in steps:
            held = dict(held, **s)
            vecs.append(Vector(dict(held), 0, period))
        return Stimulus(cell, bases, dict(t.inputs), vecs, period)
    vecs += [Vector(dict(first), 0, max(RELEASE, period)), Vector(dict(vecs[1].bits), 0, period)]
    return Stimulus(cell, bases, dict(t.inputs), vecs, period)


# --------------------------------------------------------------------------
# Verilog

def verilog_tb(st: Stimulus) -> str:
    cell = st.cell
    regs, conns = ["reg PD;"], [".PD(PD)"]
    for b in st.inputs:
        if st.kinds[b] in T.CMOS:
            regs.append(f"reg {b};")
            conns.append(f".{b}({b})")
        else:
            regs.append(f"reg {b}_P, {b}_N;")
            conns += [f".{b}_P({b}_P)", f".{b}_N({b}_N)"]
    if cell in BIAS_CELLS:
        outs = ["VB"]
    else:
        t = T.TIMING[cell]
        outs = list(t.out_pins) or [f"{t.out}_P", f"{t.out}_N"]
        if "VB" in record.load(cell).pins:
            conns.append(".VB(1'b1)")
    wires = [f"wire {x};" for x in outs]
    conns += [f".{x}({x})" for x in outs]
    body = []
    for v, t0, ts in zip(st.vectors, st.starts(), st.samples()):
        body.append(f"    #({t0:.4f} - $realtime);")
        for b in st.inputs:
            bit = v.bits[b]
            if st.kinds[b] in T.CMOS:
                body.append(f"    {b} = 1'b{bit};")
            else:
                body.append(f"    {b}_P = 1'b{bit}; {b}_N = 1'b{1 - bit};")
        body.append(f"    PD = 1'b{v.pd};")
        body.append(f"    #({ts:.4f} - $realtime);")
        body.append(f'    $display("S %0t {"".join("%b" for _ in outs)}", $realtime, '
                    f'{", ".join(outs)});')
    return "\n".join(["`timescale 1ns/1ps", "module tb;", *regs, *wires,
                      f"  {cell} dut ({', '.join(conns)});", "  initial begin",
                      *body, "    $finish;", "  end", "endmodule", ""])


def run_verilog(st: Stimulus, model: Path | str = MODEL) -> list[str]:
    """Output string per vector ('10', '01', 'zz', ...; bias cells '1', 'z')."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        raise RuntimeError("iverilog/vvp not on PATH")
    with tempfile.TemporaryDirectory(prefix="udsel_fn_") as tmp:
        d = Path(tmp)
        (d / "tb.v").write_text(verilog_tb(st))
        subprocess.run([iverilog, "-g2012", "-o", str(d / "sim"), str(model), str(d / "tb.v")],
                       check=True, capture_output=True, text=True)
        p = subprocess.run([vvp, "-n", str(d / "sim")], check=True, capture_output=True,
                           text=True)
    out = [ln.split()[2] for ln in p.stdout.splitlines() if ln.startswith("S ")]
    if len(out) != len(st.vectors):
        raise RuntimeError(f"{st.cell}: {len(out)} Verilog samples, {len(st.vectors)} vectors")
    return out


# --------------------------------------------------------------------------
# ngspice

@dataclass
class Sample:
    t: float              # ns
    vd: float             # V, differential output (bias cells: the readout mux)
    i_off: float          # largest of the currents that must vanish for Z, each relative
    #                       to its largest value in the vectors with PD = 0
    value: str


def _decode(vd: float, i_off: float, swing: float, bias: bool = False,
            single: bool = False) -> str:
    if single:                # a CMOS output, defined in power-down: its voltage alone
        if SWING_LO * swing <= abs(vd) <= SWING_HI * swing:
            return "1" if vd > 0 else "0"
        return "x"
    if i_off < I_OFF:
        return "z" if bias else "zz"
    if SWING_LO * swing <= abs(vd) <= SWING_HI * swing:
        if bias:
            return "1" if vd > 0 else "x"
        return "10" if vd > 0 else "01"
    return "x" if bias else "xx"


def _pd_pwl(st: Stimulus) -> str:
    pts, cur = [(0.0, 0.0)], 0
    for v, t0 in zip(st.vectors, st.starts()):
        if v.pd != cur:
            pts += [(t0, cur * VCC), (t0 + PD_EDGE, v.pd * VCC)]
            cur = v.pd
    if st.vectors[0].pd:
        pts = [(0.0, VCC)] + pts[1:]
    return T._pwl(pts)


def _schedule(st: Stimulus, t: "T.CellTiming") -> tuple["T.CellTiming", "T.Schedule"]:
    tim = T.CellTiming(st.cell, t.inputs, t.out, dict(st.vectors[0].bits), [], t.kind,
                       t.terms, settle=t.settle, out_pins=t.out_pins, out_level=t.out_level,
                       vdd=t.vdd, edge=t.edge,
                       q0=T.initial_state(st.cell, st.vectors[0].bits) if t.edge else None)
    events, prev = [], dict(st.vectors[0].bits)
    for v, t0 in zip(st.vectors, st.starts()):
        for b in st.inputs:
            if v.bits[b] != prev[b]:
                events.append((t0, T.Toggle(b, v.bits[b])))
        prev = dict(v.bits)
    return tim, T.Schedule(st.period, events, st.tstop)


def spice_deck(st: Stimulus, cond: "T.Condition") -> str:
    t = T.TIMING[st.cell]
    tim, sch = _schedule(st, t)
    ramps = {b: (T.SLEWS["cmos"][1] if k in T.CMOS else T.SLEWS["cml"][1]) / T.FRACTION
             for b, k in t.inputs.items()}
    src = T.input_sources(tim, sch, ramps, pd_pwl=_pd_pwl(st), vdd=T.kit_vdd(cond.corner))
    o = t.out.lower()
    extra = ""
    saves = ("i(vmz_p)", "i(vmz_n)") if t.kind == "driver" else ()
    d = T.deck(tim, cond, T.loads_for(t)[1], src, st.tstop, TSTEP, saves=saves)
    if t.kind == "driver":
        # sense the output pin currents: the DUT's Z pins through 0 V sources
        lines = d.splitlines()
        k = next(i for i, ln in enumerate(lines) if ln.startswith("Xdut "))
        tok = lines[k].split()
        tok = [f"{x}_dut" if x in (f"{o}_p", f"{o}_n") else x for x in tok]
        lines[k] = " ".join(tok)
        lines.insert(k, f"Vmz_p {o}_p {o}_p_dut 0\nVmz_n {o}_n {o}_n_dut 0")
        d = "\n".join(lines) + "\n"
        extra = "let izp = i(vmz_p)\nlet izn = i(vmz_n)\nwrdata iout.txt izp izn"
    if extra:
        d = d.replace("echo RESULT done 1", extra + "\necho RESULT done 1")
    return d


def bias_deck(st: Stimulus, cond: "T.Condition") -> str:
    """The bias cell under test drives VB of an extracted READOUT mux (D0 = 1, S = 0)."""
    mux = T.TIMING[READOUT]
    tim = T.CellTiming(READOUT, mux.inputs, mux.out, dict(D0=1, D1=0, S=0), [])
    src = T.input_sources(tim, T.Schedule(st.period, [], st.tstop),
                          {b: 0.1 for b in mux.inputs})
    src = [s.replace("Vpd pd 0 0", f"Vpd pd 0 PWL({_pd_pwl(st)})") for s in src]
    d = T.deck(tim, cond, T.loads_for(mux)[1], src, st.tstop, TSTEP, saves=("i(vccdut)",))
    lines = d.splitlines()
    out = []
    for ln in lines:
        if ln.startswith("Xbias "):
            # the cell under test makes VB, from its own supply source
            out += ["Vccdut vccdut 0 2.5", f"Xbias vb pd vccdut 0 {st.cell}"]
        elif ln.startswith("Xdut "):
            tok = ln.split()
            pins = T.load_cell(READOUT).pins
            tok[1 + pins.index("PD")] = "0"
            out.append(" ".join(tok))
        else:
            out.append(ln)
    d = "\n".join(out) + "\n"
    extra = "let icut = -i(vccdut)\nwrdata iout.txt icut"
    return d.replace("echo RESULT done 1", extra + "\necho RESULT done 1")


def _subckts(cell: str) -> dict[str, str]:
    if cell in BIAS_CELLS:
        helpers = [BIAS_SOURCE] + ([cell] if cell != BIAS_SOURCE else [])
        return {"dut.sp": T.dut_netlist(READOUT), "helpers.sp": T.helper_netlists(helpers)}
    return T._subckts(T.TIMING[cell])


def run_spice(st: Stimulus, cond_name: str, subckts: dict[str, str] | None = None) -> list[Sample]:
    cond = CONDITIONS[cond_name]
    bias = st.cell in BIAS_CELLS
    d = bias_deck(st, cond) if bias else spice_deck(st, cond)
    tables: dict = {}
    run_deck(d, subckts or _subckts(st.cell), collect=("wave.txt", "iout.txt"),
             tables=tables, timeout=1200)
    w = {k: np.asarray(v) for k, v in tables["wave.txt"].items()}
    io = {k: np.asarray(v) for k, v in tables.get("iout.txt", {}).items()}
    tt = w["time"]
    swing = SPECS[READOUT if bias else st.cell].swing
    ts = np.asarray(st.samples()) * 1e-9
    vd = np.interp(ts, tt, w["dout"])
    cur = [np.abs(np.interp(ts, tt, w["ivss"]))]
    cur += [np.abs(np.interp(ts, io["time"], io[k])) for k in ("izp", "izn", "icut") if k in io]
    active = np.array([v.pd == 0 for v in st.vectors])
    rel = np.max([c / max(float(c[active].max()), 1e-30) for c in cur], axis=0)
    single = not bias and T.single_ended(T.TIMING[st.cell])
    return [Sample(float(t * 1e9), float(v), float(r),
                   _decode(float(v), float(r), swing, bias, single))
            for t, v, r in zip(ts, vd, rel)]


# --------------------------------------------------------------------------
# check

@dataclass
class Result:
    cell: str
    cond: str
    verilog: list[str]
    spice: list[Sample]
    vectors: list[Vector] = field(default_factory=list)

    def _expected(self) -> list[str]:
        """The Verilog values as the ngspice run must show them: a divider's segments after a
        power-down complemented when their first active ngspice value is (the module
        docstring)."""
        exp = list(self.verilog)
        if self.cell not in EDGE or not record.load(self.cell).stateful or not self.vectors:
            return exp
        flip, seg_start = False, False
        comp = {"10": "01", "01": "10"}
        for k, v in enumerate(self.vectors):
            if v.pd:
                seg_start, flip = True, False
                continue
            if seg_start and exp[k] in comp and k < len(self.spice):
                flip = self.spice[k].value == comp[exp[k]]
                seg_start = False
            if flip:
                exp[k] = comp.get(exp[k], exp[k])
        return exp

    @property
    def mismatches(self) -> list[str]:
        out = []
        edge = self.cell in EDGE
        for k, (a, s) in enumerate(zip(self._expected(), self.spice)):
            if edge and a == "xx" and s.value in ("10", "01"):
                continue                # the state is unknown: any defined value
            if a != s.value:
                v = self.vectors[k] if self.vectors else None
                out.append(f"{self.cell} {self.cond} vector {k} t={s.t:.2f} ns "
                           f"{v.bits if v else ''} PD={v.pd if v else '?'}: verilog {a}, "
                           f"ngspice {s.value} (vd {s.vd * 1e3:+.0f} mV, I/I_active "
                           f"{s.i_off:.3g})")
        if len(self.verilog) != len(self.spice):
            out.append(f"{self.cell} {self.cond}: {len(self.verilog)} vs {len(self.spice)}")
        return out

    @property
    def ok(self) -> bool:
        return not self.mismatches and bool(self.verilog)

    def summary(self) -> str:
        act = [abs(s.vd) for s, a in zip(self.spice, self.verilog) if a not in ("zz", "z")]
        off = [s.i_off for s, a in zip(self.spice, self.verilog) if a in ("zz", "z")]
        return (f"{self.cell} {self.cond}: {len(self.verilog)} vectors, "
                f"{'match' if self.ok else f'{len(self.mismatches)} MISMATCH'}; "
                f"|vd| active min {min(act) * 1e3:.0f} mV max {max(act) * 1e3:.0f} mV; "
                f"PD current max {max(off) if off else float('nan'):.2g} x active")


def check(cell: str, cond: str, model: Path | str = MODEL,
          subckts: dict[str, str] | None = None) -> Result:
    st = stimulus(cell)
    return Result(cell, cond, run_verilog(st, model), run_spice(st, cond, subckts), st.vectors)


if __name__ == "__main__":      # python -m udsel.characterisation.functional [CELL ...]
    import sys
    import time
    for c in sys.argv[1:] or logic_cells():
        for cn in CONDITIONS:
            t0 = time.monotonic()
            r = check(c, cn)
            print(f"{r.summary()} ({time.monotonic() - t0:.1f} s)", flush=True)
            for m in r.mismatches:
                print("   ", m)
