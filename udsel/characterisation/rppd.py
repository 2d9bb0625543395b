"""Every rppd resistor of the library, recomputed from the kit's own rppd model.

``python -m udsel.characterisation.rppd`` writes docs/rppd.md: one row per rppd device of
netlists/*.cdl with

* the closed form of the kit model at the project's three resistor corners (typ = res_typ,
  slow = res_wcs, fast = res_bcs, as ``spice.CORNERS`` maps them),
* ngspice on the same model (DC bench, 1 V across the device, substrate at 0 V) at res_typ,
  the authority,
* the 300 ohm/sq estimate of ihp-gdsfactory's rppd cell,
* ngspice at res_typ on the w/l/ps/b/m that kpex extracted from build/gds/<cell>.gds.

Nothing of the model is typed in here.  At run time the module reads

* ``cornerRES.lib``: the ``.LIB`` sections, their ``.param`` values (``rsh_rppd`` ...) and the
  file they ``.include`` (``resistors_mod.lib``);
* that file's ``.subckt rppd``: its ``.param`` expressions (weff, leff, rz ...), the r3_cmc
  instance line (L, W, m, c1, c2 ...) and the ``.model`` card (rsh, xw, rc ...);
* the r3_cmc Verilog-A source of the kit (``libs.tech/verilog-a/r3_cmc/r3_cmc.va``) for the
  defaults of every r3_cmc parameter the model card leaves out (xl, xlw, nwxw, rcw, tnom ...),

and evaluates the expressions the way ngspice does.  The closed form is the r3_cmc resistance
at zero bias and T = tnom (the equations of ``initializeInstance`` in r3_cmc.va)::

    weff_um = w_um + xw + nwxw/w_um + fdxwinf*(1-exp(-w_um/fdrw))      (wd = 0)
    leff_um = l_um + 0.5*((c1>0)+(c2>0))*(xl + xlw/w_um)
    R       = [rsh*leff_um/weff_um + (rc + rcw/w_um)/c1 + (rc + rcw/w_um)/c2] / m

(w, l: the W and L the subcircuit hands to r3_cmc, i.e. its weff/leff expressions).  The
depletion factor (1-df*sqrt(dp)) of r0 cancels against the body current's at zero bias, and
the velocity-saturation term rmu is zero at zero field; at 1 V both leave a small bias
dependence that only ngspice has (the report states it).

``model_dir`` (default: the kit's ngspice model directory) points everything, the ngspice
bench included, at another copy of the resistor model files (tests/test_rppd.py uses a copy
with rsh_rppd raised by 10 %).
"""
from __future__ import annotations

import argparse
import ast
import importlib.metadata
import importlib.util
import math
import operator
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..fileio import atomic_write
from ..cells.spec import NETLIST_DIR, load_spec
from .spice import CORNERS, PDK, PDK_ROOT, run_deck

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "docs" / "rppd.md"
KIT = Path(PDK_ROOT) / PDK
KIT_MODELS = KIT / "libs.tech" / "ngspice" / "models"
KIT_VA = KIT / "libs.tech" / "verilog-a" / "r3_cmc" / "r3_cmc.va"
CORNER_FILE = "cornerRES.lib"
SUBCKT = "rppd"
SHEET_PARAM = "rsh_rppd"           # the .param of cornerRES.lib that the .model's rsh names
BENCH_V = 1.0                      # volts across each device in the ngspice bench
# project corner -> cornerRES.lib section, from the characterisation corners
RES_CORNERS = {name: c.res for name, c in CORNERS.items()}


class RppdError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# SPICE expressions

_NUM = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])",
                  re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
_BIN = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow}
_CMP = {ast.Gt: operator.gt, ast.Lt: operator.lt, ast.GtE: operator.ge, ast.LtE: operator.le,
        ast.Eq: operator.eq, ast.NotEq: operator.ne}
_FUN = {"exp": math.exp, "sqrt": math.sqrt, "abs": abs, "ln": math.log, "log": math.log,
        "min": min, "max": max}


