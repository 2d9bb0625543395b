"""docs/leakage.md: standby current of the Udsel cells beside two kit cells
(udsel.characterisation.leakage).

* the kit cells' netlists are read from the kit (and no copy of them is in the repository);
  a kit netlist without the cell is an error;
* the kit-cell bench agrees with the kit's Liberty leakage (every power-down state of
  sg13g2_ebufn_2 at the typ Liberty's own voltage and temperature) within LIBERTY_FACTOR, and
  a Liberty copy with that cell's leakage raised tenfold is caught;
* udsel_mux2_x1 at typ 125 C is below its record's standby limit, and a copy whose tail switch
  never turns off (the PD input of the inverter driving it tied to VSS) is far above it;
* sg13g2_ebufn_2 with its enable inverted (the output stack's TE_B and NOT TE_B gates swapped)
  draws far more than the good cell in its "disabled" states;
* the committed docs/leakage.md has the header and a row for every cell and corner, and the
  rows recomputed here (udsel_mux2_x1, udsel_decap and both kit cells at typ) equal it; a copy
  with one number changed is caught.

Nothing here skips: a missing ngspice or kit file is an error.
"""
import re
import shutil
from pathlib import Path

import pytest

from udsel.cells import record
from udsel.cells.netlist import load_cell
from udsel.characterisation import leakage as L
from udsel.characterisation.benches import CELLS, SPECS, run_cell
from udsel.characterisation.spice import CORNERS


def require(tool: str) -> None:
    if shutil.which(tool) is None:
        pytest.fail(f"required tool not on PATH: {tool}", pytrace=False)

ROOT = Path(__file__).resolve().parents[1]
LIBERTY_FACTOR = 1.25   # specification §5.3: bench total vs Liberty (measured: 0.934 .. 0.993 over 30 states)
FAULT_RATIO = 1e3       # a damaged cell draws at least this much more than the good one


@pytest.fixture(scope="module")
def subs():
    require("ngspice")
    return {c: L.kit_subckt(c) for c in L.KIT_CELLS}


@pytest.fixture(scope="module")
def libs():
    return L.load_liberties()


# --------------------------------------------------------------------------
# (a) the kit netlist comes from the kit

def _copies(root: Path, line: str) -> list[Path]:
    out = []
    for d in ("udsel", "tests", "docs", "netlists"):
        for p in (root / d).rglob("*"):
            if p.is_file() and p.suffix in (".py", ".sp", ".spice", ".cdl", ".md", ".toml") \
                    and line in p.read_text(errors="replace"):
                out.append(p)
    return out


def test_kit_netlist_read_from_kit(subs, libs, tmp_path):
    for cell, sub in subs.items():
        assert sub.path.resolve().is_relative_to(Path(L.PDK_ROOT).resolve()), sub.path
        assert sub.path.parent == L.KIT_SPICE_DIR
        assert sub.text.strip() in sub.path.read_text()
        assert sub.text.lower().startswith(f".subckt {cell} ")
        assert {"VDD", "VSS"} <= set(sub.pins)
        assert set(libs["typ"].cells[cell].inputs) <= set(sub.pins)
        # no copy of the kit's transistor lines anywhere in the repository
        first = next(ln for ln in sub.text.splitlines()[1:] if ln.strip())
        assert not _copies(ROOT, first)
    # a copy is found where there is one
    (tmp_path / "udsel").mkdir()
    (tmp_path / "udsel" / "kit.sp").write_text(subs["sg13g2_mux2_1"].text)
    assert _copies(tmp_path, subs["sg13g2_mux2_1"].text.splitlines()[1])
    # damaged kit copies: the cell renamed away, no netlist at all
    src = subs["sg13g2_ebufn_2"].path
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / src.name).write_text(
        re.sub(r"(?im)^\.subckt sg13g2_ebufn_2 ", ".subckt sg13g2_ebufn_2x ", src.read_text()))
    with pytest.raises(L.LeakageError, match="not found"):
        L.kit_subckt("sg13g2_ebufn_2", tmp_path / "spice")
    (tmp_path / "empty").mkdir()
    with pytest.raises(L.LeakageError, match="no SPICE netlist"):
        L.kit_subckt("sg13g2_ebufn_2", tmp_path / "empty")


