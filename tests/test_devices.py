"""Device layer checks: every generator's output against the kit's DRC and LVS decks.

One DRC run checks a sheet of frames (a violation is charged to the frame that holds it):
- each device alone inside a minimal closed ptap ring whose pSD inner edge is the device's
  footprint (the ring's Activ strips contacted and on Metal1, as the cell template's ring);
  the npn13G2 gets the ring drawn over its own ring, as in the template;
- each pin of each device with a Via1 + Metal2 stub (Via2 + Metal3 on a Metal2 pad) at every
  Access column: the pads take the via the router lands;
- devices abutting footprints side by side and stacked, and against the ring on every side;
- damaged copies that must fail: the unfixed ihp ntap1 Metal1 (M1.d), two nmos footprints
  overlapping by one grid step (NW.b1).
LVS per device against hand-written CDL in tests/cases/devices/, and damaged copies that must
not match: npn13G2 with the ihp default emitter_width 0.7, an rppd with a head contact removed.
All output goes to pytest's tmp dirs.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import pytest

from udsel.devices import _geom as g
from udsel.devices.base import Device, DeviceError
from udsel.devices.mos import nmos_hv, pmos_hv
from udsel.devices.npn import npn13G2
from udsel.devices.resistor import rppd
from udsel.devices.taps import guard_ring, ntap1, ptap1
from udsel.technology.rules import load_rules
from udsel.technology.template import template

CASES = Path(__file__).resolve().parent / "cases" / "devices"
R = load_rules()
T = template()
INTERIOR = T.interior  # (1.06, 6.37): where non-npn footprints go in a cell
RING = T.psd_ext + T.ring_w + T.psd_ext  # pSD ring thickness (0.9)
GAP = 4.0  # between frames on the DRC sheet


# ----------------------------------------------------------------------------- drawing helpers

def place(top: db.Cell, dev: Device, x: float, y: float, damage=None) -> None:
    ly = top.layout()
    sub = ly.create_cell(f"{dev.cell.name}_{ly.cells()}")
    sub.copy_shapes(dev.cell)
    if damage:
        damage(ly, sub)
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(x, y))))


def _box_region(b: db.DBox) -> db.Region:
    return db.Region(db.Box(*[g._i(g.snap(v)) for v in (b.left, b.bottom, b.right, b.top)]))


def ring(ly: db.Layout, top: db.Cell, inner: db.DBox, net: str = "VSS") -> db.DBox:
    """Closed ptap ring around `inner` (its pSD inner edge), as the template's: pSD psd_ext beyond
    the Activ strip on both sides, one row of contacts, Metal1 over the strip. Returns its outer
    box."""
    e, w = T.psd_ext, T.ring_w

    def band(layer, d0, d1):
        top.shapes(g.lay(ly, layer)).insert(_box_region(inner.enlarged(d1, d1)) - _box_region(inner.enlarged(d0, d0)))

    band("pSD", 0, RING)
    band("Activ", e, e + w)
    band("Metal1", e, e + w)
    a = R["Cnt.a"]
    pitch = g.up(a + R["Cnt.b"])
    c = inner.enlarged(e + w / 2, e + w / 2)

    def cont_row(x0, x1, fixed, horizontal):
        n = int((x1 - x0 - a) // pitch) + 1
        st = g.snap((x0 + x1) / 2 - (n - 1) * pitch / 2)
        for k in range(n):
            m = g.snap(st + k * pitch)
            if horizontal:
                g.rect(ly, top, "Cont", m - a / 2, fixed - a / 2, m + a / 2, fixed + a / 2)
            else:
                g.rect(ly, top, "Cont", fixed - a / 2, m - a / 2, fixed + a / 2, m + a / 2)

    cont_row(c.left, c.right, c.bottom, True)
    cont_row(c.left, c.right, c.top, True)
    cont_row(c.bottom + pitch, c.top - pitch, c.left, False)
    cont_row(c.bottom + pitch, c.top - pitch, c.right, False)
    label(ly, top, "Metal1", net, c.left, c.center().y)
    return inner.enlarged(RING, RING)


def label(ly: db.Layout, top: db.Cell, metal: str, text: str, x: float, y: float) -> None:
    top.shapes(g.lay(ly, f"{metal}.text")).insert(db.Text(text, db.Trans(g._i(g.snap(x)), g._i(g.snap(y)))))


def label_pins(ly, top, dev: Device, x: float, y: float, names=None) -> None:
    for n, p in dev.pins.items():
        a = p.access[0]
        label(ly, top, a.layer, (names or {}).get(n, n), x + a.x, y + (a.y0 + a.y1) / 2)


def via_stubs(ly, top, dev: Device, pin: str, x: float, y: float) -> None:
    """At every Access column of `pin`: the via a router lands and a minimum-area metal stub."""
    for a in dev.pins[pin].access:
        cx, cy = x + a.x, g.snap(y + (a.y0 + a.y1) / 2)
        if a.layer == "Metal1":
            via, metal, v, c1 = "Via1", "Metal2", R["V1.a"], R["Vn.c1"]
        else:
            via, metal, v, c1 = "Via2", "Metal3", R["Vn.a"], R["Vn.c1"]
        g.rect(ly, top, via, cx - v / 2, cy - v / 2, cx + v / 2, cy + v / 2)
        sw = R["Mn.a"]
        sh = max(v + 2 * c1, g.up(R["Mn.d"] / sw))
        # the stub leaves the via the way(s) the Access allows
        if a.up and not a.down:
            y0 = cy - v / 2 - c1
        elif a.down and not a.up:
            y0 = cy + v / 2 + c1 - sh
        else:
            y0 = g.snap(cy - sh / 2)
        g.rect(ly, top, metal, cx - sw / 2, y0, cx + sw / 2, y0 + sh)


# ----------------------------------------------------------------------------- devices under test

@pytest.fixture(scope="session")
def devs() -> dict[str, Device]:
    return {
        "npn1": npn13G2(1),
        "npn2": npn13G2(2),
        "npn4": npn13G2(4),
        "rppd": rppd(0.5, 0.5),
        "rppd_big": rppd(1.0, 3.0),
        "nmos": nmos_hv(2.0, 0.45, 2),
        "nmos_max": nmos_hv(3.2, 0.45, 1),
        "nmos_4": nmos_hv(4.0, 0.6, 4),
        "pmos": pmos_hv(2.0, 0.4, 2),
        "pmos_max": pmos_hv(2.0, 0.4, 1),
        "pmos_3": pmos_hv(1.5, 0.5, 3),
        "ptap1": ptap1(),
        "ntap1": ntap1(),
        "guard_psub": guard_ring(3.0, 2.0),
        "guard_nwell": guard_ring(3.0, 2.0, "nwell"),
    }


def test_device_records(devs):
    for name, d in devs.items():
        assert not g.off_grid(d.layout, d.cell), name
        assert abs(d.layout.dbu - 0.001) < 1e-12
        assert d.cell.child_cells() == 0, f"{name}: not flat"
        fp = d.footprint
        assert (fp.left, fp.bottom) == (0, 0), name
        assert fp.to_itype(d.layout.dbu).contains(d.cell.bbox().p1), name
        assert fp.to_itype(d.layout.dbu).contains(d.cell.bbox().p2), f"{name}: shapes outside footprint"
        for p in d.pins.values():
            assert p.access, f"{name}.{p.name}"
            xs = sorted(a.x for a in p.access if (a.y0, a.y1) == (p.access[0].y0, p.access[0].y1))
            assert all(b - a >= 0.41 - 1e-9 for a, b in zip(xs, xs[1:])), f"{name}.{p.name}: {xs}"
        if not d.own_ring and d.kind in ("rppd", "sg13_hv_nmos", "sg13_hv_pmos"):
            assert fp.height() <= INTERIOR[1] - INTERIOR[0] + 1e-9, f"{name}: {fp.height()}"
    assert devs["npn1"].footprint.width() == pytest.approx(6.7)
    assert devs["npn1"].footprint.height() == pytest.approx(7.11)
    assert devs["npn2"].footprint.width() == pytest.approx(6.7 + 1.85)
    assert devs["npn4"].footprint.width() == pytest.approx(6.7 + 3 * 1.85)
    assert set(devs["npn1"].pins) == {"C", "B", "E"}
    # strip columns leave one way (the emitter pad is between); one tab column each leaves both
    c_acc, b_acc = devs["npn1"].pins["C"].access, devs["npn1"].pins["B"].access
    assert [a.up and a.down for a in c_acc].count(True) == 1
    assert [a.up and a.down for a in b_acc].count(True) == 1
    assert all(a.up for a in c_acc) and all(a.down for a in b_acc)
    assert all(a.layer == "Metal2" and a.up and a.down for a in devs["npn1"].pins["E"].access)
    assert set(devs["pmos"].pins) == {"D", "G", "S", "B"}
    assert set(devs["nmos"].pins) == {"D", "G", "S"}


def test_factory_from_netlist_devices():
    from udsel.cells.spec import DeviceSpec
    from udsel.devices.factory import make_device

    q = make_device(DeviceSpec("Q1", "npn13G2", {"C": "a", "B": "b", "E": "c"}, {"nx": 2}))
    assert q.kind == "npn13G2" and q.footprint.width() == pytest.approx(8.55)
    r = make_device(DeviceSpec("R1", "rppd", {"A": "a", "B": "b"}, {"w": 0.5e-6, "l": 2e-6}))
    assert (r.params["w"], r.params["l"]) == (0.5, 2.0)
    m = make_device(DeviceSpec("M1", "sg13_hv_pmos", {"D": "d", "G": "g", "S": "s", "BULK": "VCC"},
                               {"w": 2e-6, "l": 0.4e-6, "ng": 2}))
    assert set(m.pins) == {"D", "G", "S", "BULK"}
    with pytest.raises(DeviceError, match="M9.*m=2"):
        make_device(DeviceSpec("M9", "sg13_hv_nmos", {}, {"w": 1e-6, "l": 0.45e-6, "m": 2}))


def test_bad_parameters():
    with pytest.raises(DeviceError, match="nx"):
        npn13G2(3)
    with pytest.raises(DeviceError, match="per finger"):
        nmos_hv(4.0, 0.45, 1)
    with pytest.raises(DeviceError, match="per finger"):
        pmos_hv(2.4, 0.4, 1)
    with pytest.raises(DeviceError, match="Rppd.a"):
        rppd(0.3, 1.0)


# ----------------------------------------------------------------------------- the DRC sheet

@dataclass
class Sheet:
    ly: db.Layout
    top: db.Cell
    frames: dict[str, db.DBox] = field(default_factory=dict)
    must_fail: set[str] = field(default_factory=set)
    x: float = 0.0

    def frame(self, name: str, draw) -> None:
        """draw(ly, top, x0) draws a framed case starting at x0 and returns its outer box."""
        box = draw(self.ly, self.top, self.x)
        self.frames[name] = box
        self.x = g.snap(box.right + GAP)


def single(dev: Device, stubs: str | None = None, damage=None):
    def draw(ly, top, x0):
        if dev.own_ring:
            place(top, dev, x0, 0, damage)
            ring(ly, top, dev.footprint.moved(x0, 0).enlarged(-RING, -RING))
            box = dev.footprint.moved(x0, 0)
        else:
            place(top, dev, x0 + RING, RING, damage)
            box = ring(ly, top, dev.footprint.moved(x0 + RING, RING))
        if stubs:
            ox, oy = (x0, 0) if dev.own_ring else (x0 + RING, RING)
            via_stubs(ly, top, dev, stubs, ox, oy)
        return box
    return draw


def row(items: list[tuple[Device, str]], overlap: float = 0.0):
    """Devices abutting left to right in a template-height ring; each item's 'bot'/'top' says
    whether it abuts the ring's bottom or top pSD edge; a list of devices stacks them upwards
    from the bottom edge. npn13G2 sit on y=0 with their own ring as part of the frame."""
    def draw(ly, top, x0):
        first = items[0][0][0] if isinstance(items[0][0], list) else items[0][0]
        x = x0 if first.own_ring else x0 + RING
        left = x0 + RING
        right = None
        for k, (dev, where) in enumerate(items):
            devs_ = dev if isinstance(dev, list) else [dev]
            w = max(d.footprint.width() for d in devs_)
            if devs_[0].own_ring:
                place(top, devs_[0], x, 0)
            else:
                y = INTERIOR[0] if where == "bot" else INTERIOR[1] - sum(d.footprint.height() for d in devs_)
                for d in devs_:
                    place(top, d, x, y)
                    y += d.footprint.height()
            x = g.snap(x + w - (overlap if k == 0 else 0))
            right = x - RING if devs_[0].own_ring else x
        inner = db.DBox(left, INTERIOR[0], right, INTERIOR[1])
        ring(ly, top, inner)
        return inner.enlarged(RING, RING)
    return draw


def _points(text: str) -> list[tuple[float, float]]:
    nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?", text)]
    return list(zip(nums[0::2], nums[1::2]))


def sheet_violations(result, sheet: Sheet) -> dict[str, list[str]]:
    import klayout.rdb as rdb

    out: dict[str, list[str]] = {}
    for path in result.rdb_paths:
        rd = rdb.ReportDatabase("")
        rd.load(str(path))
        for item in rd.each_item():
            cat = rd.category_by_id(item.category_id()).name()
            for v in item.each_value():
                pts = _points(v.to_s())
                owner = "?"
                for name, b in sheet.frames.items():
                    if pts and all(b.enlarged(0.5, 0.5).contains(db.DPoint(*p)) for p in pts):
                        owner = name
                        break
                out.setdefault(owner, []).append(f"{cat} {v.to_s()[:90]}")
    return out


def _remove_m1d_fix(ly, cell):
    """Damage: back to the ihp ntap1's Metal1 (the contact grown by 0.06 um)."""
    li = g.lay(ly, "Metal1")
    cont = db.Region(cell.begin_shapes_rec(g.lay(ly, "Cont"))).bbox()
    cell.shapes(li).clear()
    cell.shapes(li).insert(cont.enlarged(60, 60))