def spice_eval(expr: str, names: dict[str, float]) -> float:
    """Value of a SPICE parameter expression (numbers with scale suffixes, + - * / **,
    comparisons giving 0/1, a few functions) with the parameters in ``names`` (lower case)."""
    text = expr.strip().strip("'{}").lower()
    text = _NUM.sub(lambda m: repr(float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)),
                    text)

    def ev(node: ast.AST) -> float:
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise RppdError(f"unknown parameter {node.id!r} in {expr!r}")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _BIN:
            return _BIN[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            v = ev(node.operand)
            return -v if isinstance(node.op, ast.USub) else v
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in _CMP:
            return float(_CMP[type(node.ops[0])](ev(node.left), ev(node.comparators[0])))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUN and not node.keywords):
            return float(_FUN[node.func.id](*(ev(a) for a in node.args)))
        raise RppdError(f"unsupported construct in SPICE expression {expr!r}")

    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as exc:
        raise RppdError(f"cannot parse SPICE expression {expr!r}") from exc
    return ev(tree)


_ASSIGN = re.compile(r"(?:^|(?<=\s))([a-z_]\w*)\s*=(?!=)", re.I)


def assignments(text: str) -> list[tuple[str, str]]:
    """``a=1 b = x+2 c=(y>0)*3`` -> [(a, '1'), (b, 'x+2'), (c, '(y>0)*3')], names lower case."""
    hits = list(_ASSIGN.finditer(text))
    out = []
    for i, m in enumerate(hits):
        end = hits[i + 1].start() if i + 1 < len(hits) else len(text)
        out.append((m.group(1).lower(), text[m.end():end].strip()))
    return out


def spice_lines(path: Path) -> list[str]:
    """Statements of a SPICE file: '+' continuations joined, '*' lines and ';' comments gone."""
    out: list[str] = []
    for raw in path.read_text().splitlines():
        s = raw.split(";", 1)[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s.strip())
    return out


# --------------------------------------------------------------------------
# the kit's model, read from its files

@dataclass
class CornerSection:
    name: str
    params: dict[str, str]          # .param name -> expression
    includes: list[str]


@dataclass
class RppdModel:
    """The rppd subcircuit of the kit, as read from ``model_dir``."""
    model_dir: Path
    corner_file: Path
    model_file: Path
    va_file: Path
    sections: dict[str, CornerSection]
    pins: list[str]
    sub_params: list[tuple[str, str]]       # .param of the subcircuit, in order
    inst_params: dict[str, str]             # the r3_cmc instance line (L, W, m, c1 ...)
    model_name: str
    model_params: dict[str, str]            # the .model card (rsh, xw, rc ...)
    va_defaults: dict[str, float] = field(default_factory=dict)

    # ---- evaluation

    def corner_values(self, section: str) -> dict[str, float]:
        if section not in self.sections:
            raise RppdError(f"{self.corner_file}: no .LIB section {section}")
        out: dict[str, float] = {}
        for k, v in self.sections[section].params.items():
            out[k] = spice_eval(v, out)
        return out

    def sheet(self, section: str) -> float:
        return self.corner_values(section)[SHEET_PARAM]

    def instance(self, section: str, w: float, l: float, ps: float = 0.0, b: float = 0.0,
                 m: float = 1.0) -> dict[str, float]:
        """Every value the model computes for one device: the subcircuit's .params, the
        r3_cmc instance and model parameters (va defaults where the card gives none)."""
        given = {"w": w, "l": l, "ps": ps, "b": b, "m": m}
        ns = dict(self.corner_values(section))
        for k, expr in self.sub_params:
            ns[k] = given[k] if k in given else spice_eval(expr, ns)
        inst = {k: spice_eval(v, ns) for k, v in self.inst_params.items()}
        mod = {k: spice_eval(v, ns) for k, v in self.model_params.items()}
        return {"sub": ns, "inst": inst, "model": mod}

    def param(self, vals: dict, key: str) -> float:
        """An r3_cmc parameter: instance line, else model card, else the va default."""
        for where in ("inst", "model"):
            if key in vals[where]:
                return vals[where][key]
        if key not in self.va_defaults:
            raise RppdError(f"r3_cmc parameter {key} neither given nor defaulted in {self.va_file}")
        return self.va_defaults[key]

    def parts(self, section: str, w: float, l: float, ps: float = 0.0, b: float = 0.0,
              m: float = 1.0) -> dict[str, float]:
        """Zero-bias resistance at T = tnom split into body and end terms (ohm, all m)."""
        vals = self.instance(section, w, l, ps, b, m)
        p = lambda k: self.param(vals, k)  # noqa: E731
        for key, want in (("sw_mman", 0.0), ("nsig_rsh", 0.0), ("wd", 0.0), ("trise", 0.0),
                          ("shrink", 0.0)):
            if p(key) != want:
                raise RppdError(f"closed form assumes {key} = {want}, the model has {p(key)}")
        lf = (1.0 - 0.01 * p("shrink")) * p("scale") * 1e6
        w_um, l_um = p("w") * lf, p("l") * lf
        c1, c2 = p("c1"), p("c2")
        ncont = (c1 > 0) + (c2 > 0)
        weff_um = (w_um + p("xw") + p("nwxw") / w_um
                   + p("fdxwinf") * (1.0 - math.exp(-w_um / p("fdrw"))))
        leff_um = l_um + 0.5 * ncont * (p("xl") + p("xlw") / w_um)
        body = p("rsh") * leff_um / weff_um
        rc = p("rc")
        ends = [((rc + p("rcw") / w_um) / c) if (rc > 0 and c > 0) else 0.0 for c in (c1, c2)]
        mm = p("m")
        return {"body": body / mm, "ends": sum(ends) / mm, "r": (body + sum(ends)) / mm,
                "w_um": w_um, "l_um": l_um, "weff_um": weff_um, "leff_um": leff_um,
                "rsh": p("rsh"), "rc": rc, "m": mm, "tnom": p("tnom")}

    def resistance(self, section: str, w: float, l: float, ps: float = 0.0, b: float = 0.0,
                   m: float = 1.0) -> float:
        return self.parts(section, w, l, ps, b, m)["r"]

    def tnom(self) -> float:
        return self.va_defaults["tnom"] if "tnom" not in self.model_params else \
            spice_eval(self.model_params["tnom"], {})


