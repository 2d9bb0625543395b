"""The kit's simulation side as Udsel reads it: the model corner sections a bench includes
(npn13G2, HV MOS and rppd of one corner together), and the standard-cell Liberty files whose
nominal supply is the kit's 1.2 V core voltage at each corner. Read from the kit at run time."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kit import KitError, kit_dir


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    mos: str
    res: str

    def libs(self) -> str:
        """The .lib lines of this corner (the kit's ngspice corner files)."""
        return (f".lib cornerHBT.lib {self.hbt}\n"
                f".lib cornerMOShv.lib {self.mos}\n"
                f".lib cornerRES.lib {self.res}\n")


CORNERS = {
    "typ": Corner("typ", "hbt_typ", "mos_tt", "res_typ"),
    "slow": Corner("slow", "hbt_wcs", "mos_ss", "res_wcs"),
    "fast": Corner("fast", "hbt_bcs", "mos_ff", "res_bcs"),
}


def stdcell_lib_dir() -> Path:
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib"


def liberty_attr(text: str, key: str) -> str:
    """A simple attribute (``key : value ;``) of a Liberty text."""
    m = re.search(rf"^\s*{key}\s*:\s*\"?([^\";\n]+)\"?\s*;", text, re.M)
    if not m:
        raise KitError(f"no Liberty attribute {key}")
    return m.group(1).strip()


def liberty_files(lib_dir: str | Path | None = None) -> dict[str, Path]:
    """Project corner -> the kit's standard-cell Liberty file of that corner with the lowest
    nom_voltage (the core-voltage family)."""
    lib_dir = Path(lib_dir) if lib_dir else stdcell_lib_dir()
    out: dict[str, tuple[float, Path]] = {}
    for p in sorted(lib_dir.glob("*.lib")):
        words = [c for c in CORNERS if re.search(rf"_{c}_", p.name)]
        if len(words) != 1:
            continue
        with p.open(errors="replace") as f:
            head = f.read(20000)
        v = float(liberty_attr(head, "nom_voltage"))
        if words[0] not in out or v < out[words[0]][0]:
            out[words[0]] = (v, p)
    missing = [c for c in CORNERS if c not in out]
    if missing:
        raise KitError(f"no Liberty file in {lib_dir} for corner(s) {missing}")
    return {c: out[c][1] for c in CORNERS}


@lru_cache(maxsize=None)
def kit_vdd(corner: str) -> float:
    """The kit's 1.2 V core supply at a corner (VDD of udsel_ls12 and udsel_cml2cmos12): the
    nom_voltage of the kit's standard-cell Liberty of that corner (typ 1.20, slow 1.08,
    fast 1.32 V in the installed kit)."""
    with liberty_files()[corner].open(errors="replace") as f:
        return float(liberty_attr(f.read(20000), "nom_voltage"))
