"""Tests of the DRC/LVS harness against the real SG13G2 decks.

Each verdict path is exercised with a layout whose answer is known: a clean
one must pass, a damaged copy must fail naming the rule, and runs that give
no verdict must raise rather than pass. Layouts are built here in tmp dirs;
no GDS is committed.
"""

from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db
import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from udsel.verification import (  # noqa: E402
    VerificationError,
    abutment_array,
    between_taps,
    run_drc,
    run_lvs,
)
from udsel.verification.context import boundary_box  # noqa: E402

CASES = Path(__file__).parent / "cases" / "verification"
M1 = (8, 0)
M1_TEXT = (8, 25)
PRB = (189, 4)


def _m1_pair(path: Path, gap_um: float, name: str = "m1pair") -> Path:
    """Two 1x1 um Metal1 squares gap_um apart inside a prBoundary.

    1 um squares are far above M1.a width and M1.d area; the 0.5 um margin to
    the boundary keeps abutted copies >= 1 um apart. All on the 5 nm grid.
    """
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    m1 = ly.layer(*M1)
    top.shapes(m1).insert(db.DBox(0.5, 0.5, 1.5, 1.5))
    top.shapes(m1).insert(db.DBox(1.5 + gap_um, 0.5, 2.5 + gap_um, 1.5))
    top.shapes(ly.layer(*PRB)).insert(db.DBox(0, 0, 3.0 + gap_um, 2.0))
    ly.write(str(path))
    return path


# ---------------------------------------------------------------- DRC


def test_drc_clean_layout_passes(tmp_path):
    gds = _m1_pair(tmp_path / "ok.gds", 0.5)
    res = run_drc(gds, "m1pair", tmp_path / "drc")
    assert res.clean, res.violations
    # The spacing rule was among those checked, with no item.
    assert res.errors.get("M1.b") == 0
    assert len(res.errors) > 100


def test_drc_spacing_below_rule_fails_with_m1b(tmp_path):
    gds = _m1_pair(tmp_path / "bad.gds", 0.1)  # M1.b min space is 0.18 um
    res = run_drc(gds, "m1pair", tmp_path / "drc")
    assert not res.clean
    assert res.violations.get("M1.b", 0) >= 1, res.violations


def test_drc_without_database_raises(tmp_path):
    """A wrong top cell makes run_drc.py stop before writing any .lyrdb."""
    gds = _m1_pair(tmp_path / "ok.gds", 0.5)
    with pytest.raises(VerificationError, match="no result database"):
        run_drc(gds, "no_such_cell", tmp_path / "drc")


def test_drc_stale_database_is_not_reused(tmp_path):
    """A pass left in run_dir must not become the verdict of a failed run."""
    gds = _m1_pair(tmp_path / "ok.gds", 0.5)
    rd = tmp_path / "drc"
    rd.mkdir()
    (rd / "old_full.lyrdb").write_text("<report-database/>")
    with pytest.raises(VerificationError):
        run_drc(gds, "no_such_cell", rd)


def test_drc_missing_layout_raises(tmp_path):
    with pytest.raises(VerificationError):
        run_drc(tmp_path / "nope.gds", "x", tmp_path / "drc")


def test_drc_abutment_array_of_clean_cell_is_clean(tmp_path):
    gds = _m1_pair(tmp_path / "ok.gds", 0.5)
    ctx = abutment_array(gds, "m1pair", tmp_path / "arr.gds", n=3)
    res = run_drc(ctx.path, ctx.topcell, tmp_path / "drc")
    assert res.clean, res.violations


# ---------------------------------------------------------------- LVS


