"""Liberty views lib/udsel_typ.lib, lib/udsel_slow.lib and lib/udsel_fast.lib.

* OpenSTA reads the three files and reports a timed path through a two-cell Verilog netlist
  (udsel_mux2_x1 -> udsel_drv_x2, differential nets);
* the typ library is regenerated whole and compared byte for byte in
  tests/test_regeneration.py; for every library one arc per characterised cell is
  re-simulated on the extracted netlist (middle slew and load) and must lie within 10 % of
  its table entry (cell_rise and cell_fall);
* a Liberty copy with that delay halved fails the same check;
* the same re-simulation gives the switching energy of that point, which must lie within
  10 % of the internal_power entry (rise_power and fall_power; a copy with one doubled fails);
  every arc has its internal_power group on the _P output, none on the _N output.
The files are written by `udsel characterise` (udsel.flow.characterise).
"""
import re
import subprocess
from pathlib import Path

import pytest

from udsel.flow.characterise import LIB_DIR
from udsel.views.liberty import read_arc, read_power

TYP = LIB_DIR / "udsel_typ.lib"
SLOW = LIB_DIR / "udsel_slow.lib"
FAST = LIB_DIR / "udsel_fast.lib"
LIBS = {"typ": TYP, "slow": SLOW, "fast": FAST}
TOL = 0.10              # specification §9.8
# pJ: below this an energy is compared absolutely (the trapezoid sum over a slot of a current
# that is static to 1e-9 of itself is not resolved better than about 1e-5 pJ)
E_FLOOR = 1e-4

VERILOG = """
module top (input d0_p, input d0_n, input d1_p, input d1_n, input s_p, input s_n,
            input pd, inout vb, output z_p, output z_n);
  wire m_p, m_n;
  udsel_mux2_x1 u1 (.D0_P(d0_p), .D0_N(d0_n), .D1_P(d1_p), .D1_N(d1_n), .S_P(s_p), .S_N(s_n),
                    .Z_P(m_p), .Z_N(m_n), .VB(vb), .PD(pd));
  udsel_drv_x2 u2 (.A_P(m_p), .A_N(m_n), .Z_P(z_p), .Z_N(z_n), .VB(vb), .PD(pd));
endmodule
"""


def _cells_with_arcs(text: str) -> list[str]:
    cells = re.findall(r"^  cell \((\w+)\) \{", text, re.M)
    out = []
    for c in cells:
        body = text[text.index(f"cell ({c}) {{"):]
        nxt = body.find("\n  cell (", 1)
        if "timing ()" in (body if nxt < 0 else body[:nxt]):
            out.append(c)
    return out


@pytest.mark.usefixtures("tools_sta")
@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_opensta_reports_path(lib, tmp_path):
    (tmp_path / "top.v").write_text(VERILOG)
    (tmp_path / "run.tcl").write_text(f"""
read_liberty {lib}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name vclk -period 0.1
set_input_delay 0 -clock vclk [get_ports {{d0_p d0_n d1_p d1_n s_p s_n}}]
set_input_transition 0.04 [get_ports {{d0_p d0_n d1_p d1_n s_p s_n}}]
set_output_delay 0 -clock vclk [get_ports {{z_p z_n}}]
set_load 0.2 [get_ports {{z_p z_n}}]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 4
exit
""")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    print(out)
    assert p.returncode == 0
    assert "Error" not in out
    assert "u1/Z_P" in out or "u1/Z_N" in out
    assert "u2/Z_P" in out or "u2/Z_N" in out
    m = re.search(r"(-?\d+\.\d+)\s+data arrival time", out)
    assert m and float(m.group(1)) > 0


def check_point(text: str, cell: str, measured: dict[str, float], arc_pin: str,
                out_pin: str, i: int, j: int, tol: float = TOL, power: bool = False) -> list[str]:
    """Table entries (delays; with ``power`` the internal energies) against the re-simulation."""
    fails = []
    tables, read, unit, floor = ((("rise_power", "fall_power"), read_power, "pJ", E_FLOOR) if power
                                 else (("cell_rise", "cell_fall"), read_arc, "ns", 0.0))
    for table in tables:
        v = read(text, cell, out_pin, arc_pin, table)[i][j]
        m = measured[table]
        if abs(v - m) > max(tol * abs(m), floor):
            fails.append(f"{cell} {arc_pin}->{out_pin} {table}: table {v:.5g} {unit}, "
                         f"ngspice {m:.5g} {unit}")
    return fails


