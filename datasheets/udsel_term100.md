# udsel_term100

100 ohm rppd across the line, open in PD. Area 783.82 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate.

| standby current, 125 C | typ | slow | fast | note |
|---|---|---|---|---|
| VCC pin, PD = VCC | 336 pA | 314 pA | 363 pA | limit 100 nA: pass |

Measured with ngspice on the **extracted** layout (klayout-pex 2.5D, CC), DC operating point; PD = VCC, each line pin held at VCC - 0.3 V (the line common mode) through 10 kohm.

Not measured on the extracted layout: resistance values and wake-up time (docs/rppd.md and docs/supply.md give them from the netlists).
