* udsel_cmos2cml -- CMOS-to-CML select converter
* A (CMOS 0/VCC) -> inverters MP4/MN4 (AB), MP5/MN5 (AA) -> thick-oxide NMOS
* steering pair MN6/MN7 switching the 2 mA tail Q1 into 180 ohm loads R1/R2.
* The loads hang from VL = VCC - 2 mA * R3 (435 ohm), so Z sits at select level
* (one emitter-follower level below data) and drives mux S / latch CK directly.
* Z_P high when A high.  PD: docs/supply.md.
.SUBCKT udsel_cmos2cml A Z_P Z_N VB PD VCC VSS
*.pair MN6 MN7
*.match R1 R2
*.tail Q1
Q1 TC TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
R1 VL Z_P VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R2 VL Z_N VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R3 VCC VL VSS rppd w=2u l=3.08u ps=0 b=0 m=1
MP4 AB A VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MN4 AB A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP5 AA AB VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MN5 AA AB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN6 Z_P AB TC VSS sg13_hv_nmos w=16u l=0.45u ng=8 m=1
MN7 Z_N AA TC VSS sg13_hv_nmos w=16u l=0.45u ng=8 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TB VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MPS1 TB PDB TC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=32u l=0.45u ng=16 m=1
.ENDS udsel_cmos2cml
