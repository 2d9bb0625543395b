# Udsel in the kit's own flows: ORFS and LibreLane

The library ships what a digital flow needs beside the kit's cells: `lef/udsel.lef` (SITE
UdselSite, 0.48 x 7.56 um, and every macro), `lib/udsel_{typ,slow,fast}.lib`, the GDS of every
cell (`udsel build --all`, into `build/gds/`) and, for OpenROAD-flow-scripts (ORFS) with the
kit's platform `ihp-sg13g2`, a platform-style fragment `flow/orfs/udsel.mk` with its hook
scripts in `flow/orfs/scripts/`. A design's config needs no hook beyond the fragment.

## ORFS

A design's `config.mk` (template: `flow/orfs/config.mk.template`):

```make
export DESIGN_NAME = my_block
export PLATFORM    = ihp-sg13g2
export UDSEL_HOME  = /path/to/udsel            # lef/, lib/, flow/orfs/, build/gds/
include $(UDSEL_HOME)/flow/orfs/udsel.mk
export VERILOG_FILES = my_block.v
export SDC_FILE      = my_block.sdc
export DIE_AREA      = 0 0 273.60 49.14
export CORE_AREA     = 4.80 7.56 268.80 41.58
# with kit cells on VDD beside the Udsel cells on VCC:
export PWR_NETS_VOLTAGES = VDD 1.2 VCC $(UDSEL_VCC)
```

```
make -C $FLOW_HOME DESIGN_CONFIG=$PWD/config.mk        # ORFS's own make, synth .. finish
```

The netlist instantiates one `udsel_tap` and one `udsel_guard` per Udsel row (the number of
Udsel rows is the number of taps). The Udsel rows fill the bottom of the core, then a gap
(`UDSEL_GAP`, default one CoreSite row, 3.78 um), then the kit's rows up to the top of the core.
The core must be wide enough for the widest Udsel row (`rows.tcl` names a cell that does not fit)
and tall enough for the Udsel rows (it says how tall).

What the fragment sets:

