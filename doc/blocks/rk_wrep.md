# rk_wrep: write replica of one array half (ends the assisted write)

Schematic: `cells/rk_wrep.spice`. Ports `WA RWL PRE WD VDHX VSLX VDD VSS`. One per half, beside that
half's rail switch rk_railsw, on the same switched rails VDHX/VSLX (VDHT/VSLT or VDHB/VSLB). 10
devices. Typed into rk_sram16x16 and rk_slice1 by `cells/gen/gen_levels.py` (instances XwrpT, XwrpB;
WDT and WDB go to rk_ctrl).

## What it does

- A cell with rk_cell5t's five devices (Ma, Md, Ml, Mdb, Mlb) on the half's rails. Its word line is
  RWL (the decoder's replica word line, up with every word line); its line is the half's WA. So it is
  written with a 1, the slow polarity, on every write of its half, on the rails shifted to VDD/VSS
  as the written cells are, and it sees a 0 on its line in every other access.
- Reset to 0 while PRE is high (between accesses): XMr pulls N1 to VSLX, XMs lifts N2 toward
  VPP - Vth. Both agree with the stored 0, so in idle and hold they carry no current.
- N2 falls when the replica flips; a VDD inverter (XDp, XDn) on N2 gives WD. XDp idles with its gate
  at VDH, 0.2 V above its source: off hard. XDr holds WD low while PRE is high and ends WD at PRE's
  rise, before the next access (the replica's N2 rises only slowly through the weak Mlb).
- In rk_ctrl, WD (WDT or WDB) ends that half's WA in one gate (rkc_wadrv: the WA driver's pull-down
  on WD, WD's pMOS in series with its pull-up), pulls WX low (the write-done latch: WEND, WENDB,
  which then hold WA low, end WEN and reset ACT as before) and starts the word line's end through
  WLOK, WLB, WLEN and the decoder, about 1 ns after WA at ss.

The timer it replaces (XWTA, RWL discharging WX through a 0.3/0.4 um nMOS, then WEND, WENDB and the
NAND) ended WA 1.60-1.69 ns after the word line at ss, a delay that tracks the access device but not
the cell's flip across corners (doc/attempts/write_t90.md, R23).

## Sizes (W/L in um) and why

| Device | Size | Why |
|---|---|---|
| XMa (access) | 1.2/0.35, as the cell | one more cell's gate on RWL; at 2 um (and 4 um) the replicas' gates slowed RWL and the read's SE came 0.16 ns later than with the timer at ss (ctrl_cycle.sp), 0.08 ns at 1 um |
| XMd, XMl, XMlb | the cell's at twice the width (0.3/0.13, 0.8/0.35, 0.3/1) | the cell's ratios, with about 0.7 times the cell's mismatch spread |
| XMdb | 6/0.18, 2 fingers (cell 0.3) | N2 carries XDp's 5 um of gate: a strong I2 pull-down makes the replica flip with a nominal cell, so WA falls one detection (about 0.7 ns at ss 0 C) after it; over the array's cells that is at least 0.19 ns past the slowest written 1's flip in every write (below) |
| XMr | 0.3/0.13, gate PRE | 1.0-1.2 V of gate drive against Ml: the reset wins at once |
| XMs | 0.3/0.13, gate PRE, VDHX to N2 | lifts N2 to about 0.7 V at PRE's rise; through Mlb alone N2 took 3-4 ns and WD held WX low into the next access |
| XDp | 5/0.13 | WD carries about 45 fF (10 fF of wire, rkc_wadrv's 12 um pMOS and 8 um nMOS, WX's stack, WLOK's gate): up within about 0.25 ns of N2's fall at ss; idles with its gate 0.2 V above its source |
| XDn | 0.3/0.13 | holds WD low while N2 is high |
| XDr | 1/0.13, gate PRE | ends WD at PRE's rise |

Loads it adds (estimates in gen_levels.py): on each half rail one cell's devices at twice their
width and XMs/XMr's junctions (a few fF against 0.5 pF); on RWL two access gates (about 6 fF) and
40 um of Metal1 (8 fF), on PRE three gates and 40 um of Metal3, on WA the access device's drain; WDT
and WDB 50 um of Metal3 each (10 fF).

## Figures (schematic, `scripts/spsim benches/blocks/wrep_write.sp CORNER`, 2026-12-25)

These runs had the cell's and this replica's access at 1.0/0.35 and the write driver's pull-ups at
5/0.13 (both changed since; not rerun).

The deck drives one column (rk_slice1's blocks written out so that the controller's RWL reaches it)
from rk_ctrl: writes of 0 to rows 0 and 8, of 1 to rows 0 and 8, a read, a write of 0, two reads,
10 ns apart. No mismatch. ns after the word line's 50 % rise; ranges over the five writes; t90 and
the cell's flip over the two writes of 1.

| Corner | WA falls | replica flips | rails back | cell flips | t90 (1) | word line falls | write done (after CLK) | reads |
|---|---|---|---|---|---|---|---|---|
| ss 0.75 V 0 C | 1.46-1.50 | 0.83-0.87 | 1.76-1.81 | 0.82-0.83 | 1.73-1.76 | 2.48-2.50 | 7.67-7.70 | right |
| sf 0.75 V 0 C | 0.99-1.00 | 0.60-0.61 | 1.23-1.25 | 0.49 | 1.21 | 1.73-1.77 | 5.31-5.34 | right |
| sf 0.85 V 0 C | 0.93-0.94 | 0.65-0.67 | 1.17-1.18 | 0.56 | 1.13 | 1.57-1.60 | 3.96-3.99 | right |
| ss 0.75 V 85 C | 1.18-1.19 | 0.68-0.69 | 1.48-1.50 | 0.56 | 1.49 | 2.13-2.17 | 6.51-6.54 | right |
| ff 0.85 V 85 C | 0.56 | 0.37-0.38 | 0.77-0.78 | 0.22 | 0.75 | 1.09-1.11 | 2.93-2.94 | right |

WA rises 1.04-1.83 ns before the word line at ss (1.04 in a write that follows a write of the other
half: its select gate waits for the address latch).
`benches/blocks/ctrl_cycle.sp` at ss 0.75 V 0 C (the replicas on the deck's 0.4 pF rails, no cells),
that circuit against main's (the timer), same deck: WA falls 1.35-1.36 ns after the word line
(1.69), write word line 2.32-2.34 ns (2.41-2.44), a write's end 7.26-7.29 ns after CLK (7.48-7.53),
the read after a write CLK to RWL 1.83 ns (1.79), CLK to SE 3.31 ns (3.22: RWL carries the two
replicas' access gates and 8 fF more wire), read done 6.58 ns (6.47).
In wrep_write.sp with main's controller (the timer; the deck without the write replicas) at ss: WA
falls 1.65-1.69 ns after the word line, t90 of the nominal cell 1.94-1.95 ns, the write ends
7.72-7.78 ns after CLK.

Mismatch (wrep_write.sp as the write row's bench in a configuration written under build/, not
committed; `signoff sim ... write --corner ss --samples 8 --seed 1`, samples 10001-10008, ss 0.75 V 0 C, that circuit): in
all 8 runs every write (40) and read (24) right; WA falls 1.39-1.63 ns after the word line, the
replica flips 0.76-0.99 ns, the rails are back 1.69-1.94 ns, the written 1s flip 0.65-1.41 ns and
pass 90 % 1.66-1.90 ns (worst sample 10006, WA there 1.63 ns), the word line falls 2.36-2.65 ns, a
write ends 7.57-7.84 ns after CLK. The 40-run sweep was not run.

The macro's function deck (`signoff sim signoff/rakel.toml function --corner CORNER`, schematic,
2026-12-25): 0 bits wrong at ss 0.75 V 0 C and ff 0.85 V 85 C (commit 55c4bbd's circuit);
0 bits at sf 0.75 V 0 C and ff (commit 227ad7e's circuit, before WREND's and ACT's stronger write
reset); with the first sizing (access
2/0.35, I2 pull-down 1.2/0.18) and again with 227ad7e's circuit, 9 bits wrong at ss in the read of
word 0 after the write of word 15 (doc/failures.md 88).

Power-up (`benches/blocks/ctrl_powerup.sp`, with both replicas, that circuit): all idle at ss and
ff after two ME = 0 edges; RWL below 1.6 mV from 1.2 ns on.

## Sizes tried (all at ss 0.75 V 0 C in wrep_write.sp, schematic, 2026-12-25)

1. Replica weakened to a worst run, Ma 0.5/0.35, its N2 sensed by a 0.6/0.3 um inverter whose
   output pulled WX low through a 1 um stack with WA; WA ended from WX through WEND, WENDB and the
   NAND (the timer's path): replica flip 2.01 ns, WX 2.97 ns, WA 4.68 ns after the word line; the
   write ran past the next edge. Every VDD stage at ss 0 C costs 0.3-0.4 ns (Vtn + |Vtp| > VDD), so
   the detection alone took 2.7 ns.
2. The NAND on WX itself (two stages less), the stack 2-4 um, Ma 0.8-1.3 um: replica flip
   0.91-1.02 ns, WA 2.50-2.61 ns: the NAND's pMOS conducts only once WX is below about 0.1 V at ss.
3. WA ended by WD in one gate (the WA driver a NOR of WATB and WD, 16 um series pMOS on WD): WD rose
   over 0.9 ns into its 35 fF of pMOS gate; WA 2.14 ns (Ma 1.0).
4. The word line still ended from WEND: it fell 2.4-2.5 ns after WA, the write ended 9.4-9.9 ns after
   CLK and the next access started late (a write of the bottom half found no word line).
5. WD into WLOK (the word line ends with WA), Ma 1.5-2 um, Mdb 0.6-1.2 um; WX's stack gated also by
   SELT/SELB: their 0.3/0.6 um NOR then took 3 ns to rise and WAB rose after the word line.
6. The stack on WD alone; WD then stayed high about 4 ns after a write (N2 rose only through Mlb)
   and held WX low against its reset: XMs and XDr added.
7. WA driver with 24 um pMOS on WATB: WATB's fall slowed and WA rose only 0.2 ns before (and 0.35 ns
   after) the word line; the cells then flipped 1.5-1.7 ns after it and t90 read 2.5-2.75 ns. Kept:
   WATB's pMOS as before (8/0.25, 4 fingers), 12/0.13 on WD at the rail.
8. WLOK's four series pull-ups at 2 um: the read after a write got its word line 0.3 ns later
   (ctrl_cycle, CLK to WL 2.27 against 1.96 ns at 4 um).
9. Ma 1.2 / 1.5 / 2.0 um (Mdb 1.2, XDp 4 um): WA 1.55-1.69 / 1.51-1.66 / 1.49-1.57 ns, t90 of the
   nominal cell 1.81-1.94 / 1.81-1.86 / 1.78-1.83 ns: 2.0 kept.

## Over the array's cells (the write bench)

`signoff sim signoff/rakel.toml write --corner ss --at temp=0 --samples 40` (CI's seeds;
benches/write.sp: the whole macro, every cell that a write flips judged, 16 written 1s a draw), this
circuit (the cell's and the replicas' access 1.2/0.35, the write driver's 10 um pull-ups), schematic,
ss 0.75 V 0 C, 2026-12-26. Times after the word line's 50 % rise, 80 timed writes: WA falls
1.421-1.623 ns; the slowest written 1 of a write flips 0.820-1.290 ns, at least 0.191 ns before its
half's WA falls (draw 23); the written 1s pass 90 % at most 1.897 ns after the word line (draw 20,
where WA falls latest: each half's cells pass 90 % 0.27-0.29 ns after WA's fall); every cell written
and no other row changed. WA's spread is set before the detection (the replica's flip; RWL's
offset from the word line, 0.08-0.20 ns on attempt 18's circuit), not by it: WD rises 0.37-0.41 ns after the replica's N2 crosses mid-rail and
WA falls 0.30-0.32 ns after WD (four draws with those nodes saved, on the circuit with the 1.0 um
access; doc/attempts/write_t90.md, attempts 12-20).

## Open

- The replica's margin over the array's slowest cell under mismatch is run only at ss 0.75 V 0 C;
  at the crossings (sf 0 C, ss 85 C) it is not run with the whole macro.
- No timeout: a replica that never flips would hold the write (and the word line) up. At every
  corner above it flips 0.34-0.84 ns after the word line.
- Hold current of the replicas and the controller's new devices not measured at ff 85 C.
