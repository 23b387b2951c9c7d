# Block benches at the crossings of the specification's ranges

What was run: `make crossings` (scripts/crossings) on 2026-12-25 (12:41 UTC), commit 386ddf1, from
the **schematic**, ngspice 45 with the IHP SG13G2 models, through `scripts/spsim` (one ngspice thread
a run, at most three runs at a time, each in its own folder `build/spsim/DECK/CORNER_vVDD_tTEMP`).
Outside CI; the figures that count remain those of `signoff run`. Nine block benches, each at the
five crossings and, for reference, at tt 0.80 V 27 C (nominal) and ss 0.75 V 0 C (the slow corner at
its own supply, where the block budgets are set): 63 runs, 4 min 56 s of wall time, the longest
run 63 s (rowdec_timing.sp; none near 3 minutes, so no bench was replaced for time). The full
table of every printed figure is `build/crossings/summary.txt` (not committed).
The target ended with exit status 1: the runs marked FAILED below (replica_track.sp's, since mended and rerun). The runs read only cells/,
benches/blocks/ and scripts/spsim, which equalled commit 386ddf1 in the work tree.

Crossings (process, VDD, temperature): **ss 0.75 V 85 C; ss 0.85 V 0 C; sf 0.85 V 0 C; ff 0.75 V 0 C;
ff 0.75 V 85 C.** Columns below are in that order, then tt (nominal) and ss 0.75 V 0 C. Every figure
in this file is from that run; times in ns.

## Where a block stops working or misses a budget

| Block, bench | Crossing | Figure | Budget (source) |
|---|---|---|---|
| rk_replica, replica_track.sp | all seven runs of the first pass | **FAILED**: `unknown subckt ... rk_column` (the deck still instantiated the retired column level); mended (the column periphery of rk_slice1 in its place) and rerun: below | - |
| rk_replica, replica_track.sp (mended) | ss 0.75 V 85 C | WL to SE 1.39 (read 1), 1.36 (read 0); 1.31 / 1.28 at ss 0.75 V 0 C | 1.4 (rk_replica.md) |
| rk_replica, in ctrl_cycle.sp | ss 0.75 V 85 C | WL to SE 1.53 (read of WL10, SE through the controller's gates); 1.30 at ss 0.75 V 0 C | 1.4 (rk_replica.md) |
| rk_ctrl, ctrl_cycle.sp | ss 0.75 V 85 C | CLK to WL of the read 1.52 | 1.5 (rk_ctrl.md, ss) |
| rk_ctrl, ctrl_cycle.sp | ss 0.75 V 85 C; ss 0.85 V 0 C | SE to SAE 0.50; 0.39 | 0.3 (rk_ctrl.md, ss) |
| rk_wdrv, col_write.sp (no assist) | ss 0.75 V 85 C; ss 0.85 V 0 C; sf 0.85 V 0 C (and tt) | write of 1: the cell does not flip (**FAILED** measures tflip, tflipl) | the write of 1 needs the assist (column.md) |
| rk_wdrv, col_write.sp (no assist) | ss 0.75 V 85 C | write of 0: the cell flips 1.94 after WEN, after the word line fell (**FAILED** measure tflip; tflipl found) | flip while the word line is up |
| rk_wdrv, col_write.sp | ff 0.75 V 85 C | VDW falls to 0.381 V (VDD 0.75) while the word line is up; ff 0.75 V 0 C 0.497 V; 0.641 V at ss 0.75 V 0 C | none stated at ff (0.65 V at ss, column.md failure 4) |
| cell write, wa_write.sp | ss 0.75 V 85 C | write of 0: N2 crosses mid-rail 1.61 after the word line's rise, after its 1.50 pulse (N1 at 10 % in 0.19; the cell ends at 0); 1.74 at ss 0.75 V 0 C | - |

Everything else below is inside its budget at all five crossings: rk_rowdec, rk_railsw's times (against
the controller's timing), the sense path and output stage, rk_dlat, the assisted write's t90, and the
controller's power-up. The failures at the reference columns (tt, ss 0.75 V 0 C) are the ones the
block notes already carry (rk_ctrl.md and the controller-speed row of `signoff/pending`; column.md for
col_write and for OLE to Q at ss).

## rk_rowdec (rowdec_timing.sp)

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C | Budget |
|---|---|---|---|---|---|---|---|---|
| WLEN to WL rise (t_rise_ns) | 0.774 | 0.628 | 0.473 | 0.466 | 0.455 | 0.536 | 0.859 | 0.9 |
| WLEN to WL below 0.1 V (t_fall_ns) | 0.578 | 0.544 | 0.423 | 0.343 | 0.365 | 0.436 | 0.557 | 0.6 |
| RWL skew, rise (ps) | 18.6 | 35.3 | 26.2 | 19.6 | 34.3 | 30.4 | 35.4 | 60 |
| wrong_wl, failed_measures | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |

Met everywhere; the thinnest is the fall at ss 0.75 V 85 C (0.578 against 0.6).

## rk_ctrl (ctrl_cycle.sp: write A=5, read A=10, write A=12, no-op; real rk_rowdec, rk_replica, rk_railsw)

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C | Budget (ss) |
|---|---|---|---|---|---|---|---|---|
| CLK to WL, read | **1.52** | 1.13 | 0.83 | 0.88 | 0.83 | 0.97 | **1.91** | 1.5 |
| CLK to RWL, read | 1.56 | 1.14 | 0.83 | 0.90 | 0.83 | 0.98 | 1.79 | - |
| SE to SAE | **0.50** | **0.39** | 0.28 | 0.29 | 0.27 | 0.33 | **0.57** | 0.3 |
| SE to ISO fall | 0.64 | 0.52 | 0.40 | 0.38 | 0.36 | 0.44 | 0.71 | - |
| SAE to OLE / OLE width | 1.03 / 1.68 | 0.67 / 1.17 | 0.49 / 0.89 | 0.56 / 0.91 | 0.48 / 0.85 | 0.59 / 1.02 | 1.29 / 1.99 | - |
| cycle done, write / read / write | 6.38 / 5.78 / 6.37 | 4.82 / 4.56 / 4.82 | 3.59 / 3.41 / 3.60 | 3.77 / 3.35 / 3.77 | 3.52 / 3.28 / 3.53 | 4.15 / 3.87 / 4.15 | **7.53** / 6.47 / **7.48** | 7 |
| CLK to WEN, write | 1.96 | 1.26 | 0.92 | 1.19 | 1.13 | 1.16 | 2.31 | - |
| write word line, WL5 / WL12 | 2.15 / 2.12 | 1.69 / 1.67 | 1.32 / 1.32 | 1.25 / 1.24 | 1.19 / 1.19 | 1.44 / 1.42 | 2.44 / 2.41 | >= 2.05 at 0.75 V |
| WAT / WAB rise after WL rise | -1.72 / -1.71 | -1.19 / -1.19 | -0.90 / -0.91 | -1.08 / -1.08 | -1.07 / -1.07 | -1.07 / -1.08 | -1.89 / -1.71 | <= -0.85 |
| WAT / WAB fall after WL rise | 1.43 / 1.41 | 1.06 / 1.04 | 0.82 / 0.82 | 0.84 / 0.83 | 0.77 / 0.77 | 0.92 / 0.91 | 1.69 / 1.65 | about 1.5 |
| rails back before WL falls | 0.50 | 0.42 | 0.32 | 0.27 | 0.27 | 0.34 | 0.53 | > 0 |
| no-op edge: WLEN max (mV) / PRE min (V) | 2.5 / 1.19 | 0.6 / 1.18 | 0.5 / 1.19 | 0.5 / 1.19 | 0.6 / 1.19 | 0.6 / 1.19 | 8.4 / 1.19 | nothing moves |
| column latch DL at the third edge (V) | 0.750 | 0.850 | 0.850 | 0.750 | 0.750 | 0.800 | 0.744 | VDD |

- ss 0.75 V 85 C misses CLK to WL of the read by 0.02 ns (1.52 against 1.5) and SE to SAE (0.50
  against 0.3); ss 0.85 V 0 C misses SE to SAE (0.39). The ss 0.75 V 0 C column reproduces the
  controller-speed row of `signoff/pending` (1.79 to RWL, 1.91 to WL, 0.57, 7.48-7.53).
- The write word line at ss 0.85 V 0 C is 1.69, under the 2.05 that the write bench needs at ss
  0.75 V 0 C; wa_write.sp at that crossing writes the 1 to 90 % in 1.21 after the word line's rise
  (below), so the shorter line is not shown to fail there.
- At ss 0.75 V 85 C the column latch passes D = 0 late: DL is 0.38 V at 14 ns (D changed at 10.5 ns,
  the write ended 6.38 after CLK); it reaches VDD by the third edge at every crossing.

## rk_replica (replica_track.sp, mended; and ctrl_cycle.sp's read)

The first pass of `make crossings` found replica_track.sp FAILED at all seven runs (`Error: unknown
subckt: xcol ... rk_column`): the deck instantiated rk_column, retired when the macro moved to sixteen
rk_slice tiles. The deck now instantiates the column periphery of rk_slice1 in its place (rk_wdhdr,
rk_dlat, rk_wdrv idle, rk_preq, rk_sa, rk_sad, rk_dout, the slice's SA-node and SA-rail wire loads),
and `scripts/crossings replica_track` was run again (same day, 12:57 UTC, cells as at 386ddf1).
No controller: WLEN, PRE, ISO and SAE come from the bench; the cells are set by .ic. Reads 1 and 0,
then both with TSE = 1.

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C | Budget |
|---|---|---|---|---|---|---|---|---|
| WL to SE, read 1 / read 0 | 1.39 / 1.36 | 1.30 / 1.27 | 0.98 / 0.96 | 0.79 / 0.78 | 0.95 / 0.94 | 1.03 / 1.01 | 1.31 / 1.28 | 1.4 |
| split at SE, read 1 / read 0 (mV) | 337 / 117 | 294 / 179 | 302 / 173 | 336 / 123 | 362 / 130 | 340 / 152 | 322 / 101 | 80 (row, 40 runs at ss) |
| the same with TSE = 1 (mV) | 294 / 100 | 270 / 162 | 277 / 155 | 287 / 107 | 306 / 114 | 301 / 136 | 295 / 85 | - |
| TSE step, SE earlier by | 0.21 | 0.23 | 0.23 | 0.23 | 0.26 | 0.23 | 0.19 | about 20 % |
| WL to a 140 mV split, read 0 | 2.35 | 0.75 | 0.62 | 1.55 | 1.43 | 0.82 | 2.84 | - |
| Q after the read of 0 (V) | **0.46** | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | **0.67** | 0 |

- SE fired in every read at every crossing. The replica alone stays inside 1.4 ns everywhere
  (1.39 at ss 0.75 V 85 C); with SE through the controller's gates (ctrl_cycle.sp, below) the word
  line to SE is 1.53 there, over the budget.
- The read of 0 splits least at ss 0.75 V (101 mV at 0 C, 117 at 85 C, one nominal run each): the
  margin the bl_split row loses in its worst mismatch runs (README).
- Q after the read of 0 is wrong at ss 0.75 V, 0 and 85 C, in this bench only: its OLE pulse is a
  fixed 0.7 ns, and Q falls from the previous read's 1 in 0.66 ns at ss (col_sense.sp); the
  controller's OLE is 1.99 ns wide at ss (ctrl_cycle.sp), and the macro's reads of 0 at ss are right
  (function and pattern at ss, 0 bits). A bench limit, not the block's.

From ctrl_cycle.sp (real rk_replica on the real decoder's RWL, SE through the controller's gates),
read of WL10, same runs as the controller's table:

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C | Budget |
|---|---|---|---|---|---|---|---|---|
| WL10 50 % to SE 50 % | **1.53** | 1.40 | 1.05 | 0.90 | 1.04 | 1.14 | 1.30 | 1.4 |
| RWL 50 % to SE 50 % | 1.49 | 1.39 | 1.04 | 0.88 | 1.04 | 1.12 | 1.43 | - |
| CLK to SE | 3.05 | 2.53 | 1.88 | 1.78 | 1.87 | 2.11 | 3.22 | - |

At ss 0.75 V the word line to SE is 0.22 ns longer at 85 C than at 0 C here (1.53 against 1.30),
over the 1.4 budget; ss 0.85 V 0 C sits at it (1.398).

## rk_railsw (railsw_step.sp: 0.38 pF and 8 cells a rail; from WA's 50 % to 30 mV of the target)

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C |
|---|---|---|---|---|---|---|---|
| VDHX / VSLX shift | 0.51 / 0.55 | 0.36 / 0.41 | 0.29 / 0.34 | 0.32 / 0.35 | 0.30 / 0.34 | 0.33 / 0.38 | 0.60 / 0.62 |
| VDHX / VSLX return | 0.28 / 0.27 | 0.25 / 0.26 | 0.21 / 0.22 | 0.18 / 0.18 | 0.19 / 0.19 | 0.22 / 0.22 | 0.28 / 0.27 |
| cells' N1 after the pulse (V) | 0.2, 0.2 | 0.2, 0.2 | 0.2, 0.2 | 0.2, 0.2 | 0.2, 0.2 | 0.2, 0.2 | 0.2, 0.2 |

Every crossing is faster than ss 0.75 V 0 C. The 0.2 ns shift aim (doc/cell.md) is met at none of
the columns, tt included; in ctrl_cycle.sp the rails are shifted 0.51-1.07 before the word line
rises and back 0.27-0.50 before it falls at every crossing (table above), which is what the write uses.

## Sense path and output stage (col_sense.sp: +-80 mV split, five reads)

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C | Budget |
|---|---|---|---|---|---|---|---|---|
| resolve, SAE to rails | 0.53-0.55 | 0.54-0.57 | 0.41-0.42 | 0.35 | 0.35-0.36 | 0.43-0.45 | 0.53-0.56 | - |
| OLE to Q rise | 0.67 | 0.47-0.48 | 0.35 | 0.41 | 0.38 | 0.44 | **0.79-0.80** | 0.7 |
| OLE to Q fall | 0.51 | 0.36 | 0.29 | 0.28 | 0.24 | 0.30 | 0.66 | 0.7 |
| Q held 3.4 ns after OLE, read 1 / read 0 (V) | 0.759 / 0.000 | 0.853 / 0.000 | 0.851 / 0.000 | 0.752 / 0.000 | 0.753 / 0.000 | 0.803 / 0.000 | 0.757 / 0.061 | right value |

Q is right and held in all five reads at every crossing. OLE to Q rise at ss 0.75 V 85 C is 0.67
against 0.7; the ss 0.75 V 0 C reference is over it (0.79-0.80), as column.md records.

## Write driver (col_write.sp: sixteen columns on one rk_wdhdr, one real cell a line, no assist)

Times after WEN's 50 %; levels at the word line's end (3.84 ns); "flipped" is the written cell's N1
at 6.5 ns.

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C |
|---|---|---|---|---|---|---|---|
| run | FAILED | FAILED | FAILED | ran | ran | FAILED | FAILED |
| write 1: written line (V) | 0.720 | 0.828 | 0.834 | 0.753 | 0.754 | 0.788 | 0.716 |
| write 1: flipped? (flip time) | **no** | **no** | **no** | yes (1.08) | yes (0.98) | no | no |
| write 0: written line (V) | 0.023 | 0.025 | 0.029 | 0.031 | 0.029 | 0.029 | 0.303 |
| write 0: flip time | **1.94, after WL fell** | 1.40 | 1.06 | 1.08 | 1.07 | 1.23 | **not written** |
| VDW lowest while WL up (V) | 0.478 | 0.659 | 0.576 | 0.497 | **0.381** | 0.535 | 0.641 |
| lines back within 5 mV of VHALF after PRE | 1.20 | 1.51 | 1.22 | 0.56 | 0.56 | 0.83 | 1.62 |

The same figures hold for (D, A3) = (1,1) and (0,1). The FAILED runs are failed measures of the
flip time (listed per run in the summary, logs `build/spsim/col_write/*/run.log`): without the assist
the write of 1 does not flip at ss 0.75 V 85 C, ss 0.85 V 0 C and sf 0.85 V 0 C (nor at tt and ss
0.75 V 0 C, as column.md records); at ss 0.75 V 85 C the write of 0 completes only after the word
line fell. VDW dips to 0.381 V at ff 0.75 V 85 C, the lowest of all columns; the writes of 1 still
flip there. The precharge after the write takes 1.51 at ss 0.85 V 0 C against the 1.5 aim in
column.md.

## Assisted write of a cell (wa_write.sp: rk_wdrv, rk_railsw, 8 cells on the switched rails)

Times from the word line's 50 % (pulse 1.50-1.51).

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C | Budget |
|---|---|---|---|---|---|---|---|---|
| t90, write 1 | 1.14 | 1.21 | 0.66 | 1.61 | 1.63 | 0.74 | 1.29 | 2 (write_t90) |
| flip (N2 mid-rail), write 1 | 0.54 | 0.74 | 0.38 | 0.10 | 0.09 | 0.19 | 0.97 | - |
| t90, write 0 | 0.19 | 0.04 | 0.04 | 0.03 | 0.04 | 0.04 | 0.59 | 2 (write_t90) |
| flip (N2 mid-rail), write 0 | **1.61** | 1.07 | 0.79 | 0.81 | 0.83 | 0.96 | **1.74** | - |
| WA rise after WL | -0.20 | -0.40 | -0.53 | -0.48 | -0.54 | -0.46 | +0.01 | - |
| other rows: held 1 min / held 0 max (V) | 0.748 / 0.2002 | 0.840 / 0.2003 | 0.835 / 0.2004 | 0.744 / 0.2002 | 0.744 / 0.2003 | 0.792 / 0.2003 | 0.750 / 0.2006 | kept |

t90 is under 2 ns at every crossing (one nominal run each; the limit itself is over 40 mismatch
runs at ss 0 C). At ff 0.75 V, 0 and 85 C, the write of 1 flips in 0.1 but N1 reaches 90 % of its
VSL-to-VDH swing only 0.90-0.98 after VDHX is back (the largest t90 of the crossings). At ss
0.75 V 85 C the write of 0 crosses mid-rail after the word line fell, as at ss 0.75 V 0 C; the cell
ends at 0 in both.

## rk_dlat (dlat_timing.sp)

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C |
|---|---|---|---|---|---|---|---|
| LCK fall to DL, rise / fall | 1.51 / 1.73 | 1.06 / 1.18 | 0.76 / 0.92 | 0.84 / 0.98 | 0.77 / 0.92 | 0.93 / 1.07 | 1.81 / 2.02 |
| D to DL (open), rise / fall | 1.32 / 1.53 | 0.93 / 1.04 | 0.67 / 0.83 | 0.75 / 0.88 | 0.70 / 0.84 | 0.83 / 0.96 | 1.55 / 1.76 |
| D to B (set-up), rise / fall | 0.48 / 0.70 | 0.34 / 0.48 | 0.24 / 0.36 | 0.24 / 0.40 | 0.21 / 0.39 | 0.28 / 0.44 | 0.61 / 0.80 |
| DL while closed, max (mV) | 0.84 | 0.53 | 0.56 | 0.51 | 0.54 | 0.52 | 1.06 |

No numeric budget in the block notes; every crossing is faster than ss 0.75 V 0 C, and DL holds
while closed everywhere.

## Controller power-up (ctrl_powerup.sp: supplies ramped from 0, uic, two ME = 0 edges)

| Figure | ss 0.75 V 85 C | ss 0.85 V 0 C | sf 0.85 V 0 C | ff 0.75 V 0 C | ff 0.75 V 85 C | tt | ss 0.75 V 0 C |
|---|---|---|---|---|---|---|---|
| all_idle at 24.5 ns | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| RWL highest from 1.2 ns (mV) | 2.2 | 2.9 | 4.4 | 2.7 | 2.1 | 3.0 | 1.7 |
| WLEN highest from 1.2 ns (V) | 0.37 | 0.40 | 0.29 | 0.010 | 0.014 | 0.22 | 0.43 |

Idle after power-up at every crossing, no word line fired (WL0 under 10 uV); WLEN's highest value is
the ramp's mid-level settling at 1.2 ns, as rk_ctrl.md describes.

## Column benches at two crossings, 40 mismatch draws each

The sign-off column decks of then (`benches/split.sp`, `disturb.sp`, `write.sp`: one slice with the macro's
decoder, replica and rail switches, controls at the bench's fixed times) under their 50 ps limit,
at sf 0 C 0.75 V and ss 85 C 0.75 V, with the kit's mismatch libraries and seeds 101-140 (CI uses
1-40), one ngspice thread a run, through a private runner (not kept), on 2026-12-25 with commit
0ffadf0's decks and cells. Every one of the 240 runs ran whole (under 100 ps a few draws of another
seed had stopped at these two settings: doc/sim-cost.md, section 8). Worst and best of 40 draws:

| Figure (row, its own corner and limit) | sf 0 C 0.75 V | ss 85 C 0.75 V |
|---|---|---|
| split at SE, read of 1 (bl_split, ss, at least 80 mV) | 303.8-330.4 mV | 308.1-339.9 mV |
| split at SE, read of 0 | **56.4**-118.4 mV | 83.3-131.6 mV |
| disturb margin, read of 1 (read_disturb, ff 85 C, at least 100 mV) | **8.8-46.4 mV** | **31.7-69.7 mV** |
| disturb margin, read of 0 | 208.1-269.6 mV | 169.4-230.5 mV |
| t90, write of 1 (write_t90, ss 0 C, at most 2 ns) | **2.000-2.115 ns** | 1.871-1.980 ns |
| t90, write of 0 | 0.255-0.515 ns | 0.258-0.512 ns |

Against the rows' limits (which bind at their own corners, not here): the read of 1 keeps its data
in every draw, but its N1 comes within 8.8 mV of I2's trip at sf 0 C and within 31.7 mV at ss 85 C,
against the 100 mV that read_disturb asks at ff 85 C (a nominal run at ss 0 C 0.75 V gave 44.8 mV;
the ff 85 C row itself gave 139.5 mV worst on CI's seeds). The written 1 passes 90 % up to 2.115 ns
after the word line at sf 0 C, with the bench's fixed WA edge (R17). The read of 0 splits 56.4 mV
in the worst draw at sf 0 C. Listed in signoff/pending (crossings-column).

These margins are from the fixed edges, where the word line falls before PRE rises. Under the
macro's own controller the read of 1 fails the 100 mV margin under mismatch at ss 0.75 V 85 C and at
ff 0.75 V 85 C, although the data is kept: in a read the word line falls only after PRE has risen
again, not from SE, so N1 dips past I2's trip when PRE returns (the pair equalized toward VHALF) with
the word line still up. Listed in signoff/pending (crossings-column).

## Column benches with the controller's edges at three crossings (nominal)

What was run: `scripts/spsim benches/write.sp CORNER VDD TEMP` and the same for `benches/split.sp`,
no mismatch, schematic, 2026-12-25, at ss 0.75 V 85 C, sf 0.85 V 0 C and ff 0.75 V 0 C: the decks of
commit b729e14 (one column run by the macro's controller rk_ctrl from its pins, the other fifteen
columns as a copy with m = 15) beside the decks of d880808 (the bench's fixed control times), each
run by its own commit's cells and `scripts/spsim`. Times after the word line's 50 % rise, in ns;
WA's fall at the rail switch's input; the row limits bind at their own corners, not here.

| Figure | ss 0.75 V 85 C: fixed / controller | sf 0.85 V 0 C: fixed / controller | ff 0.75 V 0 C: fixed / controller |
|---|---|---|---|
| t90, write of 1 | 1.937 / **1.673** | 2.161 / **0.993** | 2.411 / **1.016** |
| t90, write of 0 | 0.402 / 0.063 | 0.149 / 0.074 | 0.185 / 0.028 |
| WA's fall, write of 1 | 1.591 / 1.387 | 1.946 / 0.792 | 1.964 / 0.811 |
| flip of a 1 | 0.504 / 0.487 | 0.508 / 0.512 | 0.201 / 0.195 |
| rails back within 30 mV of VDH, write of 1 | - / 1.687 | - / 1.024 | - / 1.014 |
| word line up, write of 1 | 2.165 / 2.119 | 2.380 / 1.300 | 2.304 / 1.231 |
| split at SE, read of 1 (mV) | 323.3 / 338.6 | 295.8 / 312.4 | 325.4 / 340.2 |
| split at SE, read of 0 (mV) | 114.4 / 111.5 | 172.0 / 165.5 | 120.4 / 116.6 |
| word line to SE, read of 1 / of 0 | 1.298, 1.299 / 1.383, 1.395 | 0.931, 0.933 / 0.987, 1.004 | 0.748, 0.748 / 0.807, 0.807 |

Every written cell flipped and kept its value, and every other row of the written half kept its
value, in all twelve runs. With the controller, WA falls 0.79-0.81 ns after the word line at sf
0.85 V 0 C and ff 0.75 V 0 C (its timer runs from the replica word line), where the bench's fixed
time put it 1.95-1.96 ns after and t90 of a written 1 at 2.16-2.41 ns; the written 1 now passes 90 %
within 1.02 ns there. At ss 0.75 V 85 C WA falls 1.39 ns after the word line, near the early end of
the window found at ss 0 C (about 1.35 ns: doc/attempts/write_t90.md) but the cell flips there in
0.49 ns. The controller's word line to SE is 0.06-0.10 ns longer than the fixed bench's at these
three points (1.38-1.40 ns at ss 85 C, against the replica's 1.4 ns budget). The read-1 split is
15-17 mV larger and the read-0 split 3-6 mV smaller with the controller (these runs predate the decks' print of the other half's word line, so a second word line, doc/failures.md 91, is not ruled out in them; at ss 0 C nominal the copy of the columns gave the macro's own read-1 split within 1.3 mV). CPU time of each run (one
thread, the shared machine): write 39.8-44.1 s with the controller against 24.3-30.8 s, split
38.4-50.2 s against 22.1-24.1 s. These are nominal runs: mismatch at the crossings was not run
with the controller's edges (the fixed-edge figures over 40 draws at sf 0 C and ss 85 C are above).
