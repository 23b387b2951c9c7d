# write_t90 at ss, 0 C, 0.75 V: attempts

Row: write, both values: storage node past 90% of its VSL-to-VDH swing within 2 ns of word-line
rise, worst mismatch run, slow corner, 0 C. Status: **met over the array's cells (attempt 15: 1.976 ns worst of 1,276 values, 40 draws of the whole macro at ss 0 C, every cell written)**; the bench judged one cell a draw up to attempt 11 (1.887 ns there), and over the array the circuit of attempt 11 gave 2.057 ns (attempt 12). The met figure of attempt 7 came from
the bench's fixed WA edge (design review R17), as follows. Attempt 7: `signoff sim signoff/rakel.toml write --corner ss --samples 40 -j 2`, benches/write.sp
on the one-column slice (rk_slice1), schematic, 40 mismatch runs at ss 0.75 V 0 C: t90 1.70-1.86 ns
for a written 1 (worst sample 16), 0.65-1.07 ns for a written 0; every written cell flipped and every
other row of the written half kept its value. Not a sign-off (the macro deck with the controller is
not run here; the controller must give the timing in attempt 7).

The earlier record (no assist) follows. Sign-off figure then (`write.t90_ns`, `benches/write.sp` on
the one-column slice, schematic, 40 mismatch runs at ss 0 C, from the run logs of the CI run of commit
2c742f7; signoff printed no value, since a measure of the overrun cycle failed): a written 1 reached
90% in 35 of 40 runs, 2.70 to 3.97 ns after the word line rose (mostly after the word line had fallen
again); in 5 runs not within the cycle. A written 0: 0.52-0.73 ns where the controller had finished
the previous access, and not within the cycle where it had not.

All attempts 1-3 are one-cell runs (schematic) of `benches/cell/onecell.sp` through
`scripts/onecell "SIZES" ss` (word line an ideal 200 ps ramp to 1.2 V at 1.0 ns, pulse 2.8 ns; the
written line driven from VDD through 1.5 kohm, 12 fF). Figures are N1, N2 and the line 2.9 ns after
the word line rose; a write of 1 has completed when N1 is near VDH (0.95 V) and N2 near VSL (0.2 V).
Sizes not named are the cell's (Ma 1.0/0.35, Md 0.15/0.13, Ml 0.4/0.35, Mdb 2 x 0.15/0.18,
Mlb 0.15/1.0, in um).

## Attempt 1: moderate access device, minimum I2
Tried Ma 0.6/0.25, Ml 0.6/0.25, Mdb 0.3/0.13 (one finger). Figure at ss: N1 = 0.535 V, N2 = 0.998 V:
no flip (sf: N1 = 0.554 V, no flip). Why it missed: I2 trips in weak inversion near VSL + VDD/2
(0.58 V at ss); Ma at 0.25 um has about 0.49 V of threshold under 0.6 V of source-bulk bias, so with
Md's gate at VDH (0.75 V of drive) Ma cannot lift N1 to the trip.

## Attempt 2: a much larger access device
Tried Ma 2.0/0.5, Ml 1.5/0.25, Mdb 0.3/0.13. Figure at ss: N1 = 0.620 V, N2 = 1.056 V: no flip
(sf: N1 = 0.644 V, no flip). Why it missed: N1 now passes I2's trip, but only by about 40 mV;
I2's pull-down Mdb then sees Vgs = N1 - VSL = 0.42 V against a threshold near 0.57 V (ss, 0 C,
0.2 V back-bias) and draws nA, so N2 (about 2.5 fF) stays up for tens of ns; N1 rising also couples
N2 above VDH through the I1 and I2 gate-drain capacitance, which strengthens Md. Longer Ma
(L = 1 um) at equal W/L gave less, not more (the one-cell DC runs: N1 = 0.66 V at W = 2 um for
both L = 0.5 and 1 um). A larger Ma also kicks N1 of a cell being read: N1 of a stored 0 rose to
0.56-0.58 V when the word line rose (read-0 disturb).

## Attempt 3: a lower-threshold I2 pull-down
Tried Ma 1.5/0.35 with Mdb 0.15/0.25 (and, in the cut, Ma 1.0/0.35 with Mdb 2 x 0.15/0.18): the
longer Mdb has about 0.1 V less threshold, so I2 turns N2 over with N1 lower. Figures at ss:
N1 = 0.615 V, N2 = 1.011 V (Mdb 0.15/0.25) and N1 = 0.579 V, N2 = 1.020 V (the cut): no flip.
At sf both now flip or start to (t90 2.3 ns with Mdb 0.15/0.25; the cut reaches N2 = 0.84 V),
and at tt the cut's t90 is 1.7 ns. Why it missed at ss: the same ceiling: N1 stays about 0.6 V,
where even the lower-threshold Mdb is below threshold at 0 C; a still longer Mdb lowers I2's trip
further toward VDD/2 (read-0 disturb margin at ff 85 C falls under 100 mV) and leaks about ten
times more (DR2).