def _va_defaults(va: Path) -> dict[str, float]:
    """Default of every r3_cmc parameter, from the MPxx/IPxx declarations of r3_cmc.va and
    the `$simparam` fallbacks of its macros file."""
    text = va.read_text()
    macros = va.with_name("r3_cmc_macros.include")
    simpar: dict[str, float] = {}
    if macros.exists():
        for name, val in re.findall(r'`define\s+(\w+)\s+\$simparam\("\w+"\s*,\s*([^)]+)\)',
                                    macros.read_text()):
            simpar[name] = float(val)
    out: dict[str, float] = {}
    for name, val in re.findall(r"`[MI]P[RI]\w\w\(\s*(\w+)\s*,\s*([^,]+?)\s*,", text):
        v = val.strip()
        if v.startswith("`"):
            if v[1:] in simpar:
                out[name.lower()] = simpar[v[1:]]
            continue
        try:
            out[name.lower()] = float(v)
        except ValueError:
            pass
    if "rsh" not in out or "xw" not in out:
        raise RppdError(f"{va}: no r3_cmc parameter declarations found")
    return out


def load_model(model_dir: str | Path | None = None, va_file: str | Path | None = None) -> RppdModel:
    """Parse cornerRES.lib, the rppd subcircuit it includes, and the r3_cmc defaults."""
    mdir = Path(model_dir) if model_dir else KIT_MODELS
    corner = mdir / CORNER_FILE
    if not corner.exists():
        raise RppdError(f"no {corner}")
    sections: dict[str, CornerSection] = {}
    cur: CornerSection | None = None
    for s in spice_lines(corner):
        low = s.lower()
        if low.startswith(".lib "):
            cur = CornerSection(s.split()[1], {}, [])
        elif low.startswith(".endl"):
            if cur is not None:
                sections[cur.name] = cur
            cur = None
        elif cur is not None and low.startswith(".param"):
            cur.params.update(assignments(s[len(".param"):]))
        elif cur is not None and low.startswith(".include"):
            cur.includes.append(s.split(None, 1)[1].strip().strip("'\""))
    typ = sections.get(RES_CORNERS["typ"])
    if typ is None:
        raise RppdError(f"{corner}: no section {RES_CORNERS['typ']}")
    model_file = None
    for inc in typ.includes:
        f = (mdir / inc)
        if f.exists() and re.search(rf"^\.subckt\s+{SUBCKT}\b", f.read_text(), re.I | re.M):
            model_file = f
    if model_file is None:
        raise RppdError(f"{corner}: section {typ.name} includes no file with .subckt {SUBCKT}")
    for name in RES_CORNERS.values():
        if name not in sections:
            raise RppdError(f"{corner}: no section {name}")
        incs = [(mdir / i).resolve() for i in sections[name].includes]
        if model_file.resolve() not in incs:
            raise RppdError(f"{corner}: section {name} does not include {model_file.name}")

    pins: list[str] = []
    sub_params: list[tuple[str, str]] = []
    inst: dict[str, str] = {}
    model_name, model_params = "", {}
    inside = False
    for s in spice_lines(model_file):
        low = s.lower()
        tok = s.split()
        if low.startswith(".subckt") and tok[1].lower() == SUBCKT:
            inside, pins = True, [t for t in tok[2:] if "=" not in t]
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            break
        if low.startswith(".param"):
            sub_params += assignments(s[len(".param"):])
        elif low.startswith(".model"):
            model_name = tok[1].lower()
            if tok[2].lower() != "r3_cmc":
                raise RppdError(f"{model_file}: rppd model {model_name} is {tok[2]}, not r3_cmc")
            model_params = dict(assignments(s.split(None, 3)[3] if len(tok) > 3 else ""))
        elif low[0] in "nr" and not low.startswith("."):
            head = s.split("=", 1)[0].split()
            inst = dict(assignments(s[len(" ".join(head[:-1])):]))
            inst["_model"] = head[-2] if len(head) > 1 else ""
    if not (pins and sub_params and inst and model_params):
        raise RppdError(f"{model_file}: could not read .subckt {SUBCKT}")
    inst_model = inst.pop("_model").lower()
    if inst_model != model_name:
        raise RppdError(f"{model_file}: instance model {inst_model} != .model {model_name}")
    va = Path(va_file) if va_file else KIT_VA
    return RppdModel(mdir, corner, model_file, va, sections, pins, sub_params, inst,
                     model_name, model_params, _va_defaults(va))


