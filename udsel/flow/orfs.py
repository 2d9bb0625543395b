"""Udsel blocks through OpenROAD-flow-scripts (ORFS, platform ihp-sg13g2) with flow/orfs/udsel.mk.

ORFS's own make runs a design of flow/orfs/designs/ (its config.mk includes the fragment) into
build/orfs/<design>/ (WORK_HOME); the flow reads only lef/, lib/, the built GDS and the fragment.
Then the kit's DRC (--no_density, one thread) and the kit's LVS check the final GDS (the flow's
`make lvs` fails as installed; run_lvs.py exits 0 on a mismatch, so the verdict comes from its
log). The LVS reference is written here: for a structural design (SYNTH_NETLIST_FILES) from its
own Verilog, else from the flow's netlist (6_final.v), in both cases with every DEF component
that has devices but no Verilog instance (the kit's decap fillers); the Udsel cells from
netlists/ (tap/guard in their block view, udsel.flow.block.substrate_view), the kit's cells from
the kit's stdcell CDL, all inlined in one file.

    python -m udsel.flow.orfs DESIGN

Every stage prints its wall time; the summary goes to build/orfs/<design>/summary.json.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .block import BlockError, substrate_view
from .build import BUILD, ROOT
from ..technology.kit import use_kit

ORFS_DIR = ROOT / "flow" / "orfs"
DESIGNS = ORFS_DIR / "designs"
OUT = BUILD / "orfs"
NETLIST_DIR = ROOT / "netlists"
PLATFORM = "ihp-sg13g2"
# the hooks a user's config gets from the fragment (docs/integration.md lists the same)
HOOK_VARS = ("SYNTH_CANONICALIZE_TCL", "PRE_FLOORPLAN_TCL", "MAKE_TRACKS", "TAPCELL_TCL",
             "PDN_TCL", "POST_PDN_TCL")


class OrfsError(BlockError):
    pass


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def kit_cdl() -> Path:
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
            / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl")


def results_dir(design: str, work: Path | None = None) -> Path:
    work = work or OUT / design
    return work / "results" / PLATFORM / design / "base"


def logs_dir(design: str, work: Path | None = None) -> Path:
    work = work or OUT / design
    return work / "logs" / PLATFORM / design / "base"


# ----------------------------------------------------------------------------- the fragment
def fragment_hooks(mk: Path = ORFS_DIR / "udsel.mk") -> dict[str, str]:
    """Hook variables the fragment sets: name -> script file name."""
    out = {}
    for m in re.finditer(r"^export\s+(\w+)\s*:?=\s*\$\(UDSEL_ORFS\)/scripts/(\S+)\s*$",
                         mk.read_text(), re.M):
        out[m.group(1)] = m.group(2)
    return out


# ----------------------------------------------------------------------------- make
def run_make(design: str, *, config: Path | None = None, work: Path | None = None,
             target: str = "", jobs: int = 2, log=print) -> dict:
    """ORFS's make for one design, from a clean WORK_HOME; returns times and the UDSEL lines."""
    config = config or DESIGNS / design / "config.mk"
    work = work or OUT / design
    if not config.exists():
        raise OrfsError(f"{config}: no such design config")
    if not (flow_home() / "Makefile").exists():
        raise OrfsError(f"FLOW_HOME {flow_home()}: no ORFS Makefile")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", FLOW_HOME=str(flow_home()), NUM_CORES=str(jobs),
               UDSEL_HOME=str(ROOT))
    cmd = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
           f"FLOW_HOME={flow_home()}", f"NUM_CORES={jobs}"] + ([target] if target else [])
    t0 = time.perf_counter()
    with open(work / "make.log", "w") as f:
        p = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    dt = time.perf_counter() - t0
    text = (work / "make.log").read_text(errors="replace")
    if p.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise OrfsError(f"ORFS make {target or 'all'} for {design} failed (exit {p.returncode}); "
                        f"see {work / 'make.log'}\n{tail}")
    lines = []
    for lg in sorted(logs_dir(design, work).glob("*.log")):
        lines += [ln for ln in lg.read_text(errors="replace").splitlines() if ln.startswith("UDSEL")]
    for ln in lines:
        log(f"    {ln}")
    return {"seconds": round(dt, 1), "udsel_lines": lines}


