* A cell added by a test (tests/test_new_cell.py): netlist and record only.
* udsel_ef_x4 -- emitter-follower pair: Z = A - Vbe (data level -> select level)
* Followers Q1/Q2 (Nx=4), 8 mA tails Q3/Q4 (Nx=4); R1/R2 (43 ohm) drop 0.34 V so the
* tails stay well inside Vce 1.5 V.  PD: docs/supply.md.
.SUBCKT udsel_ef_x4 A_P A_N Z_P Z_N VB PD VCC VSS
*.pair Q1 Q2
*.match R1 R2
*.tail Q3
*.tail Q4
Q1 VCC A_P Z_P VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q2 VCC A_N Z_N VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q3 G_P TB TE VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q4 G_N TB TE VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
R1 Z_P G_P VSS rppd w=5u l=0.55u ps=0 b=0 m=1
R2 Z_N G_N VSS rppd w=5u l=0.55u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
MPS1 TB PDB G_P VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MPS2 TB PDB G_N VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
* MNSW (256 um) is two 128 um halves: the device generator takes at most 64 fingers
MNSWA TE PDS VSS VSS sg13_hv_nmos w=128u l=0.45u ng=64 m=1
MNSWB TE PDS VSS VSS sg13_hv_nmos w=128u l=0.45u ng=64 m=1
.ENDS udsel_ef_x4