# --------------------------------------------------------------------------
# ngspice

Geometry = tuple[float, float, float, float, float]   # w, l, ps, b, m (SI)


def ngspice_resistance(geoms: list[Geometry], section: str, model_dir: str | Path | None = None,
                       volts: float = BENCH_V, temp: float | None = None,
                       model: RppdModel | None = None) -> dict[Geometry, float]:
    """R = V/I of each geometry from one ngspice DC operating point at ``section``: the kit's
    cornerRES.lib (or the copy in ``model_dir``) by absolute path, one rppd per geometry with
    ``volts`` across it and its substrate terminal at 0 V, T = the model's tnom."""
    model = model or load_model(model_dir)
    uniq = sorted(set(geoms))
    t = model.tnom() if temp is None else temp
    lines = [f"* udsel rppd DC bench, {section}",
             f".lib {model.corner_file.resolve()} {section}",
             f".temp {t:g}"]
    for i, (w, l, ps, b, m) in enumerate(uniq):
        lines.append(f"V{i} n{i} 0 {volts:g}")
        lines.append(f"X{i} n{i} 0 0 {SUBCKT} w={w:.6g} l={l:.6g} ps={ps:.6g} b={b:.6g} m={m:.6g}")
    lines += [".control", "op"]
    lines += [f"let rdev{i} = {volts:g}/(-i(v{i}))" for i in range(len(uniq))]
    lines += ["set wr_vecnames", "set wr_singlescale",
              "wrdata rppd.txt " + " ".join(f"rdev{i}" for i in range(len(uniq))),
              "echo RESULT done 1", ".endc", ".end"]
    tables: dict = {}
    run_deck("\n".join(lines) + "\n", collect=("rppd.txt",), tables=tables, timeout=300)
    if "rppd.txt" not in tables:
        raise RppdError(f"ngspice wrote no rppd.txt ({section})")
    tab = tables["rppd.txt"]
    return {g: tab[f"rdev{i}"][0] for i, g in enumerate(uniq)}


# --------------------------------------------------------------------------
# ihp-gdsfactory's estimate

@dataclass
class Estimate:
    sheet: float
    source: str         # file, relative to site-packages
    version: str
    formula: str


