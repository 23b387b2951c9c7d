* rk_dlat: level-sensitive data latch of one column (and the controller's TSE latch; the controller's
* other input latches are rkc_dlat in rk_ctrl.spice: the same circuit with faster, leakier sizes).
* Ports: D LCK DL VDD VSS (all 0..VDD).
* LCK low: transparent (TG1 on, the clocked keeper off), DL follows D through two inverters.
* LCK high: TG1 off, the clocked keeper I2 closes the loop A -> B -> A; DL holds.
* LCK = CLK or ACT (rk_ctrl): closed from CLK's rising edge to the end of the access.
* Structure: LCKB = not LCK (local, so only one LCK gate pair per latch sits on the shared line);
*   TG1 D -> A (pMOS gate LCK, nMOS gate LCKB); I1 A -> B; I2 B -> A clocked (on while LCK = 1);
*   I3 B -> DL, the output.
* Hold (idle, LCK = 0, ff 0.85 V 85 C): every inverter that idles with a rail across an off device
*   has that device stacked (two in series), except I1 (single devices, for the set-up at ss); TG1 is on and the clocked keeper is off through two series
*   devices on each side, so no single off device joins the rails. I1 and I3 are sized for hold current
*   (I1 pMOS long, I3 pMOS long and stacked): 1.45 nA with D = 0 and 0.73 nA with D = 1 (dlat_hold.sp, ff),
*   against 3.26 and 4.04 nA with the controller's sizes. The column's data has time: the latch reopens
*   when an access ends (about 7.4 ns after CLK at ss, 0 C) and DL is used from WEN (about 2 ns after the
*   next CLK); dlat_timing.sp at ss, 0 C: D -> B 0.61 / 0.80 ns (rise / fall of D), LCK -> DL 1.81 / 2.02 ns
*   (controller sizes: 0.62 / 0.60 and 1.43 / 1.41 ns).
* Timing: set-up = TG1 + I1 (D must reach B before LCK rises); hold = one inverter (LCKB turns TG1's
*   nMOS off one stage after LCK). Not on the clock's critical path.
.subckt rk_dlat D LCK DL VDD VSS
* --- local LCK inverter (idles with LCK low: its nMOS pair, the off side, is stacked; its pMOS is on)
XMCN1 LCKB LCK ncn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ stacked for leakage; 0.3 um: LCKB falls within a gate of LCK rising at ss
XMCN2 ncn  LCK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ second of the stack
XMCP1 LCKB LCK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ single 1 um: LCKB rises 0.1 ns after LCK falls at ss (a stacked 0.6 um pair took 0.4 ns, and the
*   controller's address latches then passed A 1.25 ns after LCK); it is on in idle, so the stack saved no hold current
* --- TG1: D -> A while LCK = 0
XT1N A LCKB D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ pass nMOS (passes the 0), 0.3 um: set-up at ss
XT1P A LCK  D VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ pass pMOS, 0.6 um: passes a 1 as soon as LCK falls (no wait for LCKB) at ss
* --- I1: A -> B, single devices (the latch's set-up at ss, 0 C; stacked, it passed D 2.3 ns after LCK fell)
XI1N1 B A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ single, 0.4 um: off with D = 0 (0.5 nA at ff); B falls 0.61 ns after D at ss (0.3 um: 0.66 ns; 0.6 um leaked 0.8 nA)
XI1P1 B A VDD VDD sg13_lv_pmos w=0.6u l=0.35u ng=1  $ single, 0.6/0.35 um: off with D = 1 (0.3 nA at ff; the controller's 1.2/0.13 um leaks 3.4 nA); B rises 0.80 ns after D at ss into I3's gates
* --- I2: clocked keeper B -> A, on while LCK = 1 (LCKB = 0). Not minimum-weak: it must also resolve
*     a mid-level left by power-up within a cycle at ss, 0 C (a 0.15/0.3 um keeper held A at mid-level
*     for over 15 ns); it never fights TG1, being off while the latch is open
XI2P1 A LCKB p21 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ clock device next to A (keeps the charge of p21 off A)
XI2P2 p21 B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ data device, 0.3 um: regenerates at ss
XI2N1 A LCK n21 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock device
XI2N2 n21 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data device
* --- I3: B -> DL, the output (a write driver's data gates and wire, or the replica's test switch, 5-15 fF), stacked 2+2
XI3N1 DL B n31 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ 0.6 um each, stacked (off with D = 1: 0.2 nA); DL (a write driver's data gates, about 10 fF) falls about 1 ns after B at ss
XI3N2 n31 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ second of the stack
XI3P1 DL B p31 VDD sg13_lv_pmos w=1u l=0.25u ng=1  $ 1/0.25 um each, stacked (off with D = 0: 0.3 nA; 2/0.13 um pairs leaked 2.3 nA); 1/0.35 um pairs gave LCK -> DL 2.14 ns at ss
XI3P2 p31 B VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1  $ second of the stack
.ends rk_dlat
