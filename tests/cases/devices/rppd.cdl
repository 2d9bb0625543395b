* rppd w=0.5u l=0.5u, pins A (bottom) and B (top), inside a ptap ring (VSS = substrate)
.SUBCKT rppd A B VSS
R1 A B VSS rppd w=0.5u l=0.5u ps=0 b=0 m=1
.ENDS