@pytest.fixture(scope="session")
def drc_sheet(devs, tmp_path_factory):
    from udsel.verification.drc import run_drc

    ly, top = g.new_cell("device_sheet")
    s = Sheet(ly, top)
    for name, d in devs.items():
        s.frame(name, single(d))
        for pin in d.pins:
            s.frame(f"{name}.{pin} vias", single(d, stubs=pin))
    D = devs
    pairs = {
        "nmos|pmos bottom": [(D["nmos"], "bot"), (D["pmos"], "bot")],
        "pmos|rppd top": [(D["pmos"], "top"), (D["rppd_big"], "top")],
        "npn1|rppd|nmos|npn2": [(D["npn1"], ""), (D["rppd"], "bot"), (D["nmos_max"], "top"), (D["npn2"], "")],
        "npn1|pmos|npn1": [(D["npn1"], ""), (D["pmos_max"], "top"), (D["npn1"], "")],
        "rppd|rppd|nmos|nmos": [(D["rppd"], "bot"), (D["rppd"], "bot"), (D["nmos"], "top"), (D["nmos_4"], "top")],
        "pmos|pmos|ptap1|ntap1": [(D["pmos"], "bot"), (D["pmos_3"], "bot"), (D["ptap1"], "top"), (D["ntap1"], "top")],
        "stack rppd/nmos|rppd/ptap1": [([D["rppd"], D["nmos"]], "bot"), ([D["rppd"], D["ptap1"]], "top")],
        "stack nmos/rppd|ptap1/nmos": [([D["nmos"], D["rppd"]], "bot"), ([D["ptap1"], D["nmos"]], "top")],
        "npn4|ntap1": [(D["npn4"], ""), (D["ntap1"], "bot")],
    }
    for name, items in pairs.items():
        s.frame(name, row(items))
    # damaged copies that must fail
    s.frame("DAMAGED ntap1 ihp Metal1", single(D["ntap1"], damage=_remove_m1d_fix))
    s.must_fail.add("DAMAGED ntap1 ihp Metal1")
    # NWell keeps exactly NW.b1/2 from the edge (the pmos footprint is set by it on both sides,
    # while the nmos S/D buses now reach past its ThickGateOx): one grid step of overlap fails
    s.frame("DAMAGED pmos|pmos overlapping 0.005", row([(D["pmos"], "bot"), (D["pmos"], "bot")], overlap=0.005))
    s.must_fail.add("DAMAGED pmos|pmos overlapping 0.005")
    top.flatten(-1, True)  # markers in top-level coordinates
    gds = tmp_path_factory.mktemp("drc") / "device_sheet.gds"
    ly.write(str(gds))
    res = run_drc(gds, "device_sheet", gds.parent / "run")
    return s, res, sheet_violations(res, s)


