# rk_ctrl: input latches and the self-timed cycle (hand-written)

**Third cut of the controller** (short control path, fast sense start, lean idle). It replaced the
second cut, whose macro version (with the four changes made when it went into the macro: OLE buffer,
write timer XWTA 3 um long, OLE width pair 0.2 um long, WEN driver doubled) is the "before" column
below. All figures are from the schematic, run with `scripts/spsim DECK CORNER [VDD TEMP]`.

324 transistors, all own devices, since the input latches were redrawn for the pins' hold (section
"Input latches closed from the first stage", below; 275 before, 267 in the third cut as first
drawn; the second cut in the macro: 282, of them 26 in kit cells); rk_dlat 30 (15 before).

Ports: `CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE WAT WAB LCKN HE RWL VDD VPP VSS`
(LCKN was LCK, of the opposite sense). PRE, ISO, SAE at VPP; RWL is an input at VPP (rk_rowdec's
replica word line); all others at VDD. Idle: PRE = ISO = VPP, WLEN = SAE = WEN = OLE = WAT = WAB = 0,
LCKN = LCKA = VDD (the latches open).
Companion: `rk_dlat` (D LCKN DL VDD VSS), the column data latch, also TSE's latch here.

The sections from "The cycle" to "What does not yet work" describe the latches as they were (LCK =
CLKD or ACT, transmission-gate latches); the section "Input latches closed from the first stage"
replaces that part.

## The cycle

- Idle (CLK low, ACT = 0): the latches of WE, A0..A3, TSE (and the 16 column latches) are open
  (LCK = 0). EN = MEL and not DONE is settled while CLK is low. WLB is low. CLK itself drives only
  PRE's stack, one inverter (CLKB) and the no-op reset stack (the pin is a kit buf_1's, a 1.1 um
  pMOS: every um of gate on CLK slows its own edge); CLKD (two inverters) drives the ME latch,
  SETB, LCK and DONE, none of them on the path to the word line.
