# rk_ctrlf: input latches and the self-timed cycle (hand-written)

**Second cut of the controller, built and benched alone; not yet in the macro** (the macro still uses
rk_ctrl, docs/blocks/rk_ctrl.md). It works at tt and ff in its block bench and misses its ss budgets
(CLK to WLEN 1.38 ns against about 0.6; SE to SAE about 0.8 ns against 0.3; idle VDD current 188 nA at
ff 85 C against 35 nA). Figures below are from the schematic, block benches
benches/blocks/ctrlf_cycle.sp, ctrlf_cycle_se14.sp and ctrlf_hold.sp run with scripts/spsim.

Why the read at ss gets no word line in time (`scripts/spsim benches/blocks/ctrlf_cycle_se14.sp ss`,
0.75 V 0 C, schematic, commit 442476e's netlist): the write before it is too long. Its WLEN pulse is
6.13 ns and the cycle is done only 8.86 ns after CLK (WEN rises 4.79 ns after CLK), so the read's
edge comes while the write still runs: that read's WLEN rises 11.4 ns after its CLK. The second write
in the same run: WLEN pulse 4.69 ns, done at 7.33 ns. The write's timing chain (long-channel delay
pairs) slows at ss far more than the cell's flip does; it is the first thing to shorten.

Ports: `CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCK VDD VPP VSS`.
PRE, ISO, SAE at VPP; all others at VDD. Idle: PRE = ISO = VPP, WLEN = SAE = WEN = OLE = WAT = WAB = 0, LCK = 0.
Companion: `rk_dlat` (D LCK DL VDD VSS), the column data latch, also used for six of the controller's inputs.

## The cycle

- Idle (CLK low, ACT = 0): LCK = CLK or ACT is low, the latches of WE, A0..A3, TSE (and the 16 column
  data latches) are open. The ME latch is closed by CLK alone (ME is used only while CLK is high).
- Start: SETB = NAND3(CLK, MEL, DONEB) (stage 1, the edge is CLK itself); the access latch ACT (NAND
  pair, stage 2) pulls PRE down through a stacked VDD-gated nMOS (R12); WLEN = NOR(PRE, WLB) (stage 3)
  whose series pMOS is gated by PRE itself: WLEN rises only once PRE is sensed low (one sensed edge).
- Read: SE drives, in parallel, the ISO pull-down stack and SAEB_H (VPP NAND), then SAE (VPP inverter);
  SE also ends WLEN (WLOK). SAE sensed -> OLE after a short delay; OLE width set by two delay pairs
  (ENDR); ENDR ends the access: ACT falls, PRE/ISO rise, SAE falls.
- Write: ACTW = ACT and WEL: ISO falls; WEN rises once PRE is sensed low; WLS = ACTW and PRE low starts
  the assist delay: WAT (A3 = 0) or WAB (A3 = 1) high from WLS to WADONE (two pairs); WEND one pair
  later ends WLEN and WEN; WREND one pair later (word line down) ends the access.
- DONE (NAND latch) is set by the end and cleared while CLK is low: one access per CLK edge.
- No-op: CLK rises with MEL = 0: RSTB resets ACT (also the power-up reset).
- Delay pairs `rkc_dly2` delay a rising edge (long-L devices) and pass a falling one through two short
  stages, so every chain flushes at once when its access ends.

## Figures (schematic, scripts/spsim; ns after CLK at the pin)

ctrlf_cycle.sp drives the real rk_rowdec and rk_replica; ctrlf_cycle_se14.sp replaces the replica by a
bench stand-in (SE 1.4 ns after RWL) because the replica's SE comes 4-7 ns after the word line at ss
(R14), which no controller can absorb. Read = cycle 2, write = cycle 3 (bottom half).

| Figure | ctrlf_cycle tt 0.80 V 27 C | ctrlf_cycle ff 0.85 V 85 C | ctrlf_cycle_se14 ss 0.75 V 0 C | budget (ss) |
|---|---|---|---|---|
| CLK -> PRE 50% fall (read / write) | 0.46 / 0.46 | 0.26 / 0.26 | 1.41 / 0.99 | - |
| CLK -> WLEN 50% (read / write) | 0.63 / 0.64 | 0.36 / 0.36 | (read: no WLEN) / 1.38 | <= 0.6 |
| PRE 10% fall -> WLEN 10% rise | 0.019 | -0.002 | 0.08 | > 0 |
| CLK -> WL (read) | 1.15 | 0.73 | - | 1.5 |
| SE -> SAE / SE -> ISO 50% fall | 0.38 / 0.39 | 0.22 / 0.21 | not reached | 0.3 |
| SAE -> OLE / OLE width | 0.76 / 0.60 | 0.38 / 0.44 | not reached | 0.7 |
| cycle done (PRE back, read / write) | 5.60 / 4.03 | 3.22 / 2.42 | - / 7.33 | 7 |
| write word line pulse (WL12) | 2.28 | 1.42 | 4.38 | >= 1.1 |
| WAB fall after WL rise (write) | 1.31 | 0.74 | 2.74 | outlast the flip |
| no-op edge: WLEN/SAE/WEN/OLE max, PRE min | < 0.1 mV, 1.20 V | same | same | nothing moves |

Hold (ctrlf_hold.sp, ff 0.85 V 85 C, mean over 20-40 ns of a transient after a read): VDD 188 nA,
VPP 38.7 nA (share: 35 nA VDD). Column latch rk_dlat in ctrlf_cycle: holds through the access while D
changes after CLK falls (DL 0.80/0.00/0.80 V at 4/11/21 ns, tt).

## What does not yet work

- ss, 0.75 V, 0 C: CLK -> WLEN 1.38 ns (budget 0.6); SE -> SAE about 0.8 ns in an earlier run (0.3);
  the read in ctrlf_cycle_se14 at ss did not raise WLEN (cause not found); the cycle-1 write at ss
  started only after the ME set-up was lengthened.
- Hold: VDD 188 nA against 35 nA: the kit cells, the AL3 and ACTW drivers and the 20 um WEN pull-up
  stack have not been leakage-sized.
- Write assist window: WAT/WAB rise 0.5 ns after the word line at tt (from PRE sensed low through two
  kit AND2); the window's length was not checked against the cell's flip.