## What the analysis says
At ss 0 C 0.75 V a written 1 needs N1 near VDD for Mdb to conduct uA (Vgs = N1 - VSL up to
0.55 V against Vth about 0.55 V), while Ma's ceiling VPP - Vth(Ma) with 0.7 V of source-bulk bias is
about 0.73 V and Md, driven by VDH, holds N1 down. With one threshold flavour of thin-oxide device,
the cell's ratio cannot bring N1 within reach of the trip at ss in 2 ns without breaking read-0
disturb or leakage. What is left to try: a write assist outside the cell (a bit line driven above
VDD, or a collapsed VSL or VDH on the written column during the write), which changes the
architecture's supplies or the write driver's rail, and is not taken in this cut.

## Attempts 4-7: the write assist (rk_railsw) in the column bench

All in `benches/write.sp` (rk_slice1: one column, the row decoder, both rail switches and the header;
the bench drives the controls), schematic, ss 0.75 V 0 C. "Nominal" = `scripts/spsim benches/write.sp
ss` (no mismatch); "40 runs" = the `signoff sim` line above. Times from the word line's 50 % rise;
WA's times are its 50 % at the switch input (the bench's kit buf_4 adds about 0.4-0.55 ns to the
source's edge).

### Attempt 4: the assist as first wired (T_WA_OFF 2.8 ns, word-line pulse 1.57 ns)
Nominal t90 2.14 ns. Where the time went: the header's gate fell 1.4 ns after WEN (its VDD->VPP
shifter is slow at ss), so the written line, which first dipped from 0.36 to 0.15 V (its pull-down
on until PT fell), reached 0.69 V only 0.8 ns after the word line; N2 crossed mid-rail 0.94 ns after
it; WA fell 1.3 ns after it and the rails took 0.85 ns from there to 90 % (rk_railsw's return ran
WA -> VDD inverter -> X -> GD -> GH). split.sp at ss also failed: the first write after power-up
wrote a 0 (VDW at 0.06 V, header late, the pull-ups conducting backwards).

### Attempt 5: driver without the dip, faster return (T_WA_OFF 2.8 ns, pulse 1.57 ns)
rk_wdrv: pull-downs on NB = not PB / NT = not PT (no dip), crossbar at L 0.18, pull-ups 5 um;
rk_wdhdr: shifter input stack at L 0.18 (gate falls about 0.35 ns earlier); rk_railsw: GD's pull-up
one pMOS on WA (no X), GH's nMOS 16 um: return 0.30 ns in the column (from 0.46-0.85). Nominal t90
1.71-1.75 ns; the flip 0.73 ns. 40 runs: t90 of a written 1 1.64-1.83 ns, but **in sample 28 the
preparatory write of 1 into row 8 did not flip**, so the written 0 had nothing to write (t90 missing,
row not measured). Flips of a 1 ranged 0.56-1.31 ns (row 0).

### Attempt 6: why sample 28 failed (WA later, the same pulse)
Rerunning that sample's deck (its mismatch draw) with WA held up longer: its row-8 cell crossed
mid-rail 1.41 ns after the word line, and then the word line fell (1.54 ns): the falling word line
kicked N1 down from 0.61 to 0.30 V through Ma's gate capacitance and undid the flip (the cell ended
at 0). With WA at 1.57 ns it still failed: the cause was the word line's fall, not the rails' return.
With the word line held up to 2.05 ns the same cell flipped even with WA falling 1.39 ns after the
word line (not with 1.18 ns). Holding the word line up through the return also shortened t90 - WA
fall from about 0.43 to 0.28-0.30 ns: with the word line falling while N1 rose toward 90 %, its kick
cost 0.1-0.15 ns.

### Attempt 7 (kept): word line up about 2.05 ns, WA falling about 1.5 ns after its rise
T_WL_WRITE 2.5 ns (word line up 1.96-2.15 ns over the 40 runs), T_WA_OFF 3.0 ns (WA 50 % 1.40-1.57
ns after the word line). 40 runs: **t90 1.70-1.86 ns (1), 0.65-1.07 ns (0)**; flip of a 1 0.52-1.26
ns, of a 0 (N2 rising through the weak Mlb) 1.92-2.17 ns; rails back within 30 mV of VDH 0.30-0.31 ns
after WA's fall; rails shifted 0.81-0.87 ns after WA's rise; row 1 / row 9 N1 between -0.001 and
0.201 V (holding 0), kept. t90 - WA fall: 0.29 +- 0.01 ns, so WA may fall up to about 1.7 ns after the
word line for 2 ns; sweep below.

