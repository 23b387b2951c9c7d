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
* is one pMOS gated by WA too: at WA = VDD it sees only VPP - VDD of drive, which starves it while
* the nMOS holds GD low; on the return it is on as soon as WA falls (WA -> GD -> GH, two stages).
* Load per rail about 0.4 pF (128 cells, n-well, wire); sizes and runs in docs/blocks/rk_railsw.md.
.subckt rk_railsw WA VDHX VSLX VDD VDH VSL VPP VSS
* --- GD: pull-down on WA, 16/0.13 (WA at 0.75 V at ss pulls about 0.25 pF of switch gates).
* Off in hold with VPP across it: its leakage is most of the switch's VPP hold current. As a stack of
* two 16 um (VPP hold 41 against 55 nA at ff) the shift took 0.83 ns at ss in railsw_step and 1.06 ns
* in the column bench (against 0.51 and 0.71 ns): too late for a word line 0.8 ns after WA; with
* GH's pull-up also stacked (two 24 um each) the shift missed the 1 ns WA pulse: neither taken
XNGD GD WA VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
* GD pull-up, one pMOS 16/0.18 gated by WA itself: at WA = VDD it sees only VPP - VDD (0.35-0.45 V)
* of gate drive, so it is starved while NGD holds GD low (GD stays within a few mV of VSS, no
* measurable static current at ss or ff); when WA falls it is on at once with 1.2 V of drive, so the
* return starts one stage after WA. The earlier pair in series with a pMOS on X (WA shifted to VPP
* through a VDD inverter) waited about 0.36 ns for X at ss: return 0.78 ns against 0.38 ns with one
* 8 um pMOS and 0.27 ns with 16 um (railsw_step, ss). On in hold: no leakage of its own
XPGD GD WA VPP VPP sg13_lv_pmos w=16u l=0.18u ng=8
* --- GH = not GD at VPP: drives MPH and MNS (about 0.25 pF). pMOS 16/0.25: the shift's second
* edge, off in hold with VPP across it: 9 nA at ff (16/0.18: 17 nA; the switch's VPP 46.5 against
* 54.2 nA in railsw_hold). Column write bench at ss: shift 0.87 ns after WA (0.84 with L 0.18), t90
* 1.78 ns (1.77); 16/0.35 gave 43.5 nA, shift 0.89 ns, t90 1.79 ns. nMOS 16/0.13: the return (on in
* hold, no leakage of its own; 8 um gave 0.38 ns of return at ss against 0.27 ns)
XGHP GH GD VPP VPP sg13_lv_pmos w=16u l=0.25u ng=8
* GH inverter nMOS
XGHN GH GD VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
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
