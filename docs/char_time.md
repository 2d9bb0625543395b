# Characterisation time (specification §12.2)

Where the time of `udsel characterise` and of the report steps of `make library` goes, and what
was done about it. Every ngspice run can be logged: `UDSEL_SPICE_LOG=FILE` appends one JSON
line per run (bench, cell, condition, wall seconds, rows written; udsel.characterisation.spice).
The machine is an 8-vCPU VM shared with other sessions: during these measurements its load
average was 11 to 19, so a wall second here is about two of an idle core. Compare run counts
and ratios; the 2-core wall times of `make library` and `make test` are in the README.

## Before (ba4395e)

Measured with `udsel characterise udsel_mux2_x1 udsel_latch_x1 udsel_drv_x2 --jobs 3`
(load 11-14), counts from the code for the rest:

| bench (job) | runs per job | jobs (12 cells) | runs | one run here | rows per run |
|---|---|---|---|---|---|
| latch checks (setup/hold x rise/fall x 3 CK slews, bisection 12-13 runs each; CK pulse width) | 174 | 15 (5 inputs x 3 conditions) | 2610 | 4.0-4.4 s (latch_x1), about 10 s (mux2l_x1) | 1800 (0.9 ns at 0.5 ps) |
| delay/transition/energy tables (3 slews x 3 loads) | 9 | 36 | 324 | 18-21 s (mux2_x1) | 10900 |
| three-state tables | 9 | 6 | 54 | | 16000 |
| datasheet: standby DC, wake-up (81 ns at 5 ps), toggle sweep (up to 10 frequencies) | 2 + up to 10 | 36 + 24 (typ125, fast125) | about 400 (counted) | | 16000 (wake-up) |
| pre-layout cell bench (leakage, SOA, supply range) | 1 | 90 + 90 + 405 | 585 | 2.2-2.8 s CPU (mux2_x1: DC sweeps 0.27 s, transient 2.6 s) | 8600 |
| eye rate searches (4) and fixed-rate eyes (4) | 7-10 | 4 + 4 | 37 (docs/eye.md) | | |

latch_x1's checks alone: 174 runs per condition, 696-764 s of ngspice per condition here.

## What changed

Each of these leaves every number the same (the regeneration below shows it):

| change | effect |
|---|---|
| ngspice keeps only the vectors a bench reads (`save`, timing decks and eye) | waveforms byte-identical (checked on a mux2_x1 grid run); user time 3-9 % lower (four pairs of runs), memory 80 MB -> 21 MB per run |
| latch checks start from the committed Liberty value | the search tests the final bisection interval around that value and widens it along the bisection's own nested intervals until the criterion fails at its low end and passes at its high end; for a monotone criterion the plain bisection passes through that interval, so the result is the same float. 3 runs per setup search instead of 12 (4 instead of 13 for hold, with its undisturbed run). latch_x1 typ: 54 runs instead of 174, every entry equal to the committed one. tests/test_constraints.py: 3000 random cases, and on the extracted latch from a damaged entry |
| toggle-rate sweep starts at the committed datasheet rate | the pair of sweep frequencies around it is run and moved until the lower passes and the upper fails: the full sweep's pair where the ratio crosses 70 % once, so the same float; 2 runs instead of up to 10, 1 for "> 64 GHz" (tests/test_datasheets.py) |
| eye rate sweep entered at the documented rate | same pair, same bisections, same rate and eye figures; 24 runs instead of 37 (docs/eye.md regenerated; tests/test_eye.py runs the sweep from 20 Gb/s) |
| typ125/fast125 datasheet benches: standby only | the wake-up transient (16000 steps) there was never read: 24 runs fewer |
| pre-layout benches kept by deck content (build/spice_cache) | the leakage report, the SOA report and the supply range ran the same 90 nominal-supply benches three times; now once (585 -> 405 runs), and their tests share them too |
| one process queue for all characterisation jobs, longest first | a datasheet bench joins when its delay tables are done; no stage barrier |
| extractions on `--jobs` processes | kpex runs on one core (mux4_x1: 21 s user in 36 s) |

A starting point from the committed files costs runs, never a value: a wrong committed entry
makes the search widen (more runs) and still end on the plain bisection's result, which then
differs from the committed entry in the byte-for-byte comparison.

## After: a full regeneration

`udsel characterise --jobs 4` from an empty results cache with this code, 2026-12-17 (load
11-19 on the 8 vCPUs): every one of lib/udsel_typ.lib, udsel_slow.lib, udsel_fast.lib and the
23 datasheets came out **byte-identical** to the committed files (ba4395e). Wall time 71 min,
then a restart to take the toggle-rate hints in (the three-state and datasheet jobs running
then were run again; those 10 runs are left out below), 28.6 min: about 100 min on 4 jobs
here. 1253 ngspice runs, 21709 s of ngspice (wall seconds of the runs, 4 at a time):

