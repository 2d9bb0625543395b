# Solver cost per cell

Measured by `python -m udsel.flow.cost` on one core of this machine (x86_64),
single-worker CP-SAT with a deterministic time limit of 1 + 0.25 x devices seconds, split
between the width phase and the wirelength phase; z3 for routing. Total includes device
generation (ihp-gdsfactory) and writing the layout.

| devices | cell | width um | placement s | status | routing s | nets | total s |
|---:|---|---:|---:|---|---:|---:|---:|
| 1 | udsel_decap | 9.60 | 0.0 | optimal | 0.00 | 0 | 25.1 |
| 8 | udsel_term100 | 103.68 | 0.8 | optimal | 0.07 | 5 | 2.6 |
| 8 | udsel_term50 | 103.68 | 0.6 | optimal | 0.05 | 4 | 2.4 |
| 11 | udsel_bias | 68.64 | 13.8 | feasible | 0.11 | 8 | 14.7 |
| 11 | udsel_drv_x2 | 87.84 | 2.2 | optimal | 0.14 | 12 | 3.0 |
| 12 | udsel_drv_x4 | 157.92 | 2.2 | optimal | 0.08 | 12 | 3.7 |
| 14 | udsel_ef_x1 | 93.12 | 4.0 | optimal | 0.26 | 12 | 6.0 |
| 14 | udsel_ef_x2 | 131.04 | 3.0 | optimal | 0.33 | 12 | 5.1 |
| 16 | udsel_latch_x1 | 93.60 | 2.4 | optimal | 0.13 | 15 | 3.3 |
| 16 | udsel_mux2_x1 | 93.60 | 10.0 | feasible | 0.18 | 17 | 11.3 |
| 16 | udsel_mux2_x2 | 127.68 | 4.2 | optimal | 0.33 | 17 | 6.4 |
| 17 | udsel_cmos2cml | 84.96 | 20.2 | feasible | 0.16 | 13 | 21.2 |
| 18 | udsel_mux2_x4 | 196.80 | 5.9 | optimal | 0.36 | 17 | 8.6 |
| 23 | udsel_replica | 97.92 | 17.5 | feasible | 0.46 | 16 | 20.6 |
| 26 | udsel_mux2l_x1 | 167.52 | 27.2 | feasible | 0.49 | 24 | 29.0 |
| 36 | udsel_mux4_x1 | 239.52 | 14.2 | optimal | 2.02 | 33 | 18.3 |

Growth: placement time follows its deterministic limit (linear in the device count)
when the model is not proved optimal earlier; routing stays near a second up to 36
devices. Every cell is under the 30 s goal in this run (the first row carries the one-time
import of ihp-gdsfactory).
