# Timing at the pins: hold at most 0.1 ns, set-up at most 2 ns at ss (attempts)

Target (architecture, "Timing at the pins"; design review R16): hold of ME, WE, A, D, TSE after CLK's
rise at most 0.1 ns at every corner, set-up at most 2 ns at ss 0.75 V, tcq met with the inputs at the
set-up time. The record of what was built and measured is doc/pins.md; this file keeps each try on
the way that missed, with its figure and why. Every figure is from the schematic, ngspice through
`scripts/spsim`, 2026-12-25.

Block bench: `scripts/pins_block KIND OFFSETS CORNER VDD TEMP` (rk_ctrl, rk_rowdec, rk_replica, the 16
column latches rk_dlat and the loads of benches/blocks/ctrl_cycle.sp, one copy per offset; a read
of A = 5 at the edge; every input changes at the offset to values that differ in every bit; hold at
the pins = the latest input's VDD/2 crossing after the CLK pin's). Figures below name its kind,
corner and the edge time (5 ns in the first tries, 8 ns from attempt 4 on: with the edge at 5 ns the
latches had reopened only about 1 ns after the bench's power-up reset pulse, which delayed the
decoder in both circuits).

## Attempt 0: the circuit before (commit 06bfcde)

LCK = CLKD or ACT: CLK -> CLKB -> CLKD -> NOR(CLKD, ACT) (0.6 um nMOS) -> rkc_bigs (4 um stacked
L 0.2 pMOS into about 45 fF) -> each latch's local LCKB. Whole macro (scripts/pins, doc/pins.md): at
ss 0.75 V 0 C every hold trial up to 2.80 ns at the pins failed (48-56 bits); at ff 0.85 V 85 C hold
0 failed (64 bits), 1.13 ns passed. The close path is the slow part: the NOR's 0.6 um pull-down and
the stacked pull-up were sized for leakage with "LCK's rise only has to beat CLK's fall".

## Attempt 1: one latch clock LCKN = NOR(CLK, ACT) for all 23 latches (not kept)

Gated set-reset latches (one clock line: both gating NANDs give 1 while LCKN is low) on one line from
a NOR on the CLK pin (3/0.13 um nMOS on CLK, 2 um series pull-up), all 22 latches and TSE's on it
(about 50 fF). Block bench (edge at 5 ns, ss 0.75 V 0 C): LCKN rose from 0.16 V to only 0.58 V in
the 3 ns after the power-up reset (a 0.6 um CLK pMOS in the series pull-up), so the column latches
had not taken their data by the edge; with a 3 + 1.5 um pull-up LCKN fell 0.59 ns after the CLK pin
(its nMOS at L 0.13 barely conducts on the pin's plateau at 0.60-0.70 V, which PRE's stack holds by
Miller coupling for about 0.7 ns). Why it missed: one line for 23 latches is too heavy to both close
fast from the pin and reopen fast through series pMOS at ss.

## Attempt 2: the close split in two, CLK pin load as first drawn (not kept)

LCKA = NOR(CLK, ACT) for the controller's six latches (WE, A0..A3 and, through its own latch, ME on
CLKB), LCKN two inverters later for the 16 column latches and TSE's, whose inputs got two more
inverters. NOR nMOS 3/0.2 um on CLK (L 0.2 conducts earlier on the plateau), pull-up 4 + 3 um.
Block bench (edge at 8 ns): hold passes from -0.25 ns at the pins at ss 0.75 V 0 C and from 0.02 ns
at ff 0.85 V 85 C, but CLK -> WL5 1.83 ns at ss against 1.75 ns for the circuit before (same bench,
old cells): the CLK pin carried about 6 um more gate. Why it missed: CLK -> WL (budget 1.5 ns, the
controller already at 1.52 at ss 85 C) and tcq (5.83 of 6 ns at ss) cannot take 80 ps.

## Attempt 3: ME's latch behind two delay inverters (not kept)

