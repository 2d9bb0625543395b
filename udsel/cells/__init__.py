"""Cells: each cell is a small declarative spec read from its hand-written netlist."""
