# The udsel_demo block: Udsel cells through OpenROAD, checked with the kit's DRC and LVS

```
.venv/bin/python -m udsel.flow.block        # or: make block (include flow/block/block.mk)
.venv/bin/python -m pytest -q tests/test_block.py
```

Results land in `build/block/` (never committed): `udsel_demo.gds`, `or/` (DEF, ODB, SPEF,
router report), `drc/`, `lvs/`, `sta_*.rpt`, `openroad.log` and `summary.json` (every number
below comes from it).

## What is in it

`flow/block/udsel_demo.v` is the one place that says which cells the block uses; the driver
builds, abstracts, merges and includes in the LVS reference exactly the modules instantiated
there. `flow.tcl` takes the number of rows from the number of `udsel_tap` instances.

The block instantiates **every VCC-only cell of the library** (`udsel.cells.library.ALL` less the
two level converters, which need the kit's VDD: 21 cells, 46 instances with udsel_dff_x1 and
udsel_div2_x1, and the four fillers, which the flow places); `tests/test_block.py` asserts it.
The stage table below is from an earlier run (44 instances, before the flip-flop and the divider
joined); the run on the kit-edge layouts with 46 instances follows it.

| function | instances | bias net |
|---|---|---|
| tail bias, fixed ~2 mA reference | udsel_bias -> VB | (source of VB) |
| tail bias, swing-regulated (0.36 V on 180 ohm) | udsel_replica -> VBR | (source of VBR) |
| CMOS selects S0, S1, BY, RT to CML select level | 4 x udsel_cmos2cml | VB |
| clock CK_P/CK_N (data level) to select level, one follower per clocked cell | udsel_ef_x1 (latch clock CKL), udsel_ef_x2 (retiming-mux clock CKS) | VB |
| 4:1 mux tree D0..D3 -> M (retimed path) | 2 x udsel_mux2_x1 (S0), udsel_mux2_x2 (S1) | VBR |
| 4:1 in one cell D0..D3 -> N (direct path, same selection S0/S1) | udsel_mux4_x1 | VBR |
| the direct path retimed: N -> NQ on the retiming clock CKS | udsel_latch_x2 | VBR |
| retiming: half-cycle latch of M, retiming mux M/Q on BY | udsel_latch_x1 (CKL swapped), udsel_mux2l_x1 (CKS) | VBR |
| pre-driver: retimed R or retimed direct NQ on RT, drives both drivers | udsel_mux2_x4 | VBR |
| two line drivers on one differential line LINE_P/LINE_N | udsel_drv_x2, udsel_drv_x4 | VB |
| line terminations | udsel_term50 (2 x 50 ohm to VCC), udsel_term100 (100 ohm across) | - |
| per row: tap at the left end, guard at the right end; decaps placed | 10 x udsel_tap, 10 x udsel_guard, 4 x udsel_decap | - |

