"""`udsel drc` and `udsel lvs`: the kit's decks on a cell in context, verdicts from their results.

DRC runs once on a context that holds every neighbour a cell meets in a block: three rows of
tap | cell | cell | cell | tap, the middle row as drawn and the rows above and below flipped
about x, so the cell abuts itself and the tap on both sides and shares both rails with a flipped
row. Zero items in the result database is the only pass. LVS compares against the hand-written
netlists/<cell>.cdl (a cell without devices, a filler: abutted to the tap cell, against the tap's
and its own netlists); the verdict comes from the log.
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

    res = run_drc(gds, top, run_dir, timeout=600)  # measured <= 75 s per cell context on 2 cores
    errs = {k: v for k, v in res.errors.items() if v}
    log(f"  DRC {top}: {'clean' if not errs else errs} ({res.seconds:.0f} s)")
    return errs


def context_tap() -> str:
    """The library's tap cell (the record whose layout is 'tap') closes every DRC context."""
    from ..cells import record
    return next(c for c in record.cells() if record.load(c).layout == "tap")


def context_gds(name: str, out: Path, n: int = 3, cell_gds: Path | None = None,
                kit_shift: float = 0.0) -> tuple[Path, str]:
    """tap | cell x n | tap in four rows (as drawn, flipped, as drawn, flipped: the cell shares
    VCC and VSS with itself), between two rows of the kit's standard cells on the outer VSS
    edges (issue 14): below the first row the kit row is flipped (MX), above the last it is as
    drawn, so the kit meets the cell's VSS edge in both orientations. The kit cells are placed
    by reference (read from the kit's GDS, never copied into a Udsel cell), every cell of the
    kit's row height in turn, alternately mirrored, fillers between (udsel.verification.context
    .kit_row).

    cell_gds: the layout of the cell to place (default: the built GDS_DIR/<name>.gds), e.g. a
    damaged copy; the tap always comes from the built library. kit_shift: the kit rows moved
    that far (um) towards the Udsel rows, a damaged context."""
    import klayout.db as db

    from ..technology.kit import kit_file
    from ..technology.kit_edge import STDCELL_GDS
    from ..verification.context import boundary_box, kit_row

    ly = db.Layout()
    ly.dbu = 0.001
    tap_name = context_tap()
    for f in (cell_gds or GDS_DIR / f"{name}.gds", GDS_DIR / f"{tap_name}.gds", kit_file(STDCELL_GDS)):
        ly.read(str(f))
    cell, tap = ly.cell(name), ly.cell(tap_name)
    top = ly.create_cell(f"{name}_context")
    cb, tb = boundary_box(cell), boundary_box(tap)
    h = cb.height()
    width = 0
    for row in range(4):
        # rows 0 and 2 as drawn (VSS below), rows 1 and 3 flipped (VSS above)
        mirror = row % 2 == 1
        x = 0
        for c, b in [(tap, tb)] + [(cell, cb)] * n + [(tap, tb)]:
            t = (db.Trans(db.Trans.M0, x - b.left, (row + 1) * h + b.bottom) if mirror
                 else db.Trans(x - b.left, row * h - b.bottom))
            top.insert(db.CellInstArray(c.cell_index(), t))
            x += b.width()
        width = x
    shift = round(kit_shift / ly.dbu)
    k, _ = kit_row(ly, top, width, shift, below=True)
    kit_row(ly, top, width, 4 * h - shift, below=False, start=k)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, top.name


def drc_cell(name: str, log=print) -> bool:
    library.check_name(name)
    ensure_gds([name, context_tap()], log=log)
    d = BUILD / "drc" / name
    gds, top = context_gds(name, d / "context.gds")
    ok = not drc_gds(gds, top, d / "run", log)
    log(f"udsel drc {name}: {'PASS' if ok else 'FAIL'}")
    return ok


def beside_tap(name: str, out: Path, cell_gds: Path | None = None) -> tuple[Path, Path, str]:
    """LVS input for a cell without devices (a filler): the kit's extraction drops a circuit
    that holds no device, so the cell is compared where it is used, abutted to the tap cell
    (tap | cell, rails labelled at the top): one VCC net, one VSS net, the tap's ties and
    nothing else. cell_gds: the layout of the cell (default: the built one), e.g. a damaged
    copy. Returns (GDS, CDL, top cell)."""
    import klayout.db as db

    from ..cells import record
    from ..technology.layers import L
    from ..verification.context import boundary_box

    tap_name = context_tap()
    ly = db.Layout()
    ly.dbu = 0.001
    for f in (cell_gds or GDS_DIR / f"{name}.gds", GDS_DIR / f"{tap_name}.gds"):
        ly.read(str(f))
    cell, tap = ly.cell(name), ly.cell(tap_name)
    top = ly.create_cell(f"{name}_beside_tap")
    tb, cb = boundary_box(tap), boundary_box(cell)
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(-tb.left, -tb.bottom)))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(tb.width() - cb.left, -cb.bottom)))
    from ..technology.template import template
    tpl = template()
    txt = ly.layer(*L("Metal1.text"))
    for net, (y0, y1) in (("VSS", tpl.vss_rail), ("VCC", tpl.vcc_rail)):
        top.shapes(txt).insert(db.Text(net, db.Trans(tb.width() // 2, round((y0 + y1) / 2 * 1000))))
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "beside_tap.gds"
    ly.write(str(gds))
    pins = " ".join(record.load(name).pins)
    cdl = out / "beside_tap.cdl"
    cdl.write_text(
        f"* {name} abutted to {tap_name} (udsel.flow.checks.beside_tap)\n"
        + (NETLIST_DIR / f"{tap_name}.cdl").read_text() + (NETLIST_DIR / f"{name}.cdl").read_text()
        + f".SUBCKT {top.name} {pins}\nXT VCC VSS {tap_name}\nXC {pins} {name}\n.ENDS {top.name}\n")
    return gds, cdl, top.name


def lvs_cell(name: str, log=print) -> bool:
    from ..cells.spec import load_spec
    from ..verification.lvs import run_lvs

    library.check_name(name)
    ensure_gds([name], log=log)
    if not load_spec(name).devices:
        ensure_gds([context_tap()], log=log)
        gds, cdl, top = beside_tap(name, BUILD / "lvs" / name / "ctx")
        res = run_lvs(gds, top, cdl, BUILD / "lvs" / name, timeout=600)
        log(f"udsel lvs {name} (beside the tap, no device of its own): "
            f"{'PASS' if res.match else 'FAIL'} ({res.summary}; log {res.log_path})")
        return res.match
    res = run_lvs(GDS_DIR / f"{name}.gds", name, NETLIST_DIR / f"{name}.cdl", BUILD / "lvs" / name,
                  timeout=600)
    log(f"udsel lvs {name}: {'PASS' if res.match else 'FAIL'} ({res.summary}; log {res.log_path})")
    return res.match
