"""Standby (power-down) current and power of every Udsel cell beside two of the kit's cells.

``python -m udsel.characterisation.leakage [--jobs 2]`` writes docs/leakage.md: a table that
a library user reads, not a pass mark.

Udsel cells
    ``benches.run_cell(cell, corner, temp).standby``: the largest VCC-pin current over the
    cell's power-down states (the pre-layout bench of every cell with a PD pin); power =
    current x ``spice.VCC``.  Cells of kind ``physical`` have no PD and no bench: each is put
    through a DC operating point, VCC at ``spice.VCC`` and VSS at 0, if ``netlist.to_ngspice``
    can write it; cells that hold only substrate/well ties (ntap1/ptap1) cannot be, and the
    report says so with to_ngspice's reason.

Kit cells (``KIT_CELLS``)
    The ``.subckt`` is read at run time from the kit's standard-cell SPICE netlist
    (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice``), the MOS models from the kit's
    ``cornerMOSlv.lib`` section of the same name as the project corner's ``Corner.mos``.  The
    supply of each corner is the ``nom_voltage`` of the kit's Liberty file of that corner
    (``libs.ref/sg13g2_stdcell/lib``: of the files whose name carries the corner word, the one
    of lowest nominal voltage, the core-voltage family).  Every input is driven to a rail; the
    states are every input combination, except where an output has a ``three_state`` condition
    in the Liberty: then only the combinations where that output is disabled (the kit cell's
    power-down), each with the output open, held at VSS and held at VDD (a bus kept by another
    driver, as the Udsel drivers' "Hi-Z, line driven" state).  The current is -i(VDD) of a DC
    operating point (gmin 1e-14 S, like the Udsel benches); the table gives the worst state.

Cross-check
    The same bench at each Liberty file's own process/voltage/temperature, state by state
    (output open), against that file's ``leakage_power`` value of the state's ``when``.

Nothing of the kit is typed in here: the netlists, the Liberty values and voltages, and the
model sections are read from the kit when the module runs.
"""
from __future__ import annotations

import argparse
import itertools
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..fileio import atomic_write
from ..cells import record
from ..cells.netlist import load_cell, to_ngspice
from ..technology.kit import KitError
from ..technology.kit_models import liberty_attr, liberty_files
from .spice import CORNERS, PDK, PDK_ROOT, TEMPS, VCC, SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "docs" / "leakage.md"
KIT = Path(PDK_ROOT) / PDK
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE_DIR = STDCELL / "spice"
KIT_LIB_DIR = STDCELL / "lib"
KIT_MODELS = KIT / "libs.tech" / "ngspice" / "models"
LV_CORNER_FILE = "cornerMOSlv.lib"
KIT_CELLS = ("sg13g2_mux2_1", "sg13g2_ebufn_2")
KIT_SUPPLY, KIT_GROUND = "VDD", "VSS"      # the kit cells' supply pins (checked in the .subckt)
GMIN = "1e-14"
MAX_JOBS = 2                               # ngspice processes at once (machine shared)


class LeakageError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# the kit's SPICE netlist

@dataclass(frozen=True)
class KitSubckt:
    name: str
    pins: tuple[str, ...]
    text: str            # the .subckt ... .ends lines as in the kit file
    path: Path


def kit_subckt(cell: str, spice_dir: str | Path = KIT_SPICE_DIR) -> KitSubckt:
    """The ``.subckt`` of a kit cell, read from the kit's SPICE file(s) that define it."""
    spice_dir = Path(spice_dir)
    files = sorted(p for p in spice_dir.glob("*") if p.is_file()
                   and p.suffix.lower() in (".spice", ".sp", ".cdl", ".spi"))
    if not files:
        raise LeakageError(f"no SPICE netlist in {spice_dir}")
    head = re.compile(rf"^\.subckt\s+{re.escape(cell)}(\s[^\n]*)?$", re.I | re.M)
    for p in files:
        text = p.read_text(errors="replace")
        m = head.search(text)
        if not m:
            continue
        end = re.compile(r"^\.ends\b[^\n]*$", re.I | re.M).search(text, m.end())
        if not end:
            raise LeakageError(f"{p}: .subckt {cell} has no .ends")
        body = text[m.start():end.end()]
        # continuation lines of the header
        lines = body.splitlines()
        hdr = lines[0].split()[2:]
        for ln in lines[1:]:
            if ln.startswith("+"):
                hdr += ln[1:].split()
            else:
                break
        pins = tuple(t for t in hdr if "=" not in t)
        return KitSubckt(cell, pins, body + "\n", p)
    raise LeakageError(f".subckt {cell} not found in {', '.join(str(f) for f in files)}")


def lv_sections(models: str | Path = KIT_MODELS) -> set[str]:
    text = (Path(models) / LV_CORNER_FILE).read_text(errors="replace")
    return {m.lower() for m in re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.I | re.M)}


