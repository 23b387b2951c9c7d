* rk_wdhdr: shared VDD header of the sixteen write drivers' pull-ups (one per macro).
* Ports HE VDW VDD VPP VSS. HE (header enable, 0..VDD, from rk_ctrl: MEL or ACT) high: VDW is tied to
* VDD through the header pMOS XMH, so every rk_wdrv pull-up can source the line; HE low (hold: ME = 0,
* no access): the header's gate G sits at VPP, 0.35-0.45 V above its source, and VDW floats below VDD
* (only pull-ups whose gates are at VDD hang on it), so the sixteen columns' pull-ups cost no hold
* current of their own.
* HE is on from ME's set-up before the edge (and while any access runs), not from WEN: VDW is then at
* VDD before a write's pull-ups turn on, also for the first write after power-up or after a long hold,
* when VDW has sagged towards 0 V (with the header on WEN, it came on about 1.2 ns after WEN at ss,
* after the pull-ups, and the first write after power-up failed: docs/failures.md 55, 70).
* Level step: HEB (VDD inverter), a cross-coupled VDD->VPP shifter (nodes A, B; A = not HE at VPP
* level) and two VPP inverters A -> C -> G that drive the header's gate (about 0.25 pF).
* Hold (HE = 0): HEB = VDD, B = 0, A = VPP, C = 0, G = VPP. The devices off with 1.2 V across them
* (XMN1*, XMP2, XMCP, XMGN*) are stacked or long: the off-current of an sg13_lv nMOS at ff 85 C, 1.2 V is about
* 1.8 nA/um alone and 0.4 nA/um as a stack of two; a 0.13 um pMOS leaks 3.9 nA/um, a 0.35 um one about
* 0.6 nA/um. The header itself, gate 0.35 V above its source, leaks about 4 pA/um.
* Timing: HE rises -> A falls (XMN1 over the weak XMP1) -> C rises -> G falls: about 1.2 ns at ss
* from HE's 50 %, well inside the set-up that ME has before the edge plus CLK to WEN. HE falling ->
* HEB -> B falls (XMN2 over XMP2) -> A rises through XMP1 -> G rises; nothing waits for that edge.
.subckt rk_wdhdr HE VDW VDD VPP VSS
* HEB inverter: drives XMN2 only (about 2 fF). pMOS 0.3/0.13 (on in hold); nMOS minimum, off in hold
XMIP HEB HE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* nMOS of the HEB inverter: minimum 0.15 um (off in hold at VDD: about 0.2 nA)
XMIN HEB HE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* shifter, A pull-down on HE: stack of two 2/0.18 (off in hold with VPP across: stacked for leakage,
* about 1.5 nA at ff); it must beat XMP1 (1.2 V of drive) while B is still low and pull A (about
* 6 fF) down while HE is still rising (the column bench's HE takes about 1 ns to pass 0.6 V at ss).
* L 0.18 for about 70 mV less threshold than 0.13 um at ss 0 C: the header's gate then falls about
* 0.35 ns earlier (1.2 against 1.55 ns after its input's 50 % at ss; chosen while the header still
* followed WEN, when that edge raced the pull-ups; now it only shortens ME's set-up after a hold)
XMN1A A HE na VSS sg13_lv_nmos w=2u l=0.18u ng=2
* second of the stack
XMN1B na HE VSS VSS sg13_lv_nmos w=2u l=0.18u ng=2
* shifter, A pull-up to VPP on B: 0.15/0.5, weak so that XMN1 wins quickly at ss (0.15/0.35 against
* a 0.6 um stack held A at 0.9 V; 0.3/0.5 slowed A's fall to 0.8 ns) yet strong enough to bring A
* back above C's trip within about 1 ns after a write (0.15/1 left A at 0.6 V 1.7 ns after HE fell)
XMP1 A B VPP VPP sg13_lv_pmos w=0.15u l=0.5u ng=1
* shifter, B pull-down on HEB: 1 um, must beat XMP2 (gate at 0 V) when HE falls
XMN2 B HEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* shifter, B pull-up to VPP on A: 0.15/1, as XMP1 (B drives only XMP1's gate); XMN2 must beat it
* when HE falls (0.3/0.35 against 1 um held B at 0.7 V at ss)
XMP2 B A VPP VPP sg13_lv_pmos w=0.15u l=1u ng=1
* C = not A (VPP inverter, small): the first of two stages from A to the header's gate, so that the
* shifter drives only about 4 fF and its pMOS can stay weak. pMOS 1/0.35: charges C (the G stage's
* gates, about 10 fF) in about 0.15 ns at ss (0.3 um took 0.6 ns); off in hold with VPP across it,
* L 0.35 for leakage (about 0.6 nA at ff)
XMCP C A VPP VPP sg13_lv_pmos w=1u l=0.35u ng=1
* its nMOS 0.6/0.13 (on in hold, gate at VPP)
XMCN C A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* G = not C: pull-up to VPP (on in hold), 2 um, brings the header's gate back to VPP after a write
XMGP G C VPP VPP sg13_lv_pmos w=2u l=0.13u ng=2
* G pull-down on C (gate swings to VPP: about 150 uA/um as a stack at ss): stack of two 5 um, pulls
* the header's gate (about 0.25 pF) below VDD - |Vtp| in about 0.3 ns at ss; off in hold with VPP
* across it, stacked for leakage (about 2 nA at ff)
XMGNA G C ng VSS sg13_lv_nmos w=5u l=0.13u ng=10
* second of the stack
XMGNB ng C VSS VSS sg13_lv_nmos w=5u l=0.13u ng=10
* header: 128 um in 2 um fingers, L 0.13: with all sixteen pull-ups sourcing a write of 1 (cell fight
* about 20 uA each at ss) VDW stays within about 40 mV of VDD (64 um: 80 mV, and the written line
* 60 mV lower than with the old per-column pull-up); gate about 0.25 pF
XMH VDW G VDD VDD sg13_lv_pmos w=128u l=0.13u ng=64
* VDW reservoir: MIM capacitor 26 x 26 um (about 1 pF, no leakage; it can sit over the header).
* Sized while the header followed WEN and came on about 0.2 ns after PT/PB fell at ss: without it the
* sixteen pull-ups pulled VDW (about 0.1 pF of wire and drains) down to 0.38 V while charging their
* lines. With the header on from HE it is spare charge for the lines' first edge; not yet tried
* without it. An nMOS capacitor of the same size was worse (VDW down to 0.29 V): its gate current
* held VDW low in hold
XCV VDW VSS cap_cmim w=26u l=26u
.ends rk_wdhdr
