* Engine test cell: two stacked differential pairs (Q1/Q2 over Q3/Q4), a tail Q5 and matched
* rppd loads R1/R2 -- the structure of a CML latch/mux without its power-down switches.
.SUBCKT udsel_test_stack A_P A_N B_P B_N Z_P Z_N VB VCC VSS
*.pair Q1 Q2
*.pair Q3 Q4
*.match R1 R2
*.tail Q5
Q1 Z_N A_P X VSS npn13G2 we=0.07u le=0.9u Nx=1
Q2 Z_P A_N X VSS npn13G2 we=0.07u le=0.9u Nx=1
Q3 X B_P T VSS npn13G2 we=0.07u le=0.9u Nx=1
Q4 Y B_N T VSS npn13G2 we=0.07u le=0.9u Nx=1
Q5 T VB VSS VSS npn13G2 we=0.07u le=0.9u Nx=1
R1 VCC Z_P VSS rppd w=2u l=1.115u
R2 VCC Z_N VSS rppd w=2u l=1.115u
.ENDS udsel_test_stack
