* rk_railsw: write-assist rail switch of one array half. Ports WA VDHX VSLX VDD VDH VSL VPP VSS.
* Hold (WA = 0): VDHX joined to VDH by pMOS MPH, VSLX to VSL by nMOS MNL.
* Write (WA = VDD): VDHX pulled to VDD by pMOS MPD, VSLX to VSS by nMOS MNS; MPH and MNL off.
* Both rails move together, so the half's cells keep VDD across them while they are written.
* Gates (0..VPP):
*   GD = VPP in hold, 0 in write: MPD (off at Vgs = VPP - VDH > 0 in hold: its VDH -> VDD
*        leakage is negligible) and MNL (on at 1.0 V of gate drive in hold).
*   GH = not GD (a VPP inverter): MPH (off only with its gate at or above VDH) and MNS (gate at
*        VPP: 1.2 V of drive, against 0.75 V from a VDD gate at ss).
* VDD gates are slow at ss 0 C (Vtn + |Vtp| > VDD: about 0.3 ns a stage at fanout 4), so the shift
* goes WA -> GD through one nMOS gated by WA itself, then GH through one VPP inverter. GD's pull-up
* is two pMOS in series: one gated by WA (at WA = VDD it sees only VPP - VDD of drive, which starves
* the pull-up while the nMOS pulls GD down) and one gated by X, a small VPP node that is WA shifted
* (X low in hold, high in write; pulled down through one small VDD inverter WAB on the return).
* Load per rail about 0.4 pF (128 cells, n-well, wire); sizes and runs in docs/blocks/rk_railsw.md.
.subckt rk_railsw WA VDHX VSLX VDD VDH VSL VPP VSS
* --- WAB = not WA at VDD, 2/1 um: WA sees 3 um here plus NGD and PGD1 (about 40 fF in all)
XI1P WAB WA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* WAB nMOS
XI1N WAB WA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- X: WA shifted to VPP, about 3 fF. Pull-down on WAB 2/0.13 (wins against the starved pair)
XNX X WAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* X pull-up, starved by WAB at VDD while X falls
XPX1 px WAB VPP VPP sg13_lv_pmos w=0.5u l=0.13u ng=1
* X pull-up, second: on once GD has fallen
XPX2 X GD px VPP sg13_lv_pmos w=0.5u l=0.13u ng=1
* --- GD: pull-down on WA, 16/0.13 (WA at 0.75 V at ss pulls about 0.25 pF of switch gates).
* Tried for leakage with GH's pull-up also stacked (two 24 um each): the shift at ss missed the
* 1 ns WA pulse and VPP's hold current rose (75 against 55 nA, ff 85 C): not taken
XNGD GD WA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* GD pull-up, first of the series pair, 12/0.13 (GD's rise on the return took 0.33 ns at 6 um, ss):
* gate WA, starved while WA is high
XPGD1 pgd WA VPP VPP sg13_lv_pmos w=12u l=0.13u ng=6
* GD pull-up, second: gate X (off in write, on again once X has fallen on the return)
XPGD2 GD X pgd VPP sg13_lv_pmos w=12u l=0.13u ng=6
* --- GH = not GD at VPP: drives MPH and MNS (about 0.25 pF). pMOS 16/0.18: the shift's second
* edge; nMOS 8/0.13: the return (MPH and MNS)
XGHP GH GD VPP VPP sg13_lv_pmos w=16u l=0.18u ng=8
* GH inverter nMOS
XGHN GH GD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* --- rail switches. pMOS at L = 0.18 um: about 40 mV less threshold than 0.13 um at ss, which
* counts at 0.2-0.4 V of overdrive. Wells on their source side (MPD on VDHX, MPH on VDH): no
* back-bias while they move the rail, and every junction reverse-biased.
* MPD 80/0.18: 0.2-0.36 V of overdrive at ss 0 C as VDHX nears VDD; about 0.1 ns of 0.4 pF
* once GD is low (railsw_step)
XMPD VDHX GD VDD VDHX sg13_lv_pmos w=80u l=0.18u ng=40
* MPH: VDH to VDHX in hold and on the return (about 0.4 V of overdrive at ss)
XMPH VDHX GH VDH VDH sg13_lv_pmos w=60u l=0.18u ng=30
* MNS: VSLX to VSS while writing, gate at VPP
XMNS VSLX GH VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12
* MNL: VSL to VSLX in hold and on the return, gate at VPP (1.0-1.2 V of drive)
XMNL VSLX GD VSL VSS sg13_lv_nmos w=12u l=0.13u ng=12
.ends rk_railsw
