"""Full pre-layout sweep: every cell x {typ, slow, fast} x {27, 125} C.

    python -m udsel.characterisation.soa [--cells a,b] [--jobs 3] [--no-write]

Runs the benches of ``benches.py`` (at most 3 ngspice processes at once),
measures the CMOS input levels, and rewrites the measured section of
docs/supply.md between the ``<!-- measured:begin -->`` / ``<!-- measured:end -->``
markers.  Also writes build/soa.json (not committed).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import record
from .benches import CELLS, LINE_TERMINATION, READOUT, SPECS, CellResult, input_levels, run_cell, swing_ok
from .spice import CORNERS, PDK, TEMPS

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "docs" / "supply.md"
BEGIN, END = "<!-- measured:begin -->", "<!-- measured:end -->"
VCE_LIMIT = 1.6        # BVceo of npn13G2 (model vce_max; specification §6.1)
VCE_AIM = 1.5
CONDITIONS = [(c, t) for c in CORNERS for t in TEMPS]

# columns of the Vce-per-state table: (title, {kind: state index})
STATE_COLUMNS = [
    ("active", {"logic": 0, "bias": 0, "driver": 1}),
    ("PD, inputs driven", {"logic": 1, "bias": 1, "driver": 2}),
    ("PD, upstream PD", {"logic": 2}),
    ("PD + bias PD (all off)", {"logic": 3, "driver": 3}),
    ("Hi-Z, other driver on", {"driver": -1}),
    ("Hi-Z, other on, own inputs' upstream PD", {"driver": -2}),
]


def run_all(cells: list[str], jobs: int = 3, log=print) -> dict[tuple, CellResult | Exception]:
    jobs = max(1, min(3, jobs))                    # never more than 3 ngspice at once
    todo = [(c, corner, t) for c in cells for corner, t in CONDITIONS]
    out: dict[tuple, CellResult | Exception] = {}

    def one(job):
        t0 = time.time()
        try:
            r = run_cell(*job)
        except Exception as e:                        # reported, not hidden
            r = e
        return job, r, time.time() - t0

    with ThreadPoolExecutor(jobs) as ex:
        for job, r, dt in ex.map(one, todo):
            out[job] = r
            tag = "ERROR " + str(r).splitlines()[0] if isinstance(r, Exception) else \
                f"Vce {r.vce_max:.3f} standby {r.standby:.2e} A"
            log(f"  {job[0]:16s} {job[1]:4s} {job[2]:5.0f} C  {dt:5.1f} s  {tag}")
    return out


def _fmt_v(v: float | None) -> str:
    return "-" if v is None else f"{v:.2f}"


def _fmt_i(v: float) -> str:
    a = abs(v)
    if a < 1e-9:
        return f"{v * 1e12:.0f} pA"
    if a < 1e-6:
        return f"{v * 1e9:.1f} nA"
    if a < 1e-3:
        return f"{v * 1e6:.1f} uA"
    return f"{v * 1e3:.2f} mA"


def tables(res: dict, cells: list[str], levels: dict) -> tuple[str, dict]:
    lines: list[str] = []
    summary: dict = {}
    ok_all = True
    errors = [(k, v) for k, v in res.items() if isinstance(v, Exception)]
    # --- Vce per state (max over the six corner/temperature conditions)
    lines.append("### Max Vce per cell and state (V), max over typ/slow/fast x 27/125 C\n")
    lines.append("DC operating points of each power state (every input pattern), and the transient "
                 "with every PD assert/release. Limit 1.6 V (BVceo), aim <= 1.5 V.\n")
    head = ["cell", "npn"] + [c for c, _ in STATE_COLUMNS] + ["transitions", "max", "worst device @ condition"]
    lines.append("| " + " | ".join(head) + " |")
    lines.append("|" + "---|" * len(head))
    for cell in cells:
        rs = [(k, v) for k, v in res.items() if k[0] == cell and isinstance(v, CellResult)]
        if not rs:
            continue
        kind = SPECS[cell].kind
        n_npn = len([d for d in rs[0][1].meta["devices"] if not d.startswith(("o_", "mux_"))])
        if n_npn == 0:
            continue
        row = [cell, str(n_npn)]
        for _, m in STATE_COLUMNS:
            st = m.get(kind)
            if st is None:
                row.append("-")
                continue
            # the cell under test only (the second driver of a driver bench is in
            # its own active state there; that is the "active" column)
            row.append(_fmt_v(max(max(v for d, v in r.vce_state(st).items()
                                      if not d.startswith("o_")) for _, r in rs)))
        tr = max(r.vce_max_in("tr") for _, r in rs)
        allmax = max(r.vce_max for _, r in rs)
        (wc, wr) = max(rs, key=lambda kv: kv[1].vce_max)
        row += [_fmt_v(tr), f"**{allmax:.2f}**", f"{wr.worst_device()} @ {wc[1]} {wc[2]:.0f} C"]
        ok_all &= allmax <= VCE_LIMIT
        summary.setdefault(cell, {})["vce_max"] = allmax
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    # --- Vce per corner
    lines.append("### Max Vce per cell and corner (V), max over all states and transitions\n")
    head = ["cell"] + [f"{c} {t:.0f} C" for c, t in CONDITIONS] + ["max reverse Veb"]
    lines.append("| " + " | ".join(head) + " |")
    lines.append("|" + "---|" * len(head))
    for cell in cells:
        row = [cell]
        vebs = []
        for c, t in CONDITIONS:
            r = res.get((cell, c, t))
            if isinstance(r, CellResult) and r.meta["devices"]:
                row.append(f"{r.vce_max:.2f}")
                vebs.append(r.veb_max)
            else:
                row.append("-" if isinstance(r, CellResult) else "ERR")
        if all(x == "-" for x in row[1:]):
            continue
        row.append(f"{max(vebs):.2f}" if vebs else "-")
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    # --- standby
    lines.append("### Standby supply current (VCC pin of the cell, PD = VCC), 125 C\n")
    lines.append("Largest of the cell's power-down states (inputs driven, upstream powered down, "
                 "bias powered down; drivers also in Hi-Z on a driven line). Limit per cell "
                 "below; 27 C values for reference.\n")
    head = ["cell"] + [f"{c} 125 C" for c in CORNERS] + ["typ 27 C", "limit", "active (typ 27 C)", "pass"]
    lines.append("| " + " | ".join(head) + " |")
    lines.append("|" + "---|" * len(head))
    for cell in cells:
        lim = SPECS[cell].standby_limit
        row, vals = [cell], []
        for c in CORNERS:
            r = res.get((cell, c, 125.0))
            if isinstance(r, CellResult):
                vals.append(r.standby)
                row.append(_fmt_i(r.standby))
            else:
                row.append("ERR")
        r27 = res.get((cell, "typ", 27.0))
        row.append(_fmt_i(r27.standby) if isinstance(r27, CellResult) else "ERR")
        row.append(_fmt_i(lim))
        row.append(_fmt_i(r27.iactive) if isinstance(r27, CellResult) else "ERR")
        good = bool(vals) and len(vals) == len(CORNERS) and max(vals) < lim
        ok_all &= good
        row.append("yes" if good else "NO")
        summary.setdefault(cell, {})["standby_125_max"] = max(vals) if vals else None
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    # --- swing / function
    lines.append("### Active state: output swing |V(Z_P) - V(Z_N)| (V)\n")
    lines.append("Logic cells: 2 mA x 180 ohm = 0.36 V nominal; drivers: line swing with "
                 f"{LINE_TERMINATION} (drv_x2: one, drv_x4: one at each line end), 0.2 V nominal; "
                 f"bias/replica: a {READOUT} fed from the VB they make; term50: 4 mA into one "
                 "leg (V = 4 mA x R_leg), term100: 2 mA through it (V = 2 mA x R).\n")
    head = ["cell"] + [f"{c} {t:.0f} C" for c, t in CONDITIONS] + ["nominal", "all patterns right"]
    lines.append("| " + " | ".join(head) + " |")
    lines.append("|" + "---|" * len(head))
    for cell in cells:
        row, goods = [cell], []
        for c, t in CONDITIONS:
            r = res.get((cell, c, t))
            if isinstance(r, CellResult):
                row.append(f"{min(abs(v) for v in r.vdiff):.3f}")
                goods.append(swing_ok(r)[0])
            else:
                row.append("ERR")
                goods.append(False)
        row += [f"{SPECS[cell].swing:.2f}", "yes" if all(goods) else "NO"]
        ok_all &= all(goods)
        lines.append("| " + " | ".join(row) + " |")
    lines.append("")
    # --- drivers: Hi-Z leakage; term: CM drop
    drv = [c for c in cells if SPECS[c].kind == "driver"]
    if drv:
        lines.append("### Drivers in Hi-Z: current between the line and the disabled driver's outputs\n")
        head = ["cell"] + [f"{c} {t:.0f} C" for c, t in CONDITIONS]
        lines.append("| " + " | ".join(head) + " |")
        lines.append("|" + "---|" * len(head))
        for cell in drv:
            row = [cell]
            for c, t in CONDITIONS:
                r = res.get((cell, c, t))
                if isinstance(r, CellResult):
                    row.append(_fmt_i(max(r.raw.get("ileak:-1", 0), r.raw.get("ileak:-2", 0))))
                else:
                    row.append("ERR")
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    if levels:
        lines.append("### CMOS input levels (measured switching points)\n")
        lines.append("PD: `vil` = highest PD with the cell still at >= 95 % of its active current, "
                     "`vih` = lowest PD with <= 1 % of it (rising sweep); a CMOS cell without "
                     "active current (the 1.2 V level shifter): read from its output, like A. A (the CMOS input "
                     "of cmos2cml; of ls12, the kit's 1.2 V logic, swept 0 .. VDD of the corner: "
                     "1.20 / 1.08 / 1.32 V typ / slow / fast): levels beyond which Z is >= 90 % of "
                     "its final value, rising and falling sweep.\n")
        head = ["input"] + [f"{c} {t:.0f} C" for c, t in CONDITIONS]
        lines.append("| " + " | ".join(head) + " |")
        lines.append("|" + "---|" * len(head))
        for key, per in levels.items():
            row = [key]
            for c, t in CONDITIONS:
                v = per.get((c, t))
                row.append("ERR" if v is None else f"{v['vil']:.2f} / {v['vih']:.2f}")
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    if errors:
        lines.append("### Simulations that did not finish\n")
        for k, e in errors:
            lines.append(f"- {k}: {str(e).splitlines()[0]}")
        lines.append("")
        ok_all = False
    summary["_all_ok"] = ok_all
    return "\n".join(lines), summary


def _row_cell(line: str) -> str | None:
    """The cell a table row of the document belongs to (its first column's first word)."""
    return line[2:].split(" | ")[0].split()[0] if line.startswith("| udsel_") else None


def merge_rows(old: str, new: str, cells: list[str], order: list[str]) -> str:
    """The section ``old`` with the rows of ``cells`` taken from ``new`` (a section written
    for those cells only), table by table (by its ### title), in ``order`` (a row belongs to
    the cell its first column starts with: 'udsel_x PD' is udsel_x's): a new cell's rows
    without simulating every other cell again. A table of ``new`` missing in ``old``, or a
    'did not finish' list in ``new``, is an error."""
    if "### Simulations that did not finish" in new:
        raise RuntimeError("the named cells have simulations that did not finish: "
                           "regenerate the whole section")

    def split(text: str) -> dict[str, list[str]]:
        out, cur = {}, None
        for ln in text.splitlines():
            if ln.startswith("### "):
                cur = ln
                out[cur] = []
            elif cur and ln.startswith("| udsel_"):
                out[cur].append(ln)
        return out
    fresh = split(new)
    lines = old.split("\n")
    for title in fresh:
        if title not in lines:
            raise RuntimeError(f"no table {title!r} in the documented section")
    out, cur = [], None
    for ln in lines:
        if ln.startswith("### "):
            cur = ln
        name = _row_cell(ln)
        if name in cells and cur in fresh:
            continue                                  # replaced below
        if name and cur in fresh:
            for r in list(fresh[cur]):
                rn = _row_cell(r)
                if order.index(rn) < order.index(name):
                    out.append(r)
                    fresh[cur].remove(r)
        out.append(ln)
    # rows after the last existing row of a table
    res, cur = [], None
    for k, ln in enumerate(out):
        if ln.startswith("### "):
            cur = ln
        res.append(ln)
        nxt = out[k + 1] if k + 1 < len(out) else ""
        if cur in fresh and fresh[cur] and ln.startswith("| udsel_") and not nxt.startswith("| udsel_"):
            res += fresh[cur]
            fresh[cur] = []
    return "\n".join(res)


# CMOS inputs whose VIL/VIH are measured: each record's bench.levels
LEVEL_INPUTS = [(c, p) for c in record.cells() for p in record.load(c).levels]


def measure_levels(jobs: int = 3, log=print, cells: list[str] | None = None) -> dict:
    todo = [(c, p, corner, t) for c, p in LEVEL_INPUTS for corner, t in CONDITIONS
            if cells is None or c in cells]

    def one(job):
        try:
            return job, input_levels(*job)
        except Exception as e:
            return job, None

    out: dict = {}
    with ThreadPoolExecutor(max(1, min(3, jobs))) as ex:
        for (c, p, corner, t), v in ex.map(one, todo):
            out.setdefault(f"{c} {p}", {})[(corner, t)] = v
    log(f"  input levels: {len(todo)} sweeps")
    return out


def write_doc(text: str) -> None:
    doc = DOC.read_text() if DOC.exists() else f"{BEGIN}\n{END}\n"
    if BEGIN not in doc or END not in doc:
        doc += f"\n{BEGIN}\n{END}\n"
    a, b = doc.index(BEGIN) + len(BEGIN), doc.index(END)
    stamp = (f"\n_Measured pre-layout (schematic netlists, no parasitics) with ngspice and the "
             f"{PDK} models, `python -m udsel.characterisation.soa`._\n\n")
    DOC.write_text(doc[:a] + stamp + text + "\n" + doc[b:])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--no-write", action="store_true")
    ap.add_argument("--no-levels", action="store_true")
    ap.add_argument("--merge", action="store_true",
                    help="put the named cells' rows into the committed section (the other "
                         "cells' rows stay as they are)")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    t0 = time.time()
    print(f"[soa] {len(cells)} cells x {len(CONDITIONS)} conditions, {min(3, a.jobs)} at once")
    res = run_all(cells, a.jobs)
    levels = {} if a.no_levels else measure_levels(a.jobs, cells=cells if a.merge else None)
    text, summary = tables(res, cells, levels)
    if a.merge:
        doc = DOC.read_text()
        old = doc[doc.index(BEGIN) + len(BEGIN):doc.index(END)]
        stamp_end = old.index("._\n\n") + 4            # write_doc puts the stamp back
        text = merge_rows(old[stamp_end:].rstrip("\n"), text, cells, list(CELLS)) + "\n"
    build = ROOT / "build"
    build.mkdir(exist_ok=True)
    (build / "soa.json").write_text(json.dumps(
        {"summary": summary,
         "raw": {f"{k[0]}|{k[1]}|{k[2]}": (v.raw if isinstance(v, CellResult) else str(v))
                 for k, v in res.items()}}, indent=1, default=str))
    if not a.no_write:
        write_doc(text)
        print(f"[soa] wrote {DOC}")
    else:
        print(text)
    print(f"[soa] done in {time.time() - t0:.0f} s, all checks {'pass' if summary['_all_ok'] else 'FAIL'}")
    return 0 if summary["_all_ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
