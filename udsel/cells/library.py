"""The library's cell list and how each cell is built."""
from __future__ import annotations

from ..technology.template import Template

PHYSICAL = ["udsel_tap", "udsel_guard", "udsel_decap"]
CML = [
    "udsel_mux2_x1", "udsel_mux2_x2", "udsel_mux2_x4", "udsel_mux4_x1", "udsel_mux2l_x1",
    "udsel_latch_x1", "udsel_drv_x2", "udsel_drv_x4", "udsel_cmos2cml", "udsel_bias",
    "udsel_replica", "udsel_ef_x1", "udsel_ef_x2", "udsel_term50", "udsel_term100",
]
ALL = PHYSICAL + CML


class CellError(ValueError):
    pass


def check_name(name: str) -> None:
    if name not in ALL:
        raise CellError(f"unknown cell {name!r}; the library has: {', '.join(ALL)}")


def build(name: str, tpl: Template, log=print):
    """Build one cell in memory (nothing is written here)."""
    check_name(name)
    from . import physical

    if name == "udsel_tap":
        return physical.build_tap(tpl)
    if name == "udsel_guard":
        return physical.build_guard(tpl)
    from ..devices.factory import make_device
    from .assemble import build_cell
    from .spec import load_spec

    spec = load_spec(name)
    devices = {d.name: make_device(d, cell=name) for d in spec.devices.values()}
    return build_cell(spec, devices, tpl, log=log)