def _rppd(path: Path, cut_contact_on_a: bool = False) -> Path:
    """rppd (w=1 um, l=2 um) from ihp-gdsfactory, top cell rppd_lvs.

    Pins A (top terminal) and B (bottom terminal) are labelled on Metal1
    text (8/25) at the terminal Metal1 centres, because the deck compares
    top-level ports strictly. With cut_contact_on_a the Contacts of A are
    deleted, which leaves label A on floating Metal1.
    """
    from ihp import PDK, cells

    PDK.activate()
    comp = cells.rppd(dx=1, dy=2)
    raw = path.with_suffix(".raw.gds")
    comp.write_gds(str(raw))
    ly = db.Layout()
    ly.read(str(raw))
    top = ly.top_cell()
    top.flatten(True)
    top.name = "rppd_lvs"
    m1 = ly.layer(*M1)
    tops = sorted(
        (s.dbox for s in top.shapes(m1).each()), key=lambda b: b.center().y
    )
    assert len(tops) == 2, tops
    txt = ly.layer(*M1_TEXT)
    top.shapes(txt).insert(db.DText("B", db.DTrans(tops[0].center())))
    top.shapes(txt).insert(db.DText("A", db.DTrans(tops[1].center())))
    if cut_contact_on_a:
        cont = ly.find_layer(6, 0)
        gone = [s for s in top.shapes(cont).each() if tops[1].contains(s.dbox.center())]
        assert gone
        for s in gone:
            s.delete()
    ly.write(str(path))
    return path


def test_lvs_matching_rppd(tmp_path):
    gds = _rppd(tmp_path / "rppd.gds")
    res = run_lvs(gds, "rppd_lvs", CASES / "rppd_match.cdl", tmp_path / "lvs")
    assert res.match, res.summary
    assert "Comparison mode: PASS (netlists match)." in res.summary


def test_lvs_wrong_width_is_mismatch(tmp_path):
    gds = _rppd(tmp_path / "rppd.gds")
    res = run_lvs(gds, "rppd_lvs", CASES / "rppd_wrong_w.cdl", tmp_path / "lvs")
    assert not res.match
    assert "Comparison mode: FAIL (netlists do not match)." in res.summary


def test_lvs_missing_contact_is_mismatch(tmp_path):
    gds = _rppd(tmp_path / "rppd_cut.gds", cut_contact_on_a=True)
    res = run_lvs(gds, "rppd_lvs", CASES / "rppd_match.cdl", tmp_path / "lvs")
    assert not res.match, res.summary


@pytest.mark.parametrize("cdl", ["missing.cdl", "no_subckt.cdl"])
def test_lvs_bad_netlist_raises(tmp_path, cdl):
    gds = tmp_path / "any.gds"
    _m1_pair(gds, 0.5)
    with pytest.raises(VerificationError):
        run_lvs(gds, "m1pair", CASES / cdl, tmp_path / "lvs")


def test_lvs_unreadable_netlist_raises(tmp_path):
    gds = _m1_pair(tmp_path / "any.gds", 0.5)
    cdl = tmp_path / "bin.cdl"
    cdl.write_bytes(b".SUBCKT x\n\xff\xfe\n.ENDS\n")
    with pytest.raises(VerificationError, match="unreadable"):
        run_lvs(gds, "m1pair", cdl, tmp_path / "lvs")


# ---------------------------------------------------------------- context


def _cell_boxes(path: Path, top: str) -> list[tuple[str, db.Box]]:
    ly = db.Layout()
    ly.read(str(path))
    out = []
    for inst in ly.cell(top).each_inst():
        c = inst.cell
        out.append((c.name, boundary_box(c).transformed(inst.cplx_trans)))
    return out


def _tap(path: Path) -> Path:
    ly = db.Layout()
    top = ly.create_cell("tap")
    top.shapes(ly.layer(*M1)).insert(db.DBox(0.1, 0.1, 0.9, 1.9))
    top.shapes(ly.layer(*PRB)).insert(db.DBox(0, 0, 1.0, 2.0))
    ly.write(str(path))
    return path


def test_between_taps_abuts_on_boundaries(tmp_path):
    cell = _m1_pair(tmp_path / "c.gds", 0.5)
    tap = _tap(tmp_path / "t.gds")
    out = tmp_path / "ctx.gds"
    ctx = between_taps(cell, "m1pair", tap, "tap", out)
    boxes = sorted(_cell_boxes(out, ctx.topcell), key=lambda nb: nb[1].left)
    assert [n for n, _ in boxes] == ["tap", "m1pair", "tap"]
    for (_, a), (_, b) in zip(boxes, boxes[1:]):
        assert a.right == b.left and a.bottom == b.bottom == 0
    assert ctx.width_um == pytest.approx(1.0 + 3.5 + 1.0)
    assert not list(tmp_path.glob(".ctx.*"))  # no temp file left behind


