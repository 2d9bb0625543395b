"""The user views spice/CELL.spice and xschem/CELL.sym (written by python -m udsel.flow.views).

* (a) every spice/ file equals a regeneration from netlists/, and its .subckt pin list is the
  CDL's; a file with two pins swapped is caught by both checks;
* (b) one cell per kind (logic, driver, bias, termination), included from spice/ with the kit's
  corner libraries, converges in ngspice (DC operating point, PD = 0, data inputs at VCC /
  VCC - 0.36 V, select inputs one Vbe lower) and its output is sane; a deck without the corner
  libraries fails, and a mux view with its outputs swapped fails the sanity check;
* (c) xschem netlists xschem/tb_udsel_mux2_x1.sch in batch with the kit's xschemrc (symbols
  found through the kit's XSCHEM_USER_LIBRARY_PATH hook), ngspice runs that netlist and the
  swing is +-0.36 V for D0 = 1 / 0 (S = 0); a mux symbol with its pins Z_P and Z_N swapped
  makes the same check fail (instance pins and swing sign);
* (d) every symbol's pins are the record's pins in order (a swapped copy is caught).

Nothing here skips: a missing xschem, ngspice, kit file or view is an error.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import require
from udsel.cells import record
from udsel.cells.netlist import load_cell
from udsel.characterisation.spice import CORNERS, PDK, PDK_ROOT, SpiceError, run_deck
from udsel.flow import views
from udsel.views import spice as spice_view
from udsel.views import xschem as xschem_view

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
XSCHEM = ROOT / "xschem"
TB = XSCHEM / "tb_udsel_mux2_x1.sch"
KIT_XSCHEMRC = Path(PDK_ROOT) / PDK / "libs.tech" / "xschem" / "xschemrc"
VCC, SW, VBE = 2.5, 0.36, 0.9     # docs/cells.md levels; VBE: "one Vbe lower" for select inputs
LOGIC_SWING = (0.25, 0.45)        # |V(Z_P) - V(Z_N)| of an active logic cell, V
TB_SWING = (0.30, 0.42)           # the testbench's mux2_x1, both patterns, V
KIND_CELL = {"logic": "udsel_mux2_x1", "driver": "udsel_drv_x2", "bias": "udsel_bias",
             "termination": "udsel_term100"}
BIAS, TERM, TAP = "udsel_bias", "udsel_term50", "udsel_tap"


def _swap_subckt_pins(text: str, a: str, b: str) -> str:
    def sw(m):
        toks = m.group(0).split()
        i, j = toks.index(a), toks.index(b)
        toks[i], toks[j] = toks[j], toks[i]
        return " ".join(toks)
    return re.sub(r"^\.subckt .*$", sw, text, count=1, flags=re.M)


# ---------------------------------------------------------------- (a) spice/ = regeneration
def _spice_problems(cell: str, text: str) -> list[str]:
    out = []
    if text != spice_view.text(record.load(cell), load_cell(cell)):
        out.append(f"{cell}: spice/{cell}.spice differs from a regeneration")
    name, pins = spice_view.subckt_pins(text)
    if (name, pins) != (cell, load_cell(cell).pins):
        out.append(f"{cell}: .subckt {name} {pins} != CDL {load_cell(cell).pins}")
    return out


def test_spice_files_are_generated():
    cells = record.cells()
    assert sorted(p.stem for p in SPICE.glob("udsel_*.spice")) == sorted(cells)
    for c in cells:
        assert _spice_problems(c, (SPICE / f"{c}.spice").read_text()) == []
    assert views.check() == [], "spice/ or xschem/ is stale: run python -m udsel.flow.views"
    # damaged: two pins swapped on the .subckt line is caught by both checks
    bad = _swap_subckt_pins((SPICE / "udsel_mux2_x1.spice").read_text(), "D0_P", "D0_N")
    probs = _spice_problems("udsel_mux2_x1", bad)
    assert len(probs) == 2, probs
    # the view's header names the corner libraries the cell needs, and self-heating
    mux = (SPICE / "udsel_mux2_x1.spice").read_text()
    for lib in ("cornerHBT.lib hbt_typ", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ"):
        assert f"*   .lib {lib}" in mux
    assert "selft=1" in mux.splitlines()[[i for i, ln in enumerate(mux.splitlines())
                                          if ln.startswith(".subckt")][0]]
    assert "cornerHBT" not in (SPICE / "udsel_term100.spice").read_text()


# ---------------------------------------------------------------- (b) simulate from spice/
def _include(cell: str, spice_dir: Path = SPICE) -> str:
    return f".include {spice_dir / f'{cell}.spice'}\n"


def _inputs(rec: record.Record, bits: dict[str, int]) -> tuple[list[str], dict[str, str]]:
    """Ideal sources for the logic inputs at the docs/cells.md levels; (lines, pin -> node)."""
    lines, conn = [], {}
    for base, lvl in rec.inputs.items():
        bit = bits.get(base, 0)
        if lvl == "cmos":
            node = base.lower()
            lines.append(f"V{base} {node} 0 {VCC * bit:g}")
            conn[base] = node
            continue
        shift = VBE if lvl == "sel" else 0.0
        for pin, on in ((f"{base}_P", bit), (f"{base}_N", 1 - bit)):
            lines.append(f"V{pin} {pin.lower()} 0 {VCC - shift - SW * (1 - on):g}")
            conn[pin] = pin.lower()
    return lines, conn


def _x(name: str, cell: str, conn: dict[str, str]) -> str:
    pins = load_cell(cell).pins
    return f"{name} {' '.join(conn[p] for p in pins)} {cell}"


SUPPLY = {"VCC": "vcc", "VSS": "0", "PD": "pd", "VB": "vb"}


def _deck(kind: str, spice_dir: Path = SPICE, libs: bool = True) -> tuple[str, dict]:
    """A DC deck of the cell of ``kind``; returns (deck, expectations)."""
    cell = KIND_CELL[kind]
    rec = record.load(cell)
    body = [f"* {kind}: {cell} from {spice_dir}", CORNERS["typ"].libs() if libs else "",
            _include(cell, spice_dir), _include(TAP, spice_dir),
            f"VVCC vcc 0 {VCC}", "VPD pd 0 0", _x("Xtap", TAP, SUPPLY)]
    meas = ["let ivcc = -i(vvcc)", "echo RESULT ivcc $&ivcc"]
    exp: dict = {"cell": cell}
    if kind in ("logic", "driver"):
        bits = rec.patterns()[0]
        exp["sign"] = 1 if rec.expect()[0] else -1
        lines, conn = _inputs(rec, bits)
        out = rec.out
        conn |= SUPPLY | {f"{out}_P": "zp", f"{out}_N": "zn"}
        body += [_include(BIAS, spice_dir), _x("Xbias", BIAS, SUPPLY), *lines, _x("Xdut", cell, conn)]
        if kind == "driver":
            body.insert(2, _include(TERM, spice_dir))
            body.append(_x("Xterm", TERM, SUPPLY | {"Z_P": "zp", "Z_N": "zn"}))
            exp["swing"] = (0.6 * rec.swing, 1.4 * rec.swing)
        else:
            exp["swing"] = LOGIC_SWING
        meas += ["let vdiff = v(zp) - v(zn)", "echo RESULT vdiff $&vdiff"]
    elif kind == "bias":
        body.append(_x("Xdut", cell, SUPPLY))
        meas += ["let vb = v(vb)", "echo RESULT vb $&vb"]
    elif kind == "termination":
        body += ["VZP zp 0 2.2", "VZN zn 0 2.0", _x("Xdut", cell, SUPPLY | {"Z_P": "zp", "Z_N": "zn"})]
        meas += ["let rdiff = 0.2 / (-i(vzp))", "echo RESULT rdiff $&rdiff"]
    deck = "\n".join(body + [".control", "op", *meas, "echo RESULT done 1", ".endc", ".end", ""])
    return deck, exp


def _sane(kind: str, res: dict, exp: dict) -> list[str]:
    bad = []
    if kind in ("logic", "driver"):
        v, (lo, hi) = res["vdiff"], exp["swing"]
        if not (v * exp["sign"] > 0 and lo <= abs(v) <= hi):
            bad.append(f"{exp['cell']}: V(Z_P)-V(Z_N) = {v:.4f} V, want sign {exp['sign']:+d} "
                       f"and |.| in [{lo:.3f}, {hi:.3f}]")
    elif kind == "bias":
        if not 0.8 <= res["vb"] <= 1.2 or not 1e-3 <= res["ivcc"] <= 4e-3:
            bad.append(f"{exp['cell']}: VB = {res['vb']:.4f} V, I(VCC) = {res['ivcc']:.3e} A")
    elif kind == "termination":
        if not 80 <= res["rdiff"] <= 125:
            bad.append(f"{exp['cell']}: differential resistance {res['rdiff']:.1f} ohm")
    return bad


@pytest.mark.parametrize("kind", list(KIND_CELL))
def test_kind_simulates_from_spice(kind, tools_ngspice):
    assert record.load(KIND_CELL[kind]).kind == kind
    deck, exp = _deck(kind)
    res = run_deck(deck, timeout=120)
    print(kind, exp["cell"], {k: v for k, v in res.items() if k != "done"})
    assert _sane(kind, res, exp) == []
    if kind == "logic":
        # damaged: without the corner libraries the kit's device subcircuits do not resolve
        with pytest.raises(SpiceError):
            run_deck(_deck(kind, libs=False)[0], timeout=120)
        # damaged: a view of the mux with Z_P and Z_N swapped fails the sanity check
        bad_dir = Path(os.environ.get("TMPDIR", "/tmp")) / f"udsel_views_bad_{os.getpid()}"
        shutil.rmtree(bad_dir, ignore_errors=True)
        bad_dir.mkdir()
        try:
            for c in (KIND_CELL[kind], BIAS, TAP):
                shutil.copy(SPICE / f"{c}.spice", bad_dir)
            f = bad_dir / f"{KIND_CELL[kind]}.spice"
            f.write_text(_swap_subckt_pins(f.read_text(), "Z_P", "Z_N"))
            deck, exp = _deck(kind, bad_dir)
            bad = run_deck(deck, timeout=120)
            assert _sane(kind, bad, exp), bad
        finally:
            shutil.rmtree(bad_dir, ignore_errors=True)


# ---------------------------------------------------------------- (c) xschem testbench
def _xschem_netlist(sch: Path, lib_dir: Path, out: Path) -> str:
    """Netlist ``sch`` in batch with the kit's xschemrc; ``lib_dir`` (the symbols) goes on the
    library path through the kit's XSCHEM_USER_LIBRARY_PATH hook."""
    if not KIT_XSCHEMRC.is_file():
        pytest.fail(f"kit xschemrc missing: {KIT_XSCHEMRC}", pytrace=False)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, XSCHEM_USER_LIBRARY_PATH=str(lib_dir))
    proc = subprocess.run(["xschem", "--rcfile", str(KIT_XSCHEMRC), "-n", "-s", "-q", "-x",
                           "-o", str(out), str(sch)], cwd=out, env=env, capture_output=True,
                          text=True, timeout=120)
    net = out / f"{sch.stem}.spice"
    assert proc.returncode == 0 and net.is_file(), proc.stdout + proc.stderr
    text = net.read_text()
    assert "IS MISSING" not in text, text
    return text


