# udsel_fill2

filler, 2 sites (0.96 um): closes a gap in a Udsel row. Area 7.26 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate.

Standby: nothing to simulate. The cell holds no device: its rails and pSD only (LVS: abutted to the tap cell, udsel.flow.checks).