def route_violations(design: str, work: Path | None = None) -> int:
    """TritonRoute's violation count at the end of detailed routing (5_2_route.log)."""
    text = (logs_dir(design, work) / "5_2_route.log").read_text(errors="replace")
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise OrfsError(f"{design}: no violation count in 5_2_route.log")
    return int(counts[-1])


# ----------------------------------------------------------------------------- netlists
@dataclass
class Inst:
    cell: str
    name: str
    conns: dict[str, str]


@dataclass
class Netlist:
    name: str
    ports: list[str]
    instances: list[Inst] = field(default_factory=list)


def _ident(s: str) -> str:
    """A Verilog identifier (escaped or not) as a CDL-safe name."""
    s = s.strip()
    if s.startswith("\\"):
        s = s[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", s)


def read_netlist(path: Path) -> Netlist:
    """A flat structural Verilog module (hand-written or OpenROAD's write_verilog): ports,
    instances with named connections; escaped names made CDL-safe; an empty connection is None."""
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise OrfsError(f"{path}: no module")
    ports = []
    for part in m.group(2).split(","):
        words = part.split()
        if words:
            ports.append(_ident(words[-1]))
    net = Netlist(m.group(1), ports)
    body = m.group(3)
    # statements end with ';' but an escaped identifier may hold none; split on ';' outside escapes
    for st in _statements(body):
        st = st.strip()
        if not st or re.match(r"(wire|input|output|inout|reg|assign|supply[01])\b", st):
            if st.startswith("assign"):
                raise OrfsError(f"{path}: assign is not structural: {st!r}")
            continue
        im = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", st, re.S)
        if not im:
            raise OrfsError(f"{path}: cannot read statement {st!r}")
        conns = {}
        for pin, n in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]*)\s*\)", im.group(3)):
            conns[pin] = _ident(n) if n.strip() else None
        net.instances.append(Inst(im.group(1), _ident(im.group(2)), conns))
    return net


def _statements(body: str) -> list[str]:
    out, cur, i = [], [], 0
    while i < len(body):
        c = body[i]
        if c == "\\":  # escaped identifier: up to the next white space
            j = i
            while j < len(body) and not body[j].isspace():
                j += 1
            cur.append(body[i:j])
            i = j
            continue
        if c == ";":
            out.append("".join(cur))
            cur = []
        else:
            cur.append(c)
        i += 1
    out.append("".join(cur))
    return out


def read_def_components(def_path: Path) -> dict[str, str]:
    """DEF COMPONENTS: instance name (CDL-safe) -> master."""
    return read_def_components_text(def_path.read_text(), str(def_path))


def read_def_components_text(text: str, where: str = "DEF") -> dict[str, str]:
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not sec:
        raise OrfsError(f"{where}: no COMPONENTS")
    return {_ident(m.group(1).replace("\\", "")): m.group(2)
            for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)", sec.group(1), re.M)}


def read_subckts(text: str) -> dict[str, tuple[list[str], str, bool]]:
    """.SUBCKT name -> (pins, text of the definition, has devices)."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b[^\n]*", text,
                         re.I | re.M | re.S):
        body = m.group(3)
        devices = any(ln.strip() and ln.strip()[0] in "MRCQDXmrcqdx"
                      for ln in body.splitlines() if not ln.strip().startswith("*"))
        out[m.group(1)] = (m.group(2).split(), m.group(0), devices)
    return out


def cell_library(cells: set[str], netlist_dir: Path = NETLIST_DIR) -> dict[str, tuple[list[str], str, bool]]:
    """The subcircuits of the cells used: Udsel from netlists/ (tap/guard: block view), kit cells
    from the kit's stdcell CDL. A cell found in neither is an error naming it."""
    lib = {}
    kit = None
    for c in sorted(cells):
        src = netlist_dir / f"{c}.cdl"
        if c.startswith("udsel_"):
            if not src.exists():
                raise OrfsError(f"{c}: no netlist {src}")
            text = src.read_text()
            text = substrate_view(text) or text
            lib.update({k: v for k, v in read_subckts(text).items() if k == c})
        else:
            if kit is None:
                if not kit_cdl().exists():
                    raise OrfsError(f"kit stdcell CDL missing: {kit_cdl()}")
                kit = read_subckts(kit_cdl().read_text())
            if c in kit:
                lib[c] = kit[c]
        if c not in lib:
            raise OrfsError(f"{c}: no subcircuit in netlists/ or {kit_cdl()}")
    return lib


