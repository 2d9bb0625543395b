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
from ..technology.rules import load_rules
from ..technology.template import template

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
GDS_DIR = BUILD / "gds"
LEF_PATH = ROOT / "lef" / "udsel.lef"


def atomic_write(path: Path, data: bytes | str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data.encode() if isinstance(data, str) else data)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def write_gds(built, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".gds")
    os.close(fd)
    try:
        built.layout.write(tmp)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def build_cells(names: list[str], rules_path: str | None = None, out_dir: Path = GDS_DIR, log=print):
    for n in names:
        library.check_name(n)
    rules = load_rules(rules_path)
    tpl = template(rules if rules_path else None)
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
