# Udsel supply, levels and safe operating area

Everything in this file is **measured pre-layout**: ngspice 45 on the hand-written
netlists (`netlists/<cell>.cdl`, no layout parasitics) with the IHP SG13G2 models
(`PDK=ihp-sg13g2`).  The tables at the end are written by
`python -m udsel.characterisation.soa`.  `tests/test_circuits.py` runs every
corner (typ, slow, fast) at 27 C and 125 C.

## Supply

| | |
|---|---|
| VCC | 2.5 V nominal; the supply range 2.25 .. 2.75 V at -40 .. 125 C is measured below (Supply range) |
| VSS | 0 V; every npn13G2 and rppd substrate terminal is VSS |
| Corners | typ = hbt_typ, mos_tt, res_typ; slow = hbt_wcs, mos_ss, res_wcs; fast = hbt_bcs, mos_ff, res_bcs; each at 27 C and 125 C |

Per-cell supply currents (typ 27 C): one tail unit is 2 mA per Nx. That gives
mux2_x1 2 mA, mux2_x2 4 mA, mux2_x4 8 mA, mux4_x1 6 mA, mux2l_x1 4 mA, latch_x1 2 mA,
ef_x1 4 mA, cmos2cml 2 mA, cml2cmos12 2 mA, bias 2 mA, and replica 3.2 mA; udsel_ls12 is
CMOS and draws no static current (pA). The drivers
take their 4 mA (x2) or 8 mA (x4) from the line through udsel_term50.  The tables
below list the measured values.

## Signal levels

| signal | level |
|---|---|
| CML data (D, A of drv/ef, CK_P/CK_N are *not* data) | high VCC, low VCC - 0.36 V (common mode VCC - 0.18 V) |
| CML select (S, S0, S1, CK of latch and mux2l) | one emitter-follower level below data: data level - Vbe(2 mA) (about 1.25 V / 1.61 V at typ 27 C); udsel_ef_x1 or udsel_cmos2cml make it |
| Outputs of mux/latch/mux2l | data level (180 ohm, or 90 / 45 ohm for x2 / x4, to VCC) |
| udsel_ef_x1 Z | select level |
| udsel_cmos2cml Z | select level: loads hang from VL = VCC - 2 mA x 435 ohm, so Z = about 1.64 V / 1.28 V |
| Driver line (udsel_term50) | about 0.2 V single-ended swing below VT. VT is VCC minus the common-mode drop in the term50 PMOS: 0.14 V (typ 27 C) to 0.21 V (slow 125 C) at 4 mA |
| VB | made by udsel_bias or udsel_replica: 1.02 to 1.08 V measured over corners. In PD VB is pulled to VSS |

### CMOS inputs: PD (every cell) and A (udsel_cmos2cml)

Both are thick-oxide CMOS inputs, levels 0 / VCC, gate load only (no DC current).
PD is active high.

* **Specified:** VIL <= 0.8 V, VIH >= 1.9 V, for both PD and A.
* **Measured switching points** (table below): PD stops the cell between
  1.2 and 1.75 V. A switches between 1.1 and 1.25 V.
* PD must be driven in every case: every PD gate inside the cells is driven, and
  nothing inside the cell holds PD.

### The kit's 1.2 V logic (VDD): udsel_ls12 and udsel_cml2cmos12

The kit's standard cells (sg13g2_stdcell) run on VDD, 1.2 V (1.08 V slow, 1.32 V fast: the
nom_voltage of the kit's Liberty of each corner, which every Udsel bench reads). Their high
level is below the VIH of PD and of udsel_cmos2cml's A above, so they do not drive a Udsel
CMOS input directly. Two cells, both with a VDD pin (a Metal3 pin in LEF, USE POWER), make
the connection:

