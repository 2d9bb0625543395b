* udsel_mux4_x1 -- 4:1 CML mux as a tree of three Nx=1 mux2 cores (2 mA each)
* YA = S0 ? D1 : D0,  YB = S0 ? D3 : D2,  Z = S1 ? YB : YA.
* Internal YA/YB are at data level (180 ohm loads to VCC), so the output core
* sees them exactly like D inputs.  The three tails share TB, the base pass MNP
* and the emitter switch MNSW; MPS1/MPS2/MPS3 tie TB to each tail collector in PD
* (tail unit as in udsel_mux2_x1, docs/supply.md).
.SUBCKT udsel_mux4_x1 D0_P D0_N D1_P D1_N D2_P D2_N D3_P D3_N S0_P S0_N S1_P S1_N Z_P Z_N VB PD VCC VSS
* Nine pairs in one row: each pair mirrors about its own centre (local symmetry), so the
* cores' internal nets stay local instead of all crossing the cell axis.
*.symmetry local
*.pair Q1 Q2
*.pair Q3 Q4
*.pair Q5 Q6
*.pair Q8 Q9
*.pair Q10 Q11
*.pair Q12 Q13
*.pair Q15 Q16
*.pair Q17 Q18
*.pair Q19 Q20
*.match R1 R2
*.match R3 R4
*.match R5 R6
*.tail Q7
*.tail Q14
*.tail Q21
Q1 YA_N D0_P EA0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 YA_P D0_N EA0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 YA_N D1_P EA1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 YA_P D1_N EA1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 EA1 S0_P TCA VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 EA0 S0_N TCA VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 TCA TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q8 YB_N D2_P EB0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q9 YB_P D2_N EB0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q10 YB_N D3_P EB1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q11 YB_P D3_N EB1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q12 EB1 S0_P TCB VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q13 EB0 S0_N TCB VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q14 TCB TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q15 Z_N YA_P EZ0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q16 Z_P YA_N EZ0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q17 Z_N YB_P EZ1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q18 Z_P YB_N EZ1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q19 EZ1 S1_P TCZ VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q20 EZ0 S1_N TCZ VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q21 TCZ TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
R1 VCC YA_P VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R2 VCC YA_N VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R3 VCC YB_P VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R4 VCC YB_N VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R5 VCC Z_P VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R6 VCC Z_N VSS rppd w=2u l=1.115u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=6u l=0.4u ng=3 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=6u l=0.45u ng=3 m=1
MPS1 TB PDB TCA VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MPS2 TB PDB TCB VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MPS3 TB PDB TCZ VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=96u l=0.45u ng=48 m=1
.ENDS udsel_mux4_x1