def lv_section(corner: str, models: str | Path = KIT_MODELS) -> str:
    sec = CORNERS[corner].mos
    if sec.lower() not in lv_sections(models):
        raise LeakageError(f"{LV_CORNER_FILE} has no section {sec} (corner {corner})")
    return sec


# --------------------------------------------------------------------------
# the kit's Liberty

_UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class LibCell:
    name: str
    pins: dict[str, dict[str, str]]                 # pin -> direction/function/three_state
    cell_leakage: float | None                      # W
    states: list[tuple[str, float]]                 # (when, W)

    @property
    def inputs(self) -> list[str]:
        return [p for p, a in self.pins.items() if a.get("direction") == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, a in self.pins.items() if a.get("direction") == "output"]

    def state_value(self, assign: dict[str, int]) -> float:
        hits = [v for w, v in self.states if when_true(w, assign)]
        if len(hits) != 1:
            raise LeakageError(f"{self.name}: {len(hits)} leakage_power groups match {assign}")
        return hits[0]


@dataclass
class Liberty:
    path: Path
    corner: str                 # project corner word in the file name (typ/slow/fast)
    voltage: float              # nom_voltage, V
    temperature: float          # nom_temperature, C
    unit: float                 # leakage_power_unit in W
    cells: dict[str, LibCell] = field(default_factory=dict)


def _attr(text: str, key: str) -> str:
    """A Liberty attribute; a missing one is this module's error (its readers test for some)."""
    try:
        return liberty_attr(text, key)
    except KitError as e:
        raise LeakageError(str(e)) from None


def _groups(body: str) -> list[tuple[str, str, str]]:
    """Top-level groups ``name (args) { body }`` of a Liberty group body."""
    out, i, n = [], 0, len(body)
    pat = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")
    while i < n:
        m = pat.search(body, i)
        if not m:
            break
        depth, j = 1, m.end()
        while depth and j < n:
            c = body[j]
            depth += (c == "{") - (c == "}")
            j += 1
        out.append((m.group(1), m.group(2).strip().strip('"'), body[m.end():j - 1]))
        i = j
    return out


def _top_attrs(body: str) -> str:
    """The body with every nested group removed (its own attributes only)."""
    out, depth = [], 0
    for c in body:
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
        elif depth == 0:
            out.append(c)
    return "".join(out)


def parse_liberty(path: str | Path, cells: tuple[str, ...] = KIT_CELLS) -> Liberty:
    path = Path(path)
    text = path.read_text(errors="replace")
    words = [c for c in CORNERS if re.search(rf"_{c}_", path.name)]
    if len(words) != 1:
        raise LeakageError(f"{path.name}: no project corner word ({', '.join(CORNERS)})")
    unit_s = _attr(text, "leakage_power_unit")
    m = re.fullmatch(r"(\d*\.?\d*)\s*([munpf]?)W", unit_s)
    if not m:
        raise LeakageError(f"{path.name}: leakage_power_unit {unit_s!r}")
    unit = float(m.group(1) or 1) * _UNITS[m.group(2)]
    lib = Liberty(path, words[0], float(_attr(text, "nom_voltage")),
                  float(_attr(text, "nom_temperature")), unit)
    for cell in cells:
        m = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.M)
        if not m:
            raise LeakageError(f"{path.name}: no cell {cell}")
        depth, j = 1, m.end()
        while depth:
            c = text[j]
            depth += (c == "{") - (c == "}")
            j += 1
        body = text[m.end():j - 1]
        own = _top_attrs(body)
        cl = re.search(r"^\s*cell_leakage_power\s*:\s*([-\d.eE+]+)\s*;", own, re.M)
        pins: dict[str, dict[str, str]] = {}
        states = []
        for gname, args, gbody in _groups(body):
            if gname == "pin":
                a = _top_attrs(gbody)
                pins[args] = {k: v for k in ("direction", "function", "three_state")
                              for v in [_opt(a, k)] if v is not None}
            elif gname == "leakage_power":
                a = _top_attrs(gbody)
                val = float(_attr(a, "value")) * unit
                states.append((_opt(a, "when") or "", val))
        lib.cells[cell] = LibCell(cell, pins, float(cl.group(1)) * unit if cl else None, states)
    return lib


def _opt(text: str, key: str) -> str | None:
    try:
        return _attr(text, key)
    except LeakageError:
        return None


def when_true(expr: str, assign: dict[str, int]) -> bool:
    """Evaluate a Liberty boolean (``!A&B``, ``A*B+C``, ``(A|B)``) for 0/1 inputs; the
    precedence ! > & > | is Python's not > and > or."""
    if not expr.strip():
        return True
    py = []
    for t in re.findall(r"[A-Za-z_]\w*|\S", expr):
        if re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in assign:
                raise LeakageError(f"{expr!r}: {t} not assigned")
            py.append("True" if assign[t] else "False")
        else:
            py.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ",
                       "(": "(", ")": ")"}.get(t) or _bad(expr, t))
    return bool(eval("".join(py), {"__builtins__": {}}, {}))


