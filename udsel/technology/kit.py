"""Where the IHP SG13G2 kit lives. Udsel reads rule values and layers from it, never retypes them."""
from __future__ import annotations

import os
from pathlib import Path


class KitError(RuntimeError):
    """The kit (or one of its files) is missing: name the file so the user can fix PDK_ROOT."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    d = pdk_root() / "ihp-sg13g2"
    if not d.is_dir():
        raise KitError(f"IHP SG13G2 kit not found at {d} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return d


def kit_file(rel: str) -> Path:
    p = kit_dir() / rel
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


DRC_RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DRC_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
LAYER_PROPS = "libs.tech/klayout/tech/sg13g2.lyp"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
SPICEINIT = "libs.tech/ngspice/.spiceinit"


def tool_env() -> dict[str, str]:
    """Environment for the kit's tools: this machine defaults PDK to another kit."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = "ihp-sg13g2"
    return env