SUPPLY_NETS = {"VCC": "VCC", "VSS": "VSS", "VDD": "VDD"}


def write_reference(net: Netlist, comps: dict[str, str], path: Path,
                    netlist_dir: Path = NETLIST_DIR) -> Path:
    """LVS reference: one X line per instance of ``net`` and per DEF component with devices that
    the netlist lacks (supply pins only), subcircuits inlined. Supplies join the block's nets of
    the same name; a signal pin left open gets a net of its own (nc_<inst>_<pin>)."""
    names = {i.name for i in net.instances}
    extra = {n: m for n, m in comps.items() if n not in names}
    lib = cell_library({i.cell for i in net.instances} | set(extra.values()), netlist_dir)
    lines = [f"* {net.name}: LVS reference written by udsel/flow/orfs.py", ""]
    for c in sorted(lib):
        lines += [lib[c][1].strip(), ""]
    supplies = set()
    xs = []
    for inst in net.instances:
        pins = lib[inst.cell][0]
        unknown = set(inst.conns) - set(pins)
        if unknown:
            raise OrfsError(f"{inst.name}: {inst.cell} has no pin {sorted(unknown)}")
        nets = []
        for p in pins:
            if p in SUPPLY_NETS and not inst.conns.get(p):
                supplies.add(p)
                nets.append(SUPPLY_NETS[p])
            elif inst.conns.get(p):
                nets.append(inst.conns[p])
            else:
                nets.append(f"nc_{inst.name}_{p}")
        xs.append(f"X{inst.name} {' '.join(nets)} {inst.cell}")
    n_extra = 0
    for name, cell in sorted(extra.items()):
        pins, _, devices = lib[cell]
        if not devices:
            continue
        if not set(pins) <= set(SUPPLY_NETS):
            raise OrfsError(f"{name}: {cell} is placed but not in the netlist, and has signal pins")
        supplies |= set(pins)
        xs.append(f"X{name} {' '.join(pins)} {cell}")
        n_extra += 1
    ports = net.ports + sorted(supplies)
    lines += [f".SUBCKT {net.name} {' '.join(ports)}"] + xs + [f".ENDS {net.name}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines))
    os.replace(tmp, path)
    return path


def udsel_instances(path: Path) -> dict[str, str]:
    """Udsel instances of a design's Verilog (behavioural code around them is allowed): name -> cell."""
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return {m.group(2): m.group(1) for m in re.finditer(r"^\s*(udsel_\w+)\s+(\w+)\s*\(", text, re.M)}


def missing_instances(source: dict[str, str], placed: dict[str, str]) -> list[str]:
    """Udsel instances of the source that the flow's result lacks (or holds as another cell):
    what a flow dropping taps or the CML path would leave."""
    return sorted(f"{n} ({c})" for n, c in source.items() if placed.get(n) != c)


def source_netlist(design: str) -> Path:
    """The design's Verilog as its config.mk names it (VERILOG_FILES, one file)."""
    cfg = (DESIGNS / design / "config.mk").read_text()
    m = re.search(r"^export VERILOG_FILES\s*=\s*(\S+)\s*$", cfg, re.M)
    if not m:
        raise OrfsError(f"{design}: config.mk names no VERILOG_FILES")
    return Path(m.group(1).replace("$(UDSEL_HOME)", str(ROOT)))


def is_structural(design: str) -> bool:
    return bool(re.search(r"^export SYNTH_NETLIST_FILES\b", (DESIGNS / design / "config.mk").read_text(), re.M))


# ----------------------------------------------------------------------------- DEF checks
def def_rows(def_text: str) -> list[tuple[str, str, int, int, str, int, int]]:
    """ROW name site x y orient count step."""
    return [(m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5), int(m.group(6)),
             int(m.group(7)))
            for m in re.finditer(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0",
                                 def_text, re.M)]


