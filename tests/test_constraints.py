"""Timing checks of the latch-type cells (udsel.characterisation.constraints) in lib/.

* every latch cell carries setup/hold against both CK pins for every data and select pin,
  and a minimum CK pulse width, in every library; setup + hold (the aperture) is positive;
* one setup point per latch cell (typ, middle CK slew, rising input) is measured again on
  the extracted layout by the same bisection and must equal the table within the
  bisection's resolution; a copy of the Liberty with that setup halved fails the check;
* OpenSTA reads both libraries and reports a latch setup check from the table;
* the search started from a hint (the committed value, as `udsel characterise` starts it)
  returns what a plain bisection returns, for any hint;
* the tables are named by the constrained input's own transition (specification §9.5): the
  hold of udsel_dff_x1 at slow, where rising and falling differ, is measured again for both,
  and a copy of the library with that group's rise and fall swapped fails.
"""
import pytest
from conftest import run_sta_clean

from udsel.cells import record
from udsel.characterisation import constraints
from udsel.flow.characterise import LIB_DIR
from udsel.views.liberty import read_constraint

TYP = LIB_DIR / "udsel_typ.lib"
LIBS = {c: LIB_DIR / f"udsel_{c}.lib" for c in ("typ", "slow", "fast")}
LATCHES = [c for c in record.cells() if record.load(c).latch]


def test_latch_cells_known():
    assert {"udsel_latch_x1", "udsel_mux2l_x1"} <= set(LATCHES)
    assert constraints.constrained_inputs("udsel_mux2l_x1") == ["D0", "D1", "S"]
    assert constraints.constrained_inputs("udsel_mux2_x1") == []


def test_sensitising_assignment():
    """The other inputs are set so that the checked input decides the output."""
    assert constraints.sensitising("udsel_mux2l_x1", "D1")["S"] == 1
    assert constraints.sensitising("udsel_mux2l_x1", "D0")["S"] == 0
    s = constraints.sensitising("udsel_mux2l_x1", "S")
    assert s["D0"] != s["D1"]
    with pytest.raises(constraints.ConstraintError):
        constraints.sensitising("udsel_mux2_x1", "D7")


@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_every_latch_pin_has_checks(lib):
    text = lib.read_text()
    for cell in LATCHES:
        ck = record.load(cell).latch
        for base in constraints.constrained_inputs(cell):
            for pol in ("P", "N"):
                for rel, edge in ((f"{ck}_P", "falling"), (f"{ck}_N", "rising")):
                    s = read_constraint(text, cell, f"{base}_{pol}", rel, f"setup_{edge}",
                                        "rise_constraint")
                    h = read_constraint(text, cell, f"{base}_{pol}", rel, f"hold_{edge}",
                                        "fall_constraint" if pol == "P" else "rise_constraint")
                    assert len(s) == 3 and len(h) == 3
        # the same edge of the input: setup + hold is the aperture, > 0
        for base in constraints.constrained_inputs(cell):
            for table in ("rise_constraint", "fall_constraint"):
                s = read_constraint(text, cell, f"{base}_P", f"{ck}_P", "setup_falling", table)
                h = read_constraint(text, cell, f"{base}_P", f"{ck}_P", "hold_falling", table)
                assert all(a + b > 0 for a, b in zip(s, h)), (cell, base, table, s, h)
        g = text[text.index(f"cell ({cell}) {{"):]
        g = g[:g.index("\n  }\n")]
        assert f"min_pulse_width_high : " in g[g.index(f"pin ({ck}_P)"):]
        assert f"min_pulse_width_low : " in g[g.index(f"pin ({ck}_N)"):]


def _plain_bisection(ok, lo: float, hi: float) -> float:
    """The search as it was before hints (kept here as the reference)."""
    assert ok(hi) and not ok(lo)
    while hi - lo > constraints.RESOLUTION:
        mid = (lo + hi) / 2
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return hi


def _trusting(lo: float, hi: float, hint: float) -> float:
    """A damaged search: the grid point of the hint, never simulated."""
    while hi - lo > constraints.RESOLUTION:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if hint <= mid + constraints.RESOLUTION / 4 else (mid, hi)
    return hi


