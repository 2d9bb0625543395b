# Shortfalls: what the specification states and Udsel has not met or built yet

The one list of every figure docs/specification.md states and no test proves yet, and every
cell, block and check it promises that is not built. `.ci/run` prints it at its end; no
release is tagged while it holds a row. A row leaves only with the test that proves its
figure (named in the commit). A test that measures a row's figure runs in `make test`,
prints its value and does not fail CI while the row is here (tests/conftest.py
listed_miss); it fails if the row is missing, or if it passes while the row is still here.

| figure | target (where stated) | measured now | where measured |
|---|---|---|---|
| corners over the supply range | Liberty at the supply ends, named by corner and supply as the kit names its own (slow 2.25 V 125 C, fast 2.75 V -40 C; specification §3.4) | lib/udsel_typ.lib (27 C), udsel_slow.lib (125 C) and udsel_fast.lib (-40 C), all at VCC 2.5 V (tests/test_liberty.py); at 2.25 V the swing falls below its limit (row below), so a 2.25 V slow library would describe cells out of their specification | lib/, udsel/characterisation/timing.py CONDITIONS |
| swing over the supply range | active swing 80 .. 130 % of the stated swing at VCC 2.25 to 2.75 V, -40 to 125 C (specification §4.2) | 69 to 74 % at VCC 2.25 V (lowest at slow -40 C) in every tail-biased cell: udsel_bias sets the tail current from VCC through R1, so the swing follows VCC (88 % at 2.50 V, up to 126 % at 2.75 V). Tried pre-layout, 2026-12-16: MP1 three times wider (its drop at slow 125 C 2.25 V was 0.45 V) narrows the spread at 2.50 V to 110 .. 124 %, but the current still follows VCC - VB - Vsd (17 % per 0.25 V), so re-centred at typ it leaves udsel_mux2_x1 at 74 % at slow 125 C 2.25 V; and at -40 C 2.25 V the three-level cells are headroom-bound (mux2_x1 tail Vce 0.21 V; its swing goes from 69 % to 72 % only with R1 of udsel_bias 17 % smaller). Needs a reference that does not follow VCC. Over the same range Vce stays <= 1.58 V (BVceo 1.6 V) and standby <= 17.4 nA at 125 C: met | docs/supply.md (Supply range), tests/test_supply_range.py |
| wire resistance | datasheets and Liberty from RC extraction (specification §3.2) | not met: lib/ and datasheets/ come from klayout-pex 2.5D CC (capacitance only). RC extraction runs on every cell (kpex --mode RC with a tech info that knows the npn13G2 emitter window; devices equal the CDL, kpex's LVS verdict as in CC) and docs/wires.md states the change (kit-edge layouts, `make library`'s report steps at 0a69cde, 2026-12-17): udsel_mux2_x1 D0 delay rise 5.8 -> 9.2 ps, fall 5.8 -> 5.8 ps at typ, its 100 Gb/s eye 77.2 -> 65.3 %. Cost, measured on the earlier layouts (2026-12-17, docs/rc_cost.md): one bench on the RC netlist takes 13.3 x the CC time, on kpex's TICER-reduced RC netlist 4.0 x (delays within 0.45 % of the full network); extracting the library 541 s RC against 285 s CC; at 4.0 x the stages of `make test` that run benches on extracted cells (1843 s of worker time then) would add about 46 min on 2 workers, over CI's time. So Liberty and datasheets stay CC (`udsel characterise` refuses UDSEL_EXTRACTION=RC) | docs/wires.md, docs/rc_cost.md, tests/test_rc.py |
| tail current with wire resistance | each tail-biased cell's supply (tail) current and swing on wire resistance within 5 % of CC (specification §7.2) | not met in any of the 15 cells: the DC point of each cell's Liberty bench at typ (held before the first edge; its udsel_bias extracted alike) on kpex's resistor network (mode R, whose DC point equals the RC netlist's: udsel_mux2_x1 within 1e-5) against CC, `pytest tests/test_rc.py -k tail_current` on the code of d9d137a, 2026-12-18: current udsel_mux2_x1 1.988 -> 1.667 mA (-16.2 %, swing +8.9 %), udsel_mux2_x2 -36.8 %, udsel_mux2_x4 7.915 -> 2.753 mA (-65.2 %, swing -29.7 %), udsel_mux2l_x1 -56.0 % (swing -44.8 %), udsel_mux4_x1 -58.3 % (swing -29.2 %), udsel_latch_x1 -20.6 %, udsel_latch_x2 -42.4 % (swing -7.3 %), udsel_dff_x1 -40.8 % (swing -26.1 %), udsel_div2_x1 -42.6 % (swing -7.5 %), udsel_ef_x1 -34.4 %, udsel_ef_x2 -59.3 %, udsel_cmos2cml -20.4 %, udsel_cml2cmos12 -24.8 %, udsel_drv_x2 3.993 -> 2.525 mA (-36.8 %, swing +12.0 %), udsel_drv_x4 7.960 -> 3.015 mA (-62.1 %, swing -32.9 %). The tail paths are single cuts and 0.20 um Metal2/Metal3 (the same wiring as the electromigration rows): wider tail-path wiring in the cells, not done | tests/test_rc.py, docs/wires.md |
| termination wire resistance | each termination's wire from line pin to resistor at most 2 % of the resistor (specification §7.2) | not met: on kpex's resistor network (`pytest tests/test_rc.py -k termination_wire` on the code of d9d137a, 2026-12-18) each 100 ohm unit of udsel_term50 sits 19.8 ohm (19.9 %) from its line pin, each 60 ohm unit of udsel_term100 20.9 and 21.5 ohm (34.9 and 35.9 %); most of it in the resistor heads' contacts and single Via1/Via2 cuts | tests/test_rc.py, docs/wires.md |
| P/N balance of the wire resistance | each side's wire resistances within 5 % of the other's (specification §8.2) | 43 of 54 pairs (kit-edge layouts, `make library`'s report steps at 0a69cde, 2026-12-17); worst udsel_div2_x1 CK 17.2 %, udsel_dff_x1 CK 15.3 %, udsel_dff_x1 Q 10.1 % and M 9.5 %, udsel_div2_x1 Q 8.4 %, udsel_dff_x1 D 7.1 %, udsel_mux4_x1 Z 7.0 %; udsel_ef_x2 G, udsel_latch_x2 Q 5.5 %, udsel_mux4_x1 YB 5.8 %, udsel_div2_x1 M 6.4 % | docs/wires.md, tests/test_rc.py (udsel_mux2_x1, udsel_term50) |
| in-cell Metal3 | Metal3 only on the VB track (specification §11.2) | 20 of 27 cells draw Metal3 tracks beside the VB track: up to 15 in udsel_mux2l_x1 and udsel_mux4_x1; udsel_div2_x1 13, udsel_dff_x1 12, udsel_mux2_x4 and udsel_replica 11, udsel_cml2cmos12 10 (horizontal Metal3 centre lines other than track 1, counted on the built GDS by tests/test_lef.py::test_in_cell_metal3_beside_vb, a listed miss; kit-edge layouts, 2026-12-17), so lef/udsel.lef has Metal3 OBS beyond the VB track and a block router has Metal4 and up over those rows | tests/test_lef.py |
| layout cost of udsel_mux2_x1 | >= 120 Gb/s at typ and >= 100 Gb/s at slow on the extracted layout, layout cost at most 15 % (specification §8.1) | PRBS7, eye >= 70 %: 133.8 Gb/s pre-layout, 116.0 Gb/s extracted at typ 27 C (0.87); 108.7 / 97.1 Gb/s at slow 125 C (0.89). Was 77.9 (0.58): the placer's wirelength phase had never run (an invalid solution hint, fixed 2026-12-17); a pair-distance term on top (mirrored halves close to each other and the axis) was measured at weight 1 and 4 and lowered the rate (113.2 and 107.5 Gb/s typ), so it is not used | docs/eye.md, tests/test_eye.py |
| kit-row abutment | Udsel rows DRC clean against sg13g2_stdcell rows, an ORFS block with the kit's cells (specification §10.2, §11.1) | the first half met: the VSS edge is derived from the kit cells' edge measured on the kit's GDS (udsel.technology.kit_edge: P+ Activ 0.15 um and pSD 0.18 um past the edge, N+ Activ 0.18 um inside; every npn13G2 0.16 um above the edge) and every cell's DRC context holds kit rows on its VSS edge in both orientations (all 27 cells DRC clean with the kit rows and LVS clean, tests/test_cells.py; a kit row moved 0.02 um closer is caught: tests/test_kit_rows.py). The re-routed udsel_mux2l_x1 holds S within 4.1 .. 4.5 % (bound 10 %) with the router's neighbour rule (docs/template.md). Not met: a Udsel row directly on a kit row in the ORFS floorplan (next row; udsel_mixed keeps them one CoreSite row apart) | tests/test_kit_rows.py; the block: - |
| Udsel rows directly on kit rows in ORFS | a Udsel row sitting on a kit row, sharing VSS, in an ORFS block (specification §11.1) | the ORFS blocks keep the two row kinds one CoreSite row apart (UDSEL_GAP 3.78 um, a Metal1 VSS bar across it; udsel_mixed: DRC 0, LVS match). With UDSEL_GAP=0 the mixed block's floorplan stops in pdngen: PDN-0178 "Remaining channel ... on Metal1 for nets: VSS", PDN-0179 "Unable to repair all channels" (2026-12-17); the cells' edge is the kit-row abutment row above | flow/orfs/scripts/rows.tcl, pdn.tcl; tests/test_orfs.py |
| LibreLane | the blocks through LibreLane to a clean Magic and KLayout sign-off with the library's files only (specification §10.4) | docs/integration.md gives the lines; not run: LibreLane is not installed on the development machine | docs/integration.md |
| 8:1 serialiser | the block udsel_ser8: PRBS7 at 64 Gb/s at typ and 50 Gb/s at slow (specification §8.4) | not built: the udsel_ser8 block and its PRBS7 proof. Its parts are built and checked: the 1.2 V converters udsel_ls12 and udsel_cml2cmos12 (the kit's sg13g2_inv_1 drives udsel_cmos2cml and its PD through ls12, cml2cmos12 drives a kit inverter; extracted, typ/slow/fast: tests/test_converters.py), the flip-flop udsel_dff_x1 and the divide-by-2 udsel_div2_x1 (kit DRC/LVS clean, LEF, Liberty with checks, Verilog, datasheets from the extracted layout; in the demonstrator). The divider alone meets §8.3: with a CK sine of 180 mV per wire, extracted (kit-edge layout, `udsel characterise` at eb33ec7, 2026-12-17), 1.35 .. 47.5 GHz at typ 27 C and 1.61 .. 31.4 GHz at slow 125 C (tests/test_divider.py). Pre-layout, udsel_dff_x1's DC swing reads 0 at -40 C (typ, fast; docs/supply.md): in DC only its off input pair's leakage sets the held master, too little there for the solver to leave the symmetric solution (a limit of the DC bench: the extracted cell passes the functional check at fast -40 C) | datasheets/udsel_div2_x1.md, tests/test_divider.py |
| MOS-only CML family at 1.2 V | mux in two drives, latch, divide-by-2, driver, bias, converters on CoreSite rows at VDD 1.2 V (specification §8.5) | not built | - |
| standby of the tie cells | a stated limit and a measured 125 C value in every datasheet (specification §5.1) | bias, replica, terminations and decap measured on the extracted layout at typ/slow/fast 125 C (tests/test_datasheets.py); udsel_tap and udsel_guard not simulated: the kit models ntap1/ptap1 as resistors without the NWell-substrate junction | datasheets/udsel_tap.md, datasheets/udsel_guard.md |
| Liberty regenerated in CI | the committed Liberty equals a regeneration in `make test` (specification §9.8) | met for a fixed list, not for the whole library: `make test` regenerates whole Liberty groups of six cells from an empty cache and compares the libraries byte for byte (tests/test_regeneration.py: typ udsel_mux2_x1, udsel_drv_x2; slow udsel_latch_x1, udsel_ls12; fast udsel_dff_x1, udsel_div2_x1; together every kind of table, checked; 1007 s of one worker in the CI run of a2c94e7), and re-simulates one arc of every cell at every condition (tests/test_liberty.py). The whole library (27 cells x 3 conditions, 27 datasheets) is regenerated outside CI by `make regenerate`: at a2c94e7, 2026-12-17, 40 min on 6 jobs, every file equal (docs/regeneration.md); on 2 cores that is about 2 h (an estimate from the 6-job run), so it stays outside CI. The committed files have since been re-characterised whole from an empty cache (2026-12-18, README); `make regenerate` was not run on them | tests/test_regeneration.py, docs/regeneration.md |
| `make library` time | from a clean clone within 25 min on 2 cores (specification §12.2) | not met, and not measured on 2 cores on the kit-edge tree. On this 8-core machine, 2026-12-17: `udsel build --all --views -j 8` 85 s (535 s of CPU), `udsel characterise --jobs 8` from an empty cache 1954 s (2631 ngspice runs, 14834 s of ngspice; at eb33ec7), the report steps on 6 jobs 1475 s (wires 871 s, supply range 301 s, leakage 222 s, eye 71 s): spread over 2 cores that is about 2.5 h or more (an estimate). What is left is the measurement itself: the delay and three-state tables' transients at the step they were made with, and the supply range's 10 ps step, which error-controlled stepping cannot replace without losing its Vce peaks (docs/char_time.md) | README, docs/char_time.md |
| P/N balance of the differential wiring | coupling difference <= 0.5 fF to any net and total capacitance within 5 % per pair (specification §8.2) | 32 of 54 pairs met (kit-edge layouts, `make library`'s report steps at 0a69cde, 2026-12-17); worst: mux4_x1 YA +11.4 fF to TCA, mux2l_x1 Z -10.9 fF to TCM, mux4_x1 Z -5.6 fF to VB, div2_x1 M +5.6 fF to TE, latch_x2 Q +4.5 fF to PDS, dff_x1 M -4.1 fF to ED2 (none of the 7 pairs of udsel_dff_x1/udsel_div2_x1 meets it) | docs/balance.md, tests/test_balance.py |
| block timing at slow | setup slack >= 0 in udsel_demo at typ and slow, CK 0.2 ns (specification §10.1) | not met at slow: `pytest tests/test_block.py` on the re-characterised library, 2026-12-18 (build/block/sta_*.rpt), late derate 1.05, early 0.95: setup WNS typ 0.0000 ns (the half-cycle latch path borrows), slow -0.0100 ns (TNS -0.0130 ns), fast 0.0000 ns; hold WNS typ 0.0040, slow 0.0039, fast 0.0044 ns (met). Judged by tests/test_block.py::test_block_slack_per_corner (a listed miss at slow) | docs/block.md, tests/test_block.py |
| electromigration of udsel_cml2cmos12 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 6 of 15 nets over (ratio): TE 7.6, VSS 6.8, TC 6.8, D2 5.2, D1 5.2, VCC 4.6; worst TE on Metal1 0.29 um, 2.74 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_cmos2cml | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 7 of 13 nets over (ratio): TE 7.6, Z_N 7.6, Z_P 7.6, VSS 6.8, VL 6.8, TC 6.8, VCC 6.8; worst TE on Metal1 0.29 um, 2.74 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_dff_x1 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 13 of 21 nets over (ratio): TE 15.2, VSS 13.7, TCM 6.8, TCS 6.8, EH1 6.8, ED2 6.8, ED1 6.8, EH2 6.8, Q_P 6.8, Q_N 6.8, VCC 6.8, M_N 6.8, M_P 6.8; worst TE on Metal1 0.29 um, 5.47 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_div2_x1 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 13 of 19 nets over (ratio): VSS 15.2, TE 13.7, TCM 6.8, TCS 6.8, EH2 6.8, ED1 6.8, EH1 6.8, ED2 6.8, M_N 6.8, Q_P 6.8, Q_N 6.8, VCC 6.8, M_P 6.8; worst VSS on Metal1 0.29 um, 5.47 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_ef_x1 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 7 of 13 nets over (ratio): TE 13.7, VSS 13.7, G_P 6.8, G_N 6.8, Z_N 6.8, Z_P 6.8, VCC 6.8; worst TE on Via2 1 cut, 5.47 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_ef_x2 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 7 of 13 nets over (ratio): TE 30.4, VSS 27.3, G_N 13.7, G_P 13.7, Z_P 13.7, Z_N 13.7, VCC 13.7; worst TE on Metal1 0.29 um, 10.94 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_latch_x1 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 8 of 16 nets over (ratio): TE 7.6, VSS 6.8, TC 6.8, ED 6.8, EH 6.8, VCC 6.8, Q_N 6.8, Q_P 6.8; worst TE on Metal1 0.29 um, 2.74 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_latch_x2 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 8 of 16 nets over (ratio): TE 14.3, VSS 13.7, TC 13.7, ED 13.7, EH 13.7, VCC 13.7, Q_P 13.7, Q_N 13.7; worst TE on Metal1 0.29 um, 5.13 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_mux2_x1 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 8 of 18 nets over (ratio): TE 7.6, VSS 6.8, TC 6.8, E1 6.8, E0 6.8, Z_N 6.8, Z_P 6.8, VCC 6.8; worst TE on Metal1 0.29 um, 2.74 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_mux2_x2 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 8 of 18 nets over (ratio): TE 15.2, VSS 13.7, TC 13.7, E0 13.7, E1 13.7, VCC 13.7, Z_N 13.7, Z_P 13.7; worst TE on Metal1 0.29 um, 5.47 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_mux2_x4 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 8 of 18 nets over (ratio): VSS 27.3, TE 27.3, TC 27.3, E0 27.3, E1 27.3, Z_P 27.3, Z_N 27.3, VCC 13.6; worst VSS on Via1 1 cut, 10.94 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_mux2l_x1 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 13 of 25 nets over (ratio): TE 15.2, VSS 13.7, TCL 6.8, TCM 6.8, ED 6.8, E0 6.8, E1 6.8, EH 6.8, Z_P 6.8, Z_N 6.8, VCC 6.8, Y_N 6.8, Y_P 6.8; worst TE on Metal1 0.29 um, 5.47 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_mux4_x1 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 18 of 34 nets over (ratio): TE 22.8, VSS 20.5, TCA 6.8, TCZ 6.8, TCB 6.8, EA1 6.8, EB1 6.8, EZ1 6.8, EZ0 6.8, EB0 6.8, EA0 6.8, VCC 6.8, Z_N 6.8, Z_P 6.8, YB_P 6.8, YA_P 6.8, YB_N 6.8, YA_N 6.8; worst TE on Metal1 0.29 um, 8.21 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_drv_x2 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 6 of 13 nets over (ratio): TE 15.2, VSS 13.7, TC 13.7, EP 13.7, Z_P 13.7, Z_N 13.7; worst TE on Metal1 0.29 um, 5.47 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_drv_x4 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 6 of 13 nets over (ratio): TE 28.4, VSS 27.3, TC 27.3, EP 27.3, Z_N 27.3, Z_P 27.3; worst TE on Metal1 0.29 um, 10.23 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_bias | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 6 of 9 nets over (ratio): RT 7.6, VSS 7.6, TE 7.6, VB 6.8, RTM 6.8, VCC 6.0; worst RT on Metal1 0.29 um, 2.74 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_replica | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 13 of 17 nets over (ratio): TE 7.5, VBI 6.7, VCC 6.7, X 6.7, VSS 6.7, NA 3.6, EA 2.5, R8M 2.5, Y 1.9, VREF 1.9, R6M 1.9, N1 1.9, R7M 1.9; worst TE on Metal1 0.29 um, 2.68 mA at fast 2.75 V 125 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_term100 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 4 of 4 nets over (ratio): M1 3.3, M2 3.3, Z_P 2.5, Z_N 2.5; worst M1 on Metal3 0.2 um, 2.00 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| electromigration of udsel_term50 | every wire and cut within its limit at the cell's largest DC current (specification §7.1) | 4 of 4 nets over (ratio): VT 6.7, Z_P 5.0, Z_N 5.0, VCC 2.5; worst VT on Metal3 0.2 um, 4.00 mA at fast 2.75 V -40 C (`python -m udsel.flow.em --doc`, 2026-12-18; docs/em.md names the commit) | docs/em.md, tests/test_cells.py |
| CML inputs driven by udsel_cmos2cml | a net's transition within the max_transition of every pin on it (specification §9.4) | not met: udsel_cmos2cml's Z transitions 0.77 ns at typ and 1.14 ns at slow (lib/udsel_{typ,slow}.lib) into CML select inputs whose tables end at 0.16 ns (their max_transition). In udsel_demo (`pytest tests/test_block.py` on the re-characterised library, 2026-12-18 (build/block/sta_*.rpt)) the timer reports 28 (typ), 48 (slow) and 27 (fast) max_transition violations: the select pins (1.18 ns at slow) and, since a timer propagates the worst transition over every arc into a pin, the data nets after each mux (0.28 ns at typ), although the selects are static and false paths. Not done: a faster converter, or the static selects' arcs disabled in the block's constraints | lib/, flow/block/sta.tcl |
| second measurement of every kind of figure | every kind of figure also measured by a bench written apart from the characterisation code (specification §9.9) | delay, transition, energy and capacitance entries are re-simulated by the characterisation's own benches (tests/test_liberty.py); the hold, pulse-width, transition, timing-sense, three-state and wake-up figures have no bench written apart in `make test`. A bench written apart and run once (outside the project, at 703112e) found the hold tables' rise and fall named the other way round, udsel_drv_x4's slow disable measured over a toggling input, and a PD leakage that moved with gmin: all three corrected and re-characterised on 2026-12-18, each with a test that fails on the old value (tests/test_constraints.py, tests/test_tristate.py, tests/test_liberty.py) | tests/test_liberty.py |
| checks over the data transition | setup and hold valid at any transition of the constrained pin within its max_transition (specification §9.5) | measured at one transition of the constrained pin (0.04 ns) over the CK transition 0.01 .. 0.16 ns (1-D tables); their change with the data transition is not measured | lib/, udsel/characterisation/constraints.py |
| CML path of udsel_mixed timed | the mixed block's CML path timed at its stated rate beside the kit logic at its clock (specification §10.2) | not built: flow/orfs/designs/udsel_mixed/constraint.sdc times the kit counter at clk 10 ns (input delay 1 ns; tests/test_orfs.py compares them with the specification), and with it the select path through udsel_ls12, udsel_cmos2cml, the mux and udsel_cml2cmos12 (6.05 ns setup slack at typ, docs/integration.md); the mux's CML data inputs and the driver have no CML-rate clock there | flow/orfs/designs/udsel_mixed/constraint.sdc |
| udsel_demo loads within max_capacitance | every output within its max_capacitance in the block (specification §9.4, §10.1) | not met at slow: u_pre/Z_N (udsel_mux2_x4) drives 0.0930 pF and u_latn/Q_N (udsel_latch_x2) 0.0848 pF against 0.08 pF (`pytest tests/test_block.py` on the re-characterised library, 2026-12-18 (build/block/sta_*.rpt); typ and fast none: the input pin capacitances they drive are larger at slow) | build/block/sta_slow.rpt, tests/test_block.py |
| `make test` time | within 50 min on 2 cores on a clean clone (specification §12.1) | not met on this machine: `.ci/run` on a clean clone pinned to 2 cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, 2026-12-18): at dcd9715 6549 s, 742 passed, with the other six cores busy (batch kit DRC setup 2119 s, functional setup 1310 s); at 4e92585 (the other cores idle) 6757 s, 4 of tests/test_leakage.py failing (the kit Liberty reader moved to udsel.technology.kit_models raised KitError where the leakage reader tests for a missing attribute; fixed in the next commit, those 4 tests passed after it; the full run was not repeated), the rest passed; its unchanged stages also ran about twice as long as at bd79297 (batch kit DRC setup 2041 s, functional setup 1288 s), so this machine ran at about half its earlier speed that day. The landing CI of 1a36eb4 (stop 38) passed in 2509 s; earlier here: 9ba29d0 2643 s, bd79297 3492 s. This change adds about 10 min of CPU (the 15 kpex --mode R extractions and DC points of tests/test_rc.py 419 s, `udsel em` of every cell, tests/test_em.py, tests/test_step_policy.py). Not done: cutting CPU (the batch kit DRC, the functional check's extraction and simulation, the fixed-list regeneration 1650 s in the dcd9715 run; error-controlled table benches, which would shorten the regeneration, are past their bound: docs/char_time.md) | README |
