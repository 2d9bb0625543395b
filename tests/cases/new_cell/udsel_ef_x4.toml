# udsel_ef_x4: what a person states about the cell; its circuit is udsel_ef_x4.cdl.

kind = "logic"
summary = "emitter-follower pair, Nx=4, four times the current"
function = "A_P"
swing = 0.36  # V, |V(Z_P) - V(Z_N)| active
standby = 100e-9  # A, VCC pin in power-down at 125 C, every corner

[ports]
A   = { dir = "input", role = "data", level = "data" }
Z   = { dir = "output", role = "data" }
VB  = { dir = "input", role = "bias" }
PD  = { dir = "input", role = "power-down", level = "cmos" }
VCC = { dir = "inout", role = "supply" }
VSS = { dir = "inout", role = "supply" }

[bench]
patterns = [
  { A = 1 },
  { A = 0 },
]
levels = ["PD"]

[timing]
initial = { A = 0 }
sequence = ["A=1*", "A=0*"]
