# Timing at the pins: hold and set-up of ME, WE, A0-A3, TSE, D0-D15

Target (architecture, "Timing at the pins"; design review R16): hold after CLK's rise at most 0.1 ns
at every corner, set-up before it at most 2 ns at ss 0.75 V, tcq met with the inputs arriving at the
set-up time. Every figure in this file is from the **schematic** (ngspice 45, IHP SG13G2 models,
through `scripts/spsim`, one ngspice thread a run), run on 2026-12-25; each names its commit, deck
and corner. Design-time figures: the ones that count come from `signoff run`.

## The bench

`scripts/pins` (`make pins`; pytest cases in tests/test_pins.py; cycle list
tests/cases/cycles/pins.txt) runs the cycle list on the whole macro at 100 MHz with every input
changing at one time: in a hold trial c ns after the edge before the one that takes it, in a set-up
trial s ns before that edge. A trial passes when its run ended whole and every word was written and
read correctly. Each deck also prints what each access latched (address, WE, column data).

Mended here: c and s are set at the PWL sources, and CLK and the inputs reach their pins through kit
buffers of unequal loads (the CLK pin carries PRE's stack, its own inverter and now LCKA's NOR; an
input pin one latch input), so the offset at the sources is not the one at the pins: the CLK pin
crosses VDD/2 0.2-0.26 ns after an input pin at ss 0.75 V 0 C and about 0.08 ns after at ff 0.85 V
85 C. Each deck now measures, from the pins' own crossings, the smallest hold and set-up left at any
pin over the run (pin_hold_ns, pin_setup_ns); a log without them is a failed trial; the summary states
the figure at the pins. The summary also names the commit only when the run's tree is that checkout
(the runs below ran from `git archive` copies of the commit named, under build/, so their summaries
say "unknown"; the commit is the copy's).

## Before: commit 06bfcde's circuit

LCK = CLKD or ACT closed the latches: CLK -> CLKB -> CLKD -> NOR(CLKD, ACT) (a 0.6 um pull-down) ->
a stacked L 0.2 pull-up into about 45 fF -> each latch's local inverted clock: four stages and a slow
edge, sized for leakage. scripts/pins, whole macro (the first three rows from `scripts/pins --hold
0,0.5,1.2 --setup 2,1 --jobs 3` in the work tree, stopped after its first three runs because the
cells were being edited for the next ones; the rest from `scripts/pins --hold 1.2,3 --setup 2,1,0.5
--jobs 2` on a copy of 06bfcde):

| Corner | Trial (sources) | At the pins | Bits wrong | What went wrong |
|---|---|---|---|---|
| ff 0.85 V 85 C | hold 0 | hold -0.067 ns | 64 | every access latched the next cycle's address, WE and data |
| ss 0.75 V 0 C | hold 0 | hold -0.192 ns | 48 | the same |
| ss 0.75 V 0 C | hold 0.5 | hold 0.308 ns | 56 | every access latched the next cycle's address |
| ss 0.75 V 0 C | hold 1.2 | hold 1.008 ns | 56 | reads gave the wrong words |
| ss 0.75 V 0 C | hold 3.0 | hold 2.800 ns | 48 | reads c8-c12 gave the wrong words |
| ff 0.85 V 85 C | hold 1.2 / 3.0 | hold 1.129 / 2.927 ns | 0 / 0 | - |
| ss 0.75 V 0 C | set-up 2 / 1 / 0.5 | set-up 2.175 / 1.175 / 0.675 ns | 0 / 16 / 48 | - / reads c4, c9 / most reads |
| ff 0.85 V 85 C | set-up 2 / 1 / 0.5 | set-up 2.064 / 1.063 / 0.564 ns | 0 / 0 / 8 | - / - / read c9 |

So: hold more than 2.8 ns at ss 0.75 V 0 C and between -0.07 and 1.13 ns at ff 0.85 V 85 C;
set-up between 1.18 and 2.18 ns at ss, between 0.56 and 1.06 ns at ff.

## The choice, by measurement

The three ways the architecture lists, against what the runs above and the block bench showed:

- A matched delay on each input alone: the close came more than 2.8 ns after the CLK pin at ss
  (whole macro, above), so each of the 23 inputs would need a chain of about 3 ns at ss, added to a
  set-up already 1.2-2.2 ns there: more than 2 ns. Not taken.
- Edge-triggered input registers: the address would be decoded only after the edge, so CLK -> WL
  (1.75 ns at ss 0 C in the block bench, budget 1.5) and tcq (5.83 of 6 ns at ss 0 C, signoff/pending)
  would grow by a register's clock-to-Q: a kit flip-flop (sg13g2_dfrbp_1, benches/blocks/ff_clkq.sp)
  takes 1.34-1.43 ns from its clock pin at ss 0.75 V 0 C. Not taken.
- Latches closed from the first stage after the pin, with a short matched delay on each input:
  taken. A block bench, `scripts/pins_block KIND OFFSETS CORNER VDD TEMP` (rk_ctrl, rk_rowdec,
  rk_replica, 16 rk_dlat on the latch clock and the loads of benches/blocks/ctrl_cycle.sp, one copy
  per offset, a read of A = 5 at an edge at 8 ns, every input changing to a value that differs in
  every bit), costs about 1.5 minutes a run against 6-7 minutes for one whole-macro trial, and set
  the sizes (doc/attempts/pins.md).

What was built (cells/rk_ctrl.spice, cells/rk_dlat.spice; doc/blocks/rk_ctrl.md, column.md):

- Gated set-reset latches on one clock line: D split into DB (one inverter) and DD (two); SN =
  NAND(DD, clock), RN = NAND(DB, clock) set and reset a NAND pair; a low clock gives SN = RN = 1 and
  the pair keeps its value. Closing needs only the gating nMOS turned off: no local inverted clock.
- LCKA = NOR(CLK, ACT) (rkc_lckn, the first stage after the pin) closes WE's and A0..A3's latches
  (rkc_dlat); ME's latch (rkc_dlatm) closes on CLKB, CLK's own first inverter, with two more inverters
  on its reset side. LCKN, two inverters after LCKA, closes the 16 column latches and TSE's (rk_dlat),
  whose inputs carry two more inverters: each input's delay matches the stages of its latch's clock,
  so the hold tracks across corners.

Block bench on the circuit built (commit 4d8fcf6's cells except where noted):

| Figure (scripts/pins_block) | ss 0.75 V 0 C | ff 0.85 V 85 C |
|---|---|---|
| hold: every latch right from (at the pins) | -0.23 ns (a222a6c's rk_dlat) | -0.08 ns (-0.18 ns: 2 bits wrong) |
| set-up: every latch right with the inputs ... before the CLK pin | 1.76 ns | - |
| CLK -> WL5, inputs 2.77 / 2.28 ns before the CLK pin | 1.82 / 1.88 ns | - |
| CLK -> WL5, inputs changed 0.02 ns after the CLK pin (the hold copy) | - | 0.64 ns |
| 06bfcde's cells: CLK -> WL5, inputs settled / 2.22 ns before the CLK pin | 1.75 / 1.77 ns | 0.63 ns (settled) |

At the five crossings (a222a6c's cells, hold kind): every latch right from -0.21 ns (ss 0.75 V 85 C),
-0.14 (ss 0.85 V 0 C), -0.09 (sf 0.85 V 0 C), -0.11 (ff 0.75 V 0 C), -0.11 ns (ff 0.75 V 85 C); two
address bits wrong 0.1 ns earlier at each.

## After: the whole macro

scripts/pins, commit 4d8fcf6's circuit (from a copy of it): `scripts/pins --hold 0.1 --setup 2
--jobs 3` at ss 0.75 V 0 C and ff 0.85 V 85 C:

| Corner | Trial (sources) | At the pins | Bits wrong |
|---|---|---|---|
| ss 0.75 V 0 C | hold 0.1 | hold -0.168 ns | 0 |
| ss 0.75 V 0 C | set-up 2 | set-up 2.244 ns | 0 |
| ff 0.85 V 85 C | hold 0.1 | hold 0.017 ns | 0 |
| ff 0.85 V 85 C | set-up 2 | set-up 2.085 ns | 0 |
| ss 0.75 V 0 C | set-up 1.75 (`scripts/pins --hold none --setup 1.75,1.5 --jobs 1 ss:0.75:0`, stopped after its first run) | set-up 1.983 ns | 16: reads c4 (A = 0, after a write) and c9 (A = 5, after a read) gave 0xFFFF |

At the crossings, `scripts/pins --hold 0.1 --setup 2 --jobs 3 ss:0.75:85 ss:0.85:0 sf:0.85:0 ff:0.75:0
ff:0.75:85`, same copy of 4d8fcf6:

| Crossing | hold trial 0.1: at the pins, bits wrong | set-up trial 2: at the pins, bits wrong |
|---|---|---|
| ss 0.75 V 85 C | -0.121 ns, 0 | 2.203 ns, 0 |
| ss 0.85 V 0 C | -0.054 ns, 0 | 2.145 ns, 0 |
| sf 0.85 V 0 C | -0.000 ns, 0 | 2.099 ns, 0 |
| ff 0.75 V 0 C | -0.018 ns, 0 | 2.116 ns, 0 |
| ff 0.75 V 85 C | -0.005 ns, 0 | 2.106 ns, 0 |

What is met and what is not:

- **Hold: met.** Every trial with the inputs changing 0.1 ns after the edge at the sources passed at
  both corners and the five crossings; the hold left at the pins in those trials was at most
  0.017 ns (ff 0.85 V 85 C), so the pins need a hold of at most 0.02 ns there and less than 0 at the
  others (-0.17 ns at ss 0.75 V 0 C). The block bench found its first wrong bits 0.1-0.2 ns earlier
  than its passing offsets at ff and the crossings, and none at ss 0.75 V 0 C down to -0.23 ns. No
  trial at a source offset under 0.1 ns was run on the whole macro.
- **Set-up at ss 0.75 V 0 C: missed.** It passed at 2.244 ns at the pins and failed at 1.983 ns: the
  macro needs between 1.98 and 2.24 ns, against at most 2 ns. Before, it passed at 2.175 ns and
  failed at 1.175 ns. The reads that fail take the address late: the address latch (four stages, its
  pMOS at L 0.2 for hold current) and AL3's buffer then the decoder put the word line after the
  replica's SE, which does not wait for the address. doc/attempts/pins.md, attempt 7.
- The datasheet figures from these runs: hold 0.02 ns (ff 0.85 V 85 C; at most 0.1 ns at every corner
  run), set-up 2.25 ns at ss 0.75 V 0 C (2.09 ns at ff 0.85 V 85 C, 2.20 ns at ss 0.75 V 85 C), each
  at the pins, commit 4d8fcf6, schematic.

## The macro benches feed their inputs as a processor would

benches/gen/gen_benches.py: the function, speed200, pattern, power and hold decks change every input
0.32 ns after the edge at the sources (a kit flip-flop's clock-to-Q at ff 0.85 V 85 C from its clock
pin, benches/blocks/ff_clkq.sp: 0.343 ns rising, 0.324 ns falling; 0.454 / 0.434 ns from the CLK
source); the hold left is then 0.32 ns at the sources (about 0.24 ns at the pins at ff, 0.05 ns at ss,
where the CLK pin lags more), the set-up 9.68 ns (4.68 ns at 200 MHz). The read deck changes every
input 2 ns before the edge that takes it (the set-up stated here, at the sources; 2.24 ns at the pins
at ss 0 C), so tcq is measured with the reads' inputs arriving at the set-up time. Each deck says so in
its third line.

Checked with the regenerated decks (commit 7a9dfab's decks, 4d8fcf6's circuit, `signoff sim
signoff/rakel.toml BENCH --corner C -j 1`, schematic, not a sign-off):

| Bench, corner | Row | Figure |
|---|---|---|
| function, ss (0.75 V 0 C) | function_all | 0 bits wrong (SE of accesses 17-19 3.66-3.68 ns after CLK) |
| function, ff (0.85 V 85 C) | function_all | 0 bits wrong |
| pattern, ss (0.75 V 0 C) | pattern_075 | 0 bits wrong |
| pattern, ss (0.70 V 0 C), the same call | pattern_070 (stretch) | 120 bits wrong (README: 128 at ss before) |
| read, ss 0.75 V 0 C / 85 C | tcq (at most 6 ns) | 5.890 / 5.304 ns: met, with every input 2 ns before its edge at the sources (2.24 ns at the pins at 0 C) |
| hold, ff (0.85 V 85 C) | hold_leak (at most 1.5 nA/bit) | 2.39 nA/bit, missed (2.27 on c25a4cf, CI): VDD 243.5 nA (212.1), VPP 189.6 nA, VDH 178.7 nA, VSL absorbs 155.2 nA; periphery 433 nA (402) |

On the way, the same read deck on a222a6c's circuit (the column latches at L 0.35) found no Q edge at
ss 0 C (tcq 9.43 ns, the bound): the writes before the timed reads had latched the wrong data
(doc/attempts/pins.md, attempt 6). The read deck as it was (inputs as CLK falls, 5 ns of set-up),
`scripts/spsim benches/read.sp ss` on a222a6c's circuit: tcq 5.887 ns (5.83 ns on c25a4cf's, the
pending row controller-speed).

## Costs

- CLK pin: 1.5 um nMOS and 2 um pMOS more gate (LCKA's NOR). ctrl_cycle.sp at ss 0.75 V 0 C (4d8fcf6's
  cells): CLK -> PRE 0.465 ns (0.426 ns on 06bfcde's), the read after a write's CLK -> RWL 1.874 ns
  (1.789 ns), CLK -> SE 3.26 ns (3.22 ns); the block bench's CLK -> WL5 1.82 ns against 1.75 ns with
  the inputs settled early. CLK -> WL was already over its 1.5 ns budget (controller-speed).
- Hold current: dlat_hold.sp at ff 0.85 V 85 C: rk_dlat 2.86 / 2.79 nA (D = 0 / 1) against 1.45 /
  0.73 nA, 17 of them; rkc_dlat 4.00 / 3.75 nA against 3.26 / 4.04 nA, 6 of them; LCKA's and LCKN's
  drivers a few nA more than LCK's. About 35 nA more in all by the block decks; the whole macro's
  hold deck at ff gave 31 nA more of VDD (2.39 nA/bit against 2.27, above), on a row already over
  its limit (hold_leak).
- Devices: rk_ctrl 324 transistors (275 before), rk_dlat 30 (15), so the macro has 289 more. The
  whole-macro pins trials took 397-463 s each against 330-429 s before, on a shared machine.

## Set-up at ss met: the controller's latches' pMOS at L 0.13

The set-up missed above (1.98-2.24 ns at ss 0.75 V 0 C) came from the address latches' set and reset
paths, four stages with their pMOS at L 0.2 for hold current. With those four pMOS of rkc_dlat (WE,
A0..A3) at L 0.13, `scripts/pins` on the whole macro (2026-12-25, the work tree of commit 37cb174
with this change; the write replica is in both runs):

| Trial | 37cb174 | with the change |
|---|---|---|
| ss 0.75 V 0 C, set-up 1.75 ns at the sources | 8 bits wrong (1.983 ns at the pins; read c9 gave 0xFFFF) | **0 bits** (1.984 ns at the pins) |
| ff 0.85 V 85 C, set-up 1.75 ns | - | 0 bits (1.835 ns at the pins) |
| ss 0.75 V 0 C, hold 0.1 ns | - | 0 bits (-0.174 ns at the pins) |
| ff 0.85 V 85 C, hold 0.1 ns | - | 0 bits (0.015 ns at the pins) |

For the datasheet: set-up 1.99 ns at ss 0.75 V 0 C, hold 0.02 ns at ff 0.85 V 85 C, both at the pins,
schematic, this change (doc/attempts/pins.md, attempt 8); the crossings were run on 4d8fcf6's circuit
(above) and not again. The price is hold current: an estimate of about 20 nA at ff 85 C over the five latches; the CI run of 7ec3523 gave 2.61 nA/bit with the write replica as well (2.39 before both)
(hold_leak, over its limit already: the README gives the CI figure).
