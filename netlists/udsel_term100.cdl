* udsel_term100 -- 100 ohm across the line (Z_P-Z_N), open in PD
* R1 - MP1 - R2 in series; the thick-oxide PMOS MP1 (gate PD) is part of the
* 100 ohm (rppd 2 x 30 ohm + Ron), see docs/supply.md for the measured value.
.SUBCKT udsel_term100 Z_P Z_N PD VCC VSS
*.match R1 R2
R1 Z_P M1 VSS rppd w=5u l=0.31u ps=0.18u b=0 m=1
R2 Z_N M2 VSS rppd w=5u l=0.31u ps=0.18u b=0 m=1
MP1 M1 PD M2 VCC sg13_hv_pmos w=160u l=0.4u ng=80 m=1
.ENDS udsel_term100
