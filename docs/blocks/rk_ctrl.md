# rk_ctrl: input registers and the self-timed cycle

Ports, in order: `CLK ME WE A0 A1 A2 A3 TSE SE AL0 AL1 AL2 AL3 TSEL WLEN PRE ISO SAE WEN OLE VDD VPP VSS`.
Levels: CLK, ME, WE, A, TSE, SE in at VDD; AL0..AL3, TSEL, WLEN, WEN, OLE out at VDD; PRE, ISO, SAE
out at VPP. Idle: PRE=ISO=1 (VPP), WLEN=WEN=SAE=OLE=0.

## How it works

- Seven rk_dff capture ME, WE, A0..A3, TSE on CLK rising; AL0..AL3 and TSEL are buffered (AL3 wider,
  30 fF).
- A pulse P starts 8 inverter delays after CLK (longer than the flip-flops' clock-to-Q, so MEq is
  settled) and lasts 5 stacked stages. With MEq=1 it sets the access latch ACT; with MEq=0 it resets
  it. That reset is the power-up reset: any ME=0 cycle returns the controller to idle.
- PRE = not ACT through a current-limited VDD->VPP shifter, a VPP buffer and a stacked-nMOS driver.
  WLEN = ACT and PRE sensed low (a VDD inverter on the PRE net) and not the word-line end: PRE and
  WLEN cannot overlap.
- SE is latched (SEL, set-reset, held reset while ACT=0, so SE staying high until the replica is
  precharged again is ignored).
- Read: SEL ends WLEN and turns ISO off; SAE rises once ISO is sensed low; OLE rises after SAE is
  sensed high plus one delay stage; OLE delayed sets DONE, OLE falls, two stages later ACT is reset
  (SAE falls, PRE and ISO rise).
- Write: ISO falls with ACT; WEN rises once ISO and PRE are both sensed low; SELw = SEL delayed by 10
  inverters ends WLEN; two stages later DONE is set, WEN falls, then ACT is reset.
- OLE, WEN, SAE are gated by ACT, so none outlasts the access.
- Shifters: cross-coupled pMOS (0.3/0.2 um) in series with a limiter pMOS whose gate is the VDD input
  (weak when its side is pulled down), nMOS 0.3 um. VPP drivers stack the device that is off in idle.

The netlist is flat (255 devices), each device commented with its role.

## Figures of the first cut (all from the schematic, spsim; times after CLK rises at the pin, ns)

These were made with the earlier loads (PRE 60 fF, WEN 30 fF) and the .op start; see below for the
first cut with the present decks.

Cycle decks: benches/blocks/ctrl_cycle_se06.sp (SE 0.6 ns after WLEN, measured 0.53 to 0.73) and
ctrl_cycle_se15.sp (SE 1.5 ns after WLEN, measured 1.74 to 2.15). The SE stand-in is WLEN through an
ideal delay line (bench only) setting a latch of kit NOR gates that PRE resets. It is not a PWL at a
fixed time, so SE tracks WLEN at every corner.

