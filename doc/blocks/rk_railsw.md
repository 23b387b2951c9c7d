# rk_railsw: write-assist rail switch (one per array half)

Schematic: `cells/rk_railsw.spice`. Ports `WA VDHX VSLX VDD VDH VSL VPP VSS`. In hold VDHX sits at
VDH (through pMOS MPH) and VSLX at VSL (nMOS MNL); while WA (0..VDD) is high VDHX is pulled to VDD
(pMOS MPD) and VSLX to VSS (nMOS MNS). Both rails move together: the half's cells keep VDD across
them, Md and Mdb lose their 0.2 V of back-bias and I2's trip falls, so a written 1 flips at ss.

## Structure and sizes (W/L in um), second cut

| Device | Size | Gate | Why |
|---|---|---|---|
| MPD (VDHX to VDD) | 80/0.18, 40 fingers | GD | only 0.2-0.36 V of overdrive at ss 0 C near the end of the move; L 0.18 has about 40 mV less threshold than 0.13; well on VDHX (its source while it conducts): no back-bias, junctions reverse-biased |
| MPH (VDH to VDHX) | 60/0.18 | GH | the return; gate at VPP in write (off only with its gate at or above VDH) |
| MNS (VSLX to VSS) | 12/0.13 | GH (VPP) | 1.2 V of drive |
| MNL (VSL to VSLX) | 12/0.13 | GD (VPP) | 1.0-1.2 V of drive |
| NGD (GD pull-down) | 16/0.13, gate WA | WA | the shift's first edge, straight from the input (no VDD stage) |
| PGD (GD pull-up) | 16/0.18 | WA | WA at VDD leaves it only VPP - VDD of drive: starved while NGD pulls; on with 1.2 V of drive as soon as WA falls, so the return is WA -> GD -> GH |
| GH inverter (VPP) | p 16/0.18, n 16/0.13 | GD | GH = not GD; the nMOS is the return's second edge |

8 devices (first cut 13). GD = VPP in hold (MPD off at Vgs = VPP - VDH > 0, MNL on), 0 in write.
Shift: WA -> GD (one nMOS) -> GH (one VPP inverter). Return: WA -> GD (PGD) -> GH (nMOS). The first
cut's GD pull-up was two pMOS in series, one on WA and one on X (WA shifted to VPP through a VDD
inverter WAB): the return waited about 0.36 ns for X at ss. One pMOS on WA is enough: while WA is up
it is starved, GD stays within a few mV of VSS, and no static current is seen at ss or ff. WA's input
is about 55 fF (NGD and PGD): the controller's WA line needs a driver (the benches use sg13g2_buf_1
into sg13g2_buf_8, the column bench a buf_4).

## Figures (schematic)

`benches/blocks/railsw_step.sp` (WA through buf_1 + buf_8; each rail 0.38 pF plus 8 real
rk_cell5t, word lines at 0; times from WA's 50 % to the rail within 30 mV of its target; the shift
window now runs to 7.1 ns):

| Run | VDHX shift | VSLX shift | VDHX return | VSLX return |
|---|---|---|---|---|
| ss 0.75 V 0 C, first cut | 0.55 ns | 0.54 ns | 0.78 ns | 0.75 ns |
| ss 0.75 V 0 C, second cut | 0.58 ns | 0.58 ns | **0.27 ns** | 0.27 ns |
| ff 0.85 V 85 C, first cut | 0.20 ns | 0.24 ns | 0.36 ns | 0.35 ns |
| ff 0.85 V 85 C, second cut | 0.21 ns | 0.25 ns | 0.18 ns | 0.19 ns |

