"""Build cells and views into build/ and the committed view files, atomically.

A GDS is written to a temporary name and renamed only when the cell is complete, so a failed
build never leaves a half-written file behind.
"""
from __future__ import annotations

import os
import tempfile
import time
from pathlib import Path

from ..cells import library
from ..fileio import atomic_write  # noqa: F401  (re-exported: flow writes through it)
from ..technology.rules import load_rules
from ..technology.template import template
from ..technology.kit import use_kit

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
GDS_DIR = BUILD / "gds"
LEF_PATH = ROOT / "lef" / "udsel.lef"
CELLS_DOC = ROOT / "docs" / "cells.md"


def write_gds(built, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".gds")
    os.close(fd)
    try:
        import klayout.db as db

        opt = db.SaveLayoutOptions()
        opt.gds2_write_timestamps = False  # the same sources give the same bytes
        built.layout.write(tmp, opt)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def _build_one(args):
    """One cell in a worker process: build, write the GDS, report (name, width, seconds, log)."""
    n, rules_path, out_dir = args
    use_kit()
    lines: list[str] = []
    tpl = template(load_rules(rules_path) if rules_path else None)
    t0 = time.perf_counter()
    b = library.build(n, tpl, log=lines.append)
    write_gds(b, Path(out_dir) / f"{n}.gds")
    return n, b.width, time.perf_counter() - t0, lines


def read_built(name: str, out_dir: Path = GDS_DIR):
    """A Built read back from its GDS (views are written from what is on disk)."""
    import klayout.db as db

    from ..cells.assemble import Built
    from ..technology.layers import L

    ly = db.Layout()
    ly.read(str(out_dir / f"{name}.gds"))
    c = ly.cell(name)
    w = db.Region(c.begin_shapes_rec(ly.layer(*L("prBoundary.boundary")))).bbox().width() * ly.dbu
    return Built(ly, c, w, {})


def build_cells(names: list[str], rules_path: str | None = None, out_dir: Path = GDS_DIR, log=print,
                jobs: int = 1):
    """Build names into out_dir. With jobs > 1 cells build in separate processes (the placer and
    router are single-threaded) and come back read from their GDS; the bytes are the same."""
    for n in names:
        library.check_name(n)
    rules = load_rules(rules_path)
    tpl = template(rules if rules_path else None)
    if jobs > 1 and len(names) > 1:
        import multiprocessing as mp
        from concurrent.futures import ProcessPoolExecutor

        todo = [(n, rules_path, str(out_dir)) for n in names]
        with ProcessPoolExecutor(jobs, mp_context=mp.get_context("spawn")) as ex:
            for i, (n, w, secs, lines) in enumerate(ex.map(_build_one, todo), 1):
                for ln in lines:
                    log(ln)
                log(f"[{i}/{len(names)}] {n}: {w:.2f} x {tpl.height:.2f} um -> "
                    f"{out_dir / (n + '.gds')} ({secs:.1f} s)")
        return {n: read_built(n, out_dir) for n in names}
    built = {}
    for i, n in enumerate(names, 1):
        t0 = time.perf_counter()
        log(f"[{i}/{len(names)}] {n}")
        b = library.build(n, tpl, log=log)
        write_gds(b, out_dir / f"{n}.gds")
        log(f"  {n}: {b.width:.2f} x {tpl.height:.2f} um -> {out_dir / (n + '.gds')} "
            f"({time.perf_counter() - t0:.1f} s)")
        built[n] = b
    return built


def write_lef(built: dict, path: Path = LEF_PATH) -> None:
    from ..views.lef import library_lef, macro_text

    macros = [macro_text(built[n].layout, built[n].cell) for n in sorted(built)]
    atomic_write(path, library_lef(macros))


def write_cells_doc(path: Path = CELLS_DOC) -> None:
    from ..cells import record
    from ..views.cells_doc import text

    atomic_write(path, text(record.all_records()))
