# udsel_term50

2 x 50 ohm rppd to VCC, open in PD. Area 783.82 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate.

| standby current, 125 C | typ | slow | fast | note |
|---|---|---|---|---|
| VCC pin, PD = VCC | 5.24 nA | 1.7 nA | 17.4 nA | limit 100 nA: pass |

Measured with ngspice on the **extracted** layout (klayout-pex 2.5D, CC), DC operating point; PD = VCC, each line pin held at VCC - 0.3 V (the line common mode) through 10 kohm.

Not measured on the extracted layout: resistance values and wake-up time (docs/rppd.md and docs/supply.md give them from the netlists).