def gdsfactory_estimate() -> Estimate:
    """The sheet resistance ihp-gdsfactory's rppd cell estimates with: the assignment
    ``SHEET_RESISTANCE = ...`` inside ``rppd()`` of ihp/cells/resistors.py, read with ast."""
    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        raise RppdError("ihp-gdsfactory (package ihp) is not installed")
    pkg = Path(list(spec.submodule_search_locations)[0])
    src = pkg / "cells" / "resistors.py"
    tree = ast.parse(src.read_text())
    fn = next((n for n in tree.body if isinstance(n, ast.FunctionDef) and n.name == SUBCKT), None)
    if fn is None:
        raise RppdError(f"{src}: no function rppd")
    sheet = None
    formula = ""
    for n in ast.walk(fn):
        if isinstance(n, ast.Assign) and len(n.targets) == 1 and isinstance(n.targets[0], ast.Name):
            if n.targets[0].id == "SHEET_RESISTANCE" and isinstance(n.value, ast.Constant):
                sheet = float(n.value.value)
            if n.targets[0].id == "resistance" and "SHEET_RESISTANCE" in ast.unparse(n.value):
                formula = ast.unparse(n)
    if sheet is None or not formula:
        raise RppdError(f"{src}: rppd() has no SHEET_RESISTANCE constant / resistance formula")
    return Estimate(sheet, str(src.relative_to(pkg.parent)),
                    importlib.metadata.version("ihp-gdsfactory"), formula)


# --------------------------------------------------------------------------
# the library's resistors

@dataclass
class Row:
    cell: str
    device: str
    geom: Geometry
    nets: tuple[str, str]
    model: dict[str, float] = field(default_factory=dict)     # corner -> closed form
    ngspice: dict[str, float] = field(default_factory=dict)   # corner -> ngspice (BENCH_V)
    estimate: float = float("nan")
    ext_geom: Geometry | None = None
    extracted: float | None = None


def rppd_cells() -> list[str]:
    """The library's cells (their records) whose netlist has an rppd device, by name."""
    from ..cells import record
    return sorted(c for c in record.cells()
                  if any(d.model == SUBCKT for d in load_spec(c).devices.values()))


def _geom(params: dict[str, float]) -> Geometry:
    return (params["w"], params["l"], params.get("ps", 0.0), params.get("b", 0.0),
            params.get("m", 1.0))


def target_notes(cell: str) -> list[str]:
    """Comment lines of the cell's netlist that state a resistance (contain 'ohm')."""
    text = (NETLIST_DIR / f"{cell}.cdl").read_text()
    return [ln.lstrip("* ").rstrip() for ln in text.splitlines()
            if ln.startswith("*") and not ln.startswith("*.") and re.search(r"\bohm", ln, re.I)]


def _match_extracted(cell: str, rows: list[Row], ext) -> None:
    """Pair each CDL rppd with an extracted one: same terminal nets where they are pins
    (internal nets differ in name), then the nearest geometry."""
    spec = load_spec(cell)
    pins = {p.upper() for p in spec.ports}
    ext_pins = {p.upper() for p in ext.pins}

    def key(a: str, b: str, pinset: set[str]) -> tuple[str, ...]:
        return tuple(sorted(n.upper() if n.upper() in pinset else "*" for n in (a, b)))

    pool = [d for d in ext.devices if d.kind == "res"]
    if len(pool) != len(rows):
        raise RppdError(f"{cell}: {len(pool)} rppd extracted, {len(rows)} in the netlist")
    for r in rows:
        k = key(*r.nets, pins)
        cands = [d for d in pool if key(d.nodes[0], d.nodes[1], ext_pins) == k]
        if not cands:
            raise RppdError(f"{cell}: no extracted rppd between {k} for {r.device}")
        def dist(d):
            g = (d.p("w"), d.p("l"), d.p("ps", 0.0), d.p("b", 0.0), d.p("m", 1.0))
            return (sum(abs(x - y) for x, y in zip(g, r.geom)), d.name)
        best = min(cands, key=dist)
        pool.remove(best)
        r.ext_geom = (best.p("w"), best.p("l"), best.p("ps", 0.0), best.p("b", 0.0),
                      best.p("m", 1.0))


@dataclass
class Report:
    model: RppdModel
    estimate: Estimate
    rows: list[Row]
    cells: list[str]
    failures: dict[str, str]            # cell -> why its extraction failed
    small_signal: dict[str, dict[Geometry, float]]   # corner -> ngspice at 1 mV


