"""Adding a cell is a netlist plus one record.

In a scratch copy of the project, tests/cases/new_cell/udsel_ef_x4.{cdl,toml} (a four-times
emitter-follower drive) are put into netlists/ and nothing else is edited. Then, as a user
would:

* ``udsel build udsel_ef_x4 --views`` places and routes it and rewrites lef/udsel.lef and
  docs/cells.md with it (the other cells' GDS are the ones this test run built);
* ``udsel characterise udsel_ef_x4`` extracts it, runs its benches at typ and slow, writes its
  datasheet and its Liberty groups; every other cell's Liberty group stays as committed.

Only the generated views change; no source file is touched. Takes a few minutes (two ngspice
jobs).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from udsel.cells import record

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "new_cell"
CELL = "udsel_ef_x4"
COPIED = ["udsel", "netlists", "lef", "lib", "datasheets", "docs", "verilog", "flow",
          "pyproject.toml", "Makefile"]
VIEWS = {"lef/udsel.lef", "docs/cells.md", "lib/udsel_typ.lib", "lib/udsel_slow.lib",
         "lib/udsel_fast.lib"}


def _digests(root: Path) -> dict[str, str]:
    out = {}
    for p in root.rglob("*"):
        rel = p.relative_to(root)
        if p.is_file() and rel.parts[0] not in ("build", ".venv") and "__pycache__" not in rel.parts:
            out[str(rel)] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


def _udsel(scratch: Path, *args: str, timeout: float) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(scratch), PDK="ihp-sg13g2", PYTHONHASHSEED="0")
    p = subprocess.run([sys.executable, "-m", "udsel.cli", *args], cwd=scratch, env=env,
                       capture_output=True, text=True, timeout=timeout)
    assert p.returncode == 0, f"udsel {' '.join(args)}:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return p


@pytest.fixture(scope="module")
def scratch(built_library, tmp_path_factory):
    s = tmp_path_factory.mktemp("scratch") / "udsel-copy"
    s.mkdir()
    for name in COPIED:
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, s / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(src, s / name)
    (s / ".venv").symlink_to(ROOT / ".venv")
    shutil.copytree(ROOT / "build" / "gds", s / "build" / "gds",
                    ignore=shutil.ignore_patterns(".library.*"))
    if (ROOT / "build" / "pex").is_dir():     # extractions of the same GDS: a cache, keyed by digest
        shutil.copytree(ROOT / "build" / "pex", s / "build" / "pex",
                        ignore=shutil.ignore_patterns(".lock"))
    before = _digests(s)
    for ext in ("cdl", "toml"):
        shutil.copy2(CASE / f"{CELL}.{ext}", s / "netlists" / f"{CELL}.{ext}")
    listed = _udsel(s, "list", timeout=60).stdout.split()
    build = _udsel(s, "build", CELL, "--views", timeout=600)
    char = _udsel(s, "characterise", CELL, "--jobs", "2", timeout=2400)
    return s, before, listed, build.stdout, char.stdout


def test_cell_is_in_the_library(scratch):
    s, _, listed, _, _ = scratch
    assert CELL in listed and len(listed) == len(record.cells()) + 1


def test_lef_has_the_cell(scratch):
    s, *_ = scratch
    lef = (s / "lef" / "udsel.lef").read_text()
    m = re.search(rf"^MACRO {CELL}\n(.*?)^END {CELL}$", lef, re.S | re.M)
    assert m, "no MACRO in lef/udsel.lef"
    body = m.group(1)
    for pin, d in (("A_P", "INPUT"), ("Z_N", "OUTPUT"), ("VB", "INPUT"), ("PD", "INPUT")):
        assert re.search(rf"PIN {pin}\n\s+DIRECTION {d} ;", body), (pin, d)
    # the other macros are the committed ones
    macros = lambda t: dict(re.findall(r"^MACRO (\w+)\n(.*?)^END \1$", t, re.S | re.M))  # noqa: E731
    new, old = macros(lef), macros((ROOT / "lef" / "udsel.lef").read_text())
    assert sorted(new) == sorted(set(old) | {CELL})
    assert all(new[c] == old[c] for c in old)


def test_cells_doc_has_the_cell(scratch):
    s, *_ = scratch
    assert re.search(rf"^\| {CELL} \| logic \|", (s / "docs" / "cells.md").read_text(), re.M)


@pytest.mark.parametrize("cond", ["typ", "slow", "fast"])
def test_liberty_has_the_cell(scratch, cond):
    from udsel.views.liberty import cell_groups, read_arc
    s, *_ = scratch
    text = (s / "lib" / f"udsel_{cond}.lib").read_text()
    groups = cell_groups(text)
    g = groups[CELL]
    assert 'function : "A_P";' in g and 'function : "!(A_P)";' in g
    rise = read_arc(text, CELL, "Z_P", "A_P", "cell_rise")
    assert len(rise) == 3 and all(0 < v < 1 for row in rise for v in row), rise
    old = cell_groups((ROOT / "lib" / f"udsel_{cond}.lib").read_text())
    assert sorted(groups) == sorted(set(old) | {CELL})
    for c, t in old.items():
        assert groups[c] == t, f"{c}: Liberty group changed"


def test_datasheet_of_the_cell(scratch):
    s, *_ = scratch
    ds = (s / "datasheets" / f"{CELL}.md").read_text()
    assert ds.startswith(f"# {CELL}\n")
    assert re.search(r"\| delay A -> Z, rise / fall \| \d+\.\d / \d+\.\d ps \|", ds), ds
    assert re.search(r"\| standby current, 125 C \(VCC pin, PD = VCC\) \|( [\d.]+ [fpnu]?A \|){3} "
                     r"limit 100 nA at every corner: pass", ds), ds


def test_only_views_changed(scratch):
    s, before, *_ = scratch
    after = _digests(s)
    added = sorted(set(after) - set(before))
    changed = sorted(k for k in before if k in after and before[k] != after[k])
    assert added == sorted([f"netlists/{CELL}.cdl", f"netlists/{CELL}.toml",
                            f"datasheets/{CELL}.md"]), added
    assert set(changed) <= VIEWS, changed
    assert set(changed) == VIEWS
