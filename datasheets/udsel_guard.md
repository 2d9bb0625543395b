# udsel_guard

Area 29.03 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate. Not measured on the extracted layout: standby current, resistance values, wake-up time (see docs/supply.md for the pre-layout values).
