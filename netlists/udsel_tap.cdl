* udsel_tap: substrate tie and NWell tie.
* ptap1: the cell's 0.5 um ptap ring on VSS, W = 3.84 um:
*   A = (W-0.4)*0.5*2 + 0.5*5.71*2 = 9.15 um2, P = 2(3.44+6.71) + 2(2.44+5.71) = 36.6 um
* ntap1: a 1.0 x 2.5 um N+ tie in NWell, strapped to VCC: A = 2.5 um2, P = 7 um.
.SUBCKT udsel_tap VCC VSS
R1 VCC well ntap1 A=2.5p P=7u
R2 VSS sub ptap1 A=9.15p P=36.6u
.ENDS udsel_tap