def test_hinted_search_equals_bisection():
    """A search started from a hint (udsel characterise gives the committed Liberty's value)
    returns the very float of a plain bisection for any monotone criterion and any hint:
    exact, near, far, outside the bracket or none. An exact hint costs 3 runs, not 12. A
    search that took a hint on trust (its grid point, unverified) is told apart."""
    import random
    rnd = random.Random(11)
    lo, hi = constraints.BRACKET
    runs = {"exact": [], "none": []}
    trusted_wrong = 0
    for _ in range(3000):
        theta = rnd.uniform(lo + 1e-3, hi - 1e-3)
        calls = []

        def ok(x):
            calls.append(x)
            return x >= theta
        want = _plain_bisection(ok, lo, hi)
        for name, hint in (("exact", float(f"{want:.6g}")), ("near", want + rnd.uniform(-5e-3, 5e-3)),
                           ("far", rnd.uniform(lo, hi)), ("outside", hi + 1.0), ("none", None)):
            calls.clear()
            assert constraints._bisect(ok, lo, hi, "t", hint) == want, (theta, name, hint)
            assert len(calls) == len(set(calls))
            if name in runs:
                runs[name].append(len(calls))
        wrong = want + 3 * constraints.RESOLUTION        # a damaged entry, taken on trust
        trusted_wrong += _trusting(lo, hi, wrong) != want
    assert set(runs["exact"]) == {3} and set(runs["none"]) == {12}
    assert trusted_wrong > 0


@pytest.fixture(scope="module")
def remeasured(built_library):
    """One setup point per latch cell, typ, middle CK slew, rising input, measured again."""
    from udsel.characterisation.timing import CONDITIONS, SLEWS
    out = {}
    for cell in LATCHES:
        base = constraints.constrained_inputs(cell)[0]
        out[cell] = (base, constraints.setup_hold(cell, CONDITIONS["typ"], base,
                                                  SLEWS["cml"][1], True, "setup"))
    return out


def _setup_ok(text: str, cell: str, base: str, measured: float) -> bool:
    ck = record.load(cell).latch
    v = read_constraint(text, cell, f"{base}_P", f"{ck}_P", "setup_falling", "rise_constraint")[1]
    print(cell, base, "table", v, "ngspice", measured)
    return abs(v - measured) <= constraints.RESOLUTION + 1e-9


def test_setup_matches_remeasurement(remeasured):
    text = TYP.read_text()
    bad = [c for c, (b, m) in remeasured.items() if not _setup_ok(text, c, b, m)]
    assert not bad, bad


def test_search_from_a_damaged_hint_measures_the_same(remeasured):
    """The search as `udsel characterise` runs it, started from a wrong value (the committed
    setup of udsel_latch_x1 plus 5 ps, a damaged entry), on the extracted layout: the same
    float as the plain bisection of ``remeasured``."""
    from udsel.characterisation.timing import CONDITIONS, SLEWS
    cell = "udsel_latch_x1"
    base, plain = remeasured[cell]
    text = TYP.read_text()
    ck = record.load(cell).latch
    entry = read_constraint(text, cell, f"{base}_P", f"{ck}_P", "setup_falling",
                            "rise_constraint")[1]
    hinted = constraints.setup_hold(cell, CONDITIONS["typ"], base, SLEWS["cml"][1], True,
                                    "setup", hint=entry + 0.005)
    assert hinted == plain, (hinted, plain, entry)


def test_halved_setup_fails_check(remeasured):
    text = TYP.read_text()
    cell = "udsel_latch_x1"
    base, m = remeasured[cell]
    key = 'timing_type : setup_falling;\n'
    i = text.index(f"cell ({cell}) {{")
    i = text.index(f"pin ({base}_P) {{", i)
    i = text.index(key, i)
    j = text.index('rise_constraint (', i)
    k = text.index('"); }', j)
    vals = [float(x) for x in text[text.index('values ("', j) + 9:k].split(",")]
    vals[1] /= 2
    bad = text[:text.index('values ("', j) + 9] + ", ".join(f"{v:.6g}" for v in vals) + text[k:]
    assert bad != text
    assert _setup_ok(text, cell, base, m)
    assert not _setup_ok(bad, cell, base, m)


