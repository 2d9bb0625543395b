# The Udsel template

Built picture: `make library` writes `build/docs/udsel_tap.png` and `build/docs/udsel_mux2_x1.png`
(the tap cell shows the whole template: rails, ring, ties).

| item | value | why |
|---|---|---|
| height | 18 tracks x 0.42 um = **7.56 um** | npn13G2 is 7.11 um tall (its pSD) for every Nx; it fits with the VCC rail above its ring |
| site | `UdselSite` 0.48 x 7.56 um | every cell width is a multiple of 0.48 um |
| rows | flip (MX) | VSS and VCC rails are shared by abutment |
| VSS rail | Metal1, y 0 .. 0.70 | covers the ring's bottom strip and its contacts |
| VCC rail | Metal1, y 7.16 .. 7.56 | 0.25 um above the ring's top Metal1 strap (M1.b 0.18) |
| rail Via1 rows | y 0.25 (VSS), 7.31 (VCC) | V1.a/2 + V1.c1 + Mn.b/2 from the row edge, so Metal2 of flipped neighbours keeps Mn.b |
| ptap ring | Activ 0.5 um: y 0.20..0.70 and 6.41..6.91, sides at x 0.20..0.70 and W-0.70..W-0.20 | the npn13G2's own contactless P+ ring has exactly this outline |
| pSD | 0.20 um beyond the ring Activ: y 0..0.90, 6.21..7.11 | as the npn13G2 ring; adjacent rows' pSD merge at the VSS edge |
| interior band | y 0.90 .. 6.21 (5.31 um) | rppd, HV MOS and NWell islands live here, inside the ring |
| Metal3 tracks | centres 0.21 + 0.42 k, k = 0..17, width Mn.a | tracks 0 and 17 take no Via2 (its Metal2 would come within Mn.b of the flipped row); track 1 is **VB**, run through the whole cell so the bias is continuous along a row |
| NWell | only inside the interior band, NW.f from the ring's P+ | PMOS bulks and ntap ties |

## How the cell ring and the device ring merge

The npn13G2 (ihp-gdsfactory, emitter_width 0.07) brings a contactless P+ substrate ring. The
template places every npn13G2 with its pSD from y = 0, so its ring's bottom and top strips lie
exactly on the cell ring's strips; the cell draws its ring strips over the full width, which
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
