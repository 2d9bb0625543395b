# Udsel specification

What the library promises, in its own numbers. Tests, reports and docs cite this file by
section (`specification §N`); a limit a test checks is the value stated here. What is stated
here and not met or not built yet is a row of docs/shortfalls.md, which names the section.
Measured values are not in this file: they are in the datasheets, the reports of docs/ and
the Liberty files, each naming its run.

## 1. Cells and functions

1.1 Families on npn13G2 (we 0.07 um, le 0.9 um, Nx 1, 2, 4) and rppd, with thick-oxide
sg13_hv_nmos / sg13_hv_pmos switches, on VCC 2.5 V: CML 2:1 multiplexers in three drives
(udsel_mux2_x1, _x2, _x4), a 4:1 multiplexer (udsel_mux4_x1), a 2:1 multiplexer with a
retiming latch (udsel_mux2l_x1), D latches (udsel_latch_x1, _x2), a master-slave D
flip-flop (udsel_dff_x1), a divide-by-2 (udsel_div2_x1), emitter followers (udsel_ef_x1,
_x2), switchable line drivers with three-state outputs (udsel_drv_x2, _x4), tail bias
(udsel_bias, udsel_replica), line terminations (udsel_term50, udsel_term100), converters
between CMOS and CML (udsel_cmos2cml; udsel_ls12 from the kit's 1.2 V logic to 2.5 V CMOS;
udsel_cml2cmos12 from CML to the kit's 1.2 V logic), and physical cells (udsel_tap,
udsel_guard, udsel_decap, udsel_fill1/2/4/8). docs/cells.md lists every pin.

1.2 Each cell is a hand-written netlist (netlists/CELL.cdl) and a record (netlists/CELL.toml);
its function is the record's. Every cell that draws current has a PD pin (active high)
whose power-down removes every static path from VCC (and VDD) to VSS (§5); udsel_decap
(thick-oxide MOS capacitors) has none.

1.3 Views of every cell: GDS (generated, never a kit cell), LEF, Liberty at every corner of
§3, Verilog (outputs Z in power-down for the drivers, the stated level for the converters),
SPICE subcircuit, xschem symbol, datasheet from ngspice on the extracted layout.

1.4 Not built yet (docs/shortfalls.md): the 8:1 serialiser block udsel_ser8 (§8.4); the
MOS-only CML family at 1.2 V (§8.5).

## 2. Supply and temperature

2.1 VCC 2.5 V nominal; supply range 2.25 .. 2.75 V (nominal +- 10 %). VSS 0 V; every
substrate terminal is VSS.

2.2 VDD: the kit's 1.2 V core supply, on the level converters only, at the voltage of the
kit's standard-cell library of each corner (typ 1.20 V, slow 1.08 V, fast 1.32 V).

2.3 Junction temperature -40 .. 125 C.

## 3. Corners

3.1 Every Liberty file and datasheet column is one of these conditions (the datasheets add
the standby at 125 C at typ and fast, §5.1):

| name | npn13G2 | MOS (hv) | rppd | temperature | VCC | VDD |
|---|---|---|---|---|---|---|
| typ | hbt_typ | mos_tt | res_typ | 27 C | 2.5 V | 1.20 V |
| slow | hbt_wcs | mos_ss | res_wcs | 125 C | 2.5 V | 1.08 V |
| fast | hbt_bcs | mos_ff | res_bcs | -40 C | 2.5 V | 1.32 V |

3.2 Parasitics: klayout-pex 2.5D, coupling capacitances (CC), one typical extraction for
every corner (no RC corners). The wire resistance is extracted (RC) and reported beside it
(docs/wires.md); views from RC extraction are not built yet (docs/shortfalls.md).

