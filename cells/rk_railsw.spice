* rk_railsw: write-assist rail switch of one array half
* WA low (hold): VDHX on VDH (MPH), VSLX on VSL (MNL). WA high (write): VDHX on VDD (MPD), VSLX on
* VSS (MNS). Both rails move together, so the half's cells keep VDD across them while written.
.subckt rk_railsw WA VDHX VSLX VDD VDH VSL VPP VSS
* --- shift WA to GD (VPP in hold, 0 in write) in one stage gated by WA itself
* GD pull-down 16/0.13: WA at 0.75 V at ss pulls about 0.25 pF of switch gates; single for the shift's speed
XNGD GD WA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* GD pull-up 16/0.18 on WA: starved by VPP - VDD while NGD holds GD low, on with 1.2 V as soon as WA falls
XPGD GD WA VPP VPP sg13_lv_pmos w=16u l=0.18u ng=8
* --- GH = not GD at VPP: drives MPH and MNS (about 0.25 pF)
* pMOS 16/0.25: the shift's second edge; L 0.25 for its VPP leakage (off in hold: 9 nA at ff)
XGHP GH GD VPP VPP sg13_lv_pmos w=16u l=0.25u ng=8
* nMOS 16/0.13: the return's second edge (on in hold, no leakage of its own)
XGHN GH GD VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* --- switch the rails (pMOS at L 0.18 for about 40 mV less threshold; wells on the source side)
* MPD 80/0.18: 0.2-0.36 V of overdrive at ss 0 C as VDHX nears VDD; about 0.1 ns of 0.4 pF once GD is low
XMPD VDHX GD VDD VDHX sg13_lv_pmos w=80u l=0.18u ng=40
* MPH: VDH to VDHX in hold and on the return (about 0.4 V of overdrive at ss)
XMPH VDHX GH VDH VDH sg13_lv_pmos w=60u l=0.18u ng=30
* MNS: VSLX to VSS while writing, gate at VPP
XMNS VSLX GH VSS VSS sg13_lv_nmos w=12u l=0.13u ng=12
* MNL: VSL to VSLX in hold and on the return, gate at VPP (1.0-1.2 V of drive)
XMNL VSLX GD VSL VSS sg13_lv_nmos w=12u l=0.13u ng=12
.ends rk_railsw
