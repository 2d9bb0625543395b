"""Shared fixtures: every test sees PDK=ihp-sg13g2 (the machine defaults to another kit) and the
library built once per session into build/gds."""
import os
import sys
import time
from pathlib import Path

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def built_library():
    """Every cell built once in a fresh process (`udsel build --all`, as `make library` does, so no
    state of other tests in this worker can leak into the layout); returns {name: Built}."""
    import subprocess

    import klayout.db as db

    from udsel.cells import library
    from udsel.cells.assemble import Built
    from udsel.flow.build import GDS_DIR

    t0 = time.perf_counter()
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONHASHSEED="0")
    subprocess.run([sys.executable, "-m", "udsel.cli", "build", "--all"], cwd=ROOT, env=env, check=True,
                   stdout=subprocess.DEVNULL)
    out = {}
    for n in library.ALL:
        ly = db.Layout()
        ly.read(str(GDS_DIR / f"{n}.gds"))
        c = ly.cell(n)
        w = db.Region(c.begin_shapes_rec(ly.layer(189, 4))).bbox().width() * ly.dbu
        out[n] = Built(ly, c, w, {})
    print(f"library built in {time.perf_counter() - t0:.1f} s")
    return out