def check_power(text: str, cell: str, measured: dict[str, float], arc_pin: str,
                out_pin: str, i: int, j: int) -> list[str]:
    return check_point(text, cell, measured, arc_pin, out_pin, i, j, power=True)


def _first_arc(cell: str):
    from udsel.characterisation.timing import TIMING
    t = TIMING[cell]
    arc = t.arcs[0]
    pin = arc if t.inputs[arc] in ("cmos", "cmos12") else f"{arc}_P"
    return t, arc, pin, (t.out_pins or (f"{t.out}_P",))[0]   # a CMOS output: its one pin


def _resim(cell: str, text: str, cond: str = "typ"):
    from udsel.characterisation.timing import resimulate_point
    t, arc, pin, out = _first_arc(cell)
    block = text[text.index(f"cell ({cell}) {{"):]
    tmpl = re.search(rf'related_pin : "{pin}";\s*(?:timing_\w+ : \w+;\s*)+cell_rise \((\w+)\)',
                     block).group(1)
    tb = text[text.index(f"lu_table_template ({tmpl})"):]
    slews = tuple(float(x) for x in re.search(r'index_1 \("([^"]*)"\)', tb).group(1).split(","))
    loads = tuple(float(x) for x in re.search(r'index_2 \("([^"]*)"\)', tb).group(1).split(","))
    return arc, pin, out, resimulate_point(cell, cond, arc, 1, 1, slews, loads)


@pytest.fixture(scope="module")
def resimulated(built_library):
    """cond -> (library text, {cell: one re-simulated arc}), every corner."""
    from concurrent.futures import ThreadPoolExecutor
    out = {}
    for cond, lib in LIBS.items():
        text = lib.read_text()
        cells = _cells_with_arcs(text)
        assert {"udsel_mux2_x1", "udsel_drv_x2", "udsel_ef_x1", "udsel_cmos2cml"} <= set(cells)
        with ThreadPoolExecutor(2) as ex:      # CI has two cores (ngspice runs one thread)
            res = dict(zip(cells, ex.map(lambda c: _resim(c, text, cond), cells)))
        out[cond] = (text, res)
    return out


@pytest.mark.parametrize("cond", list(LIBS))
def test_tables_match_resimulation(resimulated, cond):
    text, res = resimulated[cond]
    fails = []
    for cell, (arc, pin, out, meas) in res.items():
        print(cond, cell, pin, out, meas)
        fails += check_point(text, cell, meas, pin, out, 1, 1)
        fails += check_power(text, cell, meas, pin, out, 1, 1)
    assert not fails, fails


def _scaled_middle(text: str, cell: str, out: str, anchor: str, table: str, f) -> str:
    """A copy of the Liberty text with the middle entry of the first ``table`` after ``anchor``
    in the output pin ``out`` of ``cell`` replaced by f(entry)."""
    start = text.index(f"cell ({cell}) {{")
    start = text.index(f"pin ({out}) {{", start)
    start = text.index(anchor, start)
    start = text.index(f"{table} (", start)
    end = text.index(");", start)
    rows = re.findall(r'"([^"]*)"', text[start:end])
    vals = [float(x) for x in rows[1].split(",")]
    vals[1] = f(vals[1])
    new_row = ", ".join(f"{v:.6g}" for v in vals)
    return text[:start] + text[start:end].replace(f'"{rows[1]}"', f'"{new_row}"', 1) + text[end:]


def test_doubled_energy_fails_check(resimulated):
    text, res = resimulated["typ"]
    cell = "udsel_mux2_x1"
    arc, pin, out, meas = res[cell]
    bad = _scaled_middle(text, cell, out, "internal_power () {", "rise_power",
                         lambda v: 2 * v + (10 * E_FLOOR if abs(v) < E_FLOOR else 0))
    assert not check_power(text, cell, meas, pin, out, 1, 1)
    assert check_power(bad, cell, meas, pin, out, 1, 1)


