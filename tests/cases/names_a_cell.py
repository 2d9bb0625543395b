"""A module that names a cell in its code (tests/test_records.py must see it)."""
SEQUENTIAL = ("udsel_mux2l_x1",)
