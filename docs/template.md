# The Udsel template

Built picture: `make library` writes `build/docs/udsel_tap.png` and `build/docs/udsel_mux2_x1.png`
(the tap cell shows the whole template: rails, ring, ties).

| item | value | why |
|---|---|---|
| height | 18 tracks x 0.42 um = **7.56 um** | npn13G2 is 7.11 um tall (its pSD) for every Nx; it fits with the kit edge keep below it and the VCC rail above its ring |
| site | `UdselSite` 0.48 x 7.56 um | every cell width is a multiple of 0.48 um (the kit's CoreSite width too) |
| rows | flip (MX) | VSS and VCC rails are shared by abutment; the VSS edge is also shared with the kit's sg13g2_stdcell rows (below) |
| edge keep | **0.16 um**: every npn13G2's pSD from y 0.16 | max(p_reach + Act.b - 0.20, npnG2.d.N_Activ - 0.90 - n_keep, ...) over the kit's VSS edge (table below) |
| VSS rail | Metal1, y 0 .. 0.86 | from the row edge over the ring's bottom strip and its contacts; meets the kit's VSS rail (which reaches 0.22 um past its edge) |
| top strap | Metal1, y 6.69 .. 6.95 | the top strip's contact row only: Cnt.a + 2 M1.c1 |
| VCC rail | Metal1, y 7.17 .. 7.56 | M1.e (the rail is wider than M1.e_w) above the top strap |
| rail Via1 rows | y 0.25 (VSS), 7.31 (VCC) | V1.a/2 + V1.c1 + Mn.b/2 from the row edge, so Metal2 of flipped neighbours keeps Mn.b |
| ptap ring | Activ 0.5 um: y 0.36..0.86 and 6.57..7.07, sides at x 0.20..0.70 and W-0.70..W-0.20 | the npn13G2's own contactless P+ ring has exactly this outline |
| pSD | 0.20 um beyond the ring Activ (npnG2.c): y 0..1.06 (from the row edge), 6.37..7.27 | as the npn13G2 ring; adjacent rows' pSD (Udsel or kit) merge at the VSS edge |
| interior band | y 1.06 .. 6.37 (5.31 um) | rppd, HV MOS and NWell islands live here, inside the ring |
| Metal3 tracks | centres 0.21 + 0.42 k, k = 0..17, width Mn.a | tracks 0 and 17 take no Via2 (its Metal2 would come within Mn.b of the flipped row); track 1 is **VB**, run through the whole cell so the bias is continuous along a row |
| NWell | only inside the interior band, NW.f from the ring's P+ | PMOS bulks and ntap ties |

Every y above is a property of `udsel.technology.template.Template`, derived from the rule table
and the kit's measured VSS edge; none is a constant. The npn13G2's own figures (7.11 um pSD,
0.5 um ring 0.20 um inside it, TRANS 0.90 um inside it) are checked on every device built
(udsel/devices/npn.py). The placer refuses a template that does not fit the rule table, naming
the rules (`Template.check()`; tests/test_kit_rows.py).

## The VSS edge shared with the kit's rows

A Udsel row may sit directly on an sg13g2_stdcell row, the two sharing VSS (specification §11.1).
`udsel.technology.kit_edge` measures the kit cells' VSS edge on the kit's own GDS
(libs.ref/sg13g2_stdcell/gds, every cell of the kit's 3.78 um row height, 84 cells; the worst
case over all of them; the LEF gives CoreSite and the VSS pin's side). Nothing of a kit cell is
copied into a Udsel cell.

| figure (kit, measured) | value | set by | what it asks of the Udsel edge |
|---|---|---|---|
| p_reach: P+ Activ past the VSS edge | 0.15 um | the tap strip of every cell | ring Activ Act.b (0.21) further: from 0.36 um, so the edge keep is 0.15 + 0.21 - 0.20 = 0.16 um. The npn13G2 ring may not merge with the strip (npnG2.c: pSD 0.20 um around the npn's ring Activ) |
| psd_reach: pSD past the edge | 0.18 um | every cell | merges with the ring's pSD (which starts at the edge) |
| n_keep: N+ Activ (Activ outside pSD) inside the edge | 0.18 um | flip-flops, latches, fillers | TRANS npnG2.d.N_Activ (1.21, read from sg13g2_maximal.drc) away: 0.16 + 0.90 + 0.18 = 1.24 um; and pSD.d (0.18) from the ring's pSD |
| Metal1 past the edge (VSS rail) | 0.22 um | every cell | shared with the VSS rail |
| NWell, GatPoly, Cont inside the edge | 1.595, 0.22, -0.08 um | dlhq_1; nor2b_2, or2; every cell | npnG2.d.NWell 1.21, npnG2.d1 0.90, npnG2.e 0.27 from TRANS: met with room |

Against the former edge (ring Activ from 0.20 um, TRANS 0.90 um above the edge) the kit DRC
reported Act.b x33 and npnG2.d.N_Activ x14 on udsel_mux2_x1's context (measured 2026-12-16).
With every npn13G2 0.16 um higher all 23 cells are DRC clean on the kit rows and LVS clean, at
the same widths as before.

### The kit rows in every DRC context

`udsel drc CELL` (udsel.flow.checks.context_gds) checks a cell in four rows of
tap | cell x 3 | tap (as drawn, flipped, as drawn, flipped: the cell meets itself on VSS and on
VCC) between two rows of the kit's cells on the outer VSS edges: below, the kit row flipped
(MX); above, as drawn. So the kit meets the Udsel VSS edge in both orientations. The kit cells
are instances of the kit's own GDS (by reference), every kit cell of the row height in turn
(continuing from the lower row into the upper one), alternately mirrored about y, each followed
by sg13g2_fill_1, the rest of the row closed with the kit's fillers
(udsel.verification.context.kit_row). udsel_mux2_x1's context holds every kit cell.
tests/test_kit_rows.py checks the measured figures, the derived template, the context's
content, and that the same context with the kit rows moved 0.02 um towards the Udsel rows
(`kit_shift`) makes the kit DRC report Act.b.

## How the cell ring and the device ring merge

The npn13G2 (ihp-gdsfactory, emitter_width 0.07) brings a contactless P+ substrate ring. The
template places every npn13G2 with its pSD from the edge keep (y = 0.16), so its ring's bottom
and top strips lie exactly on the cell ring's strips; the cell draws its ring strips over the full width, which
merges with every device ring. The bottom strip is contacted under the VSS rail (these contacts
land on the device rings too), the top strip carries a row of contacts and a Metal1 strap, and the
two side strips are contacted and strapped, so the ring is closed and contacted. Where two npn13G2
rings do not abut, the gap is filled with pSD (no pSD.b notch). Devices without their own ring
sit in the interior band, between npn13G2 rings or the cell's side strips.

## Where the numbers come from

Rule values are read from the kit (`sg13g2_tech_default.json` of the DRC deck, names as in the
layout rules document: M1.b, Mn.a, Cnt.a, NW.e ...), layers from `sg13g2.lyp`
(`udsel/technology`). `udsel rules` prints the table in use; `Template.check()` states which
template dimension a different table would break.

## Routing in the template

Each signal net has one Metal3 trunk on a track; each device pin reaches it with one Metal2
vertical (Via1 on the pin's Metal1, Via2 on the trunk). Supply pins run their vertical to a rail.
npn13G2 collectors leave upwards and bases downwards (their emitter pad is Metal2 in between);
flipping an npn13G2 (MX) swaps this, and the placer chooses the flip.

## Placement objective

The CP-SAT placer (udsel/placement/place.py) solves in two phases on deterministic time:
1. the narrowest cell the constraints allow (pairs and matched twos mirrored about the axis, a
   single tail on it, no overlap);
2. within that width (a later phase never widens the cell), the least
   `sum over nets of weight x (x-span of the net's device centres) + 2000 x (orientation
   penalties)`, differential nets weighted 4: short differential wiring, and every npn13G2
   flipped so that a net is reached from one side and supply pins face their rail.

Phase 2 had never run before 2026-12-17: its solution hint named the full-height devices'
shared constant y twice, which CP-SAT rejects (MODEL_INVALID), and the phase-1 placement was
kept. With phase 2 running, udsel_mux2_x1's extracted PRBS7 rate rose from 77.9 to 116.0 Gb/s at
typ and from 67.0 to 97.1 Gb/s at slow 125 C (docs/eye.md), every width unchanged. A third term
keeping mirrored halves close to each other and to the axis (|x_a - x_b| per pair and matched
two) was measured on the same cell and lowered the rate: 113.2 Gb/s at weight 1, 107.5 Gb/s at
weight 4 (typ); it is not in the objective.

## Neighbour rule (routing)

A single-ended switching node on a Metal3 track next to a tail base couples its edges into the
tail current. `CellSpec.net_classes()` (udsel/cells/spec.py) sorts every net from the netlist
alone: **supply** (VCC, VSS), **quiet** (the base of a `*.tail` device: TB), **bias** (VB and the
power-down tree PD, PDB, PDS), **diff** (a `_P`/`_N` net), **switch** (every other net: pair
emitters, tail collectors, single-ended CMOS nodes). `CellSpec.apart(level)` gives the net pairs
whose trunks may not lie on adjacent tracks where they overlap in x:

| level | kept apart |
|---|---|
| 0 (strictest) | switch from quiet and bias, diff from quiet |
| 1 | switch and diff from quiet |
| 2 | none |

The router states it as one z3 constraint group "neighbours" (adjacent tracks imply disjoint x
extents); where two trunks surely overlap (each covers at least the span between its pins'
innermost columns) the implied constraint on the tracks alone is added, which the solver uses at
once. Each cell takes the strictest level that routes within a deterministic z3 resource limit
(`rlimit` 40 M, not wall-clock time, so the result is the same on a loaded machine). Every cell
routes at level 0 (the build log names the level and the resource count).
