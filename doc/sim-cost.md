# Simulation cost of the benches (what sets the time step and the Newton iterations)

All figures are from the schematic (kit models, ngspice 45, one thread, `scripts/spsim DECK CORNER`
with `rusage all` after `run`). Wall times were taken on the shared 8-core machine with 4-7 other
ngspice runs beside them, so they vary by about 20% between runs; the iteration counts do not, and
they are the measure compared here (a Newton iteration of a whole-macro deck costs 25-35 ms, about
3,260 PSP transistors at 8-10 us each; matrix factor and solve are about 5% of the time).

Reference settings: `.option method=gear reltol=1e-3 klu`, `.tran 100p STOP 0 100p`.

## 1. The whole-macro function deck at tt, as it was

`benches/function.sp` at tt (350 ns): 4,470 accepted and 611 rejected time points, 22,113 Newton
iterations (4.3 a time point), 773 s of analysis (786 s wall); 0 bits wrong; SE 2.694, 2.712 and
2.707 ns after CLK (accesses 17-19).

## 2. What sets the step

Measured on the first 60 ns of the function deck at tt (power-up, two idle cycles, three writes),
the one-column split deck (tt) and the controller's block deck (`benches/blocks/ctrl_cycle.sp`, tt):

| Deck (first 60 ns of function unless named) | Step limit, options | Accepted / rejected | Iterations | Result |
|---|---|---|---|---|
| function 60 ns | 100p (reference) | 786 / 86 | 3,358 | runs |
| function 60 ns | 2n (free) | 561 / 154 | 3,971 | runs |
| function 60 ns | 1n (free) | 334 / 81 | 6,470 | timestep too small at 38.7 ns |
| function 60 ns | 1n, supplies ideal (1 mohm, no 100 pF) | 549 / 153 | 3,857 | runs |
| function 60 ns | 1n, chgtol 1e-13 | 195 / 28 | 5,262 | timestep too small at 31.8 ns |
| function 60 ns | 1n, chgtol 1e-13, supplies ideal | 224 / 40 | 6,294 | timestep too small at 39.0 ns |
| function 60 ns | 1n, chgtol 1e-13, Sparse instead of KLU | 175 / 25 | 4,614 | timestep too small at 29.1 ns |
| function 60 ns | 1n, chgtol 1e-13, itl4 6 | 195 / 28 | 5,262 | the same run as itl4 10 (timestep too small at 31.8 ns) |
| function 60 ns | 200p, chgtol 1e-13 | 470 / 20 | 2,306 | runs |
| function 350 ns | 200p, chgtol 1e-13 | 1,800 / 89 | 25,720 | timestep too small at 248 ns |
| function 60 ns | 100p, chgtol 1e-13 | 739 / 3 | 2,869 | runs |
| function 60 ns | 100p, chgtol 1e-12 | 734 / 2 | 2,854 | runs |
| function 60 ns | 100p, chgtol 1e-13, abstol 1e-9 | 739 / 3 | 2,840 | runs |
| function 60 ns | 100p, chgtol 1e-13, vntol 1e-4 | 739 / 3 | 2,797 | runs |
| ctrl_cycle (45 ns) | 100p (its own) | 652 / 80 | 2,836 | runs; WAT fall 2.80 ns after WL |
| ctrl_cycle (45 ns) | 1n | 478 / 119 | 2,794 | runs; WAT fall 2.73 ns after WL |

What this shows:

- **The 100 ps limit is close to the step the truncation error picks anyway during an access.**
  With a free step the accepted points of an access cycle are about 100 (37, 28, 13 and 21 in its
  four 2.5 ns quarters: after CLK rises, the access, the quiet end, after CLK falls and the inputs
  change); only the idle cycles take far fewer (about 30). The free step saves points in quiet
  spans but costs more iterations a point (7 against 4.3) and more rejected points, so it was no
  cheaper even where it ran.
- **A free step loses accuracy**: the split deck (tt) moves 1-2 mV with a 200 ps limit or a free
  step (section 3), and the controller's timings move 30-70 ps.