def misplaced(def_text: str, sites: dict[str, str]) -> list[str]:
    """Components not on a row of their own site: a Udsel cell (SYMMETRY X) on a UdselSite row in
    that row's orientation, a kit cell on a CoreSite row (also flipped in x). ``sites`` maps a
    master to its LEF site; masters without one are not checked."""
    rows = def_rows(def_text)
    allowed = {"N": {"N", "FN"}, "FS": {"FS", "S"}}
    bad = []
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)\s+\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)",
                         def_text, re.M):
        name, master, x, y, o = m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)
        site = sites.get(master)
        if site is None:
            continue
        ok = any(r[1] == site and r[3] == y and r[2] <= x < r[2] + r[5] * r[6]
                 and (o == r[4] if site == "UdselSite" else o in allowed.get(r[4], {r[4]}))
                 for r in rows)
        if not ok:
            bad.append(f"{name} ({master}) at ({x}, {y}) {o}")
    return bad


def master_sites(lefs: list[Path]) -> dict[str, str]:
    out = {}
    for lef in lefs:
        for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", lef.read_text(), re.S | re.M):
            s = re.search(r"^\s+SITE (\S+) ;", m.group(2), re.M)
            if s:
                out[m.group(1)] = s.group(1)
    return out


def def_tracks(def_text: str) -> dict[tuple[str, str], tuple[int, int, int]]:
    """TRACKS axis start count step layer -> {(layer, axis): (start, count, step)}."""
    return {(m.group(5), m.group(1)): (int(m.group(2)), int(m.group(3)), int(m.group(4)))
            for m in re.finditer(r"^TRACKS (X|Y) (-?\d+) DO (\d+) STEP (\d+) LAYER (\S+) ;", def_text, re.M)}


def off_grid_tracks(def_text: str, lef: Path) -> list[str]:
    """Metal3/Metal5 horizontal tracks that miss the Udsel cells' Metal3 pin grid (the offset of
    the pins' centres modulo the track step, read from the LEF)."""
    text = lef.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    dbu = int(units.group(1)) if units else 1000
    centres = set()
    for pin in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.S | re.M):
        if "USE SIGNAL" not in pin.group(2):
            continue
        for lay in re.finditer(r"LAYER (\S+) ;\n((?:\s+RECT [^\n]*\n)+)", pin.group(2)):
            if lay.group(1) != "Metal3":
                continue
            for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", lay.group(2)):
                centres.add(round((float(r[1]) + float(r[3])) / 2 * dbu))
    tr = def_tracks(def_text)
    bad = []
    for layer in ("Metal3", "Metal5"):
        t = tr.get((layer, "Y"))
        if t is None:
            bad.append(f"{layer}: no Y tracks")
            continue
        start, _, step = t
        offs = {(c - start) % step for c in centres}
        if offs != {0}:
            bad.append(f"{layer}: tracks from {start} step {step} dbu miss pin centres (offsets {sorted(offs)[:4]})")
    return bad


# ----------------------------------------------------------------------------- supply domains
def lef_pins(lefs: list[Path]) -> dict[str, dict[str, tuple[str, str, list[tuple[str, tuple[float, ...]]]]]]:
    """MACRO -> PIN -> (DIRECTION, USE, [(layer, rect in um)])."""
    out: dict = {}
    for lef in lefs:
        for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", lef.read_text(), re.S | re.M):
            pins = {}
            for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1", m.group(2), re.S | re.M):
                d = re.search(r"DIRECTION (\w+)", p.group(2))
                u = re.search(r"USE (\w+)", p.group(2))
                shapes = []
                for lay in re.finditer(r"LAYER (\S+) ;\n((?:\s+RECT [^\n]*\n)+)", p.group(2)):
                    for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", lay.group(2)):
                        shapes.append((lay.group(1), tuple(float(v) for v in r)))
                pins[p.group(1)] = (d.group(1) if d else "", u.group(1) if u else "SIGNAL", shapes)
            out[m.group(1)] = pins
    return out


def udsel_pin_level(cell: str, pin: str) -> str:
    """The level a Udsel cell's signal pin takes or drives (netlists/<cell>.toml: data, select,
    cmos = 0/VCC, cmos12 = the kit's 0/VDD); A_P/A_N are port A."""
    from ..cells import record
    r = record.load(cell)
    names = {p.name: p for p in r.ports}
    base = pin if pin in names else re.sub(r"_[PN]$", "", pin)
    if base not in names:
        raise OrfsError(f"{cell}: no port {pin} in netlists/{cell}.toml")
    return names[base].level or "data"


