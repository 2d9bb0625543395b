* npn13G2 Nx=1 inside a ptap ring (VSS = substrate)
.SUBCKT npn1 C B E VSS
Q1 C B E VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
.ENDS