- **Why a free (or 200 ps) step stops with 'timestep too small', node vdd**: a Newton failure at a
  step of 260-400 ps inside an access (never at power-up in these runs) that never recovers at any
  smaller step. It is not the supply network (ideal supplies, with VDD tied to its source through
  1 mohm and no 100 pF, stopped the same way and still named node vdd), not KLU (Sparse stopped
  the same way), and not the iteration limit: ngspice 45 spent about 100 iterations on each retry
  (1,313 iterations over 13 retries, step cut by 8 each time) whatever itl4 says (itl4 = 6 gave
  the identical run). The likely mechanism (from ngspice's OSDI load routine, not traced in a run):
  the OSDI devices (all the PSP transistors) are evaluated at the last Newton iterate, with no
  predictor of their own; once an attempt has diverged, every retry starts from the diverged
  values, so that even a 1e-21 s step cannot converge, and the first node the convergence test
  meets, vdd, is the one named (vdd cannot move by a millivolt at that step unless the solution is
  no longer finite). Where it happens depends on the step sequence
  (31.8, 38.7, 39.0, 29.1, 248 ns in the runs above), so a deck that ran once with a larger limit
  is no proof that the next corner will. The 100 ps limit keeps Newton close enough to converge.
- **Rejected points**: 611 of 5,081 points of the reference run were rejected on the truncation
  error, at nodes of a few fF, whose charge (about 1e-15 C) is below the default chgtol (1e-14 C),
  so that their tolerance is reltol x chgtol. chgtol 1e-13 removes almost all of them (86 to 3 in
  60 ns) and about 15% of the iterations under the same 100 ps limit; 1e-12 gains nothing more.
- abstol and vntol do not set the iteration count (about 3.9 a point at 100 ps with chgtol 1e-13):
  the PSP devices start each time point from the last solution without prediction.

## 3. The column decks (split, tt and ss)

| Deck, corner | Settings | Time points, all (of them rejected) | Iterations | Wall | Figures |
|---|---|---|---|---|---|
| split, tt | reference | 926 (81) | 3,622 | 23.0 s | split -148.33 / 149.40 mV; WL to SE 0.954 / 0.954 ns |
| split, tt | chgtol 1e-13 | 759 (10) | 3,014 | 19.3 s | -148.46 / 149.51 mV; 0.953 / 0.953 ns |
| split, tt | 200p, chgtol 1e-13 | 607 (34) | 2,845 | 14.3 s | -146.41 / 147.45 mV; 0.941 / 0.941 ns |
| split, tt | 2n, chgtol 1e-13 | 538 (52) | 2,901 | 18.9 s | -147.05 / 148.32 mV; 0.971 / 0.970 ns |
| split, tt | 1n, chgtol 1e-13, trtol 1 | 816 (136) | 3,613 | 19.8 s | -147.94 / 148.98 mV |
| split, tt | 1n, chgtol 1e-13, trtol 2 | 694 (103) | 3,216 | 17.0 s | -146.78 / 147.58 mV |
| split, tt | 1n, chgtol 1e-13, trtol 3 | 618 (75) | 3,072 | 19.5 s | -147.72 / 148.51 mV |
| split, ss | reference | 915 (83) | 3,666 | 22.9 s | -99.79 / 99.50 mV; 1.200 / 1.205 ns |
| split, ss | chgtol 1e-13 | 756 (12) | 3,117 | 17.1 s | -100.34 / 100.14 mV; 1.208 / 1.210 ns |

Only chgtol 1e-13 under the 100 ps limit keeps the split within 1 mV (0.1 mV at tt, 0.6 mV at ss);
no free or larger step with a tighter trtol does better than it.

## 4. chgtol 1e-13 on the other decks, and what it moves

| Deck, corner | Settings | Time points, all (of them rejected) | Iterations | Wall | Figures |
|---|---|---|---|---|---|
| function, tt | reference (100p) | 5,081 (611) | 22,113 | 786 s | 0 wrong; SE 2.694 / 2.712 / 2.707 ns |
| function, tt | 50p, otherwise reference | 7,575 (75) | 27,782 | 974 s | 0 wrong; SE 2.679 / 2.684 / 2.677 ns |
| function, tt | chgtol 1e-13 | 4,106 (3) | 18,008 | 628 s | 0 wrong; SE 2.733 / 2.735 / 2.731 ns |
| function, tt | chgtol 3e-14 | 4,197 (78) | 18,427 | 663 s | 0 wrong; SE 2.732 / 2.735 / 2.731 ns |
| disturb, tt | reference | 926 (81) | 3,622 | 36.4 s | margins -448.9 / 223.5 mV; N1 min (read 1) 96.0 mV |
| disturb, tt | 50p | 1,287 (47) | 4,586 | 46.0 s | -458.5 / 222.3 mV; N1 min 86.4 mV |
| disturb, tt | chgtol 1e-13 | 759 (10) | 3,014 | 39.8 s | -442.9 / 226.0 mV; N1 min 102.1 mV |
| disturb, tt | DC sweeps in 5 mV steps (not 2 mV) | 926 (81) | 3,622 | 30.3 s | -448.9 / 223.5 mV; VM 0.54490 V (0.54492) |
| write, tt | reference | 938 (79) | 3,655 | 20.8 s | t90 1.906 / 0.087 ns; WL pulse 1.810 / 1.809 ns |
| write, tt | chgtol 1e-13 | 767 (8) | 3,051 | 20.6 s | t90 1.901 / 0.109 ns; WL pulse 1.808 / 1.807 ns |
| pattern, tt | reference | 5,053 (586) | 22,028 | 712 s | 0 wrong |
| pattern, tt | chgtol 1e-13 | 4,106 (3) | 18,061 | 611 s | 0 wrong |
| pattern, ss (0.75 V) | reference | 4,530 (274) | 20,549 | 647 s | 128 wrong |
| pattern, ss (0.75 V) | chgtol 1e-13 | 4,104 (2) | 18,935 | 618 s | 128 wrong |
| power, tt | reference | 2,171 (241) | 9,169 | 311 s | 0.2201 mW (VDD 125.6, VPP 89.3, VDH 5.3 uW) |
| power, tt | chgtol 1e-13 | 1,786 (3) | 7,652 | 245 s | 0.2210 mW (VDD 126.2, VPP 89.5, VDH 5.3 uW) |
| hold, ff | reference (1 ns limit) | 5,660 (666) | 18,701 | 638 s | 2.344 nA/bit; VDD 345.1, VDH 168.0, VPP 86.9 nA |
| hold, ff | chgtol 1e-13, 1 ns limit | 480 (63) | 10,272 | 382 s | timestep too small at 68.8 ns |
| hold, ff | chgtol 1e-13, 10 ns limit | 187 (20) | 3,946 | 275 s | timestep too small at 27.7 ns |

- chgtol 1e-13 cuts the Newton iterations by 17-19% on every deck at the same step limit, but it
  is not free: the SE times of the function deck move 24-39 ps later (the 50 ps run puts them
  15-29 ps earlier than the reference, so the reference's own error at 100 ps is of that size), and
  the disturb deck's N1 minimum (a peak taken over the time points) moves 6 mV the favourable way
  (the 50 ps run moves it 10 mV the other way). chgtol 3e-14 moves SE the same way.
- The hold deck stops under chgtol 1e-13: its 1 ns limit lets the writes run at steps where a Newton
  attempt can diverge (section 2), and the larger steps that chgtol allows found one at 69 ns. That
  the reference hold deck runs to its end is a property of its step sequence, not a margin.
- The disturb deck's two DC sweeps (551 points each on the one-column slice) took about 14 s of its
  36 s; 5 mV steps give the same VM within 0.02 mV and the run 30 s.

## 5. What the benches use now, and what is left

- pattern and power: chgtol 1e-13 (their figures are a count of wrong bits and an average over
  eight cycles): about 17-18% fewer iterations (pattern at tt 22,028 to 18,061, 712 to 611 s; power
  at tt 9,169 to 7,652, 311 to 245 s; power 0.4% higher).
- disturb: DC sweeps in 5 mV steps (36 to 30 s at tt, the same figures).
- function, speed200, read, split, write, hold: unchanged (reference options, 100 ps limit; hold
  1 ns). chgtol 1e-13 would cut them by the same 17-19%, at the price of section 4.
- The bench's own parts are not what costs: ideal supplies instead of the 0.5 ohm / 100 pF
  networks changed neither the points nor the iterations (549 / 3,857 against 561 / 3,971, free
  step, 60 ns); the 40 kit buffers are 160 of about 3,260 transistors (at most 5% of the load
  time; not removed: the edges at the pins and every time taken from the sources depend on them);
  the decks already save only the nodes they read.
- What remains is structural: about 100 time points an access cycle are needed at this accuracy
  (the truncation error picks about that many even with a free step), about 3.9 Newton iterations
  a point (no supply, tolerance or iteration option changed it), and 8-10 us a transistor an
  iteration. A whole-macro deck of 35 cycles is then about 14,000-18,000 iterations, 6-10 minutes
  on this machine; 3 minutes needs fewer transistors evaluated (the column periphery is about
  1,300 of the 3,100) or fewer cycles a deck. In the column decks the row decoder (199
  transistors) is about 45% of rk_slice1.

## 6. The 100 ps stop, options on a short deck, and the cost per column (commit c5e6772's circuit)

Runs at tt unless named, one thread, 4-7 other runs on the machine; private decks (a short function
deck of 2 idle cycles, 4 writes, 4 reads and an idle cycle, 120 ns; copies of the macro with N
columns), not kept.

- **Where the 100 ps run dies**: a Newton attempt diverges on the first step into the sense
  amplifiers' start (all sixteen rk_sa/rk_sad together: SAE at 0.97 V, ISO 0.15 V, SPL jumping
  from 0.42 to 0.80 V, SAT/SAB starting to split). SAE is an internal edge, so the error control
  cannot shorten the step before it: at fs every step up to the stop was exactly 100 ps. With `set
  ngdebug` a KLU refactor reports the matrix singular, then 'node vdd is nan' on every retry (vdd is
  only the first node the test meets). It is not the floating VDW (with VDW tied to VDD through 1
  kohm the deck stopped at 317.8 ns the same way). On the present circuit at 100 ps with chgtol 1e-13
  the function deck ran whole at tt, ss, sf and ff and stopped at fs (317.87 ns, 0.5 ns after SE);
  speed200 at ss stopped at 109.47 ns. Kept: the 50 ps limit on the long macro decks.
- **Options, short deck** (reference: 50 ps, chgtol 1e-13; 2,592 accepted points, 9,273 iterations,
  349 s): vntol 1e-4 -3.6% of the iterations, vntol 1e-3 -5.5%, reltol 2e-3 -3.0%, both (2e-3,
  1e-4) -6.0% and (2e-3, 1e-3) -8.2%, each moving SE by 0.3 ps or less and Q by 0.001 mV or less;
  method=trap -2.7% (SE -5 ps); a 25 ps limit +67% (SE -15 ps: the 50 ps runs carry about 15 ps of
  step error in SE). Not taken yet: untried on the long decks at the other corners, where a new
  stop would cost a CI run.
- **Cost per column**: at 50 ps the iteration count does not depend on the number of columns
  (6,254-6,368 on 80 ns); an iteration costs 7.7 ms with no column and 30.3 ms with sixteen, a slope
  of 1.41 ms a column (about 8.7 us a transistor: 163 a column with its latch and output stage);
  columns are 75% of an iteration. At 50 ps every cycle, idle, write or read, takes 211-216 accepted
  points (the limit binds everywhere; about 15 a cycle come from the error control).
- So a whole-macro deck of 350 ns costs about 7,500 points x 3.7 iterations x 30 ms, about 15
  minutes, and only fewer transistors a step (fewer columns in decks that do not need sixteen, which
  is a choice of what each row tests) or a model cheaper than PSP would bring it near 3 minutes.


## 7. The trapezoidal rule on the bit-count decks (attempt 4, not kept; 386ddf1's cells)

CI's cost is now counted in CPU time (`time bash .ci/run`, user): 182 CPU core-minutes for 386ddf1 on
a clean clone. Of that, by the decks' iteration counts, the fifteen 350 ns decks of `function` and
`pattern` and the 178 ns `speed200` deck are about two thirds. Their figure is a count of wrong bits
(Q sampled against VDD/2 near each cycle's end), so their step limit is set by the stop, not by
accuracy. Eight ngspice runs sharing the eight cores take 3-4% more CPU each than one alone (the
first 60 ns of `function` at tt: 88 s alone, 90-94 s each with seven others), so the CPU measure does
not depend on how many runs share the machine.

**Options on a short deck** (private decks typed by the bench generator, not kept; 125 ns: two idle
cycles, four writes, six reads; Newton iterations of the whole run; every bit right in every run):

| Step limit, method, tolerances | fs | ss | tt | SE after CLK (fs / ss) |
|---|---|---|---|---|
| 50 ps, gear, reltol 1e-3 (the decks as they were) | 10,164 | 10,764 | 10,365 | 2.359 / 3.547 ns |
| 50 ps, gear, reltol 2e-3, vntol 1 mV | 9,336 | - | - | 2.359 |
| 50 ps, gear, reltol 5e-3, vntol 1 mV, abstol 10 pA | 8,962 | 9,302 | 9,190 | 2.358 / 3.547 |
| 50 ps, gear, reltol 1e-2, vntol 1 mV, abstol 10 pA | 8,772 | 9,106 | 9,019 | 2.358 / 3.547 |
| 70 ps, gear, reltol 2e-3, vntol 1 mV | 7,489 | 8,024 | - | 2.365 / 3.550 |
| 100 ps, gear, reltol 2e-3, vntol 1 mV | 6,306 | 6,478 | - | 2.361 / 3.527 |

A step-limit pilot was also tried: two capacitors driven by behavioural sources (a 3 GHz sine in
quadrature, windowed to the reads), whose truncation error holds the step under about 50 ps in the
reads and leaves 100 ps elsewhere. It cut the time points by a quarter but not the iterations
(9,255-9,561 against 10,164-10,764): the windows' own steps averaged 33 ps, and the 100 ps steps of
the writes took more iterations each. Not kept.

**The stop, on a stress deck.** The speed200 deck at ss (gear, 100 ps) stops at 100.27 ns, about 0.3 ns
after SAE began to rise in a read: SPL rises 0.57 V in the last accepted 100 ps step (0.27 to 0.84 V), and
the next step never converges (node vdd named, nan; Sparse instead of KLU and gmin 1e-10 stop at the
same point). The same deck ran past it under 60 and 70 ps (gear), and under 100 ps with the
trapezoidal rule. A stress deck of 145 ns (two idle cycles, two writes, ten reads alternating the
halves) was then run with the kit's mismatch libraries at the five corners and seeds 1-8 (private
runner, not kept; one ngspice thread a run):

| Method, step limit, tolerances | Runs | Stopped ('timestep too small') | Iterations of a whole run |
|---|---|---|---|
| gear, 100 ps, reltol 1e-3 | 8 | **6** (ss, ff, sf, tt seed 1; fs, sf seed 2) | 7,973-8,571 |
| gear, 50 ps, reltol 1e-3 (the bit-count decks as they were) | 5 | 0 | 11,540-12,695 |
| gear, 50 ps, reltol 5e-3, vntol 1 mV, abstol 10 pA | 9 | **1** (tt, seed 1; the same draw ran whole with reltol 1e-3) | 10,391-11,112 |
| trapezoidal, 100 ps, reltol 5e-3, vntol 1 mV, abstol 10 pA | 5 | **1** (sf, seed 1) | 6,926-7,471 |
| trapezoidal, 65 ps, reltol 5e-3, vntol 1 mV, abstol 10 pA | 39 | 0 | 8,517-9,409 |

Every run that ran whole read every bit right. The looser tolerances alone made gear less robust at
50 ps (one stop in nine); the trapezoidal rule, whose companion conductance 2C/h is a third larger
than gear's 1.5C/h at the same step, ran all 39 runs whole under 65 ps, where its conductance equals
gear's at 49 ps. No run can show that a stop will never happen: 39 whole runs of ten reads each
(390 reads of sixteen sense amplifiers) bound its rate per run at under about 8% (95%); the same
count for gear under 50 ps, 5 runs here and every CI run since it was set, is of the same kind.
This setting (trapezoidal, 65 ps, reltol 5e-3, vntol 1 mV, abstol 10 pA, about 25% fewer
iterations) was put on `function`, `pattern` and `speed200` and **stopped the pattern deck at ss in
CI** (commit 3d7aa0f on a clean clone: 'timestep too small' at 129.2 ns, node vdd, 4.2 ns after the
edge of a read; doc/failures.md, 83). A stress deck of ten reads does not stand for the long decks'
32 accesses at ten corner settings: the stop is rare, and its rate cannot be bounded by runs that
CI can afford. Not kept: those decks are back on gear, 50 ps, reltol 1e-3, the only setting under
which no CI run has stopped. Kept: the bit-count decks end at the last cycle's edge, 0.2 ns
after its Q sample (5 ns earlier). Tried and not kept: the disturb deck's two VM sweeps in 10 mV steps
over 0.25-1.05 V (81 points against 221; VM within 0.5 mV of the 5 mV sweep, 0.38 mV at ff 85 C and
0.44 mV at ss 0 C in nominal runs): in CI (89ea5aa) the second sweep's first operating point failed in
one mismatch draw at ff 85 C (doc/failures.md, 84).

CI of 89ea5aa on a clean clone (8 cores; the failed disturb draw stopped early, the rest ran whole):
**179.4 CPU core-minutes** (user 10,766 s, system 24 s) in 1,831 s of wall time, against 182 for
386ddf1. The budget of 150 stays missed (signoff/pending, sim-cost).

## 8. The column decks under 50 ps (R28)

Under their 100 ps limit the column decks (split, disturb, write; one slice with the decoder, replica
and rail switches) stopped ('timestep too small', node vdd) in 2 of 40 mismatch draws at sf 0 C and
1 of 40 at ss 85 C with a seed other than CI's, and the stopped draw ran whole under 50 ps. They now
take 50 ps (`TMAX_COL` in the bench generator). On CI's own seeds (`signoff sim signoff/rakel.toml
BENCH --corner C`, this commit's circuit), all 40 draws ran whole: read_disturb 139.5 mV worst at ff
85 C (147.3 under 100 ps), write_t90 1.877 ns worst at ss 0 C (1.859), bl_split 57.3 mV worst at ss
(58.5; 6 of 80 values under 80 mV, 5 before). Over 40 draws of seeds 101-140 at sf 0 C 0.75 V and at
ss 85 C 0.75 V (a private runner with the kit's mismatch libraries, one thread a run, not kept):
all 240 runs (three decks, two settings, 40 draws) ran whole; their figures are in doc/crossings.md
(the read-1 disturb margin falls to 8.8 mV at sf 0 C). The CPU time of the three column benches before and after the 50 ps limit is in the README's run-time table.

## 9. The column decks with the controller and the other columns' copy

The column decks now run one column under the macro's controller rk_ctrl (275 transistors), with the
other fifteen columns as one copy of the column whose leaves carry m = 15 (164 transistors, each
evaluated once), beside the slice, decoder, replica, rail switches and header (about 415 transistors);
the deck runs 48 ns as before (no idle cycle: `COL_IDLE = 0`; each 10 ns costs about 200 time points
under the 50 ps limit). CPU time a run, one ngspice thread, on the shared machine, 2026-12-25, CI's
seeds (`signoff sim signoff/rakel.toml BENCH --corner C --samples 40`); before: commit d880808's decks
(fixed control times), user time of the whole bench over 40; after: commit b729e14's decks (5afd878
for the second split run), wall time of a one-run-at-a-time bench over 40 (for the one-at-a-time
benches before, wall and user time agreed within 0.5 %) or user time where it was recorded:

| Bench, corner | Before (s a run) | After (s a run) | 40 runs, CPU-minutes before / after |
|---|---|---|---|
| write, ss 0 C | 22.2 (user 888 s) | 37.6 (wall 1,503 s) | 14.8 / 25.1 |
| split, ss | 21.1 (user 844 s) | 40.0 (user 1,599 s; 36.5 by wall in the first run) | 14.1 / 26.7 |
| disturb, ff 85 C | 33.8 (user 1,351 s) | 60.8 (user 2,434 s) | 22.5 / 40.6 |
| the three | 77.1 | 138.4 | 51.4 / 92.4 |

So the change adds about 41 CPU-minutes to CI (the three column benches at 40 runs each), about 80 %
of their cost, to a CI already at about 180 against its budget of 150. Where it goes: a nominal write
deck at ss took 4,142 Newton iterations with the controller and lumped loads against 4,337 with the
fixed times (the iteration count barely moves); the time an iteration grows with the transistors
evaluated (about 515 before, 854 after). The cheaper ways tried and dropped: the other columns as
lumped capacitors (25.9 s against 19.7 s for the fixed-time deck in back-to-back nominal runs, about
+30 %) put a second word line into the read after a write at ss that the macro does not have
(doc/failures.md, 89); edges taken from a nominal macro run would cost nothing in CI but carry none
of the controller's own mismatch, which sets WA's fall. Still open: the copy's cells (80 of the 164)
as lumped loads on the word lines and half rails again, with the periphery's copy kept, would save
about a tenth; not run.

Since then (commit 37cb174): the column decks give one ME = 0 cycle before the first access
(doc/failures.md 95), 58 ns instead of 48 ns, about a fifth more time points; the controller carries
the gated set-reset input latches (324 transistors) and the write replicas add 20. The CPU time of
the whole CI run on that commit, with each bench's time, is in the README's run-time table.

## 10. The write bench on the whole macro

The write bench judges every cell that a timed write flips, all sixteen columns with their own
devices (doc/attempts/write_t90.md, attempt 12), so it runs the whole macro: two ME = 0 cycles and
four writes, 65 ns under the macro decks' 50 ps limit, where the column deck it replaces ran 58 ns
with one column and a copy (m = 15) of the other fifteen. CPU time, one ngspice thread a run, CI's
40 seeds at ss 0 C, `signoff sim signoff/rakel.toml write --corner ss --samples 40`, 2026-12-26:
7,726 s of user time over 40 runs (193 s a run) with eight runs sharing the eight cores on commit
a923dc7's circuit, and 7,241 s (181 s a run) on this commit's, four write runs beside four runs of
the split and disturb benches. Against about 30 CPU-minutes for the column deck (section 9 and its
idle cycle), the write bench adds about 95 CPU-minutes to CI. Cheaper forms not taken: one ME = 0
cycle instead of two (10 ns less, about 15 %; the macro's power-up is two); the timed writes
without the two writes that set each word first (their cells' values before the timed writes would
then be the supply ramp's, unknown); fewer draws (the locked row asks for 40).
In the clean-clone CI run of ee4e6fe its 40 runs took 141-182 s each (104.9 minutes summed, eight
runs sharing the eight cores), and the whole CI took 378.7 CPU core-minutes (user 22,725 s) in
3,270 s (README.md, Run times).