- Start: PRE falls from CLK itself through an nMOS stack (CLK 7/0.2 um at PRE, EN 12 um at the
  rail; R12: VDD gate drive on a VPP line). WLEN = NOR(PRE, WLB), the series pMOS gated by PRE:
  WLEN rises only once PRE is sensed low. CLK -> WLEN is two stages (it was four: SETB, ACT, PRE,
  WLEN). In parallel SETB = NAND(CLKD, EN) sets the access latch ACT, which holds PRE down once CLK
  falls; ACT latched sets DONE, which takes EN (and PRE's CLK branch) away: one access an edge.
- PRESL (PRE sensed low, an inverter whose pMOS gate is PRE) starts WEN, WAT/WAB, the read split
  (RDACT) and releases the write timer; it falls as PRE returns.
- Read: SE drives one stack only: SAEB_H = VPP NAND(SE, RDACT), the SE device 4/0.2 um (an L 0.2
  nMOS has a lower threshold and 40% more current at 0.75 V, so it conducts earlier on SE's slow
  rise). SAE = VPP inverter of SAEB_H; ISO falls from SAE (1.2 V on its stack). WLEN falls from SE
  (WLOK, WLB) before PRE rises only in a write (there from the write replica's flip and WEND): in a
  read SE's path through WLOK and WLB is slower than its path to PRE's return, so WLEN falls with PRE
  (WLEN = NOR(PRE, WLB)) and the word line only after PRE has risen again (`scripts/spsim
  benches/blocks/ctrl_cycle.sp ff 0.75 85`, schematic: SE 17.23 ns, PRE up 18.62 ns, WLEN down
  18.77 ns, the word line down 19.09 ns). SAS (SAEB_H sensed) and NAND(SAS, ENDRB) give OLE through its driver; ENDRB, SAS
  through a pair whose rise is slow (E2, 0.8/0.2 um pMOS), ends OLE; ENDR pulls ACT down directly:
  PRE rises, then RDACT, SAE and ISO return.
- Write: ISO falls with ACTW (ACT and WE). WAT (AL3 = 0) or WAB (AL3 = 1) rises from PRESL; the half
  selects SELT/SELB = WE and A3 are settled before the edge. WX is held at VDD while PRE is high
  (XWTP on PRESL) and discharged from RWL's rise by XWTA (0.15/3 um, gate RWL at VPP), enabled by WE
  latched (through ACTW the timer started 1.15 ns after RWL at ss). WEND (WX sensed) ends WAT/WAB
  (WENDB and the NAND3) and, through one slow pair (WENDD), WLOK, WLB and WLEN, the word line, so
  the rails are back with the word line still up. WREND = WEND, RWL low and ACTW: WEN falls, ACT is
  pulled down.
- DONE: set once ACT is latched, cleared while CLK is low and the access is over.
- No-op and power-up: CLK with MEL = 0 pulls ACT down through a two-nMOS stack (CLK, MELB). After
  the supply ramp, a small always-on sink on ACT (0.15/2 um, under 1 uA) and ACT's feedback
  inverter with a high trip (2 um p, 0.3 um n) leave ACT at 0, so no access runs before the first
  edge.

## Figures (schematic, scripts/spsim; ns after CLK at the pin)

Benches: `benches/blocks/ctrl_cycle.sp` drives the real rk_rowdec and rk_replica;
`ctrl_cycle_se14.sp` replaces the replica by a bench stand-in (SE about 1.2-1.5 ns after RWL).
Both: CLK edges at 5, 15, 25, 35 ns, write A=5 (top half), read A=10, write A=12 (bottom), no-op;
inputs change right after CLK falls. Loads changed for this cut: OLE 100 fF (was 30: 16 rk_dout
and 48 um of wire, as in the macro), WAT and WAB each drive a real rk_railsw with 0.4 pF on each of
its rails VDHX and VSLX, plus 10 fF of wire (was 20 fF); a power-up CLK pulse at 1.25-2.0 ns and ME
rising at 1.7 ns as before. Before = the macro's second cut in the benches as they were (OLE 30 fF,
WAT/WAB 20 fF). Corners: tt 0.80 V 27 C, ss 0.75 V 0 C, ss 0.75 V 85 C, ff 0.85 V 85 C. Three values
are write / read / write; RWL rises within 50 ps of the selected WL.

ctrl_cycle (real rk_replica):

| Figure | tt before / after | ss 0 C before / after | ss 85 C before / after | ff before / after | budget (ss) |
|---|---|---|---|---|---|
| CLK -> PRE 50% fall | 0.49 / 0.19 | 1.05-1.26 / 0.41-0.42 | 0.82-0.83 / 0.32-0.33 | 0.27 / 0.11 | - |
| CLK -> WLEN 50% | 0.68-0.69 / 0.38-0.39 | 1.49-1.69 / 0.83-0.85 | 1.16-1.18 / 0.67-0.68 | 0.38 / 0.22 | - |
| WLEN -> RWL (rk_rowdec) | - / 0.53-0.56 | - / 0.82-0.88 | - / 0.77-0.79 | - / 0.38-0.40 | - |
| CLK -> WL (write WL5 / read WL10) | 1.21 / 1.21 ; 0.90 / 0.91 | 2.33 / 3.42 ; 1.63 / 1.71 | 1.92 / 1.99 ; 1.41 / 1.43 | 0.76 / 0.76 ; 0.59 / 0.59 | 1.5 |
| CLK -> RWL (after) | 0.92-0.94 | 1.66-1.72 | 1.45-1.47 | 0.60-0.62 | 1.5 |
| PRE 10% fall -> WLEN 10% rise | 0.04 / 0.00 | 0.12-0.15 / 0.06-0.07 | 0.07-0.09 / 0.03 | 0.01 / -0.02 | > 0 |
| PRE when RWL reaches 10% (after) | 2 mV | 1 mV | 3 mV | 5 mV | precharge off |
| SE -> SAE / SE -> ISO 50% fall | 0.40 / 0.52 ; 0.33 / 0.44 | 0.75 / 1.03 ; 0.57 / 0.71 | 0.62 / 0.87 ; 0.50 / 0.64 | 0.22 / 0.29 ; 0.21 / 0.30 | 0.3 |
| SAE -> OLE / OLE width | 0.86 / 0.59 ; 0.35 / 0.64 | 2.00 / 1.21 ; 0.74 / 1.40 | 1.50 / 0.98 ; 0.59 / 1.09 | 0.43 / 0.33 ; 0.19 / 0.35 | 0.6 / OLE->Q 0.7 |
| CLK -> SE | 2.43 ; 2.05 | 3.82 ; 3.08-3.13 | 3.57 ; 2.95 | 1.90 ; 1.68 | - |
| cycle done, PRE back (w / r / w) | 5.20 / 4.14 / 5.21 ; 4.50 / 3.25 / 4.51 | 8.44 / 7.36 / 8.59 ; 7.22 / 5.46 / 7.19 | 7.89 / 6.37 / 7.87 ; 6.69 / 4.86 / 6.68 | 3.93 / 2.84 / 3.93 ; 3.30 / 2.42 / 3.31 | 7 |
| write word line (WL5 / WL12) | 3.12 / 3.11 ; 2.91 / 2.91 | 4.42 / 4.39 ; 4.41 / 4.37 | 4.61 / 4.58 ; 4.34 / 4.31 | 2.63 / 2.62 ; 2.26 / 2.25 | >= 1.1 |
| CLK -> WEN (writes) | 1.42-1.44 ; 1.02 | 3.06-3.15 ; 2.03-2.06 | 2.35-2.41 ; 1.67-1.68 | 0.82 ; 0.61 | with WL |
| WAT / WAB rise after WL rise | -0.54 / - ; -0.08 / -0.09 | -0.85 / - ; 0.03 / 0.04 | -0.78 / - ; -0.05 / -0.06 | -0.39 / - ; -0.11 / -0.11 | before or with WL |
| WAT / WAB fall after WL rise | 2.80 / 2.79 ; 2.06 / 2.05 | 3.95 / 3.93 ; 3.05 / 3.01 | 4.21 / 4.19 ; 3.06 / 3.03 | 2.40 / 2.39 ; 1.64 / 1.63 | before WL's fall |
| rails (VSLX 50%): shift after WL rise / back before WL fall (after) | 0.27 / 0.41 | 0.61 / 0.62 | 0.47 / 0.65 | 0.14 / 0.32 | back with WL up |
| column latch DL at the third edge (D = 1) | 0.80 ; 0.80 | 0.75 ; 0.75 | 0.75 ; 0.75 | 0.85 ; 0.85 | VDD |
| no-op edge: WLEN/SAE/OLE max, PRE min | < 0.1 mV, 1.20 ; < 0.3 mV, 1.18 | WEN 0.71 V (write's tail) ; WLEN 8 mV, WEN 0.14 V (the third write's tail), 1.19 | < 6 mV ; < 1 mV, 1.19 | < 0.1 mV ; < 0.1 mV, 1.18 | nothing moves |

ctrl_cycle_se14 (replica stand-in):

| Figure | tt before / after | ss 0 C before / after | ss 85 C before / after | ff before / after | budget (ss) |
|---|---|---|---|---|---|
| CLK -> PRE 50% fall | 0.48 / 0.19 | 1.03-1.04 / 0.40-0.41 | 0.80-0.81 / 0.32-0.33 | 0.26-0.27 / 0.10 | - |
| CLK -> WLEN 50% | 0.67-0.68 / 0.38 | 1.46-1.49 / 0.82-0.83 | 1.13-1.15 / 0.66-0.67 | 0.37-0.38 / 0.21 | - |
| CLK -> WL (write / read) | 1.19 / 1.20 ; 0.89 / 0.90 | 2.29 / 3.28 ; 1.61 / 1.65 | 1.89 / 1.90 ; 1.40 / 1.41 | 0.75 / 0.75 ; 0.58 / 0.58 | 1.5 |
| CLK -> RWL (after) | 0.89-0.90 | 1.65-1.67 | 1.41-1.42 | 0.57-0.58 | 1.5 |
| PRE 10% -> WLEN 10% | 0.05 / 0.02 | 0.13-0.16 / 0.08-0.09 | 0.09-0.10 / 0.05-0.06 | 0.02 / -0.01..0.00 | > 0 |
| SE -> SAE / SE -> ISO fall | 0.36 / 0.45 ; 0.31 / 0.42 | 0.75 / 1.02 ; 0.57 / 0.71 | 0.59 / 0.81 ; 0.48 / 0.62 | 0.19 / 0.24 ; 0.19 / 0.28 | 0.3 |
| SAE -> OLE / OLE width | 0.81 / 0.57 ; 0.34 / 0.63 | 1.96 / 1.19 ; 0.73 / 1.39 | 1.47 / 0.95 ; 0.59 / 1.09 | 0.43 / 0.33 ; 0.19 / 0.34 | 0.6 / OLE->Q 0.7 |
| RWL -> SE (stand-in) | 0.90 ; 0.83 | 1.63 ; 1.47 | 1.36 ; 1.23 | 0.64 ; 0.58 | - |
| cycle done (w / r / w) | 5.09 / 3.68 / 5.08 ; 4.39 / 2.92 / 4.38 | 8.28 / 7.37 / 8.26 ; 7.06 / 5.46 / 7.09 | 7.74 / 5.94 / 7.74 ; 6.56 / 4.58 / 6.56 | 3.85 / 2.27 / 3.85 ; 3.21 / 1.88 / 3.21 | 7 |
| write word line (WL5 / WL12) | 3.08 / 3.06 ; 2.86 / 2.84 | 4.35 / 4.33 ; 4.35 / 4.31 | 4.54 / 4.52 ; 4.27 / 4.26 | 2.60 / 2.59 ; 2.22 / 2.20 | >= 1.1 |
| WAT / WAB rise after WL rise | -0.52 ; -0.09 / -0.09 | -0.83 ; 0.02 / 0.02 | -0.75 ; -0.06 / -0.07 | -0.38 ; -0.11 / -0.11 | before or with WL |
| rails shift after WL / back before WL fall (after) | 0.27 / 0.42 | 0.61 / 0.62 | 0.46 / 0.64 | 0.14 / 0.31 | back with WL up |

ctrl_cycle after, at sf 0.75 V 0 C and fs 0.85 V 85 C: CLK -> RWL 1.17-1.18 / 0.80-0.83 ns, SE ->
SAE 0.40 / 0.28, read done 3.86 / 3.12, writes done 5.13-5.14 / 4.26-4.27, WAT/WAB up 0.03-0.13 ns
before the word line, rails back 0.47 / 0.39 ns before it falls, the no-op edge moves nothing.

The read at ss 0 C before: CLK -> WL10 3.28-3.42 ns because the write before it ended at 8.3-8.6 ns
and the address latches had not passed A (and AL3 its buffer) when CLK rose; after, the write ends
at 7.1-7.2 ns and AL3's buffer is stronger (0.77 ns from the latch at ss, 0.9 with the sizes first
tried): WL10 rises with RWL (se14) or 0.05 ns after it (real replica).

