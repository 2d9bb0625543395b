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
    """Every cell built once (GDS in build/gds); returns {name: Built}."""
    from udsel.cells import library
    from udsel.flow.build import build_cells

    t0 = time.perf_counter()
    b = build_cells(library.ALL)
    print(f"library built in {time.perf_counter() - t0:.1f} s")
    return b