@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_internal_power_on_every_arc(lib):
    """One internal_power group per arc, on the _P output, related to the _P input (CMOS:
    the pin), a 3x3 rise and fall table each; the _N output carries none."""
    from udsel.characterisation.timing import TIMING
    from udsel.views.liberty import cell_groups
    text = lib.read_text()
    groups = cell_groups(text)
    for cell in _cells_with_arcs(text):
        t = TIMING[cell]
        g = groups[cell]
        out = (t.out_pins or (f"{t.out}_P",))[0]      # a single-ended CMOS output: Z alone
        if len(t.out_pins) != 1:
            n_part = g[g.index(f"pin ({t.out}_N) {{"):]
            assert "internal_power" not in n_part, cell
        for arc in t.arcs:
            pin = arc if t.inputs[arc] in ("cmos", "cmos12") else f"{arc}_P"
            for table in ("rise_power", "fall_power"):
                vals = read_power(text, cell, out, pin, table)
                assert len(vals) == 3 and all(len(r) == 3 for r in vals), (cell, arc, table)
    bad = text.replace("internal_power () {", "internal_powerX () {", 1)
    with pytest.raises(KeyError):
        for cell in _cells_with_arcs(bad):
            t = TIMING[cell]
            for arc in t.arcs:
                read_power(bad, cell, (t.out_pins or (f"{t.out}_P",))[0],
                           arc if t.inputs[arc] in ("cmos", "cmos12") else f"{arc}_P", "rise_power")


def test_halved_delay_fails_check(resimulated):
    text, res = resimulated["typ"]
    cell = "udsel_mux2_x1"
    arc, pin, out, meas = res[cell]
    bad = _scaled_middle(text, cell, out, f'related_pin : "{pin}";', "cell_rise", lambda v: v / 2)
    assert bad != text
    half = read_arc(text, cell, out, pin, "cell_rise")[1][1] / 2
    assert read_arc(bad, cell, out, pin, "cell_rise")[1][1] == pytest.approx(half, rel=1e-5)
    assert not check_point(text, cell, meas, pin, out, 1, 1)
    assert check_point(bad, cell, meas, pin, out, 1, 1)


def static_power(text: str) -> dict[str, dict[str, float]]:
    """cell -> {'PD': nW, '!PD': nW, 'cell': nW} from the leakage groups of a Liberty text."""
    from udsel.views.liberty import cell_groups
    out = {}
    for cell, g in cell_groups(text).items():
        d = {w: float(v) for w, v in re.findall(
            r'leakage_power \(\) \{ when : "(!?PD)"; value : ([-\d.e+]+); \}', g)}
        m = re.search(r"cell_leakage_power : ([-\d.e+]+);", g)
        if m:
            d["cell"] = float(m.group(1))
        if d:
            out[cell] = d
    return out


@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_static_power_by_pd_state(lib):
    """Every cell with timing has its static power with PD = 0 and its standby with PD = 1;
    the standby stays under the record's limit x VCC and far below the active value (a CMOS
    cell, the 1.2 V level shifter, draws no active static current: both under the limit)."""
    from udsel.cells import record
    from udsel.cells.netlist import load_cell
    from udsel.characterisation.spice import VCC
    text = lib.read_text()
    p = static_power(text)
    assert set(p) == set(_cells_with_arcs(text))
    for cell, d in p.items():
        assert d["cell"] == d["!PD"], cell
        limit = record.load(cell).standby * VCC * 1e9
        assert 0 < d["PD"] <= limit, (cell, d)
        if load_cell(cell).by_kind("npn"):          # a tail current while on
            assert d["!PD"] > 1e4 * d["PD"], (cell, d)
        else:
            assert d["!PD"] <= limit, (cell, d)
    bad = text.replace('when : "PD"; value : ', 'when : "PD"; value : 1', 1)
    assert static_power(bad) != p


