* udsel_term50 -- 2 x 50 ohm rppd from the line to VCC, open in PD
* Each leg is two 100 ohm units in parallel (R1||R3 on Z_P, R2||R4 on Z_N) to a
* common node VT; one thick-oxide PMOS MP1 (gate PD) connects VT to VCC.  The
* differential (odd-mode) termination is the rppd alone; MP1 only carries the
* constant line current and lowers the line common mode (docs/supply.md).
.SUBCKT udsel_term50 Z_P Z_N PD VCC VSS
*.match R1 R2 R3 R4
R1 VT Z_P VSS rppd w=5u l=1.65u ps=0 b=0 m=1
R2 VT Z_N VSS rppd w=5u l=1.65u ps=0 b=0 m=1
R3 VT Z_P VSS rppd w=5u l=1.65u ps=0 b=0 m=1
R4 VT Z_N VSS rppd w=5u l=1.65u ps=0 b=0 m=1
* MP1 (160 um) is four parallel 40 um devices, each with its own NWell tie within LU.a:
MP1A VT PD VCC VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
MP1B VT PD VCC VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
MP1C VT PD VCC VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
MP1D VT PD VCC VCC sg13_hv_pmos w=40u l=0.4u ng=20 m=1
.ENDS udsel_term50
