"""Where the IHP SG13G2 kit lives. Udsel reads rule values and layers from it, never retypes them."""
from __future__ import annotations

import os
from pathlib import Path


class KitError(RuntimeError):
    """The kit (or one of its files) is missing: name the file so the user can fix PDK_ROOT."""


KIT = "ihp-sg13g2"


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    """The kit's folder. PDK names the kit (ihp-sg13g2 when unset); any other name stops here,
    naming it and the folder looked in, rather than drawing or checking cells against a kit
    they were not made for."""
    name = os.environ.get("PDK") or KIT
    d = pdk_root() / name
    if name != KIT:
        found = "a kit Udsel was not made for" if d.is_dir() else "nothing"
        raise KitError(f"PDK={name}: Udsel's cells are drawn for {KIT} only; {d} holds {found} "
                       f"(set PDK={KIT} and PDK_ROOT to the folder holding {KIT})")
    if not d.is_dir():
        raise KitError(f"IHP SG13G2 kit ({KIT}) not found at {d} (set PDK_ROOT to the folder "
                       f"holding {KIT})")
    return d


def use_kit() -> Path:
    """Accept PDK (kit_dir: a wrong name stops here) and set PDK and PDK_ROOT for the tools
    this process starts (this machine's default PDK names another kit)."""
    d = kit_dir()
    os.environ["PDK"] = KIT
    os.environ["PDK_ROOT"] = str(pdk_root())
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
    """Environment for the kit's tools (after kit_dir() has accepted PDK)."""
    kit_dir()
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    return env
