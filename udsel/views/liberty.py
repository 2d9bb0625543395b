"""Liberty (NLDM) text of the library: results in, text out.

``library_text`` writes one library (a condition: typ, slow) from the characterisation
results of ``udsel.characterisation.timing`` (measured on the extracted cells; the command
is ``udsel characterise``, udsel.flow.characterise). What a cell is (its function, latch,
output, pin directions, three-state) comes from its record, netlists/CELL.toml.

Conventions (also in the file header):

* differential pins: the _P pin carries the logic function; every arc exists from both
  the _P and the _N input pin (same tables, opposite sense) to both the _P and the _N
  output (Z_N rise = Z_P fall of the same differential edge);
* all timing is measured differentially (see udsel.characterisation.timing);
* drivers are three-state (``three_state : "PD"``) with enable/disable arcs from PD
  (udsel.characterisation.tristate); PD is a plain input everywhere;
* latches: D -> Q (transparent) and CK -> Q (rising edge) arcs; setup/hold against the
  closing CK edge and the minimum CK pulse width (udsel.characterisation.constraints);
* edge-triggered cells (flip-flop, divider): an ``ff`` group (next_state: the record's
  function), CK -> Q (rising edge) arcs, setup/hold against the rising CK edge and the
  minimum CK high and low pulse widths.
"""
from __future__ import annotations

import math
import re

from ..cells import record

# --------------------------------------------------------------------------
# Liberty text

def _fmt_list(vals) -> str:
    return ", ".join(f"{v:.6g}" for v in vals)


def _table(name: str, tmpl: str, rows: list[list[float]], ind: str) -> list[str]:
    out = [f"{ind}{name} ({tmpl}) {{"]
    out.append(f"{ind}  values ( \\")
    for k, r in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        out.append(f'{ind}    "{_fmt_list(r)}"{end}')
    out.append(f"{ind}  );")
    out.append(f"{ind}}}")
    return out


def _tmpl_name(slews, loads) -> str:
    return "t_" + "_".join(f"{x:g}".replace(".", "p") for x in (*slews, *loads))


def _flip(sense: str) -> str:
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(sense, sense)


def _timing_groups(arc: dict, in_pin: str, in_negated: bool, out_negated: bool,
                   ind: str) -> list[str]:
    """One timing group: related pin in_pin (the _P or _N of the arc's input); for the _N
    output the rise and fall tables swap (Z_N rises when the differential output falls)."""
    sense = arc["sense"]
    if in_negated != out_negated:
        sense = _flip(sense)
    tmpl = _tmpl_name(arc["slews"], arc["loads"])
    rise, fall = arc["cell_rise"], arc["cell_fall"]
    rtr, ftr = arc["rise_transition"], arc["fall_transition"]
    if out_negated:
        rise, fall, rtr, ftr = fall, rise, ftr, rtr
    out = [f"{ind}timing () {{", f'{ind}  related_pin : "{in_pin}";']
    if arc.get("edge"):
        # CK_P rising (= CK_N falling) opens the latch
        out.append(f"{ind}  timing_type : {'falling_edge' if in_negated else 'rising_edge'};")
    else:
        out.append(f"{ind}  timing_sense : {sense};")
    out += _delay_tables(tmpl, rise, rtr, fall, ftr, ind + "  ")
    out.append(f"{ind}}}")
    return out


def _delay_tables(tmpl: str, rise, rtr, fall, ftr, ind: str) -> list[str]:
    """cell_rise, rise_transition, cell_fall, fall_transition of one timing group."""
    return [ln for name, rows in (("cell_rise", rise), ("rise_transition", rtr),
                                  ("cell_fall", fall), ("fall_transition", ftr))
            for ln in _table(name, tmpl, rows, ind)]


def _ptmpl_name(slews, loads) -> str:
    return "p_" + "_".join(f"{x:g}".replace(".", "p") for x in (*slews, *loads))


def _power_group(arc: dict, in_pin: str, ind: str) -> list[str]:
    """Internal energy of one differential output edge (pJ), on the _P output only and related
    to the _P input only: the _N pins switch in the same edge, so a tool counts it once."""
    tmpl = _ptmpl_name(arc["slews"], arc["loads"])
    return ([f"{ind}internal_power () {{", f'{ind}  related_pin : "{in_pin}";']
            + _table("rise_power", tmpl, arc["rise_power"], ind + "  ")
            + _table("fall_power", tmpl, arc["fall_power"], ind + "  ") + [f"{ind}}}"])


