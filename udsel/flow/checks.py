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


def _read_disjoint(ly, files: list[Path]) -> None:
    """Read GDS files into one layout; two files sharing a cell name would merge that cell's
    shapes, so that is refused."""
    import klayout.db as db
    seen: dict[str, Path] = {}
    for f in files:
        one = db.Layout()
        one.read(str(f))
        for c in one.each_cell():
            if c.name in seen:
                raise ValueError(f"cell {c.name} is in both {seen[c.name]} and {f}")
            seen[c.name] = f
        ly.read(str(f))


def _context_cell(ly, name: str, n: int = 3, kit_shift: float = 0.0):
    """The context of ``name`` (its cell, the tap and the kit's cells already read into ``ly``)
    as a new cell ``<name>_context``: see context_gds."""
    import klayout.db as db

    from ..verification.context import boundary_box, kit_row

    cell, tap = ly.cell(name), ly.cell(context_tap())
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
    return top


def context_gds(name: str, out: Path, n: int = 3, cell_gds: Path | None = None,
                kit_shift: float = 0.0) -> tuple[Path, str]:
    """tap | cell x n | tap in four rows (as drawn, flipped, as drawn, flipped: the cell shares
    VCC and VSS with itself), between two rows of the kit's standard cells on the outer VSS
    edges: below the first row the kit row is flipped (MX), above the last it is as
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

    ly = db.Layout()
    ly.dbu = 0.001
    _read_disjoint(ly, list(dict.fromkeys([cell_gds or GDS_DIR / f"{name}.gds",
                                           GDS_DIR / f"{context_tap()}.gds",
                                           kit_file(STDCELL_GDS)])))
    top = _context_cell(ly, name, n, kit_shift)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, top.name


# space between two contexts in one batch layout: beyond the reach of every rule of the kit's
# deck run here (--no_density), so no context sees another
BATCH_GAP = 50.0


def batch_gds(names: list[str], out: Path, cell_gds: dict[str, Path] | None = None,
              variants: dict[str, tuple[str, Path | None, float]] | None = None
              ) -> tuple[Path, str, dict[str, tuple[float, float]]]:
    """Every context of ``names`` (each as context_gds draws it) in one layout, stacked in y
    BATCH_GAP apart: one DRC run instead of one per cell. cell_gds: damaged copies by cell
    name, in place of the built cell. variants: further contexts by label, (cell, its layout
    or None for the built one, kit_shift), e.g. a damaged copy beside the built cell; their
    cells are renamed <label>__<name> so that they never merge with the built ones. Returns
    the GDS, its top cell and each context's y range (um), by cell name or label."""
    import tempfile

    import klayout.db as db

    from ..technology.kit import kit_file
    from ..technology.kit_edge import STDCELL_GDS

    cell_gds = cell_gds or {}
    variants = variants or {}
    ly = db.Layout()
    ly.dbu = 0.001
    with tempfile.TemporaryDirectory() as tmp:
        renamed = []
        for label, (cell, gds, _) in variants.items():
            one = db.Layout()
            one.read(str(gds or GDS_DIR / f"{cell}.gds"))
            for c in one.each_cell():
                c.name = f"{label}__{c.name}"
            renamed.append(Path(tmp) / f"{label}.gds")
            one.write(str(renamed[-1]))
        _read_disjoint(ly, list(dict.fromkeys(
            [cell_gds.get(n, GDS_DIR / f"{n}.gds") for n in names] + renamed
            + [GDS_DIR / f"{context_tap()}.gds", kit_file(STDCELL_GDS)])))
    top = ly.create_cell("udsel_drc_batch")
    y = 0
    spans = {}
    jobs = [(n, n, 0.0) for n in names] + [(label, f"{label}__{cell}", shift)
                                            for label, (cell, _, shift) in variants.items()]
    for label, cell, shift in jobs:
        ctx = _context_cell(ly, cell, kit_shift=shift)
        b = ctx.bbox()
        top.insert(db.CellInstArray(ctx.cell_index(), db.Trans(-b.left, y - b.bottom)))
        spans[label] = (y * ly.dbu, (y + b.height()) * ly.dbu)
        y += b.height() + round(BATCH_GAP / ly.dbu)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out, top.name, spans


def _item_boxes(rdb_path: Path, top: str) -> list[tuple[str, list]]:
    """Every item of a KLayout report database as (rule, its boxes in the top cell's
    coordinates, um). The kit's deck runs deep, so an item lies in the cell where the fault is,
    with one reference (a transformation towards the top) per placement: an item of a cell
    placed in several contexts yields a box in each. An item without geometry yields no box."""
    import klayout.db as db
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("")
    r.load(str(rdb_path))

    def to_top(cell_id: int, box, depth: int = 0) -> list:
        c = r.cell_by_id(cell_id)
        refs = list(c.each_reference()) if c is not None else []
        if c is None or (c.name() == top and not refs):
            return [box]
        if not refs or depth > 32:
            return []
        out = []
        for ref in refs:
            out += to_top(ref.parent_cell_id, box.transformed(ref.trans), depth + 1)
        return out

    items = []
    for it in r.each_item():
        cat = r.category_by_id(it.category_id())
        rule = cat.name() if cat is not None else "<uncategorized>"
        box = db.DBox()
        for v in it.each_value():
            for kind in ("box", "polygon", "edge_pair", "edge", "path"):
                if getattr(v, f"is_{kind}")():
                    g = getattr(v, kind)()
                    box += g if kind == "box" else g.bbox()
        items.append((rule, to_top(it.cell_id(), box) if not box.empty() else []))
    return items


def attribute(items: list[tuple[str, list]], spans: dict[str, tuple[float, float]]
              ) -> dict[str, dict[str, int]]:
    """{cell: {rule: items}} from (rule, boxes in the top's coordinates) and each context's y
    span: an item goes to every context one of its boxes overlaps; an item with no box, or
    with a box outside every context, goes to every cell."""
    out: dict[str, dict[str, int]] = {n: {} for n in spans}
    hit = lambda b, y0, y1: b.bottom < y1 and b.top > y0
    for rule, boxes in items:
        owners = {n for b in boxes for n, (y0, y1) in spans.items() if hit(b, y0, y1)}
        if not boxes or any(not any(hit(b, *s) for s in spans.values()) for b in boxes):
            owners = set(spans)
        for n in owners:
            out[n][rule] = out[n].get(rule, 0) + 1
    return out


def drc_cells(names: list[str], run_dir: Path, log=print,
              cell_gds: dict[str, Path] | None = None,
              variants: dict[str, tuple[str, Path | None, float]] | None = None
              ) -> dict[str, dict[str, int]]:
    """The kit DRC of every cell's context in one run (batch_gds), each item given to the
    context it lies in. An item that lies in no context, or has no geometry, is given to every
    cell: a fault is never dropped. Returns {cell or variant label: {rule: items}} ({} is
    clean); variants as batch_gds takes them."""
    from ..verification.drc import run_drc

    gds, top, spans = batch_gds(names, run_dir / "batch.gds", cell_gds, variants)
    res = run_drc(gds, top, run_dir / "run", timeout=600 + 120 * len(spans))
    items = [it for p in res.rdb_paths for it in _item_boxes(p, top)]
    if len(items) != sum(res.violations.values()):
        raise ValueError(f"DRC of {top}: {len(items)} items read, {res.violations} counted")
    out = attribute(items, spans)
    bad = {n: e for n, e in out.items() if e}
    log(f"  DRC of {len(out)} contexts in one run: {'clean' if not bad else bad} "
        f"({res.seconds:.0f} s)")
    return out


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