# --------------------------------------------------------------------------
# (b) kit bench vs the kit's Liberty; Udsel standby vs its limit

def test_kit_bench_agrees_with_liberty(subs, libs, tmp_path):
    lib = libs["typ"]
    cross = L.kit_crosscheck(subs["sg13g2_ebufn_2"], lib)
    assert len(cross) == 2                       # TE_B = 1 (disabled), A = 0 / 1
    for x in cross:
        assert L.ratio_ok(x.liberty, x.total, LIBERTY_FACTOR), x
        print(f"{x.state}: bench {x.total:.4g} W, Liberty {x.liberty:.4g} W")
    # a Liberty copy with the cell's leakage values x10 is caught
    text = lib.path.read_text()
    m = re.search(r"(?m)^\s*cell\s*\(\s*\"?sg13g2_ebufn_2\"?\s*\)\s*\{", text)
    end = text.index("pin (", m.end())
    block = re.sub(r"(value\s*:\s*)([\d.]+)", lambda g: f"{g.group(1)}{float(g.group(2)) * 10:g}",
                   text[m.end():end])
    bad_path = tmp_path / lib.path.name
    bad_path.write_text(text[:m.end()] + block + text[end:])
    bad = L.parse_liberty(bad_path)
    states = L.kit_states(lib.cells["sg13g2_ebufn_2"], subs["sg13g2_ebufn_2"], held=False)
    for st, x in zip(states, cross):
        assert st.label == x.state
        lv = bad.cells["sg13g2_ebufn_2"].state_value(st.assign())
        assert lv == pytest.approx(10 * x.liberty)
        assert not L.ratio_ok(lv, x.total, LIBERTY_FACTOR)


@pytest.fixture(scope="module")
def mux_typ():
    require("ngspice")
    return {t: L.udsel_entry("udsel_mux2_x1", "typ", t) for t in L.TEMPS}


def _tail_switch_fault():
    """udsel_mux2_x1 with the PD input of the inverter that drives its tail switch tied to VSS:
    the switch never opens, the cell never powers down."""
    sub = load_cell("udsel_mux2_x1")
    tail = sub.device(sub.tails[0])
    emitter = tail.nodes[2]
    switch = [d for d in sub.by_kind("mos") if emitter in (d.nodes[0], d.nodes[2])]
    assert len(switch) == 1, switch
    gate = switch[0].nodes[1]
    drivers = [d for d in sub.by_kind("mos") if d.nodes[0] == gate and d.nodes[1] == "PD"]
    assert len(drivers) == 2, drivers               # the inverter's nmos and pmos
    for d in drivers:
        d.nodes[1] = "VSS"
    return sub


def test_udsel_standby_below_limit(mux_typ):
    e = mux_typ[125.0]
    limit = SPECS["udsel_mux2_x1"].standby_limit
    assert e.current is not None, e.error
    assert 0 < e.current < limit, (e.current, limit)
    bad = run_cell(_tail_switch_fault(), "typ", 125.0).standby
    print(f"udsel_mux2_x1 typ 125 C: {e.current:.4g} A (limit {limit:g} A); "
          f"tail switch never off: {bad:.4g} A")
    assert bad > limit and bad > FAULT_RATIO * e.current


# --------------------------------------------------------------------------
# (c) the kit bench catches an enable fault

def _invert_enable(sub: L.KitSubckt, pin: str = "TE_B") -> L.KitSubckt:
    """The kit cell with its output stack's enable inverted: the stack devices gated by
    ``pin`` get NOT pin (the cell's own inverter output) and vice versa."""
    lines = sub.text.splitlines()
    devs = [ln.split() for ln in lines if ln[:1].upper() in "XM"]
    # the inverter of pin: devices gated by it whose drain is one internal net
    inv = {}
    for t in devs:
        if t[2] == pin and t[3] in (L.KIT_SUPPLY, L.KIT_GROUND):
            inv.setdefault(t[1], []).append(t[0])
    outs = [n for n, ds in inv.items() if len(ds) == 2]
    assert len(outs) == 1, inv
    nout, inv_devs = outs[0], set(inv[outs[0]])
    swapped = 0
    for i, ln in enumerate(lines):
        t = ln.split()
        if not t or t[0] not in {d[0] for d in devs} or t[0] in inv_devs:
            continue
        if t[2] in (pin, nout):
            t[2] = nout if t[2] == pin else pin
            lines[i] = " ".join(t)
            swapped += 1
    assert swapped >= 2, swapped                  # one stack device each way
    return L.KitSubckt(sub.name, sub.pins, "\n".join(lines) + "\n", sub.path)


