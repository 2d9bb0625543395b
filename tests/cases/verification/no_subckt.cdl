* Not a netlist the deck can compare against: no .SUBCKT.
R1 A B sub rppd w=1u l=2u
