# udsel_tap

substrate (ptap) and NWell (ntap) ties. Area 29.03 um² (width x 7.56 um, from the GDS boundary). No logic: no timing, swing or toggle rate.

Standby: not simulated. The cell holds only ntap1/ptap1 ties, which the kit models as resistors without the NWell-substrate junction, so its extracted netlist has no VCC-VSS path to measure.

Not measured on the extracted layout: resistance values and wake-up time (docs/rppd.md and docs/supply.md give them from the netlists).
