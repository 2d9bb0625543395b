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


def lef_rects(text: str):
    """Every RECT of a LEF text as (macro, pin or None for OBS, layer, (x0, y0, x1, y1))."""
    macro = pin = layer = None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro, pin = t[1], None
        elif t[0] == "PIN" and macro:
            pin = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] in (pin, macro):
            pin = None
            macro = None if t[1] == macro else macro
        elif t[0] == "LAYER" and macro:
            layer = t[1]
        elif t[0] == "RECT" and macro:
            yield macro, pin, layer, tuple(map(float, t[1:5]))


def parse_pins(text: str):
    """{(macro, pin): [(layer, x0, y0, x1, y1)]} from LEF text."""
    out: dict = {}
    for macro, pin, layer, r in lef_rects(text):
        if pin:
            out.setdefault((macro, pin), []).append((layer, *r))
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


def lef_shapes(text: str) -> dict[str, dict[str, list[tuple[float, ...]]]]:
    """macro -> layer -> every PIN and OBS rectangle on it."""
    out: dict = {}
    for macro, _, layer, r in lef_rects(text):
        out.setdefault(macro, {}).setdefault(layer, []).append(r)
    return out


def metal_not_covered(lef_text: str) -> list[str]:
    """Metal1..Metal3 of each built cell that no PIN or OBS rectangle of its macro covers
    (a router would not see it)."""
    bad = []
    for macro, layers in lef_shapes(lef_text).items():
        ly = db.Layout()
        ly.read(str(GDS_DIR / f"{macro}.gds"))
        c = ly.cell(macro)
        for lay in ("Metal1", "Metal2", "Metal3"):
            metal = db.Region(c.begin_shapes_rec(ly.layer(*L(lay))))
            cover = db.Region()
            for r in layers.get(lay, []):
                cover.insert(db.DBox(*r).to_itype(ly.dbu))
            left = metal - cover
            if not left.is_empty():
                bad.append(f"{macro} {lay}: {left.bbox().to_dtype(ly.dbu)}")
    return bad


def test_abstract_covers_all_metal_with_few_rectangles(built):
    """The shipped abstract: one Metal1 and one Metal2 OBS rectangle per cell, every signal pin
    at most PIN_WINDOW long, and every Metal1..Metal3 shape of the GDS under a PIN or OBS
    rectangle; a copy without one Metal3 OBS rectangle is caught."""
    from udsel.views.lef import PIN_WINDOW
    text = LEF_PATH.read_text()
    assert metal_not_covered(text) == []
    pins = parse_pins(text)
    for macro, body in re.findall(r"^MACRO (\w+)\n(.*?)^END \1$", text, re.S | re.M):
        obs = body[body.index("  OBS"):]
        for lay in ("Metal1", "Metal2"):
            part = re.search(rf"LAYER {lay} ;\n((?:\s+RECT .*\n)*)", obs)
            assert part is None or part.group(1).count("RECT") == 1, (macro, lay)
        for (m, pin), rects in pins.items():
            if m == macro and pin not in ("VCC", "VSS"):
                assert all(r[3] - r[1] <= PIN_WINDOW + 1e-6 for r in rects), (macro, pin)
    n_rects = sum(1 for _ in lef_rects(text))
    assert n_rects < 1000, n_rects
    m = re.search(r"(MACRO udsel_mux2_x1\n(?:.*\n)*?  OBS\n(?:.*\n)*?    LAYER Metal3 ;\n)(\s+RECT .*\n)", text)
    damaged = text[: m.start(2)] + text[m.end(2):]
    assert metal_not_covered(damaged) != []


def test_in_cell_metal3_beside_vb(built):
    """The specification's Metal3 promise: a cell's Metal3 is the VB track only. Counted on
    every built GDS (horizontal Metal3 centre lines other than track 1); a listed miss while
    docs/shortfalls.md holds the row 'in-cell Metal3'."""
    from conftest import listed_miss
    from udsel.verification.tracks import beside_vb, metal3_tracks
    extra = {n: beside_vb(metal3_tracks(GDS_DIR / f"{n}.gds", n)) for n in sorted(built)}
    over = {n: len(t) for n, t in extra.items() if t}
    worst = max(over.items(), key=lambda kv: (kv[1], kv[0]), default=("-", 0))
    listed_miss("in-cell Metal3", not over,
                f"{len(over)} of {len(extra)} cells draw Metal3 beside VB, most {worst[1]} "
                f"tracks in {worst[0]}; {over}")


def test_metal3_track_count_sees_a_track(tmp_path):
    """A Metal3 wire added to a copy of udsel_mux2_x1 on a free track is one more track; one on
    the VB track is none."""
    from udsel.technology.template import template
    from udsel.verification.tracks import beside_vb, metal3_tracks
    cell = "udsel_mux2_x1"
    base = beside_vb(metal3_tracks(GDS_DIR / f"{cell}.gds", cell))
    t = template()
    free = next(k for k in range(2, 17) if t.track_y(k) not in base)
    for k, more in ((free, 1), (1, 0)):
        ly = db.Layout()
        ly.read(str(GDS_DIR / f"{cell}.gds"))
        y = round(t.track_y(k) / ly.dbu)
        w = round(t.m3_w / 2 / ly.dbu)
        ly.cell(cell).shapes(ly.layer(*L("Metal3"))).insert(db.Box(0, y - w, 2000, y + w))
        out = tmp_path / f"{cell}_{k}.gds"
        ly.write(str(out))
        assert len(beside_vb(metal3_tracks(out, cell))) == len(base) + more