Read at ss 0 C (real replica, ctrl_cycle): CLK -> SE 3.08 + SE -> SAE 0.57 + SAE -> OLE 0.74, so
CLK -> OLE 4.39 ns (before 3.82 + 0.75 + 2.00 = 6.57). With rk_dout's OLE -> Q of 0.7 ns that would
put Q near 5.1 ns (limit 6): an estimate, the macro's read deck was not run.

Hold (`benches/blocks/ctrl_hold.sp`, ff 0.85 V 85 C, controller supplies only, mean of a transient
after a read; WAT/WAB drive real rk_railsw on their own supplies):

| | VDD | VPP |
|---|---|---|
| before (bench as it was, ME = 0, 20-40 ns) | 283 nA | 38.0 nA |
| after, ME = 1 (standby as in the macro's hold deck), 20-40 ns | 139 nA | 75.2 nA |
| after, ME = 0, 50-70 ns | 125 nA | 44.9 nA |

Share: 35 nA VDD. Largest idle currents after (per device, the transient's 25-40 ns mean):
PRE's CLK device (7/0.2 um, 1.2 V across it while EN is high: about 39 nA of VPP with ME = 1; at
L 0.13 and 9 um it was 55 nA of VPP in all but CLK -> RWL went 0.1 ns later at ss), WEN's 24/0.2 um
pMOS (17 nA), the gate-induced drain leakage of WLEN's PRE-sensing pMOS (gate at VPP, drain near
VSS: about 12 nA for 5 um), the seven input latches (about 5 nA each), WAT/WAB drivers (6-7 nA
each), LCK's driver and NOR (8-14 nA), SAE's and ISO's VPP stacks. Stacks with wide devices did
not reach their DC level within the bench's window (their inner node settles over microseconds),
so single L 0.2 pMOS were used where they drive as well.

Power-up (`benches/blocks/ctrl_powerup.sp`): every supply ramps from 0 V to its value in 1 ns,
`.tran ... uic` (no operating point at full supply), ME = WE = A = D = TSE = 0, CLK edges at 5 and
15 ns, real rk_rowdec, rk_replica and two rk_railsw. At 24.5 ns PRE and ISO are at VPP and WLEN,
SAE, WEN, OLE, WAT, WAB, LCK low (all_idle = 1) at tt, ss, ff, sf and fs; RWL stays below 5 mV from
1.2 ns on (no word line fires); WLEN's highest value from 1.2 ns on, 0.01-0.42 V, is at
1.2 ns, the ramp's mid-level settling. Before the sink on ACT, ACT came up set after the ramp at tt, ff, sf and fs and an
access ran (a word line fired) before the first edge.

## Changes for the macro's assisted write and its output stage (after the figures above)

The tables above are the third cut as first built. Five changes were made when it went into the macro
with the assisted write (rail switches rk_railsw, the lean rk_wdrv) and the lean rk_dout; the figures
below are from `benches/blocks/ctrl_cycle.sp` (real replica) with them, schematic, `scripts/spsim`.

1. **A write's word line waits for WEN** (WH = NOR(WELB, WEN), a third series pMOS and a hold nMOS in
   WLEN's gate, rkc_nor3p): the column write bench (benches/write.sp) needs WA about 0.85 ns and WEN
   about 0.7 ns ahead of the word line at ss 0 C (the rails' shift; the written line's pull-down).
   With WLEN from PRE sensed alone the word line rose with WA. A read sees WH low from before the edge.
2. **WA falls about 1.5 ns after the word line's rise at ss** (the window the write bench allows is
   about 1.35-1.7 ns): the write timer XWTA is 0.3/0.4 um (was 0.15/3 um: 3.05 ns), WEND's sensing
   inverter, WENDB and the WAT/WAB NAND3 pull-ups are stronger.
3. **The slow pair between WEND and WLOK is gone**: WEND ends WA in three gates and the word line in
   four gates and the decoder, so the rails are back 0.3-0.7 ns before the word line falls; with the
   pair the word line stayed up 1.8 ns after WA at ss and the write ran to 8.8 ns after CLK.
4. **OLE starts two inverters later** (XSD1, XSD2 on SAS): at tt OLE came 0.35 ns after SAE, before the
   latch had split, and rk_dout set Q on both values (the macro's function deck at tt read the OR of
   all earlier words: 114 bits wrong).
