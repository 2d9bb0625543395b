* One rppd poly resistor, w=1u l=2u, terminals A and B labelled on Metal1.
* Syntax as in the kit's LVS unit tests: Rname n1 n2 <sub> rppd <params>.
.SUBCKT rppd_lvs A B
R1 A B sub rppd w=1u l=2u
.ENDS
