"""Characterisation of Udsel cells with ngspice and the IHP SG13G2 models.

spice      -- fill bench templates, run ngspice in batch, parse results, corners
benches    -- pre-layout per-cell stimulus and checks (active swing, standby current, max Vce)
soa        -- full corner/temperature sweep, writes the table in docs/supply.md
checks     -- static checks of the hand-written netlists
timing     -- post-layout NLDM, toggle rate, standby and wake-up on the extracted cells
functional -- extracted cells against the Verilog models, bit for bit
compare    -- operating points of extracted vs hand-written netlists
"""
