"""Write the user views spice/CELL.spice and xschem/CELL.sym of every cell.

    python -m udsel.flow.views            write spice/ and xschem/
    python -m udsel.flow.views --check    write nothing; exit 1 if a file differs or is stale

Every text is made in memory first (a cell that cannot be written stops the run before any file
changes); each file is then written to a temporary name and renamed, and generated files of
cells no longer in the library are removed. Hand-written files (xschem/tb_*.sch) are left alone.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from ..cells import record
from ..cells.netlist import load_cell
from ..views import spice as spice_view
from ..views import xschem as xschem_view
from .build import ROOT, atomic_write

SPICE_DIR = ROOT / xschem_view.SPICE_DIR
XSCHEM_DIR = ROOT / xschem_view.XSCHEM_DIR


def texts() -> dict[Path, str]:
    """{path: text} of every generated view file."""
    out: dict[Path, str] = {}
    for c in record.cells():
        rec, sub = record.load(c), load_cell(c)
        if rec.pins != sub.pins:
            raise ValueError(f"{c}: record pins {rec.pins} != CDL pins {sub.pins}")
        sp = spice_view.text(rec, sub)
        out[SPICE_DIR / f"{c}.spice"] = sp
        out[XSCHEM_DIR / f"{c}.sym"] = xschem_view.symbol(rec, selft=spice_view.takes_selft(sub))
    return out


def stale(want: dict[Path, str]) -> list[Path]:
    old = list(SPICE_DIR.glob("udsel_*.spice")) + list(XSCHEM_DIR.glob("udsel_*.sym"))
    return sorted(p for p in old if p not in want)


def write(log=print) -> list[Path]:
    want = texts()
    changed = []
    for path, txt in want.items():
        if not path.exists() or path.read_text() != txt:
            atomic_write(path, txt)
            changed.append(path)
    for p in stale(want):
        os.unlink(p)
        changed.append(p)
    log(f"views: {len(want)} files in {SPICE_DIR.relative_to(ROOT)}/ and "
        f"{XSCHEM_DIR.relative_to(ROOT)}/, {len(changed)} changed")
    return changed


def check() -> list[str]:
    want = texts()
    bad = [str(p.relative_to(ROOT)) for p, t in want.items()
           if not p.exists() or p.read_text() != t]
    return bad + [f"{p.relative_to(ROOT)} (stale)" for p in stale(want)]


def main(argv: list[str] | None = None) -> int:
    os.environ["PDK"] = "ihp-sg13g2"
    ap = argparse.ArgumentParser(prog="python -m udsel.flow.views", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--check", action="store_true", help="compare only; exit 1 on a difference")
    a = ap.parse_args(argv)
    if a.check:
        bad = check()
        for b in bad:
            print(f"differs: {b}")
        return 1 if bad else 0
    write()
    return 0


if __name__ == "__main__":
    sys.exit(main())