In the column bench (`benches/write.sp`, rk_slice1: rail 0.495 pF plus the slice's 8 cells; WA from a
kit buf_4), ss 0 C, 40 mismatch runs: shift 0.81-0.87 ns after WA's 50 %, return 0.30-0.31 ns
(first cut, nominal: 0.71 and 0.46 ns). The shift is the slower edge now (PGD's 16 um add to WA's
load); in the macro WA rises about 0.8 ns before the word line at ss, so the rails are shifted
0.0-0.1 ns after the word line's rise (within the 0.2 ns aim); in the column bench WA rises 1.1-1.3 ns
before the word line.

`benches/blocks/railsw_hold.sp` at ff 0.85 V 85 C (rails 0.4 pF, no cells; averages 30-40 ns):

| Supply | first cut | second cut | Note |
|---|---|---|---|
| VDD | 0.8 nA (deck prints -0.8e-9) | absorbs 2.3 nA (deck prints +2.3e-9) | MPD's VDHX -> VDD leakage; counts zero |
| VDH | 5.4 nA | 5.4 nA | through MPH to VDHX |
| VSL | 6.8 nA | 6.8 nA | MNS's off current to VSS |
| VPP | 55 nA | **54 nA** | NGD off with VPP across it (about 29 nA), GH's pull-up pMOS off (about 17 nA) |

VPP is still over any fair share of the 80 nA VPP domain (two switches: 108 nA). A stack of two
16 um for NGD brought it to 41 nA but slowed the shift to 0.83 ns (railsw_step) and 1.06 ns (column
bench), too late for the word line: not kept. (The deck's rk_wdrv line now ties VDW to its VDD
source: the driver's hold figures with the header are in doc/blocks/column.md.)

## Attempts

1. Cross-coupled shifter (nMOS 1.2/0.13 against pMOS 0.3/0.13) and VPP inverters to the switch
   gates: at ss the VDD-level input lost the contention (SB stuck at 0.82 V): the rails never moved.
2. Shifter nMOS 2/0.13 against pMOS 0.2/0.3 and two VPP inverter stages: shift 0.82 ns, return
   0.97 ns at ss: SB fell 0.17 ns and S rose 0.45 ns after WA; the 30 um switches were also slow.
3. Cross-coupled pair as the switch gates themselves, pull-ups starved by WA, with a three-inverter
   VDD buffer on WA: GD fell 1.07 ns after WA at ss; the VDD inverters took 0.3 ns each.
4. Present circuit: WA straight onto NGD, GH from GD through one VPP inverter: 0.55 / 0.78 ns at ss.
   With the bench's WA from a lone buf_1 (about 40 fF on it) the shift was 0.8 ns: WA needs a driver.
5. GD pull-down and GH pull-up each as a stack of two 24 um devices (leakage): shift missed the
   1 ns WA pulse at ss and VPP hold rose to 75 nA (gate and edge leakage of the wider devices): undone.

6. NGD 32/0.13 and GH's pMOS 24/0.18: shift 0.49 ns at ss (from 0.55), return 0.84 ns (from
   0.78), VPP hold 96 nA (from 55): undone.

7. Second cut (kept): X and WAB removed, GD's pull-up one pMOS on WA (8/0.18: return 0.38 ns at ss;
   16/0.18 with GH's nMOS 16 um: 0.27 ns), NGD single 16 um. Shift 0.51 -> 0.58 ns at ss (WA's
   larger load).
8. NGD as a stack of two 16 um (leakage): VPP hold 41 nA, shift 0.83 ns at ss, 1.06 ns in the
   column: undone.

## Next steps

- Speed of the shift: a VPP-level WA from the controller (its shifter already exists there) would
  drive NGD with 1.2 V; the return path's VDD stage is gone in the second cut.