| Figure | tt 0.80 27C (se06) | ff 0.85 85C (se06) | fs 0.85 85C (se06) | sf 0.75 0C (se15) | ss 0.75 0C (se15) |
|---|---|---|---|---|---|
| write t_pre_fall | 1.52 | 0.89 | 1.27 | 1.99 | 3.58 |
| write t_iso_fall | 1.73 | 0.99 | 1.43 | 2.31 | 4.22 |
| write t_wlen_rise | 2.22 | 1.30 | 1.84 | 2.92 | 5.03 |
| write t_wen_rise | 2.83 | 1.60 | 2.38 | 3.65 | 6.82 |
| write t_wlen_fall | 4.55 | 2.68 | 3.83 | 6.72 | not in cycle |
| write t_wen_fall | 5.21 | 3.03 | 4.37 | 7.63 | not in cycle |
| write t_pre_rise | 5.91 | 3.51 | 5.06 | 8.37 | not in cycle |
| wl_pulse_write | 2.33 | 1.38 | 1.98 | 3.80 | - |
| read t_pre_fall | 1.50 | 0.88 | 1.26 | 1.97 | - |
| read t_wlen_rise | 2.21 | 1.30 | 1.83 | 2.90 | - |
| read t_wlen_fall | 4.01 | 2.40 | 3.38 | 6.00 | - |
| read t_iso_fall | 4.10 | 2.52 | 3.49 | 6.12 | - |
| read t_sae_rise | 5.18 | 3.17 | 4.38 | 7.62 | - |
| read t_ole_rise | 6.00 | 3.60 | 5.04 | 8.69 | - |
| read t_ole_fall | 7.36 | 4.29 | 6.09 | not in cycle | - |
| read t_sae_fall | 8.19 | 4.85 | 6.88 | not in cycle | - |
| read t_pre_rise | 8.14 | 4.82 | 6.84 | not in cycle | - |
| margin PRE 10% fall -> WLEN 10% rise | 0.36 | 0.12 | 0.24 | 0.55 | 0.93 |
| margin ISO 10% fall -> WEN 10% rise | 0.66 | 0.29 | 0.53 | 0.86 | 1.78 |
| WLEN 10% fall -> WEN 90% fall | 0.31 | 0.16 | 0.31 | 0.31 | - |
| ISO 10% fall -> SAE 10% rise (read) | 0.72 | 0.34 | 0.52 | 1.09 | - |
| OLE fall -> SAE fall | 0.83 | 0.56 | 0.79 | - | - |
| SAE -> OLE | 0.82 | 0.43 | 0.66 | 1.07 | - |
| no-op cycle (ME=0): PRE, ISO stay at VPP, WLEN/SAE/WEN/OLE stay 0 | yes | yes | yes | (read still running) | yes |

Hold leakage (benches/blocks/ctrl_hold.sp, ff 0.85 V 85 C, after a read, clock stopped, mean of a
1 us transient window after 2 us): **VDD 57.2 nA, VPP 11.4 nA** (limits 40 and 15 nA).

Power-up: benches/blocks/ctrl_powerup_ic.sp at ss 0.75 V 0 C starts with .ic on ACT, SEL and the ME
and WE registers all set wrongly (inside an access), then two CLK edges with ME=0: **idle_after_2 = 1**.
benches/blocks/ctrl_powerup_ramp.sp (plain 200 ns supply ramp, no .ic) at tt 0.80 V 27 C:
**idle_after_2 = 1**. Neither power-up deck has been run at the other corners yet.

## Benches changed for the second cut (they now run the first cut in cells/rk_ctrl.spice)

- Loads in all five ctrl decks: PRE 30 fF (16 precharge units, 3 x 0.3 um gates each, and wire) and
  WEN 260 fF (16 write drivers of about 16 fF of gate each). They were 60 and 30 fF.
- ctrl_cycle_se06.sp and ctrl_cycle_se15.sp: the supplies now ramp from 0 in 0.3 ns and a first CLK
  edge with ME=0 at 0.5 ns sets the controller idle (the old .op start could settle the latches at
  mid-level). Thresholds are taken from the final supply values, and the CLK time of each cycle is its
  first crossing after 1.9 ns and 11.9 ns. New figures: se_to_sae, wen_lead_wlen (WLEN 50% rise minus
  WEN 50% rise), wen_fall_after_wlen, al3_lead_wlen (WLEN rise minus AL3 settling, read).

### The first cut with these loads (schematic, spsim)

| Figure (ns after CLK) | ctrl_cycle_se06, tt 0.80 V 27 C | ctrl_cycle_se15, ss 0.75 V 0 C |
|---|---|---|
| write: PRE falls / WLEN rises | 1.41 / 2.02 | 1.94 / 7.11 |
| write: WEN | reaches 10% at 2.98 ns, never 50% (0.9 um pMOS into 260 fF) | never rises |
| write: WLEN falls / PRE back up | 4.34 / 5.61 (pulse 2.32) | not in cycle |
| read: WLEN rises / SAE rises / OLE rises / PRE back up | 2.02 / 4.99 / 5.80 / 7.85 | not in cycle |
| read: SE -> SAE, SAE -> OLE, OLE width | 2.24, 0.82, 1.36 | - |
| PRE 10% -> WLEN 10% margin; AL3 before WLEN | 0.37; 1.27 | - |