With ME's latch on CLKB (rkc_dlat, no added delay) ME failed hold at ss: MEL took the next cycle's
ME = 0 at every offset up to -0.035 ns at the pins and held from 0.065 ns (block bench, edge at 5 ns,
ss 0.75 V 0 C). Two inverters in front of it (rkc_dlatd) fixed the hold but ME's rise then reached EN
late: set-up trial at ss (edge at 8 ns), inputs 2.28 ns before the CLK pin, CLK -> WL5 1.97 ns
against 1.79 ns with the inputs settled. A single inverter that latched ME inverted (the latch's
reset path then carries ME's rise: one stage more) gave 2.02 ns. Kept instead: rkc_dlatm, whose reset
side (ME falling: the hold case) has two more inverters and whose set side (ME rising: the access's
start) is rkc_dlat's: 1.83 ns, the same as with ME held constant (1.83 ns).

## Attempt 4: the latches sized for speed (not kept: hold current)

The latches of attempts 2-3 with L 0.13 pMOS and single nMOS: benches/blocks/dlat_hold.sp at ff
0.85 V 85 C gave 6.37 / 5.58 nA for rk_dlat (D = 0 / 1) against 1.45 / 0.73 nA before, and 9.94 /
8.67 nA for rkc_dlat against 3.26 / 4.04 nA; the LCKN driver's idle-off devices (2 um pMOS, 4 um
nMOS, single) about 13 nA more. With 17 column-type and 6 controller latches that is about 0.45 nA
a bit on hold_leak, already over its limit. Survey (one 0.3 um device off with 0.85 V across, ff 85 C,
.op): nMOS L 0.13 / 0.2 / 0.35 / 0.5 um: 0.41 / 1.40 / 3.61 / 4.63 nA, two in series 0.12 nA; pMOS
1.16 / 0.43 / 0.21 / 0.15 nA, two in series 0.43 nA (the nMOS threshold falls with length: halo).
Kept: stacked minimum nMOS and L 0.35 pMOS where a device idles off in rk_dlat (1.86 / 1.90 nA), L
0.2 on rkc_dlat's pMOS (4.00 / 3.75 nA), LCKP's pMOS at L 0.2 and LCKN's nMOS stacked.

## Attempt 5: LCKA's pull-up 3 + 1 um (not kept)

