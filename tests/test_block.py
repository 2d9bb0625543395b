"""The udsel_demo block: OpenROAD on UdselSite rows, merged GDS, kit DRC zero, LVS match, STA.

One run of udsel/flow/block.py per module (cells built if missing). Measured on the 8-core
development machine: see docs/block.md; it is sized for CI's 2 cores (~15 min at most).
"""
import re
import textwrap

import pytest
from conftest import listed_miss
from pathlib import Path

from udsel.cells import library
from udsel.flow import block


@pytest.fixture(scope="module")
def summary(built_library):
    return block.run_block(jobs=2)


# ---------------------------------------------------------------- netlist and converter (fast)
def test_netlist_cells_come_from_the_library():
    mod = block.read_verilog()
    assert mod.name == block.TOP
    assert set(mod.cells) <= set(library.ALL)
    # the demonstrator uses every cell of the library at least once (specification §10.3); the fillers
    # are not in the netlist: the flow places them (test_fillers_close_the_gaps); the level
    # converters need the kit's 1.2 V supply VDD, which this VCC-only block has not: the ORFS
    # block udsel_mixed places them with the kit's cells (tests/test_orfs.py)
    from udsel.cells import record
    vdd = [c for c in library.ALL if record.load(c).has_vdd]
    assert vdd == ["udsel_cml2cmos12", "udsel_ls12"]
    assert sorted(set(library.ALL) - set(mod.cells)) == sorted(block.fillers() + vdd)
    assert len(library.ALL) == 27
    taps = sum(i.cell == "udsel_tap" for i in mod.instances)
    guards = sum(i.cell == "udsel_guard" for i in mod.instances)
    assert taps == guards >= 1  # one of each per row (flow.tcl)


def test_each_bias_net_has_exactly_one_source():
    """udsel_bias drives VB, udsel_replica its own VBR; VB is no longer a block port."""
    mod = block.read_verilog()
    assert "VB" not in mod.ports
    sources = {"udsel_bias", "udsel_replica"}
    driven = {}
    for i in mod.instances:
        if i.cell in sources:
            driven.setdefault(i.conns["VB"], []).append(i.cell)
    assert driven == {"VB": ["udsel_bias"], "VBR": ["udsel_replica"]}
    # every other VB pin is on one of the two driven nets, and both nets have loads
    loads = {}
    for i in mod.instances:
        if "VB" in i.conns and i.cell not in sources:
            loads.setdefault(i.conns["VB"], []).append(i.name)
    assert set(loads) == {"VB", "VBR"}


def test_reference_has_one_x_line_per_instance(tmp_path):
    mod = block.read_verilog()
    ref = block.write_reference_cdl(mod, tmp_path / "ref.cdl").read_text()
    xs = [ln for ln in ref.splitlines() if ln.startswith("X")]
    assert len(xs) == len(mod.instances)
    assert f".SUBCKT {mod.name} " in ref and ref.rstrip().endswith(f".ENDS {mod.name}")
    # supplies are the block's, everything else comes from the Verilog connection
    drv = next(ln for ln in xs if ln.startswith("Xu_drv2 "))
    assert drv.split() == ["Xu_drv2", "P_P", "P_N", "LINE_P", "LINE_N", "VB", "PD", "VCC", "VSS",
                           "udsel_drv_x2"]


def test_converter_rejects_open_pins_and_positional(tmp_path):
    v = tmp_path / "t.v"
    v.write_text("module t (input a); udsel_drv_x2 u (.A_P(a)); endmodule\n")
    with pytest.raises(block.BlockError, match="not connected"):
        block.write_reference_cdl(block.read_verilog(v), tmp_path / "r.cdl")
    v.write_text("module t (input a); udsel_tap u (a); endmodule\n")
    with pytest.raises(block.BlockError, match="named connections"):
        block.read_verilog(v)


def test_substrate_view_only_drops_a_vss_tie():
    cdl = textwrap.dedent("""\
        .SUBCKT udsel_tap VCC VSS
        R1 VCC well ntap1 A=2.5p P=7u
        R2 VSS sub ptap1 A=9.15p P=36.6u
        .ENDS udsel_tap
        """)
    out = block.substrate_view(cdl)
    assert "R1 VCC well ntap1" in out
    assert not re.search(r"^R2 ", out, re.M)
    assert block.substrate_view(cdl.replace("R2 VSS sub", "R2 X sub")) is None
    assert block.substrate_view(".SUBCKT a Z VSS\nR1 Z VSS rppd w=1u l=1u\n.ENDS a\n") is None