def _bad(expr: str, tok: str) -> str:
    raise LeakageError(f"cannot read Liberty expression {expr!r} at {tok!r}")


def load_liberties(lib_dir: str | Path = KIT_LIB_DIR,
                   cells: tuple[str, ...] = KIT_CELLS) -> dict[str, Liberty]:
    return {c: parse_liberty(p, cells) for c, p in liberty_files(lib_dir).items()}


# --------------------------------------------------------------------------
# kit-cell bench

@dataclass(frozen=True)
class KitState:
    inputs: tuple[tuple[str, int], ...]
    held: tuple[tuple[str, int], ...] = ()     # outputs held at a rail (0/1); others open

    @property
    def label(self) -> str:
        s = " ".join(f"{p}={v}" for p, v in self.inputs)
        for p, v in self.held:
            s += f" {p} held {'VDD' if v else 'VSS'}"
        return s

    def assign(self) -> dict[str, int]:
        return dict(self.inputs)


def kit_states(lc: LibCell, sub: KitSubckt, held: bool = True) -> list[KitState]:
    """Static states of a kit cell under the Udsel conventions (see the module doc)."""
    ins = [p for p in sub.pins if p in lc.inputs]
    if sorted(ins) != sorted(lc.inputs):
        raise LeakageError(f"{lc.name}: Liberty inputs {lc.inputs} vs .subckt pins {sub.pins}")
    for p in (KIT_SUPPLY, KIT_GROUND):
        if p not in sub.pins:
            raise LeakageError(f"{lc.name}: no pin {p} in the .subckt")
    tri = {o: lc.pins[o]["three_state"] for o in lc.outputs if "three_state" in lc.pins[o]}
    out = []
    for vals in itertools.product((0, 1), repeat=len(ins)):
        a = dict(zip(ins, vals))
        if tri and not all(when_true(e, a) for e in tri.values()):
            continue                      # three-state output enabled: not its power-down
        out.append(KitState(tuple(a.items())))
        if held and tri:
            for combo in itertools.product((0, 1), repeat=len(tri)):
                out.append(KitState(tuple(a.items()), tuple(zip(tri, combo))))
    if not out:
        raise LeakageError(f"{lc.name}: no power-down state")
    return out


