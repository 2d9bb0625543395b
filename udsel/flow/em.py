"""`udsel em CELL`: the electromigration check of a built cell (udsel.verification.em), its
report in build/em/CELL.txt; `python -m udsel.flow.em --doc` runs every cell and writes
docs/em.md.

The check names a Cont cut's net from the kit's LVS database of the same GDS: the one that
`udsel lvs CELL` leaves in build/lvs/CELL, used when it is newer than the GDS and its run
matched, else LVS runs first (a cell whose LVS fails is not checked: the names would be
wrong)."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ..cells import library, record
from ..characterisation import currents
from ..fileio import atomic_write, commit
from ..verification.em import CellReport, EmError, check_cell
from ..views import em as view
from .build import BUILD, GDS_DIR, ROOT
from .checks import ensure_gds, lvs_cell

EM_DIR = BUILD / "em"
DOC = ROOT / "docs" / "em.md"


def quiet_reason(cell: str) -> str | None:
    """Why a cell has nothing to solve (no device that carries DC current), or None."""
    from ..cells.netlist import load_cell
    if record.load(cell).kind == "physical":
        return "a physical cell (tap, guard, fill, decap): no bench, no DC path by design"
    if not currents.terminals(load_cell(cell)):
        return "no device that carries current"
    return None


def fresh_lvsdb(cell: str, log=print) -> Path:
    gds = GDS_DIR / f"{cell}.gds"
    rd = BUILD / "lvs" / cell
    db = rd / f"{cell}.lvsdb"
    logf = rd / "udsel_lvs.log"
    ok = (db.exists() and logf.exists() and db.stat().st_mtime >= gds.stat().st_mtime
          and "Congratulations! Netlists match" in logf.read_text(errors="replace"))
    if not ok:
        if not lvs_cell(cell, log=log):
            raise EmError(f"{cell}: LVS does not match; the electromigration check needs its names")
        if not db.exists():
            raise EmError(f"{cell}: LVS wrote no {db}")
    return db


def em_cell(cell: str, log=print, gds: Path | None = None, lvsdb: Path | None = None,
            table: Path | None = None) -> CellReport:
    library.check_name(cell)
    if quiet_reason(cell):
        raise EmError(f"{cell}: nothing to check ({quiet_reason(cell)})")
    if gds is None:
        ensure_gds([cell], log=log)
        gds = GDS_DIR / f"{cell}.gds"
    lvsdb = lvsdb or fresh_lvsdb(cell, log=log)
    rep = check_cell(cell, gds, lvsdb, currents.read(cell, table))
    EM_DIR.mkdir(parents=True, exist_ok=True)
    out = EM_DIR / f"{cell}.txt"
    atomic_write(out, view.cell_text(rep))
    log(f"udsel em {cell}: {'PASS' if rep.ok else 'FAIL'} (worst ratio {rep.ratio:.2f}, "
        f"{len(rep.failing)} over the limit; report {out})")
    return rep


def write_doc(log=print) -> Path:
    t0 = time.time()
    reports, quiet = [], []
    for cell in library.ALL:
        why = quiet_reason(cell)
        if why:
            quiet.append((cell, why))
            continue
        reports.append(em_cell(cell, log=log))
    run = (f"`python -m udsel.flow.em --doc` at {commit()}, {time.strftime('%Y-%m-%d')}, "
           f"{time.time() - t0:.0f} s")
    atomic_write(DOC, view.doc_text(reports, quiet, run))
    return DOC


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--doc", action="store_true", help="every cell, then docs/em.md")
    a = ap.parse_args(argv)
    if a.doc:
        print(f"wrote {write_doc()}")
        return 0
    bad = [c for c in a.cells if not em_cell(c).ok]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
