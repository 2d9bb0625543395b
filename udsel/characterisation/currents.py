"""DC current of every device terminal of a cell at its worst active condition (specification
§7.1): the input of the electromigration check (udsel.verification.em).

    python -m udsel.characterisation.currents [--cells a,b] [--jobs N]   # writes lib/currents/

The cell sits in its own bench (udsel.characterisation.benches: VB from udsel_bias, drivers
into their terminated line, terminations with the bench's line current), active, with a 0 V
source in series with every current-carrying terminal of the hand-written netlist (npn13G2
C B E, MOS D S, rppd both ends). First the active operating point at each corner, supply
(2.25, 2.50, 2.75 V) and temperature (-40, 27, 125 C); the condition with the largest sum of
terminal currents is the worst. There, every state of the data inputs: each combination as a
DC operating point, or for a cell that stores a state (latch, flip-flop, divider) a transient
through the combinations in Gray order, forwards and back, sampled at the end of each step,
so that each stored value is held under every input.

lib/currents/CELL.csv: one row per state, one column per terminal (DEVICE.TERMINAL, current
into the terminal in A); its first lines state the condition and the run.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..cells import record
from ..cells.netlist import Subckt, load_cell, to_ngspice
from ..fileio import atomic_write, commit
from .benches import OPTION_SETS, READOUT, SELFT, SPECS, build_bench
from .spice import CORNERS, SpiceError, read_wrdata, run_deck
from .supply_range import SUPPLIES, TEMPS

ROOT = Path(__file__).resolve().parents[2]
OUT_DIR = ROOT / "lib" / "currents"
STEP_NS = 2.0          # a state's length in the transient; sampled 0.1 ns before its end

# the terminals that carry DC current, by device kind (positional nodes of the CDL)
TERMINALS = {"npn": (("C", 0), ("B", 1), ("E", 2)), "mos": (("D", 0), ("S", 2)),
             "res": (("1", 0), ("2", 1))}


class CurrentsError(ValueError):
    """A current table that is missing, garbled or does not belong to the cell's netlist."""


def terminals(sub: Subckt) -> list[tuple[str, str, str]]:
    """(DEVICE.TERMINAL, device, net) of every current-carrying terminal, netlist order."""
    out = []
    for d in sub.devices:
        for t, k in TERMINALS.get(d.kind, ()):
            out.append((f"{d.name}.{t}", d.name, d.nodes[k]))
    return out


def _probe_name(col: str) -> str:
    return "vp_" + col.replace(".", "_").lower()


def probed_ngspice(sub: Subckt) -> str:
    """The cell's ngspice subcircuit with a 0 V source between each current-carrying terminal
    and its net (current into the terminal = the source's current); self-heating as in the
    benches (benches.SELFT)."""
    devs = []
    extra = []
    for d in sub.devices:
        nodes = list(d.nodes)
        for t, k in TERMINALS.get(d.kind, ()):
            inner = f"{d.name.lower()}__{t.lower()}"
            extra.append(f"{_probe_name(f'{d.name}.{t}')} {nodes[k]} {inner} 0")
            nodes[k] = inner
        devs.append(replace(d, nodes=nodes))
    text = to_ngspice(replace(sub, devices=devs), SELFT)
    head, end = text.rsplit(".ends", 1)
    return head + "\n".join(extra) + "\n.ends" + end


# --------------------------------------------------------------------------
# the states of the data inputs

def _bits(cell: str) -> tuple[str, list[str]]:
    """('bits', input names) or ('vp', pattern labels) of the cell's bench."""
    spec = SPECS[cell]
    if spec.kind in ("term50", "term100"):
        return "vp", ["0", "1"]
    inputs = SPECS[READOUT].inputs if spec.kind == "bias" else spec.inputs
    return "bits", list(inputs)


def gray(n: int) -> list[int]:
    return [k ^ (k >> 1) for k in range(1 << n)]


def states(cell: str) -> list[dict[str, int]]:
    """The data states visited: every combination (DC), or the Gray walk forwards and back
    (a cell that stores a state)."""
    how, names = _bits(cell)
    if how == "vp":
        return [{"vp": int(v)} for v in names]
    if not names:
        return [{}]
    codes = list(range(1 << len(names)))
    if record.load(cell).stateful:
        g = gray(len(names))
        codes = g + g[::-1] + g
    return [{n: (c >> i) & 1 for i, n in enumerate(names)} for c in codes]


def state_label(st: dict[str, int]) -> str:
    return " ".join(f"{k}={v}" for k, v in st.items()) or "-"


# --------------------------------------------------------------------------
# decks

