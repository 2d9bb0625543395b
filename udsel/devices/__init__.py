"""Devices: ihp-gdsfactory's npn13G2, rppd, ntap1, ptap1, guard_ring, nmos_hv, pmos_hv, corrected.

Every generator returns a `Device`: a klayout.db cell (flat, on the 5 nm grid, origin at the
device's reference point) plus what placement and routing need to know about it.
"""
from .base import Access, Device, DeviceError, Pin  # noqa: F401