5. **OLE is wider** (XE2's pMOS L 0.6 um, was 0.2): at tt the 0.64 ns pulse left Q at 0.29 V on a
   reset, and rk_dout's keeper pulled it back to 1.

| Figure (ctrl_cycle, real replica) | tt 0.80 V 27 C | ss 0.75 V 0 C | ff 0.85 V 85 C | budget (ss) |
|---|---|---|---|---|
| CLK -> WL, read | 0.99 | 1.87 | 0.64 | 1.5 |
| CLK -> RWL, read / write | 0.99 / 2.04-2.05 | 1.75 / 3.87-3.90 | 0.65 / 1.28 | - |
| CLK -> WEN (writes) | 1.08-1.09 | 2.13-2.15 | 0.65 | - |
| WAT/WAB rise after WL rise | -1.08 | -1.87 / -1.25 | -0.70 | <= -0.85 |
| WAT/WAB fall after WL rise | 0.85-0.86 | 1.55-1.57 | 0.57 | about 1.5 |
| rails back before WL falls | 0.41 | 0.68 | 0.30 | > 0 |
| write word line | 1.43-1.44 | 2.43-2.46 | 1.02-1.03 | >= 2.05 |
| SE -> SAE / SE -> ISO fall | 0.33 / 0.44 | 0.57 / 0.71 | 0.21 / 0.30 | 0.3 |
| SAE -> OLE / OLE width | 0.59 / 1.02 | 1.30 / 1.99 | 0.32 / 0.64 | - |
| cycle done (write / read / write) | 4.14 / 3.88 / 4.14 | 7.47 / 6.45 / 7.41 | 2.73 / 2.82 / 2.73 | 7 |

Hold (ctrl_hold.sp, ff 0.85 V 85 C): VDD 156 nA and VPP 78 nA with ME = 1, VDD 136 nA and VPP 46 nA
with ME = 0. Power-up (ctrl_powerup.sp): idle after two ME = 0 edges at ss and ff (all_idle = 1).
At ss the read after a write starts 0.1-0.2 ns later than in the tables above (CLK -> RWL 1.75 ns):
the write ends at 7.4-7.5 ns and its latches reopen late.

## Changes for the write header and the read after a write

- **HE** (new output): HE = MEL or ACT (XHE, a NAND of MELB and ACTN) enables the write drivers'
  header rk_wdhdr from ME's set-up before the edge through every access; it is low only in hold
  (ME = 0 and no access), so VDW is at VDD before any write's pull-ups turn on (doc/failures.md 72).
- **WEN's fall** (failure 73): XWEN's nMOS 6 -> 20 um and XWNX's pMOS 2 -> 6 um (both on in idle:
  no hold cost), so the write drivers release the lines before PRE's precharge; before, the first
  read after a write at ss read its lines unequalized (5 wrong bits in the function deck).
- **WELB** (failure 74): XIWE 1 um nMOS and 2 um pMOS, so that WH = NOR(WELB, WEN) does not hold a
  read after a write (WEN now falls before the WE latch has reopened) nor let a write after a read
  start its word line before WEN.

ctrl_cycle.sp at ss 0.75 V 0 C (`scripts/spsim benches/blocks/ctrl_cycle.sp ss`), before (the
controller of commit c5e6772) and after, ns after CLK unless named:

| | before | after |
|---|---|---|
| write: CLK -> WEN | 2.15 | 2.27 |
| write: WEN's fall after WLEN's fall | 3.84 | 3.13 |
| write: cycle done | 7.48 | 7.62 |
| read after the write: CLK -> WL | 1.87 | 2.03 |
| read after the write: cycle done | 6.46 | 6.68 |
| write after the read: CLK -> WLEN (after WEN) / WAB before the word line | 2.96 / 1.24 | 3.09 / 1.31 |
| write after the read: cycle done | 7.42 | 7.54 |

The read after a write starts later because WH still waits for WELB: the input latches reopen only
when the write's ACT falls and pass WE about 2 ns later at ss (open: controller-speed).

## Changes for hold current (after the section above)

- Input latches: the controller's ME, WE and A0..A3 latches are rkc_dlat (rk_dlat's circuit with its
  fast sizes, inside this file); rk_dlat itself, the column data latch, is now sized for hold
  current (its data has until WEN); TSE uses rk_dlat.
- WEN's driver: WENX from rkc_hnand3 (a NAND3 whose output idles at VPP), so WEN's 24/0.2 um pull-up
  sits with its gate 0.35-0.45 V above its source in idle; 8 um on PRESL and WRENDB, 4 um on WEL;
  2 um pull-ups (on in idle); XWEN's nMOS 10 um with its gate at VPP once the write ends.
- Idle-off pMOS longer where the edge has slack: WAT/WAB drivers L 0.25, ACTW and RDACT L 0.35; the
  ACT stack in PRE's driver and the ACTW stack in ISO's driver 1 um.

