# rk_dff: rising-edge flip-flop (VDD)

Ports `D CK Q VDD VSS`. Transmission-gate master-slave flip-flop, every device 0.15 um wide: a local
clock inverter (CKB), master TG1 (D->A, open while CK=0) with inverter I1 and keeper I2+TG2, slave TG3
(B->C, open while CK=1) with output inverter I3 and keeper I4+TG4. A = D, B = not D, C = not D, Q = D.
Used 7 times in rk_ctrl (ME, WE, A0..A3, TSE) and once per column for D.

Leakage design: in hold both loops are closed, so every off transmission gate has the same level on
both sides and carries almost nothing; what leaks is the off side of the inverters. The clock inverter
and both keepers are stacked 2+2 (a stack of two off devices leaks about a third of one on this kit:
0.15 nA against 0.43 nA for a 0.15/0.13 nMOS at ff 0.85 V 85 C); the keepers' pMOS are 0.3 um long
(a longer pMOS leaks less on this kit, a longer nMOS leaks more: 0.43, 1.3, 3.0, 5.0 nA at L = 0.13,
0.2, 0.3, 0.5 um). I1 keeps stacked nMOS with a single pMOS; I3 is single devices: the stacked forward
path was far too slow at ss 0.75 V 0 C.

## Figures (all from the schematic, spsim)

| Figure | Value | Deck | Corner |
|---|---|---|---|
| Hold leakage, D=0 CK=0 / D=0 CK=1 / D=1 CK=0 / D=1 CK=1 | 1.08 / 1.11 / 1.36 / 1.39 nA | benches/blocks/dff_leak.sp | ff 0.85 V 85 C |
| Setup, D rising / D falling | 0.56 / 0.35 ns | benches/blocks/dff_timing.sp | ss 0.75 V 0 C |
| Hold, D falling / D rising after CK | 0.00 / -0.11 ns | benches/blocks/dff_timing.sp | ss 0.75 V 0 C |
| Clock to Q (5 fF), Q rising / Q falling | 0.97 / 1.00 ns | benches/blocks/dff_timing.sp | ss 0.75 V 0 C |

Leakage is the supply current averaged over 1 us after 2 us of a transient (the stacks' inner nodes
take microseconds to settle; a 20 ns window read 1.3 to 2.0 nA for the same circuit). Target 1.5 nA
(kit flip-flop about 5 nA): met in all four hold states.

All on the final netlist. Setup and hold are pass/fail scans in 50 ps steps (capture checked 3.5 ns
later), measured between VDD/2 crossings at the pins; the scan resolution is 50 ps. With the output
nMOS still stacked, Q falling took 1.46 ns.

Not run: dff_timing at the other corners; VDD 0.70 V (the target is 0.70 to 0.85 V at every corner:
not yet shown).

## Failures

- First version (clocked-inverter C2MOS latches, data devices doubled): 1.3 to 2.0 nA. Cause: a
  clocked inverter always has a path through a single off device (enabled: the data device; disabled
  with data on: the clock device). Fix: transmission-gate latches, whose off gates see no voltage in hold.
- Fully stacked TG version: 0.77 to 0.80 nA but the slave failed to flip within a 1 ns clock-high
  time at ss 0.75 V 0 C (C rose through three pMOS in series and stalled near 0.65 V). Fix: single
  pMOS in I1, single devices in I3; leakage rose to 1.08 to 1.39 nA.
- Clock to Q at ss 0.75 V 0 C is still slow (about 1.0 ns) and is the root of rk_ctrl's slowness at ss.
