"""Wire resistance of the cells: RC extraction against CC only (docs/wires.md; specification §3.2, §7.2).

    python -m udsel.characterisation.wires [--jobs N]     # writes docs/wires.md

* Every cell is extracted by klayout-pex 2.5D in RC mode (udsel.extraction.pex, the tech
  info of udsel.extraction.kpex_rc). Per differential pair X_P / X_N of a cell (pins and
  internal nets, as docs/balance.md names them) the largest series wire resistance of each
  side (udsel.extraction.rc: the largest effective resistance between two of the net's ports,
  its pin and its device terminals) and the difference P - N; per cell the net with the
  largest such resistance overall.
* Benches, CC against RC (the same benches, conventions and helper cells as the Liberty
  benches of udsel.characterisation.timing, every cell of a deck in the same extraction): the
  delay, output transition and DC output swing of the first arc of the reference mux
  udsel_mux2_x1 and of each driver (into its line and udsel_term50, which then is
  RC-extracted too) at the middle point of its Liberty table (input transition x load), and
  the PRBS7 eye of udsel_mux2_x1 at the fixed rate of docs/eye.md (udsel.characterisation.eye),
  at typ 27 C and slow 125 C; at typ also RC with the resistors of the DUT's VCC and VSS
  networks divided by 1000 (the extraction feeds a rail at its one pin label, a placed row
  along its length). For the terminations, the wire resistance from each line pin Z_P / Z_N
  to its rppd beside the rppd's value from the kit's model.

``--cost`` instead writes docs/rc_cost.md: the same middle-point bench of every logic cell at
typ on the CC, RC and TICER-reduced RC netlists, with the ngspice wall time of each.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import record
from ..fileio import atomic_write

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "docs" / "wires.md"
CONDS = ("typ", "slow")
MODES = ("CC", "RC")
RAILS = "RC, ideal rails"      # RC with the DUT's VCC/VSS networks' resistance / 1000
MAX_JOBS = 2


# --------------------------------------------------------------------------
# resistance per net

@dataclass
class PairRow:
    cell: str
    base: str
    r_p: float            # ohm
    r_n: float
    ends_p: tuple[str, str]
    ends_n: tuple[str, str]
    mismatch: float       # rc.pn_mismatch: largest relative P/N difference, ports by rank

    @property
    def ok(self) -> bool:
        from .balance import TARGET_REL
        return self.mismatch <= TARGET_REL


@dataclass
class CellRow:
    cell: str
    resistors: int
    nodes: int
    worst_net: str        # the differential net with the largest resistance ('-': none)
    worst: float          # ohm
    lvs_match: bool | None
    devices_equal: bool
    pairs: list[PairRow] = field(default_factory=list)
    split: list[str] = field(default_factory=list)   # nets whose ports are not all joined


def port_label(node: str, ext) -> str:
    """A port of a net as the reader of the doc finds it: the pin, else the device and its
    terminal (``Q1.E``)."""
    if node in ext.pins:
        return node
    for d in ext.devices:
        if node in d.nodes:
            term = {"npn": "CBES", "res": "PMB", "mos": "DGSB"}.get(d.kind, "????")
            return f"{d.name.lstrip('X').replace('n', '$', 1)}.{term[d.nodes.index(node)]}"
    return node


def cell_row(cell: str) -> CellRow:
    from ..extraction import rc
    from ..extraction.pex import compare_to_cdl, extract, net_names, parse_pex
    from .balance import pairs_of
    res = extract(cell, mode="RC")
    ext = parse_pex(res.spice)
    names = net_names(cell, ext)
    w = rc.wires(cell, ext, names)
    nodes = sum(x.nodes for x in w.values())
    fast = [w[f"{b}_{s}"] for b in pairs_of(cell) for s in "PN" if f"{b}_{s}" in w]
    worst = max(fast, key=lambda x: x.largest if x.pieces == 1 else math.inf, default=None)
    row = CellRow(cell, len(ext.res), nodes, worst.net if worst else "-",
                  worst.largest if worst else math.nan, res.lvs_match,
                  compare_to_cdl(cell, ext).ok,
                  split=sorted(n for n, x in w.items() if x.pieces > 1))
    for base in pairs_of(cell):
        p, n = w.get(f"{base}_P"), w.get(f"{base}_N")
        if p is None or n is None:
            raise RuntimeError(f"{cell}: no resistor network for {base}_P/_N")
        row.pairs.append(PairRow(cell, base, p.largest, n.largest,
                                 tuple(port_label(x, ext) for x in p.pair),
                                 tuple(port_label(x, ext) for x in n.pair),
                                 rc.pn_mismatch(p, n)))
    return row


def rc_cells() -> list[str]:
    """Every cell with a function (the physical-only cells: fillers, tap, guard, decap, have
    no signal net)."""
    return [c for c in record.cells() if record.load(c).kind != "physical"]


def resistance_rows() -> list[CellRow]:
    return [cell_row(c) for c in rc_cells()]


# --------------------------------------------------------------------------
# benches CC vs RC

def bench_cells() -> list[str]:
    from .benches import READOUT
    from .timing import TIMING
    return [READOUT] + [c for c, t in TIMING.items() if t.kind == "driver"]


def termination_cells() -> list[str]:
    return [c for c in record.cells() if record.load(c).kind == "termination"]


@dataclass
class Point:
    cell: str
    cond: str
    mode: str
    arc: str
    slew: float           # ns
    load: float           # pF
    rise: float           # ns, delay of the rising output
    fall: float
    tr_rise: float        # ns, output transition
    tr_fall: float
    swing: float          # V, DC differential output swing (half peak-to-peak)
    tail: float           # A, through the cell's VSS pin before the first input edge
    seconds: float        # ngspice wall time of the bench


def subckts(cell: str, mode: str) -> dict[str, str]:
    from ..extraction.pex import extraction_mode
    from .timing import TIMING, _subckts
    with extraction_mode(mode):
        return _subckts(TIMING[cell])


def point(cell: str, cond: str, mode: str, subs: dict[str, str]) -> Point:
    from .timing import CONDITIONS, TIMING, _at, loads_for, measure_edges, simulate, slews_for
    t = TIMING[cell]
    arc = t.arcs[0]
    slew, load = slews_for(t, arc)[1], loads_for(t)[1]
    only_cmos = set(t.inputs.values()) == {"cmos"}
    t0 = time.monotonic()
    w = simulate(t, CONDITIONS[cond], slew, load, subs, cmos_slew=slew if only_cmos else None)
    secs = time.monotonic() - t0
    edges = [e for e in measure_edges(w) if e.arc == arc]
    up = [e for e in edges if e.out_rise]
    dn = [e for e in edges if not e.out_rise]
    return Point(cell, cond, mode, arc, slew, load, max(e.delay for e in up),
                 max(e.delay for e in dn), max(e.transition for e in up),
                 max(e.transition for e in dn), abs(edges[0].v_after),
                 _at(w, "ivss", w["_events"][0][0] - 0.01), secs)


# --------------------------------------------------------------------------
# the DC point on wire resistance (specification §7.2), for `make test`

TAIL_REL = 0.05       # tail current and swing on RC within 5 % of CC (specification §7.2)
TERM_REL = 0.02       # a termination's wire from line pin to resistor <= 2 % of it (§7.2)


@dataclass
class DcPoint:
    cell: str
    cond: str
    mode: str
    swing: float          # V, |V(out_P) - V(out_N)| (a CMOS output: |2 V(Z) - supply|)
    current: float        # A, the cell's supply current (a driver: its VSS pin, the tail)


def tail_cells() -> list[str]:
    """The cells with a tail current source (*.tail in the netlist) and a Liberty bench."""
    from ..cells.netlist import load_cell
    from .timing import TIMING
    return [c for c in record.cells() if load_cell(c).tails and c in TIMING]


def dc_point(cell: str, cond: str, mode: str) -> DcPoint:
    """The Liberty bench of the cell (extracted in `mode`, its bias cell too) held in its first
    state until just before the first input edge: the settled DC swing and supply current.
    A DC quantity: kpex's resistor network alone (mode R) gives the RC netlist's value."""
    from ..extraction.pex import extraction_mode
    from .spice import kit_vdd, run_deck
    from .timing import (CONDITIONS, FRACTION, TIMING, _subckts, deck, input_sources, loads_for,
                         schedule, slews_for, supply_vector)
    t = TIMING[cell]
    with extraction_mode(mode):
        subs = _subckts(t)
    slew = slews_for(t, t.arcs[0])[1]
    ramps = {b: slew / FRACTION for b in t.inputs}
    sch = schedule(t, max(ramps.values()))
    t_end = sch.events[0][0] - 0.05
    c = CONDITIONS[cond]
    d = deck(t, c, loads_for(t)[1], input_sources(t, sch, ramps, vdd=kit_vdd(c.corner)),
             t_end, 2.0, analysis=f"tran 2p {t_end:g}n 0 2p")
    tables: dict = {}
    run_deck(d, subs, collect=("wave.txt",), tables=tables, timeout=600)
    w = tables["wave.txt"]
    return DcPoint(cell, cond, mode, abs(w["dout"][-1]), w[supply_vector(t)][-1])


def tail_misses(cc: list[DcPoint], rc: list[DcPoint]) -> list[str]:
    """Each cell whose current or swing on wire resistance moved more than TAIL_REL from CC,
    as 'cell current -16.2 %' / 'cell swing +8.9 %' (points paired by cell)."""
    base = {p.cell: p for p in cc}
    out = []
    for p in rc:
        a = base[p.cell]
        for what, x, y in (("current", a.current, p.current), ("swing", a.swing, p.swing)):
            rel = (y - x) / x
            if abs(rel) > TAIL_REL:
                out.append(f"{p.cell} {what} {rel * 100:+.1f} %")
    return out


def termination_misses(rows: list[TermRow]) -> list[str]:
    """Each termination unit whose wire from line pin to resistor exceeds TERM_REL of it."""
    return [f"{r.cell} {r.pin}-{r.rppd} {r.wire:.1f} ohm ({r.wire / r.drawn * 100:.1f} %)"
            for r in rows if r.wire > TERM_REL * r.drawn]


def ideal_rails(subs: dict[str, str], cell: str, factor: float = 1e-3) -> dict[str, str]:
    """A copy of the bench's netlists with the resistors of the DUT's VCC and VSS networks
    divided by 1000: in a placed row the rails are fed along their length (taps, straps),
    where the extraction feeds them at the one pin label."""
    out = {}
    for name, text in subs.items():
        lines, cur = [], None
        for ln in text.splitlines():
            low = ln.lower()
            if low.startswith(".subckt"):
                cur = ln.split()[1]
            elif low.startswith(".ends"):
                cur = None
            tok = ln.split()
            if (cur == cell and tok and tok[0][:1].upper() == "R"
                    and {tok[1].split(".")[0], tok[2].split(".")[0]} & {"VCC", "VSS"}):
                tok[3] = f"{float(tok[3]) * factor:.6g}"
                ln = " ".join(tok)
            lines.append(ln)
        out[name] = "\n".join(lines) + "\n"
    return out


@dataclass
class EyeRow:
    cond: str
    mode: str
    opening: float
    horizontal: float
    vdc: float
    decodes: bool
    seconds: float


def eye_row(cond: str, mode: str, subs: dict[str, str]) -> EyeRow:
    from . import eye
    e = eye.simulate("post", cond, eye.FIXED_RATE, subs)
    return EyeRow(cond, mode, e.opening, e.horizontal, e.vdc, e.decodes, e.seconds)


def eye_subckts(mode: str) -> dict[str, str]:
    from ..extraction.pex import extraction_mode
    from . import eye
    with extraction_mode(mode):
        return eye.subckts("post")


@dataclass
class TermRow:
    cell: str
    pin: str
    rppd: str             # device name
    drawn: float          # ohm, the rppd's value from the kit's model at typ (docs/rppd.md)
    wire: float           # ohm, pin to the rppd's terminal (effective, RC extraction)


def termination_rows(mode: str = "RC") -> list[TermRow]:
    from ..extraction import rc
    from ..extraction.pex import extract, net_names, parse_pex
    from .rppd import RES_CORNERS, load_model
    model = load_model()

    def model_ohms(d) -> float:
        return model.resistance(RES_CORNERS["typ"], d.p("w"), d.p("l"), d.p("ps", 0.0),
                                d.p("b", 0.0), d.p("m", 1.0))
    out = []
    for cell in termination_cells():
        ext = parse_pex(extract(cell, mode=mode).spice)
        w = rc.wires(cell, ext, net_names(cell, ext))
        for pin in ("Z_P", "Z_N"):
            nw = w[pin]
            for d in ext.devices:
                if d.kind != "res":
                    continue
                for node in d.nodes[:2]:
                    if node in nw.from_pin:
                        out.append(TermRow(cell, pin, port_label(node, ext).split(".")[0],
                                           model_ohms(d), nw.from_pin[node]))
    return out


# --------------------------------------------------------------------------
# report

@dataclass
class Report:
    cells: list[CellRow]
    points: list[Point]
    eyes: list[EyeRow]
    terms: list[TermRow]
    seconds: float


def collect(jobs: int = MAX_JOBS, log=print) -> Report:
    t0 = time.monotonic()
    os.environ["PDK"] = "ihp-sg13g2"
    cells = resistance_rows()
    log(f"[wires] resistance of {len(cells)} cells ({time.monotonic() - t0:.0f} s)")
    terms = termination_rows()
    subs = {(c, m): subckts(c, m) for c in bench_cells() for m in MODES}
    esubs = {m: eye_subckts(m) for m in MODES}
    jobs = max(1, min(MAX_JOBS, jobs))
    with ThreadPoolExecutor(jobs) as ex:
        fp = [ex.submit(point, c, k, m, subs[c, m]) for c in bench_cells() for k in CONDS
              for m in MODES]
        fp += [ex.submit(point, c, "typ", RAILS, ideal_rails(subs[c, "RC"], c))
               for c in bench_cells()]
        fe = [ex.submit(eye_row, k, m, esubs[m]) for k in CONDS for m in MODES]
        points = [f.result() for f in fp]
        eyes = [f.result() for f in fe]
    for p in points:
        log(f"[wires] {p.cell} {p.cond} {p.mode}: {p.rise * 1e3:.1f}/{p.fall * 1e3:.1f} ps, "
            f"swing {p.swing * 1e3:.0f} mV, {p.seconds:.0f} s")
    for e in eyes:
        log(f"[wires] eye {e.cond} {e.mode}: {e.opening * 100:.1f} %, {e.seconds:.0f} s")
    return Report(cells, points, eyes, terms, time.monotonic() - t0)


def _ps(x: float) -> str:
    return f"{x * 1e3:.1f}"


def _rel(a: float, b: float) -> str:
    return f"{(b / a - 1) * 100:+.0f} %" if a else "-"


def render(rep: Report) -> str:
    from .benches import READOUT
    doc = __doc__.split("\n\n", 1)[1].strip()
    out = ["# Wire resistance: RC extraction against CC only", "",
           "Generated by `python -m udsel.characterisation.wires` (checked by tests/test_rc.py). "
           "The datasheets and Liberty files come from CC extraction (capacitance only); this "
           "page states what the wire resistance changes. The cost of RC benches: "
           "docs/rc_cost.md.", "",
           "The resistances are kpex's (its ihp-sg13g2 tech info: a sheet resistance per "
           "conductor, a resistance per contact and via cut). The kit's HV MOS models have no "
           "source/drain series resistance (rsh = rshd = 0 in sg13g2_moshv_mod.lib), so the "
           "diffusion contacts kpex extracts are not counted twice; the kit's rppd model has an "
           "end term per contacted end (rc, rcw of its r3_cmc card), so the poly contacts of "
           "an rppd head kpex extracts may be counted there as well. With every resistor "
           f"divided by 1000 the RC benches of {READOUT} and of the x4 driver (its bias cell "
           "and terminations RC too) gave the CC delays, swing and tail current within 0.03 % "
           "and 0.3 % (checked once, 2026-12-17): the differences below are the wires'.", "",
           "## Benches, CC against RC", "",
           "| cell | condition | arc | slew ns / load pF | delay rise CC / RC ps | "
           "delay fall CC / RC ps | transition rise CC / RC ps | swing CC / RC mV | "
           "VSS pin CC / RC mA |",
           "|---|---|---|---|---|---|---|---|---|"]
    by = {(p.cell, p.cond, p.mode): p for p in rep.points}
    for cell in dict.fromkeys(p.cell for p in rep.points):
        for cond in CONDS:
            a, b = by[cell, cond, "CC"], by[cell, cond, "RC"]
            out.append(f"| {cell} | {cond} | {a.arc} | {a.slew:g} / {a.load:g} | "
                       f"{_ps(a.rise)} / {_ps(b.rise)} ({_rel(a.rise, b.rise)}) | "
                       f"{_ps(a.fall)} / {_ps(b.fall)} ({_rel(a.fall, b.fall)}) | "
                       f"{_ps(a.tr_rise)} / {_ps(b.tr_rise)} | "
                       f"{a.swing * 1e3:.0f} / {b.swing * 1e3:.0f} | "
                       f"{a.tail * 1e3:.2f} / {b.tail * 1e3:.2f} |")
    out += ["", "The same benches at typ with the DUT's VCC and VSS networks' resistors divided by "
            "1000 (the extraction feeds each rail at its one pin label; in a placed row the "
            "rails are fed along their length): what remains is the wiring inside the cell.",
            "", "| cell | delay rise / fall ps | swing mV | VSS pin mA |", "|---|---|---|---|"]
    for cell in dict.fromkeys(p.cell for p in rep.points):
        r = by.get((cell, "typ", RAILS))
        if r:
            out.append(f"| {cell} | {_ps(r.rise)} / {_ps(r.fall)} | {r.swing * 1e3:.0f} | "
                       f"{r.tail * 1e3:.2f} |")
    from .eye import CELL, FIXED_RATE
    ey = {(e.cond, e.mode): e for e in rep.eyes}
    out += ["", f"PRBS7 eye of {CELL} at {FIXED_RATE:g} Gb/s (docs/eye.md's bench, post-layout):",
            "", "| condition | vertical eye CC / RC | horizontal CC / RC (UI) | Vdc CC / RC mV | "
            "decodes CC / RC |", "|---|---|---|---|---|"]
    for cond in CONDS:
        a, b = ey[cond, "CC"], ey[cond, "RC"]
        out.append(f"| {cond} | {a.opening * 100:.1f} % / {b.opening * 100:.1f} % | "
                   f"{a.horizontal:.2f} / {b.horizontal:.2f} | {a.vdc * 1e3:.0f} / "
                   f"{b.vdc * 1e3:.0f} | {'yes' if a.decodes else 'NO'} / "
                   f"{'yes' if b.decodes else 'NO'} |")
    out += ["", "## Terminations: line pin to resistor", "",
            "| cell | pin | rppd | rppd (kit model, typ) ohm | wire ohm | wire / rppd |",
            "|---|---|---|---:|---:|---:|"]
    for t in rep.terms:
        out.append(f"| {t.cell} | {t.pin} | {t.rppd} | {t.drawn:.1f} | {t.wire:.2f} | "
                   f"{t.wire / t.drawn * 100:.1f} % |")
    from .balance import TARGET_REL
    out += ["", "## Largest series wire resistance on the fast nets (RC extraction)", "",
            "Fast nets: the differential pairs X_P / X_N (pins and internal nets). Per side "
            "the largest effective resistance between two of its ports (pin, device "
            "terminals), and the two ports; per cell the side with the largest one. P/N: the "
            "largest relative difference between the two sides' resistances from the pin to "
            "each device terminal, paired by rank (a net without a pin: its largest), against "
            f"the balance target of docs/balance.md ({TARGET_REL * 100:g} %).", "",
            "| cell | resistors | worst net | ohm | pair | _P ohm | _N ohm | P - N ohm | "
            "P/N | target | _P between |", "|---|---:|---|---:|---|---:|---:|---:|---:|---|---|"]
    for c in rep.cells:
        head = (f"| {c.cell} | {c.resistors} | {c.worst_net} | "
                f"{'-' if c.worst != c.worst else f'{c.worst:.1f}'} |")
        if not c.pairs:
            out.append(head + " - | | | | | | |")
        for i, p in enumerate(c.pairs):
            lead = head if i == 0 else "| | | | |"
            out.append(f"{lead} {p.base}_P/_N | {p.r_p:.2f} | {p.r_n:.2f} | "
                       f"{p.r_p - p.r_n:+.2f} | {p.mismatch * 100:.1f} % | "
                       f"{'met' if p.ok else 'NOT MET'} | {p.ends_p[0]} - {p.ends_p[1]} |")
    pairs = [p for c in rep.cells for p in c.pairs]
    out += ["", f"{sum(p.ok for p in pairs)} of {len(pairs)} pairs meet the P/N target."]
    lvs_bad = [c.cell for c in rep.cells if not c.devices_equal]
    split = [f"{c.cell} {n}" for c in rep.cells for n in c.split]
    out += ["", "Devices of every RC extraction equal the hand-written netlist's (fingers merged): "
            f"{'yes' if not lvs_bad else 'NO: ' + ', '.join(lvs_bad)}. Nets whose resistor "
            f"network leaves a port unjoined: {', '.join(split) if split else 'none'}.",
            "", "## Method", "", doc, ""]
    return "\n".join(out)


# --------------------------------------------------------------------------
# cost: the same bench on every logic cell in CC, RC and RC reduced by TICER

COST_DOC = ROOT / "docs" / "rc_cost.md"
COST_MODES = ("CC", "RC", "RC-TICER")


def cost_points(cells: list[str] | None = None, jobs: int = MAX_JOBS, log=print) -> list[Point]:
    """The middle Liberty point of each logic cell's first arc at typ, in every mode of
    COST_MODES, on ``jobs`` threads (the modes of a cell run side by side)."""
    from .timing import TIMING
    cells = cells or list(TIMING)
    subs = {(c, m): subckts(c, m) for c in cells for m in COST_MODES}
    with ThreadPoolExecutor(max(1, min(MAX_JOBS, jobs))) as ex:
        fs = [ex.submit(point, c, "typ", m, subs[c, m]) for c in cells for m in COST_MODES]
        out = []
        for f in fs:
            p = f.result()
            log(f"[cost] {p.cell} {p.mode}: {p.rise * 1e3:.2f}/{p.fall * 1e3:.2f} ps, "
                f"{p.seconds:.1f} s")
            out.append(p)
    return out


def render_cost(points: list[Point], jobs: int) -> str:
    from ..extraction.pex import TICER_TAU
    by = {(p.cell, p.mode): p for p in points}
    cells = list(dict.fromkeys(p.cell for p in points))
    out = ["# Cost of RC-extracted benches", "",
           "Measured by `python -m udsel.characterisation.wires --cost` on this machine "
           f"(x86_64, shared with other jobs; {jobs} benches at a time, the three views of a "
           "cell side by side): one Liberty bench (the cell's whole toggle sequence at the "
           "middle input transition and load of its table, typ 27 C) on the cell extracted "
           "CC (capacitance only), RC (kpex's full resistor network) and RC-TICER (the same "
           "network reduced by kpex's TICER pass, nodes with a time constant up to "
           f"{TICER_TAU}s "
           "eliminated). Every cell of a deck (the bias cell, the drivers' terminations) is "
           "in the same view. Delays: the first arc, rising / falling output.", "",
           "| cell | arc | delay CC ps | delay RC ps | RC-TICER ps | TICER vs RC | "
           "bench CC s | RC s | RC-TICER s | RC / CC | RC-TICER / CC |",
           "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|"]
    tot = {m: 0.0 for m in COST_MODES}
    worst = 0.0
    for c in cells:
        a, b, t = by[c, "CC"], by[c, "RC"], by[c, "RC-TICER"]
        err = max(abs(t.rise / b.rise - 1), abs(t.fall / b.fall - 1))
        worst = max(worst, err)
        for m in COST_MODES:
            tot[m] += by[c, m].seconds
        out.append(f"| {c} | {a.arc} | {_ps(a.rise)} / {_ps(a.fall)} | {_ps(b.rise)} / "
                   f"{_ps(b.fall)} | {_ps(t.rise)} / {_ps(t.fall)} | {err * 100:.2f} % | "
                   f"{a.seconds:.1f} | {b.seconds:.1f} | {t.seconds:.1f} | "
                   f"{b.seconds / a.seconds:.1f} | {t.seconds / a.seconds:.1f} |")
    out += ["", f"Total bench time: CC {tot['CC']:.0f} s, RC {tot['RC']:.0f} s "
            f"(x{tot['RC'] / tot['CC']:.2f}), RC-TICER {tot['RC-TICER']:.0f} s "
            f"(x{tot['RC-TICER'] / tot['CC']:.2f}). Largest delay difference RC-TICER vs RC: "
            f"{worst * 100:.2f} %.", ""]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--out", default=str(DOC))
    ap.add_argument("--cost", action="store_true",
                    help=f"instead: the bench cost CC / RC / RC-TICER of every logic cell "
                         f"({COST_DOC.relative_to(ROOT)})")
    args = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    if args.cost:
        t0 = time.monotonic()
        pts = cost_points(jobs=args.jobs)
        atomic_write(COST_DOC, render_cost(pts, args.jobs))
        print(f"wrote {COST_DOC} in {time.monotonic() - t0:.0f} s")
        return 0
    rep = collect(args.jobs)
    atomic_write(Path(args.out), render(rep))
    cc = sum(p.seconds for p in rep.points if p.mode == "CC")
    rc_ = sum(p.seconds for p in rep.points if p.mode == "RC")
    print(f"bench time CC {cc:.0f} s, RC {rc_:.0f} s (x{rc_ / cc:.2f}); "
          f"eye CC {sum(e.seconds for e in rep.eyes if e.mode == 'CC'):.0f} s, "
          f"RC {sum(e.seconds for e in rep.eyes if e.mode == 'RC'):.0f} s")
    print(f"wrote {args.out} in {rep.seconds:.0f} s")
    bad = [e for e in rep.eyes if not e.decodes] + [c for c in rep.cells if not c.devices_equal]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