def _ctmpl_name(slews) -> str:
    return "c_" + "_".join(f"{x:g}".replace(".", "p") for x in slews)


def _check_groups(checks: dict, base: str, negated: bool, enable: str, ind: str,
                  rising: bool = False) -> list[str]:
    """Setup and hold of one input pin against the closing (falling) enable edge, from both
    enable pins: _P falling and _N rising are the same differential edge (``rising``: a
    flip-flop's rising clock edge, _P rising and _N falling). On the _N input pin rise and
    fall swap (X_N rises when X falls)."""
    tabs = checks["inputs"][base]
    tmpl = _ctmpl_name(checks["ck_slews"])
    out = []
    edges = (("rising", "falling") if rising else ("falling", "rising"))
    for en_pin, edge in ((f"{enable}_P", edges[0]), (f"{enable}_N", edges[1])):
        for check in ("setup", "hold"):
            rise, fall = tabs[f"{check}_rise"], tabs[f"{check}_fall"]
            if negated:
                rise, fall = fall, rise
            out += [f"{ind}timing () {{", f'{ind}  related_pin : "{en_pin}";',
                    f"{ind}  timing_type : {check}_{edge};",
                    f'{ind}  rise_constraint ({tmpl}) {{ values ("{_fmt_list(rise)}"); }}',
                    f'{ind}  fall_constraint ({tmpl}) {{ values ("{_fmt_list(fall)}"); }}',
                    f"{ind}}}"]
    return out


def _tristate_groups(ts: dict, out_negated: bool, ind: str) -> list[str]:
    """Enable (PD falls) and disable (PD rises) arcs of a three-state output. On the _N
    output rise and fall swap (Z_N is driven high when the _P output is driven low)."""
    tmpl = _tmpl_name(ts["slews"], ts["loads"])
    out = []
    for kind, sense in (("enable", "negative_unate"), ("disable", "positive_unate")):
        t = ts[kind]
        rise, fall, rtr, ftr = t["cell_rise"], t["cell_fall"], t["rise_transition"], t["fall_transition"]
        if out_negated:
            rise, fall, rtr, ftr = fall, rise, ftr, rtr
        out += [f"{ind}timing () {{", f'{ind}  related_pin : "PD";',
                f"{ind}  timing_sense : {sense};", f"{ind}  timing_type : three_state_{kind};"]
        out += _delay_tables(tmpl, rise, rtr, fall, ftr, ind + "  ")
        out.append(f"{ind}}}")
    return out


def _input_range(base: str, data: dict, extra: dict, enable: str | None) -> float | None:
    """The largest input transition (ns) that every table indexed by input ``base`` covers:
    its delay arcs, its checks as the clock (over the CK slews) and, for PD, the three-state
    arcs; None for a pin that indexes no table and is not checked (VB, PD of a cell without
    three-state outputs: the library default applies)."""
    ends = []
    if base in data["arcs"]:
        ends.append(max(data["arcs"][base]["slews"]))
    if extra.get("checks") and base == enable:
        ends.append(max(extra["checks"]["ck_slews"]))
    if base == "PD" and extra.get("tristate"):
        ends.append(max(extra["tristate"]["slews"]))
    if not ends and extra.get("checks") and base in extra["checks"]["inputs"]:
        # a flip-flop's D indexes no table: its checks were measured at one transition of
        # it (the data slew) and are taken to hold over the CML range their CK index spans
        ends.append(max(extra["checks"]["ck_slews"]))
    return min(ends) if ends else None


def _load_range(data: dict, extra: dict) -> float:
    """The largest load (pF) that every table of an output covers."""
    ends = [a["loads"][-1] for a in data["arcs"].values()]
    if extra.get("tristate"):
        ends.append(extra["tristate"]["loads"][-1])
    return min(ends)


def _negate(func: str) -> str:
    return f"!({func})"


