* udsel_fill8: filler, 8 UdselSite wide, no device: the rails and the ring strips' pSD.
.SUBCKT udsel_fill8 VCC VSS
.ENDS udsel_fill8
