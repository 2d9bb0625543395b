* npn13G2 Nx=2 inside a ptap ring (VSS = substrate)
.SUBCKT npn2 C B E VSS
Q1 C B E VSS npn13G2 we=0.07u le=0.9u Nx=2 m=1
.ENDS