def cell_text(cell: str, area: float, data: dict | None, extra: dict | None = None) -> list[str]:
    """Liberty cell group: area, pg pins, pins; arcs when ``data`` (characterisation) is given."""
    rec = record.load(cell)
    extra = extra or {}
    ind = "  "
    out = [f"{ind}cell ({cell}) {{", f"{ind}  area : {area:.4f};"]
    pins = rec.pins
    if "VCC" in pins or data is not None:
        out += [f'{ind}  pg_pin (VCC) {{ voltage_name : VCC; pg_type : primary_power; }}']
    if "VSS" in pins or data is not None:
        out += [f'{ind}  pg_pin (VSS) {{ voltage_name : VSS; pg_type : primary_ground; }}']
    if "VDD" in pins:      # the kit's 1.2 V supply (level converters)
        out += [f'{ind}  pg_pin (VDD) {{ voltage_name : VDD; pg_type : primary_power; }}']
    supplies = ("VCC", "VSS", "VDD")
    if data is None:
        if rec.kind == "termination":
            out.append(f"{ind}  dont_touch : true;")
        if rec.layout == "fill":
            # as the kit marks its own fillers: physical only, never a logic choice
            out += [f"{ind}  dont_touch : true;", f"{ind}  dont_use : true;",
                    f"{ind}  is_filler_cell : true;"]
        for p in pins:
            if p in supplies:
                continue
            d = rec.pin_direction(p)
            out += [f"{ind}  pin ({p}) {{", f"{ind}    direction : {d};", f"{ind}  }}"]
        out.append(f"{ind}}}")
        return out
    if "standby" in extra and "active" in extra:
        # static power by PD state (CML draws its tail current whenever it is on)
        on, off = extra["active"] * 1e9, extra["standby"] * 1e9
        out += [f"{ind}  cell_leakage_power : {on:.6g};",
                f'{ind}  leakage_power () {{ when : "!PD"; value : {on:.6g}; }}',
                f'{ind}  leakage_power () {{ when : "PD"; value : {off:.6g}; }}']
    if rec.latch:
        out += [f'{ind}  latch ("IQ", "IQN") {{',
                f'{ind}    enable : "{rec.latch}_P";',
                f'{ind}    data_in : "{rec.function}";',
                f"{ind}  }}"]
    if rec.edge:
        out += [f'{ind}  ff ("IQ", "IQN") {{',
                f'{ind}    clocked_on : "{rec.edge}_P";',
                f'{ind}    next_state : "{rec.function}";',
                f"{ind}  }}"]
    enable = rec.latch or rec.edge
    caps = data["pin_cap"]
    for p in pins:
        if p in supplies:
            continue
        base, _, pol = p.rpartition("_") if p.endswith(("_P", "_N")) else (p, "", "")
        if base == rec.out:
            continue
        out += [f"{ind}  pin ({p}) {{", f"{ind}    direction : input;"]
        if rec.inputs.get(base) == "cmos12":
            out.append(f"{ind}    related_power_pin : VDD;")
        checks = extra.get("checks")
        if enable and base == enable:
            out.append(f"{ind}    clock : true;")
        if base in caps and not math.isnan(caps[base]):
            out.append(f"{ind}    capacitance : {caps[base]:.5f};")
        elif p == "PD" and "pd_cap_pf" in extra:
            out.append(f"{ind}    capacitance : {extra['pd_cap_pf']:.5f};")
        covered = _input_range(base, data, extra, enable)
        if covered is not None:
            # a timer extrapolates past a table: the pin takes no slower edge than every one
            # of its tables covers
            out.append(f"{ind}    max_transition : {covered:g};")
        if checks and base == enable:
            # the latch is transparent while CK = 1: the high pulse of CK_P, the low of CK_N
            # (a flip-flop: also its low pulse, the high of CK_N)
            hl = ("high", "low") if pol == "P" else ("low", "high")
            out.append(f"{ind}    min_pulse_width_{hl[0]} : {checks['min_pulse_width_high']:.6g};")
            if "min_pulse_width_low" in checks:
                out.append(f"{ind}    min_pulse_width_{hl[1]} : "
                           f"{checks['min_pulse_width_low']:.6g};")
        if checks and base in checks["inputs"]:
            out += _check_groups(checks, base, pol == "N", enable, ind + "    ",
                                 rising=rec.edge is not None)
        out.append(f"{ind}  }}")
    func = "IQ" if enable else rec.function
    # a single-ended CMOS output (level converters) is the _P output alone
    outs = [(p, pin_pol) for p, pin_pol in zip(rec.out_pins, ("P", "N"))]
    for opin, pol in outs:
        f = func if pol == "P" else (_negate(func) if func != "IQ" else "IQN")
        out += [f"{ind}  pin ({opin}) {{", f"{ind}    direction : output;",
                f'{ind}    function : "{f}";']
        if rec.out_level == "cmos12":
            out.append(f"{ind}    related_power_pin : VDD;")
        if rec.kind == "driver":
            out.append(f'{ind}    three_state : "PD";')
        out.append(f"{ind}    max_capacitance : {_load_range(data, extra):g};")
        for arc_name, arc in data["arcs"].items():
            kind = rec.inputs[arc_name]
            in_pins = [(arc_name, False)] if kind in ("cmos", "cmos12") else \
                [(f"{arc_name}_P", False), (f"{arc_name}_N", True)]
            for ip, neg in in_pins:
                out += _timing_groups(arc, ip, neg, pol == "N", ind + "    ")
            if pol == "P":
                out += _power_group(arc, in_pins[0][0], ind + "    ")
        if extra.get("tristate"):
            out += _tristate_groups(extra["tristate"], pol == "N", ind + "    ")
        out.append(f"{ind}  }}")
    out.append(f"{ind}}}")
    return out