@pytest.mark.usefixtures("tools_sta")
def test_opensta_reads_all_without_warning(tmp_path):
    (tmp_path / "read.tcl").write_text("".join(f"read_liberty {p}\n" for p in LIBS.values())
                                       + "exit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "read.tcl")],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "Warning" not in out and "Error" not in out, out
    # the check sees a warning: a library with a pin that is not in its cell
    bad = tmp_path / "bad.lib"
    bad.write_text(TYP.read_text().replace('when : "PD";', 'when : "PDX";', 1))
    (tmp_path / "bad.tcl").write_text(f"read_liberty {bad}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "bad.tcl")],
                       capture_output=True, text=True, timeout=120)
    assert "Warning" in p.stdout + p.stderr or "Error" in p.stdout + p.stderr, p.stdout + p.stderr


KIT_AND_CONVERTERS = """
module top (input a, input d_p, input d_n, input pd, inout vb, output s_p, output s_n, output y);
  wire a_n, s, c;
  sg13g2_inv_1 u0 (.A(a), .Y(a_n));
  udsel_ls12 u1 (.A(a_n), .Z(s), .PD(pd));
  udsel_cmos2cml u2 (.A(s), .Z_P(s_p), .Z_N(s_n), .VB(vb), .PD(pd));
  udsel_cml2cmos12 u3 (.A_P(d_p), .A_N(d_n), .Z(c), .VB(vb), .PD(pd));
  sg13g2_inv_1 u4 (.A(c), .Y(y));
endmodule
"""


@pytest.mark.usefixtures("tools_sta")
@pytest.mark.parametrize("cond", list(LIBS))
def test_opensta_times_kit_logic_through_the_converters(cond, tmp_path):
    """The kit's own Liberty of the corner (its sg13g2_inv_1) and Udsel's in one design:
    kit inverter -> udsel_ls12 -> udsel_cmos2cml, and udsel_cml2cmos12 -> kit inverter; both
    paths are timed, through every cell, without an error."""
    from udsel.technology.kit_models import liberty_files
    from udsel.views.liberty import cell_groups
    kit = liberty_files()[cond]
    out = _sta_converters(kit, LIBS[cond], tmp_path)
    assert "Error" not in out
    for pin in ("u0/Y", "u1/Z", "u2/Z_", "u3/Z", "u4/Y"):
        assert pin in out, pin
    arrivals = [float(x) for x in re.findall(r"(-?\d+\.\d+)\s+data arrival time", out)]
    arrivals = [a for a in arrivals if a > 0]     # the slack section repeats them negated
    assert len(arrivals) == 2 and all(a > 0.1 for a in arrivals), arrivals
    # damaged copy: the library without the level shifter's group does not time the path
    text = LIBS[cond].read_text()
    bad = tmp_path / "bad" / LIBS[cond].name
    bad.parent.mkdir()
    bad.write_text(text.replace(cell_groups(text)["udsel_ls12"], ""))
    out = _sta_converters(kit, bad, tmp_path / "bad")
    assert "Error" in out or "u1/Z" not in out


def _sta_converters(kit, lib, tmp_path) -> str:
    (tmp_path / "top.v").write_text(KIT_AND_CONVERTERS)
    (tmp_path / "run.tcl").write_text(f"""
read_liberty {kit}
read_liberty {lib}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {{a d_p d_n}}]
set_input_transition 0.1 [get_ports {{a}}]
set_input_transition 0.04 [get_ports {{d_p d_n}}]
set_output_delay 0 -clock vclk [get_ports {{s_p s_n y}}]
set_load 0.01 [get_ports {{s_p s_n y}}]
report_checks -path_delay max -through [get_pins u1/Z] -fields {{input_pins}} -digits 4
report_checks -path_delay max -through [get_pins u3/Z] -fields {{input_pins}} -digits 4
exit
""")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    print(out)
    return out


# ------------------------------------------------ pin ranges (specification §9.4)

def _range_faults(text: str) -> list[str]:
    """Pins whose stated limits leave the range of their tables: an input that indexes a
    table (or is a checked pin) without max_transition, or with one above the largest
    transition every one of those tables covers; an output without max_capacitance or with
    one above the largest load of its tables."""
    from udsel.views.liberty import table_ranges
    bad = []
    for cell in _cells_with_arcs(text):
        for pin, d in table_ranges(text, cell).items():
            if d["slews"] or d["checked"]:
                cover = min(d["slews"]) if d["slews"] else None
                mt = d["max_transition"]
                if mt is None or (cover is not None and mt > cover + 1e-12):
                    bad.append(f"{cell} {pin}: max_transition {mt} over tables to {cover}")
            if d["loads"]:
                mc = d["max_capacitance"]
                if mc is None or mc > min(d["loads"]) + 1e-12:
                    bad.append(f"{cell} {pin}: max_capacitance {mc} over loads to {min(d['loads'])}")
    return bad


@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_pin_limits_within_their_tables(lib):
    """Every input pin that indexes a table states a max_transition its tables cover, every
    output a max_capacitance (a timer extrapolates past a table). A copy with one pin's
    limit one step past its tables fails, one step inside passes; so does a copy with the
    max_transition of a checked pin (a flip-flop's D) removed, which leaves it at the
    library default."""
    text = lib.read_text()
    assert _range_faults(text) == []

    def with_pin(cell: str, pin: str, old: str, new: str) -> str:
        i = text.index(f"    pin ({pin}) {{", text.index(f"  cell ({cell}) {{"))
        j = text.index(old, i)
        assert j < text.index("\n    }\n", i), (cell, pin, old)
        return text[:j] + new + text[j + len(old):]

    for cell, pin, attr, end in (("udsel_mux2_x1", "S_N", "max_transition", 0.16),
                                 ("udsel_drv_x2", "PD", "max_transition", 0.8),
                                 ("udsel_div2_x1", "CK_P", "max_transition", 0.08),
                                 ("udsel_mux2_x1", "Z_P", "max_capacitance", 0.08)):
        old = f"{attr} : {end:g};"
        assert _range_faults(with_pin(cell, pin, old, f"{attr} : {end + 0.005:g};")), (cell, pin)
        assert not _range_faults(with_pin(cell, pin, old, f"{attr} : {end - 0.005:g};"))
    assert _range_faults(with_pin("udsel_dff_x1", "D_P", "      max_transition : 0.16;\n", ""))


# ------------------------------------------ leakage at a gmin that does not move it (§5.3)

LEAK_POINT = ("udsel_cml2cmos12", "fast")     # 3.8 pA at ngspice's default gmin, 1.8 pA without


def _pd_leakage(text: str, cell: str) -> float:
    g = text[text.index(f"  cell ({cell}) {{"):]
    return float(re.search(r'leakage_power \(\) \{ when : "PD"; value : ([-+0-9.eE]+); \}',
                           g).group(1))


@pytest.fixture(scope="module")
def pd_leakage(built_library):
    """udsel_cml2cmos12's power-down power (nW, VCC and VDD pins) at fast -40 C by the
    Liberty's own DC continuation, at the stated options, at a tenth of the stated gmin, and
    at ngspice's default gmin (1e-12 S, the convention before the stated one)."""
    from udsel.characterisation import timing
    from udsel.characterisation.spice import VCC, kit_vdd
    cell, cond = LEAK_POINT
    stated = timing.LEAKAGE_OPTIONS
    out = {}
    for name, opts in (("stated", stated),
                       ("tenth", stated.replace(f"gmin={timing.LEAKAGE_GMIN:g}",
                                                f"gmin={timing.LEAKAGE_GMIN / 10:g}")),
                       ("default", "method=gear")):
        assert name == "stated" or opts != stated, opts
        timing.LEAKAGE_OPTIONS = opts
        try:
            d = timing.standby_and_wakeup(timing.TIMING[cell], timing.CONDITIONS[cond],
                                          wakeup=False)
        finally:
            timing.LEAKAGE_OPTIONS = stated
        out[name] = (d["standby"] * VCC + d["standby_vdd"] * kit_vdd(cond)) * 1e9
    return out


def test_pd_leakage_at_a_stated_gmin(pd_leakage):
    """The PD leakage does not move with a ten times smaller gmin (1 %), the Liberty holds it
    (1 %), and a copy holding the value at ngspice's default gmin fails the same check."""
    cell, cond = LEAK_POINT
    print(pd_leakage)
    s, t, d = pd_leakage["stated"], pd_leakage["tenth"], pd_leakage["default"]
    assert abs(t - s) <= 0.01 * s, pd_leakage
    text = LIBS[cond].read_text()

    def off(txt: str) -> bool:
        return abs(_pd_leakage(txt, cell) - s) > 0.01 * s
    assert not off(text), (_pd_leakage(text, cell), s)
    old = f'when : "PD"; value : {_pd_leakage(text, cell):.6g};'
    i = text.index(old, text.index(f"  cell ({cell}) {{"))
    assert off(text[:i] + f'when : "PD"; value : {d:.6g};' + text[i + len(old):]), pd_leakage