### Sweep of WA's fall and the word line's fall (40 runs each, ss 0 C)
WA's fall is given as its 50 % at the switch input after the word line's 50 % rise (the bench spreads
it over about 0.17 ns between runs, from the word line's own spread).

| T_WA_OFF / T_WL_WRITE (ns) | WA falls after WL | WL up | t90 write 1 | t90 write 0 | all cells written |
|---|---|---|---|---|---|
| 2.7 / 2.5 | 1.10-1.27 | about 2.05 | 1.39-1.63 | - | **no**: sample 28, row 8 (write 0 voided) |
| 3.0 / 2.5 (kept) | 1.40-1.57 | 1.96-2.15 | **1.70-1.86** | 0.65-1.07 | yes |
| 3.15 / 2.5 | 1.55-1.72 | 1.96-2.11 | 1.90-2.22 (10 runs over 2 ns) | - | yes |
| 3.15 / 3.0 | 1.55-1.72 | 2.46-2.62 | 1.85-2.00 (one run 2.003) | 0.65-1.07 | yes |

Bounds found (sample 28's deck rerun with only the WA edge moved, word line up 2.05 ns): that run's
slowest cell is written with WA falling 1.34 ns after the word line and not with 1.29 ns. So, at ss:
**WA must fall between about 1.35 and 1.7 ns after the word line's rise, and the word line must fall
no earlier than about 2.0 ns after its rise** (after the slowest cell has passed 90 %: with 3.15/2.5
the word line fell while N1 was rising and t90 grew by about 0.2 ns). The word line's latest fall is
set by the cycle only (WEN must outlast it). The columns' setting, 3.0/2.5, sits at WA about 1.5 ns and
the word line about 2.05 ns after the rise: 0.15 ns from the early bound, 0.14 ns from t90's limit.
The controller must time both from the word line's rise (or from a replica of it), not from CLK: at
ff the bench's fixed times put WA 2.05 ns after the word line and t90 at 2.25 ns (nominal, ff 0.85 V
85 C), which the row does not judge but a controller timed from CLK would give.

## Attempt 8: WA ended by a write replica (rk_wrep), the controller's own edges

The timer (rk_ctrl's XWTA on RWL) put WA's fall 1.60-1.69 ns after the word line at ss 0 C, inside
the 1.35-1.7 ns window above but with the nominal macro's cells past 90 % only 0.1 ns short of the
limit (R23), and a delay does not follow the cell across corner, supply and temperature. Built: one
write replica per half (`cells/rk_wrep.spice`, doc/blocks/rk_wrep.md) on the half's switched rails,
written with a 1 on every write of its half; its flip (WD) ends that half's WA in one gate of rk_ctrl
and starts the word line's end; WX, the write-done latch, is now pulled low by WD instead of the
timer. Deck: `benches/blocks/wrep_write.sp` (rk_ctrl driving one column as rk_slice1 builds it, the
write replicas on its rails; writes of 0 and 1 in both halves and reads back), schematic, `scripts/spsim`,
2026-12-25. Times after the word line's 50 % rise.

- 8a. A replica weakened to the worst run (access 0.5/0.35) with the timer's own path from WX (WEND,
  WENDB, the NAND, the driver): the replica flipped 2.0 ns after the word line and WA fell at
  4.7 ns; the write ran past the next edge. Why it missed: at ss 0 C each VDD stage costs 0.3-0.4 ns
  (Vtn + |Vtp| > VDD), and a falling input reaches a pMOS's threshold only near 0.2 V.
- 8b. WA ended by the replica's flip in one gate (rkc_wadrv), the replica at the cell's access width
  (1.0/0.35): replica flip 1.25 ns, WA 2.14 ns, t90 of the nominal cell 2.42 ns. Why it missed: the
  detection from N2 to WA takes about 0.7 ns at ss even in two stages, more than the room between the
  slowest run's flip (1.26 ns, 40 runs of the column bench) and WA's latest fall (1.7 ns).
- 8c (kept). The replica flips with a nominal cell and the detection is the margin: Md, Ml and Mlb
  at twice the cell's width, the access device as the cell's (1/0.35), I2's pull-down 6/0.18 (N2
  also carries the sense pMOS's 5 um); WREND's pull-up and ACT's write reset stronger (failure 88).
  ss 0.75 V 0 C, no mismatch, five writes: WA falls 1.46-1.50 ns after the word line, the replica
  flips 0.83-0.87 ns, the written cells' 90 % point 1.73-1.76 ns (nominal; with the timer in the
  same deck 1.94-1.95 ns), the word line falls 2.48-2.50 ns. With an
  access device of 2 or 4 um (I2's pull-down 3.6/0.18) WA fell 1.39-1.43 ns, but the replicas'
  gates on RWL put the read's SE 0.16 ns later at ss (ctrl_cycle.sp) and the write ended later.
  8 mismatch runs with the controller in the loop (ss 0.75 V 0 C, seed 1): t90 of a written 1
  1.66-1.90 ns, WA 1.39-1.63 ns after the word line, every cell written; the 40-run sweep was not
  run. Other corners: doc/blocks/rk_wrep.md.

Not kept along the way (all in wrep_write.sp at ss): the word line ended from WX through WEND after
WA (it fell 2.4-2.5 ns after WA, the write ended 9.4-9.9 ns after CLK and the next write found no
word line); WX's pull-down gated by the half selects SELT/SELB (their NOR then rose over 3 ns and WA
rose after the word line); a WA driver with 24 um of pMOS on the NAND's output (WA rose 0.2 ns before
to 0.35 ns after the word line, the cells flipped 1.5-1.7 ns after it and t90 read 2.5-2.75 ns).

