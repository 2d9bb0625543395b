"""ihp-gdsfactory, imported on first use with its PDK activated (this machine's PDK variable may
name another kit: the kit used here is always ihp-sg13g2)."""
from __future__ import annotations

import os
import warnings
from functools import lru_cache


@lru_cache(maxsize=1)
def ihp_cells():
    os.environ["PDK"] = "ihp-sg13g2"
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        from ihp import PDK, cells

        PDK.activate()
    return cells
