# Whole-library regeneration

Run: `make regenerate JOBS=6` at a2c94e7, 2026-12-17, 40 min wall. Every logic cell at typ, slow and fast and every datasheet from an empty results cache, compared byte for byte with the committed files (udsel.flow.regenerate).

| file | result |
|---|---|
| lib/udsel_typ.lib | equal |
| lib/udsel_slow.lib | equal |
| lib/udsel_fast.lib | equal |
| datasheets/udsel_bias.md | equal |
| datasheets/udsel_cml2cmos12.md | equal |
| datasheets/udsel_cmos2cml.md | equal |
| datasheets/udsel_decap.md | equal |
| datasheets/udsel_dff_x1.md | equal |
| datasheets/udsel_div2_x1.md | equal |
| datasheets/udsel_drv_x2.md | equal |
| datasheets/udsel_drv_x4.md | equal |
| datasheets/udsel_ef_x1.md | equal |
| datasheets/udsel_ef_x2.md | equal |
| datasheets/udsel_fill1.md | equal |
| datasheets/udsel_fill2.md | equal |
| datasheets/udsel_fill4.md | equal |
| datasheets/udsel_fill8.md | equal |
| datasheets/udsel_guard.md | equal |
| datasheets/udsel_latch_x1.md | equal |
| datasheets/udsel_latch_x2.md | equal |
| datasheets/udsel_ls12.md | equal |
| datasheets/udsel_mux2_x1.md | equal |
| datasheets/udsel_mux2_x2.md | equal |
| datasheets/udsel_mux2_x4.md | equal |
| datasheets/udsel_mux2l_x1.md | equal |
| datasheets/udsel_mux4_x1.md | equal |
| datasheets/udsel_replica.md | equal |
| datasheets/udsel_tap.md | equal |
| datasheets/udsel_term100.md | equal |
| datasheets/udsel_term50.md | equal |
