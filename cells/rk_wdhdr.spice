* rk_wdhdr: shared VDD header of the sixteen write drivers' pull-ups
* HE high (ME latched or an access): VDW is tied to VDD through XMH. HE low (hold): XMH's gate G sits
* at VPP, VDW floats below VDD and the drivers' pull-ups cost no hold current of their own.
.subckt rk_wdhdr HE VDW VDD VPP VSS
* --- invert HE (HEB drives XMN2 only, about 2 fF)
* pMOS 0.3/0.13, on in hold
XMIP HEB HE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* nMOS minimum 0.15 um: off in hold at VDD, about 0.2 nA
XMIN HEB HE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- shift HE to VPP: cross-coupled pair, A = not HE at VPP level
* A pull-down on HE, stack of two 2/0.18: beats XMP1 while HE still rises; stacked for leakage (about 1.5 nA at ff)
XMN1A A HE na VSS sg13_lv_nmos w=2u l=0.18u ng=2
* second of the stack
XMN1B na HE VSS VSS sg13_lv_nmos w=2u l=0.18u ng=2
* A pull-up to VPP on B, 0.15/0.5: weak, so that XMN1 wins quickly at ss, yet A is back within about 1 ns
XMP1 A B VPP VPP sg13_lv_pmos w=0.15u l=0.5u ng=1
* B pull-down on HEB, 1 um: must beat XMP2 (gate at 0 V) when HE falls
XMN2 B HEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2
* B pull-up to VPP on A, 0.15/1 as XMP1 (B drives only XMP1's gate); XMN2 must beat it when HE falls
XMP2 B A VPP VPP sg13_lv_pmos w=0.15u l=1u ng=1
* --- drive the header's gate G (about 0.25 pF) from A through two VPP inverters A -> C -> G
* C pull-up 1/0.35: charges C (about 10 fF) in about 0.15 ns at ss; L 0.35 for leakage (about 0.6 nA at ff)
XMCP C A VPP VPP sg13_lv_pmos w=1u l=0.35u ng=1
* C pull-down 0.6/0.13 (on in hold, gate at VPP)
XMCN C A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* G pull-up to VPP, 2 um (on in hold): brings the header's gate back to VPP after a write
XMGP G C VPP VPP sg13_lv_pmos w=2u l=0.13u ng=2
* G pull-down, stack of two 5 um: G below VDD - |Vtp| in about 0.3 ns at ss; stacked for leakage (about 2 nA at ff)
XMGNA G C ng VSS sg13_lv_nmos w=5u l=0.13u ng=10
* second of the stack
XMGNB ng C VSS VSS sg13_lv_nmos w=5u l=0.13u ng=10
* --- tie VDW to VDD
* header 128/0.13 in 2 um fingers: VDW within about 40 mV of VDD with all sixteen pull-ups sourcing a write of 1
XMH VDW G VDD VDD sg13_lv_pmos w=128u l=0.13u ng=64
* --- hold charge on VDW
* MIM reservoir 26 x 26 um (about 1 pF, no leakage; it can sit over the header): charge for the lines' first edge
XCV VDW VSS cap_cmim w=26u l=26u
.ends rk_wdhdr
