* udsel_drv_x2 -- CML line driver, open-collector outputs, Hi-Z in PD
* Switching pair Q1/Q2 (Nx=2) driven straight from A (data level), tail Q3 (4 mA).
* 75 ohm (R1) between the pair emitters and the tail
* collector drops 0.3 V so the tail stays well inside Vce 1.5 V.
* Z_P/Z_N are the pair collectors and need udsel_term50 on the line:
* one term50 (50 ohm per side): 0.2 V single-ended line swing.
* Two drivers may share the line; the one in PD is Hi-Z (docs/supply.md).
.SUBCKT udsel_drv_x2 A_P A_N Z_P Z_N VB PD VCC VSS
*.pair Q1 Q2
*.tail Q3
Q1 Z_N A_P EP VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q2 Z_P A_N EP VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
Q3 TC TB TE VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
R1 EP TC VSS rppd w=4u l=0.885u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
MPS1 TB PDB TC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=64u l=0.45u ng=32 m=1
.ENDS udsel_drv_x2
