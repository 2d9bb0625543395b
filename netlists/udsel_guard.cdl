* udsel_guard: a closed, contacted ptap guard ring on VSS; no devices.
.SUBCKT udsel_guard VCC VSS
.ENDS udsel_guard
