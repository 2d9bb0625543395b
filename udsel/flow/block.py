"""The udsel_demo block: cells -> lef/udsel.lef -> OpenROAD (flow/block/flow.tcl) -> merged GDS -> DRC, LVS, STA.

The cell list comes from one place, the block's structural Verilog (flow/block/udsel_demo.v):
every module instantiated there is built (if its GDS is missing or older than its netlist),
checked against the library's LEF as shipped (lef/udsel.lef, which OpenROAD then reads
unchanged), merged into the GDS and included in the LVS reference netlist.

    python -m udsel.flow.block [--jobs N] [--rebuild]

Every stage prints its wall time; the summary is written to build/block/summary.json.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from .build import BUILD, GDS_DIR, LEF_PATH, ROOT
from ..technology.kit import use_kit

FLOW_DIR = ROOT / "flow" / "block"
VERILOG = FLOW_DIR / "udsel_demo.v"
TOP = "udsel_demo"
OUT = BUILD / "block"
NETLIST_DIR = ROOT / "netlists"
LIB_DIR = ROOT / "lib"
SUPPLIES = ("VCC", "VSS")


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------- Verilog
@dataclass
class Instance:
    cell: str
    name: str
    conns: dict[str, str]


@dataclass
class Module:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)

    @property
    def cells(self) -> list[str]:
        """Distinct cells instantiated, in first-use order."""
        return list(dict.fromkeys(i.cell for i in self.instances))


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_verilog(path: Path = VERILOG) -> Module:
    """The structural subset used by the block: one module, named port connections, scalar nets."""
    text = _strip_comments(path.read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise BlockError(f"{path}: no module")
    name, header, body = m.group(1), m.group(2), m.group(3)
    ports = []
    for part in header.split(","):
        words = part.split()
        if words:
            ports.append(words[-1])
    mod = Module(name, ports)
    for st in body.split(";"):
        st = st.strip()
        if not st or re.match(r"(wire|input|output|inout|assign)\b", st):
            if st.startswith("assign"):
                raise BlockError(f"{path}: assign is not structural: {st!r}")
            continue
        im = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", st, re.S)
        if not im:
            raise BlockError(f"{path}: cannot read statement {st!r}")
        conns = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", im.group(3)):
            conns[pin] = net
        rest = re.sub(r"\.(\w+)\s*\(\s*(\w*)\s*\)", "", im.group(3)).replace(",", "").strip()
        if rest:
            raise BlockError(f"{path}: instance {im.group(2)}: only named connections ({rest!r})")
        mod.instances.append(Instance(im.group(1), im.group(2), conns))
    return mod


# ----------------------------------------------------------------------------- CDL
def read_subckt_pins(cdl: Path) -> tuple[str, list[str]]:
    text = cdl.read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\s*\.subckt\s+(\S+)\s+([^\n]*)$", text, re.I | re.M)
    if not m:
        raise BlockError(f"{cdl}: no .SUBCKT")
    return m.group(1), m.group(2).split()


def substrate_view(cdl: str) -> str | None:
    """A cell netlist as the block sees it, or None when nothing changes.

    Cell netlists model the substrate under a ptap1 tie as a local node (udsel_tap, udsel_guard:
    `R2 VSS sub ptap1`), which is right for the cell alone. In the block the p-substrate is one
    node, tied to VSS by every cell's ptap ring, so that node is VSS and the tie's two terminals
    are one net; the kit's extractor makes no device from such a tie. The block's reference
    therefore maps the local substrate node to VSS and leaves out a ptap1 whose terminals are
    then both VSS (comment kept in the derived file). A ptap1 tie that is not on VSS in the
    layout still appears there as a device and fails the comparison. The cell's own LVS
    (`udsel lvs`) checks the tie against the unmodified netlist.
    """
    out, changed = [], False
    pins: set[str] = set()
    for ln in cdl.splitlines():
        m = re.match(r"\s*\.subckt\s+\S+\s+(.*)$", ln, re.I)
        if m:
            pins = set(m.group(1).split())
        d = re.match(r"\s*(R\S*)\s+(\S+)\s+(\S+)\s+ptap1\b", ln, re.I)
        if d and d.group(3) not in pins:
            tie = d.group(2)
            if tie == "VSS":
                out.append(f"* block view: {d.group(1)} ({ln.strip()}) ties the substrate to VSS; "
                           "in the block both are VSS, no device")
                changed = True
                continue
        out.append(ln)
    return "\n".join(out) + "\n" if changed else None


def write_reference_cdl(mod: Module, path: Path, netlist_dir: Path = NETLIST_DIR) -> Path:
    """Verilog instances -> X lines; the cells' hand-written CDLs are .INCLUDEd, nothing from layout.

    VCC/VSS of every cell connect to the block's VCC/VSS (the flow's global_connect does the same).
    Pins a Verilog instance leaves unconnected are an error: LVS would need a name for them.
    """
    lines = [f"* {mod.name}: LVS reference written by udsel/flow/block.py from {VERILOG.relative_to(ROOT)}",
             "* (Verilog instances -> X lines; cells from the hand-written netlists/*.cdl)"]
    for c in mod.cells:
        src = (netlist_dir / f"{c}.cdl").resolve()
        derived = substrate_view(src.read_text())
        # quoted: KLayout's SPICE reader ends an unquoted path at a '-' (a checkout in
        # /work/wt-conv read /work//wt)
        if derived is None:
            lines.append(f'.INCLUDE "{src}"')
        else:
            dst = path.parent / "ref" / f"{c}.cdl"
            dst.parent.mkdir(parents=True, exist_ok=True)
            dst.write_text(derived)
            lines.append(f'.INCLUDE "{dst}"')
    lines.append(f".SUBCKT {mod.name} {' '.join(mod.ports + list(SUPPLIES))}")
    for inst in mod.instances:
        sub, pins = read_subckt_pins(netlist_dir / f"{inst.cell}.cdl")
        if sub != inst.cell:
            raise BlockError(f"{inst.cell}.cdl defines {sub}")
        unknown = set(inst.conns) - set(pins)
        if unknown:
            raise BlockError(f"{inst.name}: {inst.cell} has no pin {sorted(unknown)}")
        nets = []
        for p in pins:
            if p in SUPPLIES:
                nets.append(p)
            elif p in inst.conns and inst.conns[p]:
                nets.append(inst.conns[p])
            else:
                raise BlockError(f"{inst.name}: pin {p} of {inst.cell} is not connected")
        lines.append(f"X{inst.name} {' '.join(nets)} {inst.cell}")
    lines += [f".ENDS {mod.name}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# ----------------------------------------------------------------------------- merge
def merge_gds(def_path: Path, lefs: list[Path], cells: list[str], gds_dir: Path, out: Path,
              map_file: Path, top: str = TOP, log=print) -> dict:
    """DEF (placement, routing, power) + the cells' GDS -> one GDS, with KLayout.

    The DEF is read with the ORFS platform's layer map (sg13g2.map: NET/SPNET/VIA on x/0, block
    pins on x/2 with their names as x/25 labels, which the kit's LVS deck reads). Every macro cell
    the DEF reader made from the LEF abstract is emptied and filled with the cell's own GDS
    (copy_tree: device sub-cells come along, uniquely named). Component-name texts (the map puts
    them on 63/0, the deck's text layer) are dropped. A LEF macro without GDS is an error.
    """
    import klayout.db as db

    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(map_file)
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    cfg.produce_fills = False
    cfg.produce_obstructions = False
    cfg.produce_via_geometry = True
    cfg.produce_pins = True
    cfg.produce_labels = True
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(def_path), opt)
    topc = ly.cell(top)
    if topc is None:
        raise BlockError(f"{def_path}: no top cell {top}")
    # drop component-name texts
    txt = ly.find_layer(63, 0)
    if txt is not None:
        topc.shapes(txt).clear()
    filled = {}
    for name in cells:
        c = ly.cell(name)
        if c is None:
            continue  # not placed in this block
        src = db.Layout()
        src.read(str(gds_dir / f"{name}.gds"))
        sc = src.cell(name)
        if sc is None:
            raise BlockError(f"{gds_dir / (name + '.gds')}: no cell {name}")
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise BlockError(f"{name}: dbu {src.dbu} differs from the DEF's {ly.dbu}")
        c.clear()
        c.copy_tree(sc)
        filled[name] = c.cell_index()
    patches = min_area_patches(ly, topc)
    notches = corner_notch_fill(ly, topc)
    out_ly = db.Layout()
    out_ly.dbu = ly.dbu
    otop = out_ly.create_cell(top)
    otop.copy_tree(topc)
    empty = [c.name for c in out_ly.each_cell() if c.is_empty() and c.name != top]
    if empty:
        raise BlockError(f"cells without layout after the merge: {empty}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    out_ly.write(str(tmp))
    os.replace(tmp, out)
    return {"cells": len(list(out_ly.each_cell())), "placed_masters": sorted(filled),
            "min_area_patches": patches, "corner_notch_fills": notches}


# Metal2..Metal5: GDS layer and preferred direction (tech LEF); minimum area Mn.d from the kit
ROUTE_LAYERS = {"Metal2": (10, "V"), "Metal3": (30, "H"), "Metal4": (50, "V"), "Metal5": (67, "H")}


def corner_notch_fill(ly, topc, log=print) -> dict[str, int]:
    """Widen the neck TritonRoute leaves where a wire steps over by a jog on the same layer.

    Measured on SG13G2 Metal4: a vertical wire ending on a jog's centre line while the jog
    starts at the wire's centre leaves a neck whose diagonal is 0.14 um, which the kit's DRC
    reports as width (M4.a 0.20) although the router's own check passes. Where the layer has
    such a neck (a width check at Mn.a), a closing (grow, then shrink, by half of Mn.a, with
    chamfered corners) marks its concave corners; each gets its bounding square of metal on the
    5 nm grid, Manhattan like the rest of the layer. Nothing away from a neck is touched. The
    fill goes into the top cell; the kit's DRC then checks the result.
    """
    import klayout.db as db
    from ..technology.rules import load_rules

    rules = load_rules()
    half = round(rules["Mn.a"] / 2 / ly.dbu)
    grid = round(0.005 / ly.dbu)
    counts = {}
    for lay, (gds, _) in ROUTE_LAYERS.items():
        li = ly.find_layer(gds, 0)
        if li is None:
            continue
        merged = db.Region(topc.begin_shapes_rec(li)).merged()
        necks = merged.width_check(2 * half).polygons().sized(half)
        if necks.is_empty():
            continue
        closed = merged.sized(half, half, 0).sized(-half, -half, 0)
        corners = []
        for tri in (closed - merged).interacting(necks).each():
            b = tri.bbox()
            corners.append(db.Box(b.left // grid * grid, b.bottom // grid * grid,
                                  -(-b.right // grid) * grid, -(-b.top // grid) * grid))
        for box in corners:
            topc.shapes(li).insert(box)
        if corners:
            counts[lay] = len(corners)
    if counts:
        log(f"    corner fills at jogs: {counts}")
    return counts


def min_area_patches(ly, topc, log=print) -> dict[str, int]:
    """Lengthen routing metal left below the minimum area (Mn.d), in the top cell.

    TritonRoute meets the LEF AREA on wires but leaves two cases under it on SG13G2: a stacked
    Via3+Via4 (Metal4 is then only the two via pads, 0.21 x 0.29 um) and a one-track jog between
    two Via3 (0.20 x 0.71 um = 0.142 um2 < 0.144). Every polygon of the merged layer (cell metal
    included, so a stub on a pin is not touched) under the rule is stretched along the layer's
    preferred direction, symmetrically, on the 5 nm grid, until it meets the rule; the kit's DRC
    then checks the result like any other shape.
    """
    import klayout.db as db
    from ..technology.rules import load_rules

    rules = load_rules()
    grid = round(0.005 / ly.dbu)
    counts = {}
    for lay, (gds, direction) in ROUTE_LAYERS.items():
        li = ly.find_layer(gds, 0)
        if li is None:
            continue
        need = rules["Mn.d"] / (ly.dbu * ly.dbu)
        merged = db.Region(topc.begin_shapes_rec(li)).merged()
        n = 0
        for poly in merged.each():
            a = poly.area()
            if a >= need:
                continue
            b = poly.bbox()
            if direction == "V":
                ext = int(-(-((need / b.width()) - b.height()) // (2 * grid))) * grid + grid
                box = db.Box(b.left, b.bottom - ext, b.right, b.top + ext)
            else:
                ext = int(-(-((need / b.height()) - b.width()) // (2 * grid))) * grid + grid
                box = db.Box(b.left - ext, b.bottom, b.right + ext, b.top)
            topc.shapes(li).insert(box)
            n += 1
        if n:
            counts[lay] = n
    if counts:
        log(f"    min-area patches: {counts}")
    return counts


# ----------------------------------------------------------------------------- LEF
def fillers() -> list[str]:
    """The library's fillers (records with layout "fill"), widest first for the flow."""
    from ..cells import record
    fill = [c for c in record.cells() if record.load(c).layout == "fill"]
    return sorted(fill, key=lambda c: -record.load(c).sites)


def check_shipped_lef(cells: list[str], gds_dir: Path, lef: Path = LEF_PATH) -> None:
    """The block reads lef/udsel.lef as shipped; it must be the abstract of the GDS the block
    merges: each used macro is rewritten from ``gds_dir`` and compared with the shipped one."""
    import klayout.db as db

    from ..views.lef import macro_text
    if not lef.exists():
        raise BlockError(f"{lef}: missing; run `udsel build --all --views`")
    text = lef.read_text()
    stale = []
    for n in sorted(cells):
        ly = db.Layout()
        ly.read(str(gds_dir / f"{n}.gds"))
        c = ly.cell(n)
        if c is None:
            raise BlockError(f"{gds_dir / (n + '.gds')}: no cell {n}")
        if macro_text(ly, c) not in text:
            stale.append(n)
    if stale:
        raise BlockError(f"{lef}: the macros of {', '.join(stale)} differ from the built cells; "
                         "run `udsel build --all --views`")


# ----------------------------------------------------------------------------- driver
def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def platform_dir() -> Path:
    return flow_home() / "platforms" / "ihp-sg13g2"


def _build_one(name: str) -> tuple[str, float]:
    use_kit()
    from .build import build_cells

    t0 = time.perf_counter()
    build_cells([name], log=lambda *_: None)
    return name, time.perf_counter() - t0


def stale_cells(cells: list[str], gds_dir: Path = GDS_DIR) -> list[str]:
    """Cells whose GDS is missing or older than their hand-written netlist."""
    out = []
    for c in cells:
        g = gds_dir / f"{c}.gds"
        n = NETLIST_DIR / f"{c}.cdl"
        if not g.exists() or (n.exists() and n.stat().st_mtime > g.stat().st_mtime):
            out.append(c)
    return out


def ensure_cells(cells: list[str], jobs: int, rebuild: bool, log=print) -> dict[str, float]:
    from concurrent.futures import ProcessPoolExecutor
    from ..cells import library

    for c in cells:
        library.check_name(c)
    todo = list(cells) if rebuild else stale_cells(cells)
    times: dict[str, float] = {}
    if not todo:
        log(f"  cells: all {len(cells)} GDS present in {GDS_DIR}")
        return times
    log(f"  cells: building {len(todo)} of {len(cells)} ({', '.join(todo)}), {jobs} at a time")
    errors = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_build_one, c): c for c in todo}
        for f, c in futs.items():
            try:
                _, dt = f.result()
                times[c] = dt
                log(f"    {c}: {dt:.1f} s")
            except Exception as exc:  # noqa: BLE001 - reported with the cell name
                errors[c] = f"{type(exc).__name__}: {exc}"
    if errors:
        raise BlockError("cells in flow/block/udsel_demo.v that do not build: "
                         + "; ".join(f"{k}: {v}" for k, v in errors.items())
                         + " (fix the cell or take it out of udsel_demo.v)")
    return times