@pytest.mark.usefixtures("tools_sta")
@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_opensta_reports_latch_setup(lib, tmp_path):
    """A path into udsel_latch_x1 clocked on CK_P: OpenSTA times it as a latch (time
    borrowing) with the library setup time, which equals the table entry at the CK slew
    given (set_clock_transition: an ideal clock has slew 0 otherwise, extrapolated)."""
    from udsel.characterisation.timing import SLEWS
    slew = SLEWS["cml"][1]
    out = run_sta_clean(tmp_path, """
module top (input d_p, input d_n, input ck_p, input ck_n, input pd, inout vb,
            output q_p, output q_n);
  udsel_latch_x1 u1 (.D_P(d_p), .D_N(d_n), .CK_P(ck_p), .CK_N(ck_n), .Q_P(q_p), .Q_N(q_n),
                     .VB(vb), .PD(pd));
endmodule
""", f"""
read_liberty {lib}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name ck -period 0.05 [get_ports ck_p]
set_clock_transition {slew} [get_clocks ck]
set_input_transition {slew} [get_ports {{ck_p d_p d_n}}]
set_input_delay 0.02 -clock ck [get_ports {{d_p d_n}}]
set_output_delay 0 -clock ck [get_ports {{q_p q_n}}]
report_checks -to u1/D_P -path_delay max -format full_clock_expanded -digits 5
exit
""")
    assert "library setup time" in out, out
    line = next(ln for ln in out.splitlines() if "library setup time" in ln)
    shown = abs(float(line.split()[-1]))
    # the entry at the middle CK slew of the rise or the fall table (the borrowing limit takes
    # the larger of the two data edges)
    mid = [read_constraint(lib.read_text(), "udsel_latch_x1", "D_P", "CK_P", "setup_falling",
                           t)[1] for t in ("rise_constraint", "fall_constraint")]
    assert abs(shown - max(mid)) < 1e-4, (shown, mid)


# ---------------------------------------------------------------- flip-flops (edge-triggered)
FLOPS = [c for c in record.cells() if record.load(c).edge and constraints.constrained_inputs(c)]


def test_flop_cells_known():
    assert "udsel_dff_x1" in FLOPS
    assert constraints.constrained_inputs("udsel_dff_x1") == ["D"]
    assert constraints.constrained_inputs("udsel_div2_x1") == []     # no data input


@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_every_flop_pin_has_checks(lib):
    """Against the rising CK edge (CK_P rising, CK_N falling); CK high and low pulse widths."""
    text = lib.read_text()
    for cell in FLOPS:
        ck = record.load(cell).edge
        g = text[text.index(f"cell ({cell}) {{"):]
        g = g[:g.index("\n  }\n")]
        assert 'ff ("IQ", "IQN")' in g and f'clocked_on : "{ck}_P";' in g
        for base in constraints.constrained_inputs(cell):
            for pol in ("P", "N"):
                for rel, edge in ((f"{ck}_P", "rising"), (f"{ck}_N", "falling")):
                    for chk in ("setup", "hold"):
                        v = read_constraint(text, cell, f"{base}_{pol}", rel, f"{chk}_{edge}",
                                            "rise_constraint")
                        assert len(v) == 3
            for table in ("rise_constraint", "fall_constraint"):
                s = read_constraint(text, cell, f"{base}_P", f"{ck}_P", "setup_rising", table)
                h = read_constraint(text, cell, f"{base}_P", f"{ck}_P", "hold_rising", table)
                assert all(a + b > 0 for a, b in zip(s, h)), (cell, base, table, s, h)
        for pin in (f"{ck}_P", f"{ck}_N"):
            p = g[g.index(f"pin ({pin})"):]
            p = p[:p.index("\n    }")]
            assert "min_pulse_width_high : " in p and "min_pulse_width_low : " in p, pin


@pytest.fixture(scope="module")
def flop_remeasured(built_library):
    """One setup point per flip-flop, typ, middle CK slew, rising input, measured again."""
    from udsel.characterisation.timing import CONDITIONS, SLEWS
    return {cell: constraints.setup_hold(cell, CONDITIONS["typ"], "D", SLEWS["cml"][1], True,
                                         "setup") for cell in FLOPS}


def _flop_setup(text: str, cell: str) -> float:
    ck = record.load(cell).edge
    return read_constraint(text, cell, "D_P", f"{ck}_P", "setup_rising", "rise_constraint")[1]


def test_flop_setup_matches_remeasurement(flop_remeasured):
    text = TYP.read_text()
    for cell, m in flop_remeasured.items():
        v = _flop_setup(text, cell)
        print(cell, "table", v, "ngspice", m)
        assert abs(v - m) <= constraints.RESOLUTION + 1e-9, (cell, v, m)
    # a copy with that entry halved is caught
    cell = FLOPS[0]
    v = _flop_setup(text, cell)
    i = text.index(f"cell ({cell}) {{")
    i = text.index("timing_type : setup_rising;", text.index("pin (D_P) {", i))
    j = text.index('values ("', text.index("rise_constraint (", i)) + 9
    k = text.index('"); }', j)
    vals = [float(x) for x in text[j:k].split(",")]
    vals[1] /= 2
    bad = text[:j] + ", ".join(f"{x:.6g}" for x in vals) + text[k:]
    assert abs(_flop_setup(bad, cell) - flop_remeasured[cell]) > constraints.RESOLUTION