def test_drc_devices_clean(drc_sheet):
    s, res, viol = drc_sheet
    bad = {k: v[:5] for k, v in viol.items() if k not in s.must_fail}
    assert not bad, f"DRC violations: {bad}"


def test_drc_damaged_copies_fail(drc_sheet):
    s, res, viol = drc_sheet
    for name in s.must_fail:
        assert viol.get(name), f"damaged case {name!r} passed DRC"
    assert any(v.startswith("M1.d") for v in viol["DAMAGED ntap1 ihp Metal1"])
    assert any(v.startswith("NW.b1") for v in viol["DAMAGED pmos|pmos overlapping 0.005"])


# ----------------------------------------------------------------------------- LVS

def _lvs(tmp_path, name: str, dev: Device, cdl: str, damage=None):
    from udsel.verification.lvs import run_lvs

    ly, top = g.new_cell(name)
    single(dev, damage=damage)(ly, top, 0.0)
    ox, oy = (0, 0) if dev.own_ring else (RING, RING)
    label_pins(ly, top, dev, ox, oy)
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    return run_lvs(gds, name, CASES / cdl, tmp_path / "run")


LVS_CASES = [
    ("npn1", "npn1", "npn1.cdl"),
    ("npn2", "npn2", "npn2.cdl"),
    ("rppd", "rppd", "rppd.cdl"),
    ("nmos", "nmos_ng2", "nmos_ng2.cdl"),
    ("pmos", "pmos_ng2", "pmos_ng2.cdl"),
]


@pytest.mark.parametrize("key,top,cdl", LVS_CASES)
def test_lvs_clean(devs, tmp_path, key, top, cdl):
    res = _lvs(tmp_path, top, devs[key], cdl)
    assert res.match, f"{key}: LVS mismatch\n{res.summary}\nlog: {res.log_path}"


def test_lvs_npn_default_emitter_fails(tmp_path):
    """The ihp default emitter_width 0.7: the deck extracts no transistor."""
    bad = npn13G2(1, emitter_width=0.7)
    res = _lvs(tmp_path, "npn1", bad, "npn1.cdl")
    assert not res.match


def test_lvs_rppd_missing_contact_fails(devs, tmp_path):
    def drop_top_contact(ly, cell):
        li = g.lay(ly, "Cont")
        shapes = sorted(cell.shapes(li).each(), key=lambda s: s.bbox().center().y)
        cell.shapes(li).erase(shapes[-1])

    res = _lvs(tmp_path, "rppd", devs["rppd"], "rppd.cdl", damage=drop_top_contact)
    assert not res.match
