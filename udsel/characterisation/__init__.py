"""Pre-layout characterisation of Udsel cells with ngspice and the IHP SG13G2 models.

netlist  -- read the hand-written CDL netlists (LVS form) and emit ngspice subcircuits
spice    -- fill bench templates, run ngspice in batch, parse results, corners
benches  -- per-cell stimulus and checks (active swing, standby current, max Vce)
soa      -- full corner/temperature sweep, writes the table in docs/supply.md
"""