def _tb_problems(netlist: str, res: dict) -> list[str]:
    """What is wrong with a netlisted-and-simulated tb_udsel_mux2_x1: the instance lines against
    the subcircuits' pin lists (the testbench names every net after the pin it meets; VSS is
    GND) and the swing of both patterns."""
    bad = []
    for inst, cell in (("x1", "udsel_mux2_x1"), ("x2", BIAS)):
        line = [ln.split() for ln in netlist.splitlines() if ln.split()[:1] == [inst]]
        pins = load_cell(cell).pins
        nets = line[0][1:1 + len(pins)] if line else []
        want = ["GND" if p == "VSS" else p for p in pins]
        if not line or line[0][1 + len(pins)] != cell or nets != want:
            bad.append(f"{inst}: {nets} != {want} ({cell})")
    for key, sign in (("vdiff_d0_1", +1), ("vdiff_d0_0", -1)):
        v = res[key]
        if not (v * sign > 0 and TB_SWING[0] <= abs(v) <= TB_SWING[1]):
            bad.append(f"{key} = {v:.4f} V, want sign {sign:+d}, |.| in {TB_SWING}")
    return bad


def _run_tb(tmp: Path, lib_dir: Path) -> tuple[str, dict]:
    sch = lib_dir / TB.name
    net = _xschem_netlist(sch, lib_dir, tmp / "sim")
    assert ".include" in net and "cornerHBT.lib hbt_typ" in net
    return net, run_deck(net, timeout=120)


