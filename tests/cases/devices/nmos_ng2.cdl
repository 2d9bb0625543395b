* sg13_hv_nmos W=2u (2 fingers of 1u) L=0.45u, bulk = substrate (VSS ring)
.SUBCKT nmos_ng2 D G S VSS
M1 D G S VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1
.ENDS