| bench | runs | ngspice s | share | s per run | rows per run |
|---|---|---|---|---|---|
| delay/transition/energy tables (lib) | 324 | 7462 | 34.4 % | 23.0 | 8514 |
| three-state tables | 54 | 6010 | 27.7 % | 111.3 | 16044 |
| latch checks | 704 | 5423 | 25.0 % | 7.7 | 1805 |
| datasheet benches (standby DC, wake-up, toggle) | 156 | 2810 | 12.9 % | 18.0 | 5661 |
| standby of the cells without logic (DC) | 15 | 5 | 0.0 % | 0.3 | - |

| cell | runs | ngspice s | share |
|---|---|---|---|
| udsel_mux2l_x1 | 437 | 4900 | 22.6 % |
| udsel_drv_x4 | 68 | 4866 | 22.4 % |
| udsel_drv_x2 | 68 | 2600 | 12.0 % |
| udsel_mux4_x1 | 41 | 1919 | 8.8 % |
| udsel_latch_x2 | 187 | 1714 | 7.9 % |
| udsel_mux2_x4 | 38 | 1247 | 5.7 % |
| udsel_latch_x1 | 203 | 1232 | 5.7 % |
| udsel_mux2_x2 | 40 | 993 | 4.6 % |
| udsel_mux2_x1 | 41 | 846 | 3.9 % |
| udsel_cmos2cml | 39 | 729 | 3.4 % |
| udsel_ef_x2 | 38 | 359 | 1.7 % |
| udsel_ef_x1 | 38 | 300 | 1.4 % |
| bias, replica, term50, term100, decap | 15 | 5 | 0.0 % |

Per condition: typ 7138 s, slow 7258 s, fast 7257 s (a third each); typ125 and fast125 28 s
each. Python around the runs (netlists, waveform parsing, writers) is small beside ngspice:
the restart took 1715 s on 4 processes for 6622 s of ngspice (1655 s per process); the rest
is the tail (the last three-state job ran alone for its last minutes).

The same code before these changes, counted: 2610 check runs instead of 704, about 300 toggle
runs instead of 72, 24 more wake-up transients; at this regeneration's time per run that is
about 42000 s of ngspice instead of 21709 s (1.9x). The three-state tables (drivers, 16000
steps with the line and its terminations) and the delay tables are now 62 % of it.

## The report steps of `make library`

Run one after the other in the worktree on 2 jobs, 2026-12-17 10:44-11:12 (load average
10-16), as `make library` runs them; docs/rppd.md, balance.md, leakage.md and supply.md came out as committed, docs/eye.md with
its new run count (and its note on the sweep), every figure as before:

| step | ngspice runs | wall |
|---|---|---|
| eye | 24 (was 37) | 226 s |
| rppd | 7 | 2 s |
| balance | - | 0 s |
| leakage | 90 cell benches, 6 decap, 18 kit-cell | 342 s |
| SOA | 54 input-level sweeps; its 90 cell benches from the leakage step's | 10 s |
| supply range | 337 for its 315 new benches (solver-option retries included); its 90 nominal-supply benches from the leakage step's | 1095 s |

## What is left, and why it stays

* The delay tables' and three-state tables' transients (62 % above) are the measurement
  itself: their maximum step is ramp/20 (0.83 ps at the 0.01 ns slew) and 2 ps, the
  resolution the committed tables were made with; a coarser step changes the 6-digit
  entries. The latch checks are at 3-4 runs per search, each run the 0.9 ns the criterion
  needs.
* Not tried: sharing operating points between the 9 runs of a table (each run solves its
  own; whether an `.ic` from another run reproduces the last digit is not measured).
* The supply-range bench's transient (84-120 ns at a 10 ps maximum step) holds the Vce peaks
  that docs/supply.md reports (the worst Vce of 13 of 14 cells comes from the transient).
  Measured on udsel_mux2_x1, typ 27 C, VCC 2.5 V (peak Vce of q5, user CPU):

  | stepping | CPU | Vce q5 peak | Vce q6 peak |
  |---|---|---|---|
  | max step 2 ps | 9.4 s | 1.38897 V | 1.36041 V |
  | max step 5 ps | 4.3 s | 1.38823 V | 1.35965 V |
  | max step 10 ps (as committed; 8588 points) | 2.2 s | 1.38571 V | 1.35711 V |
  | max step 50 ps (1879 points) | 1.1 s | 1.37148 V | 1.34287 V |
  | max step 1 ns, reltol 1e-4 | 0.7 s | 1.34320 V | 1.33409 V |
  | max step 1 ns, trtol 1 | 0.5 s | 1.37004 V | 1.34988 V |

  Error-controlled steps are 3-4x faster but miss the peaks by up to 43 mV (the 10 ps grid is
  itself 3 mV below a 2 ps one), so the step stays.