def test_xschem_testbench_netlists_and_simulates(tmp_path, tools_ngspice):
    require("xschem")
    net, res = _run_tb(tmp_path, XSCHEM)
    print({k: v for k, v in res.items() if k != "done"})
    for cell in ("udsel_mux2_x1", BIAS):          # the symbols include the spice/ views
        assert f".include {SPICE / cell}.spice" in net
    assert _tb_problems(net, res) == []

    # damaged: a copy of the mux symbol with the pins Z_P and Z_N swapped (each drawn where the
    # other belongs). Swapping only the order of their B lines would change nothing: xschem
    # 3.4.7 orders the instance's pins by the .subckt line of the file spice_sym_def includes.
    lib = tmp_path / "lib"
    (lib / "xschem").mkdir(parents=True)
    shutil.copytree(SPICE, lib / "spice")
    for f in ("udsel_mux2_x1.sym", f"{BIAS}.sym", TB.name):
        shutil.copy(XSCHEM / f, lib / "xschem" / f)
    sym = lib / "xschem" / "udsel_mux2_x1.sym"
    text = sym.read_text()
    assert text.count("{name=Z_P dir=out}") == 1 and text.count("{name=Z_N dir=out}") == 1
    sym.write_text(text.replace("{name=Z_P dir=out}", "{name=@@ dir=out}")
                   .replace("{name=Z_N dir=out}", "{name=Z_P dir=out}")
                   .replace("{name=@@ dir=out}", "{name=Z_N dir=out}"))
    bad_net, bad_res = _run_tb(tmp_path / "bad", lib / "xschem")
    probs = _tb_problems(bad_net, bad_res)
    print("damaged symbol:", probs)
    assert any(p.startswith("x1:") for p in probs), probs
    assert any(p.startswith("vdiff") for p in probs), probs


# ---------------------------------------------------------------- (d) symbols follow records
def test_symbols_follow_records():
    cells = record.cells()
    assert sorted(p.stem for p in XSCHEM.glob("udsel_*.sym")) == sorted(cells)
    for c in cells:
        rec = record.load(c)
        sym = (XSCHEM / f"{c}.sym").read_text()
        assert xschem_view.symbol_pins(sym) == rec.pins, c
        dirs = dict(re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\w+)", sym, re.M))
        assert dirs == {p: {"input": "in", "output": "out", "inout": "inout"}[rec.pin_direction(p)]
                        for p in rec.pins}, c
        assert "type=subcircuit" in sym and f'format="@name @pinlist {c}' in sym
        assert f"/../spice/{c}.spice" in sym
    # damaged: two pins of a copy swapped
    sym = (XSCHEM / "udsel_bias.sym").read_text()
    lines = sym.splitlines()
    b = [k for k, ln in enumerate(lines) if ln.startswith("B 5")]
    lines[b[0]], lines[b[1]] = lines[b[1]], lines[b[0]]
    assert xschem_view.symbol_pins("\n".join(lines)) != record.load("udsel_bias").pins
