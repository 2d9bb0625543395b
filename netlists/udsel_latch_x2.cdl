* udsel_latch_x2 -- CML D latch, npn13G2 Nx=2, tail 4 mA, 90 ohm rppd loads
* Same circuit as udsel_latch_x1 with every npn, load, switch and pass scaled by 2 (the
* power-down devices as udsel_mux2_x2's): the retiming stage of a faster or more loaded path.
* CK high: transparent (Q = D, pair Q1/Q2); CK low: hold (cross-coupled Q3/Q4).
* D at data level, CK one emitter-follower level lower.  PD: docs/supply.md.
.SUBCKT udsel_latch_x2 D_P D_N CK_P CK_N Q_P Q_N VB PD VCC VSS
*.pair Q1 Q2
*.pair Q3 Q4
*.pair Q5 Q6
*.match R1 R2
*.tail Q7
Q1 Q_N D_P ED VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q2 Q_P D_N ED VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q3 Q_N Q_P EH VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q4 Q_P Q_N EH VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q5 ED CK_P TC VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q6 EH CK_N TC VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q7 TC TB TE VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
R1 VCC Q_P VSS rppd w=4u l=1.115u ps=0 b=0 m=1
R2 VCC Q_N VSS rppd w=4u l=1.115u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
MPS1 TB PDB TC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=64u l=0.45u ng=32 m=1
.ENDS udsel_latch_x2
