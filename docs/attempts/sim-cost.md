# sim-cost: all of CI within 150 core-minutes (and 120 minutes on a 2-core machine)

The rows fix what runs: function at five corners, pattern at five corners and 0.75 V plus the
stretch row at 0.7 V (ten runs), speed200, power, read at two temperatures, hold, 40 mismatch runs
each of split, disturb and write, the slice at five corners, and the planted fault. Nineteen of these
are whole-macro transients of 150-350 ns. Figures from the schematic; times from the sign-off logs
(each run's deck written to its log's last write) or `rusage all`.

## Attempt 1: options and step limit (docs/sim-cost.md, sections 1-3)

chgtol 1e-13 (about 15% fewer iterations), free and 200 ps steps (no cheaper: more iterations a
point, and 'timestep too small' inside accesses), abstol, vntol, itl4, Sparse instead of KLU.
Result: the CI run of 7e52f09 took about 315 core-minutes under a 100 ps limit. Missed: a Newton
iteration of the macro costs 25-35 ms (3,136 PSP transistors at 8-10 us each) and an access needs
about 100 points whatever the limit.

## Attempt 2: the cause of the 100 ps stop (docs/sim-cost.md, section 4)

The stop is a Newton divergence on the first step into the sense amplifiers' start, an internal edge
the error control cannot see coming; no block has a floating node or singular bias to remove. The
long decks keep a 50 ps limit (about 215 points a cycle), so each costs about 15-20 minutes: the CI
run of 3f9879f took 351 core-minutes (function 86.7, pattern 160.0, speed200 11.3, power 8.0, read
4.6, hold 12.3, split 14.9, disturb 22.5, write 15.1, the fault 13.7, the slice about 2) and 66
minutes on 8 cores. Missed by the same cost per iteration.

## Attempt 3: the planted fault on a short row, and the best options

The circuit fault now fails tcq (two reads of 80 ns at ss) instead of function_tt (350 ns): about 12
core-minutes less. vntol 1e-4 with reltol 2e-3 on the macro decks would cut about 6% more (short
deck at tt, figures unchanged); not taken until it has run at every corner. The CI run of
c25a4cf: 330 core-minutes, 2,977 s on 8 cores. Missed.

## Why it is out of reach as the rows stand

Nineteen whole-macro decks at 1,000-1,200 s each are about 320 core-minutes alone. Columns are 75%
of each iteration (1.41 ms a column); the budget would need decks of about 3 minutes, i.e. about a
fifth of the transistors a step or a model several times cheaper than PSP 103. Both change what the
rows test (fewer columns in a deck whose row names every word) or the kit's models, so this stays
open: `signoff/pending`, sim-cost. CI still lands in about 70 minutes on 8 cores; on 2 cores it
would take about three hours.
