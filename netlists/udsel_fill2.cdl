* udsel_fill2: filler, 2 UdselSite wide, no device: the rails and the ring strips' pSD.
.SUBCKT udsel_fill2 VCC VSS
.ENDS udsel_fill2
