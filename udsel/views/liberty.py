"""Liberty (NLDM) views lib/udsel_typ.lib and lib/udsel_slow.lib from ngspice on EXTRACTED cells.

``python -m udsel.views.liberty [CELL ...] [--jobs N] [--no-datasheets]`` extracts every
cell that builds (kpex 2.5D, CC), runs the transient benches of
``udsel.extraction.timing`` (3 input slews x 3 loads per arc, typ and slow), writes
both Liberty files, then the datasheets (``udsel.views.datasheet``).  Results are
cached per cell and condition in build/char/ (keyed by the extracted netlist), so a
second run only re-writes the files.  At most ``--jobs`` (default 3) ngspice runs at once.

Conventions (also in the file header):

* differential pins: the _P pin carries the logic function; every arc exists from both
  the _P and the _N input pin (same tables, opposite sense) to both the _P and the _N
  output (Z_N rise = Z_P fall of the same differential edge);
* all timing is measured differentially (see udsel.extraction.timing);
* drivers are three-state (``three_state : "PD"``); PD is a plain input everywhere;
  the PD -> output (enable/disable) arcs are not characterised (wake-up time is in the
  datasheets);
* latches (latch_x1, mux2l_x1): D -> Q (transparent) and CK -> Q (rising edge) arcs;
  setup/hold constraints are not characterised.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
LIB_DIR = ROOT / "lib"
CHAR_DIR = ROOT / "build" / "char"
GDS_DIR = ROOT / "build" / "gds"
ROW_HEIGHT = 7.56
BOUNDARY = (189, 4)
CONDS = ("typ", "slow")
NO_LOGIC = ("udsel_tap", "udsel_guard", "udsel_decap", "udsel_term50", "udsel_term100",
            "udsel_bias", "udsel_replica")
FIRST = ("udsel_mux2_x1", "udsel_drv_x2", "udsel_ef_x1", "udsel_cmos2cml")

FUNCTIONS = {
    "udsel_mux2_x1": "(D0_P & !S_P) | (D1_P & S_P)",
    "udsel_mux4_x1": "(D0_P & !S0_P & !S1_P) | (D1_P & S0_P & !S1_P) | "
                     "(D2_P & !S0_P & S1_P) | (D3_P & S0_P & S1_P)",
    "udsel_drv_x2": "A_P",
    "udsel_ef_x1": "A_P",
    "udsel_cmos2cml": "A",
    "udsel_latch_x1": "IQ",
    "udsel_mux2l_x1": "IQ",
}
FUNCTIONS["udsel_mux2_x2"] = FUNCTIONS["udsel_mux2_x4"] = FUNCTIONS["udsel_mux2_x1"]
FUNCTIONS["udsel_drv_x4"] = FUNCTIONS["udsel_drv_x2"]
FUNCTIONS["udsel_ef_x2"] = FUNCTIONS["udsel_ef_x1"]
LATCH_DATA = {"udsel_latch_x1": "D_P", "udsel_mux2l_x1": "(D0_P & !S_P) | (D1_P & S_P)"}


def cell_width(cell: str) -> float:
    """Cell width (um) from the GDS boundary layer 189/4."""
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    top = ly.cell(cell)
    li = ly.find_layer(*BOUNDARY)
    if top is None or li is None:
        raise RuntimeError(f"{cell}: no top cell or no {BOUNDARY} boundary")
    box = db.Region(top.begin_shapes_rec(li)).bbox()
    return box.width() * ly.dbu


def area(cell: str) -> float:
    return round(cell_width(cell) * ROW_HEIGHT, 4)


# --------------------------------------------------------------------------
# characterisation (cached)

def _key(cell: str) -> str:
    import hashlib
    from ..extraction import pex
    from ..extraction.timing import TIMING, helper_source
    res = pex.extract(cell)
    h = hashlib.sha256(res.spice.read_bytes())
    h.update(repr(TIMING[cell]).encode())
    for helper in ("udsel_bias", "udsel_term50"):
        h.update(helper_source(helper).encode())
    h.update(b"v1")
    return h.hexdigest()[:16]


def characterise_cached(cell: str, cond: str, force: bool = False) -> dict:
    from ..extraction import timing
    CHAR_DIR.mkdir(parents=True, exist_ok=True)
    path = CHAR_DIR / f"{cell}_{cond}.json"
    key = _key(cell)
    if not force and path.exists():
        data = json.loads(path.read_text())
        if data.get("key") == key:
            return data
    t0 = time.monotonic()
    r = timing.characterise(timing.TIMING[cell], timing.CONDITIONS[cond],
                            log=lambda s: print(s, flush=True))
    data = {"key": key, "cell": cell, "cond": cond, "seconds": round(time.monotonic() - t0, 1),
            "arcs": {k: asdict(v) for k, v in r.arcs.items()}, "pin_cap": r.pin_cap,
            "swing": r.swing, "tail": r.tail, "icc": r.icc}
    path.write_text(json.dumps(data, indent=1))
    return data


def _job(args):
    cell, cond, force = args
    os.environ["PDK"] = "ihp-sg13g2"
    t0 = time.monotonic()
    try:
        characterise_cached(cell, cond, force)
        return cell, cond, None, time.monotonic() - t0
    except Exception as exc:          # reported, the other cells go on
        return cell, cond, f"{type(exc).__name__}: {str(exc)[-600:]}", time.monotonic() - t0


def buildable(cells: list[str], log=print) -> list[str]:
    """Cells whose GDS exists or builds (``udsel build``)."""
    from ..extraction.pex import ensure_built
    ok = []
    for c in cells:
        try:
            ensure_built(c)
            ok.append(c)
        except Exception as exc:
            log(f"  {c}: does not build ({type(exc).__name__}), left out")
    return ok


# --------------------------------------------------------------------------
# Liberty text

def _fmt_list(vals) -> str:
    return ", ".join(f"{v:.6g}" for v in vals)


def _table(name: str, tmpl: str, rows: list[list[float]], ind: str) -> list[str]:
    out = [f"{ind}{name} ({tmpl}) {{"]
    out.append(f"{ind}  values ( \\")
    for k, r in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        out.append(f'{ind}    "{_fmt_list(r)}"{end}')
    out.append(f"{ind}  );")
    out.append(f"{ind}}}")
    return out


def _tmpl_name(slews, loads) -> str:
    return "t_" + "_".join(f"{x:g}".replace(".", "p") for x in (*slews, *loads))


def _flip(sense: str) -> str:
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(sense, sense)


def _timing_groups(arc: dict, in_pin: str, in_negated: bool, out_negated: bool,
                   ind: str) -> list[str]:
    """One timing group: related pin in_pin (the _P or _N of the arc's input); for the _N
    output the rise and fall tables swap (Z_N rises when the differential output falls)."""
    sense = arc["sense"]
    if in_negated != out_negated:
        sense = _flip(sense)
    tmpl = _tmpl_name(arc["slews"], arc["loads"])
    rise, fall = arc["cell_rise"], arc["cell_fall"]
    rtr, ftr = arc["rise_transition"], arc["fall_transition"]
    if out_negated:
        rise, fall, rtr, ftr = fall, rise, ftr, rtr
    out = [f"{ind}timing () {{", f'{ind}  related_pin : "{in_pin}";']
    if arc.get("edge"):
        # CK_P rising (= CK_N falling) opens the latch
        out.append(f"{ind}  timing_type : {'falling_edge' if in_negated else 'rising_edge'};")
    else:
        out.append(f"{ind}  timing_sense : {sense};")
    out += _table("cell_rise", tmpl, rise, ind + "  ")
    out += _table("rise_transition", tmpl, rtr, ind + "  ")
    out += _table("cell_fall", tmpl, fall, ind + "  ")
    out += _table("fall_transition", tmpl, ftr, ind + "  ")
    out.append(f"{ind}}}")
    return out


def _pins_of(cell: str) -> list[str]:
    """Pins from the .SUBCKT line of netlists/CELL.cdl (tap cells hold ptap1/ntap1 devices)."""
    import re
    text = (ROOT / "netlists" / f"{cell}.cdl").read_text()
    m = re.search(r"^\s*\.subckt\s+(\S+)\s+(.*)$", text, re.I | re.M)
    return m.group(2).split() if m else []


def _negate(func: str) -> str:
    return f"!({func})"


def cell_text(cell: str, data: dict | None, extra: dict | None = None) -> list[str]:
    """Liberty cell group: area, pg pins, pins; arcs when ``data`` (characterisation) is given."""
    from ..extraction.timing import TIMING
    extra = extra or {}
    ind = "  "
    out = [f"{ind}cell ({cell}) {{", f"{ind}  area : {area(cell):.4f};"]
    pins = _pins_of(cell)
    if "VCC" in pins or data is not None:
        out += [f'{ind}  pg_pin (VCC) {{ voltage_name : VCC; pg_type : primary_power; }}']
    if "VSS" in pins or data is not None:
        out += [f'{ind}  pg_pin (VSS) {{ voltage_name : VSS; pg_type : primary_ground; }}']
    if data is None:
        if cell in ("udsel_term50", "udsel_term100"):
            out.append(f"{ind}  dont_touch : true;")
        for p in pins:
            if p in ("VCC", "VSS"):
                continue
            if p == "VB":
                d = "output"
            elif p == "PD":
                d = "input"
            else:
                d = "inout"          # termination of a line: no logic
            out += [f"{ind}  pin ({p}) {{", f"{ind}    direction : {d};", f"{ind}  }}"]
        out.append(f"{ind}}}")
        return out
    t = TIMING[cell]
    if t.latch:
        out += [f'{ind}  latch ("IQ", "IQN") {{',
                f'{ind}    enable : "CK_P";',
                f'{ind}    data_in : "{LATCH_DATA[cell]}";',
                f"{ind}  }}"]
    caps = data["pin_cap"]
    for p in pins:
        if p in ("VCC", "VSS"):
            continue
        base, _, pol = p.rpartition("_") if p.endswith(("_P", "_N")) else (p, "", "")
        if base == t.out:
            continue
        out += [f"{ind}  pin ({p}) {{", f"{ind}    direction : input;"]
        if base in caps and not math.isnan(caps[base]):
            out.append(f"{ind}    capacitance : {caps[base]:.5f};")
        elif p == "PD" and "pd_cap_pf" in extra:
            out.append(f"{ind}    capacitance : {extra['pd_cap_pf']:.5f};")
        out.append(f"{ind}  }}")
    func = FUNCTIONS[cell]
    for pol in ("P", "N"):
        opin = f"{t.out}_{pol}"
        f = func if pol == "P" else (_negate(func) if func != "IQ" else "IQN")
        out += [f"{ind}  pin ({opin}) {{", f"{ind}    direction : output;",
                f'{ind}    function : "{f}";']
        if t.kind == "driver":
            out.append(f'{ind}    three_state : "PD";')
        out.append(f"{ind}    max_capacitance : {max(t_['loads'][-1] for t_ in data['arcs'].values()):g};")
        for arc_name, arc in data["arcs"].items():
            kind = t.inputs[arc_name]
            in_pins = [(arc_name, False)] if kind == "cmos" else \
                [(f"{arc_name}_P", False), (f"{arc_name}_N", True)]
            for ip, neg in in_pins:
                out += _timing_groups(arc, ip, neg, pol == "N", ind + "    ")
        out.append(f"{ind}  }}")
    out.append(f"{ind}}}")
    return out


HEADER = """/*
 * Udsel standard-cell library, IHP SG13G2, corner {cond}: {corner_text}, VCC {vcc} V.
 * Generated by `python -m udsel.views.liberty` from ngspice (IHP SG13G2 models) transient
 * benches on the EXTRACTED cells (klayout-pex 2.5D, CC: coupling capacitors, no wire R),
 * npn13G2 self-heating off.  Do not edit; regenerate.
 *
 * Differential pins: a pair X_P / X_N is one differential signal.  The _P pin carries the
 * logic function; the _N output's function is its complement.  Every arc exists from the
 * _P input (sense as measured) and from the _N input (opposite sense, same tables), to the
 * _P output and to the _N output (whose rise table is the _P output's fall table).
 * Delay: differential input zero crossing (CMOS input A: VCC/2) to differential output
 * zero crossing.  Transition: 20-80 % of the differential step (CMOS: of 0..VCC); the
 * 50 / 20 / 80 % thresholds below stand for these differential points.  Single-ended CML
 * levels: data VCC / VCC-0.36 V, select one Vbe lower (docs/supply.md).
 * Loads are per output pin (the same capacitor on _P and _N), pF; transitions in ns.
 * Input capacitance: charge into the _P pin over an edge / 0.36 V (CMOS: / VCC); the _N
 * pin is given the same value (the pair is symmetric), PD from the PD edge of the wake-up
 * bench.  Tables take, per output edge, the worst of the measured input conditions.
 * Drivers (udsel_drv_*) drive a line terminated by udsel_term50 (drv_x4: at both ends)
 * plus the load; their outputs are three-state, off when PD = 1.
 * PD is a plain CMOS input.  PD -> output arcs, setup/hold of the latches and VB pin
 * capacitance are not characterised.  Cells without logic (tap, guard, decap, term,
 * bias, replica) carry area and pins only.
 * Area = cell width (GDS boundary 189/4) x 7.56 um.
 */
"""


def library_text(cond: str, results: dict[str, dict], extras: dict[str, dict],
                 passive: list[str]) -> str:
    from ..characterisation.spice import CORNERS, VCC
    from ..extraction.timing import CONDITIONS
    c = CONDITIONS[cond]
    cn = CORNERS[c.corner]
    corner_text = f"{cn.hbt} / {cn.mos} / {cn.res}, {c.temp:g} C"
    out = [HEADER.format(cond=cond, corner_text=corner_text, vcc=VCC),
           f"library (udsel_{cond}) {{",
           "  technology (cmos);", "  delay_model : table_lookup;",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
           "  capacitive_load_unit (1, pf);",
           "  nom_process : 1;", f"  nom_temperature : {c.temp:g};", f"  nom_voltage : {VCC:g};",
           f"  voltage_map (VCC, {VCC:g});", "  voltage_map (VSS, 0);",
           f"  operating_conditions ({cond}) {{ process : 1; temperature : {c.temp:g}; "
           f"voltage : {VCC:g}; }}",
           f"  default_operating_conditions : {cond};",
           "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
           "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
           "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
           "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
           "  slew_derate_from_library : 1;",
           "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
           "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;",
           "  default_output_pin_cap : 0;", "  default_max_transition : 1;"]
    tmpls = set()
    for data in results.values():
        for arc in data["arcs"].values():
            tmpls.add((tuple(arc["slews"]), tuple(arc["loads"])))
    for slews, loads in sorted(tmpls):
        out += [f"  lu_table_template ({_tmpl_name(slews, loads)}) {{",
                "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_fmt_list(slews)}");', f'    index_2 ("{_fmt_list(loads)}");',
                "  }"]
    for cell in sorted(results):
        out += cell_text(cell, results[cell], extras.get(cell))
    for cell in sorted(passive):
        out += cell_text(cell, None)
    out.append("}")
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------
# Liberty reading (for the checks)

def read_arc(text: str, cell: str, out_pin: str, related: str, table: str) -> list[list[float]]:
    """The values of one table (cell_rise, ...) of a timing group in a Liberty text."""
    import re
    i = text.index(f"cell ({cell}) {{")
    i = text.index(f"pin ({out_pin}) {{", i)
    i = text.index(f'related_pin : "{related}";', i)
    i = text.index(f"{table} (", i)
    j = text.index(");", i)
    body = text[text.index("values (", i) + 8:j]
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]


def write(results_by_cond: dict[str, dict[str, dict]], extras: dict[str, dict[str, dict]],
          passive: list[str]) -> list[Path]:
    LIB_DIR.mkdir(parents=True, exist_ok=True)
    paths = []
    for cond, res in results_by_cond.items():
        p = LIB_DIR / f"udsel_{cond}.lib"
        p.write_text(library_text(cond, res, extras.get(cond, {}), passive))
        paths.append(p)
    return paths


def main(argv: list[str] | None = None) -> int:
    from ..cells import library
    from ..extraction.timing import TIMING
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--no-datasheets", action="store_true")
    a = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    t_all = time.monotonic()
    logic = a.cells or [c for c in FIRST] + [c for c in TIMING if c not in FIRST]
    logic = [c for c in logic if c in TIMING]
    passive = [c for c in library.ALL if c in NO_LOGIC]
    print(f"[liberty] building / checking {len(logic) + len(passive)} cells", flush=True)
    logic = buildable(logic)
    passive = buildable(passive)
    from ..extraction import pex
    for c in logic:
        t0 = time.monotonic()
        r = pex.extract(c)
        print(f"[liberty] extracted {c}: {time.monotonic() - t0:.1f} s"
              f"{' (cached)' if r.cached else ''}", flush=True)
    jobs = [(c, cond, a.force) for c in logic for cond in CONDS]
    failed: dict[tuple[str, str], str] = {}
    with ProcessPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        for cell, cond, err, secs in ex.map(_job, jobs):
            print(f"[liberty] {cell} {cond}: {'FAILED ' + err if err else 'done'} "
                  f"({secs:.0f} s)", flush=True)
            if err:
                failed[cell, cond] = err
    ok = [c for c in logic if not any((c, cond) in failed for cond in CONDS)]
    results = {cond: {c: characterise_cached(c, cond) for c in ok} for cond in CONDS}
    extras: dict[str, dict[str, dict]] = {cond: {} for cond in CONDS}
    if not a.no_datasheets:
        from . import datasheet
        extras = datasheet.generate(ok, results, passive, jobs=a.jobs)
    for p in write(results, extras, passive):
        print(f"[liberty] wrote {p.relative_to(ROOT)}", flush=True)
    for (c, cond), err in failed.items():
        print(f"[liberty] NOT CHARACTERISED {c} {cond}: {err}", flush=True)
    print(f"[liberty] total {time.monotonic() - t_all:.0f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