## On the kit-edge layouts (2026-12-17)

`UDSEL_SPICE_LOG=... udsel characterise --jobs 8` at eb33ec7, empty results cache, the 25 cells
whose layouts had moved started from hints of the earlier layouts (so the checks' searches
widened: 1723 check runs): 1954 s wall, 2631 ngspice runs, 14834 s of ngspice (8 at once, the
machine otherwise idle).

| bench | runs | ngspice s | share |
|---|---|---|---|
| latch and flip-flop checks | 1723 | 4651 | 31.4 % |
| delay/transition/energy tables | 432 | 4572 | 30.8 % |
| three-state tables | 54 | 2529 | 17.0 % |
| datasheet benches | 233 | 1858 | 12.5 % |
| divider input range | 174 | 1221 | 8.2 % |
| standby of the cells without logic | 15 | 3 | 0.0 % |

Most ngspice time per cell: udsel_drv_x4 2246 s, udsel_dff_x1 2154 s, udsel_mux2l_x1 1678 s,
udsel_latch_x2 1440 s, udsel_div2_x1 1428 s. `make regenerate JOBS=6` afterwards, with every
hint equal to the committed value, took 40 min wall and reproduced every file
(docs/regeneration.md).

## Error-controlled table benches: measured, not adopted (2026-12-18)

Reference: `UDSEL_SPICE_LOG=... udsel characterise udsel_mux2_x1 udsel_drv_x2 udsel_latch_x1
--conds typ,slow,fast --out DIR --cache EMPTY --jobs 3` at dcd9715 (the log now
holds each run's CPU seconds, read from the worker's finished children), on 3 of the 8 cores
beside a `.ci/run` and other runs: 1434 s wall, 309 ngspice runs, 4078 s of ngspice CPU; the
three libraries came out byte-identical to the committed ones. CPU per cell and bench:

| cell | bench | runs | CPU s | s per run |
|---|---|---|---|---|
| udsel_mux2_x1 | delay/transition/energy tables (and the swing run) | 33 | 560 | 17.0 |
| udsel_mux2_x1 | standby DC and the 81 ns wake-up | 8 | 85 | - |
| udsel_drv_x2 | delay/transition/energy tables | 33 | 318 | 9.6 |
| udsel_drv_x2 | three-state tables | 30 | 2092 | 69.7 |
| udsel_latch_x1 | delay/transition/energy tables | 33 | 387 | 11.7 |
| udsel_latch_x1 | setup, hold and pulse-width checks | 144 | 540 | 3.8 |
| udsel_latch_x1 | standby DC and the wake-up | 8 | 80 | - |

Candidate (udsel.characterisation.timing.TABLES; REFERENCE is the deck as committed, tested
byte-equal by tests/test_step_policy.py): steps up to 20 ps under error control (trtol 1,
reltol 1e-5; `.options klu` was tried and gained nothing steady: 2.1 against 2.8 s on one
error-controlled mux point, 3.3 against 3.4 s on another, 27.0 against 24.7 s on the fixed-step
deck), crossings on a monotone cubic through the points around them,
energy and input charge from integrators in the deck (a 1 fF capacitor charged by the current
beyond its operating-point value), which sparse points only sample. Every table of the three
cells at typ, slow and fast, both policies in one process per cell and condition (3 at a time):
the tables 3.0 to 3.9x faster (udsel_mux2_x1 183 -> 61 s, udsel_drv_x2 85 -> 22 s, udsel_latch_x1
115 -> 47 s at typ); input capacitances within 0.31 %; swing and tail current equal. Past the
bound (0.2 ps or 1 % for times, 1e-4 pJ or 1 % for energies):

* udsel_latch_x1's CK arc (the latch regenerating): delay -1.389 -> -0.938 ps at fast,
  transitions 0.35 to 0.42 ps shorter at every condition;
* udsel_mux2_x1's S arc at fast: transition 4.449 -> 4.240 ps (0.21 ps);
* udsel_drv_x2's energies, which are near zero (the tail current only moves between the two
  outputs): up to 1.4e-4 pJ apart, the integrators' values above the summed ones.

A finer fixed-step reference was not run, so which of the two stands nearer the exact values is
not known. Not adopted: the Liberty stays on REFERENCE. The three-state tables (70 s a run
here) and the checks were not tried with the candidate.