## Attempt 9: the controller's own edges in the column bench, with the timer (rk_ctrl in the deck)

What was run: `signoff sim signoff/rakel.toml write --corner ss --samples 40 -j 1` (CI's seeds: no
`--seed`), commit b729e14's circuit and decks, schematic, ss 0.75 V 0 C, 2026-12-25. The write deck
now runs one column under the macro's controller rk_ctrl, driven at its pins CLK, ME, WE, A0-A3 and
TSE through kit buffers as the macro decks are, with the other fifteen columns as a copy of the
column (each leaf with m = 15) on the same lines: the word line's rise and fall, WAT/WAB, WEN, PRE,
ISO and LCK are the controller's at that corner and mismatch draw. Times after the word line's 50 %
rise; WA's fall is its 50 % at the rail switch's input.

| Figure, 40 runs | Before (bench's fixed edges, d880808) | After (the controller's edges) |
|---|---|---|
| t90, write of 1 | 1.725-1.877 ns | **1.805-2.032 ns (sample 12 over 2 ns)** |
| t90, write of 0 | 0.395-0.770 ns | 0.060-0.082 ns |
| WA's fall, write of 1 / of 0 | 1.421-1.582 / 1.409-1.580 ns | 1.528-1.764 / 1.507-1.726 ns |
| WA's rise, write of 1 | -1.34 to -1.14 ns | -1.64 to -1.08 ns |
| flip of a 1 (N2 across VSL + VDD/2) | 0.477-1.248 ns | 0.515-1.239 ns |
| rails back within 30 mV of VDH, write of 1 / of 0 | - | 1.833-2.062 / 1.813-2.025 ns |
| rails' return after WA's fall, write of 1 | 0.318-0.335 ns | 0.295-0.309 ns |
| word line up, write of 1 | 1.955-2.155 ns | 2.193-2.586 ns |
| over the 2 ns limit | 0 of 80 values | 1 of 80 values |

Every timed write started from the opposite value (written_n1_at_edge: 0.20 V before a 1, 0.95 V
before a 0) and every other row of the written half kept its value. Why it missed: the controller's
write timer (its 0.3/0.4 um device on RWL, whose mismatch moves WA's fall by 0.24 ns over the 40
draws) drops WA 1.53-1.76 ns after the word line, later than the bench's 1.41-1.58 ns; t90 of a
written 1 follows WA's fall by 0.27-0.28 ns (the rails' return), so sample 12's WA at 1.764 ns gives
2.032 ns. This is the window of the sweep above (WA between about 1.35 and 1.7 ns) and design
review R23: the row was met only through the bench's earlier edge. The word line now stays up
2.2-2.6 ns, past the slowest 90 % point (so its fall no longer costs time).

The written 0's t90 is the first crossing of 10 %: with the controller the rails are shifted
0.30-0.88 ns before the word line rises (WA rises 1.08-1.64 ns before it), so the word line pulls N1
straight to the shifted VSLX (0 V) and it crosses 10 % within 0.06-0.08 ns; the cell's own flip (N2
across mid-rail) follows 1.78-1.98 ns after the word line, once the rails are back. The figure
counts the first crossing, as before.

