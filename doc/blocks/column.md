# Column periphery: rk_preq, rk_sa, rk_sad, rk_wdrv, rk_dout

All figures below come from the **schematic** (cells/*.spice, kit models, no layout parasitics), run
with `scripts/spsim <deck> <corner>` at the corner's own VDD and temperature (tt 0.80 V 27 C, ss 0.75 V
0 C, sf 0.75 V 0 C, ff 0.85 V 85 C, fs 0.85 V 85 C). Status: **fourth cut of rk_wdrv and rk_wdhdr (with
the write assist), third cut of rk_dout** (section "Fourth cut" below; the sections after it are the
earlier cuts' record).
Second-cut status follows. The
read path (preq, sa, sad, dout) works at all five corners. rk_wdrv now writes a real rk_cell5t: a 0 at
all five corners, a 1 at ff and fs only (**not at tt**, nor at ss/sf, where even an ideal line does not
flip the cell). **Both blocks are over their hold-leakage targets** (rk_wdrv about 9 nA against 1.5,
rk_dout 4.7-4.9 nA against 3): see Failures 3-6.

## Fourth cut: rk_wdrv without the dip, rk_wdhdr's faster shifter (with the write assist)

Status of this cut: with the rail switches (rk_railsw) and the column timing of benches/gen/gen_benches.py
(word line up about 2.05 ns, WA falling about 1.5 ns after the word line's rise at ss), the write row
is met on the schematic: `signoff sim signoff/rakel.toml write --corner ss --samples 40 -j 2`,
benches/write.sp, ss 0.75 V 0 C, 40 mismatch runs: t90 1.70-1.86 ns (1), 0.65-1.07 ns (0)
(doc/attempts/write_t90.md, attempt 7). Changes (W/L in um):

- rk_wdrv (26 -> 28 devices): each line's pull-down is an enable nMOS on WEN over a data nMOS on
  NB = not PB (BLT) or NT = not PT (BLB), 3/0.13 each, with two inverters (pMOS 1/0.35, nMOS
  0.3/0.13). The line that goes high never sees its pull-down on: the earlier stack (WEN, WEN, PT)
  was on from WEN's rise until PT fell, and the written line dipped from 0.36 to 0.15 V at ss. The
  crossbar and its select devices at L 0.18 (threshold 0.46 against 0.53 V at ss 0 C; they are not
  the off devices in idle). Pull-ups 5/0.13 (from 3.5).
- rk_wdhdr (14 devices): the shifter's input stack (XMN1A/B) at L 0.18: the header's gate falls about
  0.35 ns earlier at ss.
- The first write after power-up (split.sp, VDW at 0.06 V): now written. It is not yet the clean fix:
  the pull-ups still turn on before the header (PT falls about 0.5 ns before G at ss), conduct
  backwards and hold the written line near VDW until VDW rises; the cell then flips about 1.45 ns
  after the word line's rise, within the longer word-line pulse (nominal ss). A foot nMOS on VDW
  under the crossbar (no pull-up on before VDW is up) was tried and failed (PT/PB, floating while WEN
  is up, were kicked to 1.07 V by VDW's rise and fell late through five devices; the cell kept its 0).
  Since then the header is on from HE (ME latched or an access) and off only in hold, so VDW is at
  VDD before any pull-up turns on (doc/failures.md 72); the split bench's first write of 1 is written
  in every run (read of 1 290-319 mV at ss over 40 runs, CI run of c25a4cf).

Figures (schematic; `scripts/spsim DECK CORNER` unless said):

| Deck, corner | Figure | Third cut | Fourth cut |
|---|---|---|---|
| split.sp ss | split, read of 1 (first write after power-up) / read of 0 | -99 / 99 mV (the 1 was written as 0) | **307** / 99 mV |
| split.sp tt | same | - | 330 / 149 mV |
| write.sp ss (nominal) | t90 write 1 / write 0 | 2.14 / 0.18 ns (T_WA_OFF 2.8, pulse 1.57 ns) | 1.80 / 0.81 ns |
| write.sp ss, 40 runs | t90 write 1 / write 0 | - | 1.70-1.86 / 0.65-1.07 ns |
| col_hold.sp ff (D/A3 all four) | rk_wdrv VDD | 1.55-1.74 nA | 2.58-2.63 nA |
| col_hold.sp ff | rk_wdrv from BLT + BLB | 1.70 nA | 1.68 nA |
| col_hold.sp ff | rk_wdhdr VDD + VPP | 0.66 + 3.69 nA | 0.67 + 4.76 nA |
| col_hold.sp ff | rk_wdrv + a sixteenth of rk_wdhdr | 3.5-3.7 nA | **4.6 nA** (target 1.9) |
| col_write.sp ss (16 columns, no assist) | written-1 line at the word line's end | 0.637 V | 0.715 V |
| col_write.sp ss | VDW lowest while the word line is up | 0.654 V | 0.641 V |
| col_write.sp ss | written-0 line at the word line's end; cell | 0.032 V; written | **0.30 V; not written** |

Sixteen drivers with the header hold 74-75 nA at ff (third cut 56-59, target 30): the two NB/NT
inverters' pMOS (about 0.4 nA each) and the shifter's L 0.18 stack (about 1.1 nA) are the increase.

**Not working yet:** in col_write.sp (no assist, the word line only 0.05 ns after WEN's 50 %) the
write of 0 now fails at ss: the pull-down waits for PB to fall (0.5-0.7 ns after WEN with sixteen
columns) and then for NB (0.3-0.5 ns more), so the cell holding 1 drives the line for about 1 ns.
With the assist and the word line about 0.75 ns after WEN's 50 % (benches/write.sp) the write of 0
passes 90 % in 0.65-1.07 ns over 40 runs. The controller must therefore raise WEN at least about
0.7 ns before the word line at ss; a larger NB/NT inverter (1.5/0.35 over 0.15/0.13) only moved the
line to 0.25 V. Next: a faster NB (the pull-down data device on a node that rises with PB's fall
without an inverter's threshold), or WEN earlier.

## Third cut: lean rk_wdrv, rk_wdhdr, lean rk_dout

Aim: fewer devices per column (the macro decks' time grows with the device count) and less hold
current (review R3, R13). Devices per column periphery: rk_wdrv 34 -> 26, rk_dout 30 -> 19 (110 -> 91
a column, about 300 fewer in the macro); rk_wdhdr adds 14 once. The column level carries VDW
(cells/gen/gen_levels.py: rk_column gets a VDW port, rk_sram16x16 and rk_slice1 one rk_wdhdr instance
with a 48 um VDW wire; in rk_slice1 the header drives one column, so its write of 1 is a little
stronger there than in the macro).

All figures from the **schematic**, `scripts/spsim <deck> <corner>`. "Before" = the second-cut blocks
(with the local A3 buffers) run in copies of the same decks with `.option method=gear reltol=1e-3 klu`
(the new decks' options) and the old blocks inlined; "after" = the decks in benches/blocks/.

### Write, col_write.sp (sixteen columns on one header: four measured copies and twelve load columns all writing a 1)

Times in ns after WEN 50 % (WEN from one kit buffer per column); levels in V at the end of the word
line (3.84 ns). Same figures for (1,0) and (1,1), and for (0,0) and (0,1).

| Corner | | WEN 50 % (abs) | write 1: written line at WL end | write 1 flips? | write 0: written line at WL end | write 0 flip (N2 crossing) | reference line to 30 mV |
|---|---|---|---|---|---|---|---|
| ss 0.75 V 0 C | before | 2.23 | 0.608-0.612 | no (cell limit, no assist in this bench) | 0.021 | 1.32 | 0.47 |
| ss 0.75 V 0 C | after | 2.32 | 0.637 | no | 0.032 | 1.68 (after the word line fell; written at 6.5 ns) | 0.87 |
| tt 0.80 V 27 C | before | 2.02 | 0.748 | no | 0.029 | 0.92 | 0.21 |
| tt 0.80 V 27 C | after | 2.06 | 0.774 | no | 0.053 | 0.99 | 0.40 |

- VDW's lowest level while the word line is up: ss 0.654 V (VDD 0.75), tt 0.569 V (a short dip as
  the sixteen pull-ups start before the header is on; the 1 pF reservoir limits it).
- **The write of 0 is slower** (ss +0.36 ns to the flip), mostly because WEN arrives later: the new
  driver loads WEN with about 35 fF a column (two WEN stacks of 1.5 um, four pull-down enables of
  3 um) against about 18 fF. With a kit buf_4 per column instead of buf_1 (bench copy, not kept) the
  ss flip is at 1.41 ns after WEN against 1.16 ns for the second cut, and the written 1 line 0.695 V
  against 0.649 V. rk_ctrl's WEN driver was sized for 16 fF a column (260 fF): it must be re-sized.

### Read, col_sense.sp (OLE 50 % to Q 50 %, Q into a kit buffer and 10 fF)

| Corner | | OLE->Q rise | OLE->Q fall | resolve SAE->rails | Q values, held 3.4 ns after OLE |
|---|---|---|---|---|---|
| ss 0.75 V 0 C | before | 0.61 | 0.70 | 0.52-0.55 | 0,1,0,1,0 correct, held |
| ss 0.75 V 0 C | after | **0.79-0.80** | 0.66 | 0.53-0.56 | correct, held (0.757 V / 0.061 V) |
| tt 0.80 V 27 C | before | 0.33 | 0.34 | 0.43-0.44 | correct, held |
| tt 0.80 V 27 C | after | 0.44 | 0.30 | 0.43-0.45 | correct, held |

The ss rise is over the 0.7 ns budget: Q's pull-up also charges the reset stack's inner nodes while
OLE is high (about 5 fF on 13 fF), and XMQP is kept at 2/0.25 for its leakage.

### Hold, col_hold.sp, ff 0.85 V 85 C (currents from the supply, nA)

| Block | D,A3,Q = 0,0,1 | 1,0,0 | 0,1,1 | 1,1,0 | before (0,0,1 / 1,1,0) | target |
|---|---|---|---|---|---|---|
| rk_wdrv, VDD | 1.55 | 1.63 | 1.66 | 1.74 | 6.36 / 6.51 | |
| rk_wdrv, from BLT + BLB (VHALF) | 1.70 | 1.70 | 1.70 | 1.70 | 3.30 / 3.30 | |
| rk_wdhdr (one per 16 columns), VDD + VPP | 0.66 + 3.69 | same | same | same | - | |
| rk_wdrv + a sixteenth of rk_wdhdr | **3.5** | 3.6 | 3.6 | 3.7 | 9.7 / 9.8 | 1.9 (30 nA / 16) |
| rk_dout, VDD | 1.83 | **2.84** | 1.58 | **2.59** | 4.84 / 5.06 | 1.56 (25 nA / 16) |

Sixteen write drivers with the header: 56-59 nA (target 30, second cut 155); sixteen outputs 25-45 nA
by the stored data (target 25, second cut 77-81). VDW rests at 0.689 V (ff). Both blocks are still over
their targets: in rk_wdrv the two pull-down stacks (about 0.9 nA each from the lines) and the two WEN
stacks under PT/PB; in rk_dout the Q pull-up (about 1.3 nA while Q = 0) and the two OLE stacks.

### Failures met in the third cut

1. A shared WEN foot under the PT/PB crossbar (footed domino) took 1.3 ns to discharge PT/PB at ss:
   the crossbar's inner nodes rest near VDD - Vt and must discharge one after the other, and at 0.75 V
   the upper devices have almost no drive left. Fix: the WEN devices on top (a stack of two per node),
   the crossbar to VSS: its inner nodes rest at VSS (0.5 ns).
2. The header's cross-coupled shifter with 0.15/0.35 pMOS and 0.6 um nMOS held A at 0.9 V at ss, and
   with 0.15/1 pMOS A did not return after the write (header left on). Fix: 2 um nMOS stack against a
   0.15/0.5 pMOS, and two VPP inverters A -> C -> G so the shifter drives only a small load.
3. Pull-down data device on NT = not PB (the form in R13): NT rose about 0.9 ns after WEN at ss (PB,
   then an inverter), the selected cell pulled its line to 0.7 V meanwhile, and the write of 0 failed
   at ss. NT's inverter on VDW waited for the header; on VDD (0.6/0.35) it was still too slow.
   Fix: two WEN nMOS (both off in idle) over a data nMOS on PT/PB, which is on in idle.
4. VDW collapse: PT/PB fall about 0.2 ns before the header is on, and the sixteen pull-ups pulled VDW
   to 0.27-0.38 V. An nMOS capacitor of 100 um^2 on VDW made it worse (0.29 V: its gate current held
   VDW low in hold); a 26 x 26 um MIM capacitor keeps VDW above 0.65 V at ss.
5. With a 64 um header the written 1 line was 0.546 V at ss (0.062 V below the second cut): the header
   dropped about 80 mV with sixteen pull-ups fighting cells. Fix: 128 um header, pull-up 3.5/0.13.
6. rk_dout first lean sizes (XMQP 1.5/0.35, keeper nMOS 0.15/0.13 single): Q rose 1.17 ns after OLE
   at ss. 1.5/0.25 and a stacked keeper nMOS: 0.82 ns; 2/0.25: 0.79 ns (still over 0.7).

### Not done in the third cut

- OLE -> Q rise at ss (0.79 ns) over the 0.7 ns budget; hold of both blocks over target.
- rk_wdrv has 26 devices (aim 20), rk_dout 19.
- WEN load doubled (about 35 fF a column): rk_ctrl's WEN driver and the controller benches assume 16 fF.
- rk_wdhdr is not yet in signoff/rakel.toml's library.cells, which the macro decks need.
- col_write, col_sense, col_hold were run at ss, tt and ff only; sf/fs not run; macro decks not run.

## Blocks

| Block | Ports | What it does |
|---|---|---|
| rk_preq | BLT BLB PRE VHALF VSS | 3 nMOS 0.3/0.13 on PRE (VPP): BLT-VHALF, BLB-VHALF, BLT-BLB |
| rk_sa | BLT BLB ISO SAT SAB SPL SNL VPP VSS | ISO nMOS 0.3/0.13; latch pMOS 0.8/0.13 (SPL, bulk VPP), nMOS 0.6/0.13 (SNL) |
| rk_sad | SAE SPL SNL VPP VHALF VSS | VPP inverters SAE->SAEB->SAED; stacked pMOS pull SPL to VPP on SAEB, stacked nMOS pull SNL to VSS on SAED (two inverter delays later); nMOS holds to VHALF on SAEB |
| rk_wdrv | D A3 WEN BLT BLB VDW VDD VSS | fourth cut, 28 devices: DB, A3B inverters; dynamic PT = not(WEN and X), PB = not(WEN and not X) (X = D xor A3), held at VDD by pMOS on WEN, discharged through a stack of two WEN nMOS over a D/DB-A3B/A3 crossbar (crossbar at L 0.18); per line a pull-up pMOS 10/0.13 from VDW (gate PT or PB) and a pull-down of a WEN nMOS over a data nMOS on NB = not PB (BLT) or NT = not PT (BLB), 3/0.13 each |
| rk_wdhdr | WEN VDW VDD VPP VSS | one per macro, 14 devices: shared pMOS header 128/0.13 from VDD to VDW, gate G at VPP in hold and 0 while WEN is high (WENB inverter, cross-coupled VDD->VPP shifter with its WEN stack at L 0.18, two VPP inverters), 1 pF MIM reservoir on VDW |
| rk_dout | SAT SAB A3 OLE Q VDD VSS | third cut, 19 devices: SB held at VDD by a pMOS on OLE; a stack of two OLE nMOS pulls SB (set) and another pulls Q itself (reset) through a SAT/SAB-A3B/A3 crossbar; Q up by pMOS 2/0.25 on SB; weak keeper (inverter and stacked feedback) holds Q |

Levels and polarity: PRE, ISO, SAE 0..VPP; D, A3, WEN, OLE 0..VDD. BLT above BLB resolves SAT = VPP.
Q = A3 ? SAB : SAT, so a read 1 of either half gives Q = 1 (checked in col_sense, below).

## The other fifteen columns in the column benches (rk_slice1)

The column benches (split, disturb, write) run one column under the macro's controller rk_ctrl. The
other fifteen columns are one copy of the column in rk_slice1 (cells/gen/gen_levels.py, `slice1`):
rk_slice's sixteen cells, rk_wdrv, rk_preq, rk_sa and rk_sad, a rk_dlat and a rk_dout, each leaf with
the multiplier m = 15 (under its own name, NAME_m: doc/failures.md, 90), on the same word lines, half
rails, control lines and write header, with their own data pin DX (driven as D0) and output QX
(15 x 10 fF); their wire loads are fifteen times a slice's. So every line the controller drives, and
the header's VDW, carries the sixteen columns' real devices, and the word lines and half rails carry
the other columns' real cells in place of the earlier estimates (54 fF a word line, 495 fF a rail).

Lumped capacitors were tried first and dropped (doc/failures.md, 89): one column's load on each line
was measured by `benches/blocks/col_loads.sp` (each block alone, its control pin driven by an ideal
source through a 0 V ammeter with 100 ps edges, its other pins at their levels in an access: bit
lines, latch nodes and SA rails at VDD/2, VDW at VDD, D and A3 low; the charge over each edge divided
by the swing, VPP for PRE, ISO, SAE and VDD for the rest). Schematic, `scripts/spsim
benches/blocks/col_loads.sp ss` and `... ff`, commit 6551f14's cells, 2026-12-25. fF, rise / fall:

| Line (block) | ss 0.75 V 0 C | ff 0.85 V 85 C |
|---|---|---|
| PRE (rk_preq) | 1.25 / 1.25 | 1.35 / 1.35 |
| ISO (rk_sa) | 0.84 / 0.83 | 0.90 / 0.90 |
| SAE (rk_sad) | 4.10 / 3.84 | 4.45 / 4.34 |
| WEN (rk_wdrv) | 15.27 / 13.84 | 16.54 / 16.32 |
| A3 (rk_wdrv) | 4.95 / 4.77 | 6.03 / 5.95 |
| OLE (rk_dout) | 5.82 / 5.14 | 6.54 / 7.38 |
| A3 (rk_dout) | 3.14 / 3.05 | 3.85 / 3.83 |
| LCK (rk_dlat) | 3.73 / 3.55 | 4.19 / 4.08 |

Fifteen times the ss values (PRE 18.8, ISO 12.6, SAE 61.5, WEN 229.0, OLE 87.3, AL3 121.3, LCK
56.0 fF) made AL3 fall 0.56 ns after CLK in the read of row 0 after the write of row 8 at ss 0.75 V
0 C, against 0.43 ns in the macro, and a second word line (WL8) rose; with the copy AL3 falls
0.42 ns after CLK and no second line rises (figures in failures 89). The table stays as the record of
each block's load: the controller's notes assumed less on AL3 ("about 90 fF") and LCK ("about
45 fF"); by these figures AL3 carries 16 x 8.09 + 9.6 = 139 fF beside the decoder's gates and LCK
16 x 3.73 + 9.6 = 69 fF beside the controller's own seven latches, at ss.

## Benches (benches/blocks/)

- `col_sense.sp`: one column, bit lines 12 fF each, 3 fF extra on SAT and SAB, Q into sg13g2_buf_1 plus
  10 fF. PRE/ISO/SAE are VPP PWL through 2 kOhm; A3, OLE, WEN, D through sg13g2_buf_1 on a bench supply.
  The split is set by bench switches (10 kOhm): selected line to VHALF +-80 mV and the reference line to
  VHALF while PRE is off, released 0.1 ns before ISO falls (ISO falls 0.2 ns before SAE rises; OLE rises
  0.6 ns after SAE, PWL). Five reads: A3=0 -80 mV (sets Q=0 after power-up), A3=0 +80, A3=0 -80,
  A3=1 +80 on BLB, A3=1 -80 on BLB. Prints split, resolve time (SAE 50 % to the later of the high node at
  90 % of VPP and the low node at 10 %), Q delay (OLE 50 % to Q 50 %), Q held after OLE, and both lines
  1.5 ns after PRE rises.
- `col_write.sp`: four copies of the column side by side, one per (D,A3) = (1,0) (0,0) (1,1) (0,1), each
  with rk_preq, rk_sa, rk_sad, rk_wdrv, 12 fF per line and one real rk_cell5t on each line. The selected
  cell starts from the value opposite to D (.ic on its N1/N2: a forced start, the point is the write);
  its word line (PWL to VPP through 2 kOhm) rises 0.15-0.3 ns after WEN (by corner) and falls at
  3.85-3.9 ns, before WEN. WEN from one kit buffer per copy, 2 ns pulse (50 % at about 2.0-2.2 and
  4.0-4.2 ns). Prints WEN's times, the times the high line reaches VDD - 30 mV and the low line 30 mV,
  both lines at 3.84 ns (end of the word line) and 3.98 ns (end of WEN), `tflip` (the written cell's N2
  crossing VSL + VDD/2; absent = no flip), the cell's N1 at 6.5 ns, and the precharge settle. Every
  measure has a from/to window. (The first version used one WEN buffer for all four copies: at ss its
  edge took 1 ns, which is a bench artefact, not the block.)
- `col_loads.sp`: one copy each of rk_preq, rk_sa, rk_sad, rk_wdrv (twice: WEN, A3), rk_dout (twice:
  OLE, A3) and rk_dlat, each control pin driven by an ideal PWL source through a 0 V ammeter (100 ps
  edges at 2 and 6 ns); prints each pin's charge over the rise and the fall divided by its swing
  (`c_PIN_rise_ff`, `c_PIN_fall_ff`). Section "The other fifteen columns in the column benches".
- `col_hold.sp`: idle column at ff 0.85 V 85 C, each block on its own supply source, average current
  over the last 10 ns of a 40 ns transient. D and A3 are constant from t = 0 (an input edge at 1 ns left
  floating stack nodes charging through nA currents for microseconds, which the first version counted as
  leakage). rk_wdrv's lines pass through 0 V sources (VLT, VLB) so its draw from the lines is printed;
  Q starts at `qval` by .ic.

## Figures

### Sense (rk_sa + rk_sad + rk_dout), col_sense.sp, schematic

| Corner | split set (mV) | resolve SAE->rails (ns) | OLE->Q rise (ns) | OLE->Q fall (ns) | Q values |
|---|---|---|---|---|---|
| ss 0.75 V 0 C | +-79.6..79.9 | 0.52-0.55 | 0.57 | 0.67 | 0,1,0,1,0 correct |
| sf 0.75 V 0 C | +-79.6..80.3 | 0.39-0.41 | 0.38 | 0.48 | correct |
| tt 0.80 V 27 C | +-79.7..79.9 | 0.43-0.44 | 0.29 | 0.32 | correct |
| fs 0.85 V 85 C | +-79.8..79.9 | 0.46-0.47 | 0.24 | 0.23 | correct |
| ff 0.85 V 85 C | +-79.8..79.9 | 0.35-0.36 | 0.18 | 0.18 | correct |

The table above is the first cut. **Second cut of rk_dout** (leakage changes only, same structure),
col_sense.sp, schematic, OLE 50 % to Q 50 %, Q values and Q held 3.4 ns after OLE falls:

| Corner | OLE->Q rise (ns) | OLE->Q fall (ns) | Q values / held |
|---|---|---|---|
| ss 0.75 V 0 C | 0.61 | 0.70 | 0,1,0,1,0 correct, held (0.756 V / 0.0 V) |
| sf 0.75 V 0 C | 0.42 | 0.50 | correct, held |
| tt 0.80 V 27 C | 0.33 | 0.34 | correct, held |
| fs 0.85 V 85 C | 0.29 | 0.26 | correct, held |
| ff 0.85 V 85 C | 0.22 | 0.20 | correct, held |

The resolve times are unchanged (ss 0.52-0.55 ns). At ss the Q rise (0.61 ns) is at the "about 0.6 ns"
aim and the fall (0.70 ns) 0.1 ns over it, as in the first cut (0.67). OLE must stay high at least 1 ns
at ss (the bench uses 1.1 ns) or Q's last part is done by the weak keeper.

### Precharge (rk_preq)

- After a read (80 mV split plus the latch's charge returned through ISO), col_sense.sp, 1.5 ns after
  PRE rises: ss: both lines within 0.8 mV of each other and 2.0-3.5 mV above VHALF (375 mV);
  tt: within 0.4 mV of each other and 0.1-0.3 mV of VHALF.
- After a write (second-cut rk_wdrv, real cells), col_write.sp, PRE 50 % at 4.46 ns to both lines within
  5 mV of VHALF: ss 1.71-1.73 ns (**over the 1.5 ns aim**; at 6.0 ns, 1.5 ns after PRE, both lines are
  1.2-1.4 mV above VHALF), sf 0.93 ns, tt 0.79-0.80 ns, fs 0.73-0.74 ns, ff 0.58-0.59 ns. At ss the high
  line is the one that settles last; with the cell writing only partly at ss the lines are not at full
  swing there.
- The 300 mV read-split case was **not run** (no deck yet); only 80 mV was.

### Write (rk_wdrv, second cut), col_write.sp, schematic, each line 12 fF + one rk_cell5t

Line levels in V at the end of the word-line pulse (3.84 ns) and of the 2 ns WEN pulse (3.98 ns);
high = driven line to VDD, low = driven line to 0; flip = the written cell's state at 6.5 ns, with
`tflip` after WEN 50 %. Same figures for (1,0) and (1,1), and for (0,0) and (0,1), within 10 mV except
where given.

| Corner | write 1: high line at WL end / WEN end | write 1 flips? | write 0: low line at WL end / WEN end | write 0 flips? (tflip) | WEN -> low line 30 mV |
|---|---|---|---|---|---|
| ss 0.75 V 0 C | 0.55-0.62 / 0.66-0.70 | **no** (cell limit) | 0.021 / -0.006 | yes (1.32 ns) | 1.02 ns (0,x), 0.47 ns (1,x) |
| sf 0.75 V 0 C | 0.70 / 0.73 | **no** (cell limit) | 0.034 / -0.014 | yes (0.93 ns) | 0.72 ns, 0.30 ns |
| tt 0.80 V 27 C | 0.74-0.75 / 0.77 | **no** | 0.029 / -0.018 | yes (0.92 ns) | 0.21 ns |
| fs 0.85 V 85 C | 0.85 / 0.83 | yes (1.20-1.27 ns) | 0.025 / -0.027 | yes (0.98 ns) | 0.16 ns |
| ff 0.85 V 85 C | 0.85 / 0.83 | yes (0.82-0.88 ns) | 0.025 / -0.051 | yes (0.89 ns) | 0.12 ns |

- High line within 30 mV of VDD: reached only after the cell has flipped (ff 0.58-0.94 ns after WEN,
  fs 0.74-1.33 ns) or, where it does not flip, as the word line falls (tt 0.88-1.94 ns, ss/sf late or
  never). While the word line is up the cell sinks 16-28 uA from the line (Md against Ma, measured with
  an ideal line: 25.6 uA at tt, 16.2 uA at ss, 22-26 uA at fs/ff), not the 10 uA assumed; holding the
  line within 30 mV of VDD would need about 1.2 kOhm at tt, far beyond the leakage budget (Failure 3).
- The low line does not reach 0 while the cell's word line is up after a write 0: the flipped cell's
  Md holds N1 at VSL and pulls the line up through Ma (20-35 mV at WL end); it drops to 0 after WL falls.
- With an ideal VDD line the cell flips at tt 1.37 ns after its word line rises (1.52 ns through
  3 kOhm, 2.19 ns through 8 kOhm) and never at ss/sf (N1 stops at 0.57-0.62 V): a one-cell deck, not a
  bench in the repository. In col_write the word line is up for 1.55 ns, so at tt the write of 1 needs a
  longer word line or a stronger cell, not only a stronger driver.
- The XOR polarity is right in all four cases at every corner (BLT = D xor A3, BLB its complement).

### rk_wdrv first cut at ss, for the record (col_write with 125 kOhm fights, first-cut deck)

High line 0.685-0.722 V, low line 0.038-0.233 V after 2 ns. Cause of the 0.23 V low line found
(Failure 2b): X settled 1.5-2 ns after D at ss.

### SA offset (first estimate by calculation, not simulated)

scripts/spsim does not load the corner file's `mos_*_mismatch` sections, so this is computed from the
kit's mismatch parameters (sg13g2_moslv_mismatch.lib: delvto sigma = 3.9 mV um (nMOS), 2.2 mV um (pMOS),
divided by sqrt(W L / um^2)):

| Pair | W x L (um) | sigma Vth each | sigma dVth of the pair |
|---|---|---|---|
| pMOS XMPT/XMPB | 0.8 x 0.13 | 6.8 mV | 9.6 mV |
| nMOS XMNT/XMNB | 0.6 x 0.13 | 14.0 mV | 19.8 mV |

The pMOS pair regenerates first (SPL to VPP, SNL still at VHALF), so the nMOS pair's share is divided by
the gain built before SNL falls; if it counted in full the input offset would be about 22 mV sigma,
which is not "well under 20 mV". The factuo (beta) terms and the capacitance mismatch are not included.
Next step: a mismatch run with the mismatch section loaded, and the nMOS pair widened (1.5 x 0.13 um
gives 12.5 mV for the pair) if the run shows the nMOS share matters.

### Hold leakage, col_hold.sp, ff 0.85 V 85 C, schematic

Second cut, two runs: D=0/A3=0 with Q = 0, and D=1/A3=1 with Q = 1 (the other two D/A3 combinations
were not run). rk_wdrv's draw from the lines is current that VHALF (rk_preq) supplies.

| Block | Supply | D=0, A3=0, Q=0 | D=1, A3=1, Q=1 | Target |
|---|---|---|---|---|
| rk_wdrv | VDD | 5.59 nA | 5.92 nA | |
| rk_wdrv | from BLT + BLB (VHALF) | 3.30 nA | 3.30 nA | |
| rk_wdrv | total | **8.9 nA** | **9.2 nA** | 1.5 nA |
| rk_dout | VDD | **4.86 nA** | **4.67 nA** | 3 nA |
| rk_sad | VPP | 1.82 nA | 1.82 nA | |
| rk_sa | VPP | 0.01 nA | 0.01 nA | |
| rk_preq | VHALF | 3.29 nA (feeds rk_wdrv's pull-downs) | 3.29 nA | |
| rk_sad | VHALF | -1.09 nA (absorbs) | -1.09 nA | |

First cut, same deck before its input-edge fix: rk_wdrv 4.5/5.5 nA (VDD only; the line draw was not
measured), rk_dout 7.8 nA. Intermediate sizing of the second cut (pull-up 1/0.35, pull-downs 0.6/0.13,
WEN stack of two): rk_wdrv 1.70-1.86 nA VDD + 0.27 nA from the lines, but it did not write a 1 at tt or
ff and not a 0 at tt (Failure 3). An rk_dout with a shared OLE foot stack measured 1.5-1.8 nA but was
too slow at ss (Failure 5).

## Failures

1. **rk_dout, first version too slow** (three-high clocked inverters with OLE/OLEB and A3 select on SAT/SAB,
   then an inverter): OLE->Q 1.0 ns (rise) and 2.8 ns (fall, Q changed only when OLE fell) at ss.
   Cause: at ss 0.75 V 0 C Vtn + |Vtp| is above VDD, so three stacked pMOS and the OLEB inverter are
   slow. Second version (nMOS set/reset of a ratioed latch): 0.71/1.22 ns. Present version (dynamic
   SB/RB with nMOS stacks whose data gates see 1.2 V, Q driven directly by one pMOS and one nMOS):
   0.57/0.67 ns.
2. **rk_wdrv X logic too slow** (first cut): first sizes (minimum XOR gates) left X at 0.58 V 2 ns after
   D changed. Fix then: XOR gates widened.
2b. **rk_wdrv first cut, low line at 0.23 V at ss** (the case not understood before): in the (0,0)
   case X still sat at 0.70 V 1 ns after D fell, 0.26 V at 1.5 ns, 0.09 V at 2 ns (ss). The NOR2 output
   NR rose through two series pMOS 0.6/0.2 and then drove the AOI21's only 0.3 um branch, so X (and MT)
   stayed high: the driver first pulled BLT up, then turned round, and the 2 ns pulse ended with BLT
   still falling. With D changing 1 ns before WEN (the old bench) the wrong drive was seen as a weak low
   level. The high line's 0.69-0.72 V was the three pMOS in series (header, driver, switch; VV 0.72-0.74,
   MT 0.69-0.71 V at ss). Fix: second cut (below), no NOR/AOI chain, one device from each line to its rail.
3. **rk_wdrv: write strength against hold leakage** (open; the block is over its leakage target).
   Measured first: the cell sinks 16-28 uA from a line held at VDD while Md fights Ma (one-cell deck),
   and needs the line within about 3 kOhm of VDD at tt to flip in time. Device survey (one-device decks):
   the pMOS on-resistance at ss times its off-current at ff 85 C (VDS = VDD - VHALF) is about 5 kOhm nA at
   best (L 0.35-0.7, wide fingers); stacks do not improve it at this low VDS (factor 2.3 off, 2 on).
   So a pull-up of 3 kOhm at ss costs about 1.7 nA per line, alone more than the block's 1.5 nA.
   Tried: (a) pull-up 1.0/0.35 per line, WEN stack of two in PT/PB, pull-downs 0.6/0.13: 1.97-2.11 nA
   in all, but the write of 1 failed at tt and ff (high line sagged to 0.45-0.55 V) and PT/PB fell in
   about 1 ns once the pull-up gates were large. (b) pull-up 3/0.35: write 1 at ff and fs; write 0 at
   tt needed the pull-down moved off the NT/NB inverters (they lagged PB by 1 ns) onto WEN directly.
   (c) at ss, PT/PB through four nMOS in series (two data, two WEN) fell in 1 ns and the write of 0
   stalled at 0.3-0.4 V against the cell's Ml; part of it was a bench fault (one WEN buffer for four
   columns: a 1 ns WEN edge at ss, fixed), the rest was fixed by one 2.4 um WEN device (three in series)
   and pull-down pairs of 3/0.13. Result: writes of 0 at all corners, writes of 1 at ff and fs, about
   9 nA of hold current. To reach 1.5 nA something outside this block must give: a cell with a smaller
   write fight (Ma:Md), a longer word-line pulse at tt, or a larger rk_wdrv budget. Inside the block the
   next steps are a pull-up header shared by the two lines (one line pulls up at a time: about a third
   less leakage for the same on-resistance, estimated, not simulated), a WEN stack with a pre-discharged
   middle node, and pull-downs sized to draw no more from the lines than the pull-ups leak into them.
4. **rk_wdrv write of 1 fails at tt** (open): high line 0.74-0.75 V at the end of a 1.55 ns word line;
   with an ideal line the cell needs 1.37 ns, through the driver's about 3 kOhm more than 1.55 ns. At ss
   and sf it fails with any driver (cell limit; the cell is not resized here).
5. **rk_dout with a shared OLE foot too slow** (abandoned): one stack of two OLE nMOS under both the set
   and reset networks (four in series) gave 1.5-1.8 nA but OLE->Q 1.09 ns at ss, Q not held. Cause: the
   A3 select gates sat in the middle of the discharge path, and as their channels fell the coupling
   pulled A3B from 0.75 to 0.66 V through its weak long pMOS; with four devices in series SB fell in
   0.6 ns. Back to the first-cut structure (OLE device at the top of each stack).
6. **rk_dout hold leakage 4.7-4.9 nA against 3 nA** (open, was 7.8). Done: XMQP 2/0.25 in 1 um fingers,
   XMIP 0.8/0.25 (was L 0.2), keeper with stacked 0.15/0.13 nMOS and 0.15/0.5 pMOS (a longer nMOS leaks
   more here). Tried and undone: XMQN as a stack of two 1.2 um (0.6 nA less) slowed the ss Q fall from
   0.70 to 0.93 ns. Left: the two 1 um OLE enable nMOS (single off devices at about VDD, about 2.6 nA)
   and XMQN. Next step: a stack of two OLE devices per network with wider data/select devices and a
   stronger A3B inverter, checked at ss.

## Not run / not done

- Precharge after a 300 mV read split (no deck).
- col_hold for D/A3 = 1/0 and 0/1, and both Q values for each D/A3 (two runs done).
- rk_wdrv/rk_dout at 0 C and 85 C away from their corners, and at the other VDD end.
- SA offset by simulation with the mismatch models (only the calculation above).

## Changed after the figures above

In the whole macro the shared A3 line was too slow (doc/failures.md, 14): rk_wdrv now buffers A3
locally (A3B and A3I inverters, 1.2/0.35 pMOS and stacked 0.6 um nMOS each) and rk_dout takes a
local copy A3I for its two A3 select devices. The block figures in this note were not rerun since;
the macro figures in README.md include the change.

## Notes moved from the netlists

These stood as comments in `cells/rk_preq.spice`, `rk_sa.spice`, `rk_sad.spice`, `rk_wdrv.spice`,
`rk_wdhdr.spice`, `rk_dout.spice` and `rk_dlat.spice`; the netlists keep a one-line reason per
device.

### rk_preq

- PRE is 0..VPP = 1.2 V. PRE falls before the word line rises. It rises again after WLEN and WEN have
  fallen only in a write; in a read PRE rises first and the word line falls after it, so the pair
  is equalized while the read cell's access device is still open (doc/blocks/rk_ctrl.md).
- A write leaves the pair at VDD/0, a read at VHALF + split/VHALF: XMEQ shares the charge at once,
  XMPT/XMPB then pull the common level to VHALF. At ss 0.75 V 0 C the gate-source is about 0.8 V but
  the overdrive only about 0.2 V (body effect at source 0.375 V); 0.3 um gives about 11 kOhm each,
  i.e. a 0.15 ns time constant on 12 fF, enough for 5 mV in 1.5 ns after a 300 mV read.
- The settle is measured from PRE rising (the netlist's comment named benches/blocks/col_preq.sp,
  which benches/blocks/ does not hold, and col_write.sp; col_write.sp and col_sense.sp print it,
  section "Precharge" above).

### rk_sa

- XMIT/XMIB (nMOS, gates on ISO at 0..VPP) join BLT to SAT and BLB to SAB while the signal develops.
  ISO falls at sense enable, so the latch neither loads the bit lines during regeneration nor fights
  a write (ISO is also low during a write).
- The latch: pMOS pair sources on SPL (bulk VPP), nMOS pair sources on SNL (bulk VSS). Idle:
  SPL = SNL = VHALF (held by rk_sad), SAT/SAB follow the bit lines at VHALF, so no device of the
  block carries current. Sense: ISO falls, rk_sad pulls SPL to VPP (the pMOS pair, gate-source about
  0.8 V from VHALF, regenerates first), then SNL to VSS.
- Short channels; the pMOS pair, which decides first, carries most of the area for offset.

### rk_sad

- Idle (SAE = 0): SAEB = VPP turns on XMHP/XMHN, which hold SPL and SNL at VHALF. SAE rising: SAEB
  falls (XMI1), the hold switches open and the stacked pMOS XMPU1/XMPU2 pull SPL from VHALF to VPP
  (gate swings 0..VPP); two VPP inverter delays later (the XMI2 stage gives SAED) the stacked nMOS
  XMND1/XMND2 pull SNL to VSS. SAE falling: SAEB rises, SPL/SNL return to VHALF through the holds.
- Hold leakage: every device that is off in idle is stacked or long because the block sits at VPP.

### rk_wdrv

- Ports `D A3 WEN BLT BLB VDW VDD VSS`. D (registered data), A3 (latched half select) and WEN (write
  enable) are 0..VDD. VDW is the pull-ups' supply from the shared header rk_wdhdr (the netlist's
  comment said "VDD while WEN is high, cut off in hold"; rk_wdhdr now follows HE, section "Fourth
  cut" above).
- X = D xor A3. WEN = 1: BLT = X, BLB = not X (the selected half's line gets D, the reference line
  not D). WEN = 0: both lines released (every line device off), left to rk_preq.
- PT = not(WEN and X), PB = not(WEN and not X): two dynamic nodes held at VDD by pMOS on WEN while
  WEN = 0; with WEN high one of them falls through its stack of two WEN nMOS and a crossbar of D/DB
  over A3B/A3 to VSS. A foot nMOS gated by VDW, so that no pull-up turns on into a low VDW, was
  tried: PT/PB, floating high while WEN is up, were kicked to 1.07 V by VDW's rise and fell 0.4 ns
  after it through five devices; the first write after power-up failed at ss: not taken.
- BLT: pull-up pMOS from VDW on PT; pull-down: an enable nMOS on WEN (line side) over a data nMOS on
  NB = not PB (VSS side), so BLT is pulled down only once PB has fallen (X = 0) and the line that
  goes high never sees its pull-down on. BLB: the same with PB and NT = not PT.
- In idle WEN = 0, PT = PB = VDD, NB = NT = 0: both devices of each pull-down stack are off, the
  pull-ups hang on the cut-off VDW, and no gate of a device on a line moves when D or A3 change.
- D and A3 must be settled before WEN rises (PT/PB are dynamic: a wrong discharge is not undone
  until WEN falls); in the macro D comes from CLK through the column latch (the netlist's comment named
  rk_dff; the macro's column latch is rk_dlat) and WEN only after PRE and ISO are sensed low.
- Hold current survey (ff 0.85 V 85 C): at the line's VDS a stack of two off nMOS leaks about
  0.3 nA/um, one off nMOS 0.9 nA/um (VDD across it: 1.4 nA/um), a 0.35 um pMOS 0.44 nA/um, a
  0.13 um pMOS 3 nA/um.
- DB nMOS stack of two 0.15/0.13: about 0.06 nA off instead of 0.27 nA for one 0.2 um device.
- PT/PB hold-high pMOS 0.6/0.13: on in idle, so no off-state leakage.
- WEN gates on top of the crossbar (not as a shared foot under it): the crossbar's inner nodes then
  sit at VSS through the conducting branch and every device has its full 0.75 V of drive at once
  when WEN rises; a footed crossbar had to discharge its inner nodes one after the other and took
  1.3 ns at ss against 0.5 ns. Stacked, 1.5 um each: the off pair under the held node leaks about
  0.5 nA at ff (one 1.5 um device: 2 nA).
- Crossbar PTX-(D)-K1, PTX-(DB)-K2, PBX-(DB)-K1, PBX-(D)-K2, K1-(A3B)-VSS, K2-(A3)-VSS: PTX reaches
  VSS for D = 1, A3 = 0 or D = 0, A3 = 1 (X = 1), PBX for the other two; PTX and PBX never join (D and
  DB in series). 1.5 um each (1 um was too slow at ss, three high with the WEN pair). L 0.18: about
  70 mV less threshold than 0.13 um at ss 0 C (0.46 against 0.53 V), which counts while WEN is still
  rising; these devices are not the off ones in idle (the WEN pair is), so the longer channel's
  higher off-current costs no hold current. The WEN pair at L 0.18 too cost 0.8 nA of hold current
  at ff and moved the write of 1 by 20 ps: left at 0.13.
- Pull-ups 10/0.13 in four fingers, about 0.7 kOhm at ss, against the selected cell's Ma while a
  written 1 is still fighting its Md. At 5/0.13 the written line sat 50-60 mV under VDD in the whole
  macro at ss 0 C, and the array's slowest written 1 (40 draws of the write bench, 16 written 1s a
  draw) passed 90 % at 2.057 ns, 0.47 ns after its flip; at 10 um 1.976 ns worst (doc/attempts/
  write_t90.md, attempts 12 and 15). 20 um pulled VDW down with sixteen lines pulled up at once and
  slowed every write (attempt 13). The larger drains cost the read of 0 about 1 mV of split at ss
  (25.9 against 26.7 mV worst of 40). L 0.13 because their off-state leakage is cut off by the
  header.
- Line pull-downs: the earlier pull-down on WEN, WEN and PT was on from WEN's rise until PT had
  fallen, and the written line first dipped from 0.36 to 0.15 V at ss. In idle and read NB = NT = 0
  and WEN = 0: a stack of two off nMOS per line. NB/NT inverters: pMOS 1/0.35 (off in idle with PB at
  VDD, about 0.4 nA at ff), nMOS 0.3/0.13 (on in idle). Enable and data nMOS 3/0.13 each in ten
  0.3 um fingers, about 2.3 kOhm at ss for the pair (the earlier stack of three 3 um devices was
  about 3.5 kOhm).

### rk_wdhdr

- Ports `HE VDW VDD VPP VSS`. HE (header enable, 0..VDD, from rk_ctrl: MEL or ACT) high: VDW is tied
  to VDD through the header pMOS XMH, so every rk_wdrv pull-up can source the line. HE low (hold:
  ME = 0, no access): the header's gate G sits at VPP, 0.35-0.45 V above its source, and VDW floats
  below VDD (only pull-ups whose gates are at VDD hang on it).
- HE is on from ME's set-up before the edge (and while any access runs), not from WEN: VDW is then
  at VDD before a write's pull-ups turn on, also for the first write after power-up or after a long
  hold, when VDW has sagged towards 0 V (with the header on WEN, it came on about 1.2 ns after WEN at
  ss, after the pull-ups, and the first write after power-up failed: doc/failures.md 55, 70).
- Level step: HEB (VDD inverter), a cross-coupled VDD->VPP shifter (nodes A, B; A = not HE at VPP
  level) and two VPP inverters A -> C -> G that drive the header's gate (about 0.25 pF).
- Hold (HE = 0): HEB = VDD, B = 0, A = VPP, C = 0, G = VPP. The devices off with 1.2 V across them
  (XMN1*, XMP2, XMCP, XMGN*) are stacked or long: the off-current of an sg13_lv nMOS at ff 85 C,
  1.2 V is about 1.8 nA/um alone and 0.4 nA/um as a stack of two; a 0.13 um pMOS leaks 3.9 nA/um, a
  0.35 um one about 0.6 nA/um. The header itself, gate 0.35 V above its source, leaks about 4 pA/um.
- Timing: HE rises -> A falls (XMN1 over the weak XMP1) -> C rises -> G falls: about 1.2 ns at ss
  from HE's 50 %, well inside the set-up that ME has before the edge plus CLK to WEN. HE falling ->
  HEB -> B falls (XMN2 over XMP2) -> A rises through XMP1 -> G rises; nothing waits for that edge.
- XMN1A/B: A is about 6 fF, pulled down while HE is still rising (the column bench's HE takes about
  1 ns to pass 0.6 V at ss); it must beat XMP1 (1.2 V of drive) while B is still low. L 0.18 for
  about 70 mV less threshold than 0.13 um at ss 0 C: the header's gate then falls about 0.35 ns
  earlier (1.2 against 1.55 ns after its input's 50 % at ss; chosen while the header still followed
  WEN, when that edge raced the pull-ups; now it only shortens ME's set-up after a hold).
- XMP1 0.15/0.5: 0.15/0.35 against a 0.6 um stack held A at 0.9 V; 0.3/0.5 slowed A's fall to
  0.8 ns; 0.15/1 left A at 0.6 V 1.7 ns after HE fell (A must be back above C's trip within about
  1 ns after a write).
- XMP2 0.15/1: 0.3/0.35 against a 1 um XMN2 held B at 0.7 V at ss.
- XMCP/XMCN (C = not A): the first of two stages from A to the header's gate, so that the shifter
  drives only about 4 fF and its pMOS can stay weak; XMCP 1/0.35 (0.3 um took 0.6 ns to charge C,
  the G stage's gates).
- XMGNA/B: their gate swings to VPP: about 150 uA/um as a stack at ss.
- XMH 128 um in 2 um fingers, L 0.13: with all sixteen pull-ups sourcing a write of 1 (cell fight
  about 20 uA each at ss) VDW stays within about 40 mV of VDD (64 um: 80 mV, and the written line
  60 mV lower than with the old per-column pull-up); gate about 0.25 pF.
- XCV (MIM 26 x 26 um, about 1 pF): sized while the header followed WEN and came on about 0.2 ns
  after PT/PB fell at ss: without it the sixteen pull-ups pulled VDW (about 0.1 pF of wire and
  drains) down to 0.38 V while charging their lines. With the header on from HE it is spare charge
  for the lines' first edge; not yet tried without it. An nMOS capacitor of the same size was worse
  (VDW down to 0.29 V): its gate current held VDW low in hold.

### rk_dout

- Ports `SAT SAB A3 OLE Q VDD VSS`. SAT/SAB swing 0..VPP after sensing and sit at VHALF while idle
  (VDD gates tolerate 1.2 V); A3 and OLE are 0..VDD.
- set: SB, held at VDD by a pMOS on OLE while OLE = 0, is pulled low through a stack of two OLE nMOS
  and the crossbar when Q must become 1; SB drives the Q pull-up pMOS XMQP directly. reset: Q itself
  is pulled low through a second stack of two OLE nMOS and the same crossbar when Q must become 0 (no
  dynamic node, inverter and pull-down of its own).
- Crossbar under the two stacks (nodes NS, NR): NS-(SAT)-K1, NS-(SAB)-K2, NR-(SAB)-K1, NR-(SAT)-K2,
  K1-(A3B)-VSS, K2-(A3)-VSS. With SAT/SAB at the rails exactly one conducts; NS and NR join only
  through SAT and SAB both high, which happens only at VHALF in idle, when both stacks are off.
- A weak keeper (QK = not Q, fed back onto Q) holds Q after OLE falls, until the next read.
- No crowbar in idle: SAT/SAB drive only nMOS gates under the off OLE stacks. The OLE devices sit on
  top, next to SB and Q, so the crossbar's inner nodes rest at VSS through the conducting select and
  every device has its full drive when OLE rises (as in rk_wdrv).
- Q dips when OLE rises on a read that keeps Q = 1: the reset stack joins Q to NR and K (about 4 fF
  at VSS) until SB has fallen; about 0.15 V on 13 fF, well above the next gate's threshold.
- Hold current survey (ff 0.85 V 85 C): a stack of two off nMOS leaks about 0.36 nA/um with VDD
  across it, one off nMOS 1.4 nA/um, a 0.35 um pMOS 0.44 nA/um, a 0.5 um pMOS 0.32 nA/um.
- A3B nMOS: a single minimum device leaked 0.43 nA at ff (a narrow nMOS leaks about 2.8 nA/um); the
  pair about a fifth of it.
- Set stack: 2 nA for one 1.5 um device off in idle (0.5 nA as the pair); 1 um pairs left SB falling
  0.35 ns after OLE at ss. Reset stack off in idle: about 0.5 nA with Q = 1.
- Crossbar data devices 1 um: their drains load Q through the reset stack while OLE is high, and
  1.5 um lengthened the latch's resolve by 0.05 ns at ss.
- XMQP 2/0.25: it also charges NR and K2 (about 4 fF) through the reset stack while OLE is high; off
  with VDD across it while Q = 0, about 1.3 nA at ff (L 0.25 leaks a fifth of L 0.13 per um).
  1.5/0.35 gave OLE -> Q rise 1.2 ns at ss, 1.5/0.25 0.82 ns.

### rk_dlat

Redrawn for the pins' hold (design review R16; doc/pins.md, doc/attempts/pins.md). The transmission-
gate latch described under "As it was" below closed from LCK, four stages after the CLK pin and then
its own local LCKB: the macro needed more than 2.8 ns of hold at ss 0.75 V 0 C.

- Ports `D LCKN DL VDD VSS`, all 0..VDD. LCKN high: open, DL follows D; LCKN low: closed, DL holds.
  LCKN comes from rk_ctrl: LCKA = NOR(CLK, ACT) (the first stage after the pin), then two inverters,
  so the column latches close three stages after the pin and stay closed to the access's end. TSE's
  latch in rk_ctrl is an rk_dlat on the same LCKN.
- Structure (30 devices): two delay inverters (D1, D2), then DB = not D2 (the reset side) and DD = not
  DB (the set side): D reaches the gating through three inverters (reset) or four (set), which match
  the controller's LCKA, LCKP, LCKN. SN = NAND(DD, LCKN), RN = NAND(DB, LCKN) (the data device twice in
  each stack), and the NAND pair DL = NAND(SN, DLB), DLB = NAND(RN, DL). Closing needs only the
  gating nMOS on LCKN turned off: one line, no local inverted clock.
- Hold current (dlat_hold.sp, ff 0.85 V 85 C, D and LCKN constant, 80-100 ns): 2.86 nA with D = 0,
  2.79 nA with D = 1 (the transmission-gate latch: 1.45 / 0.73 nA). Idle-off nMOS are stacked, the
  release pMOS on LCKN and the keepers L 0.35, the delay and output pMOS L 0.2. With L 0.35 on those
  too (1.86 / 1.90 nA) the latch missed a 2 ns set-up in the macro at ss (scripts/pins, 32 bits:
  doc/attempts/pins.md, attempt 6).
- dlat_timing.sp at ss 0.75 V 0 C (4d8fcf6's cells): D -> SN 2.26 ns (D rising), D -> RN 1.93 ns (D
  falling), D -> DL 3.07 / 3.23 ns while open, LCKN's rise -> DL 1.34 / 1.66 ns; with LCKN closed and D
  rising 50 ps later DL stayed at 6 mV and SN at 0.72 V (VDD 0.75). The transmission-gate latch:
  D -> B 0.61 / 0.80 ns, LCK -> DL 1.81 / 2.02 ns. The column's data has until WEN, about 2.3 ns after
  CLK at ss, and LCKN closes about 1.7 ns after the CLK pin there (scripts/pins_block).
- Timing (scripts/pins_block, edge at 8 ns, schematic): every column latch held its data with its
  inputs changing from -0.23 ns at the pins at ss 0.75 V 0 C and from -0.08 ns at ff 0.85 V 85 C; with
  the inputs 1.76 ns before the CLK pin at ss 0.75 V 0 C every latch took the new data.

As it was (transmission-gate latch, closed by LCK high), kept for its sizing record:

- Ports `D LCK DL VDD VSS`, all 0..VDD. LCK low: transparent (TG1 on, the clocked keeper off), DL
  follows D through two inverters. LCK high: TG1 off, the clocked keeper I2 closes the loop
  A -> B -> A; DL holds. LCK = CLK or ACT (rk_ctrl): closed from CLK's rising edge to the end of the
  access. The controller's other input latches are rkc_dlat in rk_ctrl.spice: the same circuit
  with faster, leakier sizes (doc/blocks/rk_ctrl.md).
- Structure: LCKB = not LCK (local, so only one LCK gate pair per latch sits on the shared line);
  TG1 D -> A (pMOS gate LCK, nMOS gate LCKB); I1 A -> B; I2 B -> A clocked (on while LCK = 1); I3
  B -> DL, the output.
- Hold (idle, LCK = 0, ff 0.85 V 85 C): every inverter that idles with a rail across an off device
  has that device stacked (two in series), except I1 (single devices, for the set-up at ss); TG1 is
  on and the clocked keeper is off through two series devices on each side, so no single off device
  joins the rails. I1 and I3 are sized for hold current (I1 pMOS long, I3 pMOS long and stacked):
  1.45 nA with D = 0 and 0.73 nA with D = 1 (dlat_hold.sp, ff), against 3.26 and 4.04 nA with the
  controller's sizes. The column's data has time: the latch reopens when an access ends (about
  7.4 ns after CLK at ss, 0 C) and DL is used from WEN (about 2 ns after the next CLK).
  dlat_timing.sp at ss, 0 C: D -> B 0.61 / 0.80 ns (rise / fall of D), LCK -> DL 1.81 / 2.02 ns
  (controller sizes: 0.62 / 0.60 and 1.43 / 1.41 ns).
- Timing: set-up = TG1 + I1 (D must reach B before LCK rises); hold = one inverter (LCKB turns TG1's
  nMOS off one stage after LCK). Not on the clock's critical path.
- XMCP1 single 1 um: a stacked 0.6 um pair took 0.4 ns, and the controller's address latches then
  passed A 1.25 ns after LCK; it is on in idle, so the stack saved no hold current.
- I1 single devices: stacked, the latch passed D 2.3 ns after LCK fell (ss, 0 C). XI1N1 0.4 um
  (0.3 um: B fell 0.66 ns after D; 0.6 um leaked 0.8 nA). XI1P1 0.6/0.35 um (the controller's
  1.2/0.13 um leaks 3.4 nA).
- I2 is not minimum-weak: it must resolve a mid-level left by power-up within a cycle at ss, 0 C (a
  0.15/0.3 um keeper held A at mid-level for over 15 ns); it never fights TG1, being off while the
  latch is open.
- I3 pMOS 1/0.25 um each, stacked: 2/0.13 um pairs leaked 2.3 nA; 1/0.35 um pairs gave LCK -> DL
  2.14 ns at ss.
