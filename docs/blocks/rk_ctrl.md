# rk_ctrl: input latches and the self-timed cycle (hand-written)

**Second cut of the controller, in the macro** (it replaced the first cut, a netlist typed by a
script; its record is in docs/failures.md). Every access of its block benches runs at tt, ff, ss 0 C
and ss 85 C (write, read, write of the other half, no-op). At ss, 0.75 V, 0 C it still misses: CLK to
WLEN 1.46-1.60 ns (budget 0.6), SE to SAE 0.75 ns (0.3), the read's cycle 7.57 ns (7), and idle VDD
current 224 nA at ff 85 C (share 35 nA). Figures below are from the schematic, block benches
benches/blocks/ctrl_cycle.sp, ctrl_cycle_se14.sp and ctrl_hold.sp run with scripts/spsim, before the
four changes made when it went into the macro (next paragraph); those changes are not yet rerun in the
block benches.

Changes made in the macro (whole-macro `read` deck at tt, `scripts/spsim benches/read.sp tt`): OLE gets
a two-inverter buffer (the NOR alone gave a 0.5 V runt into 16 output stages); the write timer's
device XWTA is 3 um long (at 0.5 um the 1.5 ns write word line ended before the 16-column WEN had
lifted the bit line, and a written 1 fell back); the OLE width pair is 0.2 um long (the lean output
stage needs a longer OLE to pull Q down); WEN's driver is doubled for the lean write drivers (about
600 fF). With them the macro's read at tt gives Q 4.13 ns (rise) and 4.00 ns (fall) after CLK.

278 transistors (298 in the first version of this cut), rk_dlat 16 (was 18).

Ports: `CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCK RWL VDD VPP VSS`.
PRE, ISO, SAE at VPP; RWL is an input at VPP (rk_rowdec's replica word line, the net that also
drives rk_replica); all others at VDD. Idle: PRE = ISO = VPP, WLEN = SAE = WEN = OLE = WAT = WAB = 0,
LCK = 0. RWL was added so that the write is timed from the word line itself (see Write below).
Companion: `rk_dlat` (D LCK DL VDD VSS), the column data latch, also used for seven of the controller's inputs.

## The cycle

- Idle (CLK low, ACT = 0): LCK = CLK or ACT is low, the latches of WE, A0..A3, TSE (and the 16 column
  data latches) are open. The ME latch is closed by CLK alone (ME is used only while CLK is high).
- Start: EN = MEL and not DONE is settled while CLK is low; SETB = NAND2(CLK, EN) (stage 1); the
  access latch ACT (NAND pair, stage 2) pulls PRE down through a stacked VDD-gated nMOS (R12);
  WLEN = NOR(PRE, WLB) (stage 3) whose series pMOS is gated by PRE itself: WLEN rises only once PRE
  is sensed low (one sensed edge). ACT latched sets DONE, which ends the SETB pulse, so SETB is high
  long before the access ends and the end pulls ACT down directly (one nMOS).
- LCK = NOR(CLK, ACT) and a driver: the latches reopen one gate pair after ACT falls.
- Read: SE drives, in parallel, the ISO pull-down stack and SAEB_H (VPP NAND), then SAE (VPP
  inverter); SE also ends WLEN (WLOK). SAE sensed -> OLE after one short delay pair; OLE width one more
  short pair and two inverters (ENDR); ENDR pulls ACT down: PRE/ISO rise, SAE falls.
- Write: ISO falls with ACTW; WEN rises once PRE is sensed low. WAT (A3 = 0) or WAB (A3 = 1) rises from
  ACT, before the word line. The write timer node WX is held at VDD outside a write and discharged,
  from RWL's rise, by one nMOS whose gate is RWL at 1.2 V (the drive of the cell's access device, not a
  VDD delay; a 0.15/0.5 um nMOS at 1.2 V of gate carries 26.8 uA at ss 0 C and 35.8 uA at ff 85 C,
  1.3 times, where a 1 um VDD-gated one goes from 41 to 168 uA, 4.1 times). WX's fall ends WAT/WAB in two gates and the word line through WEND, WLOK, WLB, WLEN and the
  decoder, so the rails return with the word line still up. WREND = WEND and RWL low (the word line
  is down) and ACTW: WEN falls and ACT is pulled down.
- DONE: set once ACT is latched, cleared while CLK is low and the access is over: one access per edge.
- No-op: CLK rises with MEL = 0: RSTB resets ACT (also the power-up reset).

## Figures (schematic, scripts/spsim; ns after CLK at the pin)

ctrl_cycle.sp drives the real rk_rowdec and rk_replica; ctrl_cycle_se14.sp replaces the replica by a
bench stand-in (SE 1.64 ns after RWL at ss 0 C, 1.36 ns at ss 85 C) because the replica's SE comes
4-7 ns after the word line at ss (R14). Both benches: CLK edges at 5, 15, 25, 35 ns (10 ns apart),
write A=5, read A=10, write A=12, no-op; inputs change right after CLK falls.

