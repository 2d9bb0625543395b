* udsel_mux2l_x1 -- 2:1 CML mux (Q1-Q7) followed by a retiming D latch (Q8-Q14)
* Y = S ? D1 : D0 (internal, data level); Z follows Y while CK is high, holds
* while CK is low.  Two Nx=1 tails (2 mA each) share TB, MNP and the switch
* MNSW; MPS1/MPS2 tie TB to each tail collector in PD (see udsel_mux2_x1).
.SUBCKT udsel_mux2l_x1 D0_P D0_N D1_P D1_N S_P S_N CK_P CK_N Z_P Z_N VB PD VCC VSS
*.pair Q1 Q2
*.pair Q3 Q4
*.pair Q5 Q6
*.pair Q8 Q9
*.pair Q10 Q11
*.pair Q12 Q13
*.match R1 R2
*.match R3 R4
*.tail Q7
*.tail Q14
Q1 Y_N D0_P E0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Y_P D0_N E0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Y_N D1_P E1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Y_P D1_N E1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 E1 S_P TCM VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 E0 S_N TCM VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 TCM TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q8 Z_N Y_P ED VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q9 Z_P Y_N ED VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q10 Z_N Z_P EH VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q11 Z_P Z_N EH VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q12 ED CK_P TCL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q13 EH CK_N TCL VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q14 TCL TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
R1 VCC Y_P VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R2 VCC Y_N VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R3 VCC Z_P VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R4 VCC Z_N VSS rppd w=2u l=1.115u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
MPS1 TB PDB TCM VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MPS2 TB PDB TCL VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=64u l=0.45u ng=32 m=1
.ENDS udsel_mux2l_x1
