"""Devices: ihp-gdsfactory's npn13G2, rppd, ntap1, ptap1, guard_ring, nmos_hv, pmos_hv, corrected.

Every generator returns a `Device`: a flat klayout.db cell in its own Layout (dbu 0.001, every
shape on the 5 nm grid, footprint lower-left at (0, 0)) plus its footprint and pin Access columns.

  npn.npn13G2(nx)            resistor.rppd(w, l)           mos.nmos_hv(w, l, ng) / pmos_hv(w, l, ng)
  taps.ptap1(w, l)           taps.ntap1(w, l)              taps.guard_ring(w, h, kind)
  factory.make_device(DeviceSpec)  -- from a netlist line (SI units)
Footprint margins (what makes abutting footprints DRC clean) are in _geom.margins.
"""
from .base import Access, Device, DeviceError, Pin  # noqa: F401