**Two bias nets.** udsel_bias and udsel_replica are both VB *sources* (bias: Q1 diode-connected
on VB; replica: Q1's collector/base driven by the follower Q4 of its regulation loop) and neither
has a reference input (netlists/udsel_bias.cdl, netlists/udsel_replica.cdl), so one cannot be
the other's reference, and on one node two diode-connected references would fight. VB is no
longer a block port: udsel_bias drives VB for the select converters, clock followers and line
drivers; udsel_replica drives its own net VBR for the data-path logic whose swing is its own
tail current on its own rppd load (mux2_x1, mux2_x2, mux4_x1, latch_x1, mux2l_x1, mux2_x4).
Both power down with PD, together with every cell they feed (docs/supply.md system rules).
Every VB-using cell has a full-width Metal3 VB trunk that joins an abutting neighbour's, so
`flow.tcl` groups the cells by the net on their VB pin, pads the cells of every bias net but
the largest (here VBR, 8 cells) by one site on each side (`set_placement_padding`, the row
length grows by the padding), and after placement **stops** if two abutting cells are on
different bias nets (`VB_ABUT` line in openroad.log; measured: 0 abutting VB pairs). LVS
confirms VB and VBR as two nets.

Ports: D0_P..D3_N, S0, S1, BY, RT, CK_P, CK_N, PD, LINE_P, LINE_N (Metal4 pins on the die
edge) and VCC, VSS (Metal2 strap pins).

## Floorplan (flow/block/flow.tcl)

| item | value |
|---|---|
| tech | the kit's `sg13g2_tech.lef` (ORFS platform copy) + the library's `lef/udsel.lef` as shipped (checked against the built GDS first) |
| rows | **UdselSite only** (0.48 x 7.56 um); the kit's CoreSite LEF is never read. 10 rows, alternating R0/MX so VSS and VCC rails are shared; the flow stops if any master is not 7.56 um on UdselSite |
| core / die | 505.92 x 75.60 um core at (4.80, 7.56); die 515.52 x 90.72 um; row utilisation 0.457 (UTIL 0.45 asked; 2234.40 um of cells in 10 rows plus the VBR padding) |
| fillers | the library's udsel_fill8/4/2/1 (CLASS CORE SPACER) in every gap after detailed placement (`filler_placement`, FILL_CELLS from block.py; measured: 756 placed, FILLERS line in openroad.log); the merged GDS with them: DRC 0, LVS match |
| end cells | udsel_tap at the left end, udsel_guard at the right end of each row, FIRM before placement |
| placement | global_placement -density 0.55, detailed_placement, optimize_mirroring, check_placement |
| power | global_connect VCC/VSS; Metal1 followpins 0.78 um on every row edge (twice the narrower rail, from the template: inside the cells' rails, VSS 2 x 0.86, VCC 2 x 0.39); two Metal2 straps (VSS, VCC, 0.80 um) in the guard column, which has no cell Metal2/Metal3, joined to every followpin by Via1; the straps are the VCC/VSS pins |
| tracks | Metal3/Metal5 at 0.21 + 0.42 k (the cells' trunk grid), Metal2/Metal4 at 0.24 + 0.48 k |
| routing | signals Metal2..Metal5 (`set_routing_layers`), TopMetal unused; global_route + detailed_route; 0 violations left by TritonRoute |
| VB, VBR | two bias nets, each with one source; cells of VBR padded one site each side, no abutment across nets (checked); the router joins each net (LVS confirms two nets) |
| parasitics | OpenRCX with the platform's `IHP_rcx_patterns.rules` -> SPEF for STA |

Cell LEF: `lef/udsel.lef`, read unchanged (`CELL_LEF` line in openroad.log, its SHA-256 in
summary.json). Before OpenROAD runs, `check_shipped_lef` rewrites each used macro from the GDS
the block merges and stops if the shipped one differs (a stale LEF is refused, naming the cell;
tests/test_block.py). The library LEF is a router's abstract (udsel.views.lef): a LEF listing
every Metal1/Metal2 piece kept TritonRoute's pin access over 15 minutes on the 18-cell library
(killed; for the 23 cells such a LEF held 3394 rectangles), so Metal1 between the rails and the bounding box of the Metal2 are one OBS
rectangle each (routing over the cells is Metal3..Metal5 anyway), Metal3 OBS is exact, and each
long Metal3 signal pin is offered as a 2.4 um window at its centre (the rest of the trunk is
Metal3 OBS: same metal, the router cannot cross it). 421 rectangles for 23 cells; every
Metal1..Metal3 shape of each GDS lies under one of them (tests/test_lef.py). Measured in the
block (2026-12-16, summary.json): pin access 1 s, detailed routing 2.7 s, 0 violations.

Merge (`merge_gds`, KLayout Python): DEF read with the ORFS platform's `sg13g2.map` (wires x/0,
block pins x/2 with x/25 labels), every macro cell emptied and filled with the cell's own GDS
(`copy_tree`, device sub-cells included), component-name texts dropped (the map puts them on
63/0, the deck's text layer). **Min-area patches**: TritonRoute left Metal4 under Mn.d
(0.144 um2) in two shapes: a Via3+Via4 stack (0.21 x 0.29 um) and a one-track jog between two
Via3 (0.20 x 0.71 um = 0.142 um2). The merge lengthens every merged routing polygon under Mn.d
along its preferred direction to the rule (2 in the measured run, both Metal4; 5 in the
earlier 14-cell block); DRC checks the
result. Without the patches the kit's DRC reported 5 x M4.d. **Jog necks**: after the cells'
matched loads were mirrored two by two, TritonRoute routed one Metal4 net with a jog whose
wire end met the jog's centre line, a 0.14 um diagonal neck; the kit's DRC reported 2 x M4.a.
The merge finds such necks with a width check at Mn.a and fills their two concave corners
with a square each on the 5 nm grid (`corner_notch_fill`, 2 squares in the measured run);
DRC 0 and LVS match after it (tests/test_block.py, and a unit test on the measured shapes).

## LVS reference

`write_reference_cdl`: the Verilog instances become X lines (pin order from each cell's
.SUBCKT, VCC/VSS joined to the block's), the cells' hand-written `netlists/*.cdl` are
.INCLUDEd; nothing comes from the layout. One block-level rule: udsel_tap and udsel_guard model
the substrate under their ptap1 tie as a local node (`R2 VSS sub ptap1`). In the block the
p-substrate is one node, tied to VSS by every cell's ptap ring, so both terminals of that tie
are VSS and the kit's extractor makes no device from it (measured: no ptap1 in the extracted
block; with the local node kept the comparison fails on VSS). The converter writes a derived
copy of those two netlists (`build/block/ref/`) with that one line commented out and says why;
a tie that is not on VSS in the layout still shows up as a device and fails. The cells' own
LVS keeps checking the tie against the unmodified netlist. LVS runs in **deep** mode: flat mode
merges the cells' pin labels into the block's nets (`D0_P,D2_P` vs `D2_P`) and fails the
strict port check.

## Measured

Development machine (8 cores), all 18 cells already built, 2026-12-16, after the router change
(fresh z3 context) and the Liberty regenerated from the re-routed cells; `python -m
udsel.flow.block` pinned to 6 cores (`taskset -c 2-7`), DRC and LVS side by side, one process
each, KLayout on one thread (`--density_thr=1`: the run before, on 6 threads, KLayout crashed with
SIGSEGV in a worker thread inside sg13g2_maximal and gave no verdict):

| stage | time |
|---|---|
| block LEF from 18 GDS (now: lef/udsel.lef checked against 23 GDS, 0.2 s) | 0.4 s |
| OpenROAD (floorplan, place, power, route, RCX, DEF) | 4.7 s |
| merge DEF + GDS | 0.2 s |
| kit DRC, `--no_density`, mp=1 | 200.9 s: **0 errors** in 862 rule categories |
| kit LVS, deep (parallel to DRC) | 29.9 s: **match** |
| STA typ + slow | 0.2 s |
| total | 206.5 s |

Before the re-routing, on two cores (`taskset -c 2,3`, as CI): total 270.2 s (DRC 253.3 s, LVS
48.2 s). DRC is the whole cost; `--mp=2` on two cores gave 239.2 s, so the flow keeps mp=1.

STA (`flow/block/sta.tcl`, OpenSTA, SPEF from OpenRCX) with the values of
docs/specification.md section 10.1, which the script takes from there and writes back into each
report's SETTINGS line (CK_P a 0.2 ns clock, 0.02 ns input transitions, 0 ns I/O delays, 0.1 pF
on the line, selects/BY/RT/PD/CK_N false paths, late derate 1.05, early 0.95), one run per
corner with `lib/udsel_typ.lib`, `udsel_slow.lib` and `udsel_fast.lib` and the one SPEF.
`PDK=ihp-sg13g2 pytest tests/test_block.py` on the library re-characterised on 2026-12-18
(build/block/sta_*.rpt):

| corner | setup WNS | setup TNS | hold WNS | constrained paths | D0_P -> LINE_P (unconstrained arrival) | max_transition / max_capacitance violations |
|---|---|---|---|---|---|---|
| typ | 0.0000 ns | 0.0000 ns | 0.0040 ns | 12 | 0.1213 ns | 28 / 0 |
| slow | -0.0100 ns | -0.0130 ns | 0.0039 ns | 12 | 0.1490 ns | 48 / 2 |
| fast | 0.0000 ns | 0.0000 ns | 0.0044 ns | 12 | 0.1047 ns | 27 / 0 |

A setup WNS of 0.0000 is the half-cycle latch path borrowing time. The slow corner misses the
0.2 ns clock by 10.0 ps with the late derate (4.8 ps without it, below). The max_transition
violations are udsel_cmos2cml's select edges (1.18 ns at slow against the CML pins' 0.16 ns)
and, because a timer carries the worst transition over every arc into a pin, the data nets
after the muxes; the two max_capacitance violations are u_pre/Z_N and u_latn/Q_N at slow.
tests/test_block.py judges each term per corner; the misses are rows of docs/shortfalls.md.

Measured on the kit-edge layouts, 2026-12-17 (`taskset -c 2,3 python -m udsel.flow.block` at
0a69cde, the 27 cells' Liberty from `udsel characterise` on those layouts, 46 instances,
build/block/summary.json): cells 0.0 s (built), LEF check 0.3 s, OpenROAD 3.5 s, merge 0.2 s,
kit DRC 225.2 s (**0 errors** in 862 rule categories), kit LVS 26.1 s beside it (**match**),
STA 0.2 s; total 229.5 s. STA: 12 constrained paths; typ WNS 0.0000 ns (D0_P -> LINE_P arrival
0.1155 ns); slow WNS -0.0048 ns, TNS -0.0048 ns (arrival 0.1419 ns): the slow corner still misses
the 0.2 ns bench clock by 4.8 ps, as on the earlier layouts (the half-cycle path u_lat on the
falling CK -> u_ml -> u_pre -> u_drv4 -> LINE_P).
That run had typ and slow only, without derates.
