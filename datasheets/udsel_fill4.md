# udsel_fill4

filler, 4 sites (1.92 um): closes a gap in a Udsel row. Area 14.52 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate.

Standby: nothing to simulate. The cell holds no device: its rails and pSD only (LVS: abutted to the tap cell, udsel.flow.checks).

