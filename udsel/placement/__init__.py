"""Placement: device instances in one row of the template, as a CP-SAT integer program."""
from .place import Item, Placement, PlacementError, place  # noqa: F401
