# hold_leak: hold leakage per bit over all supplies, ff 0.85 V 85 C (limit 1.5 nA/bit, 384 nA)

Every figure here is from the schematic: the whole-macro hold deck `benches/hold.sp` at ff
(`scripts/spsim benches/hold.sp ff`: every word written, then ME = 0 and the clock stopped; each
supply's current averaged over the last 1 us of 3 us) and the block hold decks under benches/blocks/.
The cells alone draw about 179 nA from VDH (0.70 nA/bit), so the periphery (every block on VDD and
VPP) has about 205 nA for all of it.

## Attempt 1: the third-cut controller and the rail switches as first drawn up (CI run of 3f9879f)

2.54 nA/bit: VDD 270 nA, VPP 201 nA, VDH 179 nA, VSL absorbs 155 nA; periphery 471 nA. The
controller alone idled at 136 nA of VDD and 46 nA of VPP with ME = 0 (ctrl_hold.sp), each rail
switch at 54 nA of VPP (railsw_hold.sp). Tried in the rail switch on the way: NGD as a stack of two
16 um devices (VPP 41 nA a switch) shifted the rails 1.06 ns after WA in the column, too late for
the write (doc/failures.md 60); not kept.

## Attempt 2: lower-leakage sizes where an edge has slack (commit a180e7a's circuit)

The column data latch rk_dlat sized for hold current (its data has until WEN; the controller keeps
the fast sizes in rkc_dlat), WEN's 24 um pull-up held off at VPP in idle (WENX from rkc_hnand3),
L 0.25-0.35 on idle-off pMOS of the controller (WAT/WAB drivers, ACTW, RDACT), 1 um ACT and ACTW
stacks, the rail switch's GH pull-up at 16/0.25 um, and a stacked A3B pull-down in each output stage.
Each change was checked for timing at ss 0 C (ctrl_cycle: read CLK to WL 1.77 ns, a write's end
7.57-7.62 ns; write.sp at ss: t90 1.78 ns; read.sp at ss: tcq 5.82 ns). Whole macro at ff, before
the WEN driver was settled (its hold figures from that copy): **2.26 nA/bit**, VDD 211.5 nA, VPP
187.6 nA, VDH 178.7 nA; periphery 399 nA. Block decks at ff: controller with ME = 0, settled
(ctrl_hold_long.sp, 2-3 us) 98-101 nA VDD and 22-25 nA VPP; rail switch 46.5 nA VPP each; column
latch 0.7-1.5 nA (from 3.3-4.0); output stage 2.07 nA (from 2.21).
Not kept, each for its timing (block decks at ss 0 C): stacked WAT/WAB driver pMOS (WAB's lead over
the word line 0.74 ns, under the 0.85 ns the rails need); L 0.35 on EN, ACT, LCKD and MEL drivers (EN
only 0.15 ns before CLK after power-up; a read after a write 2.08 ns to its word line); the rail
switch's pull-down as a 16 + 16 um stack (43.9 nA, shift 1.24 ns, t90 1.86 ns); a 48 um cascode on it
gated by VDD (VPP 74 nA); GH pull-up at L 0.35 (43.5 nA, t90 1.79 ns); a stacked keeper nMOS in the
output stage (Q held at 0.22 V after a read of 0); XSD2 1.5/0.2 um (tcq 5.842 ns); VPP-level WATB/WABB
(WA ended 0.25-0.45 ns early: doc/failures.md 76); pMOS headers over idle-off drivers (17.2 to 14.1
nA with a 64 um header, DC); PRE's EN device split in three (no gain settled).
Missed: the periphery is still about twice its share. What is left sits on timed edges: the AL3,
OLE, WAT/WAB, WENDB and OLEB drivers (4-9 nA each), PRE's stack (6 nA of VPP), six fast input
latches (about 4 nA each), each rail switch's GD pull-down (32 nA, not stackable without a late
shift), the row decoder (42 nA over many devices, 5% rise margin).

## Attempt 3: attempt 2 with the write path settled (commit a483dca's circuit)

The write header on from HE (off in hold), WEN's driver with its 24 um pull-up at VPP in idle and a
10 um pull-down, WEN sensed low before ACT's write reset (one more small inverter), WELB's inverter
1/2 um. Whole macro at ff (`scripts/spsim benches/hold.sp ff`): **2.27 nA/bit**, VDD 212.7 nA, VPP
189.6 nA, VDH 178.7 nA (the cells), VSL absorbs 155.2 nA; periphery 402 nA. Missed by 0.77 nA/bit.

## Why it is out of reach without another structure

The cells' 179 nA is 47% of the 384 nA budget and the periphery's 402 nA would have to fall to about
205 nA. Each device left above a few nA sits on an edge the specification times at ss 0 C (attempt 2),
and the VPP share (190 nA: word-line drivers and level shifters of the decoder, the rail switches'
GD pull-downs, PRE's, ISO's and SAE's drivers) is set by devices with 1.2 V across them. Reaching the
row needs a hold mode that cuts the periphery's supplies (a VDD and a VPP header for the controller,
decoder and column periphery, with the input latches and the rails held while it is off) or longer
devices on every timed path with the controller-speed budgets met first: neither is in this cut.
