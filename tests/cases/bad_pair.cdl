* A pair whose halves differ (Nx 1 vs Nx 2): the spec reader must refuse it.
.SUBCKT bad_pair A_P A_N Z_P Z_N VCC VSS
Q1 Z_N A_P T VSS npn13G2 we=0.07u le=0.9u Nx=1
Q2 Z_P A_N T VSS npn13G2 we=0.07u le=0.9u Nx=2
*.pair Q1 Q2
.ENDS bad_pair