def test_kit_bench_catches_inverted_enable(subs, libs):
    sub = subs["sg13g2_ebufn_2"]
    good = L.kit_entry(sub, libs["typ"], "typ", 27.0)
    bad = L.kit_entry(_invert_enable(sub), libs["typ"], "typ", 27.0)
    print(f"ebufn_2 typ 27 C: {good.current:.4g} A ({good.state}); enable inverted: "
          f"{bad.current:.4g} A ({bad.state})")
    assert bad.current > FAULT_RATIO * good.current


# --------------------------------------------------------------------------
# (d) the committed report

def _doc_problems(text: str) -> list[str]:
    out = []
    if not text.startswith("# Standby (power-down) current and power\n"):
        out.append("title")
    if "Generated by `python -m udsel.characterisation.leakage`" not in text:
        out.append("how generated")
    out += [f"corner {n}" for n, c in CORNERS.items() if f"MOS {c.mos}" not in text]
    out += [f"table head {h}" for h in (L.TABLE_HEAD, L.CROSS_HEAD) if h not in text]
    rows = L.doc_rows(text)
    # cells with nothing to simulate: the tie cells (tap, guard) and the fillers (no device)
    notes = [c for c in L.physical_cells() if record.load(c).layout in ("tap", "guard", "fill")]
    want = list(CELLS) + [c for c in L.physical_cells() if c not in notes] + list(L.KIT_CELLS)
    for cell in want:
        for corner in CORNERS:
            ln = rows.get((cell, corner))
            if ln is None or "FAILED" in ln or "n/a" in ln:
                out.append(f"row {cell} {corner}: {ln}")
    out += [f"note {c}" for c in notes if f"* {c}: not simulated" not in text]
    return out


def test_doc_header_and_rows():
    text = L.DOC.read_text()
    assert not _doc_problems(text)
    # the datasheet reader gives numbers for every corner and temperature
    tab = L.documented_standby("udsel_mux2_x1")
    assert set(tab) == {(c, t) for c in CORNERS for t in L.TEMPS}
    assert all(v > 0 for v in tab.values())
    # damaged copies: a row dropped, a row failed
    ln = L.doc_rows(text)[("udsel_drv_x4", "slow")]
    assert _doc_problems(text.replace(ln + "\n", ""))
    cells = ln.split(" | ")
    cells[6] = "FAILED"
    assert _doc_problems(text.replace(ln, " | ".join(cells)))


def test_doc_rows_regenerate(mux_typ, tmp_path):
    fresh = {("udsel_mux2_x1", "typ"): L._cells_row(
        "udsel_mux2_x1", record.load("udsel_mux2_x1").kind, f"VCC {L.VCC:g} V", L.VCC, "typ",
        {("typ", t): e for t, e in mux_typ.items()},
        L._amp(SPECS["udsel_mux2_x1"].standby_limit))}
    for cell in ("udsel_decap",) + L.KIT_CELLS:
        fresh[(cell, "typ")] = L.row(cell, "typ")
    text = L.DOC.read_text()
    assert not L.stale_rows(text, fresh), \
        "docs/leakage.md is stale: run python -m udsel.characterisation.leakage"
    # a copy with one number changed is caught
    ln = fresh[("sg13g2_ebufn_2", "typ")]
    cells = ln.split(" | ")
    val, unit = cells[4].split()                 # I 27 C
    cells[4] = f"{float(val) * 2:.4g} {unit}"
    damaged = text.replace(ln, " | ".join(cells))
    assert damaged != text
    assert L.stale_rows(damaged, fresh)