def kit_deck(sub: KitSubckt, states: list[KitState], corner: str, temp: float,
             vdd: float) -> str:
    lines = [f"* Udsel leakage bench: {sub.name}, {corner}, {temp:g} C, VDD {vdd:g} V",
             f".lib {LV_CORNER_FILE} {lv_section(corner)}", f".temp {temp:g}",
             f".option gmin={GMIN}", f".include {sub.name}.sp"]
    for k, st in enumerate(states):
        a, h = st.assign(), dict(st.held)
        nodes = []
        for p in sub.pins:
            if p == KIT_SUPPLY:
                nodes.append(f"vdd{k}")
            elif p == KIT_GROUND:
                nodes.append("0")
            elif p in a:
                nodes.append(f"s{k}_{p.lower()}")
                lines.append(f"V{k}_{p} s{k}_{p.lower()} 0 {vdd * a[p]:g}")
            elif p in h:
                nodes.append(f"s{k}_{p.lower()}")
                lines.append(f"V{k}_{p} s{k}_{p.lower()} 0 {vdd * h[p]:g}")
            else:
                nodes.append(f"s{k}_{p.lower()}")          # output left open
        lines.append(f"VDD{k} vdd{k} 0 {vdd:g}")
        lines.append(f"X{k} {' '.join(nodes)} {sub.name}")
    lines += [".control", "op"]
    for k, st in enumerate(states):
        lines += [f"let i{k} = -i(vdd{k})", f"echo RESULT i{k} $&i{k}"]
        # power delivered by the input-pin sources (gate leakage of inputs held at VDD)
        terms = [f"-i(v{k}_{p})*{vdd * v:g}" for p, v in st.inputs if v]
        lines += [f"let pin{k} = {' + '.join(terms) if terms else '0'}",
                  f"echo RESULT pin{k} $&pin{k}"]
    lines += ["echo RESULT done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class KitPoint:
    ivdd: float          # A into the VDD pin
    p_inputs: float      # W delivered by the input-pin sources


def kit_currents(sub: KitSubckt, states: list[KitState], corner: str, temp: float,
                 vdd: float) -> list[KitPoint]:
    """VDD-pin current and input-pin power of every state, one DC operating point."""
    res = run_deck(kit_deck(sub, states, corner, temp, vdd), {f"{sub.name}.sp": sub.text})
    return [KitPoint(res[f"i{k}"], res[f"pin{k}"]) for k in range(len(states))]


# --------------------------------------------------------------------------
# physical Udsel cells

NO_DEVICE = "no device"


def physical_cells() -> list[str]:
    return [c for c in record.cells() if record.load(c).kind == "physical"]


def physical_deck(cell: str, corner: str, temp: float) -> tuple[str, dict[str, str]]:
    """DC bench of a cell without PD (VCC at spice.VCC, VSS at 0); raises ValueError when
    to_ngspice cannot write the cell (tie devices only)."""
    sub = load_cell(cell)
    text = to_ngspice(sub)
    if sorted(sub.pins) != ["VCC", "VSS"]:
        raise LeakageError(f"{cell}: pins {sub.pins}, not VCC/VSS")
    conn = {"VCC": "vcc", "VSS": "0"}
    deck = "\n".join([f"* Udsel leakage bench: {cell}, {corner}, {temp:g} C",
                      CORNERS[corner].libs().strip(), f".temp {temp:g}",
                      f".option gmin={GMIN}", f".include {cell}.sp", f"VCC vcc 0 {VCC}",
                      f"XDUT {' '.join(conn[p] for p in sub.pins)} {cell}",
                      ".control", "op", "let i = -i(vcc)", "echo RESULT i $&i",
                      "echo RESULT done 1", ".endc", ".end"]) + "\n"
    return deck, {f"{cell}.sp": text}


def physical_current(cell: str, corner: str, temp: float) -> float:
    deck, files = physical_deck(cell, corner, temp)
    return run_deck(deck, files)["i"]


# --------------------------------------------------------------------------
# the whole report

@dataclass
class Entry:
    """One cell at one corner/temperature."""
    current: float | None = None      # A, worst power-down state
    state: str = ""                   # which state
    error: str = ""


@dataclass
class Report:
    udsel: dict[str, dict[tuple[str, float], Entry]]
    limits: dict[str, float | None]
    kinds: dict[str, str]
    physical: dict[str, dict[tuple[str, float], Entry]]
    not_simulated: dict[str, str]
    kit: dict[str, dict[tuple[str, float], Entry]]
    kit_vdd: dict[str, float]
    libs: dict[str, Liberty]
    subckts: dict[str, KitSubckt]
    cross: list[Cross]
    ngspice: str
    seconds: float = 0.0

    @property
    def failures(self) -> list[str]:
        out = []
        for grp in (self.udsel, self.physical, self.kit):
            for cell, d in grp.items():
                out += [f"{cell} {c} {t:g} C: {e.error}" for (c, t), e in d.items() if e.error]
        return out


def udsel_entry(cell: str, corner: str, temp: float) -> Entry:
    from .benches import run_cell
    try:
        r = run_cell(cell, corner, temp)
    except SpiceError as e:
        return Entry(error=str(e).splitlines()[0])
    st = max(r.meta["pd_states"], key=r.istate)
    return Entry(r.standby, r.meta["state_names"][st])


def kit_entry(sub: KitSubckt, lib: Liberty, corner: str, temp: float) -> Entry:
    states = kit_states(lib.cells[sub.name], sub)
    try:
        cur = kit_currents(sub, states, corner, temp, lib.voltage)
    except SpiceError as e:
        return Entry(error=str(e).splitlines()[0])
    k = max(range(len(states)), key=lambda i: cur[i].ivdd)
    return Entry(cur[k].ivdd, states[k].label)


@dataclass(frozen=True)
class Cross:
    cell: str
    corner: str
    state: str
    liberty: float       # W, the Liberty leakage_power of the state
    p_vdd: float         # W, -i(VDD) x VDD
    p_inputs: float      # W, from the input pins held at VDD

    @property
    def total(self) -> float:
        return self.p_vdd + self.p_inputs


def kit_crosscheck(sub: KitSubckt, lib: Liberty) -> list[Cross]:
    """Bench vs Liberty at the Liberty file's own conditions, every power-down state with the
    outputs open."""
    lc = lib.cells[sub.name]
    states = kit_states(lc, sub, held=False)
    cur = kit_currents(sub, states, lib.corner, lib.temperature, lib.voltage)
    return [Cross(sub.name, lib.corner, st.label, lc.state_value(st.assign()),
                  pt.ivdd * lib.voltage, pt.p_inputs) for st, pt in zip(states, cur)]


def ratio_ok(liberty_w: float, bench_w: float, factor: float) -> bool:
    """Bench and Liberty agree within ``factor`` (either way)."""
    return liberty_w > 0 and bench_w > 0 and 1 / factor <= bench_w / liberty_w <= factor


def ngspice_version() -> str:
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-\S+", out)
    return m.group(0) if m else "unknown"


def collect(cells: list[str] | None = None, jobs: int = MAX_JOBS, log=print) -> Report:
    from .benches import CELLS, SPECS
    t0 = time.perf_counter()
    jobs = max(1, min(MAX_JOBS, jobs))
    cells = list(CELLS) if cells is None else cells
    conds = [(c, t) for c in CORNERS for t in TEMPS]
    libs = load_liberties()
    subs = {c: kit_subckt(c) for c in KIT_CELLS}
    phys, not_sim = [], {}
    for c in physical_cells():
        if not load_cell(c).devices:
            not_sim[c] = NO_DEVICE
            continue
        try:
            to_ngspice(load_cell(c))
            phys.append(c)
        except ValueError as e:
            not_sim[c] = str(e)
    rep = Report({c: {} for c in cells}, {c: SPECS[c].standby_limit for c in cells},
                 {c: record.load(c).kind for c in cells}, {c: {} for c in phys}, not_sim,
                 {c: {} for c in KIT_CELLS}, {c: libs[c].voltage for c in CORNERS}, libs, subs,
                 [], ngspice_version())
    tasks = []
    for c in cells:
        for co, t in conds:
            tasks.append((rep.udsel[c], (co, t), udsel_entry, (c, co, t)))
    for c in phys:
        for co, t in conds:
            tasks.append((rep.physical[c], (co, t), _phys_entry, (c, co, t)))
    for c in KIT_CELLS:
        for co, t in conds:
            tasks.append((rep.kit[c], (co, t), kit_entry, (subs[c], libs[co], co, t)))
    with ThreadPoolExecutor(jobs) as ex:
        futs = [(d, k, ex.submit(f, *a), a) for d, k, f, a in tasks]
        cross = [ex.submit(kit_crosscheck, subs[c], libs[co]) for c in KIT_CELLS for co in CORNERS]
        for i, (d, k, fu, a) in enumerate(futs):
            d[k] = fu.result()
            name = a[0] if isinstance(a[0], str) else a[0].name
            log(f"[leakage] {i + 1}/{len(futs)} {name} {k[0]} {k[1]:g} C: "
                f"{_amp(d[k].current) if d[k].current is not None else d[k].error}")
        for fu in cross:
            rep.cross += fu.result()
    rep.seconds = time.perf_counter() - t0
    return rep


def _phys_entry(cell: str, corner: str, temp: float) -> Entry:
    try:
        return Entry(physical_current(cell, corner, temp), "VCC-VSS, DC")
    except SpiceError as e:
        return Entry(error=str(e).splitlines()[0])


# --------------------------------------------------------------------------
# rendering

_PRE = [(1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")]


def _eng(x: float, unit: str) -> str:
    if x == 0:
        return f"0 {unit}"
    ax = abs(x)
    for scale, p in _PRE:
        if ax >= scale * 0.9995:
            return f"{x / scale:.4g} {p}{unit}"
    return f"{x:.3e} {unit}"


def _amp(x: float | None) -> str:
    return "n/a" if x is None else _eng(x, "A")


def _watt(x: float | None) -> str:
    return "n/a" if x is None else _eng(x, "W")


def _kit_rel(p: Path) -> str:
    try:
        return "$PDK_ROOT/" + str(p.relative_to(PDK_ROOT))
    except ValueError:
        return str(p)


TABLE_HEAD = ("| cell | kind | supply | corner | I 27 C | P 27 C | I 125 C | P 125 C | "
              "limit (125 C) | worst state at 125 C |")


def _cells_row(cell: str, kind: str, supply: str, volts: float, corner: str,
               d: dict[tuple[str, float], Entry], limit: str) -> str:
    vals = []
    for t in TEMPS:
        e = d.get((corner, t))
        if e is None or e.current is None:
            vals += ["FAILED" if e and e.error else "n/a", ""]
        else:
            vals += [_amp(e.current), _watt(e.current * volts)]
    e = d.get((corner, TEMPS[-1]))
    state = (e.state if e and e.current is not None else (e.error if e else "")) or ""
    return "| " + " | ".join([cell, kind, supply, corner] + vals + [limit, state]) + " |"


def udsel_row(rep: Report, cell: str, corner: str) -> str:
    lim = rep.limits.get(cell)
    return _cells_row(cell, rep.kinds[cell], f"VCC {VCC:g} V", VCC, corner, rep.udsel[cell],
                      _amp(lim) if lim else "")


def physical_row(rep: Report, cell: str, corner: str) -> str:
    return _cells_row(cell, "physical", f"VCC {VCC:g} V", VCC, corner, rep.physical[cell], "")


def kit_row(rep: Report, cell: str, corner: str) -> str:
    v = rep.kit_vdd[corner]
    return _cells_row(cell, "kit", f"VDD {v:g} V", v, corner, rep.kit[cell], "")


CROSS_HEAD = ("| cell | Liberty file | conditions | state | Liberty leakage_power | bench P(VDD pin) "
              "| bench P(input pins) | bench total | total / Liberty | P(VDD pin) / Liberty |")


def cross_row(rep: Report, x: Cross) -> str:
    lib = rep.libs[x.corner]
    return (f"| {x.cell} | {lib.path.name} | {lib.voltage:g} V, {lib.temperature:g} C | {x.state} "
            f"| {_watt(x.liberty)} | {_watt(x.p_vdd)} | {_watt(x.p_inputs)} | {_watt(x.total)} | "
            f"{x.total / x.liberty:.3g} | {x.p_vdd / x.liberty:.3g} |")


def inputs_gate_only(sub: KitSubckt, inputs: list[str]) -> bool:
    """Every input pin of the kit cell reaches only MOS gates (X d g s b model ...), so any
    DC current of an input pin is gate current."""
    for ln in sub.text.splitlines():
        t = ln.split()
        if not t or t[0][:1].upper() not in "XM" or t[0].startswith("."):
            continue
        if any(n in inputs for i, n in enumerate(t[1:5]) if i != 1):
            return False
    return True


HV_PARM_FILE = "sg13g2_moshv_parm.lib"
GATE_TUNNEL = ("iginvlw", "igovw", "igovdw")      # PSP gate-current prefactors


def hv_gate_tunnel(models: str | Path = KIT_MODELS) -> dict[str, set[float]]:
    """Leading factor of every PSP gate-tunnelling prefactor in the kit's thick-oxide MOS
    parameters (an expression such as '0.0 *(1+0.0 /l)*(1+0.0 /w)' gives 0.0)."""
    text = (Path(models) / HV_PARM_FILE).read_text(errors="replace")
    out: dict[str, set[float]] = {}
    for k in GATE_TUNNEL:
        vals = re.findall(rf"\b{k}\s*=\s*'?\s*([-+\d.eE]+)", text, re.I)
        if not vals:
            raise LeakageError(f"{HV_PARM_FILE}: no {k}")
        out[k] = {float(v) for v in vals}
    return out


def render(rep: Report) -> str:
    corners = ", ".join(f"{n} (HBT {c.hbt}, MOS {c.mos}, RES {c.res})" for n, c in CORNERS.items())
    libs = "; ".join(f"{c}: `{_kit_rel(l.path)}` (nom_voltage {l.voltage:g} V, "
                     f"nom_temperature {l.temperature:g} C)" for c, l in rep.libs.items())
    spice = sorted({_kit_rel(s.path) for s in rep.subckts.values()})
    out = [
        "# Standby (power-down) current and power",
        "",
        "Generated by `python -m udsel.characterisation.leakage` (do not edit by hand); "
        "`tests/test_leakage.py` recomputes some rows and checks them against this file.",
        "A table to read, not a pass mark: the pre-layout netlists (netlists/*.cdl) and the kit's "
        "own cells under the same conventions.",
        "",
        f"* Simulator: {rep.ngspice}, DC operating points, the kit's `.spiceinit` plus "
        "`set num_threads=1`.",
        f"* Corners (udsel.characterisation.spice.CORNERS): {corners}. "
        f"Temperatures: {', '.join(f'{t:g} C' for t in TEMPS)}.",
        f"* Udsel cells: `udsel.characterisation.benches.run_cell(cell, corner, temp).standby`, the "
        f"largest VCC-pin current over the cell's power-down states (PD at VCC with inputs "
        f"driven, upstream powered down, bias powered down; drivers also Hi-Z with the line "
        f"driven by a second driver), the VCC pin only (PD and input pins are driven by "
        f"ideal sources and not counted); P = I x VCC ({VCC:g} V). Limit: the record's `standby` "
        f"(netlists/CELL.toml), stated at 125 C for every corner.",
        "* Udsel cells without PD (kind `physical`): a DC operating point of the netlist with VCC "
        f"at {VCC:g} V and VSS at 0 V, gmin {GMIN} S.",
        f"* Kit cells: the `.subckt` read from {', '.join(f'`{s}`' for s in spice)} at run time; "
        f"MOS models `{_kit_rel(KIT_MODELS / LV_CORNER_FILE)}`, section = the corner's MOS "
        f"section ({', '.join(sorted({c.mos for c in CORNERS.values()}))}). Supply VDD = the "
        f"nom_voltage of the kit's Liberty of each corner (the lowest-voltage file of that "
        f"corner): {', '.join(f'{c} {v:g} V' for c, v in rep.kit_vdd.items())}. Every input "
        f"driven to VDD or VSS; all input combinations; where an output has a `three_state` "
        f"condition in the Liberty (sg13g2_ebufn_2: TE_B) only the combinations that disable it "
        f"(the kit cell's power-down), with that output open, held at VSS and held at VDD. "
        f"Current = -i(VDD) by DC operating point, gmin {GMIN} S; the table gives the worst "
        f"state. P = I x VDD.",
        f"* Kit Liberty read: {libs}.",
        "",
        "## Standby current and power",
        "",
        TABLE_HEAD,
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in rep.udsel:
        for corner in CORNERS:
            out.append(udsel_row(rep, cell, corner))
    for cell in rep.physical:
        for corner in CORNERS:
            out.append(physical_row(rep, cell, corner))
    for cell in rep.kit:
        for corner in CORNERS:
            out.append(kit_row(rep, cell, corner))
    out.append("")
    if rep.physical:
        gt = hv_gate_tunnel()
        zero = all(v == {0.0} for v in gt.values())
        tunnel = ", ".join(f"{k} = {', '.join(f'{v:g}' for v in sorted(vs))}"
                           for k, vs in gt.items())
        for cell in rep.physical:
            sub = load_cell(cell)
            gate_only = all(d.kind == "mos" and all(n == "VSS" for i, n in enumerate(d.nodes)
                                                    if i != 1) for d in sub.devices)
            note = (f"* {cell}: DC operating point of the netlist (no PD). The kit's thick-oxide "
                    f"MOS parameters (`{HV_PARM_FILE}`) give the gate tunnelling prefactors "
                    f"{tunnel}")
            if zero and gate_only:
                note += ("; every device terminal but the gate is on VSS, so the model has no "
                         "VCC-VSS path and the value shown is the solver's numerical floor, not "
                         "a leakage.")
            out.append(note + ("" if note.endswith(".") else "."))
    for cell, why in sorted(rep.not_simulated.items()):
        if why == NO_DEVICE:
            out.append(f"* {cell}: not simulated: the cell holds no device (a filler: rails and "
                       "pSD only), so it has no VCC-VSS path to measure.")
            continue
        out.append(f"* {cell}: not simulated: the netlist holds only substrate/well tie devices "
                   f"(`{why}`); the kit's ntap1/ptap1 models are bare resistors to the "
                   f"well/substrate node and carry no junction, so a simulation would show no "
                   f"VCC-VSS path by construction.")
    out += [
        "",
        "## Cross-check: kit cells, ngspice bench vs the kit's Liberty leakage",
        "",
        "Each Liberty file at its own voltage and temperature (MOS section of its corner), "
        "every power-down state with the outputs open. P(VDD pin) = -i(VDD) x VDD; P(input pins) "
        "= the power the input sources held at VDD deliver; total = both; Liberty = the "
        "file's `leakage_power` group whose `when` is the state.",
        "",
        CROSS_HEAD,
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    out += [cross_row(rep, r) for r in rep.cross]
    if rep.cross:
        tot = [x.total / x.liberty for x in rep.cross]
        vdd = [x.p_vdd / x.liberty for x in rep.cross]
        gate = all(inputs_gate_only(s, rep.libs["typ"].cells[c].inputs)
                   for c, s in rep.subckts.items())
        worst = min(rep.cross, key=lambda x: x.p_vdd / x.liberty)
        out += ["", f"Over all {len(tot)} states: bench total / Liberty {min(tot):.3g} to "
                    f"{max(tot):.3g}; VDD pin alone / Liberty {min(vdd):.3g} to {max(vdd):.3g} "
                    f"(lowest: {worst.cell} {worst.state} in {rep.libs[worst.corner].path.name}).",
                "The kit's Liberty leakage agrees with the power of every source of the bench, "
                "the inputs held at VDD included, not with the VDD pin alone. "
                + ("The kit cells' input pins reach only MOS gates (checked in the .subckt), so "
                   "the input-pin power is gate current of the thin-oxide transistors: it flows "
                   "in through the inputs and out through VSS and never passes the VDD pin. "
                   if gate else "")
                + "It is the larger share where subthreshold leakage is small (the fast file at "
                "its -40 C), where the VDD pin alone falls below a third of the Liberty while "
                "the total agrees. The main table follows the Udsel convention (the supply pin "
                "only, as the Udsel benches measure VCC); the input-pin power of a kit cell "
                "comes on top, into whatever drives its inputs."]
    return "\n".join(out) + "\n"


def doc_rows(text: str) -> dict[tuple[str, str], str]:
    """(cell, corner) -> the row line of the main table of a docs/leakage.md text."""
    out = {}
    main = text.split("## Standby current and power", 1)[-1].split("\n## ", 1)[0]
    for ln in main.splitlines():
        parts = [p.strip() for p in ln.strip().strip("|").split("|")]
        if ln.startswith("| ") and len(parts) == 10 and parts[3] in CORNERS:
            out[(parts[0], parts[3])] = ln
    return out


_SI = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def _parse_eng(s: str) -> float:
    m = re.fullmatch(r"([-\d.eE+]+)\s*([munpfa]?)[AW]", s.strip())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * _SI[m.group(2)]


def documented_standby(cell: str, doc: str | Path = DOC) -> dict[tuple[str, float], float]:
    """{(corner, temp): amps} of a cell as docs/leakage.md states it (4 significant digits)."""
    rows = doc_rows(Path(doc).read_text())
    out = {}
    for corner in CORNERS:
        ln = rows.get((cell, corner))
        if ln is None:
            raise LeakageError(f"{cell} {corner}: no row in {doc}")
        parts = [p.strip() for p in ln.strip().strip("|").split("|")]
        for k, t in enumerate(TEMPS):
            out[(corner, t)] = _parse_eng(parts[4 + 2 * k])
    return out


def standby_table(cell: str, jobs: int = MAX_JOBS,
                  temps: tuple[float, ...] = TEMPS) -> dict[tuple[str, float], float]:
    """{(corner, temp): amps}: the standby current of one Udsel cell, simulated now
    (run_cell at every corner of spice.CORNERS and every temperature)."""
    from .benches import run_cell
    conds = [(c, t) for c in CORNERS for t in temps]
    with ThreadPoolExecutor(max(1, min(MAX_JOBS, jobs))) as ex:
        futs = {k: ex.submit(run_cell, cell, *k) for k in conds}
        return {k: f.result().standby for k, f in futs.items()}


def row(cell: str, corner: str, jobs: int = MAX_JOBS) -> str:
    """The main-table row of one cell at one corner, simulated now (as ``render`` writes it)."""
    jobs = max(1, min(MAX_JOBS, jobs))
    if cell in KIT_CELLS:
        lib = load_liberties()[corner]
        sub = kit_subckt(cell)
        d = {(corner, t): kit_entry(sub, lib, corner, t) for t in TEMPS}
        return _cells_row(cell, "kit", f"VDD {lib.voltage:g} V", lib.voltage, corner, d, "")
    rec = record.load(cell)
    fn = _phys_entry if rec.kind == "physical" else udsel_entry
    with ThreadPoolExecutor(jobs) as ex:
        futs = {(corner, t): ex.submit(fn, cell, corner, t) for t in TEMPS}
        d = {k: f.result() for k, f in futs.items()}
    if rec.kind == "physical":
        return _cells_row(cell, "physical", f"VCC {VCC:g} V", VCC, corner, d, "")
    from .benches import SPECS
    lim = SPECS[cell].standby_limit
    return _cells_row(cell, rec.kind, f"VCC {VCC:g} V", VCC, corner, d, _amp(lim) if lim else "")


def stale_rows(text: str, fresh: dict[tuple[str, str], str]) -> list[str]:
    """Rows of a docs/leakage.md text that differ from freshly computed ones (or are missing)."""
    have = doc_rows(text)
    out = []
    for key, ln in fresh.items():
        if have.get(key) != ln:
            out.append(f"{key}: doc {have.get(key)!r} != now {ln!r}")
    return out


def update_rows(text: str, cells: list[str], jobs: int = MAX_JOBS) -> str:
    """A docs/leakage.md text with the main-table rows of ``cells`` (Udsel cells with a
    bench) simulated now, put in library order among the rows already there: a new cell's
    rows without simulating every other cell again."""
    from .benches import CELLS
    fresh = {c: [row(c, corner, jobs) for corner in CORNERS] for c in cells}
    have = doc_rows(text)
    lines = [ln for ln in text.split("\n") if not any(have.get((c, k)) == ln for c in cells
                                                      for k in CORNERS)]
    for c in cells:
        later = [d for d in CELLS[CELLS.index(c) + 1:] if (d, next(iter(CORNERS))) in have]
        anchor = have[(later[0], next(iter(CORNERS)))] if later else None
        if anchor is None:
            raise LeakageError(f"{c}: no row after it in the table to put its rows before")
        k = lines.index(anchor)
        lines[k:k] = fresh[c]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=MAX_JOBS,
                    help=f"ngspice processes at once (at most {MAX_JOBS})")
    ap.add_argument("--out", default=str(DOC))
    ap.add_argument("--cells", default="",
                    help="comma-separated Udsel cells: simulate only their rows and put them "
                         "into the existing report (the other rows stay as they are)")
    args = ap.parse_args(argv)
    os.environ["PDK"] = PDK
    if args.cells:
        cells = [c for c in args.cells.split(",") if c]
        t0 = time.perf_counter()
        atomic_write(Path(args.out), update_rows(Path(args.out).read_text(), cells, args.jobs))
        print(f"updated {args.out}: rows of {', '.join(cells)} "
              f"({time.perf_counter() - t0:.0f} s)")
        return 0
    rep = collect(jobs=args.jobs)
    atomic_write(Path(args.out), render(rep))
    print(f"wrote {args.out} in {rep.seconds:.0f} s on {min(MAX_JOBS, max(1, args.jobs))} jobs")
    for f in rep.failures:
        print(f"FAILED: {f}", file=sys.stderr)
    return 1 if rep.failures else 0


if __name__ == "__main__":
    sys.exit(main())
