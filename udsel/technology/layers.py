"""Layer numbers by the kit's names (Activ, GatPoly, Metal1 ...), read from the kit's sg13g2.lyp."""
from __future__ import annotations

import re
from functools import lru_cache

from .kit import LAYER_PROPS, KitError, kit_file


@lru_cache(maxsize=1)
def layer_table() -> dict[str, tuple[int, int]]:
    """Map 'Metal1.drawing' -> (8, 0) from the kit's layer properties file."""
    text = kit_file(LAYER_PROPS).read_text()
    table: dict[str, tuple[int, int]] = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        lay, dt = src.split("/")
        table.setdefault(name.strip(), (int(lay), int(dt)))
    if "Metal1.drawing" not in table:
        raise KitError(f"no Metal1.drawing in {kit_file(LAYER_PROPS)}: unexpected layer file format")
    return table


def L(name: str) -> tuple[int, int]:
    """Layer by kit name; 'Metal1' means its drawing purpose, 'Metal1.pin' a purpose."""
    key = name if "." in name else f"{name}.drawing"
    try:
        return layer_table()[key]
    except KeyError:
        raise KitError(f"layer {key!r} not in the kit's sg13g2.lyp") from None
