"""`udsel drc` and `udsel lvs`: the kit's decks on a cell in context, verdicts from their results.

DRC runs twice: the cell between two tap cells, and an abutment array (three copies in a row and
a second row flipped about x, sharing the rail). Zero items in the result database is the only
pass. LVS compares against the hand-written netlists/<cell>.cdl; the verdict comes from the log.
"""
from __future__ import annotations

from pathlib import Path

from ..cells import library
from ..cells.spec import NETLIST_DIR
from .build import BUILD, GDS_DIR, build_cells


def ensure_gds(names: list[str], log=print) -> None:
    missing = [n for n in names if not (GDS_DIR / f"{n}.gds").exists()]
    if missing:
        build_cells(missing, log=log)


def drc_gds(gds: Path, top: str, run_dir: Path, log=print) -> dict[str, int]:
    from ..verification.drc import run_drc

    res = run_drc(gds, top, run_dir)
    errs = {k: v for k, v in res.errors.items() if v}
    log(f"  DRC {top}: {'clean' if not errs else errs} ({res.seconds:.0f} s)")
    return errs


def drc_cell(name: str, log=print) -> bool:
    from ..verification.context import abutment_array, between_taps

    library.check_name(name)
    ensure_gds([name, "udsel_tap"], log=log)
    d = BUILD / "drc" / name
    d.mkdir(parents=True, exist_ok=True)
    ok = True
    ctx = between_taps(GDS_DIR / f"{name}.gds", name, GDS_DIR / "udsel_tap.gds", "udsel_tap",
                       d / "between_taps.gds", top_name=f"{name}_taps")
    ok &= not drc_gds(ctx.path, ctx.topcell, d / "taps", log)
    arr = abutment_array(GDS_DIR / f"{name}.gds", name, d / "array.gds", top_name=f"{name}_array")
    ok &= not drc_gds(arr.path, arr.topcell, d / "array", log)
    log(f"udsel drc {name}: {'PASS' if ok else 'FAIL'}")
    return ok


def lvs_cell(name: str, log=print) -> bool:
    from ..verification.lvs import run_lvs

    library.check_name(name)
    ensure_gds([name], log=log)
    res = run_lvs(GDS_DIR / f"{name}.gds", name, NETLIST_DIR / f"{name}.cdl", BUILD / "lvs" / name)
    log(f"udsel lvs {name}: {'PASS' if res.match else 'FAIL'} ({res.summary}; log {res.log_path})")
    return res.match
