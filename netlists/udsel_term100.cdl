* udsel_term100 -- 100 ohm across the line (Z_P-Z_N), open in PD
* Z_P - (R1||R3) - MP1 - (R2||R4) - Z_N: 2 x 30 ohm rppd (two 60 ohm units in
* parallel per side) plus the on-resistance of the thick-oxide PMOS MP1 (gate PD,
* ~40 ohm at a 2.2 V line common mode).  MP1 is part of the 100 ohm; its share
* moves with corner and temperature (measured values in docs/supply.md).
.SUBCKT udsel_term100 Z_P Z_N PD VCC VSS
*.match R1 R2 R3 R4
R1 Z_P M1 VSS rppd w=5u l=0.885u ps=0 b=0 m=1
R3 Z_P M1 VSS rppd w=5u l=0.885u ps=0 b=0 m=1
R2 Z_N M2 VSS rppd w=5u l=0.885u ps=0 b=0 m=1
R4 Z_N M2 VSS rppd w=5u l=0.885u ps=0 b=0 m=1
* MP1 (160 um) is four parallel 40 um devices, each with its own NWell tie within LU.a:
MP1A M1 PD M2 VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
MP1B M1 PD M2 VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
MP1C M1 PD M2 VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
MP1D M1 PD M2 VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
.ENDS udsel_term100
