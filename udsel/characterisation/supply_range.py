"""The supply range: every cell over VCC 2.25 .. 2.75 V and -40 .. 125 C, pre-layout.

    python -m udsel.characterisation.supply_range [--cells a,b] [--jobs N] [--no-write]

The benches of ``benches.py`` (every power state, every input pattern, the transient with
every PD assert and release; every level follows VCC) at each of typ/slow/fast x -40/27/125 C
x VCC 2.25/2.50/2.75 V. Writes the section of docs/supply.md between
``<!-- range:begin -->`` and ``<!-- range:end -->``: max Vce per supply (limit BVceo 1.6 V),
the active swing against the stated one (80 .. 130 %, every pattern with the right sign) and
the standby at 125 C against each record's limit. Also build/supply_range.json.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .benches import CELLS, SPECS, CellResult, run_cell, swing_ok
from .soa import DOC, ROOT, VCE_LIMIT, _fmt_i, merge_rows
from .spice import CORNERS, PDK, VCC

SUPPLIES = (2.25, VCC, 2.75)          # V: nominal +- 10 % (specification §2.1)
TEMPS = (-40.0, 27.0, 125.0)
RANGE = [(c, t, v) for v in SUPPLIES for c in CORNERS for t in TEMPS]
BEGIN, END = "<!-- range:begin -->", "<!-- range:end -->"
SWING_LO, SWING_HI = 0.8, 1.3


def run_range(cells: list[str], jobs: int, log=print) -> dict[tuple, CellResult | Exception]:
    todo = [(cell, c, t, v) for cell in cells for c, t, v in RANGE]

    def one(job):
        t0 = time.time()
        cell, c, t, v = job
        try:
            r = run_cell(cell, c, t, vcc=v)
        except Exception as e:                      # reported in the document, not hidden
            r = e
        return job, r, time.time() - t0

    out: dict = {}
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        for k, (job, r, dt) in enumerate(ex.map(one, todo), 1):
            out[job] = r
            tag = ("ERROR " + str(r).splitlines()[0] if isinstance(r, Exception) else
                   f"Vce {r.vce_max:.3f}" if r.meta["devices"] else "no npn")
            log(f"  [{k}/{len(todo)}] {job[0]:16s} {job[1]:4s} {job[2]:5.0f} C {job[3]:.2f} V "
                f"{dt:5.1f} s  {tag}")
    return out


def _worst(rs: list[tuple[tuple, CellResult]]) -> tuple[tuple, CellResult]:
    return max(rs, key=lambda kv: kv[1].vce_max)


def _swing_pct(r: CellResult) -> tuple[float, float]:
    sw = r.meta["swing"]
    return (min(abs(v) for v in r.vdiff) / sw * 100, max(abs(v) for v in r.vdiff) / sw * 100)


def summarise(res: dict, cells: list[str]) -> dict:
    """cell -> vcc -> {vce, vce_at, swing_min, swing_min_at, swing_max, swing_ok,
    standby_125, errors} (machine-readable; the document is written from it)."""
    out: dict = {}
    for cell in cells:
        for v in SUPPLIES:
            rs = [(k, r) for k, r in res.items() if k[0] == cell and k[3] == v]
            ok_rs = [(k, r) for k, r in rs if isinstance(r, CellResult)]
            d = {"errors": [f"{k[1]} {k[2]:g} C: {str(r).splitlines()[0]}"
                            for k, r in rs if isinstance(r, Exception)]}
            if ok_rs and ok_rs[0][1].meta["devices"]:
                (wk, wr) = _worst(ok_rs)
                d["vce"] = wr.vce_max
                d["vce_at"] = f"{wr.worst_device()} @ {wk[1]} {wk[2]:g} C"
            pcts = [(_swing_pct(r), k) for k, r in ok_rs]
            if pcts:
                (lo, _), lk = min(pcts, key=lambda p: p[0][0])
                d["swing_min"], d["swing_min_at"] = lo, f"{lk[1]} {lk[2]:g} C"
                d["swing_max"] = max(p[0][1] for p in pcts)
                d["swing_ok"] = all(swing_ok(r, SWING_LO, SWING_HI)[0] for _, r in ok_rs)
            sb = [r.standby for k, r in ok_rs if k[2] == 125.0]
            if sb:
                d["standby_125"] = max(sb)
            out.setdefault(cell, {})[f"{v:.2f}"] = d
    return out


def tables(summary: dict, cells: list[str]) -> tuple[str, bool]:
    """Markdown of the range section and whether every limit holds."""
    ok_all = True
    vs = [f"{v:.2f}" for v in SUPPLIES]
    lines = [f"_Measured pre-layout (schematic netlists, no parasitics) with ngspice and the {PDK} "
             "models, `python -m udsel.characterisation.supply_range`: every cell at "
             f"{'/'.join(CORNERS)} x {'/'.join(f'{t:g}' for t in TEMPS)} C x VCC "
             f"{'/'.join(vs)} V (every level of the bench follows VCC)._", "",
             "### Max Vce per cell and supply (V), over every corner, temperature, state and "
             "transition", "", f"Limit {VCE_LIMIT} V (BVceo).", "",
             "| cell | " + " | ".join(f"VCC {v}" for v in vs) + " | worst device @ condition "
             f"(VCC {vs[-1]}) | pass |", "|" + "---|" * (len(vs) + 3)]
    for cell in cells:
        s = summary[cell]
        if not any("vce" in s[v] for v in vs):
            continue
        good = all(s[v].get("vce", 0) <= VCE_LIMIT and not s[v]["errors"] for v in vs)
        ok_all &= good
        lines.append(f"| {cell} | " + " | ".join(f"{s[v]['vce']:.2f}" for v in vs)
                     + f" | {s[vs[-1]]['vce_at']} | {'yes' if good else '**NO**'} |")
    lines += ["", "### Active swing per cell and supply, % of the stated swing (min .. max over "
              "corners and temperatures)", "",
              f"Limit {SWING_LO:.0%} .. {SWING_HI:.0%} with the right sign for every input "
              "pattern (the stated swing: docs/cells.md).", "",
              "| cell | " + " | ".join(f"VCC {v}" for v in vs) + " | lowest at | pass |",
              "|" + "---|" * (len(vs) + 3)]
    for cell in cells:
        s = summary[cell]
        good = all(s[v].get("swing_ok") for v in vs)
        ok_all &= good
        low = min(vs, key=lambda v: s[v].get("swing_min", 0))
        lines.append(f"| {cell} | " + " | ".join(
            f"{s[v]['swing_min']:.0f} .. {s[v]['swing_max']:.0f}" if "swing_min" in s[v] else "ERR"
            for v in vs) + f" | VCC {low}, {s[low].get('swing_min_at', '-')} | "
            f"{'yes' if good else '**NO**'} |")
    lines += ["", "### Standby at 125 C per cell and supply (VCC pin, PD = VCC, max over corners "
              "and power-down states)", "",
              "| cell | " + " | ".join(f"VCC {v}" for v in vs) + " | limit | pass |",
              "|" + "---|" * (len(vs) + 3)]
    for cell in cells:
        s = summary[cell]
        lim = SPECS[cell].standby_limit
        good = all(s[v].get("standby_125", float("inf")) <= lim for v in vs)
        ok_all &= good
        lines.append(f"| {cell} | " + " | ".join(
            _fmt_i(s[v]["standby_125"]) if "standby_125" in s[v] else "ERR" for v in vs)
            + f" | {_fmt_i(lim)} | {'yes' if good else '**NO**'} |")
    errs = [(c, v, e) for c in cells for v in vs for e in summary[c][v]["errors"]]
    if errs:
        ok_all = False
        lines += ["", "### Simulations that did not finish", ""]
        lines += [f"- {c} VCC {v}: {e}" for c, v, e in errs]
    return "\n".join(lines) + "\n", ok_all


def write_doc(text: str) -> None:
    doc = DOC.read_text()
    if BEGIN not in doc or END not in doc:
        raise RuntimeError(f"{DOC}: no {BEGIN} / {END} markers for the supply-range section")
    a, b = doc.index(BEGIN) + len(BEGIN), doc.index(END)
    DOC.write_text(doc[:a] + "\n" + text + doc[b:])


def documented() -> str:
    """The range section as committed in docs/supply.md."""
    doc = DOC.read_text()
    return doc[doc.index(BEGIN) + len(BEGIN):doc.index(END)]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--no-write", action="store_true")
    ap.add_argument("--merge", action="store_true",
                    help="put the named cells' rows into the committed section (the other "
                         "cells' rows stay as they are)")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    unknown = [c for c in cells if c not in SPECS]
    if unknown:
        ap.error(f"not a cell with a bench: {', '.join(unknown)} (cells: {', '.join(CELLS)})")
    t0 = time.time()
    print(f"[supply range] {len(cells)} cells x {len(RANGE)} conditions, {a.jobs} at once")
    res = run_range(cells, a.jobs)
    summary = summarise(res, cells)
    text, ok = tables(summary, cells)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "supply_range.json").write_text(json.dumps(summary, indent=1))
    if a.merge:
        text = merge_rows(documented().strip("\n"), text, cells, list(CELLS)) + "\n"
    if a.no_write:
        print(text)
    else:
        write_doc(text)
        print(f"[supply range] wrote {DOC}")
    print(f"[supply range] done in {time.time() - t0:.0f} s, every limit "
          f"{'holds' if ok else 'does NOT hold (see the tables)'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