What is left: a write end timed from the written cells (a write replica on the switched rails,
with Ma weakened to the worst run: R23's fix) or a timer trimmed into the 1.35-1.7 ns window at ss
0 and 85 C and sf 0 C 0.85 V.

## Attempt 10: the controller's own edges in the column bench, with the write replica

What was run: the same command (`signoff sim signoff/rakel.toml write --corner ss --samples 40
-j 2`, CI's seeds), commit 074088c's circuit and decks (the merge of attempt 8's write replica,
rk_wrep, into the column decks of attempt 9: WA ended by the replica's flip, the RWL timer gone),
schematic, ss 0.75 V 0 C, 2026-12-25. Times after the word line's 50 % rise.

| Figure, 40 runs | Timer (attempt 9) | Write replica (this attempt) |
|---|---|---|
| t90, write of 1 | 1.805-2.032 ns, 1 over 2 ns | **1.688-2.157 ns, 4 over 2 ns** (draws 19: 2.157, 9: 2.026, 32: 2.013, 4: 2.012) |
| t90, write of 0 | 0.060-0.082 ns | 0.075-0.111 ns |
| WA's rise, write of 1 | 1.08-1.64 ns before the word line | 0.24-1.07 ns before |
| rails shifted (VDHX within 30 mV of VDD), write of 1 | 0.30-0.88 ns before | 0.12 ns before to 0.75 ns after |
| WA's fall, write of 1 / of 0 | 1.528-1.764 / 1.507-1.726 ns | 1.425-1.894 / 1.490-1.846 ns |
| flip of a 1 | 0.515-1.239 ns | 0.677-1.532 ns |
| rails back within 30 mV of VDH, write of 1 | 1.833-2.062 ns | 1.712-2.181 ns |
| word line up, write of 1 | 2.193-2.586 ns | 2.416-2.871 ns |

Every timed write started from the opposite value, every other row of the written half kept its
value, and the other half's word line stayed below 5 mV in every write. Why it missed: the replica
follows the draw's rails, so its flip and WA's fall come later where the rails shift late; in draw
19 WA rose only 0.24 ns before the word line and the rails shifted 0.75 ns after it, the cell flipped 1.30 ns after it, the replica later
still, WA fell 1.894 ns after the word line and the written 1 passed 90 % at 2.157 ns. The spread
of WA's fall over the draws is 0.47 ns against the timer's 0.24 ns: the replica's own mismatch and
the late rise of WA add to it. What is left: WA's rise well before the word line in every draw (the
shift then no longer delays the cell and the replica), and the replica's flip detected nearer the
slowest cell's (its sizing, attempt 8c), each tried in this bench over 40 draws.

## Attempt 11 (kept): the write replica after the write-end fix, with one ME = 0 cycle first

What was run: `signoff sim signoff/rakel.toml write --corner ss --samples 40 -j 5` (CI's seeds),
commit 37cb174's circuit and decks: attempt 10's write replica with the controller's faster write
reset (WREND's series pMOS 4 um, ACT's write reset 6 um; doc/failures.md 88), the input latches
closed from the first stage after CLK (doc/pins.md), and the column decks giving one ME = 0 cycle
before the first access (doc/failures.md 95: without it, 19 of 40 draws of this circuit left the WE
latch at a mid level from the supply ramp and no word line rose). Schematic, ss 0.75 V 0 C,
2026-12-25. Times after the word line's 50 % rise.

| Figure, 40 runs | This attempt |
|---|---|
| t90, write of 1 | **at most 1.887 ns** (draw 20); 80 values (both writes) 0.064-1.887 ns |
| WA's rise, write of 1 | 1.16-1.51 ns before the word line |
| rails shifted (VDHX within 30 mV of VDD), write of 1 | 0.21-0.56 ns before the word line |
| flip of a 1 | 0.67-1.34 ns |
| WA's fall, write of 1 | 1.435-1.619 ns |
| rails back within 30 mV of VDH, write of 1 | 1.721-1.910 ns |
| word-line pulse, write of 1 | 2.40-2.64 ns |

Every other row of the written half kept its value and the other half's word line stayed below
5 mV. Met, by 0.11 ns. Against attempt 10: WA now rises well before the word line in every draw
(there, with the former input latches, the earlier write reset and no ME = 0 cycle after the supply
ramp, WA rose as late as 0.24 ns before it in one draw; which of the three changes moved it was not
run apart), so the rails have shifted before the cells are opened and the replica's flip, WA's fall
and the rails' return spread over 0.19 ns instead of 0.47 ns. Not yet run with these edges: the
crossings under mismatch (sf 0 C 0.85 V, ss 85 C 0.75 V), where the replica's margin over the
slowest cell is narrower (doc/blocks/rk_wrep.md).

## Attempt 12: the bench over the array's cells (the circuit of attempt 11)

What was run: `signoff sim signoff/rakel.toml write --corner ss --samples 40 -j 8` (CI's seeds),
benches/write.sp now on the whole macro rk_sram16x16: two ME = 0 cycles, row 0 written 0x5555 and
row 15 0xAAAA, then row 0 0xAAAA and row 15 0x5555, every input changing 0.32 ns after the edge (the
macro decks' processor timing); every cell whose bit changes is judged (16 written 1s and 16 written
0s a draw, all sixteen columns in both halves). Commit a923dc7's circuit, schematic, 2026-12-26.
Times after the word line's 50 % rise.

| Figure, 40 draws (80 timed writes) | This attempt |
|---|---|
| t90, written 1s (640 values) | 1.724-**2.057 ns** (draw 23, column 13 of row 0; 1 value over 2 ns) |
| t90, written 0s | at most 0.092 ns |
| WA's fall | 1.460-1.698 ns |
| slowest flip of a 1 in a write | 0.876-1.588 ns; after WA's fall in 2 of 80 writes (draws 23, 31) |
| written cells not holding their value | 0 |

Why it missed: the write replica flips with a nominal cell and WA follows one detection later
(WD 0.37-0.41 ns after the replica's N2 crosses mid-rail, WA 0.30-0.32 ns after WD, in four draws
rerun with those nodes saved); the array's slowest cells flip up to 0.7 ns after a nominal one, and
the replica's own spread (its flip 0.79-0.97 ns after the word line in those four draws) moves WA by
as much. Normal cells pass 90 % 0.265-0.27 ns after WA's fall, so WA may fall no later than about
1.73 ns; the tail needs it after about 1.6 ns. Draw 23's column 13 flipped 0.086 ns after WA and then
took 0.47 ns to 90 %, fighting its written line, which sat 50-60 mV under VDD.

## Attempt 13: one change at a time on single draws (not kept)

Each rerun of a draw's own deck (the run folder of attempt 12 with its seed) with the sizes of one
block changed; device count and order unchanged, so each draw keeps its mismatch. ngspice alone,
schematic, ss 0.75 V 0 C. Figures: the slowest written 1's t90 in the write named, WA's fall.

| Change | draw 23, top (2.057 / WA 1.502) | draw 20, top (1.972 / WA 1.698) | other draws |
|---|---|---|---|
| write-driver pull-ups 10/0.13 (from 5/0.13) | **1.890** / 1.518 | 1.976 / 1.704 | draw 31 bottom 1.872 (from 1.919) |
| pull-ups 20/0.13 | 2.943 / 1.543 (VDW pulled down; written 0s to 10 % in 0.71 ns) | - | draw 29 top 1.964 |
| word-line drivers and their header twice as wide | 2.184 / 1.456 | - | - |
| word-line pull-ups half as wide | 4.660 / 1.424 | - | draw 29 top 1.844 |
| rail switch's hold-side devices twice as wide | 2.083 / 1.506 | - | - |
| the return's gate chain twice as strong, with 10 um pull-ups | 1.860 / 1.596 | 2.001 / 1.817 | the rails back 0.20 ns after WA (0.30), but WA 0.1 ns later (its gate load) |
| write replica's I2 pull-down 3 um (from 6) | 1.914 / 1.576 | - | - |
| write replica's devices four times as wide (on RWL) | 2.168 / 1.880 | 2.119 / 1.830 | RWL slower: everything later |

## Attempt 14: a stronger, less spread write replica on its own word line (not kept)

Tried: the write replicas' access gates on WWL, a two-stage VPP buffer of RWL (so that RWL lost
their load and the replica's word line its driver's spread), the replica's devices at twice the
cell's width (half its mismatch in area terms), its access 1.3/0.35 (0.65 of twice the cell's, to
place WA later), with the 10 um pull-ups. Single draws first: with the access at 2 um WA fell
1.29-1.44 ns after the word line (12 writes of six draws) and draw 23's column 13 passed 90 % only
4.25 ns after it; at 1.6 / 1.4 / 1.2 um WA moved to 1.36-1.46 / 1.42-1.56 / 1.52-1.71 ns. The 40 draws
(`signoff sim ... write --corner ss --samples 40`, the buffer's devices typed last so that every
other device kept its draw), access 1.3 um: **t90 at most 2.080 ns, 16 of 1,276 values over 2 ns**;
WA 1.413-1.794 ns (median 1.535, against 1.526 in attempt 12): the replica's spread grew instead of
shrinking (a narrower access makes its race slower and more sensitive), and the late draws (WA 1.794
ns in draw 15) put every written 1 of that half past 2 ns. Why it missed: the window for WA (after
the tail's flip, about 1.55 ns, and before about 1.70 ns for the normal cells' 90 % point) is
narrower than the replica's own spread.

## Attempt 15 (kept): the write driver's pull-ups 10/0.13

What was run: the same command as attempt 12 (CI's seeds), this commit's circuit: attempt 12's with
the write driver's two pull-ups 10/0.13 um in four fingers (from 5/0.13). Schematic, ss 0.75 V 0 C,
2026-12-26.

| Figure, 40 draws (80 timed writes) | Attempt 12 | This attempt |
|---|---|---|
| t90, written 1s | 1.724-2.057 ns, 1 over | **1.727-1.976 ns** (draw 20: WA at 1.704 ns) |
| t90, written 0s | at most 0.092 ns | at most 0.213 ns |
| WA's fall | 1.460-1.698 ns | 1.463-1.704 ns |
| slowest flip of a 1 in a write | 0.876-1.588 ns | 0.882-1.548 ns |
| writes whose slowest cell flips after WA's fall | 2 of 80 | 2 of 80 (draw 23 by 0.030 ns, draw 31 by 0.003 ns; both land, t90 1.890 and 1.872 ns) |
| written cells not holding their value | 0 | 0 |
| cells of another row of the written half that changed | 0 | 0 |

Met by 0.024 ns, set by the draw whose replica is slowest (WA at 1.704 ns, its half's cells all at
1.97 ns), not by the tail. The same run's split bench: read of 0 25.9-133.6 mV (26.7-133.3 before;
the larger pull-ups' drains on the lines), read of 1 309.3-335.6 mV; read_disturb 138.7 mV worst at
ff 85 C (140.7 before). What is left: WA after the slowest cell's flip in every draw needs the
replica's spread below the 0.15 ns window (a replica averaged over several cells, or its flip
detected in fewer stages); the two writes where it is not are on signoff/pending (wrep-margin).

## Attempt 16: a four-times replica on its own word line, single draws (not kept)

Tried on attempt 15's circuit: the write replicas' devices at four times their width, the access
too (4/0.35, the replica's ratios kept, a quarter of its mismatch in area terms), their word line WWL
from a two-stage VPP buffer of RWL (as in attempt 14), rerun on the draws with the earliest and the
latest WA of attempt 15 and the two tail draws (draws 13, 20, 23, 26, 29; each draw's own deck, the
buffer's devices typed last, so every other device kept its draw). WA over those ten writes
1.427-1.571 ns, against 1.463-1.704 ns for the same writes in attempt 15: the spread fell from 0.24
to 0.14 ns, and the two halves of one draw still differ by up to 0.11 ns (draw 23: 1.540 and
1.427 ns). Each half's cells passed 90 % about 0.30 ns after WA's fall (the larger access drain on
WA). Why it was not kept: WA must fall after the tail's flip (up to 1.55 ns) and, for the normal
cells' 90 % point, by about 1.67 ns, a window of 0.12 ns, still under the replica's spread; placing
the replica's flip in it also needs a delay on WWL of about 0.1 ns. What it leaves: a faster return
after WA (the rails and the cells at 90 % within about 0.15 ns of WA's fall) to widen the window,
with a replica of at least this size; not run.


## Attempt 17: a faster return of the rails (single draws, not kept)

Tried on attempt 15's circuit, each draw's own deck rerun with the sizes of the return's path
changed (device count and order unchanged, so each draw keeps its mismatch): the rail switch's GD
pull-up 32/0.18 and GH pull-down 32/0.13 (from 16), the GH pull-down alone at 32, GD pull-up 32 with
GH pull-down 48, MPH 90/0.18 (from 60), the controller's WA pull-down on WD 16 um (from 8) and the
write replica's WD pull-up 8/0.13 (from 5). Draws 6, 11, 18, 20, 23, 26, 29, 31 (the latest WA and
every tail of attempt 15), schematic, ss 0.75 V 0 C, times after the word line. With the GD pull-up
and GH pull-down at 32 um every slowest flip came before WA's fall (margin at least 0.059 ns) but
draw 20's written 1s passed 90 % at 2.001 ns. The nodes saved in draws 20 and 23 show why: the wider
GD pull-up loads WA, whose 50 % point comes 0.08-0.11 ns later, while the rails leave VDD (VDHT
10 mV above it) only 0.02-0.05 ns later; from that point to the written cells' 90 % the return took
0.25-0.26 ns on attempt 15's circuit and 0.20-0.24 ns with every change above together. Why it was
not kept: the return's own duration drops by at most 0.05 ns, and the margin it shows at WA's 50 %
point is mostly WA's slower edge.

## Attempt 18: the four-times replica with the faster return (single draws, not kept)

Attempt 16's replica (four times the width on a buffered word line WWL) with attempt 17's faster
return, the same eight draws: WA fell 1.26-1.47 ns after the word line and in 7 of 16 writes the
slowest cell flipped after it (lost bits in draws 23, 29, 31). Saved nodes in four draws: RWL rises
0.08-0.20 ns after the word line (the decoder's replica row against each row's own driver, a spread
that any RWL-based timing carries), WWL 0.27 ns after RWL, the replica's N2 0.41-0.54 ns after WWL
(the rails still moving: with the wider GD pull-up on WA they came within 30 mV of VDD 0.03 ns
before to 0.12 ns after the word line), WD 0.27-0.28 ns after N2 and WA 0.21-0.22 ns after WD. Why it
missed: WA's spread (0.20 ns over 16 writes) is set before the detection, by RWL's offset and the
rails' shift, not by the replica's own devices.

## Attempt 19: a minimum length for the assist (single draws, not kept)

Tried: WD gated by a timer from RWL (a VDD inverter chain whose output powers the replica's WD
pull-up through an 8 um header and releases a 1 um pull-down on WD), so that WA falls at the later of
the replica's flip and the timer, on attempt 15's circuit, draws 20, 23, 29, 31. With a three- or
five-stage chain (0.5 um devices, one long pMOS) the timer's output fell 0.94-1.13 ns after RWL, WD
rose 0.45-0.55 ns after it through the series header and WA fell 2.06-2.29 ns after the word line:
t90 2.34-2.54 ns. The longer write also held the next write's WA: it rose 0.4-1.0 ns before the word
line (1.2-1.5 ns before on attempt 15's circuit), and that write's cells flipped later. Why it
missed: the header puts a second slow stage after the timer, and the chain of small devices spreads
by 0.2 ns under mismatch at ss 0 C.

## Attempt 20 (kept): the cell's access 1.2/0.35, the replicas' with it

What was changed: rk_cell5t's access Ma 1.2/0.35 um (from 1.0/0.35); the write replica's access and
the read replica's two access devices follow it (1.2/0.35: each is "as the cell's"); nothing else.
Single draws first (attempt 17's eight draws, each its own deck, widths only changed so every draw
kept its mismatch): with the cell's access alone, the slowest flip of a written 1 came 0.82-1.29 ns
after the word line (0.88-1.55 ns on attempt 15's circuit), WA's fall unchanged (1.46-1.71 ns), so
the least margin between them was 0.25 ns, and t90 at most 1.980 ns; with the replicas' access
devices at 1.2 um too, WA fell 1.42-1.62 ns, the least margin 0.19 ns, t90 at most 1.897 ns.

The 40 draws (`signoff sim signoff/rakel.toml write --corner ss --at temp=0 --samples 40`, CI's
seeds; schematic, ss 0.75 V 0 C, 2026-12-26), this commit's circuit:

| Figure, 40 draws (80 timed writes) | Attempt 15 | This attempt |
|---|---|---|
| t90, written 1s | 1.727-1.976 ns | **at most 1.897 ns** (draw 20, WA at 1.623 ns) |
| t90, written 0s | at most 0.213 ns | at most 0.209 ns |
| WA's fall | 1.463-1.704 ns | 1.421-1.623 ns |
| slowest flip of a 1 in a write | 0.882-1.548 ns | 0.820-1.290 ns |
| least time from a write's slowest flip to WA's fall | -0.030 ns (2 writes negative) | **0.191 ns** (draw 23), none negative |
| written cells' 90 % after WA's fall | 0.26-0.37 ns | 0.27-0.29 ns |
| written cells not holding their value; other rows changed | 0; 0 | 0; 0 |

Met, with every write's slowest cell flipped before WA falls. The other rows with the same change
(`signoff sim`, 40 draws each): read_disturb 132.4 mV worst at ff 85 C (138.7 before; limit 100);
the split at ss: read of 0 19.1-133.6 mV (25.9-133.6 before; lower in 36 of 40 draws, by 2.0-6.9 mV in
the 14 under 100 mV; cause not traced, likely the wider access's overlap kicking the line up as the
word line rises), read of 1 316.3-343.8 mV.
