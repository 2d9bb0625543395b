"""The library's cell list (every record in netlists/) and how each cell is built."""
from __future__ import annotations

from ..technology.template import Template
from . import record

ALL = record.cells()
PHYSICAL = [c for c in ALL if record.load(c).kind == "physical"]
CML = [c for c in ALL if c not in PHYSICAL]


class CellError(ValueError):
    pass


def check_name(name: str) -> None:
    if name not in ALL:
        raise CellError(f"unknown cell {name!r}; the library has: {', '.join(ALL)}")


def build(name: str, tpl: Template, log=print):
    """Build one cell in memory (nothing is written here)."""
    check_name(name)
    rec = record.load(name)
    if rec.layout != "netlist":
        from . import physical
        extra = {"sites": rec.sites} if rec.sites is not None else {}
        return getattr(physical, f"build_{rec.layout}")(tpl, name=name, **extra)
    from ..devices.factory import make_device
    from .assemble import build_cell
    from .spec import load_spec

    spec = load_spec(name)
    devices = {d.name: make_device(d, cell=name) for d in spec.devices.values()}
    return build_cell(spec, devices, tpl, log=log)
