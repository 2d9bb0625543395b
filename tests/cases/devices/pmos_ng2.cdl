* sg13_hv_pmos W=2u (2 fingers of 1u) L=0.4u, bulk = its NWell tie B; the ptap ring VSS
.SUBCKT pmos_ng2 D G S B VSS
M1 D G S B sg13_hv_pmos w=2u l=0.4u ng=2 m=1
.ENDS