- VPP leakage: find the share of gate leakage on GD (MPD's 14 um^2 of gate at 1.2 V); a smaller MPD
  with its gate driven below ground is not available; a longer-channel NGD leaks more on this kit.

## GH pull-up for hold current

GH's pull-up pMOS 16/0.25 um (from 16/0.18): railsw_hold.sp at ff 0.85 V 85 C gives 46.5 nA of VPP a
switch (from 54.2); write.sp at ss (no mismatch): rails shifted 0.87 ns after WA, back 0.33 ns after
its fall, t90 1.78 ns. At L 0.35 it was 43.5 nA but t90 1.79 ns and the return slower: kept at 0.25.
The GD pull-down (about 32 nA) stays single: stacked, the shift took 1.24 ns (doc/attempts/hold_leak.md).


## Notes moved from the netlist

These stood as comments in `cells/rk_railsw.spice`; the netlist keeps a one-line reason per device.

- Gates (0..VPP): GD = VPP in hold, 0 in write, drives MPD (off at Vgs = VPP - VDH > 0 in hold: its
  VDH -> VDD leakage is negligible) and MNL (on at 1.0 V of gate drive in hold). GH = not GD (a VPP
  inverter) drives MPH (off only with its gate at or above VDH) and MNS (gate at VPP: 1.2 V of
  drive, against 0.75 V from a VDD gate at ss).
- VDD gates are slow at ss 0 C (Vtn + |Vtp| > VDD: about 0.3 ns a stage at fanout 4), so the shift
  goes WA -> GD through one nMOS gated by WA itself, then GH through one VPP inverter. On the return
  GD's pull-up (gated by WA too) is on as soon as WA falls: WA -> GD -> GH, two stages.
- Load per rail about 0.4 pF (128 cells, n-well, wire).
- NGD (GD pull-down, 16/0.13), off in hold with VPP across it: its leakage is most of the switch's
  VPP hold current. As a stack of two 16 um (VPP hold 41 against 55 nA at ff) the shift took
  0.83 ns at ss in railsw_step and 1.06 ns in the column bench (against 0.51 and 0.71 ns): too late
  for a word line 0.8 ns after WA. With GH's pull-up also stacked (two 24 um each) the shift missed
  the 1 ns WA pulse. Neither was taken.
- PGD (GD pull-up, 16/0.18, gate WA): at WA = VDD it sees only VPP - VDD (0.35-0.45 V) of gate
  drive, so it is starved while NGD holds GD low (GD stays within a few mV of VSS, no measurable
  static current at ss or ff); when WA falls it is on at once with 1.2 V of drive, so the return
  starts one stage after WA. The earlier pair in series with a pMOS on X (WA shifted to VPP through
  a VDD inverter) waited about 0.36 ns for X at ss: return 0.78 ns, against 0.38 ns with one 8 um
  pMOS and 0.27 ns with 16 um (railsw_step, ss). On in hold: no leakage of its own.
- GH pMOS 16/0.25, off in hold with VPP across it: 9 nA at ff (16/0.18: 17 nA; the switch's VPP
  46.5 against 54.2 nA in railsw_hold). Column write bench at ss: shift 0.87 ns after WA (0.84 with
  L 0.18), t90 1.78 ns (1.77); 16/0.35 gave 43.5 nA, shift 0.89 ns, t90 1.79 ns. GH nMOS 16/0.13:
  the return (on in hold, no leakage of its own); 8 um gave 0.38 ns of return at ss against 0.27 ns.
- Rail switches: pMOS at L 0.18 um have about 40 mV less threshold than 0.13 um at ss, which counts
  at 0.2-0.4 V of overdrive. Wells on their source side (MPD on VDHX, MPH on VDH): no back-bias while
  they move the rail, and every junction reverse-biased. MPD 80/0.18 moves 0.4 pF in about 0.1 ns
  once GD is low (railsw_step).

## The write replica beside it

Each switch has its half's write replica rk_wrep on its rails VDHX/VSLX (doc/blocks/rk_wrep.md): a
cell written with a 1 on every write of the half, whose flip ends WA in rk_ctrl (it was a timer on
RWL). It adds one cell's devices and two reset devices to each rail (about 2 fF against 0.5 pF), and
its access device's drain to WA.
