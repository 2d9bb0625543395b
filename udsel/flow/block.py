"""The udsel_demo block: cells -> LEF -> OpenROAD (flow/block/flow.tcl) -> merged GDS -> DRC, LVS, STA.

The cell list comes from one place, the block's structural Verilog (flow/block/udsel_demo.v):
every module instantiated there is built (if its GDS is missing or older than its netlist),
abstracted into the block's LEF, merged into the GDS and included in the LVS reference netlist.

    python -m udsel.flow.block [--jobs N] [--rebuild] [--skip-drc] [--skip-lvs]

Every stage prints its wall time; the summary is written to build/block/summary.json.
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
from types import SimpleNamespace

from .build import BUILD, GDS_DIR, ROOT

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


def write_reference_cdl(mod: Module, path: Path, netlist_dir: Path = NETLIST_DIR) -> Path:
    """Verilog instances -> X lines; the cells' hand-written CDLs are .INCLUDEd, nothing from layout.

    VCC/VSS of every cell connect to the block's VCC/VSS (the flow's global_connect does the same).
    Pins a Verilog instance leaves unconnected are an error: LVS would need a name for them.
    """
    lines = [f"* {mod.name}: LVS reference written by udsel/flow/block.py from {VERILOG.relative_to(ROOT)}",
             "* (Verilog instances -> X lines; cells from the hand-written netlists/*.cdl)"]
    for c in mod.cells:
        lines.append(f".INCLUDE {(netlist_dir / f'{c}.cdl').resolve()}")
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
    return {"cells": len(list(out_ly.each_cell())), "placed_masters": sorted(filled)}


# ----------------------------------------------------------------------------- LEF
COARSE_OBS = ("Metal1", "Metal2")
PIN_WINDOW = 2.4  # um of each Metal3 signal pin offered to the router (5 Metal4 tracks)


def coarse_obs(macro: str) -> str:
    """The block's view of a macro: Metal1/Metal2 OBS as one rectangle each, Metal3 OBS exact.

    The library LEF lists every Metal1/Metal2 shape (thousands of trapezoid pieces per cell);
    TritonRoute's pin-access search checks each candidate against all of them and takes tens of
    minutes. The block routes over the cells on Metal3..Metal5 only, so covering the cell's
    Metal1 between the rails (y 0.70..7.16) and the bounding box of its Metal2 loses nothing:
    pins are reached on Metal3 (Via3 from Metal4). Long Metal3 pins (PD and VB run 60..180 um)
    gave hundreds of access points each, so only a PIN_WINDOW piece at the pin's centre stays
    PIN and the rest of the trunk is Metal3 OBS: the metal is the same, the router cannot cross
    it, and it reaches the pin where it is offered. SITE, SIZE and pin names are unchanged.
    """
    lines = macro.splitlines()
    try:
        i0 = lines.index("  OBS")
    except ValueError:
        return macro
    i1 = lines.index("  END", i0)
    layers: dict[str, list[tuple[float, ...]]] = {}
    cur = None
    for ln in lines[i0 + 1:i1]:
        s = ln.split()
        if s[0] == "LAYER":
            cur = s[1]
            layers.setdefault(cur, [])
        elif s[0] == "RECT":
            layers[cur].append(tuple(float(v) for v in s[1:5]))
    # signal pins: keep a PIN_WINDOW um piece around the centre, the rest becomes Metal3 OBS
    pin_obs: list[tuple[float, ...]] = []
    new_lines = []
    in_signal = False
    for ln in lines[:i0]:
        s = ln.split()
        if s[:1] == ["USE"]:
            in_signal = s[1] == "SIGNAL"
        if in_signal and s[:1] == ["RECT"]:
            x0, y0, x1, y1 = (float(v) for v in s[1:5])
            if x1 - x0 > PIN_WINDOW + 0.01:
                xc = round((x0 + x1) / 2 / 0.005) * 0.005
                a, b = xc - PIN_WINDOW / 2, xc + PIN_WINDOW / 2
                pin_obs += [(x0, y0, a, y1), (b, y0, x1, y1)]
                ln = ln[: ln.index("RECT")] + "RECT " + " ".join(f"{v:.3f}" for v in (a, y0, b, y1)) + " ;"
        new_lines.append(ln)
    lines = new_lines + lines[i0:]
    if pin_obs:
        layers.setdefault("Metal3", []).extend(pin_obs)
    size = next(ln for ln in lines if ln.strip().startswith("SIZE")).split()
    w, h = float(size[1]), float(size[3])
    out = ["  OBS"]
    for lay, rects in layers.items():
        if not rects:
            continue
        out.append(f"    LAYER {lay} ;")
        if lay == "Metal1":
            from ..technology.template import template
            t = template()
            rects = [(0.0, t.vss_rail[1], w, t.vcc_rail[0])]
        elif lay in COARSE_OBS:
            rects = [(min(r[0] for r in rects), min(r[1] for r in rects),
                      max(r[2] for r in rects), max(r[3] for r in rects))]
        for r in rects:
            out.append("      RECT " + " ".join(f"{v:.3f}" for v in r) + " ;")
    out.append("  END")
    return "\n".join(lines[:i0] + out + lines[i1 + 1:]) + ("\n" if macro.endswith("\n") else "")


def write_block_lef(cells: list[str], gds_dir: Path, path: Path) -> None:
    """LEF of the block's cells, from their GDS (same writer as lef/udsel.lef), OBS coarsened."""
    import klayout.db as db

    from ..views.lef import library_lef, macro_text
    from .build import atomic_write

    macros = []
    for n in sorted(cells):
        ly = db.Layout()
        ly.read(str(gds_dir / f"{n}.gds"))
        c = ly.cell(n)
        if c is None:
            raise BlockError(f"{gds_dir / (n + '.gds')}: no cell {n}")
        macros.append(coarse_obs(macro_text(ly, c)))
    atomic_write(path, library_lef(macros))
