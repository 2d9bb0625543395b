* udsel_fill4: filler, 4 UdselSite wide, no device: the rails and the ring strips' pSD.
.SUBCKT udsel_fill4 VCC VSS
.ENDS udsel_fill4