* **udsel_ls12** (kit 1.2 V CMOS to 2.5 V CMOS): a thick-oxide inverter on VDD makes the
  complement of A; the pair MN1/MN2 (gates A and its complement) flips a cross-coupled PMOS
  latch on VCC; an inverter on VCC drives Z = A, 0 / VCC. No static current in either state.
  Its Z drives PD of any cell, or A of udsel_cmos2cml. PD = 1 opens the pair's source
  (MNS) and pulls one latch side low: Z = 1 (VCC), so a PD pin driven by Z is asserted
  while the shifter itself is down; with VDD off (the kit's logic unpowered) nothing is
  driven either. **Specified on A: VIL <= 0.3 VDD, VIH >= 0.7 VDD** (0.32 / 0.76 V at slow,
  VDD 1.08 V); measured switching points (table below, rising and falling sweep: the latch
  has a little hysteresis) 0.56 .. 0.72 V over typ/slow/fast x 27/125 C, within it at every
  corner.
* **udsel_cml2cmos12** (CML data level to the kit's 1.2 V CMOS): a thick-oxide NMOS pair on
  the 2 mA tail unit of every Udsel cell, rppd loads (about 1 V swing), PMOS into an NMOS
  mirror (0 .. VCC), and two inverters on VDD: Z = A, 0 / VDD. PD removes the tail like in
  every cell and pulls the mirror output low: Z = 0.
* Checked with the kit's own cells (tests/test_converters.py, extracted layouts, typ, slow,
  fast): the kit's sg13g2_inv_1 (its transistor netlist) drives udsel_cmos2cml through
  udsel_ls12 and, through a second ls12, its PD (PD asserted from the kit side: cmos2cml's
  VCC current below its 100 nA limit); udsel_cml2cmos12 drives a kit sg13g2_inv_1. An
  ls12 without its cross-coupled pair, or with VDD and VCC swapped, is caught. Measured
  there: cml2cmos12's Z overshoots the kit's rails at its edges (1.32 V max / -0.21 V min at
  typ, VDD 1.20 V; 1.42 / -0.19 V at fast, VDD 1.32 V), coupled through the output
  inverter's gate-drain capacitance from its thick-oxide gate; the kit's inverter switches
  cleanly on it at every corner.
* Delays, standby and input capacitance after layout: datasheets/udsel_ls12.md and
  datasheets/udsel_cml2cmos12.md.

## The SOA problem and its solution

npn13G2 has BVceo = 1.6 V (the model's `vce_max`). At VCC = 2.5 V, a three-level
CML stack is data pair, select/clock pair, then tail. The classic power-down pulls
only the tail base low, and then the tail collector floats up towards the select
inputs while its emitter stays at VSS. That is the known trap: Vce of the tail
reaches 1.35 to 2.3 V. `tests/test_circuits.py::test_vce_check_catches_base_only_pulled_low`
rebuilds that circuit and measures 2.1 V on the tail.

Udsel removes the current **at the bottom**. In PD it lets every npn float up
with its base, instead of forcing any node low. Every logic cell has the same
tail unit:

1. **Emitter switch MNSW** (sg13_hv_nmos, gate PDS, 16 fingers x 2 um per Nx of tail)
   between the tail emitter and VSS. In PD it opens the only path from the stack to
   VSS: no tail, load or bias-reference current remains. When it is on, its Ron
   (about 0.12 V at 2 mA, typ 27 C) is the tail degeneration. udsel_bias holds an
   identical switch (gate tied to VCC), so VB already contains that drop.
2. **Base pass MNP** (sg13_hv_nmos, gate PDS) connects the tail base TB to the shared
   VB line. It is off in PD, so one cell in PD never disturbs VB for the others.
3. **Base-collector tie MPS** (sg13_hv_pmos, gate PDB) is on in PD. The tail becomes a
   diode whose emitter is open. Its collector (the select pair's emitters) floats up
   to about one leakage-Vbe below the select inputs, its emitter follows, and
   **Vce(tail) is one leakage Vbe (0.2 to 0.3 V)**. The pairs above float the same way:
   data emitters sit below the data inputs and collectors sit at VCC through the loads,
   so every Vce stays small. Nothing is driven against a forward junction, so there
   is no static current (standby is junction leakage: pA at 27 C, nA at 125 C).
4. **Sequencing.** PD drives two thick-oxide inverters:
   * a fast one, PDB, which drives the tie MPS;
   * a slow one, PDS, with a weak pull-down and a strong pull-up, which drives MNP and
     MNSW.
   On assert, the tail is tied as a diode before its emitter opens, so it never sits
   with an open base over a grounded emitter. On release, the switch closes and the
   pass reconnects VB quickly.
5. **Two-level cells** (drivers, emitter followers) have a small rppd. It sits between
   the pair emitters or the follower output and the tail collector: 75 ohm per 4 mA in
   the drivers, 150 ohm in ef_x1. It drops about 0.3 V, so in the active state the tail
   sits well below 1.5 V.
6. **udsel_bias** switches its reference (PMOS MP1) off and pulls VB to VSS. It does
   this through a delayed signal (PDL, a few ns), so cells powered down together with
   the bias open their tails first. Q1 stays a diode to VSS, so VB can never exceed one
   Vbe. **udsel_replica** keeps its internal nodes floating like the logic cells. It
   isolates VB with MNO (gate PDS) and pulls VB to VSS weakly.

### Drivers, Hi-Z and the terminated line

* udsel_drv_x2 and udsel_drv_x4 are open-collector switching pairs: the pair bases
  are A and the collectors are Z. In PD they are Hi-Z by the same tail unit. The
  disabled driver's pair floats below its own A inputs, so while the other driver
  swings the line its Vce stays at or below 0.36 V (measured). The measured Hi-Z
  current between the line and the disabled driver is listed below.
* udsel_term50: the two 50 ohm legs meet at VT, and **one** PMOS (gate PD) connects
  VT to VCC. The differential (odd-mode) termination is the rppd alone. The PMOS
  carries only the constant line current. It is wide (80 fingers) so that its
  common-mode drop stays small (0.14 V at 4 mA, typ). The on-side pair device, with
  its base at VCC, then stays out of saturation, and the Hi-Z leakage stays in the
  nA range.
* drv_x2 is used with one term50 on the line, which gives 4 mA x 50 ohm = 0.2 V swing.
  **drv_x4 is used with term50 at both line ends** (25 ohm per side), which also
  gives 0.2 V. With only one term50, drv_x4 would drive the line 0.4 V plus the
  common-mode drop below VCC. The pair would then saturate, because its base is at
  VCC and its collector more than 0.5 V lower.
* The disabled driver is Hi-Z for the differential line, not an open circuit to the
  line's DC level. Its collector-base junctions see about 0.35 V forward
  (A high = VCC, line low). The table gives that leakage: tens of nA at 125 C.

### System rules (not enforced by the cells)

* **Power down udsel_bias / udsel_replica only together with, or after, every cell on
  its VB line.** A cell that is active while VB is at VSS has no tail current but a
  closed emitter switch. That is the trap described above.
* The select / clock inputs must come from select-level sources
  (udsel_ef_x1, udsel_cmos2cml). Data-level signals on S or CK leave the 3-level
  stacks without headroom.
* udsel_term50 and udsel_term100 only open their resistors. A line left without
  termination floats.

## How it was measured

* Bench (`udsel/characterisation/benches/cell.sp`, generated by `benches.py`):
  * VB comes from a real udsel_bias (or from the cell under test itself).
  * Data inputs are ideal sources at VCC / VCC - 0.36 V.
  * Select inputs are data-level sources followed by a bench emitter follower
    (2 mA, 50 fF).
  * CMOS inputs are 0 / VCC.
  * Drivers share a line with a second, identical driver and udsel_term50
    (drv_x4: two term50), with 0.5 pF per line side.
  * udsel_bias and udsel_replica feed a udsel_mux2_x1, whose swing is reported.
* Power states are DC operating points reached by continuation from the state where
  everything is on, for every input pattern:
  * active;
  * PD with the inputs still driven;
  * PD with the upstream cells also in PD (data at VCC, select followers without
    current, floating up);
  * PD with the bias also in PD.
  * Drivers add: both drivers on, Hi-Z with the other driver on, and Hi-Z with its
    own inputs' upstream in PD.
* Transitions: a transient that toggles the patterns and asserts and releases PD in
  several orders, with 0.1 ns edges. It includes PD of the cell, the upstream and the
  bias all at once, and their release all at once.
* Vce is the terminal collector-emitter voltage of every npn13G2, at every state and
  over the whole transient. Standby current is the cell's VCC pin current in its PD
  states.
* **Self-heating is off** (`selft=0` on npn13G2). With the model's thermal node on,
  ngspice does not converge on most power-down operating points at 125 C. Where it
  does converge (mux2_x1, ef_x1, drv_x2 at typ 27 C; mux4_x1 and drv_x4 at several
  corners), Vce with self-heating is 0.00 to 0.02 V lower and the swing is within
  2 %. The numbers here are on the high side.
* Not covered: mismatch / Monte Carlo, layout parasitics, ESD, substrate coupling.
  VCC tolerance and -40 C: the Supply range section.

## Measured results

Limits:
* Vce <= 1.6 V everywhere (aim <= 1.5 V).
* Standby current <= 100 nA per cell at 125 C, every corner.
* Active swing >= 80 % of nominal with the right sign for every input pattern.

<!-- measured:begin -->
_Measured pre-layout (schematic netlists, no parasitics) with ngspice and the ihp-sg13g2 models, `python -m udsel.characterisation.soa`._

### Max Vce per cell and state (V), max over typ/slow/fast x 27/125 C

DC operating points of each power state (every input pattern), and the transient with every PD assert/release. Limit 1.6 V (BVceo), aim <= 1.5 V.

| cell | npn | active | PD, inputs driven | PD, upstream PD | PD + bias PD (all off) | Hi-Z, other driver on | Hi-Z, other on, own inputs' upstream PD | transitions | max | worst device @ condition |
|---|---|---|---|---|---|---|---|---|---|---|
| udsel_cml2cmos12 | 1 | 0.92 | 0.36 | 0.36 | 0.36 | - | - | 1.17 | **1.17** | tr:q1 @ slow 27 C |
| udsel_cmos2cml | 1 | 0.59 | 0.36 | 0.36 | 0.36 | - | - | 1.14 | **1.14** | tr:q1 @ slow 27 C |
| udsel_dff_x1 | 14 | 1.32 | 1.08 | 0.36 | 0.36 | - | - | 1.34 | **1.34** | tr:q5 @ slow 27 C |
| udsel_div2_x1 | 14 | 1.17 | 1.08 | 0.36 | 0.36 | - | - | 1.32 | **1.32** | tr:q12 @ slow 27 C |
| udsel_ef_x1 | 4 | 1.31 | 0.38 | 0.36 | 0.36 | - | - | 1.35 | **1.35** | tr:q2 @ slow 27 C |
| udsel_ef_x2 | 4 | 1.31 | 0.38 | 0.36 | 0.36 | - | - | 1.34 | **1.34** | tr:q2 @ slow 27 C |
| udsel_latch_x1 | 7 | 1.32 | 1.08 | 0.36 | 0.36 | - | - | 1.32 | **1.32** | tr:q6 @ slow 27 C |
| udsel_latch_x2 | 7 | 1.32 | 1.09 | 0.36 | 0.36 | - | - | 1.32 | **1.32** | tr:q6 @ slow 27 C |
| udsel_mux2_x1 | 7 | 1.32 | 1.06 | 0.36 | 0.36 | - | - | 1.41 | **1.41** | tr:q5 @ slow 27 C |
| udsel_mux2_x2 | 7 | 1.32 | 1.07 | 0.36 | 0.36 | - | - | 1.41 | **1.41** | tr:q5 @ slow 27 C |
| udsel_mux2_x4 | 7 | 1.32 | 1.08 | 0.36 | 0.36 | - | - | 1.41 | **1.41** | tr:q5 @ slow 27 C |
| udsel_mux2l_x1 | 14 | 1.32 | 1.08 | 0.36 | 0.36 | - | - | 1.41 | **1.41** | tr:q5 @ slow 27 C |
| udsel_mux4_x1 | 21 | 1.32 | 1.08 | 0.36 | 0.36 | - | - | 1.41 | **1.41** | tr:q5 @ slow 27 C |
| udsel_drv_x2 | 3 | 1.22 | 0.36 | - | 0.36 | 0.36 | 0.36 | 1.45 | **1.45** | tr:q3 @ slow 125 C |
| udsel_drv_x4 | 3 | 1.23 | 0.36 | - | 0.36 | 0.36 | 0.36 | 1.43 | **1.43** | tr:q3 @ slow 125 C |
| udsel_bias | 1 | 0.96 | 0.00 | - | - | - | - | 1.09 | **1.09** | tr:q1 @ slow 27 C |
| udsel_replica | 4 | 1.19 | 0.37 | - | - | - | - | 1.33 | **1.33** | tr:q4 @ slow 27 C |

### Max Vce per cell and corner (V), max over all states and transitions

| cell | typ 27 C | typ 125 C | slow 27 C | slow 125 C | fast 27 C | fast 125 C | max reverse Veb |
|---|---|---|---|---|---|---|---|
| udsel_cml2cmos12 | 1.12 | 1.04 | 1.17 | 1.10 | 1.16 | 1.07 | -0.22 |
| udsel_cmos2cml | 1.07 | 0.99 | 1.14 | 1.08 | 1.01 | 0.92 | -0.22 |
| udsel_dff_x1 | 1.32 | 1.30 | 1.34 | 1.32 | 1.31 | 1.30 | 0.60 |
| udsel_div2_x1 | 1.30 | 1.25 | 1.32 | 1.27 | 1.30 | 1.23 | 0.61 |
| udsel_ef_x1 | 1.34 | 1.31 | 1.35 | 1.32 | 1.33 | 1.30 | 0.32 |
| udsel_ef_x2 | 1.34 | 1.28 | 1.34 | 1.29 | 1.33 | 1.27 | 0.14 |
| udsel_latch_x1 | 1.30 | 1.26 | 1.32 | 1.28 | 1.30 | 1.24 | 0.78 |
| udsel_latch_x2 | 1.30 | 1.25 | 1.32 | 1.28 | 1.30 | 1.23 | 0.51 |
| udsel_mux2_x1 | 1.39 | 1.31 | 1.41 | 1.32 | 1.37 | 1.31 | 0.78 |
| udsel_mux2_x2 | 1.39 | 1.30 | 1.41 | 1.32 | 1.37 | 1.28 | 0.51 |
| udsel_mux2_x4 | 1.39 | 1.30 | 1.41 | 1.32 | 1.37 | 1.28 | 0.29 |
| udsel_mux2l_x1 | 1.39 | 1.30 | 1.41 | 1.32 | 1.37 | 1.30 | 0.60 |
| udsel_mux4_x1 | 1.39 | 1.30 | 1.41 | 1.32 | 1.37 | 1.30 | 0.47 |
| udsel_drv_x2 | 1.27 | 1.33 | 1.37 | 1.45 | 1.26 | 1.32 | 0.32 |
| udsel_drv_x4 | 1.26 | 1.31 | 1.36 | 1.43 | 1.24 | 1.30 | 0.16 |
| udsel_bias | 1.05 | 0.94 | 1.09 | 0.97 | 1.00 | 0.92 | 0.09 |
| udsel_replica | 1.32 | 1.24 | 1.33 | 1.19 | 1.29 | 1.25 | 0.15 |

### Standby supply current (VCC pin of the cell, PD = VCC), 125 C

Largest of the cell's power-down states (inputs driven, upstream powered down, bias powered down; drivers also in Hi-Z on a driven line). Limit per cell below; 27 C values for reference.

| cell | typ 125 C | slow 125 C | fast 125 C | typ 27 C | limit | active (typ 27 C) | pass |
|---|---|---|---|---|---|---|---|
| udsel_cml2cmos12 | 1.9 nA | 667 pA | 6.8 nA | 4 pA | 100.0 nA | 2.00 mA | yes |
| udsel_cmos2cml | 1.1 nA | 346 pA | 4.0 nA | 3 pA | 100.0 nA | 2.00 mA | yes |
| udsel_dff_x1 | 2.9 nA | 1.6 nA | 8.2 nA | 5 pA | 100.0 nA | 3.98 mA | yes |
| udsel_div2_x1 | 2.9 nA | 1.6 nA | 8.2 nA | 5 pA | 100.0 nA | 3.98 mA | yes |
| udsel_ef_x1 | 2.2 nA | 825 pA | 7.7 nA | 5 pA | 100.0 nA | 3.98 mA | yes |
| udsel_ef_x2 | 4.2 nA | 1.5 nA | 15.1 nA | 9 pA | 100.0 nA | 7.93 mA | yes |
| udsel_latch_x1 | 1.5 nA | 826 pA | 4.2 nA | 2 pA | 100.0 nA | 1.99 mA | yes |
| udsel_latch_x2 | 2.7 nA | 1.4 nA | 8.0 nA | 4 pA | 100.0 nA | 3.97 mA | yes |
| udsel_ls12 | 914 pA | 265 pA | 3.5 nA | 2 pA | 100.0 nA | 2 pA | yes |
| udsel_mux2_x1 | 1.5 nA | 824 pA | 4.2 nA | 2 pA | 100.0 nA | 1.99 mA | yes |
| udsel_mux2_x2 | 2.7 nA | 1.4 nA | 8.0 nA | 4 pA | 100.0 nA | 3.97 mA | yes |
| udsel_mux2_x4 | 5.0 nA | 2.5 nA | 15.4 nA | 8 pA | 100.0 nA | 7.91 mA | yes |
| udsel_mux2l_x1 | 2.9 nA | 1.6 nA | 8.3 nA | 4 pA | 100.0 nA | 3.97 mA | yes |
| udsel_mux4_x1 | 4.4 nA | 2.4 nA | 12.3 nA | 7 pA | 100.0 nA | 5.95 mA | yes |
| udsel_drv_x2 | 261 pA | 100 pA | 830 pA | 0 pA | 100.0 nA | 0 pA | yes |
| udsel_drv_x4 | 465 pA | 181 pA | 1.5 nA | 1 pA | 100.0 nA | 0 pA | yes |
| udsel_bias | 1.7 nA | 610 pA | 5.4 nA | 3 pA | 100.0 nA | 2.00 mA | yes |
| udsel_replica | 2.1 nA | 793 pA | 7.3 nA | 5 pA | 100.0 nA | 3.08 mA | yes |
| udsel_term100 | 333 pA | 310 pA | 359 pA | 0 pA | 100.0 nA | 0 pA | yes |
| udsel_term50 | 5.2 nA | 1.7 nA | 17.4 nA | 9 pA | 100.0 nA | 4.01 mA | yes |

### Active state: output swing |V(Z_P) - V(Z_N)| (V)

Logic cells: 2 mA x 180 ohm = 0.36 V nominal; drivers: line swing with udsel_term50 (drv_x2: one, drv_x4: one at each line end), 0.2 V nominal; bias/replica: a udsel_mux2_x1 fed from the VB they make; term50: 4 mA into one leg (V = 4 mA x R_leg), term100: 2 mA through it (V = 2 mA x R).

| cell | typ 27 C | typ 125 C | slow 27 C | slow 125 C | fast 27 C | fast 125 C | nominal | all patterns right |
|---|---|---|---|---|---|---|---|---|
| udsel_cml2cmos12 | 1.200 | 1.200 | 1.080 | 1.080 | 1.320 | 1.320 | 1.20 | yes |
| udsel_cmos2cml | 0.357 | 0.339 | 0.339 | 0.320 | 0.372 | 0.354 | 0.36 | yes |
| udsel_dff_x1 | 0.355 | 0.337 | 0.000 | 0.315 | 0.000 | 0.353 | 0.36 | NO |
| udsel_div2_x1 | 0.354 | 0.335 | 0.334 | 0.312 | 0.371 | 0.352 | 0.36 | yes |
| udsel_ef_x1 | 0.360 | 0.360 | 0.360 | 0.360 | 0.360 | 0.360 | 0.36 | yes |
| udsel_ef_x2 | 0.360 | 0.360 | 0.360 | 0.360 | 0.360 | 0.360 | 0.36 | yes |
| udsel_latch_x1 | 0.356 | 0.338 | 0.337 | 0.317 | 0.372 | 0.354 | 0.36 | yes |
| udsel_latch_x2 | 0.356 | 0.338 | 0.336 | 0.317 | 0.372 | 0.354 | 0.36 | yes |
| udsel_ls12 | 2.500 | 2.500 | 2.500 | 2.500 | 2.500 | 2.500 | 2.50 | yes |
| udsel_mux2_x1 | 0.356 | 0.338 | 0.337 | 0.317 | 0.372 | 0.353 | 0.36 | yes |
| udsel_mux2_x2 | 0.356 | 0.338 | 0.336 | 0.316 | 0.372 | 0.354 | 0.36 | yes |
| udsel_mux2_x4 | 0.355 | 0.336 | 0.335 | 0.314 | 0.371 | 0.353 | 0.36 | yes |
| udsel_mux2l_x1 | 0.355 | 0.337 | 0.336 | 0.315 | 0.371 | 0.353 | 0.36 | yes |
| udsel_mux4_x1 | 0.355 | 0.336 | 0.335 | 0.314 | 0.371 | 0.352 | 0.36 | yes |
| udsel_drv_x2 | 0.198 | 0.189 | 0.188 | 0.179 | 0.205 | 0.197 | 0.20 | yes |
| udsel_drv_x4 | 0.197 | 0.188 | 0.187 | 0.177 | 0.205 | 0.196 | 0.20 | yes |
| udsel_bias | 0.356 | 0.338 | 0.337 | 0.317 | 0.372 | 0.353 | 0.36 | yes |
| udsel_replica | 0.364 | 0.367 | 0.356 | 0.353 | 0.369 | 0.376 | 0.36 | yes |
| udsel_term100 | 0.200 | 0.215 | 0.226 | 0.243 | 0.178 | 0.191 | 0.20 | yes |
| udsel_term50 | 0.198 | 0.199 | 0.215 | 0.216 | 0.181 | 0.182 | 0.20 | yes |

### Drivers in Hi-Z: current between the line and the disabled driver's outputs

| cell | typ 27 C | typ 125 C | slow 27 C | slow 125 C | fast 27 C | fast 125 C |
|---|---|---|---|---|---|---|
| udsel_drv_x2 | 17 pA | 18.0 nA | 16 pA | 13.6 nA | 26 pA | 22.9 nA |
| udsel_drv_x4 | 34 pA | 34.1 nA | 32 pA | 24.9 nA | 52 pA | 44.5 nA |

### CMOS input levels (measured switching points)

PD: `vil` = highest PD with the cell still at >= 95 % of its active current, `vih` = lowest PD with <= 1 % of it (rising sweep); a CMOS cell without active current (the 1.2 V level shifter): read from its output, like A. A (the CMOS input of cmos2cml; of ls12, the kit's 1.2 V logic, swept 0 .. VDD of the corner: 1.20 / 1.08 / 1.32 V typ / slow / fast): levels beyond which Z is >= 90 % of its final value, rising and falling sweep.

| input | typ 27 C | typ 125 C | slow 27 C | slow 125 C | fast 27 C | fast 125 C |
|---|---|---|---|---|---|---|
| udsel_cml2cmos12 PD | 1.28 / 1.54 | 1.32 / 1.61 | 1.25 / 1.49 | 1.28 / 1.56 | 1.30 / 1.60 | 1.35 / 1.66 |
| udsel_cmos2cml PD | 1.26 / 1.54 | 1.28 / 1.61 | 1.23 / 1.49 | 1.25 / 1.56 | 1.27 / 1.60 | 1.31 / 1.66 |
| udsel_cmos2cml A | 1.14 / 1.18 | 1.13 / 1.22 | 1.15 / 1.19 | 1.15 / 1.22 | 1.13 / 1.18 | 1.12 / 1.22 |
| udsel_dff_x1 PD | 1.38 / 1.50 | 1.42 / 1.58 | 1.34 / 1.45 | 1.38 / 1.53 | 1.40 / 1.56 | 1.44 / 1.64 |
| udsel_div2_x1 PD | 1.38 / 1.50 | 1.42 / 1.58 | 1.34 / 1.45 | 1.38 / 1.53 | 1.40 / 1.56 | 1.44 / 1.64 |
| udsel_ef_x1 PD | 1.42 / 1.50 | 1.50 / 1.58 | 1.37 / 1.45 | 1.46 / 1.53 | 1.45 / 1.56 | 1.54 / 1.64 |
| udsel_ef_x2 PD | 1.53 / 1.56 | 1.62 / 1.68 | 1.47 / 1.52 | 1.58 / 1.63 | 1.56 / 1.61 | 1.66 / 1.74 |
| udsel_latch_x1 PD | 1.26 / 1.54 | 1.28 / 1.61 | 1.23 / 1.49 | 1.25 / 1.56 | 1.27 / 1.60 | 1.30 / 1.66 |
| udsel_latch_x2 PD | 1.38 / 1.50 | 1.42 / 1.58 | 1.34 / 1.45 | 1.38 / 1.53 | 1.40 / 1.56 | 1.45 / 1.64 |
| udsel_ls12 PD | 1.13 / 1.14 | 1.18 / 1.19 | 1.14 / 1.15 | 1.18 / 1.19 | 1.13 / 1.14 | 1.18 / 1.19 |
| udsel_ls12 A | 0.61 / 0.63 | 0.64 / 0.66 | 0.56 / 0.58 | 0.58 / 0.62 | 0.67 / 0.68 | 0.70 / 0.72 |
| udsel_mux2_x1 PD | 1.26 / 1.54 | 1.28 / 1.61 | 1.23 / 1.49 | 1.25 / 1.56 | 1.27 / 1.60 | 1.30 / 1.66 |
| udsel_mux2_x4 PD | 1.49 / 1.54 | 1.56 / 1.68 | 1.45 / 1.50 | 1.51 / 1.60 | 1.53 / 1.58 | 1.59 / 1.73 |
| udsel_mux4_x1 PD | 1.44 / 1.50 | 1.50 / 1.63 | 1.41 / 1.46 | 1.46 / 1.58 | 1.47 / 1.57 | 1.52 / 1.69 |

<!-- measured:end -->

## Supply range

The same benches at VCC 2.25, 2.50 and 2.75 V (nominal +- 10 %) and -40, 27 and 125 C at
every corner; every level of the bench follows VCC (data VCC / VCC - 0.36 V, PD and CMOS
0 / VCC). Written by `python -m udsel.characterisation.supply_range`;
`tests/test_supply_range.py` measures the worst conditions again.

<!-- range:begin -->
_Measured pre-layout (schematic netlists, no parasitics) with ngspice and the ihp-sg13g2 models, `python -m udsel.characterisation.supply_range`: every cell at typ/slow/fast x -40/27/125 C x VCC 2.25/2.50/2.75 V (every level of the bench follows VCC)._

### Max Vce per cell and supply (V), over every corner, temperature, state and transition

Limit 1.6 V (BVceo).

| cell | VCC 2.25 | VCC 2.50 | VCC 2.75 | worst device @ condition (VCC 2.75) | pass |
|---|---|---|---|---|---|
| udsel_cml2cmos12 | 1.14 | 1.21 | 1.34 | tr:q1 @ fast -40 C | yes |
| udsel_cmos2cml | 1.13 | 1.19 | 1.28 | dc:q1 @ slow -40 C | yes |
| udsel_dff_x1 | 1.37 | 1.37 | 1.37 | tr:q5 @ slow -40 C | yes |
| udsel_div2_x1 | 1.38 | 1.37 | 1.37 | tr:q12 @ slow -40 C | yes |
| udsel_ef_x1 | 1.38 | 1.41 | 1.49 | tr:q3 @ slow 125 C | yes |
| udsel_ef_x2 | 1.38 | 1.41 | 1.47 | tr:q3 @ slow 125 C | yes |
| udsel_latch_x1 | 1.37 | 1.37 | 1.37 | tr:q6 @ slow -40 C | yes |
| udsel_latch_x2 | 1.37 | 1.37 | 1.37 | tr:q6 @ slow -40 C | yes |
| udsel_mux2_x1 | 1.47 | 1.46 | 1.45 | tr:q5 @ slow -40 C | yes |
| udsel_mux2_x2 | 1.47 | 1.46 | 1.45 | tr:q5 @ slow -40 C | yes |
| udsel_mux2_x4 | 1.47 | 1.46 | 1.45 | tr:q5 @ slow -40 C | yes |
| udsel_mux2l_x1 | 1.47 | 1.46 | 1.45 | tr:q5 @ slow -40 C | yes |
| udsel_mux4_x1 | 1.50 | 1.47 | 1.46 | tr:q19 @ slow -40 C | yes |
| udsel_drv_x2 | 1.32 | 1.45 | 1.58 | tr:q3 @ slow 125 C | yes |
| udsel_drv_x4 | 1.31 | 1.43 | 1.56 | tr:o_q3 @ slow 125 C | yes |
| udsel_bias | 1.20 | 1.12 | 1.10 | tr:q1 @ slow -40 C | yes |
| udsel_replica | 1.28 | 1.37 | 1.46 | tr:q4 @ slow -40 C | yes |

### Active swing per cell and supply, % of the stated swing (min .. max over corners and temperatures)

Limit 80% .. 130% with the right sign for every input pattern (the stated swing: docs/cells.md).

| cell | VCC 2.25 | VCC 2.50 | VCC 2.75 | lowest at | pass |
|---|---|---|---|---|---|
| udsel_cml2cmos12 | 90 .. 110 | 90 .. 110 | 90 .. 110 | VCC 2.25, slow 125 C | yes |
| udsel_cmos2cml | 73 .. 88 | 89 .. 107 | 105 .. 126 | VCC 2.25, slow 125 C | **NO** |
| udsel_dff_x1 | 0 .. 84 | 0 .. 102 | 0 .. 126 | VCC 2.25, fast -40 C | **NO** |
| udsel_div2_x1 | 67 .. 84 | 87 .. 106 | 102 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_ef_x1 | 100 .. 100 | 100 .. 100 | 100 .. 100 | VCC 2.25, slow 125 C | yes |
| udsel_ef_x2 | 100 .. 100 | 100 .. 100 | 100 .. 100 | VCC 2.25, slow 125 C | yes |
| udsel_latch_x1 | 69 .. 84 | 88 .. 107 | 104 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_latch_x2 | 69 .. 84 | 88 .. 107 | 103 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_ls12 | 90 .. 90 | 100 .. 100 | 110 .. 110 | VCC 2.25, fast 125 C | yes |
| udsel_mux2_x1 | 69 .. 84 | 88 .. 107 | 104 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_mux2_x2 | 69 .. 84 | 88 .. 107 | 103 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_mux2_x4 | 69 .. 84 | 87 .. 107 | 102 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_mux2l_x1 | 69 .. 84 | 88 .. 106 | 103 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_mux4_x1 | 69 .. 84 | 87 .. 106 | 103 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_drv_x2 | 74 .. 87 | 89 .. 106 | 105 .. 125 | VCC 2.25, slow 125 C | **NO** |
| udsel_drv_x4 | 73 .. 87 | 89 .. 105 | 104 .. 125 | VCC 2.25, slow 125 C | **NO** |
| udsel_bias | 69 .. 84 | 88 .. 107 | 104 .. 126 | VCC 2.25, slow -40 C | **NO** |
| udsel_replica | 70 .. 87 | 98 .. 105 | 115 .. 121 | VCC 2.25, slow -40 C | **NO** |
| udsel_term100 | 90 .. 129 | 85 .. 123 | 82 .. 118 | VCC 2.75, fast -40 C | yes |
| udsel_term50 | 91 .. 108 | 91 .. 108 | 91 .. 108 | VCC 2.25, fast 27 C | yes |

### Standby at 125 C per cell and supply (VCC pin, PD = VCC, max over corners and power-down states)

| cell | VCC 2.25 | VCC 2.50 | VCC 2.75 | limit | pass |
|---|---|---|---|---|---|
| udsel_cml2cmos12 | 6.4 nA | 6.8 nA | 7.1 nA | 100.0 nA | yes |
| udsel_cmos2cml | 3.7 nA | 4.0 nA | 4.2 nA | 100.0 nA | yes |
| udsel_dff_x1 | 7.7 nA | 8.2 nA | 8.9 nA | 100.0 nA | yes |
| udsel_div2_x1 | 7.7 nA | 8.2 nA | 8.9 nA | 100.0 nA | yes |
| udsel_ef_x1 | 7.1 nA | 7.7 nA | 8.4 nA | 100.0 nA | yes |
| udsel_ef_x2 | 13.9 nA | 15.1 nA | 16.4 nA | 100.0 nA | yes |
| udsel_latch_x1 | 3.9 nA | 4.2 nA | 4.5 nA | 100.0 nA | yes |
| udsel_latch_x2 | 7.5 nA | 8.0 nA | 8.6 nA | 100.0 nA | yes |
| udsel_ls12 | 3.3 nA | 3.5 nA | 3.7 nA | 100.0 nA | yes |
| udsel_mux2_x1 | 3.9 nA | 4.2 nA | 4.5 nA | 100.0 nA | yes |
| udsel_mux2_x2 | 7.4 nA | 8.0 nA | 8.6 nA | 100.0 nA | yes |
| udsel_mux2_x4 | 14.3 nA | 15.4 nA | 16.6 nA | 100.0 nA | yes |
| udsel_mux2l_x1 | 7.7 nA | 8.3 nA | 8.9 nA | 100.0 nA | yes |
| udsel_mux4_x1 | 11.4 nA | 12.3 nA | 13.2 nA | 100.0 nA | yes |
| udsel_drv_x2 | 794 pA | 830 pA | 870 pA | 100.0 nA | yes |
| udsel_drv_x4 | 1.4 nA | 1.5 nA | 1.5 nA | 100.0 nA | yes |
| udsel_bias | 5.2 nA | 5.4 nA | 5.7 nA | 100.0 nA | yes |
| udsel_replica | 6.7 nA | 7.3 nA | 7.9 nA | 100.0 nA | yes |
| udsel_term100 | 359 pA | 359 pA | 359 pA | 100.0 nA | yes |
| udsel_term50 | 17.4 nA | 17.4 nA | 17.4 nA | 100.0 nA | yes |
<!-- range:end -->
