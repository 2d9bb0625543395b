"""A PNG of a built cell (KLayout's LayoutView with the kit's layer properties), for the docs."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from ..technology.kit import LAYER_PROPS, kit_file


def png(gds: Path, out: Path, width: int = 1200, height: int = 500) -> Path:
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_file(LAYER_PROPS)))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out


if __name__ == "__main__":
    import sys

    print(png(Path(sys.argv[1]), Path(sys.argv[2])))
