"""Udsel in the kit's own flow: two blocks through ORFS's make with flow/orfs/udsel.mk only.

udsel_demo (flow/block/udsel_demo.v, every cell) and udsel_mixed (a sg13g2_stdcell counter on
VDD driving Udsel cells on VCC through udsel_ls12, the CML mux output back to a kit flop through
udsel_cml2cmos12, one floorplan) run through ORFS (platform ihp-sg13g2) from
lef/, lib/, the built GDS and the fragment; their final GDS are kit-DRC clean (--no_density)
and kit-LVS matched. Damaged cases: a config without the MAKE_TRACKS hook (tracks off the cells'
grid), a config without the yosys keep hook (taps dropped), a swapped net in the reference, a
DEF with a Udsel cell moved onto a kit row, a fragment or document with one hook less, the
counter wired straight to udsel_cmos2cml, a converter's VDD wire removed (DEF check and LVS).
Measured times: docs/integration.md.
"""
import re
import subprocess

import pytest

from conftest import require
from udsel.flow import orfs

DOC = orfs.ROOT / "docs" / "integration.md"


def tools():
    require("make", "yosys", "openroad", "klayout")


@pytest.fixture(scope="module")
def demo(built_library):
    tools()
    return orfs.run_design("udsel_demo")


@pytest.fixture(scope="module")
def mixed(built_library):
    tools()
    return orfs.run_design("udsel_mixed")