So the first cut also fails the write with the real WEN load: its WEN driver is far too small.

## Second cut (dropped)

A second cut typed by a script (cells/gen/gen_ctrl_fast.py) was started and never worked; it was
removed. Its ideas (start the access from CLK gated by ME, WLEN gated by the sensed PRE, WEN by the
sensed ISO) go into the hand-written controller that the architecture's revision asks for: input
latches closed by LCK = CLK or ACT, CLK to WLEN in at most four VDD stages.

## Failures (second cut)

- Start pulse of 3 inverters: too short at tt; the ACT latch stopped at mid-level (0.32 V). Fix:
  7 inverters.
- WR latch node loaded with about 3 um of gate: when the pulse ended, the latch sat at 0.5/0.4 V and
  decayed; ISO never fell in the write. Fix: light latch nodes and separate buffers (wrn, wr).
- SEL latch node loaded by the SAE stack and logic: SEL rose 0.4 ns after SE. Fix (partial): SEL
  buffered (selx, selp); SEL itself is still slow.
- Cycle decks started from .op: with the new latches the operating point came out at mid-levels
  (ACT 0.41 V, DONE 0.39 V) and the first write was lost. Fix: supply ramp and an ME=0 edge first
  (above).

## What does not yet work

- **ss 0.75 V 0 C does not fit a 10 ns cycle.** In the write, WLEN rises 5.0 ns after CLK and SE comes
  at 7.2 ns. The access spills into the next cycle. sf 0.75 V 0 C: the write ends (PRE up) at 8.4 ns;
  the read has not finished when the next edge comes (OLE rises at 8.7 ns). Targets were 7 ns at ss
  and 4.5 ns at tt; tt needs 5.9 ns for the write and 8.1 ns for the read.
  Cause: about 40 gate stages of minimum devices in series, each 0.1-0.15 ns at tt and 2-3 times that
  at ss 0.75 V 0 C. The largest items are:
  - CLK->start (flip-flop clock-to-Q 1-1.5 ns at ss, plus the delay that must cover it);
  - shifter plus driver about 0.5 ns a level change at tt;
  - the SE->ISO->sense->SAE->OLE->DONE->PRE tail, about 4 ns at tt.
  Next steps, in order:
  - a faster rk_dff output (or start the pulse from CLK and gate with the master node);
  - sized gates on the critical path instead of minimum ones;
  - SAE started from SEL in parallel with ISO (not after sensing ISO);
  - a shorter DONE->ACT path;
  - OLE width and SAE->OLE delay trimmed (1.36 and 0.82 ns at tt; 0.6 ns at ss was asked).
- **VDD hold leakage 57 nA > 40 nA.**
  - The 7 flip-flops account for about 9 nA.
  - The rest is about 45 single-device gates and the output drivers (AL3, WLEN, WEN, OLE at 0.6/0.9 um).
  - Fixes: stack the off side of the static gates that idle in a known state, and narrow the drivers.
- Write pulse: 1.38 ns at ff (SE 0.53 ns after WLEN) meets >= 1.2 ns; at ss it is not reached, since
  the cycle overruns. sf and ff at 0.85 V with the SE 0.6 ns deck at sf were not run (DR7 case).
- Runs not made: VDD 0.70 V; both temperature ends per corner; ss with the SE 0.6 ns deck.

## Failures

- Start pulse built from 3 single-device inverters: too short to set the NAND access latch; the
  cycle never started at tt. Fix: stacked pulse stages (5).
- Access latch loaded by about 4 um of gate directly: in the read cycle ACT rose, then fell back when
  the start pulse ended. Fix: a light latch node (actl) and a two-stage ACT buffer.
- Stacked (2+2) delay stages everywhere: far too slow at tt and ss. Replaced by single-device
  stages except the start pulse width.
- PRE and ISO drivers fed from the shifter's slow (pMOS) edge: 0.5 ns more at tt. Fix: a VPP
  inverter after the shifter node that falls through its nMOS.