def _deck(cell: str, corner: str, temp: float, vcc: float, control: str,
          pwl: dict[str, str] | None = None, options: str = OPTION_SETS[0]
          ) -> tuple[str, dict[str, str]]:
    """The cell's bench at one condition, active (power state 0), the DUT probed, with
    `control` as its whole .control block; `pwl` replaces a bit source's waveform."""
    sub = load_cell(cell)
    b = build_bench(sub, corner, temp, vcc=vcc, options=options)
    files = dict(b.files)
    files[f"{cell}.sp"] = probed_ngspice(sub)
    pre = b.deck.split(".control", 1)[0]
    pre = re.sub(r"^VS vs 0 .*$", "VS vs 0 DC 0", pre, flags=re.M)
    pre = re.sub(r"^VP vp 0 .*$", "VP vp 0 DC 0", pre, flags=re.M)
    for base, wave in (pwl or {}).items():
        pre, n = re.subn(rf"^Vbit_{base} (\S+) 0 .*$", rf"Vbit_{base} \1 0 PWL({wave})", pre,
                         flags=re.M)
        if n != 1:
            raise SpiceError(f"{cell}: no bit source for {base} in the bench")
    return pre + ".control\n" + control + "\n.endc\n.end\n", files


def _vectors(sub: Subckt) -> list[str]:
    return [f"i(v.xdut.{_probe_name(col)})" for col, _, _ in terminals(sub)]


def _alters(st: dict[str, int]) -> list[str]:
    if "vp" in st:
        return [f"alter vp dc = {st['vp']}"]
    return [f"alter vbit_{k.lower()} dc = {v}" for k, v in st.items()]


def _head() -> str:
    return "set noaskquit\nset wr_singlescale\nset wr_vecnames\noption numdgt=7"


def _read_rows(tab: dict[str, list[float]], sub: Subckt, idx: int = 0) -> dict[str, float]:
    cols = [c for c, _, _ in terminals(sub)]
    vecs = _vectors(sub)
    out = {}
    for c, v in zip(cols, vecs):
        key = next((k for k in tab if k.lower() == v.lower()), None)
        if key is None:
            raise SpiceError(f"{sub.name}: {v} not written by ngspice")
        out[c] = tab[key][idx]
    return out


def _retry(run):
    """The bench's solver option sets in turn (benches.OPTION_SETS), as its own runs do."""
    last = None
    for opts in OPTION_SETS:
        try:
            return run(opts)
        except SpiceError as e:
            last = e
    raise last


def operating_points(cell: str, corner: str, temp: float, vcc: float,
                     sts: list[dict[str, int]]) -> list[dict[str, float]]:
    """Terminal currents at DC for each state (one ngspice run)."""
    return _retry(lambda o: _operating_points(cell, corner, temp, vcc, sts, o))


def _operating_points(cell, corner, temp, vcc, sts, options):
    sub = load_cell(cell)
    lines = [_head()]
    names = []
    for k, st in enumerate(sts):
        lines += _alters(st)
        lines.append("op")
        lines.append(f"wrdata op{k}.txt {' '.join(_vectors(sub))}")
        names.append(f"op{k}.txt")
    lines.append("echo RESULT done 1")
    deck, files = _deck(cell, corner, temp, vcc, "\n".join(lines), options=options)
    tables: dict = {}
    run_deck(deck, files, collect=tuple(names), tables=tables, timeout=600)
    missing = [n for n in names if n not in tables]
    if missing:
        raise SpiceError(f"{cell} {corner} {temp} C {vcc} V: no operating point for {missing}")
    return [_read_rows(tables[n], sub) for n in names]


def transient_states(cell: str, corner: str, temp: float, vcc: float,
                     sts: list[dict[str, int]]) -> list[dict[str, float]]:
    """Terminal currents at the end of each state of a transient walk (one ngspice run)."""
    return _retry(lambda o: _transient_states(cell, corner, temp, vcc, sts, o))


def _transient_states(cell, corner, temp, vcc, sts, options):
    sub = load_cell(cell)
    edge = 0.05
    pwl = {}
    for base in sts[0]:
        pts = [f"0n {sts[0][base]}"]
        for k in range(1, len(sts)):
            t = k * STEP_NS
            pts += [f"{t:g}n {sts[k - 1][base]}", f"{t + edge:g}n {sts[k][base]}"]
        pwl[base] = " ".join(pts)
    tstop = len(sts) * STEP_NS
    lines = [_head(), f"tran 5p {tstop:g}n 0 5p", f"wrdata tr.txt {' '.join(_vectors(sub))}",
             "echo RESULT done 1"]
    deck, files = _deck(cell, corner, temp, vcc, "\n".join(lines), pwl, options)
    tables: dict = {}
    run_deck(deck, files, collect=("tr.txt",), tables=tables, timeout=900)
    if "tr.txt" not in tables:
        raise SpiceError(f"{cell} {corner} {temp} C {vcc} V: the transient wrote nothing")
    tab = tables["tr.txt"]
    time_key = next(iter(tab))
    times = tab[time_key]
    if times[-1] < 0.999 * tstop * 1e-9:
        raise SpiceError(f"{cell}: transient stopped at {times[-1]:g} s")
    out = []
    for k in range(len(sts)):
        t = ((k + 1) * STEP_NS - 0.1) * 1e-9
        i = min(range(len(times)), key=lambda j: abs(times[j] - t))
        out.append(_read_rows(tab, sub, i))
    return out


# --------------------------------------------------------------------------
# the table

