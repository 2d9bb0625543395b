* udsel_mux2_x1 -- 2:1 CML mux, npn13G2 Nx=1, tail 2 mA, 180 ohm rppd loads
* Z = S ? D1 : D0.  Data at VCC-0.18 V, select one emitter-follower level lower.
* PD (active high, CMOS 0/VCC) -- the tail unit of every Udsel logic cell:
*   MPI1/MNI1: PDB = NOT PD (fast), MPI2/MNI2: PDS = NOT PD (slow fall, fast rise).
*   MNSW (gate PDS, 16 x 2 um fingers per tail Nx) opens the tail emitter path and
*   is the tail degeneration when on; MNP (gate PDS) isolates the tail base from VB;
*   MPS1 (gate PDB) ties the tail base to its collector first.  In PD every npn
*   floats with Vce ~ one leakage Vbe, no static path (SOA: docs/supply.md).
.SUBCKT udsel_mux2_x1 D0_P D0_N D1_P D1_N S_P S_N Z_P Z_N VB PD VCC VSS
*.pair Q1 Q2
*.pair Q3 Q4
*.pair Q5 Q6
*.match R1 R2
*.tail Q7
Q1 Z_N D0_P E0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 Z_P D0_N E0 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Z_N D1_P E1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 Z_P D1_N E1 VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q5 E1 S_P TC VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q6 E0 S_N TC VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q7 TC TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
R1 VCC Z_P VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R2 VCC Z_N VSS rppd w=2u l=1.115u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MPS1 TB PDB TC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=32u l=0.45u ng=16 m=1
.ENDS udsel_mux2_x1