HEADER = """/*
 * Udsel standard-cell library, IHP SG13G2, corner {cond}: {corner_text}, VCC {vcc} V.
 * Generated by `udsel characterise` from ngspice (IHP SG13G2 models) transient
 * benches on the EXTRACTED cells (klayout-pex 2.5D, CC: coupling capacitors, no wire R),
 * npn13G2 self-heating off.  Do not edit; regenerate.
 *
 * Differential pins: a pair X_P / X_N is one differential signal.  The _P pin carries the
 * logic function; the _N output's function is its complement.  Every arc exists from the
 * _P input (sense as measured) and from the _N input (opposite sense, same tables), to the
 * _P output and to the _N output (whose rise table is the _P output's fall table).
 * Delay: differential input zero crossing (CMOS input A: VCC/2) to differential output
 * zero crossing.  Transition: 20-80 % of the differential step (CMOS: of 0..VCC); the
 * 50 / 20 / 80 % thresholds below stand for these differential points.  Single-ended CML
 * levels: data VCC / VCC-0.36 V, select one Vbe lower (docs/supply.md).
 * Loads are per output pin (the same capacitor on _P and _N), pF; transitions in ns.
 * Input capacitance: charge into the _P pin over an edge / 0.36 V (CMOS: / VCC); the _N
 * pin is given the same value (the pair is symmetric), PD from the PD edge of the wake-up
 * bench.  Tables take, per output edge, the worst of the measured input conditions.
 * Drivers (udsel_drv_*) drive a line terminated by udsel_term50 (drv_x4: at both ends)
 * plus the load; their outputs are three-state, off when PD = 1.
 * Latch cells (transparent while CK = 1): setup_falling / hold_falling of every data and
 * select pin against CK_P (setup_rising / hold_rising against CK_N, the same edge),
 * tables over the CK slew (related_pin_transition) with the constrained pin at {c_slew} ns;
 * min_pulse_width_high on CK_P (low on CK_N).  Setup: smallest lead for which the new value
 * is held (>= {c_held} of the swing) from {c_eval} ns after the close on and the delay to
 * the output is at most {c_push} x that of an early arrival; hold: smallest lag for which
 * the output stays within {c_glitch} of the swing of the undisturbed run; pulse width:
 * smallest CK high pulse that passes a new value with at most {c_push} x the CK-to-output
 * delay of a wide pulse, that delay from the opening CK crossing.  rise_constraint and
 * fall_constraint name the constrained pin's own transition: setup rise is the pin rising
 * to its new value before the edge, hold rise the pin rising after the edge (the value
 * kept is low).  Bisection to {c_res} ps, the passing end
 * (udsel.characterisation.constraints).
 * Flip-flops (edge-triggered cells; a divider has no data input): ff group, CK -> Q arcs on
 * the rising CK_P edge; setup_rising / hold_rising against CK_P (falling against CK_N) with
 * the push-out taken on the delay from the start of the CK ramp to the output crossing;
 * min_pulse_width_high and _low on CK_P, their push-out also on the delay from the start of
 * the ramp of the rising CK edge that moves the output.
 * CK -> output delays of the latch and flip-flop cells can be negative at the largest CK
 * transition and the smaller loads, most at slow 125 C: the latch that opens flips while
 * the differential CK is still some tens of mV below zero (its input pair's share of the
 * tail overcomes its cross-coupled pair before the clocked pair splits 50/50), so on a slow
 * CK edge the output crosses zero before CK does.  The value is the measured crossing-to-
 * crossing time, as a timer adds it to the CK arrival.
 * Pin ranges: an input pin's max_transition is the largest transition every table it
 * indexes covers (its delay arcs, its checks as a clock, a driver's PD arcs); a pin that
 * indexes no table (VB; PD of a cell without three-state outputs, a static control) has
 * default_max_transition.  An output's max_capacitance is the largest load every table of
 * it covers.
 * Drivers: three_state_enable (PD falls) and three_state_disable (PD rises) arcs from PD
 * to both outputs, tables over the PD transition (20-80 % of 0..VCC) and the load; delay
 * from PD = VCC/2 to the differential line voltage at 50 % of its driven value, transition
 * 20-80 % of that step; the enable after {ts_off} ns in power-down, the data input static
 * from the disable until {ts_settle} ns before the enable, so that a disable is measured on
 * the decaying line alone (udsel.characterisation.tristate).
 * Internal power: rise_power / fall_power (pJ, over input transition x load) is the energy
 * one differential output edge draws from the supply beyond the static current: VCC x the
 * charge through the VCC pin (drivers: the VSS pin, whose tail current enters through the
 * line) from the input edge to the end of its slot, less the static current of the state
 * before the output crossing and of the state after it.  It is given on the _P output
 * related to the _P input only (the _N pins switch in the same edge: one edge is counted
 * once).  It may be negative: CML draws a constant tail current, and during an edge the
 * current through the loads can dip below it (the output capacitance then supplies it).
 * VB pin capacitance is not characterised.  Static power by PD state (nW: the larger of the
 * VCC- and VSS-pin currents x VCC, DC operating points of the datasheet benches at gmin
 * 1e-16 S and abstol 1e-15 A, where the value no longer moves with either; a driver's tail
 * current enters through the line): leakage_power when "!PD" is the active cell's static
 * power (CML draws its tail current whenever it is on; also cell_leakage_power), when "PD"
 * its standby.  Cells without logic (tap, guard, decap, term, bias, replica) carry area and
 * pins only.
 * Level converters (the cells with a pg_pin VDD) also have VDD, the kit's 1.2 V supply at
 * the voltage of the kit's own library of this corner (voltage_map VDD); their 1.2 V CMOS
 * pins swing 0 .. VDD (related_power_pin VDD), the others 0 .. VCC. Their output Z is
 * single-ended: delay to Z at half its supply, transition 20-80 % of it; their internal and
 * static power count the VDD pin too (its charge x VDD); PD gives a defined level there (the
 * Verilog model states it), not three-state.
 * Area = cell width (GDS boundary 189/4) x 7.56 um.
 */
"""


