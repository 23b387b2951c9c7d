# rk_railsw: write-assist rail switch (one per array half)

Schematic: `cells/rk_railsw.spice`. Ports `WA VDHX VSLX VDD VDH VSL VPP VSS`. In hold VDHX sits at
VDH (through pMOS MPH) and VSLX at VSL (nMOS MNL); while WA (0..VDD) is high VDHX is pulled to VDD
(pMOS MPD) and VSLX to VSS (nMOS MNS). Both rails move together: the half's cells keep VDD across
them, Md and Mdb lose their 0.2 V of back-bias and I2's trip falls, so a written 1 flips at ss.

## Structure and sizes (W/L in um)

| Device | Size | Gate | Why |
|---|---|---|---|
| MPD (VDHX to VDD) | 80/0.18, 40 fingers | GD | only 0.2-0.36 V of overdrive at ss 0 C near the end of the move; L 0.18 has about 40 mV less threshold than 0.13; well on VDHX (its source while it conducts): no back-bias, junctions reverse-biased |
| MPH (VDH to VDHX) | 60/0.18 | GH | the return; gate at VPP in write (off only with its gate at or above VDH) |
| MNS (VSLX to VSS) | 12/0.13 | GH (VPP) | 1.2 V of drive |
| MNL (VSL to VSLX) | 12/0.13 | GD (VPP) | 1.0-1.2 V of drive |
| NGD (GD pull-down) | 16/0.13, gate WA | WA | the shift's first edge, straight from the input (no VDD stage) |
| PGD1, PGD2 (GD pull-up pair) | 12/0.13 each | WA, X | WA at VDD leaves PGD1 only VPP - VDD of drive: starved while NGD pulls (little contention, no separate shifter); X turns it off in write |
| GH inverter (VPP) | p 16/0.18, n 8/0.13 | GD | GH = not GD |
| WAB inverter (VDD) | p 2, n 1 | WA | drives X's pull-down only (return path) |
| X (WA at VPP) | n 2, p 0.5 + 0.5 in series | WAB, GD | small: holds PGD2 off in write |

GD = VPP in hold (MPD off at Vgs = VPP - VDH > 0, MNL on), 0 in write. Path of the shift:
WA -> GD (one nMOS) -> GH (one VPP inverter). Path of the return: WA -> WAB (VDD) -> X -> GD -> GH.
VDD gates are slow at ss 0 C (Vtn + |Vtp| > VDD, about 0.3 ns a stage at fanout 4, measured in the
second attempt below), which is why the shift keeps WA on one nMOS. WA's input is about 40 fF: the
controller's WA line needs a driver (the benches use sg13g2_buf_1 into sg13g2_buf_8).

## Figures (schematic)

`benches/blocks/railsw_step.sp` (WA through buf_1 + buf_8; each rail 0.38 pF plus 8 real
rk_cell5t, word lines at 0; times from WA's 50 % to the rail within 30 mV of its target):

| Run | VDHX shift | VSLX shift | VDHX return | VSLX return |
|---|---|---|---|---|
| ss 0.75 V 0 C | 0.55 ns | 0.54 ns | 0.78 ns | 0.75 ns |
| sf 0.75 V 0 C | 0.41 ns | 0.42 ns | 0.57 ns | 0.55 ns |
| ss 0.85 V 0 C | 0.32 ns | 0.36 ns | 0.58 ns | 0.56 ns |
| ff 0.85 V 85 C | 0.20 ns | 0.24 ns | 0.36 ns | 0.35 ns |

Split at ss 0.75 V: GD falls 0.29 ns after WA, GH rises 0.16 ns later, the rails settle about 0.1 ns
after GH. Return: X falls 0.36 ns after WA (the VDD stage), GD rises 0.2 ns later, GH falls 0.1 ns
later. **The 0.2 ns aim is not met at ss, sf or ss 0.85 V** (met at ff only).

`benches/blocks/railsw_hold.sp` at ff 0.85 V 85 C (rails 0.4 pF, no cells; averages 30-40 ns;
the same deck holds one rk_wdrv, D = A3 = WEN = 0):

| Supply | rk_railsw | Note |
|---|---|---|
| VDD | -0.8 nA (absorbed: MPD's VDHX -> VDD leakage) | counts zero |
| VDH | 5.4 nA | passes through MPH to VDHX (MPD, MPD's well) |
| VSL | 6.8 nA | MNS's off current to VSS |
| VPP | **55 nA** | GD held at VPP: 36 nA (NGD off at 1.2 V and switch gates); GH's pull-up pMOS 17 nA; X 2 nA (split from a scratch copy with each group on its own VPP source) |

VPP is over any fair share of the 80 nA VPP domain (two switches: 110 nA). rk_wdrv (unchanged
second cut, with the local A3 buffers): VDD 19.0 nA plus 1.6 + 1.6 nA drawn from the lines.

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

## Next steps

- Speed: a VPP-level WA from the controller (its shifter already exists there) would drive GD and
  GH from one edge each; the return path's VDD stage (0.36 ns) goes with it.
- VPP leakage: find the share of gate leakage on GD (MPD's 14 um^2 of gate at 1.2 V); a smaller MPD
  with its gate driven below ground is not available; a longer-channel NGD leaks more on this kit.