def collect(model_dir: str | Path | None = None, cells: list[str] | None = None,
            extracted: bool = True) -> Report:
    model = load_model(model_dir)
    est = gdsfactory_estimate()
    cells = cells or rppd_cells()
    rows: list[Row] = []
    for cell in cells:
        for d in load_spec(cell).devices.values():
            if d.model == SUBCKT:
                rows.append(Row(cell, d.name, _geom(d.params), (d.nets["A"], d.nets["B"])))
    geoms = sorted({r.geom for r in rows})
    ng = {c: ngspice_resistance(geoms, sec, model=model) for c, sec in RES_CORNERS.items()}
    small = {c: ngspice_resistance(geoms, sec, model=model, volts=1e-3)
             for c, sec in RES_CORNERS.items()}
    for r in rows:
        w, l, ps, b, m = r.geom
        r.model = {c: model.resistance(sec, w, l, ps, b, m) for c, sec in RES_CORNERS.items()}
        r.ngspice = {c: ng[c][r.geom] for c in RES_CORNERS}
        r.estimate = est.sheet * l / w / m
    failures: dict[str, str] = {}
    if extracted:
        from ..extraction.pex import extract, parse_pex
        for cell in cells:
            crow = [r for r in rows if r.cell == cell]
            try:
                _match_extracted(cell, crow, parse_pex(extract(cell).spice))
            except Exception as exc:     # noqa: BLE001 -- reported in the doc, and fails main
                first = (str(exc).strip().splitlines() or [type(exc).__name__])[0]
                failures[cell] = f"{type(exc).__name__}: {first}"
                for r in crow:
                    r.ext_geom = None
        eg = sorted({r.ext_geom for r in rows if r.ext_geom is not None})
        if eg:
            ext_r = ngspice_resistance(eg, RES_CORNERS["typ"], model=model)
            for r in rows:
                if r.ext_geom is not None:
                    r.extracted = ext_r[r.ext_geom]
    return Report(model, est, rows, cells, failures, small)


# --------------------------------------------------------------------------
# docs/rppd.md

def _key(g: Geometry) -> tuple[int, ...]:
    """A geometry on a 0.1 nm grid (the extracted w/l carry float noise)."""
    return tuple(round(x * 1e10) for x in g)


def _um(x: float) -> str:
    return f"{x * 1e6:.4g}"


def _rel(model: RppdModel, path: Path) -> str:
    try:
        return "$PDK_ROOT/" + str(path.resolve().relative_to(Path(PDK_ROOT).resolve()))
    except ValueError:
        return str(path)


