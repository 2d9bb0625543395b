# udsel_bias

switchable tail-current bias. Area 518.92 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate.

| standby current, 125 C | typ | slow | fast | note |
|---|---|---|---|---|
| VCC pin, PD = VCC | 1.67 nA | 610 pA | 5.41 nA | limit 100 nA: pass |

Measured with ngspice on the **extracted** layout (klayout-pex 2.5D, CC), DC operating point; PD = VCC, VB loaded by 1 Gohm to VSS (the cell pulls VB low itself).

Not measured on the extracted layout: resistance values and wake-up time (docs/rppd.md and docs/supply.md give them from the netlists).