def test_between_taps_falls_back_to_bbox(tmp_path):
    ly = db.Layout()
    c = ly.create_cell("nobnd")
    c.shapes(ly.layer(*M1)).insert(db.DBox(0, 0, 2, 2))
    ly.write(str(tmp_path / "c.gds"))
    tap = _tap(tmp_path / "t.gds")
    ctx = between_taps(tmp_path / "c.gds", "nobnd", tap, "tap", tmp_path / "o.gds")
    assert ctx.width_um == pytest.approx(4.0)


def test_abutment_array_rows_share_rail(tmp_path):
    cell = _m1_pair(tmp_path / "c.gds", 0.5)
    out = tmp_path / "arr.gds"
    ctx = abutment_array(cell, "m1pair", out, n=3)
    ly = db.Layout()
    ly.read(str(out))
    insts = list(ly.cell(ctx.topcell).each_inst())
    assert len(insts) == 6
    row0 = [i for i in insts if not i.trans.is_mirror()]
    row1 = [i for i in insts if i.trans.is_mirror()]
    assert len(row0) == len(row1) == 3
    h = 2000
    for i in row0:
        b = boundary_box(i.cell).transformed(i.cplx_trans)
        assert (b.bottom, b.top) == (0, h)
    for i in row1:
        b = boundary_box(i.cell).transformed(i.cplx_trans)
        assert (b.bottom, b.top) == (h, 2 * h)
    xs = sorted(boundary_box(i.cell).transformed(i.cplx_trans).left for i in row0)
    assert xs == [0, 3500, 7000]
    assert ctx.height_um == pytest.approx(4.0)


def test_missing_cell_is_an_error(tmp_path):
    cell = _m1_pair(tmp_path / "c.gds", 0.5)
    with pytest.raises(ValueError):
        abutment_array(cell, "nope", tmp_path / "a.gds")


def test_hung_tool_is_killed_retried_and_reported(tmp_path):
    """A deck that hangs (here: a script whose child sleeps) is killed with its children after
    the timeout, started once more, and then reported as no verdict, never as a pass."""
    import sys
    import time

    from udsel.verification._tools import run_logged

    pidfile = tmp_path / "child.pid"
    script = ("import subprocess,sys; p=subprocess.Popen(['sleep','60']); "
              f"open({str(pidfile)!r},'w').write(str(p.pid)); p.wait()")
    t0 = time.monotonic()
    with pytest.raises(VerificationError, match="timed out 2 times"):
        run_logged([sys.executable, "-c", script], tmp_path / "x.log", tmp_path, timeout=1)
    assert time.monotonic() - t0 < 20
    assert (tmp_path / "x.log").read_text().count("timed out after") == 2
    time.sleep(0.2)
    assert not Path(f"/proc/{pidfile.read_text()}").exists() or \
        "zombie" in Path(f"/proc/{pidfile.read_text()}/status").read_text().lower()


# ---- the kit named by PDK ----

def test_wrong_kit_name_stops_with_the_kit_and_the_folder(monkeypatch):
    """PDK set to a kit that is not there (the made-up name nokit): every udsel command stops
    before it starts, naming the kit and the folder it looked in; kit_dir() raises the same.
    PDK unset means ihp-sg13g2."""
    import subprocess
    import sys

    from udsel.technology.kit import KitError, kit_dir, pdk_root
    env = {**os.environ, "PDK": "nokit"}
    p = subprocess.run([sys.executable, "-m", "udsel.cli", "list"], env=env,
                       capture_output=True, text=True, timeout=120)
    print(p.returncode, p.stderr)
    where = str(pdk_root() / "nokit")
    assert p.returncode != 0 and p.stdout == ""
    assert "PDK=nokit" in p.stderr and where in p.stderr and "ihp-sg13g2" in p.stderr
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        kit_dir()
    monkeypatch.delenv("PDK")
    assert kit_dir() == pdk_root() / "ihp-sg13g2"
