* udsel_mux2_x4 -- 2:1 CML mux, npn13G2 Nx=4, tail 8 mA, 45 ohm loads
* Each load is two 90 ohm rppd units in parallel (R1||R3 on Z_P, R2||R4 on Z_N).
* Z = S ? D1 : D0.  PD scheme: see udsel_mux2_x1 and docs/supply.md.
.SUBCKT udsel_mux2_x4 D0_P D0_N D1_P D1_N S_P S_N Z_P Z_N VB PD VCC VSS
*.pair Q1 Q2
*.pair Q3 Q4
*.pair Q5 Q6
*.match R1 R2 R3 R4
*.tail Q7
Q1 Z_N D0_P E0 VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q2 Z_P D0_N E0 VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q3 Z_N D1_P E1 VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q4 Z_P D1_N E1 VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q5 E1 S_P TC VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q6 E0 S_N TC VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
Q7 TC TB TE VSS npn13G2 we=0.07u le=0.9u Nx=4 m=1
R1 VCC Z_P VSS rppd w=4u l=1.115u ps=0 b=0 m=1
R2 VCC Z_N VSS rppd w=4u l=1.115u ps=0 b=0 m=1
R3 VCC Z_P VSS rppd w=4u l=1.115u ps=0 b=0 m=1
R4 VCC Z_N VSS rppd w=4u l=1.115u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=8u l=0.4u ng=4 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
MPS1 TB PDB TC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=128u l=0.45u ng=64 m=1
.ENDS udsel_mux2_x4