def _sites():
    return orfs.master_sites([orfs.ROOT / "lef" / "udsel.lef",
                              orfs.flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"])


def _damaged_config(tmp_path, design, override):
    """The design's config.mk with one of the fragment's settings undone after the include."""
    src = (orfs.DESIGNS / design / "config.mk").read_text()
    cfg = tmp_path / design / "config.mk"
    cfg.parent.mkdir(parents=True)
    cfg.write_text(src.replace("include $(UDSEL_HOME)/flow/orfs/udsel.mk\n",
                               f"include $(UDSEL_HOME)/flow/orfs/udsel.mk\n{override}\n"))
    assert override in cfg.read_text()
    return cfg


def _floorplan_def(tmp_path, design, cfg):
    """Synthesis and floorplan only (seconds), then the floorplan database as DEF."""
    work = tmp_path / "work"
    orfs.run_make(design, config=cfg, work=work, target="floorplan", log=lambda s: None)
    odb = orfs.results_dir(design, work) / "2_floorplan.odb"
    out = tmp_path / "fp.def"
    script = tmp_path / "w.tcl"
    script.write_text(f"read_db {odb}\nwrite_def {out}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(script)], check=True,
                   capture_output=True, timeout=300)
    return out.read_text()


# ---------------------------------------------------------------- the blocks
def _verdicts(s):
    assert s["route_violations"] == 0
    assert s["missing"] == [], s["missing"]
    assert s["drc"]["rules_checked"] > 100
    assert s["drc"]["errors"] == 0, s["drc"]["violations"]
    assert s["lvs"]["match"], s["lvs"]["log"]
    print(f"{s['design']}: ORFS {s['stages']['orfs']} s, DRC {s['stages']['drc']} s, "
          f"LVS {s['stages']['lvs']} s, total {s['total_seconds']} s")


def test_demo_through_orfs_drc_lvs(demo):
    _verdicts(demo)
    # every instance of the demonstrator's netlist (flow/block/udsel_demo.v, taps included)
    # is in the layout
    from udsel.flow import block
    assert demo["instances"]["udsel_source"] == len(block.read_verilog().instances)


def test_mixed_through_orfs_drc_lvs(mixed):
    _verdicts(mixed)
    d = (orfs.results_dir("udsel_mixed") / "6_final.def").read_text()
    comps = orfs.read_def_components(orfs.results_dir("udsel_mixed") / "6_final.def")
    kit = {m for m in comps.values() if m.startswith("sg13g2_")}
    assert any(m.startswith("sg13g2_dfrbp") for m in kit), kit  # the counter's flops
    # both supplies and one ground, each with its pin
    for net in ("VDD", "VCC", "VSS"):
        assert re.search(rf"^\s*- {net} \+ NET {net} .*\+ USE (POWER|GROUND)", d, re.M | re.S), net
    ref = orfs.OUT / "udsel_mixed" / "ref" / "udsel_mixed.cdl"
    assert "sg13g2_decap_8" in ref.read_text()  # decap fillers are devices: in the reference


def test_rows_keep_sites_apart(demo, mixed):
    """Udsel cells only on UdselSite rows in the row's orientation, kit cells only on CoreSite
    rows; in the mixed block the two row kinds are one CoreSite row apart. A Udsel cell moved
    onto a kit row (damaged DEF) is caught."""
    sites = _sites()
    for design in ("udsel_demo", "udsel_mixed"):
        text = (orfs.results_dir(design) / "6_final.def").read_text()
        assert orfs.misplaced(text, sites) == [], design
    text = (orfs.results_dir("udsel_mixed") / "6_final.def").read_text()
    rows = orfs.def_rows(text)
    u = [r for r in rows if r[1] == "UdselSite"]
    k = [r for r in rows if r[1] == "CoreSite"]
    assert len(u) == 3 and len(k) >= 1
    utop = max(r[3] for r in u) + 7560
    assert min(r[3] for r in k) - utop == 3780
    m = re.search(r"^(\s*- u_mux udsel_mux2_x1 \+ FIXED \( \d+ )(\d+)( \) \S+)", text, re.M)
    bad = text[:m.start(2)] + str(min(r[3] for r in k)) + text[m.end(2):]
    assert [b for b in orfs.misplaced(bad, sites) if b.startswith("u_mux ")]


def test_tracks_on_the_cells_grid(demo, tmp_path):
    """Metal3/Metal5 tracks on the cells' Metal3 pin grid (read from the LEF); a config without
    the MAKE_TRACKS hook leaves the platform's tracks, which miss it."""
    lef = orfs.ROOT / "lef" / "udsel.lef"
    assert orfs.off_grid_tracks((orfs.results_dir("udsel_demo") / "6_final.def").read_text(), lef) == []
    cfg = _damaged_config(tmp_path, "udsel_demo", "export MAKE_TRACKS =")
    bad = orfs.off_grid_tracks(_floorplan_def(tmp_path, "udsel_demo", cfg), lef)
    assert any(b.startswith("Metal3") for b in bad), bad


def test_yosys_keep_hook_is_needed(tmp_path):
    """Without the fragment's yosys hook the synthesised mixed block loses its taps and guards
    (no pins): the comparison of the source's Udsel instances with the result says so."""
    tools()
    cfg = _damaged_config(tmp_path, "udsel_mixed", "export SYNTH_CANONICALIZE_TCL =")
    work = tmp_path / "work"
    orfs.run_make("udsel_mixed", config=cfg, work=work, target="synth", log=lambda s: None)
    got = orfs.udsel_instances(orfs.results_dir("udsel_mixed", work) / "1_2_yosys.v")
    missing = orfs.missing_instances(orfs.udsel_instances(orfs.source_netlist("udsel_mixed")), got)
    assert any("udsel_tap" in m for m in missing) and any("udsel_guard" in m for m in missing), missing


def test_dont_touch_hook_is_needed(tmp_path):
    """Without the dont_touch hook the floorplan stage's eliminate_dead_logic removes the
    demonstrator's cells (measured: 43 of 44 instances) and the row hook finds no taps."""
    tools()
    cfg = _damaged_config(tmp_path, "udsel_demo", "export PRE_FLOORPLAN_TCL =")
    work = tmp_path / "work"
    with pytest.raises(orfs.OrfsError, match="floorplan"):
        orfs.run_make("udsel_demo", config=cfg, work=work, target="floorplan", log=lambda s: None)
    log = (orfs.logs_dir("udsel_demo", work) / "2_1_floorplan.log").read_text()
    m = re.search(r"Removed (\d+) unused instances", log)
    assert m and int(m.group(1)) > 0, m and m.group(0)
    assert "FLW-7612" in (orfs.logs_dir("udsel_demo", work) / "2_3_floorplan_tapcell.log").read_text()


def test_swapped_net_in_reference_fails_lvs(mixed, tmp_path):
    """The reference and the kit's LVS can fail: D0_P and D1_P of the mux swapped."""
    from udsel.verification.lvs import run_lvs
    ref = (orfs.OUT / "udsel_mixed" / "ref" / "udsel_mixed.cdl").read_text()
    line = next(ln for ln in ref.splitlines() if ln.startswith("Xu_mux "))
    w = line.split()
    assert w[1:3] == ["D0_P", "D0_N"] and w[3:5] == ["D1_P", "D1_N"]
    w[1], w[3] = w[3], w[1]
    bad = tmp_path / "bad.cdl"
    bad.write_text(ref.replace(line, " ".join(w)))
    r = run_lvs(orfs.results_dir("udsel_mixed") / "6_final.gds", "udsel_mixed", bad,
                tmp_path / "lvs", run_mode="deep")
    assert not r.match


def _pins():
    return orfs.lef_pins([orfs.ROOT / "lef" / "udsel.lef",
                          orfs.flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"])


def test_mixed_kit_logic_meets_udsel_only_through_converters(mixed):
    """In the routed netlist the counter's flop (kit, 1.2 V) drives udsel_ls12, whose Z drives
    udsel_cmos2cml's A; the mux's CML output reaches a kit flop only through udsel_cml2cmos12.
    Damaged copies: the counter wired straight to cmos2cml again, the counter on ls12's PD (a
    0/VCC input), the kit flop on the mux's CML output; each is caught."""
    import copy
    res = orfs.results_dir("udsel_mixed")
    comps = orfs.read_def_components(res / "6_final.def")
    assert comps["u_ls"] == "udsel_ls12" and comps["u_cc"] == "udsel_cml2cmos12"
    pins = _pins()
    net = orfs.read_netlist(res / "6_final.v")
    assert orfs.level_crossings(net, pins) == []
    by = {i.name: i for i in net.instances}
    assert by["u_cs"].conns["A"] == by["u_ls"].conns["Z"]

    def kit_pins(n):
        return [(i.cell, p) for i in net.instances if i.cell.startswith("sg13g2_")
                for p, v in i.conns.items() if v == n]
    assert any(c.startswith("sg13g2_dfrbp") and p == "Q" for c, p in kit_pins(by["u_ls"].conns["A"]))
    assert any(c.startswith("sg13g2_df") and p == "D" for c, p in kit_pins(by["u_cc"].conns["Z"]))
    straight = copy.deepcopy(net)
    cs = next(i for i in straight.instances if i.name == "u_cs")
    cs.conns["A"] = by["u_ls"].conns["A"]
    bad = orfs.level_crossings(straight, pins)
    assert any(b.startswith("u_cs.A (udsel_cmos2cml, cmos level)") for b in bad), bad
    pd = copy.deepcopy(net)
    next(i for i in pd.instances if i.name == "u_ls").conns["PD"] = by["u_ls"].conns["A"]
    bad = orfs.level_crossings(pd, pins)
    assert any(b.startswith("u_ls.PD (udsel_ls12, cmos level)") for b in bad), bad
    back = copy.deepcopy(net)
    for i in back.instances:
        for p, v in i.conns.items():
            if i.cell.startswith("sg13g2_") and v == by["u_cc"].conns["Z"]:
                i.conns[p] = by["u_cc"].conns["A_P"]
    bad = orfs.level_crossings(back, pins)
    assert any(b.startswith("u_mux.Z_P (udsel_mux2_x1, data level)") for b in bad), bad


def test_mixed_converters_vdd_on_the_block_vdd(mixed, tmp_path):
    """Each converter's VDD pin (Metal3 inside the cell) is on the block's VDD: the VDD special
    net has a Via3 on the pin and a Metal4 wire from it to a Via1 on a kit VDD followpin (DEF),
    and the kit's LVS matched (test_mixed_through_orfs_drc_lvs). Damaged: without u_ls's Metal4
    wire the DEF check names u_ls, and the final GDS without it fails the kit's LVS."""
    import klayout.db as db

    from udsel.technology.layers import L
    from udsel.verification.lvs import run_lvs
    res = orfs.results_dir("udsel_mixed")
    text = (res / "6_final.def").read_text()
    pins = _pins()
    good, bad = orfs.vdd_pin_wires(text, pins)
    assert sorted(good) == ["u_cc", "u_ls"] and bad == []
    place = re.search(r"^\s*- u_ls udsel_ls12 \+ FIXED \( (\d+) (\d+) \)", text, re.M)
    lx = int(place.group(1))
    wires = [w for w in re.finditer(r"^\s*NEW Metal4 (\d+) \+ SHAPE STRIPE \( (\d+) (\d+) \) \( \2 (\d+) \)\n",
                                    text, re.M) if lx < int(w.group(2)) < lx + 72960]
    assert len(wires) == 1, wires
    w = wires[0]
    assert orfs.vdd_pin_wires(text.replace(w.group(0), ""), pins)[1] == ["u_ls"]
    # the final GDS without that wire: LVS fails
    ly = db.Layout()
    ly.read(str(res / "6_final.gds"))
    top = ly.cell("udsel_mixed")
    dbu = ly.dbu
    x, y0, y1, hw = int(w.group(2)), int(w.group(3)), int(w.group(4)), int(w.group(1)) // 2
    box = db.Box(round((x - hw) / 1000 / dbu), round(y0 / 1000 / dbu), round((x + hw) / 1000 / dbu),
                 round(y1 / 1000 / dbu))
    m4 = ly.layer(*L("Metal4"))
    gone = [s for s in top.shapes(m4).each() if s.bbox().inside(box)]
    assert gone, "no Metal4 shape of the VDD wire in the final GDS"
    for s in gone:
        top.shapes(m4).erase(s)
    cut = tmp_path / "cut.gds"
    ly.write(str(cut))
    lay, _ = orfs.lvs_layout(cut, "udsel_mixed", tmp_path / "lvs_in.gds")
    r = run_lvs(lay, "udsel_mixed", orfs.OUT / "udsel_mixed" / "ref" / "udsel_mixed.cdl",
                tmp_path / "lvs", run_mode="deep")
    assert not r.match


def via1_enclosure_faults(def_text: str, via: str) -> list[str]:
    """The DEF via ``via``'s Metal1 box around its Via1 cut against the kit's V1.c (every side)
    and V1.c1 (two opposite sides): the detailed router may place a block via on a signal net,
    where no rail lies under it, so its own Metal1 must hold the cut."""
    from udsel.technology.rules import load_rules
    r = load_rules()
    m = re.search(rf"^\s*- {via} (.*?);\s*$", def_text, re.M)
    assert m, f"no via {via} in the DEF's VIAS"
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    dbu = int(units.group(1)) if units else 1000
    box = {layer: [int(v) / dbu for v in nums] for layer, *nums in
           re.findall(r"RECT (\w+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", m.group(1))}
    (mx0, my0, mx1, my1), (cx0, cy0, cx1, cy1) = box["Metal1"], box["Via1"]
    sides = [cx0 - mx0, cy0 - my0, mx1 - cx1, my1 - cy1]
    out = []
    if min(sides) < r["V1.c"] - 1e-9:
        out.append(f"{via}: Metal1 around Via1 {min(sides):.3f} um < V1.c {r['V1.c']}")
    if not any(min(sides[k], sides[k + 2]) >= r["V1.c1"] - 1e-9 for k in (0, 1)):
        out.append(f"{via}: no two opposite Metal1 endcaps of V1.c1 {r['V1.c1']}")
    return out


def test_mixed_vdd_via1_legal_alone(mixed):
    """udsel_vdd_via1 (vss_join.tcl's Via1 of the converters' VDD stack) holds its cut by the
    kit's Metal1 rules by itself; a copy with its Metal1 cut to the Metal2 box's height (what
    the hook drew before: DRC V1.c where the router put the via on a signal) is caught."""
    text = (orfs.results_dir("udsel_mixed") / "6_final.def").read_text()
    assert via1_enclosure_faults(text, "udsel_vdd_via1") == []
    line = re.search(r"^\s*- udsel_vdd_via1 .*$", text, re.M).group(0)
    short = re.sub(r"RECT Metal1 \( (-?\d+) -?\d+ \) \( (-?\d+) -?\d+ \)",
                   r"RECT Metal1 ( \1 -100 ) ( \2 100 )", line)
    assert short != line
    assert via1_enclosure_faults(text.replace(line, short), "udsel_vdd_via1")


# ---------------------------------------------------------------- the fragment (fast)
def doc_hooks(text: str) -> set[str]:
    """Hook variables in docs/integration.md's hook table (rows starting with | `VAR` |)."""
    return set(re.findall(r"^\| `(\w+)` \| `scripts/", text, re.M))


def test_fragment_hooks_are_the_documented_ones(tmp_path):
    hooks = orfs.fragment_hooks()
    assert set(hooks) == set(orfs.HOOK_VARS)
    for script in hooks.values():
        assert (orfs.ORFS_DIR / "scripts" / script).is_file(), script
    assert doc_hooks(DOC.read_text()) == set(hooks)
    # damaged copies: the fragment without one hook, the document without one row
    mk = (orfs.ORFS_DIR / "udsel.mk").read_text()
    bad_mk = tmp_path / "udsel.mk"
    bad_mk.write_text(re.sub(r"^export MAKE_TRACKS .*\n", "", mk, flags=re.M))
    assert set(orfs.fragment_hooks(bad_mk)) != set(hooks)
    bad_doc = re.sub(r"^\| `POST_PDN_TCL` .*\n", "", DOC.read_text(), flags=re.M)
    assert doc_hooks(bad_doc) != set(hooks)


def hooks_set_by(config_text: str) -> set[str]:
    """Fragment settings (hooks, sites, views, fillers) a config sets itself."""
    names = set(orfs.HOOK_VARS) | {"FILL_CELLS", "ADDITIONAL_SITES", "ADDITIONAL_LEFS", "ADDITIONAL_GDS"}
    set_here = set(re.findall(r"^export\s+(\w+)\s*[:+?]?=", config_text, re.M))
    return (set_here & names) | {n for n in set_here if n.endswith("_TCL")}


def test_design_configs_need_no_hook():
    """A user's config needs no hook beyond the fragment: the two designs set none (a copy that
    sets one is seen)."""
    cfgs = sorted(orfs.DESIGNS.glob("*/config.mk"))
    assert len(cfgs) == 2
    for cfg in cfgs:
        text = cfg.read_text()
        assert "include $(UDSEL_HOME)/flow/orfs/udsel.mk" in text, cfg
        assert hooks_set_by(text) == set(), cfg
    assert hooks_set_by(text + "export POST_CTS_TCL = x.tcl\n") == {"POST_CTS_TCL"}


def test_fragment_fillers_extend_the_platforms():
    """FILL_CELLS: the platform's list as its config.mk has it, then the library's four fillers."""
    plat = (orfs.flow_home() / "platforms" / "ihp-sg13g2" / "config.mk").read_text()
    want = re.search(r"^export FILL_CELLS \?= (.*)$", plat, re.M).group(1).split()
    mk = (orfs.ORFS_DIR / "udsel.mk").read_text()
    have = re.search(r"^export FILL_CELLS \?= (.*)$", mk, re.M).group(1).split()
    assert have == want
    from udsel.flow.block import fillers
    assert re.search(r"^export FILL_CELLS \+= (.*)$", mk, re.M).group(1).split() == fillers()


def test_runs_read_only_the_shipped_views(demo, mixed):
    """OpenROAD read the platform's files and lef/udsel.lef, lib/udsel_*.lib; the merge took
    the library's GDS from build/gds: nothing from the project's own block flow."""
    root = str(orfs.ROOT)
    plat = str(orfs.flow_home() / "platforms")
    for design in ("udsel_demo", "udsel_mixed"):
        logs = orfs.logs_dir(design)
        read = set()
        for lg in logs.glob("*.log"):
            t = lg.read_text(errors="replace")
            read |= set(re.findall(r"^read_liberty (\S+)", t, re.M))
            read |= set(re.findall(r"^\[INFO ODB-0227\] LEF file: ([^,]+),", t, re.M))
        assert str(orfs.ROOT / "lef" / "udsel.lef") in read, design
        ours = {p for p in read if p.startswith(root)}
        assert ours, design
        assert all(p.startswith((root + "/lef/", root + "/lib/")) for p in ours), ours
        assert all(p.startswith(plat) for p in read - ours), read - ours
        merge = (logs / "6_1_merge.log").read_text(errors="replace")
        gds = set(re.findall(r"(/\S+\.gds)", merge))
        assert any("/build/gds/udsel_" in g for g in gds), gds
        assert all(g.startswith((plat, root + "/build/gds/", str(orfs.OUT))) for g in gds), gds


def test_missing_gds_stops_make_naming_it(tmp_path):
    """The fragment refuses to start when a cell's GDS is missing, naming the file."""
    require("make")
    empty = tmp_path / "gds"
    empty.mkdir()
    p = subprocess.run(["make", "-C", str(orfs.flow_home()),
                        f"DESIGN_CONFIG={orfs.DESIGNS / 'udsel_mixed' / 'config.mk'}",
                        f"WORK_HOME={tmp_path / 'work'}", f"UDSEL_GDS_DIR={empty}", "synth"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    assert f"GDS missing: {empty}/udsel_bias.gds" in p.stdout + p.stderr
    assert not (tmp_path / "work" / "results").exists()


def test_reader_keeps_escaped_names_and_open_pins(tmp_path):
    v = tmp_path / "t.v"
    v.write_text("module t (a, y);\n input a;\n output y;\n wire \\c[0] ;\n"
                 " sg13g2_inv_1 \\u[1]$x  (.A(a), .Y(\\c[0] ));\n"
                 " sg13g2_dfrbp_1 f (.D(\\c[0] ), .CLK(a), .RESET_B(a), .Q(y), .Q_N());\nendmodule\n")
    n = orfs.read_netlist(v)
    assert [i.name for i in n.instances] == ["u_1__x", "f"]
    assert n.instances[0].conns == {"A": "a", "Y": "c_0_"}
    assert n.instances[1].conns["Q_N"] is None
    ref = orfs.write_reference(n, {}, tmp_path / "r.cdl").read_text()
    assert re.search(r"^Xf .*nc_f_Q_N .*sg13g2_dfrbp_1$", ref, re.M)
    with pytest.raises(orfs.OrfsError, match="no pin"):
        n.instances[0].conns["Z"] = "a"
        orfs.write_reference(n, {}, tmp_path / "r2.cdl")


# ---- the designs' SDC against the specification (section 10.1) ----

def _sdc_faults(texts: dict[str, str]) -> list[str]:
    """The ORFS designs' clock periods and input delays against docs/specification.md."""
    from udsel.specification import number
    want = {"udsel_demo": ("orfs_demo.period", None), "udsel_mixed": ("mixed.period", "mixed.input_delay")}
    bad = []
    for design, (period_key, delay_key) in want.items():
        text = texts[design]
        periods = [float(x) for x in re.findall(r"^create_clock .*-period ([0-9.]+)", text, re.M)]
        if periods != [number(period_key)]:
            bad.append(f"{design}: clock periods {periods}, stated {number(period_key)}")
        delays = [float(x) for x in re.findall(r"^set_input_delay ([0-9.]+) ", text, re.M)]
        stated = [number(delay_key)] if delay_key else []
        if delays != stated:
            bad.append(f"{design}: input delays {delays}, stated {stated}")
    return bad


def test_design_sdc_is_the_specification():
    """flow/orfs/designs/*/constraint.sdc state the specification's periods and input delays;
    a copy with a period changed and one with an input delay changed are caught."""
    texts = {d: (orfs.ROOT / "flow" / "orfs" / "designs" / d / "constraint.sdc").read_text()
             for d in ("udsel_demo", "udsel_mixed")}
    assert _sdc_faults(texts) == []
    bad = dict(texts, udsel_demo=texts["udsel_demo"].replace("-period 0.2", "-period 0.25"))
    assert bad != texts and _sdc_faults(bad)
    bad = dict(texts, udsel_mixed=re.sub(r"set_input_delay 1 ", "set_input_delay 2 ",
                                         texts["udsel_mixed"]))
    assert bad != texts and _sdc_faults(bad)


# ---- udsel_mixed timed at every corner (specification section 10.1) ----

def _corner_faults(runs: dict) -> list[str]:
    """Each run's own SETTINGS against the specification: every stated corner, each with the
    kit's and Udsel's Liberty of that corner, one SPEF, the stated derates."""
    from udsel.specification import value
    bad = []
    corners = value("block.corners").split()
    if sorted(runs) != sorted(corners):
        bad.append(f"corners {sorted(runs)}, stated {corners}")
    if len({r["settings"]["spef"] for r in runs.values()}) != 1:
        bad.append("more than one SPEF")
    for corner, r in runs.items():
        st = r["settings"]
        if st["corner"] != corner or st["udsel_lib"] != f"udsel_{corner}.lib" \
                or f"_{corner}_" not in st["kit_lib"]:
            bad.append(f"{corner}: run as {st['corner']} with {st['kit_lib']}, {st['udsel_lib']}")
        for k in ("derate_late", "derate_early"):
            if float(st[k]) != float(value(f"block.{k}")):
                bad.append(f"{corner}: {k} {st[k]}, stated {value(f'block.{k}')}")
    return bad


def test_mixed_slack_at_every_corner(mixed):
    """The final udsel_mixed (its ORFS netlist, SPEF and SDC) at typ, slow and fast: setup and
    hold slack >= 0 at each; the runs' settings are the specification's, and copies with the
    slow and fast Liberty swapped or the early derate one step (0.01) off are caught."""
    import copy
    runs = orfs.corner_sta("udsel_mixed")
    assert _corner_faults(runs) == []
    for corner, r in runs.items():
        res = r["result"]
        assert int(res["paths"]) > 0, (corner, res)
        assert float(res["setup_wns"]) >= 0 and float(res["hold_wns"]) >= 0, (corner, res)
    bad = copy.deepcopy(runs)
    bad["slow"]["settings"]["udsel_lib"], bad["fast"]["settings"]["udsel_lib"] = \
        "udsel_fast.lib", "udsel_slow.lib"
    assert _corner_faults(bad)
    bad = copy.deepcopy(runs)
    bad["typ"]["settings"]["derate_early"] = f"{float(runs['typ']['settings']['derate_early']) + 0.01:g}"
    assert _corner_faults(bad)
