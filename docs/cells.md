# Udsel cells and their pins (the contract every view follows)

Supply: VCC (2.5 V, see docs/supply.md), VSS (0 V). Differential pins end in `_P`/`_N`.
`PD` is active-high power-down at CMOS level 0 / VCC, driven (never floating) inside every cell
through thick-oxide sg13_hv_* MOS. `VB` is the tail-bias line, on a fixed Metal3 track.

| cell | function | pins (besides VCC, VSS) |
|---|---|---|
| udsel_tap | substrate (ptap) and NWell (ntap) ties | - |
| udsel_guard | ptap guard-ring spacer cell | - |
| udsel_decap | thick-oxide MOS decoupling VCC-VSS | - |
| udsel_mux2_x1 | 2:1 CML mux, npn13G2 Nx=1 | D0_P D0_N D1_P D1_N S_P S_N Z_P Z_N VB PD |
| udsel_mux2_x2 | 2:1 CML mux, Nx=2 | same as mux2_x1 |
| udsel_mux2_x4 | 2:1 CML mux, Nx=4 | same as mux2_x1 |
| udsel_mux4_x1 | 4:1 CML mux | D0_P..D3_N S0_P S0_N S1_P S1_N Z_P Z_N VB PD |
| udsel_mux2l_x1 | 2:1 mux with retiming latch | D0_P D0_N D1_P D1_N S_P S_N CK_P CK_N Z_P Z_N VB PD |
| udsel_latch_x1 | CML D latch | D_P D_N CK_P CK_N Q_P Q_N VB PD |
| udsel_drv_x2 | CML line driver, Hi-Z outputs in PD | A_P A_N Z_P Z_N VB PD |
| udsel_drv_x4 | same, twice the tail | A_P A_N Z_P Z_N VB PD |
| udsel_cmos2cml | CMOS-to-CML select converter | A Z_P Z_N VB PD |
| udsel_bias | switchable tail-current bias | VB PD |
| udsel_replica | replica bias setting the swing | VB PD |
| udsel_ef_x1 | emitter-follower pair (level shift) | A_P A_N Z_P Z_N VB PD |
| udsel_ef_x2 | emitter-follower pair, Nx=2, twice the current | A_P A_N Z_P Z_N VB PD |
| udsel_term50 | 2 x 50 ohm rppd to VCC, open in PD | Z_P Z_N PD |
| udsel_term100 | 100 ohm rppd across the line, open in PD | Z_P Z_N PD |

Devices allowed: npn13G2 (we=0.07 um, le=0.9 um, Nx 1/2/4), rppd, sg13_hv_nmos, sg13_hv_pmos
(thick oxide, any gate or drain that sees 2.5 V), ntap1, ptap1.
