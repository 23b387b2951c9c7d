* rk_replica: dummy-column timing for sense enable
* DBL, precharged to VDD while PRE is high, is pulled toward VSL from RWL through a long nMOS gated by
* RWL (drive nearly independent of VDD and corner); a first stage on VPP trips near mid-swing and two
* VDD inverters give SE. TSEL = 1 adds a weaker second path (SE about 20% earlier).
.subckt rk_replica RWL TSEL PRE SE VDD VDH VSL VPP VSS
* --- discharge DBL: the dummy path (K = 1)
* Ma1 as the cell's Ma: same drain junction on DBL and same gate load on RWL as a selected cell
XMa1 DBL RWL X1  VSS sg13_lv_nmos w=1.2u l=0.35u
* Md1: the timing device, gate on RWL, source on VSL; L = 0.5 um sets WL -> SE about 1.3 ns at ss 0 C
XMd1 X1  RWL VSL VSS sg13_lv_nmos w=0.15u l=0.5u
* X1 reset to VSL while PRE is high: RWL's fall kicks X1 below VSL, and the next access must not start from there
XMr1 X1  PRE VSL VSS sg13_lv_nmos w=0.15u l=0.13u
* --- step SE earlier for test: a weaker second path, enabled by TSEL (VDD level)
* Ma4 as Ma1 (one more access drain on DBL)
XMa4 DBL RWL X4  VSS sg13_lv_nmos w=1.2u l=0.35u
* Md4: three times Md1's length: about a fifth more current, SE about 20% earlier
XMd4 X4  RWL Y4  VSS sg13_lv_nmos w=0.15u l=1.5u
* X4 reset to VSL while PRE is high, as X1 (also keeps Ma4 at -0.2 V gate-source in hold)
XMr4 X4  PRE VSL VSS sg13_lv_nmos w=0.15u l=0.13u
* Mt4: the enable, to VSS so that its gate has the full VDD; wide so that Md4, not the enable, sets the step
XMt4 Y4  TSEL VSS VSS sg13_lv_nmos w=1u l=0.13u
* --- load DBL as a real line: five idle access drains (gate at VSS, source VSL) with Ma1, Ma4 and the detector's gates
XMo1 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo2 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo3 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo4 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
XMo5 DBL VSS VSL VSS sg13_lv_nmos w=1u l=0.35u
* wire and periphery junctions: an estimate, to be set from the extracted bit line (R11)
CDBL DBL VSS 5f
* --- precharge DBL to VDD: PRE (VPP level) inverted at VDD drives the pMOS gate
* the inverter's pMOS sees Vsg = VDD - 1.2 V < 0 while PRE is high: no crowbar current
XMpi_p PREB PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMpi_n PREB PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pMOS 1.0/0.13: returns DBL from below VSL to VDD within about 1 ns at ss
XMpre DBL PREB VDD VDD sg13_lv_pmos w=1u l=0.13u
* --- detect DBL near mid-swing: first stage on VPP
* header: off in idle (gate PRE at VPP, its source), so the stage draws nothing from VPP in hold; on top, so PRE's rise kicks H, not S1
XMsh  H  PRE VPP VPP sg13_lv_pmos w=1u l=0.13u
* input pMOS: 0.4 um against Ms1n's 1.0 um puts the trip near 0.47 V on DBL; 1.0 V of gate drive once DBL is at VSL
XMs1p S1 DBL H   VPP sg13_lv_pmos w=0.4u l=0.13u
* holds S1 low while DBL is at VDD against the input pMOS's VPP - VDD (0.35-0.45 V) of drive
XMs1n S1 DBL VSS VSS sg13_lv_nmos w=1u l=0.13u
* reset on PRE: S1 low as soon as PRE rises, so SE falls sooner
XMsr  S1 PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* --- drive SE: two VDD inverters
* S1 swings 0 to VPP: a 0.3 um nMOS has 1.2 V of drive; off in idle (about 0.4 nA at ff 85 C)
XMs2p S2 S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMs2n S2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output pMOS drives the controller's SE input and its wire (about 12 fF); off in idle: L = 0.18 for leakage
XMs3p SE S2 VDD VDD sg13_lv_pmos w=1.2u l=0.18u
XMs3n SE S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends rk_replica