3.3 npn13G2 self-heating off in every characterisation bench (the SPICE view defaults to the
kit's value, on).

3.4 Over the supply range of §2 the cells are checked pre-layout at 2.25, 2.50 and 2.75 V
and -40, 27 and 125 C (docs/supply.md); corner libraries at 2.25 and 2.75 V are not built
(docs/shortfalls.md).

## 4. Levels and swing

4.1 CML data levels: high VCC, low VCC - 0.36 V. Select and clock levels: one Vbe of an
npn13G2 at 2 mA below the data levels. The swing each cell states is in its record
(`swing`): 0.36 V differential for the logic cells, 0.2 V on the terminated line for the
drivers.

4.2 Active swing 80 .. 130 % of the stated swing at every corner of §3 and over the supply
range of §2.1 at -40 .. 125 C.

4.3 CMOS inputs PD and A (udsel_cmos2cml): VIL <= 0.8 V, VIH >= 1.9 V. A of udsel_ls12:
VIL <= 0.3 VDD, VIH >= 0.7 VDD. CMOS outputs (udsel_ls12 Z, udsel_cml2cmos12 Z) within
10 % of a rail.

4.4 The divide-by-2 reaches 70 % of its stated swing between output crossings over its
input range (§8.3).

4.5 Bias: VB 0.9 .. 1.3 V from udsel_bias at every corner. Terminations: each udsel_term50
leg 45 .. 55 ohm, udsel_term100 90 .. 112 ohm across the line.

## 5. Power-down and standby

5.1 With PD = 1 a cell draws at most its record's `standby` current (100 nA for every cell)
from VCC (and VDD) at 125 C, at every corner.

5.2 In the functional check (extracted cell, §3 corners) every supply current in the
power-down vectors is below 1 % of the same current in the active vectors.

5.3 Liberty `leakage_power` is the static power by PD state. The standby bench beside the
kit's cells (docs/leakage.md) reproduces the kit's own Liberty leakage of sg13g2_ebufn_2
within a factor 1.25. The Liberty's operating points are
taken at gmin 1e-16 S and abstol 1e-15 A (stated in the Liberty header), where the value
no longer moves with either (ngspice's default gmin adds its own current across the
junctions: 2 pA of udsel_cml2cmos12's 3.8 pA at fast -40 C).

5.4 Wake-up (PD falls to the output within 10 % of its final value) is stated per cell in
its datasheet; the functional check applies the first vector 4 ns after PD falls.

## 6. Breakdown margin

6.1 Every npn13G2 has Vce <= 1.6 V (the model's vce_max, BVceo) at every node, in every state
(active, power-down, neighbours powered down), at every corner at 27 and 125 C, at nominal
VCC; the design aims at 1.5 V.

## 7. Current density

7.1 DC current density in every wire and cut of a cell at most the limits of the SG13G2
Process Specification, section 2.15 (Maximum Current Densities, 11 years at 105 C): Metal1
0.36 mA up to 0.36 um width, then 1 mA per um; Metal2 to Metal5 0.6 mA up to 0.3 um, then
2 mA per um; Contact 0.3 mA per cut; Via1 to Via4 0.4 mA per cut. The current is the
cell's largest DC current over §2 and §3 and every data state (a termination's: the bench's
line current, 4 mA into one side of udsel_term50, 2 mA through udsel_term100). A contact or
via drawn longer than the rule square counts as the squares that fit in it at the rule pitch.
The current a rail carries along a row is the block power grid's, not the cell's:
the cell's pins are where the block connects. `udsel em CELL` checks a cell; docs/em.md
holds every cell's result.

7.2 On RC extraction (wire resistance, §3.2) each tail-biased cell keeps its tail current and
swing within 5 % of the CC values, and each termination's wire from line pin to resistor
is at most 2 % of the resistor's value.

## 8. Timing and power

8.1 udsel_mux2_x1 with a fan-out-of-one load (D0 of a second udsel_mux2_x1) plus 5 fF per
output, VB from udsel_bias, PRBS7 NRZ, vertical eye >= 70 % of the DC swing, on the
extracted layout: >= 120 Gb/s at typ and >= 100 Gb/s at slow; the layout costs at most 15 %
of the pre-layout rate at each.

8.2 Differential wiring: in every P/N pair of nets, the coupling to any other net differs by
at most 0.5 fF between the two sides, the total capacitance by at most 5 % of the larger,
and the wire resistances by at most 5 %.

8.3 udsel_div2_x1 divides a CK sine of 180 mV per wire up to at least 32 GHz at typ and
25 GHz at slow (the first divider of a half-rate 8:1 serialiser at 64 and 50 Gb/s); its
datasheet states the whole input range.

8.4 8:1 serialiser (udsel_ser8, not built): PRBS7 at 64 Gb/s at typ and 50 Gb/s at slow.

8.5 MOS-only CML family at 1.2 V (not built): mux, latch, divider, driver, bias and
converters on CoreSite rows, VDD 1.2 V, corners of the kit's library (1.20 V 25 C, 1.08 V
125 C, 1.32 V -40 C).

## 9. Liberty conventions

9.1 Units: time ns, capacitance pF, energy pJ (internal power), leakage nW, voltage V.

9.2 Delay from the differential input zero crossing (a CMOS input at half its supply) to the
differential output zero crossing (a CMOS output at half its supply). Transition 20-80 % of
the differential step (CMOS: of the rail-to-rail step). Tables over input transition x
load per output pin.

9.3 Input transitions: CML inputs 0.01, 0.04, 0.16 ns (udsel_div2_x1's CK 0.01, 0.04, 0.08
ns); CMOS inputs 0.05, 0.2, 0.8 ns. Loads: logic cells 0.005, 0.02, 0.08 pF, drivers 0.05,
0.2, 0.8 pF (beside the udsel_term50 termination).

9.4 max_transition of an input pin is the largest transition every table it indexes covers.
A constrained pin that indexes no table (a flip-flop's D) takes the CML range its checks'
CK index spans (0.16 ns): its checks are measured at one transition of it (§9.5). A pin that
indexes no table and is not checked (VB, and PD of a cell without three-state outputs, a
static control) takes the library default. max_capacitance of an output pin is the largest
load every table of it covers. A net's transition must stay within the max_transition of
every pin on it.

9.5 Checks of latches (against the closing, falling CK edge) and flip-flops (against the
rising CK edge): 1-D tables over the CK transition 0.01, 0.04, 0.16 ns, the constrained pin
ramping at 0.04 ns (taken to hold at any transition of it within its max_transition; tables
over both transitions are not built: docs/shortfalls.md). rise_constraint and fall_constraint name the constrained pin's own
transition: setup rise is the pin rising to its new value before the edge; hold rise is the
pin rising after the edge (the value kept is low).
- setup: the smallest lead for which the new value is held (>= 90 % of the swing) from
  0.1 ns after the edge and the delay to the output is at most 1.1 x that of the earliest
  arrival tried;
- hold: the smallest lag for which the output stays within 10 % of the swing of the run in
  which the input never moves;
- minimum pulse width (CK high; a flip-flop also CK low): the smallest pulse that passes a
  new value held as above with a CK-to-output delay at most 1.1 x that of the widest pulse.
- delay origins of the 1.1 x criterion: a latch's setup from the input crossing, its pulse
  width from the opening CK crossing; every flip-flop check from the start of the ramp of
  the rising CK edge that moves the output (from its crossing, a slow CK edge gives a
  delay near zero or below it).
Bisection to 0.5 ps, the passing end.

9.6 CK -> output delays of latch and flip-flop cells may be negative at the largest CK
transition: the opening latch flips before the differential CK crosses zero. They are the
measured crossing-to-crossing times.

9.7 Three-state arcs of the drivers: delay from PD at VCC/2 to the differential line voltage
at 50 % of its driven value, transition 20-80 % of that step. The enable follows 10 ns in
power-down; the data input stays static from the disable until 1 ns before the enable, and
the line must have decayed below 2 % of its driven value by then (the bench stops
otherwise).

9.8 Every table entry is reproduced by an ngspice re-simulation of the extracted cell within
10 % (tests/test_liberty.py, one entry per cell and condition), and the committed Liberty
equals a regeneration: whole groups of a fixed list of cells covering every kind of table
in `make test` (tests/test_regeneration.py), the whole library by `make regenerate`.

9.9 Every kind of figure the library ships (delay, transition, energy, capacitance, leakage,
setup, hold, pulse width, timing sense, three-state, wake-up, swing, standby, divider range)
is also measured by a bench written apart from the characterisation code (its own deck and
waveform reading, the project's extraction) and agrees with it.

## 10. Block constraints

10.1 Block timing. udsel_demo (CML only, docs/block.md) is timed by OpenSTA with the block's
one CC extraction (SPEF) at each corner of §3, each with its own Liberty file
(lib/udsel_<corner>.lib); the ORFS designs carry the SDC below. flow/block/sta.tcl takes
these values from this table (udsel.specification) and writes them back into its report;
tests compare the report and the SDC files with the table.

| key | value | what |
|---|---|---|
| demo.period | 0.2 | ns: clock CK on CK_P (5 GHz; 10 Gb/s through the 2:1 retimer) |
| demo.input_transition | 0.02 | ns on CK_P, CK_N and the data inputs D0 .. D3 |
| demo.input_delay | 0 | ns on the data inputs, from CK |
| demo.output_delay | 0 | ns on LINE_P, LINE_N, to CK |
| demo.line_load | 0.1 | pF on LINE_P and LINE_N beside the routed line |
| block.derate_late | 1.05 | cell and net delays of the late (setup) paths, both blocks |
| block.derate_early | 0.95 | cell and net delays of the early (hold) paths, both blocks |
| block.corners | typ slow fast | each with its Liberty (the kit's and Udsel's of that corner) and the block's one SPEF |
| orfs_demo.period | 0.2 | ns: virtual clock vclk of the ORFS udsel_demo |
| mixed.period | 10 | ns: clk of the kit counter in the ORFS udsel_mixed |
| mixed.input_delay | 1 | ns on rst_n and en |

Selects, BY, RT, PD and CK_N are false paths (static controls; CK_N is CK's complement).
Verdict for udsel_demo: setup slack >= 0 at typ and slow, hold slack >= 0 at every corner,
and no max_transition or max_capacitance violation (§9.4) at any corner. For udsel_mixed,
its final netlist and parasitics from ORFS with its SDC, at every corner with the derates
above (flow/orfs/sta/corners.tcl): setup and hold slack >= 0 at every corner.

10.2 udsel_mixed (kit counter beside Udsel cells, docs/integration.md): the kit logic is
timed at its clock above; its CML path is not timed yet (docs/shortfalls.md).

10.3 Both blocks: kit DRC clean, kit LVS match, with lef/udsel.lef as shipped; the
demonstrator uses every logic, bias and termination cell of the library.

10.4 The blocks also run through LibreLane to a clean Magic and KLayout sign-off with the
library's files only.

## 11. Physical

11.1 Cell height 7.56 um (two kit rows), site 0.48 um; VCC on top, VSS at the bottom; the VSS
edge is shared with sg13g2_stdcell rows (a Udsel row may sit on a kit row).

11.2 Metal1 and Metal2 inside a cell; Metal3 only on the VB track (one fixed y, full width).

11.3 Every cell is kit-DRC clean (no density) alone, between tap cells, in flipped rows and
between rows of the kit's cells, and kit-LVS clean against its netlist; declared pairs are
mirror images and matched groups equal.

## 12. Build and CI

12.1 `make test` (the CI gate, .ci/run) on a clean clone within 50 minutes on 2 cores.

12.2 `make library` from a clean clone within 25 minutes on 2 cores.

12.3 Solver limits are counts (z3 rlimit, CP-SAT deterministic time), seeds fixed.