def _templates(group: str, name, var1: str, indices) -> list[str]:
    """Two-index (input transition x output load) templates of one kind, sorted."""
    out = []
    for slews, loads in sorted(indices):
        out += [f"  {group} ({name(slews, loads)}) {{", f"    variable_1 : {var1};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{_fmt_list(slews)}");', f'    index_2 ("{_fmt_list(loads)}");',
                "  }"]
    return out


def library_text(cond: str, results: dict[str, dict], extras: dict[str, dict],
                 passive: list[str], areas: dict[str, float],
                 kept: str | None = None, keep: tuple[str, ...] = ()) -> str:
    """One library: ``results`` cell -> characterisation data, ``extras`` cell -> datasheet
    values Liberty also carries (PD capacitance), ``passive`` cells without logic, ``areas``
    cell -> um2. The cells ``keep`` are copied unchanged from the library text ``kept`` (one
    cell re-characterised, the others as they were)."""
    from ..characterisation.spice import CORNERS, VCC, kit_vdd
    from ..characterisation.timing import CONDITIONS
    c = CONDITIONS[cond]
    cn = CORNERS[c.corner]
    corner_text = f"{cn.hbt} / {cn.mos} / {cn.res}, {c.temp:g} C"
    from ..characterisation.constraints import criterion
    from ..characterisation.tristate import A_SETTLE, OFF
    cr = criterion()
    out = [HEADER.format(cond=cond, corner_text=corner_text, vcc=VCC, c_slew=f"{cr['data_slew']:g}",
                         c_held=f"{cr['held']:.0%}", c_eval=f"{cr['eval_ns']:g}",
                         c_push=f"{cr['push_out']:g}", c_glitch=f"{1 - cr['held']:.0%}",
                         c_res=f"{cr['resolution_ns'] * 1e3:g}", ts_off=f"{OFF:g}", ts_settle=f"{A_SETTLE:g}"),
           f"library (udsel_{cond}) {{",
           "  technology (cmos);", "  delay_model : table_lookup;",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
           "  capacitive_load_unit (1, pf);",
           "  nom_process : 1;", f"  nom_temperature : {c.temp:g};", f"  nom_voltage : {VCC:g};",
           f"  voltage_map (VCC, {VCC:g});", "  voltage_map (VSS, 0);",
           f"  voltage_map (VDD, {kit_vdd(c.corner):g});",
           f"  operating_conditions ({cond}) {{ process : 1; temperature : {c.temp:g}; "
           f"voltage : {VCC:g}; }}",
           f"  default_operating_conditions : {cond};",
           "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
           "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
           "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
           "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
           "  slew_derate_from_library : 1;",
           "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
           "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;",
           "  default_output_pin_cap : 0;", "  default_max_transition : 1;"]
    groups = cell_groups(kept) if kept else {}
    missing = [c for c in keep if c not in groups]
    if missing:
        raise ValueError(f"library udsel_{cond}: no cell group for {missing} in the kept text")
    tmpls = templates_of(kept) if keep else set()
    for cell, data in results.items():
        for arc in data["arcs"].values():
            tmpls.add((tuple(arc["slews"]), tuple(arc["loads"])))
        ts = (extras.get(cell) or {}).get("tristate")
        if ts:
            tmpls.add((tuple(ts["slews"]), tuple(ts["loads"])))
    out += _templates("lu_table_template", _tmpl_name, "input_net_transition", tmpls)
    ptmpls = templates_of(kept, "power_lut_template") if keep else set()
    for data in results.values():
        for arc in data["arcs"].values():
            ptmpls.add((tuple(arc["slews"]), tuple(arc["loads"])))
    out += _templates("power_lut_template", _ptmpl_name, "input_transition_time", ptmpls)
    ctmpls = constraint_templates_of(kept) if keep else set()
    for cell in results:
        checks = (extras.get(cell) or {}).get("checks")
        if checks:
            ctmpls.add(tuple(checks["ck_slews"]))
    for slews in sorted(ctmpls):
        out += [f"  lu_table_template ({_ctmpl_name(slews)}) {{",
                "    variable_1 : related_pin_transition;",
                f'    index_1 ("{_fmt_list(slews)}");', "  }"]
    for cell in sorted(set(results) | set(keep)):
        if cell in results:
            out += cell_text(cell, areas[cell], results[cell], extras.get(cell))
        else:
            out += groups[cell].rstrip("\n").split("\n")
    for cell in sorted(passive):
        out += cell_text(cell, areas[cell], None)
    out.append("}")
    return "\n".join(out) + "\n"


