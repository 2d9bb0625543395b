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

| function | instances |
|---|---|
| CMOS selects S0, S1, BY, RT to CML select level | 4 x udsel_cmos2cml |
| clock CK_P/CK_N (data level) to select level | udsel_ef_x1 |
| 4:1 mux tree D0..D3 -> M | 2 x udsel_mux2_x1 (S0), udsel_mux2_x2 (S1) |
| retiming: half-cycle latch of M, retiming mux M/Q on BY | udsel_latch_x1 (clock swapped), udsel_mux2l_x1 |
| pre-driver: retimed or direct, drives both drivers | udsel_mux2_x4 (RT) |
| two line drivers on one differential line LINE_P/LINE_N | udsel_drv_x2, udsel_drv_x4 |
| line terminations | udsel_term50 (2 x 50 ohm to VCC), udsel_term100 (100 ohm across) |
| per row: tap at the left end, guard at the right end; decaps placed | 8 x udsel_tap, 8 x udsel_guard, 4 x udsel_decap |

Every cell that builds today is used. Not used, because they do not build (measured
2026-12-16): **udsel_bias** and **udsel_replica** (placement infeasible: an rppd is 5.61 /
5.69 um tall, the template's interior band is 5.31 um), **udsel_mux4_x1** (routing timed out
after 300 s: 33 nets on 15 Metal3 tracks), **udsel_ef_x2** (no netlist). So **VB is a block
port** (tail bias from outside). When udsel_bias builds, instantiate it driving VB and drop the
port. udsel_bias and udsel_replica must not both drive the same VB: the Metal3 VB track runs
through every cell, so a second bias would need its own rows and a second VB net.

Ports: D0_P..D3_N, S0, S1, BY, RT, CK_P, CK_N, PD, VB, LINE_P, LINE_N (Metal4 pins on the die
edge) and VCC, VSS (Metal2 strap pins).

## Floorplan (flow/block/flow.tcl)

| item | value |
|---|---|
| tech | the kit's `sg13g2_tech.lef` (ORFS platform copy) + the block LEF written from `build/gds` |
| rows | **UdselSite only** (0.48 x 7.56 um); the kit's CoreSite LEF is never read. 8 rows, alternating R0/MX so VSS and VCC rails are shared; the flow stops if any master is not 7.56 um on UdselSite |
| core / die | 479.52 x 60.48 um core at (4.80, 7.56); die 489.12 x 75.60 um; row utilisation 0.46 (UTIL 0.45 asked) |
| end cells | udsel_tap at the left end, udsel_guard at the right end of each row, FIRM before placement |
| placement | global_placement -density 0.55, detailed_placement, optimize_mirroring, check_placement |
| power | global_connect VCC/VSS; Metal1 followpins 0.80 um on every row edge (inside the cells' rails: VSS 2 x 0.70, VCC 2 x 0.40); two Metal2 straps (VSS, VCC, 0.80 um) in the guard column, which has no cell Metal2/Metal3, joined to every followpin by Via1; the straps are the VCC/VSS pins |
| tracks | Metal3/Metal5 at 0.21 + 0.42 k (the cells' trunk grid), Metal2/Metal4 at 0.24 + 0.48 k |
| routing | signals Metal2..Metal5 (`set_routing_layers`), TopMetal unused; global_route + detailed_route; 0 violations left by TritonRoute |
| VB | one net; abutting cells join their VB trunks, the router joins the rest (LVS confirms one VB net) |
| parasitics | OpenRCX with the platform's `IHP_rcx_patterns.rules` -> SPEF for STA |

Block LEF (`build/block/udsel.lef`, written by `udsel.flow.block.write_block_lef` with the
library's LEF writer): the library LEF lists every Metal1/Metal2 piece of a cell (thousands of
trapezoids), and TritonRoute's pin-access search took over 15 minutes on it (killed). The block
LEF covers Metal1 between the rails and the Metal2 bounding box with one OBS rectangle each
(routing over the cells is Metal3..Metal5 anyway), keeps Metal3 OBS exact, and offers each
long Metal3 signal pin only as a 2.4 um window at its centre (the rest of the trunk becomes
Metal3 OBS: same metal, the router cannot cross it). Pin access then takes 1 s.

Merge (`merge_gds`, KLayout Python): DEF read with the ORFS platform's `sg13g2.map` (wires x/0,
block pins x/2 with x/25 labels), every macro cell emptied and filled with the cell's own GDS
(`copy_tree`, device sub-cells included), component-name texts dropped (the map puts them on
63/0, the deck's text layer). **Min-area patches**: TritonRoute left Metal4 under Mn.d
(0.144 um2) in two shapes: a Via3+Via4 stack (0.21 x 0.29 um) and a one-track jog between two
Via3 (0.20 x 0.71 um = 0.142 um2). The merge lengthens every merged routing polygon under Mn.d
along its preferred direction to the rule (5 in the measured run, all Metal4); DRC checks the
result. Without the patches the kit's DRC reported 5 x M4.d.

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

Development machine (8 cores), cells already built, 2026-12-16:

| stage | time |
|---|---|
| block LEF from 14 GDS | 0.3 s |
| OpenROAD (floorplan, place, power, route, RCX, DEF) | 3.2 s (route 2.8 s) |
| merge DEF + GDS | 0.1 s |
| kit DRC, `--no_density`, mp=1 | 139.7 s: **0 errors** in 862 rule categories |
| kit LVS, deep (parallel to DRC) | 19.6 s: **match** ("Congratulations! Netlists match.") |
| total | 143 s |

Clean clone, `tests/test_block.py` on two cores (`taskset -c 0,1`): 236 s in all: building
the 14 cells 73 s (cmos2cml 45 s, mux2l_x1 28 s, ef_x1 26 s, the rest < 12 s each),
OpenROAD 3.9 s, DRC 157 s, LVS 23 s; 0 DRC errors, LVS match. Well inside the CI budget
(~15 min on 2 cores).

STA (`flow/block/sta.tcl`, OpenSTA, SPEF from OpenRCX, CK_P a 0.2 ns clock, selects/PD false
paths, 0.1 pF on the line): runs when `lib/udsel_typ.lib` and `lib/udsel_slow.lib` exist. At
the time of writing they are being written by another helper and lack udsel_mux2_x1..x4,
udsel_mux2l_x1, udsel_latch_x1 and udsel_drv_x4 (some of these appeared while this was
measured), so OpenSTA makes black boxes of them and no block path can be timed; the driver
reports that per corner and `test_sta_when_liberty_exists` fails until the libraries cover the
block's cells (it skips only when the files do not exist at all). The script was exercised
with a throw-away Liberty (not committed): D0_P -> LINE_P is found through the tree, latch,
retiming mux, pre-driver and driver.