| setting | value | why |
|---|---|---|
| `ADDITIONAL_LEFS` | `lef/udsel.lef` | the abstract, as shipped |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS`, `ADDITIONAL_FAST_LIBS` | `lib/udsel_{typ,slow,fast}.lib` | the platform builds its corner lists from these; it ignores `ADDITIONAL_LIBS` |
| `ADDITIONAL_GDS` | `$(UDSEL_GDS_DIR)/<every macro of the LEF>.gds` | the final merge; a missing GDS stops make, naming it |
| `ADDITIONAL_SITES` | `UdselSite` | reaches `initialize_floorplan` |
| `FILL_CELLS` | the platform's four, then `udsel_fill8 udsel_fill4 udsel_fill2 udsel_fill1` | the platform sets its list with `?=`; without a one-site Udsel filler: DPL-0002 "Could not fill gap of 35 sites" (measured by an earlier session) |
| `PWR_NETS_VOLTAGES` | `VCC` at the Liberty's `voltage_map` (2.5) | the platform names only VDD: PSM-0028 "Cannot find net VDD" at the final report of a Udsel-only block (measured) |
| `UDSEL_GAP` | empty: one CoreSite row | space between Udsel and kit rows |

The hooks (each script says the same at its top). "Earlier session" marks what an earlier
session measured and recorded; the rest was measured for this document (2026-12-17):

| variable | script | stage | why (what happens without it) |
|---|---|---|---|
| `SYNTH_CANONICALIZE_TCL` | `scripts/synth_keep.tcl` | yosys | `keep` on every `udsel_*` instance: yosys's opt_clean drops the cells without outputs; `tests/test_orfs.py` synthesises udsel_mixed without it and finds its taps and guards gone |
| `PRE_FLOORPLAN_TCL` | `scripts/dont_touch.tcl` | floorplan, before `eliminate_dead_logic` | dont_touch on every instance on UdselSite and every signal net on its pins: without it eliminate_dead_logic removed 43 of udsel_demo's 44 instances (`tests/test_orfs.py`); the resizer put 1.2 V kit buffers on CML and power-down nets (earlier session) |
| `MAKE_TRACKS` | `scripts/make_tracks.tcl` | floorplan | the platform's tracks, but Metal3 and Metal5 on the cells' Metal3 grid (the offset read from the LEF's Metal3 pin centres: 0.21 um on the 0.42 um pitch): an off-track jog over udsel_replica made the kit's LVS fail in udsel_demo (earlier session); `tests/test_orfs.py` runs a floorplan without the hook and finds the platform's tracks (from 0, step 0.48 um) off the grid |
| `TAPCELL_TCL` | `scripts/rows.tcl` | floorplan | every row replaced: Udsel rows on UdselSite apart from the kit's CoreSite rows (with both sites over the whole core a 7.56 um cell landed on two 3.78 um rows, its VCC rail on a kit VSS followpin, unreported: earlier session); the Udsel cells placed there, FIRM (DEF FIXED): taps left, guards right, the others spread at least one site apart, so that two cells' full-width Metal3 VB trunks never meet (two bias nets would short); global and detailed placement, mirroring and the resizer leave them alone (with movable Udsel cells: GPL-0304, DPL-0400/0008/0036, and optimize_mirroring chose MY though the LEF says SYMMETRY X: earlier session) |
| `PDN_TCL` | `scripts/pdn.tcl` | floorplan, before `pdngen` | VCC on the Udsel rows (the platform's grid knows only VDD): Metal1 followpins twice as wide as the narrower cell rail at a row edge (read from the LEF: 0.78 um with the kit-edge template, VCC rail 2 x 0.39; was 0.80), VSS and VCC Metal2 straps in the guard column (the guard has no Metal2/Metal3; straps elsewhere gave M2.b/M3.b/M3.e beside the cells' Metal2/Metal3: earlier session); with kit rows, the kit's VDD domain (followpins as wide as the kit's rails, 0.44 um, Metal2 straps) and the Udsel rows a region of their own |
| `POST_PDN_TCL` | `scripts/vss_join.tcl` | floorplan, after `pdngen` | stops the flow if a VCC/VSS Metal2 strap over the Udsel rows left the guard column; a Metal1 VSS bar across the gap joins the Udsel rows' VSS with the kit rows' VSS; the VDD pin of every Udsel cell that has one (udsel_ls12, udsel_cml2cmos12: a Metal3 pin inside the cell, which neither grid reaches) gets a wire of net VDD: Via3 on the pin, Metal4 up to the nearest kit VDD followpin above, Via3/Via2/Via1 with Metal3/Metal2 pads of the layers' minimum area onto it (0.5 x 0.29 um; vias, widths and areas read from the tech LEF) (the Udsel cells draw nothing on Metal4); without it the converter's VDD is a net of its own and the kit's LVS fails (`tests/test_orfs.py` cuts the wire from the final GDS); the Udsel region is removed again (global placement with a region holding no movable cell diverged: GPL-0304) |

Six hooks and seven settings; `tests/test_orfs.py` checks that the fragment's hook set is this
table's.

### A structural netlist

A netlist of library cells only needs no synthesis: `SYNTH_NETLIST_FILES = $(VERILOG_FILES)`
takes it as yosys's result. udsel_demo needs it: its two line drivers (three-state) share
LINE_P/LINE_N, which yosys's `check -assert` refuses as conflicting drivers (measured).

### Checking the result

```
.venv/bin/python -m udsel.flow.orfs udsel_demo     # or udsel_mixed
```

runs ORFS's make into `build/orfs/<design>/`, then the kit's DRC (`--no_density`, one thread)
and the kit's LVS (deep) on `6_final.gds` (the flow's `make lvs` fails as installed; the kit's
run_lvs.py exits 0 on a mismatch, so the verdict is read from its log). The LVS reference:
the design's own Verilog when it is structural, else the flow's `6_final.v`, plus every DEF
component with devices the netlist lacks (the kit's decap fillers), the Udsel cells from
`netlists/` (udsel_tap and udsel_guard in their block view, without the tie to a local
substrate node), the kit's cells from the kit's `sg13g2_stdcell.cdl`, in one file. For LVS
only, the tap and guard instances are flattened into the top cell (geometry unchanged): in
udsel_mixed the extractor kept the tap's ptap1 tie inside the cell with the substrate as a
cell pin (joined to VSS only in the top cell), so the cell compared unequal to its block
view; in the top cell both terminals are VSS and no device is made, as in udsel_demo. The
driver also checks that every Udsel instance of the source is in the layout.

## The two blocks (flow/orfs/designs/)

| block | what | cells | core |
|---|---|---|---|
| udsel_demo | the demonstrator, `flow/block/udsel_demo.v` (every VCC-only cell of the library, two bias nets) | 46 Udsel instances (44 when the core size was measured; udsel_dff_x1 and udsel_div2_x1 joined since) | 326.40 x 75.60 um (measured with 44) |
| udsel_mixed | a 4-bit counter (`sg13g2_stdcell`, VDD 1.2 V) whose MSB goes through udsel_ls12 (1.2 V to 2.5 V CMOS) and udsel_cmos2cml to the select of udsel_mux2_x1, then udsel_drv_x2 onto LINE_P/LINE_N with udsel_term50; the mux's CML output back through udsel_cml2cmos12 (CML to 1.2 V CMOS) to a kit flop (output Q); udsel_bias for VB, the port PD for all | 13 Udsel instances in 3 rows; after synthesis, CTS and buffering 20 kit cells (5 flops) in 4 CoreSite rows | 264.00 x 41.58 um |

### Level converters in a block

A kit cell (0/VDD, 1.2 V) meets a Udsel cell only at a `cmos12` pin (`netlists/<cell>.toml`):
udsel_ls12's A (its Z is 0/VCC CMOS, for udsel_cmos2cml's A or any PD) and udsel_cml2cmos12's Z
(from a CML pair). Both converters have a VDD pin (Metal3, inside the cell) beside VCC and VSS.
The design's netlist leaves it unconnected, as it does VCC and VSS: `pdn.tcl`'s global connect
puts it on net VDD, and `vss_join.tcl` wires it to the nearest kit VDD followpin above it (the
hook table), so the user's config needs nothing more; the block must have kit rows (else
FLW-7632 names the converter). In udsel_mixed the two wires are 29.5 um (ls12) and 29.9 um
(cml2cmos12) of Metal4 from row 0 over rows 1 and 2 to the first kit row's VDD rail (37.8 um).

`tests/test_orfs.py` checks the routed block: the flow's netlist has no kit/Udsel net at any
other level (`udsel.flow.orfs.level_crossings`; the counter wired straight to udsel_cmos2cml
again, or the counter on ls12's PD, or the kit flop on the mux's CML output, is caught), and the
DEF has each converter's VDD wire from a Via3 on its pin to a Via1 on a VDD rail
(`vdd_pin_wires`; the DEF without u_ls's wire is caught), and the final GDS without that wire
fails the kit's LVS. The levels themselves are simulated on the extracted cells, with the kit's
own inverter on either side, in `tests/test_converters.py` (docs/supply.md).

Measured on the kit-edge layouts (development machine, 2026-12-17, `python -m udsel.flow.orfs
DESIGN` at 0a69cde, udsel_mixed again at 4626d5a after the Via1 fix below, each pinned to two
cores with `taskset`, make with NUM_CORES=2, then DRC and LVS side by side, one process each):

| block | ORFS make (synth .. finish, GDS merge) | route violations | kit DRC (`--no_density`) | kit LVS (deep) | total |
|---|---|---|---|---|---|
| udsel_demo | 51.0 s | 0 | 0 errors in 862 rule categories, 219.9 s | match, 33.0 s | 271.4 s |
| udsel_mixed (with the two converters) | 54.6 s | 0 | 0 errors in 862 rule categories, 125.6 s | match, 13.1 s | 180.8 s |

The first udsel_mixed run on these layouts had 2 DRC errors (V1.c, V1.c1): the detailed router
had put the hook's VDD-stack Via1 (`udsel_vdd_via1`, a block via) on a signal net, and its Metal1
was Via1_XX's Metal2 box, 0.005 um around the cut. vss_join.tcl now gives it the tech LEF's own
Metal1 box (0.01 um), and `tests/test_orfs.py` checks the via's Metal1 against V1.c and V1.c1.

DRC is most of the cost, as in the project's own block flow (docs/block.md). The damaged cases
of `tests/test_orfs.py` run synthesis or the floorplan only (4 to 16 s each).

Before make, the driver checks that `lef/udsel.lef` is the abstract of the GDS in `build/gds`
(udsel.flow.block.check_shipped_lef: a stale macro is refused, naming the cell), since the
flow merges those GDS under that LEF.

## Timing of the two blocks (specification §10)

ORFS times each block at one corner, the platform's `LIB_FILES` (its typ libraries, with
`lib/udsel_typ.lib` from `ADDITIONAL_TYP_LIBS`), with its own RC; its final report
(`reports/ihp-sg13g2/<design>/base/6_finish.rpt`). Run: `PDK=ihp-sg13g2 python -m
udsel.flow.orfs <design> --skip-drc --skip-lvs` at 1aa4396, 2026-12-18 (cores 2-5; DRC and LVS
left out of that run, and both switches removed since: a skipped check read as a pass there):

| design | SDC (compared with the specification by tests/test_orfs.py) | corner | setup worst slack | hold worst slack | what is timed |
|---|---|---|---|---|---|
| udsel_mixed | clk 10 ns, input delay 1 ns on rst_n, en | typ | 6.05 ns | 0.28 ns | the kit counter, and its worst setup path runs through the Udsel cells: count[3] -> u_ls (udsel_ls12, 1.20 ns) -> u_cs (udsel_cmos2cml, 0.74 ns) -> u_mux S_N -> Z_P (0.03 ns) -> u_cc (udsel_cml2cmos12, 1.49 ns) -> Q, arriving at 3.91 ns; the mux's CML data inputs have no clock of their own here (docs/shortfalls.md) |
| udsel_demo | virtual clock vclk 0.2 ns, no I/O constraints | typ | none (INF) | none | nothing: ORFS routes this block; its timing at typ, slow and fast with derates is the block flow's (docs/block.md: setup WNS 0.0000 / -0.0100 / 0.0000 ns, hold WNS 0.0040 / 0.0039 / 0.0044 ns) |

ORFS takes one corner; udsel_mixed's final netlist, SPEF and SDC are then timed at every
corner of the specification with the kit's and Udsel's Liberty of that corner and the derates
1.05 / 0.95 (`udsel.flow.orfs.corner_sta`, flow/orfs/sta/corners.tcl; judged by
tests/test_orfs.py::test_mixed_slack_at_every_corner, run 2026-12-18 on the ORFS run above):

| corner | kit Liberty | setup WNS | hold WNS |
|---|---|---|---|
| typ | sg13g2_stdcell_typ_1p20V_25C | 5.8476 ns | 0.2608 ns |
| slow | sg13g2_stdcell_slow_1p08V_125C | 3.4017 ns | 0.4162 ns |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 7.2835 ns | 0.1751 ns |

Every corner meets the 10 ns kit clock, the Udsel converters taking 3.4 ns of its worst path
at typ. udsel_demo's ORFS SDC constrains nothing (its timing is the block flow's).

## LibreLane

Not installed on the development machine: the lines below are what the library offers
LibreLane, not run here (docs/shortfalls.md). In a LibreLane config (`config.json`):

```json
{
  "EXTRA_LEFS": ["dir::udsel/lef/udsel.lef"],
  "EXTRA_LIBS": ["dir::udsel/lib/udsel_typ.lib"],
  "EXTRA_GDS_FILES": ["dir::udsel/build/gds/udsel_mux2_x1.gds", "..."]
}
```

or the same per cell under `MACROS` (its `gds`, `lef` and `lib` views). These lines give LibreLane
the views; the rows of the second site, the VCC domain and the fixed placement of the Udsel cells
are what the ORFS hooks above add, and whether LibreLane needs the same was not tried.