# --------------------------------------------------------------------------
# Liberty reading (for the checks)

def read_arc(text: str, cell: str, out_pin: str, related: str, table: str) -> list[list[float]]:
    """The values of one table (cell_rise, ...) of a timing group in a Liberty text."""
    i = text.index(f"cell ({cell}) {{")
    i = text.index(f"pin ({out_pin}) {{", i)
    i = text.index(f'related_pin : "{related}";', i)
    return table_values(text[i:], table)


def table_values(text: str, table: str) -> list[list[float]]:
    """The rows of the first table ``table`` (cell_rise, rise_power ...) in a Liberty text."""
    i = text.index(f"{table} (")
    body = text[text.index("values (", i) + 8:text.index(");", i)]
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]


def cell_groups(text: str) -> dict[str, str]:
    """cell -> its group's text, from a library this module wrote (for updating one cell)."""
    out = {}
    for m in re.finditer(r"^  cell \((\w+)\) \{\n.*?^  \}\n", text, re.S | re.M):
        out[m.group(1)] = m.group(0)
    return out


def templates_of(text: str, group: str = "lu_table_template"
                 ) -> set[tuple[tuple[float, ...], tuple[float, ...]]]:
    """(index_1, index_2) of every two-index template (``group``: lu_table_template or
    power_lut_template) of a library text."""
    out = set()
    for m in re.finditer(group + r' \(\w+\) \{.*?index_1 \("([^"]*)"\);\s*'
                         r'index_2 \("([^"]*)"\);', text, re.S):
        out.add(tuple(tuple(float(x) for x in g.split(",")) for g in m.groups()))
    return out