Block decks, schematic: ctrl_hold_long.sp at ff 0.85 V 85 C (ME = 0, mean over 2-3 us, stacks
settled): VDD 101 nA, VPP 25.5 nA (before these changes about 126 and 20 nA in the same window;
ctrl_hold.sp's 20-40 ns window read 133 and 77 nA, stacks still settling: doc/failures.md 75).
ctrl_cycle.sp at ss 0.75 V 0 C, this commit: read CLK -> RWL 1.77 ns (after a write; the word
line 1.99 ns), a write's end 7.57-7.62 ns, CLK -> WEN 2.31-2.33 ns, WEN's fall 2.3-2.4 ns after
WLEN's fall (3.7-3.8 ns before), the rails shifted 1.18 ns before the word line.

## The write's end (after the hold changes)

WEN now ends from WENDB (XWNX's third input), with WAT/WAB and about 0.57 ns before WLEN falls at ss,
about 2 ns before PRE rises, so the equalizer rises with the write drivers off (doc/failures.md 73,
78). A stack that also made ACT's write reset wait for WEN sensed low was tried and taken out: in the
macro at ss it delayed the latches' reopening and the next read got two word lines (failure 80). The written line floats at its value
(PRE still low) from WEN's fall until the word line is down. ctrl_cycle.sp at ss 0.75 V 0 C (this
commit): a write's end 7.48-7.53 ns, CLK -> WEN 2.31-2.33 ns, WA's fall 1.65-1.69 ns after the word
line's rise and the rails back 0.53 ns before it falls, read CLK -> RWL 1.79 ns (the word line of a
read after a write 1.91 ns).
Power split at tt (a flattened copy of benches/power.sp with per-block supply sense sources, not
kept; schematic): the header's VDD 60.8 -> 12.7 uW with this end; the largest shares
left are the controller (about 65 uW VDD, 26 uW VPP: PRE's driver 11.6, WEN's 9.6, SAE's 7.3 uW),
the rail switches (26.7 uW VPP: GD and GH swing 1.2 V every write), the row decoder (23.8 uW VPP) and
the sense drivers rk_sad (20.7 uW VPP).

## What does not yet work

- CLK -> WL at ss, 0 C: 1.61-1.72 ns against 1.5 (ss 85 C: 1.40-1.47, met). rk_rowdec takes
  0.79-0.88 ns of it (WLEN -> RWL), which leaves 0.62-0.71 ns for CLK -> WLEN; it is 0.82-0.85:
  CLK's own edge from the kit buf_1 (10-90% about 0.8 ns at ss with the stack's 7 um on it; a wider
  stack slowed CLK as much as it gained), PRE's fall to the pMOS threshold (0.41 ns to 50%, then
  PRE must reach about 0.25 V before WLEN can rise), and WLEN's rise. Not tried: a VPP-level EN
  (the EN device at 1.2 V of gate), a smaller PRE load inside the block (PRESL and WLEN's sense
  pMOS are about 12 fF of PRE's 50 fF).
- SE -> SAE at ss 0 C: 0.57 ns against 0.3 (ISO 0.71). SE's own rise is 0.8 ns 10-90% at ss (a
  1.1-1.2 um pMOS into 10 fF of wire and about 9 fF of this block's gates), and SAEB_H waits for it;
  0.3 needs a stronger SE driver in rk_replica (or less wire).
- PRE 10% -> WLEN 10% is -0.02 ns at ff and 0.00 at tt with the real replica (PRE at 0.19 V and
  0.12 V when WLEN reaches 10%): at 85 C the sensing pMOS conducts from PRE at about 0.5 V. The
  precharge devices (gate PRE, source VHALF 0.40-0.43 V) are off then, and PRE is below 5 mV when
  RWL reaches 10% at every corner.
- Writes at ss 0 C end at 7.1-7.2 ns (7). The word line is 4.3-4.4 ns (XWTA 3 um as in the macro).
  WEN rises 0.4 ns after the word line at ss and 0.12 ns after at tt (before: 0.75 and 0.23); from
  WEN up to the word line's fall at tt is 2.79 ns (before 2.89): the macro's write at tt, which
  needed XWTA 3 um, should be rerun.
- OLE width at ff 0.35 ns: not checked against rk_dout at ff. SAE -> OLE at ss 0.73-0.74 (0.6).
- Hold: VDD 125-139 nA against 35 nA; VPP 75 nA with ME = 1 (PRE's CLK device).
- ME's set-up at ss 0 C: MEL follows ME about 1.2 ns after CLKD falls and EN 0.5 ns later; the
  benches raise ME while CLK is high. Input latch (rk_dlat) D -> DL about 1.2 ns after LCK at ss.

## Why the read at ss got no word line (first version)

ctrl_cycle_se14 at ss, 0 C: the write before it ended late and its end signal held the reset while
the next edge came, so SETB and the reset fought and DONE blocked the start; the input latches also
stayed closed. Fixed in the second cut by the word-line-timed write, the end pulling ACT down
directly, DONE set at the start, LCK from ACT itself, and faster latches.

## Input latches closed from the first stage (timing at the pins, design review R16)

The pins' hold was more than 2.8 ns at ss 0.75 V 0 C: LCK = CLKD or ACT reached the latches four
stages after the pin through a 0.6 um NOR pull-down and a stacked pull-up sized for leakage
(doc/failures.md 92). Now:

- Latch: a gated set-reset latch on one clock line (rkc_dlat here, rk_dlat for the columns and TSE).
  D is split into DB (one inverter) and DD (two); SN = NAND(DD, LCKA) and RN = NAND(DB, LCKA) set and
  reset the NAND pair DL/DLB while the clock is high; a low clock gives SN = RN = 1 and the pair
  keeps DL. The close needs only the gating nMOS turned off, one line, no local inverted clock.
- Close: LCKA = NOR(CLK, ACT) (rkc_lckn), the first stage after the pin: 1.5/0.13 um on CLK (more
  gate slows the pin's own edge and PRE: see below), ACT's 0.3 um device only holds LCKA low when CLK
  falls in a long access; reopened through 6 + 2 um series pMOS when both are low. It closes WE's and
  A0..A3's latches. LCKP (inverter, L 0.2 pMOS) and LCKN (rkc_invsn, stacked 4 um nMOS) follow; LCKN
  closes the 16 column latches and TSE's, whose inputs carry two more inverters (rk_dlat).
- ME: rkc_dlatm on CLKB (CLK alone, as before: after power-up the ME latch is open while CLK is low
  whatever ACT holds). Its reset side (ME falling, the hold case) has two more inverters; its set
  side (ME rising, whose EN must be up before the edge) is rkc_dlat's.
- Leakage: one 0.3 um device off with 0.85 V across at ff 85 C leaks 0.41 / 1.40 / 3.61 nA (nMOS,
  L 0.13 / 0.2 / 0.35) and 1.16 / 0.43 / 0.21 nA (pMOS); two nMOS in series 0.12 nA. So idle-off
  pMOS are long, idle-off nMOS stacked where the edge has slack. dlat_hold.sp at ff 0.85 V 85 C: rk_dlat
  1.86 / 1.90 nA (D = 0 / 1; 1.45 / 0.73 before), rkc_dlat 4.00 / 3.75 nA (3.26 / 4.04 before).
- Set-up: rkc_dlat's four pMOS on its set and reset paths (XIBP, XIDP, XQP1, XBP1) went from L 0.2
  to L 0.13 after the whole macro missed a 2 ns set-up at ss 0 C (doc/pins.md, last section;
  doc/attempts/pins.md, attempt 8): set-up 1.984 ns at the pins, about 4 nA more a latch at ff
  85 C (the dlat_hold.sp figures above are for L 0.2 and were not rerun).

Figures (schematic; scripts/pins_block, the blocks around the latches with the edge at 8 ns, commit
4d8fcf6's cells unless noted; the whole macro in doc/pins.md):

| Figure | ss 0.75 V 0 C | ff 0.85 V 85 C | 06bfcde's cells, same bench |
|---|---|---|---|
| hold at the pins: every latch right from / bits wrong 0.1 ns earlier | -0.23 ns, none wrong down to there (a222a6c's rk_dlat) | -0.08 ns / 2 | over 2.8 ns at ss (whole macro) |
| CLK pin -> LCKN at VDD/2 (the column latches' close) | 1.71 ns | 0.48 ns | - |
| CLK -> WL5, inputs 2.77 / 2.28 ns before the CLK pin | 1.82 / 1.88 ns | - | 1.75 (3.9 ns) / 1.77 ns (2.22 ns) |
| CLK -> WL5, the hold copies | - | 0.64 ns | 0.63 ns |

At the crossings (scripts/pins_block hold, same bench, a222a6c's cells): every latch held from -0.11 ns at the pins at
ss 0.75 V 85 C (-0.21), ss 0.85 V 0 C (-0.14), sf 0.85 V 0 C (-0.09), ff 0.75 V 0 C (-0.11) and ff
0.75 V 85 C (-0.11); two bits (the address latches' reset side) failed 0.1 ns earlier at each.
CLK -> WL5 with the inputs settled: 1.55 ns at ss 0.75 V 85 C (budget 1.5; the controller-speed row).

The price is on the CLK pin: 1.5 um of nMOS and 2 um of pMOS more gate (against about 1.9 um^2 of
gate area before), so CLK -> PRE's fall went from 0.426 to 0.465 ns and the read after a write's
CLK -> RWL from 1.79 to 1.87 ns (ctrl_cycle.sp at ss 0.75 V 0 C); a lighter NOR (3 + 1 um pull-up)
reopened the latches too late after a write (doc/failures.md 94). The sizes tried:
doc/attempts/pins.md.

## Notes moved from the netlist

The text below stood as comments in `cells/rk_ctrl.spice`; the netlist now keeps a one-line reason
per device. Edges are named as in "The cycle" above.

### Ports

`CLK ME WE A0 A1 A2 A3 TSE SE` are inputs at VDD level; `AL0..AL3 TSEL` (latched address and test
pin), `WLEN`, `WEN`, `OLE`, `WAT WAB` (write assist) and `LCK` are at VDD; `PRE ISO SAE` at VPP.
`HE` (VDD) turns the write drivers' header rk_wdhdr on while the macro is enabled or an access runs.
`RWL` is an input at VPP level: rk_rowdec's replica word line, the same net that drives rk_replica.
RWL is a port because the write's word-line pulse and assist window are timed from the word line
itself (RWL rises within 50 ps of a WL), not from a VDD delay chain started at PRE.

### Cycle, as the netlist's header gave it

- idle: CLK low, ACT = 0: LCK = 0, the seven input latches (rkc_dlat, TSE's rk_dlat) are open;
  PRE = ISO = VPP, WLEN = SAE = WEN = OLE = WAT = WAB = 0, WLB = 0. EN = MEL and not DONE is settled
  while CLK is low. CLK itself drives only PRE's stack, one inverter and the no-op reset (its pin is
  a kit buf_1's); CLKD (CLK through two inverters) drives the ME latch, SETB, LCK and DONE.
- start: CLK rises with EN = 1: PRE falls at once through an nMOS stack gated by CLK and EN (stage 1,
  R12: VDD gate drive on a VPP line). WLEN = NOR(PRE, WLB) has its series pMOS gated by PRE itself,
  so WLEN rises only once PRE is sensed low (stage 2): one sensed edge; PRE is below 5 mV when RWL
  reaches 10%. In parallel SETB = NAND(CLKD, EN) sets the access latch ACT, which holds PRE down
  after CLK falls; ACT latched sets DONE, which takes EN (and PRE's CLK branch) away: one access an
  edge. LCK = CLKD or ACT closes the latches to the access's end. PRESL (PRE sensed low, with WLEN)
  starts WEN, WAT/WAB, the read split and the write timer.
- read: SE rises: SAEB_H falls (VPP NAND of SE and RDACT), SAE rises (VPP inverter), ISO falls from
  SAE (1.2 V of gate drive), so SE carries one stack only. SAS (SAEB_H sensed low) and NAND(SAS,
  ENDRB) give OLE through its driver: SAE -> OLE near the sense amplifier's resolve. ENDRB, SAS
  through a pair whose rise is slow, ends OLE (its width: rk_dout's OLE -> Q); ENDR pulls ACT down
  directly: PRE rises, RDACT falls, SAE falls, ISO rises.
- write: ISO falls with ACTW (ACT and WE). WAT or WAB (by AL3, SELT/SELB settled before the edge)
  rises from PRESL (with the word line). The write timer node WX (held at VDD while PRE is high) is
  discharged from RWL's rise by one nMOS whose gate is RWL at VPP (enabled by WE latched); WEND (WX
  sensed) ends WAT/WAB in three gates and, delayed by one slow pair (WENDD), the word line through
  WLOK, WLB and WLEN: the rails are back with it still up. WREND = WEND, RWL low (the word line is
  down) and ACTW: WEN falls and ACT is pulled down directly; PRE and ISO rise. (The slow pair WENDD
  has since gone, change 3 above, and WEN now ends from WENDB: "The write's end" above.)
- DONE: set once ACT is latched, cleared while CLK is low and ACT is low.
- no-op: CLK rises with MEL = 0: a two-nMOS stack (CLK, MELB) pulls ACT down whatever its state (also
  the power-up reset); EN = 0 keeps PRE's CLK branch off. After the supply ramp a small always-on
  sink and the high trip of ACT's feedback inverter leave ACT at 0, so no access runs before the
  first edge (ctrl_powerup).

### Hold-current survey behind the lengths

Idle at ff 0.85 V 85 C. Kit survey at W = 1 um: an off nMOS leaks 1.4 nA/um at L 0.13 and 4.1 at
L 0.2; an off pMOS 3.0 nA/um at L 0.13, 0.9 at L 0.2, 0.44 at L 0.35. Drive at ss 0 C 0.75 V: nMOS
41 uA/um at L 0.13 and 58 at L 0.2, pMOS 24 uA/um at L 0.13 and 18.5 at L 0.2. So pMOS that idle off
have L 0.2 or more where their edge allows; nMOS stay at L 0.13 where they idle off (longer leaks
more) and are narrow or stacked; L 0.2 nMOS only on timed inputs in a stack (CLK, SE). VPP lines
are pulled low by stacked nMOS, and VPP pull-ups that idle off are stacked. WEN's 24 um pull-up has
its gate at VPP in idle (WENX from rkc_hnand3). Idle with ME = 0 (ctrl_hold_long.sp, ff, settled
over 2-3 us): the largest remaining shares are the drivers whose edge is timed (WAT, WAB, OLE, AL3,
WENDB, OLEB: 4-9 nA each), PRE's CLK stack (6 nA of VPP) and the six fast input latches.

### Named gates

- rkc_hnand3 (WENX): the driver pMOS it feeds (WEN's 24/0.2 um, off while WEN idles low) sits with
  its gate 0.35-0.45 V above its source and leaks next to nothing (17 nA at ff with its gate at VDD).
  A pull-up from VPP with its gate at VDD is nearly off (as in rkc_hpre): a small current while the
  output is pulled low in a write; in idle a low input holds the output at VPP. Such a pull-up
  conducts as soon as its input dips below VDD (its trip is near VDD, not mid-rail), so the gate
  ends its output's low pulse early: it is kept off the write-assist gates (WATB/WABB), where it
  ended WA 0.25-0.45 ns early at ss (doc/failures.md 76).
- rkc_nor3p: H is low before the edge in a read, so it costs nothing there but the series device.
- rkc_hpre: the pull-up is A's pMOS at the rail in series with C's and E's in parallel; with an
  input at VDD a pMOS from VPP sees only VPP - VDD (nearly off): a small current while PRE is low,
  none in idle. The CLK device sits at the output: n1 sits at VSS (EN on), so it has CLK's whole
  gate drive from the first instant. With EN on top, n1 idled at 0.4-0.5 V and the EN device
  started nearly off: 0.1 ns lost at ss. L 0.2: a lower threshold and 40% more current at 0.75 V
  of gate (kit survey), so it conducts earlier on CLK's slow rise.
- rkc_hiso: S = SAE is at VPP level, so its pMOS is fully off while SAE is up and its nMOS has
  1.2 V of drive; W = ACTW is at VDD level, so its pMOS from VPP is nearly off while W is up (a
  small current during a write only).

### rkc_dlat (the controller's input latch)

rk_dlat's circuit with its fast sizes; rk_dlat itself, the column data latch, trades speed for hold
current (its data has until WEN). The address latches pass A on the read after a write at ss (the
write ends about 7.5 ns after CLK), so their D -> DL sets CLK -> WL there; the sizes and reasons are
those first drawn for rk_dlat:

- XMCP1 (LCKB pull-up) single 1 um: a stacked 0.6 um pair took 0.4 ns, and the controller's address
  latches then passed A 1.25 ns after LCK; it is on in idle, so the stack saved no hold current.
- I1 single devices: stacked, the latch passed D 2.3 ns after LCK fell (ss, 0 C). XI1N1 0.6 um (a
  stacked 0.3 um pair took over 0.5 ns); it leaks in hold (the survey above). XI1P1 1.2/0.13 um
  (a stacked pair took 0.8 ns; 1.5/0.2 um, a third of the leakage, loaded A and the controller's
  address latches passed 0.15 ns later).
- I2, the clocked keeper, is not minimum-weak: a 0.15/0.3 um keeper held A at mid-level for over
  15 ns at ss, 0 C after power-up; it never fights TG1, being off while the latch is open.

### Devices of rk_ctrl: sizes tried and reasons cut from the netlist

- XLME: after power-up the ME latch is open while CLK is low whatever ACT holds, and the first
  ME = 0 edge resets ACT.
- XLTS: TSE uses the column latch rk_dlat (slow; 1.1 nA against 3.6 for rkc_dlat): TSEL is used
  only from SE, 3 ns after CLK.
- XBA3B: a stacked 6/0.2 um pMOS pair took 2 ns at ss after the latch passed; single L 0.2 kept.
- XIWE: 1 um nMOS so WELB falls before a write that follows a read (0.3 um was late at ss, and the
  write's WLEN rose before WEN); 2 um pMOS (on in idle with WE = 0) because after a write WELB must
  rise before the next read's edge, since WH = NOR(WELB, WEN) holds that read's WLEN while WELB is
  low and WEN has already fallen (0.6 um: WELB rose 1 ns after a read's edge at ss and WLEN waited).
- XPRE: PRE carries 30 fF and about 20 fF of its own gates and drains; the CLK pin is a kit
  buf_1's, so more gate on CLK slows CLK's own edge. The ACT stack only holds PRE low (the fall is
  CLK's) against a pull-up with VPP - VDD of drive: 1 um pairs (2 um leaked 2.3 nA of VPP in idle).
- XWLEN: 7 um series pMOS, three in series; as a pair, before WH was added, they were 5 um.
- XWH: a write's lines need about 0.7 ns at ss 0 C, and WA rises with WEN (the rails' shift takes
  about 0.85 ns), so a write's word line waits for WEN.
- XSET: 1 um nMOS: one off nMOS in idle with ME = 1; with 0.6/0.2 um on CLKD, ACT came up set after
  the supply ramp and ran an access before the first edge (2 um keeps ACT's 4 um pull-up off).
- XACN: ACT is set by SETB and reset by one nMOS from the no-op reset or either end; with a
  0.6/1.2 um feedback inverter ACT resolved to 1 and ran an access before the first edge.
- XHE: HE = MEL or ACT keeps rk_wdhdr on while ME is latched high (from the set-up before the edge)
  and through an access, off only in hold (ME = 0, ACT = 0), so VDW is at VDD before any pull-up
  turns on, also after power-up or a long hold; from WEN the header came on 1.2 ns after it at ss,
  after the pull-ups. A level: one edge per ME change.
- XACRC: through CLKD and a NAND feedback, a short power-up pulse left ACT at mid-level for 5 ns
  after the ramp at ss; the no-op reset is straight from CLK.
- XACL: the latch holds ACT = 1 against the sink during an access through its 0.3 um pull-up; in
  idle ACT = 0 and the sink carries nothing.
- XACRW: WEN has ended with WA (XWNX on WENDB) about 2 ns before, so PRE and the equalizer rise with
  the drivers already off. A stack that also waited for WEN sensed low made ACT's fall and the
  latches' reopening later at ss in the macro: AL3 then reached the decoder with the next read's
  WLEN and a second word line fired (doc/failures.md 80).
- XWLOK: WEND ends WAT/WAB in three gates and the word line in four and the decoder, so the rails
  are back with the word line still up (about 0.8 ns at ss); a slow pair here kept the word line up
  1.8 ns after WA at ss and the write ran to 8.8 ns.
- XWLB: as NAND(ACT, WLOK) it was a third stage before WLEN.
- XAWB: from PRE sensed high, the timer's reset took 3 ns at ss and the next access's WLEN waited.
- XAW: L 0.35 pMOS, idle off: 1.5 nA at L 0.2. XAR: L 0.35, idle off: 1.2 nA at L 0.2.
- XSAB: SE comes from a 1.2 um pMOS, so SE's own edge is the first cost; the L 0.2 SE device has a
  lower threshold.
- XSD1/XSD2: without the delay pair OLE came 0.35 ns after SAE at tt, before the latch had split,
  and rk_dout set Q on both values.
- XE2: at L 0.2 OLE was 0.64 ns wide at tt and rk_dout's reset left Q at 0.29 V, which its keeper
  pulled back to 1; L 0.6 kept.
- XWTA: RWL at VPP tracks the cell's access device, not VDD; 0.3/0.4 um makes WA fall after the
  slowest cell's assisted flip. With L 3 um WA fell 3.05 ns after the word line's rise and the
  write's 90% point waited for it; at L 0.5 um the 1.5 ns word line (tt) ended before the
  16-column WEN had lifted the line.
- XWTB: through ACTW (instead of WE latched) the timer started 1.15 ns after RWL at ss.
- XWEI: the comment gave its pMOS as 1.5/0.2 um, the strength of the former 1.2/0.13 at a third of
  the idle leakage; the instance carries wp=2u lp=0.2u.
- XWEB: 0.3 um took 1 ns at ss.
- XWTB1/XWBB1: through WX itself (instead of WENDB) the NAND's low trip ended WAT 1.2 ns after WEND
  at ss.
- XWTB2/XWBB2: 50 um of wire (10 fF). The L 0.25 pMOS idles off at 4.3 nA (6.1 at L 0.2); a stacked
  8/0.2 um pair brought WAB's lead at ss from 1.24 to 0.74 ns, under the 0.85 the column write
  needs.
- XWNX (WEN gate): PRE low (the edge), write, timer not yet run out; WEN ends with WAT/WAB
  (WENDB), before the word line falls; the line then floats at its written value (PRE still low)
  until the word line is down, and PRE rises about 2 ns after WEN. WENDB stays low until WX is reset
  (PRE sensed high), so WEN cannot come back. WEN ended from WREND, a pulse that ends with ACT: WEN
  fell after PRE had risen, about 1 ns at tt, and the equalizer shorted the driven pair, about
  0.9 pC a write; at ss a read after a write found its lines unequalized (doc/failures.md 73).
  WENX idles at VPP, so WEN's 24 um pMOS is off hard in hold (about 17 nA less VDD at ff than with
  its gate at VDD). 8 um on PRESL and WENDB so WENX falls from 1.2 V as fast as it did from VDD
  with 4 um (with 4 um: CLK -> WEN 0.4 ns later at ss); WEL's device stays 4 um (WEL is a latch
  output: 8 um on it made the WE latch pass 0.2 ns later). The 2 um pull-ups (on in idle: no hold
  cost) raise WENX into XWEN's gates at the write's end with 1.2 V of drive (0.3 um left WEN's fall
  about 0.85 ns before the next edge at ss).
- XWEN (about 600 fF, 16 write drivers): one 24/0.2 um pMOS drives as a stacked 40/0.2 um pair
  would, with 30% of its gate on WENX and no slow inner node. nMOS 10 um (on in idle, no hold cost;
  its gate is at VPP once the write ends, so it drives as about 15 um would from VDD; 20 um slowed
  WEN's rise 0.2 ns through WENX's load): WEN falls within about 0.5 ns at ss, so the drivers let
  go of the lines before PRE's precharge (6 um took about 1.5 ns and PRE rose into driven lines: a
  read after a write at ss found them unequalized). WH's race with the WE latch that this opens is
  closed at XIWE.

## The write's end from the write replicas (after the sections above)

Ports: `... LCK HE RWL WDT WDB VDD VPP VSS` (WDT, WDB new, after RWL: the write replicas' flips, one
per half, VDD level, from rk_wrep). The timer's XWTA (RWL discharging WX through 0.3/0.4 um) is gone.

- WAT = NOR(WATB, WDT) (rkc_wadrv, WAB the same with WDB): the replica of the written half flips on
  the shifted rails and ends its WA in one gate, 8 um of nMOS on WD; WATB's pMOS is the plain
  driver's (8/0.25, 4 fingers) with WD's pMOS (12/0.13) in series at the rail.
- WX, the write-done latch, is pulled low by a stack of two 2 um nMOS on WDT (and one on WDB) and
  held low by the keeper until PRE rises; WEND, WENDB then hold WA low (the NANDs on WENDB as
  before), end WEN and reset ACT through WREND. XWTP 3 um (was 1.5): WX back within about 0.3 ns of
  PRE at ss.
- WLOK = NOT(SE.read + WEND + WDT + WDB) (rkc_a2111oi, 2 um on WDT and WDB, four 4 um pull-ups in
  series): the word line's end starts from the flip with WA's, so it falls about 1 ns after WA at ss
  (from WEND alone it fell 2.4 ns after it). XWLB 1.5/5 um (was 0.6/2), WLEN's pull-down on WLB 2 um
  (was 1): the word line's end about 0.2 ns sooner.
- WREND's series pMOS 4 um (was 2) and ACT's write reset XACRW 6 um (was 3): ACT falls about 0.15 ns
  sooner after the word line; with the replica the word line falls about 0.05 ns later than with the
  timer and RWL carries the replicas' gates, and the macro's read after a write got two word lines
  at ss (doc/failures.md 88).

ctrl_cycle.sp at ss 0.75 V 0 C, schematic (`scripts/spsim`), before (main's circuit, the timer) and
after (this circuit; the replicas on the deck's 0.4 pF rails without cells), figures in the table
of doc/blocks/rk_wrep.md. Hold (ctrl_hold_long.sp, ff 0.85 V 85 C, ME = 0, settled; the controller of
commit 227ad7e, before the WREND change below): VDD 111.1 nA,
VPP 24.0 nA (before 100.5 and 23.6 nA, main's circuit in the same deck): WLOK's two 2 um nMOS on
WDT/WDB (off with VDD across them in idle) and XWLB's wider pMOS; the replicas there sit on the rail
switches' supplies (not counted).