With the CLK pin's NOR at 1.5/0.13 um and a 3 + 1 um series pull-up, the read after a write at ss
failed in the whole macro: scripts/pins hold trial 0.1 ns (pins -0.147 ns) at ss 0.75 V 0 C, read c4
(A = 0, after the write of A = 15) gave 0xFFFF for 0xC35A, 8 bits wrong (a copy of the pins deck with
the controller's nodes saved, commit 3db473a's circuit with attempt 4's sizes). ACT fell about 43.0 ns,
LCKA reached VDD/2 only about 0.6 ns later, the address latches passed A = 0 late, and word line 0
rose 1.3 ns after WLEN (0.85 ns normally) while the replica's SE came on time: too little split.
ctrl_cycle.sp (ss 0.75 V 0 C), read of WL10 after a write: CLK -> RWL 1.99 ns against 1.79 ns before.
Kept: 6 + 2 um (CLK -> RWL 1.87 ns; CLK -> PRE 0.465 ns against 0.426 ns before, the CLK pin's 2 um
more of gate).

## Attempt 6: the column latch at its lowest hold current (not kept)

rk_dlat with every idle-off pMOS at L 0.35 (delay inverters, DL's set pMOS 0.4/0.35 um, DLB's reset
pMOS) and minimum stacked nMOS, the gating data device twice at 0.3 um: 1.86 / 1.90 nA at ff 85 C
(dlat_hold.sp). Whole macro, scripts/pins set-up trial 2 ns (2.252 ns at the pins), ss 0.75 V 0 C,
commit a222a6c's circuit: 32 bits wrong; the writes latched DL = 0x0000 (c2, c3, c6) or the word
before (c7): D had not set the latch pair when LCKN closed it, about 1.1 ns after the CLK pin. At ff
0.85 V 85 C the same trial passed (2.087 ns at the pins). The read deck (inputs 2 ns before each
edge) at ss 0 C then found no Q edge in either timed read (`signoff sim signoff/rakel.toml read
--corner ss`: tcq 9.43 ns, the bound; 5.30 ns at ss 85 C): the writes before them had written the
wrong data. Kept: 0.5 um stacked nMOS and L 0.2 pMOS in the delay inverters, 0.4 um gating stacks,
DL's set pMOS 0.6/0.2 um and DLB's 0.4/0.2 um: 2.86 / 2.79 nA, and at block level (scripts/pins_block
set-up, ss 0.75 V 0 C) every latch took its data with the inputs 1.76 ns before the CLK pin, where
the L 0.35 latch had 8 bits wrong.

## Attempt 7: the circuit of commit 4d8fcf6 at a set-up of 2 ns at ss (missed)

scripts/pins at ss 0.75 V 0 C on a copy of 4d8fcf6: set-up trial 2 ns at the sources (2.244 ns at
the pins) passed, 0 bits wrong; 1.75 ns (1.983 ns at the pins) failed, 16 bits: reads c4 (A = 0,
after the write of A = 15) and c9 (A = 5, after the read of A = 10) gave 0xFFFF. Every access latched
its address right 2 ns after its edge, so the address arrived, but late: the word line came after
the replica's SE, which does not wait for the address. The set-up at ss 0 C is between 1.98 and
2.24 ns at the pins against at most 2 ns (before the change of latches: passed at 2.175 ns, failed
at 1.175 ns). Block bench (scripts/pins_block set-up, ss 0.75 V 0 C): CLK -> WL5 1.82 ns with the
inputs 2.77 ns before the CLK pin, 1.88 ns at 2.28 ns, 2.32 ns at 1.76 ns. Why it missed: the gated
latch passes D in four stages (the set side) against the transmission-gate latch's three, and its
pMOS are at L 0.2 for hold current. Not tried for lack of time: rkc_dlat's set path at L 0.13
(about 2.3 nA more a latch at ff), a stronger AL3 driver, or the replica word line waiting for the
decoded row.

## Attempt 8 (kept): the controller's latches' pMOS at L 0.13

rkc_dlat (WE, A0..A3; ME's rkc_dlatm and the column latches unchanged): the four pMOS on the set
and reset paths (the two delay inverters', DL's set and DLB's reset) from L 0.2 to L 0.13, so D
passes the latch about one stage's worth sooner at ss. scripts/pins, whole macro, 2026-12-25, from
the work tree of commit 37cb174 with this change (the write replica and the column decks' changes
since 4d8fcf6 are in both runs below):

| Run | ss 0.75 V 0 C | ff 0.85 V 85 C |
|---|---|---|
| 37cb174 unchanged, set-up trial 1.75 ns (1.983 ns at the pins) | 8 bits wrong: read c9 (A = 5, after the read of A = 10) gave 0xFFFF | - |
| this change, set-up trial 1.75 ns | **0 bits** (1.984 ns at the pins) | 0 bits (1.835 ns at the pins) |
| this change, hold trial 0.1 ns | 0 bits (-0.174 ns at the pins) | 0 bits (0.015 ns at the pins) |

So the set-up at ss 0.75 V 0 C is at most 1.984 ns at the pins (met, with no margin shown below
it: 1.75 ns at the sources was the shortest trial run), and the hold stays under 0.02 ns. The price
is hold current: the off pMOS of each latch leak 2.3 and 4.6 nA at ff 85 C at L 0.13 against 0.9
and 1.7 at L 0.2 (the figures beside the devices), roughly 4 nA more a latch, about 20 nA over the
five latches, on a hold_leak already over its limit (signoff/pending).

The whole macro's hold deck in the CI run of 7ec3523 (this change with the write replica) gave
2.61 nA/bit at ff 0.85 V 85 C against 2.39 on 4d8fcf6 (before the write replica and this change):
about 56 nA more, more than the estimate above; how it splits between the two changes was not run.
