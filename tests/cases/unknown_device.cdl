* A device model the library does not know.
.SUBCKT unknown_device A Z VCC VSS
X1 A Z VCC VSS sg13_lv_fancy w=1u l=0.13u
.ENDS unknown_device