@dataclass
class Table:
    cell: str
    condition: tuple[str, float, float]        # corner, supply V, temperature C
    states: list[str]
    columns: list[str]
    rows: list[list[float]]                    # A, into the terminal; rows[state][column]
    run: str = ""
    totals: dict[tuple[str, float, float], float] = field(default_factory=dict)

    def largest(self) -> dict[str, float]:
        """Per terminal, the largest |current| over the states."""
        return {c: max(abs(r[j]) for r in self.rows) for j, c in enumerate(self.columns)}


def conditions() -> list[tuple[str, float, float]]:
    return [(c, v, t) for c in CORNERS for v in SUPPLIES for t in TEMPS]


def worst_condition(totals: dict[tuple, float]) -> tuple:
    """The condition with the largest sum of terminal currents."""
    return max(totals, key=totals.get)


def measure(cell: str, jobs: int = 1, log=print) -> Table:
    sub = load_cell(cell)
    if not terminals(sub):
        raise CurrentsError(f"{cell}: no device carries current")
    sts = states(cell)
    first = [sts[0]]

    def total(cond):
        c, v, t = cond
        pts = operating_points(cell, c, t, v, first)
        return cond, sum(abs(x) for x in pts[0].values())

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        totals = dict(ex.map(total, conditions()))
    worst = worst_condition(totals)
    c, v, t = worst
    stateful = record.load(cell).stateful
    pts = (transient_states if stateful else operating_points)(cell, c, t, v, sts)
    cols = [col for col, _, _ in terminals(sub)]
    log(f"  {cell}: worst {c} {v:g} V {t:g} C (sum {totals[worst] * 1e3:.2f} mA), "
        f"{len(sts)} states ({'transient' if stateful else 'DC'})")
    return Table(cell, worst, [state_label(s) for s in sts], cols,
                 [[p[col] for col in cols] for p in pts], totals=totals)


def to_csv(t: Table) -> str:
    c, v, temp = t.condition
    buf = io.StringIO()
    buf.write(f"# {t.cell}: DC current into every current-carrying terminal (A), "
              "udsel.characterisation.currents\n")
    buf.write(f"# condition: {c} {v:g} V {temp:g} C\n")
    if t.run:
        buf.write(f"# run: {t.run}\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["state"] + t.columns)
    for s, r in zip(t.states, t.rows):
        w.writerow([s] + [f"{x:.6e}" for x in r])
    return buf.getvalue()


def path_of(cell: str, root: Path | None = None) -> Path:
    return (root or OUT_DIR) / f"{cell}.csv"


def read(cell: str, path: Path | None = None) -> Table:
    """The table of a cell, checked against its netlist: every current-carrying terminal a
    column, every value a finite number, a stated condition. Anything else is an error."""
    p = path or path_of(cell)
    if not p.is_file():
        raise CurrentsError(f"{cell}: no current table {p} (python -m "
                            "udsel.characterisation.currents writes it)")
    text = p.read_text()
    cond = re.search(r"^# condition: (\w+) ([\d.]+) V (-?[\d.]+) C$", text, re.M)
    if not cond or cond.group(1) not in CORNERS:
        raise CurrentsError(f"{p}: no '# condition: CORNER V C' line")
    body = [ln for ln in text.splitlines() if ln and not ln.startswith("#")]
    rows = list(csv.reader(body))
    if not rows or rows[0][0] != "state":
        raise CurrentsError(f"{p}: no header row")
    want = [c for c, _, _ in terminals(load_cell(cell))]
    if rows[0][1:] != want:
        raise CurrentsError(f"{p}: columns {rows[0][1:]} are not the netlist's terminals {want}")
    if len(rows) < 2:
        raise CurrentsError(f"{p}: no state")
    states_, vals = [], []
    for n, r in enumerate(rows[1:], 2):
        if len(r) != len(want) + 1:
            raise CurrentsError(f"{p}: line {n} has {len(r) - 1} values, not {len(want)}")
        try:
            xs = [float(x) for x in r[1:]]
        except ValueError:
            raise CurrentsError(f"{p}: line {n} holds a value that is not a number") from None
        if not all(math.isfinite(x) for x in xs):
            raise CurrentsError(f"{p}: line {n} holds a value that is not finite")
        states_.append(r[0])
        vals.append(xs)
    run = re.search(r"^# run: (.*)$", text, re.M)
    return Table(cell, (cond.group(1), float(cond.group(2)), float(cond.group(3))), states_,
                 want, vals, run.group(1) if run else "")


def cells() -> list[str]:
    """The cells with a device that carries current (and a bench)."""
    return [c for c in SPECS if terminals(load_cell(c))]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default="")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    todo = a.cells.split(",") if a.cells else cells()
    t0 = time.time()
    run = (f"python -m udsel.characterisation.currents at {commit()}, "
           f"{time.strftime('%Y-%m-%d')}")
    for cell in todo:
        t = measure(cell, a.jobs)
        t.run = run
        atomic_write(path_of(cell), to_csv(t))
    print(f"currents: {len(todo)} cells in {time.time() - t0:.0f} s -> {OUT_DIR}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