@pytest.mark.usefixtures("tools_sta")
@pytest.mark.parametrize("lib", list(LIBS.values()), ids=list(LIBS))
def test_opensta_reports_flop_setup(lib, tmp_path):
    """A path into udsel_dff_x1 clocked on CK_P: OpenSTA times it against the rising edge
    with the library setup time of the table at the CK slew given."""
    from udsel.characterisation.timing import SLEWS
    slew = SLEWS["cml"][1]
    out = run_sta_clean(tmp_path, """
module top (input d_p, input d_n, input ck_p, input ck_n, input pd, inout vb,
            output q_p, output q_n);
  udsel_dff_x1 u1 (.D_P(d_p), .D_N(d_n), .CK_P(ck_p), .CK_N(ck_n), .Q_P(q_p), .Q_N(q_n),
                   .VB(vb), .PD(pd));
endmodule
""", f"""
read_liberty {lib}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name ck -period 0.05 [get_ports ck_p]
set_clock_transition {slew} [get_clocks ck]
set_input_transition {slew} [get_ports {{ck_p d_p d_n}}]
set_input_delay 0.02 -clock ck [get_ports {{d_p d_n}}]
set_output_delay 0 -clock ck [get_ports {{q_p q_n}}]
report_checks -to u1/D_P -path_delay max -format full_clock_expanded -digits 5
exit
""")
    assert "library setup time" in out, out
    line = next(ln for ln in out.splitlines() if "library setup time" in ln)
    shown = abs(float(line.split()[0]))        # a register check: "incr path library setup time"
    mid = [read_constraint(lib.read_text(), "udsel_dff_x1", "D_P", "CK_P", "setup_rising",
                           t)[1] for t in ("rise_constraint", "fall_constraint")]
    assert any(abs(shown - m) < 1e-4 for m in mid), (shown, mid)


# ------------------------------------- hold tables named by the input's transition (§9.5)

def test_checks_named_by_the_input_transition():
    """Liberty names a check table by the constrained pin's own transition. Setup rise: the
    input rises to 1 before the edge, 1 is taken. Hold rise: the input rises after the edge,
    so the value kept is 0 (the bench's input source starts at the kept value and rises)."""
    assert constraints.captured("setup", True) == 1 and constraints.captured("setup", False) == 0
    assert constraints.captured("hold", True) == 0 and constraints.captured("hold", False) == 1
    with pytest.raises(constraints.ConstraintError):
        constraints.captured("removal", True)


HOLD_POINT = ("udsel_dff_x1", "slow", 0)      # cell, condition, CK slew index (0.01 ns)


@pytest.fixture(scope="module")
def hold_remeasured(built_library):
    """The hold of udsel_dff_x1's D at slow, CK slew 0.01 ns, rising and falling, measured
    again by a plain bisection (no hint): there the two differ by 4.4 ps, nine times the
    resolution."""
    from udsel.characterisation.timing import CONDITIONS, SLEWS
    cell, cond, k = HOLD_POINT
    return {rise: constraints.setup_hold(cell, CONDITIONS[cond], "D", SLEWS["cml"][k], rise,
                                         "hold") for rise in (True, False)}


def _hold_faults(text: str, measured: dict) -> list[str]:
    cell, _, k = HOLD_POINT
    ck = record.load(cell).edge
    out = []
    for rise, table in ((True, "rise_constraint"), (False, "fall_constraint")):
        v = read_constraint(text, cell, "D_P", f"{ck}_P", "hold_rising", table)[k]
        print(cell, table, "table", v, "ngspice", measured[rise])
        if abs(v - measured[rise]) > constraints.RESOLUTION + 1e-9:
            out.append(f"{table} {v} against {measured[rise]}")
    return out


def test_hold_tables_match_remeasurement(hold_remeasured):
    """Both hold tables of udsel_dff_x1 at slow equal the re-measurement; a copy of the
    library with that hold group's rise and fall tables swapped fails."""
    assert abs(hold_remeasured[True] - hold_remeasured[False]) > 2 * constraints.RESOLUTION, \
        hold_remeasured
    text = LIBS["slow"].read_text()
    assert _hold_faults(text, hold_remeasured) == []
    cell, _, _ = HOLD_POINT
    i = text.index("timing_type : hold_rising;",
                   text.index("pin (D_P) {", text.index(f"cell ({cell}) {{")))
    r0 = text.index("rise_constraint (", i)
    f0 = text.index("fall_constraint (", i)
    r1, f1 = text.index("}", r0) + 1, text.index("}", f0) + 1
    rise, fall = text[r0:r1], text[f0:f1]
    swapped = (text[:r0] + fall.replace("fall_constraint", "rise_constraint") + text[r1:f0]
               + rise.replace("rise_constraint", "fall_constraint") + text[f1:])
    assert swapped != text and len(_hold_faults(swapped, hold_remeasured)) == 2
