* udsel_ef_x2 -- emitter-follower pair: Z = A - Vbe (data level -> select level)
* Followers Q1/Q2 (Nx=2), 4 mA tails Q3/Q4 (Nx=2); R1/R2 (75 ohm) drop 0.3 V so the
* tails stay well inside Vce 1.5 V.  The power-down devices (MPI2, MNP, MPS1/MPS2) are
* twice those of ef_x1 for twice the tail: with ef_x1's, the tail Q3 reached Vce 1.69 V
* in the PD transitions at VCC 2.75 V, slow 125 C (1.47 V with these).  PD: docs/supply.md.
.SUBCKT udsel_ef_x2 A_P A_N Z_P Z_N VB PD VCC VSS
*.pair Q1 Q2
*.match R1 R2
*.tail Q3
*.tail Q4
Q1 VCC A_P Z_P VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q2 VCC A_N Z_N VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q3 G_P TB TE VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q4 G_N TB TE VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
R1 Z_P G_P VSS rppd w=4u l=0.885u ps=0 b=0 m=1
R2 Z_N G_N VSS rppd w=4u l=0.885u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=8u l=0.4u ng=4 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
MPS1 TB PDB G_P VCC sg13_hv_pmos w=8u l=0.4u ng=4 m=1
MPS2 TB PDB G_N VCC sg13_hv_pmos w=8u l=0.4u ng=4 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=128u l=0.45u ng=64 m=1
.ENDS udsel_ef_x2
