* udsel_decap: thick-oxide NMOS gate capacitance between VCC (gate) and VSS (source, drain,
* bulk). VCC is 2.5 V, so the gate oxide must be the thick one (sg13_hv_nmos).
.SUBCKT udsel_decap VCC VSS
M1 VSS VCC VSS VSS sg13_hv_nmos m=1 w=8u l=1u ng=4
.ENDS udsel_decap
