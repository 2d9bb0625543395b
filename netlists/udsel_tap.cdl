* udsel_tap: substrate tie (the cell's ptap ring, on VSS) and NWell tie (ntap, on VCC).
* Ties are not devices: the netlist has only the two supply pins.
.SUBCKT udsel_tap VCC VSS
.ENDS udsel_tap
