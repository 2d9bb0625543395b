"""lef/udsel.lef: regenerated to the same bytes, every pin on its shape in the GDS, and a damaged
copy (a pin moved off its shape) is caught."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from udsel.cells import library
from udsel.flow.build import GDS_DIR, LEF_PATH, build_cells
from udsel.technology.layers import L
from udsel.views.lef import library_lef, macro_text


@pytest.fixture(scope="module")
def built(built_library):
    return built_library


def test_lef_reproducible(built):
    text = library_lef([macro_text(built[n].layout, built[n].cell) for n in sorted(built)])
    assert text == LEF_PATH.read_text(), "lef/udsel.lef differs from a regeneration: run make library"


def parse_pins(text: str):
    """{(macro, pin): [(layer, x0, y0, x1, y1)]} from LEF text."""
    out, macro, pin, layer = {}, None, None, None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
        elif t[0] == "PIN" and macro:
            pin = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER" and pin:
            layer = t[1]
        elif t[0] == "RECT" and pin:
            out.setdefault((macro, pin), []).append((layer, *map(float, t[1:5])))
    return out


def pins_off_shape(lef_text: str) -> list[str]:
    bad = []
    for (macro, pin), rects in parse_pins(lef_text).items():
        ly = db.Layout()
        ly.read(str(GDS_DIR / f"{macro}.gds"))
        c = ly.cell(macro)
        for layer, x0, y0, x1, y1 in rects:
            shapes = db.Region(c.begin_shapes_rec(ly.layer(*L(f"{layer}.pin"))))
            box = db.Region(db.DBox(x0, y0, x1, y1).to_itype(ly.dbu))
            if not (box - shapes).is_empty():
                bad.append(f"{macro}.{pin} {layer} {x0} {y0} {x1} {y1}")
    return bad


def test_every_lef_pin_on_its_gds_shape(built):
    assert pins_off_shape(LEF_PATH.read_text()) == []


def test_moved_pin_is_caught(built, tmp_path):
    text = LEF_PATH.read_text()
    m = re.search(r"(PIN D0_P\n(?:.*\n)*?\s+RECT )([0-9.]+)", text)
    damaged = text[: m.start(2)] + f"{float(m.group(2)) + 1.0:.3f}" + text[m.end(2):]
    assert pins_off_shape(damaged) != []


def test_every_cell_has_its_pins(built):
    pins = parse_pins(LEF_PATH.read_text())
    for cell in library.CML:
        from udsel.cells.spec import load_spec

        for p in load_spec(cell).ports:
            assert (cell, p) in pins, f"{cell}: pin {p} missing from the LEF"
