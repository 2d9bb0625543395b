# udsel_decap

thick-oxide MOS decoupling VCC-VSS. Area 72.58 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate.

| standby current, 125 C | typ | slow | fast | note |
|---|---|---|---|---|
| VCC pin, no PD | 0.014 fA | 0.014 fA | 0.014 fA | limit 100 nA: pass |

Measured with ngspice on the **extracted** layout (klayout-pex 2.5D, CC), DC operating point; VCC to VSS, no power-down pin.

Not measured on the extracted layout: resistance values and wake-up time (docs/rppd.md and docs/supply.md give them from the netlists).