def test_stale_shipped_lef_is_refused(built_library, tmp_path):
    """The block reads lef/udsel.lef unchanged, after checking it is the abstract of the GDS it
    merges; a copy with one pin rectangle moved is refused, naming the cell."""
    from udsel.flow.build import GDS_DIR, LEF_PATH
    block.check_shipped_lef(["udsel_mux2_x1", "udsel_tap"], GDS_DIR)
    text = LEF_PATH.read_text()
    m = re.search(r"(MACRO udsel_mux2_x1\n(?:.*\n)*?\s+PIN D0_P\n(?:.*\n)*?\s+RECT )([0-9.]+)", text)
    bad = tmp_path / "udsel.lef"
    bad.write_text(text[: m.start(2)] + f"{float(m.group(2)) + 0.48:.3f}" + text[m.end(2):])
    with pytest.raises(block.BlockError, match="udsel_mux2_x1"):
        block.check_shipped_lef(["udsel_mux2_x1", "udsel_tap"], GDS_DIR, bad)


# ---------------------------------------------------------------- the flow (one run)
def test_floorplan_rows_are_udsel_sites_alternating(summary):
    d = (block.OUT / "or" / f"{block.TOP}.def").read_text()
    rows = re.findall(r"^ROW \S+ (\S+) \S+ \S+ (\S+)", d, re.M)
    assert len(rows) == summary["floorplan"]["rows"]
    assert {site for site, _ in rows} == {"UdselSite"}
    assert [o for _, o in rows] == [("N" if i % 2 == 0 else "FS") for i in range(len(rows))]
    assert "CoreSite" not in d
    assert summary["floorplan"]["route_drvs"] == 0
    # the two bias nets never meet through abutting VB trunks (flow.tcl stops otherwise)
    log = (block.OUT / "openroad.log").read_text()
    assert re.search(r"^VB_ABUT \d+ abutting VB pairs, 0 on different bias nets", log, re.M)


def test_fillers_close_the_gaps(summary):
    """The flow placed the library's fillers (CLASS CORE SPACER) in the rows' gaps: the DEF
    holds them, and the merged GDS with them is DRC clean and LVS-matched (tests below)."""
    d = (block.OUT / "or" / f"{block.TOP}.def").read_text()
    placed = re.findall(r"^\s*- \S+ (udsel_fill\d+) ", d, re.M)
    log = (block.OUT / "openroad.log").read_text()
    m = re.search(r"^FILLERS (\d+) placed", log, re.M)
    assert m and int(m.group(1)) == len(placed) > 0, (m and m.group(0), len(placed))
    from udsel.flow.build import LEF_PATH
    lef = LEF_PATH.read_text()
    for f in block.fillers():
        assert re.search(rf"MACRO {f}\n  CLASS CORE SPACER ;", lef), f


def test_block_reads_the_shipped_lef(summary):
    """OpenROAD and the merge read lef/udsel.lef as committed (its hash in the summary), and
    pin access and detailed routing times are stated in the log."""
    import hashlib
    from udsel.flow.build import LEF_PATH
    assert summary["lef"]["path"] == "lef/udsel.lef"
    assert summary["lef"]["sha256"] == hashlib.sha256(LEF_PATH.read_bytes()).hexdigest()
    log = (block.OUT / "openroad.log").read_text()
    m = re.search(r"^CELL_LEF (\S+)$", log, re.M)
    assert m and Path(m.group(1)).resolve() == LEF_PATH.resolve(), m and m.group(0)
    fp = summary["floorplan"]
    assert fp["pin_access_s"] >= 0 and fp["detailed_route_s"] > 0, fp
    print(f"pin access {fp['pin_access_s']:.0f} s, detailed routing {fp['detailed_route_s']:.1f} s")


def test_routing_stays_on_metal2_to_metal5(summary):
    d = (block.OUT / "or" / f"{block.TOP}.def").read_text()
    nets = d[d.index("\nNETS "):]
    assert not re.search(r"TopMetal|TopVia|(ROUTED|NEW) Metal1 ", nets)


def test_drc_zero(summary):
    assert summary["drc"]["rules_checked"] > 100
    assert summary["drc"]["errors"] == 0, summary["drc"]["violations"]


def test_lvs_match(summary):
    assert summary["lvs"]["match"], summary["lvs"]["log"]


def test_sta(summary):
    import re

    used = set(re.findall(r"^\s*(udsel_\w+)\s", (Path(block.__file__).resolve().parents[2] / "flow" / "block"
                                                 / "udsel_demo.v").read_text(), re.M))
    for c in summary["sta"]:
        have = set(re.findall(r"cell \((udsel_\w+)\)", (block.LIB_DIR / f"udsel_{c}.lib").read_text()))
        assert not used - have, f"udsel_{c}.lib lacks the block's cells {sorted(used - have)}"
    for corner, run in summary["sta"].items():
        r = run["result"]
        assert r["d0p_to_linep"] != "none", r
        assert int(r["paths"]) > 0, r


