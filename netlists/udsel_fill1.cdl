* udsel_fill1: filler, 1 UdselSite wide, no device: the rails and the ring strips' pSD.
.SUBCKT udsel_fill1 VCC VSS
.ENDS udsel_fill1
