# sim-cost: all of CI within 150 core-minutes (and 120 minutes on a 2-core machine)

The rows fix what runs: function at five corners, pattern at five corners and 0.75 V plus the
stretch row at 0.7 V (ten runs), speed200, power, read at two temperatures, hold, 40 mismatch runs
each of split, disturb and write, the slice at five corners, and the planted fault. Nineteen of these
are whole-macro transients of 150-350 ns. Figures from the schematic; times from the sign-off logs
(each run's deck written to its log's last write) or `rusage all`.

## Attempt 1: options and step limit (doc/sim-cost.md, sections 1-3)

chgtol 1e-13 (about 15% fewer iterations), free and 200 ps steps (no cheaper: more iterations a
point, and 'timestep too small' inside accesses), abstol, vntol, itl4, Sparse instead of KLU.
Result: the CI run of 7e52f09 took about 315 core-minutes under a 100 ps limit. Missed: a Newton
iteration of the macro costs 25-35 ms (3,136 PSP transistors at 8-10 us each) and an access needs
about 100 points whatever the limit.

## Attempt 2: the cause of the 100 ps stop (doc/sim-cost.md, section 6)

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

## Attempt 4: cheaper integration on the bit-count decks (doc/sim-cost.md, section 7)

Measured in CPU time (`time bash .ci/run`, user): 182 core-minutes for 386ddf1 on a clean clone, two
thirds of it in the sixteen long bit-count decks (function at five corners, pattern at ten, speed200)
under gear and 50 ps. Tried: looser Newton tolerances (reltol 5e-3, vntol 1 mV, abstol 10 pA: 12-14%
fewer iterations), 60-100 ps limits, a step-limit pilot in the reads (fewer points, not fewer
iterations), and the trapezoidal rule. On a stress deck of ten reads with mismatch at five corners,
gear stopped ('timestep too small') in 6 of 8 runs under 100 ps and in 1 of 9 under 50 ps with the
looser tolerances; the trapezoidal rule with them ran 39 of 39 whole under 65 ps, about 25% fewer
iterations than gear under 50 ps. Put on the long decks, it stopped the pattern deck at ss in CI
(3d7aa0f, 129.2 ns, inside a read; doc/failures.md, 83). Disturb's VM sweeps in 81 points instead
of 221 voided one mismatch draw in CI (84): not kept either. Kept: the bit-count decks end at the last
cycle's edge (5 ns shorter). CI of 89ea5aa on a clean clone: 179.4 CPU core-minutes (user 10,766 s;
1,831 s of wall time on 8 cores). Missed.

## Why it is out of reach as the rows stand

In CPU time the sixteen long bit-count decks (function at five corners, pattern at ten, speed200)
take about 120 of the 180 core-minutes: 34 access cycles each, about 200 time points a cycle under the
50 ps limit, 3.3-3.9 Newton iterations a point, and 16 ms an iteration (3,100 PSP transistors at about
5 us each; the model's evaluation is about two thirds of the time, matrix work about 5%). The 50 ps
limit is the only setting under which no CI run has stopped: every cheaper integration tried (larger
limits, looser tolerances, the trapezoidal rule) let a Newton attempt diverge as the sixteen sense
amplifiers regenerate, in a stress deck or in CI itself, and a stop fails CI. So the budget needs
fewer transistors evaluated a step (the column periphery is 84 devices a column beside the cells' 80;
the retention work that cuts the periphery's supplies, R19, may let its leakage stacks go) or a model
cheaper than PSP 103; both are design or kit changes, not bench settings. This stays open:
`signoff/pending`, sim-cost. CI lands in about 31 minutes on 8 cores; on 2 cores it would take about
90 minutes, inside the 120-minute limit but with little room for the layout, model and flow to come.