| Figure | ctrl_cycle tt 0.80 V 27 C | ctrl_cycle ff 0.85 V 85 C | ctrl_cycle_se14 ss 0.75 V 0 C | ctrl_cycle_se14 ss 0.75 V 85 C | budget (ss) |
|---|---|---|---|---|---|
| CLK -> PRE 50% fall (write / read / write) | 0.48 / 0.48 / 0.49 | 0.27 / 0.27 / 0.27 | 1.03 / 1.03 / 1.17 | 0.81 / 0.80 / 0.81 | - |
| CLK -> WLEN 50% (write / read / write) | 0.69 / 0.68 / 0.69 | 0.38 / 0.38 / 0.38 | 1.49 / 1.46 / 1.60 | 1.15 / 1.13 / 1.14 | <= 0.6 |
| PRE 10% fall -> WLEN 10% rise | 0.045 | 0.011 | 0.15 | 0.10 | > 0 |
| CLK -> WL (write / read) | 1.21 / 1.21 | 0.76 / 0.76 | 2.30 / 2.30 | 1.89 / 1.88 | 1.5 |
| SE -> SAE / SE -> ISO 50% fall | 0.36 / 0.44 | 0.20 / 0.23 | 0.75 / 1.02 | 0.59 / 0.81 | 0.3 |
| SAE -> OLE / OLE width | 0.62 / 0.54 | 0.31 / 0.31 | 1.50 / 1.26 | 1.14 / 0.96 | 0.7 |
| cycle done, PRE back (write / read / write) | 3.60 / 4.27 / 3.60 | 2.43 / 2.38 / 2.43 | 6.36 / 7.57 / 6.47 | 5.41 / 6.03 / 5.39 | 7 |
| write word line pulse (WL5 / WL12) | 1.53 / 1.52 | 1.14 / 1.13 | 2.44 / 2.42 | 2.21 / 2.19 | >= 1.1 |
| WAT rise / fall after WL rise (write 1) | -0.54 / 1.13 | -0.39 / 0.83 | -0.84 / 1.87 | -0.75 / 1.68 | cover WL's first ~1 ns |
| WAB fall after WL rise (write 2) | 1.12 | 0.82 | 1.84 | 1.65 | - |
| column latch DL at the third edge (D = 1) | 0.80 | 0.85 | 0.73 | 0.75 | VDD |
| no-op edge: WLEN/SAE/WEN/OLE max, PRE min | < 0.1 mV, 1.20 V | same | WEN 6.7 mV, others < 0.1 mV | < 0.2 mV | nothing moves |

The write's word line at ss falls 0.57 ns after WAT (rails back, then the node's last 10% with the
word line up); at the first version's netlist it ran 4.4-4.6 ns and the read after it got no word line.

Hold (ctrl_hold.sp, ff 0.85 V 85 C, mean over 20-40 ns of a transient after a read): VDD 224 nA,
VPP 37.9 nA (share: 35 nA VDD). First version: 188 nA and 38.7 nA; the rise is the faster rk_dlat
(single-device I1, wider devices) and the wider LCK and ACT gates.

## Why the read at ss got no word line (first version)

ctrl_cycle_se14 at ss, 0 C: the write before it ended late (done 8.9 ns after CLK) and its end
signal ENDQ stayed high while its delay pairs flushed (each rkc_dly2 took 0.5-0.7 ns to pass a falling
edge at ss); the read's edge came while ENDQ still held RSTB low, so SETB and RSTB fought (ACT at
0.65 V), DONE (set by the end) then blocked the start. The input latches also stayed closed (LCK =
CLK or ACT through a kit or2_2 on a buffered ACT), so the read was latched as a write. Fixed by the
word-line-timed write (done 6.4 ns), the end pulling ACT down directly, DONE set at the start, LCK
from ACT itself, and faster latches.

## What does not yet work

- ss, 0.75 V, 0 C: CLK -> WLEN 1.46-1.60 ns against 0.6 (CLK -> SETB 0.40, -> ACT 0.70, -> PRE
  1.03, -> WLEN 1.46): at 0.75 V, 0 C an nMOS gives 41 uA/um and a pMOS 24 uA/um (1 um, |Vgs| = Vds =
  0.75 V), and every stage costs 0.3-0.45 ns with these input slopes; four stages cannot make 0.6 ns.
- ss, 0 C: SE -> SAE 0.75 ns against 0.3 (SE's own slow edge from a 1.2/0.6 um driver into about
  25 fF, then the VDD-gated SAEB_H stack); ISO falls 0.27 ns after SAE.
- ss, 0 C: the read is done 7.57 ns after CLK (7): SAE -> OLE 1.50 and OLE width 1.26 come from
  minimum delay pairs that were not matched to the sense amplifier or rk_dout.
- Input latch set-up at ss, 0 C: LCK falls 0.85 ns after ACT and DL follows D 1.3-1.65 ns after LCK
  (AL0, AL1, the column latch); with the read done at 7.57 ns the column latch had D at 0.73 V at
  the next edge, about 0.1 ns to spare. ME's set-up is larger (the bench raises ME
  while CLK is high).
- Power-up at ss, 0 C: nodes left at mid-level by the supply ramp need about 1 ns; the benches
  wait 1.2 ns before the ME = 0 pulse.
- Hold: VDD 224 nA against 35 nA (not yet leakage-sized).
- OLE width at ff 0.31 ns: not checked against rk_dout.
