* udsel_replica -- replica bias: VB such that one Nx=1 tail makes 0.36 V on a 180 ohm load
* Q1 is a tail replica (base pass MNP, emitter switch MNSW as in the logic cells),
* diode-connected through MNO/MNP; follower Q4 feeds it through the replica load R1
* (180 ohm, the logic-cell load).  Pair Q2/Q3 compares X = VCC - R1*I with
* VREF = VCC - 0.36 V (divider R5 / R6+R7) and drives Q4, so I*R1 = 0.36 V.
* PD: MPS1 ties Q1 base to collector (fast inverter PDB) before the slow PDS opens
* MNSW/MNAX; MNO isolates VB, weak MNPD pulls VB to VSS.
.SUBCKT udsel_replica VB PD VCC VSS
*.pair Q2 Q3
*.tail Q1
Q1 VBI TBR TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q2 VCC X EA VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q3 Y VREF EA VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
Q4 X Y VBI VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
R1 VCC X VSS rppd w=2u l=1.115u ps=0 b=0 m=1
R5 VCC VREF VSS rppd w=1u l=2.67u ps=0 b=0 m=1
* R6..R8 (2072 ohm each) are two series units that fit the 5.31 um interior band:
* 2 x (260 * 1.855/0.5 + 35/0.5) = 2069 ohm (-0.15 %)
R6A VREF R6M VSS rppd w=0.5u l=1.855u ps=0 b=0 m=1
R6B R6M N1 VSS rppd w=0.5u l=1.855u ps=0 b=0 m=1
R7A N1 R7M VSS rppd w=0.5u l=1.855u ps=0 b=0 m=1
R7B R7M NA VSS rppd w=0.5u l=1.855u ps=0 b=0 m=1
R8A EA R8M VSS rppd w=0.5u l=1.855u ps=0 b=0 m=1
R8B R8M NA VSS rppd w=0.5u l=1.855u ps=0 b=0 m=1
R9 VCC Y VSS rppd w=0.5u l=2.8u ps=0 b=0 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDS PD VCC VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNI2 PDS PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
MNP VB PDS TBR VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MPS1 TBR PDB VBI VCC sg13_hv_pmos w=4u l=0.4u ng=2 m=1
MNSW TE PDS VSS VSS sg13_hv_nmos w=32u l=0.45u ng=16 m=1
MNAX NA PDS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10 m=1
MNO VBI PDS VB VSS sg13_hv_nmos w=4u l=0.45u ng=2 m=1
MNPD VB PD VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
.ENDS udsel_replica