def pin_group(text: str, cell: str, pin: str, group: str, *lines: str) -> str:
    """The body of the first ``group`` (timing, internal_power) of a pin that holds all ``lines``."""
    i = text.index(f"cell ({cell}) {{")
    i = text.index(f"pin ({pin}) {{", i)
    end = text.index("\n    }", i)
    for m in re.finditer(group + r" \(\) \{(.*?)\n      \}", text[i:end], re.S):
        if all(ln in m.group(1) for ln in lines):
            return m.group(1)
    raise KeyError(f"{cell} {pin}: no {group} group with {' '.join(lines)}")


def read_power(text: str, cell: str, out_pin: str, related: str, table: str) -> list[list[float]]:
    """The values of rise_power or fall_power of the internal_power group of a pin."""
    return table_values(pin_group(text, cell, out_pin, "internal_power",
                                   f'related_pin : "{related}";'), table)


def constraint_templates_of(text: str) -> set[tuple[float, ...]]:
    """index_1 of every constraint template (related_pin_transition) of a library text."""
    return {tuple(float(x) for x in m.group(1).split(","))
            for m in re.finditer(r'variable_1 : related_pin_transition;\s*index_1 \("([^"]*)"\);',
                                 text)}


def read_constraint(text: str, cell: str, pin: str, related: str, timing_type: str,
                    table: str) -> list[float]:
    """The values of a constraint table (rise_constraint, fall_constraint) of a pin."""
    g = pin_group(text, cell, pin, "timing", f'related_pin : "{related}";',
                   f"timing_type : {timing_type};")
    v = re.search(table + r' \(\w+\) \{ values \("([^"]*)"\); \}', g)
    return [float(x) for x in v.group(1).split(",")]


def table_ranges(text: str, cell: str) -> dict[str, dict]:
    """Per pin of ``cell``: its stated max_transition and max_capacitance (None if absent)
    and the range of every table it indexes, read back from a library text: ``slews``, the
    largest index_1 (related-pin transition) of each timing group whose related_pin it is;
    ``loads``, the largest index_2 (load) of each table of its own timing groups;
    ``checked``, whether it has setup/hold groups (a constrained pin)."""
    tmpl = {}
    for m in re.finditer(r'lu_table_template \((\w+)\) \{(.*?)\n  \}', text, re.S):
        idx = [tuple(float(x) for x in g.split(","))
               for g in re.findall(r'index_\d \("([^"]*)"\);', m.group(2))]
        tmpl[m.group(1)] = idx
    group = cell_groups(text)[cell]
    pins: dict[str, dict] = {}
    for m in re.finditer(r"^    pin \((\w+)\) \{\n(.*?)^    \}\n", group, re.S | re.M):
        body = m.group(2)
        attr = {k: (float(v.group(1)) if (v := re.search(rf"^      {k} : ([-+0-9.eE]+);", body,
                                                         re.M)) else None)
                for k in ("max_transition", "max_capacitance")}
        checked = bool(re.search(r"timing_type : (setup|hold)_", body))
        pins[m.group(1)] = {**attr, "slews": [], "loads": [], "checked": checked, "body": body}
    for pin, d in pins.items():
        for g in re.finditer(r"^      timing \(\) \{\n(.*?)^      \}", d["body"], re.S | re.M):
            rel = re.search(r'related_pin : "(\w+)";', g.group(1)).group(1)
            for name in set(re.findall(r"^        \w+ \((\w+)\) \{", g.group(1), re.M)):
                idx = tmpl[name]
                pins[rel]["slews"].append(max(idx[0]))
                if len(idx) > 1:
                    d["loads"].append(max(idx[1]))
    for d in pins.values():
        del d["body"]
    return pins
