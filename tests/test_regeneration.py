"""The committed Liberty is what the sources and the layout make now (issue 11).

``udsel characterise --conds typ --out DIR --cache EMPTY`` extracts every cell of this test
run's build and runs afresh (an empty results cache, two ngspice jobs) every bench the typ
library is made of: every cell's delay, transition and energy tables, pin capacitances,
static power, latch checks and three-state tables at typ 27 C. The library it writes must
equal lib/udsel_typ.lib byte for byte; the first differing lines are shown. The slow and
fast libraries and the datasheets do not fit the 2-core time of `make test` beside the rest
(docs/char_time.md): `make library` regenerates them, and one arc per cell and corner is
re-simulated in tests/test_liberty.py.

The regeneration starts the latch checks' searches from the committed values
(docs/char_time.md): a starting point costs runs, never a value (the search returns what a
plain bisection returns: tests/test_constraints.py, also from a damaged entry on the
extracted latch), so a committed entry that is wrong, whatever it is, still differs from the
regeneration. Shown here: a copy of the committed library with one delay, one setup or one
energy entry changed in its last digit is told apart by the same comparison.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the conditions regenerated in `make test` (2 cores, 50 minutes: docs/char_time.md)
CONDS = ("typ",)
LIBS = [f"udsel_{c}.lib" for c in CONDS]


def differences(committed: str, fresh: str, limit: int = 12) -> list[str]:
    """The lines that differ (line number, committed, fresh), at most ``limit``."""
    a, b = committed.splitlines(), fresh.splitlines()
    out = [f"line {k + 1}:\n  committed: {x}\n  fresh:     {y}"
           for k, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(a) != len(b):
        out.append(f"{len(a)} committed lines, {len(b)} fresh")
    return out[:limit]


@pytest.fixture(scope="module")
def fresh(built_library, tmp_path_factory):
    """Every cell characterised afresh into a scratch directory (the committed files stay)."""
    out = tmp_path_factory.mktemp("regenerated")
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONHASHSEED="0")
    t0 = time.monotonic()
    p = subprocess.run([sys.executable, "-m", "udsel.cli", "characterise", "--jobs", "2",
                        "--out", str(out), "--cache", str(out / "cache"),
                        "--conds", ",".join(CONDS)],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=3 * 3600)
    print(p.stdout[-3000:], p.stderr[-3000:])
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-4000:]
    print(f"regenerated in {time.monotonic() - t0:.0f} s")
    return out


@pytest.mark.usefixtures("tools_ngspice")
@pytest.mark.parametrize("lib", LIBS)
def test_liberty_regenerates_byte_for_byte(fresh, lib):
    committed = (ROOT / "lib" / lib).read_text()
    new = (fresh / "lib" / lib).read_text()
    diff = differences(committed, new)
    assert not diff, f"lib/{lib} differs from a regeneration:\n" + "\n".join(diff)


@pytest.mark.parametrize("table", ["cell_rise", "rise_constraint", "rise_power"])
def test_damaged_entry_is_told_apart(table):
    """One entry of the committed typ library changed in its last printed digit: the
    comparison names that line (the same function compares the regeneration)."""
    text = (ROOT / "lib" / LIBS[0]).read_text()
    i = text.index(f"{table} (")
    m = re.compile(r"-?\d+\.\d+(?:e-?\d+)?").search(text, text.index("values (", i) + 8)
    num = m.group(0)
    mant, e, exp = num.partition("e")
    damaged_num = mant[:-1] + str((int(mant[-1]) + 1) % 10) + e + exp
    damaged = text[:m.start()] + damaged_num + text[m.end():]
    assert damaged != text
    diff = differences(text, damaged)
    assert len(diff) == 1 and num in diff[0] and damaged_num in diff[0], diff
    assert differences(text, text) == []