def level_crossings(net: Netlist, pins: dict) -> list[str]:
    """Signals between the kit's cells (sg13g2_*, VDD 1.2 V) and Udsel cells at another level:
    a Udsel pin on a net with a kit cell's pin must be a cmos12 one (udsel_ls12's A,
    udsel_cml2cmos12's Z); every other Udsel pin is CML or 0/VCC CMOS (netlists/<cell>.toml).
    ``pins``: lef_pins of lef/udsel.lef and the kit's stdcell LEF (directions, uses)."""
    on: dict[str, list[tuple[Inst, str]]] = {}
    for inst in net.instances:
        mp = pins.get(inst.cell)
        if mp is None:
            raise OrfsError(f"{inst.name}: no LEF macro {inst.cell}")
        for p, n in inst.conns.items():
            if n and p in mp and mp[p][1] == "SIGNAL":
                on.setdefault(n, []).append((inst, p))
    bad = []
    for n, ends in sorted(on.items()):
        kit = [(i, p) for i, p in ends if not i.cell.startswith("udsel_")]
        if not kit:
            continue
        for i, p in ends:
            if i.cell.startswith("udsel_") and udsel_pin_level(i.cell, p) != "cmos12":
                k, kp = kit[0]
                bad.append(f"{i.name}.{p} ({i.cell}, {udsel_pin_level(i.cell, p)} level) on {n} "
                           f"with {k.name}.{kp} ({k.cell}, VDD 1.2 V)")
    return bad


_ORIENT = {"N": (1, 0, 0, 1), "S": (-1, 0, 0, -1), "FN": (-1, 0, 0, 1), "FS": (1, 0, 0, -1)}


