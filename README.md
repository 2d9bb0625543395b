# Udsel

High-speed selection and line-driving cells for IHP SG13G2: CML multiplexers, switchable line
drivers, bias and termination cells on npn13G2 and rppd, each with a power-down pin that removes
every static path. Open source, built with open tools only.

What the library promises (cells, supply, corners, levels, standby, limits, Liberty
conventions, block constraints, CI limits) is docs/specification.md; what it states and has
not met or built yet is docs/shortfalls.md, which `.ci/run` prints.

## Two commands

```
make library   # creates .venv if missing, builds every cell (build/gds/) and every view
make test      # the test suite (the CI gate, .ci/run, calls this)
```

`make library` builds the 27 cells on two processes (`JOBS=2`), writes `lef/udsel.lef`,
`docs/cells.md`, `spice/` and `xschem/` (below), then (`udsel characterise`) extracts every
cell with klayout-pex and writes `lib/udsel_{typ,slow,fast}.lib` (typ 27 C, slow 125 C, fast
-40 C; VCC 2.5 V) and `datasheets/` from ngspice on the extracted netlists, then the reports
docs/rppd.md, docs/balance.md, docs/eye.md, docs/wires.md, docs/leakage.md and docs/supply.md
(the supply range 2.25 .. 2.75 V, -40 .. 125 C, pre-layout), then `lib/currents/` (every
device terminal's DC current at the worst active condition, every data state) and docs/em.md
(`udsel em` of every cell: the current in every wire and cut against the SG13G2 Process
Specification, section 2.15). Results are cached in
`build/char/` and `build/spice_cache/`, so a second run only rewrites the files. Where the
characterisation time goes and what was done about it: docs/char_time.md
(`UDSEL_SPICE_LOG=FILE` logs every ngspice run); the checks' bisections, toggle-rate and eye
sweeps start from the committed value and end on the plain search's float, so a wrong
committed value costs runs, never a value.

Measured on the kit-edge layouts, 2026-12-17, on this 8-core machine: `udsel build --all
--views -j 8` 85 s; `udsel characterise --jobs 8` from an empty cache 1954 s (all 27 cells at
typ, slow and fast with their datasheets; at eb33ec7); the report steps on 6 jobs: rppd 1 s,
balance 0.4 s, eye 71 s, wires 871 s, leakage 222 s, SOA 8 s, supply range 301 s. `make
library` on 2 cores from a clean clone was not measured on this tree (docs/shortfalls.md).

The committed lib/ and datasheets/ come from `udsel characterise --jobs 6` (cores 0-5) from
an empty results cache on 2026-12-18, 1911 s, after the hold tables were named by the input's
own transition, the flip-flop's pulse widths timed from the CK ramp's start, max_transition
and max_capacitance stated per pin, the leakage operating points taken at a stated gmin and
the three-state disable measured before the input toggles (docs/specification.md §5.3, §9.4,
§9.5, §9.7); the drivers' three-state tables then again with the corrected bench
(`udsel characterise udsel_drv_x2 udsel_drv_x4`, 431 s). docs/regeneration.md holds the last
`make regenerate`, at a2c94e7, before these changes; it was not run again on this tree.

`make regenerate` characterises the whole library afresh (empty cache, into
`build/regenerate/`) and compares every Liberty file and datasheet with the committed one byte
for byte; docs/regeneration.md holds its last result and run. `make test` regenerates whole
Liberty groups of a fixed list of cells instead (tests/test_regeneration.py: a combinational
mux and a three-state driver at typ, a latch and a converter at slow, the flip-flop and the
divider at fast; together every kind of table the library has), and re-simulates one arc of
every cell at every condition (tests/test_liberty.py). `make test` builds the library once
from source (both pytest workers share that build), runs every check and prints the slowest
stages.

CI time, measured: `.ci/run` on a clean clone of 9ba29d0 (`git clone`, then `HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`: two cores of this 8-core machine, the other six busy with
ngspice runs), 2026-12-17 23:43 to 2026-12-18 00:27: 2643 s (44.0 min, the venv install
included), 672 passed, nothing skipped; 5056 s of CPU. The slowest stages: the one kit DRC
run over every cell's context 934 s, the regeneration of the fixed Liberty groups 387 s
(typ), 217 s (fast) and 179 s (slow), tests/test_new_cell.py's new cell 382 s, the ORFS
blocks 244 s and 176 s.

The same on bd79297 (the specification, the re-characterised Liberty and their tests), a clean
clone on cores 4,5, 2026-12-18 02:49 to 03:48: 3492 s (58.2 min), 691 passed, green; 6708 s of
CPU. Over the 50 min the specification sets (docs/shortfalls.md). Tests that did not change ran
25-35 % longer than in the 9ba29d0 run (tests/test_functional.py's setup 549 -> 714 s,
tests/test_block.py's 181 -> 304 s), so this machine's speed moved between the two runs; the
tests added account for about 6 min of CPU (hold and three-state re-simulations, LVS damage).

This session's runs (electromigration check, R-mode DC points, step policies), same command, 2026-12-18: dcd9715 green, 742 passed, 6549 s with the other six cores busy with characterisation measurements the whole run (unchanged stages about twice as long as above); at 4e92585 (the other cores idle) 6757 s, 4 of tests/test_leakage.py failing (the kit Liberty reader moved to udsel.technology.kit_models raised KitError where the leakage reader tests for a missing attribute; fixed in the next commit, those 4 tests passed after it; the full run was not repeated), the rest passed; its unchanged stages also ran about twice as long as at bd79297 (batch kit DRC setup 2041 s, functional setup 1288 s), so this machine ran at about half its earlier speed that day. The landing CI of 1a36eb4 passed in 2509 s. docs/shortfalls.md holds the row.

A fresh machine needs only Python 3.12 (found under pyenv or on PATH), the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2` and the tools KLayout, ngspice, Icarus Verilog, Verilator, OpenROAD on PATH.
The Makefile installs uv into `.venv/.uv` and with it 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0'
pdk-schema scikit-rf, then ihp-gdsfactory==2.0.1 with --no-deps, ortools, z3-solver, klayout,
klayout-pex, pytest and pytest-xdist (the suite runs on two workers). Every package the project imports is served by the registry; none was replaced.
The Makefile sets `PDK=ihp-sg13g2`. The `udsel` CLI and the flow entry points take PDK from the environment (ihp-sg13g2 when unset) and stop at once, naming the kit and the folder looked in, when it names any other kit (a machine whose default PDK is another kit needs `PDK=ihp-sg13g2` before `udsel`).

## The `udsel` command (`.venv/bin/udsel`)

```
udsel build [CELL ...] [--all] [--views] [--rules FILE] [-j N]
udsel characterise [CELL ...] [--jobs N]   # Liberty + datasheets; named cells only: the
                    # others' Liberty groups are kept as committed
udsel drc CELL      # kit DRC, --no_density, between tap cells, flipped rows and kit rows
udsel lvs CELL      # kit LVS against netlists/<cell>.cdl (verdict read from the log);
                    # a cell without devices (a filler) abutted to the tap cell
udsel em CELL       # electromigration: DC current of every wire cross-section and cut of
                    # the built cell against the process specification's limits, from
                    # lib/currents/CELL.csv; report in build/em/CELL.txt, exit 1 over a limit
udsel rules         # the rule table in use, name -> um, as JSON (from the kit's DRC deck)
udsel list
```

## SPICE and xschem views

`spice/udsel_CELL.spice` is an ngspice subcircuit per cell in the kit's model names, pin order
as the CDL; include the kit's `cornerHBT`/`cornerMOShv`/`cornerRES` libraries once in your deck.
Its `selft` parameter defaults to 1 (the kit's npn13G2 self-heating); the project's benches use 0.
`xschem/udsel_CELL.sym` is a symbol per cell that includes its spice file: put `xschem/` on
`XSCHEM_USER_LIBRARY_PATH` and use the kit's xschemrc. Example: `xschem/tb_udsel_mux2_x1.sch`.
Both are written by `python -m udsel.flow.views` (`--check` compares them with a regeneration).

## Adding a cell

A cell is two files in `netlists/`: its hand-written netlist `CELL.cdl` (devices, with
`*.pair`, `*.match`, `*.tail` beside the devices they name) and its record `CELL.toml` (kind,
ports with direction, role and input level, function, latch, stated swing and standby limit,
bench patterns and timing sequence; `edge` for a flip-flop or divider, whose function is the
next state; the keys are in `udsel/cells/record.py`). Then
`udsel build CELL --views` and `udsel characterise CELL` add it to the LEF, docs/cells.md, the
Liberty files and `datasheets/`; tests/test_new_cell.py does exactly that with a new drive.
The Verilog model (`verilog/udsel.v`) is written by hand and checked against the record.

## Where things are (spec to silicon)

| folder | concern |
|---|---|
| `udsel/technology` | the kit's files, rule table, layers, model corners and Liberty supplies, electromigration limits, the 7.56 um template |
| `udsel/devices` | npn13G2, rppd, HV MOS, taps, corrected |
| `udsel/placement` | CP-SAT device placement |
| `udsel/routing` | z3 Metal2/Metal3 routing |
| `udsel/cells` | the cell record and netlist reader (from `netlists/`), assembly, physical-only cells |
| `udsel/views` | writers: LEF, Liberty, datasheets, docs/cells.md, SPICE, xschem symbols (data in, text out) |
| `udsel/extraction` | klayout-pex runs (CC, RC), the extracted netlist, the wire resistance per net |
| `udsel/characterisation` | ngspice benches, corners, SOA, post-layout timing, functional match |
| `udsel/verification` | kit DRC/LVS harness, contexts, measured symmetry, electromigration (current-flow solve on the GDS) |
| `udsel/flow` | build, characterise (cache, process pool), checks, block, ORFS runs (orfs.py) |
| `flow/orfs` | the ORFS fragment (udsel.mk), its hooks, a config.mk template, two designs |
| `netlists/` | per cell: hand-written netlist `CELL.cdl` (never extracted) and record `CELL.toml` |
| `verilog/` | behavioural models (Z in power-down) |
| `docs/` | template, supply, cells |

## State (measured, see the tests)

All 23 logic, bias, termination, tie and decap cells of docs/cells.md are generated from their
hand-written netlists by the CP-SAT placer and the z3 router (tap and guard drawn on the template),
and, with the four fillers (udsel_fill1/2/4/8: 1, 2, 4, 8 sites, rails and pSD only, LEF CLASS
CORE SPACER), are kit-DRC clean (`--no_density`; one run over every cell's context, each result item given
to its context) in a context of flipped rows and tap cells between two rows of the kit's own sg13g2_stdcell cells sharing VSS (both orientations; the VSS
edge is derived from the kit cells' edge measured on the kit's GDS, docs/template.md) and
kit-LVS clean against `netlists/` (a filler, which has no device, abutted to the tap cell);
declared pairs and matched groups (two by two: R1/R2, R3/R4) are mirror images in the GDS. The
demonstrator's flow places the fillers in the rows' gaps (tests/test_block.py).
A cell's layout does not depend on what else was built in the same process (fresh z3 context per
route; a test builds one cell twice around another), and GDS carry no timestamps, so
`lef/udsel.lef` regenerates to the same bytes; it is a router's abstract (pins, one Metal1 and
one Metal2 OBS rectangle per cell, Metal3 exact; every shape of the GDS covered) that the
demonstrator's OpenROAD run reads as shipped (docs/block.md). Solver times: docs/solver_cost.md.

What `make test` proves, beyond DRC/LVS per cell: extraction (klayout-pex 2.5D CC) keeps the
devices and adds parasitics, and every difference kpex's own LVS step reports comes from the MOS
fingers it keeps apart (tests/test_extraction.py); the RC extraction (wire resistance, below)
of an npn13G2 cell (udsel_mux2_x1) and a resistor cell (udsel_term50) keeps their devices, has
resistors on each differential net with the P and N sides within 5 %, simulates in ngspice as
docs/wires.md states, and a narrowed wire or a removed Via1 in a damaged copy is caught
(tests/test_rc.py); the DC point of every tail-biased cell on kpex's resistor network (mode R,
equal to the RC netlist's at DC) is compared with CC, and each termination's wire from line
pin to resistor with the resistor (specification §7.2: listed misses, tests/test_rc.py);
`udsel em` runs on every cell after its LVS (tests/test_cells.py; 19 cells over their limits,
listed in docs/shortfalls.md), and catches a wire one grid step too narrow and a removed cut
on geometry drawn in tests/test_em.py; ngspice on every extracted logic cell
agrees bit for bit with `verilog/udsel.v` at typ, slow and fast, Z in power-down included
(tests/test_functional.py); one arc of each cell re-simulates within 10 % of each library in
`lib/`, which OpenSTA reads without a warning, and so does its internal power (the energy of
an output edge beyond the static current, rise_power/fall_power on every arc; a doubled entry
is caught) (tests/test_liberty.py); the latch cells' setup, hold and minimum CK pulse width, the
flip-flop's (udsel_dff_x1) against the rising CK edge with CK high and low pulse widths, and the
drivers' PD enable/disable (three-state) arcs are in `lib/`, one point of each measured again
and timed by OpenSTA (tests/test_constraints.py, tests/test_tristate.py); the divide-by-2
udsel_div2_x1 divides just inside and not just outside the input frequency range its datasheet
states at typ and slow, and a copy with its feedback not inverted divides nowhere
(tests/test_divider.py); the demonstrator block `udsel_demo` (every VCC-only cell) goes through OpenROAD
and its merged GDS is DRC clean and LVS matches (tests/test_block.py, docs/block.md); the same
demonstrator and a block mixing the kit's digital cells (a counter on VDD) with Udsel cells (VCC),
the two level converters between them with their VDD pins on the block's VDD, go through the kit's own flow, ORFS's make with the shipped fragment `flow/orfs/udsel.mk`, to
DRC-clean, LVS-matched GDS (tests/test_orfs.py, docs/integration.md); no cell
equals a kit cell in Activ/GatPoly/Metal1 (tests/test_xor.py); and each damaged copy or planted
fault (spacing cut, only contact removed, inputs swapped, LEF pin moved, Liberty delay halved,
Liberty energy doubled,
floating PD gate, tail cut, select/data swapped, termination contact removed; in the layout:
select/data labels swapped, a PD gate's via removed, a Metal2 spacing cut, a pair half moved by
5 nm) is caught (tests/test_faults.py and the tests named in its docstring). Also measured in
`make test`: a new cell added from a netlist and a record alone goes through build, LEF, Liberty
and datasheet (tests/test_new_cell.py); the P/N balance of every differential net on the
extracted layout (docs/balance.md); the PRBS7 eye of udsel_mux2_x1 before and after layout
(docs/eye.md); standby beside the kit's sg13g2_mux2_1 and sg13g2_ebufn_2 (docs/leakage.md);
every rppd against the kit's model (docs/rppd.md); the SPICE and xschem views simulated; the
supply range (docs/supply.md: VCC 2.25 .. 2.75 V, -40 .. 125 C, every corner, pre-layout): no
npn13G2 above BVceo and every standby within its limit, the worst points measured again
(tests/test_supply_range.py; udsel_ef_x2's power-down devices were doubled for it).
The level converters udsel_ls12 (the kit's 1.2 V logic to 2.5 V CMOS, for PD and
udsel_cmos2cml's A) and udsel_cml2cmos12 (CML to the kit's 1.2 V logic) have a VDD pin, the
kit's core supply at the voltage of its Liberty of each corner; the kit's sg13g2_inv_1
(transistor netlist) drives udsel_cmos2cml and its PD through ls12, and cml2cmos12 drives a
kit inverter, on the extracted layouts at typ, slow and fast (tests/test_converters.py;
docs/supply.md).
No test skips: a missing tool fails. What is stated and not met yet is in docs/shortfalls.md,
which `.ci/run` prints at its end.

ngspice runs with `set num_threads=1` in the `.spiceinit` written beside each deck: its OpenMP
threads ignore OMP_NUM_THREADS, and two default runs on two cores took 153 s where one-thread
runs took 3 s.

Wire resistance (specification §3.2, §7.2): `udsel.extraction.pex.extract(cell, mode="RC")` runs klayout-pex
2.5D `--mode RC` on every cell, npn13G2 cells included. kpex's own ihp-sg13g2 tech info has no
layer for the npn13G2 emitter window (EmWind 33/0), which its LVS deck connects between the
emitter and the Metal1 over it, so kpex refuses those cells; the extraction's input gets a copy
of that tech info (written at run time into build/kpex_tech/, udsel.extraction.kpex_rc) that
knows EmWind as a device-internal layer, and the emitter terminal lands on the Metal1 over the
window. Removing EmWind from a copy of the GDS instead was measured: kpex then extracts no
npn13G2. kpex's LVS verdict in RC mode is the CC one (every difference from the MOS fingers).
`python -m udsel.characterisation.wires` writes docs/wires.md: per cell the largest series
wire resistance of each differential net and its P/N balance, and CC against RC benches:
on the kit-edge layouts (2026-12-17) udsel_mux2_x1's D0 rise delay 5.8 -> 9.2 ps at typ, its
100 Gb/s eye 77.2 -> 65.3 %; udsel_drv_x4's tail 7.96 -> 3.02 mA (the tail path's wiring); the
terminations' line pins 20 ohm from each rppd. The Liberty files and datasheets stay CC (`udsel characterise` refuses
`UDSEL_EXTRACTION=RC`): a bench on the RC netlist takes 13.3 x the CC time, on kpex's
TICER-reduced one 4.0 x (delays within 0.45 %), which would take `make test` to about 83 min
(docs/rc_cost.md, docs/shortfalls.md).

Cells and pins: docs/cells.md (generated from the records). Standby beside the kit's cells:
docs/leakage.md. Every rppd from the kit's model: docs/rppd.md. Balance: docs/balance.md. Eye:
docs/eye.md. Figures stated and not met yet: docs/shortfalls.md. The template: docs/template.md.
Supply and SOA: docs/supply.md. The block: docs/block.md. ORFS and LibreLane: docs/integration.md.
