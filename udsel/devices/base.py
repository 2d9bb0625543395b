"""The device record shared by placement and routing."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db


class DeviceError(ValueError):
    """Bad device parameters: the message names the device, parameter and value."""


@dataclass(frozen=True)
class Access:
    """One place where a router may land a Via1 (on a Metal1 pad) or a Via2 (on a Metal2 pad).

    x: the column centre (um, device coordinates); y0..y1: the pad's extent in y at that column.
    layer: 'Metal1' or 'Metal2'. up/down: whether a Metal2 vertical may leave the pad upwards or
    downwards at this column without crossing the device's own Metal2 (e.g. the npn emitter).
    """

    x: float
    y0: float
    y1: float
    layer: str = "Metal1"
    up: bool = True
    down: bool = True


@dataclass
class Pin:
    name: str  # terminal name as in the netlist: C B E / PLUS MINUS / D G S
    access: list[Access] = field(default_factory=list)


@dataclass
class Device:
    """A placed-once device: geometry plus footprint and pin access."""

    kind: str  # 'npn13G2', 'rppd', 'sg13_hv_nmos', 'sg13_hv_pmos', 'ptap1', 'ntap1'
    params: dict
    layout: db.Layout
    cell: db.Cell
    # footprint in device coordinates: the box other devices must not overlap (incl. implants/wells
    # and the rule spacing to a neighbour's), and the box that must lie inside the cell's ptap ring
    footprint: db.DBox
    pins: dict[str, Pin] = field(default_factory=dict)
    # True when the device brings its own ptap ring (npn13G2) whose outline the cell ring merges with
    own_ring: bool = False