def _settings_faults(runs: dict) -> list[str]:
    """Where the STA runs left docs/specification.md section 10.1: a corner missing or extra,
    a corner read with another corner's Liberty or another SPEF, a value not the stated one."""
    from udsel.specification import value
    bad = []
    corners = value("block.corners").split()
    if sorted(runs) != sorted(corners):
        bad.append(f"corners {sorted(runs)}, stated {corners}")
    spefs = {run["settings"]["spef"] for run in runs.values()}
    if len(spefs) != 1:
        bad.append(f"SPEF files {sorted(spefs)}, stated one")
    for corner, run in runs.items():
        st = run["settings"]
        if st["corner"] != corner or st["liberty"] != f"udsel_{corner}.lib":
            bad.append(f"{corner}: run as {st['corner']} with {st['liberty']}")
        for var, key in block.STA_ENV.items():
            if float(st[var.lower()]) != float(value(key)):
                bad.append(f"{corner}: {var.lower()} {st[var.lower()]}, stated {value(key)}")
    return bad


def test_sta_settings_are_the_specification(summary):
    """Each STA run's own report states the corner, its Liberty, the SPEF and every value of
    specification section 10.1 it applied; they equal the specification. Copies of the runs
    with the period changed, the late derate one step (0.01) off and two corners' Liberty
    files swapped are each caught."""
    import copy
    runs = summary["sta"]
    print({c: r["settings"] for c, r in runs.items()})
    assert _settings_faults(runs) == []
    for what, change in (
            ("period", lambda r: r["typ"]["settings"].update(period="0.25")),
            ("derate", lambda r: r["slow"]["settings"].update(
                derate_late=f"{float(r['slow']['settings']['derate_late']) - 0.01:g}")),
            ("corner pair", lambda r: (r["slow"]["settings"].update(liberty="udsel_fast.lib"),
                                       r["fast"]["settings"].update(liberty="udsel_slow.lib")))):
        bad = copy.deepcopy(runs)
        change(bad)
        assert _settings_faults(bad), what


def test_block_slack_per_corner(summary):
    """Specification section 10.1: setup slack >= 0 at typ and slow, hold slack >= 0 at every
    corner, no max_transition or max_capacitance violation at any corner; each term judged
    per corner, what is not met is a listed shortfall."""
    runs = {c: r["result"] for c, r in summary["sta"].items()}
    for corner, r in runs.items():
        print(corner, r)
    setup = {c: float(runs[c]["wns"]) for c in ("typ", "slow")}
    hold = {c: float(r["hold_wns"]) for c, r in runs.items()}
    assert setup["typ"] >= 0, setup
    listed_miss("block timing at slow", setup["slow"] >= 0, f"slow setup WNS {setup['slow']} ns")
    assert all(h >= 0 for h in hold.values()), hold
    slew = {c: int(r["max_slew_violations"]) for c, r in runs.items()}
    cap = {c: int(r["max_cap_violations"]) for c, r in runs.items()}
    listed_miss("CML inputs driven by udsel_cmos2cml", not any(slew.values()),
                f"max_transition violations per corner {slew}")
    listed_miss("udsel_demo loads within max_capacitance", not any(cap.values()),
                f"max_capacitance violations per corner {cap}")


def test_corner_fill_widens_only_the_neck():
    """The neck TritonRoute left at a Metal4 jog in this block (measured: M4.a x2) is filled;
    a wire elsewhere and a neighbour at the minimum space are not touched."""
    import klayout.db as db

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    li = ly.layer(50, 0)
    # the measured shapes: vertical wire ending on the jog's centre line, jog, vertical wire
    for b in ((253100, 32450, 253300, 36000), (253200, 35900, 253780, 36100),
              (253580, 35900, 253780, 42310), (252620, 25310, 252820, 55330)):
        top.shapes(li).insert(db.Box(*b))
    before = db.Region(top.begin_shapes_rec(li)).merged()
    assert before.width_check(200).count() == 2
    counts = block.corner_notch_fill(ly, top, log=lambda s: None)
    after = db.Region(top.begin_shapes_rec(li)).merged()
    assert counts == {"Metal4": 2}
    assert after.width_check(200).count() == 0
    assert after.space_check(210).count() == 0
    far = db.Region(db.Box(252620, 25310, 252820, 55330))
    assert (after & far).area() == far.area() and ((after - before) & far.sized(200)).is_empty()