def render(rep: Report) -> str:
    m = rep.model
    sec = RES_CORNERS
    sheets = {c: m.sheet(s) for c, s in sec.items()}
    p = m.parts(sec["typ"], 1e-6, 1e-6)
    sub = dict(m.sub_params)
    d_1v = max((abs(r.ngspice[c] - r.model[c]) / r.ngspice[c] for r in rep.rows for c in sec),
               default=0.0)
    d_ss = max((abs(rep.small_signal[c][r.geom] - r.model[c]) / rep.small_signal[c][r.geom]
                for r in rep.rows for c in sec), default=0.0)
    est = rep.estimate
    out = [
        "# rppd resistors of the Udsel library",
        "",
        "Generated by `python -m udsel.characterisation.rppd` (do not edit by hand); "
        "`tests/test_rppd.py` checks that this file equals a regeneration.",
        "",
        f"* Kit model, read at run time: `{_rel(m, m.corner_file)}` (sections "
        + ", ".join(f"{s} = {c}" for c, s in sec.items())
        + f"), subcircuit `{SUBCKT}` in `{_rel(m, m.model_file)}` (r3_cmc `.model "
        f"{m.model_name}`), r3_cmc defaults from `{_rel(m, m.va_file)}`.",
        f"* Sheet resistance `{SHEET_PARAM}`: "
        + ", ".join(f"{sec[c]} {sheets[c]:g} ohm/sq" for c in sec) + ".",
        f"* Width/length corrections: subcircuit weff = `{sub['weff']}`, leff = `{sub['leff']}`, "
        f"kappa = `{sub['kappa']}`; r3_cmc xw = {m.param(m.instance(sec['typ'], 1e-6, 1e-6), 'xw'):g} um"
        f" (so weff_um = w_um + {p['weff_um'] - p['w_um']:.4g} um in total).",
        f"* End term: rc = `{m.model_params['rc']}` with rz = `{sub['rz']}`, rzspec = "
        f"`{sub['rzspec']}`, per end, c1 = c2 = {m.param(m.instance(sec['typ'], 1e-6, 1e-6), 'c1'):g}"
        f" (a 1 um wide device: {p['ends']:.4g} ohm for both ends).",
        f"* model: closed form at zero bias, T = tnom = {p['tnom']:g} C: R = [rsh * leff_um/weff_um"
        " + (rc + rcw/w_um)/c1 + (rc + rcw/w_um)/c2] / m (r3_cmc.va, initializeInstance; "
        f"rcw = {m.param(m.instance(sec['typ'], 1e-6, 1e-6), 'rcw'):g}).",
        f"* ngspice: ngspice DC operating point, {BENCH_V:g} V across the device, substrate at 0 V, "
        f"T = {p['tnom']:g} C, R = V/I; kit `.spiceinit` plus `set num_threads=1`.",
        f"  Closed form vs ngspice, all corners: max |diff| {d_1v * 100:.3f} % at {BENCH_V:g} V "
        f"(r3_cmc bias dependence: depletion and velocity saturation), "
        f"{d_ss * 1e6:.2f} ppm at 1 mV.",
        f"* 300 ohm/sq est.: R = {est.sheet:g} ohm/sq * l / w (/ m), the estimate of ihp-gdsfactory "
        f"{est.version}, `{est.source}`, rppd(): `SHEET_RESISTANCE = {est.sheet:g}`, "
        f"`{est.formula}` with n_squares = dy / dx (no end term, no width offset).",
        "* extracted: kpex 2.5D (`udsel.extraction.pex.extract`) of build/gds/<cell>.gds; "
        f"ngspice at {sec['typ']} (same bench) on the extracted w, l, ps, b, m.",
        "  delta = extracted - ngspice (netlist), in %.",
        "",
    ]
    if rep.failures:
        out += ["**Extraction FAILED** for: "
                + "; ".join(f"{c} ({why})" for c, why in sorted(rep.failures.items())), ""]
    hdr = ["cell", "device", "w (um)", "l (um)", f"model {sec['typ']}",
           f"model {sec['slow']} (slow)", f"model {sec['fast']} (fast)",
           f"ngspice {sec['typ']}", f"{est.sheet:g} ohm/sq est.", f"extracted {sec['typ']}",
           "delta"]
    out += ["| " + " | ".join(hdr) + " |", "|" + "---|" * len(hdr)]
    for r in rep.rows:
        w, l, ps, b, mm = r.geom
        dev = r.device + (f" (b={b:g}, ps={_um(ps)} um)" if b else "") + (f" (m={mm:g})" if mm != 1 else "")
        if r.extracted is None:
            ext, delta = "FAILED", "-"
        else:
            ext = f"{r.extracted:.2f}"
            if _key(r.ext_geom) != _key(r.geom):
                ew, el = r.ext_geom[0], r.ext_geom[1]
                ext += f" (w {_um(ew)}, l {_um(el)})"
            delta = f"{(r.extracted - r.ngspice['typ']) / r.ngspice['typ'] * 100:+.3f} %"
        out.append("| " + " | ".join([
            r.cell, dev, _um(w), _um(l), f"{r.model['typ']:.2f}", f"{r.model['slow']:.2f}",
            f"{r.model['fast']:.2f}", f"{r.ngspice['typ']:.2f}", f"{r.estimate:.2f}", ext, delta,
        ]) + " |")
    out += ["", "Resistances in ohm.", "", "## Values stated in the netlists", ""]
    for cell in rep.cells:
        notes = target_notes(cell)
        if notes:
            out.append(f"* {cell}: " + " / ".join(f"\"{n}\"" for n in notes))
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model-dir", default=None,
                    help="directory with cornerRES.lib and the resistor model files "
                         "(default: the kit's libs.tech/ngspice/models)")
    ap.add_argument("--out", default=str(DOC))
    args = ap.parse_args(argv)
    os.environ["PDK"] = PDK
    rep = collect(args.model_dir)
    atomic_write(Path(args.out), render(rep))
    print(f"wrote {args.out}: {len(rep.rows)} rppd devices in {len(rep.cells)} cells")
    for cell, why in sorted(rep.failures.items()):
        print(f"extraction FAILED for {cell}: {why}", file=sys.stderr)
    return 1 if rep.failures else 0


if __name__ == "__main__":
    sys.exit(main())
