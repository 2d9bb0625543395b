* Same as rppd_match.cdl with a wrong width: LVS must report a mismatch.
.SUBCKT rppd_lvs A B
R1 A B sub rppd w=2u l=2u
.ENDS