def followpin_width() -> float:
    """Metal1 followpins lie on the rails of the two rows meeting at an edge: twice the narrower
    of the template's rails, so they stay inside both (no new Metal1 edge near the cells)."""
    from ..technology.template import template

    t = template()
    return 2 * min(t.vss_rail[1] - t.vss_rail[0], t.vcc_rail[1] - t.vcc_rail[0])


def run_openroad(out: Path, threads: int, util: float, log=print) -> dict:
    env = dict(os.environ, PDK="ihp-sg13g2", FLOW_HOME=str(flow_home()),
               TECH_LEF=str(platform_dir() / "lef" / "sg13g2_tech.lef"),
               CELL_LEF=str(LEF_PATH), VERILOG=str(VERILOG), TOP=TOP,
               OUT_DIR=str(out / "or"), UTIL=str(util), THREADS=str(threads),
               FILL_CELLS=" ".join(fillers()), FOLLOWPIN_W=f"{followpin_width():.2f}")
    logf = out / "openroad.log"
    with open(logf, "w") as f:
        p = subprocess.run(["openroad", "-exit", "-no_init", str(FLOW_DIR / "flow.tcl")],
                           stdout=f, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    text = logf.read_text(errors="replace")
    for ln in text.splitlines():
        if ln.startswith(("FLOORPLAN", "ROWS", "BIASNET", "VB_ABUT", "STAGE", "ROUTE_DRVS")):
            log(f"    {ln}")
    if p.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BlockError(f"openroad failed (exit {p.returncode}); see {logf}\n{tail}")
    fp = json.loads((out / "or" / "floorplan.json").read_text())
    fp.update(route_times(text))
    if fp["route_drvs"] != 0:
        raise BlockError(f"detailed routing left {fp['route_drvs']} violations; see {out / 'or' / 'route_drc.rpt'}")
    return fp


def route_times(log_text: str) -> dict[str, float]:
    """Pin access (TritonRoute's elapsed time after "Complete pin access") and the whole
    detailed routing (the flow's STAGE line), seconds, from openroad.log."""
    out = {}
    m = re.search(r"Complete pin access\.\n.*?elapsed time = (\d+):(\d+):(\d+)", log_text)
    if m:
        h, mi, se = map(int, m.groups())
        out["pin_access_s"] = float(h * 3600 + mi * 60 + se)
    m = re.search(r"^STAGE detailed_route ([\d.]+) s$", log_text, re.M)
    if m:
        out["detailed_route_s"] = float(m.group(1))
    return out


STA_ENV = {"PERIOD": "demo.period", "INPUT_TRANSITION": "demo.input_transition",
           "INPUT_DELAY": "demo.input_delay", "OUTPUT_DELAY": "demo.output_delay",
           "LINE_LOAD": "demo.line_load", "DERATE_LATE": "block.derate_late",
           "DERATE_EARLY": "block.derate_early"}


def sta_settings() -> dict[str, str]:
    """sta.tcl's environment from docs/specification.md section 10.1."""
    from ..specification import value
    return {var: value(key) for var, key in STA_ENV.items()}


def read_sta_report(text: str) -> tuple[dict[str, str], dict[str, str]]:
    """(SETTINGS, RESULT) key=value pairs of one sta.tcl report; an absent line is an error."""
    out = []
    for tag in ("SETTINGS", "RESULT"):
        m = re.search(rf"^{tag} (.*)$", text, re.M)
        if not m:
            raise BlockError(f"STA report without its {tag} line")
        out.append(dict(x.split("=", 1) for x in m.group(1).split()))
    return out[0], out[1]


def run_sta_script(script: Path, env: dict, rpt: Path, what: str) -> dict:
    """One OpenSTA run of a script that writes ``rpt`` (its log beside it, .log): a failed run,
    an error line or a black box (a cell no Liberty holds) is an error; {"settings",
    "result"} read back from the report."""
    p = subprocess.run(["sta", "-exit", "-no_init", str(script)], capture_output=True,
                       text=True, env=env, cwd=ROOT)
    text = p.stdout + p.stderr
    log_path = rpt.with_suffix(".log")
    log_path.write_text(text)
    boxes = sorted(set(re.findall(r"module (\S+) not found\. Creating black box", text)))
    if boxes:
        raise BlockError(f"STA of {what}: no Liberty holds {', '.join(boxes)}")
    if p.returncode != 0 or re.search(r"^Error", text, re.M):
        raise BlockError(f"STA of {what} failed (exit {p.returncode}); see {log_path}")
    settings, result = read_sta_report(rpt.read_text())
    return {"settings": settings, "result": result}


def run_sta(out: Path, log=print) -> dict:
    """OpenSTA at every corner of the specification, each with its own Liberty and the block's
    one SPEF; corner -> {"settings": ..., "result": ...} read back from each report."""
    from ..specification import value
    corners = value("block.corners").split()
    libs = {c: LIB_DIR / f"udsel_{c}.lib" for c in corners}
    missing = [str(p.relative_to(ROOT)) for p in libs.values() if not p.exists()]
    if missing:
        raise BlockError(f"STA cannot run: no {', '.join(missing)}")
    settings = sta_settings()
    res = {}
    for corner, lib in libs.items():
        rpt = out / f"sta_{corner}.rpt"
        env = dict(os.environ, LIBERTY=str(lib), CORNER=corner, VERILOG=str(VERILOG), TOP=TOP,
                   SPEF=str(out / "or" / f"{TOP}.spef"), OUT=str(rpt), **settings)
        res[corner] = run_sta_script(FLOW_DIR / "sta.tcl", env, rpt, f"udsel_demo at {corner}")
        log(f"    {corner}: " + " ".join(f"{k}={v}" for k, v in res[corner]["result"].items()))
    return res


def run_block(*, jobs: int = 2, rebuild: bool = False, drc: bool = True, lvs: bool = True,
              sta: bool = True, util: float = 0.45, drc_mp: int = 1, log=print) -> dict:
    """The whole flow; returns the summary (also written to build/block/summary.json)."""
    use_kit()
    OUT.mkdir(parents=True, exist_ok=True)
    summary: dict = {"top": TOP, "stages": {}}
    t_all = time.perf_counter()

    def stage(name):
        class _S:
            def __enter__(self):
                self.t0 = time.perf_counter()
                log(f"[{name}]")

            def __exit__(self, *exc):
                dt = time.perf_counter() - self.t0
                summary["stages"][name] = round(dt, 1)
                log(f"[{name}] {dt:.1f} s" + (" (failed)" if exc[0] else ""))
        return _S()

    mod = read_verilog()
    # the netlist's cells and the fillers, which the flow places in the rows' gaps
    cells = sorted(set(mod.cells) | set(fillers()))
    summary["cells"] = cells
    summary["instances"] = len(mod.instances)
    with stage("cells"):
        summary["built"] = ensure_cells(cells, jobs, rebuild, log)
    snap = OUT / "gds"  # the GDS the LEF was written from; merged from the same files
    with stage("lef"):
        snap.mkdir(parents=True, exist_ok=True)
        for c in cells:
            shutil.copy2(GDS_DIR / f"{c}.gds", snap / f"{c}.gds")
        check_shipped_lef(cells, snap)
        summary["lef"] = {"path": str(LEF_PATH.relative_to(ROOT)),
                          "sha256": hashlib.sha256(LEF_PATH.read_bytes()).hexdigest()}
    with stage("openroad"):
        summary["floorplan"] = run_openroad(OUT, jobs, util, log)
    with stage("merge"):
        m = merge_gds(OUT / "or" / f"{TOP}.def",
                      [platform_dir() / "lef" / "sg13g2_tech.lef", LEF_PATH],
                      cells, snap, OUT / f"{TOP}.gds", platform_dir() / "sg13g2.map", log=log)
        log(f"    {OUT / (TOP + '.gds')}: {m['cells']} cells")
    ref = write_reference_cdl(mod, OUT / f"{TOP}_ref.cdl")

    # DRC (the long one) and LVS run side by side: two processes, two cores
    from concurrent.futures import ThreadPoolExecutor

    def do_drc():
        from ..verification.drc import run_drc
        t0 = time.perf_counter()
        r = run_drc(OUT / f"{TOP}.gds", TOP, OUT / "drc", mp=drc_mp)
        return r, time.perf_counter() - t0

    def do_lvs():
        from ..verification.lvs import run_lvs
        t0 = time.perf_counter()
        r = run_lvs(OUT / f"{TOP}.gds", TOP, ref, OUT / "lvs", run_mode="deep")
        return r, time.perf_counter() - t0

    with stage("verify"):
        with ThreadPoolExecutor(max_workers=2) as ex:
            fd = ex.submit(do_drc) if drc else None
            fl = ex.submit(do_lvs) if lvs else None
            if fl:
                r, dt = fl.result()
                summary["lvs"] = {"match": r.match, "seconds": round(dt, 1), "log": str(r.log_path)}
                summary["stages"]["lvs"] = round(dt, 1)
                log(f"  LVS (deep) against {ref.name}: {'MATCH' if r.match else 'MISMATCH'} ({dt:.1f} s)")
                if not r.match:
                    log("    " + r.summary.replace("\n", "\n    "))
            if fd:
                r, dt = fd.result()
                summary["drc"] = {"errors": sum(r.violations.values()), "violations": r.violations,
                                  "rules_checked": len(r.errors), "seconds": round(dt, 1)}
                summary["stages"]["drc"] = round(dt, 1)
                log(f"  DRC (kit, --no_density): {sum(r.violations.values())} errors "
                    f"in {len(r.errors)} rule categories ({dt:.1f} s)"
                    + (f": {r.violations}" if r.violations else ""))
    if sta:
        with stage("sta"):
            summary["sta"] = run_sta(OUT, log)
    summary["total_seconds"] = round(time.perf_counter() - t_all, 1)
    log(f"[total] {summary['total_seconds']:.1f} s")
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m udsel.flow.block", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int, default=2, help="cell builds at once, OpenROAD threads")
    ap.add_argument("--rebuild", action="store_true", help="rebuild every cell of the block")
    ap.add_argument("--util", type=float, default=0.45)
    a = ap.parse_args(argv)
    try:
        s = run_block(jobs=a.jobs, rebuild=a.rebuild, util=a.util)
    except BlockError as exc:
        print(f"udsel block: {exc}", file=sys.stderr)
        return 1
    ok = (s.get("drc", {}).get("errors", 0) == 0) and s.get("lvs", {}).get("match", True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
