* udsel_guard: a closed, contacted ptap guard ring on VSS (W = 3.84 um); VCC passes on its rail.
* ptap1: A = (W-0.4)*0.5*2 + 0.5*5.71*2 = 9.15 um2, P = 2(3.44+6.71) + 2(2.44+5.71) = 36.6 um
.SUBCKT udsel_guard VCC VSS
R1 VSS sub ptap1 A=9.15p P=36.6u
.ENDS udsel_guard
