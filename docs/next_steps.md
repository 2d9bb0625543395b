# Next steps (branch `next`, 2026-12-17)

`next` is `integ` (27 cells: ORFS fragment and blocks, udsel_ls12, udsel_cml2cmos12,
udsel_dff_x1, udsel_div2_x1, kpex RC extraction) with two tested branches merged onto it:

* `edge` (ed7c3a3): the VSS edge shared with the kit's sg13g2_stdcell rows (template rails
  VSS 0..0.86, VCC 7.17..7.56 um, every npn13G2 0.16 um higher), DRC context with kit rows,
  router neighbour rule, the placer's phase 2 running (it never ran before), block followpins
  from the template (0.78 um), quoted LVS include paths.
* `char` (5920a66): characterisation speed-ups with results unchanged by construction, and
  tests/test_regeneration.py (lib/udsel_typ.lib regenerated whole in an empty cache in
  `make test`, compared byte for byte).

## What was done after the merges

* `udsel build --all --views -j 3`: all 27 cells rebuilt on the new template, lef/udsel.lef
  regenerated (every macro's rails VSS 0..0.86 / VCC 7.17..7.56; the ORFS pdn.tcl reads
  0.78 um from it, as udsel.flow.block.followpin_width() gives). Widths unchanged.
* Kit DRC with kit rows in the context: PASS for udsel_ls12, udsel_cml2cmos12, udsel_dff_x1,
  udsel_div2_x1, udsel_mux2_x1, udsel_cmos2cml, udsel_latch_x1. Kit LVS: match for
  udsel_ls12, udsel_cml2cmos12, udsel_dff_x1, udsel_div2_x1, udsel_mux2_x1, udsel_cmos2cml,
  udsel_mux2l_x1. tests/test_cells.py on `next` after both merges (`-n 3`, cores 2-7):
  105 passed in 953 s: kit DRC (kit rows in the context) and kit LVS of all 27 cells, widths
  on the site grid, mirror symmetry, and its damaged copies.
* tests/test_kit_rows.py and tests/test_physical.py: 12 passed.
* On the merged code: tests/test_eye.py 5 passed on the rebuilt udsel_mux2_x1 (the rate
  search matches docs/eye.md); the hinted-search tests of test_constraints and
  test_datasheets pass; `udsel characterise udsel_ls12 --conds typ` and
  `udsel characterise udsel_dff_x1 --conds typ` with `--out`/`--cache` in /tmp complete.
  Their typ groups differ from the committed ones (the layouts moved): udsel_ls12 21 of 72
  lines (A->Z cell_rise 15-25 ps, cell_fall 156-189 ps shorter), udsel_dff_x1 79 of 244 lines (CK_P minimum
  pulse high 8.5 -> 6.4 ps, low 6.7 -> 3.2 ps). The committed lib/ was not touched.
* The char merge joins both behaviours in timing.py (the `save` list of a bench now also
  keeps i(vddd) for a cell on the kit's 1.2 V supply; `q0` and `saves` both reach `deck`;
  the edge-triggered toggle rule inside the hint-entered sweep; the VDD pin's standby in the
  static-only DC bench), constraints.py (a flip-flop's CK low pulse searched with its own
  hint) and flow/characterise.py (the divider's range jobs in the one job queue when
  datasheets are written; the committed flip-flop checks, setup_rising/hold_rising and
  min_pulse_width_high/low on CK_P, are read as hints).

## Left for the next session

1. Full re-characterisation of all 27 cells on the new layouts: `udsel characterise --jobs N`
   (about 100 min on 4 jobs at load 11-19 for 23 cells, docs/char_time.md; the four new
   cells add their checks and the divider range), then the report steps of `make library`
   (balance, eye, wires, leakage, soa, supply_range). Only udsel_mux2_x1 and udsel_mux2l_x1
   have Liberty groups and datasheets from the kit-edge layouts (from `edge`); the other 25
   cells' groups and datasheets still come from the old template's layouts.
2. Tests that compare committed figures with the rebuilt layouts and are expected to fail
   until then. Measured: tests/test_liberty.py on `next` (`-n 3`, 447 s): 15 passed,
   test_tables_match_resimulation[typ/slow/fast] failed (e.g. udsel_div2_x1 CK_P->Q_P
   cell_rise typ table 11.4 ps, re-simulated 10.0 ps; udsel_cml2cmos12 and udsel_cmos2cml
   power entries). Not run here, expected likewise:
   tests/test_regeneration.py
   (whole typ library byte for byte), tests/test_constraints.py (re-measured setup of the latches and the
   flip-flop), tests/test_tristate.py, tests/test_datasheets.py, tests/test_divider.py (the
   range the datasheet states), tests/test_converters.py, tests/test_balance.py
   (docs/balance.md), tests/test_rc.py (docs/wires.md), tests/test_leakage.py; the blocks
   (tests/test_block.py, tests/test_orfs.py) place the rebuilt cells and were not re-run.
3. Figures measured on the old layouts that move with them: docs/shortfalls.md rows
   "wire resistance", "tail current with wire resistance", "P/N balance ..." (both),
   "in-cell Metal3" (recount on the rebuilt GDS), the divider's input range
   (1.3 .. 36.3 GHz typ, 1.54 .. 20.6 GHz slow 125 C), docs/integration.md's block times, and
   docs/eye.md's run count (24 with the hint-entered search on `char`, not re-run on `next`).
4. The toggle-rate sweep entered at the committed rate equals the full sweep when the ratio
   falls with frequency and crosses 70 % once. For udsel_dff_x1 and udsel_div2_x1 a swing
   that is not at f/2 counts as no toggling (ratio 0), which can make the ratio
   non-monotone; compare one edge-triggered cell's toggle rate from an empty cache with and
   without the hint during the re-characterisation.
5. CI time: `make test` with tests/test_regeneration.py took 76.9 min on 2 cores on `char`
   alone, over CI's 60 min, and integ's tests add to it. The test is kept as it is; what
   CI runs, or how fast the regeneration can be without checking less, is the lead's call.