def vdd_pin_wires(def_text: str, pins: dict) -> tuple[list[str], list[str]]:
    """Udsel cells with a VDD pin (Metal3) and whether the VDD special net reaches it: a Via3
    inside the pin, a Metal4 wire from it up to a Via3/Via2/Via1 stack on a VDD Metal1 rectangle
    (what flow/orfs/scripts/vss_join.tcl draws). Returns (connected, unconnected) instance names."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    dbu = int(units.group(1)) if units else 1000
    sec = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", def_text, re.S | re.M)
    vnet = re.search(r"^\s*- VDD\b(.*?);\s*$", sec.group(1), re.S | re.M) if sec else None
    vias, m4, m1 = [], [], []
    if vnet:
        body = vnet.group(1)
        for seg in re.finditer(r"(?:ROUTED|NEW) (Metal\d) (\d+) \+ SHAPE \w+ ([^N;+]*?)(?=\s+NEW|\s+\+|\s*$)",
                               body, re.S):
            layer, w, rest = seg.group(1), int(seg.group(2)), seg.group(3)
            pts = re.findall(r"\( (-?\d+|\*) (-?\d+|\*)(?: -?\d+)? \)", rest)
            via = re.search(r"\)\s+(\S+)\s*$", rest)
            if not pts:
                continue
            x0, y0 = int(pts[0][0]), int(pts[0][1])
            if len(pts) == 2 and not via:
                x1 = x0 if pts[1][0] == "*" else int(pts[1][0])
                y1 = y0 if pts[1][1] == "*" else int(pts[1][1])
                h = w // 2
                if x0 == x1:
                    box = (x0 - h, min(y0, y1), x0 + h, max(y0, y1))
                else:
                    box = (min(x0, x1), y0 - h, max(x0, x1), y0 + h)
                (m4 if layer == "Metal4" else m1 if layer == "Metal1" else []).append(box)
            elif via:
                vias.append((via.group(1), x0, y0))
    v3 = [(x, y) for n, x, y in vias if "via3" in n.lower()]
    v1 = [(x, y) for n, x, y in vias if "via1" in n.lower()]
    v2 = {(x, y) for n, x, y in vias if "via2" in n.lower()}
    inside = lambda x, y, b: b[0] <= x <= b[2] and b[1] <= y <= b[3]
    good, bad = [], []
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(udsel_\S+)\s+\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)",
                         def_text, re.M):
        name, master, ix, iy, o = m.group(1), m.group(2), int(m.group(3)), int(m.group(4)), m.group(5)
        vp = pins.get(master, {}).get("VDD")
        if not vp:
            continue
        w, h = _macro_size(master)
        a, b, c, d = _ORIENT[o]
        ok = False
        for layer, (x0, y0, x1, y1) in vp[2]:
            if layer != "Metal3":
                continue
            xs = sorted(round((a * x + b * y + (w if a < 0 else 0)) * dbu) + ix for x, y in ((x0, y0), (x1, y1)))
            ys = sorted(round((c * x + d * y + (h if d < 0 else 0)) * dbu) + iy for x, y in ((x0, y0), (x1, y1)))
            pin = (xs[0], ys[0], xs[1], ys[1])
            for vx, vy in v3:
                if not inside(vx, vy, pin):
                    continue
                for wire in m4:
                    if not (inside(vx, vy, wire) and wire[3] > vy):
                        continue
                    top = [(x, y) for x, y in v1 if wire[0] <= x <= wire[2] and vy < y <= wire[3]
                           and (x, y) in v2 and (x, y) in v3]
                    if any(inside(x, y, r) for x, y in top for r in m1):
                        ok = True
        (good if ok else bad).append(name)
    return good, bad


_SIZES: dict[str, tuple[float, float]] = {}


def _macro_size(master: str) -> tuple[float, float]:
    if not _SIZES:
        for m in re.finditer(r"^MACRO (\S+)\n.*?^  SIZE ([\d.]+) BY ([\d.]+)",
                             (ROOT / "lef" / "udsel.lef").read_text(), re.S | re.M):
            _SIZES[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    return _SIZES[master]


# ----------------------------------------------------------------------------- LVS input
def end_cells() -> tuple[str, ...]:
    """The cells a row starts and ends with (records with layout "tap" or "guard")."""
    from ..cells import record
    return tuple(c for c in record.cells() if record.load(c).layout in ("tap", "guard"))


def lvs_layout(gds: Path, top: str, out: Path) -> tuple[Path, int]:
    """The final GDS with the instances of udsel_tap and udsel_guard flattened into the top
    cell (geometry unchanged), for LVS only; DRC reads the final GDS itself.

    Their ptap1 tie joins VSS to the substrate, which is VSS in a block: the reference's block
    view (udsel.flow.block.substrate_view) has no such device, and the kit's extractor makes
    none where both terminals are one net. Measured in udsel_mixed (deep mode): inside the tap
    cell the extractor kept the tie (R VSS $4 ptap1, the substrate a pin of the cell, joined to
    VSS only in the top cell), so the cells compared unequal; in udsel_demo it did not. In the
    top cell the tie's terminals are one net in both blocks. Returns the file and the count.
    """
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise OrfsError(f"{gds}: no top cell {top}")
    n = 0
    ends = end_cells()
    for inst in list(cell.each_inst()):
        if inst.cell.name in ends:
            inst.flatten()
            n += 1
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    ly.write(str(tmp))
    os.replace(tmp, out)
    return out, n


# ----------------------------------------------------------------------------- corner sign-off
STA_CORNERS_TCL = ROOT / "flow" / "orfs" / "sta" / "corners.tcl"


def corner_sta(design: str, work: Path | None = None, log=print) -> dict:
    """The block's final netlist, SPEF and SDC from ORFS timed by OpenSTA at every corner of
    docs/specification.md section 10.1 (ORFS itself times one), each with the kit's and
    Udsel's Liberty of that corner and the stated derates; corner -> {"settings", "result"}
    read back from each report. A missing file or report line is an error."""
    from ..technology.kit_models import liberty_files
    from ..specification import value
    from .block import run_sta_script
    from .characterise import LIB_DIR
    res_dir = results_dir(design, work)
    files = {k: res_dir / f"6_final.{k}" for k in ("v", "spef", "sdc")}
    missing = [str(f) for f in files.values() if not f.exists()]
    if missing:
        raise OrfsError(f"{design}: no {', '.join(missing)} (run ORFS first)")
    kit = liberty_files()
    out = {}
    for corner in value("block.corners").split():
        rpt = res_dir.parent / f"sta_{corner}.rpt"
        env = dict(os.environ, CORNER=corner, KIT_LIB=str(kit[corner]),
                   UDSEL_LIB=str(LIB_DIR / f"udsel_{corner}.lib"), VERILOG=str(files["v"]),
                   TOP=design, SPEF=str(files["spef"]), SDC=str(files["sdc"]), OUT=str(rpt),
                   DERATE_LATE=value("block.derate_late"),
                   DERATE_EARLY=value("block.derate_early"))
        out[corner] = run_sta_script(STA_CORNERS_TCL, env, rpt, f"{design} at {corner}")
        log(f"  {design} {corner}: " + " ".join(f"{k}={v}" for k, v in out[corner]["result"].items()))
    return out


# ----------------------------------------------------------------------------- the whole run
def run_design(design: str, *, drc: bool = True, lvs: bool = True, jobs: int = 2, log=print) -> dict:
    """ORFS make, then DRC and LVS on 6_final.gds (side by side); summary.json in the work dir."""
    use_kit()
    work = OUT / design
    summary: dict = {"design": design, "stages": {}}
    t_all = time.perf_counter()
    log(f"[orfs {design}]")
    # the flow merges build/gds under the shipped LEF: it must be their abstract
    from ..cells import record
    from .block import check_shipped_lef
    from .build import GDS_DIR
    check_shipped_lef(record.cells(), GDS_DIR)
    r = run_make(design, jobs=jobs, log=log)
    summary["stages"]["orfs"] = r["seconds"]
    summary["udsel_lines"] = r["udsel_lines"]
    log(f"[orfs {design}] {r['seconds']:.1f} s")
    res = results_dir(design)
    gds = res / "6_final.gds"
    summary["gds"] = str(gds)
    summary["route_violations"] = route_violations(design)
    src = udsel_instances(source_netlist(design))
    final = read_netlist(res / "6_final.v")
    comps = read_def_components(res / "6_final.def")
    summary["missing"] = missing_instances(src, comps)
    summary["instances"] = {"udsel_source": len(src), "final_netlist": len(final.instances),
                            "def": len(comps)}
    ref_net = read_netlist(source_netlist(design)) if is_structural(design) else final
    ref = write_reference(ref_net, comps, (work / "ref" / f"{design}.cdl").resolve())
    summary["reference"] = str(ref)

    from concurrent.futures import ThreadPoolExecutor

    def do_drc():
        from ..verification.drc import run_drc
        t0 = time.perf_counter()
        out = run_drc(gds, design, work / "drc", mp=1)
        return out, time.perf_counter() - t0

    def do_lvs():
        from ..verification.lvs import run_lvs
        t0 = time.perf_counter()
        lay, n = lvs_layout(gds, design, (work / "lvs_input" / f"{design}.gds").resolve())
        summary["lvs_flattened_end_cells"] = n
        out = run_lvs(lay, design, ref, work / "lvs", run_mode="deep")
        return out, time.perf_counter() - t0

    with ThreadPoolExecutor(max_workers=2) as ex:
        fd = ex.submit(do_drc) if drc else None
        fl = ex.submit(do_lvs) if lvs else None
        if fl:
            v, dt = fl.result()
            summary["lvs"] = {"match": v.match, "seconds": round(dt, 1), "log": str(v.log_path)}
            summary["stages"]["lvs"] = round(dt, 1)
            log(f"  LVS (kit, deep): {'MATCH' if v.match else 'MISMATCH'} ({dt:.1f} s)")
            if not v.match:
                log("    " + v.summary.replace("\n", "\n    "))
        if fd:
            v, dt = fd.result()
            summary["drc"] = {"errors": sum(v.violations.values()), "violations": v.violations,
                              "rules_checked": len(v.errors), "seconds": round(dt, 1)}
            summary["stages"]["drc"] = round(dt, 1)
            log(f"  DRC (kit, --no_density): {summary['drc']['errors']} errors in "
                f"{len(v.errors)} rule categories ({dt:.1f} s)")
    summary["total_seconds"] = round(time.perf_counter() - t_all, 1)
    log(f"[total {design}] {summary['total_seconds']:.1f} s")
    (work / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udsel.flow.orfs", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("design", choices=sorted(p.name for p in DESIGNS.iterdir() if p.is_dir()))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        s = run_design(a.design, jobs=a.jobs)
    except BlockError as exc:
        print(f"udsel orfs: {exc}", file=sys.stderr)
        return 1
    ok = (s.get("drc", {}).get("errors", 0) == 0 and s.get("lvs", {}).get("match", True)
          and not s["missing"] and s["route_violations"] == 0)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
